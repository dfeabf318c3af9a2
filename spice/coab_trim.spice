.subckt coab_trim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 t0 t1 t2 t3 t4 t5 t6

* gate drivers
XMP0 g0 trim0 vdd vdd sg13_hv_pmos w=0.5u l=1u ; static driver, long channel for low leakage
XMN0 g0 trim0 vss vss sg13_hv_nmos w=0.5u l=1u ; static driver, long channel for low leakage
XMP1 g1 trim1 vdd vdd sg13_hv_pmos w=0.5u l=1u ; static driver, long channel for low leakage
XMN1 g1 trim1 vss vss sg13_hv_nmos w=0.5u l=1u ; static driver, long channel for low leakage
XMP2 g2 trim2 vdd vdd sg13_hv_pmos w=0.5u l=1u ; static driver, long channel for low leakage
XMN2 g2 trim2 vss vss sg13_hv_nmos w=0.5u l=1u ; static driver, long channel for low leakage
XMP3 g3 trim3 vdd vdd sg13_hv_pmos w=0.5u l=1u ; static driver, long channel for low leakage
XMN3 g3 trim3 vss vss sg13_hv_nmos w=0.5u l=1u ; static driver, long channel for low leakage
XMP4 g4 trim4 vdd vdd sg13_hv_pmos w=0.5u l=1u ; static driver, long channel for low leakage
XMN4 g4 trim4 vss vss sg13_hv_nmos w=0.5u l=1u ; static driver, long channel for low leakage
XMP5 g5 trim5 vdd vdd sg13_hv_pmos w=0.5u l=1u ; static driver, long channel for low leakage
XMN5 g5 trim5 vss vss sg13_hv_nmos w=0.5u l=1u ; static driver, long channel for low leakage

* segment shorting switches
XMS0 t1 g0 t0 vss sg13_hv_nmos w=96u l=0.45u ng=12 ; W0, on-resistance near 50 ohm at ss 2.0 V 0 C, under 0.3% of one unit
XMS1 t2 g1 t1 vss sg13_hv_nmos w=48u l=0.45u ng=6 ; W0/2 for a two-unit segment
XMS2 t3 g2 t2 vss sg13_hv_nmos w=24u l=0.45u ng=3 ; W0/4 for a four-unit segment
XMS3 t4 g3 t3 vss sg13_hv_nmos w=12u l=0.45u ng=2 ; W0/8 for an eight-unit segment
XMS4 t5 g4 t4 vss sg13_hv_nmos w=6u l=0.45u ; W0/16 for a sixteen-unit segment
XMS5 t6 g5 t5 vss sg13_hv_nmos w=3u l=0.45u ; W0/32 for the 32-unit segment

.ends
