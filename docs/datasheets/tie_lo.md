# tie_lo

Tie-low: constant 0 for unused inputs, through an nfet whose gate is held by a diode-connected pfet

Function: LO = 0; footprint `tie_lo`; height 5.10 um.

![layout of ulvb_fast__tie_lo](tie_lo.fast.png) ![layout of ulvb_lean__tie_lo](tie_lo.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 9.38 | - | - | - | - | - | - | all: -1.66e-06 |
| sleep-lean | ss | 9.38 | - | - | - | - | - | - | all: 6.83e-07 |
| fast | tt | 9.38 | - | - | - | - | - | - | all: -2.24e-06 |
| fast | ss | 9.38 | - | - | - | - | - | - | all: 4.59e-06 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).
