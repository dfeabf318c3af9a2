# tempco bench: trim to the target at 27 C, then vref from 0 to 70 C at that code
# one settling run at 27 C seeds a dc sweep over the codes and one over temperature
source [file join [file dirname [info script]] seeded.tcl]

set run $env(SIGNOFF_DIR)
set circuit [lindex [twophase::split_deck bench/trim.sp] 0]
set held [seeded::steady $circuit dc]

# settled state at 27 c and the mid code
set settled [seeded::settle [seeded::steady $circuit ramp] $run "option temp=27"]

# code table at 27 c
lassign [seeded::sweep $held $run codes "option temp=27" Vcode 0 63 trim.dat] - values
set table_gap [seeded::gap_pct $settled [lindex $values $seeded::mid_code]]
seeded::same_sample $table_gap "settled run and code table at code $seeded::mid_code"

# temperature sweeps at the trimmed code
set swept [seeded::tempco $held $run $values $design::vref_target]

dict set figures trim_code [dict get $swept trim_code]
dict set figures table_gap_pct $table_gap
measure::print_figures [dict merge $figures $swept]
