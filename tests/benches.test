package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] benches-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

# numeric comparison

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

# the waveforms are piecewise linear and sampled at every corner, so the figures are
# exact and only the six digits of the printed value limit the match
customMatch printed {apply {{expected actual} {close_to $expected $actual 1e-5}}}

# running a post script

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
    # stderr goes to a file: notes there are not figures, and a failure's message is read back
    set notes [file join $run stderr.txt]
    try {
        if {[catch {exec [info nameofexecutable] [file join scripts $name.tcl] 2> $notes} output options]} {
            set channel [open $notes r]
            set message [string trim [read $channel]]
            close $channel
            return -code error -errorcode [dict get $options -errorcode] $message
        }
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

# waveforms

# a waveform is a list of time and value pairs, times in ns as integers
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

# a wrdata table: each waveform sampled on a grid that holds every corner of every waveform
proc write_table {path end step waveforms {scales {}}} {
    set times {}
    for {set t 0} {$t <= $end} {incr t $step} {
        lappend times $t
    }
    foreach waveform $waveforms {
        foreach {t -} $waveform {
            if {$t <= $end} {
                lappend times $t
            }
        }
    }
    set channel [open $path w]
    foreach t [lsort -integer -unique $times] {
        set row {}
        foreach waveform $waveforms scale [lrange [concat $scales [lrepeat [llength $waveforms] 1]] 0 [llength $waveforms]-1] {
            lappend row [expr {$t * 1e-9}] [expr {[pwl $waveform $t] * $scale}]
        }
        puts $channel [join [lmap token $row {format {% .9e} $token}] " "]
    }
    close $channel
}

# replaces the last token of one line, to plant a bad value
proc garble {path line token} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines $line [regsub {\S+$} [lindex $lines $line] $token]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# dip run

# supply from 3.3 V to depth at 100 us, back over rise ns from 200 us; the core
# current is in nA and goes into the table as the sink's negative current in A
proc dip_supply {depth rise} {
    list 0 0.0 1000 3.3 100000 3.3 101000 $depth 200000 $depth [expr {200000 + $rise}] 3.3 600000 3.3
}

# the table runs 1.1 ms past the return at 200 us, as the deck runs 1 ms past the end of its return
proc dip_table {run depth rise vref armed core {end 1300000}} {
    write_table [file join $run dip.dat] $end 1000 \
        [list $vref [dip_supply $depth $rise] $armed $core] {1 1 1 -1e-9}
}

proc dip_fall {depth} {
    expr {100000 + 1.3 / (3.3 - $depth) * 1000}
}

proc dip_back {depth rise} {
    expr {200000 + (2.0 - $depth) / (3.3 - $depth) * $rise}
}

set powerup_pulse {0 0.0 1000 3.3 3000 3.3 3020 0.0}

# dead core, fast return: restarts with one injection and overshoots to 1.045 V
set dead_vref {0 0.0 1000 1.025 100000 1.025 101000 0.3 203000 0.3 213000 1.045 223000 1.025 600000 1.025}
set dead_armed [concat $powerup_pulse {202000 0.0 202020 3.3 204000 3.3 204020 0.0 600000 0.0}]
set dead_core {0 0.0 1000 100 100000 100 101000 2 150000 0.5 200000 1 203000 1 213000 100 600000 100}

test dip_run-1.1 {dead core restarted by one injection} -setup {
    set run [run_folder dip]
    dip_table $run 0.4 1000 $dead_vref $dead_armed $dead_core
} -body {
    figures [run_script dip $run] {settle_dip_us injections core_min_pct low_after_pct \
        survivor_injections survivor_dev_pct}
} -match printed -result [list [expr {(213000 + (1.045 - 1.03525) / 0.02 * 10000 - [dip_back 0.4 1000]) * 1e-3}] \
    1 0.5 [expr {0.725 / 1.025 * 100}] 0 0]

test dip_run-1.2 {the figures and nothing else} -setup {
    set run [run_folder dip]
    dip_table $run 0.4 1000 $dead_vref $dead_armed $dead_core
} -body {
    lsort [dict keys [run_script dip $run]]
} -result {core_min_pct injections low_after_pct sag_vref_pct settle_dip_us survivor_all_dev_pct survivor_dev_pct survivor_injections}

# survivor at 1.5 V, slow return: an injection during the sag at 1.5 V, below half the
# nominal supply, and one after the return; a dip of the core current after the return
# lies outside the sag
proc survivor_vref {bump dip} {
    list 0 0.0 1000 1.025 100000 1.025 110000 0.95 180000 1.025 230000 1.025 \
        232000 [expr {1.025 + $bump}] 237000 1.025 242000 [expr {1.025 - $dip}] 257000 1.025 600000 1.025
}
set survivor_armed [concat $powerup_pulse {150000 0.0 150020 1.5 152000 1.5 152020 0.0
    235000 0.0 235020 3.3 236000 3.3 236020 0.0 600000 0.0}]
proc survivor_core {least} {
    list 0 0.0 1000 100 100000 100 110000 $least 180000 95 228000 95 229000 40 231000 100 600000 100
}

test dip_run-1.3 {survivor, overshoot larger than the dip after the return} -setup {
    set run [run_folder dip]
    dip_table $run 1.5 100000 [survivor_vref 0.02 0.01] $survivor_armed [survivor_core 70]
} -body {
    figures [run_script dip $run] {settle_dip_us injections core_min_pct low_after_pct \
        survivor_injections survivor_dev_pct}
} -match printed -result [list [expr {(232000 + 0.00975 / 0.02 * 5000 - [dip_back 1.5 100000]) * 1e-3}] \
    2 70 [expr {0.01 / 1.025 * 100}] 2 [expr {0.02 / 1.025 * 100}]]

test dip_run-1.4 {survivor, dip larger than the overshoot after the return} -setup {
    set run [run_folder dip]
    dip_table $run 1.5 100000 [survivor_vref 0.01 0.02] $survivor_armed [survivor_core 70]
} -body {
    figures [run_script dip $run] {settle_dip_us low_after_pct survivor_dev_pct}
} -match printed -result [list [expr {(242000 + 0.00975 / 0.02 * 15000 - [dip_back 1.5 100000]) * 1e-3}] \
    [expr {0.02 / 1.025 * 100}] [expr {0.02 / 1.025 * 100}]]

test dip_run-1.5 {half the core current still counts as a survivor} -setup {
    set run [run_folder dip]
    dip_table $run 1.5 100000 [survivor_vref 0.02 0.01] $survivor_armed [survivor_core 50]
} -body {
    figures [run_script dip $run] {core_min_pct survivor_injections survivor_dev_pct}
} -match printed -result [list 50 2 [expr {0.02 / 1.025 * 100}]]

test dip_run-1.6 {below half the core current the survivor figures are zero} -setup {
    set run [run_folder dip]
    dip_table $run 1.5 100000 [survivor_vref 0.02 0.01] $survivor_armed [survivor_core 40]
} -body {
    figures [run_script dip $run] {core_min_pct injections survivor_injections survivor_dev_pct}
} -match printed -result {40 2 0 0}

# survivor at 1.0 V: the core keeps 70% of its current, vref falls to 0.7 V during the sag,
# since it cannot stay above the supply, and comes back after the return
test dip_run-1.9 {vref that fell in the sag is not held to the survivor limit} -setup {
    set run [run_folder dip]
    dip_table $run 1.0 1000 {0 0.0 1000 1.025 100000 1.025 101000 0.7 200000 0.7 240000 1.025 600000 1.025} \
        $dead_armed [survivor_core 70]
} -body {
    figures [run_script dip $run] {core_min_pct sag_vref_pct survivor_injections survivor_dev_pct low_after_pct}
} -match printed -result [list 70 [expr {0.325 / 1.025 * 100}] 1 0 [expr {(1.025 - (0.7 + 0.325 * ([dip_back 1.0 1000] - 200000) / 40000)) / 1.025 * 100}]]

test dip_run-1.10 {vref held through the sag keeps the survivor limit} -setup {
    set run [run_folder dip]
    dip_table $run 1.5 1000 {0 0.0 1000 1.025 100000 1.025 101000 1.02 200000 1.02 210000 1.06 220000 1.025 600000 1.025} \
        $dead_armed [survivor_core 70]
} -body {
    figures [run_script dip $run] {sag_vref_pct survivor_dev_pct}
} -match printed -result [list [expr {0.005 / 1.025 * 100}] [expr {0.035 / 1.025 * 100}]]

# every survivor's deviation, whether or not vref held through the sag
test dip_run-1.11 {a survivor whose vref fell in the sag counts in the figure over all survivors} -setup {
    set run [run_folder dip]
    dip_table $run 1.0 1000 {0 0.0 1000 1.025 100000 1.025 101000 0.7 200000 0.7 240000 1.025 600000 1.025} \
        $dead_armed [survivor_core 70]
} -body {
    figures [run_script dip $run] {survivor_dev_pct survivor_all_dev_pct}
} -match printed -result [list 0 [expr {(1.025 - (0.7 + 0.325 * ([dip_back 1.0 1000] - 200000) / 40000)) / 1.025 * 100}]]

test dip_run-1.12 {a survivor that held vref gives the same figure both ways} -setup {
    set run [run_folder dip]
    dip_table $run 1.5 1000 {0 0.0 1000 1.025 100000 1.025 101000 1.02 200000 1.02 210000 1.06 220000 1.025 600000 1.025} \
        $dead_armed [survivor_core 70]
} -body {
    figures [run_script dip $run] {survivor_dev_pct survivor_all_dev_pct}
} -match printed -result [list [expr {0.035 / 1.025 * 100}] [expr {0.035 / 1.025 * 100}]]

test dip_run-1.13 {a core below half its current is no survivor either way} -setup {
    set run [run_folder dip]
    dip_table $run 1.5 100000 [survivor_vref 0.02 0.01] $survivor_armed [survivor_core 40]
} -body {
    figures [run_script dip $run] {survivor_dev_pct survivor_all_dev_pct}
} -match printed -result {0 0}

# sag to 0 V, slow return: armed chatters below 1.0 V of supply, then follows the
# supply through 1.0 V and falls once the core runs
set chatter_armed [concat $powerup_pulse {210000 0.0 210020 0.33 211000 0.33 211020 0.0
    220000 0.0 220020 0.66 221000 0.66 221020 0.0
    225000 0.0 225020 0.8256 240000 1.32 240020 0.0 600000 0.0}]

test dip_run-1.7 {pulses below 1.0 V of supply do not count} -setup {
    set run [run_folder dip]
    dip_table $run 0.0 100000 {0 0.0 1000 1.025 100000 1.025 101000 0.3 245000 0.3 250000 1.025 600000 1.025} \
        $chatter_armed {0 0.0 1000 100 100000 100 101000 0.01 245000 0.01 250000 100 600000 100}
} -body {
    figures [run_script dip $run] {settle_dip_us injections core_min_pct low_after_pct \
        survivor_injections survivor_dev_pct}
} -match printed -result {0 1 0.01 0 0 0}

test dip_run-1.8 {a 2.0 V supply that stops short of 2.0 V} -setup {
    set run [run_folder dip]
    write_table [file join $run dip.dat] 1300000 1000 [list $dead_vref \
        {0 0.0 1000 1.995 100000 1.995 101000 0.4 200000 0.4 201000 1.995 600000 1.995} \
        $dead_armed $dead_core] {1 1 1 -1e-9}
} -body {
    figures [run_script dip $run 2.0] {settle_dip_us core_min_pct}
} -match printed -result [list [expr {(213000 + (1.045 - 1.03525) / 0.02 * 10000
    - 200000 - 1.59 / 1.595 * 1000) * 1e-3}] 0.5]

# a core that never restarts: the settling figure is the run's length after the return,
# which fails the limit, and the dip after the return is taken from the value before the sag
test dip_run-2.1 {vref stuck low after the dip} -setup {
    set run [run_folder dip]
    dip_table $run 0.4 1000 {0 0.0 1000 1.025 100000 1.025 101000 0.3 600000 0.3} $dead_armed $dead_core
} -body {
    figures [run_script dip $run] {settle_dip_us low_after_pct survivor_dev_pct}
} -match printed -result [list [expr {(1300000 - [dip_back 0.4 1000]) * 1e-3}] \
    [expr {0.725 / 1.025 * 100}] 0]

test dip_run-2.2 {core not running before the sag} -setup {
    set run [run_folder dip]
    dip_table $run 0.4 1000 $dead_vref $dead_armed {0 0.0 1000 0.002 600000 0.002}
} -body {
    failure dip $run
} -result {exit 1: core current is 0.002 nA before the sag, the core was not running}

test dip_run-2.3 {supply never comes back} -setup {
    set run [run_folder dip]
    write_table [file join $run dip.dat] 300000 1000 [list $dead_vref \
        {0 0.0 1000 3.3 100000 3.3 101000 0.4 300000 0.4} $dead_armed $dead_core] {1 1 1 -1e-9}
} -body {
    failure dip $run
} -match glob -result {exit 1: *no rise through 2.0*}

test dip_run-2.5 {a table cut 400 us after the return fails} -setup {
    set run [run_folder dip]
    dip_table $run 0.4 1000 $dead_vref $dead_armed $dead_core 600000
} -body {
    failure dip $run
} -match glob -result {exit 1: the table ends 399 us after the supply passed 2.0 V on its return*}

test dip_run-2.4 {missing table} -body {
    failure dip [run_folder dip_empty]
} -match glob -result {exit 1: *no such file*dip.dat}

test dip_run-2.5 {table of the older deck, without armed and the core current} -setup {
    set run [run_folder dip]
    write_table [file join $run dip.dat] 600000 1000 [list $dead_vref [dip_supply 0.4 1000]]
} -body {
    failure dip $run
} -match glob -result {exit 1: *line 1 has 4 columns, expected 8}

test dip_run-2.6 {nan in the core current} -setup {
    set run [run_folder dip]
    dip_table $run 0.4 1000 $dead_vref $dead_armed $dead_core
    garble [file join $run dip.dat] 150 nan
} -body {
    failure dip $run
} -match glob -result {exit 1: *line 151*not a number: "nan"}

# startup run

# enable follows the supply ramp, then drops for 1 us at 300 us, for 1 ms at 600 us
# and for 50 ns at 1.9 ms; edges take 20 ns, and the run ends at 2.2 ms
proc startup_enable {top ramp} {
    list 0 0.0 $ramp $top 300000 $top 300020 0.0 301000 0.0 301020 $top \
        600000 $top 600020 0.0 1600000 0.0 1600020 $top \
        1900000 $top 1900020 0.0 1900050 0.0 1900070 $top 2200000 $top
}

# vref in the four windows, each with a peak: power-up, then the three toggles
proc startup_vref {powerup toggle1 toggle2 toggle3} {
    list 0 0.0 5000 0.0 20000 $powerup 40000 1.025 \
        300020 1.025 300500 1.0 301010 1.0 310000 $toggle1 330000 1.025 \
        600020 1.025 610000 0.0 1600010 0.0 1605000 $toggle2 1645000 1.025 \
        1900020 1.025 1900100 1.0 1905000 $toggle3 1925000 1.025 2200000 1.025
}

# one pulse in every window, the first while the supply ramps
proc startup_armed {top ramp {pulses {301100 1600100 1900200}}} {
    set latch [expr {$ramp / 2}]
    set points [list 0 0.0 $latch [expr {$top * $latch / double($ramp)}] [expr {$latch + 20}] 0.0]
    foreach start [lsort -integer $pulses] {
        lappend points $start 0.0 [expr {$start + 20}] $top [expr {$start + 1000}] $top \
            [expr {$start + 1020}] 0.0
    }
    lappend points 2200000 0.0
}

proc startup_table {run vref {top 3.3} {ramp 10000} {pulses {301100 1600100 1900200}} {supply ""}} {
    if {$supply eq ""} {
        set supply [list 0 0.0 $ramp $top 2200000 $top]
    }
    write_table [file join $run startup.dat] 2200000 1000 [list $vref $supply \
        [startup_enable $top $ramp] [startup_armed $top $ramp $pulses] \
        [list 0 0.0 $ramp 80e-9 2200000 80e-9]]
}

# time from a start until vref falls back into the band from a peak that decays linearly
proc leave_band {peak_time peak end_time} {
    expr {$peak_time + ($peak - 1.03525) / ($peak - 1.025) * ($end_time - $peak_time)}
}

proc startup_expected {powerup toggle1 toggle2 toggle3 {from_supply 6060.606060606061}} {
    set ramp [expr {[leave_band 20000 $powerup 40000] - $from_supply}]
    set settle1 [expr {[leave_band 310000 $toggle1 330000] - 301010}]
    set settle2 [expr {[leave_band 1605000 $toggle2 1645000] - 1600010}]
    set settle3 [expr {[leave_band 1905000 $toggle3 1925000] - 1900060}]
    set peaks [list $powerup $toggle1 $toggle2 $toggle3]
    list [expr {$ramp * 1e-3}] [expr {max($settle1, $settle2, $settle3) * 1e-3}] \
        [expr {$settle3 * 1e-3}] [expr {([tcl::mathfunc::max {*}$peaks] - 1.025) / 1.025 * 100}]
}

set startup_names {settle_ramp_us settle_enable_us settle_short_enable_us overshoot_pct}

test startup_run-1.1 {power-up overshoot, long toggle settles last} -setup {
    set run [run_folder startup]
    startup_table $run [startup_vref 1.2 1.07 1.1 1.05]
} -body {
    figures [run_script startup $run] $startup_names
} -match printed -result [startup_expected 1.2 1.07 1.1 1.05]

test startup_run-1.2 {short toggle settles last and overshoots most} -setup {
    set run [run_folder startup]
    startup_table $run [startup_vref 1.05 1.04 1.04 1.3]
} -body {
    figures [run_script startup $run] $startup_names
} -match printed -result [startup_expected 1.05 1.04 1.04 1.3]

test startup_run-1.3 {first toggle settles last and overshoots most} -setup {
    set run [run_folder startup]
    startup_table $run [startup_vref 1.05 1.15 1.04 1.06]
} -body {
    figures [run_script startup $run] $startup_names
} -match printed -result [startup_expected 1.05 1.15 1.04 1.06]

test startup_run-1.4 {the cases pick different windows} -body {
    list [startup_expected 1.2 1.07 1.1 1.05] [startup_expected 1.05 1.04 1.04 1.3] \
        [startup_expected 1.05 1.15 1.04 1.06]
} -match glob -result {{32.76* 39.52* 16.74* 17.07*} {25.73* 24.19* 24.19* 26.82*} {25.73* 27.35* 19.08* 12.19*}}

test startup_run-1.5 {one pulse a window, latch on the falling edge of armed} -setup {
    set run [run_folder startup]
    startup_table $run [startup_vref 1.2 1.07 1.1 1.05]
} -body {
    figures [run_script startup $run] {extra_pulses latch_vdd_v latch_core_na}
} -match printed -result [list 0 [expr {3.3 * (5000 + 20 * 0.65 / 1.65) / 10000}] \
    [expr {80 * (5000 + 20 * 0.65 / 1.65) / 10000}]]

test startup_run-1.6 {a second pulse after the long toggle is counted} -setup {
    set run [run_folder startup]
    startup_table $run [startup_vref 1.2 1.07 1.1 1.05] 3.3 10000 {301100 1600100 1700000 1900200}
} -body {
    dict get [run_script startup $run] extra_pulses
} -result 1

test startup_run-1.7 {a missing pulse does not hide a second one in another window} -setup {
    set run [run_folder startup]
    startup_table $run [startup_vref 1.2 1.07 1.1 1.05] 3.3 10000 {301100 1600100 1700000}
} -body {
    dict get [run_script startup $run] extra_pulses
} -result 1

test startup_run-1.8 {a 2.0 V supply that stops short of 2.0 V} -setup {
    set run [run_folder startup]
    startup_table $run [startup_vref 1.2 1.07 1.1 1.05] 2.0 10000 {301100 1600100 1900200} \
        {0 0.0 10000 1.995 2200000 1.995}
} -body {
    figures [run_script startup $run 2.0] $startup_names
} -match printed -result [startup_expected 1.2 1.07 1.1 1.05 [expr {1.99 / 1.995 * 10000}]]

test startup_run-1.9 {eight figures and nothing else} -setup {
    set run [run_folder startup]
    startup_table $run [startup_vref 1.2 1.07 1.1 1.05]
} -body {
    lsort [dict keys [run_script startup $run]]
} -result {extra_pulses latch_core_na latch_vdd_v overshoot_pct settle_enable_us settle_ramp_us settle_short_enable_us}

test startup_run-2.1 {vref stays at zero after the long toggle} -setup {
    set run [run_folder startup]
    startup_table $run {0 0.0 5000 0.0 20000 1.2 40000 1.025 600020 1.025 610000 0.0 2200000 0.0}
} -body {
    failure startup $run
} -match glob -result {exit 1: vref is 0.000 V at 0.00190001 s, the core has not started}

test startup_run-2.2 {vref still rising when the window ends} -setup {
    set run [run_folder startup]
    startup_table $run {0 0.0 5000 0.0 20000 1.2 40000 1.025 600020 1.025 610000 0.0
        1600010 0.0 1900010 1.0 2200000 1.025}
} -body {
    failure startup $run
} -match glob -result {exit 1: vref is 1.0000 V at 0.00190001 s, more than 1% from its final 1.0250 V*}

test startup_run-2.3 {table of the older deck, two toggles} -setup {
    set run [run_folder startup]
    write_table [file join $run startup.dat] 2200000 1000 [list [startup_vref 1.2 1.07 1.1 1.05] \
        {0 0.0 10000 3.3 2200000 3.3} \
        {0 0.0 10000 3.3 300000 3.3 300020 0.0 301000 0.0 301020 3.3 600000 3.3 600020 0.0 1600000 0.0 1600020 3.3 2200000 3.3} \
        [startup_armed 3.3 10000 {301100 1600100}] {0 0.0 10000 80e-9 2200000 80e-9}]
} -body {
    failure startup $run
} -match glob -result {exit 1: *no fall through 1.65*}

test startup_run-2.4 {missing table} -body {
    failure startup [run_folder startup_empty]
} -match glob -result {exit 1: *no such file*startup.dat}

test startup_run-2.5 {garbled armed value} -setup {
    set run [run_folder startup]
    startup_table $run [startup_vref 1.2 1.07 1.1 1.05]
    set path [file join $run startup.dat]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 400 [lreplace [lindex $lines 400] 7 7 failed]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    failure startup $run
} -match glob -result {exit 1: *line 401*not a number: "failed"}

# loop step

# marker steps at 2 ms and back at 3 ms; the core current in nA goes into the table as
# the sink's negative current in A
set loop_mark {0 0.0 2000000 0.0 2000100 1.0 3000000 1.0 3000100 0.0 4000000 0.0}
set loop_vref {0 0.0 10000 1.025 2000050 1.025 2040000 1.020 3000050 1.020 3040000 1.025 4000000 1.025}

# a step of one nA down and back up, overshooting by the given shares of the step
proc loop_core {down up {before 100}} {
    set low [expr {$before - 1}]
    list 0 0.0 10000 $before 2000050 $before 2020000 [expr {$low - $down}] 2060000 $low \
        3000050 $low 3020000 [expr {$before + $up}] 3060000 $before 4000000 $before
}

proc loop_table {run core {vref ""}} {
    if {$vref eq ""} {
        set vref $::loop_vref
    }
    write_table [file join $run loopstep.dat] 4000000 2000 [list $vref $core $::loop_mark] {1 -1e-9 1}
}

# settling into 2% of the one nA step from an overshoot that decays linearly over 40 us
proc loop_settle {share start} {
    expr {($start + 20000 + ($share - 0.02) / $share * 40000 - ($start + 50)) * 1e-3}
}

set vref_settle [expr {0.98 * 39950 * 1e-3}]

test loopstep-1.1 {down step overshoots more} -setup {
    set run [run_folder loopstep]
    loop_table $run [loop_core 0.1 0.05]
} -body {
    figures [run_script loopstep $run] {overshoot_pct settle_us vref_step_mv vref_overshoot_pct vref_settle_us}
} -match printed -result [list 10 [loop_settle 0.1 2000000] 5 0 $vref_settle]

test loopstep-1.2 {up step overshoots more} -setup {
    set run [run_folder loopstep]
    loop_table $run [loop_core 0.05 0.1]
} -body {
    figures [run_script loopstep $run] {overshoot_pct settle_us}
} -match printed -result [list 10 [loop_settle 0.1 3000000]]

test loopstep-1.3 {no overshoot, settling from the step edge} -setup {
    set run [run_folder loopstep]
    loop_table $run {0 0.0 10000 100 2000050 100 2040050 99 3000050 99 3040050 100 4000000 100}
} -body {
    figures [run_script loopstep $run] {overshoot_pct settle_us}
} -match printed -result [list 0 [expr {0.98 * 40000 * 1e-3}]]

test loopstep-1.4 {vref overshoot on the way back up} -setup {
    set run [run_folder loopstep]
    loop_table $run [loop_core 0.1 0.05] \
        {0 0.0 10000 1.025 2000050 1.025 2040000 1.020 3000050 1.020 3020000 1.026 3040000 1.025 4000000 1.025}
} -body {
    figures [run_script loopstep $run] {vref_step_mv vref_overshoot_pct}
} -match printed -result {5 20}

test loopstep-2.1 {core current drifting before the step} -setup {
    set run [run_folder loopstep]
    loop_table $run {0 0.0 10000 99 2000050 100 2020000 98.9 2060000 99 3000050 99 3060000 100 4000000 100}
} -body {
    failure loopstep $run
} -match glob -result {exit 1: core current drifts by 0.1* nA in the 200 us before the step*}

test loopstep-2.2 {step too small to read} -setup {
    set run [run_folder loopstep]
    loop_table $run {0 0.0 10000 100 2000050 100 2040000 99.95 3000050 99.95 3040000 100 4000000 100}
} -body {
    failure loopstep $run
} -match glob -result {exit 1: the step moves the core current by 0.05 %, outside 0.1 to 5 %}

test loopstep-2.3 {step too large to be small-signal} -setup {
    set run [run_folder loopstep]
    loop_table $run {0 0.0 10000 100 2000050 100 2040000 90 3000050 90 3040000 100 4000000 100}
} -body {
    failure loopstep $run
} -match glob -result {exit 1: the step moves the core current by 10 %, outside 0.1 to 5 %}

test loopstep-2.4 {dead core} -setup {
    set run [run_folder loopstep]
    loop_table $run [loop_core 0.0001 0.0001 0.004]
} -body {
    failure loopstep $run
} -match glob -result {exit 1: core current is 0.004 nA before the step, the core is not running}

test loopstep-2.5 {marker never steps} -setup {
    set run [run_folder loopstep]
    write_table [file join $run loopstep.dat] 4000000 2000 [list $loop_vref [loop_core 0.1 0.05] {0 0.0 4000000 0.0}] {1 -1e-9 1}
} -body {
    failure loopstep $run
} -match glob -result {exit 1: *no rise through 0.5*}

test loopstep-2.6 {missing table} -body {
    failure loopstep [run_folder loopstep_empty]
} -match glob -result {exit 1: *no such file*loopstep.dat}

test loopstep-2.7 {nan in vref} -setup {
    set run [run_folder loopstep]
    loop_table $run [loop_core 0.1 0.05]
    set path [file join $run loopstep.dat]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 1200 [lreplace [lindex $lines 1200] 1 1 nan]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    failure loopstep $run
} -match glob -result {exit 1: *line 1201*not a number: "nan"}

file delete -force {*}[lsort -unique $run_folders]
cleanupTests
file delete -force $scratch
