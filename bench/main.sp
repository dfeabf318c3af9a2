* coab main: power-up to vdd, mid code, sinks held at 0.8 V
.include spice/coab.spice
.include bench/pins.spice

Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 10
Ren vdd en 10k
Rpd pd 0 10k
Vs100 s100 0 0.8
Vs200 s200 0 0.8
Rs100 s100 ibn100 100
Rs200 s200 ibn200 100

Xdut vdd 0 en pd trim0 trim1 trim2 trim3 trim4 trim5 vref ibn100 ibn200 coab

* the figures are settled averages, so the power-up may take ngspice's default charge tolerance
.option chgtol=1e-14

.control
save v(vref) i(Vs100) i(Vs200)
tran 1u 1.5m 0 2u
meas tran vref_avg avg v(vref) from=1.4m to=1.5m
meas tran sink100 avg i(Vs100) from=1.4m to=1.5m
meas tran sink200 avg i(Vs200) from=1.4m to=1.5m
let core_na = abs(sink100)*1e9
if core_na < 10
  echo "Error: core current $&core_na nA, the core has not started"
end
echo "core_na = $&core_na"
echo "vref = $&vref_avg"
let sink100_na = abs(sink100)*1e9
let sink200_na = abs(sink200)*1e9
echo "sink100_na = $&sink100_na"
echo "sink200_na = $&sink200_na"
.endc
.end
