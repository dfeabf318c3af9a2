# Coab

Coab is a nanopower bandgap reference and bias generator for IHP SG13G2. It gives a trimmed reference near 1.025 V and two cascoded bias sinks of 100 nA and 200 nA, runs from a 2.0 to 3.6 V battery over 0 to 70 C, and draws about 0.65 uA. Its start-up injects current into the core mirror once, then latches its detector off, so the settled start-up branch carries leakage only. Every device is a 3.3 V MOS (sg13_hv), an npn13G2, an rhigh resistor or a cap_cmim of the kit.

```
                                   vdd
  en, pd ──► coab_ctrl ──► on, on_b │
                              │     │
      ┌───────────────────────▼─────▼───────────────────────────────┐
      │ coab_core                                                    │
      │  cascoded pmos mirror on vgp/vcp: legs a, b, out, itail,    │
      │  inb, ibank, ibcas                                           │
      │   a: Q1 (4 units)   b: R1 + Q2 (32 units)   out: R2 + Q3 (32)│──► vref
      │  start-up: detector, latch, injector, start-up diode (vss_su)│
      └───┬──────┬──────────┬─────────────┬──────────────────┬──────┘
          va     vb      itail, inb     t0..t6          ibank, ibcas
          │      │        isense          │                   │
      ┌───▼──────▼──────────▼───┐   ┌─────▼─────┐       ┌─────▼─────┐
      │ coab_ota, folded cascode│   │ coab_trim │◄─trim │ coab_bank │──► ibn100, ibn200
      │ drives vgp              │   └───────────┘ [5:0] └───────────┘
      └─────────────────────────┘
```

The amplifier holds node A (Q1) at node B (R1 over Q2, one eighth of Q1's current density), so R1 carries delta-VBE/R1 and VREF = VBE3 + (R2/R1) delta-VBE. R2 has 145 fixed units and six binary segments of 1 to 32 units next to Q3. A high trim bit leaves its segment in, so VREF rises with the code, and code 32 is the untrimmed mid code. The sinks mirror the core current, so they are PTAT over rhigh.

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

## Results

RESULTS_TABLE

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, tclsh 8.6 and the sign-off command `signoff`, which runs the benches at the corners and holds every figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

```
make sim                          # the whole circuit at typical, main bench
make sim CORNER=ss VDD=2.0 TEMP=0 # the same at another corner
make mc SEED=7                    # mismatch bench, 30 samples from seed 7
make unit                         # tests of the measurement scripts
make test                         # unit tests, then signoff run on every configuration, then the pending list
```

`make test` is what CI runs (`.ci/run`).

## Contents

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level `coab` |
| bench/ | ngspice decks, one a bench |
| scripts/ | Tcl measurements, the two-pass runner and the tempco bench |
| tests/ | tcltest tests, their inputs in tests/cases/, the planted fault in tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review and design failures |
