.subckt coab_ctrl vdd vss en pd on on_b

* enable inverter
XMP1 en_b en vdd vdd sg13_hv_pmos w=1u l=0.6u ; small input load, long enough for low leakage
XMN1 en_b en vss vss sg13_hv_nmos w=0.5u l=0.6u ; small input load, long enough for low leakage

* on = nor(en_b, pd)
XMP2 nor_mid en_b vdd vdd sg13_hv_pmos w=2u l=0.6u ; series pair, twice the inverter width
XMP3 on_int pd nor_mid vdd sg13_hv_pmos w=2u l=0.6u ; series pair, twice the inverter width
XMN2 on_int en_b vss vss sg13_hv_nmos w=0.5u l=0.6u ; parallel pull-down, inverter width
XMN3 on_int pd vss vss sg13_hv_nmos w=0.5u l=0.6u ; parallel pull-down, inverter width

* on_b buffer
XMP4 on_b on_int vdd vdd sg13_hv_pmos w=8u l=0.6u ; 1 pF edges under 10 ns at ss 2.0 V
XMN4 on_b on_int vss vss sg13_hv_nmos w=3u l=0.6u ; 1 pF edges under 10 ns at ss 2.0 V

* on buffer
XMP5 on_pre on_int vdd vdd sg13_hv_pmos w=2u l=0.6u ; predriver, a quarter of the output stage
XMN5 on_pre on_int vss vss sg13_hv_nmos w=0.75u l=0.6u ; predriver, a quarter of the output stage
XMP6 on on_pre vdd vdd sg13_hv_pmos w=8u l=0.6u ; 1 pF edges under 10 ns at ss 2.0 V
XMN6 on on_pre vss vss sg13_hv_nmos w=3u l=0.6u ; 1 pF edges under 10 ns at ss 2.0 V

C1 on vss 20f ; estimated wire load
C2 on_b vss 20f ; estimated wire load

.ends
