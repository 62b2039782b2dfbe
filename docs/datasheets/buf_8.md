# buf_8

Buffer, drive 8: a quarter-size first stage driving two inv_4 output stages (Lab 2)

Function: X = A; footprint `buf`; height 5.10 um.

![layout of ulvb_fast__buf_8](buf_8.fast.png) ![layout of ulvb_lean__buf_8](buf_8.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 30.50 | 4.04 | 6.8 | 12.15 | 3.889 | 4.297 | 3.41 | A=0: 0.0153, A=1: 0.022 |
| sleep-lean | ss | 30.50 | 4.44 | 1.719e+04 | 4.553e+04 | 1.839e+04 | 1.253e+04 | 3.43 | A=0: -1.33e-05, A=1: -1.17e-05 |
| fast | tt | 18.77 | 2.95 | 0.3543 | 0.4221 | 0.1653 | 0.1564 | 2.62 | A=0: 14.6, A=1: 4.46 |
| fast | ss | 18.77 | 2.79 | 37.16 | 64.77 | 24 | 20.01 | 2.58 | A=0: 0.000425, A=1: 0.000479 |
| kit inv_16 tt | (kit) | - | 20.3 | 2.74 | 1.66 | 2.008 | 0.6252 | 1.25 | A=0: 0.233, A=1: 0.0796 |
| kit inv_16 ss | (kit) | - | 20.5 | 1.418e+04 | 3567 | 1.183e+04 | 3340 | 0.683 | A=0: 0.072, A=1: 0.072 |
| kit buf_8 tt | (kit) | - | 3.66 | 4.193 | 6.592 | 3.478 | 1.891 | 2.04 | A=0: 0.0835, A=1: 0.131 |
| kit buf_8 ss | (kit) | - | 3.82 | 1.607e+04 | 2.687e+04 | 1.969e+04 | 8373 | 1.58 | A=0: 0.0494, A=1: 0.0495 |
| kit clkbuf_16 tt | (kit) | - | 3.89 | 4.639 | 7.543 | 2.232 | 2.167 | 3.17 | A=0: 0.108, A=1: 0.133 |
| kit clkbuf_16 ss | (kit) | - | 4.2 | 1.57e+04 | 3.719e+04 | 1.145e+04 | 1.187e+04 | 2.43 | A=0: 0.0899, A=1: 0.0901 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).

![delay and energy against load](buf_8.plot.png)
