* coab offset: input offset of coab_ota, biased and loaded as in the core
* the schematic core at tt 3.3 V feeds the tail four 25 nA units and inb three, and holds va
* at 0.568 V and vgp 0.94 V below vdd
.param tail_current=100n
.param inb_current=75n
.param vcm=0.57
.param vgp_drop=0.94

* the core's vb has r1 and q2 behind it, its va the q1 diode, each at 100 nA
.param rinp=810k
.param rinn=260k

* the bias sources have a supply of their own, so that vamp reads the amplifier's current alone
Vsup vdd 0 {vdd}
Vamp vdd vdda 0
Itail vdd itail {tail_current}
Iinb vdd inb {inb_current}

* the latch holds the detector near the tail, so the sense halves see no drain voltage
Vsense isense itail 0

* gates of the mirror units, against vdd
Cload out vdd 3p

* the loop puts out at the mirror's gate level, and at a loop gain of 10 the input is off by
* nanovolts; at a gain of 1000 the operating point landed on a false solution with the input
* at -2.5 kV, which the checks below refuse
Vlevel level 0 {vdd - vgp_drop}
Vcm cm 0 {vcm}
Eloop drive cm level out 10
Rinp drive inp {rinp}
Rinn cm inn {rinn}

Xota vdda 0 inp inn out itail inb isense coab_ota

.control
save v(inp) v(inn) v(out) v(level) v(itail) i(Vamp)
op

* offset as the core sees it, vb - va
let vos_mv = (v(inp) - v(inn))*1e3
let supply_na = abs(i(Vamp))*1e9
let out_gap_mv = abs(v(out) - v(level))*1e3
let tail_vsg = v(itail) - v(inp)
echo "vos_mv = $&vos_mv"
echo "supply_na = $&supply_na"
echo "out_gap_mv = $&out_gap_mv"
echo "tail_vsg = $&tail_vsg"
if supply_na < 20
  echo "Error: amplifier supply current $&supply_na nA, the amplifier is not biased"
end
if tail_vsg < 0.3
  echo "Error: the input pair has $&tail_vsg V of source-gate voltage, the tail is not conducting"
end
if out_gap_mv > 1
  echo "Error: the output sits $&out_gap_mv mV from the mirror's gate level, the loop did not close"
end
.endc
.end
