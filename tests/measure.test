package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]
source [file join $here rawfile.tcl]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] measure-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

# numeric comparison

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
customMatch near {apply {{expected actual} {close_to $expected $actual 1e-5}}}

proc sample {from to step body} {
    set times {}
    set values {}
    for {set i 0} {$from + $i * $step <= $to * (1 + 1e-12)} {incr i} {
        set t [expr {$from + $i * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# read_table

test read_table-1.1 {wrdata table with blank lines} -body {
    measure::read_table [file join $cases wrdata.dat] 4
} -match approx -result {{0 1e-6 2e-6 3e-6} {0 0.5 1.0 1.5} {0 1e-6 2e-6 3e-6} {1.2 1.15 1.1 1.05}}

test read_table-1.2 {column order kept} -body {
    lindex [measure::read_table [file join $cases wrdata.dat] 4] 3 end
} -match approx -result 1.05

test read_table-2.1 {ragged row} -body {
    measure::read_table [file join $cases ragged.dat] 4
} -returnCodes error -match glob -result {*line 2 has 3 columns, expected 4*}

test read_table-2.2 {wrong column count asked} -body {
    measure::read_table [file join $cases wrdata.dat] 2
} -returnCodes error -match glob -result {*line 1 has 4 columns, expected 2*}

test read_table-2.3 {nan token} -body {
    measure::read_table [file join $cases nan.dat] 4
} -returnCodes error -match glob -result {*not a number: "nan"*}

test read_table-2.4 {missing file} -body {
    measure::read_table [file join $cases absent.dat] 4
} -returnCodes error -match glob -result {*no such file*}

test read_table-2.5 {empty file} -setup {
    set path [makeFile "\n\n" empty.dat]
} -body {
    measure::read_table $path 2
} -cleanup {
    removeFile empty.dat
} -returnCodes error -match glob -result {*has no rows*}

test read_table-2.6 {text and inf tokens} -setup {
    set path [makeFile "0 1\n1 inf\n" inf.dat]
    set other [makeFile "0 1\n1 failed\n" text.dat]
} -body {
    list [catch {measure::read_table $path 2} first] $first \
        [catch {measure::read_table $other 2} second] $second
} -cleanup {
    removeFile inf.dat
    removeFile text.dat
} -match glob -result {1 {*not a number: "inf"} 1 {*not a number: "failed"}}

test read_table-2.7 {leading zero is decimal} -setup {
    set path [makeFile "010 1\n" octal.dat]
} -body {
    lindex [measure::read_table $path 2] 0 0
} -cleanup {
    removeFile octal.dat
} -match approx -result 10.0

# read_figures

test read_figures-1.1 {good log} -body {
    measure::read_figures [file join $cases good.log]
} -match approx -result {tstart 6.931587e-07 vref_max 1.204512 iq 1.38e-06 tc_ppm 12.5}

test read_figures-1.2 {figure repeated with the same value} -setup {
    set path [makeFile "vref = 1.2\nvref = 1.2e0\n" twice.log]
} -body {
    measure::read_figures $path
} -cleanup {
    removeFile twice.log
} -match approx -result {vref 1.2}

test read_figures-2.1 {nan figure} -body {
    measure::read_figures [file join $cases garbled.log]
} -returnCodes error -match glob -result {*vref_max*not a number: "nan"*}

test read_figures-2.2 {failed measure} -body {
    measure::read_figures [file join $cases failed.log]
} -returnCodes error -match glob -result {*line 9 reports a failure: Error: measure*}

test read_figures-2.3 {failed! without error line} -setup {
    set path [makeFile "vref = 1.2\n .meas tran tsettle when v(vref)=1.3 failed!\n" failed2.log]
} -body {
    measure::read_figures $path
} -cleanup {
    removeFile failed2.log
} -returnCodes error -match glob -result {*line 2 reports a failure*}

test read_figures-2.4 {timestep too small} -setup {
    set path [makeFile "vref = 1.2\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n" timestep.log]
} -body {
    measure::read_figures $path
} -cleanup {
    removeFile timestep.log
} -returnCodes error -match glob -result {*reports a failure*Timestep too small*}

test read_figures-2.5 {aborted and fatal} -setup {
    set aborted [makeFile "vref = 1.2\nngspice.c: simulation(s) aborted\n" aborted.log]
    set fatal [makeFile "Fatal error: no circuit\n" fatal.log]
    set lower [makeFile "error: unknown model\nvref = 1.2\n" lower.log]
} -body {
    list [catch {measure::read_figures $aborted}] \
        [catch {measure::read_figures $fatal}] \
        [catch {measure::read_figures $lower}]
} -cleanup {
    removeFile aborted.log
    removeFile fatal.log
    removeFile lower.log
} -result {1 1 1}

test read_figures-2.6 {text value} -setup {
    set path [makeFile "vref = failed\n" text.log]
} -body {
    measure::read_figures $path
} -cleanup {
    removeFile text.log
} -returnCodes error -match glob -result {*vref*not a number: "failed"*}

test read_figures-2.7 {inf value} -setup {
    set path [makeFile "iq = -inf\n" inf.log]
} -body {
    measure::read_figures $path
} -cleanup {
    removeFile inf.log
} -returnCodes error -match glob -result {*not a number: "-inf"*}

test read_figures-2.8 {empty log} -setup {
    set path [makeFile "" empty.log]
} -body {
    measure::read_figures $path
} -cleanup {
    removeFile empty.log
} -returnCodes error -match glob -result {*is empty*}

test read_figures-2.9 {log without figures} -setup {
    set path [makeFile "Circuit: coab\nNo. of Data Rows : 10\n" bare.log]
} -body {
    measure::read_figures $path
} -cleanup {
    removeFile bare.log
} -returnCodes error -match glob -result {*has no figures*}

test read_figures-2.10 {missing log} -body {
    measure::read_figures [file join $cases absent.log]
} -returnCodes error -match glob -result {*no such file*}

test read_figures-2.11 {figure with two values} -setup {
    set path [makeFile "vref = 1.2\nvref = 1.3\n" conflict.log]
} -body {
    measure::read_figures $path
} -cleanup {
    removeFile conflict.log
} -returnCodes error -match glob -result {*second value*}

# slope

test slope-1.1 {a line of 2 uV/K with a bow that the fit averages out} -body {
    set temps {}
    set values {}
    for {set t 0} {$t <= 70} {incr t} {
        lappend temps $t
        lappend values [expr {1.0 + 2e-6 * $t + 1e-7 * ($t - 35) ** 2}]
    }
    expr {[measure::slope $temps $values] * 1e6}
} -match approx -result 2.0

test slope-1.2 {a falling line gives a negative slope} -body {
    measure::slope {0 35 70} {1.007 1.0035 1.0}
} -match approx -result -1e-4

test slope-2.1 {one point has no slope} -body {
    measure::slope {27} {1.0}
} -returnCodes error -match glob -result {slope times:*}

test slope-2.2 {a garbled value fails} -body {
    measure::slope {0 35 70} {1.0 x 1.0}
} -returnCodes error -match glob -result {slope values: not a number*}

test slope-2.3 {temperatures out of order fail} -body {
    measure::slope {70 35 0} {1.0 1.0035 1.007}
} -returnCodes error -match glob -result {slope times*}

# box_tc

test box_tc-1.1 {parabola in 5 C steps, 27 interpolated} -body {
    set temps {}
    set values {}
    for {set t 0} {$t <= 70} {incr t 5} {
        lappend temps $t
        lappend values [expr {1.025 - 2e-6 * ($t - 35) ** 2}]
    }
    measure::box_tc $temps $values
} -match approx -result 34.1510059910622

test box_tc-1.2 {parabola in 1 C steps, 27 sampled} -body {
    set temps {}
    set values {}
    for {set t 0} {$t <= 70} {incr t} {
        lappend temps $t
        lappend values [expr {1.025 - 2e-6 * ($t - 35) ** 2}]
    }
    measure::box_tc $temps $values
} -match approx -result 34.15060612447213

test box_tc-1.3 {falling line} -body {
    measure::box_tc {0 27 70} {1.0 0.9973 0.993}
} -match approx -result [expr {0.007 / (0.9973 * 70) * 1e6}]

test box_tc-1.4 {negative quantity} -body {
    measure::box_tc {0 27 70} {-1.0 -1.0027 -1.007}
} -match approx -result 99.73072703700011

test box_tc-2.1 {27 outside range} -body {
    measure::box_tc {30 50 70} {1.0 1.001 1.002}
} -returnCodes error -match glob -result {*27*outside*}

test box_tc-2.2 {unsorted temps} -body {
    measure::box_tc {0 70 27} {1.0 1.001 1.002}
} -returnCodes error -match glob -result {*not strictly increasing*}

test box_tc-2.3 {two samples} -body {
    measure::box_tc {0 70} {1.0 1.001}
} -returnCodes error -match glob -result {*2 samples, need at least 3*}

test box_tc-2.4 {unequal lengths} -body {
    measure::box_tc {0 27 50 70} {1.0 1.001 1.002}
} -returnCodes error -match glob -result {*lengths differ (4 and 3)*}

test box_tc-2.5 {nan value} -body {
    measure::box_tc {0 27 70} {1.0 nan 1.002}
} -returnCodes error -match glob -result {*not a number: "nan"*}

test box_tc-2.6 {repeated temperature} -body {
    measure::box_tc {0 27 27 70} {1.0 1.001 1.001 1.002}
} -returnCodes error -match glob -result {*not strictly increasing*}

# crossing

set triangle_times {}
set triangle_values {}
for {set t 0} {$t <= 20} {incr t} {
    lappend triangle_times $t
    lappend triangle_values [expr {5 - abs(($t % 10) - 5)}]
}

test crossing-1.1 {rise on a ramp} -body {
    measure::crossing $triangle_times $triangle_values 2.3 rise
} -match approx -result 2.3

test crossing-1.2 {fall on a ramp} -body {
    measure::crossing $triangle_times $triangle_values 2.3 fall
} -match approx -result 7.7

test crossing-1.3 {rise after a time} -body {
    measure::crossing $triangle_times $triangle_values 2.3 rise 5
} -match approx -result 12.3

test crossing-1.4 {after inside the crossing segment} -body {
    list [measure::crossing $triangle_times $triangle_values 2.3 rise 2.2] \
        [measure::crossing $triangle_times $triangle_values 2.3 rise 2.4]
} -match approx -result {2.3 12.3}

test crossing-1.5 {fall after a time} -body {
    measure::crossing $triangle_times $triangle_values 2.3 fall 8
} -match approx -result 17.7

test crossing-2.1 {no rise after the last one} -body {
    measure::crossing $triangle_times $triangle_values 2.3 rise 13
} -returnCodes error -match glob -result {*no rise through 2.3*}

test crossing-2.2 {level never reached} -body {
    measure::crossing $triangle_times $triangle_values 6 fall
} -returnCodes error -match glob -result {*no fall*}

test crossing-2.3 {bad direction} -body {
    measure::crossing $triangle_times $triangle_values 2.3 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossing-2.4 {unsorted times} -body {
    measure::crossing {0 2 1 3} {0 1 2 3} 1.5 rise
} -returnCodes error -match glob -result {*not strictly increasing*}

test crossing-2.5 {garbled value} -body {
    measure::crossing {0 1 2 3} {0 1 failed 3} 1.5 rise
} -returnCodes error -match glob -result {*not a number: "failed"*}

# settle_time

test settle_time-1.1 {rising exponential to 1 percent} -body {
    lassign [sample 0 20e-6 1e-8 {expr {1 - exp(-$t / 1e-6)}}] times values
    measure::settle_time $times $values 0 20e-6 0.01
} -match near -result 4.605169981933903e-06

test settle_time-1.2 {falling exponential from a later start} -body {
    lassign [sample 0 22e-6 1e-8 {
        expr {$t < 2e-6 ? 1.2 : 0.5 + 0.7 * exp(-($t - 2e-6) / 1e-6)}
    }] times values
    measure::settle_time $times $values 2e-6 22e-6 0.01
} -match near -result 4.941642136933453e-06

test settle_time-1.3 {last exit after a glitch} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1 1 1.5 1 1 1}
    list [measure::settle_time $times $values 0 6 0.1] \
        [measure::settle_time $times $values 1 6 0.1]
} -match approx -result {3.8 2.8}

test settle_time-1.4 {exit below the band} -body {
    measure::settle_time {0 1 2 3 4} {1 1 0.5 1 1} 0 4 0.1
} -match approx -result 2.8

test settle_time-1.5 {settled over the whole window} -body {
    measure::settle_time {0 1 2 3 4} {1.0 1.05 0.96 1.0 1.0} 0 4 0.1
} -match approx -result 0.0

test settle_time-1.6 {final value interpolated at stop} -body {
    measure::settle_time {0 1 2 3 4} {0 0 2 2 2} 0 1.5 0.1
} -match approx -result [expr {1 + 0.9 * 0.5}]

test settle_time-2.1 {too few samples in the window} -body {
    measure::settle_time {0 1 2 3} {0 1 1 1} 1.2 1.8 0.01
} -returnCodes error -match glob -result {*0 samples in the window*}

test settle_time-2.2 {window outside the data} -body {
    measure::settle_time {0 1 2 3} {0 1 1 1} 1 5 0.01
} -returnCodes error -match glob -result {*outside*}

test settle_time-2.3 {zero final value} -body {
    measure::settle_time {0 1 2 3} {1 0 0 0} 0 3 0.01
} -returnCodes error -match glob -result {*final value is zero*}

test settle_time-2.4 {nan sample} -body {
    measure::settle_time {0 1 2 3} {0 nan 1 1} 0 3 0.01
} -returnCodes error -match glob -result {*not a number*}

# count_pulses

proc square {last high_from high_to} {
    set times {}
    set values {}
    for {set t 0} {$t <= $last} {incr t} {
        set phase [expr {$t % 10}]
        lappend times $t
        lappend values [expr {$phase >= $high_from && $phase < $high_to ? 1.0 : 0.0}]
    }
    return [list $times $values]
}

test count_pulses-1.1 {square wave starting low} -body {
    measure::count_pulses {*}[square 24 3 5] 0.5
} -result 3

test count_pulses-1.2 {square wave starting high} -body {
    measure::count_pulses {*}[square 34 0 5] 0.5
} -result 4

test count_pulses-1.3 {reaching the level counts} -body {
    measure::count_pulses {0 1 2 3 4} {0 1 0 1 0} 1
} -result 2

test count_pulses-1.4 {no pulse} -body {
    measure::count_pulses {0 1 2} {0 0.2 0.1} 0.5
} -result 0

test count_pulses-2.1 {one sample} -body {
    measure::count_pulses {0} {1} 0.5
} -returnCodes error -match glob -result {*need at least 2*}

test count_pulses-2.2 {ragged lists} -body {
    measure::count_pulses {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*lengths differ*}

# worst

test worst-1.1 {max in both orders} -body {
    list [measure::worst {3 7} max] [measure::worst {7 3} max]
} -match approx -result {{1 7.0} {0 7.0}}

test worst-1.2 {min in both orders} -body {
    list [measure::worst {3 7} min] [measure::worst {7 3} min]
} -match approx -result {{0 3.0} {1 3.0}}

test worst-1.3 {absmax with negatives in both orders} -body {
    list [measure::worst {-7 3} absmax] [measure::worst {3 -7} absmax] \
        [measure::worst {-3 2} max] [measure::worst {2 -3} min]
} -match approx -result {{0 -7.0} {1 -7.0} {1 2.0} {1 -3.0}}

test worst-1.4 {ties pick the first} -body {
    list [measure::worst {5 2 5} max] [measure::worst {2 -5 5} absmax] \
        [measure::worst {4 1 1} min]
} -match approx -result {{0 5.0} {1 -5.0} {1 1.0}}

test worst-2.1 {empty list} -body {
    measure::worst {} max
} -returnCodes error -match glob -result {*0 samples*}

test worst-2.2 {bad how} -body {
    measure::worst {1 2} largest
} -returnCodes error -match glob -result {*max, min or absmax*}

test worst-2.3 {failed entry} -body {
    measure::worst {1 failed 2} max
} -returnCodes error -match glob -result {*not a number: "failed"*}

# nearest_code

test nearest_code-1.1 {nearest in both orders} -body {
    list [measure::nearest_code {0 1 2 3} {1.0 1.25 1.5 1.75} 1.3] \
        [measure::nearest_code {3 2 1 0} {1.75 1.5 1.25 1.0} 1.3] \
        [measure::nearest_code {0 1 2 3} {1.0 1.25 1.5 1.75} 1.45]
} -result {1 1 2}

test nearest_code-1.2 {tie picks the lower code} -body {
    list [measure::nearest_code {0 1 2 3} {1.0 1.25 1.5 1.75} 1.375] \
        [measure::nearest_code {3 2 1 0} {1.75 1.5 1.25 1.0} 1.375]
} -result {1 1}

test nearest_code-1.3 {target beyond the range} -body {
    list [measure::nearest_code {0 1 2} {1.0 1.1 1.2} 2.0] \
        [measure::nearest_code {0 1 2} {1.0 1.1 1.2} 0.0]
} -result {2 0}

test nearest_code-2.1 {unequal lengths} -body {
    measure::nearest_code {0 1 2} {1.0 1.1} 1.05
} -returnCodes error -match glob -result {*lengths differ*}

test nearest_code-2.2 {no codes} -body {
    measure::nearest_code {} {} 1.2
} -returnCodes error -match glob -result {*0 samples*}

test nearest_code-2.3 {nan value} -body {
    measure::nearest_code {0 1} {1.0 nan} 1.2
} -returnCodes error -match glob -result {*not a number*}

# trim_figures

proc linear_trim {slope} {
    set codes {}
    set values {}
    for {set k 0} {$k < 64} {incr k} {
        lappend codes $k
        lappend values [expr {1.2 + ($k - 32) * $slope}]
    }
    return [list $codes $values]
}

test trim_figures-1.1 {linear trim} -body {
    lassign [linear_trim 0.5e-3] codes values
    set figures [measure::trim_figures $codes $values 32]
    lmap name {span_low_pct span_high_pct step_max_pct} {dict get $figures $name}
} -match approx -result {1.3333333333333335 1.2916666666666667 0.04166666666666667}

test trim_figures-1.2 {wide carry step} -body {
    set figures [measure::trim_figures {0 1 2 3 4 5 6 7} \
        {1.000 1.001 1.002 1.003 1.007 1.008 1.009 1.010} 4]
    lmap name {span_low_pct span_high_pct step_max_pct} {dict get $figures $name}
} -match approx -result {0.6951340615690169 0.297914597815293 0.397219463753724}

test trim_figures-1.3 {carry step going back} -body {
    set figures [measure::trim_figures {0 1 2 3 4 5 6 7} \
        {1.000 1.001 1.002 1.003 0.998 0.999 1.000 1.001} 4]
    lmap name {span_low_pct span_high_pct step_max_pct} {dict get $figures $name}
} -match approx -result [list [expr {-0.002 / 0.998 * 100}] \
    [expr {0.003 / 0.998 * 100}] [expr {0.005 / 0.998 * 100}]]

test trim_figures-1.4 {reversed trim} -body {
    lassign [linear_trim -0.5e-3] codes values
    set figures [measure::trim_figures $codes $values 32]
    lmap name {span_low_pct span_high_pct step_max_pct} {dict get $figures $name}
} -match approx -result {-1.3333333333333335 -1.2916666666666667 0.04166666666666667}

test trim_figures-2.1 {gap in codes} -body {
    measure::trim_figures {0 1 3} {1.0 1.1 1.2} 1
} -returnCodes error -match glob -result {*not consecutive*}

test trim_figures-2.2 {descending codes} -body {
    measure::trim_figures {2 1 0} {1.2 1.1 1.0} 1
} -returnCodes error -match glob -result {*not consecutive*}

test trim_figures-2.3 {mid outside codes} -body {
    measure::trim_figures {0 1 2} {1.0 1.1 1.2} 5
} -returnCodes error -match glob -result {*outside 0 .. 2*}

test trim_figures-2.4 {one code} -body {
    measure::trim_figures {0} {1.0} 0
} -returnCodes error -match glob -result {*need at least 2*}

test trim_figures-2.5 {garbled value} -body {
    measure::trim_figures {0 1 2} {1.0 inf 1.2} 1
} -returnCodes error -match glob -result {*not a number: "inf"*}

# span_use

test span_use-1.1 {above target uses the low span} -body {
    measure::span_use 1.0 1.2 1.25 1.1
} -match approx -result 50.0

test span_use-1.2 {below target uses the high span} -body {
    measure::span_use 1.0 1.2 1.25 1.24
} -match approx -result -80.0

test span_use-1.3 {on target} -body {
    measure::span_use 1.0 1.2 1.25 1.2
} -match approx -result 0.0

test span_use-2.1 {no span below} -body {
    measure::span_use 1.2 1.2 1.25 1.1
} -returnCodes error -match glob -result {*no trim span below*}

test span_use-2.2 {reversed span above} -body {
    measure::span_use 1.0 1.2 1.15 1.24
} -returnCodes error -match glob -result {*no trim span above*}

test span_use-2.3 {text input} -body {
    measure::span_use 1.0 failed 1.25 1.2
} -returnCodes error -match glob -result {*not a number*}

# run_ngspice

set fake_bin [file join [temporaryDirectory] bin]
file mkdir $fake_bin
set fake [open [file join $fake_bin ngspice] w]
puts $fake {#!/usr/bin/env sh
if [ "$1" != "-b" ] || [ ! -f "$2" ]; then
    echo "fake ngspice: bad arguments $*"
    exit 3
fi
echo "fake ngspice note" >&2
cat "$NGSPICE_FAKE_LOG"
exit "$NGSPICE_FAKE_STATUS"}
close $fake
file attributes [file join $fake_bin ngspice] -permissions 0755
set deck [makeFile "* fake deck\n.end\n" fake.cir]

proc fake_ngspice {log status} {
    set ::saved_path $::env(PATH)
    set ::env(PATH) $::fake_bin:$::env(PATH)
    set ::env(NGSPICE_FAKE_LOG) $log
    set ::env(NGSPICE_FAKE_STATUS) $status
}

proc real_ngspice {} {
    set ::env(PATH) $::saved_path
    unset -nocomplain ::env(NGSPICE_FAKE_LOG) ::env(NGSPICE_FAKE_STATUS)
}

test run_ngspice-1.1 {good run} -setup {
    fake_ngspice [file join $cases good.log] 0
} -body {
    set log [file join [temporaryDirectory] good_run.log]
    set figures [measure::run_ngspice $deck $log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    list [dict get $figures vref_max] [dict get $figures iq] \
        [string match "*fake ngspice note*" $text]
} -cleanup {
    real_ngspice
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] *_run.log]
} -match approx -result {1.204512 1.38e-06 1}

test run_ngspice-2.1 {garbled log} -setup {
    fake_ngspice [file join $cases garbled.log] 0
} -body {
    measure::run_ngspice $deck [file join [temporaryDirectory] garbled_run.log]
} -cleanup {
    real_ngspice
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] *_run.log]
} -returnCodes error -match glob -result {*not a number: "nan"*}

test run_ngspice-2.2 {nonzero exit with a good log} -setup {
    fake_ngspice [file join $cases good.log] 2
} -body {
    measure::run_ngspice $deck [file join [temporaryDirectory] status_run.log]
} -cleanup {
    real_ngspice
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] *_run.log]
} -returnCodes error -match glob -result {*exited with status 2*}

