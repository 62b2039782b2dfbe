# buf_8

Buffer, drive 8: a quarter-size first stage driving two inv_4 output stages (Lab 2)

Function: X = A; footprint `buf`; height 5.10 um.

![layout of ulvb_fast__buf_8](buf_8.fast.png) ![layout of ulvb_lean__buf_8](buf_8.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 30.50 | 4.67 | 4.87 | 9.974 | 2.598 | 4.532 | 3.41 | A=0: 0.0148, A=1: 0.0219 |
| sleep-lean | ss | 30.50 | 4.82 | 7731 | 3.516e+04 | 1.03e+04 | 1.86e+04 | 3.57 | A=0: 5.71e-06, A=1: 1.1e-05 |
| fast | tt | 18.77 | 3.35 | 0.2524 | 0.3313 | 0.1381 | 0.1407 | 12.1 | A=0: 14.6, A=1: 4.44 |
| fast | ss | 18.77 | 3.11 | 26.78 | 52.08 | 28.17 | 58.32 | -25.8 | A=0: 0.0004, A=1: 0.000252 |
| kit inv_16 tt | (kit) | - | 21.9 | 1.012 | 0.4969 | 1.004 | 0.2048 | 1.4 | A=0: 0.233, A=1: 0.0076 |
| kit inv_16 ss | (kit) | - | 22.3 | 5138 | 651.2 | 6248 | 2728 | 159 | A=0: 0.0597, A=1: 8.45e-06 |
| kit buf_8 tt | (kit) | - | 4.15 | 1.965 | 4.86 | 1.615 | 2.01 | 2.13 | A=0: 0.0475, A=1: 0.118 |
| kit buf_8 ss | (kit) | - | 4.19 | 6572 | 2.008e+04 | 9759 | 1.434e+04 | 110 | A=0: 0.0112, A=1: 0.0299 |
| kit clkbuf_16 tt | (kit) | - | 4.5 | 2.871 | 5.754 | 1.369 | 2.515 | 3.2 | A=0: 0.0358, A=1: 0.115 |
| kit clkbuf_16 ss | (kit) | - | 4.56 | 6331 | 2.926e+04 | 7596 | 2.251e+04 | 200 | A=0: 0.0149, A=1: 0.0596 |

Delays, slews and energy at the second table point of each axis: input transition (10-90 %) index 2, load 5 fF; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes.

![delay and energy against load](buf_8.plot.png)
