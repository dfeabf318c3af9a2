# dip bench figures, from the table that bench/dip.sp writes
source [file join [file dirname [info script]] measure.tcl]

lassign [measure::drop_repeats [measure::read_table [file join $env(SIGNOFF_DIR) dip.dat] 4]] time vref - vdd
set t_fall [measure::crossing $time $vdd 2.0 fall]
set t_back [measure::crossing $time $vdd 2.0 rise $t_fall]
set t_end [lindex $time end]

set final [measure::interpolate $time $vref $t_end "vref"]
if {$final < 0.9} {
    error "vref is [format %.3f $final] V at the end, the core did not restart after the dip"
}
dict set figures settle_dip_us [expr {[measure::settle_time $time $vref $t_back $t_end 0.01] * 1e6}]
measure::print_figures $figures