test run_ngspice-2.3 {failed measure} -setup {
    fake_ngspice [file join $cases failed.log] 0
} -body {
    measure::run_ngspice $deck [file join [temporaryDirectory] failed_run.log]
} -cleanup {
    real_ngspice
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] *_run.log]
} -returnCodes error -match glob -result {*reports a failure*}

test run_ngspice-2.4 {missing deck} -setup {
    fake_ngspice [file join $cases good.log] 0
} -body {
    measure::run_ngspice [file join $cases absent.cir] [file join [temporaryDirectory] absent_run.log]
} -cleanup {
    real_ngspice
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] *_run.log]
} -returnCodes error -match glob -result {*no such deck*}

# print_figures

test print_figures-1.1 {six significant digits} -body {
    measure::print_figures {vref 1.200123456 tc_ppm 12.3456789 iq 1.5e-6 count 3}
} -output "vref = 1.20012\ntc_ppm = 12.3457\niq = 1.5e-06\ncount = 3\n"

test print_figures-2.1 {nan figure} -body {
    measure::print_figures {vref nan}
} -returnCodes error -match glob -result {*vref*not a number*}

test print_figures-2.2 {no figures} -body {
    measure::print_figures {}
} -returnCodes error -match glob -result {*no figures*}

test print_figures-2.3 {odd list} -body {
    measure::print_figures {vref 1.2 iq}
} -returnCodes error -match glob -result {*not a list of names and values*}

