Coab nanopower bandgap reference and bias generator
===================================================

Coab is a bandgap reference with two current sinks for the IHP SG13G2 process. It gives a trimmed reference near 1.023 V and cascoded sinks of 100 nA and 200 nA, draws 0.805 uA from a 2.0 to 3.6 V battery at typical conditions (tt, see Electrical characteristics), and works from 0 to 70 C. An op-amp forces the delta-VBE of an 8:1 pair of npn13G2 groups across R1, and the mirror copies that current through R2 into a third group, so that

    VREF = VBE3 + (R2/R1) (delta-VBE + Vos)

where Vos is the amplifier's input offset. R2 holds a 6-bit trim on pins. A self-disabling start-up injects current into the core mirror once, latches its detector off from the core current, and restarts a core that a supply sag has left dead. After a short outage of the supply, and after a fast ramp to 3.6 V at ff and 0 C, the core is started by the alive monitor instead (see Start-up). Every device is a 3.3 V MOS (sg13_hv), an npn13G2, an rhigh resistor or a cap_cmim of the kit.

Block diagram
-------------

::

                                   vdd
  en, pd --> coab_ctrl --> on, on_b |
                              |     |
      +-----------------------v-----v-------------------------------+
      | coab_core                                                    |
      |  cascoded pmos mirror on vgp/vcp: legs a, b, out, itail,    |
      |  inb, ibank, ibcas                                           |
      |   a: Q1 (4 units)   b: R1 + Q2 (32 units)   out: R2 + Q3 (32)|--> vref
      |  start-up: detector, latch, injector, alive monitor (vss_su) |
      +---+------+----------+-------------+------------------+------+
          va     vb      itail, inb     t0..t6          ibank, ibcas
          |      |        isense          |                   |
      +---v------v----------v---+   +-----v-----+       +-----v-----+
      | coab_ota, folded cascode|   | coab_trim |<-trim | coab_bank |--> ibn100, ibn200
      | drives vgp              |   +-----------+ [5:0] +-----------+
      +-------------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 2.0 to 3.6 V battery
   * - vss
     - supply
     - ground and substrate
   * - en
     - input, vdd level
     - enable, active high
   * - pd
     - input, vdd level
     - power-down, active high, overrides en
   * - trim0 to trim5
     - input, vdd level
     - trim code of R2, trim5 the most significant bit; 32 is the untrimmed mid code
   * - vref
     - output
     - reference, for gate loads, with at least 5 pF on the pin
   * - ibn100, ibn200
     - output
     - current sinks of 100 nA and 200 nA at typical conditions, for 0.4 to 1.4 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 2.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Capacitance on vref
     - 5
     - 5
     -
     - pF
   * - DC current drawn from vref
     -
     - 0
     -
     - A
   * - Sink output voltage
     - 0.4
     -
     - 1.4
     - V

The logic inputs en, pd and trim0 to trim5 are static CMOS inputs for levels of 0 and vdd. The benches drive them rail to rail through 10 kohm with 20 ns (enable) and 100 ns (trim) edges, and intermediate levels are not characterised.

The logic that sees these pins (the control gates, the trim drivers and the start-up latch) runs on the full supply. At 3.6 V its gates see more than the 3.3 V that the kit's process specification gives for the sg13_hv devices, the exposure that the kit's own 3.3 V I/O cells take in their fast corner. The analog gates stay below 3.3 V.

Electrical characteristics
--------------------------

Every figure comes from the whole circuit on transistors, with coab_core extracted from its layout and the other four blocks from their schematics, as the whole sign-off printed it (``signoff run signoff/coab.toml`` in the CI run of c1c92a2 on a clean clone, 2026-12-27). The supply rejection rows come from ``make datasheet`` on the same circuit. Min and max are over the corners tt (3.3 V, 27 C), ss (2.0 V, 0 C, resistors, capacitors and npn13G2 at their worst case) and ff (3.6 V, 70 C, at their best case), and over the conditions given. Typ is tt. Rows marked mismatch are over 30 mismatch samples (seed 1) at tt. The last row compares the real-number model with the transistors (see Real-number model).

