# Junction safety of the bootstrapped drivers

Overall: **PASS**: limit 191 mV of forward bias beyond a rail; 0 of 2040 (node terminal, corner, VDD) entries exceed it.

```
Derivation of the junction forward-bias limit

Junction models: n+/p-well `sky130_fd_pr__diode_pw2nd_05v5` (nodes below ground), p+/n-well `sky130_fd_pr__diode_pd2nw_05v5` (nodes above VDD),
from /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice (continuous/models_diodes.spice; corner section cut to its parameters, fet and diode models); currents read inside the diode (`@d...[id]`).
Junction geometry (largest drawn diffusion on one net other than the rails, C-only extractions):
  n+: area 1.983 um^2, perimeter 16.3 um (ulvb_fast__boot_ee:a_247_74#)
  p+: area 1.652 um^2, perimeter 12.54 um (ulvb_fast__boot_conv:Y)
Criterion: junction forward current = 1% of the on-current of the weakest output-stage device (|Vgs| = |Vds| = 0.45 V, same corner and temperature).
  tt 25 C: weakest output device sky130_fd_pr__pfet_01v8_hvt W=9.4 um in ulvb_lean__boot_conv: I_on = 1.73e-09 A -> criterion 1.73e-11 A
    n+/p-well: reaches 1.73e-11 A (8.73e-12 A/um^2 of drawn area) at 255 mV (I at 0.3 V = 6.67e-11 A)
    p+/n-well: reaches 1.73e-11 A (1.05e-11 A/um^2 of drawn area) at 287 mV (I at 0.3 V = 2.48e-11 A)
  ff 100 C: weakest output device sky130_fd_pr__pfet_01v8_hvt W=9.4 um in ulvb_lean__boot_conv: I_on = 4.31e-07 A -> criterion 4.31e-09 A
    n+/p-well: reaches 4.31e-09 A (2.18e-09 A/um^2 of drawn area) at 206 mV (I at 0.3 V = 4.14e-08 A)
    p+/n-well: reaches 4.31e-09 A (2.61e-09 A/um^2 of drawn area) at 191 mV (I at 0.3 V = 5.24e-08 A)
Limit: 191 mV beyond the rail (smallest of the four: p+/n-well at ff 100 C).
```

