package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts noise.tcl]
source [file join $here rawfile.tcl]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] noise-test-[pid]]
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
customMatch approx {apply {{expected actual} {close_to $expected $actual 1e-6}}}

# the trapezoids in log frequency read a white floor 0.1% high at 20 points a decade
customMatch integrated {apply {{expected actual} {close_to $expected $actual 2e-3}}}

set folders {}

proc run_folder {name files} {
    set path [file join [temporaryDirectory] $name]
    file delete -force $path
    file mkdir $path
    lappend ::folders $path
    foreach {case target} $files {
        # a case given with its whole path is one the test wrote
        file copy [file join $::cases $case] [file join $path $target]
    }
    return $path
}

# densities of S = W + K/f at 20 points a decade from 1 Hz to 10 kHz, and
# something else above 1 kHz, given as a function of f
proc spectrum {white flicker {above ""}} {
    set freqs {}
    set densities {}
    for {set i 0} {$i <= 80} {incr i} {
        set f [expr {pow(10.0, $i / 20.0)}]
        lappend freqs $f
        if {$above ne "" && $f > 1e3} {
            lappend densities [apply [list f $above] $f]
        } else {
            lappend densities [expr {sqrt($white + $flicker / $f)}]
        }
    }
    list $freqs $densities
}

# the case spectrum: a 100 nV/sqrt(Hz) floor and a 100 Hz corner, 10.45 uVrms from 1 Hz to 10 kHz
set case_total 10.44989666800472e-6

# fit

test fit-1.1 {a white floor and a 1/f part come back as they went in} -body {
    noise::fit {*}[spectrum 1e-14 1e-12] 1e3
} -match approx -result {1e-14 1e-12}

test fit-1.2 {a floor four times higher and a corner at a quarter} -body {
    noise::fit {*}[spectrum 4e-14 1e-12] 1e3
} -match approx -result {4e-14 1e-12}

test fit-1.3 {the roll-off above the top of the fit is left out} -body {
    noise::fit {*}[spectrum 1e-14 1e-12 {expr {1e-9 / $f}}] 1e3
} -match approx -result {1e-14 1e-12}

test fit-1.4 {an exact spectrum deviates by nothing} -body {
    lassign [spectrum 1e-14 1e-12] freqs densities
    expr {[noise::fit_deviation $freqs $densities 1e-14 1e-12 1e3] < 1e-9}
} -result 1

test fit-1.5 {the deviation is in percent of the power density} -body {
    lassign [spectrum 1e-14 1e-12] freqs densities
    noise::fit_deviation $freqs $densities 1.1e-14 1.1e-12 1e3
} -match approx -result 10.0

test fit-2.1 {a spectrum that falls faster than 1/f has no white floor and is refused} -body {
    lassign [spectrum 0 1e-12] freqs
    noise::fit $freqs [lmap f $freqs {expr {1e-6 / $f}}] 1e3
} -returnCodes error -match glob -result {noise fit: W = -* V^2/Hz and K = *, the spectrum is not a white floor plus 1/f}

test fit-2.2 {two points are too few} -body {
    noise::fit {1 10 100} {1e-6 1e-6 1e-6} 10
} -returnCodes error -result {noise fit: 2 points up to 10.0 Hz, need at least 3}

# integral and parts

test integral-1.1 {1/f integrates to K ln(f2/f1) exactly} -body {
    lassign [spectrum 0 1e-12] freqs
    noise::integral $freqs [lmap f $freqs {expr {1e-12 / $f}}]
} -match approx -result [expr {1e-12 * log(1e4)}]

test integral-1.2 {a white floor integrates to W times the bandwidth} -body {
    lassign [spectrum 1e-14 0] freqs
    noise::integral $freqs [lmap f $freqs {expr {1e-14}}]
} -match integrated -result [expr {1e-14 * 9999}]

test parts-1.1 {the white and 1/f parts of the case spectrum, squares adding up to the total} -body {
    lassign [noise::spectrum [file join $cases noise_spectrum.dat]] freqs densities
    lassign [noise::parts $freqs $densities 1e-14 1e-12 $case_total] white flicker
    list [expr {$white * 1e6}] [expr {$flicker * 1e6}] [expr {hypot($white, $flicker) * 1e6}]
} -match integrated -result {9.9995 3.0349 10.4499}

test parts-1.2 {with the terms swapped the parts swap} -body {
    lassign [spectrum 1e-12 1e-14] freqs
    set densities [lmap f $freqs {expr {sqrt(1e-14 / $f + 1e-12)}}]
    set total [expr {sqrt(1e-12 * 9999 + 1e-14 * log(1e4))}]
    lassign [noise::parts $freqs $densities 1e-12 1e-14 $total] white flicker
    list [expr {$white * 1e6}] [expr {$flicker * 1e6}]
} -match integrated -result {99.995 0.30349}

