# loop bench figures, from the loop gain that bench/loop.sp writes, and the
# amplifier headroom from the operating point figures that the deck prints
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] headroom.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) loop.dat] 4]
lassign $table freqs gains_db - phases_deg
lassign [measure::phase_margin $freqs $gains_db $phases_deg] margin crossover
set loop [dict create pm_deg $margin crossover_khz [expr {$crossover / 1e3}] \
    dc_gain_db [lindex $gains_db 0]]

# peaking of the core current's closed-loop response to a current at vgp; with a phase
# margin near 90 degrees it comes from the pole-zero pair of the amplifier's mirror side
lassign [measure::read_table [file join $env(SIGNOFF_DIR) loopcl.dat] 2] freqs magnitudes
lassign [measure::peaking $freqs $magnitudes] peak_pct peak_freq
dict set loop cl_peak_pct $peak_pct
dict set loop cl_peak_khz [expr {$peak_freq / 1e3}]

# scripts/dcbench.tcl sources this script with the deck's figures in figures, and every
# device of the headroom must then be among them. Run on its own, it gives the loop figures alone.
if {[info exists figures]} {
    set margins [headroom::margins $figures $headroom::devices]
    foreach device $headroom::devices {
        set figures [dict remove $figures vds_$device vdss_$device]
    }
    set figures [dict merge $figures $loop]
    dict for {device value} $margins {
        dict set figures margin_${device}_mv $value
    }
    dict set figures headroom_mv [lindex [headroom::least $margins] 1]
} else {
    set figures $loop
}
measure::print_figures $figures
