# boot_ee: energy-efficient (leakage-free) bootstrapped driver (Lab 4 reference)

This is a non-inverting driver for large RC loads, **Y = A**. It follows Lu and Chuang, Figure 2 of `references/000`.

It works like `boot_conv` (Lab 3): on a rising input the gate of MP1 (Vp) is pushed below ground, and on a falling input the gate of MN1 (Vn) is pushed above VDD. The difference is that the precharge devices of the boosted nodes (MN5 and MP5) see Vgs = 0 during the boost, so the boosted nodes have no discharge path.

There are two builds:

- `ulvb_fast__boot_ee`: nfet_01v8_lvt / pfet_01v8
- `ulvb_lean__boot_ee`: nfet_01v8 / pfet_01v8_hvt

The coupling capacitors are nfet_01v8_lvt in both builds. The cell carries its own well taps.

| build | sites (stick) | width | height | area |
|---|---|---|---|---|
| fast | 58 | 58 x 0.46 = 26.68 um | 5.10 um | 136.1 um^2 |
| sleep-lean | 51 | 23.46 um | 5.10 um | 119.6 um^2 |

## Schematic as derived (`topology.boot_ee`, sizes from `cell.toml`)

W is the total width (finger width x fingers). The B column gives the body net that the layout realises.

| device | fast | sleep-lean | D | G | S | B | W/L fast (um) | W/L sleep-lean (um) |
|---|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8_lvt | nfet_01v8 | Y | vn | VGND | VGND | 4 x 0.99 = 3.96 / 0.15 | **4 x 0.99 = 3.96** / 0.15 |
| MP1 | pfet_01v8 | pfet_01v8_hvt | Y | vp | VPWR | VPWR | 4 x 2.35 = 9.40 / 0.15 | 4 x 2.35 = 9.40 / 0.15 |
| MN2 | n | n | vn | A | VGND | VGND | 0.65 / **0.38** | 0.65 / 0.15 |
| MP2 | p | p | vp | A | **p2b** (fast; sleep-lean VPWR) | VPWR | 0.68 / **0.15** | 0.68 / 0.15 |
| MP2B (fast) | pfet_01v8 | - | p2b | A | p2c | VPWR | **0.68 / 0.15** | (none) |
| MP2C (fast) | pfet_01v8 | - | p2c | A | VPWR | VPWR | **0.68 / 0.15** | (none) |
| MN3 | n | n | vpos2 | A | VGND | VGND | 0.65 / **0.38** | 0.65 / 0.15 |
| MP3 | p | p | vneg2 | A | VPWR | VPWR | 0.68 / 0.38 | 0.68 / 0.15 |
| MN4 | n | n | vp | A | vneg1 | **VGND** | 0.65 / 0.15 | 0.65 / 0.15 |
| MP4 | p | p | vn | A | vpos1 | VPWR | 0.68 / **0.15** | 0.68 / 0.15 |
| MN5 | n | n | VGND | vneg2 | vneg1 | **VGND** | 0.65 / 0.15 | 0.65 / 0.15 |
| MP5 | **pfet_01v8_hvt** | p | VPWR | vpos2 | vpos1 | VPWR | 0.68 / **0.15** | 0.68 / 0.15 |
| MN6 | n | n | vneg2 | A | vneg1 | **VGND** | 0.65 / 0.15 | 0.65 / 0.15 |
| MP6 | p | p | vpos2 | A | vpos1 | VPWR | 0.68 / **0.15** | 0.68 / 0.15 |
| MN7 | n | n | x | A | VGND | VGND | 0.65 / 0.15 | 0.65 / 0.15 |
| MP7 | p | p | x | A | VPWR | VPWR | **1.02** / 0.15 | 2.35 / 0.15 |
| MN8 (fast, keeper) | nfet_01v8_lvt | - | Y | x | VGND | VGND | **0.65 / 0.15** | (none) |
| CNEG | nfet_01v8_lvt | nfet_01v8_lvt | vneg1 | x | vneg1 | VGND | 0.99 / **5.90** | 0.99 / **5.67** |
| CPOS | nfet_01v8_lvt | nfet_01v8_lvt | x | vpos1 | x | VGND | 0.99 / 6.13 | 0.99 / **5.21** |

