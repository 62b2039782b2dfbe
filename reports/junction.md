# Junction safety of the bootstrapped drivers

Overall: **FAIL**: limit 149 mV of forward bias beyond a rail; 150 of 1824 (node terminal, corner, VDD) entries exceed it.

Y did not reach 10 %/90 % of VDD in some phase of a counted run (a driver that cannot hold or complete its output at that phase; not a junction finding, listed for the lead): boot_ee fast tt 0.3 V, boot_ee fast ss 0.3 V, boot_ee fast ff 0.3 V.

```
Derivation of the junction forward-bias limit

Junction models: n+/p-well `sky130_fd_pr__diode_pw2nd_05v5` (nodes below ground), p+/n-well `sky130_fd_pr__diode_pd2nw_05v5` (nodes above VDD),
from /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice (continuous/models_diodes.spice; corner section cut to its parameters, fet and diode models); currents read inside the diode (`@d...[id]`).
Junction geometry (largest drawn diffusion on one net other than the rails, C-only extractions):
  n+: area 1.983 um^2, perimeter 16.3 um (ulvb_fast__boot_ee:a_293_74#)
  p+: area 1.457 um^2, perimeter 10.64 um (ulvb_lean__boot_conv:Y)
Criterion: junction forward current = 1% of the on-current of the weakest output-stage device (|Vgs| = |Vds| = 0.45 V, same corner and temperature).
  tt 25 C: weakest output device sky130_fd_pr__pfet_01v8_hvt W=9.4 um in ulvb_lean__boot_conv: I_on = 1.73e-09 A -> criterion 1.73e-11 A
    n+/p-well: reaches 1.73e-11 A (8.73e-12 A/um^2 of drawn area) at 255 mV (I at 0.3 V = 6.67e-11 A)
    p+/n-well: reaches 1.73e-11 A (1.19e-11 A/um^2 of drawn area) at 293 mV (I at 0.3 V = 2.11e-11 A)
  ff 100 C: weakest output device sky130_fd_pr__nfet_01v8 W=1.3 um in ulvb_lean__boot_conv: I_on = 1.38e-07 A -> criterion 1.38e-09 A
    n+/p-well: reaches 1.38e-09 A (6.93e-10 A/um^2 of drawn area) at 159 mV (I at 0.3 V = 4.14e-08 A)
    p+/n-well: reaches 1.38e-09 A (9.44e-10 A/um^2 of drawn area) at 149 mV (I at 0.3 V = 4.45e-08 A)
Limit: 149 mV beyond the rail (smallest of the four: p+/n-well at ff 100 C).
```