file delete -force $fake_bin
removeFile fake.cir

# phase margin

proc two_pole {dc_gain pole1 pole2 sign} {
    set freqs {}
    set gains {}
    set phases {}
    for {set decade 0} {$decade <= 140} {incr decade} {
        set f [expr {pow(10, $decade / 20.0)}]
        set magnitude [expr {$dc_gain / sqrt((1 + pow($f / $pole1, 2)) * (1 + pow($f / $pole2, 2)))}]
        set phase [expr {-(atan($f / $pole1) + atan($f / $pole2)) * 180 / acos(-1)}]
        if {$sign < 0} {
            set phase [expr {$phase + 180}]
        }
        lappend freqs $f
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases $phase
    }
    list $freqs $gains $phases
}

test phase_margin-1.1 {two poles, second pole just above the crossover} -body {
    lassign [two_pole 1e4 10 1e5 1] freqs gains phases
    lassign [measure::phase_margin $freqs $gains $phases] margin crossover
    list [expr {abs($margin - 51.8) < 1.0}] [expr {abs($crossover / 7.86e4 - 1) < 0.02}]
} -result {1 1}

test phase_margin-1.2 {a far second pole gives nearly 90 degrees} -body {
    lassign [two_pole 1e4 10 1e7 1] freqs gains phases
    lassign [measure::phase_margin $freqs $gains $phases] margin crossover
    list [expr {abs($margin - 89.4) < 0.5}] [expr {abs($crossover / 1e5 - 1) < 0.02}]
} -result {1 1}

