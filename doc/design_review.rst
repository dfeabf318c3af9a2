Design review
=============

The plan was reviewed by reading it against the specification and its limits, by reviewers who took no part in it. Each finding below was then traced into the circuit and a bench. "Now" gives what the whole sign-off (``signoff run signoff/coab.toml`` under ``.ci/run`` on a clean clone, 2026-12-26) printed on the schematic at the sign-off corners (tt, ss, ff), or names the recorded run it comes from, or says that the case is not built yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 14 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Now
   * - R1
     - A trim target of 1.07 V ignores the npn's tnf of 1.5e-4 /K and leaves about 150 ppm/C.
     - Blocks tempco
     - Mid code sits at the zero-coefficient point, about 1.025 V. The target, 1.0230 V, comes from a code sweep at 0, 27 and 70 C and is stated once in ``scripts/design.tcl``.
     - tempco at tt, ss, ff
     - Coefficient 2 to 4 ppm/C after trim.
   * - R2
     - The idle and leakage rows had no bench.
     - Blocks two rows
     - Bench idle.
     - idle
     - Both rows print figures at every corner.
   * - R3
     - The start-up current could not be told apart inside the core.
     - Blocks startup_leakage
     - The core returns the start-up current through its own port vss_su, read through a 0 V source in idle. A planted fault ties off the latch's set input.
     - idle, fault latch_set_tied
     - Settled start-up current 0.064 nA at tt, 0.026 nA at ss, 0.126 nA at ff; the fault is caught. On the extracted core in the whole sign-off of this release, 0.006 nA at tt, 0.005 nA at ss and 0.033 nA at ff, and the fault is still caught.
   * - R4
     - With one Q1 and eight Q2, npn area mismatch fills the whole trim span at 3 sigma.
     - Blocks trim_covers_mismatch
     - Q1 is four instances and Q2 is 32.
     - mismatch, 30 samples
     - See the results table in the README.
   * - R5
     - During a 1 us ramp, coupling onto the detector node sets the latch before the core runs.
     - Blocks settle_after_ramp
     - 0.2 pF cap_cmim from the detector node to the start-up ground.
     - startup at 1 us
     - One start-up per ramp, VREF within 1% 250 to 331 us after VDD passes 2.0 V.
   * - R6
     - A short enable-low time leaves the detector high, so the latch sets again at once and the core stays off.
     - Blocks settle_after_enable
     - on_b discharges the detector node.
     - startup, 1 us and 1 ms toggles
     - VREF within 1% 197 to 348 us after enable rises, with one start-up each.
   * - R7
     - A core-current detector releases before the amplifier can hold the loop on a slow ramp.
     - Blocks settle_after_ramp at 1 ms
     - The detector senses a current taken from the amplifier's common source, which flows only when the input pair conducts. The tail has no cascode and the pair's well sits on its common source.
     - startup at 1 ms
     - The latch sets at 2.07 to 2.24 V with the core at 19 to 52 nA. VREF settles 401 to 447 us after VDD passes 2.0 V.
   * - R8
     - The injector stayed armed in power-down and fought the vgp pull-up.
     - Power-down current
     - Injector, leaker and their reference are gated by on.
     - startup prints pd_idd_na
     - Supply current in power-down 0.76 nA at tt, 0.69 nA at ss, 1.09 nA at ff.
   * - R9
     - Breaking the loop at vgp drops Cc and the mirror gates from the amplifier's load.
     - Misreads the margin
     - Middlebrook double injection at vgp without a DC break.
     - loop
     - Phase margin 88.4 to 90.2 degrees, crossover 10 to 16 kHz. On the extracted core in the whole sign-off of this release, 88.7 to 90.1 degrees, and the small-step check (loop_step) gives an overshoot of 6.3 to 6.6% against 23%.
   * - R10
     - 10 pF on VREF at ss leaves no time for the start-up.
     - Settling at ss
     - The VREF load is at most 5 pF, the injector moves vgp with 0.1 to 0.45 uA.
     - startup at ss
     - See R5 and R7.
   * - R11
     - The trim step window is 0.258 to 0.3%, and switch resistance spoils carries.
     - Trim rows
     - Spans and steps are shares of the mid-code VREF, smallest segment lowest, switch 0 under 0.3% of a unit at ss. The trim unit is 0.935 of the core unit, so the nominal step sits near 0.264% with both spans above 8.1% (see D2).
     - trim
     - Spans 8.16 to 8.45%, largest step 0.2634 to 0.2641%.
   * - R12
     - Logic gates see 3.6 V against a 3.3 V rating.
     - Reliability margin
     - None in this release. Analog gates stay below 3.3 V.
     - None
     - Stated in the README.
   * - R13
     - The bank's current was under-budgeted.
     - Cosmetic
     - Budget corrected.
     - idle at tt
     - Supply current 0.65 uA at tt.

Later cases
-----------

Three cases from a second reading of the plan. All three held for the plan. D1 and D2 also held for the first-cut circuit in simulation (dip and mismatch benches); D1 holds still for a slow supply return. For D3 the first-cut amplifier was already sized to 0.37 mV of offset sigma, against the plan's 1 mV, and the tempco bench under mismatch now measures the result.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 14 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Now
   * - D1
     - A supply sag to 0.4 V for 10 ms stops the core but can leave the latch set, so nothing restarts it.
     - Blocks restart
     - A 150 fF cap_cmim from vdd kicks a reset node on a fast supply rise, which empties the detector and resets the latch, so a sag that stops the core also restarts it. The project's own row restart_after_dip holds it, at sag depths of 0.4, 1.0 and 1.5 V.
     - dip
     - VREF within 1% 0 to 449 us after VDD passes 2.0 V on a 1 us return, worst at ff. Still open for a slower return: over 100 us or 1 ms the core stays off in 5 of 6 runs, all but ss at 100 us (own row restart_after_slow_dip, pending).
   * - D2
     - Resistor mismatch (1.2% a unit) makes the 31 to 32 carry step exceed 0.3% in about one part in four, and no bench looked at it. With the first trim segments, 15 of 30 samples exceeded 0.3%, up to 0.329%.
     - Trim step under mismatch
     - The trim segments use their own unit, 3 um by 57.8 um of rhigh: nine times the area of the core unit, so a third of its sigma, and 0.935 of its value, for a nominal step of 0.264%. The mismatch bench reads all 64 codes, and the project's own row trim_step_mismatch holds the largest step of each of 30 samples.
     - mismatch, 30 samples
     - Largest step 0.262 to 0.279% over the 30 samples.
   * - D3
     - Trimming out a constant amplifier offset with a PTAT trim leaves a slope, about 85 ppm/C for a 3 sigma part at 1 mV sigma.
     - Tempco under mismatch
     - The amplifier's offset sigma is 0.37 mV (input pair 40u/20u, sinks and loads sized for it), from a design-time run of the amplifier alone whose deck is not in the project. The mismatch bench also trims each sample at 27 C and sweeps it from 0 to 70 C, on operating points seeded from one settled run; the project's own rows tempco_mismatch and vref_trimmed_mismatch hold each of 30 samples to the limits of tempco and vref_trimmed.
     - mismatch, 30 samples at tt
     - Coefficient 1.5 to 56 ppm/C after each sample's own trim, trimmed VREF within 0.123% of the target.

Start-up that reads the core's state
------------------------------------

A later review of the first circuit, run at tt, ss and ff with crossings, found the cases F1 to F9. F1 to F4 changed the start-up, so its new plan was reviewed once more, by a reviewer who had only the specification and that plan, and who simulated the proposed netlists (S1 to S6).

