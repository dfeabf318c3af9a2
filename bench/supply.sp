* coab supply: supply current over a supply sweep from 2.0 to 3.6 V
.include spice/coab.spice
.include bench/pins.spice
.include bench/dc.spice

* the first pass settles at the low end of the sweep
Vsup sup 0 dc 2.0 pwl(0 0 10u 2.0)

.control
save i(Vsup) i(Vs100)
dc Vsup 2.0 3.6 0.05
meas dc core_max max i(Vs100)
let core_na = abs(core_max)*1e9
echo "core_na = $&core_na"
if core_na < 10
  echo "Error: core at zero current somewhere in the sweep"
end

* the sinks draw from Vs100 and Vs200, so the supply carries no delivered bias
let idd_ua = -i(Vsup)*1e6
meas dc idd_mid find idd_ua at=3.3
let idd_3v3_ua = idd_mid
echo "idd_3v3_ua = $&idd_3v3_ua"
wrdata supply.dat idd_ua
.endc
.end
