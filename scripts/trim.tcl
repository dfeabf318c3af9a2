# trim bench figures, from the code table that bench/trim.sp writes
source [file join [file dirname [info script]] measure.tcl]

lassign [measure::read_table [file join $env(SIGNOFF_DIR) trim.dat] 2] codes values
set codes [lmap code $codes {expr {int($code)}}]
if {[llength $codes] != 64} {
    error "trim table has [llength $codes] codes, 64 expected"
}
measure::print_figures [measure::trim_figures $codes $values 32]
