package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts extracted.tcl]

proc case_text {} {
    measure::read_lines_text [file join $::here cases extracted.spice]
}

proc elements {text} {
    lsearch -all -inline -regexp [split $text \n] {^(C|R|X)}
}

test fold-1 {each body joins the net it couples to most, caps shorted by a join go, a body's cap to vss goes} -body {
    lassign [extracted::fold [case_text]] text bodies on_vss shorted substrate
    list [elements $text] $bodies $on_vss [format %.3g $shorted] [format %.3g $substrate]
} -result {{{X0 a mid vss rhigh l=19.4u w=1u b=0} {X1 mid b vss rhigh l=19.4u w=1u b=0} {Cw1 mid a 6e-16} {Cw3 a b 1e-16}} 2 0 7e-17 2e-15}

test fold-10 {a body's cap to vss goes whichever side vss is on, a terminal's cap to vss stays} -body {
    set text [string map {"Cw0 body_0 vss 2e-15" "Cw0 vss body_0 2e-15\nCw5 a vss 3e-16"} [case_text]]
    lassign [extracted::fold $text] text - - - substrate
    list [lsearch -all -inline [elements $text] C*] [format %.3g $substrate]
} -result {{{Cw5 a vss 3e-16} {Cw1 mid a 6e-16} {Cw3 a b 1e-16}} 2e-15}

test fold-2 {the larger coupling wins in either order} -body {
    set first [string map {"Cw3 a b 1e-16" "Cw3 a b 1e-16\nCw5 b body_1 9e-17"} [case_text]]
    set second [string map {"Cw2 body_1 a 4e-17" "Cw2 body_1 a 9e-17" "Cw3 a b 1e-16" "Cw3 a b 1e-16\nCw5 b body_1 4e-17"} [case_text]]
    list [lsearch -inline [elements [lindex [extracted::fold $first] 0]] Cw1*] \
        [lsearch -inline [elements [lindex [extracted::fold $second] 0]] Cw1*]
} -result {{Cw1 mid b 6e-16} {Cw1 mid a 6e-16}}

test fold-3 {a body with no coupling but to vss and bodies joins vss} -body {
    lassign [extracted::fold [string map {"Cw2 body_1 a 4e-17" ""} [case_text]]] text bodies on_vss
    list [lsearch -inline [elements $text] Cw1*] $on_vss
} -result {{Cw1 mid vss 6e-16} 1}

test fold-4 {the subcircuit lines stay} -body {
    lassign [extracted::fold [case_text]] text
    lsearch -all -inline -regexp [split $text \n] {^\.}
} -result {{.subckt pair vss a b} {.ends pair}}

test fold-5 {a floating node that is no body fails} -body {
    extracted::fold [string map {"Rfloat1 body_1 0 1e15" "Rfloat1 body_1 0 1e15\nRfloat2 stray 0 1e15"} [case_text]]
} -returnCodes error -result {extracted: 3 floating nodes for 2 rhigh resistors, so some are not bodies}

test fold-6 {a device on a floating node fails} -body {
    extracted::fold [string map {"X1 mid b" "X1 body_1 b"} [case_text]]
} -returnCodes error -match glob -result {extracted: floating node body_1 is used by: X1 body_1 b *}

test fold-7 {a body that couples most to a net no resistor reaches fails} -body {
    extracted::fold [string map {"Cw3 a b 1e-16" "Cw3 a b 1e-16\nCw5 gate body_1 5e-17"} [case_text]]
} -returnCodes error -result {extracted: body body_1 couples most to gate, which no resistor reaches}

test fold-8 {a garbled capacitance fails} -body {
    extracted::fold [string map {"Cw3 a b 1e-16" "Cw3 a b 1x-16"} [case_text]]
} -returnCodes error -match glob -result {extracted: capacitor Cw3: not a number*}

test fold-9 {a netlist without resistors fails} -body {
    extracted::fold "* empty\n.subckt none a\n.ends none"
} -returnCodes error -result {extracted: no rhigh resistor in the netlist}

test merge-1 {capacitors between one pair of nets become one, in either order of the nets} -body {
    lassign [extracted::merge_parallel [join {
        "X1 a b vss rhigh l=19.4u w=1u b=0"
        "Cw1 a b 1e-16"
        "Cw2 b vss 2e-15"
        "Cw3 b a 3e-16"
        "Cw4 vss b 5e-16"
        "Cw5 a vss 1e-17"
    } \n]] text merged
    list [split $text \n] $merged
} -result {{{X1 a b vss rhigh l=19.4u w=1u b=0} {Cw1 a b 4e-16} {Cw2 b vss 2.5e-15} {Cw5 a vss 1e-17}} 2}

test merge-2 {a netlist without parallel capacitors is unchanged} -body {
    set text [join {"Cw1 a b 1e-16" "Cw2 b vss 2e-15"} \n]
    lassign [extracted::merge_parallel $text] merged count
    list [expr {$merged eq $text}] $count
} -result {1 0}

test merge-3 {a garbled capacitance fails} -body {
    extracted::merge_parallel [join {"Cw1 a b 1e-16" "Cw2 b a 1e-1x"} \n]
} -returnCodes error -match glob -result {extracted: capacitor Cw2: not a number*}

test merge-4 {a capacitor line with a missing value fails} -body {
    extracted::merge_parallel "Cw1 a b"
} -returnCodes error -result {extracted: capacitor line is not NAME A B VALUE: Cw1 a b}

test script-1 {a missing netlist fails the script and writes nothing} -body {
    set target [file join [temporaryDirectory] out.spice]
    set status [catch {exec [info nameofexecutable] [file join $root scripts extracted.tcl] \
        [file join $here cases no_such.spice] $target} message]
    list $status [file exists $target]
} -result {1 0}

test dummies-1 {an instance with every terminal on one net goes, the rest stay} -body {
    lassign [extracted::drop_dummies [join {
        "X1 vss vss vss vss npn13g2 nx=1"
        "X2 e2 e2 vss vss npn13g2 nx=1"
        "X3 vdd vdd vdd vdd sg13_hv_pmos w=1u l=16u"
        "X4 vss vss vss rhigh l=19.4u w=1u b=0"
        "X5 a b coab_pair"
        "X6 a a coab_pair"
        "Cw1 a a 1e-15"
    } \n]] text dropped
    list [split $text \n] $dropped
} -result {{{X2 e2 e2 vss vss npn13g2 nx=1} {X5 a b coab_pair} {Cw1 a a 1e-15}} 4}

test dummies-2 {an instance with one terminal fails} -body {
    extracted::drop_dummies "X1 a npn13g2 nx=1"
} -returnCodes error -result {extracted: instance with fewer than two terminals: X1 a npn13g2 nx=1}

test heating-1 {selft=0 goes on every npn13G2 that does not set it, and on nothing else} -body {
    lassign [extracted::no_self_heating [join {
        "X1 e2 e2 vss vss npn13g2 nx=1"
        "X2 va va vss vss npn13G2 nx=1 selft=1"
        "X3 a b vss rhigh l=19.4u w=1u b=0"
    } \n]] text changed
    list [split $text \n] $changed
} -result {{{X1 e2 e2 vss vss npn13g2 nx=1 selft=0} {X2 va va vss vss npn13G2 nx=1 selft=1} {X3 a b vss rhigh l=19.4u w=1u b=0}} 1}

cleanupTests