test parts-2.1 {a total twice the spectrum's is refused} -body {
    lassign [noise::spectrum [file join $cases noise_spectrum.dat]] freqs densities
    noise::parts $freqs $densities 1e-14 1e-12 [expr {2 * $case_total}]
} -returnCodes error -match glob -result {noise parts: the spectrum integrates to 10.46 uV, the simulator gives 20.9 uV}

# spectrum

test spectrum-2.1 {a missing spectrum is refused} -body {
    noise::spectrum [file join $cases noise_absent.dat]
} -returnCodes error -match glob -result {*no such file*noise_absent.dat}

test spectrum-2.2 {a nan density is refused} -setup {
    set path [makeFile "1 1e-6\n10 nan\n100 1e-7\n" nan.dat]
} -body {
    noise::spectrum $path
} -returnCodes error -match glob -result {*not a number: "nan"}

test spectrum-2.3 {a zero density is refused} -setup {
    set path [makeFile "1 1e-6\n10 0\n100 1e-7\n" zero.dat]
} -body {
    noise::spectrum $path
} -returnCodes error -match glob -result {noise spectrum: *zero.dat holds a density of 0.0}

# sources and the amplifier's share

# the source totals of a noise run, one point as bench/noise.sp writes it: in the amplifier a
# resistor's thermal noise, an input device's flicker noise twice under one name and its channel
# noise; in the core a mirror device's flicker noise, an npn's collector shot noise and an
# rhigh body's thermal noise, whose name holds spaces as the kit's model writes it; the supply
# resistor; beside them the input-referred totals and the sums of each device, which are not
# sources. The sources add up to onoise_total, 10 uV, and the amplifier's make 15/100 of its
# power, the core's 84/100. changes gives variable indices and the values that replace theirs.
proc sources_raw {name {changes {}}} {
    set variables {
        v(onoise_total_r.xdut.xota.xc1.r1_thermal) voltage
        v(inoise_total) voltage
        v(onoise_total) voltage
        v(inoise_total_n.xdut.xota.xma.nsg13_hv_nmos) voltage
        v(onoise_total_n.xdut.xota.xma.nsg13_hv_nmos) voltage
        v(onoise_total_n.xdut.xota.xma.nsg13_hv_nmos_flicker) voltage
        v(onoise_total_n.xdut.xota.xma.nsg13_hv_nmos_flicker) voltage
        v(onoise_total_n.xdut.xota.xma.nsg13_hv_nmos_idid) voltage
        v(onoise_total_r.xdut.xota.xc1.r1) voltage
        v(onoise_total_n.xdut.xcore.x12.nsg13_hv_pmos) voltage
        v(onoise_total_n.xdut.xcore.x12.nsg13_hv_pmos_flicker) voltage
        v(onoise_total_q.xdut.xcore.x948.qnpn13g2) voltage
        v(onoise_total_q.xdut.xcore.x948.qnpn13g2_ic) voltage
        v(onoise_total_rsup) voltage
        v(onoise_total_rsup_thermal) voltage
        v(onoise_total_n.xdut.xcore.x0.nr1) voltage
        {v(onoise_total_n.xdut.xcore.x0.nr1_body thermal noise)} voltage
    }
    set values {1e-6 0.47 10e-6 0.2 1e-3 1e-6 3e-6 2e-6 1e-6 2e-3 4e-6 2e-6 2e-6 1e-6 1e-6 3e-3 8e-6}
    foreach {index value} $changes {
        lset values $index $value
    }
    makeFile [rawfile_text "Integrated Noise" real $variables [list $values]] $name
}

set sources_case [sources_raw noise_sources.raw]

test read_vectors-1.1 {names unwrapped and whole, repeats kept, in the file's order} -body {
    set vectors [noise::read_vectors $sources_case]
    list [llength $vectors] [lrange $vectors 0 1] [lrange $vectors 10 13] [lrange $vectors end-1 end]
} -match approx -result {34 {onoise_total_r.xdut.xota.xc1.r1_thermal 1e-6}
    {onoise_total_n.xdut.xota.xma.nsg13_hv_nmos_flicker 1e-6 onoise_total_n.xdut.xota.xma.nsg13_hv_nmos_flicker 3e-6}
    {{onoise_total_n.xdut.xcore.x0.nr1_body thermal noise} 8e-6}}

test read_vectors-2.1 {a nan source is refused} -body {
    noise::read_vectors [sources_raw noise_sources_garbled.raw {7 nan}]
} -returnCodes error -match glob -result {*nsg13_hv_nmos_idid): not a number: "nan"}

