package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts headroom.tcl]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] loop-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

proc near {expected actual {tolerance 1e-6}} {
    expr {abs($actual - $expected) <= $tolerance * max(abs($expected), 1.0)}
}

# vds and vdss figures in volts, from a list of device, vds and vdss
proc logged {rows} {
    set figures [dict create]
    foreach {device vds vdss} $rows {
        dict set figures vds_$device $vds
        dict set figures vdss_$device $vdss
    }
    return $figures
}

# the ten devices of the bench, xmpa least at 50 mV and xmna1 next at 60 mV
set bench_rows {
    xmna1 0.160 0.100  xmnb1 0.180 0.100  xmna2 1.250 0.100  xmnb2 1.050 0.100
    xmfa1 0.500 0.220  xmfb1 0.520 0.220  xmpa 0.150 0.100  xmpb 0.380 0.100
    xmla 0.320 0.105  xmlb 0.330 0.105
}

# margins

test margins-1.1 {saturated device, vds less vdss in mV} -body {
    set margins [headroom::margins [logged {xmna1 0.35 0.10}] xmna1]
    near 250.0 [dict get $margins xmna1]
} -result 1

test margins-1.2 {device in triode gives a negative margin} -body {
    set margins [headroom::margins [logged {xmna1 0.0003 0.158}] xmna1]
    near -157.7 [dict get $margins xmna1]
} -result 1

test margins-1.3 {each device keeps its own margin} -body {
    set margins [headroom::margins [logged {xmfa1 0.47 0.22 xmpa 0.28 0.10}] {xmfa1 xmpa}]
    list [near 250.0 [dict get $margins xmfa1]] [near 180.0 [dict get $margins xmpa]]
} -result {1 1}

test margins-1.4 {figures of devices not asked for are left alone} -body {
    dict keys [headroom::margins [logged {xmna1 0.35 0.10 xmfa1 0.1 0.2}] xmna1]
} -result xmna1

test margins-2.1 {missing vdss fails} -body {
    headroom::margins [dict create vds_xmna1 0.35] xmna1
} -returnCodes error -result {headroom: no figure vdss_xmna1}

test margins-2.2 {missing device fails} -body {
    headroom::margins [logged {xmna1 0.35 0.10}] {xmna1 xmnb1}
} -returnCodes error -result {headroom: no figure vds_xmnb1}

test margins-2.3 {garbled vds fails} -body {
    headroom::margins [logged {xmna1 nan 0.10}] xmna1
} -returnCodes error -match glob -result {headroom vds_xmna1: not a number*}

test margins-2.4 {zero vdss fails} -body {
    headroom::margins [logged {xmna1 0.35 0}] xmna1
} -returnCodes error -match glob -result {*vdss_xmna1 is 0.0 V*}

test margins-2.5 {no devices fails} -body {
    headroom::margins [logged {xmna1 0.35 0.10}] {}
} -returnCodes error -result {headroom: no devices}

# least margin

test least-1.1 {least first} -body {
    lassign [headroom::least {xmpa 50.0 xmna1 60.0 xmla 215.0}] device value
    list $device [near 50.0 $value]
} -result {xmpa 1}

test least-1.2 {least last} -body {
    lassign [headroom::least {xmla 215.0 xmna1 60.0 xmpa 50.0}] device value
    list $device [near 50.0 $value]
} -result {xmpa 1}

test least-1.3 {a negative margin is the least} -body {
    lassign [headroom::least {xmna1 -157.4 xmfa1 152.9}] device value
    list $device [near -157.4 $value]
} -result {xmna1 1}

test least-2.1 {no margins fails} -body {
    headroom::least {}
} -returnCodes error -result {headroom: no margins}

test least-2.2 {garbled margin fails} -body {
    headroom::least {xmna1 low}
} -returnCodes error -match glob -result {*not a number*}

# the loop post script

# loop gain of two poles, 1e4 at dc, poles at 10 Hz and 10 MHz, as wrdata writes it
proc write_loop_table {run} {
    set channel [open [file join $run loop.dat] w]
    for {set step 0} {$step <= 140} {incr step} {
        set f [expr {pow(10, $step / 20.0)}]
        set magnitude [expr {1e4 / sqrt((1 + pow($f / 10.0, 2)) * (1 + pow($f / 1e7, 2)))}]
        set phase [expr {-(atan($f / 10.0) + atan($f / 1e7)) * 180 / acos(-1)}]
        puts $channel [format "%.9e %.9e %.9e %.9e" $f [expr {20 * log10($magnitude)}] $f $phase]
    }
    close $channel
    write_closed_loop $run 0.5
}

# closed-loop magnitude of a second-order low pass, natural frequency 10 kHz, as wrdata
# writes one vector; damping 0.5 peaks by 15.47% near 7.07 kHz
proc write_closed_loop {run zeta} {
    set channel [open [file join $run loopcl.dat] w]
    for {set step 0} {$step <= 700} {incr step} {
        set f [expr {pow(10, $step / 100.0)}]
        set x [expr {$f / 1e4}]
        set magnitude [expr {3.0 / sqrt(pow(1 - $x * $x, 2) + pow(2 * $zeta * $x, 2))}]
        puts $channel [format "%.9e %.9e" $f $magnitude]
    }
    close $channel
}

proc write_loop_log {run text} {
    set channel [open [file join $run loop.log] w]
    puts -nonewline $channel $text
    close $channel
}

