# startup bench figures, from the table that bench/startup.sp writes
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.dat] 10]
lassign [measure::drop_repeats $table] time vref - vdd - enable - armed - core

set half [expr {$env(SIGNOFF_VDD) / 2.0}]
set t_supply [measure::crossing $time $vdd 2.0 rise]
set t_off1 [measure::crossing $time $enable $half fall $t_supply]
set t_on1 [measure::crossing $time $enable $half rise $t_off1]
set t_off2 [measure::crossing $time $enable $half fall $t_on1]
set t_on2 [measure::crossing $time $enable $half rise $t_off2]
set t_end [lindex $time end]

# vref must have come up in every window
foreach stop [list $t_off1 $t_off2 $t_end] {
    set final [measure::interpolate $time $vref $stop "vref"]
    if {$final < 0.9} {
        error "vref is [format %.3f $final] V at [format %.6g $stop] s, the core has not started"
    }
}

set ramp [measure::settle_time $time $vref $t_supply $t_off1 0.01]
set toggle1 [measure::settle_time $time $vref $t_on1 $t_off2 0.01]
set toggle2 [measure::settle_time $time $vref $t_on2 $t_end 0.01]
set enable [lindex [measure::worst [list $toggle1 $toggle2] max] 1]

# one injection per power-up and per enable
set pulses [measure::count_pulses $time $armed 1.0]
set t_latch [measure::crossing $time $armed 1.0 fall]

dict set figures settle_ramp_us [expr {$ramp * 1e6}]
dict set figures settle_enable_us [expr {$enable * 1e6}]
dict set figures extra_pulses [expr {$pulses - 3}]
dict set figures latch_vdd_v [measure::interpolate $time $vdd $t_latch "vdd"]
dict set figures latch_core_na [expr {[measure::interpolate $time $core $t_latch "core current"] * 1e9}]
measure::print_figures $figures