test phase_margin-1.3 {positive feedback is refused} -body {
    lassign [two_pole 1e4 10 1e5 -1] freqs gains phases
    measure::phase_margin $freqs $gains $phases
} -returnCodes error -match glob -result {*not negative*}

test phase_margin-1.4 {a loop below 0 dB is refused} -body {
    lassign [two_pole 0.5 10 1e5 1] freqs gains phases
    measure::phase_margin $freqs $gains $phases
} -returnCodes error -match glob -result {*no crossover*}

test phase_margin-1.5 {garbled gain is refused} -body {
    measure::phase_margin {1 10 100} {20 nan -20} {0 -45 -90}
} -returnCodes error -match glob -result {*}

# closed-loop peaking

# magnitude of a second-order low pass with damping zeta and natural frequency 1 kHz
proc second_order {zeta} {
    set freqs {}
    set magnitudes {}
    for {set step 0} {$step <= 400} {incr step} {
        set f [expr {pow(10, $step / 100.0)}]
        set x [expr {$f / 1e3}]
        lappend freqs $f
        lappend magnitudes [expr {1 / sqrt(pow(1 - $x * $x, 2) + pow(2 * $zeta * $x, 2))}]
    }
    list $freqs $magnitudes
}

test peaking-1.1 {damping 0.5 peaks by 15.47% near 707 Hz} -body {
    lassign [measure::peaking {*}[second_order 0.5]] peak at
    list [expr {abs($peak - 15.47) < 0.05}] [expr {abs($at / 707.1 - 1) < 0.03}]
} -result {1 1}

