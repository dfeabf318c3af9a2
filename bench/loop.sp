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

* amplifier headroom, the model's own vds and vdss in volts
* unit 1 of each folding sink stands for its parallel units, which share all four nodes
* every device has its own vectors, so a value that cannot be read leaves no stale one behind
let vds_xmna1 = @n.xota.xmna1.nsg13_hv_nmos[vds]
let vdss_xmna1 = @n.xota.xmna1.nsg13_hv_nmos[vdss]
echo "vds_xmna1 = $&vds_xmna1"
echo "vdss_xmna1 = $&vdss_xmna1"
let vds_xmnb1 = @n.xota.xmnb1.nsg13_hv_nmos[vds]
let vdss_xmnb1 = @n.xota.xmnb1.nsg13_hv_nmos[vdss]
echo "vds_xmnb1 = $&vds_xmnb1"
echo "vdss_xmnb1 = $&vdss_xmnb1"
let vds_xmna2 = @n.xota.xmna2.nsg13_hv_nmos[vds]
let vdss_xmna2 = @n.xota.xmna2.nsg13_hv_nmos[vdss]
echo "vds_xmna2 = $&vds_xmna2"
echo "vdss_xmna2 = $&vdss_xmna2"
let vds_xmnb2 = @n.xota.xmnb2.nsg13_hv_nmos[vds]
let vdss_xmnb2 = @n.xota.xmnb2.nsg13_hv_nmos[vdss]
echo "vds_xmnb2 = $&vds_xmnb2"
echo "vdss_xmnb2 = $&vdss_xmnb2"
let vds_xmfa1 = @n.xota.xmfa1.nsg13_hv_nmos[vds]
let vdss_xmfa1 = @n.xota.xmfa1.nsg13_hv_nmos[vdss]
echo "vds_xmfa1 = $&vds_xmfa1"
echo "vdss_xmfa1 = $&vdss_xmfa1"
let vds_xmfb1 = @n.xota.xmfb1.nsg13_hv_nmos[vds]
let vdss_xmfb1 = @n.xota.xmfb1.nsg13_hv_nmos[vdss]
echo "vds_xmfb1 = $&vds_xmfb1"
echo "vdss_xmfb1 = $&vdss_xmfb1"
let vds_xmpa = @n.xota.xmpa.nsg13_hv_pmos[vds]
let vdss_xmpa = @n.xota.xmpa.nsg13_hv_pmos[vdss]
echo "vds_xmpa = $&vds_xmpa"
echo "vdss_xmpa = $&vdss_xmpa"
let vds_xmpb = @n.xota.xmpb.nsg13_hv_pmos[vds]
let vdss_xmpb = @n.xota.xmpb.nsg13_hv_pmos[vdss]
echo "vds_xmpb = $&vds_xmpb"
echo "vdss_xmpb = $&vdss_xmpb"
let vds_xmla = @n.xota.xmla.nsg13_hv_pmos[vds]
let vdss_xmla = @n.xota.xmla.nsg13_hv_pmos[vdss]
echo "vds_xmla = $&vds_xmla"
echo "vdss_xmla = $&vdss_xmla"
let vds_xmlb = @n.xota.xmlb.nsg13_hv_pmos[vds]
let vdss_xmlb = @n.xota.xmlb.nsg13_hv_pmos[vdss]
echo "vds_xmlb = $&vds_xmlb"
echo "vdss_xmlb = $&vdss_xmlb"

* voltage injection, then current injection
ac dec 20 1m 100meg
let tv = -v(vgo)/v(vgp)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 1m 100meg
let iload = -i(Vinj)
let ti = -(iload - 1)/iload

* closed-loop response of the core current to the current injected at vgp, the
* injection that the loopstep bench steps in time
let core_cl = mag(i(Vs100))
wrdata loopcl.dat core_cl

* middlebrook's combination of the two return ratios
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop.dat loop_db loop_deg
.endc
.end
