# noise bench split: vref's white floor and 1/f part, and the amplifier's share, from the
# spectrum and the source totals that bench/noise.sp writes
source [file join [file dirname [info script]] measure.tcl]

namespace eval noise {
    variable band {1 1e4}

    # the density rolls off above a few kHz, which a white floor does not describe, so the
    # fit stops a decade below the top of the band
    variable fit_top 1e3

    variable amplifier xota
}

proc noise::spectrum {path} {
    lassign [measure::read_table $path 2] freqs densities
    lassign [measure::series $freqs $densities "noise spectrum" 3] freqs densities
    if {[lindex $freqs 0] <= 0} {
        error "noise spectrum: $path starts at [lindex $freqs 0] Hz"
    }
    foreach density $densities {
        if {$density <= 0} {
            error "noise spectrum: $path holds a density of $density"
        }
    }
    list $freqs $densities
}

# least squares of S = W + K/f on the power densities up to top, each point weighed by
# 1/S^2 so that every decade counts alike
proc noise::fit {freqs densities top} {
    lassign [measure::series $freqs $densities "noise fit" 3] freqs densities
    set top [measure::number $top "noise fit top"]
    set a11 0.0
    set a12 0.0
    set a22 0.0
    set b1 0.0
    set b2 0.0
    set count 0
    foreach f $freqs d $densities {
        if {$f > $top * (1 + 1e-9)} {
            continue
        }
        set power [expr {$d * $d}]
        set weight [expr {1.0 / ($power * $power)}]
        set x [expr {1.0 / $f}]
        set a11 [expr {$a11 + $weight}]
        set a12 [expr {$a12 + $weight * $x}]
        set a22 [expr {$a22 + $weight * $x * $x}]
        set b1 [expr {$b1 + $weight * $power}]
        set b2 [expr {$b2 + $weight * $power * $x}]
        incr count
    }
    if {$count < 3} {
        error "noise fit: $count points up to $top Hz, need at least 3"
    }
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    if {$determinant <= 0} {
        error "noise fit: the points up to $top Hz do not fix both terms"
    }
    set white [expr {($b1 * $a22 - $a12 * $b2) / $determinant}]
    set flicker [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
    if {$white <= 0 || $flicker <= 0} {
        error "noise fit: W = $white V^2/Hz and K = $flicker V^2, the spectrum is not a white floor plus 1/f"
    }
    list $white $flicker
}

# largest distance of the fit from the spectrum up to top, in percent of the power density
proc noise::fit_deviation {freqs densities white flicker top} {
    set largest 0.0
    foreach f $freqs d $densities {
        if {$f <= $top * (1 + 1e-9)} {
            set power [expr {$d * $d}]
            set largest [expr {max($largest, abs(($white + $flicker / $f) / $power - 1))}]
        }
    }
    expr {$largest * 100}
}

# integral of a power density over frequency, trapezoids in log frequency
proc noise::integral {freqs powers} {
    set total 0.0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f0 [lindex $freqs $i-1]
        set f1 [lindex $freqs $i]
        set y0 [expr {[lindex $powers $i-1] * $f0}]
        set y1 [expr {[lindex $powers $i] * $f1}]
        set total [expr {$total + 0.5 * ($y0 + $y1) * log($f1 / $f0)}]
    }
    return $total
}

# rms of the white and 1/f parts over the spectrum: each frequency's power goes to the two
# parts in the ratio of the fit's terms there, so the roll-off at the top is shared out too;
# the parts are scaled to the simulator's total, which the integral must match within 2%
proc noise::parts {freqs densities white flicker total} {
    set total [measure::number $total "noise parts total"]
    set powers [lmap d $densities {expr {$d * $d}}]
    set white_powers {}
    set flicker_powers {}
    foreach f $freqs power $powers {
        set share [expr {$white / ($white + $flicker / $f)}]
        lappend white_powers [expr {$power * $share}]
        lappend flicker_powers [expr {$power * (1 - $share)}]
    }
    set integrated [expr {sqrt([integral $freqs $powers])}]
    if {abs($integrated / $total - 1) > 0.02} {
        error "noise parts: the spectrum integrates to [format %.4g [expr {$integrated * 1e6}]] uV, the simulator gives [format %.4g [expr {$total * 1e6}]] uV"
    }
    set white_part [integral $freqs $white_powers]
    set flicker_part [integral $freqs $flicker_powers]
    set sum [expr {$white_part + $flicker_part}]
    list [expr {$total * sqrt($white_part / $sum)}] [expr {$total * sqrt($flicker_part / $sum)}]
}

