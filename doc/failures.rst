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

The idle bench stalled at 66 us with the default absolute current tolerance of 1 pA, a hundredth of a unit current, and power-up runs stalled on Q1 within the first 2 us of the supply ramp, at times that moved with the time grid. The default charge tolerance of 10 fC is the charge of 10 fF at 1 V, the size of the circuit's own node capacitances. ``abstol=1e-14``, ``chgtol=1e-18``, ``gmin=1e-14``, ``rshunt=1e14`` (10 fA a volt on every node) and ``trtol=1`` were set for every run in the sign-off configuration. The charge tolerance and trtol have since been relaxed to cut the sign-off's time, with these two values kept as the fallback for a run that stalls (see Stalls at the supply's return below).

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

The supply-step kick resets the latch only when the supply comes back fast. With the same 10 ms sag to 0.4 V and the supply back at 3.3 V over 100 us or 1 ms, VREF still sat at 0.29 to 0.43 V 1 ms after the return in 5 of the 6 runs; only ss with a 100 us return restarted, in 271 us (dip bench, tt, ss and ff, in the CI run of 2026-12-25). The latch keeps its set state at 0.4 V and the kick is too small on a slow edge. The same kick reset the latch on a fast return from a 1.5 V sag that the core had run through, so the injector then held VREF at 0.79 V for 400 us (ff). The kick is gone. The alive monitor described under the start-up in the design review replaces it, and the rows restart_after_slow_dip and survivor_injection hold both cases.

The failures below were met while the monitor was designed. All are schematic runs of the whole circuit with the benches' pin drive, in scratch decks built from the netlists of the time, at the corner named.

Leaker held from the amplifier bias
-----------------------------------

A leaker on the detector, biased from inb and cut off from it when the core died, was meant to empty the detector after a sag. During a 10 ms sag to 0.4 V inb fell from 0.80 to 0.50 V within 25 us and to 0.38 V by the end, so the leaker lost three decades and the detector stayed high (tt, 1 ms return). A held copy of a bias current does not hold through a sag, so the monitor reads the mirror current itself.

Monitor read against a fixed threshold
--------------------------------------

A first reader compared rr with about one NMOS threshold. During a sag to 0.4 V rr followed the supply to 0.40 V, and on a 1 ms return a core creeping back at 0.1 nA lifted rr with the supply (0.97 V at a supply of 2.24 V), so the reader never switched and the latch stayed set (tt and ff). The reader now compares rr with vdd, so it switches once the supply is a PMOS threshold above the level that rr kept from the sag.

Release stalled with the sense on one input
-------------------------------------------

With the sense device moved to the non-inverting input, the release took longer than the run at ss and 3.6 V: the injector held the core at twice its current, so the pair leaned to the inverting side, the sense carried almost nothing and VREF sat at 1.51 V after 700 us. The sense is now split into two halves, one on each input, so it follows the tail current whatever the pair's balance.

Amplifier bias late after the injection
---------------------------------------

After a 1 us ramp at tt the injector released the core at 141% of its current, and VREF peaked at 1.306 V, 27% above its final value. inb carries about 7 pF of gates on 50 nA, so it reached 0.8 V only after 93 us, and vpc and ncas came later still, while vgp stayed where the injector had left it. A 0.3/100 um PMOS now feeds inb from the armed node while the start-up injects. The same slow chain held the core at 30 to 41 nA for about 450 us after a power-up to 2.0 V, together with the crushed folding branch of the amplifier (see the design review).

Memory of the monitor lost on a slow return
-------------------------------------------

With 0.25 pF on rr, a core creeping back after a 10 ms sag to 0.4 V lifted rr as fast as a 10 ms return lifted the supply, and VREF was 59% low 500 us after the supply passed 2.0 V (ss). With 1 pF and four unit copies it restarted. After the second review a sag that also falls over 10 ms (ff, 3.6 V) left the core creeping with its 100 nA sink at 0.1 to 0.5 nA, still enough for a copy of four units' worth to keep rr within 0.33 V of vdd; it recovered by itself 2.5 ms after the supply passed 2.0 V. The copy is now a single 1/8 um device, two units' worth, and that case restarts with one injection.

Reset of a core that ran through a sag
--------------------------------------

With one 0.3/200 um device charging 0.6 pF, the delay on dead was about 4 us at 3.3 V, shorter than the time a running core takes to lift rr after a 1 us return from a 1.5 V sag, and the latch was reset at ss (armed reached 3.3 V). Six such devices in series now charge 0.94 pF.

Injection held by the monitor after power-down
----------------------------------------------

With rr emptied in power-down, dead held the latch after every enable until the copy had lifted rr, some 40 us at ss and 3.6 V, while the injector held the core at twice its current; VREF overshot by 15% after a 1 ms enable-low time. rr is now parked at vdd in power-down, so an enable starts the usual sequence and dead is left to the sags.

Solver stalls in the transient benches
--------------------------------------

Transient benches of the new circuit stopped now and then with 'timestep too small' on Q1a, at a time that moved with the time grid: 2 of 48 sag runs with a 20 us largest step, three 1 ms power-ups at 1 us, and one sag that falls over 10 ms at 20 us. Each ran through on a finer grid. The transient benches now run through ``scripts/transient.tcl``, which runs a stalled deck again with its largest step divided by 4 and then by 10, and fails if none finishes.

Trim units of nine pieces
-------------------------

The trim unit of nine 1 um pieces adds 504 resistor instances. The trim deck then took 2 min 50 s at tt in place of 1 min 44 s on one core, and the tempco bench about 10 min a corner in place of about 6.

Monitor fault not counted by the sign-off
-----------------------------------------

With the monitor's reset gates tied to the start-up ground (the planted fault monitor_reset_tied), the core stayed off after a 0.4 V sag with a 1 us return at tt, ss and ff, and the dip bench stopped with an error at that point. The sign-off counts a fault as caught only when a row's figure goes from pass to fail, and a run that gives no value is not a fail, so the whole CI run of 2026-12-25 failed on it. The dip bench now prints, for a core that has not restarted by the end of the run, the run's length after the return as settle_dip_us: a lower bound, at least 1 ms against the 500 us limit, with a note on stderr.

Two npn units too many in the layout
------------------------------------

The first LVS run of the drawn core counted 34 npn units on a net where the schematic has 32. The checkerboard that shares the array between Q2 and Q3 also ran through the middle column, which holds Q1. Column 4 now holds Q1 in rows 2 to 5 and dummies in rows 0, 1, 6 and 7, and the checkerboard is folded about it, so Q2 and Q3 keep 32 units each with their centroids on Q1's.

Via off its metal in the mirror rows
------------------------------------

A Via2 in the mirror rows landed off its Metal2, because the routing took a device slot as 2.6 um wide where the placement used 2.62 um. Both now take the slot width from one function of the device width.

Rule fixes after the first DRC runs
-----------------------------------

The first DRC runs of the kit's deck reported NW.e1 (N-well enclosure of an n-well tie), Cnt.f (contact on active to gate poly), Gat.d (gate poly to active), M1.d and M2.d (least metal area, at the patches of stacked vias), pSD.b (p+ implant space or notch) and EXTB.b (EXTBlock space or notch, between rhigh units). Each was mended in the layout script where it draws that shape, and the deck now reports no error.

N-well tie joined only through the well
---------------------------------------

LVS refused the long PMOS devices of the start-up, whose n-well tie strip at the top reached vdd only through the well. A source or bulk fed only through a well counts as open in the sign-off's LVS. Each strip now has its own Metal1 stub to the vdd rail.

Extracted core too slow to simulate
-----------------------------------

Magic gives every rhigh body a node that no device terminal reaches, with the body's capacitance on it and 1e15 ohm to ground, 751 nodes in the drawn core. The main bench at tt on that netlist had not finished after 25 minutes, where the schematic takes 25 s. Dropping the body nodes with their capacitance made it run in 73 s, but then the netlist held less than half of Magic's capacitance, which the sign-off refuses for a netlist of the project's own. ``scripts/extracted.tcl`` now joins each body node to the net that it couples to most apart from vss, a resistor terminal in every case, and the main bench runs in 56 s at tt.

Start-up slowed by the wiring of the drawn core
-----------------------------------------------

In the first extraction the start-up nets ran on trunks at the left edge of the core, so their Metal2 tracks crossed the whole core. q carried 165 fF, isense 83 fF, armed and q shared 32 fF, and isense and qb 18 fF. At ss with a 1 us ramp the latch set during the ramp, the monitor reset it 78 us later and a second injection followed (second_pulse 1), and every injection lasted three to five times as long as on the schematic, so VREF overshot by 19.6% against the limit of 10%. Falling, qb pulled isense down through their coupling and held the set back. The start-up nets now have their trunks right of the n-channel logic, and isense, q and qb have a free track on each side in every channel and between the trunks. isense then carries 31 fF, q 76 fF and qb 44 fF, with 7.6 fF between isense and qb, and the same run gave one injection and 6.3% overshoot (``signoff sim signoff/coab.toml startup --corner ss --at vdd=3.3 --at ramp=1u``, extracted).

Solver stalls on the extracted core
-----------------------------------

At ff, 2.0 V and a 1 ms ramp the startup bench on the extracted core had run for 16 minutes when it was stopped, where the schematic takes 1.6 minutes. The first 100 us of it took 49 s for 82 timepoints, 41 s of them in the factorisation of ngspice's default solver, SPARSE 1.3, against 0.05 s on the schematic. rshunt puts 1e-14 S on every node, below the default pivot tolerance of 1e-13. With ``pivtol=1e-20`` the same 100 us took 3.4 s and the whole bench 2 min 49 s. KLU, tried first, ran that bench in 2 min 20 s but took more than 15 minutes on the idle bench, which SPARSE runs in 68 s, and called the operating points of the loop, linereg, sinks and noise benches singular. Every run then used SPARSE with ``pivtol=1e-20``. Once the shorted dummies were dropped (next entry), KLU ran the transient and dc benches again, and it is now the solver of every deck except four (see KLU on four decks below).

Operating point lost on the extracted core
------------------------------------------

On the extracted core no operating point of the whole circuit converged at tt and ff, from the settled nodesets or without them: the loop, linereg, sinks, noise and mismatch benches failed, while the transient benches ran. Tighter or looser tolerances and more iterations did not help, nor did self-heating switched off. Magic's netlist holds dummies that the schematic does not have, with every terminal on one net: the 42 npn13G2 of the array's ring, the end units of the resistor rows and the four PMOS at the ends of the mirror rows. The loop bench at tt converged at once on the netlist without the npn13G2 and PMOS dummies, and failed with them. ``scripts/extracted.tcl`` now drops every instance whose terminals are all on one net, as LVS drops them, and the loop bench then ran at tt and ff, and the linereg (ff), sinks, noise and mismatch (tt) benches at one corner each. In the whole sign-off that followed, the operating point of mismatch sample 20 at tt still failed, with ngspice reporting trouble in a Q2 unit. Magic writes only the geometry of an npn13G2, so the extracted units had self-heating on, which the schematic switches off on every unit. With ``selft=0`` put back by the script, that sample converged in 17 s.

Trim step read from an unsettled table
--------------------------------------

The trim bench steps the code through all 64 values in a transient. On the extracted core its largest step at tt read 0.2825%, against 0.2643% on the schematic, within 6% of the limit of 0.3%. The seeded dc sweep of the same deck gave 0.2643% on the extracted core, so the transient read VREF before it had settled at each code. The trim bench now runs through ``scripts/seeded.tcl`` as the mismatch bench does.

Tempco sweep from a distant seed
--------------------------------

In the whole sign-off on the extracted core, mismatch samples 18 and 30 of the tempco bench gave no value: the temperature sweep at the trimmed code started at 0 C from the settled state at 27 C, and its first operating point did not converge. The bench now sweeps from 27 C down to 0 C and from 27 C up to 70 C, each step seeded by the last, and both samples then ran (tc_ppm 16.2 and 11.0 ppm/C). In the next whole run the operating point of its own that checks the sweep, moved from 70 C to 35 C, failed in the same way on samples 15 and 20. The check now sits at 28 C, one step from the seed, where both samples ran.

Planted faults that did not build
---------------------------------

The two circuit faults are built side by side, each in its own copy, and in that run one layout build stopped with a missing file in the temporary folder. The kit's PCell library writes its preprocessed modules there under fixed names and removes them after loading, so two builds at once remove each other's files. ``make layout`` now gives the script a temporary folder inside the build folder.

Mismatch benches too slow for the sign-off
------------------------------------------

Under mismatch the tempco bench took about 500 s a sample on one core and the mismatch bench about 210 s (tt, seed 1, samples 1 to 4), about 250 and 105 CPU-minutes over the 30 samples of the sign-off. Every sample ran the 4 ms transient through all 64 codes, and the tempco bench then a 2 ms settling run for each code it tried at 27 C and for each temperature. Both benches now run through ``scripts/seeded.tcl``: one settling run at 27 C and mid code, then dc sweeps seeded from its nodes, over the 64 codes and, in the tempco bench, over 0 to 70 C in steps of 1 C at the trimmed code. A sample takes 44 to 48 s in the tempco bench and 32 to 37 s in the mismatch bench, about 23 and 18 CPU-minutes over 30 samples.

A sweep fails when ngspice solved a point by source stepping or by its transient operating point, which start from a zero supply and leave the start-up latch where it lands, or when the core current of any point is under 10 nA. The settled run and the code table must agree within 0.005% at mid code, and the code table and the temperature sweep at the trimmed code and 27 C, or the runs did not simulate one sample. After the temperature sweep an operating point of its own at 70 C must agree with it within 0.005% too.

The entries "Reference off by 4 mV in a temperature sweep" and "Operating point far from the settled state" no longer hold with ngspice 45 and the kit's models of this commit. A ``dc temp`` sweep at the trimmed code agrees with ``option temp`` operating points at 0 and 70 C within 0.1 uV at tt, ss and ff. Those operating points converged from the 27 C state in about 30 iterations each, without stepping, at all three corners. The code sweep steps one code from a solved neighbour and does not jump from code 32.

The settled run reads VREF about 19 uV (0.0018%) above the operating point, because the injector reference ninj is still leaking down after 2 ms. A 20 ms power-up at tt put ninj at 0.103 V after 2 ms and 0.025 V after 20 ms, with VREF 18.8 uV and about 1.4 uV above the operating point. The old benches read that offset at every code and temperature. On samples 1 to 4 of seed 1 at tt and at nominal tt, ss and ff, the trimmed VREF of the new tempco bench is 14 to 21 uV lower, under 1% of the 2.7 mV step, with the same code each time. tc_ppm moves by 0.2 ppm/C at most. In the mismatch bench span_use_pct moves by 0.016 points at most and step_max_pct by 0.00003 points.

Model characterisation stuck on the start-up
--------------------------------------------

The first characterisation deck of the core drove equal currents into nodes a, b and vref with the mirror held off (vgp on vdd) and the start-up enabled. No operating point converged, with or without nodesets from a settled transient, and ngspice fell back to its transient operating point, which read VBE of Q3 at 0.5018 V against 0.5126 V from the settled transient. With the mirror off the start-up sees a dead core, so the injector is armed and the alive monitor asserts dead, and several of its nodes are held only by leakage. Raising ``itl1`` to 2000 made Newton converge from the nodesets after about 1100 iterations a point. bench/model_core.sp now holds on and on_b both low. The monitor is then parked and the latch reset, while the clamps of nodes a and b stay off, and a sweep of 11 currents takes 116 iterations.

Amplifier offset sweep with a free output
-----------------------------------------

A dc sweep of the amplifier's differential input moved its output from 0.59 V to 2.50 V in one 1 uV step, and at 0 C the sweep fell back to source stepping at that point. An ideal servo from the output to the input converged on a solution with the output at the rail and the input 2.5 kV away. bench/model_ota.sp now holds the output with a source where the mirror gates sit and reads the offset as the input at which the output current crosses zero, which is a smooth function of the input. A second run with the output 0.1 V higher gives the gain.

Code sweep stopped on some mismatch samples
-------------------------------------------

``make mc SEED=7`` on a fresh clone gave no value for 3 of its 30 samples (2, 4 and 19). On the extracted core the dc sweep over the codes stopped at one code step (codes 10, 16 and 4), where ngspice reported trouble in a Q2 unit, and dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed. Seed 1, which the sign-off runs, had no such sample. Neither 500 iterations a point (``itl2``), nor a sweep in Gray code order, which changes one bit a step, nor a sweep down from mid code got past the step. An operating point of the failing code, seeded from the settled state, failed too while the trim gates and nodes were held at their mid-code values, and converged in about 30 iterations without them. ``scripts/seeded.tcl`` now falls back, when a code sweep fails, to one operating point a code, each seeded from the settled state without the trim path (the trim pins, the gate drivers of coab_trim and nodes t0 to t6). That run took 7.7 minutes for the 64 codes of sample 2, against about 30 s for a sweep, so it serves only where the sweep fails.

Body capacitance counted twice
------------------------------

Magic puts each rhigh body's capacitance to the substrate on the body's own node, 1664.8 fF over the 751 bodies, about 2.2 fF for a 1 by 19.4 um unit, and ``scripts/extracted.tcl`` joined that node to a resistor terminal. The kit's rhigh model also carries the body's area and perimeter capacitance to its bulk on vss, 2.9 fF for the same unit in a .ac run of one resistor, so the resistor nodes carried about twice their capacitance to the substrate. The script now drops Magic's capacitors between a body and vss and leaves that capacitance to the model. The netlist keeps 2462.8 fF of Magic's 4371.1 fF, more than the half that the sign-off's pex check asks for. It also merges capacitors in parallel, 6017 into 3388, which took 17% off the CPU time of the main bench at tt with every figure unchanged to six digits.

Latch set during a fast ramp at ff
----------------------------------

With each rhigh body's capacitance to the substrate counted once in the extracted netlist, the latch set 0.1 us after a 1 us ramp to 3.3 V at ff, with the core at 6.7 nA. The core fell back towards zero, and the alive monitor restarted it 70 us later, so second_pulse read 1 (startup bench). The drawn wiring lifts isense to about 0.6 V during the ramp, mostly through 7.6 fF to qb and 4.6 fF to qs, and the set device XMs1 (2/0.5 um) conducts there at ff. With the doubled capacitance on the resistor nodes, nodes a and b rose more slowly, isense stayed 12 mV lower and the latch held (1.2 us into the run qb sat at 1.56 V against 0 V). XMs1 is now 1/1 um, a quarter as strong. In 20 us runs of the start-up at ff the latch then stayed reset through a 1 us ramp to 3.6 V and a 0.3 us ramp to 3.3 V, with qb at 3.0 V 1.5 us into the run. The slower set adds up to 22 us to the start-up at 2.0 V (468.8 us at ff with a 1 us ramp, against 500) and lifts the largest overshoot from 6.4% to 7.9% (ss, 3.3 V).

Stalls at the supply's return
-----------------------------

To cut the sign-off's time the charge tolerance went from 1e-18 to ngspice's default of 1e-14, which takes a third of the time points in a start-up. The startup bench at ss with a 1 us ramp to 3.3 V then stopped with 'timestep too small' on an npn13G2 unit 2.6 us into the run, on every grid, and 15 of the 48 dip runs (tt, ss and ff) stopped in the same way as the supply returned from the sag. With the old extracted netlist every dip run at tt stopped there. At 1e-15 three dip runs that had stalled ran through, at 1e-15 with trtol 3 one of them stalled again, and trtol 7 stalled 6 us into the power-up. The sign-off took ``chgtol=1e-15`` and ``trtol=2``, with a stalled run done again at ``chgtol=1e-18`` and ``trtol=1``, the tolerances that first cured the stalls in the supply ramp.

In the first whole run on those settings 20 of the 48 dip runs stalled and ran again, and they took 73 CPU-minutes where the others would have taken about 47. All 16 dip runs at ss stalled, and the two run again with those tolerances stopped 2.65 us into the power-up, on a Q2 unit. The dip deck stepped from a 1 us print step, the startup deck from 0.2 us, and no startup run stalled. With a 0.2 us print step both ss runs tried ran through, and the dip and idle decks now step from 0.2 us. The other four stalled in the supply's return (tt and ff), and a 0.2 us print step or a largest step of 5 us did not cure them. ``chgtol=1e-16`` with ``trtol=1`` ran both runs tried, at about 1.5 times the CPU time of the sign-off's own tolerances against 3 times at 1e-18. A stalled run is now done again at 1e-16 first, and at 1e-18 on the three grids after that. In the whole CI run of d6451f4 7 of the 48 dip runs (tt, ss and ff) and one dip run of the planted faults stalled in the supply's return, and each ran through at 1e-16.

The settling passes of the dc benches, whose end state only seeds an operating point, run at 1e-14 first, and so does the main deck's power-up, whose figures are settled averages. The idle deck at 1e-14 stalled at tt and ff in one whole run and stays at the sign-off's own tolerance. Two of the 49 settling passes of the CI run of d6451f4 failed at 1e-14 and ran at 1e-15.

KLU on four decks
-----------------

KLU cut the CPU time of a dip run by about 17% against SPARSE (tt, 0.4 V sag, 1 us return, extracted core), but three decks do not run under it. The idle bench had not finished after 4 minutes, where SPARSE takes 39 s. The model's characterisation deck of the core, then one operating point a code, did not converge, because KLU has no absolute pivot tolerance and rshunt puts 1e-14 S on every node; its present form, one sweep, runs under KLU but reports a singular matrix. ngspice 45 refuses .noise under KLU ("Noise simulation is not (yet) supported with 'option KLU'"). These three decks set ``.option sparse``, and so does the model's amplifier deck, which runs under KLU with its output current within 0.6 pA of SPARSE's (tt, 27 C, 3.3 V), so that both characterisation decks use one solver.

Amplifier output short of the lower vgp
---------------------------------------

With the mirror units lengthened from 16 to 48 um, vgp sat 0.11 V lower at ss, 0 C and 2.0 V (1.04 V against 1.15 V), and the upper output cascode XMNB2 lost its saturation margin (121 mV at L=48, 82 mV at L=64, loop bench on the schematic). With the tail and bias legs doubled in the same step the margin went to -43 mV. The upper cascodes' gate nup is set by the replica XMC7 over the level diode XMC8. XMC7 is now four times wider and XMC8 1.5 times, which takes about 0.1 V off nup. XMC8 at twice the width left the lower cascodes XMNA1 and XMNB1 90 mV at ss, and 1.5 times leaves 123 mV there and 204 mV at ff.

Larger amplifier, slower start-up
---------------------------------

A first cut also gave the amplifier a 56/28 um input pair and folding sinks of 1/400 um units, which took its input offset from 0.37 to 0.22 mV sigma (amplifier alone, 200 samples). The start-up at ss, 70 C and 2.0 V then took 612 us on the schematic after a 1 us ramp, against 460 us before. The pair's tail node and the sinks' gate node inb carry twice the gate area, so both charged late, and with the start-up boost off after the latch set, inb sagged from 0.9 to 0.75 V and the amplifier pulled vgp down at about 0.6 mV/us. Thirty mismatch samples of the tempco bench showed no gain over the longer mirror alone (mean plus 3 sigma 33.1 against 33.7 ppm/C). The pair and the sinks kept their size.

Narrow bias units in the bank's reference leg
---------------------------------------------

The quarter-area units of 0.5/24 um carry 1.09 to 1.20 times the current of a 1/48 um unit, a narrow-width effect. With the bank's reference leg k built from them the 100 nA sink read 111.7 nA at tt, outside the typical row's 90 to 110 nA. Leg k now keeps the matched unit, so the bank tracks leg o, and only the amplifier's tail and bias legs and the cascode bias legs use the small unit.

Latch-up spacing of the longer mirror
-------------------------------------

Drawn at 48 um the mirror units put the middle of each channel about 25 um from the n-well ties along the tier's foot, and the kit's rule LU.a (P+ active in an n-well within 20 um of a tie) failed 29 times. The tier now has ties along its head as well and three tie columns across the row, at its ends and between the two halves of the interdigitated legs, so the matched pattern stays symmetric. XMsd and XMac, in the same tier, were shortened to 4/12 and 0.5/12 um at the same W/L so that their drains lie within reach of the foot's ties. The first cut also put the drain of each narrower bias unit 0.25 um from the source of the cascode above it, both on net pn, and their via stacks broke the via 2 spacing; the bias units are now centred in the column of a full unit.

VREF kicked by a fast return of the supply
------------------------------------------

On the first extraction of the longer mirror, a 10 ms sag to 1.5 V at ff with a 1 us return lifted VREF 3.65% above its final value after the return (survivor_vref, limit 2%). With the mirror at its larger overdrive the core now keeps its current through a 1.5 V sag, so this run counts as a survivor, which no 1.5 V run did before. On the schematic the same run gave 1.0%. The supply step left vgp 37 mV short of the supply on the extracted core against 9 mV on the schematic, and the mirror's current rose by 18% for a few microseconds. vgp's wiring carried about 100 fF to nets that do not follow the supply (vss, itail, ninj, np, pn and rr among them). With those capacitors removed from a scratch copy of the netlist the run gave 0.97%, while 2 pF in place of 1 pF on XC1 gave 3.2% and 500 fF from vcp to vdd 3.6%. The bias units now stand at the head of the mirror tier, so that their drain stubs no longer run beside their gate stubs, and so does XMac. vgp has a free track on each side in every channel and between the trunks, and the n-well continues under channels 2 and 3 beside the mirror and cascode rows. That left 47 fF and 2.02%, and XC1 went back to 2 pF, which gave 1.90% (``signoff sim signoff/coab.toml dip --corner ff --at depth=1.5 --at rise=1u``).

Temperature sweep after the codes' fallback
-------------------------------------------

In ``make mc SEED=7 SAMPLES=100`` samples 15 and 73 gave no figures, and in ``make contribution`` one sample of the group of the remaining devices. Each had taken the fallback of one operating point a code, because its code sweep stopped, and then the temperature sweep at the trimmed code stopped too ('timestep too small' in ngspice's transient operating point at the first point). The sweep started from the settled state's nodesets, which hold the trim path at its mid-code values, and the trimmed code is another. A temperature sweep that fails now runs again with the trim path's nodesets left out, as the code fallback does, and the nodeset file is put back after either.
