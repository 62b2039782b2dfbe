# boot_ee

Leakage-free (energy-efficient) bootstrapped driver (Lab 4 reference)

Function: Y = A; footprint `boot_ee`; height 5.10 um.

![layout of ulvb_fast__boot_ee](boot_ee.fast.png) ![layout of ulvb_lean__boot_ee](boot_ee.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 119.65 | 11.6 | 3.644 | 11.18 | 1.399 | 4.551 | 8.18 | A=0: 0.0368, A=1: 0.0553 |
| sleep-lean | ss | 119.65 | 11.8 | 5066 | 6.242e+04 | 8225 | 2.877e+04 | 7.43 | A=0: 1.55e-05, A=1: 1.7e-06 |
| fast | tt | 136.07 | 13.6 | 0.3752 | 0.4504 | 0.189 | 0.1896 | 22.1 | A=0: 14.8, A=1: 10.3 |
| fast | ss | 136.07 | 12.4 | 52.98 | 73.41 | 32.54 | 56.38 | 31.1 | A=0: 0.00052, A=1: 0.000555 |
| kit inv_16 tt | (kit) | - | 21.9 | 1.012 | 0.4969 | 1.004 | 0.2048 | 1.4 | A=0: 0.233, A=1: 0.0076 |
| kit inv_16 ss | (kit) | - | 22.3 | 5138 | 651.2 | 6248 | 2728 | 159 | A=0: 0.0597, A=1: 8.45e-06 |
| kit buf_8 tt | (kit) | - | 4.15 | 1.965 | 4.86 | 1.615 | 2.01 | 2.13 | A=0: 0.0475, A=1: 0.118 |
| kit buf_8 ss | (kit) | - | 4.19 | 6572 | 2.008e+04 | 9759 | 1.434e+04 | 110 | A=0: 0.0112, A=1: 0.0299 |
| kit clkbuf_16 tt | (kit) | - | 4.5 | 2.871 | 5.754 | 1.369 | 2.515 | 3.2 | A=0: 0.0358, A=1: 0.115 |
| kit clkbuf_16 ss | (kit) | - | 4.56 | 6331 | 2.926e+04 | 7596 | 2.251e+04 | 200 | A=0: 0.0149, A=1: 0.0596 |

Delays, slews and energy at the second table point of each axis: input transition (10-90 %) index 2, load 5 fF; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes.

![delay and energy against load](boot_ee.plot.png)
