package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts psrr.tcl]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] psrr-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

proc close_to {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {abs($a - $e) > $tolerance * max(abs($e), 1e-300)} {
                return 0
            }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
# results of nested lists are flattened one level before they are compared
customMatch approx {apply {{expected actual} {close_to [concat {*}$expected] [concat {*}$actual] 1e-6}}}

set folders {}

# a run folder holding the named case files under the names that the bench writes
proc run_folder {name files} {
    set path [file join [temporaryDirectory] $name]
    file delete -force $path
    file mkdir $path
    lappend ::folders $path
    foreach {case target} $files {
        file copy [file join $::cases $case] [file join $path $target]
    }
    return $path
}

# rejection and sink swing

test rejection_db-1.1 {a tenth of the supply at vref is 20 dB} -body {
    psrr::rejection_db 0.1
} -match approx -result 20.0

test rejection_db-1.2 {half the supply is 6.02 dB, a quarter twice that} -body {
    list [psrr::rejection_db 0.5] [psrr::rejection_db 0.25]
} -match approx -result {6.020599913 12.041199827}

test rejection_db-1.3 {vref swinging more than the supply gives a negative rejection} -body {
    psrr::rejection_db 10
} -match approx -result -20.0

test rejection_db-2.1 {vref that does not move at all is refused} -body {
    psrr::rejection_db 0.0
} -returnCodes error -match glob -result {rejection_db: vref moves by 0.0 V per volt*}

test rejection_db-2.2 {a garbled ratio is refused} -body {
    psrr::rejection_db nan
} -returnCodes error -match glob -result {*not a number: "nan"}

test pct_per_v-1.1 {1 nA per volt of a 100 nA sink is 1 %/V} -body {
    list [psrr::pct_per_v 1e-9 100e-9] [psrr::pct_per_v 1e-9 200e-9]
} -match approx -result {1.0 0.5}

test pct_per_v-1.2 {the sign of the dc current does not matter} -body {
    psrr::pct_per_v 1e-9 -100e-9
} -match approx -result 1.0

test pct_per_v-2.1 {a sink without dc current is refused} -body {
    psrr::pct_per_v 1e-9 0
} -returnCodes error -result {pct_per_v: the sink carries no dc current}

# interpolation and worst pick

test at-1.1 {on a sample} -body {
    psrr::at {100 1000 10000} {60 40 30} 1000
} -match approx -result 40.0

test at-1.2 {between samples, linear in log frequency} -body {
    psrr::at {100 1000} {60 40} [expr {sqrt(1e5)}]
} -match approx -result 50.0

test at-2.1 {a frequency beyond the table is refused} -body {
    psrr::at {100 1000} {60 40} 2000
} -returnCodes error -match glob -result {*outside*}

test at-2.2 {frequencies out of order are refused} -body {
    psrr::at {1000 100} {40 60} 300
} -returnCodes error -match glob -result {*not strictly increasing*}

test worst-1.1 {least first} -body {
    psrr::worst {1 10 100 1000} {30 40 50 60} 1 1000 min
} -match approx -result {30 1}

test worst-1.2 {least last} -body {
    psrr::worst {1 10 100 1000} {60 50 40 30} 1 1000 min
} -match approx -result {30 1000}

test worst-1.3 {largest first and last} -body {
    list [psrr::worst {1 10 100} {3 2 1} 1 100 max] [psrr::worst {1 10 100} {1 2 3} 1 100 max]
} -match approx -result {{3 1} {3 100}}

test worst-1.4 {samples beyond the band do not count} -body {
    psrr::worst {1 10 100 1000} {10 40 35 20} 10 100 min
} -match approx -result {35 100}

test worst-1.5 {a band edge printed to nine digits still matches its sample} -body {
    psrr::worst {1.00000000e+00 1.00000000e+06 1.00000001e+06 1e7} {40 30 20 10} 1 1e6 min
} -match approx -result {20 1.00000001e+06}

test worst-2.1 {a table that stops short of the band is refused} -body {
    psrr::worst {1 10 100} {30 40 50} 1 1000 min
} -returnCodes error -match glob -result {psrr worst: the table spans 1.0 .. 100.0 Hz, not 1.0 .. 1000.0 Hz}

test worst-2.2 {a garbled value is refused} -body {
    psrr::worst {1 10 100} {30 x 50} 1 100 min
} -returnCodes error -match glob -result {*not a number: "x"}

# the bench's figures from the case table: vref 30.46 dB at 10 kHz and 20 dB at 10 MHz,
# the 100 nA sink worst at 100 kHz and the 200 nA sink at 10 kHz, both worse at 10 MHz

test post-1.1 {rejection at the spots and its worst in the band} -setup {
    set run [run_folder post {psrr_ac.dat psrr_ac.dat psrr.log psrr.log}]
} -body {
    set figures [psrr::post $run [measure::read_figures [file join $cases psrr.log]]]
    lmap name {vref_psrr_100hz_db vref_psrr_1khz_db vref_psrr_10khz_db vref_psrr_100khz_db
        vref_psrr_1mhz_db vref_psrr_worst_db vref_psrr_worst_hz} {dict get $figures $name}
} -match approx -result {60 40 30.457574906 40 60 30.457574906 1e4}

test post-1.2 {each sink against its own dc current, columns kept apart} -setup {
    set run [run_folder post {psrr_ac.dat psrr_ac.dat psrr.log psrr.log}]
} -body {
    set figures [psrr::post $run [measure::read_figures [file join $cases psrr.log]]]
    lmap name {sink100_pct_per_v_1khz sink100_pct_per_v_worst sink100_worst_hz
        sink200_pct_per_v_1khz sink200_pct_per_v_worst sink200_worst_hz} {dict get $figures $name}
} -match approx -result {1 20 1e5 1 15 1e4}

test post-1.3 {the curves table, one row a frequency} -setup {
    set run [run_folder post {psrr_ac.dat psrr_ac.dat psrr.log psrr.log}]
} -body {
    psrr::post $run [measure::read_figures [file join $cases psrr.log]]
    set table [measure::read_table [file join $run psrr.dat] 4]
    list [llength [lindex $table 0]] [lmap column $table {lindex $column 4}] [lmap column $table {lindex $column end}]
} -match approx -result {8 {1e4 30.457575 10 15} {1e7 20 100 100}}

test post-1.4 {run on its own, the script prints the figures of the deck and its own} -setup {
    set run [run_folder alone {psrr_ac.dat psrr_ac.dat psrr.log psrr.log}]
} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $run
    try {
        set output [exec [info nameofexecutable] [file join $root scripts psrr.tcl]]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    set names {}
    foreach line [split $output \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "psrr.tcl printed \"$line\""
        }
        lappend names $name
    }
    list [llength $names] [lrange $names 0 3]
} -result {16 {core_na sink100_na sink200_na vref_psrr_100hz_db}}

