# loopstep bench figures, from the table that bench/loopstep.sp writes
source [file join [file dirname [info script]] measure.tcl]

lassign [measure::drop_repeats [measure::read_table [file join $env(SIGNOFF_DIR) loopstep.dat] 6]] \
    time vref - sink - mark
set core [lmap value $sink {expr {abs($value)}}]
set t_up [measure::crossing $time $mark 0.5 rise]
set t_down [measure::crossing $time $mark 0.5 fall $t_up]
set t_end [lindex $time end]

# settled, running core before the step
set before [measure::interpolate $time $core $t_up "core current"]
if {$before < 10e-9} {
    error "core current is [format %.3g [expr {$before * 1e9}]] nA before the step, the core is not running"
}
set stepped [measure::interpolate $time $core $t_down "core current"]
set step [expr {$stepped - $before}]
set drift [expr {$before - [measure::interpolate $time $core [expr {$t_up - 200e-6}] "core current"]}]
if {abs($drift) > 0.05 * abs($step)} {
    error "core current drifts by [format %.3g [expr {$drift * 1e9}]] nA in the 200 us before the step, against a step of [format %.3g [expr {$step * 1e9}]] nA, so the circuit has not settled"
}

# the step must reach the loop and stay small
set share [expr {abs($step) / $before}]
if {$share < 0.001 || $share > 0.05} {
    error "the step moves the core current by [format %.3g [expr {$share * 100}]] %, outside 0.1 to 5 %"
}

# up and down steps, the worse of each figure
set overshoots {}
set settles {}
set vref_overshoots {}
set vref_settles {}
foreach start [list $t_up $t_down] stop [list $t_down $t_end] {
    lassign [measure::step_response $time $core $start $stop 0.02] overshoot settle
    lappend overshoots $overshoot
    lappend settles $settle
    lassign [measure::step_response $time $vref $start $stop 0.02] overshoot settle
    lappend vref_overshoots $overshoot
    lappend vref_settles $settle
}

set vref_step [expr {[measure::interpolate $time $vref $t_down "vref"] - [measure::interpolate $time $vref $t_up "vref"]}]
dict set figures overshoot_pct [lindex [measure::worst $overshoots max] 1]
dict set figures settle_us [expr {[lindex [measure::worst $settles max] 1] * 1e6}]
dict set figures vref_step_mv [expr {abs($vref_step) * 1e3}]
dict set figures vref_overshoot_pct [lindex [measure::worst $vref_overshoots max] 1]
dict set figures vref_settle_us [expr {[lindex [measure::worst $vref_settles max] 1] * 1e6}]
measure::print_figures $figures
