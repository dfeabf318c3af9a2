# Coab

Coab is a nanopower bandgap reference and bias generator for IHP SG13G2. It gives a trimmed reference near 1.025 V and two cascoded bias sinks of 100 nA and 200 nA, runs from a 2.0 to 3.6 V battery over 0 to 70 C, and draws about 0.80 uA (idle bench at tt, extracted core, in the CI run of c1c92a2). Its start-up injects current into the core mirror once, then latches its detector off, so the settled start-up branch carries leakage only. An alive monitor reads the mirror current and restarts a core that a supply sag has left dead, however slowly the supply comes back, while a core that runs through a sag sees no injection. Two cases differ, and the datasheet's Start-up section gives them: after a short outage of the supply the latch can come up set, so the monitor starts the core after its delay, and at ff and 0 C a 1 us ramp to 3.6 V sets the latch before the core conducts, so the monitor starts it with a second injection. Every device is a 3.3 V MOS (sg13_hv), an npn13G2, an rhigh resistor or a cap_cmim of the kit.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the reference manual: pins, operating conditions, electrical characteristics over the corners, start-up, enable, trim and the sinks, application notes, the layout and the real-number model, with typical performance curves. [doc/design_review.rst](doc/design_review.rst) keeps the review of the plan and its findings, and [doc/failures.rst](doc/failures.rst) the design failures with their causes and fixes.

R2 has 147 fixed units ru, the unit of R1, and six binary segments of 1 to 32 trim units rt next to Q3. rt is nine 1 um pieces, three in series by three in parallel, 0.935 ru in all, which sets the step near 0.26%. It has nine times the area of ru, so that the 31 to 32 carry, which swaps 63 units, stays below 0.3% under resistor mismatch, and the same width, so that width bias moves both alike.

## Results

Worst figure of each row over the corners (tt, ss, ff), the conditions of its bench and, where a row says so, mismatch samples, as the whole CI runs of 9fb770d and a430a15 printed them (both the same, on the circuit of c1c92a2): `.ci/run` on a clean clone with an empty HOME, 2026-12-27, in which both configurations ended SIGNOFF PASS with all four planted faults caught. Every figure comes from the whole circuit with coab_core extracted from its layout (build/pex/coab_core.spice, see Layout) and the other four blocks from their SPICE netlists, except the two model rows, which compare the real-number model with that circuit or judge the model itself. The stretch rows are goals beyond the limits, and the noise stretch goal is missed. The drawn core's own configuration, `signoff run signoff/coab_core.toml` in the same run, reported no DRC error, an LVS match and core_vref within its limits at every corner (1.0254 to 1.0274 V).

signoff's own table, build/signoff/coab/spec/table.md, says "met on the schematic" for every row, because a configuration of kind models labels its rows so whatever netlist its [[cell]] entry gives. What a row simulated is in the cells.spice of each of its runs (build/signoff/coab/spec/BENCH/WHERE/cells.spice), whose second line reads "coab_core, extracted by the project" in every run of signoff/coab.toml that simulates the core (126 of 126 in the CI runs of 9fb770d and a430a15; the 100 runs of the offset bench simulate the amplifier alone). The Core column below says the same.

