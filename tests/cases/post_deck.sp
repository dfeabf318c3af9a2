* coab split test
.include spice/coab.spice
Vsup vdd 0 3.3
R1 vdd out 1k
R2 out 0 1k

.control
op
echo "vout = $&v(out)"
.endc
.end
