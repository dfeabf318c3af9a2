# psrr bench figures, from the ac table and the dc currents that bench/psrr.sp writes
source [file join [file dirname [info script]] measure.tcl]

namespace eval psrr {
    variable spots {100 100hz 1e3 1khz 1e4 10khz 1e5 100khz 1e6 1mhz}
    variable band {1 1e6}
}

# rejection in dB of a vref swing per volt of supply, larger is better
proc psrr::rejection_db {ratio} {
    set ratio [measure::number $ratio "rejection_db ratio"]
    if {$ratio <= 0} {
        error "rejection_db: vref moves by $ratio V per volt of supply, no response to reject"
    }
    return [expr {-20.0 * log10($ratio)}]
}

# a sink's swing in percent of its dc current per volt of supply
proc psrr::pct_per_v {amps_per_volt dc_amps} {
    set amps_per_volt [measure::number $amps_per_volt "pct_per_v swing"]
    set dc_amps [measure::number $dc_amps "pct_per_v dc current"]
    if {$dc_amps == 0} {
        error "pct_per_v: the sink carries no dc current"
    }
    return [expr {abs($amps_per_volt / $dc_amps) * 100.0}]
}

# value at freq, linear in log frequency between samples
proc psrr::at {freqs values freq} {
    lassign [measure::series $freqs $values "psrr at"] freqs values
    set freq [measure::number $freq "psrr at frequency"]
    if {[lindex $freqs 0] <= 0 || $freq <= 0} {
        error "psrr at: frequencies must be positive"
    }
    set logs [lmap f $freqs {expr {log10($f)}}]
    measure::interpolate $logs $values [expr {log10($freq)}] "psrr at $freq Hz"
}

# least or largest sample from low to high, as value and frequency; wrdata rounds the
# frequency, so a band edge matches a sample within a part in 1e6
proc psrr::worst {freqs values low high how} {
    lassign [measure::series $freqs $values "psrr worst"] freqs values
    set low [measure::number $low "psrr worst low"]
    set high [measure::number $high "psrr worst high"]
    if {$high <= $low} {
        error "psrr worst: the band $low .. $high Hz is empty"
    }
    set from [expr {$low * (1 - 1e-6)}]
    set to [expr {$high * (1 + 1e-6)}]
    if {[lindex $freqs 0] > $low * (1 + 1e-6) || [lindex $freqs end] < $high * (1 - 1e-6)} {
        error "psrr worst: the table spans [lindex $freqs 0] .. [lindex $freqs end] Hz, not $low .. $high Hz"
    }
    set inside {}
    set inside_freqs {}
    foreach f $freqs v $values {
        if {$f >= $from && $f <= $to} {
            lappend inside $v
            lappend inside_freqs $f
        }
    }
    if {[llength $inside] < 2} {
        error "psrr worst: [llength $inside] samples from $low to $high Hz, need at least 2"
    }
    lassign [measure::worst $inside $how] index value
    list $value [lindex $inside_freqs $index]
}

# curves of the table: frequency, vref rejection in dB, each sink in %/V
proc psrr::curves {table sink100_amps sink200_amps} {
    lassign $table freqs vref sink100 sink200
    lassign [measure::series $freqs $vref "psrr table"] freqs
    foreach column [list $sink100 $sink200] {
        measure::same_length $freqs $column "psrr table"
    }
    list $freqs \
        [lmap ratio $vref {rejection_db $ratio}] \
        [lmap swing $sink100 {pct_per_v $swing $sink100_amps}] \
        [lmap swing $sink200 {pct_per_v $swing $sink200_amps}]
}

proc psrr::figures {curves} {
    variable spots
    variable band
    lassign $curves freqs vref sink100 sink200
    lassign $band low high
    set figures [dict create]
    foreach {freq label} $spots {
        dict set figures vref_psrr_${label}_db [at $freqs $vref $freq]
    }
    lassign [worst $freqs $vref $low $high min] value freq
    dict set figures vref_psrr_worst_db $value
    dict set figures vref_psrr_worst_hz $freq
    foreach name {sink100 sink200} column [list $sink100 $sink200] {
        dict set figures ${name}_pct_per_v_1khz [at $freqs $column 1e3]
        lassign [worst $freqs $column $low $high max] value freq
        dict set figures ${name}_pct_per_v_worst $value
        dict set figures ${name}_worst_hz $freq
    }
    return $figures
}

proc psrr::write_curves {path curves} {
    set channel [open $path w]
    foreach freq [lindex $curves 0] vref [lindex $curves 1] sink100 [lindex $curves 2] sink200 [lindex $curves 3] {
        puts $channel [format "%.9e %.6f %.6e %.6e" $freq $vref $sink100 $sink200]
    }
    close $channel
}

# the post of the bench, in its run folder, with the figures that the deck printed
proc psrr::post {run figures} {
    set log [file join $run psrr.log]
    measure::require_core $figures {core_na sink100_na sink200_na} 10
    measure::require_dc_op $log
    set table [measure::read_table [file join $run psrr_ac.dat] 4]
    set curves [curves $table \
        [expr {[dict get $figures sink100_na] * 1e-9}] [expr {[dict get $figures sink200_na] * 1e-9}]]
    write_curves [file join $run psrr.dat] $curves
    dict merge $figures [psrr::figures $curves]
}

# scripts/dcbench.tcl sources this with the deck's figures in figures; run on its own in a
# run folder, it reads them from the deck's log
if {[info exists figures] || ([info exists argv0] && [file tail $argv0] eq "psrr.tcl")} {
    if {![info exists figures]} {
        set figures [measure::read_figures [file join $env(SIGNOFF_DIR) psrr.log]]
    }
    measure::print_figures [psrr::post $env(SIGNOFF_DIR) $figures]
}