Bench: R+C extraction (build/ext/*.rc.spice), input A high (preamble), then fall, rise, fall, rise; 300 fF on Y; corners tt 25 C, ss -40 C, ff 100 C; VDD 0.3, 0.4, 0.45, 0.5 V. Excursion = how far a node goes below ground or above VDD; either direction is compared with the limit, whatever the node's diffusion type (the per-net table also shows the part that forward-biases a junction the net really has: n+ below GND, p+ above VDD). Node types: n = touches n+ diffusion, p = p+, np = both.

## Worst node per cell and build

| cell | build | worst net | type | worst below GND (mV) | worst above VDD (mV) | worst at | result |
|---|---|---|---|---|---|---|---|
| boot_conv | fast | v2p (a_1443_74), terminal a_1443_74.t0 | n | 139 (v2p (a_1443_74), ff 0.5 V) | 138 (v1n (a_3097_74), ff 0.5 V) | ff 0.5 V | PASS |
| boot_conv | sleep-lean | v1n (a_3281_74), terminal a_3281_74.t0 | n | 187 (v1p (a_2915_74), tt 0.5 V) | 196 (v1n (a_3281_74), tt 0.5 V) | tt 0.5 V | FAIL |
| boot_ee | fast | vneg2 (a_1767_273), terminal a_1767_273.t0 | n | 195 (vneg2 (a_1767_273), tt 0.5 V) | 194 (vpos1 (a_3005_544), ff 0.5 V) | tt 0.5 V | FAIL |
| boot_ee | sleep-lean | vpos1 (a_2867_544), terminal a_2867_544.t0 | p | 183 (vneg2 (a_1767_273), tt 0.5 V) | 260 (vpos1 (a_2867_544), ff 0.5 V) | ff 0.5 V | FAIL |

## Every diffusion net: worst over its terminals, corners and supplies

| cell | build | net | type | below GND (mV) | at | above VDD (mV) | at | of which forward-biasing its own junction (mV) | result |
|---|---|---|---|---|---|---|---|---|---|
| boot_conv | fast | v2p (a_1443_74) | n | 139 | ff 0.5 V | 12 | ff 0.3 V | 139 | PASS |
| boot_conv | fast | v1p (a_2731_74) | np | 139 | ff 0.5 V | 11 | ss 0.5 V | 139 | PASS |
| boot_conv | fast | v1n (a_3097_74) | np | 27 | tt 0.5 V | 138 | ff 0.5 V | 138 | PASS |
| boot_conv | fast | v2n (a_353_21) | p | 39 | ff 0.4 V | 138 | ff 0.5 V | 138 | PASS |
| boot_conv | fast | x (a_293_74) | np | 8 | ss 0.4 V | 11 | ss 0.5 V | 11 | PASS |
| boot_conv | fast | Y | np | 7 | ss 0.45 V | 8 | ss 0.4 V | 8 | PASS |
| boot_conv | fast | VPWR | p | 0 | tt 0.3 V | 0 | ff 0.5 V | 0 | PASS |
| boot_conv | fast | VGND | n | 0 | ff 0.5 V | 0 | tt 0.3 V | 0 | PASS |
| boot_conv | sleep-lean | v1n (a_3281_74) | np | 38 | tt 0.5 V | 196 | tt 0.5 V | 196 | FAIL |
| boot_conv | sleep-lean | v2n (a_353_21) | p | 0 | tt 0.3 V | 196 | tt 0.5 V | 196 | FAIL |
| boot_conv | sleep-lean | v1p (a_2915_74) | np | 187 | tt 0.5 V | 12 | tt 0.45 V | 187 | FAIL |
| boot_conv | sleep-lean | v2p (a_1443_74) | n | 187 | tt 0.5 V | 0 | tt 0.3 V | 187 | FAIL |
| boot_conv | sleep-lean | Y | np | 2 | tt 0.3 V | 37 | ss 0.5 V | 37 | PASS |
| boot_conv | sleep-lean | x (a_293_74) | np | 10 | tt 0.5 V | 13 | tt 0.5 V | 13 | PASS |
| boot_conv | sleep-lean | VPWR | p | 0 | tt 0.3 V | 0 | ff 0.5 V | 0 | PASS |
| boot_conv | sleep-lean | VGND | n | 0 | ff 0.5 V | 0 | tt 0.3 V | 0 | PASS |
| boot_ee | fast | vneg2 (a_1767_273) | np | 195 | tt 0.5 V | 55 | ss 0.5 V | 195 | FAIL |
| boot_ee | fast | vpos1 (a_3005_544) | p | 0 | tt 0.3 V | 194 | ff 0.5 V | 194 | FAIL |
| boot_ee | fast | vpos2 (a_3097_544) | np | 65 | ss 0.5 V | 194 | ff 0.5 V | 194 | FAIL |
| boot_ee | fast | vp (a_2177_74) | np | 166 | tt 0.5 V | 12 | ss 0.5 V | 166 | FAIL |
| boot_ee | fast | vn (a_2423_21) | np | 41 | tt 0.5 V | 163 | ff 0.5 V | 163 | FAIL |
| boot_ee | fast | vneg1 (a_293_74) | n | 159 | tt 0.5 V | 0 | tt 0.3 V | 159 | FAIL |
| boot_ee | fast | x (a_353_21) | np | 12 | tt 0.5 V | 14 | ss 0.5 V | 14 | PASS |
| boot_ee | fast | Y | np | 3 | tt 0.5 V | 7 | ss 0.4 V | 7 | PASS |
| boot_ee | fast | VPWR | p | 0 | tt 0.3 V | 0 | ff 0.5 V | 0 | PASS |
| boot_ee | fast | VGND | n | 0 | ff 0.5 V | 0 | tt 0.3 V | 0 | PASS |
| boot_ee | sleep-lean | vpos1 (a_2867_544) | p | 0 | tt 0.3 V | 260 | ff 0.5 V | 260 | FAIL |
| boot_ee | sleep-lean | vn (a_2331_21) | np | 45 | tt 0.5 V | 260 | ff 0.5 V | 260 | FAIL |
| boot_ee | sleep-lean | vpos2 (a_2959_74) | np | 58 | tt 0.5 V | 260 | ff 0.5 V | 260 | FAIL |
| boot_ee | sleep-lean | vneg2 (a_1767_273) | np | 183 | tt 0.5 V | 54 | ss 0.5 V | 183 | FAIL |
| boot_ee | sleep-lean | vp (a_2131_74) | np | 166 | ff 0.5 V | 13 | tt 0.5 V | 166 | FAIL |
| boot_ee | sleep-lean | vneg1 (a_293_74) | n | 166 | ff 0.5 V | 0 | tt 0.3 V | 166 | FAIL |
| boot_ee | sleep-lean | Y | np | 3 | tt 0.3 V | 22 | ss 0.5 V | 22 | PASS |
| boot_ee | sleep-lean | x (a_353_21) | np | 13 | tt 0.5 V | 17 | ff 0.45 V | 17 | PASS |
| boot_ee | sleep-lean | VPWR | p | 0 | tt 0.3 V | 0 | ff 0.5 V | 0 | PASS |
| boot_ee | sleep-lean | VGND | n | 0 | ff 0.5 V | 0 | tt 0.3 V | 0 | PASS |

## Worst excursion per run (mV below GND / above VDD)

| cell | build | corner | 0.3 V | 0.4 V | 0.45 V | 0.5 V |
|---|---|---|---|---|---|---|
| boot_conv | fast | tt | 17 / 95 | 67 / 97 | 103 / 95 | 137 / 100 |
| boot_conv | fast | ss | 13 / 87 | 17 / 130 | 20 / 126 | 76 / 127 |
| boot_conv | fast | ff | 35 / 67 | 94 / 94 | 113 / 113 | 139 / 138 |
| boot_conv | sleep-lean | tt | 59 / 68 | 118 / 129 | 152 / 166 | 187 / 196 |
| boot_conv | sleep-lean | ss | 12 / 0 | 26 / 55 | 77 / 110 | 143 / 158 |
| boot_conv | sleep-lean | ff | 73 / 80 | 130 / 137 | 157 / 165 | 184 / 195 |
| boot_ee | fast | tt | 40 / 38 | 123 / 133 | 164 / 147 | 195 / 155 |
| boot_ee | fast | ss | 5 / 3 | 48 / 97 | 56 / 112 | 79 / 119 |
| boot_ee | fast | ff | 59 / 21 | 105 / 151 | 127 / 177 | 150 / 194 |
| boot_ee | sleep-lean | tt | 35 / 59 | 116 / 167 | 162 / 218 | 183 / 235 |
| boot_ee | sleep-lean | ss | 19 / 5 | 43 / 27 | 48 / 138 | 99 / 202 |
| boot_ee | sleep-lean | ff | 52 / 111 | 113 / 183 | 140 / 221 | 166 / 260 |

## Runs

Each case is run at growing phases (x5, from the first in which Y reaches 10 %/90 % of VDD in every phase) until a longer phase grows no node's excursion by more than 5 mV (at most 3 phases); if an excursion still grows, the rising edge is also run from DC (the falling one already is: the preamble) and the case counts as converged when the longest phase exceeds the edges from DC by no more than 5 mV at every node (a hold can at most complete the precharge a DC start has). The worst over all runs is reported. The last column is the largest movement of a node over the last 20 % of the longest phase (a boosted node decaying through leakage; for information).

| cell | build | corner | VDD | too short for Y (s) | phases counted (s) | Y switched in each | growth at the last (mV) | edges from DC: longest phase exceeds them by (mV) | still moving (mV, node) | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| boot_conv | fast | ff | 0.3 | - | 0.0003, 0.0015 | yy | 2.0 | - | 0.0 (a_353_21.t0) | 1.2 |
| boot_conv | fast | ff | 0.4 | - | 3e-05, 0.00015, 0.00075 | yyyy | 22.1 | 0.0 | 0.2 (a_353_21.t0) | 2.4 |
| boot_conv | fast | ff | 0.45 | - | 1e-05, 5e-05 | yy | 0.0 | - | 45.1 (a_3097_74.t0) | 1.2 |
| boot_conv | fast | ff | 0.5 | - | 1e-05, 5e-05 | yy | 0.3 | - | 48.5 (a_3097_74.t0) | 1.2 |
| boot_conv | fast | ss | 0.3 | - | 7.5, 37.5 | yy | 3.6 | - | 4.7 (Y.t0) | 0.9 |
| boot_conv | fast | ss | 0.4 | - | 0.25, 1.25 | yy | 0.0 | - | 1.5 (a_3097_74.t0) | 1.0 |
| boot_conv | fast | ss | 0.45 | - | 0.05, 0.25 | yy | 0.0 | - | 0.3 (a_3097_74.t0) | 1.0 |
| boot_conv | fast | ss | 0.5 | - | 0.05, 0.25 | yy | 0.0 | - | 0.4 (a_353_21.t0) | 1.2 |
| boot_conv | fast | tt | 0.3 | - | 0.003, 0.015, 0.075 | yyyy | 7.6 | 0.0 | 5.7 (a_353_21.t0) | 2.2 |
| boot_conv | fast | tt | 0.4 | - | 0.0003, 0.0015 | yy | 0.1 | - | 60.7 (a_2731_74.t0) | 1.2 |
| boot_conv | fast | tt | 0.45 | - | 0.0001, 0.0005 | yy | 0.0 | - | 35.0 (a_2731_74.t0) | 1.2 |
| boot_conv | fast | tt | 0.5 | - | 0.0001, 0.0005 | yy | 0.0 | - | 39.1 (a_2731_74.t0) | 1.1 |
| boot_conv | sleep-lean | ff | 0.3 | - | 0.0006, 0.003 | yy | 0.0 | - | 0.0 (Y.t0) | 1.1 |
| boot_conv | sleep-lean | ff | 0.4 | - | 6e-05, 0.0003 | yy | 0.0 | - | 30.7 (a_2915_74.t0) | 1.2 |
| boot_conv | sleep-lean | ff | 0.45 | - | 2e-05, 0.0001 | yy | 0.0 | - | 16.1 (a_2915_74.t0) | 1.2 |
| boot_conv | sleep-lean | ff | 0.5 | - | 2e-05, 0.0001 | yy | 0.0 | - | 16.9 (a_2915_74.t0) | 1.2 |
| boot_conv | sleep-lean | ss | 0.3 | - | 150, 750, 3.75e+03 | yyy | 0.0 | - | 0.0 (a_353_21.t0) | 6.0 |
| boot_conv | sleep-lean | ss | 0.4 | - | 5, 25, 125 | yyyy | 10.6 | 0.1 | 25.8 (a_3281_74.t0) | 4.1 |
| boot_conv | sleep-lean | ss | 0.45 | - | 1, 5 | yy | 1.5 | - | 1.1 (a_3281_74.t0) | 2.1 |
| boot_conv | sleep-lean | ss | 0.5 | - | 1, 5, 25 | yyy | 0.0 | - | 5.1 (a_3281_74.t0) | 2.7 |
| boot_conv | sleep-lean | tt | 0.3 | - | 0.03, 0.15 | yy | 2.7 | - | 28.0 (a_3281_74.t0) | 2.2 |
| boot_conv | sleep-lean | tt | 0.4 | - | 0.003, 0.015 | yy | 0.1 | - | 8.0 (a_353_21.t0) | 2.7 |
| boot_conv | sleep-lean | tt | 0.45 | - | 0.001, 0.005 | yy | 0.1 | - | 6.4 (a_3281_74.t0) | 2.9 |
| boot_conv | sleep-lean | tt | 0.5 | - | 0.001, 0.005 | yy | 0.1 | - | 7.0 (a_3281_74.t0) | 2.8 |
| boot_ee | fast | ff | 0.3 | 0.0003, 0.0015 | 0.0075, 0.0375 | NN | 0.0 | - | 0.0 () | 4.5 |
| boot_ee | fast | ff | 0.4 | - | 3e-05, 0.00015, 0.00075 | yyy | 0.0 | - | 0.0 () | 4.1 |
| boot_ee | fast | ff | 0.45 | - | 1e-05, 5e-05 | yy | 0.2 | - | 27.7 (a_2423_21.t0) | 3.1 |
| boot_ee | fast | ff | 0.5 | - | 1e-05, 5e-05 | yy | 0.0 | - | 28.3 (a_2423_21.t0) | 3.1 |
| boot_ee | fast | ss | 0.3 | 7.5, 37.5 | 188, 938 | NN | 0.2 | - | 0.2 (Y.t0) | 4.0 |
| boot_ee | fast | ss | 0.4 | - | 0.25, 1.25 | yy | 0.6 | - | 6.7 (a_2423_21.t0) | 1.3 |
| boot_ee | fast | ss | 0.45 | - | 0.05, 0.25 | yy | 0.0 | - | 1.3 (a_2423_21.t0) | 1.7 |
| boot_ee | fast | ss | 0.5 | - | 0.05, 0.25 | yy | 0.0 | - | 1.3 (a_2423_21.t0) | 1.6 |
| boot_ee | fast | tt | 0.3 | 0.003, 0.015 | 0.075, 0.375 | NN | 0.0 | - | 0.0 (a_1767_273.t0) | 2.5 |
| boot_ee | fast | tt | 0.4 | - | 0.0003, 0.0015 | yy | 0.0 | - | 7.1 (a_2423_21.t0) | 1.3 |
| boot_ee | fast | tt | 0.45 | - | 0.0001, 0.0005 | yy | 0.0 | - | 2.4 (a_2423_21.t0) | 1.5 |
| boot_ee | fast | tt | 0.5 | - | 0.0001, 0.0005 | yy | 0.0 | - | 3.2 (a_1767_273.t0) | 1.5 |
| boot_ee | sleep-lean | ff | 0.3 | - | 0.0006, 0.003 | yy | 0.0 | - | 0.0 (VGND.t15) | 1.4 |
| boot_ee | sleep-lean | ff | 0.4 | - | 6e-05, 0.0003 | yy | 0.0 | - | 0.2 (a_2131_74.t0) | 1.5 |
| boot_ee | sleep-lean | ff | 0.45 | - | 2e-05, 0.0001 | yy | 0.0 | - | 24.7 (a_1767_273.t0) | 1.5 |
| boot_ee | sleep-lean | ff | 0.5 | - | 2e-05, 0.0001 | yy | 0.0 | - | 26.5 (a_1767_273.t0) | 1.3 |
| boot_ee | sleep-lean | ss | 0.3 | - | 150, 750, 3.75e+03 | yyy | 0.0 | - | 0.0 (a_2867_544.t0) | 7.0 |
| boot_ee | sleep-lean | ss | 0.4 | - | 5, 25, 125 | yyy | 4.9 | - | 20.1 (a_2959_74.t0) | 1.8 |
| boot_ee | sleep-lean | ss | 0.45 | - | 1, 5 | yy | 1.5 | - | 1.8 (a_2331_21.t0) | 1.1 |
| boot_ee | sleep-lean | ss | 0.5 | - | 1, 5 | yy | 4.9 | - | 2.4 (a_2331_21.t0) | 1.1 |
| boot_ee | sleep-lean | tt | 0.3 | - | 0.03, 0.15, 0.75 | yyy | 0.0 | - | 0.0 (a_293_74.t0) | 2.0 |
| boot_ee | sleep-lean | tt | 0.4 | - | 0.003, 0.015 | yy | 0.2 | - | 10.0 (a_2959_74.t0) | 1.6 |
| boot_ee | sleep-lean | tt | 0.45 | - | 0.001, 0.005 | yy | 0.3 | - | 7.4 (a_2331_21.t0) | 1.5 |
| boot_ee | sleep-lean | tt | 0.5 | - | 0.001, 0.005 | yy | 0.0 | - | 8.6 (a_2331_21.t0) | 1.6 |

Total run time 26 s.
