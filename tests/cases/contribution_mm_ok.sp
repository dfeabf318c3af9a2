* one device of each kind with its mismatch and one with mm_ok=0, each behind an ammeter
Vg g 0 0.8
Vd d 0 1.0
Vpg pg 0 2.5
Vpd pd 0 2.3
Vdd vdd 0 3.3
Vb b 0 0.75

Vn1 d n1 0
Vn0 d n0 0
XN1 n1 g 0 0 sg13_hv_nmos w=1u l=1u
XN0 n0 g 0 0 sg13_hv_nmos w=1u l=1u mm_ok=0

Vp1 pd p1 0
Vp0 pd p0 0
XP1 p1 pg vdd vdd sg13_hv_pmos w=1u l=1u
XP0 p0 pg vdd vdd sg13_hv_pmos w=1u l=1u mm_ok=0

Vq1 b q1 0
Vq0 b q0 0
XQ1 q1 q1 0 0 npn13G2
XQ0 q0 q0 0 0 npn13G2 mm_ok=0

Vr1 d r1 0
Vr0 d r0 0
XR1 r1 0 0 rhigh w=1u l=10u
XR0 r0 0 0 rhigh w=1u l=10u mm_ok=0

.control
op
print i(Vn1) i(Vn0) i(Vp1) i(Vp0) i(Vq1) i(Vq0) i(Vr1) i(Vr0)
.endc
.end
