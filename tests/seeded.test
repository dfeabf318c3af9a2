package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts seeded.tcl]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] seeded-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

proc close_to {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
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

proc deck_circuit {path} {
    set start [pwd]
    cd $::root
    try {
        return [lindex [twophase::split_deck $path] 0]
    } finally {
        cd $start
    }
}

proc lines_like {circuit pattern} {
    lsearch -all -inline -regexp [split $circuit \n] $pattern
}

# the value of a counter source's expression at one code, with vdd at 1
proc bit_at {line code} {
    regexp {v = (.*)$} $line -> expression
    set expression [string map [list v(vdd) 1.0 v(code) double($code)] $expression]
    expr $expression
}

# steady

test steady-1.1 {each counter source gives its own bit of the code} -body {
    set circuit [seeded::steady [deck_circuit bench/trim.sp] dc]
    set wrong {}
    foreach line [lines_like $circuit {^Bt[0-5] }] {
        regexp {^Bt([0-5]) td([0-5]) } $line -> bit node
        for {set code 0} {$code < 64} {incr code} {
            if {$node != $bit || [bit_at $line $code] != (($code >> $bit) & 1)} {
                lappend wrong "bit $bit at code $code"
            }
        }
    }
    list [llength [lines_like $circuit {^Bt[0-5] }]] $wrong
} -result {6 {}}

test steady-1.2 {code 37 sets bits 0, 2 and 5} -body {
    set circuit [seeded::steady [deck_circuit bench/trim.sp] dc]
    lmap line [lines_like $circuit {^Bt[0-5] }] {bit_at $line 37}
} -match approx -result {1 0 1 0 0 1}

test steady-1.3 {ramp keeps the power-up, dc holds the supply, neither keeps the transient} -body {
    set circuit [deck_circuit bench/trim.sp]
    set ramp [seeded::steady $circuit ramp]
    set held [seeded::steady $circuit dc]
    list [lines_like $ramp {^Vsup }] [lines_like $held {^Vsup }] \
        [llength [lines_like $ramp {^\.tran}]] [llength [lines_like $held {^\.tran}]] \
        [llength [lines_like $held {^Vt[0-5] }]]
} -result {{{Vsup sup 0 pwl(0 0 10u {vdd})}} {{Vsup sup 0 dc {vdd}}} 0 0 0}

test steady-1.4 {the code source starts at the mid code, and the devices keep their order} -body {
    set circuit [deck_circuit bench/trim.sp]
    set held [seeded::steady $circuit dc]
    set devices {}
    foreach text [list $circuit $held] {
        lappend devices [lmap line [lines_like $text {^[XRCQM]}] {lindex $line 0}]
    }
    list [lines_like $held {^Vcode }] [expr {[lindex $devices 0] eq [lindex $devices 1]}]
} -result {{{Vcode code 0 dc 32}} 1}

test steady-2.1 {a missing counter source fails} -body {
    seeded::steady [deck_circuit [file join $cases trim_missing_bit.sp]] dc
} -returnCodes error -result {steady: six counter sources Vt0 to Vt5 expected, found bits 0 1 2 4 5}

test steady-2.2 {a supply without its ramp fails} -body {
    seeded::steady [deck_circuit [file join $cases trim_dc_supply.sp]] ramp
} -returnCodes error -result {steady: one supply Vsup with a pwl ramp expected, found 0}

test steady-2.3 {an unknown supply fails} -body {
    seeded::steady [deck_circuit bench/trim.sp] pulse
} -returnCodes error -result {steady: supply must be ramp or dc, not "pulse"}

# code_line

test code_line-1.1 {code in the alter line} -body {
    list [seeded::code_line 0] [seeded::code_line 37] [seeded::code_line 63]
} -result {{alter Vcode dc = 0} {alter Vcode dc = 37} {alter Vcode dc = 63}}

test code_line-2.1 {codes outside 0 to 63 fail} -body {
    list [catch {seeded::code_line 64} high] [catch {seeded::code_line -1} low] $high $low
} -result {1 1 {code_line: code 64 outside 0 to 63} {code_line: code -1 outside 0 to 63}}

test code_line-2.2 {a garbled code fails} -body {
    seeded::code_line 3x
} -returnCodes error -result {code_line code: not an integer: "3x"}

# sweep_control

test sweep_control-1.1 {temperature sweep reads the temperature scale} -body {
    set lines [split [seeded::sweep_control "alter Vcode dc = 31" temp 0 70 temps.dat] \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] \
        [lsearch -inline $lines {*>> temps.dat}] [lindex $lines end]
} -result {.control {alter Vcode dc = 31} {dc temp 0 70 1} {let keys = "temp-sweep"} {  echo "$&key $&offset_uv" >> temps.dat} .end}

test sweep_control-1.2 {code sweep reads the source scale, with no prelude} -body {
    set lines [split [seeded::sweep_control "" Vcode 0 63 trim.dat] \n]
    list [lindex $lines 2] [lindex $lines 3] [lsearch -inline $lines {*offset_uv = *}]
} -result {{dc Vcode 0 63 1} {let keys = "v-sweep"} {  let offset_uv = (v(vref)[index] - 1)*1e6}}

test sweep_control-1.3 {the core figures of the trim deck} -body {
    set lines [split [seeded::sweep_control "" Vcode 0 63 trim.dat] \n]
    list [lsearch -inline $lines {let core =*}] [lsearch -inline $lines {let core_na*}] \
        [lsearch -inline $lines {let core_least_na*}] [llength [lsearch -all $lines {echo "core*}]]
} -result {{let core = mean(i(Vs100))} {let core_na = mean(cores)} {let core_least_na = vecmin(cores)} 3}

test sweep_control-1.4 {a check point after a temperature sweep} -body {
    set lines [split [seeded::sweep_control "alter Vcode dc = 31" temp 0 70 temps.dat 70] \n]
    set at [lsearch $lines end]
    list [lrange $lines $at+1 $at+3] [lsearch -inline $lines {echo "check_uv*}] \
        [lsearch -inline $lines {echo "check_core_na*}] [lindex $lines end]
} -result {{{option temp=70} op {let check_uv = (v(vref) - 1)*1e6}} {echo "check_uv = $&check_uv"} {echo "check_core_na = $&check_core_na"} .end}

test sweep_control-1.5 {a check point after a code sweep, none without one} -body {
    set with [split [seeded::sweep_control "" Vcode 0 63 trim.dat 5] \n]
    set without [split [seeded::sweep_control "" Vcode 0 63 trim.dat] \n]
    list [lindex $with [expr {[lsearch $with end] + 1}]] [lsearch $without op] [lsearch $without *check*]
} -result {{alter Vcode dc = 5} -1 -1}

test sweep_control-2.5 {a check outside the sweep fails} -body {
    seeded::sweep_control "" temp 0 70 temps.dat 71
} -returnCodes error -result {sweep_control: check at 71 outside the sweep from 0 to 70}

test sweep_control-2.6 {a garbled check fails} -body {
    seeded::sweep_control "" temp 0 70 temps.dat 7O
} -returnCodes error -result {sweep_control check: not an integer: "7O"}

test sweep_control-2.1 {a sweep of one point fails} -body {
    seeded::sweep_control "" temp 27 27 temps.dat
} -returnCodes error -result {sweep_control: sweep from 27 to 27 is empty}

test sweep_control-2.2 {a downward sweep steps by -1} -body {
    lsearch -inline [split [seeded::sweep_control "" temp 27 0 cold.dat] \n] {dc *}
} -result {dc temp 27 0 -1}

test sweep_control-2.7 {a check below a downward sweep fails} -body {
    seeded::sweep_control "" temp 27 0 cold.dat -1
} -returnCodes error -result {sweep_control: check at -1 outside the sweep from 27 to 0}

test sweep_control-2.3 {a sweep of another element fails} -body {
    seeded::sweep_control "" Rt0 0 63 trim.dat
} -returnCodes error -result {sweep_control: sweep of "Rt0", a voltage source or temp expected}

# code_points_control

test code_points_control-1.1 {one operating point a code, upwards, with the prelude first} -body {
    set lines [split [seeded::code_points_control "option temp=27" 0 63 trim.dat] \n]
    list [lindex $lines 2] [lsearch -inline $lines {while *}] [lsearch -inline $lines {  alter *}] \
        [lsearch -inline $lines {  op}] [lsearch -inline $lines {*>> trim.dat}] [lsearch -inline $lines {  let code = *}] \
        [lindex $lines end]
} -result {{option temp=27} {while code <= 63} {  alter Vcode dc = $&code} {  op} {  echo "$&code $&offset_uv" >> trim.dat} {  let code = code + 1} .end}

test code_points_control-1.2 {downwards the loop counts down} -body {
    set lines [split [seeded::code_points_control "" 32 0 codes.dat] \n]
    list [lsearch -inline $lines {let code = *}] [lsearch -inline $lines {while *}] [lsearch -inline $lines {  let code = *}]
} -result {{let code = 32} {while code >= 0} {  let code = code + -1}}

test code_points_control-1.3 {the core figures of the sweep, and the least core current} -body {
    set lines [split [seeded::code_points_control "" 0 63 trim.dat] \n]
    list [llength [lsearch -all $lines {echo "core*}]] [lsearch -inline $lines {    let core_least_na = *}] \
        [lsearch -inline $lines {  if point_na < *}]
} -result {3 {    let core_least_na = point_na} {  if point_na < core_least_na}}

test code_points_control-2.1 {one code fails} -body {
    seeded::code_points_control "" 5 5 trim.dat
} -returnCodes error -result {code_points_control: codes from 5 to 5 are one point}

test code_points_control-2.2 {a garbled code fails} -body {
    seeded::code_points_control "" 0 6x trim.dat
} -returnCodes error -result {code_points_control last: not an integer: "6x"}

# with_core_nodesets

test with_core_nodesets-1.1 {the body sees the core's nodesets alone, and the file is whole again after} -setup {
    set folder [makeDirectory nodesets]
    makeFile ".nodeset v(td3)=3.3\n.nodeset v(vref)=1.02" nodeset.spice $folder
} -body {
    set seen [seeded::with_core_nodesets $folder {measure::read_lines_text [file join $folder nodeset.spice]}]
    list [string trim $seen] [string trim [measure::read_lines_text [file join $folder nodeset.spice]]]
} -cleanup {
    removeDirectory nodesets
} -result {{.nodeset v(vref)=1.02} {.nodeset v(td3)=3.3
.nodeset v(vref)=1.02}}

test with_core_nodesets-1.2 {a failing body leaves the file whole and its error standing} -setup {
    set folder [makeDirectory nodesets]
    makeFile ".nodeset v(td3)=3.3\n.nodeset v(vref)=1.02" nodeset.spice $folder
} -body {
    list [catch {seeded::with_core_nodesets $folder {error "sweep failed"}} message] $message \
        [string trim [measure::read_lines_text [file join $folder nodeset.spice]]]
} -cleanup {
    removeDirectory nodesets
} -result {1 {sweep failed} {.nodeset v(td3)=3.3
.nodeset v(vref)=1.02}}

test with_core_nodesets-2.1 {a missing nodeset file fails} -setup {
    set folder [makeDirectory nodesets]
} -body {
    seeded::with_core_nodesets $folder {set ran 1}
} -cleanup {
    removeDirectory nodesets
} -returnCodes error -match glob -result {*nodeset.spice*}

# core_nodesets

test core_nodesets-1.1 {the trim path loses its nodesets, the core keeps them} -body {
    seeded::core_nodesets ".nodeset v(td3)=3.3\n.nodeset v(trim5)=0.0\n.nodeset v(xdut.xtrim.g4)=3.3\n.nodeset v(xdut.t6)=0.61\n.nodeset v(vref)=1.02\n.nodeset v(xdut.xcore.e2)=0.51\n.nodeset v(xdut.xcore.x842.s1)=0.0"
} -result ".nodeset v(vref)=1.02\n.nodeset v(xdut.xcore.e2)=0.51\n.nodeset v(xdut.xcore.x842.s1)=0.0"

test core_nodesets-2.1 {nodesets without the trim path fail} -body {
    seeded::core_nodesets ".nodeset v(vref)=1.02"
} -returnCodes error -result {core_nodesets: no nodeset of the trim path}

test sweep_control-2.4 {a garbled end fails} -body {
    seeded::sweep_control "" temp 0 7O temps.dat
} -returnCodes error -result {sweep_control last: not an integer: "7O"}

# gap_pct

test gap_pct-1.1 {distance in percent of the reference, above and below} -body {
    list [seeded::gap_pct 1.025 1.02551] [seeded::gap_pct 1.025 1.02449]
} -match approx -result {0.04975609756097 0.04975609756097}

test gap_pct-1.2 {the first value is the reference, in either order} -body {
    list [seeded::gap_pct 1.0 1.5] [seeded::gap_pct 1.5 1.0]
} -match approx -result {50.0 33.333333333333}

test gap_pct-2.1 {a garbled value fails} -body {
    seeded::gap_pct 1.025 nan
} -returnCodes error -result {gap_pct value: not a number: "nan"}

test gap_pct-2.2 {a zero reference fails} -body {
    seeded::gap_pct 0.0 1.025
} -returnCodes error -result {gap_pct: reference is zero}

# same_sample

test same_sample-1.1 {half the limit passes, twice the limit fails} -body {
    list [catch {seeded::same_sample 0.0025 "runs"}] [catch {seeded::same_sample 0.01 "runs"} message] $message
} -result {0 1 {runs differ by 0.01 %, more than 0.005 %, so they did not simulate one circuit}}

test same_sample-1.2 {the gap of one sample passes, that of another sample fails} -body {
    list [catch {seeded::same_sample 0.0018 "runs"}] [catch {seeded::same_sample 0.1 "runs"}]
} -result {0 1}

test same_sample-2.1 {a garbled gap fails} -body {
    seeded::same_sample -nan "runs"
} -returnCodes error -result {agree gap: not a number: "-nan"}

# agree

test agree-1.1 {the reason follows the gap, half the limit passes} -body {
    list [catch {seeded::agree 0.0025 "sweep and point" "the sweep is off"}] \
        [catch {seeded::agree 0.39 "sweep and point" "the sweep is off"} message] $message
} -result {0 1 {sweep and point differ by 0.39 %, more than 0.005 %, so the sweep is off}}

test agree-2.1 {a missing gap fails} -body {
    seeded::agree "" "sweep and point" "the sweep is off"
} -returnCodes error -result {agree gap: not a number: ""}

# made-up trim circuit for the runners: vref is 1.0003 V plus 1 mV a code at 27 C, and from
# there moves by fake_ppm a degree and bows down by fake_bow ppm a degree squared
set fake_ppm 20.0
set fake_bow 0.0

proc fake_vref {code temp} {
    set rise [expr {$temp - 27}]
    expr {(1.0003 + 0.001 * $code) * (1 + ($::fake_ppm * $rise - $::fake_bow * $rise * $rise) * 1e-6)}
}

proc span {first last} {
    set step [expr {$last > $first ? 1 : -1}]
    set keys [list $first]
    while {[lindex $keys end] != $last} {
        lappend keys [expr {[lindex $keys end] + $step}]
    }
    return $keys
}

# code table at 27 C, sweeps at one code from 27 C down to 0 C and up to 70 C, and its
# point at 28 C
proc fake_tables {code} {
    list [lmap each [span 0 63] {fake_vref $each 27}] \
        [lmap temp [span 27 0] {fake_vref $code $temp}] \
        [lmap temp [span 27 70] {fake_vref $code $temp}] \
        [fake_vref $code 28]
}

# seeded::settle and seeded::sweep replaced by the made-up circuit, each call recorded
proc fake_runs {} {
    set ::settles {}
    set ::sweeps {}
    rename seeded::settle ::real_settle
    rename seeded::sweep ::real_sweep
    proc seeded::settle {circuit run prelude} {
        lappend ::settles $prelude
        fake_vref 32 27
    }
    proc seeded::sweep {circuit run name prelude source first last table {check ""}} {
        lappend ::sweeps [list $name $prelude $source $first $last $table $check]
        if {$source eq "Vcode"} {
            set values [lmap code [span $first $last] {fake_vref $code 27}]
        } else {
            regexp {dc = (\d+)$} $prelude -> code
            set values [lmap temp [span $first $last] {fake_vref $code $temp}]
        }
        set result [list {core -1e-07 core_na 100 core_least_na 100} $values]
        if {$check ne ""} {
            lappend result [fake_vref $code $check]
        }
        return $result
    }
}

proc real_runs {} {
    rename seeded::settle {}
    rename seeded::sweep {}
    rename ::real_settle seeded::settle
    rename ::real_sweep seeded::sweep
    set ::fake_ppm 20.0
    set ::fake_bow 0.0
}

# tempco_figures

test tempco_figures-1.1 {a rise of 20 ppm/C, trimmed 0.3 mV under the target} -body {
    lassign [fake_tables 23] values cold hot check
    seeded::tempco_figures $values 1.0236 23 $cold $hot $check
} -match approx -result {trim_code 23 sweep_gap_pct 0.0 hot_gap_pct 0.0 tc_ppm 20.0 trim_error_pct 0.029308323563892 untrimmed_mv 8.7 slope_uv_per_k 20.466}

test tempco_figures-1.2 {a fall of 20 ppm/C gives the same coefficient} -body {
    set ::fake_ppm -20.0
    lassign [fake_tables 23] values cold hot check
    dict get [seeded::tempco_figures $values 1.0236 23 $cold $hot $check] tc_ppm
} -cleanup {
    set ::fake_ppm 20.0
} -match approx -result 20.0

test tempco_figures-1.3 {a bow with its top or its bottom at 27 C, 43 degrees to 70 C} -body {
    set ::fake_ppm 0.0
    set coefficients {}
    foreach bow {1.0 -1.0} {
        set ::fake_bow $bow
        lassign [fake_tables 40] values cold hot check
        lappend coefficients [dict get [seeded::tempco_figures $values 1.04 40 $cold $hot $check] tc_ppm]
    }
    set coefficients
} -cleanup {
    set ::fake_ppm 20.0
    set ::fake_bow 0.0
} -match approx -result {26.414285714286 26.414285714286}

test tempco_figures-1.4 {the trim error is a distance, above and below the target} -body {
    lassign [fake_tables 23] values cold hot check
    list [dict get [seeded::tempco_figures $values 1.0236 23 $cold $hot $check] trim_error_pct] \
        [dict get [seeded::tempco_figures $values 1.0230 23 $cold $hot $check] trim_error_pct]
} -match approx -result {0.029308323563892 0.029325513196481}

test tempco_figures-1.6 {a fall of 20 ppm/C is a negative slope, and a table under the target a negative error} -body {
    set ::fake_ppm -20.0
    lassign [fake_tables 23] values cold hot check
    set values [lmap value $values {expr {$value - 0.01}}]
    set cold [lmap value $cold {expr {$value - 0.01}}]
    set hot [lmap value $hot {expr {$value - 0.01}}]
    set figures [seeded::tempco_figures $values 1.0236 23 $cold $hot [expr {$check - 0.01}]]
    list [dict get $figures untrimmed_mv] [dict get $figures slope_uv_per_k]
} -cleanup {
    set ::fake_ppm 20.0
} -match approx -result {-1.3 -20.466}

test tempco_figures-1.5 {the box reads its eight temperatures, not the points between} -body {
    lassign [fake_tables 23] values cold hot check
    lset cold 22 [expr {[lindex $cold 22] * 1.01}]
    dict get [seeded::tempco_figures $values 1.0236 23 $cold $hot $check] tc_ppm
} -match approx -result 20.0

test tempco_figures-2.1 {a cold sweep short of 0 C fails} -body {
    lassign [fake_tables 23] values cold hot check
    seeded::tempco_figures $values 1.0236 23 [lrange $cold 0 end-1] $hot $check
} -returnCodes error -result {tempco_figures: 64 codes, 28 cold and 44 hot points expected, found 64, 27 and 44}

test tempco_figures-2.2 {a garbled hot point fails} -body {
    lassign [fake_tables 23] values cold hot check
    seeded::tempco_figures $values 1.0236 23 $cold [lreplace $hot 10 10 nan] $check
} -returnCodes error -result {tempco_figures hot: not a number: "nan"}

test tempco_figures-2.3 {a point at 28 C off the sweep fails} -body {
    lassign [fake_tables 23] values cold hot check
    seeded::tempco_figures $values 1.0236 23 $cold $hot [expr {$check * 1.0001}]
} -returnCodes error -match glob -result {temperature sweep and an operating point of its own at 28 C differ by 0.0099*%, more than 0.005 %, so the sweep did not take its temperature}

test tempco_figures-2.4 {a sweep that starts off the code table fails} -body {
    lassign [fake_tables 23] values cold hot check
    seeded::tempco_figures $values 1.0236 23 $cold [lreplace $hot 0 0 [expr {[lindex $hot 0] * 1.0001}]] $check
} -returnCodes error -match glob -result {code table and temperature sweep at code 23 and 27 C differ by 0.01*%, more than 0.005 %, so they did not simulate one circuit}

test tempco_figures-2.5 {a code outside the table or garbled fails} -body {
    lassign [fake_tables 23] values cold hot check
    list [catch {seeded::tempco_figures $values 1.0236 64 $cold $hot $check} outside] $outside \
        [catch {seeded::tempco_figures $values 1.0236 2x $cold $hot $check} garbled] $garbled
} -result {1 {tempco_figures: code 64 outside 0 to 63} 1 {tempco_figures code: not an integer: "2x"}}

# tempco

test tempco-1.1 {the code just under the target, swept down to 0 C and up to 70 C} -setup {
    fake_runs
} -body {
    lassign [fake_tables 0] values
    set figures [seeded::tempco held run $values 1.0236]
    concat $figures [list $::sweeps]
} -cleanup {
    real_runs
} -match approx -result {trim_code 23 sweep_gap_pct 0.0 hot_gap_pct 0.0 tc_ppm 20.0 trim_error_pct 0.029308323563892 untrimmed_mv 8.7 slope_uv_per_k 20.466 {{cold {alter Vcode dc = 23} temp 27 0 cold.dat {}} {hot {alter Vcode dc = 23} temp 27 70 hot.dat 28}}}

test tempco-1.2 {the code just over the target} -setup {
    fake_runs
} -body {
    lassign [fake_tables 0] values
    set figures [seeded::tempco held run $values 1.0240]
    list [dict get $figures trim_code] [dict get $figures trim_error_pct] [lindex $::sweeps 1 1]
} -cleanup {
    real_runs
} -match approx -result {24 0.029296875 {alter Vcode dc = 24}}

test tempco-2.1 {a code table short of a code fails before any sweep} -setup {
    fake_runs
} -body {
    lassign [fake_tables 0] values
    list [catch {seeded::tempco held run [lrange $values 0 end-1] 1.0236} message] $message $::sweeps
} -cleanup {
    real_runs
} -result {1 {nearest_code: lengths differ (64 and 63)} {}}

# run

test run-1.1 {with tempco, everything at 27 C and the sweeps' figures before the post's} -setup {
    fake_runs
} -body {
    seeded::run [file join $root bench trim.sp] [file join $cases seeded_post.tcl] run tempco
    list $::settles $::sweeps
} -cleanup {
    real_runs
} -output "core = -1e-07\ncore_na = 100\ncore_least_na = 100\ntable_gap_pct = 0\ntrim_code = 23\nsweep_gap_pct = 0\nhot_gap_pct = 0\ntc_ppm = 20\ntrim_error_pct = 0.0293255\nuntrimmed_mv = 9.3\nslope_uv_per_k = 20.466\npost_figure = 1\n" \
    -result {{{option temp=27}} {{run {option temp=27} Vcode 0 63 trim.dat {}} {cold {alter Vcode dc = 23} temp 27 0 cold.dat {}} {hot {alter Vcode dc = 23} temp 27 70 hot.dat 28}}}

test run-1.2 {without tempco, the header's temperature and no sweep over temperature} -setup {
    fake_runs
} -body {
    seeded::run [file join $root bench trim.sp] [file join $cases seeded_post.tcl] run
    list $::settles $::sweeps
} -cleanup {
    real_runs
} -output "core = -1e-07\ncore_na = 100\ncore_least_na = 100\ntable_gap_pct = 0\npost_figure = 1\n" \
    -result {{{}} {{run {} Vcode 0 63 trim.dat {}}}}

test run-2.1 {another word after the post fails before any run} -setup {
    fake_runs
} -body {
    list [catch {seeded::run [file join $root bench trim.sp] [file join $cases seeded_post.tcl] run tempko} message] \
        $message $::settles
} -cleanup {
    real_runs
} -result {1 {run: tempco or nothing expected after the post, not "tempko"} {}}

cleanupTests
file delete -force $scratch
