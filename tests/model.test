package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts model.tcl]
source [file join $here rawfile.tcl]

close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] model-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

proc close_to {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {abs($a - $e) > $tolerance * max(abs($e), 1e-9)} {
            return 0
        }
    }
    return 1
}
customMatch approx {apply {{expected actual} {close_to $expected $actual 1e-6}}}

# vbe in the bandgap form, at temp in C
proc bandgap {vbe_27 vg0 eta temp} {
    set t0 [expr {273.15 + 27.0}]
    set kelvins [expr {273.15 + $temp}]
    expr {$vg0 - ($vg0 - $vbe_27) * $kelvins / $t0 - $eta * 8.617333262e-5 * $kelvins * log($kelvins / $t0)}
}

proc quadratic {value_27 tc1 tc2 temp} {
    set delta [expr {$temp - 27.0}]
    expr {$value_27 * (1.0 + $tc1 * $delta + $tc2 * $delta * $delta)}
}

# fit_bandgap

test fit_bandgap-1.1 {vg0 and eta of a known vbe come back} -body {
    set values [lmap temp {0 27 70} {bandgap 0.6 1.17 3.5 $temp}]
    model::fit_bandgap {0 27 70} $values
} -match approx -result {0.6 1.17 3.5}

test fit_bandgap-1.2 {the order of the temperatures does not matter} -body {
    set values [lmap temp {70 0 27} {bandgap 0.52 1.21 2.0 $temp}]
    model::fit_bandgap {70 0 27} $values
} -match approx -result {0.52 1.21 2.0}

test fit_bandgap-1.3 {a vbe that falls twice as fast gives another vg0} -body {
    set values [lmap temp {0 27 70} {expr {0.6 + 2.0 * ([bandgap 0.6 1.17 3.5 $temp] - 0.6)}}]
    expr {abs([lindex [model::fit_bandgap {0 27 70} $values] 1] - 1.17) > 0.5}
} -result 1

test fit_bandgap-2.1 {no point at 27 C fails} -body {
    model::fit_bandgap {0 25 70} {0.65 0.6 0.55}
} -returnCodes error -result {fit_bandgap: temperatures 0.0 25.0 70.0 are not 27 C and two others}

test fit_bandgap-2.2 {two points fail} -body {
    model::fit_bandgap {0 27} {0.65 0.6}
} -returnCodes error -result {fit_bandgap: 2 samples, need at least 3}

test fit_bandgap-2.3 {a garbled value fails} -body {
    model::fit_bandgap {0 27 70} {0.65 0.6 nan}
} -returnCodes error -result {fit_bandgap: not a number: "nan"}

test fit_bandgap-2.4 {one temperature twice fails} -body {
    model::fit_bandgap {70 27 70} {0.55 0.6 0.55}
} -returnCodes error -result {fit_bandgap: temperatures 70.0 27.0 70.0 are not 27 C and two others}

# fit_quadratic and fit_ptat

test fit_quadratic-1.1 {a resistor's tc1 and tc2 come back} -body {
    model::fit_quadratic {0 27 70} [lmap temp {0 27 70} {quadratic 547e3 -2.3e-3 4e-6 $temp}]
} -match approx -result {547e3 -2.3e-3 4e-6}

test fit_quadratic-1.2 {a rising value gives a positive tc1} -body {
    model::fit_quadratic {0 27 70} [lmap temp {0 27 70} {quadratic 2.0 1e-3 0.0 $temp}]
} -match approx -result {2.0 1e-3 0.0}

test fit_quadratic-2.1 {zero at 27 C fails} -body {
    model::fit_quadratic {0 27 70} {1.0 0.0 1.0}
} -returnCodes error -result {fit_quadratic: value at 27 C is zero}

test fit_ptat-1.1 {a value proportional to absolute temperature has no tc} -body {
    model::fit_ptat {0 27 70} [lmap temp {0 27 70} {expr {0.055 * (273.15 + $temp) / 300.15}}]
} -match approx -result {0.055 0.0 0.0}

test fit_ptat-1.2 {a departure from ptat comes back as its tc1} -body {
    set values [lmap temp {0 27 70} {expr {[quadratic 0.055 1.5e-4 0.0 $temp] * (273.15 + $temp) / 300.15}}]
    lrange [model::fit_ptat {0 27 70} $values] 0 1
} -match approx -result {0.055 1.5e-4}

test fit_ptat-2.1 {a missing value fails} -body {
    model::fit_ptat {0 27 70} {0.05 0.055}
} -returnCodes error -result {fit_ptat: 3 temperatures and 2 values}

# core_current

