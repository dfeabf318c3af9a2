package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] scripts-test-[pid]]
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
customMatch near {apply {{expected actual} {close_to $expected $actual 1e-5}}}

# settle times come from waveforms sampled at 100 ns, and the linear
# interpolation across the band edge moves them by about 1e-5 of their value
customMatch sampled {apply {{expected actual} {close_to $expected $actual 1e-4}}}

# running a script

proc run_script {name run {vdd 3.3}} {
    set saved [dict create]
    foreach {key value} [list SIGNOFF_DIR $run SIGNOFF_VDD $vdd] {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        set ::env($key) $value
    }
    set start [pwd]
    cd $::root
    try {
        set output [exec [info nameofexecutable] [file join scripts $name.tcl]]
    } finally {
        cd $start
        foreach key {SIGNOFF_DIR SIGNOFF_VDD} {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset -nocomplain ::env($key)
            }
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z_]+) = (\S+)$} $line -> figure value]} {
            error "$name.tcl printed \"$line\""
        }
        dict set figures $figure $value
    }
    return $figures
}

# a failing script must exit non-zero, not merely write to stderr
proc failure {name run {vdd 3.3}} {
    if {![catch {run_script $name $run $vdd} message options]} {
        return "no failure: $message"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return "exit 0: [lindex [split $message \n] 0]"
    }
    return "exit [lindex $code 2]: [lindex [split $message \n] 0]"
}

proc figures {all names} {
    lmap name $names {dict get $all $name}
}

set run_folders {}

# the folder as the working directory names it, links resolved
proc run_folder {name} {
    set path [file join [temporaryDirectory] $name]
    file delete -force $path
    file mkdir $path
    lappend ::run_folders $path
    set start [pwd]
    cd $path
    set path [pwd]
    cd $start
    return $path
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap token $row {format {% .9e} $token}] " "]
    }
    close $channel
}

