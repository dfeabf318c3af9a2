Design failures
===============

Each entry gives what failed, its cause and the fix. Runs are schematic simulations in ngspice 45 with the kit's models.

Reference off by 4 mV in a temperature sweep
--------------------------------------------

A ``dc temp`` sweep of the core with an ideal amplifier put VREF 4 mV away from separate runs at the same temperatures. The OSDI models of the kit take their temperature when the circuit is set up, so a temperature sweep inside one analysis is wrong. Every temperature is now a run of its own (``option temp`` followed by a new analysis).

Operating point in the start-up state
-------------------------------------

The first DC runs landed with the latch reset and the injector pulling 300 nA from vgp, which moved VREF by 3 mV through the amplifier's finite transconductance. A DC solution of a circuit with a latch is arbitrary. Every DC bench now starts from the settled state of a power-up transient (see below), and prints the core current.

Solver stall in the npn13G2 thermal network
-------------------------------------------

Start-up transients stopped with "timestep too small" on a Q3 unit. The kit's npn13G2 has self-heating on by default, and its thermal node stalls the solver at zero current. Self-heating is off on every unit (``selft=0``); at 25 nA a unit dissipates 15 nW, so the error is nil.

Solver stall in power-down
--------------------------

With the 1 ms ramp, the run stopped on Q1 some 30 us after enable fell. Nodes A and B floated down from 0.57 V towards zero with nothing driving them. Node A and B are now clamped to ground by on_b, so the core sits in a defined state in power-down.

Tolerances too coarse for a nanoamp circuit
-------------------------------------------

The idle bench stalled at 66 us with the default absolute current tolerance of 1 pA, a hundredth of a unit current, and power-up runs stalled on Q1 within the first 2 us of the supply ramp, at times that moved with the time grid. The default charge tolerance of 10 fC is the charge of 10 fF at 1 V, the size of the circuit's own node capacitances. ``abstol=1e-14``, ``chgtol=1e-18``, ``gmin=1e-14``, ``rshunt=1e14`` (10 fA a volt on every node) and ``trtol=1`` are set for every run in the sign-off configuration.

Operating point does not converge
---------------------------------

With the folded-cascode amplifier in the loop, the DC operating point failed with every stepping method, the nodes reaching NaN. Nodesets on the amplifier's inner nodes made it converge at one corner and not at another. Benches that need an operating point now run in two passes (``scripts/twophase.tcl``): a 2 ms power-up transient, then the bench itself with every node set to its settled value. The settling pass is tried on a coarser time grid when the kit's npn13G2 stalls the solver, because the stall depends on the grid.

Injector overdrive locks the core high
--------------------------------------

At ff and 3.6 V the injector pulled vgp down until the legs carried four times their current. The amplifier is biased from those legs, and its output then could not rise far enough to pull the core back, so VREF stayed at 3 V. A diode of 16 mirror units now sits on vgp while the start-up is armed, which limits every four-unit leg to a quarter of the injector current.

Slow cascode bias in the amplifier
----------------------------------

With the 1 ms ramp at tt, the core sat at 40 nA from the latch setting (2.14 V) until the supply reached 2.9 V. The amplifier's NMOS cascode gate was fed by 0.1 of inb and took over 200 us to charge 0.3 pF of gates. The bias branch now carries 0.4 of inb. The folding nodes still rise late, so VREF settles 445 us after the supply passes 2.0 V at tt and 481 us at ss, against 500 us allowed (startup bench, schematic).

Operating point far from the settled state
------------------------------------------

In the tempco bench, operating points at 55 C from the state settled at 27 C failed at ff. Each temperature now has a settling run of its own at that temperature and code, and VREF is read at its end. In one mismatch sample, operating points at codes far from the settled code 32 fell into gmin and source stepping and ran for over ten minutes. The trim table is now one transient that steps the pins through all 64 codes, 40 us a code, and reads VREF at the end of each.

Trim table read before it settled
---------------------------------

With 20 us a code, steps where bit 0 turns on read 40 uV high, 1.4% of a step, because the charge from the 96 um switch gate leaves the string slowly. At 40 us a code the transient table agrees with operating points to within 0.1% of a step.

Latch held through a supply sag
-------------------------------

With a 10 ms sag to 0.4 V at ff and 70 C, the latch kept its set state at 0.4 V and the detector node stayed at 0.4 V, so on the supply's return nothing started the dead core (dip bench). A 150 fF cap_cmim from vdd now kicks a reset node on a fast supply rise, which empties the detector and resets the latch. Its diode drains the node within microseconds, and a 1 ms ramp gives it too little current to act. A sag that the core survives now also restarts it, which takes up to 450 us at ff.

Repeated times in written tables
--------------------------------

With the finer charge tolerance, ngspice takes steps shorter than the precision of ``wrdata``, which then prints the same time twice, and the measurements refuse times that do not increase. ``measure::drop_repeats`` keeps the later sample of each repeated time.

Carry step under resistor mismatch
----------------------------------

With every trim segment built from the core's unit (1 um by 19.4 um, 1.2% sigma a unit in the kit's mismatch model), the largest step of the 30 mismatch samples exceeded 0.3% in 15 of them, up to 0.329%, always at a carry (mismatch bench, 30 samples, schematic). The 31 to 32 carry swaps 63 units, so its sigma was near 9% of a step, against a nominal step of 0.282%, 6% below the limit. The segments now use a trim unit of 3 um by 57.8 um, nine times the area, a third of the sigma, and 0.935 of the core unit, which brings the nominal step to 0.264% while both spans keep above 8.1% at every corner, and the largest step of the 30 samples to 0.279% (sign-off run of 2026-12-25, schematic). Two more core units in the fixed part of R2 keep mid code at its zero-coefficient point.

Solver stall at a trim edge
---------------------------

After the trim units changed, 2 of the 30 mismatch samples (mismatch bench, seed 1, schematic) stopped with 'timestep too small' where bit 0 rises into code 59. With 100 ns counter edges in place of 20 ns, 3 other samples stopped in the same way, into codes 59 and 63. A limit of 50 iterations a time point changed nothing. A largest time step of 1 us in place of 2 us ran all five failing samples, and then all 30 (mismatch bench, seed 1). On the first failing sample the code table on the finer grid agrees with the other runs within 0.3 uV. The 100 ns edges stay.

Latch held through a slow supply return
---------------------------------------

The supply-step kick resets the latch only when the supply comes back fast. With the same 10 ms sag to 0.4 V and the supply back at 3.3 V over 100 us or 1 ms, VREF still sat at 0.29 to 0.43 V 1 ms after the return in 5 of the 6 runs; only ss with a 100 us return restarted, in 271 us (dip bench, tt, ss and ff, in the CI run of 2026-12-25). The latch keeps its set state at 0.4 V and the kick is too small on a slow edge. Not fixed yet: the project's own row restart_after_slow_dip holds the case and stands on the pending list. The second review's suggestion, a latch that the sense current holds and a leaker that stays on, is one way.
