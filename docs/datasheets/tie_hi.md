# tie_hi

Tie-high: constant 1 for unused inputs, through a pfet whose gate is held by a diode-connected nfet

Function: HI = 1; footprint `tie_hi`; height 5.10 um.

![layout of ulvb_fast__tie_hi](tie_hi.fast.png) ![layout of ulvb_lean__tie_hi](tie_hi.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 9.38 | - | - | - | - | - | - | all: 8.78e-07 |
| sleep-lean | ss | 9.38 | - | - | - | - | - | - | all: -8.78e-07 |
| fast | tt | 9.38 | - | - | - | - | - | - | all: -2.44e-06 |
| fast | ss | 9.38 | - | - | - | - | - | - | all: 4.68e-06 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).