.. list-table::
   :header-rows: 1
   :widths: 34 30 9 9 9 9

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - VREF, mid code 32
     - corner's supply and temperature
     - 1.0254
     - 1.0254
     - 1.0274
     - V
   * - VREF after the 27 C trim, from 1.0230 V
     - codes 31, 30, 31
     - 
     - 0.032
     - 0.107
     - %
   * - VREF after the 27 C trim, from 1.0230 V, mismatch
     - 30 samples, tt
     - 
     - 
     - 0.126
     - %
   * - Temperature coefficient, box, 0 to 70 C
     - after the 27 C trim
     - 1.9
     - 1.9
     - 3.4
     - ppm/C
   * - Temperature coefficient, box, 0 to 70 C, mismatch
     - 30 samples, tt, each after its own trim
     - 0.7
     - 
     - 34.0
     - ppm/C
   * - Temperature coefficient, box, 0 to 70 C, mismatch, mean and 3 sigma
     - 30 samples, tt, each after its own trim
     - 
     - 
     - 35.4
     - ppm/C
   * - Trim span below mid code
     - 27 C
     - 8.43
     - 8.45
     - 
     - %
   * - Trim span above mid code
     - 27 C
     - 8.16
     - 8.19
     - 
     - %
   * - Trim step
     - 27 C
     - 
     - 0.264
     - 0.264
     - %
   * - Trim step, mismatch, carries included
     - 30 samples, tt, 27 C
     - 0.262
     - 
     - 0.282
     - %
   * - Untrimmed VREF error, mean and 3 sigma, as a share of the trim span on its side
     - 30 samples, tt, 27 C
     - -43.7
     - 
     - 51.7
     - %
   * - Line regulation
     - 2.0 to 3.6 V
     - 0.005
     - 0.006
     - 0.008
     - %/V
   * - VREF supply rejection
     - 100 Hz, small signal on VDD
     - 68.9
     - 71.8
     - 
     - dB
   * - VREF supply rejection
     - 1 kHz
     - 50.1
     - 52.0
     - 
     - dB
   * - VREF supply rejection, least
     - 1 Hz to 1 MHz, near the loop crossover
     - 37.6
     - 37.9
     - 
     - dB
   * - Sink change with the supply
     - 1 kHz, both sinks
     - 
     - 0.32
     - 0.44
     - %/V
   * - Supply current, enabled, delivered bias excluded
     - ss 2.0 V 0 C, tt, ff 3.6 V 70 C
     - 0.556
     - 0.805
     - 1.342
     - uA
   * - Supply current in power-down
     - en low, second half of 1 ms, 2.0 and 3.3 V, and 3.6 V at ff in the model bench's start-up run
     - 0.85
     - 0.93
     - 1.28
     - nA
   * - Start-up branch current, settled
     - 
     - 0.005
     - 0.006
     - 0.033
     - nA
   * - Start-up time, 1 us ramp to 3.3 V
     - from VDD passing 2.0 V to VREF within 1%
     - 128
     - 165
     - 217
     - us
   * - Start-up time, 1 ms ramp to 3.3 V
     - as above
     - 178
     - 178
     - 296
     - us
   * - Start-up time, 1 us or 1 ms ramp to 2.0 V
     - power-up of a discharged part, from VDD passing 1.99 V
     - 101
     - 
     - 331
     - us
   * - Start-up time, 1 us or 1 ms ramp to 2.0 V, hot
     - ss, 70 C, power-up of a discharged part, from VDD passing 1.99 V
     - 205
     - 
     - 376
     - us
   * - Start-up time from enable
     - 3.3 V, en low for 1 ms
     - 122
     - 158
     - 202
     - us
   * - Start-up time from enable
     - 2.0 V, en low for 1 ms
     - 232
     - 232
     - 322
     - us
   * - Start-up time from a 50 ns enable pulse
     - 3.3 V
     - 113
     - 143
     - 167
     - us
   * - Start-up pulses after the first
     - per power-up to 2.0 or 3.3 V, or enable
     - 
     - 0
     - 0
     - 
   * - VREF overshoot at start-up
     - 3.3 V and 2.0 V, both ramps and every enable, 5 pF on vref
     - 0.01
     - 
     - 2.51
     - %
   * - Restart after a 10 ms sag to 0 to 1.5 V
     - return to 3.3 V in 1 us, from VDD passing 2.0 V
     - 37
     - 
     - 286
     - us
   * - Restart after a 10 ms sag to 0 to 1.5 V
     - return to 3.3 V over 100 us to 10 ms
     - 0
     - 
     - 325
     - us
   * - Core loop phase margin
     - 
     - 88.8
     - 89.1
     - 89.1
     - deg
   * - Core loop crossover
     - 
     - 8.4
     - 9.6
     - 11.0
     - kHz
   * - ibn100 at 0.8 V
     - 
     - 68.5
     - 100.5
     - 170.1
     - nA
   * - ibn200 at 0.8 V
     - 
     - 137.1
     - 201.0
     - 340.3
     - nA
   * - Sink change from 0.4 to 1.4 V, against 0.8 V
     - 2.0 V supply, both sinks
     - 0.033
     - 0.041
     - 0.047
     - %
   * - VREF noise, 1 Hz to 10 kHz
     - tt, .noise
     - 
     - 195
     - 
     - uVrms
   * - Model VREF against the transistors
     - 0, 27 and 70 C, codes 0, 32 and 63
     - 
     - 0.008
     - 0.030
     - mV