proc pwl {points t} {
    lassign $points previous_time previous_value
    if {$t <= $previous_time} {
        return $previous_value
    }
    foreach {time value} [lrange $points 2 end] {
        if {$t <= $time} {
            return [expr {$previous_value + ($value - $previous_value)
                * ($t - $previous_time) / double($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}

proc grid {pieces extra} {
    set times $extra
    foreach {from to step} $pieces {
        for {set t $from} {$t <= $to} {incr t $step} {
            lappend times $t
        }
    }
    lsort -integer -unique $times
}

proc rise_settle {full tau final} {
    expr {-$tau * log(1 - 0.99 * $final / $full)}
}

# startup run

# times are in ns and held as integers, so that the grid has no near duplicates
set startup_timing {
    ramp 10000 latch 5000 ref_start 3000 off1 300000 off2 600000
    low1 1000 low2 1000000 end 2000000 edge 20 delay 500
}

proc startup_starts {timing} {
    dict with timing {}
    list $ref_start [expr {$off1 + $low1 + $edge + $delay}] \
        [expr {$off2 + $low2 + $edge + $delay}]
}

proc startup_table {path tau_ramp tau1 tau2 {options {}}} {
    dict with ::startup_timing {}
    set full 1.025
    lassign [startup_starts $::startup_timing] start0 start1 start2
    set on1 [expr {$off1 + $low1}]
    set on2 [expr {$off2 + $low2}]

    set vdd_points [list 0 0.0 $ramp 3.3 $end 3.3]
    set core_points [list 0 0.0 $ramp 80e-9 $end 80e-9]
    set enable_points [list 0 0.0 $ramp 3.3 $off1 3.3 [expr {$off1 + $edge}] 0.0 \
        $on1 0.0 [expr {$on1 + $edge}] 3.3 $off2 3.3 [expr {$off2 + $edge}] 0.0 \
        $on2 0.0 [expr {$on2 + $edge}] 3.3 $end 3.3]
    set armed_points [list 0 0.0 $latch [expr {3.3 * $latch / $ramp}] \
        [expr {$latch + $edge}] 0.0]
    set rises [list [expr {$on1 + $edge}] [expr {$on2 + $edge}]]
    if {"extra" in $options} {
        lappend rises [expr {$start2 + 50000}]
    }
    foreach rise $rises {
        lappend armed_points $rise 0.0 [expr {$rise + $edge}] 3.3 \
            [expr {$rise + 2000}] 3.3 [expr {$rise + 2000 + $edge}] 0.0
    }
    lappend armed_points $end 0.0

    set windows [list $start0 $tau_ramp [expr {$off1 + $edge}]]
    if {"stuck1" ni $options} {
        lappend windows $start1 $tau1 [expr {$off2 + $edge}]
    }
    if {"stuck2" ni $options} {
        lappend windows $start2 $tau2 $end
    }

    set extra [concat [dict keys $enable_points] [dict keys $armed_points] \
        [list $start0 $start1 $start2 [expr {$off1 + $edge + 10}] [expr {$off2 + $edge + 10}]]]
    set times [grid [list 0 $end 5000 0 200000 100 $off1 [expr {$off1 + 202000}] 100 \
        $on2 [expr {$on2 + 202000}] 100] $extra]

    set rows {}
    foreach t $times {
        set vref 0.0
        foreach {start tau stop} $windows {
            if {$t >= $start && $t <= $stop} {
                set vref [expr {$full * (1 - exp(-($t - $start) / double($tau)))}]
            }
        }
        set seconds [expr {$t * 1e-9}]
        lappend rows [list $seconds $vref $seconds [pwl $vdd_points $t] \
            $seconds [pwl $enable_points $t] $seconds [pwl $armed_points $t] \
            $seconds [pwl $core_points $t]]
    }
    write_rows $path $rows
}

proc startup_expected {tau_ramp tau1 tau2} {
    dict with ::startup_timing {}
    set full 1.025
    lassign [startup_starts $::startup_timing] start0 start1 start2
    set supply [expr {2.0 / 3.3 * $ramp}]
    set ends [list [expr {$off1 + $edge / 2.0}] [expr {$off2 + $edge / 2.0}] $end]
    set froms [list $supply [expr {$off1 + $low1 + $edge / 2.0}] [expr {$off2 + $low2 + $edge / 2.0}]]
    set result {}
    foreach start [list $start0 $start1 $start2] tau [list $tau_ramp $tau1 $tau2] \
            from $froms stop $ends {
        set final [expr {$full * (1 - exp(-($stop - $start) / double($tau)))}]
        lappend result [expr {($start + [rise_settle $full $tau $final] - $from) * 1e-3}]
    }
    return $result
}

test startup-1.1 {ramp settle from vdd at 2 V} -setup {
    set run [run_folder startup]
    startup_table [file join $run startup.dat] 20000 10000 30000
} -body {
    dict get [run_script startup $run] settle_ramp_us
} -match sampled -result [lindex [startup_expected 20000 10000 30000] 0]

test startup-1.2 {slower toggle first} -setup {
    set run [run_folder startup]
    startup_table [file join $run startup.dat] 20000 30000 10000
} -body {
    dict get [run_script startup $run] settle_enable_us
} -match sampled -result [lindex [startup_expected 20000 30000 10000] 1]

test startup-1.3 {slower toggle second} -setup {
    set run [run_folder startup]
    startup_table [file join $run startup.dat] 20000 10000 30000
} -body {
    dict get [run_script startup $run] settle_enable_us
} -match sampled -result [lindex [startup_expected 20000 10000 30000] 2]

test startup-1.4 {toggle settles differ as set up} -body {
    lassign [startup_expected 20000 10000 30000] ramp fast slow
    list [expr {$slow > 2.5 * $fast}] [expr {abs($slow - $ramp) > 10}]
} -result {1 1}

test startup-1.5 {three pulses, latch on the falling edge of armed} -setup {
    set run [run_folder startup]
    startup_table [file join $run startup.dat] 20000 10000 30000
} -body {
    figures [run_script startup $run] {extra_pulses latch_vdd_v latch_core_na}
} -match near -result [list 0 [expr {3.3 * (5000 + 20 * 0.65 / 1.65) / 10000}] \
    [expr {80 * (5000 + 20 * 0.65 / 1.65) / 10000}]]

test startup-1.6 {a fourth pulse is counted} -setup {
    set run [run_folder startup]
    startup_table [file join $run startup.dat] 20000 10000 30000 extra
} -body {
    figures [run_script startup $run] {extra_pulses settle_enable_us}
} -match sampled -result [list 1 [lindex [startup_expected 20000 10000 30000] 2]]

test startup-1.7 {all five figures and nothing else} -setup {
    set run [run_folder startup]
    startup_table [file join $run startup.dat] 20000 10000 30000
} -body {
    lsort [dict keys [run_script startup $run]]
} -result {extra_pulses latch_core_na latch_vdd_v settle_enable_us settle_ramp_us}

test startup-2.1 {vref stays at zero after the short toggle} -setup {
    set run [run_folder startup]
    startup_table [file join $run startup.dat] 20000 10000 30000 stuck1
} -body {
    failure startup $run
} -match glob -result {exit 1: vref is 0.000 V at 0.00060001 s, the core has not started}

test startup-2.2 {vref stays at zero after the long toggle} -setup {
    set run [run_folder startup]
    startup_table [file join $run startup.dat] 20000 10000 30000 stuck2
} -body {
    failure startup $run
} -match glob -result {exit 1: vref is 0.000 V at 0.002 s, the core has not started}

test startup-2.3 {missing table} -body {
    failure startup [run_folder startup_empty]
} -match glob -result {exit 1: *no such file*startup.dat}

test startup-2.4 {nan in the table} -setup {
    set run [run_folder startup]
    set path [file join $run startup.dat]
    startup_table $path 20000 10000 30000
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 1000 [regsub {\S+$} [lindex $lines 1000] nan]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    failure startup $run
} -match glob -result {exit 1: *line 1001*not a number: "nan"}

test startup-2.5 {table cut inside a row} -setup {
    set run [run_folder startup]
    set path [file join $run startup.dat]
    startup_table $path 20000 10000 30000
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-60]
    close $channel
} -body {
    failure startup $run
} -match glob -result {exit 1: *columns, expected 10}

test startup-2.6 {enable never toggles} -setup {
    set run [run_folder startup]
    set rows {}
    for {set t 0} {$t <= 100} {incr t} {
        set vdd [expr {min($t / 10.0, 1) * 3.3}]
        lappend rows [list $t 1.0 $t $vdd $t $vdd $t 0.0 $t 1e-8]
    }
    write_rows [file join $run startup.dat] $rows
} -body {
    failure startup $run
} -match glob -result {exit 1: *no fall through 1.65*}

# dip run

proc dip_table {path tau {overshoot 0} {stuck 0}} {
    set start 103000
    set vdd_points {0 0.0 1000 3.3 50000 3.3 51000 1.0 100000 1.0 101000 3.3 400000 3.3}
    set rows {}
    foreach t [grid {0 400000 100} {}] {
        if {$t < $start || $stuck} {
            set vref [pwl {0 1.025 50000 1.025 51000 0.3} $t]
        } elseif {$overshoot} {
            set vref [expr {1.025 + 0.4 * exp(-($t - $start) / double($tau))}]
        } else {
            set vref [expr {1.025 - 0.725 * exp(-($t - $start) / double($tau))}]
        }
        set seconds [expr {$t * 1e-9}]
        lappend rows [list $seconds $vref $seconds [pwl $vdd_points $t]]
    }
    write_rows $path $rows
}

proc dip_expected {tau overshoot} {
    set start 103000
    set back [expr {100000 + 1000 / 2.3}]
    if {$overshoot} {
        set final [expr {1.025 + 0.4 * exp(-(400000 - $start) / double($tau))}]
        set leave [expr {-$tau * log((1.01 * $final - 1.025) / 0.4)}]
    } else {
        set final [expr {1.025 - 0.725 * exp(-(400000 - $start) / double($tau))}]
        set leave [expr {-$tau * log((1.025 - 0.99 * $final) / 0.725)}]
    }
    expr {($start + $leave - $back) * 1e-3}
}

test dip-1.1 {recovery from below, timed from vdd back at 2 V} -setup {
    set run [run_folder dip]
    dip_table [file join $run dip.dat] 20000
} -body {
    run_script dip $run
} -match sampled -result [list settle_dip_us [dip_expected 20000 0]]

test dip-1.2 {recovery from above} -setup {
    set run [run_folder dip]
    dip_table [file join $run dip.dat] 10000 1
} -body {
    run_script dip $run
} -match sampled -result [list settle_dip_us [dip_expected 10000 1]]

test dip-2.1 {vref stuck low after the dip} -setup {
    set run [run_folder dip]
    dip_table [file join $run dip.dat] 20000 0 1
} -body {
    failure dip $run
} -result {exit 1: vref is 0.300 V at the end, the core did not restart after the dip}

test dip-2.2 {supply never comes back} -setup {
    set run [run_folder dip]
    set rows {}
    foreach t {0 1 2 3 4} vdd {3.3 3.3 1.0 1.0 1.0} {
        lappend rows [list $t 1.025 $t $vdd]
    }
    write_rows [file join $run dip.dat] $rows
} -body {
    failure dip $run
} -match glob -result {exit 1: *no rise through 2.0*}

test dip-2.3 {missing table} -body {
    failure dip [run_folder dip_empty]
} -match glob -result {exit 1: *no such file*dip.dat}

test dip-2.4 {startup table in place of the dip table} -setup {
    set run [run_folder dip]
    write_rows [file join $run dip.dat] {{0 1 0 3.3 0 3.3 0 0 0 0}}
} -body {
    failure dip $run
} -match glob -result {exit 1: *has 10 columns, expected 4}

# core check of the plain decks

# the ngspice log of a plain deck run, as the test gives it
proc alive_log {run text} {
    set channel [open [file join $run run.log] w]
    puts -nonewline $channel $text
    close $channel
}

test alive-1.1 {a running core passes and prints nothing} -setup {
    set run [run_folder alive]
    alive_log $run "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvref = 1.0254\ncore_na = 100.48\n"
} -body {
    run_script alive $run
} -result {}

test alive-1.2 {a core at a tenth of the least fails} -setup {
    set run [run_folder alive]
    alive_log $run "vref = 0.0213\ncore_na = 1.0\n"
} -body {
    failure alive $run
} -match glob -result {exit 1: *core_na is 1.0 nA*}

test alive-2.1 {an error line fails} -setup {
    set run [run_folder alive]
    alive_log $run "core_na = 0.004\nError: core current 0.004 nA, the core has not started\n"
} -body {
    failure alive $run
} -match glob -result {exit 1: *reports a failure*}

test alive-2.2 {a log without the core figure fails} -setup {
    set run [run_folder alive]
    alive_log $run "vref = 1.0254\n"
} -body {
    failure alive $run
} -match glob -result {exit 1: *no figure core_na*}

test alive-2.3 {a missing log fails} -body {
    failure alive [run_folder alive_empty]
} -match glob -result {exit 1: *no such file*run.log}

# trim table

# the trim deck's log beside its table, from a core that ran through all the codes
proc trim_log {run {text "core_na = 100.5\ncore_least_na = 99.1\n"}} {
    alive_log $run $text
}

proc trim_table {path base step {jump 0} {count 64}} {
    trim_log [file dirname $path]
    set channel [open $path w]
    for {set code 0} {$code < $count} {incr code} {
        set value [expr {$base + $code * $step + ($code >= 32 ? $jump : 0)}]
        puts $channel "$code [format %.9g [expr {($value - 1.0) * 1e6}]]"
    }
    close $channel
}

test trim-1.1 {linear trim of 0.5 mV a code} -setup {
    set run [run_folder trim]
    trim_table [file join $run trim.dat] 1.000 0.5e-3
} -body {
    run_script trim $run
} -match near -result [list span_low_pct [expr {0.016 / 1.016 * 100}] \
    span_high_pct [expr {0.0155 / 1.016 * 100}] step_max_pct [expr {0.0005 / 1.016 * 100}]]

test trim-1.2 {wide step from code 31 to 32} -setup {
    set run [run_folder trim]
    trim_table [file join $run trim.dat] 1.000 0.5e-3 3e-3
} -body {
    run_script trim $run
} -match near -result [list span_low_pct [expr {0.019 / 1.019 * 100}] \
    span_high_pct [expr {0.0155 / 1.019 * 100}] step_max_pct [expr {0.0035 / 1.019 * 100}]]

test trim-1.3 {falling trim keeps its sign} -setup {
    set run [run_folder trim]
    trim_table [file join $run trim.dat] 1.032 -0.5e-3
} -body {
    run_script trim $run
} -match near -result [list span_low_pct [expr {-0.016 / 1.016 * 100}] \
    span_high_pct [expr {-0.0155 / 1.016 * 100}] step_max_pct [expr {0.0005 / 1.016 * 100}]]

test trim-2.1 {63 codes} -setup {
    set run [run_folder trim]
    trim_table [file join $run trim.dat] 1.000 0.5e-3 0 63
} -body {
    failure trim $run
} -result {exit 1: trim table has 63 codes, 64 expected}

test trim-2.2 {missing table} -setup {
    set run [run_folder trim_empty]
    trim_log $run
} -body {
    failure trim $run
} -match glob -result {exit 1: *no such file*trim.dat}

test trim-2.4 {core dead while the codes stepped} -setup {
    set run [run_folder trim]
    trim_table [file join $run trim.dat] 1.000 0.5e-3
    trim_log $run "core_na = 100.5\ncore_least_na = 0.004\n"
} -body {
    failure trim $run
} -match glob -result {exit 1: *core_least_na is 0.004 nA*}

test trim-2.5 {missing log} -setup {
    set run [run_folder trim]
    trim_table [file join $run trim.dat] 1.000 0.5e-3
    file delete [file join $run run.log]
} -body {
    failure trim $run
} -match glob -result {exit 1: *no such file*run.log}

test trim-2.3 {a code written twice} -setup {
    set run [run_folder trim]
    set path [file join $run trim.dat]
    trim_table $path 1.000 0.5e-3
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"\n41 " "\n40 "} $text]
    close $channel
} -body {
    failure trim $run
} -match glob -result {exit 1: *not consecutive*}

# mismatch sample

test mismatch-1.1 {mid above the target uses the span below} -setup {
    set run [run_folder mismatch]
    trim_table [file join $run trim.dat] 1.010 0.5e-3
} -body {
    run_script mismatch $run
} -match near -result [list span_use_pct [expr {(1.026 - 1.023) / 0.016 * 100}] \
    step_max_pct [expr {0.0005 / 1.026 * 100}]]

test mismatch-1.2 {mid below the target uses the span above} -setup {
    set run [run_folder mismatch]
    trim_table [file join $run trim.dat] 1.000 0.5e-3
} -body {
    run_script mismatch $run
} -match near -result [list span_use_pct [expr {(1.016 - 1.023) / 0.0155 * 100}] \
    step_max_pct [expr {0.0005 / 1.016 * 100}]]

test mismatch-1.3 {wide step below the target} -setup {
    set run [run_folder mismatch]
    trim_table [file join $run trim.dat] 1.000 0.5e-3 3e-3
} -body {
    run_script mismatch $run
} -match near -result [list span_use_pct [expr {(1.019 - 1.023) / 0.0155 * 100}] \
    step_max_pct [expr {0.0035 / 1.019 * 100}]]

test mismatch-2.1 {63 codes} -setup {
    set run [run_folder mismatch]
    trim_table [file join $run trim.dat] 1.000 0.5e-3 0 63
} -body {
    failure mismatch $run
} -result {exit 1: trim table has 63 codes, 64 expected}

test mismatch-2.4 {core that never started} -setup {
    set run [run_folder mismatch]
    trim_table [file join $run trim.dat] 1.000 0.5e-3
    trim_log $run "core_na = 0.01\ncore_least_na = 0.004\nError: core current 0.01 nA, the core has not started\n"
} -body {
    failure mismatch $run
} -match glob -result {exit 1: *reports a failure*}

test mismatch-2.2 {mid above the target with no span below} -setup {
    set run [run_folder mismatch]
    trim_table [file join $run trim.dat] 1.026 0.0
} -body {
    failure mismatch $run
} -match glob -result {exit 1: *no trim span below mid*}

test mismatch-2.3 {garbled value} -setup {
    set run [run_folder mismatch]
    set path [file join $run trim.dat]
    trim_table $path 1.000 0.5e-3
    set channel [open $path a]
    puts $channel "64 failed"
    close $channel
} -body {
    failure mismatch $run
} -match glob -result {exit 1: *line 65*not a number: "failed"}

# loop gain

proc loop_table {path dc_gain pole1 pole2 {phase_offset 0}} {
    set rows {}
    for {set k -400} {$k <= 1400} {incr k} {
        set f [expr {pow(10, $k / 200.0)}]
        set magnitude [expr {$dc_gain / sqrt((1 + pow($f / $pole1, 2)) * (1 + pow($f / $pole2, 2)))}]
        set phase [expr {$phase_offset - (atan($f / $pole1) + atan($f / $pole2)) * 180 / acos(-1)}]
        lappend rows [list $f [expr {20 * log10($magnitude)}] $f $phase]
    }
    write_rows $path $rows

    # the closed-loop table beside it, flat at the loop's low-frequency value: no peaking
    set flat {}
    for {set k -400} {$k <= 1400} {incr k} {
        lappend flat [list [expr {pow(10, $k / 200.0)}] [expr {$dc_gain / (1.0 + $dc_gain)}]]
    }
    write_rows [file join [file dirname $path] loopcl.dat] $flat
}

proc loop_expected {dc_gain pole1 pole2} {
    set a [expr {1.0 / ($pole1 * $pole1 * $pole2 * $pole2)}]
    set b [expr {1.0 / ($pole1 * $pole1) + 1.0 / ($pole2 * $pole2)}]
    set c [expr {1.0 - $dc_gain * $dc_gain}]
    set crossover [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - (atan($crossover / $pole1) + atan($crossover / $pole2)) * 180 / acos(-1)}]
    list pm_deg $margin crossover_khz [expr {$crossover / 1e3}] \
        dc_gain_db [expr {20 * log10($dc_gain / sqrt((1 + pow(0.01 / $pole1, 2)) * (1 + pow(0.01 / $pole2, 2))))}] \
        cl_peak_pct 0.0 cl_peak_khz 1e-5
}

test loop-1.1 {second pole near the crossover} -setup {
    set run [run_folder loop]
    loop_table [file join $run loop.dat] 1e4 10 1e5
} -body {
    run_script loop $run
} -match sampled -result [loop_expected 1e4 10 1e5]

test loop-1.2 {second pole far above the crossover} -setup {
    set run [run_folder loop]
    loop_table [file join $run loop.dat] 1e3 100 1e7
} -body {
    run_script loop $run
} -match sampled -result [loop_expected 1e3 100 1e7]

test loop-1.3 {margins of the two loops as set up} -body {
    list [format %.1f [dict get [loop_expected 1e4 10 1e5] pm_deg]] \
        [format %.1f [dict get [loop_expected 1e3 100 1e7] pm_deg]]
} -result {51.8 89.5}

test loop-2.1 {positive feedback} -setup {
    set run [run_folder loop]
    loop_table [file join $run loop.dat] 1e4 10 1e5 180
} -body {
    failure loop $run
} -match glob -result {exit 1: *starts at 179.9* degrees, the feedback is not negative}

test loop-2.2 {loop gain below 0 dB} -setup {
    set run [run_folder loop]
    loop_table [file join $run loop.dat] 0.5 10 1e5
} -body {
    failure loop $run
} -match glob -result {exit 1: *no crossover to find}

test loop-2.3 {missing table} -body {
    failure loop [run_folder loop_empty]
} -match glob -result {exit 1: *no such file*loop.dat}

test loop-2.4 {nan in the phase} -setup {
    set run [run_folder loop]
    write_rows [file join $run loop.dat] {{1 40 1 -10} {10 20 10 -45} {100 0 100 -90}}
    set channel [open [file join $run loop.dat] a]
    puts $channel "1000 -20 1000 nan"
    close $channel
} -body {
    failure loop $run
} -match glob -result {exit 1: *line 4*not a number: "nan"}

# deck split

source [file join $root scripts twophase.tcl]

set folder [run_folder split]

proc split_in {folder deck} {
    set start [pwd]
    cd $folder
    try {
        twophase::split_deck $deck
    } finally {
        cd $start
    }
}

test split_deck-1.1 {title dropped, relative include made absolute} -body {
    split_in $folder [file join $cases post_deck.sp]
} -result [list [join [list ".include [file join $folder spice coab.spice]" \
    {Vsup vdd 0 3.3} {R1 vdd out 1k} {R2 out 0 1k} {}] \n] \
    [join {.control op {echo "vout = $&v(out)"} .endc .end {}} \n]]

set models [file join [temporaryDirectory] models.spice]

test split_deck-1.2 {absolute include kept, control includes left alone} -setup {
    set deck [file join $folder absolute.sp]
    set channel [open $deck w]
    puts $channel "* coab split test\n.include $models\n.include bench/pins.spice\n.control\n.include extra.spice\nrun\n.endc"
    close $channel
} -body {
    lassign [split_in $folder $deck] circuit control
    list [lindex [split $circuit \n] 0] [lindex [split $circuit \n] 1] $control
} -result [list ".include $models" ".include [file join $folder bench pins.spice]" \
    ".control\n.include extra.spice\nrun\n.endc\n"]

test split_deck-1.3 {upper case include made absolute} -setup {
    set deck [file join $folder upper.sp]
    set channel [open $deck w]
    puts $channel "* coab split test\n.INCLUDE spice/coab.spice\n.CONTROL\nrun\n.ENDC"
    close $channel
} -body {
    lindex [split_in $folder $deck] 0
} -result ".include [file join $folder spice coab.spice]"

test split_deck-2.1 {deck without a control section} -body {
    split_in $folder [file join $cases post_nocontrol.sp]
} -returnCodes error -match glob -result {deck *post_nocontrol.sp has no control section}

test split_deck-2.2 {missing deck} -body {
    split_in $folder [file join $cases post_absent.sp]
} -returnCodes error -match glob -result {no such file*post_absent.sp}

file delete -force {*}[lsort -unique $run_folders]
cleanupTests
file delete -force $scratch