proc bench_log {rows} {
    set text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ncore_na = 100.48\n"
    foreach {device vds vdss} $rows {
        append text "vds_$device = $vds\nvdss_$device = $vdss\n"
    }
    return $text
}

set folders {}

proc loop_folder {name} {
    set path [file join [temporaryDirectory] $name]
    file delete -force $path
    file mkdir $path
    lappend ::folders $path
    return $path
}

# the post step as scripts/dcbench.tcl takes it: the figures of the deck's log in
# figures, then scripts/loop.tcl sourced
proc run_post {run} {
    set script [string map [list @root@ $::root @log@ [file join $run loop.log]] {
        source [file join @root@ scripts measure.tcl]
        set figures [measure::read_figures @log@]
        source [file join @root@ scripts loop.tcl]
    }]
    set driver [file join $run post.tcl]
    set channel [open $driver w]
    puts $channel $script
    close $channel
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $run
    try {
        set output [exec [info nameofexecutable] $driver]
    } finally {
        if {[llength $saved]} {
            set ::env(SIGNOFF_DIR) [lindex $saved 1]
        } else {
            unset ::env(SIGNOFF_DIR)
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "loop.tcl printed \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc post_failure {run} {
    if {![catch {run_post $run} message options]} {
        return "no failure"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return "exit 0: [lindex [split $message \n] 0]"
    }
    return "exit [lindex $code 2]: [lindex [split $message \n] 0]"
}

test loop_headroom-1.1 {margins, headroom and loop figures} -setup {
    set run [loop_folder post_good]
    write_loop_table $run
    write_loop_log $run [bench_log $bench_rows]
} -body {
    set figures [run_post $run]
    list [near 50.0 [dict get $figures headroom_mv] 1e-5] \
        [near 60.0 [dict get $figures margin_xmna1_mv] 1e-5] \
        [near 280.0 [dict get $figures margin_xmfa1_mv] 1e-5] \
        [near 215.0 [dict get $figures margin_xmla_mv] 1e-5] \
        [expr {abs([dict get $figures pm_deg] - 90.0) < 1.0}] \
        [near 100.48 [dict get $figures core_na] 1e-5]
} -result {1 1 1 1 1 1}

test loop_headroom-1.2 {one margin a device and the headroom, no raw vds or vdss} -setup {
    set run [loop_folder post_names]
    write_loop_table $run
    write_loop_log $run [bench_log $bench_rows]
} -body {
    lsort [dict keys [run_post $run]]
} -result [lsort {core_na pm_deg crossover_khz dc_gain_db margin_xmna1_mv margin_xmnb1_mv
    margin_xmna2_mv margin_xmnb2_mv margin_xmfa1_mv margin_xmfb1_mv margin_xmpa_mv
    margin_xmpb_mv margin_xmla_mv margin_xmlb_mv headroom_mv cl_peak_pct cl_peak_khz}]

test loop_headroom-1.4 {closed-loop peaking of the core current} -setup {
    set run [loop_folder post_peak]
    write_loop_table $run
    write_loop_log $run [bench_log $bench_rows]
} -body {
    set figures [run_post $run]
    list [near 15.47 [dict get $figures cl_peak_pct] 3e-3] \
        [near 7.07 [dict get $figures cl_peak_khz] 0.03]
} -result {1 1}

test loop_headroom-1.3 {the least margin is found on the last device} -setup {
    set run [loop_folder post_last]
    write_loop_table $run
    set rows $bench_rows
    lset rows end-1 0.115
    write_loop_log $run [bench_log $rows]
} -body {
    near 10.0 [dict get [run_post $run] headroom_mv] 1e-5
} -result 1

test loop_headroom-2.1 {a device the deck did not print fails} -setup {
    set run [loop_folder post_short]
    write_loop_table $run
    write_loop_log $run [bench_log [lrange $bench_rows 0 end-3]]
} -body {
    post_failure $run
} -match glob -result {exit 1: headroom: no figure vds_xmlb}

test loop_headroom-2.2 {a deck with no headroom figures fails} -setup {
    set run [loop_folder post_none]
    write_loop_table $run
    write_loop_log $run "core_na = 100.48\n"
} -body {
    post_failure $run
} -match glob -result {exit 1: headroom: no figure vds_xmna1}

test loop_headroom-2.3 {a value ngspice could not read fails} -setup {
    set run [loop_folder post_error]
    write_loop_table $run
    write_loop_log $run "[bench_log $bench_rows]Error: no such parameter vdss.\n"
} -body {
    post_failure $run
} -match glob -result {exit 1: *reports a failure*}

test loop_headroom-2.4 {a garbled vdss fails} -setup {
    set run [loop_folder post_garbled]
    write_loop_table $run
    set rows $bench_rows
    lset rows 2 abc
    write_loop_log $run [bench_log $rows]
} -body {
    post_failure $run
} -match glob -result {exit 1: *not a number*}

test loop_headroom-2.5 {a missing loop table fails} -setup {
    set run [loop_folder post_notable]
    write_loop_log $run [bench_log $bench_rows]
} -body {
    post_failure $run
} -match glob -result {exit 1: *no such file*loop.dat}

test loop_headroom-2.6 {a missing closed-loop table fails} -setup {
    set run [loop_folder post_nocl]
    write_loop_table $run
    file delete [file join $run loopcl.dat]
    write_loop_log $run [bench_log $bench_rows]
} -body {
    post_failure $run
} -match glob -result {exit 1: *no such file*loopcl.dat}

file delete -force {*}[lsort -unique $folders]
cleanupTests
file delete -force $scratch
