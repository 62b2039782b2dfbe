# tap

Well tap: n-tap to VPWR, p-tap to VGND, placed at the latch-up distance

Function: none (physical cell); footprint `tap`; height 5.10 um.

![layout of ulvb_fast__tap](tap.fast.png) ![layout of ulvb_lean__tap](tap.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 4.69 | - | - | - | - | - | - | all: -0 |
| sleep-lean | ss | 4.69 | - | - | - | - | - | - | all: -0 |
| fast | tt | 4.69 | - | - | - | - | - | - | all: -0 |
| fast | ss | 4.69 | - | - | - | - | - | - | all: -0 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).
