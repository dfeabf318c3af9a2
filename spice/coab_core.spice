* coab_core: delta-vbe core, trimmed r2, cascoded pmos mirror, start-up

.subckt coab_core_q8 c vss
* one instance a unit, so that every unit draws its own area mismatch
XQ1 c c vss vss npn13G2 selft=0 ; one emitter unit, self-heating off because it is nil at 25 nA and stalls the solver
XQ2 c c vss vss npn13G2 selft=0 ; unit, as above
XQ3 c c vss vss npn13G2 selft=0 ; unit, as above
XQ4 c c vss vss npn13G2 selft=0 ; unit, as above
XQ5 c c vss vss npn13G2 selft=0 ; unit, as above
XQ6 c c vss vss npn13G2 selft=0 ; unit, as above
XQ7 c c vss vss npn13G2 selft=0 ; unit, as above
XQ8 c c vss vss npn13G2 selft=0 ; unit, as above
.ends coab_core_q8

.subckt coab_core_r4 a b vss
XR1 a n1 vss rhigh w=1u l=19.4u ; unit ru, about 28.8 kohm, the unit of r1 and of the fixed part of r2
XR2 n1 n2 vss rhigh w=1u l=19.4u ; unit, as above
XR3 n2 n3 vss rhigh w=1u l=19.4u ; unit, as above
XR4 n3 b vss rhigh w=1u l=19.4u ; unit, as above
.ends coab_core_r4

.subckt coab_core_r16 a b vss
XR1 a n1 vss coab_core_r4 ; unit, as above
XR2 n1 n2 vss coab_core_r4 ; unit, as above
XR3 n2 n3 vss coab_core_r4 ; unit, as above
XR4 n3 b vss coab_core_r4 ; unit, as above
.ends coab_core_r16

.subckt coab_core_rt a b vss
* trim unit rt: nine 1 um pieces, three in series by three in parallel, so it has nine times the area of ru
* and a third of its mismatch sigma, which keeps the 31 to 32 carry (63 units swapped) below 0.3%;
* 1 um wide like ru, so the width bias that the kit's corners leave out moves both alike
XR1 a n1 vss rhigh w=1u l=18.14u ; 0.9354 ru at tt, ss and ff, so the step is 0.264% and both spans keep above 8.1%
XR2 n1 n2 vss rhigh w=1u l=18.14u ; piece, as above
XR3 n2 b vss rhigh w=1u l=18.14u ; piece, as above
XR4 a n3 vss rhigh w=1u l=18.14u ; piece, as above
XR5 n3 n4 vss rhigh w=1u l=18.14u ; piece, as above
XR6 n4 b vss rhigh w=1u l=18.14u ; piece, as above
XR7 a n5 vss rhigh w=1u l=18.14u ; piece, as above
XR8 n5 n6 vss rhigh w=1u l=18.14u ; piece, as above
XR9 n6 b vss rhigh w=1u l=18.14u ; piece, as above
.ends coab_core_rt

.subckt coab_core_rt4 a b vss
XR1 a n1 vss coab_core_rt ; unit, as above
XR2 n1 n2 vss coab_core_rt ; unit, as above
XR3 n2 n3 vss coab_core_rt ; unit, as above
XR4 n3 b vss coab_core_rt ; unit, as above
.ends coab_core_rt4

.subckt coab_core_rt16 a b vss
XR1 a n1 vss coab_core_rt4 ; unit, as above
XR2 n1 n2 vss coab_core_rt4 ; unit, as above
XR3 n2 n3 vss coab_core_rt4 ; unit, as above
XR4 n3 b vss coab_core_rt4 ; unit, as above
.ends coab_core_rt16

.subckt coab_core vdd vss vss_su on on_b vgp va vb vref t0 t1 t2 t3 t4 t5 t6 itail inb isense ibank ibcas

* q1, four units at eight times q2's density
XQ1a va va vss vss npn13G2 selft=0 ; four units at eight times the density of q2
XQ1b va va vss vss npn13G2 selft=0 ; unit, as above
XQ1c va va vss vss npn13G2 selft=0 ; unit, as above
XQ1d va va vss vss npn13G2 selft=0 ; unit, as above

* q2, 32 units
XQ2a e2 vss coab_core_q8 ; 32 units in four groups
XQ2b e2 vss coab_core_q8 ; unit, as above
XQ2c e2 vss coab_core_q8 ; unit, as above
XQ2d e2 vss coab_core_q8 ; unit, as above

