set here [file dirname [file normalize [info script]]]

# known misses
set misses [dict create]
set misses_path [file join $here misses]
if {[file exists $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

# run each test file

# every file runs in its own tclsh so that one crash or exit cannot hide the
# results of the others, and its output is read back for names and counts
set passed 0
set failed 0
set failed_names {}
set passed_names {}
set broken_files {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set status [catch {
        exec [info nameofexecutable] $file -verbose pe 2>@1
    } output]
    set counted 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed_names $name
            continue
        }
        puts $line
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed_names $name
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total file_passed skipped file_failed]} {
            incr passed $file_passed
            incr failed $file_failed
            set counted 1
        }
    }
    if {!$counted} {
        lappend broken_files [file tail $file]
        puts "no results from [file tail $file] (exit status $status)"
    }
}

# compare with the misses

set unexpected 0
foreach name [lsort -unique $failed_names] {
    if {[dict exists $misses $name]} {
        puts "known miss: $name [dict get $misses $name]"
    } else {
        puts "failed: $name"
        incr unexpected
    }
}
if {$failed > [llength [lsort -unique $failed_names]]} {
    puts "failed tests without a name in the output"
    incr unexpected
}
dict for {name reason} $misses {
    if {$name in $passed_names} {
        puts "listed miss passed, remove it from tests/misses: $name"
    } elseif {$name ni $failed_names} {
        puts "listed miss did not run: $name"
    }
}

puts "$passed passed, $failed failed"
if {$unexpected > 0 || [llength $broken_files] > 0} {
    exit 1
}
