* coab model: npn groups and resistors of coab_core at forced currents
* on and on_b are both held low, so the start-up sits reset with its monitor parked and
* nodes a and b are not clamped; vgp on vdd holds the mirror off, so equal currents into
* a, b and vref alone bias Q1, R1 over Q2, and R2 with the trim segments over Q3
.param icore=100n

* under klu this deck reports a singular matrix, and its earlier form with one operating point
* a code did not converge, so it keeps sparse with its absolute pivot tolerance
.option sparse

Vsup vdd 0 {vdd}
Von on 0 0
Vonb on_b 0 0
Vgp vgp vdd 0

* equal currents into a, b and vref
Ia 0 ia {icore}
Va ia va 0
Fb 0 vb Va 1
Fref 0 vref Va 1

* amplifier and bank pins, open
Rtail itail 0 1g
Rinb inb 0 1g
Rsense isense 0 1g
Rbank ibank 0 1g
Rcas ibcas 0 1g

* trim pins from one segment source: 0 or less sets code 0, and n sets trim bit n-1 alone
Vsegment segment 0 0
Bt0 trim0 0 v = v(vdd)*(abs(v(segment) - 1) < 0.5)
Bt1 trim1 0 v = v(vdd)*(abs(v(segment) - 2) < 0.5)
Bt2 trim2 0 v = v(vdd)*(abs(v(segment) - 3) < 0.5)
Bt3 trim3 0 v = v(vdd)*(abs(v(segment) - 4) < 0.5)
Bt4 trim4 0 v = v(vdd)*(abs(v(segment) - 5) < 0.5)
Bt5 trim5 0 v = v(vdd)*(abs(v(segment) - 6) < 0.5)

Xcore vdd 0 0 on on_b vgp va vb vref t0 t1 t2 t3 t4 t5 t6 itail inb isense ibank ibcas coab_core
Xtrim vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 t0 t1 t2 t3 t4 t5 t6 coab_trim

.control
save v(va) v(vb) v(xcore.e2) v(t0) v(vref)
dc Ia 40n 220n 10n
wrdata core.dat v(va) v(vb) v(xcore.e2)
.endc
.end
