# inv_4

Inverter, drive 4, folded fingers (Lab 1 reference)

Function: Y = ~A; footprint `inv`; height 5.10 um.

![layout of ulvb_fast__inv_4](inv_4.fast.png) ![layout of ulvb_lean__inv_4](inv_4.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 16.42 | 7.25 | 4.502 | 3.557 | 5.578 | 3.863 | 0.689 | A=0: 0.0104, A=1: 0.00247 |
| sleep-lean | ss | 16.42 | 7.98 | 2.373e+04 | 6754 | 2.994e+04 | 2842 | 0.663 | A=0: 2.19e-05, A=1: 1.01e-05 |
| fast | tt | 11.73 | 5.65 | 0.1753 | 0.1623 | 0.211 | 0.1587 | 0.474 | A=0: 0.436, A=1: 7.17 |
| fast | ss | 11.73 | 5.34 | 26.58 | 14.66 | 37.69 | 12.49 | 0.475 | A=0: 0.000204, A=1: 0.000166 |
| kit inv_16 tt | (kit) | - | 20.3 | 2.74 | 1.66 | 2.008 | 0.6252 | 1.25 | A=0: 0.233, A=1: 0.0796 |
| kit inv_16 ss | (kit) | - | 20.5 | 1.418e+04 | 3567 | 1.183e+04 | 3340 | 0.683 | A=0: 0.072, A=1: 0.072 |
| kit buf_8 tt | (kit) | - | 3.66 | 4.193 | 6.592 | 3.478 | 1.891 | 2.04 | A=0: 0.0835, A=1: 0.131 |
| kit buf_8 ss | (kit) | - | 3.82 | 1.607e+04 | 2.687e+04 | 1.969e+04 | 8373 | 1.58 | A=0: 0.0494, A=1: 0.0495 |
| kit clkbuf_16 tt | (kit) | - | 3.89 | 4.639 | 7.543 | 2.232 | 2.167 | 3.17 | A=0: 0.108, A=1: 0.133 |
| kit clkbuf_16 ss | (kit) | - | 4.2 | 1.57e+04 | 3.719e+04 | 1.145e+04 | 1.187e+04 | 2.43 | A=0: 0.0899, A=1: 0.0901 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).

![delay and energy against load](inv_4.plot.png)
