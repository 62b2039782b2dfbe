# boot_conv

Conventional bootstrapped driver (Lab 3 reference)

Function: Y = A; footprint `boot_conv`; height 5.10 um.

![layout of ulvb_fast__boot_conv](boot_conv.fast.png) ![layout of ulvb_lean__boot_conv](boot_conv.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 110.26 | 7.1 | 4.695 | 9.039 | 1.504 | 2.707 | 8.61 | A=0: 0.026, A=1: 0.0777 |
| sleep-lean | ss | 110.26 | 7.98 | 8521 | 4.751e+04 | 2666 | 1.411e+04 | 7.06 | A=0: -2.15e-05, A=1: -1.36e-05 |
| fast | tt | 107.92 | 6.27 | 0.3975 | 0.8742 | 0.1693 | 0.2545 | 8.34 | A=0: 17.5, A=1: 4.38 |
| fast | ss | 107.92 | 6.08 | 51.33 | 193.4 | 24.52 | 108.6 | 6.68 | A=0: 0.000565, A=1: 0.00056 |
| kit inv_16 tt | (kit) | - | 20.3 | 2.74 | 1.66 | 2.008 | 0.6252 | 1.25 | A=0: 0.233, A=1: 0.0796 |
| kit inv_16 ss | (kit) | - | 20.5 | 1.418e+04 | 3567 | 1.183e+04 | 3340 | 0.683 | A=0: 0.072, A=1: 0.072 |
| kit buf_8 tt | (kit) | - | 3.66 | 4.193 | 6.592 | 3.478 | 1.891 | 2.04 | A=0: 0.0835, A=1: 0.131 |
| kit buf_8 ss | (kit) | - | 3.82 | 1.607e+04 | 2.687e+04 | 1.969e+04 | 8373 | 1.58 | A=0: 0.0494, A=1: 0.0495 |
| kit clkbuf_16 tt | (kit) | - | 3.89 | 4.639 | 7.543 | 2.232 | 2.167 | 3.17 | A=0: 0.108, A=1: 0.133 |
| kit clkbuf_16 ss | (kit) | - | 4.2 | 1.57e+04 | 3.719e+04 | 1.145e+04 | 1.187e+04 | 2.43 | A=0: 0.0899, A=1: 0.0901 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).

![delay and energy against load](boot_conv.plot.png)
