package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] transient-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

proc close_to {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[llength $e] > 1} {
            if {![close_to $e $a $tolerance]} {
                return 0
            }
        } elseif {[string is double -strict $e] && [string is double -strict $a]} {
            if {abs($a - $e) > $tolerance * max(abs($e), 1e-300)} {
                return 0
            }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
customMatch approx {apply {{expected actual} {close_to $expected $actual 1e-9}}}

# window

test window-1.1 {ends interpolated, inner samples kept} -body {
    measure::window {0 1 2 3 4} {0 10 20 10 0} 0.5 2.5
} -match approx -result {{0.5 1 2 2.5} {5.0 10 20 15.0}}

test window-1.2 {ends on samples} -body {
    measure::window {0 1 2 3 4} {0 10 20 10 0} 1 3
} -match approx -result {{1 2 3} {10 20 10}}

test window-2.1 {empty window} -body {
    measure::window {0 1 2} {0 1 2} 1.5 1.5
} -returnCodes error -match glob -result {window: 1.5 .. 1.5 is empty}

test window-2.2 {window past the data} -body {
    measure::window {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*3.0 is outside 0.0 .. 2.0*}

test window-2.3 {garbled value} -body {
    measure::window {0 1 2} {0 nan 2} 0 2
} -returnCodes error -match glob -result {*not a number: "nan"*}

# count_rises

set pulse_times {0 1 2 3 4 5 6 7 8 9 10}
set pulse_values {0 3 0 0 3 3 0 0 3 0 0}

test count_rises-1.1 {all rises} -body {
    measure::count_rises $pulse_times $pulse_values 1.5 0 10
} -result 3

test count_rises-1.2 {rises inside the window only} -body {
    list [measure::count_rises $pulse_times $pulse_values 1.5 0.6 10] \
        [measure::count_rises $pulse_times $pulse_values 1.5 0 7.4] \
        [measure::count_rises $pulse_times $pulse_values 1.5 3.4 7.4]
} -result {2 2 1}

test count_rises-1.3 {a window that starts high counts no rise there} -body {
    measure::count_rises $pulse_times $pulse_values 1.5 4.5 7
} -result 0

test count_rises-1.4 {falls do not count, reaching the level does} -body {
    list [measure::count_rises {0 1 2 3} {3 0 3 0} 1.5 0 3] \
        [measure::count_rises {0 1 2 3} {0 1.5 0 1.4} 1.5 0 3]
} -result {1 1}

test count_rises-2.1 {garbled level} -body {
    measure::count_rises $pulse_times $pulse_values half 0 10
} -returnCodes error -match glob -result {*not a number: "half"*}

test count_rises-2.2 {unequal lists} -body {
    measure::count_rises {0 1 2} {0 1} 0.5 0 2
} -returnCodes error -match glob -result {*lengths differ*}

# peak

test peak-1.1 {largest and least inside the window} -body {
    list [measure::peak {0 1 2 3 4} {0 10 -20 10 30} 0.5 3.5 max] \
        [measure::peak {0 1 2 3 4} {0 10 -20 10 30} 0.5 3.5 min]
} -match approx -result {20.0 -20}

test peak-1.2 {an interpolated end is the peak} -body {
    list [measure::peak {0 1 2 3 4} {0 10 20 10 0} 0 1.5 max] \
        [measure::peak {0 1 2 3 4} {0 10 20 10 0} 2.5 4 min]
} -match approx -result {15.0 0}

test peak-2.1 {bad how} -body {
    measure::peak {0 1 2} {0 1 2} 0 2 largest
} -returnCodes error -match glob -result {*max or min*}

test peak-2.2 {window before the data} -body {
    measure::peak {0 1 2} {0 1 2} -1 2 max
} -returnCodes error -match glob -result {*outside*}

# last_near_floor

test last_near_floor-1.1 {last sample at the least value} -body {
    measure::last_near_floor {0 1 2 3 4 5} {3 1 0.4 0.4 2 3} 0 5 0.01
} -match approx -result 3

test last_near_floor-1.2 {a wider band reaches a later sample} -body {
    list [measure::last_near_floor {0 1 2 3 4 5} {3 0.4 0.6 0.5 2 3} 0 5 0.01] \
        [measure::last_near_floor {0 1 2 3 4 5} {3 0.4 0.6 0.5 2 3} 0 5 0.15]
} -match approx -result {1 3}

test last_near_floor-2.1 {negative band} -body {
    measure::last_near_floor {0 1 2} {1 0 1} 0 2 -0.1
} -returnCodes error -match glob -result {*negative*}

test last_near_floor-2.2 {garbled band} -body {
    measure::last_near_floor {0 1 2} {1 0 1} 0 2 wide
} -returnCodes error -match glob -result {*not a number*}

# settle_band

test settle_band-1.1 {absolute band around the value at stop} -body {
    list [measure::settle_band {0 1 2 3 4} {0 2 1.05 1 1} 0 4 0.1] \
        [measure::settle_band {0 1 2 3 4} {0 2 1.05 1 1} 0.5 4 0.5]
} -match approx -result [list [expr {1 + 0.9 / 0.95}] [expr {0.5 + 0.5 / 0.95}]]

test settle_band-1.2 {leaving below the band} -body {
    measure::settle_band {0 1 2 3 4} {1 1 0.5 1 1} 0 4 0.1
} -match approx -result 2.8

test settle_band-2.1 {band not positive} -body {
    measure::settle_band {0 1 2 3} {0 1 1 1} 0 3 0
} -returnCodes error -match glob -result {*band must be positive*}

test settle_band-2.2 {garbled band} -body {
    measure::settle_band {0 1 2 3} {0 1 1 1} 0 3 tenth
} -returnCodes error -match glob -result {*not a number: "tenth"*}

# step_response

test step_response-1.1 {rising step with 20% overshoot} -body {
    measure::step_response {0 1 2 3 4 5} {1 1 3.4 2.8 3 3} 1 5 0.05
} -match approx -result {20.0 2.5}

test step_response-1.2 {falling step with 10% overshoot} -body {
    measure::step_response {0 1 2 3 4 5} {3 3 0.8 1.08 1 1} 1 5 0.05
} -match approx -result [list 10.0 [expr {1 + 0.1 / 0.28}]]

test step_response-1.3 {no overshoot, an early dip the wrong way does not count} -body {
    measure::step_response {0 1 2 3 4 5} {1 1 0.9 2 3 3} 1 5 0.1
} -match approx -result [list 0.0 [expr {2 + 0.8}]]

test step_response-2.1 {no step} -body {
    measure::step_response {0 1 2 3} {1 2 1 1} 0 3 0.02
} -returnCodes error -match glob -result {*no step between 0 and 3}

test step_response-2.2 {tolerance not positive} -body {
    measure::step_response {0 1 2 3} {1 2 3 3} 0 3 -0.02
} -returnCodes error -match glob -result {*tolerance must be positive*}

test step_response-2.3 {garbled sample} -body {
    measure::step_response {0 1 2 3} {1 2 failed 3} 0 3 0.02
} -returnCodes error -match glob -result {*not a number: "failed"*}

cleanupTests
file delete -force $scratch
