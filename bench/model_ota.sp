* coab model: input offset of coab_ota, biased as in the core, with its output held
* the tail and the nmos bias come from ideal sources at the core's leg currents, the inputs sit
* at VBE of Q1, and the sense devices see no drain voltage, as in the circuit once the latch is set;
* the output is held where the mirror gates sit, and the offset is the input at which it carries no current
.param ibias=50n
.param vcm=0.57
.param vout=2.55

* klu runs this deck too and moves its output current by 0.6 pA at most; it stays on sparse
* with the core's deck, so that the model's blocks are characterised on one solver
.option sparse

Vsup vdd 0 {vdd}
Itail vdd itail {ibias}
Iinb vdd inb {ibias}
Vsense isense itail 0
Vout out 0 {vout}

* differential input, swept
Vcm cm 0 {vcm}
Vinn inn cm 0
Vd inp cm 0

Xota vdd 0 inp inn out itail inb isense coab_ota

.control
save i(Vout)
dc Vd -500u 500u 5u
wrdata ota.dat i(Vout)
.endc
.end
