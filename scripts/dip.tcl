# dip bench figures, from the table that bench/dip.sp writes
source [file join [file dirname [info script]] measure.tcl]

lassign [measure::drop_repeats [measure::read_table [file join $env(SIGNOFF_DIR) dip.dat] 8]] \
    time vref - vdd - armed - sink
set core [lmap value $sink {expr {abs($value)}}]

# behind the 10 ohm the supply of a 2.0 V run never reaches 2.0 V
set supply_level [expr {min(2.0, $env(SIGNOFF_VDD) - 0.01)}]
set t_fall [measure::crossing $time $vdd $supply_level fall]
set t_back [measure::crossing $time $vdd $supply_level rise $t_fall]
set t_end [lindex $time end]

# the deck runs 1 ms past the end of the return; a table that stops short of that is a
# truncated run, whose settling figures would read short
if {$t_end - $t_back < 0.9e-3} {
    error "the table ends [format %.0f [expr {($t_end - $t_back) * 1e6}]] us after the supply passed $supply_level V on its return, short of the deck's 1 ms, so the run was cut"
}

# core current before the sag
# read 50 us ahead of the falling supply, because the edge couples into the mirror gates
set before [measure::interpolate $time $core [expr {$t_fall - 50e-6}] "core current"]
if {$before < 10e-9} {
    error "core current is [format %.3g [expr {$before * 1e9}]] nA before the sag, the core was not running"
}

# a core that has not restarted by the end of the run has no settling time; the figure is then
# the run's length after the return, a lower bound, and the other figures take the value
# before the sag as final
set final [measure::interpolate $time $vref $t_end "vref"]
set restarted [expr {$final >= 0.9}]
if {!$restarted} {
    puts stderr "vref is [format %.3f $final] V at the end, the core did not restart after the dip; settle_dip_us is the run's length after the return"
    set final [measure::interpolate $time $vref [expr {$t_fall - 50e-6}] "vref"]
}

# sag
set core_min_pct [expr {[measure::peak $time $core $t_fall $t_back min] / $before * 100}]

# injections: armed through half the present supply
# below 1.0 V of supply armed follows the supply by leakage and chatters around its half,
# so it is taken as low there, and a pulse that is high when the supply reaches 1.0 V counts once
set margin [lmap level $armed supply $vdd {expr {$supply < 1.0 ? -1.0 : $level - $supply / 2}}]
set injections [measure::count_rises $time $margin 0.0 $t_fall $t_end]

# return
set low [measure::peak $time $vref $t_back $t_end min]
set high [measure::peak $time $vref $t_back $t_end max]
set low_after_pct [expr {max(0.0, ($final - $low) / $final * 100)}]
set deviation_pct [expr {max(abs($low / $final - 1), abs($high / $final - 1)) * 100}]

# a core that kept at least half its current needs no start-up; vref is held after the
# return only where the reference kept working through the sag, because at a sag below
# about 1.3 V vref cannot stay at its value and comes back at the rate of R2 and its load
set survived [expr {$core_min_pct >= 50}]
set sag_end [measure::last_near_floor $time $vdd $t_fall $t_back 0.01]
set sag_vref [measure::interpolate $time $vref $sag_end "vref"]
set sag_vref_pct [expr {abs($sag_vref / $final - 1) * 100}]
set held [expr {$survived && $sag_vref_pct <= 2}]

if {$restarted} {
    dict set figures settle_dip_us [expr {[measure::settle_time $time $vref $t_back $t_end 0.01] * 1e6}]
} else {
    dict set figures settle_dip_us [expr {($t_end - $t_back) * 1e6}]
}
dict set figures injections $injections
dict set figures core_min_pct $core_min_pct
dict set figures low_after_pct $low_after_pct
dict set figures sag_vref_pct $sag_vref_pct
dict set figures survivor_injections [expr {$survived ? $injections : 0}]
dict set figures survivor_dev_pct [expr {$held ? $deviation_pct : 0.0}]
# the same over every sag that left the core half its current, whether or not vref held
dict set figures survivor_all_dev_pct [expr {$survived ? $deviation_pct : 0.0}]
measure::print_figures $figures
