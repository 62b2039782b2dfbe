# boot_conv: conventional bootstrapped driver (Lab 3 reference)

Non-inverting large-RC-load driver, **Y = A**, after Lou and Kuo (Figure 1 of the Lu and Chuang paper,
`references/000`). The gate of each output device is bootstrapped beyond the rails: the MP1 gate (V1p) goes below
ground on a rising input, and the MN1 gate (V1n) goes above VDD on a falling input. Two builds: `ulvb_fast__boot_conv`
(nfet_01v8_lvt / pfet_01v8) and `ulvb_lean__boot_conv` (nfet_01v8 / pfet_01v8_hvt). In both builds the coupling
capacitors are nfet_01v8_lvt. The cell carries its own well taps (`self_tapped`).

| build | sites (stick) | width | height | area |
|---|---|---|---|---|
| fast | 46 | 46 x 0.46 = 21.16 um | 5.10 um | 107.9 um^2 |
| sleep-lean | 47 | 47 x 0.46 = 21.62 um | 5.10 um | 110.3 um^2 |

## Schematic as derived (`topology.boot_conv`, sizes from `cell.toml`)
W is the total width (finger width x fingers). Bodies are the nets that the layout actually realises (see *Body ties*).

| device | fast | sleep-lean | D | G | S | B | W/L fast (um) | W/L sleep-lean (um) |
|---|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8_lvt | nfet_01v8 | Y | v1n | VGND | VGND | 4 x 0.99 = 3.96 / 0.15 | **4 x 0.99 = 3.96** / 0.15 |
| MP1 | pfet_01v8 | pfet_01v8_hvt | Y | v1p | VPWR | VPWR | 4 x 2.35 = 9.40 / 0.15 | 4 x 2.35 = 9.40 / 0.15 |
| MN2 | n | n | v1n | A | VGND | VGND | 0.65 / 0.15 | 0.65 / 0.15 |
| MP2 | p | p | v1p | A | VPWR | VPWR | 0.65 / **0.15** | 0.65 / 0.15 |
| MN3 | n | n | v1p | A | v2p | **VGND** | 0.65 / 0.15 | 0.65 / 0.15 |
| MP3 | **pfet_01v8_hvt** | p | v1n | A | v2n | VPWR | 0.65 / **0.15** | 0.65 / 0.15 |
| MN4 | n | n | v2p | x | VGND | VGND | 0.65 / 0.15 | 0.65 / 0.15 |
| MP4 | p | p | v2n | x | VPWR | VPWR | 0.65 / 0.38 | 0.65 / 0.15 |
| MN5 | n | n | x | A | VGND | VGND | 0.65 / 0.15 | 0.65 / 0.15 |
| MP5 | p | p | x | A | VPWR | VPWR | 1.02 / 0.15 | 2.35 / 0.15 |
| MN6 (keeper) | nfet_01v8_lvt | - | Y | x | VGND | VGND | **0.65 / 0.15** | (none) |
| MP6 (keeper) | pfet_01v8 | - | Y | x | VPWR | VPWR | **0.65 / 0.15** | (none) |
| CBP | nfet_01v8_lvt | nfet_01v8_lvt | v2p | x | v2p | VGND | 0.99 / **5.21** | 0.99 / **5.21** |
| CBN | nfet_01v8_lvt | nfet_01v8_lvt | x | v2n | x | VGND | 0.99 / **3.83** | 0.99 / **5.21** |

```
A --[MN5/MP5 inverter]--> x
x --gate CBP channel-- v2p --[MN3, g=A]-- v1p --> gate MP1 (VPWR -> Y)
                       v2p --[MN4, g=x]-- VGND        v1p --[MP2, g=A]-- VPWR
x --channel CBN gate-- v2n --[MP3, g=A]-- v1n --> gate MN1 (Y -> VGND)
                       v2n --[MP4, g=x]-- VPWR        v1n --[MN2, g=A]-- VGND
```

## Devices and operating sequence
- **MN1/MP1**: the output pair. **MN5/MP5**: the inverter A -> x, which drives one plate of each capacitor.
- **MP2/MN2** (gate A): take the output gates to the rail that turns the device off (v1p to VDD while A = 0; v1n
  to 0 while A = 1).
- **MN3/MP3** (gate A): connect the boosted capacitor node to the output gate (v2p to v1p while A = 1; v2n to v1n
  while A = 0).
