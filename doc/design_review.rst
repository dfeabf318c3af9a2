Design review
=============

The plan was reviewed by reading it against the specification and its limits, by reviewers who took no part in it. Each finding below was then traced into the circuit and a bench. "Now" gives what the sign-off run of 2026-12-25 (``signoff run signoff/coab.toml``) printed on the schematic at the sign-off corners (tt, ss, ff), or says that the case is not built yet.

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
     - Settled start-up current 0.064 nA at tt, 0.026 nA at ss, 0.126 nA at ff; the fault is caught. The extracted core is not built yet.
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
     - Phase margin 88.4 to 90.2 degrees, crossover 10 to 16 kHz. The step check is not built yet and is on the pending list.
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
     - The amplifier's offset sigma is 0.37 mV (input pair 40u/20u, sinks and loads sized for it), from a design-time run of the amplifier alone whose deck is not in the project. The tempco bench now runs under mismatch as well: it trims each sample at 27 C on settled values and sweeps it from 0 to 70 C; the project's own rows tempco_mismatch and vref_trimmed_mismatch hold each of 30 samples to the limits of tempco and vref_trimmed.
     - tempco, 30 mismatch samples at tt
     - Coefficient 1.5 to 56 ppm/C after each sample's own trim, trimmed VREF within 0.123% of the target.
