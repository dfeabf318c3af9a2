* coab split test without control
.include spice/coab.spice
Vsup vdd 0 3.3
R1 vdd out 1k
R2 out 0 1k
.op
.end
