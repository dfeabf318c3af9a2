# tempco bench: trim to the target at 27 C, then vref from 0 to 70 C at that code
# one settling run at 27 C seeds a dc sweep over the codes and one over temperature
source [file join [file dirname [info script]] seeded.tcl]
source [file join [file dirname [info script]] design.tcl]

set run $env(SIGNOFF_DIR)
set circuit [lindex [twophase::split_deck bench/trim.sp] 0]
set held [seeded::steady $circuit dc]
set temps {0 10 20 27 35 45 55 70}

# settled state at 27 c and the mid code
set settled [seeded::settle [seeded::steady $circuit ramp] $run "option temp=27"]

# code table at 27 c
lassign [seeded::sweep $held $run codes "option temp=27" Vcode 0 63 trim.dat] - values
set codes {}
for {set code 0} {$code < 64} {incr code} {
    lappend codes $code
}
set code [measure::nearest_code $codes $values $design::vref_target]
set trimmed [lindex $values $code]

# temperature sweeps at that code, down and up from 27 c
# on the extracted core an operating point at 0 c seeded from the 27 c state did not always
# converge, so both sweeps start at 27 c and step away from it
# a temperature that the kit's osdi models took only at setup once moved vref by 4 mV, so an
# operating point of its own at 28 c must agree with the sweep; one at 35 c seeded from the
# 27 c state did not always converge either
lassign [seeded::sweep $held $run cold [seeded::code_line $code] temp 27 0 cold.dat] - cold
lassign [seeded::sweep $held $run hot [seeded::code_line $code] temp 27 70 hot.dat 28] - hot check
set swept [concat [lreverse [lrange $cold 1 end]] $hot]
set vrefs [lmap temp $temps {lindex $swept $temp}]
set hot_gap [seeded::gap_pct $check [lindex $swept 28]]
seeded::agree $hot_gap "temperature sweep and an operating point of its own at 28 C" \
    "the sweep did not take its temperature"

# the three runs meet at two points, where one sample agrees with itself
set table_gap [seeded::gap_pct $settled [lindex $values $seeded::mid_code]]
seeded::same_sample $table_gap "settled run and code table at code $seeded::mid_code"
set sweep_gap [seeded::gap_pct $trimmed [lindex $hot 0]]
seeded::same_sample $sweep_gap "code table and temperature sweep at code $code and 27 C"

dict set figures trim_code $code
dict set figures table_gap_pct $table_gap
dict set figures sweep_gap_pct $sweep_gap
dict set figures hot_gap_pct $hot_gap
dict set figures tc_ppm [measure::box_tc $temps $vrefs]
dict set figures trim_error_pct [expr {abs($trimmed - $design::vref_target) / $design::vref_target * 100}]
measure::print_figures $figures
