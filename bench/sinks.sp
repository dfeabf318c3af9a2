* coab sinks: each output swept from 0.4 to 1.4 V
.include spice/coab.spice
.include bench/pins.spice
.include bench/dc.spice

* the ramp settles the first pass, the dc value serves the operating point
Vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})

.control
save i(Vs100) i(Vs200)
dc Vs100 0.4 1.4 0.02
meas dc i100_mid find i(Vs100) at=0.8
let core_na = abs(i100_mid)*1e9
echo "core_na = $&core_na"
if core_na < 10
  echo "Error: core at zero current"
end
let dev100 = abs(i(Vs100)/i100_mid - 1)*100
meas dc dev100_max max dev100
let dev100_pct = dev100_max
echo "dev100_pct = $&dev100_pct"
wrdata sink100.dat i(Vs100)

dc Vs200 0.4 1.4 0.02
meas dc i200_mid find i(Vs200) at=0.8
let dev200 = abs(i(Vs200)/i200_mid - 1)*100
meas dc dev200_max max dev200
let dev200_pct = dev200_max
echo "dev200_pct = $&dev200_pct"
wrdata sink200.dat i(Vs200)
.endc
.end