test core_current-1.1 {55 mV over 550 kohm is 100 nA} -body {
    set currents {80e-9 90e-9 100e-9 110e-9 120e-9}
    model::core_current $currents {0.055 0.055 0.055 0.055 0.055} {550e3 550e3 550e3 550e3 550e3} 0.0
} -match approx -result 100e-9

test core_current-1.2 {a positive offset adds to delta-vbe, a negative one takes from it} -body {
    set currents {80e-9 90e-9 100e-9 110e-9 120e-9}
    set dvbes {0.055 0.055 0.055 0.055 0.055}
    set r1s {550e3 550e3 550e3 550e3 550e3}
    list [model::core_current $currents $dvbes $r1s 55e-6] [model::core_current $currents $dvbes $r1s -55e-6]
} -match approx -result {100.1e-9 99.9e-9}

test core_current-1.3 {between two samples the crossing is interpolated} -body {
    model::core_current {50e-9 150e-9} {0.055 0.055} {500e3 500e3} 0.0
} -match approx -result 110e-9

test core_current-2.1 {no crossing in the sweep fails} -body {
    model::core_current {50e-9 60e-9} {0.055 0.055} {550e3 550e3} 0.0
} -returnCodes error -result {core_current: 0 operating points between 5e-8 and 6e-8 A}

test core_current-2.2 {a sweep out of order fails} -body {
    model::core_current {100e-9 90e-9} {0.055 0.055} {550e3 550e3} 0.0
} -returnCodes error -result {core_current currents: not strictly increasing at sample 1}

test core_current-2.3 {a garbled sample fails} -body {
    model::core_current {90e-9 100e-9} {0.055 x} {550e3 550e3} 0.0
} -returnCodes error -result {core_current: not a number: "x"}

# offset_at

test offset_at-1.1 {offset and gain of a rising output} -body {
    set inputs [lmap step {-3 -2 -1 0 1 2 3} {expr {$step * 1e-6}}]
    set outputs [lmap input $inputs {expr {2.7 + 1e5 * ($input - 2e-6)}}]
    model::offset_at $inputs $outputs 2.6
} -match approx -result {1e-6 1e5}

test offset_at-1.2 {a falling output gives a negative gain} -body {
    set inputs [lmap step {-3 -2 -1 0 1 2 3} {expr {$step * 1e-6}}]
    set outputs [lmap input $inputs {expr {2.7 - 1e5 * ($input - 2e-6)}}]
    model::offset_at $inputs $outputs 2.6
} -match approx -result {3e-6 -1e5}

test offset_at-2.1 {an output that never reaches the target fails} -body {
    model::offset_at {-1e-6 0 1e-6} {0.3 0.4 0.5} 2.6
} -returnCodes error -result {offset_at: output crosses 2.6 0 times}

test offset_at-2.2 {an output that crosses twice fails} -body {
    model::offset_at {-1e-6 0 1e-6} {0.3 3.0 0.3} 2.6
} -returnCodes error -result {offset_at: output crosses 2.6 2 times}

# largest_gap

test largest_gap-1.1 {the largest gap is found in either order} -body {
    concat [model::largest_gap {1.0 1.0 1.0} {1.0003 1.0001 1.0}] [model::largest_gap {1.0 1.0 1.0} {1.0 1.0001 1.0003}]
} -match approx -result {0 0.0003 2 0.0003}

test largest_gap-1.2 {a model below the transistors counts as much as one above} -body {
    concat [model::largest_gap {1.0 1.0} {0.9995 1.0002}] [model::largest_gap {0.9995 1.0002} {1.0 1.0}]
} -match approx -result {0 0.0005 0 0.0005}

test largest_gap-2.1 {lists of different lengths fail} -body {
    model::largest_gap {1.0 1.0} {1.0}
} -returnCodes error -result {largest_gap: lengths differ (2 and 1)}

# read_model_output

test read_model_output-1.1 {vref and supply current lines} -body {
    lassign [model::read_model_output "vref 0.0 32 1.025100000\nvref 27.0 0 0.940000000\nidd 27.0 6.7e-07\n"] vrefs idds
    list [dict get $vrefs {0.0 32}] [dict get $vrefs {27.0 0}] [dict get $idds 27.0]
} -result {1.0251 0.94 6.7e-7}

