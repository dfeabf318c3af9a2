* coab psrr: vref and the sinks against a supply ripple, 1 Hz to 10 MHz
.include spice/coab.spice
.include bench/pins.spice
.include bench/dc.spice

* the ramp settles the first pass, the dc value serves the operating point
Vsup sup 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})

.control
save v(vdd) v(vref) i(Vs100) i(Vs200)
op
let core_na = abs(i(Vs100))*1e9
echo "core_na = $&core_na"
if core_na < 10
  echo "Error: core at zero current"
end
let sink100_na = abs(i(Vs100))*1e9
let sink200_na = abs(i(Vs200))*1e9
echo "sink100_na = $&sink100_na"
echo "sink200_na = $&sink200_na"

* magnitudes per volt at vdd, behind Rsup; scripts/psrr.tcl turns them into dB and %/V
ac dec 20 1 10meg
let vref_per_v = mag(v(vref))/mag(v(vdd))
let sink100_a_per_v = mag(i(Vs100))/mag(v(vdd))
let sink200_a_per_v = mag(i(Vs200))/mag(v(vdd))
set wr_singlescale
wrdata psrr_ac.dat vref_per_v sink100_a_per_v sink200_a_per_v
.endc
.end
