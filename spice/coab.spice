* coab: top level, wires the five leaves

.subckt coab vdd vss en pd trim0 trim1 trim2 trim3 trim4 trim5 vref ibn100 ibn200
Xctrl vdd vss en pd on on_b coab_ctrl
Xcore vdd vss vss on on_b vgp va vb vref t0 t1 t2 t3 t4 t5 t6 itail inb isense ibank ibcas coab_core
Xota vdd vss vb va vgp itail inb isense coab_ota
Xtrim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 t0 t1 t2 t3 t4 t5 t6 coab_trim
Xbank vss on_b ibank ibcas ibn100 ibn200 coab_bank
.ends coab
