.subckt coab_ota vdd vss inp inn out itail inb isense
XMI1 fa inp itail itail sg13_hv_pmos w=40u l=20u  ; pair
XMI2 fb inn itail itail sg13_hv_pmos w=40u l=20u
XMLA pa da vdd vdd sg13_hv_pmos w=20u l=20u ; load
XMLB pb da vdd vdd sg13_hv_pmos w=20u l=20u mm_ok=1 ; load drawn with its mismatch on
XMPA da vpc pa vdd sg13_hv_pmos w=10u
+ l=4u ; cascode on two lines
XMR1 inb inb vss vss sg13_hv_nmos w=1u l=200u mm_ok=0
XC1 out vdd cap_cmim w=36.5u l=36.5u
Cwinp inp vss 10f ; estimated wire load
.ends coab_ota
