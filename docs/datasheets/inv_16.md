# inv_16

Inverter, drive 16, folded fingers (Lab 1 reference)

Function: Y = ~A; footprint `inv`; height 5.10 um.

![layout of ulvb_fast__inv_16](inv_16.fast.png) ![layout of ulvb_lean__inv_16](inv_16.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 44.57 | 28.8 | 2.886 | 2.467 | 2.326 | 1.609 | 2.71 | A=0: 0.0416, A=1: 0.00978 |
| sleep-lean | ss | 44.57 | 31.5 | 1.507e+04 | 5798 | 1.256e+04 | 2598 | 2.63 | A=0: 0.000131, A=1: 0.000109 |
| fast | tt | 25.81 | 22.8 | 0.1099 | 0.1111 | 0.08615 | 0.06099 | 1.81 | A=0: 1.74, A=1: 28.7 |
| fast | ss | 25.81 | 21.3 | 15.15 | 10.76 | 13.97 | 4.797 | 1.87 | A=0: 0.000738, A=1: 0.000586 |
| kit inv_16 tt | (kit) | - | 20.3 | 2.74 | 1.66 | 2.008 | 0.6252 | 1.25 | A=0: 0.233, A=1: 0.0796 |
| kit inv_16 ss | (kit) | - | 20.5 | 1.418e+04 | 3567 | 1.183e+04 | 3340 | 0.683 | A=0: 0.072, A=1: 0.072 |
| kit buf_8 tt | (kit) | - | 3.66 | 4.193 | 6.592 | 3.478 | 1.891 | 2.04 | A=0: 0.0835, A=1: 0.131 |
| kit buf_8 ss | (kit) | - | 3.82 | 1.607e+04 | 2.687e+04 | 1.969e+04 | 8373 | 1.58 | A=0: 0.0494, A=1: 0.0495 |
| kit clkbuf_16 tt | (kit) | - | 3.89 | 4.639 | 7.543 | 2.232 | 2.167 | 3.17 | A=0: 0.108, A=1: 0.133 |
| kit clkbuf_16 ss | (kit) | - | 4.2 | 1.57e+04 | 3.719e+04 | 1.145e+04 | 1.187e+04 | 2.43 | A=0: 0.0899, A=1: 0.0901 |

Delays, slews and energy (the mean of the rise and fall internal energy, leakage left out) at the middle table point: input transition (10-90 %) index 3 of each library's axis, load 20 fF; leakage in the steady state, drawn from VPWR and VPB; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes. Every figure is checked against an independent bench (reports/liberty-check.md, tests/test_liberty_check.py).

![delay and energy against load](inv_16.plot.png)