test read_vectors-2.2 {a missing file is refused} -body {
    noise::read_vectors [file join $cases noise_absent.raw]
} -returnCodes error -match glob -result {noise sources: no such file*}

test read_vectors-2.3 {a file cut short is refused} -setup {
    set channel [open $sources_case r]
    set lines [split [read $channel] \n]
    close $channel
    set path [makeFile [join [lrange $lines 0 end-3] \n] cut.raw]
} -body {
    noise::read_vectors $path
} -returnCodes error -match glob -result {noise sources: *cut.raw holds 17 names and 16 tokens, 1 points of 17 variables expected}

test read_vectors-2.4 {a plot of two points is not the source totals and is refused} -setup {
    set path [makeFile [rawfile_text "Integrated Noise" real {v(onoise_total) voltage} {{6e-6} {7e-6}}] \
        two.raw]
} -body {
    noise::read_vectors $path
} -returnCodes error -match glob -result {noise sources: *two.raw holds 2 points, one expected}

test block_share-1.1 {the amplifier's sources, both flicker sources counted, device sums left out} -body {
    noise::block_share [noise::read_vectors $sources_case] xota
} -match approx -result [expr {15.0 / 100 * 100}]

test block_share-1.2 {the core's sources} -body {
    noise::block_share [noise::read_vectors $sources_case] xcore
} -match approx -result [expr {84.0 / 100 * 100}]

test block_share-2.1 {sources that do not make up the total are refused} -body {
    noise::block_share [noise::read_vectors [sources_raw noise_sources_short.raw {2 1.2e-5}]] xota
} -returnCodes error -result {noise share: the sources add up to 10 uV, the total is 12 uV}

test block_share-2.2 {a block without sources is refused} -body {
    noise::block_share [noise::read_vectors $sources_case] xbank
} -returnCodes error -result {noise share: no source inside xbank}

test block_share-2.3 {a plot without the total is refused} -body {
    noise::block_share {onoise_total_rsup_thermal 1e-6} xota
} -returnCodes error -result {noise share: no onoise_total}

# the post

test post-1.1 {figures of the case spectrum and sources} -setup {
    set run [run_folder post [list noise_spectrum.dat noise.dat $sources_case noise_sources.raw]]
} -body {
    set figures [noise::post $run [dict create vref_uvrms [expr {$case_total * 1e6}] rhigh_noise_ratio 1.0]]
    lmap name {vref_white_nv_rthz vref_flicker_corner_hz vref_white_uvrms vref_flicker_uvrms vref_ota_share_pct} {
        dict get $figures $name
    }
} -match integrated -result [list 100 100 9.9995 3.0349 [expr {15.0 / 100 * 100}]]

test post-1.2 {run on its own, the script prints its figures alone} -setup {
    set run [run_folder alone [list noise_spectrum.dat noise.dat $sources_case noise_sources.raw]]
    set channel [open [file join $run noise.log] w]
    puts $channel "rhigh_noise_ratio = 1.00025\nvref_uvrms = [expr {$case_total * 1e6}]"
    close $channel
} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $run
    try {
        set output [exec [info nameofexecutable] [file join $root scripts noise.tcl]]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    lmap line [split $output \n] {lindex $line 0}
} -result {vref_white_nv_rthz vref_flicker_corner_hz vref_white_uvrms vref_flicker_uvrms vref_fit_dev_pct vref_ota_share_pct}

test post-2.1 {a deck that printed no total fails} -setup {
    set run [run_folder post_nototal [list noise_spectrum.dat noise.dat $sources_case noise_sources.raw]]
} -body {
    noise::post $run [dict create rhigh_noise_ratio 1.0]
} -returnCodes error -result {noise post: no figure vref_uvrms}

test post-2.2 {a spectrum that stops at 1 kHz fails} -setup {
    set run [run_folder post_short [list $sources_case noise_sources.raw]]
    set channel [open [file join $run noise.dat] w]
    foreach f [lrange [lindex [spectrum 1e-14 1e-12] 0] 0 60] {
        puts $channel "$f [expr {sqrt(1e-14 + 1e-12 / $f)}]"
    }
    close $channel
} -body {
    noise::post $run [dict create vref_uvrms 10.45]
} -returnCodes error -match glob -result {noise post: the spectrum spans 1.0 .. 1000.0* Hz, not 1 .. 1e4 Hz}

test post-2.3 {a missing source table fails} -setup {
    set run [run_folder post_nosources {noise_spectrum.dat noise.dat}]
} -body {
    noise::post $run [dict create vref_uvrms [expr {$case_total * 1e6}]]
} -returnCodes error -match glob -result {noise sources: no such file*noise_sources.raw}

file delete -force {*}[lsort -unique $folders]
cleanupTests
file delete -force $scratch
