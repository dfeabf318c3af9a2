* coab linereg: vref over a supply sweep from 2.0 to 3.6 V
.include spice/coab.spice
.include bench/pins.spice
.include bench/dc.spice

* the first pass settles at the low end of the sweep
Vsup sup 0 dc 2.0 pwl(0 0 10u 2.0)

.control
save v(vref) i(Vs100)
dc Vsup 2.0 3.6 0.05
meas dc core_min min i(Vs100)
meas dc core_max max i(Vs100)
let core_na = abs(core_max)*1e9
echo "core_na = $&core_na"
if core_na < 10
  echo "Error: core at zero current somewhere in the sweep"
end
meas dc vmax max v(vref)
meas dc vmin min v(vref)
meas dc vmid find v(vref) at=2.8
let pct_per_v = (vmax - vmin)/vmid/1.6*100
echo "pct_per_v = $&pct_per_v"
.endc
.end
