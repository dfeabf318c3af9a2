* coab loop: core loop gain by double injection at vgp, without a dc break
.include bench/pins.spice

* the ramp settles the first pass, the dc value serves the operating point
Vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
Rsup sup vdd 10
Ren vdd en 10k
Rpd pd 0 10k
Vs100 s100 0 0.8
Vs200 s200 0 0.8
Rs100 s100 ibn100 100
Rs200 s200 ibn200 100

* the leaves wired as in coab, with the probe between the amplifier output and the mirror gates
Xctrl vdd 0 en pd on on_b coab_ctrl
Xcore vdd 0 0 on on_b vgp va vb vref t0 t1 t2 t3 t4 t5 t6 itail inb isense ibank ibcas coab_core
Xota vdd 0 vb va vgo itail inb isense coab_ota
Xtrim vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 t0 t1 t2 t3 t4 t5 t6 coab_trim
Xbank 0 on_b ibank ibcas ibn100 ibn200 coab_bank
Vinj vgp vgo dc 0 ac 1
Iinj 0 vgo dc 0 ac 0


.control
op
let core_na = abs(i(Vs100))*1e9
echo "core_na = $&core_na"
if core_na < 10
  echo "Error: core at zero current"
end

* voltage injection, then current injection
ac dec 20 1m 100meg
let tv = -v(vgo)/v(vgp)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 1m 100meg
let iload = -i(Vinj)
let ti = -(iload - 1)/iload

* middlebrook's combination of the two return ratios
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop.dat loop_db loop_deg
.endc
.end
