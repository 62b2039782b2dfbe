# clkbuf_16

Clock buffer, drive 16: inv_16 output stage behind a first stage of about a quarter, rise and fall matched (Lab 2)

Function: X = A; footprint `clkbuf`; height 5.10 um.

![layout of ulvb_fast__clkbuf_16](clkbuf_16.fast.png) ![layout of ulvb_lean__clkbuf_16](clkbuf_16.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 58.65 | 10.3 | 9.748 | 8.968 | 3.581 | 2.844 | 6.91 | A=0: 0.0204, A=1: 0.0452 |
| sleep-lean | ss | 58.65 | 11.4 | 1.511e+04 | 3.422e+04 | 1.247e+04 | 8316 | 6.93 | A=0: 0.000415, A=1: 0.000429 |
| fast | tt | 32.84 | 7.51 | 0.3255 | 0.3008 | 0.1275 | 0.09879 | 5.15 | A=0: 29.1, A=1: 12.5 |
| fast | ss | 32.84 | 7.1 | 33 | 45.22 | 16.28 | 12.68 | 5.08 | A=0: 0.000831, A=1: 0.00103 |
| kit inv_16 tt | (kit) | - | 20.3 | 2.74 | 1.66 | 2.008 | 0.6252 | 1.25 | A=0: 0.233, A=1: 0.0796 |
| kit inv_16 ss | (kit) | - | 20.5 | 1.418e+04 | 3567 | 1.183e+04 | 3340 | 0.683 | A=0: 0.072, A=1: 0.072 |
| kit buf_8 tt | (kit) | - | 3.66 | 4.193 | 6.592 | 3.478 | 1.891 | 2.04 | A=0: 0.0835, A=1: 0.131 |
| kit buf_8 ss | (kit) | - | 3.82 | 1.607e+04 | 2.687e+04 | 1.969e+04 | 8373 | 1.58 | A=0: 0.0494, A=1: 0.0495 |
| kit clkbuf_16 tt | (kit) | - | 3.89 | 4.639 | 7.543 | 2.232 | 2.167 | 3.17 | A=0: 0.108, A=1: 0.133 |
| kit clkbuf_16 ss | (kit) | - | 4.2 | 1.57e+04 | 3.719e+04 | 1.145e+04 | 1.187e+04 | 2.43 | A=0: 0.0899, A=1: 0.0901 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).

![delay and energy against load](clkbuf_16.plot.png)
