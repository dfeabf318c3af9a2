Design review
=============

The plan was reviewed by reading it against the specification and its limits, by reviewers who took no part in it. Each finding below was then traced into the circuit and a bench. "Now" gives what the named run prints on the schematic at the sign-off corners (tt, ss, ff), or says that the case is not built yet.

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
     - Settled start-up current 1.6 pA at tt, 26 pA at ff. The extracted core is not built yet.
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
     - VREF within 1% 197 to 334 us after enable rises.
   * - R7
     - A core-current detector releases before the amplifier can hold the loop on a slow ramp.
     - Blocks settle_after_ramp at 1 ms
     - The detector senses a current taken from the amplifier's common source, which flows only when the input pair conducts. The tail has no cascode and the pair's well sits on its common source.
     - startup at 1 ms
     - The latch sets at 2.05 to 2.23 V. VREF settles 441 to 481 us after VDD passes 2.0 V, close to the 500 us limit.
   * - R8
     - The injector stayed armed in power-down and fought the vgp pull-up.
     - Power-down current
     - Injector, leaker and their reference are gated by on.
     - startup prints pd_idd_na
     - Supply current in power-down 0.76 nA at tt, 1.09 nA at ff.
   * - R9
     - Breaking the loop at vgp drops Cc and the mirror gates from the amplifier's load.
     - Misreads the margin
     - Middlebrook double injection at vgp without a DC break.
     - loop
     - Phase margin 89 to 90 degrees, crossover 10 to 16 kHz. The step check is not built yet.
   * - R10
     - 10 pF on VREF at ss leaves no time for the start-up.
     - Settling at ss
     - The VREF load is at most 5 pF, the injector moves vgp with 0.1 to 0.45 uA.
     - startup at ss
     - See R5 and R7.
   * - R11
     - The trim step window is 0.258 to 0.3%, and switch resistance spoils carries.
     - Trim rows
     - Spans and steps are shares of the mid-code VREF, smallest segment lowest, switch 0 under 0.3% of a unit at ss.
     - trim
     - Spans 9.0% and 8.7%, largest step 0.283%.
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
     - The project's own row restart_after_dip, at sag depths of 0.4, 1.0 and 1.5 V.
     - dip
     - See the results table in the README.
   * - D2
     - Resistor mismatch (1.2% a unit) makes the 31 to 32 carry step exceed 0.3% in about one part in four, and no bench looks at it.
     - Trim step under mismatch
     - The mismatch bench now reads all 64 codes and prints the largest step of each sample. Larger units or thermometer-coded upper segments are not built yet.
     - mismatch
     - See the results table in the README.
   * - D3
     - Trimming out a constant amplifier offset with a PTAT trim leaves a slope, about 85 ppm/C for a 3 sigma part at 1 mV sigma.
     - Tempco under mismatch
     - The amplifier's offset sigma is 0.37 mV (input pair 40u/20u, sinks and loads sized for it). A bench that trims each mismatch sample and sweeps it over temperature is not built yet.
     - A design-time run of the amplifier alone with the kit's mismatch libraries, 30 samples a corner, whose deck is not in the project
     - Offset sigma 0.36 to 0.39 mV over the corners and 0 to 70 C, from that run. The per-sample tempco bench is pending.
