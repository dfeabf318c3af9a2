package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts transient.tcl]
configure {*}$argv

# spice numbers

test spice_number-1.1 {suffixes} -body {
    list [transient::spice_number 20u] [transient::spice_number 1.5m] [transient::spice_number 3Meg] \
        [transient::spice_number 2e-6] [transient::spice_number 7]
} -match glob -result {1.999999999999999*e-5 0.0015 3000000.0 2e-6 7.0}

test spice_number-2.1 {unknown suffix} -body {
    transient::spice_number 2x
} -returnCodes error -match glob -result {*not a number: 2x*}

test spice_number-2.2 {empty} -body {
    transient::spice_number ""
} -returnCodes error -match glob -result {*not a number*}

# scale_step

test scale_step-1.1 {largest step of a .tran line} -body {
    transient::scale_step "R1 a b 1\n.tran 1u {tend} 0 20u\n.end" 4
} -result "R1 a b 1\n.tran 1u {tend} 0 5e-06\n.end"

test scale_step-1.2 {tran in a control part, divisor 10} -body {
    transient::scale_step ".control\ntran 1u 2m 0 5u\n.endc" 10
} -result ".control\ntran 1u 2m 0 5e-07\n.endc"

test scale_step-1.3 {divisor 1 keeps the value} -body {
    transient::scale_step ".tran 0.2u {tend} 0 2u" 1
} -result ".tran 0.2u {tend} 0 2e-06"

test scale_step-2.1 {no largest step} -body {
    transient::scale_step ".tran 1u {tend}" 4
} -returnCodes error -match glob -result {*step stop start max*}

test scale_step-2.2 {two transient lines} -body {
    transient::scale_step ".tran 1u 1m 0 1u\n.control\ntran 1u 1m 0 1u\n.endc" 4
} -returnCodes error -match glob -result {*found 2*}

test scale_step-2.3 {no transient line} -body {
    transient::scale_step "R1 a b 1" 4
} -returnCodes error -match glob -result {*found 0*}

test scale_step-2.4 {divisor below one} -body {
    transient::scale_step ".tran 1u 1m 0 1u" 0.5
} -returnCodes error -match glob -result {*at least 1*}

# header parameters

test header_params-1.1 {names of the header's .param lines} -body {
    transient::header_params ".lib x mos_tt\n.param vdd=3.3\n.PARAM Depth=0.4\n.temp 27"
} -result {vdd depth}

test drop_params-1.1 {the deck's defaults of header parameters go} -body {
    transient::drop_params ".param depth=0.4\n.param rise=1u\n.param tdip=1.2m\nR1 a b 1" {vdd depth rise}
} -result ".param tdip=1.2m\nR1 a b 1"

# stall

test stalled-1.1 {a stalled transient} -body {
    list [transient::stalled "doAnalyses: TRAN:  Timestep too small; time = 0.0112"] \
        [transient::stalled "run simulation(s) aborted"]
} -result {1 1}

test stalled-1.2 {a finished run and another error} -body {
    list [transient::stalled "No. of Data Rows : 7574"] \
        [transient::stalled "Error: measure vref find(AT) : out of interval"]
} -result {0 0}

# fallback tolerances

test attempts-1.1 {the sign-off's tolerances first, the middle step, then the fallback on every grid} -body {
    twophase::attempts {1 4 10}
} -result {{1 {}} {1 {chgtol 1e-16 trtol 1}} {1 {chgtol 1e-18 trtol 1}} {4 {chgtol 1e-18 trtol 1}} {10 {chgtol 1e-18 trtol 1}}}

test attempts-2.1 {no grid} -body {
    twophase::attempts {}
} -returnCodes error -result {attempts: no grid}

test tolerance_line-1.1 {an option line for the fallback, nothing for the sign-off's own} -body {
    list [twophase::tolerance_line {chgtol 1e-18 trtol 1}] [twophase::tolerance_line {}]
} -result {{.option chgtol=1e-18 trtol=1} {}}

test tolerance_line-2.1 {garbled tolerance} -body {
    twophase::tolerance_line {chgtol 1x-18}
} -returnCodes error -match glob -result {tolerance_line chgtol: not a number*}

test tolerance_line-2.2 {tolerance not positive} -body {
    twophase::tolerance_line {trtol -1}
} -returnCodes error -result {tolerance_line: trtol must be positive, not -1}

test tolerance_line-2.3 {an option that is no tolerance of the fallback} -body {
    twophase::tolerance_line {reltol 1e-3}
} -returnCodes error -result {tolerance_line: reltol is not a tolerance of the fallback}

test tolerance_line-2.4 {a name without a value} -body {
    twophase::tolerance_line {chgtol}
} -returnCodes error -result {tolerance_line: not a list of names and values: chgtol}

test attempt_label-1.1 {the middle tolerances named, the sign-off's own not} -body {
    list [twophase::attempt_label {chgtol 1e-16 trtol 1}] [twophase::attempt_label {}]
} -result {{ with .option chgtol=1e-16 trtol=1} {}}

test attempt_label-2.1 {garbled tolerances fail} -body {
    twophase::attempt_label {chgtol}
} -returnCodes error -result {tolerance_line: not a list of names and values: chgtol}

cleanupTests
