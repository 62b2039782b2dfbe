# boot_conv

Conventional bootstrapped driver (Lab 3 reference)

Function: Y = A; footprint `boot_conv`; height 5.10 um.

![layout of ulvb_fast__boot_conv](boot_conv.fast.png) ![layout of ulvb_lean__boot_conv](boot_conv.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 110.26 | 8.77 | 3.11 | 7.259 | 1.189 | 3.798 | 7.5 | A=0: 0.00373, A=1: 0.000234 |
| sleep-lean | ss | 110.26 | 9.01 | 2792 | 3.954e+04 | 2463 | 2.168e+04 | 6.84 | A=0: 4.25e-07, A=1: 1.39e-06 |
| fast | tt | 107.92 | 7.06 | 0.2961 | 0.7487 | 0.1512 | 0.2734 | 19.1 | A=0: 17.6, A=1: 5.09 |
| fast | ss | 107.92 | 6.84 | 40.5 | 164.1 | 24.14 | 125.2 | 33.5 | A=0: 0.000597, A=1: 0.000107 |
| kit inv_16 tt | (kit) | - | 21.9 | 1.012 | 0.4969 | 1.004 | 0.2048 | 1.4 | A=0: 0.233, A=1: 0.0076 |
| kit inv_16 ss | (kit) | - | 22.3 | 5138 | 651.2 | 6248 | 2728 | 159 | A=0: 0.0597, A=1: 8.45e-06 |
| kit buf_8 tt | (kit) | - | 4.15 | 1.965 | 4.86 | 1.615 | 2.01 | 2.13 | A=0: 0.0475, A=1: 0.118 |
| kit buf_8 ss | (kit) | - | 4.19 | 6572 | 2.008e+04 | 9759 | 1.434e+04 | 110 | A=0: 0.0112, A=1: 0.0299 |
| kit clkbuf_16 tt | (kit) | - | 4.5 | 2.871 | 5.754 | 1.369 | 2.515 | 3.2 | A=0: 0.0358, A=1: 0.115 |
| kit clkbuf_16 ss | (kit) | - | 4.56 | 6331 | 2.926e+04 | 7596 | 2.251e+04 | 200 | A=0: 0.0149, A=1: 0.0596 |

Delays, slews and energy at the second table point of each axis: input transition (10-90 %) index 2, load 5 fF; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes.

![delay and energy against load](boot_conv.plot.png)
