* coab loopstep: small current step into vgp on the settled circuit, up and back down
.include spice/coab.spice
.include bench/pins.spice
.param istep=0.25n
.param tup=2m
.param tdown=3m
.param tend=4m

Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 10
Ren vdd en 10k
Rpd pd 0 10k
Vs100 s100 0 0.8
Vs200 s200 0 0.8
Rs100 s100 ibn100 100
Rs200 s200 ibn200 100

Xdut vdd 0 en pd trim0 trim1 trim2 trim3 trim4 trim5 vref ibn100 ibn200 coab

* the step is driven from a 1 V marker, which the table carries for the post to find the edges
* 0.25 nA into the amplifier output moves vref by 3 to 6 mV over the corners, which keeps the loop linear
Vmark mark 0 pwl(0 0 {tup} 0 {tup+100n} 1 {tdown} 1 {tdown+100n} 0)
Gstep 0 xdut.vgp mark 0 {istep}
.tran 1u {tend} 0 1u

.control
save v(vref) i(Vs100) v(mark)
run
wrdata loopstep.dat v(vref) i(Vs100) v(mark)
.endc
.end
