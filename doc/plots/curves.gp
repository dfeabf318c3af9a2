if (!exists("data")) data = "build/datasheet"
if (!exists("out")) out = "doc/plots"
load data."/labels.gp"

set encoding utf8
set terminal pngcairo size 640,420 font "DejaVu Sans,10" noenhanced
set border 3
set tics nomirror out
set grid lc rgb "#d8d8d8"
set key top right nobox samplen 2
set bmargin 6
set style line 1 lc rgb "#1f4e9a" lw 2
set style line 2 lc rgb "#c0392b" lw 2
set style line 3 lc rgb "#2e8b57" lw 2
origin = "whole circuit, coab_core extracted from its layout, make datasheet: "
footer(command) = sprintf("%s\nsignoff sim bench/datasheet.toml %s", origin, command)
footer_at = 'at screen 0.01, 0.06 font ",8" tc rgb "#555555"'

# vref over temperature
set output out."/vref_temp.png"
set title "VREF after its 27 °C trim, tt, ss and ff"
set xlabel "Temperature (°C)"
set ylabel "VREF (V)"
set format y "%.4f"
set xrange [0:70]
set key outside right top
set label 1 footer("tempco --corner tt,ss,ff --samples 0") @footer_at
plot data."/tempco_tt.dat" using 1:2 with lines ls 1 title sprintf("tt, 3.3 V, code %d", code_tt), \
     data."/tempco_ss.dat" using 1:2 with lines ls 2 title sprintf("ss, 2.0 V, code %d", code_ss), \
     data."/tempco_ff.dat" using 1:2 with lines ls 3 title sprintf("ff, 3.6 V, code %d", code_ff)

# vref over the trim code
set output out."/vref_trim.png"
set title "VREF against trim code at 27 °C, tt, ss and ff"
set xlabel "Trim code"
set ylabel "VREF (V)"
set format y "%.2f"
set xrange [0:63]
set xtics 8
set key inside top left
set label 1 footer("trim --corner tt,ss,ff --at temp=27") @footer_at
plot data."/trim_tt.dat" using 1:2 with linespoints ls 1 pt 7 ps 0.4 title "tt, 3.3 V", \
     data."/trim_ss.dat" using 1:2 with linespoints ls 2 pt 7 ps 0.4 title "ss, 2.0 V", \
     data."/trim_ff.dat" using 1:2 with linespoints ls 3 pt 7 ps 0.4 title "ff, 3.6 V"
set xtics autofreq
set key top right

# power-up and enable
set xlabel "Time (ms)"
set ylabel "Voltage (V)"
set format y "%.1f"
set yrange [-0.1:3.6]
set key bottom right

set output out."/startup_1us.png"
set title "Power-up, 1 µs supply ramp to 3.3 V, tt, 27 °C"
set xrange [0:1]
set label 1 footer("startup --corner tt --at vdd=3.3 --at ramp=1u,1m") @footer_at
plot data."/startup_1u.dat" using 1:3 with lines ls 2 title "VDD", \
     data."/startup_1u.dat" using 1:2 with lines ls 1 title "VREF"

set output out."/startup_1ms.png"
set title "Power-up, 1 ms supply ramp to 3.3 V, tt, 27 °C"
set xrange [0:2]
plot data."/startup_1m.dat" using 1:3 with lines ls 2 title "VDD", \
     data."/startup_1m.dat" using 1:2 with lines ls 1 title "VREF"

set output out."/enable.png"
set title "Enable low for 1 ms, 3.3 V supply, tt, 27 °C"
set xrange [1.9:3.6]
plot data."/startup_1u.dat" using 1:4 with lines ls 3 title "EN", \
     data."/startup_1u.dat" using 1:2 with lines ls 1 title "VREF"
set yrange [*:*]
set key top right

# supply current
set output out."/supply.png"
set title "Supply current, enabled, sink current excluded, tt"
set xlabel "VDD (V)"
set ylabel "Supply current (µA)"
set format y "%.2f"
set xrange [2.0:3.6]
set key outside right top
set label 1 footer("supply --corner tt --at temp=0,27,70") @footer_at
plot data."/supply_0.dat" using 1:2 with lines ls 1 title "0 °C", \
     data."/supply_27.dat" using 1:2 with lines ls 3 title "27 °C", \
     data."/supply_70.dat" using 1:2 with lines ls 2 title "70 °C"