test peaking-1.2 {damping 0.8 does not peak} -body {
    measure::peaking {*}[second_order 0.8]
} -result {0.0 1.0}

test peaking-1.3 {the larger of two peaks, first one larger} -body {
    measure::peaking {1 10 100 1000 10000} {2.0 2.4 2.0 2.2 1.0}
} -result {19.999999999999996 10.0}

test peaking-1.4 {the larger of two peaks, second one larger} -body {
    measure::peaking {1 10 100 1000 10000} {2.0 2.2 2.0 2.4 1.0}
} -result {19.999999999999996 1000.0}

test peaking-2.1 {garbled magnitude fails} -body {
    measure::peaking {1 10 100} {1.0 nan 0.5}
} -returnCodes error -match glob -result {peaking values: *}

test peaking-2.2 {zero low-frequency magnitude fails} -body {
    measure::peaking {1 10 100} {0.0 1.0 0.5}
} -returnCodes error -result {peaking: magnitude is 0.0 at the first frequency}

test peaking-2.3 {missing magnitudes fail} -body {
    measure::peaking {1 10 100} {}
} -returnCodes error -match glob -result {peaking values: *}

# rawfile

# an ascii rawfile of two points of time, v(vref) and v(xdut.vgp), written by the test
proc raw_case {name flags values} {
    makeFile [rawfile_text "Transient Analysis" $flags {time time v(vref) voltage v(xdut.vgp) voltage} \
        [list {1.0e-03 1.020000e+00 2.500000e+00} [list 1.5e-03 {*}$values]]] $name
}

