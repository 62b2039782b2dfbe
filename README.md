# ulvbootlabs

A standard-cell library and graded layout labs for SKY130 (`sky130A`) at near-threshold supplies (0.3-0.5 V),
for the course staff of a graduate layout class. Every cell is drawn by the project from a text stick diagram,
in two builds, and signed off with Magic, the kit's KLayout deck, netgen and ngspice.

```sh
make all     # set up (two venvs), build, sign off and report every cell, the block, then the map of the brief
make test    # the same, then the unit and planted-fault tests (this is what .ci/run runs)
```

Both commands need only what the `chip` machine image has (Magic, netgen, KLayout, ngspice, OpenROAD, OpenSTA,
Python 3.11, `$PDK_ROOT/sky130A`, `$FLOW_HOME`); the Python packages come from PyPI: the project's (gdstk, numpy,
matplotlib, pytest) into `build/venv`, and Hdl21 with sky130-hdl21 into a venv of their own, `build/hdl-venv`, in
whose Python the schematic writer runs (if they will not install there, the plain CDL writer takes over and
`make setup` says so). `.ci/run` installs the Debian packages it uses that are missing (after `apt-get update`),
passes with an empty HOME, fails if the run took longer than 60 minutes, and prints the list of unmet figures last.
`make all` exits non-zero if any cell or the block fails a check that the [list of unmet figures](#unmet-figures-unmettoml-and-the-map-of-the-brief-techbrieftoml)
does not hold (or if that list holds a row whose check passes). Everything generated goes to `build/` (ignored by
git). With `PDK_ROOT` pointing at anything but the sky130A kit the project knows, every command and the tests stop
at once with a line starting `nokit:`.

## Unmet figures (`unmet.toml`) and the map of the brief (`tech/brief.toml`)
`unmet.toml` is the one place a known failure may stand: a row per figure not yet met (its check id, what, cell,
build, corner, measured, target, and the issue meant to meet it). Every stage of the main job records each check it
ran in `build/checks/<stage>.json` (build, views, junction, block, brief); a stage fails on a failing check the list
does not hold, and on a row whose check now passes or no longer exists; `tests/test_unmet.py` checks the same on the
whole run, with planted disagreements beside it. There is no skip, xfail or "not gating" anywhere else. `.ci/run`
prints the list last, each row with this run's state (`make unmet` prints the same); `make release` refuses while
the list holds a row.

`tech/brief.toml` maps the statement of work and the house rules of verification: a row for every numbered
requirement and each of its sentences and bullets, every acceptance item and planted fault, each check, damaged copy
and the time limit of the CI paragraph, each next-release target, and the house rules (an independent check of every
Liberty entry type, the spec in one place, a case past every gate on each side, student files as data, a student
kit and class grading, each driver against a plain buffer of its area, and those already met). Each row names what
shows it: check ids the stages record (every one recorded and passing), tests that must exist, a make target, the
committed outputs, other rows, or a named probe of the project itself (the Python version, Hdl21 in its own venv,
no `eval` in the package, the size of the core set). The last stage of `make all` and `make test`,
`ulvbootlabs brief` (`make brief`), records one check per row, `brief: <row>: shown`; a row not built yet fails like
any other check, so it stands in `unmet.toml` with the issue meant to build it. `tests/test_brief.py` reads the
structure of `../shared/STATEMENT-OF-WORK.md` (`src/ulvbootlabs/statement.py`) and fails when an item has no row;
a copy of the statement with one more acceptance bullet, planted fault, next-release bullet, CI check or damaged
copy, requirement or paragraph fails it, and a map row naming a check no stage records fails the stage.

**The list is empty only when every row of the map is shown and every figure met.** What empties it: the
work each row names, after which its check passes and the stage requires the row to leave the list.
Today it holds 18 rows, one per check (`make unmet` prints each with what it measures, the figure and the
target; `tests/test_unmet.py` holds this list to `unmet.toml`):
- `brief: drivers-boost: shown`
- `brief: mc: shown`
- `brief: claim-lab: shown`
- `brief: cond-boot: shown`
- `brief: requirement-6: shown`
- `brief: no-eval: shown`
- `brief: student-kit: shown`
- `brief: class-grading: shown`
- `brief: beats-plain-buffer: shown`
- `views: ulvb_fast__boot_conv: v1p depth within 10 % of VDD*Cb/(Cb+Cpar)`
- `views: ulvb_fast__boot_conv: v1n depth within 10 % of VDD*Cb/(Cb+Cpar)`
- `views: ulvb_lean__boot_conv: v1p depth within 10 % of VDD*Cb/(Cb+Cpar)`
- `views: ulvb_lean__boot_conv: v1n depth within 10 % of VDD*Cb/(Cb+Cpar)`
- `views: ulvb_fast__boot_ee: vp depth within 10 % of VDD*Cb/(Cb+Cpar)`
- `views: ulvb_fast__boot_ee: vn depth within 10 % of VDD*Cb/(Cb+Cpar)`
- `views: ulvb_lean__boot_ee: vp depth within 10 % of VDD*Cb/(Cb+Cpar)`
- `views: ulvb_lean__boot_ee: vn depth within 10 % of VDD*Cb/(Cb+Cpar)`
- `brief: references-pass: shown`

## The spec (`tech/spec.toml`): every limit in one place
`tech/spec.toml` holds every pass/fail limit a check of the project uses (`[limit.*]`: the sign-off's, the static
state's, the energy gate's, junction safety's, the taps', DRC's and the block's, the independent bench's
tolerances, the grader's marks, the map's and CI's), the conditions they are read under (`[value.*]`: supply,
corner temperatures, holds, stated targets) and the block flow's settings (parasitic corner, derate, output load,
the Liberty's max_transition and max_capacitance). Each entry gives its value, unit, the README's words that state it
and every place the code and the checks' data files hold it (a constant of the package, a lab's `rubric.json`, a
cell's `cell.toml`, the kit's netgen setup, a committed Liberty). `tests/test_spec.py` (with `tests/spec_check.py`,
which reads the file with its own parser) fails on any difference:
- every place that holds an entry's number holds the spec's (a rubric's `compare` must also be `<=` for a maximum,
  `>=` for a minimum), and the README states each entry as written (`10 %` is 0.10 of VDD);
- every constant of the package whose name says it is a limit (`..._TOL`, `..._MAX`, `WITHIN`, `LIMIT`, `HIGH`/`LOW`
  ...), every mark of every rubric and every number of a cell's `[check]` is named by an entry;
- every limit has a case just inside and just past each of its sides (`tests/probes_*.py`: the limit x (1 -+ 0.001),
  a count at the limit and one past it), run on the code's own check with the limit the code itself uses, at every
  build, corner and site it gates; the inside/past tests of each module read the limit from the spec, not from the
  code's constant, so a loosened constant fails them;
- the block's STA scripts of the last run read each corner's own Liberty (equal to `views/`), the one SPEF, the
  spec's derate and load.
Planted: a copy of the project with `STATIC_WITHIN = 0.45` in `tech.py` fails (and the unchanged copy passes); so
does a constant of the code doubled, a rubric mark or a cell's tolerance loosened in its file, a rubric's comparison
flipped, the spec changed alone (the README still states the old value), a new limit constant or a rubric mark not
in the spec, a limit without a case, and a case that passes everything. `tests/test_cases.py` compares every limit
of the case c-gate-values (the limits as the README states them) with the spec and with each place the code holds
it. A limit is changed deliberately in the spec, the code and the README together. What this does not
catch: a limit kept under a name that does not say it is one, or written as a bare number inside a comparison, is
found only by review; floating-point equality margins and the safety nets' times are not limits and are not in the
spec; the junction check's limit (191 mV) is derived on every run, so the spec holds its criterion (1 %), not the
figure.

## The README's figures against the run (`tech/readme_figures.toml`)
Every figure this README states about the block run and about the committed views (the Liberty, the LEF, the
reports and the independent bench's comparison of them) has a row in `tech/readme_figures.toml`: the README's words
around it, with a hole for the figure, and the source that reads the run's value (`src/ulvbootlabs/figure_sources.py`:
the block's own OpenSTA reports, DEF and flow scripts in `build/block`, the committed Liberty and LEF, `reports/`,
the bench's saved measurements, or a constant of the package). The views stage and the block stage each compare
their rows (`views: library: README's figures of the views agree with them`, `block: ulvb_block: README figures of
the block`) and fail on a difference: a figure must be the run's to the README's rounding, half a unit of its last
printed digit, in the unit printed after it; a named cell, edge or corner must be the run's. So a Liberty
regenerated after a change, or a block routed again, cannot leave a stale figure behind. `tests/test_readme_figures.py`
holds the same on the last run, moves every figure one unit of its last digit up and down and changes every named
word (each caught), changes the run's outputs under an unchanged README (a timing report, a Liberty table, a LEF, a
DEF), feeds each worst, least and greatest value unequal inputs in both orders, and times the block's outputs again
with an OpenSTA script of its own. Which numbers must have a row: every number of the Block section and of every
sentence, table row or bullet elsewhere that names the Liberty or one of its attributes (`Liberty`, `.lib`,
`max_transition`, `max_capacitance`, `cell_rise`, `rise_power`, `leakage_power` ...), outside code spans; a number
there that is neither a hole of the ledger nor the value a spec entry shows in its README words fails the test. Not
in that scan: the sections Time and Tests (run times of one machine, and what the tests plant), sentences that name
a test file (they say what a test plants), and figures of other sentences (those of the sign-off, the depth table
and the junction report have benches of their own, above and below; others are found only by review). The test
count in "Time" is the suite's: a run of the whole suite fails when the README states another (`tests/readme_count.py`).

