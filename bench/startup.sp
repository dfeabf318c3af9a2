* coab startup: supply ramp, then enable low for 1 us, for 1 ms and for 50 ns
.include spice/coab.spice
.include bench/pins.spice
.param ramp=1u
.param t1={ramp+1m}
.param t2={t1+1m+1u}
.param t3={t2+2m}
.param tend={t3+1m}

Vsup sup 0 pwl(0 0 {ramp} {vdd})
Rsup sup vdd 10
Ven ens 0 pwl(0 0 {ramp} {vdd} {t1} {vdd} {t1+20n} 0 {t1+1u} 0 {t1+1u+20n} {vdd} {t2} {vdd} {t2+20n} 0 {t2+1m} 0 {t2+1m+20n} {vdd} {t3} {vdd} {t3+20n} 0 {t3+50n} 0 {t3+70n} {vdd})
Ren ens en 10k
Rpd pd 0 10k
Vs100 s100 0 0.8
Vs200 s200 0 0.8
Rs100 s100 ibn100 100
Rs200 s200 ibn200 100

Xdut vdd 0 en pd trim0 trim1 trim2 trim3 trim4 trim5 vref ibn100 ibn200 coab
.tran 0.2u {tend} 0 2u

.control
save v(vref) v(vdd) v(en) v(xdut.xcore.armed) v(xdut.vb) v(xdut.xcore.e2) i(Vsup)
run

* power-down supply current, second half of the long enable-low time
meas tran tlow when v(en)=1.65 fall=2
let pd_from = tlow + 500u
let pd_to = tlow + 990u
meas tran pd_isup avg i(Vsup) from=$&pd_from to=$&pd_to
let pd_idd_na = abs(pd_isup)*1e9
echo "pd_idd_na = $&pd_idd_na"

* r1 drop over r1's typical 547 kohm stands in for the core current
let core = (v(xdut.vb) - v(xdut.xcore.e2))/547k
wrdata startup.dat v(vref) v(vdd) v(en) v(xdut.xcore.armed) core
.endc
.end
