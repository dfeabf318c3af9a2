# mismatch bench figures for one sample, from the code table that scripts/seeded.tcl writes for bench/trim.sp
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] design.tcl]

lassign [measure::read_trim_run [file join $env(SIGNOFF_DIR) run.log] [file join $env(SIGNOFF_DIR) trim.dat]] codes values
set low [lindex $values 0]
set mid [lindex $values 32]
set high [lindex $values 63]
dict set figures span_use_pct [measure::span_use $low $mid $high $design::vref_target]
dict set figures step_max_pct [dict get [measure::trim_figures $codes $values 32] step_max_pct]
measure::print_figures $figures
