# Coab

Coab is a nanopower bandgap reference and bias generator for IHP SG13G2. It gives a trimmed reference near 1.025 V and two cascoded bias sinks of 100 nA and 200 nA, runs from a 2.0 to 3.6 V battery over 0 to 70 C, and draws about 0.67 uA (idle bench at tt, extracted core, in the whole sign-off of 2026-12-26). Its start-up injects current into the core mirror once, then latches its detector off, so the settled start-up branch carries leakage only. An alive monitor reads the mirror current and restarts a core that a supply sag has left dead, however slowly the supply comes back, while a core that runs through a sag sees no injection. Every device is a 3.3 V MOS (sg13_hv), an npn13G2, an rhigh resistor or a cap_cmim of the kit.

```
                                   vdd
  en, pd ──► coab_ctrl ──► on, on_b │
                              │     │
      ┌───────────────────────▼─────▼───────────────────────────────┐
      │ coab_core                                                    │
      │  cascoded pmos mirror on vgp/vcp: legs a, b, out, itail,    │
      │  inb, ibank, ibcas                                           │
      │   a: Q1 (4 units)   b: R1 + Q2 (32 units)   out: R2 + Q3 (32)│──► vref
      │  start-up: detector, latch, injector, alive monitor (vss_su) │
      └───┬──────┬──────────┬─────────────┬──────────────────┬──────┘
          va     vb      itail, inb     t0..t6          ibank, ibcas
          │      │        isense          │                   │
      ┌───▼──────▼──────────▼───┐   ┌─────▼─────┐       ┌─────▼─────┐
      │ coab_ota, folded cascode│   │ coab_trim │◄─trim │ coab_bank │──► ibn100, ibn200
      │ drives vgp              │   └───────────┘ [5:0] └───────────┘
      └─────────────────────────┘
```

![Layout of coab_core](doc/coab_core_layout.png)

The drawn core, coab_core, is 344.9 by 326.0 um (112,440 um², the area that the sign-off reports). From the bottom: the npn array, R1 with the fixed part of R2, and the trim units; the mirror row with its cascode row above it; the start-up logic to the right of the mirror; the long start-up devices and the four MIM capacitors at the top. The picture is written by `make layout`.