The spread of VREF at mid code across corners (1.0254 to 1.0272 V) and of the sinks (68.6 to 170.1 nA) follows from the design. VREF is a bandgap that the trim centres, while the sinks are the PTAT core current, which also follows the sheet resistance of rhigh. The coefficient under mismatch comes mostly from threshold mismatch in the core mirror and the amplifier, which leaves a constant error that the 27 C trim turns into slope (see the design review). The noise misses the project's stretch goal of 100 uVrms.

Functional description
----------------------

Reference
~~~~~~~~~

The amplifier holds node a (Q1, four units) at node b (R1 over Q2, 32 units), so R1 carries delta-VBE over R1, about 100 nA at 27 C at typical conditions. The mirror copies this current into the output leg, where it flows through R2 and the trim segments into Q3 (32 units). R1 and R2 are rhigh, so their temperature coefficient cancels in the ratio, and mid code puts VREF at its zero-coefficient point near 1.025 V. The sinks mirror the core current, which is proportional to absolute temperature over an rhigh resistor. They therefore rise by about 50% from 0 to 70 C and follow the sheet resistance of rhigh across corners.

Start-up
~~~~~~~~

At a power-up of a discharged part and at every enable the latch starts reset. An injector pulls vgp down, a diode of 16 mirror units is switched onto vgp to limit each leg to a quarter of the injector current, and a 0.3/100 um PMOS feeds the amplifier's bias node inb. Two sense devices, one on each amplifier input, share the amplifier's tail. Once the input pair conducts, the detector rises, the latch sets and the injection ends, so the settled start-up branch carries only leakage. At tt VREF is within 1% of its final value 165 us after a 1 us ramp to 3.3 V passes 2.0 V, and within 500 us at every corner (see Electrical characteristics).

An alive monitor keeps a 1 pF node at vdd through a PMOS copy of the mirror while the core carries current. During a supply sag it follows the supply down, because the compensation capacitor holds vgp a gate drive below vdd. If the core comes back dead, the node stays a threshold below the returning supply, and after a delay of tens of microseconds the monitor resets the latch and the detector, which starts the core again. A core that runs through the sag lifts the node before that and sees no injection.