| Row | What | Limit | Worst | Where | Status | Core |
|---|---|---|---|---|---|---|
| vref_typical | VREF, mid trim code, typical | at least 0.98, at most 1.1 V | 1.025 V | tt | met | extracted |
| sink100_typical | 100 nA sink at 0.8 V, typical | at least 90, at most 110 nA | 100.5 nA | tt | met | extracted |
| sink200_typical | 200 nA sink at 0.8 V, typical | at least 180, at most 220 nA | 201 nA | tt | met | extracted |
| vref_corners | VREF, mid trim code, every corner | at least 0.95, at most 1.13 V | 1.025 V | tt | met | extracted |
| sink100_corners | 100 nA sink at 0.8 V, every corner | at least 55, at most 200 nA | 68.55 nA | ss | met | extracted |
| sink200_corners | 200 nA sink at 0.8 V, every corner | at least 110, at most 400 nA | 137.1 nA | ss | met | extracted |
| vref_trimmed | VREF after the 27 C trim, distance from its target | at most 0.15 % | 0.1067% | ff | met | extracted |
| supply_current | supply current, enabled, delivered bias excluded | at most 3 uA | 0.805 uA | tt | met | extracted |
| startup_leakage | settled start-up branch current | at most 2 nA | 0.03257 nA | ff | met | extracted |
| settle_after_ramp | VREF within 1% of final, from VDD passing 2.0 V | at most 500 us | 296.3 us | ff ramp=1m vdd=3.3 | met | extracted |
| settle_after_enable | VREF within 1% of final, from the enable edge | at most 500 us | 202.5 us | ss ramp=1u vdd=3.3 | met | extracted |
| second_pulse | start-up pulses after the first, per power-up or enable | at most 0 | 0 | tt ramp=1u vdd=3.3 | met | extracted |
| loop_stability | phase margin of the core loop | at least 45 deg | 88.77 deg | ss | met | extracted |
| tempco | box-method coefficient, 0 to 70 C, after a 27 C trim | at most 80 ppm/C | 3.395 ppm/C | ss | met | extracted |
| trim_span_low | trim span below the mid code | at least 8 % | 8.429% | ss temp=27 | met | extracted |
| trim_span_high | trim span above the mid code | at least 8 % | 8.165% | ss temp=27 | met | extracted |
| trim_step | largest trim step | at most 0.3 % | 0.2643% | tt temp=27 | met | extracted |
| line_regulation | VREF change over 2.0 to 3.6 V | at most 0.3 %/V | 0.007726 %/V | ff | met | extracted |
| sink100_compliance | 100 nA sink, 0.4 to 1.4 V, against its value at 0.8 V | at most 1 % | 0.04671% | ss vdd=2.0 | met | extracted |
| sink200_compliance | 200 nA sink, 0.4 to 1.4 V, against its value at 0.8 V | at most 1 % | 0.04668% | ss vdd=2.0 | met | extracted |
| noise_stretch | VREF noise, 1 Hz to 10 kHz, from .noise | at most 100 uVrms | 195.1 uVrms | tt | missed (stretch, not a limit) | extracted |
| model_agreement | model VREF against the transistors at 0, 27 and 70 C, codes 0, 32 and 63 | at most 1.5 mV | 0.02982 mV | ss | met | model against extracted |
| restart_after_dip | VREF within 1% of final after a 10 ms sag to 0 to 1.5 V with a 1 us return, from VDD passing 2.0 V | at most 500 us | 285.9 us | ss depth=0.0 rise=1u vdd=3.3 | met | extracted |
| restart_after_slow_dip | the same with returns over 100 us, 1 ms and 10 ms | at most 500 us | 324.6 us | ss depth=0.0 rise=1m vdd=3.3 | met | extracted |
| survivor_injection | start-up injections after a sag that left the core at least half its current | at most 0 | 0 | tt depth=0.0 rise=1u vdd=3.3 | met | extracted |
| survivor_vref | VREF deviation after the return of such a sag, where VREF also held through it | at most 2 % | 1.898% | ff depth=1.5 rise=1u vdd=3.3 | met | extracted |
| survivor_vref_all | VREF deviation after the return of every sag that left the core at least half its current | at most 2 % | 1.898% | ff depth=1.5 rise=1u vdd=3.3 | met, with no survivor at 1.0 V (below) | extracted |
| settle_low_supply | VREF within 1% of final after a power-up to 2.0 V | at most 500 us | 331 us | ff ramp=1u vdd=2.0 | met | extracted |
| settle_hot_supply | the same at ss and 70 C, passives at wcs | at most 500 us | 375.6 us | ss ramp=1u temp=70 vdd=2.0 | met | extracted |
| startup_overshoot | VREF peak above final after a power-up or an enable | at most 10 % | 2.507% | ff ramp=1m vdd=2.0 | met | extracted |
| short_enable | VREF within 1% of final after en is low for 50 ns | at most 500 us | 166.6 us | ss ramp=1u vdd=3.3 | met | extracted |
| loop_step | core current overshoot after a small step into vgp | at most 23 % | 9.949% | tt | met | extracted |
| vref_psrr | VREF supply rejection, least from 1 Hz to 1 MHz | at least 30 dB | 37.57 dB | ff | met | extracted |
| trim_covers_mismatch | untrimmed VREF error as a share of the trim span on its side, mean and 3 sigma | at least -100, at most 100 % | 51.67% | tt temp=27, 3sigma of 30 samples | met | extracted |
| trim_step_mismatch | largest trim step of each mismatch sample, carries included | at most 0.3 % | 0.2817% | tt temp=27 sample 6 | met | extracted |
| tempco_stretch | box-method coefficient, stretch | at most 40 ppm/C | 3.395 ppm/C | ss | met (stretch) | extracted |
| tempco_mismatch | box-method coefficient of each mismatch sample after its own 27 C trim | at most 80 ppm/C | 34.01 ppm/C | tt temp=27 sample 12 | met | extracted |
| tempco_mismatch_yield | the same, mean and 3 sigma | at most 40 ppm/C | 35.45 ppm/C | tt temp=27, 3sigma of 30 samples | met | extracted |
| amplifier_offset | input offset of coab_ota alone, biased as in the core, sigma | at most 0.37 mV | 0.3344 mV | tt, sigma of 100 samples | met | schematic (amplifier alone) |
| vref_trimmed_mismatch | VREF of each mismatch sample after its 27 C trim, distance from the target | at most 0.15 % | 0.1258% | tt temp=27 sample 29 | met | extracted |
| model_trim_step | largest step of the model's VREF between adjacent trim codes at 27 C | at most 0.3 % | 0.2642% | tt | met | model |
| core_vref | VREF, mid trim code, whole circuit with the drawn core extracted (signoff/coab_core.toml) | at least 0.95, at most 1.13 V | 1.025 V | tt (1.0254 to 1.0274 V over tt, ss, ff) | met | extracted |

