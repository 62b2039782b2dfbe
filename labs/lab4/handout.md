# Lab 4: the leakage-free (energy-efficient) bootstrapped driver

**Draw** `boot_ee` (Y = A; Lu and Chuang, Figure 2 of `shared/references/000`): as Lab 3, plus MN6/MP6 (gate A)
that join vneg1 to vneg2 (vpos1 to vpos2) during the boost, so the precharge devices MN5/MP5, whose gates sit on
vneg2/vpos2, see Vgs = 0 while the node is boosted: no discharge path. Devices, nets and sizes:
`cells/boot_ee/cell.toml` and `cells/boot_ee/README.md`. The cell carries its own taps.

**The fast build has 8 nfets and 9 pfets** (the sleep-lean build keeps the paper's 7 + 7). In SKY130 near
threshold the paper's sizing does not hold its output and burns picojoules (issue 14; `cells/boot_ee/README.md`,
"Revision 4"), so the fast build adds:
- **MP2 as three pfets in series** (MP2, MP2B, MP2C, all gate A, L 0.15 um, from vp to VPWR through the inner
  nodes p2b, p2c): short enough to turn MP1 off at once when A falls (a long MP2 left MP1 fighting MN1 for
  microseconds: 2 pJ per cycle), and stacked so that their off-state leak does not discharge the held negative
  boost (one short pfet kept only 59 % of it after 100 us). Draw them as one diffusion with three gates joined
  by poly above the diffusion, one row clear of it.
- **MN8, a static keeper**: an nfet from Y to VGND with its gate on x. With A held low the vn group is held only
  by MP5's diode; at 0.30 V that leaves vn too low for MN1 to hold Y, and MN8 holds it.
- MP5 is high-Vt (`H`, L 0.15), MP4 L 0.15, MP7 1.02 um, CNEG 26 gate columns.
The stub places all of them; you route their gates, drains and sources like every other device.

**Boosted nodes**:

| side | input edge | group (precharge) | kick | probe | rail |
|---|---|---|---|---|---|
| neg | rise | vp (VDD), vneg1 (0), vneg2 (VDD) | x: VDD -> 0 | vp (MP1 gate) | 0 |
| pos | fall | vn (0), vpos1 (VDD), vpos2 (0) | x: 0 -> VDD | vn (MN1 gate) | VDD |

**Hold** is scored here: the leakage-free driver must keep its boost where the conventional one decays.
A layout that gives MN5's gate to x (the conventional precharge) keeps only ~80 % of vp's boost after 100 us and
fails it. MN6/MP6 must also be fast enough to equalise vneg2/vpos2 with the node x is kicking: while vpos2 lags
vpos1, MP5 conducts from the boosted vpos1 to VPWR and the positive boost falls short of its charge balance
(the depth check shows it).

**Start from** `labs/lab4/stub`: every device, contact and li1 strap is placed; the met1 routes are missing.

**Points**: drc_magic 10, drc_klayout 10, lvs 20, swing 20, depth 15, hold 15, leakage 10.
## The row template (every lab)
- Row 5.10 um high (15 tracks of 0.34 um); site `ulv15t` 0.46 um wide: a cell is a whole number of sites.
- Rails VGND (bottom) and VPWR (top) on met1, 0.62 um, drawn by the template; a li1 strap in stick row 0 or 14
  joins a rail. The nwell edge is at y = 2.04 um: stick rows 0-5 are n (nfets), rows 6-14 p (pfets).
- Pins on li1, on the site grid (odd stick columns). Both builds have the same pins (names and directions); each
  build places them where its own layout needs them (the builds differ in width).
- Transistor diffusion keeps 0.37 um from the top and bottom edges; the first and last stick columns carry only
  li1/met1. Taps are separate cells (the grader places your cell between two of them for DRC); the bootstrapped
  drivers carry their own taps at both ends.
- Two builds from one stick file: `[fast]` (nfet_01v8_lvt / pfet_01v8) and `[sleep-lean]` (nfet_01v8 /
  pfet_01v8_hvt), or one `[all]` section. `G` is a gate whose device the build and region choose; `K` is always
  nfet_01v8_lvt (the coupling capacitors). The symbols are in `docs/stick-format.md`; check a file with
  `build/venv/bin/ulvbootlabs check-stick FILE`.