set key inside top right

# sinks
set output out."/sinks.png"
set title "Sink current against output voltage, 2.0 V supply, tt, ss and ff"
set xlabel "Output voltage (V)"
set ylabel "Sink current (nA)"
set format y "%.0f"
set xrange [0.4:1.4]
set yrange [0:*]
set key outside right top
set label 1 footer("sinks --corner tt,ss,ff --at vdd=2.0") @footer_at
plot data."/sinks_tt.dat" using 1:3 with lines ls 1 title "ibn200, tt 27 °C", \
     data."/sinks_ss.dat" using 1:3 with lines ls 2 title "ibn200, ss 0 °C", \
     data."/sinks_ff.dat" using 1:3 with lines ls 3 title "ibn200, ff 70 °C", \
     data."/sinks_tt.dat" using 1:2 with lines ls 1 dt 2 title "ibn100, tt 27 °C", \
     data."/sinks_ss.dat" using 1:2 with lines ls 2 dt 2 title "ibn100, ss 0 °C", \
     data."/sinks_ff.dat" using 1:2 with lines ls 3 dt 2 title "ibn100, ff 70 °C"
set yrange [*:*]
set key inside top right

# noise
set output out."/noise.png"
set title sprintf("VREF noise density, tt, 3.3 V, 27 °C, %.0f µVrms from 1 Hz to 10 kHz", noise_uvrms)
set xlabel "Frequency (Hz)"
set ylabel "Noise density (µV/√Hz)"
set logscale xy
set format x "%g"
set format y "%g"
set xrange [1:1e4]
set label 1 footer("noise --corner tt") @footer_at
plot data."/noise_tt.dat" using 1:2 with lines ls 1 notitle

# supply rejection, vref above and the sinks below
set terminal pngcairo size 640,720 font "DejaVu Sans,10" noenhanced
set output out."/psrr.png"
unset logscale
set logscale x
set xrange [1:1e7]
set xtics ("1" 1, "10" 10, "100" 100, "1k" 1e3, "10k" 1e4, "100k" 1e5, "1M" 1e6, "10M" 1e7)
set label 1 footer("psrr --corner tt,ss,ff") @footer_at
set multiplot title "Supply rejection, small signal on VDD, tt, ss and ff"
set lmargin at screen 0.12
set rmargin at screen 0.96
set tmargin at screen 0.92
set bmargin at screen 0.58
set title "VREF"
set xlabel ""
set ylabel "PSRR (dB)"
set format y "%.0f"
set yrange [20:100]
set key inside top right
plot data."/psrr_tt.dat" using 1:2 with lines ls 1 title sprintf("tt, 3.3 V, 27 °C, least %.1f dB", psrr_worst_tt), \
     data."/psrr_ss.dat" using 1:2 with lines ls 2 title sprintf("ss, 2.0 V, 0 °C, least %.1f dB", psrr_worst_ss), \
     data."/psrr_ff.dat" using 1:2 with lines ls 3 title sprintf("ff, 3.6 V, 70 °C, least %.1f dB", psrr_worst_ff)
unset label 1
set tmargin at screen 0.48
set bmargin at screen 0.14
set title "Sinks held at 0.8 V, ibn100 dashed"
set xlabel "Frequency (Hz)"
set ylabel "Sink change (%/V)"
set logscale y
set format y "%g"
set yrange [*:*]
set key inside top left
plot data."/psrr_tt.dat" using 1:4 with lines ls 1 title "ibn200, tt", \
     data."/psrr_ss.dat" using 1:4 with lines ls 2 title "ibn200, ss", \
     data."/psrr_ff.dat" using 1:4 with lines ls 3 title "ibn200, ff", \
     data."/psrr_tt.dat" using 1:3 with lines ls 1 dt 2 title "ibn100, tt", \
     data."/psrr_ss.dat" using 1:3 with lines ls 2 dt 2 title "ibn100, ss", \
     data."/psrr_ff.dat" using 1:3 with lines ls 3 dt 2 title "ibn100, ff"
unset multiplot