test read_raw_final-1.1 {last point of each vector} -body {
    set final [measure::read_raw_final [raw_case settle.raw real {1.025600e+00 2.497000e+00}]]
    list [dict get $final time] [dict get $final v(vref)] [dict get $final v(xdut.vgp)]
} -match approx -result {1.5e-3 1.0256 2.497}

test read_raw_final-1.2 {nan is refused} -body {
    measure::read_raw_final [raw_case settle_nan.raw real {1.025600e+00 nan}]
} -returnCodes error -match glob -result {*not a number*}

test read_raw_final-1.3 {a cut file is refused} -body {
    measure::read_raw_final [raw_case settle_short.raw real {1.025600e+00}]
} -returnCodes error -match glob -result {*tokens*}

test read_raw_final-1.4 {complex data is refused} -body {
    measure::read_raw_final [raw_case settle_complex.raw complex {1.025600e+00 2.497000e+00}]
} -returnCodes error -match glob -result {*complex*}

test read_raw_final-1.5 {a missing file is refused} -body {
    measure::read_raw_final [file join $cases no_such.raw]
} -returnCodes error -match glob -result {*no such file*}

test read_raw_vectors-1.1 {last point in the file's order, a repeated name kept twice} -body {
    measure::read_raw_vectors [makeFile [rawfile_text "Integrated Noise" real \
        {v(onoise_total) voltage v(onoise_a) voltage v(onoise_a) voltage} {{6e-6 2e-6 3e-6}}] \
        repeats.raw] sources
} -match approx -result {1 {v(onoise_total) 6e-6 v(onoise_a) 2e-6 v(onoise_a) 3e-6}}

