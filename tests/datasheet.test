package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts curves.tcl]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] datasheet-test-[pid]]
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

# results of nested lists are flattened one level before they are compared
customMatch approx {apply {{expected actual} {close_to [concat {*}$expected] [concat {*}$actual] 1e-6}}}

set run_folders {}

proc run_folder {name} {
    set path [file join [temporaryDirectory] $name]
    file delete -force $path
    file mkdir $path
    lappend ::run_folders $path
    return $path
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap token $row {format {% .10e} $token}] " "]
    }
    close $channel
}

# a wrdata sweep of one vector, value given as a function of the key
proc write_sweep {path keys function} {
    write_rows $path [lmap key $keys {list $key [apply [list x $function] $key]}]
}

# the tempco bench's tables: keys, then vref in microvolts above 1 V
proc write_offsets {path keys function} {
    set channel [open $path w]
    foreach key $keys {
        puts $channel "$key [apply [list x $function] $key]"
    }
    close $channel
}

proc ends {values} {
    list [lindex $values 0] [lindex $values end]
}

# tempco

set tempco_offset {expr {23000 + 10.0 * ($x - 27)}}

test curves_tempco-1.1 {cold and hot sweeps join into 0 to 70 C, rising with temperature} -setup {
    set run [run_folder tempco]
    write_offsets [file join $run cold.dat] [curves::range 27 0] $tempco_offset
    write_offsets [file join $run hot.dat] [curves::range 27 70] $tempco_offset
} -body {
    lassign [curves::tempco $run] temps vrefs
    list [llength $temps] [ends $temps] [ends $vrefs] [lindex $vrefs 27]
} -match approx -result {71 {0 70} {1.02273 1.02343} 1.023}

test curves_tempco-1.2 {a cold sweep written upwards is refused} -setup {
    set run [run_folder tempco]
    write_offsets [file join $run cold.dat] [curves::range 0 27] $tempco_offset
    write_offsets [file join $run hot.dat] [curves::range 27 70] $tempco_offset
} -body {
    curves::tempco $run
} -returnCodes error -match glob -result {read_sweep: *cold.dat has key 0.0 where 27 was expected}

test curves_tempco-1.3 {a missing hot sweep is refused} -setup {
    set run [run_folder tempco]
    write_offsets [file join $run cold.dat] [curves::range 27 0] $tempco_offset
} -body {
    curves::tempco $run
} -returnCodes error -match glob -result {*no such file*hot.dat}

# startup

# constant columns that tell the waveforms apart: vref 1.0, vdd 3.3, en 2.0, armed 0.5, core 1e-7
proc startup_table {run count} {
    set rows {}
    for {set i 0} {$i <= 10} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend rows [lrange [list $t 1.0 $t 3.3 $t 2.0 $t 0.5 $t 1e-7] 0 [expr {$count - 1}]]
    }
    write_rows [file join $run startup.dat] $rows
}

test curves_startup-1.1 {time in ms, then the vref, vdd and en columns} -setup {
    set run [run_folder startup]
    startup_table $run 10
} -body {
    lassign [curves::startup $run] time vref vdd enable
    list [ends $time] [ends $vref] [ends $vdd] [ends $enable]
} -match approx -result {{0 0.01} {1.0 1.0} {3.3 3.3} {2.0 2.0}}

test curves_startup-1.2 {a table of eight columns is refused} -setup {
    set run [run_folder startup]
    startup_table $run 8
} -body {
    curves::startup $run
} -returnCodes error -match glob -result {read_table: *startup.dat line 1 has 8 columns, expected 10}

test curves_thin-1.1 {a step keeps its sample, a flat stretch keeps one sample in step} -body {
    set time [curves::range 0 10]
    set value [lmap t $time {expr {$t < 5 ? 0.0 : 1.0}}]
    curves::thin [list $time $value] 4 0.5
} -result {{0 4 5 9 10} {0.0 0.0 1.0 1.0 1.0}}

# supply

