# startup bench figures, from the table that bench/startup.sp writes
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.dat] 10]
lassign [measure::drop_repeats $table] time vref - vdd - enable - armed - core

# behind the 10 ohm the supply of a 2.0 V run never reaches 2.0 V
set supply_level [expr {min(2.0, $env(SIGNOFF_VDD) - 0.01)}]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
set t_supply [measure::crossing $time $vdd $supply_level rise]
set t_off1 [measure::crossing $time $enable $half fall $t_supply]
set t_on1 [measure::crossing $time $enable $half rise $t_off1]
set t_off2 [measure::crossing $time $enable $half fall $t_on1]
set t_on2 [measure::crossing $time $enable $half rise $t_off2]
set t_off3 [measure::crossing $time $enable $half fall $t_on2]
set t_on3 [measure::crossing $time $enable $half rise $t_off3]
set t_start [lindex $time 0]
set t_end [lindex $time end]

# windows: power-up, then the 1 us, 1 ms and 50 ns toggles
set froms [list $t_supply $t_on1 $t_on2 $t_on3]
set starts [list $t_start $t_off1 $t_off2 $t_off3]
set stops [list $t_off1 $t_off2 $t_off3 $t_end]

# vref must be up and settled at the end of every window
foreach stop $stops {
    set value [measure::interpolate $time $vref $stop "vref"]
    if {$value < 0.9} {
        error "vref is [format %.3f $value] V at [format %.6g $stop] s, the core has not started"
    }
}
set final [measure::interpolate $time $vref $t_end "vref"]
foreach stop $stops {
    set value [measure::interpolate $time $vref $stop "vref"]
    if {abs($value / $final - 1) > 0.01} {
        error "vref is [format %.4f $value] V at [format %.6g $stop] s, more than 1% from its final [format %.4f $final] V, so the window ends before vref has settled"
    }
}

set settles {}
set overshoots {}
set extra 0
foreach from $froms start $starts stop $stops {
    lappend settles [measure::settle_time $time $vref $from $stop 0.01]
    set end_value [measure::interpolate $time $vref $stop "vref"]
    set peak [measure::peak $time $vref $start $stop max]
    lappend overshoots [expr {max(0.0, ($peak - $end_value) / $end_value * 100)}]

    # one injection per power-up and per enable
    set pulses [measure::count_rises $time $armed 1.0 $start $stop]
    incr extra [expr {max(0, $pulses - 1)}]
}
lassign $settles ramp toggle1 toggle2 toggle3
set enable [lindex [measure::worst [list $toggle1 $toggle2 $toggle3] max] 1]
set overshoot [lindex [measure::worst $overshoots max] 1]

set t_latch [measure::crossing $time $armed 1.0 fall]

dict set figures settle_ramp_us [expr {$ramp * 1e6}]
dict set figures settle_enable_us [expr {$enable * 1e6}]
dict set figures settle_short_enable_us [expr {$toggle3 * 1e6}]
dict set figures extra_pulses $extra
dict set figures overshoot_pct $overshoot
dict set figures latch_vdd_v [measure::interpolate $time $vdd $t_latch "vdd"]
dict set figures latch_core_na [expr {[measure::interpolate $time $core $t_latch "core current"] * 1e9}]
measure::print_figures $figures