test read_raw_vectors-1.2 {a sweep variable with a grid attribute, the last of three points} -body {
    measure::read_raw_vectors [makeFile [rawfile_text "AC Analysis" real \
        {frequency "frequency\tgrid=3" v(vref) voltage} {{1 0.5} {10 0.25} {100 0.125}}] \
        grid.raw] spectrum
} -match approx -result {3 {frequency 100 v(vref) 0.125}}

test read_raw_vectors-1.3 {a name with spaces is read whole} -body {
    measure::read_raw_vectors [makeFile [rawfile_text "Integrated Noise" real \
        {v(onoise_total) voltage {v(onoise_r_body thermal noise)} voltage} {{6e-6 2e-6}}] \
        spaced.raw] sources
} -match approx -result {1 {v(onoise_total) 6e-6 {v(onoise_r_body thermal noise)} 2e-6}}

test read_raw_vectors-2.1 {a variable line without its type is refused} -body {
    measure::read_raw_vectors [makeFile [rawfile_text "Integrated Noise" real \
        {v(onoise_total) voltage v(onoise_a) ""} {{6e-6 2e-6}}] untyped.raw] sources
} -returnCodes error -match glob -result {sources: *untyped.raw has a garbled variable line "*v(onoise_a)*"}

test read_raw_vectors-2.2 {variable lines out of order are refused} -setup {
    set text [rawfile_text "Integrated Noise" real {v(a) voltage v(b) voltage} {{1e-6 2e-6}}]
    set path [makeFile [string map [list "\t0\tv(a)" "\t1\tv(a)" "\t1\tv(b)" "\t0\tv(b)"] $text] \
        swapped.raw]
} -body {
    measure::read_raw_vectors $path sources
} -returnCodes error -match glob -result {sources: *swapped.raw has a garbled variable line "*1*v(a)*"}

# core checks

test require_core-1.1 {running core passes, in either order of the names} -body {
    list [measure::require_core {core_na 100.5 core_least_na 97.2} {core_na core_least_na} 10] \
        [measure::require_core {core_least_na 97.2 core_na 100.5} {core_least_na core_na} 10]
} -result {{} {}}

test require_core-1.2 {a current under the least fails, whichever name holds it} -body {
    list [catch {measure::require_core {core_na 100.5 core_least_na 0.02} {core_na core_least_na} 10} one] \
        [catch {measure::require_core {core_na 0.02 core_least_na 100.5} {core_na core_least_na} 10} two] \
        [string match {*core_least_na is 0.02 nA*} $one] [string match {*core_na is 0.02 nA*} $two]
} -result {1 1 1 1}

test require_core-1.3 {ten times below the least fails, ten times above passes} -body {
    list [catch {measure::require_core {core_na 1.0} core_na 10}] \
        [catch {measure::require_core {core_na 100.0} core_na 10}]
} -result {1 0}

test require_core-2.1 {a missing figure fails} -body {
    measure::require_core {core_na 100.5} {core_na core_least_na} 10
} -returnCodes error -match glob -result {*no figure core_least_na*}