# name and value of each vector of the one-point rawfile of source totals, without the v()
# that ngspice puts round each name
proc noise::read_vectors {path} {
    lassign [measure::read_raw_vectors $path "noise sources"] points vectors
    if {$points != 1} {
        error "noise sources: $path holds $points points, one expected"
    }
    set result {}
    foreach {name value} $vectors {
        regexp {^v\((.*)\)$} $name -> name
        lappend result $name $value
    }
    return $result
}

# share in percent of the output noise power from the sources inside one block of xdut;
# a source is a vector that no other vector extends by an underscore, and all of them
# together must make up the total
proc noise::block_share {vectors block} {
    set total ""
    set names {}
    foreach {name value} $vectors {
        if {$name eq "onoise_total"} {
            if {$total ne ""} {
                error "noise share: onoise_total is given twice"
            }
            set total $value
        } elseif {[string match onoise_total_* $name]} {
            lappend names $name
        }
    }
    if {$total eq "" || $total <= 0} {
        error "noise share: no onoise_total"
    }
    set parents [dict create]
    foreach name $names {
        set pieces [split $name _]
        for {set i 1} {$i < [llength $pieces] - 1} {incr i} {
            dict set parents [join [lrange $pieces 0 $i] _] 1
        }
    }
    set all 0.0
    set inside 0.0
    set found 0
    foreach {name value} $vectors {
        if {![string match onoise_total_* $name] || [dict exists $parents $name]} {
            continue
        }
        set power [expr {$value * $value}]
        set all [expr {$all + $power}]
        if {[string match *.xdut.$block.* $name]} {
            set inside [expr {$inside + $power}]
            incr found
        }
    }
    if {abs($all / ($total * $total) - 1) > 1e-6} {
        error "noise share: the sources add up to [format %.4g [expr {sqrt($all) * 1e6}]] uV, the total is [format %.4g [expr {$total * 1e6}]] uV"
    }
    if {$found == 0} {
        error "noise share: no source inside $block"
    }
    expr {$inside / ($total * $total) * 100}
}

proc noise::post {run figures} {
    variable band
    variable fit_top
    variable amplifier
    if {![dict exists $figures vref_uvrms]} {
        error "noise post: no figure vref_uvrms"
    }
    set total [expr {[measure::number [dict get $figures vref_uvrms] "noise post vref_uvrms"] * 1e-6}]
    lassign [spectrum [file join $run noise.dat]] freqs densities
    lassign $band low high
    if {abs([lindex $freqs 0] / $low - 1) > 1e-6 || abs([lindex $freqs end] / $high - 1) > 1e-6} {
        error "noise post: the spectrum spans [lindex $freqs 0] .. [lindex $freqs end] Hz, not $low .. $high Hz"
    }
    lassign [fit $freqs $densities $fit_top] white flicker
    lassign [parts $freqs $densities $white $flicker $total] white_rms flicker_rms
    dict create \
        vref_white_nv_rthz [expr {sqrt($white) * 1e9}] \
        vref_flicker_corner_hz [expr {$flicker / $white}] \
        vref_white_uvrms [expr {$white_rms * 1e6}] \
        vref_flicker_uvrms [expr {$flicker_rms * 1e6}] \
        vref_fit_dev_pct [fit_deviation $freqs $densities $white $flicker $fit_top] \
        vref_ota_share_pct [block_share [read_vectors [file join $run noise_sources.raw]] $amplifier]
}

# scripts/dcbench.tcl sources this with the deck's figures in figures, and has printed
# those it was asked for; run on its own in a run folder, it reads them from the deck's log
if {[info exists figures] || ([info exists argv0] && [file tail $argv0] eq "noise.tcl")} {
    if {![info exists figures]} {
        set figures [measure::read_figures [file join $env(SIGNOFF_DIR) noise.log]]
    }
    measure::print_figures [noise::post $env(SIGNOFF_DIR) $figures]
}
