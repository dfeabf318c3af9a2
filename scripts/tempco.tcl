# tempco bench: trim to the target at 27 C, then vref from 0 to 70 C at that code
source [file join [file dirname [info script]] twophase.tcl]
source [file join [file dirname [info script]] design.tcl]

set root [pwd]
set run $env(SIGNOFF_DIR)

proc code_lines {code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "alter Et$bit gain = [expr {($code >> $bit) & 1}]"
    }
    return [join $lines \n]
}

# code table at 27 c, from the trim bench's transient
lassign [twophase::split_deck bench/trim.sp] circuit control
file delete [file join $run trim.dat]
twophase::run_plain "$circuit\n[string map [list .control ".control\noption temp=27"] $control]" $run codes
lassign [measure::read_codes [file join $run trim.dat]] codes values
set code [measure::nearest_code $codes $values $design::vref_target]

# steady circuit with the trim code on alterable sources
set circuit [join [list \
    ".include [file join $root spice/coab.spice]" \
    ".include [file join $root bench/pins.spice]" \
    ".include [file join $root bench/dc.spice]" \
    "Vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})"] \n]

# temperature sweep at that code, read at the end of a settling run at each temperature
# because an operating point far from the settled one can fail to converge
set temps {0 10 20 27 35 45 55 70}
set vrefs {}
foreach temp $temps {
    twophase::settle $circuit $run "option temp=$temp\n[code_lines $code]"
    set final [measure::read_raw_final [file join $run settle.raw]]
    foreach name {v(vref) i(vs100)} {
        if {![dict exists $final $name]} {
            error "settling run at $temp C saved no $name"
        }
    }
    if {abs([dict get $final i(vs100)]) < 10e-9} {
        error "core at zero current at $temp C"
    }
    lappend vrefs [dict get $final v(vref)]
}

set trimmed [lindex $values [lsearch -exact $codes $code]]
dict set figures trim_code $code
dict set figures tc_ppm [measure::box_tc $temps $vrefs]
dict set figures trim_error_pct [expr {abs($trimmed - $design::vref_target) / $design::vref_target * 100}]
measure::print_figures $figures
