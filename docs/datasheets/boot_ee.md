# boot_ee

Leakage-free (energy-efficient) bootstrapped driver (Lab 4 reference)

Function: Y = A; footprint `boot_ee`; height 5.10 um.

![layout of ulvb_fast__boot_ee](boot_ee.fast.png) ![layout of ulvb_lean__boot_ee](boot_ee.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 119.65 | 9.74 | 5.257 | 13.66 | 1.815 | 4.051 | 8.56 | A=0: 0.052, A=1: 0.0794 |
| sleep-lean | ss | 119.65 | 10.6 | 1.31e+04 | 7.062e+04 | 1.392e+04 | 2.214e+04 | 7.27 | A=0: 4.54e-05, A=1: 4.47e-05 |
| fast | tt | 136.07 | 12.2 | 0.4711 | 0.5319 | 0.1935 | 0.1982 | 10 | A=0: 15, A=1: 10.5 |
| fast | ss | 136.07 | 11.8 | 61.86 | 74.54 | 32.03 | 28.4 | 8.25 | A=0: 0.000667, A=1: 0.00105 |
| kit inv_16 tt | (kit) | - | 20.3 | 2.74 | 1.66 | 2.008 | 0.6252 | 1.25 | A=0: 0.233, A=1: 0.0796 |
| kit inv_16 ss | (kit) | - | 20.5 | 1.418e+04 | 3567 | 1.183e+04 | 3340 | 0.683 | A=0: 0.072, A=1: 0.072 |
| kit buf_8 tt | (kit) | - | 3.66 | 4.193 | 6.592 | 3.478 | 1.891 | 2.04 | A=0: 0.0835, A=1: 0.131 |
| kit buf_8 ss | (kit) | - | 3.82 | 1.607e+04 | 2.687e+04 | 1.969e+04 | 8373 | 1.58 | A=0: 0.0494, A=1: 0.0495 |
| kit clkbuf_16 tt | (kit) | - | 3.89 | 4.639 | 7.543 | 2.232 | 2.167 | 3.17 | A=0: 0.108, A=1: 0.133 |
| kit clkbuf_16 ss | (kit) | - | 4.2 | 1.57e+04 | 3.719e+04 | 1.145e+04 | 1.187e+04 | 2.43 | A=0: 0.0899, A=1: 0.0901 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).

![delay and energy against load](boot_ee.plot.png)