The amplifier holds node A (Q1) at node B (R1 over Q2, one eighth of Q1's current density), so R1 carries delta-VBE/R1 and VREF = VBE3 + (R2/R1) delta-VBE. R2 has 147 fixed units ru, the unit of R1, and six binary segments of 1 to 32 trim units rt next to Q3. rt is nine 1 um pieces, three in series by three in parallel, 0.935 ru in all, which sets the step near 0.26%. It has nine times the area of ru, so that the 31 to 32 carry, which swaps 63 units, stays below 0.3% under resistor mismatch, and the same width, so that width bias moves both alike. A high trim bit leaves its segment in, so VREF rises with the code, and code 32 is the untrimmed mid code. The sinks mirror the core current, so they are PTAT over rhigh.

The start-up holds the core's zero-current state off. At power-up, at every enable and after a sag that stops the core, the latch is reset, an injector pulls vgp down while a diode of 16 mirror units is switched onto it, and a 0.3/100 um PMOS feeds the amplifier's bias node inb. The latch sets, and the injection ends, once the detector sees the amplifier's tail conduct through two sense devices, one on each input. The alive monitor holds rr on 1 pF: a PMOS copy of the mirror keeps it at vdd while the core carries current, and during a sag it follows the supply down, because the compensation capacitor holds vgp a gate drive below vdd. When the supply comes back and rr is still a PMOS threshold below it, dead asserts after a delay of tens of microseconds and resets the latch and the detector; a core that ran through the sag lifts rr before that.

## Results

Worst figure of each row over the corners (tt, ss, ff), the conditions of its bench and, where a row says so, mismatch samples, as the whole sign-off printed them: `signoff run signoff/coab.toml` under `.ci/run` on a clean clone of the commit that added the 28 C check of the tempco bench, 2026-12-26. Every figure comes from the whole circuit with coab_core extracted from its layout (build/pex/coab_core.spice, see Layout) and the other four blocks from their SPICE netlists. The stretch rows are goals beyond the limits; the noise stretch goal is missed. The drawn core's own configuration, `signoff run signoff/coab_core.toml` in the same run, reported no DRC error, an LVS match and core_vref within its limits at every corner (1.0254 to 1.0272 V), and ended SIGNOFF PASS.

| Row | What | Limit | Worst | Where | Status | Core |
|---|---|---|---|---|---|---|
| vref_typical | VREF, mid trim code, typical | at least 0.98, at most 1.1 V | 1.025 V | tt | met | extracted |
| sink100_typical | 100 nA sink at 0.8 V, typical | at least 90, at most 110 nA | 100.5 nA | tt | met | extracted |
| sink200_typical | 200 nA sink at 0.8 V, typical | at least 180, at most 220 nA | 201 nA | tt | met | extracted |
| vref_corners | VREF, mid trim code, every corner | at least 0.95, at most 1.13 V | 1.025 V | tt | met | extracted |
| sink100_corners | 100 nA sink at 0.8 V, every corner | at least 55, at most 200 nA | 68.55 nA | ss | met | extracted |
| sink200_corners | 200 nA sink at 0.8 V, every corner | at least 110, at most 400 nA | 137.1 nA | ss | met | extracted |
| vref_trimmed | VREF after the 27 C trim, distance from its target | at most 0.15 % | 0.09995% | ff | met | extracted |
| supply_current | supply current, enabled, delivered bias excluded | at most 3 uA | 0.6692 uA | tt | met | extracted |
| startup_leakage | settled start-up branch current | at most 2 nA | 0.03297 nA | ff | met | extracted |
| settle_after_ramp | VREF within 1% of final, from VDD passing 2.0 V | at most 500 us | 287.6 us | ff ramp=1m vdd=3.3 | met | extracted |
| settle_after_enable | VREF within 1% of final, from the enable edge | at most 500 us | 214.6 us | ss ramp=1m vdd=3.3 | met | extracted |
| second_pulse | start-up pulses after the first, per power-up or enable | at most 0 | 0 | tt ramp=1u vdd=3.3 | met | extracted |
| loop_stability | phase margin of the core loop | at least 45 deg | 88.67 deg | ss | met | extracted |
| tempco | box-method coefficient, 0 to 70 C, after a 27 C trim | at most 80 ppm/C | 3.544 ppm/C | ss | met | extracted |
| trim_span_low | trim span below the mid code | at least 8 % | 8.429% | ss temp=27 | met | extracted |
| trim_span_high | trim span above the mid code | at least 8 % | 8.165% | ss temp=27 | met | extracted |
| trim_step | largest trim step | at most 0.3 % | 0.2643% | tt temp=27 | met | extracted |
| line_regulation | VREF change over 2.0 to 3.6 V | at most 0.3 %/V | 0.01326 %/V | ff | met | extracted |
| sink100_compliance | 100 nA sink, 0.4 to 1.4 V, against its value at 0.8 V | at most 1 % | 0.05543% | ss vdd=2.0 | met | extracted |
| sink200_compliance | 200 nA sink, 0.4 to 1.4 V, against its value at 0.8 V | at most 1 % | 0.0554% | ss vdd=2.0 | met | extracted |
| noise_stretch | VREF noise, 1 Hz to 10 kHz, from .noise | at most 100 uVrms | 283.3 uVrms | tt | missed (stretch, not a limit) | extracted |
| model_agreement | model VREF against the transistors at 0, 27 and 70 C | at most 1.5 mV | none | none | pending: the model is not built yet | none |
| restart_after_dip | VREF within 1% of final after a 10 ms sag to 0 to 1.5 V with a 1 us return, from VDD passing 2.0 V | at most 500 us | 294.9 us | ss depth=0.0 rise=1u vdd=3.3 | met | extracted |
| restart_after_slow_dip | the same with returns over 100 us, 1 ms and 10 ms | at most 500 us | 346.6 us | ss depth=0.0 rise=1m vdd=3.3 | met | extracted |
| survivor_injection | start-up injections after a sag that left the core at least half its current | at most 0 | 0 | tt depth=0.0 rise=1u vdd=3.3 | met | extracted |
| survivor_vref | VREF deviation after the return of such a sag, where VREF also held through it | at most 2 % | 0% | tt depth=0.0 rise=1u vdd=3.3 | met | extracted |
| survivor_vref_all | VREF deviation after the return of every sag that left the core at least half its current | at most 2 % | 0% | tt depth=0.0 rise=1u vdd=3.3 | met | extracted |
| settle_low_supply | VREF within 1% of final after a power-up to 2.0 V | at most 500 us | 454.4 us | ss ramp=1u vdd=2.0 | met | extracted |
| startup_overshoot | VREF peak above final after a power-up or an enable | at most 10 % | 6.347% | ss ramp=1m vdd=3.3 | met | extracted |
| short_enable | VREF within 1% of final after en is low for 50 ns | at most 500 us | 182.7 us | ss ramp=1m vdd=3.3 | met | extracted |
| loop_step | core current overshoot after a small step into vgp | at most 23 % | 6.554% | ff | met | extracted |
| trim_covers_mismatch | untrimmed VREF error as a share of the trim span on its side, mean and 3 sigma | at least -100, at most 100 % | 51.61% | tt temp=27, 3sigma of 30 samples | met | extracted |
| trim_step_mismatch | largest trim step of each mismatch sample, carries included | at most 0.3 % | 0.2847% | tt temp=27 sample 12 | met | extracted |
| tempco_stretch | box-method coefficient, stretch | at most 40 ppm/C | 3.544 ppm/C | ss | met (stretch) | extracted |
| tempco_mismatch | box-method coefficient of each mismatch sample after its own 27 C trim | at most 80 ppm/C | 69.44 ppm/C | tt sample 14 | met | extracted |
| vref_trimmed_mismatch | VREF of each mismatch sample after its 27 C trim, distance from the target | at most 0.15 % | 0.1354% | tt sample 11 | met | extracted |
| core_vref | VREF, mid trim code, whole circuit with the drawn core extracted (signoff/coab_core.toml) | at least 0.95, at most 1.13 V | 1.025 V | tt (1.0254 to 1.0272 V over tt, ss, ff) | met | extracted |

The mismatch rows run 30 samples (seed 1). Outside CI, `make mc SEED=7 SAMPLES=100` on the schematic, before the core was drawn, gave 60.2% for trim_covers_mismatch (mean plus 3 sigma of 100 samples) and 0.2833% for trim_step_mismatch; the design review has the run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 2.0 to 3.6 V battery, ground and substrate |
| en | input, vdd level | enable, active high |
| pd | input, vdd level | power-down, active high, overrides en |
| trim0 to trim5 | input, vdd level | R2 trim code, 32 is the mid code |
| vref | output | reference, for a high-impedance load of up to 5 pF |
| ibn100, ibn200 | output | current sinks, compliant from 0.4 to 1.4 V |

Logic gates (control, trim inverters, start-up latch) see the full supply, up to 3.6 V, above the 3.3 V rating of the sg13_hv devices in the kit's process specification. Analog gates stay below 3.3 V.

## Layout

Only coab_core is drawn; the amplifier, trim switches, bias bank and control are simulated from their schematics. `layout/coab_core.py` draws it in Python on KLayout's `klayout` module, because KLayout has no Tcl, placing the kit's PCells of the library SG13_dev one at a time (rhigh, the MOS devices, the ties, cap_cmim and the via stacks) and the kit's npn13G2 cell from sg13g2_pr.gds. Nets run on one Metal2 track each in four horizontal channels between the device tiers, with Metal3 stubs from the terminals and Metal3 trunks at the left edge for nets that cross tiers. There is no general router.

| Part | Arrangement |
|---|---|
| npn array | 9 by 8 units in a ring of dummies, every dummy terminal on vss. Q1 holds rows 2 to 5 of the centre column, with dummies above and below it. Q2 and Q3 (32 units each) share the other columns as checkerboards mirrored about the centre column, so the three centroids fall on the array's centre. A ptap ring surrounds the array. |
| R1 and R2 | Two rows of 83 units of 1 by 19.4 um (166: R1 19, the fixed part of R2 147), one serpentine with the R1 units spread evenly along it. R1 links use the inner track on each side and R2 links the outer one, and every pad is wired out to the outer track, so that both see the same contacts and metal. One dummy at each end of every row. |
| Trim units | Seven rows of nine units (63, the segments of 1 to 32 units), each unit nine pieces 1 um wide in three strings of three, a dummy at each end of every row, unit ends on Metal2 buses. |
| Mirror | One row of 1/16 um units: a dummy, a unit each of the amplifier's tail (itail), its bias (inb) and the bank's cascode bias (ibcas), then legs a, b, out and the bank reference k interdigitated as abokkobaabokkoba, then the cascode bias unit (np), a second inb and itail unit, and a dummy. The cascode row above follows the same order, with a gap where a leg has no cascode. |
| Start-up | Its MOS devices to the right of the mirror and cascode rows; the six 0.3/200 um delay devices, the bias devices and the MIM capacitors (latch, monitor, detector) in the top tier, about 100 um from the npn array. The start-up nets have their Metal3 trunks right of the n-channel logic, and the latch and detector nets (isense, q, qb) a free track on each side. |

`make layout` writes build/gds/coab_core.gds and the picture above. `make extract` runs Magic's extraction through `signoff extract` (configuration layout/magic.toml), then `scripts/extracted.tcl`, which writes the netlist that both configurations simulate, build/pex/coab_core.spice, named by the key `extracted` of their [[cell]] entry. The sign-off's pex check matches it to the schematic and to Magic's capacitance. The script makes three changes to Magic's netlist.

- Magic gives every rhigh body a node that no device terminal reaches, with the body's capacitance on it and 1e15 ohm to ground, 751 such nodes in all. With them the main bench at tt had not finished after 25 minutes, against 25 s on the schematic. Each body node is joined to the net that it couples to most apart from vss, which must be a terminal of a resistor, and a body with no such coupling to vss. Capacitors that a join shorts are dropped. The kit's rhigh model also carries each body's area and perimeter capacitance, so the bodies' capacitance to the substrate is counted twice.
- Dummies with every terminal on one net (42 npn13G2, 18 rhigh and 4 PMOS) are dropped, as LVS drops them. With them in the netlist no operating point of the whole circuit converged.
- Self-heating is switched off on every npn13G2 (selft=0), as in the schematic, because Magic writes only an instance's geometry. With it on, the operating point of one mismatch sample in 30 did not converge.

This departure from Magic's own netlist stands on the pending list as a tool row.

DRC is the kit's KLayout deck as `signoff run` runs it, in three passes: the front-end and back-end passes of ihp-sg13g2.drc and the maximal deck sg13g2_maximal.drc. The two rules that the specification names are in it. LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) is in the front-end pass, and the wide-line spacing is M1.e and M1.f on Metal1, M2.e to M5.f on Metal2 to Metal5, and TM2.bR on TopMetal2, in the back-end pass. In the whole sign-off of 2026-12-26 (`signoff run signoff/coab_core.toml`) all three passes found no error in coab_core, and LVS matched it to its schematic.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, tclsh 8.6 and the sign-off command `signoff`, which runs the benches at the corners and holds every figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

```
make sim                          # the whole circuit at typical, main bench, core from its schematic
make sim CORNER=ss VDD=2.0 TEMP=0 # the same at another corner
make layout                       # build/gds/coab_core.gds and doc/coab_core_layout.png
make extract                      # build/pex/coab_core.spice, the extracted core that the sign-off simulates
make pex-sim CORNER=ss VDD=2.0 TEMP=0   # the main bench with the extracted core
make mc SEED=7 JOBS=4             # mismatch bench, 30 samples from seed 7 on 4 cores
make unit                         # tests of the measurement scripts
make test                         # unit tests, then signoff run on every configuration, then the pending list
make crossings                    # the shortest bench of each block at every crossing, then a table of the figures
make crossings CROSSING=tt_70c CROSSING_BENCHES="main loop"   # some benches at one crossing
```

`make test` is what CI runs (`.ci/run`). It builds the layout, extracts it and runs both configurations. The whole run took 32 minutes on 8 cores on 2026-12-26, about 26 of them in the specification rows of signoff/coab.toml on the extracted core and 4 in its two planted faults. The tempco, trim and mismatch benches take one settled run and then dc sweeps, which brought the tempco bench from about 500 s to under 100 s a sample. CI aims at 30 minutes.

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

## Contents

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level `coab` |
| bench/ | ngspice decks, one a bench, and the crossings configuration |
| scripts/ | Tcl measurements, the two-pass runner, the transient runner (repeats a stalled run on a finer grid), the seeded runner (one settled run, then dc sweeps over the trim codes or temperature) and the tempco bench |
| layout/ | the layout script of coab_core, its picture script and the configuration that extracts it |
| tests/ | tcltest tests, their inputs in tests/cases/, the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review and design failures |