In two cases the latch comes up set on a core that carries almost no current, so the alive monitor, not the power-up injection, starts the core.

- After the supply has been at 0 V for 100 us to 10 ms, the latch can still hold charge and come up set with the returning supply, so there is no power-up injection and the core starts only after the monitor's delay. A return to 3.3 or 3.6 V still settles within 500 us, but a return to 2.0 V fails the 500 us start-up time. The start-up times for ramps to 2.0 V in Electrical characteristics hold for a power-up of a discharged part, and the restart times for returns to 3.3 V.
- At ff and 0 C, a 1 us ramp to 3.6 V couples the supply edge into the detector, which sets the latch before the core conducts. The monitor then starts the core with a second injection.

Both cases were found in runs of the whole circuit with the extracted core outside the project's benches, and no row of the specification covers them: the start-up bench powers up a discharged part to 2.0 and 3.3 V, and the dip bench returns to 3.3 V.

A sag to 1.0 V with a fall of about 1 us takes the core's current down to a few percent for 4 to 15 us, because the wiring of the cascode gate lags the supply. The core comes back by itself without an injection and carries 79% of its current at the end of a 10 ms sag at typical conditions. VREF cannot stay above a 1.0 V supply, so after such a sag it comes back from about 11% low at the rate of R2 and its load.

Enable and power-down
~~~~~~~~~~~~~~~~~~~~~

The core runs when en is high and pd is low. Otherwise vgp and the cascode gate are parked at vdd, nodes a and b are clamped to ground, the latch and the detector are reset and the bias bank is clamped, so both sinks carry no current. VREF is not driven in power-down. It decays from its value through R2 and Q3 (to about 0.36 V 1 ms after enable falls at typical conditions) and must not be used. The supply current in power-down is given in Electrical characteristics.

Trim
~~~~

R2 has 147 fixed units of the unit resistor of R1 and six binary segments of 1 to 32 trim units next to Q3, each shorted by an NMOS switch when its bit is low. A high bit leaves its segment in, so VREF rises with the code by about 0.264% a code. Code 32 is the untrimmed mid code, and codes 0 and 63 reach at least 8% below and above it at every corner.

The trim target is 1.0230 V at 27 C, the zero-coefficient point of VREF found from code sweeps at 0, 27 and 70 C at typical conditions. To find the code at test, set the part to 27 C, enable it and wait 1 ms, then search the code by successive approximation from trim5 down to trim0, keeping each bit when VREF stays below the target, with 200 us of settling after each code change (eight time constants of R2 with 5 pF on vref). Of the code found and the next one, keep the one whose VREF lies nearer the target. Because VREF rises with the code in every step, the search needs six measurements and two more for the final choice. The trim pins are static inputs, so the code must stay applied while the part runs.

Sinks
~~~~~

ibn100 is one unit and ibn200 two units of a cascoded NMOS bank whose reference is a four-unit leg of the core mirror. Each sink holds its current within 0.06% from 0.4 to 1.4 V at a 2.0 V supply. Outputs below 0.4 V are not characterised.

Application notes
-----------------

VREF is the top of R2 (about 5.1 MOhm at mid code) in the mirror's output leg. It may drive gates only. A DC load current I lowers VREF by about I times R2, so 1 nA of leakage into a load costs 5 mV. A resistive load, an ADC's sampling capacitor or a comparator input with a leakage path needs a buffer. The capacitance on VREF is outside the core loop, so it does not affect stability, but it sets a time constant of about R2 times C (25 us with the 5 pF of every bench). A larger capacitor lengthens the settling after power-up and after a code change in proportion. Keep at least 5 pF on VREF: the injector overdrives the output leg before the latch sets, and only R2 with the capacitance on VREF filters that, so with less than 5 pF VREF overshoots at power-up and at enable by far more than the overshoot row in Electrical characteristics gives.