The mismatch rows run 30 samples (seed 1), and the mismatch bench trims each sample and sweeps it over temperature as well, for tempco_mismatch, tempco_mismatch_yield and vref_trimmed_mismatch. amplifier_offset runs the amplifier alone (bench/offset.sp) over 100 samples. Outside CI, `make mc SEED=7 SAMPLES=100` on the extracted core gave the trimmed coefficient a mean of 12.2 ppm/C, a sigma of 8.6 and a mean plus 3 sigma of 37.9 ppm/C over 98 of its samples, with the worst at 37.8 ppm/C; the design review (Trimmed coefficient under mismatch) has the run, the two samples that gave no figure, and the contribution of each device group (`make contribution`). Outside CI, `make mc SEED=7 SAMPLES=100` on the schematic, before the core was drawn, gave 60.2% for trim_covers_mismatch (mean plus 3 sigma of 100 samples) and 0.2833% for trim_step_mismatch; the design review has the run. `make mc SEED=7 JOBS=4` on a fresh clone of 5417beb, with the extracted core and before the mismatch bench swept temperature, ran all 30 samples in 25 minutes. Its untrimmed error, mean and 3 sigma, reached 58.6% of the trim span on the low side, and its largest trim step was 0.286%. Three of its samples (2, 4 and 19) took the fallback of one operating point a code (see the design failures).

A sag to 1.0 V with a 1 us fall takes the drawn core's current down to 0.8% at tt and 3.9% at ff for 4 to 15 us, because the wiring of the cascode gate vcp lags the fall. The core comes back by itself without an injection and ends the sag at the schematic's share of its current (79% at tt), but no run at 1.0 V counts as a survivor, so survivor_vref_all holds nothing at that depth. A core that runs through such a sag brings VREF back about 11 to 13% low after the return, on the schematic too, because VREF cannot stay above a 1.0 V supply. The design review (T4) has the runs.

signoff/pending holds the tool row magic_netlist (see Layout) and one row for each configuration not built yet: coab_ota, coab_trim, coab_bank, coab_ctrl and the macro coab_macro. Their locked limits are already in signoff/, and each will be signed off once its block is drawn.

## Layout

![Layout of coab_core](doc/coab_core_layout.png)