test post-2.1 {a missing ac table fails} -setup {
    set run [run_folder post_notable {psrr.log psrr.log}]
} -body {
    psrr::post $run [measure::read_figures [file join $cases psrr.log]]
} -returnCodes error -match glob -result {*no such file*psrr_ac.dat}

test post-2.2 {a nan in the ac table fails} -setup {
    set run [run_folder post_nan {psrr_nan.dat psrr_ac.dat psrr.log psrr.log}]
} -body {
    psrr::post $run [measure::read_figures [file join $cases psrr.log]]
} -returnCodes error -match glob -result {read_table: *psrr_ac.dat line 5: not a number: "nan"}

test post-2.3 {a core at zero current fails} -setup {
    set run [run_folder post_dead {psrr_ac.dat psrr_ac.dat psrr_dead.log psrr.log}]
} -body {
    psrr::post $run [measure::read_figures [file join $cases psrr_dead.log]]
} -returnCodes error -match glob -result {require_core: core_na is 0.0012 nA*}

test post-2.4 {an operating point from source stepping fails} -setup {
    set run [run_folder post_stepping {psrr_ac.dat psrr_ac.dat psrr_stepping.log psrr.log}]
} -body {
    psrr::post $run [measure::read_figures [file join $cases psrr_stepping.log]]
} -returnCodes error -match glob -result {require_dc_op: *psrr.log line 10, *source stepping}

test post-2.5 {a deck that printed no dc current of the 200 nA sink fails} -setup {
    set run [run_folder post_short {psrr_ac.dat psrr_ac.dat psrr.log psrr.log}]
} -body {
    psrr::post $run [dict remove [measure::read_figures [file join $cases psrr.log]] sink200_na]
} -returnCodes error -result {require_core: no figure sink200_na}

test post-2.6 {a table of three columns fails} -setup {
    set run [run_folder post_ragged {psrr.log psrr.log}]
    set channel [open [file join $run psrr_ac.dat] w]
    puts $channel "1 1e-4 1e-11"
    close $channel
} -body {
    psrr::post $run [measure::read_figures [file join $cases psrr.log]]
} -returnCodes error -match glob -result {read_table: *line 1 has 3 columns, expected 4}

file delete -force {*}[lsort -unique $folders]
cleanupTests
file delete -force $scratch
