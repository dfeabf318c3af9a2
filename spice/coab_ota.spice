.subckt coab_ota vdd vss inp inn out itail inb isense

* input pair
XMI1 fa inp itail itail sg13_hv_pmos w=40u l=20u  ; weak inversion for 1.1 uS at 47 nA, area keeps its offset share near 0.2 mV
XMI2 fb inn itail itail sg13_hv_pmos w=40u l=20u  ; matched to XMI1
XMSEN isense inp itail itail sg13_hv_pmos w=2.5u l=20u  ; sense half on each input, so the two carry 5 of the 85 um at the tail, about a seventeenth of it, whatever the pair's balance
XMSEN2 isense inn itail itail sg13_hv_pmos w=2.5u l=20u  ; as above

* reference for the sinks
XMR1 inb inb vss vss sg13_hv_nmos w=1u l=200u  ; unit of the sink mirror, long so the sinks match to 0.2 mV input share
XMR2 inb inb vss vss sg13_hv_nmos w=1u l=200u  ; unit
XMR3 inb inb vss vss sg13_hv_nmos w=1u l=200u  ; unit
XMR4 inb inb vss vss sg13_hv_nmos w=1u l=200u  ; unit
XMR5 inb inb vss vss sg13_hv_nmos w=1u l=200u  ; unit, five units take inb

* folding sinks
XMFA1 fa inb vss vss sg13_hv_nmos w=1u l=200u  ; unit, four units sink 0.8 inb
XMFA2 fa inb vss vss sg13_hv_nmos w=1u l=200u  ; unit
XMFA3 fa inb vss vss sg13_hv_nmos w=1u l=200u  ; unit
XMFA4 fa inb vss vss sg13_hv_nmos w=1u l=200u  ; unit
XMFB1 fb inb vss vss sg13_hv_nmos w=1u l=200u  ; unit, four units sink 0.8 inb
XMFB2 fb inb vss vss sg13_hv_nmos w=1u l=200u  ; unit
XMFB3 fb inb vss vss sg13_hv_nmos w=1u l=200u  ; unit
XMFB4 fb inb vss vss sg13_hv_nmos w=1u l=200u  ; unit

* cascode bias
XMC1A vpc inb vss vss sg13_hv_nmos w=1u l=200u  ; unit, two units give 0.4 inb so that the cascode gates charge within microseconds at start-up
XMC1B vpc inb vss vss sg13_hv_nmos w=1u l=200u  ; unit
XMC2 vpc vpc vdd vdd sg13_hv_pmos w=1u l=45u  ; near weak inversion, so loads and cascodes both keep 0.1 V of margin at ss 0 C and at ff 70 C
XMC3 ncas vpc vdd vdd sg13_hv_pmos w=1u l=45u  ; copies XMC2
XMC4 ncas ncas nrep vss sg13_hv_nmos w=10u l=4u  ; replica of the lower cascodes at a third more than their current
XMC5 nrep nrep vss vss sg13_hv_nmos w=5u l=4u  ; half width lifts the folding nodes, so the sinks keep 0.14 V of margin at ff 70 C

* upper cascode bias
* referred to ground, because a gate on vpc follows vdd down and at 2.0 V pushes ma and mb onto the lower cascodes
XMC6 nup vpc vdd vdd sg13_hv_pmos w=1u l=45u  ; copies XMC2
XMC7 nup nup nlev vss sg13_hv_nmos w=40u l=4u  ; replica of the upper cascodes, wide so the output reaches the lower vgp at ss 0 C 2.0 V
XMC8 nlev nlev vss vss sg13_hv_nmos w=1.5u l=100u  ; a little below the density of the sink units, so ma and mb sit under inb

* nmos cascodes
XMNA1 ma ncas fa vss sg13_hv_nmos w=10u l=4u  ; weak inversion for 0.1 V saturation and a folding pole in the MHz range
XMNB1 mb ncas fb vss sg13_hv_nmos w=10u l=4u  ; matched to XMNA1

* the upper cascodes take all of the excess drain voltage, up to 2.4 V at 3.6 V, and their impact
* ionization lowers the loop gain from 100 to 122 dB at 2.0 V to 82 to 99 dB at 3.6 V
XMNA2 da nup ma vss sg13_hv_nmos w=10u l=4u  ; as the lower cascodes
XMNB2 out nup mb vss sg13_hv_nmos w=10u l=4u  ; as the lower cascodes

* pmos cascode mirror
XMLA pa da vdd vdd sg13_hv_pmos w=10u l=40u  ; long, so its offset share is near 0.06 mV; the lower vgp leaves room above
XMLB pb da vdd vdd sg13_hv_pmos w=10u l=40u  ; matched to XMLA
XMPA da vpc pa vdd sg13_hv_pmos w=10u l=4u  ; weak inversion keeps the output within 0.3 V of vdd
XMPB out vpc pb vdd sg13_hv_pmos w=10u l=4u  ; matched to XMPA

* compensation
XC1 out vdd cap_cmim w=36.5u l=36.5u  ; 2 pF to vdd, so vgp follows a fast supply step; with the mirror's gate load the loop crosses over at 8 to 11 kHz over tt, ss and ff (loop bench)

* estimated wire loads
Cwinp inp vss 10f ; estimated wire load
Cwinn inn vss 10f ; estimated wire load
Cwtail itail vss 10f ; estimated wire load

.ends coab_ota