Only coab_core is drawn, 346.5 by 360.0 um (124,740 um², the area that the sign-off reports); the amplifier, trim switches, bias bank and control are simulated from their schematics. `layout/coab_core.py` draws it in Python on KLayout's `klayout` module, because KLayout has no Tcl, placing the kit's PCells of the library SG13_dev one at a time (rhigh, the MOS devices, the ties, cap_cmim and the via stacks) and the kit's npn13G2 cell from sg13g2_pr.gds. Nets run on one Metal2 track each in four horizontal channels between the device tiers, with Metal3 stubs from the terminals and Metal3 trunks at the left edge for nets that cross tiers. There is no general router.

| Part | Arrangement |
|---|---|
| npn array | 9 by 8 units in a ring of dummies, every dummy terminal on vss. Q1 holds rows 2 to 5 of the centre column, with dummies above and below it. Q2 and Q3 (32 units each) share the other columns as checkerboards mirrored about the centre column, so the three centroids fall on the array's centre. A ptap ring surrounds the array. |
| R1 and R2 | Two rows of 83 units of 1 by 19.4 um (166: R1 19, the fixed part of R2 147), one serpentine with the R1 units spread evenly along it. R1 links use the inner track on each side and R2 links the outer one, and every pad is wired out to the outer track, so that both see the same contacts and metal. One dummy at each end of every row. |
| Trim units | Seven rows of nine units (63, the segments of 1 to 32 units), each unit nine pieces 1 um wide in three strings of three, a dummy at each end of every row, unit ends on Metal2 buses. |
| Mirror | One row between n-well tie columns: two units of the amplifier's tail (itail), two of its bias (inb) and one of the bank's cascode bias (ibcas), bias units of 0.5/24 um each in the column of a full unit, a dummy, legs a, b, out and the bank reference k in 1/48 um units interdigitated as abokkoba, a tie column, abokkoba again, a dummy, then the cascode bias unit (np), a third inb unit and two more itail units. The bias units stand at the head of the tier, so their drains meet the cascode row without a long stub beside vgp. Ties also run along the tier's foot and head, and the n-well continues under the channels on either side of the cascode row above, which follows the same order with a gap where a leg has no cascode. |
| Start-up | Its MOS devices to the right of the mirror and cascode rows; the six 0.3/200 um delay devices, the bias devices and the MIM capacitors (latch, monitor, detector) in the top tier, about 100 um from the npn array. The start-up nets have their Metal3 trunks right of the n-channel logic, and the latch and detector nets (isense, q, qb) a free track on each side. |

`make layout` writes build/gds/coab_core.gds and the picture above. `make extract` runs Magic's extraction through `signoff extract` (configuration layout/magic.toml), then `scripts/extracted.tcl`, which writes the netlist that both configurations simulate, build/pex/coab_core.spice, named by the key `extracted` of their [[cell]] entry. The sign-off's pex check matches it to the schematic and to Magic's capacitance. The script makes five changes to Magic's netlist.

- Magic gives every rhigh body a node that no device terminal reaches, with the body's capacitance on it and 1e15 ohm to ground, 751 such nodes in all. With them the main bench at tt had not finished after 25 minutes, against 25 s on the schematic. Each body node is joined to the net that it couples to most apart from vss, which must be a terminal of a resistor, and a body with no such coupling to vss. Capacitors that a join shorts are dropped.
- Magic's capacitance from each body to vss (1664.8 fF, about 2.2 fF for a 1 by 19.4 um unit) is dropped, because the kit's rhigh model carries the body's area and perimeter capacitance to its bulk (2.9 fF for the same unit). With both, the resistor nodes carried that capacitance twice. The netlist keeps 2462.8 fF of Magic's 4371.1 fF.
- Capacitors in parallel are merged, 6017 into 3388, which took 17% off the main bench.
- Dummies with every terminal on one net (42 npn13G2, 18 rhigh and 4 PMOS) are dropped, as LVS drops them. With them in the netlist no operating point of the whole circuit converged.
- Self-heating is switched off on every npn13G2 (selft=0), as in the schematic, because Magic writes only an instance's geometry. With it on, the operating point of one mismatch sample in 30 did not converge.

