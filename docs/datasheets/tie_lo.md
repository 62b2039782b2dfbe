# tie_lo

Tie-low: constant 0 for unused inputs, through an nfet whose gate is held by a diode-connected pfet

Function: LO = 0; footprint `tie_lo`; height 5.10 um.

![layout of ulvb_fast__tie_lo](tie_lo.fast.png) ![layout of ulvb_lean__tie_lo](tie_lo.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 9.38 | - | - | - | - | - | - | all: 9.76e-08 |
| sleep-lean | ss | 9.38 | - | - | - | - | - | - | all: 9.76e-08 |
| fast | tt | 9.38 | - | - | - | - | - | - | all: 9.76e-08 |
| fast | ss | 9.38 | - | - | - | - | - | - | all: 9.76e-08 |

Delays, slews and energy at the second table point of each axis: input transition (10-90 %) index 2, load 5 fF; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes.
