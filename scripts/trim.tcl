# trim bench figures, from the code table that bench/trim.sp writes
source [file join [file dirname [info script]] measure.tcl]

lassign [measure::read_trim_run [file join $env(SIGNOFF_DIR) run.log] [file join $env(SIGNOFF_DIR) trim.dat]] codes values
measure::print_figures [measure::trim_figures $codes $values 32]