test curves_supply-1.1 {supply current over 33 supplies from 2.0 to 3.6 V} -setup {
    set run [run_folder supply]
    write_sweep [file join $run supply.dat] [curves::linear_keys 2.0 0.05 33] {expr {0.6 + 0.1 * ($x - 2.0)}}
} -body {
    lassign [curves::supply $run] supplies currents
    list [llength $supplies] [ends $supplies] [ends $currents]
} -match approx -result {33 {2.0 3.6} {0.6 0.76}}

test curves_supply-1.2 {a sweep that stops short is refused} -setup {
    set run [run_folder supply]
    write_sweep [file join $run supply.dat] [curves::linear_keys 2.0 0.05 32] {expr {0.6}}
} -body {
    curves::supply $run
} -returnCodes error -match glob -result {read_swept: *supply.dat has 32 rows, 33 expected}

test curves_supply-1.3 {a garbled current is refused} -setup {
    set run [run_folder supply]
    set path [file join $run supply.dat]
    write_sweep $path [curves::linear_keys 2.0 0.05 33] {expr {0.6}}
    set channel [open $path a]
    puts $channel "3.65 nan"
    close $channel
} -body {
    curves::supply $run
} -returnCodes error -match glob -result {read_table: *supply.dat line 34: not a number: "nan"}

# sinks

test curves_sinks-1.1 {currents drawn from the sink sources come out positive, in nA} -setup {
    set run [run_folder sinks]
    set outputs [curves::linear_keys 0.4 0.02 51]
    write_sweep [file join $run sink100.dat] $outputs {expr {-100e-9}}
    write_sweep [file join $run sink200.dat] $outputs {expr {-200e-9 * (1 + 0.001 * ($x - 0.8))}}
} -body {
    lassign [curves::sinks $run] outputs ibn100 ibn200
    list [ends $outputs] [ends $ibn100] [ends $ibn200]
} -match approx -result {{0.4 1.4} {100 100} {199.92 200.12}}

test curves_sinks-1.2 {a missing sweep of the 200 nA sink is refused} -setup {
    set run [run_folder sinks]
    write_sweep [file join $run sink100.dat] [curves::linear_keys 0.4 0.02 51] {expr {-100e-9}}
} -body {
    curves::sinks $run
} -returnCodes error -match glob -result {*no such file*sink200.dat}

# noise

test curves_noise-1.1 {density in uV/sqrt(Hz) at 20 points a decade} -setup {
    set run [run_folder noise]
    set frequencies [lmap i [curves::range 0 80] {expr {pow(10.0, $i / 20.0)}}]
    write_sweep [file join $run noise.dat] $frequencies {expr {1e-6 / sqrt($x)}}
} -body {
    lassign [curves::noise $run] frequencies densities
    list [llength $frequencies] [ends $frequencies] [ends $densities] [lindex $densities 40]
} -match approx -result {81 {1 10000} {1 0.01} 0.1}

test curves_noise-1.2 {a spectrum on another grid is refused} -setup {
    set run [run_folder noise]
    set frequencies [lmap i [curves::range 0 80] {expr {pow(10.0, $i / 10.0)}}]
    write_sweep [file join $run noise.dat] $frequencies {expr {1e-6}}
} -body {
    curves::noise $run
} -returnCodes error -match glob -result {read_swept: *noise.dat has key * where 1.1220* was expected}

# psrr

# a table as scripts/psrr.tcl writes it, frequencies to the nine digits of the deck's wrdata
proc psrr_table {path decade} {
    set channel [open $path w]
    for {set i 0} {$i <= 7 * $decade} {incr i} {
        set f [expr {pow(10.0, $i / double($decade))}]
        set rejection [expr {80.0 - 10.0 * log10($f)}]
        puts $channel [format "%.8e %.6f %.6e %.6e" $f $rejection [expr {0.01 * $f}] [expr {0.02 * $f}]]
    }
    close $channel
}

test curves_psrr-1.1 {rejection and both sinks at 20 points a decade from 1 Hz to 10 MHz} -setup {
    set run [run_folder psrr]
    psrr_table [file join $run psrr.dat] 20
} -body {
    lassign [curves::psrr $run] frequencies rejection ibn100 ibn200
    list [llength $frequencies] [ends $frequencies] [ends $rejection] [ends $ibn100] [ends $ibn200] \
        [lindex $rejection 60]
} -match approx -result {141 {1 1e7} {80 10} {0.01 1e5} {0.02 2e5} 50}

