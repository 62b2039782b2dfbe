# Lab 3: the conventional bootstrapped driver

**Draw** `boot_conv` (Y = A; Lou and Kuo, Figure 1 of `shared/references/000`): output pair MN1/MP1, inverter
MN5/MP5 (A -> x), switches MN2/MP2 (gate A: hold the output gates off), MN3/MP3 (gate A: join the boosted node
to the output gate), MN4/MP4 (gate x: precharge), and two MOS coupling capacitors (`K`, nfet_01v8_lvt):
CBP (gate x, channel v2p) and CBN (gate v2n, channel x). Devices, nets and sizes: `cells/boot_conv/cell.toml`
and `cells/boot_conv/README.md` (the table "Schematic as derived"). The cell carries its own taps.

**The fast build has two more devices: a static keeper MN6/MP6** (gate x, drains on Y, sources on the rails: an
inverter from x onto Y, 0.65 um each, right of the output stage). Lou and Kuo's driver is 5 nfets + 5 pfets; in
SKY130 near threshold its output gates v1n/v1p are held only by charge while the input is held, and the fast
build's output drifted to the far rail in ~20 ms (`verify/static.py`; issue 14). So the fast build is 6 nfets +
6 pfets + 2 capacitors and the sleep-lean build keeps the paper's 5 + 5 (its hvt/svt devices hold the output in
every static case). The stub places the keeper like every other device; you route its gate (x) and drains (Y).

**Boosted nodes** (schematic names, found in your extraction by matching its transistors to the schematic):

| side | input edge | group (precharge) | kick | probe | rail |
|---|---|---|---|---|---|
| neg | rise | v1p (VDD), v2p (0) | x: VDD -> 0 | v1p (MP1 gate) | 0 |
| pos | fall | v1n (0), v2n (VDD) | x: 0 -> VDD | v1n (MN1 gate) | VDD |

The conventional driver's boost decays through MN4/MP4 (their Vgs is about VDD while the node is boosted), so
in this lab **hold** is measured and printed but carries no points (Lab 4 removes that path).

**Start from** `labs/lab3/stub`: every device, contact and li1 strap is placed; the met1 routes are missing.

**Points**: drc_magic 10, drc_klayout 10, lvs 20, swing 25, depth 20, hold 0 (reported), leakage 15.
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
