# tempco bench: trim to the target at 27 C, then vref from 0 to 70 C at that code
source [file join [file dirname [info script]] twophase.tcl]
source [file join [file dirname [info script]] design.tcl]

set run $env(SIGNOFF_DIR)
lassign [twophase::split_deck bench/trim.sp] circuit

proc code_lines {code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "alter Et$bit gain = [expr {($code >> $bit) & 1}]"
    }
    return [join $lines \n]
}

set alive {
if abs(i(Vs100)) < 10n
  echo "Error: core at zero current"
end
}
set report "let core_na = abs(i(Vs100))*1e9\necho \"core_na = \$&core_na\"\n.endc\n.end"

# code table at 27 c
twophase::settle $circuit $run "option temp=27"
set control ".control\noption temp=27\n"
for {set code 0} {$code < 64} {incr code} {
    append control [code_lines $code] "\nop\n" $alive "echo \"$code \$&v(vref)\" >> codes.dat\n"
}
append control $report
file delete [file join $run codes.dat]
twophase::run $circuit $control $run codes
lassign [measure::read_table [file join $run codes.dat] 2] codes values
set codes [lmap code $codes {expr {int($code)}}]
set code [measure::nearest_code $codes $values $design::vref_target]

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
