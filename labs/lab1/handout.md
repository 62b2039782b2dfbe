# Lab 1: inverters x4 and x16 with folded fingers

**Draw** `inv_4` and `inv_16` (Y = ~A) in both builds, each with folded fingers: one gate strap joining every
finger's poly, drains joined to Y on li1 (inv_4) or li1 + met1 (inv_16), sources to the rails.

| part | fast: n fingers x W / p fingers x W (um) | sleep-lean |
|---|---|---|
| inv_4 | 2 x 0.99 / 2 x 2.35 | 1 x 0.65 / 4 x 2.35 |
| inv_16 | 8 x 0.99 / 8 x 2.35 | 4 x 0.65 / 16 x 2.35 |

(The sizes are those of `cells/inv_4/cell.toml` and `cells/inv_16/cell.toml`: if the library cell changes, the
lab changes with it.) The hvt pull-up is ~12x weaker per um than the nfet at 0.45 V (tt 25 C, W 1 um), hence the sleep-lean ratio.

**Start from** `labs/lab1/stub` (inv_4): fingers, gate strap and pins are there; the drains are not joined to Y.
As given it scores low (15/100): DRC li.6 (a lone li1 piece) in the fast build, LVS fails, Y never switches,
leakage is not measurable (Y floats).

**Points** (`rubric.json`): drc_magic 15, drc_klayout 15, lvs 30, swing 25, leakage 15.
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