* q3, 32 units at q2's density so that vref carries vbe2
XQ3a t0 vss coab_core_q8 ; 32 units, the density of q2
XQ3b t0 vss coab_core_q8 ; unit, as above
XQ3c t0 vss coab_core_q8 ; unit, as above
XQ3d t0 vss coab_core_q8 ; unit, as above

* r1, 19 units
XR1a vb r1a vss coab_core_r16 ; 54.7 mV of delta-vbe over 547 kohm sets 100 nA at 27 C
XR1b r1a r1b vss rhigh w=1u l=19.4u ; unit, as above
XR1c r1b r1c vss rhigh w=1u l=19.4u ; unit, as above
XR1d r1c e2 vss rhigh w=1u l=19.4u ; unit, as above

* r2 fixed part, 147 units
XR2a vref r2a vss coab_core_r16 ; with the 32 trim units of mid code vref sits at its zero-coefficient point
XR2b r2a r2b vss coab_core_r16 ; unit, as above
XR2c r2b r2c vss coab_core_r16 ; unit, as above
XR2d r2c r2d vss coab_core_r16 ; unit, as above
XR2e r2d r2e vss coab_core_r16 ; unit, as above
XR2f r2e r2f vss coab_core_r16 ; unit, as above
XR2g r2f r2g vss coab_core_r16 ; unit, as above
XR2h r2g r2h vss coab_core_r16 ; unit, as above
XR2i r2h r2i vss coab_core_r16 ; unit, as above
XR2j r2i r2j vss rhigh w=1u l=19.4u ; unit, as above
XR2k r2j r2k vss rhigh w=1u l=19.4u ; unit, as above, with r2l makes up the 2.1 ru that the shorter trim unit takes from mid code
XR2l r2k t6 vss rhigh w=1u l=19.4u ; unit, as above

* trim segments of rt, binary, smallest next to q3
XS5a t6 s5 vss coab_core_rt16 ; segment 5, 32 units, in at mid code
XS5b s5 t5 vss coab_core_rt16 ; unit, as above
XS4 t5 t4 vss coab_core_rt16 ; segment 4, 16 units
XS3a t4 s3 vss coab_core_rt4 ; segment 3, 8 units
XS3b s3 t3 vss coab_core_rt4 ; unit, as above
XS2 t3 t2 vss coab_core_rt4 ; segment 2, 4 units
XS1a t2 s1 vss coab_core_rt ; segment 1, 2 units
XS1b s1 t1 vss coab_core_rt ; unit, as above
XS0 t1 t0 vss coab_core_rt ; segment 0, 1 unit, lowest where its switch has the most gate drive

* mirror, one unit is 25 nA
* legs a, b, o and k match; legs n, c, t and p set only bias and take a quarter-area unit of the same w/l
XMa1 pa vgp vdd vdd sg13_hv_pmos w=1u l=48u ; 0.25 V of overdrive and gm/id 6.4 /V against 10.1 at 16 um, so a threshold step moves the leg ratio by 0.64%/mV, leg a has four units
XMa2 pa vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMa3 pa vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMa4 pa vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMb1 pb vgp vdd vdd sg13_hv_pmos w=1u l=48u ; leg b, four units
XMb2 pb vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMb3 pb vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMb4 pb vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMo1 po vgp vdd vdd sg13_hv_pmos w=1u l=48u ; output leg, four units
XMo2 po vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMo3 po vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMo4 po vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMk1 pk vgp vdd vdd sg13_hv_pmos w=1u l=48u ; bank reference, four units for 100 nA
XMk2 pk vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMk3 pk vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMk4 pk vgp vdd vdd sg13_hv_pmos w=1u l=48u ; unit, as above
XMn1 pn vgp vdd vdd sg13_hv_pmos w=0.5u l=24u ; amplifier nmos bias, three units, a quarter of the unit's gate
XMn2 pn vgp vdd vdd sg13_hv_pmos w=0.5u l=24u ; unit, as above
XMn3 pn vgp vdd vdd sg13_hv_pmos w=0.5u l=24u ; unit, as above
XMc1 pc vgp vdd vdd sg13_hv_pmos w=0.5u l=24u ; bank cascode bias, one unit, as the bias units
XMt1 itail vgp vdd vdd sg13_hv_pmos w=0.5u l=24u ; amplifier tail, four units without cascode for headroom at 2.0 V; the doubled detector current sets the latch at 2.0 V and 70 C
XMt2 itail vgp vdd vdd sg13_hv_pmos w=0.5u l=24u ; unit, as above
XMt3 itail vgp vdd vdd sg13_hv_pmos w=0.5u l=24u ; unit, as above
XMt4 itail vgp vdd vdd sg13_hv_pmos w=0.5u l=24u ; unit, as above
XMp1 np vgp vdd vdd sg13_hv_pmos w=0.5u l=24u ; cascode bias leg, one unit, as the bias units