## Your submission
A folder with one `<name>.stick` (`<name>` and every pin name a plain identifier: ASCII letters, digits,
`_`) and a `cell.toml` whose `[cell]` table says `part = "<part>"` (see `stub/`).
The schematic you are checked against is the part's definition in `cells/<part>/cell.toml` (devices and sizes),
written as a netlist by Hdl21; your layout must realise it exactly (netgen: "match uniquely", no property errors).

## How you are graded
`make grade LAB=labN CELL=path/to/folder` (or `build/venv/bin/ulvbootlabs grade labN path/to/folder`) prints
progress, then a score per check, each line of each check with its points and why it was lost. Both builds are
graded (`--build fast` grades one). Every check is done on what you drew:
1. **drc_magic / drc_klayout**: Magic `drc(full)` and the kit's KLayout deck (feol, beol, offgrid) on your cell
   between two tap cells: zero errors.
2. **lvs**: Magic extraction against the lab's Hdl21 netlist with netgen.
3. **swing** (function and delay into an RC ladder): ngspice on your R+C extraction driving 1 and 4 segments of
   a 1 mm minimum-width met4 wire that the project draws and Magic extracts (each segment ~157 ohm, ~76 fF, as
   a pi section; the grader prints the extracted values). The input is held high from DC, falls (preamble),
   rises and falls; each level is held 1 ms at tt 25 C and 1 s at ss -40 C, both at 0.45 V. The far end must be
   at >= 90 % / <= 10 % of VDD at 95 % of each checked phase; the 50 %-50 % delays are printed.
4. **leakage**: the supply current with the input held high and held low, averaged over the last 10 % of the
   held phase after the edge, at tt: at most 100 pA (fast build) and 1 pA (sleep-lean build) per state. ss is
   printed, without points.
A broken file, a layout Magic cannot save, or a simulation that does not converge gives a message and zero for
the checks it affects; the other checks still run. (A floating node makes ngspice's matrix singular: the bench
is then solved again with 1e12 ohm shunts and says so; leakage is not measurable then.)

## Boosted-node checks (Labs 3 and 4)
5. **depth**: the boosted node's excursion beyond its rail must reach the charge-sharing value
   VDD * Cb / (Cb + Cpar), computed from *your* extraction, within 10 % either way (the statement's mark). Cb is
   the MOS coupling capacitor as extracted, its charge from the transistor model: the charge it moves on the
   group's side over the change of its own voltage. Cpar is the rest of the boosted group's capacitance (every
   other device terminal on the group's nets and every extracted capacitor, R+C extraction), incremental at the
   level the group reaches. The grader prints the peak of the node in the ladder bench (4 segments, tt), Cb, Cpar,
   VDD * Cb / (Cb + Cpar) and how far the peak is from it.
   Beside it the grader prints the level charge conservation gives, which says why a layout misses the mark: when
   the input switches, the switches join a group of nodes that were precharged to given rails, and the kick node
   x swings by VDD across Cb; nothing else charges the group, so

       Q_group(V, input/x/output at their new rails) = Q_group(precharge voltages, old rails)

   With linear capacitors this is V = [Cb (V_group,0 - dVx) + sum_i C_i V_i0] / (Cb + Cpar), which equals the
   charge-sharing value only if the whole group starts at one rail. Where parts start at the opposite rail they
   take charge back, and the node stops short of VDD * Cb / (Cb + Cpar). Charge that leaks away *during* the boost (a switch that conducts to a rail while
   the node is pushed) takes more. **The reference cells miss this mark on every side** (the README's depth
   table gives the figures): their groups join nodes precharged to opposite rails. A submission that copies the
   reference loses the depth points; reaching the mark needs a group that starts at one rail.
6. **hold**: the boost kept 100 us after the edge (tt) must be >= 90 % of its peak excursion.
Depth and hold are scored at tt 25 C; at ss -40 C the lvt coupling capacitors are barely inverted (Cb at its
bias drops to ~9-11 fF) and the boost is small.
