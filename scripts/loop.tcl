# loop bench figures, from the loop gain that bench/loop.sp writes
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) loop.dat] 4]
lassign $table freqs gains_db - phases_deg
lassign [measure::phase_margin $freqs $gains_db $phases_deg] margin crossover
dict set figures pm_deg $margin
dict set figures crossover_khz [expr {$crossover / 1e3}]
dict set figures dc_gain_db [lindex $gains_db 0]
measure::print_figures $figures