* cascodes, one a unit
XCa1 va vcp pa vdd sg13_hv_pmos w=1u l=4u ; shorter than the unit, so its vsg is lower and the unit keeps 0.2 V
XCa2 va vcp pa vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCa3 va vcp pa vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCa4 va vcp pa vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCb1 vb vcp pb vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCb2 vb vcp pb vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCb3 vb vcp pb vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCb4 vb vcp pb vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCo1 vref vcp po vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCo2 vref vcp po vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCo3 vref vcp po vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCo4 vref vcp po vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCk1 ibank vcp pk vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCk2 ibank vcp pk vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCk3 ibank vcp pk vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCk4 ibank vcp pk vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCn1 inb vcp pn vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCn2 inb vcp pn vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCn3 inb vcp pn vdd sg13_hv_pmos w=1u l=4u ; unit, as above
XCc1 ibcas vcp pc vdd sg13_hv_pmos w=1u l=4u ; unit, as above

* cascode bias
* the bias leg has no cascode of its own, so vcp comes down as soon as vgp does
XMpn np np vss vss sg13_hv_nmos w=1u l=8u ; diode of a unity nmos mirror
XMps vcp np vss vss sg13_hv_nmos w=1u l=8u ; copies 25 nA into the vcp diode
XMpd vcp vcp vdd vdd sg13_hv_pmos w=0.3u l=60u ; narrow long diode, vsg 0.3 V above a cascode's for the mirror's larger overdrive

* power-down parking
XMup1 vgp on vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; small, only has to beat leakage
XMup2 vcp on vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; small, only has to beat leakage
* node a and b are clamped in power-down so the npn units never sit at an undefined bias
XMdn1 va on_b vss vss sg13_hv_nmos w=0.3u l=2u ; narrow, leaks picoamps into the core when on
XMdn2 vb on_b vss vss sg13_hv_nmos w=0.3u l=2u ; matched to XMdn1

* start-up detector
* the sense devices share the amplifier tail, so the detector rises only once the input pair conducts
XMdr isense on_b vss_su vss sg13_hv_nmos w=0.5u l=1u ; empties the detector on every power-down
XMlk isense ninj vss_su vss sg13_hv_nmos w=0.3u l=10u ; leaker, about 1/300 of the reference current

* latch, set from the detector, reset by on_b or by the alive monitor
XMs1 qb isense vss_su vss sg13_hv_nmos w=1u l=1u ; a quarter of 2/0.5, because the drawn wiring lifts isense to 0.6 V during a 1 us ramp and the stronger device then set the latch at ff
XMs2 qb q vss_su vss sg13_hv_nmos w=0.5u l=0.5u ; minimum logic device
XMs3 qs isense vdd vdd sg13_hv_pmos w=0.3u l=4u ; weak pull-up against XMs1
XMs4 qb q qs vdd sg13_hv_pmos w=0.3u l=4u ; weak pull-up against XMs1
XMr1 q on_b vss_su vss sg13_hv_nmos w=0.5u l=0.5u ; minimum logic device
XMr2 q qb vss_su vss sg13_hv_nmos w=0.5u l=0.5u ; minimum logic device
XMr3 qr on_b vdd vdd sg13_hv_pmos w=0.3u l=4u ; weak, so q rises late at power-up
XMr4 q qb qr vdd sg13_hv_pmos w=0.3u l=4u ; weak, so q rises late at power-up
XCq q vss_su cap_cmim w=5u l=5u ; 38 fF holds q low while the supply ramps, so the latch powers up reset
XCqb qb vdd cap_cmim w=5u l=5u ; 38 fF lifts qb with the supply