The sinks are outputs of an NMOS cascode and must be pulled up by their load to between 0.4 and 1.4 V. They are PTAT, so a circuit that needs a fixed current over temperature must take its bias elsewhere. Both sinks are off in power-down.

The noise of VREF is 195 uVrms from 1 Hz to 10 kHz at typical conditions (row noise_stretch in the CI run of c1c92a2), mostly a white floor, with flicker noise above it only below about 50 Hz (see Noise under Typical performance curves). A circuit that needs less must filter VREF with a resistor and capacitor of its own, keeping the resistor's DC current at zero.

Layout
------

.. image:: coab_core_layout.png

Only coab_core is drawn. It is 346.5 by 360.0 um (124,740 um2). From the bottom it holds the npn array in common centroid with a ring of dummies, R1 interdigitated with the fixed part of R2, the trim units, the mirror row with its cascode row above it, the start-up logic to the right of the mirror, and the long start-up devices with the four MIM capacitors at the top. The amplifier, the trim switches, the bias bank and the control gates are not drawn, and the sign-off simulates them from their schematics.

The nets of coab_core are labelled on Metal3 where they leave the cell's trunks. The table gives each label's position from the lower left corner of the cell's bounding box, as ``make layout`` writes it.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Net
     - x (um)
     - y (um)
     - Use
   * - vdd
     - 9.8
     - 349.9
     - supply
   * - vss
     - 16.9
     - 314.5
     - ground
   * - vss_su
     - 4.2
     - 351.5
     - start-up ground, vss in coab
   * - on
     - 214.8
     - 253.7
     - from coab_ctrl
   * - on_b
     - 224.4
     - 300.9
     - from coab_ctrl
   * - vgp
     - 7.3
     - 303.3
     - mirror gate, from coab_ota
   * - va
     - 18.6
     - 296.9
     - node a, to coab_ota
   * - vb
     - 16.2
     - 297.7
     - node b, to coab_ota
   * - vref
     - 15.4
     - 298.5
     - reference output
   * - t0
     - 17.8
     - 176.3
     - trim node, to coab_trim
   * - t1
     - 10.6
     - 183.5
     - trim node, to coab_trim
   * - t2
     - 11.4
     - 182.7
     - trim node, to coab_trim
   * - t3
     - 12.2
     - 181.9
     - trim node, to coab_trim
   * - t4
     - 12.9
     - 181.1
     - trim node, to coab_trim
   * - t5
     - 13.8
     - 180.3
     - trim node, to coab_trim
   * - t6
     - 14.6
     - 179.5
     - trim node, to coab_trim
   * - itail
     - 9.0
     - 249.7
     - to coab_ota
   * - inb
     - 3.4
     - 355.5
     - to coab_ota
   * - isense
     - 221.2
     - 304.9
     - from coab_ota
   * - ibank
     - 1.8
     - 299.3
     - to coab_bank
   * - ibcas
     - 2.6
     - 295.3
     - to coab_bank

Real-number model
-----------------

model/coab.sv is a real-number SystemVerilog model of the whole circuit. It gives VREF against temperature, supply and trim code, the sink currents, the supply current, power-down, and the start-up delay after power-up and after enable. Its parameters come from simulations of the blocks at a corner, which the model bench makes (``make model CORNER=tt``, ``ss`` or ``ff``), and never from the whole circuit's VREF that it is compared with.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Port
     - Type
     - Function
   * - vdd
     - input real
     - supply in volts; below vdd_min the part is off
   * - temp
     - input real
     - junction temperature in C
   * - en, pd
     - input logic
     - enable and power-down as on the circuit; an unknown level counts as off
   * - trim
     - input logic [5:0]
     - trim code
   * - vref
     - output real
     - VREF in volts, 0 while off
   * - ibn100, ibn200
     - output real
     - sink currents in amperes, 0 while off
   * - idd
     - output real
     - supply current in amperes
   * - ready
     - output logic
     - high once VREF is within 1% of its final value

Equations
~~~~~~~~~

