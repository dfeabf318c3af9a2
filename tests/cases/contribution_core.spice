* coab_core: small copy for the grouping tests

.subckt coab_core_q2 c vss
XQ1 c c vss vss npn13G2 selft=0
XQ2 c c vss vss npn13G2 selft=0
.ends coab_core_q2

.subckt coab_core_q4 c vss
XQ1 c vss coab_core_q2
XQ2 c vss coab_core_q2
.ends coab_core_q4

.subckt coab_core vdd vss vgp va vb vref
XQ1a va va vss vss npn13G2 selft=0
XQ2a e2 vss coab_core_q4
XQ2b e2 vss coab_core_q4
XQ3a vref vss coab_core_q2
XR1 vb e2 vss rhigh w=1u l=19.4u
XMa1 pa vgp vdd vdd sg13_hv_pmos w=1u l=16u
XMb1 pb vgp vdd vdd sg13_hv_pmos w=1u l=16u
XMo1 po vgp vdd vdd sg13_hv_pmos w=1u l=16u
XMp1 np vgp vdd vdd sg13_hv_pmos w=1u l=16u
XMpn np np vss vss sg13_hv_nmos w=1u l=8u
XMbf inb q armed vdd sg13_hv_pmos w=0.3u l=100u
XCa1 va vcp pa vdd sg13_hv_pmos w=1u l=4u
XCq q vss cap_cmim w=5u l=5u
.ends coab_core