## Row template (`tech/row.toml`, the one place these numbers live)
| item | value |
|---|---|
| row | 15 tracks x 0.34 um = **5.10 um** high |
| SITE | `ulv15t`, **0.46 x 5.10 um**, `SYMMETRY Y`; cell widths are whole sites |
| rails | VGND and VPWR on met1, **0.62 um** wide, centred on the bottom and top cell edges (flipped rows share them), li1 rail 0.17 um under each, mcon at every site centre |
| nwell edge | **y = 2.04 um** (6 tracks) in every cell; nwell overhangs the cell by 0.19 um so abutted and flipped rows merge |
| pins | li1, centred on x = 0.23 + k x 0.46 um and y = 0.17 + k x 0.34 um; power pins VPWR, VGND (met1), VPB (nwell), VNB (on pwell, as the kit does) |
| devices | nfets in rows 0-5 (below the nwell edge), pfets in rows 6-14; transistor diffusion keeps 0.37 um from the top and bottom edges (half of lvtn.2/hvtp.2 plus the implant's 0.18 around the gate), so cells in flipped rows never bring their threshold implants closer than 0.38 um across a shared rail — which is why full-row fingers are 0.99 (n, 3 rows), 0.65 (n, 2 rows) and 2.35 um (p, 7 rows) |
| taps | separate cell `tap` (2 sites); the tap distance is derived from LU.2/LU.3 by `ulvbootlabs taps` (below) |

Tap distance (printed by `make taps`, written to `build/taps.md`): every diffusion must be within 15.0 um of a
tap contact (LU.2/LU.3); with a 1.0 um margin for the contact's place in the tap cell and Magic's stepped reach,
the cells between two taps may span 2 x (15.0 - 1.0) - 0.92 = 27.08 um, rounded down to whole sites.

## Builds
Each cell with transistors comes in two builds, as two libraries that can sit in one block:

| build | library prefix | nfet | pfet |
|---|---|---|---|
| sleep-lean | `ulvb_lean__` | nfet_01v8 | pfet_01v8_hvt |
| fast | `ulvb_fast__` | nfet_01v8_lvt | pfet_01v8 |

At 0.45 V tt 25 C the hvt pfet gives 12x less current per um than nfet_01v8 (|Vgs| = |Vds| = 0.45 V, L 0.15 um, W 1 um)
(and nfet_01v8 at W = 0.42 um is far weaker than at 0.65 um), so the sleep-lean inverters use one 0.65 um nfet
finger against four 2.35 um pfet fingers; the fast ones 0.99 um against 2.35 um. Post-extraction rise/fall ratio into 5 fF at 0.45 V tt (from
`make all`; each cell's `build/work/<name>/result.json`): fast inv_4 1.24, inv_16 1.20; sleep-lean inv_4 1.45,
inv_16 1.43 (stated limit: within 2x); clock buffer clkbuf_16 fast 1.04, sleep-lean 1.10 (stated limit 1.15).
At ss -40 C 0.45 V the sleep-lean inv_16's rise into 5 fF is 116x its fall: that build is for sleep leakage, not
speed. The MOS coupling capacitors of the bootstrapped drivers are nfet_01v8_lvt in both
builds (stick symbol `K`): most capacitance per um^2 at 0.45 V, and still inverted at -40 C.

## Corners
Sign-off simulates at 0.45 V, **tt 25 C** and **ss -40 C**. Near threshold the cold corner is the slow one (the
threshold rises as it cools and the current is exponential in it), so the slow corner is ss at -40 C, not 100 C.
Each input vector is held 1 ms at tt and 1 s at ss (the sleep-lean drivers need ~0.1 s at ss -40 C to precharge
their boost nodes through the hvt switches). The function check starts with one unchecked preamble vector:
a bootstrapped driver's boosted nodes are dynamic and are set by the edge before.

## Cells
| cell | what | notes |
|---|---|---|
| tap | n-tap to VPWR, p-tap to VGND | 2 sites |
| tie_hi, tie_lo | constant 1 / 0 through a device whose gate is held by a diode-connected device | DC level within 2 % of the rail, checked at tt and ss |
| fill_1, fill_2, fill_4, fill_8 | rails and wells | supply current at most 1 pA, checked at tt and ss (tap too; 0 A measured) |
| decap | one nfet, W 1.33 x L 1.99 um, gate on VPWR | stated 16.2 fF (fast) / 13.8 fF (sleep-lean) at 0.45 V, checked +-15 % by AC simulation of the extraction (tt: 17.7 / 15.6 fF) |
| inv_4, inv_16 | Lab 1 inverters, folded fingers | fast 5 / 11 sites, sleep-lean 7 / 19 sites |
| buf_8, clkbuf_16 | Lab 2 buffer (drive 8) and clock buffer (drive 16, rise/fall matched at tt) | fast 8 / 14 sites, sleep-lean 13 / 25 sites |
| boot_conv | Lab 3 conventional bootstrapped driver, 5 nfets + 5 pfets + 2 MOS capacitors; the fast build adds a static keeper (6 + 6) ([docs](cells/boot_conv/README.md)) | fast 46, sleep-lean 47 sites; carries its own well taps at both ends |
| boot_ee | Lab 4 leakage-free bootstrapped driver, 7 nfets + 7 pfets + 2 MOS capacitors; the fast build has MP2 as three pfets in series and a keeper nfet (8 + 9) ([docs](cells/boot_ee/README.md)) | fast 58, sleep-lean 51 sites; own well taps |

## What `make all` does, per cell and build (in parallel, with progress)
1. Parses `cells/<cell>/<cell>.stick` ([format](docs/stick-format.md)); Magic paints it and saves `build/mag/<name>.mag`;
   a fresh Magic writes `build/gds/<name>.gds` (top cell named as the file) and `build/lef/<name>.lef`.
2. Writes the schematic `build/netlist/<name>.spice` with Hdl21 + sky130-hdl21 (run in `build/hdl-venv`) from `cells/<cell>/cell.toml`
   (never from the layout). If Hdl21 will not install, the plain CDL writer takes over and says so.
3. Magic `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid) on the cell placed between two tap cells.
   A cell that is not there is never clean: Magic's `load` of a name it cannot read makes a new, empty cell whose
   count is 0, so every Magic DRC here (cell, wrapper, abutment array, block, grader) fails with a message when
   the .mag or GDS is missing, the GDS does not hold the top, a placed cell was not read, or a cell of the
   hierarchy holds no paint and no instances. The KLayout deck is run with each of its parts switched on, and its
   report must hold every rule of each part (read from the deck): a part switched off, misspelt or not passed fails
   the DRC by name, never counts as clean. Only the off-grid part sees a vertex off the 5 nm grid: Magic moves such
   a vertex onto its grid when it reads a GDS and reports nothing.
4. Magic extraction in fresh processes (LVS netlist, C-only and R+C parasitics), netgen LVS against the schematic
   (pass = "match uniquely" and no property errors). Whether each side has devices is read from the two netlists
   (`verify/lvs.count`), not from netgen's wording: a layout with no devices never matches a schematic that has
   some (netgen calls such a cell "Not checked"), and a cell with no devices (fill, tap) matches only when the
   extraction has none either and the pins agree. netgen pairs the top-level pins by name, so a schematic whose
   `.SUBCKT` line lists two ports exchanged would pass it; the verdict also requires the schematic's `.SUBCKT` line
   to give the cell's port order: inputs, outputs, then the power pins, as `cell.toml` lists them (inv_4:
   `A Y VPWR VGND VPB VNB`; the self-tapped drivers: `A Y VPWR VGND`). The extraction's order is Magic's port
   numbering (inv_4: `VGND VPWR VPB VNB A Y`); every bench here connects an extraction by the names on its
   `.subckt` line, so only its pin names are compared (by netgen). W and L are compared with the kit setup's 1 %
   tolerance. The same verdict serves the grader (with the lab part's order) and the block, whose schematic is
   Verilog connected by pin name, so there no order is compared.
5. ngspice on the R+C extraction at tt and ss: every input vector and both edges against the cell's function
   (the function in `cell.toml`; a settled output at least 90 % of VDD for 1, at most 10 % for 0); tie cells' DC level; the decap's capacitance; fill and tap supply current.
6. The static state of every cell with a function (below).
7. For the four bootstrapped drivers, the switching energy per cycle into 4 met4 segments against the kit's
   inv_16 in the same run, at most 1.5x (below, "The drivers against inv_16").
Then for the whole library: both DRC decks on an abutment array (every cell abutted to every other in both
orders, rows flipped in pairs sharing rails, taps at the derived distance; the check reads these back from the
placements it hands to Magic and KLayout, `build/work/ulvb_abutment_array/placements.txt`, counts the distinct
ordered pairs that stand edge to edge in one row and fails naming any pair never abutted, a row without its end
taps or with a run wider than the tap gap, or a row not flipped in turn), and a KLayout XOR of diff, poly, li1
and met1 against every cell of `sky130_fd_sc_hd` (none may be equal). The report is printed and written to
`build/report.md`. After the views, the junction check and the block, the `brief` stage judges every row of the
map of the brief on what the stages recorded (above, "Unmet figures").

## Static state (`verify/static.py`, in every sign-off)
A bootstrapped driver's boosted gates are held only dynamically, and near threshold a dynamic node decides a
cell's output for milliseconds: a 1 ms function check passes a driver that loses its output later. So every
cell with a function (inverters, buffers, drivers, tie cells), both builds, is also checked on its R+C extraction
at **tt 25 C 0.30, 0.45 and 0.50 V, ss -40 C 0.30 and 0.45 V and ff 100 C 0.45 V**:
- **DC**: the operating point of every input state (one copy of the cell per state in one deck); every output
  within 10 % of VDD of the rail its function gives. Where Newton iteration, gmin stepping and source stepping all
  fail (a driver's output gates, held only by ~1e-14 A of leakage at ss -40 C), ngspice falls back to a
  pseudo-transient from a zero state. Its default span, 10 us, ends long before such nodes settle, so the span is
  the corner's hold (1000 s at ss, 10 000 steps); the report says when it was used, and a test shows the 10 us
  span failing where the hold's span reaches the DC point.
- **hold**: from DC in the last state, three preamble edges (0.1 s apart at tt, 200 s at ss, 10 ms at ff; each
  must complete, its output at its rail at the end: the sleep-lean drivers fall to 10 % of VDD in 10 s and 36 s
  at ss 0.30 V), then an edge into each input state, each held **1 s at tt, 1000 s at ss, 1 s at ff**, and every output read at the end
  of its hold, within 10 % of its rail. Tie cells: the supply ramps up from 0 V and is held as long. The holds
  follow the kit's leakage: at ss -40 C the off-state drain currents (channel, junction and gate) of the four
  devices at 0.45 V are 1.1x to 700x below tt's, so 1000 s at ss leaks at least what 1 s leaks at tt; at ff they
  are higher than at tt (`tests/test_static.py` measures the ratios and checks the holds against them).
- Time steps come from breakpoints: the input carries extra PWL corners at geometric distances after each edge
  (4 per decade, from the 10 ns ramp to the hold), so every edge is resolved on its own time scale, and no time step is longer than 5 % of the hold; a test runs a
  driver's hold on twice the grid and a tenth of the largest step and finds the same outputs within 2 mV.
- **Where it runs**: every case, DC and hold, in every sign-off (`make all`, `make test`, so in CI): all 16 cells
  take about 21 s on three cores (5 s for a driver). A case that fails is FAIL in the report's "static state"
  column and its own table ("Static state" in `build/report.md`), and must be a row of `unmet.toml`.

What it finds today: every cell passes every case (the drivers' static hold is in the section below).

## The drivers against inv_16: energy, slew, static hold (`reports/drivers.md`)
`ulvbootlabs tables --only drivers` (part of `make tables`) measures each bootstrapped driver and build against
the kit's `sky130_fd_sc_hd__inv_16` on the same benches, on the R+C extraction, tt 25 C 0.45 V unless said:
delay into 1 and 4 segments of the lab's met4 ladder, switching energy per cycle into 4 segments (measured in one
ngspice run with inv_16, `grader/energy.py`), leakage per input state, the largest ss -40 C output transition
over the Liberty table, and the static hold at tt 0.30 V (1 s) and ss -40 C 0.30 V (1000 s).

**Energy per cycle** (`grader/energy.py`): one transient holds the cell and the kit's inv_16, each on its own
supply, input source and 4-segment ladder, driven by the same input (high, fall, rise, fall; 1 ms per level at tt).
The switching energy of an edge is VDD x the integral of the supply current over its phase less the phase's
leakage (the current averaged over its last 10 %), as Liberty's internal power leaves leakage out; left in, the
leakage times the phase's length would be added to each edge, a figure that depends only on how long the bench holds
the input. The
total with the leakage left in is kept beside it ("with leakage, 500 Hz": the bench's 1 ms per input level). The
gate is on the switching energy: with the leakage in, the fast drivers come to 1.53x (boot_conv) and 1.62x
(boot_ee) of inv_16 at this 500 Hz cycle, because their lvt/svt devices leak 4-18 pW in the steady state against inv_16's 0.08-0.23 pW;
the leakage stands in its own column (and `reports/leakage.md`), and at a 500 Hz cycle it is the fast build's
leakage, not its switching, that the difference measures. **Every sign-off runs it on the four drivers** (build step
`energy tt 0.45V 4 segments`): at most **1.5x inv_16** (`tech.ENERGY_RATIO_LIMIT`), with both far ends (the cell's and inv_16's) at >= 90 % / <= 10 % of VDD at 95 % of each phase (`grader/ladder.py` HIGH, LOW; the same levels mark `n/s` in `reports/driver-delays.md`). Tests: the limit from both
sides, a far end that does not switch, both sides' energy between C V^2 and 1.5 C V^2 of the ladder (a missed or
double-counted edge falls outside), and the planted fault, the fast boot_ee's MP2 at L 0.38 um (more than 5x).

The table (`reports/drivers.md`):

| cell, build | delay 1 seg rise / fall (us) | delay 4 seg rise / fall (us) | energy / cycle (fJ) | x inv_16 | with leakage, 500 Hz (fJ) | leakage A=1 / A=0 (pW, steady state) | ss slew rise / fall (us) | static hold tt 0.30 V / ss 0.30 V |
|---|---|---|---|---|---|---|---|---|
| boot_conv fast | 0.431 / 0.708 | 0.639 / 0.822 | 76.0 | 1.18 | 98.7 (1.53x) | 4.38 / 17.5 | 126 / 687 | holds / holds |
| boot_ee fast | 0.494 / 0.488 | 0.731 / 0.645 | 79.3 | 1.23 | 104.5 (1.62x) | 10.5 / 15.0 | 236 / 114 | holds / holds |
| boot_conv sleep-lean | 4.17 / 8.15 | 5.85 / 10.3 | 75.7 | 1.18 | 75.7 (1.17x) | 0.0777 / 0.026 | 8.08e4 / 3.7e4 | holds / holds |
| boot_ee sleep-lean | 4.71 / 11.9 | 6.86 / 14.9 | 76.8 | 1.19 | 76.9 (1.19x) | 0.0794 / 0.052 | 1.95e5 / 3.73e4 | holds / holds |
| sky130_fd_sc_hd__inv_16 (kit) | 3.13 / 0.419 | 10.9 / 1.44 | 64.3 | 1.00 | 64.6 (1.00x) | 0.0795 / 0.233 | - | - |

The library's max_transition is 9.6 us (fast) and 192 us (sleep-lean) at tt, 960 us (fast) and 0.96 s (sleep-lean) at ss. inv_16 inverts: its columns are its
output edges. The fast drivers:
- **fast boot_conv**: a static keeper MN6/MP6 (an inverter from x onto Y, 0.65 um each); 46 sites. Lab 3's fast
  build is 6 nfets + 6 pfets + 2 capacitors ([its README](cells/boot_conv/README.md)).
- **fast boot_ee**: MP2 as three L 0.15 um pfets in series, MP5 high-Vt at L 0.15, MP4 L 0.15, MP7 1.02 um, CNEG
  26 gate columns and a keeper nfet MN8 (gate x, Y to VGND); 58 sites. Lab 4's fast build is 8 nfets + 9 pfets +
  2 capacitors ([its README](cells/boot_ee/README.md), with the what-if table behind the sizing: one short pfet
  cannot both turn MP1 off in time and keep the held boost).
- Both lab references score every point but depth (hold included: fast boot_ee vp keeps 91 % of its boost after
  100 us, vn 97 %); their depth misses the statement's mark on every side (the depth table under "Grader and
  labs"); junction safety passes (`reports/junction.md`); the handouts and stubs carry these devices.
- The fast boot_ee's Liberty `fall_power` (tt, the internal energy of the output fall over the table, leakage
  left out) is 0.012-0.018 pJ and `rise_power` 0.0070-0.0079 pJ (`views/ulvb_fast/ulvb_fast__tt_025C_0v45.lib`).

## Views (`views/`, committed; regenerated and compared by `make all`)
- `views/ulv15t.lef`: the SITE (0.46 x 5.10, SYMMETRY Y, CLASS CORE), to read after the kit's tech LEF.
- `views/<lib>/lef/<cell>.lef`: Magic's LEF (pins on li1/met1 with their full shapes, OBS).
- `views/<lib>/<lib>__tt_025C_0v45.lib` and `__ss_n40C_0v45.lib`: NLDM Liberty from the project's own
  characterizer (`src/ulvbootlabs/characterize.py`): ngspice on the C-only Magic extraction (the R+C netlist has
  far more nodes), 6 input transitions x 5 loads (1 fF to 320 fF), time axes
  scaled per build and corner (10 ns to 9.6 us for fast at tt, up to 1 ms to 0.96 s for sleep-lean at ss), pin
  capacitance (rise, fall and their mean), leakage per input state, max_transition and max_capacitance,
  pg_pins, cell_footprint, area. The power tables are indexed by input_transition_time, so OpenSTA's
  `report_power` reads them. The conventions, stated in every Liberty's header comment:
  - **input history**: a bootstrapped driver's boosted nodes leak while its input holds a level, so its next
    edge depends on how long that level was held. A table has one value per point, so every timing and power
    entry is the larger of two histories: every input level held the static check's hold (1 s at tt, 1000 s at
    ss) and every level held one window (1 ms at tt, 1 s at ss, 5 s for the sleep-lean build at ss). The Liberty
    covers an input that holds each level for any time between the two, and its header says so. The input is
    high from the DC point for one window and falls (a preamble edge that sets a driver's boosted nodes). It then
    holds each level for the long hold (low, a measured rise, high, a measured fall), then for one window each
    (two more measured edges). Each edge is a linear ramp of slew / 0.8 and is read over the window after its
    start; delays 50 %-50 %, transitions 10-90 % (slew_derate 1).
  - **time steps from the edge, not the hold**: a breakpoint grid of 50 points per decade, geometric from the
    start of each edge to the end of its window, 10 per decade over the rest of a long hold, and corners every
    1/100 of each input ramp from its start to two ramps on (an output edge inside or just after a slow input's
    ramp is resolved on the ramp's scale; with corners only along the ramp, a slow input's transitions into a
    small load came out up to 18 % long); no step is longer than the longest hold / 50. Twice as many points move a driver's table, and the fast buf_8's slow
    input at ss into 1 and 5 fF, by less than 0.5 % (tests).
  - **internal energy without leakage**: VDD x the integral, over the window after the edge starts, of the
    current drawn from VPWR and VPB less that current's mean over the window's last 10 %, less C_load VDD^2 on an
    output rise. An inverter's output fall can be slightly negative (the rising input pushes charge into VPWR and VPB
    through the pull-up's gate), never below -1.0 x C_in VDD^2, what the input's own charge can give back (a test;
    measured down to -0.27 C_in VDD^2).
  - **pin capacitance**: the input's charge during its ramp / VDD at the middle table point, rise and fall
    (each the larger of the two histories).
  - **leakage**: VDD x (I(VPWR) + I(VPB)) in the steady state: the DC operating point of each input state, or,
    where ngspice's DC needs its pseudo-transient fallback (the drivers' boosted gates at ss -40 C), the end of a
    1 s (tt) / 1000 s (ss) hold after an edge into the state. Values within 1e-4 pW of zero are at the
    simulator's resolution (gmin 1e-18 S over the cell's junctions).
  - **limits**: max_transition is the largest input-slew index (STA never extrapolates on slew), and every output
    transition up to the largest load stays inside it (within 0.1 %: the Liberty's 4 significant digits; the axis runs to 960x its scale because the slowest
    output, the fast boot_conv at ss into 320 fF, is 687x); max_capacitance is the largest load whose output
    transitions stay within max_transition (320 fF for every cell today).
  - `tests/test_characterize.py` holds every table to physics with a planted fault for each rule: delays and
    transitions never fall as the load rises (transitions only where the input is faster than the output: deep in
    a slow ramp a larger load can shorten the output's 10-90 %, seen on the sleep-lean drivers at the 960x slew),
    no energy below -C_in VDD^2, no leakage below -1e-4 pW, the limits above.
- **Independent check** (`src/ulvbootlabs/libcheck`, `reports/liberty-check.md`): see "The Liberty against an
  independent bench" below.
- `views/<lib>/<lib>.v`: behavioural Verilog with specify delays from the tt Liberty.
- `make update-views` rewrites `views/` after a deliberate change; `make all` fails if the regenerated views differ.
- Datasheets: `docs/datasheets/<cell>.md` (`make datasheets`): layout pictures, delay and energy against load,
  both builds and corners, with the kit's sky130_fd_sc_hd__inv_16 / buf_8 / clkbuf_16 simulated on the same bench.

## The Liberty against an independent bench (`src/ulvbootlabs/libcheck`, `reports/liberty-check.md`)
Every stage of the main job that writes the views also runs an independent bench on them (`ulvbootlabs views`;
alone: `python -m ulvbootlabs.libcheck -j 2`, or `--report-only` to compare the saved measurements again). It
shares no code with the characterizer beyond the extracted netlist and the kit's models: its own Liberty reader, its
own sorted copy of each netlist, its own decks (supplies and input ramp up together from zero, no DC point), its own
time steps (a geometric breakpoint grid after every edge, then a second pass with 1500 evenly spaced points over
each measured output edge) and its own measurement (ngspice `wrdata`, interpolated crossings and trapezoid
integrals in Python). It follows the input histories the Liberty's header names (both in one run, every entry the
larger). For every cell with an arc, both builds, tt and ss, it measures cell_rise, cell_fall, rise_transition,
fall_transition, rise_power and fall_power at the middle table point and along a diagonal that crosses every
slew index (row) and every load index (column) of the table: 6 or 7 of the 30 points a cell (`limits.points`). Each cell of a Liberty has its diagonal at another offset (its rank among the Liberty's cells
with a timing table), so the Liberty's cells together compare all 30 points; a single point of a single cell off
its diagonal is the one thing not compared. Only the first input's arc is compared on a cell with more inputs; pin
capacitance rise and fall at the middle point; leakage per `when` state at the end of a 1 s (tt) / 1000 s (ss)
hold; timing_sense and related_pin from the held output levels (each within 10 % of VDD of its rail); and the limits (a sweep of every load and
max_capacitance at slew = max_transition). Cells without an arc: their leakage. The kit's inv_16, buf_8 and
clkbuf_16 are measured on the same bench for the datasheets' kit rows.

| entry | agrees within | measured, worst row |
|---|---|---|
| cell_rise, cell_fall | 2 % | 0.58 % (sleep-lean boot_ee ss, point 0,1) |
| rise_transition, fall_transition | 4 % | 2.1 % (sleep-lean clkbuf_16 ss, point 5,3) |
| rise_power, fall_power | 5 %, or 5e-17 A x VDD x window absolute | 1.6 % above the floor (sleep-lean clkbuf_16 ss) |
| capacitance, rise_ and fall_capacitance | 6 % | 0.08 % (fast boot_conv ss fall) |
| leakage_power, cell_leakage_power | 5 %, or 2e-16 A x VDD (9e-5 pW) absolute | 0.37 % at tt; within the floor at ss |
| max_capacitance, max_transition | 5 % | all 24 outputs reach 320 fF within 960x their scale |

At one of its compared points at least, every cell's rise and fall differ by far more than the delay and
transition tolerances (on the closest cell, delays by 23 % and transitions by 30 %), so a swapped edge is caught on every
cell, clkbuf_16 included. `tests/test_liberty_check.py` plants on
copies of the Liberty, each caught for every cell, build and corner it applies to: every entry type x2 and x0.5,
each row and each column of every table type x2 and x0.5 on its own (caught on that line and nowhere else), each
row or column given its neighbour's values (a line simulated at the next slew or load: caught on every cell whose
compared point it moves by more than twice the tolerance; where an entry hardly changes along the axis, as the
transitions of the two fastest slews or the internal energy away from the table's ends, it cannot be told apart),
rise and fall tables swapped, timing_sense flipped, the two `when` states swapped (where they differ by more than
twice the floor), max_capacitance set to the smallest load and max_transition to the smallest slew, and a table
of one input history (the smaller history's value wherever the two differ by more than twice the tolerance: only
on the drivers); the unchanged Liberty passes, and the committed report equals the one regenerated from the saved
measurements. `tests/test_cases.py` runs the comparison (`python -m ulvbootlabs.libcheck --report-only`) on the
views with the case c-liberty-column's fast tt Liberty (load index 1 simulated at 2.5 fF under its 5 fF heading):
it must fail on every cell with an arc at load index 1, each row naming cell, table and point; the case's three
points of the fast inv_4 are simulated on the bench (0.3875 us rising into 5 fF after a 9.6 us slew, within 1 %);
and the same fault planted in today's characterizer fails at load index 1 and nowhere else. The sign-off
records one check per cell and build (`views: <cell>: liberty agrees with the independent bench`), and
`reports/liberty-check.md` and `reports/leakage.md` (the bench's steady-state leakage) must regenerate byte for
byte. `tests/test_reports_bench.py` holds every datasheet row (the library's and the kit's) to the bench's
measurement at the middle point, with a planted x2 and x0.5 of each column.

**Input history.** Only the bootstrapped drivers' edges depend on how long the input held its level: at the
compared points the bench's two histories differ by up to 26 % (sleep-lean boot_conv at ss, rise transition at slew
index 1, load index 1) and in the fast build by up to 10 % (fast boot_conv at tt), and by 0.03 % at most on every
other cell (`reports/liberty-check.md`, "Input history"). `tests/test_cases.py` re-simulates every driver, build and corner on the bench at slew index 1,
load index 3, after both histories and after two holds between them (a third and two thirds of the way on a log
scale), and fails if any delay or transition exceeds its Liberty entry by more than 10 % (the sleep-lean boot_conv's
cell_rise at ss must also lie between 5.5 and 6.6 ms); a Liberty of the short history alone fails it on that cell.
What does not hold: an input that changes less than one window after its last edge (1 ms at tt, 1 s or 5 s at ss) is
not covered, as the header says; and because each entry is the larger history, an edge after the other one is
faster than the table, by up to the report's shortfall (26 %): a min-delay check through a driver must allow for it.

**The drivers' reports on the same bench** (`src/ulvbootlabs/libcheck/ladders.py`, `driver_reports.py`,
`static_hold.py`, run by `ulvbootlabs views` after the Liberty check; alone: `python -m ulvbootlabs.libcheck.ladders
-j 2`): every figure of `reports/driver-delays.md` (both builds and corners, the four supplies, 1 to 4 segments, the
drivers and the kit's inv_16) and every delay, energy per cycle, energy with leakage and ratio of
`reports/drivers.md`, re-measured by the bench's own code on the R+C extraction with the ladder as a lumped N x C. Tolerances: delays 1 % at tt, 4 % at ss, energies 1 %, ratios 2 %
(measured worst beyond the reports' rounding 0.1 %, 1.4 %, 0.4 %, 0.5 %; the closest rise/fall pair, fast boot_ee
into 1 segment at 0.494 / 0.488 us, swapped, is 1.3 % off, so a swap is caught); `n/s` only where the bench's
output did not reach 90 % / 10 % of VDD at 95 % of the held level either. drivers.md's static-hold levels (16, each
driver and build at tt and ss 0.30 V, both input states) and verdicts agree within 0.6 mV (the report prints whole
mV: 0.5 mV of it is its rounding), 1.5 mV for the sleep-lean build at ss, whose A=1 level is set by leakage alone
over the 1000 s hold and moves with the numerics (299.07-299.78 mV over the bench's and the report's own deck with
other steps, methods and tolerances). `tests/test_driver_reports.py` and
`tests/test_reports_bench.py` plant a figure x2 and x0.5, a swap, a row of another supply, `n/s` for a number, a
level moved just past its tolerance and the two input states swapped. The reports' bench writes its input times to
16 digits (with 9, an edge at t >= 10 s, the ss 0.30 V and 0.40 V rows, was a step at a repeated time: the fast
boot_ee's ss 0.40 V fall read 269 us for 257 us) and holds each level 600 s at ss 0.30 V (at 150 s the sleep-lean
boot_ee's output had not settled and its rise depended on how the run started: 9.94 s from a DC point, 11.1 s
after a supply ramp; at 600 s both read 12.2 s).

**The README's sign-off figures on the same bench** (`src/ulvbootlabs/libcheck/signoff_figures.py`,
`tests/test_signoff_figures.py`): the rise/fall ratios of the inverters and clock buffers (1 %), the decap's value
by a transient charge instead of the sign-off's AC analysis (1 %; the two agree within 0.03 %), the fast
boot_ee's kept boost after 100 us (0.5 % of the boost), the hvt pfet / nfet_01v8 current ratio (1 %), the
sleep-lean inv_16's rise/fall ratio at ss (1 %), the output-drive currents (1.5 %) and the boosted levels in
`docs/benches/output_drive.sp`'s header (0.5 mV, plus 0.05 mV as they are printed to 0.1 mV); each beyond the
README's rounding.

The Liberty is characterized on the C-only extraction (the R+C one has far more nodes). On the drivers the C-only
netlist comes out slower than the R+C one that the grader and the drivers' reports use, most on the fall: its
internal nodes carry more capacitance (compare `EXTRACTION` in libcheck/ladders.py set to `pex`).

## Junction safety of the bootstrapped drivers (`make junction`, `reports/junction.md`)
The limit is derived from the kit's diode models (sky130_fd_pr__diode_pw2nd_05v5, _pd2nw_05v5): the forward
bias at which the largest boosted-node junction carries 1 % of the weakest output device's on-current, at the
same corner. Every diffusion node of both drivers, both builds, is simulated from the R+C extraction at tt 25 C,
ss -40 C and ff 100 C and 0.3, 0.4, 0.45 and 0.5 V (48 cases; `python -m ulvbootlabs.verify.junction -j 3` took 74 s). Each case starts at a phase in which Y reaches 90 % / 10 % of VDD (a phase too short for that is stretched x5, at most 2 times) and is run at growing phases (x5) until a longer phase grows no node's excursion by more than 5 mV, at most 3 counted phases; if an excursion still grows, the rising edge is also run from DC, and the case converges only if its longest phase exceeds the edges from DC by no more than 5 mV. A case that does not converge is INCONCLUSIVE, and the check fails. Its benches
read the kit's corner section cut to its parameters, fet and diode models (the whole section costs ~10 s of
ngspice start-up per run and gives the same tables: `python -m ulvbootlabs.verify.junction --full-lib` re-checks).
`make all` and `make test` run the check and fail if any node is past the limit, or if `reports/junction.md` does
not regenerate byte for byte (it holds no run times). Magic's R+C extraction of one layout varies in a capacitor's
last digit from run to run (1.18277 / 1.18276 fF), which tipped a figure printed at a rounding boundary and the node
named between two at one level; so the bench simulates every R and C to 4 significant digits, and among nodes within
0.01 mV of each other the report names the first in a fixed order (two differing extractions now give the same
report; `tests/test_junction.py` plants both). Each 10 ns input edge is cut into 20 corners and followed by
breakpoints 50 per decade, and every time is written to 16 digits: with only the phase's step bound, ngspice cut
short the spike an edge couples into a boosted node, and with 12 digits an edge at t >= 1000 s (the ss 0.30 V runs,
phases up to 3750 s) became a step at a repeated time, which read 2-4 mV too much (sleep-lean boot_conv at ss
0.30 V: 15 mV below GND against 12). Every figure of the report (the 48 cases at every phase the report counted,
and the run from a DC point with A = 0 where the report made one, every net, the limit's derivation) and the README's figures below are re-measured on the independent bench
(`python -m ulvbootlabs.libcheck.junction -j 2`, in the views stage; 98 runs; `tests/test_junction_report.py`:
within 1 mV plus the report's rounding, worst 0.72 mV; currents (on-currents, criteria) within 1 %; with planted
faults).

**All four drivers meet the limit** (reports/junction.md: 0 of 2040 node/corner/supply entries past it). The limit
is **191 mV** (p+/n-well at ff 100 C; 255 mV at tt). The weakest output device of the four drivers is sleep-lean
MP1 (9.4 um pfet_01v8_hvt, 4.31e-7 A at ff 100 C); the largest p+ diffusion on one net is the fast boot_conv's Y
(1.65 um^2). A larger junction gives a lower bias under the same 1 % criterion. Worst per driver:

| driver | worst | where |
|---|---|---|
| boot_conv fast | 139 mV | v2p, ff 0.5 V |
| boot_conv sleep-lean | 179 mV | v2n, ff 0.5 V |
| boot_ee fast | 185 mV | vneg2, tt 0.5 V (the MP2 stack's inner nodes stay below it) |
| boot_ee sleep-lean | 178 mV | vneg2, tt 0.5 V |

The sleep-lean drivers are sized to the limit (found with `python -m ulvbootlabs.verify.whatif`, then drawn and
signed off; the cells' READMEs say why):

| driver | sizes |
|---|---|
| boot_conv sleep-lean | MN1 4 x 0.99 um; CBN and CBP both 23 gate columns (L 5.21 um); 47 sites |
| boot_ee sleep-lean | MN1 4 x 0.99 um; CNEG 25 columns (L 5.67), CPOS 23 (L 5.21); 51 sites |

MN1 is 4 x 0.99 um in both sleep-lean drivers, as in the fast build, for the boost: its gate is most of the
positive boost group, so a larger MN1 lowers the positive overshoot with the same capacitors. It does **not** make
the sleep-lean fall faster (below); a stronger output device only raises the current the criterion measures the
junction current against.

What is still open:
- **Fast boot_ee junction margin.** Its worst node, vneg2, is 185 mV against the 191 mV limit
  (`reports/junction.md`).
- **Sleep-lean fall drive.** The sleep-lean fall is 7-10x slower than the kit's inv_16: 10.3 us (boot_conv)
  and 14.9 us (boot_ee) into 4 segments at tt 0.45 V, against 1.44 us. The fall waits for the boost:
  - x rises through the hvt MP7 (MP5 in boot_conv) into the capacitors' ~50 fF.
  - vn charges from vpos1 through the hvt MP4.
  - A wider MN1, MP2 or MP4 alone did not shorten it in what-ifs (`python -m ulvbootlabs.verify.whatif`, below).
    An svt MP7 would, but would cost the lab's 1 pA leakage mark.
  - The output devices themselves out-drive inv_16's once their gates are boosted (`ngspice -b
    docs/benches/output_drive.sp`, tt 0.45 V, gates at the boosted levels the grader measures):

    | device | sleep-lean boot_conv | sleep-lean boot_ee | inv_16 |
    |---|---|---|---|
    | MN1 (pull-down) | 584 nA | 149 nA | 60.7 nA |
    | MP1 (pull-up) | 48.4 nA | 34.6 nA | 7.96 nA |

    The gap in delay is the hvt predriver, not the output stage.

`python -m ulvbootlabs.verify.whatif CELL DEV:w=..|l=..|scale_l=.. [--corners tt:0.5,ff:0.5|all]` resizes named
devices of a driver's R+C extraction (schematic names, found by their nets) and prints the grader's depth and hold
at 0.45 V tt and the worst junction excursion per corner, in about a minute: a guide before redrawing (the wiring
stays the drawn cell's).

## Block (`make block`, report in `build/block/report.md`)
![the routed block](docs/block.png)

`ulvbootlabs block` (`make block`; `make all` and `make test` run it too) takes the block in
`tests/cases/ulvb_block.v` (floorplan and pins in `ulvb_block.toml`) from netlist to signed-off GDS, on a fresh
clone too (it draws any cell whose GDS or schematic is missing). The block holds every cell of both builds: per
build, inv_4 -> inv_16 -> buf_8 driving both bootstrapped drivers, whose outputs cross the block to pins on the far
edge (71-96 um routes; the drivers stand fixed at the left ends of rows 1, 3, 5, 7), a clock buffer into an
inverter, and tie-hi and tie-lo each feeding an inverter's input; the flow adds the taps, decaps and fill.

| stage | what it does and checks |
|---|---|
| platform | an ORFS-style platform generated into `build/block/platform/ulv15` (`config.mk`; the kit's `sky130_fd_sc_hd__nom.tlef` with the `ulv15t` SITE appended; merged cell LEF and Liberty from `views/`; the GDS list; `tapcell.tcl`, `pdn.tcl`, `make_tracks.tcl`) by `src/ulvbootlabs/pnr/platform.py` |
| floorplan | 9 rows x 192 sites; `tapcell -distance 13.8` with the fast tap and the sleep-lean tap as end caps: a checkerboard whose pitch is 27.6 um in the inner rows, the derived tap pitch (`make taps`), and 13.8 um in the first and last rows (tapcell's boundary rows), and a tap at both ends of every row; power grid: 0.62 um met1 followpins on the rails, met4 straps (the VPWR/VGND pins); pins left (inputs) and right (outputs) |
| place | global and detailed placement (the self-tapped drivers fixed at the row starts); `insert_decap` (three fast decaps and one sleep-lean, to 63.4 fF); `filler_placement` with the fast fill, kept in even rows |
| route | the sleep-lean fill in odd rows; global and detailed route on met1-met5 (seed 1): **0 violations**; OpenRCX parasitics; DEF, Verilog, SPEF |
| placement checks | every one of the 28 cells placed; in every row no run of cells between taps (or a self-tapped driver's ends) wider than 26.68 um, and both row ends taps; the routed netlist keeps every instance and connection of the source |
| timing | OpenSTA with the project's Liberty at tt 25 C and ss -40 C (0.45 V) and, at both, the SPEF OpenRCX extracted at its one RC corner, nom (the sky130hd platform's `rcx_patterns.rules`); no clock (arrival times, `report_checks -unconstrained`), derate 1 (early and late), 5 fF on every output, each input's transition the smallest slew index of its build's Liberty: arrival at every output driven from an input, 0 unannotated drivers. tt: slowest 34.1 us (sleep-lean boot_ee), fast boot_ee 1.15 us; ss: 0.147 s (sleep-lean boot_ee), fast boot_ee 177 us |
| merge | KLayout: the DEF with each cell's own GDS (`build/gds`), every cell filled, no stray cell |
| DRC | Magic `drc(full)` on the flattened merged GDS and the kit's `sky130A_mr.drc` (feol, beol, offgrid): **0 and 0** |
| LVS | Magic extraction of the merged GDS against OpenROAD's powered Verilog of the routed block, every cell read from its Hdl21 netlist (`build/netlist`): **"Circuits match uniquely"**, no property errors |
| picture | KLayout PNG of the merged GDS (`--docs` copies it to `docs/block.png`) |
| README figures | every figure this section states about the run against this run's reports, DEF and scripts (`tech/readme_figures.toml`, above) |

The flow is deterministic (the DEF is byte-equal between runs and on a fresh clone). It drives OpenROAD directly
with the platform's Tcl files; the ORFS makefiles were not run with this platform. Tests (`tests/test_block.py`):
each check above reads the run's own reports, and planted faults must fail: a met1 strip 0.07 um from a routed
wire (m1.2 in both decks), the block with its taps removed (LU.2/LU.3 in Magic), the fast boot_conv's input net
removed from the Verilog fed to LVS, a tap or an end cap taken out of the placement, a rewired pin in the routed
netlist, a route report with violations.

Seams, power tables and limits:
- Each cell's GDS carries an nsdm/psdm implant that stops within 0.02 um of a side edge out to the edge
  (`templates/edge_implant.py`, as the kit's cells draw theirs; the tap cell and the drivers' own end taps
  included): two cells abutted in a GDS merged by KLayout (as a block's stream-out is) would otherwise leave a
  narrow implant gap (nsdm.1/psdm.1 in the kit's deck). Magic's own GDS writer fills such seams in the parent
  cell, so the abutment array is also merged by KLayout from the cells' own GDS and checked (`tests/test_seams.py`
  plants the seam). The drivers are not padded by a site and abut the end cap (the fast boot_ee is 26.68 um, the
  full tap gap); the block keeps the last checkerboard tap off the end cap, though DRC does not need it.
- The Liberty's `power_lut_template` uses `input_transition_time` (on `input_net_transition` OpenSTA's power
  calculation stops with "unsupported table axes"), and the view tests run `report_power` on every Liberty (a
  damaged template is caught). Place and route load LEF only, and `insert_decap` uses one nominal power per
  instance.
- At ss every output transition of the library's tables stays inside its `default_max_transition` (960 us fast,
  0.96 s sleep-lean: the largest slew index; the slowest, fast boot_conv's fall into 320 fF, is 687 us), and the
  block has no limit violation at tt or ss. Each limit violation is a
  check of its own (corner and pin) that would have to be a row of `unmet.toml`;
  `test_slew_cap_fanout_limit_violations_are_exactly_the_listed_ones` fails on any other.

## Grader and labs (`labs/`, `src/ulvbootlabs/grader/`)
```sh
make grade LAB=lab4 CELL=labs/lab4/stub   # = build/venv/bin/ulvbootlabs grade lab4 labs/lab4/stub [-j 2] [--build fast]
make tables                               # regenerate reports/driver-delays.md and drivers.md, and leakage.md from the bench
```
`labs/lab1..lab4` each hold a handout, a rubric (`rubric.json`: points per check and marks as `{metric: {value,
compare}}`) and a student stub (`stub/`: cell.toml + an incomplete .stick). The reference cells are the library's
own (lab1 inv_4/inv_16, lab2 buf_8/clkbuf_16, lab3 boot_conv, lab4 boot_ee): the rubric points at `cells/<part>`,
and the part's `cell.toml` is the lab's schematic. A submission is a cell folder (`<name>.stick` + `cell.toml` with
`part = ...`). `grade` prints progress, then each check's points, each line with why it was lost; it exits 0 only
with full marks. Both builds are graded. The checks, on what the student drew:
- **drc_magic, drc_klayout**: the sign-off's DRC (cell between two taps): at most 0 errors in each deck (the rubric's `drc_magic__errors`, `drc_klayout__errors`); a deck that did not run fails.
- **lvs**: netgen against the lab's Hdl21 netlist, scored as `lvs__match` 1 (a match) or 0; the mark is 1.
- **swing**: ngspice on the R+C extraction driving a ladder of 1 and 4 segments of a 1 mm, 0.30 um met4 wire
  that the project draws (`tests/cases/met4_segment.tcl`) and Magic extracts at run time (157.0 ohm, 75.9 fF per
  segment, as pi sections); input high from DC, a preamble fall, then a checked rise and fall, each held 1 ms
  (tt 25 C) or 1 s (ss -40 C); the far end must reach 90 % / 10 % of VDD; 50 %-50 % delays are printed.
- **depth** (labs 3-4, tt): the statement's mark. The boosted node's peak beyond its rail against the
  charge-sharing value VDD*Cb/(Cb+Cpar) of the R+C extraction, within 10 % either way: Cb is the MOS coupling
  capacitor alone (its charge from the kit's model over the change of its own voltage), Cpar the rest of the
  boosted group (every other device terminal on the group's nets and every extracted capacitor, incremental at the
  level the group reaches), both from one quasi-static ngspice deck (`grader/boost.py`). Printed beside it: the level
  charge conservation gives from the group's precharges, which is where the drawn drivers' peaks sit.
- **hold** (scored in lab 4, printed in lab 3): >= 90 % of the boost left 100 us after the edge (tt).
- **leakage**: the current drawn from every supply pin (VPWR and VPB share the bench's source) with the input
  held high and low (last 10 % of the held phase, tt): <= 100 pA fast, <= 1 pA sleep-lean; ss printed.
A missing or unparsable file, a layout Magic cannot save, or a failed simulation gives a message and zero for
the checks it affects, never a traceback. A submission is data: its file name (the cell's name) and its pin names
must be plain identifiers (ASCII letters, digits, `_`, at most 64 characters), a number must be ASCII digits in range (a cell's width 1 to 999 sites), and a stick error
names `file:line:column`; every word the grader writes into a Magic script is quoted, so no text of a submission
is evaluated by Tcl (`tests/test_untrusted.py` fuzzes the parser and runs the scripts through tclsh); a floating node (singular matrix) is solved again with 1e12 ohm shunts
and said so. Times (2 cores, `taskset -c 2,3`, `-j 2`, both builds, on a machine shared with other jobs): lab4
boot_ee 98 s, lab3 boot_conv 83 s, lab1 inv_16 62 s, lab2 clkbuf_16 59 s, the lab4 stub 78 s. `make tables`
(56 benches, 4 jobs on 8 shared cores) 4.5-7 min; it regenerates the same files byte for byte.
Reference results: the lab 1 and lab 2 references score full marks, both builds; the lab 3 and lab 4 references
score every point but depth (`tests/test_grader.py` grades all six reference cells and compares every depth figure
and verdict of the grader with the independent bench). The lab 3/4 stubs hold exactly the reference's devices (a
test keeps them in step).

**Depth against the statement's mark: the lab 3 and lab 4 references do not meet it.** The acceptance item "all
reference cells pass" does not hold for them. No boosted side of either driver, in either build, comes within 10 %
of VDD*Cb/(Cb+Cpar); each reaches 0.25 to 0.52 of it, and each side is a row of `unmet.toml`. The cause is the
drivers' topology, not the grader: each boosted group joins nodes precharged to opposite rails (boot_ee's vp and
vneg2 sit at VDD, vneg1 at 0 V, before the rise), whose charge cancels part of what Cb brings. The charge-balance
level, which counts it, is within 15 mV of every peak (last column), where VDD*Cb/(Cb+Cpar) is 120-170 mV away.
Meeting the mark needs a group that starts at one rail, a different circuit from the labs' drivers, and it is not
built. Measured on the independent bench
(`python -m ulvbootlabs.libcheck.boost_depth -j 2`, which prints this table; tt 25 C, 0.45 V, 4 met4 segments; a
run fails if a group node or the kick node is not within 10 mV of its rail before its edge, or if a peak comes later
than 200 us after it; the views stage records each verdict and compares this table, each figure within 1 % (the
ratio within 0.01) plus its rounding, and the sentences above: the ratio range to 0.0051, the bound on the peaks'
distance from the charge balance at most 5 mV loose, the distance range at most 10 mV loose at either end):

| driver | build | side | peak beyond the rail (mV) | Cb (fF) | Cpar (fF) | VDD·Cb/(Cb+Cpar) (mV) | peak / VDD·Cb/(Cb+Cpar) | charge balance (mV beyond the rail) |
|---|---|---|---|---|---|---|---|---|
| boot_conv | sleep-lean | v1p | 122.1 | 16.4 | 11.5 | 263.9 | 0.46 | 112.7 |
| boot_conv | sleep-lean | v1n | 130.5 | 12.2 | 9.6 | 252.2 | 0.52 | 116.2 |
| boot_conv | fast | v1p | 100.5 | 16.0 | 12.7 | 250.8 | 0.40 | 91.2 |
| boot_conv | fast | v1n | 55.2 | 8.7 | 9.2 | 218.4 | 0.25 | 55.7 |
| boot_ee | sleep-lean | vp | 106.3 | 17.6 | 12.9 | 259.5 | 0.41 | 99.1 |
| boot_ee | sleep-lean | vn | 73.2 | 11.9 | 10.3 | 240.8 | 0.30 | 68.1 |
| boot_ee | fast | vp | 91.4 | 18.2 | 14.4 | 250.9 | 0.36 | 88.0 |
| boot_ee | fast | vn | 92.3 | 14.2 | 11.8 | 245.9 | 0.38 | 92.4 |

## Time (2 cores, `taskset -c 2,3`, measured with `.ci/run` on a fresh clone)
The suite: 1136 passed, none skipped (a run of the whole suite fails when this is not its own count,
`tests/readme_count.py`). The whole `.ci/run` on a fresh clone of main (2 cores, `taskset -c 2,3`, HOME an empty
folder, this machine's packages already installed, no other job on the machine): **40 min 0 s** wall (2400 s). This
machine's speed varies from day to day. The stages of this run: `ulvbootlabs build` (28 cells with the static-state
check at six cases and the drivers' energy step, abutment array twice merged, kit XOR) 449 s; `ulvbootlabs views`: the
56 characterizations (both input histories) 362 s, then the independent bench 877 s: on the Liberty (252 runs, both
histories) 587 s, on the drivers' reports (160 ladder runs) 138 s and their 8 static holds 8 s, the README's sign-off
figures (14 runs) 11 s, the boost depth (4 drivers) 17 s and on the junction report (98 runs and the limit) 116 s,
then the README's figures of the views (no simulation) at once; the tests 557 s (the grader's reference, stub and
planted-fault grades are most of it); the set-up (venvs), the junction check, the block and the map the rest. The
block's stages in that run (cells already drawn): floorplan 0.3 s, place 0.2 s, route 3 s, timing 0.1 s, merge 2.2 s,
DRC 5.2 s, LVS 5 s, picture 1.9 s, the README's figures of the block 0.1 s; 18 s in all. `.ci/run` fails a run past
the statement's 60 minutes (`ulvbootlabs ci-time`).

## Tests (`make test`)
Stick parser errors (file:line:column), the Magic and gdstk back ends XOR-equal for every cell, the Hdl21 and CDL
netlists netgen-equal, and planted faults that must fail: an li1 spacing cut below li.3 (both DRC decks), a cell
without taps (LU.2), the only contact of a node removed (LVS), an inner node cut (post-extraction function),
wrong stated tie level and decap value, a kit cell XORed against itself; views: committed LEF/Liberty/Verilog equal
the regenerated ones, every LEF pin lies on its layout shape (a pin moved off its shape is caught), one arc per
cell re-simulated with the characterizer's own code at the middle point stays within 10 % of its Liberty table
(a regression check, not an independent one; a halved delay is caught), every driver re-simulated after
the Liberty's two input histories and two holds between them stays within 10 % of its entries (a Liberty of one
history is caught), OpenSTA reads every Liberty
without warnings and times a path through every cell (a library missing a cell is caught); the junction check
catches a node kicked 0.9 V below ground, and `make all` / `make test` fail if a driver's node is past the limit. A high-Vt gate `H` drawn in the n region is a stick error. The grader (`tests/test_grader.py`): every lab's
reference scores full marks (both builds) but the lab 3/4 depth, whose every lost item is a row of `unmet.toml`
and whose figures (peak, Cb, Cpar, VDD*Cb/(Cb+Cpar), charge balance) and verdict agree with the independent bench
(a factor of 2 on any of them, the two sides swapped and a flipped verdict are caught); the depth mark just inside
and just past 10 % on both sides of VDD*Cb/(Cb+Cpar), below ground and above VDD; the lab 3/4 stubs place exactly the reference's devices, the Lab 1 stub
scores low with reasons (and fails both DRC decks on its li.6), and planted faults fail their check: the Lab 4
node from the coupling capacitor to the output gate cut (swing), MN5's gate given to x, the
conventional leakage path (hold), the only contact on the capacitor plate removed (LVS), lvt pull-downs in a
sleep-lean inv_16 (leakage); broken submissions (no stick, garbage, bad cell.toml, a file name that is not a plain name, a layout Magic
cannot save)
score zero with a message and no traceback. The block (`tests/test_block.py`, above), and seams: two tap cells
abutted in a KLayout merge are clean, and without the edge implant the deck catches the gap (`tests/test_seams.py`);
OpenSTA's `report_power` reads every Liberty, and a power template on the wrong axis is caught.

Liberty (`tests/test_liberty_check.py`, `tests/test_characterize.py`, `tests/test_reports_bench.py`): every entry
of every Liberty agrees with the independent bench, each tolerance and floor just inside and just past on both
sides, and the planted faults above (every entry type x2 and x0.5, each row and column x2 and x0.5 or at its
neighbour's index, rise/fall swapped, timing_sense flipped, `when` states swapped, limits at the table's minimum)
are caught; every row and column of every table is compared; the bench's report regenerates from its saved
measurements; crossings and integrals on a known ramp, and the bench's own grid halved on a driver point; the
characterizer's grid halved on the fast boot_ee (within 0.5 % for delays and transitions, 1 % for energy) and on
the fast buf_8's slow input at ss (within 0.5 %; the grid that stopped at the ramp's end moves it over 2 %); every
table keeps the physics and limits of "Views" (each rule with a planted fault, the energy and leakage floors just
inside and just past); every datasheet row (the library's and the kit's) agrees with the bench at the middle point
(a column x2 or x0.5 is caught); reports/leakage.md is the bench's, and reports/drivers.md quotes the Liberty's
leakage and ss transitions.

Static state (`tests/test_static.py`): the 10 % limit just inside and just past on both rails at every case; a
dynamically held inverter (`tests/cases/static_dyn_inv.spice`: its pull-up gate only kicked by a capacitor) passes
the 1 ms function check and fails the static check at DC and after the hold; inv_4 passes every case in both
builds; a tie cell powers up and holds; the hold on a finer time grid agrees within 2 mV; the holds cover the
kit's tt/ss/ff leakage ratios; the run's record holds every case of every cell with a function; the fast
boot_conv's ss DC point, where Newton, gmin and source stepping fail, is reached over the hold's pseudo-transient
and passes, while ngspice's own 10 us span fails it. Energy (`tests/test_energy.py`): the 1.5x limit just inside
and just past, a far end that does not switch (cell or kit), each fast driver's and inv_16's switching energy
between C V^2 and 1.5 C V^2 of the ladder (on the edge that charges it), and the planted fault (the fast boot_ee's
MP2 stack at L 0.38: more than 5x). Netlists: the drivers' device counts and the keepers' and stack's nets. LVS
(`tests/test_lvs.py`): inv_4 with only its pin straps (`tests/cases/inv_4_pins_only.stick`) fails LVS in sign-off
(both builds) and gets 0 LVS points in the grader; fill_4 with a stray transistor fails; verdicts on captured
netgen reports (`tests/fixtures/netgen/`); on the fast inv_4 and the sleep-lean boot_ee, drawn and extracted in the
test, the first device's W or L 0.98 % above or below the schematic's matches and 1.02 % above or below fails
(property errors), two ports exchanged in the schematic's `.SUBCKT` line (the first two, or VPWR and VGND) fail
on the port order, and so does the whole sign-off with a schematic writer that exchanges the first two ports.
`tests/test_cases.py` runs the six schematics of the case c-lvs-ports against their extraction with the verdicts
the case requires. README figures (`tests/test_readme_figures.py`, "The README's figures against the run" above):
every figure of the ledger is the run's, each moved one unit of its last digit either way or given another word is
caught, the rounding gate just inside and just past on both sides, the run's outputs changed under the README (a
later arrival, another output slowest, a Liberty table x1.1, a wider LEF, a row fewer) are caught, missing outputs
are a fault and not a pass, a number without a source in the scan's scope is caught (and one in a code span, in
"Time" or outside the scope is not), a broken ledger names its file and figure, and the block's arrivals agree within
0.1 % with an OpenSTA script of the test's own; the test count hook fails a planted suite whose README states one
test more or fewer, and not a part of it (`-k`); `tests/test_cases.py` puts the stale figures of the case
c-readme-figures back into the README, and each fails. The list (`tests/test_unmet.py`): the run's checks agree with
`unmet.toml`, and an unlisted failure, a row that passes, a row whose check is gone and a broken list file (naming
its row) are caught; `make release` refuses a planted list with a row (`tests/cases/unmet_one_row.toml`). The map
(`tests/test_brief.py`): every item of the statement has a row and every row names an item or a house rule; eight
planted copies of the statement (one more acceptance bullet, planted fault, next-release bullet, damaged copy, CI
check, requirement sentence, requirement, paragraph) each leave exactly the new item unmapped; the main job
recorded one check per row; a planted row naming a check no stage records fails the stage; each kind of evidence
fails when missing (a check failing or not recorded, a test or target that does not exist, an output missing or not
committed, a part not shown, the core-set size just past 12 and 16, an `eval` in the source); a broken map is a
message naming its file and row; CI's time limit at 3600 s passes and at 3601 s fails; the README names no issue.
No file of the project (all that git tracks or would track, their paths too) names a process or foundry that is not
under `$PDK_ROOT` (`tests/kit_names.py`, run alone as `python tests/kit_names.py`): it finds a node by its figure
(in nm, or in um before a process word), a name before a kit word (PDK, foundry, fab, MPW, shuttle, kit; CMOS, SOI,
FinFET after a capitalised name; process or technology after a name with a digit), after a fabrication verb,
given as a kit (`pdk = "..."`, `PDK=...`, a kit named ...) or as a folder of the kit root, and a name whose SHA-256
is in its list of foundries and open kits known elsewhere (kept as digests, so no file names them). What lies under
`$PDK_ROOT` passes (its folders' names, a kit's `nodeinfo.json` foundry, node and feature size: 130 nm), and so does
`nokit`, the made-up name of a wrong kit. Every planted name and figure is invented, and a planted project (one
tracked file, one untracked) fails the scan with file and line. What it does not find: a bare name in no such
context that its digest list does not know, a lowercase name before CMOS or after "made at", and a node written
without a unit; review finds those. The template (`tests/test_template.py`, on every drawn cell):
met1 rails 0.62 um wide over both edges (a rail 0.005 um short is caught), the nwell edge at 2.04 um (moved one
grid step is caught), and only the kit's devices of each build in the schematics (an svt pull-up in the sleep-lean
build, a high-Vt output device in the fast build and a device of another kit are caught). Views: each committed
Verilog module assigns the function the sign-off simulates and carries a specify arc of the right sense with the tt
Liberty's delays (a wrong assign, sense or delay is caught); every datasheet of a cell with a function has the
kit's inv_16, buf_8 and clkbuf_16 at tt and ss (a page without one is caught). Netlists: Hdl21 imports in
`build/hdl-venv` and not in the project's venv, and without that venv's stamp the CDL writer takes over and netgen
finds its netlist equal. Hygiene (`tests/test_hygiene.py`): an ngspice run through the
project's runner never shows more than one thread in `/proc` (the same deck without the runner's `.spiceinit`
shows two); no ngspice is started anywhere else; a 1 s safety net raises and the grader then exits 3 with a
`SAFETY NET:` line and no score, and the sign-off reports FAIL; with `PDK_ROOT` an empty folder `ulvbootlabs`,
pytest (also under `-n 2`) and `make setup` stop at once with `nokit:`. Fixtures (`tests/test_fixtures.py`): every
file of `tests/cases` and `tests/fixtures` is on a clean clone, and an ignored fixture not forced is caught.

Runner hygiene: every ngspice run goes through `verify/tools.ngspice`, which writes `set num_threads=1` into a
`.spiceinit` in the run's own folder (ngspice-45 starts two OpenMP threads whatever OMP_NUM_THREADS says); model
sections are cut into each bench's folder; tests write only into their own tmp folders (one per xdist worker) and
read what `make all` left in `build/`; outcomes are bounded by counts (edges, grid points, stretches, segments),
and a time limit is only a safety net whose expiry is an error (`SAFETY NET:`), never a pass or a lost mark; the
only seed is the router's (`or_seed` 1, `tests/cases/ulvb_block.toml`).

## Layout
`tech/` row template and rule values with kit rule IDs, the spec (`spec.toml`: every limit) and the map of the brief (`brief.toml`), the README's figures and their sources (`readme_figures.toml`); `cells/<cell>/` stick diagram and definition;
`src/ulvbootlabs/` (`stick/` parser, `layout/` geometry + Magic/gdstk writers, `netlist/` topologies + Hdl21/CDL
writers, `verify/` DRC/LVS/simulation drivers, `templates/` Tcl and KLayout scripts, `flow.py`, `array.py`,
`kitxor.py`, `statement.py` (the statement's structure), `brief.py` (the map's stage and probes), `readme_figures.py` and `figure_sources.py` (the README's figures against the run), `pnr/` the block: platform, route, sta, signoff, `grader/` labs, checks, ladder, boost, leakage,
tables, `cli.py`); `labs/lab1..lab4` handouts, rubrics, stubs; `reports/` committed tables; `tests/cases/` test inputs
the project writes itself (faulty stick diagrams, SPICE decks of a faulty junction and a dynamically held inverter,
the block's netlist and settings, the met4 segment, a one-row unmet list), `tests/fixtures/` inputs taken from
elsewhere (netgen's reports and the netlists it read, `tests/fixtures/netgen/README.md` says how they were made).
