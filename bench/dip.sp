* coab dip: supply sag to {depth} for 10 ms, back to {vdd} in {rise}
.include spice/coab.spice
.include bench/pins.spice
.param depth=0.4
.param rise=1u
.param tdip=1.2m
.param tback={tdip+10m}
.param tend={tback+rise+1m}

Vsup sup 0 pwl(0 0 1u {vdd} {tdip} {vdd} {tdip+1u} {depth} {tback} {depth} {tback+rise} {vdd})
Rsup sup vdd 10
Ren vdd en 10k
Rpd pd 0 10k
Vs100 s100 0 0.8
Vs200 s200 0 0.8
Rs100 s100 ibn100 100
Rs200 s200 ibn200 100

Xdut vdd 0 en pd trim0 trim1 trim2 trim3 trim4 trim5 vref ibn100 ibn200 coab

* the first step follows the 0.2 us print step: from a 1 us step all 16 runs at ss stalled, the two
* rerun 2.65 us into the power-up ramp; the sag and the settled windows take the 50 us largest step
.tran 0.2u {tend} 0 50u

.control
save v(vref) v(vdd) v(xdut.xcore.armed) i(Vs100)
run
wrdata dip.dat v(vref) v(vdd) v(xdut.xcore.armed) i(Vs100)
.endc
.end