With T in kelvin, T0 = 300.15 K, dT = T - T0 and vt = kT/q, the model computes

- VBE3(T) = vg0 - (vg0 - vbe3_27) T/T0 - eta vt ln(T/T0), VBE of Q3 at the core current,
- delta-VBE(T) = dvbe_27 (T/T0) (1 + dvbe_tc1 dT + dvbe_tc2 dT^2),
- R1(T) = r1_27 (1 + r1_tc1 dT + r1_tc2 dT^2),
- R2(code, T) = r2_zero(T) + (sum of segmentN_27 over the set bits) (1 + segment_tc1 dT + segment_tc2 dT^2), with r2_zero(T) in the form of R1(T),
- Vos = offset + offset_per_volt (vdd - vdd_nominal),
- I = (delta-VBE + Vos)/R1, the core current, and VREF = VBE3 + R2 I.

The sinks are I and 2 I. The supply current is supply_current scaled by I over its value at temp_nominal. After the supply passes vdd_min with en high, or after en rises, VREF approaches its final value with one time constant, so that it is within 1% after startup_delay or enable_delay, when ready rises.

The model bench obtains the parameters as follows.

- bench/model_core.sp drives equal currents into nodes a, b and vref of coab_core with the mirror held off and the start-up parked, and coab_trim on the trim nodes. A sweep of the current gives delta-VBE and R1 against current, from which the core current I follows with the amplifier's offset. One sweep at that current, over code 0 and each segment in alone, gives VBE3, delta-VBE, R1, R2 at code 0 and R2 with each segment.
- bench/model_ota.sp biases coab_ota from ideal sources at the core's leg currents, with its inputs at VBE of Q1 and its output held a mirror gate drive (0.75 V) below vdd, where the settled circuit has 0.78 to 0.83 V at 27 C. The offset is the input at which the output carries no current, and its shift for 0.1 V more at the output gives the gain.
- Each of these runs at 0, 27 and 70 C, and the three values of each quantity set its three coefficients. The model keeps the offset of 27 C at every temperature, and offset_per_volt comes from amplifier runs at 2.0 and 3.6 V at 27 C.
- supply_current is the supply current at the end of the bench's own settled run of the whole circuit at the corner, and powerdown_current, startup_delay and enable_delay come from the startup deck (1 us ramp), as the startup bench prints them at the corner.

Parameters by corner
~~~~~~~~~~~~~~~~~~~~

The model bench wrote these in the CI run of c1c92a2 (2026-12-27). Segments 1 to 4 are 2, 4, 8 and 16 times segment 0 within 0.01%, and R2's coefficients equal R1's within 3 ppm/K. The fitted vg0 is the extrapolation of VBE at a PTAT current over 0 to 70 C, not the silicon bandgap.