The supply-step kick is gone. In its place an alive monitor holds the node rr on 1 pF: a PMOS copy of the mirror (two units' worth, gate vgp) lifts it to vdd while the core carries current, and during a sag the compensation capacitor holds vgp a gate drive below vdd, so the copy conducts backwards and rr follows the supply down. After the sag rr keeps the level of the sag's bottom until the core lifts it again. A reader switches once rr is a PMOS threshold below vdd, and after a delay of tens of microseconds (six long PMOS in series charging 0.94 pF) the signal dead resets the latch and empties the detector, alongside on_b. A core that ran through the sag lifts rr before the delay ends. In power-down rr is parked at vdd. The sense device is split into two halves, one on each amplifier input, so it follows the tail current whatever the pair's balance, and a 0.3/100 um PMOS feeds inb while the start-up injects, so that the amplifier is biased when the latch releases.

"Now" in this section gives what ``signoff sim`` printed on the schematic on 2026-12-25, in runs of single benches at tt, ss and ff, not a whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 14 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Now
   * - F1
     - A 10 ms sag to 0.4 V returning over 100 us to 10 ms left the core off in 7 of 9 runs; at ff a sag to 0 V with a 10 ms return too.
     - Blocks restart
     - The alive monitor in place of the kick.
     - restart_after_dip, restart_after_slow_dip (sags to 0, 0.4, 1.0 and 1.5 V, returns over 1 us to 10 ms)
     - All 48 runs restart; VREF within 1% at most 321 us after the supply passes 2.0 V (ss, 0 V, 1 ms return).
   * - F2
     - The kick reset the latch of a core that ran through a sag to 1.5 V (ff), and the injector held VREF at 0.79 V for 400 us.
     - Blocks
     - No kick; the monitor sees the core's own current.
     - survivor_injection, survivor_vref
     - No injection in any sag that left the core at least half its current; VREF within 0.83% after the return (ff, 1.5 V, 1 us return).
   * - F3
     - A power-up to 2.0 V settled in 606 to 705 us. The amplifier's bias chain (inb with about 7 pF of gates on 50 nA, then vpc and ncas) came up about 100 us after the core, which ran unregulated meanwhile, and the folding branch had no headroom at 2.0 V (F5).
     - Blocks settling at 2.0 V
     - The bias boost while armed, and the fix of F5.
     - settle_low_supply
     - 369 us worst (ss, 1 us ramp).
   * - F4
     - VREF overshot by 28% after a 1 us ramp (tt), the same chain as F3.
     - Degrades
     - The bias boost; the sense on both inputs, which releases the injector once the tail conducts.
     - startup_overshoot (from the supply passing 2.0 V, over the power-up and each enable)
     - At most 2.5% (ff, 2.0 V, 1 ms ramp).
   * - F5
     - The amplifier's NMOS cascodes sat in deep triode at 2.0 V, because the upper ones took their gate from vpc, a diode below vdd.
     - Degrades gain and headroom
     - A ground-referenced replica column (XMC6 to XMC8) biases the upper cascodes; XMC2 and its copies are shorter and XMC5 narrower. It adds 20 nA of supply current.
     - loop prints the saturation margin of every cascode, sink and load (headroom_mv)
     - At least 98 mV at tt, ss and ff, and at least 96 mV over 40 points of MOS and passive corners, 2.0 and 3.6 V, 0 and 70 C (loop deck alone).
   * - F6
     - Start-up NMOS bulks on vss_su, which extraction merges with the substrate.
     - Blocks LVS
     - Every NMOS bulk on vss; only sources on vss_su.
     - The drawn core's LVS
     - LVS of the drawn core matches its schematic (signoff/coab_core.toml).
   * - F7
     - The 3 um trim unit and the 1 um core unit drift apart with width bias, which the kit's corners leave out.
     - Risk to trim_span_high
     - The trim unit is nine 1 um pieces of 18.14 um, three in series by three in parallel, 0.9354 of the core unit at tt, ss and ff.
     - trim at every corner; recorded runs with every rhigh 0.05 um narrower and wider
     - Spans 8.16 to 8.45%, largest step 0.2643% at tt, ss and ff; with every rhigh 0.05 um narrower, spans 8.19 to 8.46% (tt, ff), 0.05 um wider 8.16 to 8.44%. Largest step over 30 mismatch samples 0.2817%.
   * - F8
     - XMk1 and XMk2 named both bank mirror units and kick devices.
     - Risk for LVS
     - The kick is gone; the monitor's resets are XMx1 and XMx2.
     - Netlist
     - Names unique.
   * - F9
     - make sim at a corner other than tt ended in a make error.
     - Usability
     - make sim passes when every run of the bench printed its figures.
     - make sim CORNER=ss VDD=2.0 TEMP=0
     - Exits 0 with the bench's figures.
   * - F10
     - A short en or pd pulse (50 ns to 10 us) at ff took 304 to 365 us to settle, against 158 us at tt, because the detector charged from zero at about 2 mV/us before the latch set.
     - Degrades
     - No change aimed at this case alone; the detector still starts from zero. With the bias boost of F3 and the sense on both inputs of F4 the tail conducts sooner after the injection starts.
     - short_enable (en low for 50 ns, 1 us and 1 ms ramps); recorded pd pulses of 1 to 100 us (below)
     - At most 160 us (ss) on the row; 99 to 190 us at the six crossings; 97 to 190 us after pd pulses of 1 to 100 us.
   * - F11
     - loop_step printed 7% overshoot of the core current with 90 degrees of phase margin, which a loop of two poles would not give.
     - Consistency of two benches
     - None needed: a pole-zero pair of the amplifier's mirror side near the crossover; the closed-loop AC response predicts the step within 0.2 points (section below).
     - loop prints cl_peak_pct beside pm_deg; loop_step
     - 7.0 to 7.2% transient, 6.9 to 7.2% from the AC response.
   * - S1
     - ss, 2.0 V: the supply falls over 10 ms to 0.4 V, holds 10 ms and returns over 10 ms. The creeping core lifted rr with the supply and the latch stayed set; VREF was 57% low 500 us after the supply passed 2.0 V.
     - Blocks restart
     - With the amplifier of F5 the case restarts. A later run found the same at ff and 3.6 V with a copy of four units' worth (recovery 2.5 ms late), so the copy is two units' worth.
     - Recorded runs, not a row: sags falling over 10 ms to 0.4 V, holding 10 ms, returning over 10 ms, in scratch decks of the final netlists (tt at 2.0 and 3.3 V, ss at 2.0, 3.3 and 3.6 V, ff at 2.0 and 3.6 V, 2 us largest step)
     - VREF within 1% by the time the supply passes 2.0 V in each run, with one injection in all but ff at 2.0 V, where the core came back by itself in time.
   * - S2
     - A 10 ms power-up at ss and 2.0 V: VREF peaks 21.7% high at a supply of 1.65 V, where the amplifier has no headroom.
     - Degrades
     - None below 2.0 V, outside the supply range; overshoot is counted from the supply passing 2.0 V, as the settling time is.
     - startup_overshoot
     - See F4.
   * - S3
     - A 1.5 V sag with a 1 us return that the core runs through: VREF 5.9 to 6.5% high for 33 to 62 us. The amplifier's folding nodes sat at 80 mV during the sag and the amplifier woke on the edge. The first circuit did the same without its kick.
     - Blocks survivor_vref
     - The fix of F5 keeps the folding branch working at 1.5 V.
     - survivor_vref
     - See F2.
   * - S4
     - The monitor's resets named like the bank's XMk1 and XMk2.
     - Cosmetic
     - Renamed XMx1 and XMx2.
     - Netlist
     - Names unique.
   * - S5
     - Sag benches stopped with 'timestep too small' on Q1a at some grids.
     - A check that cannot run fails
     - The transient benches run through scripts/transient.tcl, which repeats a stalled run on a finer grid.
     - Every transient bench
     - Stalls met in the runs above were rerun and finished.
   * - S6
     - rr dipped to -0.38 V when on_b fell, through the gate of the NMOS that emptied it.
     - Cosmetic
     - rr is now parked at vdd by a PMOS on `on`.
     - startup (enable toggles)
     - One injection per enable, settling within 198 us.

A sag that leaves the core at least half its current can still take VREF down: at a sag to 1.0 V the core keeps 73% of its current at tt and 79% at ff, but VREF cannot stay at 1.025 V with the supply at 1.0 V, and after the return it comes back at the rate of R2 and its 5 pF load (11% low, 49 to 161 us to settle). The row survivor_vref therefore holds VREF to 2% after the return only where VREF was also within 2% at the end of the sag; survivor_injection keeps the criterion of half the core current alone, and the restart rows hold the 1.0 V sags. The requirement as the start-up issue words it, VREF within 2% after every sag that left the core half its current, stands as its own row, survivor_vref_all, and is missed at a 1.0 V sag with a 1 us return (11.4% at tt, 13.1% at ff; ``signoff sim signoff/coab.toml dip --corner tt,ff --at depth=1.0 --at rise=1u,10m``, 2026-12-26, schematic), while a 10 ms return keeps VREF within 0.015%. The whole sign-off of 2026-12-26 on e2a141d found 3 of its 48 runs outside the limit, all at 1.0 V: tt and ff with a 1 us return and tt with a 100 us return (6.9%). It is on the pending list.

Three cases that neither the reviewer nor the rows cover were run afterwards as recorded runs, on the schematic, in scratch decks made from the dip bench on the final netlists and run through ``scripts/transient.tcl``, at 3.3 V, 2026-12-25:

- Mismatch of the monitor at ss and ff: five mismatch samples each (seeds 101 to 105; the kit's mismatch sections of the MOS, rhigh, cap_cmim and npn models at the ss and ff corners of the specification) of a sag to 0.4 V with a 1 ms return, and of a sag to 1.5 V with a 1 us return. Every dead core restarted with one injection, VREF within 1% 299 to 317 us (ss) and 192 to 256 us (ff) after the supply passed 2.0 V; no surviving core saw an injection, and VREF stayed within 0.72 to 0.74% (ss) and 0.81 to 0.85% (ff) after the return.
- Repeated sags: two 10 ms sags to 0.4 V with 1 us edges, the second 50 us, 300 us or 2 ms after the first return, at tt, ss and ff. Each run ended with VREF within 1% of final 124 to 277 us after the second return; with a 50 us gap the second sag fell while the core was still coming back (VREF 0.24 to 0.41 V) and the one injection carried on through it.
- pd pulses of 1, 10 and 100 us on a settled circuit, at tt, ss and ff: one injection each, VREF within 1% 97 to 190 us after pd fell, overshoot at most 0.015%.

Not run: sags that fall or return over more than 10 ms; mismatch of the monitor together with slow falls.

Loop step and phase margin
--------------------------

The loop bench gives 89.6 to 90.8 degrees of phase margin, yet a 0.25 nA step into vgp makes the core current overshoot by 7%, where a loop of two poles with that margin would not overshoot at all. The loop gain is not a loop of two poles: its phase dips to -95.3 degrees at 5 kHz and comes back to -87.4 degrees at 20 kHz, below and above the 12.4 kHz crossover (tt). The dip is the mirror side of the folded cascode: the signal through fa, the cascodes and node da lags 54 degrees at 5 kHz and 95 degrees at 10 kHz, while the other side reaches the output directly, so the amplifier has a pole and a zero close together, a doublet. Inside the loop the doublet turns into a peak of the closed-loop response from vgp to the core current, and a step excites its slow part.

To check that the two benches describe one circuit, the closed-loop response of the core current to a current at vgp (the loop bench's own current injection, 200 points a decade from 1 Hz to 10 MHz) was turned into a step response by the sine integral of its real part, in a scratch script on the runs of ``signoff sim signoff/coab.toml loop --corner tt,ss,ff``, and set beside the transient of ``signoff sim signoff/coab.toml loopstep --corner tt,ss,ff``, both on the schematic, 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Closed-loop peak (loop.cl_peak_pct)
     - Overshoot from the AC response
     - Overshoot, transient (loopstep.overshoot_pct)
     - Settling to 2%, AC / transient
   * - tt
     - 90.2 deg
     - 5.60% at 5.0 kHz
     - 7.03%
     - 7.19%
     - 85 / 86 us
   * - ss
     - 89.6 deg
     - 5.26% at 4.0 kHz
     - 6.85%
     - 6.99%
     - 103 / 105 us
   * - ff
     - 90.8 deg
     - 5.75% at 6.3 kHz
     - 7.16%
     - 7.24%
     - 67 / 68 us

The step and the margin agree once the doublet is counted: the overshoot is the doublet's, not a lack of margin. The loop bench now prints the closed-loop peak (cl_peak_pct, cl_peak_khz) beside the margin, so that a change which moves one without the other shows. VREF itself barely overshoots (0.03 to 1.0%), since the step reaches it through the core's own filtering. The doublet could be moved above the crossover by more current in the mirror side, at a cost in supply current; with the overshoot at a third of the loop_step limit it is left as it is.

Mismatch, 100 samples
---------------------

``make mc SEED=7 SAMPLES=100 JOBS=3`` (``signoff sim signoff/coab.toml mismatch --corner tt --samples 100 --seed 7``) ran on the schematic on 2026-12-25 and 26, on the circuit of the final sign-off, outside CI. It draws the kit's mismatch of every MOS, rhigh, cap_cmim and npn at tt, 27 C, and reads all 64 trim codes of each sample.

- trim_covers_mismatch: the untrimmed VREF error uses between -42.8 and 55.3% of the trim span on its side over the 100 samples, sigma 19.6%; mean plus and minus 3 sigma are 60.2 and -57.3%, within the row's 100%. The 30 samples of seed 1 gave sigma 14.2% and 46.3% at mean plus 3 sigma: with 100 samples the spread is larger, and still leaves 40% of the span.
- trim_step_mismatch: the largest step of each sample lies between 0.2564 and 0.2833% (sample 70069), all 100 within 0.3%.
- The core current spreads from 85.9 to 111.6 nA, sigma 5.9 nA.

Crossings
---------

``make crossings`` ran every block's shortest bench once at each of the six crossings of bench/crossings.toml, on the schematic, on 2026-12-25: ss_0c_2v0_bcs and ff_70c_2v0_wcs in one run, ss_0c_3v6_bcs, tt_0c, tt_70c and ff_70c_3v6_wcs in two later runs on the same circuit, and the loop bench at tt_70c once more, because its first run read the loop deck while it was being edited and gave no figure. The figures below are copied from the logs of those runs (``build/crossings/CROSSING/BENCH.log``). The two first crossings ran before the loop bench printed its closed-loop peak. Every bench ran and printed its figures at every crossing. Each figure that a row of the specification holds meets that row's limit, except the trim figures, which the rows hold at 27 C alone (below).

The trim bench runs at the crossing's temperature, not at the 27 C of the trim rows, so its spans and step follow the PTAT step: at 0 C the spans are 7.4 to 7.7%, at 70 C the largest step is 0.303 to 0.304%. The trim is set once, at 27 C, where the rows hold it (spans at least 8.16%, step at most 0.2643%); the span and step at another temperature do not enter the trimmed reference, whose drift the tempco rows hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss MOS, 0 C, 2.0 V, bcs passives
     - ff MOS, 70 C, 2.0 V, wcs passives
     - ss MOS, 0 C, 3.6 V, bcs passives
     - ff MOS, 70 C, 3.6 V, wcs passives
     - tt, 0 C, 3.3 V
     - tt, 70 C, 3.3 V
   * - main.vref
     - 1.0267 V
     - 1.0281 V
     - 1.0265 V
     - 1.0279 V
     - 1.0252 V
     - 1.0257 V
   * - main.core_na
     - 113.9 nA
     - 102.4 nA
     - 113.9 nA
     - 102.4 nA
     - 85.6 nA
     - 127.8 nA
   * - idle.idd_ua, idle.startup_na
     - 0.758 uA, 0.0029 nA
     - 0.681 uA, 0.0205 nA
     - 0.759 uA, 0.0029 nA
     - 0.682 uA, 0.0454 nA
     - 0.570 uA, 0.0031 nA
     - 0.851 uA, 0.0095 nA
   * - startup.settle_ramp_us, settle_enable_us, settle_short_enable_us (1 us ramp)
     - 284, 194, 140 us
     - 341, 294, 190 us
     - 135, 117, 99 us
     - 192, 182, 150 us
     - 173, 154, 129 us
     - 170, 156, 124 us
   * - startup.overshoot_pct, extra_pulses
     - 0.440%, 0
     - 0.016%, 0
     - 0.022%, 0
     - 0.019%, 0
     - 0.018%, 0
     - 0.022%, 0
   * - loop.pm_deg, headroom_mv
     - 91.0 deg, 127 mV
     - 89.3 deg, 116 mV
     - 91.1 deg, 128 mV
     - 89.4 deg, 115 mV
     - 90.4 deg, 109 mV
     - 90.0 deg, 152 mV
   * - loop.cl_peak_pct
     - not printed (run before the figure was added)
     - not printed (run before the figure was added)
     - 5.52%
     - 5.51%
     - 5.69%
     - 5.44%
   * - linereg.pct_per_v
     - 0.0085 %/V
     - 0.0151 %/V
     - 0.0085 %/V
     - 0.0151 %/V
     - 0.0079 %/V
     - 0.0126 %/V
   * - sinks.dev100_pct, dev200_pct
     - 0.046%, 0.046%
     - 0.047%, 0.047%
     - 0.046%, 0.046%
     - 0.047%, 0.047%
     - 0.051%, 0.051%
     - 0.040%, 0.040%
   * - dip.settle_dip_us, injections (sag to 0.4 V, 1 ms return)
     - 89 us, 1
     - 168 us, 1
     - 207 us, 1
     - 287 us, 1
     - 208 us, 1
     - 270 us, 1
   * - trim.span_low_pct, span_high_pct, step_max_pct (at the crossing's temperature)
     - 7.64%, 7.40%, 0.239%
     - 9.70%, 9.40%, 0.303%
     - 7.65%, 7.41%, 0.239%
     - 9.70%, 9.40%, 0.303%
     - 7.66%, 7.42%, 0.240%
     - 9.73%, 9.42%, 0.304%

Drawn core
----------

The core was drawn by ``layout/coab_core.py``, checked by the sign-off's DRC and LVS, extracted by Magic and put back into the whole circuit for every row. The findings below came from that work; each was traced into the layout or the extracted netlist with the bench named. "Now" gives the whole CI run of d6451f4 on a clean clone (``.ci/run``, both configurations, 2026-12-26), which carries the changes of the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Finding
     - Fix or reason for none
     - Now
   * - L1
     - The start-up nets ran on trunks at the left edge and crossed the whole core on Metal2: q carried 165 fF, isense 83 fF, armed and q shared 32 fF, isense and qb 18 fF. At ss with a 1 us ramp the latch set during the ramp and the monitor restarted the core 78 us later (second_pulse 1), and every injection lasted three to five times its schematic length, so VREF overshot by 19.6% (startup bench).
     - The start-up nets have their trunks right of the n-channel logic, and isense, q and qb a free track on each side in every channel and between the trunks. isense then carries 31 fF and qb 44 fF, with 7.6 fF between them.
     - No second pulse at any corner; overshoot at most 7.93% (ss, 3.3 V, against 10%). With the body capacitance counted once, the latch set early at ff until its set device was made weaker (N2 below).
   * - L2
     - Magic gives each rhigh body a node that no terminal reaches, held by 1e15 ohm, and the main bench on that netlist had not finished after 25 minutes.
     - ``scripts/extracted.tcl`` joins each body node to the resistor terminal that it couples to most. The departure from Magic's netlist stands as a tool row on the pending list.
     - The pex check passes on the project's netlist; the main bench takes 20 s at tt.
   * - L3
     - With the 42 shorted npn13G2 dummies of the ring and the four shorted PMOS dummies in the netlist, no operating point of the whole circuit converged at tt and ff (loop, linereg, sinks, noise and mismatch benches); with self-heating on, the units that Magic writes without parameters, one mismatch sample in 30 still failed.
     - The script drops instances whose terminals are all on one net, as LVS does, and puts the schematic's selft=0 on every npn13G2.
     - Every operating point of the loop, linereg, sinks, noise, trim and mismatch benches converges; the tempco bench sweeps from 27 C outward (see the design failures).
   * - L4
     - A 1.0 V sag with a 1 us fall takes the extracted core to 0.4 to 3.9% of its current, where the schematic keeps 72 to 79% (dip bench). The core comes back without an injection, within 17 to 146 us of the supply passing 2.0 V, and at that depth no run counts as a survivor. The cause has not been traced.
     - Traced (T4 below): the wiring of the cascode gate vcp lags a fast fall, and the core comes back by itself. The restart rows hold at that depth; the survivor rows hold VREF to 2% only after sags that leave half the current, which at 1.0 V does not happen on the extracted core.
     - restart_after_dip at most 294.1 us, restart_after_slow_dip at most 346.4 us; the survivor rows hold with no survivor at 1.0 V.
   * - L5
     - settle_low_supply has 9.1% margin on the extracted core: 454.4 us against 500 us at ss with a 1 us ramp to 2.0 V, where the schematic takes 368.3 us. The injection lasts from 0.65 to 263 us, against 0.5 to 182 us on the schematic, and VREF settles about as much later. At 2.0 V the detector and the latch run on the least current, so the wiring of isense, q and qb that remains after L1 delays the set most there (``signoff sim signoff/coab.toml startup --corner ss --at vdd=2.0 --at ramp=1u``, with and without ``--schematic``).
     - None yet. Less capacitance on isense and qb would shorten the injection; a stronger set device would too, but it set the latch during a fast ramp at ff (N2 below).
     - 468.8 us at ff and 454.2 us at ss, both with a 1 us ramp to 2.0 V, 6.2% margin. The weaker set device of N2 added 22 us at ff and 5 us at ss.
   * - L6
     - trim_step_mismatch has 5.1% margin: 0.2847% against 0.3% (sample 12 of 30), 0.2817% on the schematic. The step is set by resistor mismatch at the 31 to 32 carry (D2), which the layout does not change in simulation.
     - None; the trim unit was sized for it (D2).
     - 0.2852% (sample 13), 4.9% margin.
   * - L7
     - vref_trimmed_mismatch has 9.7% margin: 0.1354% against 0.15% (sample 11 of 30), 0.1231% on the schematic. A sample is trimmed to the code nearest the target, so its error can reach half a local step, about 0.13 to 0.14% with steps up to 0.28%.
     - None; the margin is set by the step size (D2), not by the layout.
     - 0.1222% (sample 11), 18.5% margin; tempco_mismatch 70.5 ppm/C (sample 22) against 80, 11.8% margin. The samples are other draws than those of the run above it (see the lean sign-off).

Lean sign-off
-------------

The review of the signed-off design (5417beb) found, among others, T1 (the sign-off costs about 480 CPU-minutes), T4 (the extracted core dies in a 1.0 V sag that the schematic survives) and T5 (signoff's table says "met on the schematic" for every row). This section covers the repairs of those three and the findings made on the way. Nothing in the rows changed: every row keeps its corners, its ``at`` combinations, its 30 samples and its limit, every planted fault still fails its row, and every row still simulates the extracted core. T2, T3, T6 and the findings on the drawn blocks belong to later work and are not covered here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Case
     - Finding
     - Fix or reason for none
     - Run
   * - T1
     - The whole CI run of 5417beb took 71 minutes on 8 cores and about 480 CPU-minutes of bench runs: dip 156, startup 70, tempco 67, mismatch 61, model 50, the nine other benches 46 and the three circuit faults 26.
     - Measured first, then cut where the CPU went (below): the solver and its tolerances, the extracted netlist, the settling passes, the mismatch bench that now also does the tempco bench's samples, and the model bench. Stalled runs, which the coarser tolerances made common, are run again at a middle tolerance before the old one.
     - The whole CI run of d6451f4 on a clean clone with an empty HOME, 2026-12-26: 20.1 minutes and 119.6 CPU-minutes, at the aim of 20 minutes and 120 CPU-minutes, with runs of nearly the same code between 17.1 and 20.0 minutes, and 17.6 minutes and 106 CPU-minutes for 514fc44, which changed only comments, tests and log messages (README, CI).
   * - T4
     - A 10 ms sag to 1.0 V with a 1 us fall takes the extracted core to 0.79% of its current at tt and 3.85% at ff, where the schematic keeps 72.5% and 79.0%, so no run at 1.0 V counts as a survivor and survivor_vref_all holds nothing there.
     - Not the netlist, and the drawn core does not die. It collapses for about 15 us after the fall (4 us at ff) and comes back by itself without an injection, ending the sag at the schematic's share (78.7% at tt, 93.5% at ff, with VREF at 0.9051 V and 0.8846 V on both netlists). The cascode gate vcp carries 86 fF of wiring to nets that do not follow the supply (inb 23.8 fF, vss 23.1 fF, va 7.9 fF, np 7.3 fF and others) and only 29.8 fF to vdd, and its only pull-down, XMps, gives 25 nA, so vcp is still at 0.66 V when the supply reaches 1.0 V and the cascodes turn off. The wiring of vgp (about 50 fF to ninj, vss, np and itail) adds the rest. Magic's netlist and both versions of the project's give vcp the same 120.9 fF, and the body capacitance counted twice (N1) plays no part. With the wiring capacitance of vcp and vgp moved onto vdd in a scratch netlist, the core kept 72.2% at tt and 78.5% at ff. The layout is left as it is: a core that runs through a 1.0 V sag still brings VREF back 11.4% low at tt and 13.1% low at ff after the return, as on the schematic, because VREF cannot stay above a 1.0 V supply, so survivor_vref_all is met at 1.0 V only because no run there counts as a survivor.
     - ``signoff sim signoff/coab.toml dip --corner tt,ss,ff --at depth=1.0 --at rise=1u``, on the extracted core and with ``--schematic``, and the same on the netlist of N1. A bisection of the netlist in scratch decks (capacitance of one net at a time removed or moved onto vdd, dummies put back, junction parameters kept), 2026-12-26.
   * - T5
     - signoff's table (build/signoff/coab/spec/table.md) labels every row "met on the schematic", while each run simulated the extracted core.
     - A configuration of kind models labels its rows so whatever its [[cell]] entries give. The README says beside its results table that each run's cells.spice shows what the run simulated, and that its second line reads "coab_core, extracted by the project" in every run of signoff/coab.toml.
     - The cells.spice of the 121 runs of signoff/coab.toml in the CI run of d6451f4, each with that line.
   * - N1
     - Magic puts each rhigh body's capacitance to the substrate on the body's node (1664.8 fF, about 2.2 fF for a 1 by 19.4 um unit), and the kit's rhigh model carries the same capacitance again to its bulk (2.9 fF for the unit), so the resistor nodes carried it twice.
     - ``scripts/extracted.tcl`` drops Magic's capacitors between a body and vss and leaves them to the model. The netlist keeps 2462.8 fF of Magic's 4371.1 fF (the pex check asks for half). Parallel capacitors are merged, 6017 into 3388.
     - The pex check of both configurations in the CI run of d6451f4.
   * - N2
     - With N1, the latch set 0.1 us after a 1 us ramp to 3.3 V at ff with the core at 6.7 nA, and the monitor restarted the core 70 us later: second_pulse 1. The wiring lifts isense to about 0.6 V during the ramp (7.6 fF to qb, 4.6 fF to qs), and the doubled capacitance on nodes a and b had kept isense 12 mV lower.
     - The set device XMs1 is 1/1 um in place of 2/0.5 um, in the schematic and the layout. In 20 us runs at ff the latch then stays reset through a 1 us ramp to 3.6 V and a 0.3 us ramp to 3.3 V. The slower set costs 22 us of start-up at ff and 2.0 V (468.8 us against 500) and 1.5 points of overshoot at ss and 3.3 V (7.93% against 10%).
     - ``signoff sim signoff/coab.toml startup --corner tt,ss,ff`` before and after the change, 2026-12-26, and the startup rows in the CI run of d6451f4.
   * - N3
     - At ngspice's default charge tolerance 15 of 48 dip runs and one startup run stopped with 'timestep too small' on an npn13G2 unit, and at ``chgtol=1e-15`` with ``trtol=2`` the first whole run had 20 of 48 dip runs stall, every run at ss among them (the two run again stopped 2.65 us into the power-up).
     - The dip and idle decks step from 0.2 us, as the startup deck does, which cured the power-up stalls. A stalled run is done again at ``chgtol=1e-16`` and ``trtol=1`` (about 1.5 times the CPU time) before the old ``1e-18`` and ``1`` (about 3 times) on finer grids. See the design failures.
     - CI run of d6451f4: 7 of the 48 dip runs and 1 of the 12 fault dip runs stalled, all in the supply's return, and each ran through at the middle tolerance.

Where the CPU went
~~~~~~~~~~~~~~~~~~

Each measurement below is a scratch run of 2026-12-26 on the extracted core: a deck of a sign-off run copied and run by ngspice with one option or netlist changed, or ``signoff sim`` of one bench at one corner with a scratch configuration. They ran on this machine while other runs shared it, so the figures compare runs made side by side, not runs of different days.

- Solver. The main bench at tt spent 60 s loading the devices, 27 s factoring the matrix with SPARSE and 5 s solving it, and the kit's psp103 and r3_cmc models took about 40% of all its time. KLU factors the same matrix in half the time, and a dip run took 17% less CPU time with it. Four decks keep ``.option sparse``, three of them because KLU does not run them (design failures).
- Time points. A start-up is where the time goes: in the main bench 85% of the time points fall in the first 100 us, and a dip run is two start-ups and a sag. The charge tolerance of 1e-18, set against stalls in the supply ramp, took three times the time points of ngspice's default of 1e-14, and trtol 2 in place of 1 saves another eighth. A 50 us largest step in place of 20 us saves 9% of a dip run, because the sag and the settled windows are quiet, and the dip deck takes it. It moves only figures read on a time point in a quiet window, such as sag_vref_pct by up to 0.1 point at slow returns. Gear of a higher order and a coarser reltol did not pay: maxord 3 and 4 changed nothing, and reltol 2e-4 and 1e-3 stalled.
- Extracted netlist. Merging parallel capacitors took 17% off the main bench. Lumping couplings below 0.01 fF or 0.1 fF onto ground did not shorten a dip run (55 s merged, 68 s and 59 s lumped, run side by side), so the couplings are kept.
- Settling passes. The power-up that seeds the operating point of the dc benches now takes at most 10 us a step in its quiet second half and runs at ngspice's default charge tolerance, which moved its end state by 0.1 uV and took a third off it. The main deck's power-up, whose figures are settled averages, runs at that tolerance too.
- Mismatch and tempco. Both benches settled each of the 30 samples and swept its codes at 27 C. The mismatch bench now also sweeps the trimmed sample over temperature, through the procedure that the tempco bench uses, and prints tc_ppm and trim_error_pct for the own rows tempco_mismatch and vref_trimmed_mismatch, so the tempco bench runs at the three corners alone. On samples 1 to 5 of seed 1 every figure and table of the merged bench equals those of the two benches before (ccff1de).
- Model bench. It ran the idle deck for the supply current, 21 operating points for the segments and three settled runs with a code sweep each. The supply current now comes from its own settled run at 2 ms, the segments from one sweep, and the three temperatures from one settled run at the corner's temperature with dc temperature sweeps a degree a step to the others and a code sweep at each end. In scratch copies of ccff1de, run side by side at tt, ss and ff, it took 136 to 161 s a corner against 222 to 237 s, with every figure equal within its noise except idd_ua, which moved by 3 pA because the idle bench averages from 1.8 to 2 ms.
- Retries. In a run of every bench at tt on 5417beb (30 runs) no transient ran again on a finer grid; the retries of the whole CI run of 5417beb were not counted. In the CI run of d6451f4 8 dip runs ran again once, at the middle tolerance, and 2 settling passes of 49 (loop at ss, mismatch sample 1) ran again at the sign-off's own tolerance after failing at ngspice's default.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Every bench's deck, runner or options changed, so the table gives the figures at tt of every bench: before from ``signoff sim signoff/coab.toml`` of every bench at tt on 5417beb (and its model bench alone), after from the CI run of d6451f4. A bench's noise is the largest change of its figures between two runs of 5417beb's circuit that differ only in the solver and its tolerances (SPARSE against KLU, chgtol 1e-18 against 1e-14), and for the dip bench between four sets of tolerances on the netlist of N1. Three changes of the circuit move figures by more than that. N1 takes about half the capacitance to the substrate off every resistor node, which speeds VREF (25 us of R2 against its load at tt) and raises the noise a little. N2 delays the latch set by a few microseconds, which lengthens every start-up. The re-extraction after N2 renumbered Magic's devices, and ngspice draws mismatch device by device in netlist order, so sample k of seed 1 is another draw than before.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 12 12 20

   * - Bench
     - Figure (tt)
     - Before
     - After
     - Noise
     - Reason for a larger move
   * - main
     - vref, sink100_na, sink200_na
     - 1.02542 V, 100.487, 200.974 nA
     - 1.02542 V, 100.487, 200.974 nA
     - 1e-5 relative
     -
   * - idle
     - idd_ua, startup_na
     - 0.669239, 0.00593
     - 0.669239, 0.00593
     - 0.00001 nA
     -
   * - startup, 3.3 V, 1 us
     - settle_ramp_us, settle_enable_us, settle_short_enable_us, overshoot_pct
     - 190.7, 179.4, 157.5, 0.018
     - 190.6, 180.2, 159.3, 0.019
     - 0.1 us
     - N1 shortens and N2 lengthens each start-up by a few us
   * - startup, 3.3 V, 1 ms
     - the same
     - 221.6, 179.4, 157.5, 0.473
     - 225.6, 180.2, 159.3, 0.473
     - 0.1 us
     - as above
   * - startup, 2.0 V, 1 us
     - the same
     - 396.7, 333.0, 238.4, 0.014
     - 403.1, 338.7, 241.9, 0.015
     - 0.1 us
     - as above, more at 2.0 V where isense rises slowly
   * - startup, 2.0 V, 1 ms
     - the same
     - 177.8, 333.1, 238.4, 0.013
     - 183.8, 338.7, 241.9, 0.014
     - 0.1 us
     - as above
   * - startup, all four
     - extra_pulses, pd_idd_na
     - 0, 0.90 to 0.92
     - 0, 0.90 to 0.92
     - 0.002 nA
     -
   * - loop
     - pm_deg, crossover_khz, cl_peak_pct, dc_gain_db
     - 89.32, 12.150, 4.60, 106.0
     - 89.56, 12.167, 4.54, 107.6
     - 1.6 dB in dc_gain_db; on the netlist of N1, 0.24 deg between SPARSE and KLU
     - the margin moved with the solver on the netlist of N1 (89.32 with SPARSE, 89.56 with KLU); the operating point of a loop with 107 dB of gain lands anywhere within reltol, which dc_gain_db at 1 mHz shows most
   * - loopstep
     - overshoot_pct, settle_us, vref_settle_us
     - 6.54, 86.35, 103.6
     - 6.50, 86.52, 99.5
     - 0.01 points, 0.05 us
     - N1: VREF settles faster with less capacitance on R2
   * - dip, 0 and 0.4 V
     - settle_dip_us (1 us, 100 us, 1 ms return; 10 ms returns settle within the ramp)
     - 270.4, 283.8, 302.5 (0 V); 264.4, 279.3, 284.3 (0.4 V)
     - 272.4, 285.6, 305.8 (0 V); 266.5, 281.2, 288.0 (0.4 V)
     - 0.5 us
     - N2: the restart's injection ends a little later
   * - dip, 1.0 and 1.5 V
     - settle_dip_us (1 us, 100 us return)
     - 65.8, 89.5 (1.0 V); 55.8, 96.1 (1.5 V)
     - 64.4, 90.2 (1.0 V); 55.4, 95.8 (1.5 V)
     - 0.5 us
     - N1
   * - dip, all 16
     - injections, survivor figures; core_min_pct at 1.0 V; sag_vref_pct at 0.4 V
     - 1 at 0 and 0.4 V, 0 else; all 0; 0.785; 71.54
     - the same; all 0; 0.793; 72.05
     - 0.01 points
     - N1: less capacitance on the resistor nodes lets VREF fall further in the sag
   * - tempco
     - tc_ppm, trim_error_pct, trim_code
     - 2.091, 0.03336, 31
     - 2.094, 0.03336, 31
     - 0.003 ppm/C
     -
   * - trim
     - span_low_pct, span_high_pct, step_max_pct
     - 8.4511, 8.1866, 0.26428
     - 8.4511, 8.1866, 0.26428
     - 1e-5 points
     -
   * - mismatch, samples 1 to 5
     - span_use_pct
     - 11.50, -6.07, 13.33, 16.03, -6.75
     - 9.37, 2.90, 24.40, -0.21, -1.99
     - none on one netlist
     - other draws (above); the statistic of the 30 samples: mean and 3 sigma from -37.7 to 51.6 before, -36.5 to 51.9 after
   * - mismatch, samples 1 to 5
     - step_max_pct
     - 0.2687, 0.2678, 0.2706, 0.2737, 0.2698
     - 0.2687, 0.2682, 0.2749, 0.2669, 0.2655
     - as above
     - other draws; largest of 30: 0.2847 before, 0.2852 after
   * - mismatch, samples 1 to 5
     - tc_ppm (tempco bench before)
     - 13.59, 29.60, 2.84, 17.10, 27.83
     - 17.03, 7.88, 31.92, 35.84, 2.98
     - as above
     - other draws; largest of 30: 69.4 before, 70.5 after
   * - mismatch, samples 1 to 5
     - trim_error_pct (tempco bench before)
     - 0.0856, 0.0302, 0.0726, 0.0295, 0.0247
     - 0.0031, 0.0144, 0.0515, 0.0168, 0.1008
     - as above
     - other draws; largest of 30: 0.1354 before, 0.1222 after
   * - linereg
     - pct_per_v
     - 0.009630
     - 0.009630
     - 1e-8
     -
   * - sinks, 2.0 V
     - dev100_pct, dev200_pct
     - 0.04665, 0.04669
     - 0.04664, 0.04668
     - 1e-5 points
     -
   * - noise
     - vref_uvrms
     - 283.25
     - 285.30
     - 0.01
     - N1, which alone gave the same 285.30
   * - model
     - vref_error_mv, startup_us, enable_us, idd_ua
     - 0.0371, 190.7, 179.4, 0.669239
     - 0.0381, 190.6, 180.2, 0.669237
     - 5e-5 mV
     - vref_error_mv moved with N1 (0.038088 on the netlist of N1 with the old bench); idd_ua is now the settled run's value at 2 ms, not the idle bench's average from 1.8 to 2 ms; startup_us and enable_us follow the startup bench
   * - model_trim
     - trim_step_pct, span_low_pct, span_high_pct
     - 0.26416, 8.4511, 8.1870
     - 0.26416, 8.4511, 8.1870
     - 1e-5 points
     -

Trimmed coefficient under mismatch
----------------------------------

The review of 5417beb also found T2 (the trimmed coefficient under mismatch sits at its limit at 3 sigma), T3 (the power-up to 2.0 V is slow at ss and 70 C), T6 (no bench measures supply rejection), B4 (a chopped amplifier would break the budget and the pin list) and B5 (the hot start-up would be held outside CI). This section covers them. The mirror and amplifier change below was reviewed before it was built by a reviewer who was given only the specification and the plan of the change.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - Case
     - Finding
     - Fix
     - Covered by
   * - T2
     - The trimmed coefficient under mismatch reaches its 80 ppm/C limit at mean plus 3 sigma (29.8, 16.6 and 79.7 ppm/C over 30 samples); the 27 C trim turns a constant error into slope.
     - The contribution run below found the mirror legs first and the amplifier next; the mirror runs at 0.25 V overdrive and the amplifier's offset is 0.25 to 0.33 mV sigma.
     - Own row tempco_mismatch_yield (mean plus 3 sigma at most 40 ppm/C, 30 samples), next to tempco_mismatch; own row amplifier_offset (sigma at most 0.37 mV, 100 samples); ``make contribution``; ``make mc SEED=7 SAMPLES=100`` below.
   * - T3
     - The power-up to 2.0 V takes 814 and 598 us at ss, 70 C, wcs on the extracted core.
     - The doubled tail doubles the detector's current, which barely exceeded its leaker there.
     - Own row settle_hot_supply (ss, 70 C, 2.0 V, 1 us and 1 ms ramps, at most 500 us); the crossing ss_70c_2v0_wcs of bench/crossings.toml.
   * - T6
     - No bench measures supply rejection.
     - bench/psrr.sp: .ac from the supply on the settled state, VREF and both sinks, 1 Hz to 10 MHz.
     - Own row vref_psrr (least from 1 Hz to 1 MHz at least 30 dB, every corner); the datasheet's PSRR curves.
   * - B4
     - A chopped amplifier would break the budget and the pin list.
     - Not built; the coefficient is met with area and bias. The chopped amplifier stays a later mode.
     - This section; the sign-off budget in the README.
   * - B5
     - The hot low-supply start-up would be held outside CI.
     - Held by its own row in signoff/coab.toml.
     - settle_hot_supply, run by every whole sign-off.

Where the spread came from
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make contribution`` (``scripts/contribution.tcl``) ran the mismatch bench's 30 samples of seed 1 at tt on the schematics of 182d47f, the circuit before the change, once with every device's mismatch on and once for each device group with the kit's instance parameter ``mm_ok=0`` on every device outside it. It also ran the amplifier alone (bench/offset.sp) for the amplifier's groups. A device with ``mm_ok=0`` skips its draw, so the later devices take other numbers and each row is a 30-sample estimate of its own, good to about 13% in sigma. The non-PTAT part of a sample's error is minus 300.15 K times the slope that the 27 C trim leaves (``slope_uv_per_k``), because the trim scales the PTAT term and turns a constant error b into a slope of about -b/T0.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Mismatch on in
     - Devices
     - Untrimmed error sigma (mV)
     - Non-PTAT part sigma (mV)
     - Coefficient sigma (ppm/C)
     - Coefficient mean, worst (ppm/C)
     - Amplifier offset sigma (mV)
   * - every device
     - 964
     - 15.8
     - 8.57
     - 16.0
     - 22.7, 52.6
     - 0.356
   * - amplifier input pair and sense halves
     - 4
     - 1.99
     - 2.01
     - 2.94
     - 5.74, 13.2
     - 0.204
   * - amplifier loads and their cascodes
     - 4
     - 1.64
     - 1.87
     - 2.67
     - 5.39, 12.8
     - 0.169
   * - amplifier folding sinks and cascode bias
     - 26
     - 2.13
     - 2.06
     - 3.78
     - 5.54, 13.2
     - 0.218
   * - core mirror legs a and b
     - 8
     - 5.77
     - 7.95
     - 12.9
     - 22.3, 49.7
     -
   * - other core mirror legs
     - 14
     - 3.29
     - 4.36
     - 7.89
     - 11.6, 25.7
     -
   * - core cascodes
     - 19
     - 0.011
     - 0.011
     - 0.04
     - 2.85, 2.92
     -
   * - npn13G2 and rhigh
     - 801
     - 13.4
     - 0.85
     - 1.55
     - 2.76, 5.47
     -
   * - the rest (start-up, trim switches, bank, control)
     - 88
     - failed
     - failed
     - failed
     - failed
     -

The group "the rest" gave no figure: in its sample 17 the temperature sweep down from 27 C stopped with 'timestep too small' after the code sweep had already fallen back to one operating point a code, and the cold sweep has no fallback. The other groups' squares add up to 9.73 mV against 8.57 mV with every device on, so the rest adds little, but that was not measured. The npn13G2 and rhigh groups make most of the untrimmed error and almost none of the slope, because the kit varies an npn's area and a resistor's sheet value, which the trim removes. The mirror legs a and b made the most slope, the other legs next and the amplifier third.

The cause was read off the schematic with 1 mV in series with the gates of one leg at tt (tempco bench, nominal): leg b gave 36 ppm/C after trim, the output leg 20 ppm/C and the amplifier's input 33 ppm/C. At 25 nA a unit the old 1/16 um units sat near weak inversion (gm/Id 10.1 /V, overdrive 0.12 V). There a threshold step moves a leg's current by gm/Id times the step, and gm/Id goes as 1/T, so the error in VREF (the ratio error times Io*R2, or VT times it in delta-VBE) stays constant over temperature. The input offset of the amplifier adds to delta-VBE directly and is constant too.

The change
~~~~~~~~~~

- Legs a, b, out and the bank reference k: 1/48 um units (0.25 V overdrive, gm/Id 6.4 /V, threshold sigma 0.65 mV a unit against 1.13 mV). k keeps the matched unit, so that the bank tracks the output leg over the corners.
- The amplifier's tail, its bias and both cascode bias legs: 0.5/24 um units, the same W/L on a quarter of the gate. The tail has four units (100 nA) and the amplifier's bias three (75 nA).
- XMpd 0.3/60 um, so the mirror keeps 0.28 V across it at ss, 0 C and 2.0 V; XMsd 4/12 and XMac 0.5/12 um, the old share of current on less gate.
- Amplifier: loads 10/40 um in place of 20/20 um; the replica XMC7 four times and the level diode XMC8 1.5 times wider, so that the output reaches the lower vgp at ss, 0 C and 2.0 V. The input pair, the sinks and the 2 pF compensation capacitor are unchanged.
- Layout: the mirror tier is 32 um taller, with n-well ties along its head and in three columns, the bias units at the head of the tier, and vgp shielded (see the design failures).

The 1 mV test with the longer units gave 27 ppm/C on leg b and 11 ppm/C on the output leg. The amplifier's offset fell from 0.36 mV sigma (bench/offset.sp, 30 samples, ``--seed 1``) to 0.25 to 0.33 mV (100 samples each of ``--seed`` 0 to 3; the whole sign-off's samples are those of ``--seed 0``, ngspice seeds 1 to 100): the doubled tail halves the share of the loads and sinks, and the longer loads their own. A larger pair (56/28 um) and longer sinks (1/400 um) gave 0.22 mV in a scratch Monte Carlo of the amplifier alone (200 samples) but slowed the hot start-up past 500 us (design failures), and a mirror of 1/64 um units gave no clear gain over 1/48 um in 30 samples (mean plus 3 sigma 32.2 against 33.7 ppm/C, schematic, mirror alone) while it added 25 to 90 us to the hot start-up on the schematic.

In scratch runs of the changed circuit, mismatch on the core's mirror legs alone gave 2.94 mV sigma of the non-PTAT part and on the amplifier alone 2.08 mV (20 samples each, seed 1, schematic, every other MOS at ``mm_ok=0`` and npn13G2 and rhigh left on).

The review of the plan
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 50

   * - Case
     - Finding
     - Rating
     - Outcome
   * - P1
     - The plan showed the hot start-up fixed on the schematic only (259 and 159 us), where the extracted core had taken 837 us; the doubled sense current looked like the real cure.
     - Risk
     - Extracted: 375.6 us after a 1 us ramp and 204.6 us after a 1 ms ramp (settle_hot_supply). The detector now sets the latch about 150 us into the run.
   * - P2
     - The detector might draw twice the settled start-up current with the doubled tail.
     - Risk
     - startup_leakage 0.033 nA at ff (limit 2 nA): the sense halves carry no current once the latch has set.
   * - P3
     - Adding the plan's sensitivities gives mean plus 3 sigma near 34 ppm/C, not the 27 of a 12-sample run, with the amplifier half of the variance.
     - Risk
     - 30 samples on the schematic gave 36.5 ppm/C; see the figures below. The amplifier offset now has a row of its own.
   * - P4
     - The 0.5/24 um units carry 1.09 to 1.20 times a unit's current.
     - Remark
     - Accepted for the bias legs; the bank's reference leg k keeps the matched unit (design failures). Supply current 0.805 uA at tt.
   * - P5
     - The amplifier's load pole moves towards the crossover.
     - Remark
     - Phase margin 88.8 to 89.1 degrees; loop_step 9.95% against 23%.
   * - P6
     - The model must be refitted and the fault patches must still apply.
     - Remark
     - The model bench refits every corner (model_agreement 0.030 mV); every planted fault still fails its row.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

"Before" is 182d47f, "after" this change. Extracted figures come from whole sign-off runs (``signoff run signoff/coab.toml``), the ones before from the CI run of d6451f4, which ran the same circuit. Schematic figures come from ``signoff sim ... --schematic`` at tt with ``--seed 1``, whose samples are ngspice seeds 10001 to 10030; the whole sign-off draws ngspice seeds 1 to 30, the samples of ``--seed 0``.

.. list-table::
   :header-rows: 1
   :widths: 40 22 22 16

   * - Figure
     - Before
     - After
     - Run
   * - Coefficient under mismatch, 30 samples: mean, sigma, mean plus 3 sigma, worst (ppm/C)
     - 22.7, 15.7, 69.8, 52.6
     - 12.1, 8.1, 36.5, 32.7
     - schematic
   * - Same, extracted core
     - worst 70.5
     - 11.4, 7.9, 35.4, 34.0
     - whole sign-off
   * - Non-PTAT part of the error, sigma (mV)
     - 8.43
     - 4.45
     - schematic
   * - Amplifier input offset, sigma (mV)
     - 0.36
     - 0.25 to 0.33
     - bench/offset.sp
   * - Start-up at ss, 70 C, 2.0 V, 1 us and 1 ms ramps (us)
     - 837, 621
     - 375.6, 204.6
     - extracted
   * - settle_low_supply, worst (us)
     - 468.8
     - 331.0
     - extracted
   * - startup_overshoot, worst (%)
     - 7.93
     - 2.51
     - extracted
   * - VREF supply rejection, least from 1 Hz to 1 MHz (dB)
     - 30.4 at ff
     - 37.6 at ff
     - extracted
   * - Phase margin (deg) and crossover (kHz) at ss
     - 88.9, 9.8
     - 88.8, 8.4
     - extracted
   * - VREF noise, 1 Hz to 10 kHz, tt (uVrms)
     - 285.3
     - 195.1
     - extracted
   * - Supply current, tt (uA)
     - 0.669
     - 0.805
     - extracted
   * - Core area (um2)
     - 112,440
     - 124,740
     - layout

The supply rejection before is a run of bench/psrr.sp on 182d47f. The noise after splits into a white floor of 2.28 uV/sqrt(Hz), 188.8 uVrms, and a 1/f part of 49.3 uVrms with its corner at 53 Hz (fit of W + K/f below 1 kHz, within 20% of the density); before, the split was 269.2 and 94.6 uVrms with the corner at 96 Hz. The amplifier's devices make 58% of the noise power, 72% before, and the doubled tail current lowered the floor.

The costs: 11% more core area, the gate area on vgp from 616 to 930 um2, 0.14 uA more supply current at tt, and a loop crossover 14% lower. No start-up figure got slower, because the doubled tail gives the detector twice its current.

Mismatch over 100 samples
~~~~~~~~~~~~~~~~~~~~~~~~~

``make mc SEED=7 SAMPLES=100 JOBS=6`` ran on the extracted core on 2026-12-27, on the circuit of this release, outside CI. 98 of its 100 samples gave figures: the trimmed coefficient has mean 12.2, sigma 8.6 and mean plus 3 sigma 37.9 ppm/C, and its worst sample 37.8 ppm/C; the non-PTAT part of the error has 4.44 mV sigma. Samples 15 and 73 stopped in the temperature sweep down from 27 C after their code sweep had fallen back to one operating point a code. The mismatch bench now runs such a sweep again without the trim path's nodesets (design failures). With that, a run of the first 15 samples of seed 7 gave sample 15 a coefficient of 17.4 ppm/C; sample 73 was not run again, and neither was the whole 100. On the 30 samples that the sign-off runs (ngspice seeds 1 to 30), mean plus 3 sigma is 35.4 ppm/C. The row holds at 40 ppm/C with a margin of about 5 to 12%, so a change that moves the draws, such as a new extraction, can move it by that much. The next steps would be a longer mirror unit or a larger input pair, each bought with start-up time, or the chopped amplifier of B4.

The hot crossing
~~~~~~~~~~~~~~~~

``make crossings CROSSING=ss_70c_2v0_wcs`` ran the shortest bench of each block at ss, 70 C, 2.0 V with the passives at wcs on 2026-12-27, on the extracted core. Every bench ran. VREF 1.0283 V at mid code, supply current 0.810 uA, start-up 375.6 us after a 1 us ramp with no second pulse and 0.72% overshoot, phase margin 87.7 degrees at 8.3 kHz with the amplifier's least saturation margin 94.8 mV (upper output cascode), line regulation 0.0068 %/V, sinks within 0.040% from 0.4 to 1.4 V, restart 318.7 us after a sag to 0.4 V with a 1 ms return. The trim spans are 9.70% and 9.39% and the largest step 0.303%, above the 0.3% that the trim rows hold at 27 C alone, because the step scales with the PTAT share of VREF at 70 C.