Bench: R+C extraction (build/ext/*.rc.spice), input A high (preamble), then fall, rise, fall, rise; 300 fF on Y; corners tt 25 C, ss -40 C, ff 100 C; VDD 0.3, 0.4, 0.45, 0.5 V. Excursion = how far a node goes below ground or above VDD; either direction is compared with the limit, whatever the node's diffusion type (the per-net table also shows the part that forward-biases a junction the net really has: n+ below GND, p+ above VDD). Node types: n = touches n+ diffusion, p = p+, np = both.

## Worst node per cell and build

| cell | build | worst net | type | worst below GND (mV) | worst above VDD (mV) | worst at | result |
|---|---|---|---|---|---|---|---|
| boot_conv | fast | v2p (a_1443_74), terminal a_1443_74.t1 | n | 139 (v2p (a_1443_74), ff 0.5 V) | 135 (v2n (a_353_21), ff 0.5 V) | ff 0.5 V | PASS |
| boot_conv | sleep-lean | v2n (a_353_21), terminal a_353_21.t0 | p | 158 (v2p (a_1719_74), ff 0.5 V) | 179 (v2n (a_353_21), ff 0.5 V) | ff 0.5 V | PASS |
| boot_ee | fast | vneg2 (a_1675_273), terminal a_1675_273.t0 | p | 185 (vneg2 (a_1675_273), tt 0.5 V) | 177 (vn (a_2469_21), ff 0.5 V) | tt 0.5 V | PASS |
| boot_ee | sleep-lean | vneg2 (a_1675_273), terminal a_1675_273.t0 | n | 178 (vneg2 (a_1675_273), tt 0.5 V) | 162 (vpos2 (a_2867_74), tt 0.5 V) | tt 0.5 V | PASS |

## Every diffusion net: worst over its terminals, corners and supplies

| cell | build | net | type | below GND (mV) | at | above VDD (mV) | at | of which forward-biasing its own junction (mV) | result |
|---|---|---|---|---|---|---|---|---|---|
| boot_conv | fast | v2p (a_1443_74) | n | 139 | ff 0.5 V | 18 | ff 0.3 V | 139 | PASS |
| boot_conv | fast | v1p (a_2731_74) | np | 139 | ff 0.5 V | 11 | tt 0.5 V | 139 | PASS |
| boot_conv | fast | v2n (a_353_21) | p | 39 | ff 0.4 V | 135 | ff 0.5 V | 135 | PASS |
| boot_conv | fast | v1n (a_3097_74) | np | 27 | tt 0.5 V | 135 | ff 0.5 V | 135 | PASS |
| boot_conv | fast | x (a_293_74) | np | 8 | tt 0.5 V | 10 | ss 0.5 V | 10 | PASS |
| boot_conv | fast | Y | np | 3 | tt 0.5 V | 3 | tt 0.5 V | 3 | PASS |
| boot_conv | fast | VGND | n | 0 | ff 0.5 V | 0 | tt 0.3 V | 0 | PASS |
| boot_conv | fast | VPWR | p | 0 | tt 0.3 V | 0 | tt 0.5 V | 0 | PASS |
| boot_conv | sleep-lean | v2n (a_353_21) | p | 0 | tt 0.3 V | 179 | ff 0.5 V | 179 | PASS |
| boot_conv | sleep-lean | v1n (a_3373_74) | np | 22 | tt 0.5 V | 179 | ff 0.5 V | 179 | PASS |
| boot_conv | sleep-lean | v2p (a_1719_74) | n | 158 | ff 0.5 V | 0 | tt 0.3 V | 158 | PASS |
| boot_conv | sleep-lean | v1p (a_3007_74) | np | 158 | ff 0.5 V | 13 | tt 0.5 V | 158 | PASS |
| boot_conv | sleep-lean | x (a_293_74) | np | 10 | tt 0.5 V | 14 | tt 0.5 V | 14 | PASS |
| boot_conv | sleep-lean | Y | np | 3 | tt 0.5 V | 3 | ff 0.5 V | 3 | PASS |
| boot_conv | sleep-lean | VPWR | p | 0 | tt 0.3 V | 0 | ff 0.45 V | 0 | PASS |
| boot_conv | sleep-lean | VGND | n | 0 | tt 0.3 V | 0 | tt 0.3 V | 0 | PASS |
| boot_ee | fast | vneg2 (a_1675_273) | np | 185 | tt 0.5 V | 56 | ss 0.5 V | 185 | PASS |
| boot_ee | fast | vn (a_2469_21) | np | 36 | tt 0.5 V | 177 | ff 0.5 V | 177 | PASS |
| boot_ee | fast | vpos1 (a_3005_544) | p | 0 | tt 0.3 V | 177 | ff 0.5 V | 177 | PASS |
| boot_ee | fast | vpos2 (a_3143_544) | np | 75 | ss 0.5 V | 177 | ff 0.5 V | 177 | PASS |
| boot_ee | fast | vneg1 (a_247_74) | n | 144 | tt 0.5 V | 0 | tt 0.3 V | 144 | PASS |
| boot_ee | fast | vp (a_2085_74) | np | 136 | tt 0.5 V | 18 | ff 0.5 V | 136 | PASS |
| boot_ee | fast | p2b (a_2177_544) | p | 0 | tt 0.3 V | 104 | tt 0.5 V | 104 | PASS |
| boot_ee | fast | p2c (a_2085_544) | p | 0 | tt 0.3 V | 104 | tt 0.5 V | 104 | PASS |
| boot_ee | fast | x (a_307_21) | np | 13 | tt 0.5 V | 13 | ss 0.5 V | 13 | PASS |
| boot_ee | fast | Y | np | 3 | tt 0.5 V | 1 | ss 0.4 V | 3 | PASS |
| boot_ee | fast | VPWR | p | 0 | tt 0.3 V | 0 | ff 0.5 V | 0 | PASS |
| boot_ee | fast | VGND | n | 0 | tt 0.5 V | 0 | tt 0.3 V | 0 | PASS |
| boot_ee | sleep-lean | vneg2 (a_1675_273) | np | 178 | tt 0.5 V | 58 | tt 0.5 V | 178 | PASS |
| boot_ee | sleep-lean | vn (a_2239_21) | np | 24 | tt 0.5 V | 162 | ff 0.5 V | 162 | PASS |
| boot_ee | sleep-lean | vpos1 (a_2775_544) | p | 0 | tt 0.3 V | 162 | ff 0.5 V | 162 | PASS |
| boot_ee | sleep-lean | vpos2 (a_2867_74) | np | 59 | tt 0.5 V | 162 | tt 0.5 V | 162 | PASS |
| boot_ee | sleep-lean | vp (a_2039_74) | np | 153 | ff 0.5 V | 15 | tt 0.5 V | 153 | PASS |
| boot_ee | sleep-lean | vneg1 (a_293_74) | n | 153 | ff 0.5 V | 0 | tt 0.3 V | 153 | PASS |
| boot_ee | sleep-lean | x (a_353_21) | np | 13 | tt 0.5 V | 18 | ff 0.45 V | 18 | PASS |
| boot_ee | sleep-lean | Y | np | 3 | tt 0.5 V | 3 | ff 0.5 V | 3 | PASS |
| boot_ee | sleep-lean | VPWR | p | 0 | tt 0.3 V | 0 | ff 0.5 V | 0 | PASS |
| boot_ee | sleep-lean | VGND | n | 0 | ff 0.5 V | 0 | tt 0.3 V | 0 | PASS |

## Worst excursion per run (mV below GND / above VDD)

| cell | build | corner | 0.3 V | 0.4 V | 0.45 V | 0.5 V |
|---|---|---|---|---|---|---|
| boot_conv | fast | tt | 15 / 94 | 66 / 91 | 101 / 89 | 135 / 99 |
| boot_conv | fast | ss | 12 / 87 | 17 / 127 | 20 / 127 | 72 / 121 |
| boot_conv | fast | ff | 35 / 62 | 84 / 92 | 113 / 110 | 139 / 135 |
| boot_conv | sleep-lean | tt | 29 / 43 | 90 / 104 | 122 / 140 | 155 / 164 |
| boot_conv | sleep-lean | ss | 12 / 10 | 17 / 14 | 20 / 50 | 91 / 93 |
| boot_conv | sleep-lean | ff | 56 / 76 | 108 / 123 | 133 / 150 | 158 / 179 |
| boot_ee | fast | tt | 46 / 58 | 94 / 99 | 148 / 139 | 185 / 173 |
| boot_ee | fast | ss | 34 / 44 | 51 / 60 | 63 / 69 | 75 / 103 |
| boot_ee | fast | ff | 21 / 44 | 79 / 108 | 108 / 142 | 134 / 177 |
| boot_ee | sleep-lean | tt | 33 / 35 | 102 / 80 | 150 / 124 | 178 / 162 |
| boot_ee | sleep-lean | ss | 31 / 31 | 43 / 43 | 48 / 48 | 68 / 69 |
| boot_ee | sleep-lean | ff | 43 / 55 | 100 / 100 | 127 / 130 | 153 / 162 |

## Runs

Each case is run at growing phases (x5, from the first in which Y reaches 10 %/90 % of VDD in every phase) until a longer phase grows no node's excursion by more than 5 mV (at most 3 phases); if an excursion still grows, the rising edge is also run from DC (the falling one already is: the preamble) and the case counts as converged when the longest phase exceeds the edges from DC by no more than 5 mV at every node (a hold can at most complete the precharge a DC start has). The worst over all runs is reported. The last column is the largest movement of a node over the last 20 % of the longest phase (a boosted node decaying through leakage; for information).

| cell | build | corner | VDD | too short for Y (s) | phases counted (s) | Y switched in each | growth at the last (mV) | edges from DC: longest phase exceeds them by (mV) | still moving (mV, node) |
|---|---|---|---|---|---|---|---|---|---|
| boot_conv | fast | ff | 0.3 | - | 0.0003, 0.0015 | yy | 2.0 | - | 0.0 () |
| boot_conv | fast | ff | 0.4 | - | 3e-05, 0.00015, 0.00075 | yyyy | 20.5 | 0.0 | 0.2 (a_353_21.t0) |
| boot_conv | fast | ff | 0.45 | - | 1e-05, 5e-05 | yy | 0.0 | - | 45.6 (a_3097_74.t0) |
| boot_conv | fast | ff | 0.5 | - | 1e-05, 5e-05 | yy | 0.0 | - | 48.5 (a_3097_74.t0) |
| boot_conv | fast | ss | 0.3 | - | 7.5, 37.5 | yy | 0.0 | - | 4.7 (a_353_21.t0) |
| boot_conv | fast | ss | 0.4 | - | 0.25, 1.25 | yy | 0.0 | - | 1.5 (a_3097_74.t0) |
| boot_conv | fast | ss | 0.45 | - | 0.05, 0.25 | yy | 0.0 | - | 0.3 (a_3097_74.t0) |
| boot_conv | fast | ss | 0.5 | - | 0.05, 0.25 | yy | 0.0 | - | 0.4 (a_3097_74.t0) |
| boot_conv | fast | tt | 0.3 | - | 0.003, 0.015 | yy | 0.1 | - | 36.2 (a_3097_74.t0) |
| boot_conv | fast | tt | 0.4 | - | 0.0003, 0.0015 | yy | 0.1 | - | 60.6 (a_2731_74.t0) |
| boot_conv | fast | tt | 0.45 | - | 0.0001, 0.0005 | yy | 0.0 | - | 34.7 (a_2731_74.t0) |
| boot_conv | fast | tt | 0.5 | - | 0.0001, 0.0005 | yy | 0.0 | - | 38.8 (a_2731_74.t0) |
| boot_conv | sleep-lean | ff | 0.3 | - | 0.0006, 0.003 | yy | 0.0 | - | 0.7 (Y.t0) |
| boot_conv | sleep-lean | ff | 0.4 | - | 6e-05, 0.0003 | yy | 0.1 | - | 31.2 (a_3007_74.t0) |
| boot_conv | sleep-lean | ff | 0.45 | - | 2e-05, 0.0001 | yy | 0.1 | - | 16.5 (a_3007_74.t0) |
| boot_conv | sleep-lean | ff | 0.5 | - | 2e-05, 0.0001 | yy | 0.0 | - | 17.5 (a_3007_74.t0) |
| boot_conv | sleep-lean | ss | 0.3 | - | 150, 750 | yy | 0.1 | - | 0.0 (a_3007_74.t0) |
| boot_conv | sleep-lean | ss | 0.4 | - | 5, 25 | yy | 0.0 | - | 2.7 (a_3373_74.t0) |
| boot_conv | sleep-lean | ss | 0.45 | - | 1, 5 | yy | 0.0 | - | 0.6 (a_3373_74.t0) |
| boot_conv | sleep-lean | ss | 0.5 | - | 1, 5 | yy | 0.0 | - | 0.8 (a_3373_74.t0) |
| boot_conv | sleep-lean | tt | 0.3 | - | 0.03, 0.15 | yy | 0.4 | - | 21.5 (a_3373_74.t0) |
| boot_conv | sleep-lean | tt | 0.4 | - | 0.003, 0.015 | yy | 0.2 | - | 6.0 (a_3373_74.t0) |
| boot_conv | sleep-lean | tt | 0.45 | - | 0.001, 0.005 | yy | 0.1 | - | 5.8 (a_1719_74.t0) |
| boot_conv | sleep-lean | tt | 0.5 | - | 0.001, 0.005 | yy | 0.2 | - | 6.3 (a_1719_74.t0) |
| boot_ee | fast | ff | 0.3 | - | 0.0003, 0.0015 | yy | 0.0 | - | 0.0 () |
| boot_ee | fast | ff | 0.4 | - | 3e-05, 0.00015 | yy | 0.0 | - | 0.2 (a_2469_21.t0) |
| boot_ee | fast | ff | 0.45 | - | 1e-05, 5e-05 | yy | 0.0 | - | 22.3 (a_2469_21.t0) |
| boot_ee | fast | ff | 0.5 | - | 1e-05, 5e-05 | yy | 0.2 | - | 24.1 (a_2469_21.t0) |
| boot_ee | fast | ss | 0.3 | - | 7.5, 37.5 | yy | 0.0 | - | 0.8 (a_3005_544.t0) |
| boot_ee | fast | ss | 0.4 | - | 0.25, 1.25 | yy | 0.0 | - | 6.2 (a_2469_21.t0) |
| boot_ee | fast | ss | 0.45 | - | 0.05, 0.25 | yy | 0.0 | - | 3.1 (a_2177_544.t0) |
| boot_ee | fast | ss | 0.5 | - | 0.05, 0.25 | yy | 0.0 | - | 3.1 (a_2177_544.t0) |
| boot_ee | fast | tt | 0.3 | - | 0.003, 0.015 | yy | 0.2 | - | 1.6 (a_2469_21.t0) |
| boot_ee | fast | tt | 0.4 | - | 0.0003, 0.0015 | yy | 0.0 | - | 13.9 (a_1675_273.t0) |
| boot_ee | fast | tt | 0.45 | - | 0.0001, 0.0005 | yy | 0.0 | - | 5.7 (a_1675_273.t0) |
| boot_ee | fast | tt | 0.5 | - | 0.0001, 0.0005 | yy | 0.1 | - | 6.0 (a_1675_273.t0) |
| boot_ee | sleep-lean | ff | 0.3 | - | 0.0006, 0.003 | yy | 0.0 | - | 0.0 () |
| boot_ee | sleep-lean | ff | 0.4 | - | 6e-05, 0.0003 | yy | 0.0 | - | 0.2 (a_1675_273.t0) |
| boot_ee | sleep-lean | ff | 0.45 | - | 2e-05, 0.0001 | yy | 0.0 | - | 23.9 (a_1675_273.t0) |
| boot_ee | sleep-lean | ff | 0.5 | - | 2e-05, 0.0001 | yy | 0.0 | - | 25.9 (a_1675_273.t0) |
| boot_ee | sleep-lean | ss | 0.3 | 150 | 750, 3.75e+03 | yy | 0.2 | - | 0.3 (a_2239_21.t0) |
| boot_ee | sleep-lean | ss | 0.4 | - | 5, 25 | yy | 0.0 | - | 3.5 (a_2867_74.t0) |
| boot_ee | sleep-lean | ss | 0.45 | - | 1, 5 | yy | 0.0 | - | 0.8 (a_2239_21.t0) |
| boot_ee | sleep-lean | ss | 0.5 | - | 1, 5 | yy | 0.0 | - | 1.0 (a_2239_21.t0) |
| boot_ee | sleep-lean | tt | 0.3 | - | 0.03, 0.15 | yy | 0.2 | - | 1.5 (a_2239_21.t0) |
| boot_ee | sleep-lean | tt | 0.4 | - | 0.003, 0.015 | yy | 0.1 | - | 6.7 (a_2239_21.t0) |
| boot_ee | sleep-lean | tt | 0.45 | - | 0.001, 0.005 | yy | 0.0 | - | 5.0 (a_2039_74.t0) |
| boot_ee | sleep-lean | tt | 0.5 | - | 0.001, 0.005 | yy | 0.0 | - | 6.6 (a_1675_273.t0) |