This departure from Magic's own netlist stands on the pending list as a tool row.

DRC is the kit's KLayout deck as `signoff run` runs it, in three passes: the front-end and back-end passes of ihp-sg13g2.drc and the maximal deck sg13g2_maximal.drc. The two rules that the specification names are in it. LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) is in the front-end pass, and the wide-line spacing is M1.e and M1.f on Metal1, M2.e to M5.f on Metal2 to Metal5, and TM2.bR on TopMetal2, in the back-end pass. In the CI run of c1c92a2 (`signoff run signoff/coab_core.toml`) all three passes found no error in coab_core, and LVS matched it to its schematic.

## Model

model/coab.sv is a real-number SystemVerilog model of the whole circuit, whose ports, equations and parameters the datasheet gives. The model bench (scripts/model.tcl, `make model CORNER=tt`) characterises the npn groups, R1, R2 with each trim segment and the amplifier at the corner, takes the start-up delays from the startup deck and the supply current from its own settled run, runs the model in Icarus and compares it with the whole circuit on transistors at 0, 27 and 70 C, at codes 0, 32 and 63. The transistors run once settled at the corner's temperature with a code sweep, then in dc temperature sweeps a degree a step out to the other two temperatures, with a code sweep at each. The bench took 221 s of CPU a corner in the CI run of c1c92a2, and the model agrees with the transistors within 0.03 mV at every corner. The bench model_trim runs the same characterisation and the model at 27 C alone, in about 6 s, and the own row model_trim_step holds the model's largest trim step to 0.3%. The planted fault trim_bits_swapped, which swaps the drivers of trim bits 3 and 4 in coab_trim, moves that step to 3.95 to 3.96% at tt, ss and ff and fails the row.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, tclsh 8.6, Icarus Verilog 13 (`iverilog`, `vvp`) for the model, KLayout's Python module in `$PYTHON_EXE` for the layout, gnuplot from Debian's gnuplot-nox for `make datasheet`, and the sign-off command `signoff`, which runs the benches at the corners and holds every figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

```
make sim                          # the whole circuit at typical, main bench, core from its schematic
make sim CORNER=ss VDD=2.0 TEMP=0 # the same at another corner
make layout                       # build/gds/coab_core.gds and doc/coab_core_layout.png
make extract                      # build/pex/coab_core.spice, the extracted core that the sign-off simulates
make pex-sim CORNER=ss VDD=2.0 TEMP=0   # the main bench with the extracted core
make model CORNER=ss              # the real-number model against the transistors at one corner
make datasheet                    # the typical performance curves in doc/plots, about 7 minutes
make mc SEED=7 JOBS=4             # mismatch bench, 30 samples from seed 7 on 4 cores
make contribution JOBS=4          # the mismatch bench with one device group's mismatch on at a time, on the schematics
make unit                         # tests of the measurement scripts and the model's own testbench
make test                         # unit tests, then signoff run on every configuration, then the pending list
make crossings                    # the shortest bench of each block at every crossing, then a table of the figures
make crossings CROSSING=tt_70c CROSSING_BENCHES="main loop"   # some benches at one crossing
```

`make sim` prints the figures of the main bench and fails only when the bench did not run (a crashed deck, a failed post or no figure line). It ignores the exit status of `signoff sim`, which at a corner other than tt counts the misses of the rows that hold at tt alone. The verdicts of the rows are still printed, and the log is build/sim.log.

`make crossings` is not part of CI. It runs the benches main, idle, startup (1 us ramp), loop, trim, sinks, linereg and dip (sag to 0.4 V, 1 ms return) at each corner of bench/crossings.toml, at that corner's supply and temperature. The configuration includes signoff/coab.toml and adds the crossings below. Each run's log is in build/crossings/CROSSING/, and the table marks a bench that did not run as failed.

