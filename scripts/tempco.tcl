# tempco bench: trim to the target at 27 C, then vref from 0 to 70 C at that code
# the code table of the trim bench gives the first guess, settled 27 C values choose the code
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
lassign [measure::read_trim_run [file join $run codes.log] [file join $run trim.dat]] codes values
set code [measure::nearest_code $codes $values $design::vref_target]

# steady circuit: the trim deck's own circuit, its counter sources made alterable dc
# sources; under mismatch ngspice draws each device in the order of the netlist, so
# the same devices in the same order give the same sample as the code table
set steady {}
foreach line [split $circuit \n] {
    if {[regexp -nocase {^Vt([0-5])\s+(td[0-5])\s+0\s+pulse} $line -> bit node]} {
        set line "Et$bit $node 0 vdd 0 0"
    } elseif {[regexp -nocase {^\.tran} $line]} {
        continue
    }
    lappend steady $line
}
if {[llength [lsearch -all -regexp $steady {^Et[0-5] }]] != 6} {
    error "bench/trim.sp: six counter sources Vt0 to Vt5 expected"
}
set circuit [join $steady \n]

# settled vref at one temperature and code; an operating point far from the settled one
# can fail to converge, so each value is the end of a settling run
proc settled_vref {circuit run temp code} {
    twophase::settle $circuit $run "option temp=$temp\n[code_lines $code]"
    set final [measure::read_raw_final [file join $run settle.raw]]
    foreach name {v(vref) i(vs100)} {
        if {![dict exists $final $name]} {
            error "settling run at $temp C, code $code, saved no $name"
        }
    }
    if {abs([dict get $final i(vs100)]) < 10e-9} {
        error "core at zero current at $temp C, code $code"
    }
    return [dict get $final v(vref)]
}

# the table's code is a first guess, the settled values at 27 C choose the code
lassign [measure::refine_code $code [list settled_vref $circuit $run 27] $design::vref_target 0 63] \
    code trimmed

# the table and the settling runs are separate ngspice runs; under mismatch they must have
# drawn the same sample, so their values at the chosen code agree to the table's settling error
set table [lindex $values [lsearch -exact $codes $code]]
set gap [expr {abs($table - $trimmed) / $design::vref_target * 100}]
if {$gap > 0.05} {
    error "code table and settled run differ by $gap % at code $code, so they did not simulate one circuit"
}

# temperature sweep at that code
set temps {0 10 20 27 35 45 55 70}
set vrefs {}
foreach temp $temps {
    if {$temp == 27} {
        lappend vrefs $trimmed
    } else {
        lappend vrefs [settled_vref $circuit $run $temp $code]
    }
}

dict set figures trim_code $code
dict set figures table_gap_pct $gap
dict set figures tc_ppm [measure::box_tc $temps $vrefs]
dict set figures trim_error_pct [expr {abs($trimmed - $design::vref_target) / $design::vref_target * 100}]
measure::print_figures $figures