```
A --[MN7/MP7]--> x
x --gate CNEG channel-- vneg1 --[MN4, g=A]-- vp --> gate MP1 (VPWR -> Y);  vp --[MP2, g=A]-- VPWR
                                                        (fast: vp --[MP2]-- p2b --[MP2B]-- p2c --[MP2C]-- VPWR)
                        vneg1 --[MN6, g=A]-- vneg2 --[MP3, g=A]-- VPWR
                        vneg1 --[MN5, g=vneg2]-- VGND
x --channel CPOS gate-- vpos1 --[MP4, g=A]-- vn --> gate MN1 (Y -> VGND);  vn --[MN2, g=A]-- VGND
                        vpos1 --[MP6, g=A]-- vpos2 --[MN3, g=A]-- VGND
                        vpos1 --[MP5, g=vpos2]-- VPWR
x --[MN8, fast keeper]-- Y: MN8 (gate x) holds Y at VGND while A is held low
```

## Devices and operating sequence

**Output and input stages**
- **MN1/MP1**: the output pair.
- **MN7/MP7**: the inverter A -> x. It drives the bottom plate of CNEG and the channel of CPOS.

**Switches and precharge devices**
- **MP2/MN2** (gate A): hold the output gates off (vp = VDD while A = 0, vn = 0 while A = 1).
- **MN4/MP4** (gate A): join the capacitor node to the output gate (vneg1 to vp while A = 1, vpos1 to vn while A = 0).
- **MN6/MP6** (gate A): join vneg1 to vneg2 (and vpos1 to vpos2) during the boost.
- **MP3/MN3** (gate A): precharge vneg2 to VDD and vpos2 to 0 before the boost.
- **MN5/MP5**: precharge vneg1 to 0 and vpos1 to VDD. Their gates are on vneg2 and vpos2.

**Rising input (A 0 -> VDD), paper Figure 4**
1. Before the edge (A = 0, x = VDD): MP3 holds vneg2 at VDD, so MN5 is on and holds vneg1 at 0. CNEG therefore stores 0.45 x CNEG. MP2 holds vp at VDD.
2. After the edge: MP2 and MP3 turn off, MN4 and MN6 turn on, and x falls. CNEG couples vneg1 below ground, and vneg1 shares charge with vp and vneg2.
3. MN5 now has its gate (vneg2) equal to its source (vneg1), so **Vgs = 0**. Unlike MN4 in boot_conv, it does not conduct from VGND into the boosted node.
4. The falling input works the same way in mirror image, through CPOS, MP4, MP6 and MP5.

**Table 1 of the paper**

| transient | conventional driver | EE driver |
|---|---|---|
| Rising | MN4 "turn ON, Vgs ~ VDD > 0, \|Vds\| ~ VDD"; MP2 off, Vsg ~ -2VDD | MN5 "turn OFF, Vgs = 0, \|Vds\| ~ VDD"; MP2 and MP3 off, Vsg ~ -2VDD |
| Falling | MP4 "Vsg ~ VDD" | MP5 "Vsg = 0"; MN2 and MN3 off, Vgs ~ -2VDD |

**Simulated retention (fast build, bench below)**

| node | boot_ee: peak -> after 200 us | boot_conv: peak -> after 200 us |
|---|---|---|
| vp | -0.138 V -> -0.133 V | -0.174 V -> -0.095 V |
| vn | 0.575 V -> 0.564 V | 0.642 V -> 0.632 V |

With this sizing, boot_ee boosts less deeply than boot_conv, but it holds the boost.

**Static hold**

While A stays at 0, vn is held only dynamically. In the DC operating point (ngspice `.op`, A = 0, tt, 0.45 V):

| build | vn | Y |
|---|---|---|
| fast | 0.181 V | 12.0 mV |
| sleep-lean | 0.330 V | 2.3 uV |

## Body ties in SKY130 bulk

- **nfets**: every nfet, including CNEG and CPOS, sits in the p-substrate/pwell. Its body is VGND, through the cell's own p-taps (`tTt` in rows 1-2 at both ends of the stick).
- **pfets**: every pfet sits in the row's single nwell (edge at y = 2.04 um). Its body is VPWR, through the n-taps (`tTt` in rows 12-13 at both ends).

**The paper's source-body ties.** The paper draws MN4, MN5 and MN6 with source and body tied. Here their body is VGND, not their source vneg1. The paper's test chip did the same.

**Why VGND.** A p-well isolated from the substrate needs a deep n-well. The deep n-well spacing and enclosure rules do not fit a 5.10 um row, and they would break abutment.

