# clkbuf_16

Clock buffer, drive 16: inv_16 output stage behind a first stage of about a quarter, rise and fall matched (Lab 2)

Function: X = A; footprint `clkbuf`; height 5.10 um.

![layout of ulvb_fast__clkbuf_16](clkbuf_16.fast.png) ![layout of ulvb_lean__clkbuf_16](clkbuf_16.lean.png)

| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us | energy fJ | leakage pW (per input state) |
|---|---|---|---|---|---|---|---|---|---|
| sleep-lean | tt | 58.65 | 11.5 | 8.026 | 7.214 | 4.262 | 3.711 | 7.16 | A=0: 0.0192, A=1: 0.0445 |
| sleep-lean | ss | 58.65 | 12.1 | 7397 | 2.454e+04 | 9385 | 1.939e+04 | 7.19 | A=0: 8.76e-06, A=1: 4.13e-05 |
| fast | tt | 32.84 | 8.31 | 0.2407 | 0.2307 | 0.1245 | 0.09604 | 25.2 | A=0: 29.1, A=1: 12.5 |
| fast | ss | 32.84 | 7.86 | 25.1 | 40.39 | 24.16 | 21.57 | 83.8 | A=0: 0.000804, A=1: 0.000485 |
| kit inv_16 tt | (kit) | - | 21.9 | 1.012 | 0.4969 | 1.004 | 0.2048 | 1.4 | A=0: 0.233, A=1: 0.0076 |
| kit inv_16 ss | (kit) | - | 22.3 | 5138 | 651.2 | 6248 | 2728 | 159 | A=0: 0.0597, A=1: 8.45e-06 |
| kit buf_8 tt | (kit) | - | 4.15 | 1.965 | 4.86 | 1.615 | 2.01 | 2.13 | A=0: 0.0475, A=1: 0.118 |
| kit buf_8 ss | (kit) | - | 4.19 | 6572 | 2.008e+04 | 9759 | 1.434e+04 | 110 | A=0: 0.0112, A=1: 0.0299 |
| kit clkbuf_16 tt | (kit) | - | 4.5 | 2.871 | 5.754 | 1.369 | 2.515 | 3.2 | A=0: 0.0358, A=1: 0.115 |
| kit clkbuf_16 ss | (kit) | - | 4.56 | 6331 | 2.926e+04 | 7596 | 2.251e+04 | 200 | A=0: 0.0149, A=1: 0.0596 |

Delays, slews and energy at the second table point of each axis: input transition (10-90 %) index 2, load 5 fF; all at 0.45 V, from ngspice on the Magic extraction (C-only parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same bench with the sleep-lean axes.

![delay and energy against load](clkbuf_16.plot.png)
