.subckt coab_bank vss on_b ibank ibcas ibn100 ibn200

* cascode gate bias
XMB ibcas ibcas vss vss sg13_hv_nmos w=0.5u l=20u ; long channel at a quarter current keeps 0.14 to 0.2 V across the mirror units

* reference unit
XMN0 x0 ibank vss vss sg13_hv_nmos w=4u l=4u ; mirror unit, long channel for output resistance and matching
XMC0 ibank ibcas x0 vss sg13_hv_nmos w=8u l=1u ; cascode unit, wide for a low gate-source drop

* ibn100, one unit
XMN1 x1 ibank vss vss sg13_hv_nmos w=4u l=4u ; mirror unit, same as the reference
XMC1 ibn100 ibcas x1 vss sg13_hv_nmos w=8u l=1u ; cascode unit, same as the reference

* ibn200, two units
XMN2 x2 ibank vss vss sg13_hv_nmos w=4u l=4u ; mirror unit, same as the reference
XMC2 ibn200 ibcas x2 vss sg13_hv_nmos w=8u l=1u ; cascode unit, same as the reference
XMN3 x3 ibank vss vss sg13_hv_nmos w=4u l=4u ; mirror unit, same as the reference
XMC3 ibn200 ibcas x3 vss sg13_hv_nmos w=8u l=1u ; cascode unit, same as the reference

* power-down clamps
XMD1 ibank on_b vss vss sg13_hv_nmos w=0.5u l=2u ; long and narrow for low leakage when on
XMD2 ibcas on_b vss vss sg13_hv_nmos w=0.5u l=2u ; long and narrow for low leakage when on

* estimated wire loads
Cwbank ibank vss 10f ; estimated wire load
Cwcas ibcas vss 10f ; estimated wire load

.ends