* arming gate, high while on and the latch is reset
XMg1 armed q vss_su vss sg13_hv_nmos w=0.5u l=0.5u ; minimum logic device
XMg2 armed on_b vss_su vss sg13_hv_nmos w=0.5u l=0.5u ; minimum logic device
XMg3 ga q vdd vdd sg13_hv_pmos w=2u l=0.5u ; wide, it sources the injector reference
XMg4 armed on_b ga vdd sg13_hv_pmos w=2u l=0.5u ; wide, it sources the injector reference

* injector and its reference
XMrf ninj vss_su armed vdd sg13_hv_pmos w=0.3u l=100u ; long channel limits the reference to 67 nA at ss, 70 C and 2.0 V, and 0.45 uA at 3.6 V
XMrd ninj ninj vss_su vss sg13_hv_nmos w=10u l=1u ; wide diode, weak inversion
XMin vgp ninj vss_su vss sg13_hv_nmos w=10u l=1u ; copies the reference onto vgp

* amplifier bias boost while armed
* inb carries about 7 pF of gates on 75 nA; without the boost the amplifier woke some 100 us after the
* injected core, which ran unregulated meanwhile and overshot by 28% at tt
XMbf inb q armed vdd sg13_hv_pmos w=0.3u l=100u ; as long as XMrf; its gate on q blocks it both ways once the latch is set

* alive monitor
* during a sag the compensation cap holds vgp a gate drive below vdd, so XMac conducts backwards and rr
* follows vdd down; only a core that carries current lifts rr again, so a core left dead by a sag is seen
* on the return however slowly the supply comes back
XMac rr vgp vdd vdd sg13_hv_pmos w=0.5u l=12u ; w/l of two units; a running core lifts rr within tens of us, a core creeping back from a slow sag cannot keep up with vdd
XCr rr vss_su cap_cmim w=26u l=26u ; 1 pF
XMrp rr on vdd vdd sg13_hv_pmos w=0.5u l=1u ; parks rr at vdd in power-down, where the reader must not sit mid-rail
XMd1p d1 rr vdd vdd sg13_hv_pmos w=1u l=1u ; d1 rises once rr is a pmos threshold below vdd
XMd1n d1 rr vss_su vss sg13_hv_nmos w=0.3u l=10u ; weak, so the pmos sets the threshold
XMd2p d2 d1 vdd vdd sg13_hv_pmos w=0.5u l=1u ; minimum logic device
XMd2n d2 d1 vss_su vss sg13_hv_nmos w=0.5u l=1u ; minimum logic device

* delay on dead
* a core that survives a sag closes the lag of rr within tens of us after a fast return, so dead must
* take longer than that to reach a threshold; six long devices in series charge XCd
XMf1 f1 d2 vdd vdd sg13_hv_pmos w=0.3u l=200u ; charges XCd with tens of nA
XMf2 f2 d2 f1 vdd sg13_hv_pmos w=0.3u l=200u ; as above
XMf3 f3 d2 f2 vdd sg13_hv_pmos w=0.3u l=200u ; as above
XMf4 f4 d2 f3 vdd sg13_hv_pmos w=0.3u l=200u ; as above
XMf5 f5 d2 f4 vdd sg13_hv_pmos w=0.3u l=200u ; as above
XMf6 dead d2 f5 vdd sg13_hv_pmos w=0.3u l=200u ; as above
XMfn dead d2 vss_su vss sg13_hv_nmos w=1u l=0.5u ; empties XCd at once
XCd dead vss_su cap_cmim w=25u l=25u ; 0.94 pF

* resets from the monitor
XMx1 isense dead vss_su vss sg13_hv_nmos w=0.5u l=1u ; empties the detector while the core is dead
XMx2 q dead vss_su vss sg13_hv_nmos w=0.5u l=0.5u ; resets the latch against its weak pull-up

* start-up diode on vgp, switched out by the latch
* without it the injector drives vgp to ground and the amplifier, biased from the overdriven legs, cannot pull it back
XMsd vgp vgp sd vdd sg13_hv_pmos w=4u l=12u ; w/l of sixteen units on a sixteenth of their gate, so a four-unit leg takes a quarter of the injector current
XMsw sd q vdd vdd sg13_hv_pmos w=2u l=0.5u ; switch, 0.1 V drop at 0.5 uA

.ends coab_core