- **MN4/MP4** (gate x): precharge v2p to 0 (while x = VDD) and v2n to VDD (while x = 0).
- **CBP** (gate x, channel v2p) pushes v2p below ground when x falls. **CBN** (gate v2n, channel x) pushes v2n above
  VDD when x rises.

Rising input (A 0 -> VDD). Before: x = VDD, MN4 holds v2p = 0 and MP2 holds v1p = VDD (MP1 off). After: MP2 and
MN4 turn off, MN3 turns on, x falls. CBP couples v2p below ground, and v2p shares charge with v1p through MN3. MP1 then
sees a gate below ground. The falling input is the mirror image: CBN, MP3 and v1n go above VDD.
**The leak (Table 1 of the paper):** during the rising boost, "MN4 (turn ON), Vgs ~ VDD > 0, |Vds| ~ VDD". Its gate
is x = 0 and its source is v2p < 0. During the falling boost, "MP4 (turn ON), Vsg ~ VDD". Ground (VDD) recharges
the boosted node through them, and the boost decays. Simulated, fast build (deck below): v1p reaches -0.174 V and
has decayed to -0.095 V after 200 us. v1n reaches 0.642 V and is 0.632 V after 200 us. boot_ee removes this path.

**Static hold.** While A stays at 0, v1n is not driven: MP4 is off (x = VDD), and MP3 only joins v1n to v2n. In the
DC operating point (ngspice `.op`, A = 0, tt, 0.45 V) v1n = 0.36 mV and Y = 0.442 V in the fast build; in the
sleep-lean build v1n = 11.6 mV and Y = 14.8 mV. The output is therefore held low only dynamically. The first
cycle after a DC start is also wrong: Y starts at 0.442 V with A = 0.

## Body ties in SKY130 bulk
- All nfets, including the two capacitors, sit in the p-substrate/pwell. Their body is VGND, reached through the
  cell's own p-taps: `tTt` in rows 1-2 at both ends of the stick.
- All pfets sit in the row's single nwell (edge at y = 2.04 um). Their body is VPWR, reached through the n-taps:
  `tTt` in rows 12-13 at both ends.
- In the paper's figure, MN3 and MN4 have source and body tied. Here MN3's body is VGND, not its source v2p. (MN4's body is tied
  to its VGND terminal, but while v2p is below ground, v2p is its electrical source.) This is also what the paper's test chip did.
- Why VGND and not the source: a p-well isolated from the substrate needs a deep n-well. Its spacing and
  enclosure rules do not fit a 5.10 um row, and it would break abutment with the rest of the row.