test require_core-2.2 {a garbled figure fails} -body {
    measure::require_core {core_na 1e-7x} core_na 10
} -returnCodes error -match glob -result {*not a number*}

proc trim_table_case {} {
    set text ""
    for {set code 0} {$code < 64} {incr code} {
        append text "$code [expr {25000 + ($code - 32) * 2700}]\n"
    }
    return [makeFile $text trim_case.dat]
}

test read_trim_run-1.1 {table of a running core} -body {
    set log [makeFile "core_na = 100.48\ncore_least_na = 99.7\n" trim_good.log]
    lassign [measure::read_trim_run $log [trim_table_case]] codes values
    list [llength $codes] [lindex $values 0] [lindex $values 63]
} -match approx -result {64 0.9386 1.1087}

test read_trim_run-1.2 {a core that died while the codes stepped fails} -body {
    set log [makeFile "core_na = 100.48\ncore_least_na = 0.003\n" trim_dead.log]
    measure::read_trim_run $log [trim_table_case]
} -returnCodes error -match glob -result {*not running*}

test read_trim_run-1.3 {an error line in the log fails} -body {
    set log [makeFile "core_na = 100.48\ncore_least_na = 99.7\nError: core current fell to 2 nA while the codes stepped\n" trim_error.log]
    measure::read_trim_run $log [trim_table_case]
} -returnCodes error -match glob -result {*reports a failure*}

test read_trim_run-2.1 {a log without the stepping figure fails} -body {
    set log [makeFile "core_na = 100.48\n" trim_old.log]
    measure::read_trim_run $log [trim_table_case]
} -returnCodes error -match glob -result {*no figure core_least_na*}

# sweep tables

test read_sweep-1.1 {vref from microvolts above 1 V, below and above} -body {
    measure::read_sweep [file join $cases sweep.dat] {0 1 2 3}
} -match approx -result {0.9387139 0.9414218 1.0253686 1.1093106}

test read_sweep-2.1 {a missing point fails} -body {
    measure::read_sweep [file join $cases sweep_gap.dat] {0 1 2 3}
} -returnCodes error -match glob -result {*sweep_gap.dat has 3 rows, 4 expected}

test read_sweep-2.2 {points out of order fail} -body {
    measure::read_sweep [file join $cases sweep_swapped.dat] {0 1 2 3}
} -returnCodes error -match glob -result {*sweep_swapped.dat has key 3.0 where 2 was expected}

test read_sweep-2.3 {the keys of another sweep fail} -body {
    measure::read_sweep [file join $cases sweep.dat] {27 28 29 30}
} -returnCodes error -match glob -result {*sweep.dat has key 0.0 where 27 was expected}

test read_sweep-2.4 {a garbled value fails} -body {
    measure::read_sweep [file join $cases sweep_nan.dat] {0 1 2 3}
} -returnCodes error -match glob -result {*line 3*not a number: "nan"}

test read_sweep-2.5 {a missing table fails} -body {
    measure::read_sweep [file join $cases no_such_sweep.dat] {0 1 2 3}
} -returnCodes error -match glob -result {*no such file*}

# operating points

test require_dc_op-1.1 {a sweep solved from its seed passes, gmin stepping too} -body {
    list [measure::require_dc_op [file join $cases sweep_clean.log]] \
        [measure::require_dc_op [file join $cases sweep_gmin_stepping.log]]
} -result {{} {}}

test require_dc_op-2.1 {source stepping fails at its first line} -body {
    measure::require_dc_op [file join $cases sweep_source_stepping.log]
} -returnCodes error -match glob -result {*sweep_source_stepping.log line 10, *: Note: Starting source stepping}

test require_dc_op-2.2 {the transient fallback fails} -body {
    measure::require_dc_op [file join $cases sweep_transient_op.log]
} -returnCodes error -match glob -result {*sweep_transient_op.log line 10, *: Note: Transient op started}

test require_dc_op-2.3 {a missing log fails} -body {
    measure::require_dc_op [file join $cases no_such_sweep.log]
} -returnCodes error -match glob -result {require_dc_op: no such file*}

# repeated times

test drop_repeats-1.1 {the later sample of a repeated time is kept} -body {
    measure::drop_repeats {{0 1 1 2} {5 6 7 8} {0 1 1 2}}
} -result {{0 1 2} {5 7 8} {0 1 2}}

test drop_repeats-1.2 {no repeat leaves the columns alone} -body {
    measure::drop_repeats {{0 1 2} {3 4 5}}
} -result {{0 1 2} {3 4 5}}

test drop_repeats-1.3 {time running backwards is refused} -body {
    measure::drop_repeats {{0 2 1} {3 4 5}}
} -returnCodes error -match glob -result {*backwards*}

test drop_repeats-1.4 {columns of unequal length are refused} -body {
    measure::drop_repeats {{0 1 2} {3 4}}
} -returnCodes error -match glob -result {*length*}

cleanupTests
file delete -force $scratch