**What it costs**
- (a) When vneg1 sits above ground, the reverse body bias raises Vt.
- (b) When vneg1/vp are boosted below ground, every n+ diffusion on them is forward biased against the pwell by the boost depth. These are: the MN4/MN5/MN6 source and drain, MN4's drain on vp, and the CNEG channel ends. In simulation the boost depth is 0.14-0.15 V.
- That forward bias is a leak from VGND into the boosted node. It is also why the boost depth must stay below diode turn-on; the lead's junction-safety check covers that.
- Likewise, the p+ diffusions on vn/vpos1/vpos2 (MP4, MP5, MP6) are forward biased against the VPWR nwell by the overshoot.

**Measured cost.** This is a what-if on the schematic bench below, with the body of MN4/MN5/MN6 moved from VGND to vneg1:

| build | vp with body at VGND | vp with body at vneg1 | rise delay, body at VGND | rise delay, body at vneg1 |
|---|---|---|---|---|
| fast | -0.138 V | -0.158 V | 0.555 us | 0.515 us (7 % lower) |
| sleep-lean | -0.152 V | -0.176 V | 4.63 us | 4.06 us (12 % lower) |

## Sizing for SKY130 at 0.45 V

**Revision 2 (fast build): MP6 at L = 0.15 um, MN2 and MN3 at L = 0.38 um** (`l = {...}` in `cell.toml`; the
stick's switch pair I1: p side `xGGxGdx`, n side `xGGxGGx`). With MP6 at 0.38 um, vpos2 lagged vpos1 through the
boost, MP5 conducted from the boosted vpos1 to VPWR, and the positive boost fell 14.5 % short of its charge
balance (lab 4 graded 96.2/100). A short MP6 lets vpos2 follow; the long MN2/MN3 cut the leak of the boosted
vn/vpos2 group to ground, which keeps the hold. `make grade LAB=lab4 CELL=cells/boot_ee` now gives: fast, vn 7.9 %
off its charge balance, 93 % held after 100 us; vp 1.2 % off, 98 % held (sleep-lean unchanged: 2.4 % / 0.4 % off,
100 % / 99 % held). The schematic-bench tables below (retention, delays, Cb and Cpar) were measured on the first
sizing and are kept as its record; the cell's Liberty and datasheet are regenerated from this revision.

The paper's sizing for its test chip was: minimum devices, MP1 at 3x minimum width, inverter 9x/3x, and CNEG/CPOS of 40/30 fF. Ours is re-sized as follows.

**Revision 3 (both builds): sized to the junction limit.** Revision 2 went past the limit of `reports/junction.md`:
- fast: vneg2 195 mV below ground (tt 0.5 V), vpos1 194 mV above VDD (ff 0.5 V);
- sleep-lean: vpos1 260 mV (ff 0.5 V) and vneg2 183 mV.

Found with `python -m ulvbootlabs.verify.whatif`, then drawn and signed off:
- **Fast: CNEG is 25 gate columns (L 5.67 um, was 6.13).** That gives a shallower negative boost, so vneg2's dip
  when A falls starts from less.
- **Fast: MP7 is 0.68 um (was 1.02).** x rises slower after A falls, and the positive boost at ff 0.5 V is smaller
  (194 -> 188 mV). The fall into 4 segments goes from 1.48 to 1.57 us at tt 0.45 V.
- **Sleep-lean: MN1 is 4 x 0.99 um (was 2 x 0.65)**, the fast build's output fingers. MN1's gate is most of the vn
  group: with the same capacitors, vpos1 fell from 260 to 193 mV (ff 0.5 V).
- **Sleep-lean: CNEG is 25 columns (L 5.67), and CPOS 23 (L 5.21).** CNEG at 23 columns would leave vp 11 % off its
  charge balance, past the lab's 10 % mark.
- Cells: fast 55 sites (was 56), sleep-lean 51 (was 54).
- Worst junction excursion (`make junction`): fast 188 mV (vpos1, ff 0.5 V) and 180 mV (vneg2, tt 0.5 V);
  sleep-lean 175 mV (vneg2, tt 0.5 V). The limit is 198 mV. It was 149 mV before this revision and rose because
  the sleep-lean MN1 is no longer the weakest output device of the drivers (top-level README, "Junction safety").
  Against 149 mV these sizings would still fail.
- `make grade LAB=lab4 CELL=cells/boot_ee`: 100/100 (then judged against the grader's charge balance; against the statement's mark, VDD*Cb/(Cb+Cpar) within 10 %, the depth points are lost on every side: top-level README, "Depth against the statement's mark").
  - fast: vp 4.8 % off its charge balance and 96 % held; vn 8.8 % off and 94 % held.
  - sleep-lean: vp 4.2 % off and 96 % held; vn 2.4 % off and 100 % held.
  - Leakage, sleep-lean: 0.153 pA (A = 1) and 0.130 pA (A = 0).
- Not done: sleep-lean's fall into 4 segments is 14.8 us at tt 0.45 V, about 10x inv_16's 1.45 us. It waits for x
  (hvt MP7 into the capacitors) and for vn (hvt MP4). A wider MN1, MP2 or MP4 alone did not shorten it.
- The tables below were measured on the first sizing and are kept as its record.

### Output devices

The target is a drive comparable to or above sky130_fd_sc_hd__inv_16, which uses 16 x 0.65 um nfet_01v8 and 16 x 1.0 um pfet_01v8_hvt. Our fast build has MN1 = 3.96 um lvt and MP1 = 9.40 um, both with boosted gates.

**Bench setup**
- Netlist: the schematic from `cell.toml`, at tt, 25 C, VDD 0.45 V.
- Load: a 4 mm met4 ladder of 627 ohm and 303.5 fF in 4 pi sections.
- Input: 10 ns edges every 200 us.
- Delay: 50 % to 50 %, from the input to the far end, measured on the second cycle.
- inv_16 uses the kit netlist on the same ladder; its columns are output edges.

| driver | Y rise | Y fall |
|---|---|---|
| boot_ee fast | **0.555 us** | **1.020 us** |
| boot_ee sleep-lean | 4.63 us | 8.65 us |
| boot_conv fast (same bench) | 0.495 us | 0.717 us |
| sky130_fd_sc_hd__inv_16 | 10.85 us | 1.444 us |

- The fast build beats inv_16 on both edges: 20x on rise and 1.4x on fall.
- The sleep-lean build is 2.3x better on rise but 6.0x *worse* on fall. Its MN1 is 2 x 0.65 um nfet_01v8, and it does not meet the inv_16 target on the falling edge.
- At this sizing boot_ee is slower than boot_conv on both edges, which is consistent with its shallower boost.

### Coupling capacitors against the gate capacitance they boost (fast build)

**Coupling capacitance (Cb)**
- Each capacitor is one nfet_01v8_lvt of 0.99 x 6.13 um, which is 6.07 um^2 of gate.
- Nominal value: 37.0 fF at 6.1 fF/um^2 (TOOLCHAIN-NOTES section 5).
- Simulated at |Vgs| = 0.45 V (AC, 1 MHz): 40.6 fF.
- During the boost the MOS capacitance collapses with its Vgs. The large-signal charge over the actual swing (ngspice transient, gate charge / dVgs) is 29.8 fF for CNEG but only 14.4 fF for CPOS. CPOS is weaker because its channel sits on x = VDD with the body at VGND; its small-signal value at the end of the boost is 6.2 fF.

**Parasitic capacitance (Cpar)**
- Gate load from drawn areas: MP1 is 1.41 um^2 x 8.2 fF/um^2 = 11.6 fF, and MN1 is 0.594 um^2 = 4.9 fF.
- Device-model part: ngspice AC at 1 MHz on the schematic with the capacitors removed, at the post-boost bias, with the three joined nodes together.
- Wiring part: the sum of the C lines touching those nodes in `build/ext/ulvb_fast__boot_ee.pex.spice`. Coupling to x is left out, because it boosts.

| boosted node | Cb (large-signal) | Cpar (models + wiring) | Cb/(Cb+Cpar) | ideal VDD x ratio | simulated |
|---|---|---|---|---|---|
| vp + vneg1 + vneg2 (below 0) | 29.8 fF | 12.7 + 2.8 = 15.4 fF | 0.66 | 0.297 V | -0.138 V |
| vn + vpos1 + vpos2 (above VDD) | 14.4 fF | 9.1 + 3.8 = 12.9 fF | 0.53 | 0.238 V | +0.125 V (0.575 V) |

With the small-signal 40.6 fF, the ratios would be 0.72 and 0.76.

The simulated depth is about half the ideal, for two reasons:
- Part of each joined group is precharged to the opposite rail before MN4/MN6 (MP4/MP6) join it to the capacitor node, and it takes charge back. vp and vneg2 start at VDD (vp alone is 7.5 fF at that bias); vn and vpos2 start at 0 (vn alone is 4.3 fF).
- Each group joins three nodes here, against two in boot_conv, and its Cpar is larger (15.4/12.9 fF against 13.8/12.1 fF).

**Sleep-lean build**
- Cb (large-signal): 30.7 fF for CNEG and 14.7 fF for CPOS.
- Cpar: 11.7 + 2.7 fF on the negative side and 6.7 + 3.6 fF on the positive side.
- Simulated boost: -0.152 V and +0.226 V (0.676 V).

**Comparison with the paper**
- Our capacitors match the paper's 40 fF nominally (37-41 fF), but only give 14-30 fF effective at 0.45 V.
- Our drawn capacitor gate area is 2 x 6.07 = 12.1 um^2, against the paper's 54.58 um^2.
- The cell is 131.4 um^2 (fast) and 126.7 um^2 (sleep-lean). The paper's driver-and-capacitor core is 114.38 um^2.

The depth per fF of CPOS is the weak point. Options for more positive boost are a larger CPOS, or an orientation that keeps its channel near ground. Neither is in this revision.

## Revision 4 (fast, issue 14): a driver that holds its output and stops burning picojoules
Before: with A held low Y drifted back to VDD (0.44 V within ~20 ms at tt 0.45 V; a DC operating point with
A = 0 gave Y = 0.44 V), the switching energy into 4 ladder segments was 2112 fJ per cycle (32.9x the kit's
inv_16 in the same run), and the ss -40 C fall transition was 2.5 ms, over the library's 960 us max_transition.
Two causes, found on the extraction:
- **Static:** with A = 0 the vn group (vn, vpos1, vpos2) is held only through MP5, whose gate sits on the
  group itself: a diode from VPWR. At L 0.38 um it carries less than the lvt MN3's leak to ground, so vpos1 sags
  to 0.2 V, MP4 (its source on vpos1) no longer passes it on, and vn falls to ground: MN1 off, MP1's leak pulls Y up.
- **Energy and ss slew:** MP2 at L 0.38 um (72 pA on at 0.45 V, against 17 nA at L 0.15) returns vp to VDD so
  slowly after A falls that MP1 fights the freshly boosted MN1 for microseconds.

What the sizing leads give on the extraction (`python -m ulvbootlabs.verify.whatif ulvb_fast__boot_ee <changes>
--static`; tt 0.45 V, 4 segments; hold = boost kept 100 us after the edge, Lab 4's mark is 90 %):

| changes (before revision 4) | static | energy (x inv_16) | ss fall slew | vp / vn hold |
|---|---|---|---|---|
| as drawn (revision 3) | fails 12 of 12 | 32.9x | 2510 us | 96 % / 94 % |
| MP2, MP4, MP5 L 0.15; MP7 1.02 (the issue's lead) | passes | 1.20x | 101 us | **59 % / 75 %** |
| MP5 L 0.15 only | passes | 34.0x | 1360 us | 98 % / 74 % |
| the lead with MP2 high-Vt (L 0.15) | passes | **3.73x** | 182 us | 98 % / 75 % |

So one short svt pfet cannot be both: the same device whose on-current turns MP1 off in time leaks 8 pA
(Vgs = 0, 0.53 V across it) into the held negative boost, a ~22 fF group, and MP5 the same way into the positive
one. An hvt MP2 keeps the boost but is 27x weaker and the crowbar returns. Revision 4, drawn (`cell.toml`):
- **MP2 as three L 0.15 pfets in series** (MP2, MP2B, MP2C; one diffusion, three gates joined by poly one row
  above it): the stack's off-state leak is a fraction of one device's, and its on-current still turns MP1 off
  within the edge (fall 12 fJ per cycle against 10 fJ for a single device).
- **MP5 high-Vt at L 0.15** (`H`): the same off-state leak as the svt L 0.38 device, 8.7x its on-current at
  0.45 V: the diode holds the vn group at 0.45 V and above, and the positive boost is kept (97 %).
- **MN8, a static keeper** (nfet, gate x, Y to VGND): at 0.30 V the hvt diode leaves vn too low for MN1 to hold
  Y against MP1's leak (without MN8: Y = 110 mV at the tt 0.30 V DC point); MN8 holds it. No pfet keeper is needed: with A = 1 the vp group is
  held near ground by MN5's diode and MP1 holds Y.
- MP4 L 0.15, MP7 1.02 um (3 rows), CNEG 26 gate columns (5.90 um; more negative boost to keep).
- The cell is 58 sites (was 55): 26.68 um, the widest a cell may be and still sit between two of the block's
  tap cells (a first drawing of 60 sites overlapped a tap cell in the block's placement).

After (as drawn and extracted; `python -m ulvbootlabs.verify.whatif ulvb_fast__boot_ee --static --corners all`):
static state passes in every case; vp 91.3 mV below ground (1.3 % off its charge balance, **91 % held** after
100 us), vn 92.6 mV above VDD (8.7 % off, 97 % held); energy 79.1 fJ per cycle, **1.23x inv_16**; ss fall slew
95 us, rise 303 us; delay into 4 segments rise 0.73 us, fall 0.645 us (was 0.721 / 1.57 us); worst junction
excursion 180 mV (tt 0.5 V, vneg2). The margins that are thin: vp's hold (91 % against 90 %) and the junction
(against the derived limit, `reports/junction.md`). Against the kit's inv_16 on the same benches (`reports/drivers.md`, `reports/drivers-before.md`):

The record of the revision, as measured then (leakage after a 1 ms hold, ss slews from the characterizer of
then); today's figures, checked against the independent bench, are in `reports/drivers.md`.

| fast boot_ee | delay 1 seg rise / fall (us) | delay 4 seg rise / fall (us) | energy / cycle (fJ) | x inv_16 | with leakage, 500 Hz (fJ) | leakage A=1 / A=0 (pA) | ss slew rise / fall (us) | static hold tt 0.30 V (1 s) / ss 0.30 V (1000 s) |
|---|---|---|---|---|---|---|---|---|---|
| before (revision 3) | 0.484 / 1.49 | 0.721 / 1.57 | 2112 | 32.9 | 2134 (33.0x) | 14.5 / 33.1 | 377 / 2510 | fails / fails |
| after (revision 4) | 0.493 / 0.487 | 0.729 / 0.644 | 79.3 | 1.23 | 104.5 (1.62x) | 22.9 / 33.0 | 302 / 95.3 | holds / holds |
| sky130_fd_sc_hd__inv_16 | 3.14 / 0.419 | 10.9 / 1.45 | 64.3 | 1.00 | 64.6 (1.00x) | 0.177 / 0.518 | - | - |

## Floorplan (left to right)
Column numbers in this section are revision 3's (55 sites). Revision 4 adds a CNEG column (+1), the MP2 stack right
of MP3 (+3) and MN8 right of MN7 (+3); `cells/boot_ee/boot_ee.stick` has the drawing.

x = column x 0.23 um. Each entry gives the fast position, then the sleep-lean position where it differs.

1. Taps.
2. **CNEG**: gate columns 8-34, x 1.84-7.82 um.
3. **MN5**: n only, column 39, 8.97 um.
4. **Switch pair I2**: 10.12-11.04 um (fast); 10.12-10.58 um (lean).
   - n side: vneg2 |A MN6| vneg1 |A MN4| vp
   - p side: vneg2 |A MP3| VPWR |A MP2| vp
   - The fast pfet gates are 2 columns wide, for L = 0.38 um.
5. **MN1/MP1**: folded fingers, 12.19-13.57 um (fast); 11.73-13.11 um (lean).
   - The vp gate strap is in row 6 with its contact on the left; the vn strap is in row 4 with its contact on the right.
6. **Switch pair I1**: 14.72-15.64 um (fast); 14.26-14.72 um (lean).
   - n side: vn |A MN2| VGND |A MN3| vpos2
   - p side: vn |A MP4| vpos1 |A MP6| vpos2
7. **CPOS**: 16.79-22.77 um (fast); 15.87-21.85 um (lean). **MP5** (p only) sits above its left end.
8. **Input inverter MN7/MP7**: 23.92 um (fast); 23.00 um (lean).
9. Taps.

Each switch pair shares one A poly between its n and p devices and joins its two A columns with a poly strap in row 5. vneg2, vp, vn and vpos2 each join their n and p drains through a straight li1 column.

met1 routes:
- Row 2: vneg1 (CNEG, MN5, MN4/MN6) and x (CPOS ends).
- Row 4: A (both straps and MN7/MP7).
- Row 10: vpos1 (MP4/MP6 to MP5).
- Row 12: x (inverter to the CNEG gate).

Pins: A at (column 45, row 5). Y at (55, 5) in the fast build and (53, 5) in the sleep-lean build.