| Crossing | MOS | Temperature | Supply | rhigh, cap_cmim, npn13G2 |
|---|---|---|---|---|
| ss_0c_2v0_bcs | ss | 0 C | 2.0 V | bcs |
| ff_70c_2v0_wcs | ff | 70 C | 2.0 V | wcs |
| ff_70c_3v6_wcs | ff | 70 C | 3.6 V | wcs |
| ss_0c_3v6_bcs | ss | 0 C | 3.6 V | bcs |
| tt_0c | tt | 0 C | 3.3 V | typical |
| tt_70c | tt | 70 C | 3.3 V | typical |
| ss_70c_2v0_wcs | ss | 70 C | 2.0 V | wcs |

## CI

`make test` is what CI runs (`.ci/run`): the unit tests, the layout and its extraction, then `signoff run` on both configurations with their planted faults, then the pending list. The last whole `.ci/run`, of a430a15 (the circuit of c1c92a2) on a clean clone with an empty HOME, 2026-12-27, took 22.0 minutes on 8 cores and 128.0 CPU-minutes, the user and system time of every process under it as the shell's `time` counted them, and printed the same figures as the run of 9fb770d before it (20.5 minutes, 121.3 CPU-minutes). That is within the project's budget of 150 CPU-minutes and 25 minutes on 8 cores, and 8 CPU-minutes and 2 minutes over the 120 CPU-minutes and 20 minutes at which the sign-off aims, so that the drawn blocks still fit. The whole `.ci/run` of c1c92a2 earlier that day took 27.5 minutes and 163.4 CPU-minutes, over both. The machine was slower at that run: the same `.ci/run` of 182d47f, the circuit before this release, run right after it on the same machine, took 26.7 minutes and 160.4 CPU-minutes, against 17.6 minutes and 106 CPU-minutes for the same benches (514fc44) the day before. This release's own cost is the four new rows (settle_hot_supply, vref_psrr, tempco_mismatch_yield and amplifier_offset), about 6 CPU-minutes on that day's machine; its benches took 144.5 CPU-minutes of spec runs against 146.5 for 182d47f.

The table sums the bench runs of the two runs of 2026-12-27. Each run's CPU time is taken from the first to the last file time of its run folder, one thread a run.

| Bench | Runs | CPU-minutes, 182d47f | CPU-minutes, c1c92a2 | Seconds a run, c1c92a2 |
|---|---|---|---|---|
| dip | 48 | 55.9 | 54.2 | 68 |
| mismatch | 30 | 29.8 | 32.9 | 66 |
| startup | 12 before, 14 now | 28.8 | 26.4 | 113 |
| model | 3 | 10.1 | 11.0 | 221 |
| main, idle, loop, loopstep, trim, linereg, sinks, noise, tempco, model_trim | 28 | 21.9 | 17.9 | 7 to 70 |
| psrr | 3 | | 1.1 | 23 |
| offset (the amplifier alone) | 100 | | 0.9 | 0.5 |
| the three circuit faults (idle, dip, model_trim) | 18 | 13.8 | 16.0 | 16 to 76 |
| core, in signoff/coab_core.toml | 3 | 1.4 | 1.3 | 26 |

signoff gives each planted fault an equal share of the cores, so the twelve dip runs of monitor_reset_tied run two at a time. What the lean sign-off cut, and what each cut moved, is in the design review (Lean sign-off).

## Contents

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level `coab` |
| bench/ | ngspice decks, one a bench, the model's characterisation decks, and the crossings and datasheet configurations |
| scripts/ | Tcl measurements, the two-pass runner, the transient runner (repeats a stalled run at finer tolerances, then on a finer grid), the seeded runner (one settled run, then dc sweeps over the trim codes or temperature), the tempco bench, the model bench and the collector of the datasheet curves |
| model/ | the real-number SystemVerilog model and its self-checking testbench |
| layout/ | the layout script of coab_core, its picture script and the configuration that extracts it |
| tests/ | tcltest tests, the helper that writes their rawfiles (tests/rawfile.tcl), their inputs in tests/cases/, the planted faults in tests/faults/ |
| signoff/ | the locked limits, including those of the blocks still to draw, the two configurations and the pending list |
| doc/ | the datasheet, the design review, the design failures, the layout picture, and the typical performance curves with the gnuplot script that draws them (doc/plots/) |