test read_model_output-2.1 {a line that is not the model's fails} -body {
    model::read_model_output "vref 0.0 32 1.0251\nWARNING: something\n"
} -returnCodes error -result {read_model_output: line 2 is not the model's: WARNING: something}

test read_model_output-2.2 {a short line fails} -body {
    model::read_model_output "vref 0.0 1.0251\n"
} -returnCodes error -result {read_model_output: line 1: vref 0.0 1.0251}

test read_model_output-2.3 {a garbled value fails} -body {
    model::read_model_output "vref 0.0 32 nan\n"
} -returnCodes error -result {model line 1: not a number: "nan"}

test read_model_output-2.4 {no output fails} -body {
    model::read_model_output ""
} -returnCodes error -result {read_model_output: no vref line}

# code_points

test code_points-1.1 {each segment row lands on its code, past the early row at code 0} -body {
    set points [model::code_points [measure::read_table [file join $cases model_segments.dat] 10] {0 1 2 4 8 16 32}]
    list [dict get $points 0 node_vref] [dict get $points 4 node_vref] [dict get $points 32 node_vref] \
        [dict get $points 0 node_b] [dict get $points 0 node_e2] [dict get $points 1 node_t0]
} -match approx -result {0.93871454 0.94954627 1.02536961 0.56780332 0.51276071 0.51275775}

test code_points-1.2 {code 8 is segment 4, not row 8} -body {
    set points [model::code_points [measure::read_table [file join $cases model_segments.dat] 10] {0 1 2 4 8 16 32}]
    list [dict get $points 8 node_vref] [dict get $points 16 node_a] [dict get $points 16 node_e2]
} -match approx -result {0.96037802 0.56780417 0.51276069}

test code_points-1.3 {rows are found by their segment in either order} -body {
    set points [model::code_points [measure::read_table [file join $cases model_segments_swapped.dat] 10] {0 1 2 4 8 16 32}]
    list [dict get $points 2 node_vref] [dict get $points 4 node_vref]
} -match approx -result {0.94413038 0.94954627}

test code_points-2.1 {a segment missing fails} -body {
    model::code_points [measure::read_table [file join $cases model_segments_short.dat] 10] {0 1 2 4 8 16 32}
} -returnCodes error -result {code_points: 0 rows of segment 6, one expected}

test code_points-2.2 {a segment twice fails} -body {
    model::code_points [measure::read_table [file join $cases model_segments_twice.dat] 10] {0 1 2 4 8 16 32}
} -returnCodes error -result {code_points: 2 rows of segment 0, one expected}

test code_points-2.3 {a table of the core sweep fails} -body {
    model::code_points {{0 1} {0.5 0.5} {0 1} {0.5 0.5} {0 1} {0.5 0.5}} {0 1}
} -returnCodes error -result {code_points: 6 columns, 10 expected}

test code_points-2.4 {a garbled code fails} -body {
    model::code_points [measure::read_table [file join $cases model_segments.dat] 10] {0 1 2 4 8 16 3x}
} -returnCodes error -result {code_points code: not an integer: "3x"}

# sweep_legs and degrees

test sweep_legs-1.1 {at 27 C one leg goes down and one up} -body {
    model::sweep_legs {0 27 70} 27
} -result {{27 0} {27 70}}

test sweep_legs-1.2 {at 0 C the legs chain up through 27 C, whatever the order of the temperatures} -body {
    list [model::sweep_legs {0 27 70} 0] [model::sweep_legs {70 0 27} 0.0]
} -result {{{0 27} {27 70}} {{0 27} {27 70}}}

test sweep_legs-1.3 {at 70 C the legs chain down through 27 C, whatever the order of the temperatures} -body {
    list [model::sweep_legs {0 27 70} 70] [model::sweep_legs {27 70 0} 70]
} -result {{{70 27} {27 0}} {{70 27} {27 0}}}

test sweep_legs-1.4 {a start between the temperatures that is none of them} -body {
    model::sweep_legs {0 27 70} 25
} -result {{25 0} {25 27} {27 70}}

test sweep_legs-2.1 {a temperature off the whole degrees fails} -body {
    model::sweep_legs {0 27.5 70} 0
} -returnCodes error -result {sweep_legs: 27.5 C is not a whole degree}

test sweep_legs-2.2 {no temperature fails} -body {
    model::sweep_legs {} 27
} -returnCodes error -result {sweep_legs: 1 samples, need at least 2}

test sweep_legs-2.3 {a garbled start fails} -body {
    model::sweep_legs {0 27 70} warm
} -returnCodes error -result {sweep_legs: not a number: "warm"}

test degrees-1.1 {up and down, both ends included} -body {
    list [model::degrees 27 30] [model::degrees 27 25] [model::degrees 5 5]
} -result {{27 28 29 30} {27 26 25} 5}

test degrees-2.1 {a fraction of a degree fails} -body {
    model::degrees 27 27.5
} -returnCodes error -result {degrees last: not an integer: "27.5"}

# state_written, nodeset_lines and supply_current

test state_written-1.1 {the state is written right after the sweep} -body {
    set control [model::state_written [seeded::sweep_control "save all" temp 27 30 leg_30.dat] leg_30.raw]
    set lines [split $control \n]
    set at [lsearch -exact $lines "dc temp 27 30 1"]
    list [lrange $lines 1 2] [lrange $lines $at+1 $at+2] [llength [lsearch -all -exact $lines "write leg_30.raw"]]
} -result {{{save v(vref) i(Vs100)} {save all}} {{set filetype=ascii} {write leg_30.raw}} 1}

test state_written-2.1 {a control without a dc sweep fails} -body {
    model::state_written ".control\nop\n.endc" leg.raw
} -returnCodes error -result {state_written: 0 dc lines, one expected}

test state_written-2.2 {a control with two dc sweeps fails} -body {
    model::state_written ".control\ndc temp 27 0 -1\ndc temp 27 70 1\n.endc" leg.raw
} -returnCodes error -result {state_written: 2 dc lines, one expected}

# a dc temperature leg of two points as ngspice writes it in ascii, with a device internal node
proc leg_raw {} {
    makeFile [rawfile_text "DC transfer characteristic" real \
        {temp-sweep temp-sweep v(vref) voltage v(xdut.xcore.e2) voltage
            v(n.xdut.xcore.xq1.npn13g2#c) voltage i(vsup) current} \
        {{27.0 1.0253686 0.0121 0.0121 -6.692361e-7} {28.0 1.025364 0.0123 0.0123 -6.701e-7}}] \
        leg_28.raw
}

test nodeset_lines-1.1 {node voltages of the last point, without device internals or currents} -body {
    model::nodeset_lines [measure::read_raw_final [leg_raw]]
} -result ".nodeset v(vref)=1.025364\n.nodeset v(xdut.xcore.e2)=0.0123"

test nodeset_lines-2.1 {a point without node voltages fails} -body {
    model::nodeset_lines {temp-sweep 28.0 i(vsup) -6.7e-7}
} -returnCodes error -result {nodeset_lines: no node voltage}

test nodeset_lines-2.2 {a garbled voltage fails} -body {
    model::nodeset_lines {v(vref) 1.02x}
} -returnCodes error -result {nodeset_lines v(vref): not a number: "1.02x"}

test supply_current-1.1 {the current into the supply source counts as drawn} -body {
    list [model::supply_current [measure::read_raw_final [leg_raw]]] \
        [model::supply_current {i(vsup) 4.56e-7}]
} -match approx -result {6.701e-7 4.56e-7}

test supply_current-2.1 {a point without the supply current fails} -body {
    model::supply_current {v(vref) 1.0253}
} -returnCodes error -result {supply_current: no i(vsup)}

test supply_current-2.2 {a garbled current fails} -body {
    model::supply_current {i(vsup) nan}
} -returnCodes error -result {supply_current i(vsup): not a number: "nan"}

# header_at and set_param

test header_at-1.1 {the temperature line is replaced} -body {
    model::header_at "* tt\n.option seed=1\n.temp 27\n.param vdd=3.3" 70
} -result "* tt\n.option seed=1\n.temp 70.0\n.param vdd=3.3"

test header_at-2.1 {a header without a temperature fails} -body {
    model::header_at "* tt\n.param vdd=3.3" 0
} -returnCodes error -result {header_at: .temp: 0 lines, one expected}

test set_param-1.1 {one parameter line is replaced} -body {
    model::set_param ".param ibias=50n\n.param vcm=0.57\nVsup vdd 0 {vdd}" vcm 0.5612
} -result ".param ibias=50n\n.param vcm=0.5612\nVsup vdd 0 {vdd}"

test set_param-2.1 {a missing parameter fails} -body {
    model::set_param ".param ibias=50n" vcm 0.5612
} -returnCodes error -result {set_param: .param vcm: 0 lines, one expected}

# overrides

test overrides-1.1 {one override a line} -body {
    model::overrides {vg0 1.1734 r1_27 547900.0}
} -result "    .vg0(1.1734),\n    .r1_27(547900)"

test overrides-2.1 {a garbled value fails} -body {
    model::overrides {vg0 1.17x}
} -returnCodes error -result {parameter vg0: not a number: "1.17x"}

# the self-checking bench of the model in Icarus

test coab_tb-1.1 {the model passes its own bench} -body {
    set binary [file join $scratch coab_tb.vvp]
    exec iverilog -g2012 -o $binary [file join $root model coab.sv] [file join $root model coab_tb.sv]
    set output [exec vvp -n $binary]
    file delete $binary
    list [regexp -line {^PASS coab_tb$} $output] [regexp -line {^FAIL} $output]
} -result {1 0}


cleanupTests
file delete -force $scratch