test curves_psrr-1.2 {a table at 10 points a decade is refused} -setup {
    set run [run_folder psrr]
    psrr_table [file join $run psrr.dat] 10
} -body {
    curves::psrr $run
} -returnCodes error -match glob -result {psrr: *psrr.dat has 71 rows, 141 expected}

test curves_psrr-1.3 {a frequency off the grid is refused} -setup {
    set run [run_folder psrr]
    set path [file join $run psrr.dat]
    psrr_table $path 20
    set rows [split [string trim [measure::read_lines_text $path]] \n]
    lset rows 40 "1.00100000e+02 60 1 2"
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
} -body {
    curves::psrr $run
} -returnCodes error -match glob -result {psrr: *psrr.dat has key 100.1 where 100.0* was expected}

test curves_psrr-1.4 {a table without the 200 nA sink is refused} -setup {
    set run [run_folder psrr]
    set channel [open [file join $run psrr.dat] w]
    puts $channel "1.0 80.0 0.01"
    close $channel
} -body {
    curves::psrr $run
} -returnCodes error -match glob -result {read_table: *psrr.dat line 1 has 3 columns, expected 4}

test curves_psrr-1.5 {a missing table is refused} -body {
    curves::psrr [run_folder psrr]
} -returnCodes error -match glob -result {*no such file*psrr.dat}

# printed figures

test curves_figure-1.1 {the trimmed code of a tempco run} -body {
    curves::figure [file join $cases tempco_command.log] trim_code
} -result 31.0

test curves_figure-1.2 {a figure that the run did not print is refused} -body {
    curves::figure [file join $cases tempco_command.log] vref_uvrms
} -returnCodes error -match glob -result {figure: *tempco_command.log has 0 values of vref_uvrms, one expected}

test curves_figure-1.3 {a figure printed twice is refused} -body {
    curves::figure [makeFile "trim_code = 31\ntrim_code = 32\n" twice.log] trim_code
} -returnCodes error -match glob -result {figure: *twice.log has 2 values of trim_code, one expected}

test curves_figure-1.4 {a garbled figure is refused} -body {
    curves::figure [makeFile "trim_code = 3l\n" garbled.log] trim_code
} -returnCodes error -match glob -result {figure trim_code in *garbled.log: not a number: "3l"}

# post of the supply bench, run as dcbench.tcl runs it after the sweep

proc supply_post {log} {
    set run [run_folder supply_post]
    if {$log ne ""} {
        file copy [file join $::cases $log] [file join $run supply.log]
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $run
    try {
        if {[catch {exec [info nameofexecutable] [file join $::root scripts supply.tcl]} message]} {
            return "failed: [lindex [split $message \n] 0]"
        }
        return passed
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

test supply_post-1.1 {a sweep solved from its seed passes} -body {
    supply_post sweep_clean.log
} -result passed

test supply_post-1.2 {a sweep that needed source stepping fails} -body {
    supply_post sweep_source_stepping.log
} -match glob -result {failed: require_dc_op: *supply.log line 10, an operating point did not come from its seed: Note: Starting source stepping}

test supply_post-1.3 {a sweep that fell back on a transient operating point fails} -body {
    supply_post sweep_transient_op.log
} -match glob -result {failed: require_dc_op: *supply.log line 10, an operating point did not come from its seed: Note: Transient op started}

test supply_post-1.4 {a missing log fails} -body {
    supply_post ""
} -match glob -result {failed: require_dc_op: no such file: *supply.log}

# run folders

test curves_run_folder-1.1 {a run that signoff sim did not write is refused} -body {
    curves::run_folder [run_folder runs] tempco tt
} -returnCodes error -match glob -result {run_folder: no run tt of bench tempco in *runs}

file delete -force {*}[lsort -unique $run_folders]
cleanupTests
file delete -force $scratch
