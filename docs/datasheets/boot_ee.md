# boot_ee

Leakage-free (energy-efficient) bootstrapped driver (Lab 4 reference)

Function: Y = A; footprint `boot_ee`; height 5.10 um.

![layout of ulvb_fast__boot_ee](boot_ee.fast.png) ![layout of ulvb_lean__boot_ee](boot_ee.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 126.68 | 12 | 3.307 | 7.034 | 1.313 | 3.037 | 7.97 | A=0: 0.0164, A=1: 0.000511 |
| sleep-lean | ss | 126.68 | 12.3 | 3221 | 3.529e+04 | 3323 | 1.876e+04 | 7.25 | A=0: 2.33e-06, A=1: 9.07e-08 |
| fast | tt | 131.38 | 12.8 | 0.3578 | 1.864 | 0.145 | 5.733 | 1.32e+03 | A=0: 14.9, A=1: 6.75 |
| fast | ss | 131.38 | 11.9 | 47.83 | 1940 | 48.43 | 4592 | 1.11e+03 | A=0: 0.000501, A=1: 0.000247 |
| kit inv_16 tt | (kit) | - | 21.9 | 1.012 | 0.4969 | 1.004 | 0.2048 | 1.4 | A=0: 0.233, A=1: 0.0076 |
| kit inv_16 ss | (kit) | - | 22.3 | 5138 | 651.2 | 6248 | 2728 | 159 | A=0: 0.0597, A=1: 8.45e-06 |

Delays, slews and energy at the second table point of each axis: input transition (10-90 %) index 2, load 5 fF; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes.

![delay and energy against load](boot_ee.plot.png)