- What it costs:
  - (a) When v2p is above ground, the reverse body bias raises MN3's Vt.
  - (b) When v2p is boosted below ground, the n+/p junctions on v2p (MN3 and MN4 diffusions, the CBP channel
    ends) are forward biased by the boost depth (0.17-0.19 V in simulation). This is an extra leak from VGND into
    the boosted node, and it is why the boost depth must stay below diode turn-on; the lead's junction-safety check
    covers that.
  - The same holds for the p+ diffusions on v2n/v1n (MP3, MP4) in the nwell at VPWR, forward biased by the
    overshoot above VDD.
  - Measured cost (schematic bench below, with MN3's body moved from VGND to v2p as a what-if): fast v1p reaches
    -0.181 V instead of -0.174 V, and the rise delay is 0.483 us instead of 0.495 us (2 %). In sleep-lean:
    -0.193 V vs -0.185 V, and 3.98 us vs 4.13 us.

## Sizing for SKY130 at 0.45 V
The paper's sizing for its test chip used minimum devices, MP1 at 3x minimum width, an inverter of 9x/3x, and Cbp/Cbn of
40/30 fF. We re-sized as follows.

**Output devices: drive comparable to or above sky130_fd_sc_hd__inv_16.**
- inv_16 has 16 x 0.65 um nfet_01v8 and 16 x 1.0 um pfet_01v8_hvt.
- Ours in the fast build: MN1 is 3.96 um lvt and MP1 is 9.40 um, both with boosted gates.
- Bench: schematic netlist from `cell.toml`, tt, 25 C, VDD 0.45 V, driving a 4 mm met4 ladder (627 ohm, 303.5 fF,
  4 pi sections). The input has 10 ns edges every 200 us. Delays are 50 % to 50 %, input to far end, measured on
  the second cycle. inv_16 is the kit netlist on the same ladder; its edges are given as output edges.

| driver | Y rise | Y fall |
|---|---|---|
| boot_conv fast | **0.495 us** | **0.717 us** |
| boot_conv sleep-lean | 4.13 us | 7.91 us |
| sky130_fd_sc_hd__inv_16 | 10.85 us | 1.444 us |

The fast build is above inv_16 on both edges: 22x on rise and 2.0x on fall. The sleep-lean build is 2.6x better on
rise but 5.5x *worse* on fall. Its MN1 is 2 x 0.65 um nfet_01v8, and it does not meet the inv_16 target on the falling
edge.

**Revision 2 (sleep-lean): CBN shortened from 27 to 17 gate columns (L 6.13 -> 3.83 um; cell 51 -> 46 sites).**
In sleep-lean, x rises through the hvt pull-up MP5 in tens of microseconds at 0.45 V; all that time MP4 (gate on
x) is still partly on and returns charge from the rising v2n to VPWR, so the positive boost fell 16.2 % short of
its charge balance (lab 3 graded 95/100). A smaller CBN loads x less, so x rises faster, and the boost is shallower
(less above VDD for MP4 to return). `make grade LAB=lab3 CELL=cells/boot_conv` now gives sleep-lean v1n 158.4 mV
above VDD against 159.5 mV expected (0.7 % off) and v1p 1.5 % off; the fast build is unchanged. The tables in this
section and above were measured on the first sizing (both CBN at 6.13 um) and are kept as its record; the Liberty
and datasheet are regenerated from this revision.

**Revision 3 (fast): sized to the junction limit.** As first drawn, the fast build pushed v2n/v1n up to 231 mV above
VDD (ff, 100 C, 0.5 V) and v1p/v2p 172 mV below ground, past the 149 mV limit of `reports/junction.md`. Two things
made it: the held boost itself, and an overshoot of v2n, which CBN kicked before the long (L 0.38) MP3 had joined
it to v1n. Found with `python -m ulvbootlabs.verify.whatif ulvb_fast__boot_conv MP3:l=0.15 CBN:l=3.83
CBP:l=5.21` and then drawn:
- **CBN 17 gate columns (L 3.83 um), CBP 23 (L 5.21 um)**: the held boosts at 0.5 V stay under the limit.
- **MP3 at L 0.15 um**, so v1n follows v2n during the kick (no overshoot), and the fall is faster.
- **MP3 is pfet_01v8_hvt** (the stick's `H`). An svt pfet at L 0.15 leaks v2n into v1n while A = 1, against MP4's
  precharge: at ff, 100 C, 0.3 V, v2n sat at 0.20 V instead of 0.30 V and Y no longer fell. With the hvt device,
  Y switches in all 12 corner/supply cases. The hvtp implant keeps 0.36 um from MP4's channel (hvtp.4), so MP3's
  gate sits one column right of the shared A poly, with a jog in poly row 10.
- **MP2 at L 0.15 um.** It returns v1p to VDD when A falls. With the smaller boosts and MP2 at L 0.38, MP1 stayed
  half on against MN1 for microseconds: the fall slew into 5 fF was 7.2 us at tt and 8.2 ms at ss (Liberty table
  point 2,2). With MP2 short it is 0.24 us at tt and 0.22 ms at ss. The cost is the hold of the negative boost:
  v1p keeps 55 % of it 100 us after the edge (84 % with L 0.38). Lab 3 reports the hold but gives it no points.
- Result (`make grade LAB=lab3 CELL=cells/boot_conv`): see the lab's grade. At tt 0.45 V (`python -m
  ulvbootlabs.verify.whatif ulvb_fast__boot_conv`): v1p 102.4 mV below ground, 7.2 % off its charge balance;
  v1n 57.8 mV above VDD, 6.7 % off. Into 4 ladder segments: rise 0.614 us, fall 0.775 us (was 0.90 us). The cell
  is 44 sites (was 51). Worst junction excursion: 139-143 mV, see `reports/junction.md`.
- The boost is shallower than before (v1n 58 mV against 153 mV above VDD at 0.45 V). That is the price of the
  limit. At light loads the fall is slower at ss than before (datasheet, 5 fF: 264 us against 163 us). The tables
  below were measured on the first sizing and are kept as its record.

**Revision 4 (sleep-lean): sized to the junction limit.** Revision 2 pushed v1n/v2n 196 mV above VDD (tt 0.5 V)
and v1p/v2p 187 mV below ground. Found with `python -m ulvbootlabs.verify.whatif ulvb_lean__boot_conv MN1:w=1.98
CBN:l=5.21 CBP:l=5.21`, then drawn and signed off:
- **MN1 is 4 x 0.99 um** (was 2 x 0.65), the fast build's output finger pattern. MN1's gate is most of the v1n group,
  so the same kick lifts it less.
- **CBN is 23 gate columns (L 5.21 um).** With the larger MN1 and CBN at 17 columns, v1n came out 42 % deeper than
  its charge balance.
- **CBP is 23 gate columns (L 5.21 um)**, down from 27. It brings v1p/v2p within the limit.
- The cell is 47 sites (was 46).
- Worst junction excursion (`make junction`): 181 mV at v1n (ff 0.5 V) and 158 mV at v1p, against the 198 mV limit.
  The limit was 149 mV before this revision. It rose because MN1 is no longer the weakest output device of the
  drivers; see the top-level README, "Junction safety".
- `make grade LAB=lab3 CELL=cells/boot_conv`: 100/100 (then judged against the grader's charge balance; against the statement's mark, VDD*Cb/(Cb+Cpar) within 10 %, the depth points are lost on every side: top-level README, "Depth against the statement's mark"). Sleep-lean v1p is 122.3 mV below ground (5.7 % off its
  charge balance, 95 % held after 100 us). v1n is 130.6 mV above VDD (7.3 % off, 100 % held).
- Leakage is 0.111 pA (A = 1) and 0.025 pA (A = 0).
- Into 4 segments at tt 0.45 V: rise 5.84 us and fall 10.31 us (was 5.05 / 10.0). The fall is still about 7x slower
  than inv_16's 1.45 us. It waits for x, which rises through the hvt MP5, and the larger MN1 does not change that.

**Revision 5 (fast, issue 14): a static keeper.** While A is held, v1n (A = 0) and v1p (A = 1) are held only by
their charge: v1n hangs from v2n through MP3, and v2n's only path to VDD is MP4, which x turns off. The fast build's
output drifted to the far rail (with A held low, Y back at 0.44 V within ~20 ms at tt 0.45 V; a DC operating point
with A = 0 gave Y = 0.44 V), and its ss fall transition reached 1.12 ms, over the library's 960 us max_transition.
- **MN6/MP6** (nfet_01v8_lvt / pfet_01v8, 0.65 um each, gate x, drains on Y): an inverter from x onto Y, right of
  the output stage, its source diffusion merged with MN1/MP1's last source. It holds Y at its rail in every static
  case (`verify/static.py`: tt 0.30/0.45/0.50 V, ss -40 C 0.30/0.45 V, ff 100 C 0.45 V), and the boosted output
  stage still does the switching.
- Cost (`reports/drivers.md`, tt 0.45 V, 4 segments): delay rise 0.638 us (was 0.614), fall 0.823 us (was 0.775);
  switching energy 76.0 fJ per cycle (75.2), 1.18x inv_16; leakage with A held low 39.1 pA (32.6); the ss fall
  transition is 605 us (was 1120 us), inside max_transition.
- The cell is 46 sites (was 44). `make grade LAB=lab3 CELL=cells/boot_conv`: 100/100 at the time (depth: see above). Lab 3's fast build is 6 nfets
  + 6 pfets + 2 capacitors; the sleep-lean build keeps the paper's 5 + 5, and holds without a keeper.

| fast boot_conv | delay 1 seg rise / fall (us) | delay 4 seg rise / fall (us) | energy / cycle (fJ) | x inv_16 | with leakage, 500 Hz (fJ) | leakage A=1 / A=0 (pA) | ss slew rise / fall (us) | static hold tt 0.30 V (1 s) / ss 0.30 V (1000 s) |
|---|---|---|---|---|---|---|---|---|---|
| before (revision 4) | 0.413 / 0.668 | 0.614 / 0.775 | 75.2 | 1.17 | 94.8 (1.47x) | 10.9 / 32.6 | 225 / 1120 | fails / fails |
| after (revision 5, keeper) | 0.430 / 0.709 | 0.638 / 0.823 | 76.0 | 1.18 | 98.7 (1.53x) | 11.3 / 39.1 | 212 / 605 | holds / holds |
| sky130_fd_sc_hd__inv_16 | 3.14 / 0.419 | 10.9 / 1.45 | 64.3 | 1.00 | 64.6 (1.00x) | 0.177 / 0.518 | - | - |

(`reports/drivers.md` and `reports/drivers-before.md`: tt 0.45 V, the lab's met4 ladder; inv_16 inverts, so its
columns are its output edges.)

**Coupling capacitors against the gate capacitance they boost (fast build).**
- Each capacitor is one nfet_01v8_lvt of 0.99 x 6.13 um = 6.07 um^2 of gate. Nominally that is 37.0 fF at
  6.1 fF/um^2 (TOOLCHAIN-NOTES section 5). Simulated at |Vgs| = 0.45 V it is 40.6 fF (AC, 1 MHz).
- The MOS capacitance falls as its Vgs collapses during the boost. The large-signal charge over the actual swing
  (ngspice transient, gate charge / dVgs) is 32.0 fF for CBP and only 14.7 fF for CBN. CBN's channel sits on
  x = VDD with its body at VGND, so it is body-biased by 0.45 V.
- Gate load estimate: MP1 gate area 4 x 2.35 x 0.15 = 1.41 um^2, x 8.2 fF/um^2 Cox = 11.6 fF. MN1:
  0.594 um^2 = 4.9 fF.
- Cpar actually seen (ngspice AC at 1 MHz on the schematic with the capacitors removed, at the post-boost bias)
  is the device-model value below plus the extracted wiring. The wiring is the sum of the C lines touching the node
  in `build/ext/ulvb_fast__boot_conv.pex.spice`, with coupling to x excluded because it boosts.

| boosted node | Cb (large-signal) | Cpar (models + wiring) | Cb/(Cb+Cpar) | ideal VDD x ratio | simulated |
|---|---|---|---|---|---|
| v1p + v2p (below 0) | 32.0 fF | 11.0 + 2.8 = 13.8 fF | 0.70 | 0.315 V | -0.174 V |
| v1n + v2n (above VDD) | 14.7 fF | 7.5 + 4.6 = 12.1 fF | 0.55 | 0.247 V | +0.192 V (0.642 V) |

With the small-signal 40.6 fF the ratios would be 0.75/0.77. The simulated depth is smaller than the ideal because
v1p is precharged to VDD (7.2 fF at that bias) and v1n to 0 (4.3 fF) before MN3/MP3 join them to the capacitor
node. Those nodes take back charge, and the equation above does not include that.

Compared with the paper: our capacitors are about the paper's 40 fF nominal (37-41 fF) but only 14.7-32 fF
effective at 0.45 V. Their drawn gate area is 2 x 6.07 = 12.1 um^2, against the paper's 54.58 um^2 of MOS capacitor
area, which was driving a minimum-width-x3 MP1. The cell is 119.6 um^2; the paper's driver-and-capacitor core is
114.38 um^2.

## Floorplan (left to right, both builds)
x positions are column x 0.23 um; the columns are the fast build's.
1. Taps.
2. **CBN** (17 gate columns, 8-24, x 1.84-5.52 um; the same in sleep-lean).
3. Inverter **MN5/MP5** (column 27, 6.21 um).
4. **CBP** (23 gate columns, 33-55, x 7.59-12.65 um; sleep-lean: 27 columns, and everything to its right sits
   4 columns further right than the column numbers given here).
5. Switch block: n MN3/MN4/MN2 in rows 1-2 and p MP2/MP4/MP3 in rows 12-13, sharing the A/x/A gate columns
   (fast: MP4 has a 2-column L = 0.38 um gate, MP2 one column; MP3 is one high-Vt column, L = 0.15 um, offset one
   column right of the A poly for hvtp.4).
6. v1n/v1p poly contacts.
7. Output **MN1/MP1** (gate columns 74-80; 4 fingers, in sleep-lean 2 nfet fingers). MN1's gates are strapped in
   poly row 4 and MP1's in row 6; the Y drains are on li1 row 5.
8. Taps.

met1:
- row 2: the capacitor ends (x; v2p with the MN3/MN4 node)
- row 5: x to the CBP gate and the MN4/MP4 gates
- row 8: A (inverter to switch block)
- row 10: v2n to the CBN gate
- row 12: v1p to the MP1 gate strap

Pins: fast A at (column 65, row 8) and Y at (77, 5); sleep-lean A at (69, 8) and Y at (81, 5).
