# curves of the datasheet from the runs of make datasheet: tclsh scripts/curves.tcl RUNS OUT
source [file join [file dirname [info script]] measure.tcl]

namespace eval curves {
    variable corners {tt ss ff}
    variable ramps {1u 1m}
    variable temps {0 27 70}
}

# run folders, as signoff sim names them after the corner and the settings given with --at
proc curves::run_folder {runs bench folder} {
    set path [file join $runs $bench spec $bench $folder]
    if {![file isdirectory $path]} {
        error "run_folder: no run $folder of bench $bench in $runs"
    }
    return $path
}

# integer keys from first to last in steps of one, up or down
proc curves::range {first last} {
    set step [expr {$last > $first ? 1 : -1}]
    set keys [list $first]
    while {[lindex $keys end] != $last} {
        lappend keys [expr {[lindex $keys end] + $step}]
    }
    return $keys
}

# wrdata writes the swept value with ten digits, so a key matches within a part in 1e9
proc curves::check_keys {what path found keys {tolerance 1e-9}} {
    if {[llength $found] != [llength $keys]} {
        error "$what: $path has [llength $found] rows, [llength $keys] expected"
    }
    foreach key $keys value $found {
        if {abs($value - $key) > $tolerance * max(1.0, abs($key))} {
            error "$what: $path has key $value where $key was expected"
        }
    }
}

proc curves::read_swept {path keys} {
    lassign [measure::read_table $path 2] found values
    check_keys read_swept $path $found $keys
    return $values
}

proc curves::linear_keys {first step count} {
    set keys {}
    for {set i 0} {$i < $count} {incr i} {
        lappend keys [expr {$first + $i * $step}]
    }
    return $keys
}

# the one value that a run printed under name
proc curves::figure {path name} {
    set found {}
    foreach line [measure::read_lines $path figure] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> token]} {
            lappend found [measure::number $token "figure $name in $path"]
        }
    }
    if {[llength $found] != 1} {
        error "figure: $path has [llength $found] values of $name, one expected"
    }
    return [lindex $found 0]
}

proc curves::write {path header columns} {
    set count [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $count} {
            error "write: columns of $path differ in length"
        }
    }
    set channel [open $path w]
    puts $channel "# $header"
    for {set i 0} {$i < $count} {incr i} {
        puts $channel [join [lmap column $columns {format %.7g [lindex $column $i]}] " "]
    }
    close $channel
}

# vref against temperature at the trimmed code, from the sweeps down and up from 27 C
proc curves::tempco {run} {
    set cold [measure::read_sweep [file join $run cold.dat] [range 27 0]]
    set hot [measure::read_sweep [file join $run hot.dat] [range 27 70]]
    list [range 0 70] [concat [lreverse [lrange $cold 1 end]] $hot]
}

proc curves::trim {run} {
    measure::read_codes [file join $run trim.dat]
}

# a sample is kept once the time has moved by step or a value by swing since the last
# kept sample, so edges keep their samples and flat stretches are thinned
proc curves::thin {columns step swing} {
    set time [lindex $columns 0]
    set count [llength $time]
    set keep [list 0]
    for {set i 1} {$i < $count} {incr i} {
        set last [lindex $keep end]
        set moved [expr {[lindex $time $i] - [lindex $time $last] >= $step}]
        foreach column [lrange $columns 1 end] {
            if {abs([lindex $column $i] - [lindex $column $last]) >= $swing} {
                set moved 1
            }
        }
        if {$moved || $i == $count - 1} {
            lappend keep $i
        }
    }
    lmap column $columns {lmap i $keep {lindex $column $i}}
}

# time in ms, then vref, vdd and en in V, thinned to 5 us or 5 mV
proc curves::startup {run} {
    set table [measure::read_table [file join $run startup.dat] 10]
    lassign [measure::drop_repeats $table] time vref - vdd - enable
    thin [list [lmap t $time {expr {$t * 1e3}}] $vref $vdd $enable] 5e-3 5e-3
}

# supply current in uA over the supply from 2.0 to 3.6 V
proc curves::supply {run} {
    set supplies [linear_keys 2.0 0.05 33]
    list $supplies [read_swept [file join $run supply.dat] $supplies]
}

# each sink's current in nA over its output from 0.4 to 1.4 V; the simulator counts
# the current that a sink draws from its source as negative
proc curves::sinks {run} {
    set outputs [linear_keys 0.4 0.02 51]
    set result [list $outputs]
    foreach name {sink100 sink200} {
        lappend result [lmap current [read_swept [file join $run $name.dat] $outputs] {expr {-$current * 1e9}}]
    }
    return $result
}

# vref noise density in uV/sqrt(Hz), 20 points a decade from 1 Hz to 10 kHz
proc curves::noise {run} {
    set frequencies [lmap i [range 0 80] {expr {pow(10.0, $i / 20.0)}}]
    set densities [read_swept [file join $run noise.dat] $frequencies]
    list $frequencies [lmap density $densities {expr {$density * 1e6}}]
}

# vref rejection in dB and each sink's swing in %/V of its current, 20 points a decade
# from 1 Hz to 10 MHz; the frequency passes through wrdata and scripts/psrr.tcl, so a key
# matches within a part in 1e8
proc curves::psrr {run} {
    set path [file join $run psrr.dat]
    set table [measure::read_table $path 4]
    set frequencies [lmap i [range 0 140] {expr {pow(10.0, $i / 20.0)}}]
    check_keys psrr $path [lindex $table 0] $frequencies 1e-8
    return $table
}

proc curves::collect {runs out} {
    variable corners
    variable ramps
    variable temps
    file mkdir $out
    set labels {}

    foreach corner $corners {
        set run [run_folder $runs tempco $corner]
        write [file join $out tempco_$corner.dat] "temp_c vref_v" [tempco $run]
        lappend labels "code_$corner = [format %.0f [figure [file join $run command.log] trim_code]]"

        set run [run_folder $runs trim ${corner}_temp_27.0]
        write [file join $out trim_$corner.dat] "code vref_v" [trim $run]

        set run [run_folder $runs sinks ${corner}_vdd_2.0]
        write [file join $out sinks_$corner.dat] "vout_v ibn100_na ibn200_na" [sinks $run]

        set run [run_folder $runs psrr $corner]
        write [file join $out psrr_$corner.dat] "freq_hz vref_psrr_db ibn100_pct_per_v ibn200_pct_per_v" [psrr $run]
        lappend labels "psrr_worst_$corner = [format %.4g [figure [file join $run command.log] vref_psrr_worst_db]]"
    }

    foreach ramp $ramps {
        set run [run_folder $runs startup tt_ramp_${ramp}_vdd_3.3]
        write [file join $out startup_$ramp.dat] "time_ms vref_v vdd_v en_v" [startup $run]
    }

    foreach temp $temps {
        set run [run_folder $runs supply tt_temp_$temp.0]
        write [file join $out supply_$temp.dat] "vdd_v idd_ua" [supply $run]
    }

    set run [run_folder $runs noise tt]
    write [file join $out noise_tt.dat] "freq_hz vref_uv_per_rthz" [noise $run]
    lappend labels "noise_uvrms = [format %.4g [figure [file join $run command.log] vref_uvrms]]"

    set channel [open [file join $out labels.gp] w]
    puts $channel [join $labels \n]
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "curves.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/curves.tcl RUNS OUT"
        exit 2
    }
    curves::collect {*}$argv
}
