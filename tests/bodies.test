package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts bodies.tcl]

proc case_text {} {
    measure::read_lines_text [file join $::here cases bodies.spice]
}

proc elements {text} {
    lsearch -all -inline -regexp [split $text \n] {^(C|R|X)}
}

test bodies-fold-1 {each body joins the net it couples to most, caps shorted by a join go} -body {
    lassign [bodies::fold [case_text]] text bodies on_vss shorted
    list [elements $text] $bodies $on_vss [format %.3g $shorted]
} -result {{{X0 a mid vss rhigh l=19.4u w=1u b=0} {X1 mid b vss rhigh l=19.4u w=1u b=0} {Cw0 mid vss 2e-15} {Cw1 mid a 6e-16} {Cw3 a b 1e-16}} 2 0 7e-17}

test bodies-fold-2 {the larger coupling wins in either order} -body {
    set first [string map {"Cw3 a b 1e-16" "Cw3 a b 1e-16\nCw5 b body_1 9e-17"} [case_text]]
    set second [string map {"Cw2 body_1 a 4e-17" "Cw2 body_1 a 9e-17" "Cw3 a b 1e-16" "Cw3 a b 1e-16\nCw5 b body_1 4e-17"} [case_text]]
    list [lsearch -inline [elements [lindex [bodies::fold $first] 0]] Cw1*] \
        [lsearch -inline [elements [lindex [bodies::fold $second] 0]] Cw1*]
} -result {{Cw1 mid b 6e-16} {Cw1 mid a 6e-16}}

test bodies-fold-3 {a body with no coupling but to vss and bodies joins vss} -body {
    lassign [bodies::fold [string map {"Cw2 body_1 a 4e-17" ""} [case_text]]] text bodies on_vss
    list [lsearch -inline [elements $text] Cw1*] $on_vss
} -result {{Cw1 mid vss 6e-16} 1}

test bodies-fold-4 {the subcircuit lines stay} -body {
    lassign [bodies::fold [case_text]] text
    lsearch -all -inline -regexp [split $text \n] {^\.}
} -result {{.subckt pair vss a b} {.ends pair}}

test bodies-fold-5 {a floating node that is no body fails} -body {
    bodies::fold [string map {"Rfloat1 body_1 0 1e15" "Rfloat1 body_1 0 1e15\nRfloat2 stray 0 1e15"} [case_text]]
} -returnCodes error -result {bodies: 3 floating nodes for 2 rhigh resistors, so some are not bodies}

test bodies-fold-6 {a device on a floating node fails} -body {
    bodies::fold [string map {"X1 mid b" "X1 body_1 b"} [case_text]]
} -returnCodes error -match glob -result {bodies: floating node body_1 is used by: X1 body_1 b *}

test bodies-fold-7 {a body that couples most to a net no resistor reaches fails} -body {
    bodies::fold [string map {"Cw3 a b 1e-16" "Cw3 a b 1e-16\nCw5 gate body_1 5e-17"} [case_text]]
} -returnCodes error -result {bodies: body body_1 couples most to gate, which no resistor reaches}

test bodies-fold-8 {a garbled capacitance fails} -body {
    bodies::fold [string map {"Cw3 a b 1e-16" "Cw3 a b 1x-16"} [case_text]]
} -returnCodes error -match glob -result {bodies: capacitor Cw3: not a number*}

test bodies-fold-9 {a netlist without resistors fails} -body {
    bodies::fold "* empty\n.subckt none a\n.ends none"
} -returnCodes error -result {bodies: no rhigh resistor in the netlist}

test bodies-script-1 {a missing netlist fails the script and writes nothing} -body {
    set target [file join [temporaryDirectory] out.spice]
    set status [catch {exec [info nameofexecutable] [file join $root scripts bodies.tcl] \
        [file join $here cases no_such.spice] $target} message]
    list $status [file exists $target]
} -result {1 0}

cleanupTests
