# inv_16

Inverter, drive 16, folded fingers (Lab 1 reference)

Function: Y = ~A; footprint `inv`; height 5.10 um.

![layout of ulvb_fast__inv_16](inv_16.fast.png) ![layout of ulvb_lean__inv_16](inv_16.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 44.57 | 32.1 | 1.261 | 0.999 | 1.628 | 1.161 | 2.78 | A=0: 0.0415, A=1: 0.00886 |
| sleep-lean | ss | 44.57 | 33.8 | 6518 | 1716 | 9803 | 1279 | 2.82 | A=0: 1.73e-05, A=1: 1.37e-06 |
| fast | tt | 25.81 | 24.7 | 0.04407 | 0.03976 | 0.05199 | 0.0403 | 18.3 | A=0: 1.74, A=1: 28.7 |
| fast | ss | 25.81 | 23 | 6.509 | 3.507 | 9.383 | 3.357 | 6.71 | A=0: 0.000761, A=1: 0.000621 |
| kit inv_16 tt | (kit) | - | 21.9 | 1.012 | 0.4969 | 1.004 | 0.2048 | 1.4 | A=0: 0.233, A=1: 0.0076 |
| kit inv_16 ss | (kit) | - | 22.3 | 5138 | 651.2 | 6248 | 2728 | 159 | A=0: 0.0597, A=1: 8.45e-06 |
| kit buf_8 tt | (kit) | - | 4.15 | 1.965 | 4.86 | 1.615 | 2.01 | 2.13 | A=0: 0.0475, A=1: 0.118 |
| kit buf_8 ss | (kit) | - | 4.19 | 6572 | 2.008e+04 | 9759 | 1.434e+04 | 110 | A=0: 0.0112, A=1: 0.0299 |
| kit clkbuf_16 tt | (kit) | - | 4.5 | 2.871 | 5.754 | 1.369 | 2.515 | 3.2 | A=0: 0.0358, A=1: 0.115 |
| kit clkbuf_16 ss | (kit) | - | 4.56 | 6331 | 2.926e+04 | 7596 | 2.251e+04 | 200 | A=0: 0.0149, A=1: 0.0596 |

Delays, slews and energy at the second table point of each axis: input transition (10-90 %) index 2, load 5 fF; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes.

![delay and energy against load](inv_16.plot.png)
