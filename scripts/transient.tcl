# transient bench that is run again on a finer grid when the solver stalls:
# tclsh scripts/transient.tcl DECK POST
source [file join [file dirname [info script]] twophase.tcl]

namespace eval transient {}

# names that the run's header sets with .param
proc transient::header_params {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# the deck's own defaults give way to the header's values
proc transient::drop_params {circuit names} {
    set kept {}
    foreach line [split $circuit \n] {
        if {[regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> name]
                && [lsearch -exact $names [string tolower $name]] >= 0} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# a plain spice number with an optional scale suffix (20u, 1.5m, 2e-6)
proc transient::spice_number {token} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?$} $token -> mantissa suffix]} {
        error "spice_number: not a number: $token"
    }
    set value [measure::number $mantissa "spice_number"]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# the one transient line (.tran in the circuit or tran in the control part), written
# STEP STOP START MAX, with the largest step divided by divisor
proc transient::scale_step {text divisor} {
    if {![string is double -strict $divisor] || $divisor < 1} {
        error "scale_step: divisor must be at least 1, not $divisor"
    }
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.?tran\s} $line]} {
            incr found
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 5} {
                error "scale_step: expected tran step stop start max, found: $line"
            }
            set largest [spice_number [lindex $fields 4]]
            set line [join [lreplace $fields 4 4 [format %.6g [expr {$largest / $divisor}]]] " "]
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "scale_step: expected one transient line, found $found"
    }
    return [join $lines \n]
}

# a log whose transient stopped short, which a finer grid can cure
proc transient::stalled {text} {
    return [regexp {Timestep too small|simulation\(s\) aborted} $text]
}

proc transient::run {deck post run} {
    global env
    lassign [twophase::split_deck $deck] circuit control
    set circuit [drop_params $circuit [header_params [measure::read_lines_text $env(SIGNOFF_HEADER)]]]
    set name [file rootname [file tail $deck]]

    # the kit's npn13G2 can stall the solver at a step that depends on the time grid and
    # the tolerances, so a stalled run is done again at finer tolerances, which follow the
    # deck's own options and so override them, and then with a smaller largest step; the
    # deck is written as run.sp and logs to run.log, the names that the posts of plain decks read
    set problems {}
    foreach attempt [twophase::attempts {1 4 10}] {
        lassign $attempt divisor tolerances
        foreach stale [glob -nocomplain -directory $run *.dat] {
            file delete $stale
        }
        set body [scale_step "$circuit\n[twophase::tolerance_line $tolerances]\n$control" $divisor]
        set failed [catch {twophase::run_plain $body $run run} figures]

        # a deck that leaves every figure to its post prints none
        if {$failed && [regexp {run\.log has no figures$} $figures]} {
            set failed 0
            set figures {}
        }
        if {!$failed} {
            if {[dict size $figures] > 0} {
                measure::print_figures $figures
            }
            uplevel #0 [list source $post]
            return
        }
        set log [file join $run run.log]
        if {![file isfile $log] || ![stalled [measure::read_lines_text $log]]} {
            error "$name: $figures"
        }
        set grid "largest step / $divisor[twophase::attempt_label $tolerances]"
        lappend problems "$grid: $figures"
        puts stderr "$name stalled with the $grid"
    }
    error "$name did not finish on any grid: [join $problems {; }]"
}

if {[info exists argv0] && [file tail $argv0] eq "transient.tcl"} {
    transient::run [lindex $argv 0] [lindex $argv 1] $env(SIGNOFF_DIR)
}
