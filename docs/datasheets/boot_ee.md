# boot_ee

Leakage-free (energy-efficient) bootstrapped driver (Lab 4 reference)

Function: Y = A; footprint `boot_ee`; height 5.10 um.

![layout of ulvb_fast__boot_ee](boot_ee.fast.png) ![layout of ulvb_lean__boot_ee](boot_ee.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 119.65 | 9.74 | 5.257 | 12.61 | 1.815 | 3.972 | 8.07 | A=0: 0.052, A=1: 0.0794 |
| sleep-lean | ss | 119.65 | 10.6 | 1.309e+04 | 7.029e+04 | 1.363e+04 | 2.208e+04 | 7 | A=0: 4.54e-05, A=1: 4.47e-05 |
| fast | tt | 136.07 | 12.3 | 0.4711 | 0.5319 | 0.1931 | 0.1977 | 9.43 | A=0: 15, A=1: 10.5 |
| fast | ss | 136.07 | 11.9 | 61.87 | 74.53 | 32.04 | 28.41 | 7.59 | A=0: 0.000667, A=1: 0.00105 |
| kit inv_16 tt | (kit) | - | 20.3 | 2.74 | 1.66 | 2.008 | 0.6252 | 1.25 | A=0: 0.233, A=1: 0.0796 |
| kit inv_16 ss | (kit) | - | 20.5 | 1.418e+04 | 3567 | 1.183e+04 | 3340 | 0.673 | A=0: 0.072, A=1: 0.072 |
| kit buf_8 tt | (kit) | - | 3.66 | 4.193 | 6.592 | 3.48 | 1.891 | 2.04 | A=0: 0.0835, A=1: 0.131 |
| kit buf_8 ss | (kit) | - | 3.82 | 1.607e+04 | 2.687e+04 | 1.969e+04 | 8375 | 1.59 | A=0: 0.0494, A=1: 0.0495 |
| kit clkbuf_16 tt | (kit) | - | 3.89 | 4.639 | 7.543 | 2.233 | 2.169 | 3.17 | A=0: 0.108, A=1: 0.133 |
| kit clkbuf_16 ss | (kit) | - | 4.21 | 1.57e+04 | 3.719e+04 | 1.145e+04 | 1.187e+04 | 2.4 | A=0: 0.0899, A=1: 0.0901 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).

![delay and energy against load](boot_ee.plot.png)