.. list-table::
   :header-rows: 1
   :widths: 18 40 10 10 10 12

   * - Parameter
     - Quantity
     - tt
     - ss
     - ff
     - Unit
   * - vbe3_27
     - VBE of Q3 at the core current, 27 C
     - 0.51276
     - 0.51481
     - 0.51423
     - V
   * - vg0
     - extrapolated bandgap voltage of that VBE
     - 1.0015
     - 1.0016
     - 1.0015
     - V
   * - eta
     - curvature of that VBE
     - 1.850
     - 1.845
     - 1.843
     - 
   * - dvbe_27
     - delta-VBE of Q1 against Q2, 27 C
     - 55.043
     - 55.050
     - 55.039
     - mV
   * - dvbe_tc1
     - departure of delta-VBE from PTAT, first order
     - 168.2
     - 168.6
     - 168.0
     - ppm/K
   * - dvbe_tc2
     - second order
     - 0.0125
     - 0.0128
     - 0.0113
     - ppm/K2
   * - r1_27
     - R1, 27 C
     - 547.93
     - 684.15
     - 411.71
     - kohm
   * - r1_tc1
     - R1 first-order coefficient
     - -2300
     - -2300
     - -2300
     - ppm/K
   * - r1_tc2
     - R1 second-order coefficient
     - 2.101
     - 2.100
     - 2.101
     - ppm/K2
   * - r2_zero_27
     - R2 at code 0 with its switches, 27 C
     - 4240.2
     - 5295.6
     - 3186.2
     - kohm
   * - segment0_27
     - segment 0 (one trim unit), 27 C
     - 26.957
     - 33.644
     - 20.256
     - kohm
   * - segment5_27
     - segment 5 (32 trim units), 27 C
     - 862.6
     - 1076.4
     - 648.2
     - kohm
   * - offset
     - amplifier input offset
     - -0.69
     - -0.03
     - -5.18
     - uV
   * - offset_per_volt
     - its change with the supply
     - -1.89
     - -0.81
     - -3.23
     - uV/V
   * - vdd_nominal
     - supply of the characterisation
     - 3.3
     - 2.0
     - 3.6
     - V
   * - supply_current
     - supply current at temp_nominal
     - 0.805
     - 0.556
     - 1.342
     - uA
   * - temp_nominal
     - temperature of the settled and startup runs
     - 27
     - 0
     - 70
     - C
   * - powerdown_current
     - supply current in power-down
     - 0.93
     - 0.85
     - 1.28
     - nA
   * - startup_delay
     - VREF within 1% after a 1 us ramp
     - 165
     - 319
     - 123
     - us
   * - enable_delay
     - VREF within 1% after enable
     - 158
     - 266
     - 119
     - us

Agreement
~~~~~~~~~

VREF of the model and of the whole circuit on transistors (coab_core extracted), at each corner's supply, in the same run. The error is the largest of the nine points at each corner, and the row model_agreement holds it to 1.5 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Code
     - 0 C model / circuit (V)
     - 27 C model / circuit (V)
     - 70 C model / circuit (V)
     - Largest error (mV)
   * - tt
     - 0
     - 0.94669 / 0.94670
     - 0.93872 / 0.93872
     - 0.92597 / 0.92597
     - 
   * - 
     - 32
     - 1.02520 / 1.02521
     - 1.02537 / 1.02538
     - 1.02575 / 1.02574
     - 0.008
   * - 
     - 63
     - 1.10126 / 1.10126
     - 1.10932 / 1.10932
     - 1.12240 / 1.12240
     - 
   * - ss
     - 0
     - 0.94869 / 0.94869
     - 0.94092 / 0.94092
     - 0.92851 / 0.92851
     - 
   * - 
     - 32
     - 1.02716 / 1.02716
     - 1.02753 / 1.02753
     - 1.02824 / 1.02823
     - 0.030
   * - 
     - 63
     - 1.10318 / 1.10317
     - 1.11145 / 1.11143
     - 1.12486 / 1.12483
     - 
   * - ff
     - 0
     - 0.94798 / 0.94800
     - 0.94013 / 0.94015
     - 0.92761 / 0.92760
     - 
   * - 
     - 32
     - 1.02647 / 1.02650
     - 1.02678 / 1.02680
     - 1.02736 / 1.02736
     - 0.027
   * - 
     - 63
     - 1.10252 / 1.10255
     - 1.11072 / 1.11074
     - 1.12401 / 1.12400
     - 

The error is 0.008 to 0.030 mV, against 0.04 to 0.14 mV before the mirror's units were lengthened from 16 to 48 um. The model takes the output leg's current to be exactly that of leg b, and the mirror itself is not characterised; this remaining error was not traced further.

Limits of the model
~~~~~~~~~~~~~~~~~~~

The model has no mismatch, noise or loop dynamics. Its line term comes from the amplifier's offset alone and gives about -0.0024%/V at tt, while the transistors show up to 0.013%/V (line_regulation at ff), set by the mirror rather than the amplifier. VREF is 0 while the model is off, where the circuit's VREF decays slowly and is not driven. The start-up is a single exponential with the delays that the startup bench printed at the corner, not the injection and settling of the circuit.

