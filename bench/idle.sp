* coab idle: supply and start-up branch currents, settled after a 1 us ramp
.include bench/pins.spice

* under klu this deck had not finished after 4 minutes on the extracted core, against 39 s on sparse
.option sparse

Vsup sup 0 pwl(0 0 1u {vdd})
Rsup sup vdd 10
Ren vdd en 10k
Rpd pd 0 10k
Vs100 s100 0 0.8
Vs200 s200 0 0.8
Rs100 s100 ibn100 100
Rs200 s200 ibn200 100

* the leaves wired as in coab, with the start-up ground brought out through an ammeter
Xctrl vdd 0 en pd on on_b coab_ctrl
Xcore vdd 0 vss_su on on_b vgp va vb vref t0 t1 t2 t3 t4 t5 t6 itail inb isense ibank ibcas coab_core
Xota vdd 0 vb va vgp itail inb isense coab_ota
Xtrim vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 t0 t1 t2 t3 t4 t5 t6 coab_trim
Xbank 0 on_b ibank ibcas ibn100 ibn200 coab_bank
Vsu vss_su 0 0

.control
save i(Vsup) i(Vsu) i(Vs100)
* the first step follows the 0.2 us print step, as in the dip deck
tran 0.2u 2m 0 5u
meas tran isup avg i(Vsup) from=1.8m to=2m
meas tran isu avg i(Vsu) from=1.8m to=2m
meas tran icore avg i(Vs100) from=1.8m to=2m
let core_na = abs(icore)*1e9
echo "core_na = $&core_na"
if core_na < 10
  echo "Error: core current $&core_na nA, the core has not started"
end
let idd_ua = abs(isup)*1e6
let startup_na = abs(isu)*1e9
echo "idd_ua = $&idd_ua"
echo "startup_na = $&startup_na"
.endc
.end
