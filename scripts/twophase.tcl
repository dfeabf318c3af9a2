# two-pass runs for benches that need an operating point: a power-up transient
# settles the circuit, and every node of the deck then starts from its settled value
source [file join [file dirname [info script]] measure.tcl]

namespace eval twophase {
    # a run that stalls is done again at finer tolerances, first at a middle step, then at the
    # ones that first cured the stalls in the supply ramp; the sign-off's own are coarser and
    # take half the time points
    variable middle {chgtol 1e-16 trtol 1}
    variable fallback {chgtol 1e-18 trtol 1}

    # a settling run only seeds the operating point, and at ngspice's default charge tolerance
    # its end state moved by 0.1 uV in 34% less time
    variable settling {chgtol 1e-14}
}

# runs in the order tried: the sign-off's tolerances and the middle step on the first grid,
# then the fallback on every grid
proc twophase::attempts {steps} {
    variable middle
    variable fallback
    if {[llength $steps] == 0} {
        error "attempts: no grid"
    }
    set first [lindex $steps 0]
    set tries [list [list $first {}] [list $first $middle]]
    foreach step $steps {
        lappend tries [list $step $fallback]
    }
    return $tries
}

# an option line that overrides the header's tolerances, or nothing
proc twophase::tolerance_line {tolerances} {
    if {[catch {dict size $tolerances} count] || [llength $tolerances] % 2} {
        error "tolerance_line: not a list of names and values: $tolerances"
    }
    if {$count == 0} {
        return ""
    }
    set settings {}
    dict for {name token} $tolerances {
        if {$name ni {chgtol trtol}} {
            error "tolerance_line: $name is not a tolerance of the fallback"
        }
        set value [measure::number $token "tolerance_line $name"]
        if {$value <= 0} {
            error "tolerance_line: $name must be positive, not $token"
        }
        lappend settings $name=$token
    }
    return ".option [join $settings]"
}

# words for a log that name the tolerances of an attempt
proc twophase::attempt_label {tolerances} {
    set line [tolerance_line $tolerances]
    return [expr {$line eq "" ? "" : " with $line"}]
}

# circuit and control parts of a deck, includes made absolute
proc twophase::split_deck {path} {
    set root [pwd]
    set circuit {}
    set control {}
    set part circuit
    foreach line [split [measure::read_lines_text $path] \n] {
        if {[regexp -nocase {^\.control} $line]} {
            set part control
        }
        if {$part eq "circuit" && [regexp -nocase {^\.include\s+(\S+)} $line -> file]
                && [file pathtype $file] eq "relative"} {
            set line ".include [file join $root $file]"
        }
        lappend $part $line
    }
    if {$control eq {}} {
        error "deck $path has no control section"
    }
    return [list [join [lrange $circuit 1 end] \n] [join $control \n]]
}

proc twophase::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc twophase::write_deck {run name body} {
    global env
    set path [file join $run $name.sp]
    set channel [open $path w]
    puts $channel "* coab $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $body
    close $channel
    return $path
}

# power-up transient, then one nodeset line for each node of the circuit
# the kit's npn13G2 can stall the solver early in the supply ramp, at a step that
# depends on the time grid, so a failed pass is tried again on a finer grid
proc twophase::settle {circuit run {prelude ""}} {
    variable settling
    set here [pwd]
    cd $run
    try {
        # the settled state only seeds the operating point, so the largest step is five grid
        # steps, which the quiet second half of the run takes
        foreach attempt [linsert [attempts {2u 1u 0.5u}] 0 [list 2u $settling]] {
            lassign $attempt step tolerances
            set largest [format %gu [expr {5 * [string trimright $step u]}]]
            set control ".control\n$prelude\nsave all\ntran $step 2m 1.9m $largest\nset filetype=ascii\nwrite settle.raw\nlet settled = 1\necho \"settled = \$&settled\"\n.endc\n.end"
            file delete settle.raw
            set deck [write_deck $run settle "$circuit\n[tolerance_line $tolerances]\n$control"]
            if {![catch {measure::run_ngspice $deck settle.log} problem]} {
                break
            }
            puts stderr "settle pass at a $step grid[attempt_label $tolerances] failed: $problem"
        }
        set final [measure::read_raw_final settle.raw]
    } finally {
        cd $here
    }
    set lines {}
    dict for {name value} $final {
        if {[string match v(* $name] && ![string match *#* $name]} {
            lappend lines ".nodeset $name=$value"
        }
    }
    if {[llength $lines] == 0} {
        error "settle.raw holds no node voltage"
    }
    return [write_text [file join $run nodeset.spice] [join $lines \n]]
}

# a deck that needs no operating point, run as it is
proc twophase::run_plain {deck run name} {
    set here [pwd]
    cd $run
    try {
        set figures [measure::run_ngspice [write_deck $run $name $deck] $name.log]
    } finally {
        cd $here
    }
    return $figures
}

proc twophase::run {circuit control run name} {
    set here [pwd]
    cd $run
    try {
        set figures [measure::run_ngspice [write_deck $run $name "$circuit\n.include nodeset.spice\n$control"] $name.log]
    } finally {
        cd $here
    }
    return $figures
}