Use
~~~

Instantiate ``coab`` with the default parameters (tt) or with the parameters of a corner, which ``make model CORNER=ss`` writes to build/model/ss/spec/model/ss/model/parameters.svh as a parameter list::

    coab #(
    `include "parameters.svh"
    ) reference (.vdd(supply), .temp(temp), .en(en), .pd(pd), .trim(trim),
                 .vref(vref), .ibn100(ibn100), .ibn200(ibn200), .idd(idd), .ready(ready));

The model needs an event queue with real numbers (Icarus Verilog 13 with ``-g2012`` is used here). It updates its outputs every microsecond (time_step). model/coab_tb.sv checks power-up, power-down, enable, a trim sweep that rises with the code in steps under 0.3%, and that no output is unknown after the first update. ``make unit`` runs it in Icarus.

Typical performance curves
--------------------------

Every curve comes from the whole circuit, with coab_core extracted from its layout (the netlist build/pex/coab_core.spice) and the other four blocks from their schematics. ``make datasheet`` ran the benches of bench/datasheet.toml on 2026-12-27, on the circuit of this release, and drew the plots with doc/plots/curves.gp. Each plot names its ``signoff sim`` command.

VREF against temperature
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/vref_temp.png

Each corner is trimmed at 27 C to the code nearest the 1.0230 V target (code 31 at tt and ff, 30 at ss), then swept from 0 to 70 C. The box coefficients are 1.9, 3.4 and 2.8 ppm/C at tt, ss and ff.

VREF against trim code
~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/vref_trim.png

VREF rises with the code in every step at 27 C at tt, ss and ff.

Start-up
~~~~~~~~

.. image:: plots/startup_1us.png

.. image:: plots/startup_1ms.png

.. image:: plots/enable.png

At tt and 3.3 V, VREF settles within 1% 165 us after a 1 us supply ramp passes 2.0 V, 178 us after a 1 ms ramp does, and 158 us after en rises at the end of 1 ms low, with no second start-up pulse. During the 1 ms with en low VREF is not driven and decays towards 0.36 V.

Supply current
~~~~~~~~~~~~~~

.. image:: plots/supply.png

The supply current at tt, without the sinks' delivered current, is 0.693, 0.805 and 1.011 uA at 3.3 V at 0, 27 and 70 C, and moves by less than 0.2% from 2.0 to 3.6 V. It follows the PTAT core current.

Sinks
~~~~~

.. image:: plots/sinks.png

Both sinks at a 2.0 V supply, at tt (27 C), ss (0 C) and ff (70 C). Each stays within 0.05% of its value at 0.8 V from 0.4 to 1.4 V. ibn100 spans 68.5 nA at ss to 170 nA at ff.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: plots/psrr.png

A small signal on the supply, behind 10 ohm, at the three corners. VREF's rejection is 69 to 72 dB at 100 Hz and 50 to 54 dB at 1 kHz, and is least near the loop's crossover, 37.6 to 38.4 dB between 7 and 10 kHz. Above it the compensation capacitor to vdd and the mirror's gates carry vgp with the supply. The sinks, held at 0.8 V, move by 0.24 to 0.44% of their current per volt of supply at 1 kHz.

Noise
~~~~~

.. image:: plots/noise.png

The VREF noise density at tt, 3.3 V, 27 C from ``.noise``. It is 19 uV/sqrt(Hz) at 1 Hz, falls as flicker noise to about 2.8 uV/sqrt(Hz) near 100 Hz, and rolls off above a few kHz. The total from 1 Hz to 10 kHz is 195 uVrms. A fit of a white floor and a 1/f part below 1 kHz gives a floor of 2.3 uV/sqrt(Hz) and a 1/f corner at 53 Hz, so 189 uVrms of the total is white and 49 uVrms is 1/f. The amplifier's devices make 58% of the noise power, the core the rest.
