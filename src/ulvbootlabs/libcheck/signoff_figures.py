"""Six kinds of README figures of the sign-off and the grader, re-measured on the independent bench.

python -m ulvbootlabs.libcheck.signoff_figures -j N   ->  build/libcheck/signoff_figures.json
(tests/test_signoff_figures.py; faults(readme_text, doc) compares the README with it)

(a) Rise/fall ratio, README "Post-extraction rise/fall ratio into 5 fF at 0.45 V tt ...": fast and sleep-lean inv_4
    and inv_16, clkbuf_16 of both builds. The sign-off's figure (verify/sim.py `logic`, written into each cell's
    build/work/<name>/result.json) is the 50 %-50 % delay of the output rise over that of the output fall, on the
    R+C extraction (build/ext/<name>.rc.spice), tt 25 C, 0.45 V, 5 fF on the output, input edges 10 ns 0-100 %,
    each input level held 1 ms. Here: the same netlist, corner, load, edge and hold on bench.transient (its own deck,
    its own two passes, FINE_POINTS = 300 as ladders.py), delays from wave.edge. The sign-off reads the rise on the
    first edge after its DC point and the fall on the next; the bench reads both after its preamble edge (the cells
    compared hold no dynamic node, so the edge before does not matter).
(b) The decap's capacitance, README cells table "(tt: 17.7 / 15.6 fF)". The sign-off's figure is an AC analysis at
    1 kHz of the R+C extraction (VPWR 0.45 V DC + AC, VPB 0.45 V, VGND = VNB = 0): -Im(I)/(2 pi f). Here a different
    method, a transient charge: on the same extraction and bias, VPWR alone (VPB stays at 0.45 V, as the AC source
    is on VPWR alone) steps 0.44 -> 0.46 V and back over DECAP_RAMP linear ramps; the charge drawn from VPWR over
    each ramp and DECAP_SETTLE after it, less the steady current before it, over the 20 mV step. The two steps'
    mean is the figure (they differ by < 0.01 %). The README's stated values and its +-15 % are checked too: the
    bench's capacitance must lie within the stated tolerance of each stated value (relative to the stated value,
    as the sign-off's check).
(c) The fast boot_ee's hold, README "fast boot_ee vp keeps 91 % of its boost after 100 us, vn 97 %". The grader
    (grader/checks.boost_items on grader/ladder.run_bench, lab4/rubric.json) reads vp (negative boost, the gate of
    the output pfets MP1) in the phase in which the input rises and vn (positive boost, the gate of the output
    nfets MN1) in the phase in which it falls, on the copy of the R+C extraction driving 4 met4 segments, tt 0.45 V,
    phases of 1 ms after a preamble edge, 10 ns edges: the peak (vp's minimum, vn's maximum over the phase) and the
    level 100 us after the phase's start; kept = its excursion past the rail (0 V for vp, VDD for vn) at 100 us over
    that at the peak. Here: the same netlist, phases, edges, corner and reading on the bench's deck (deck.deck) with
    the load lumped (4 x ladders.SEG_C: the four pi sections with 157 ohm each moved neither fraction by 1e-5), its
    own grid (bench's coarse grid, PEAK_POINTS uniform breakpoints over PEAK_SPAN after each edge, a breakpoint at
    exactly 100 us after it), and its own reading of the nodes from the netlist (the gate net of the pfets between
    Y and VPWR; of the nfets between Y and VGND the gate net with the most width, which leaves out the fast
    build's keeper MN8), each probed at the output device's gate terminal first in name order. A peak later than
    PEAK_SPAN after the edge is an error (the fine grid must cover it).
(d) Device current ratio, README "At 0.45 V tt 25 C the hvt pfet gives 12x less current per um than nfet_01v8
    (|Vgs| = |Vds| = 0.45 V, L 0.15 um, W 1 um)": the sleep-lean build's two devices (tech.BUILDS), one finger each,
    `w=1 l=0.15` on the kit's tt section (verify.models.section), .temp 25, in one DC operating point of the bench's
    own (dc_currents: nfet drain and gate at 0.45 V, source and body 0; pfet source and body at 0.45 V, gate and
    drain 0); the figure is I(nfet) / I(pfet). Every condition of the sentence is checked: the ratio is 4.8 at W
    0.42 um, 6.0 at 0.65, 11.8 at 1, 35 at 2.35 and 55 at 5 um (the models' width bins), and 11.0 at 27 C (ngspice's
    temperature without .temp, the one TOOLCHAIN-NOTES section 1's 6.3 nA / 0.57 nA table was taken at).
(e) The sleep-lean build's ss asymmetry, README "At ss -40 C 0.45 V the sleep-lean inv_16's rise into 5 fF is 116x its
    fall": as (a) (same netlist, load, edge, fine points and reading) at ss -40 C with each level held 1 s (the
    sign-off's ss phase, verify/sim.py PHASE["ss"]). The sign-off's own figure: rise 5.5748 ms, fall 48.059 us.
(f) The output-drive table, README under "Sleep-lean fall drive" (| MN1 (pull-down) | ... nA | ... | and | MP1
    (pull-up) | ... |, columns sleep-lean boot_conv, sleep-lean boot_ee, kit inv_16), and the boosted levels in the
    header of docs/benches/output_drive.sp that the table's currents are taken at. Here: the output devices read from
    each netlist (output_groups: the nfets between Y and VGND and the pfets between Y and VPWR, each on the gate net
    with the most width, as (c)): 4 x 0.99 um nfet_01v8 and 4 x 2.35 um pfet_01v8_hvt in both sleep-lean drivers,
    16 x 0.65 um nfet_01v8 and 16 x 1.0 um pfet_01v8_hvt in the kit's inv_16 (L 0.15 um throughout). The drivers'
    boosted gate levels measured as (c) does on the sleep-lean drivers (vn's maximum in the phase in which the output
    falls, vp's minimum in the one in which it rises; tt 0.45 V, 4 segments lumped, 1 ms phases, DRIVE_POINTS uniform
    breakpoints over DRIVE_SPAN after each edge; vp peaks 7 us and vn 63-67 us after the edge) and compared with the
    header's (boot_conv v1n/v1p, boot_ee vn/vp). Then each group's on-current at |Vds| = VDD, tt, with its gate at the
    bench's own level (the inverter's at the rails), in a DC deck of the bench's own, every finger instantiated as the
    netlist writes it and the currents summed. The deck in docs/benches/output_drive.sp simulates each group as ONE
    device of the group's total width (w=3.96, 9.4, 10.4, 16): the models pick their bin from each instance's width,
    so that is a different device. The bench records it too (one_device: it reproduces the deck's 141.6 and 2.78 nA
    to 0.02 % at the rails and its 963.8 / 258.6 and 36.2 / 25.5 nA to 0.1-0.5 %, the levels' 0.06-0.25 mV
    difference); the fingers as drawn conduct 584 / 148 / 60.7 nA and 48.2 / 34.4 / 7.95 nA. The kit inv_16's
    transients side with the fingers: into 4 segments (303.6 fF, libcheck/ladders.json) it rises to 50 % in 10.86 us
    and falls in 1.445 us, an average C (VDD/2) / t of 6.3 nA and 47 nA over the half swing. One device's pull-up
    conducts at most 2.78 nA (its full-|Vds| current) and would need at least 24.5 us; the fall's 47 nA is 78 % of the
    fingers' 60.7 nA and a third of one device's 141.6 nA.

Tolerances (each on top of the README's rounding: ratios printed to 0.01, capacitances to 0.1 fF, percentages to 1 %,
half of which is allowed), from the measured agreement:
- ratios, TOL_RATIO 1 %: the bench against the sign-off's own deck re-run with its maximum step cut (1-2 ns for the
  fast inverters, 5 ns fast clkbuf_16, 10 ns sleep-lean inverters, 50 ns sleep-lean clkbuf_16): worst 0.18 % (fast
  inv_16: 1.2052 against the bench's 1.2030; the others within 0.07 %); the bench moved < 0.01 % with 1500 fine
  points instead of 300. A factor of 2 is 50-100 % off; the closest ratio to 1, fast clkbuf_16 (1.043), inverted
  is 0.959, 8 % off: a swap is caught on every cell.
  The sign-off itself steps up to its phase / 2000 = 0.5 us, longer than the fast cells' 30-50 ns edges: as run it
  gives fast inv_16 28.73 ns fall (29.24 ns with a 2 ns step, 29.40 ns on the bench), so its ratio 1.24 is 2.7 %
  past the bench's 1.203 beyond rounding: the README's fast inv_16 figure disagrees (it should read 1.20).
- capacitance, TOL_CAP 1 %: transient charge against the sign-off's AC: fast 17.714 against 17.718 fF, sleep-lean
  15.556 against 15.559 fF, worst 0.025 %; the bench's own figure moved 0.05 % over steps of 5 to 50 mV and 0.02 %
  over ramps of 10 ns to 1 us (the gate's C(V) is flat to that over +-25 mV). A factor of 2 is 50-100 % off.
- hold, TOL_HOLD 0.5 percentage points of the kept fraction: the grader's own bench gives vp 90.74 % and vn 97.33 %,
  the bench 90.82 % and 97.32 %: worst 0.08 points; the bench moved 0.01 points with 4x its fine points and 2x
  its breakpoints a decade. A factor of 2 (182 %, 45.5 %) is far outside.
- device ratio, TOL_DEVICE 1 % (plus half a unit of the 2nd significant digit, the README's printing: +-0.5 on 11.8):
  the ratio 11.821 is the same to 6 digits on the kit's whole combined tt section; instances written as Hdl21 writes
  them (nf, ad, as, pd, ps, nrd, nrs) moved each current 0.002 %, ngspice's default gmin (1e-12 instead of 1e-18)
  the ratio 0.08 %. A factor of 2 (24, 5.9) is far outside; so is the README's earlier "about 14x" (18 % over the
  bench's 11.8).
- ss ratio, TOL_SS 1 % as (a) (plus 0.5, the README printing a whole number): the sign-off's own deck
  (verify/sim.py logic at ss, run as is) gives 116.000, with reltol 1e-6 116.005; the bench 116.035 (116.037 with
  1500 fine points): worst 0.03 %. (build/work/ulvb_lean__inv_16/result.json of the last `make all` still says
  115.43, from before the sign-off's reltol went to 1e-5: 0.5 % off, inside too.)
- levels, TOL_LEVEL 0.5 mV (plus 0.05 mV, the header printing 0.1 mV): the grader's own bench
  (grader/ladder.run_bench, 4 pi sections of 157 ohm, its probe terminals .t3/.t4, the cut or the whole model
  section alike) gives boot_conv v1p -121.970, v1n 580.538, boot_ee vp -106.252, vn 523.179 mV; the bench
  -122.054, 580.541, -106.289, 523.186 mV: worst 0.08 mV (v1p); 2.5x the fine points and 4x the breakpoints a
  decade moved the bench 0.01 mV. The header's levels (580.6, -122.3, 523.4, -106.5 mV) lie 0.06-0.25 mV from the
  bench (and up to 0.33 mV from the grader's bench as it runs today): inside.
- currents, TOL_DRIVE 1.5 % (plus half a unit of the 2nd significant digit of the bench's figure): near threshold
  the current is exponential in the gate voltage; 1 mV on the gate moves it by (sensitivity, measured by the bench
  at +-DRIVE_DV) 2.3 % (boot_conv MN1), 2.5 % (boot_ee MN1), 2.1 % (boot_conv MP1), 2.2 % (boot_ee MP1) and 2.6 %
  (inv_16, gates at the rails, exact). A level TOL_LEVEL off moves the largest of them 1.2 %; the levels measured
  agree 6x closer (0.08 mV: 0.2 %). The DC operating point itself is exact to 6 digits (the section check of (d)).
  The README's table (964 / 259 / 142 and 36 / 25 / 2.8 nA) is the one-device figure and lies 25-134 % off the
  fingers' currents: it disagrees with the cells (each fault says so and gives the one-device figure).
Time: the 9 runs of (a)-(c) took 8.7-9.0 s of wall time on 2 cores (`taskset -c 4,5 ... -j 2`, three runs); the 14
runs with (d)-(f) took 18.2-22.1 s against 11.7-14.9 s for those 9 run alternately with them (a shared machine, load
7-12 on 8 cores): 5.4-8.4 s more (the two drivers' transients are most of it). The JSON is the same byte for byte
from run to run.
"""
from __future__ import annotations

import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import BUILD, ROOT
from ..tech import BUILDS, CORNERS, VDD
from ..verify.models import section
from ..verify.tools import ngspice
from . import bench, netlist, runs, wave
from . import deck as dk
from .ladders import SEG_C

OUT = BUILD / "libcheck" / "signoff_figures.json"
WORK = BUILD / "libcheck" / "signoff_figures"
CORNER = "tt"
EXTRACTION = "rc"                 # build/ext/<lib>__<cell>.rc.spice: the netlist the sign-off and the grader use
# (a) ratio
RATIO_CELLS = ("inv_4", "inv_16", "clkbuf_16")
LOAD = 5e-15                      # F on the output (verify/sim.py LOAD_FF)
SLEW = 8e-9                       # 10-90 % of the sign-off's 10 ns (0-100 %) input edge
PHASE = 1e-3                      # s each input level is held at tt (the sign-off's and the grader's)
FINE_POINTS = 300                 # uniform breakpoints over each measured edge (ladders.py: the same 300)
# (b) decap
DECAP_DV = 0.02                   # V: VPWR steps between VDD - DV/2 and VDD + DV/2
DECAP_RAMP = 1e-7                 # s, each step's linear ramp
DECAP_SETTLE = 1e-6               # s after each ramp (its charge counted) and before the next
DECAP_SUPPLY = 1e-6               # s: the supplies rise from 0 over this (no DC operating point)
DECAP_POINTS = 200                # uniform breakpoints over each ramp
# (c) hold
HOLD_CELL, HOLD_BUILD = "boot_ee", "fast"
T_HOLD = 1e-4                     # s after the phase's start (labs/lab4/rubric.json bench.hold_time.tt)
N_SEG = 4                         # the probed copy drives 4 segments
PEAK_SPAN = 4e-6                  # s after each edge covered by PEAK_POINTS uniform breakpoints (peaks: 1.0, 1.6 us)
PEAK_POINTS = 400
# (d) device current ratio
DEVICE_BUILD = "sleep-lean"       # its devices: nfet_01v8 and pfet_01v8_hvt (tech.BUILDS)
DEVICE_W, DEVICE_L = 1.0, 0.15    # um, one finger each
DEVICE_BIAS = VDD                 # |Vgs| = |Vds| (V)
# (e) ss asymmetry
SS_CORNER, SS_CELL, SS_BUILD = "ss", "inv_16", "sleep-lean"
SS_PHASE = 1.0                    # s each input level is held at ss (verify/sim.py PHASE["ss"])
# (f) output drive
DRIVE_CELLS = (("boot_conv", "sleep-lean"), ("boot_ee", "sleep-lean"), ("inv_16", "kit"))
KIT_PREFIX = "sky130_fd_sc_hd__"
DRIVE_DECK = ROOT / "docs" / "benches" / "output_drive.sp"
DRIVE_SPAN = 2e-4                 # s after each edge covered by DRIVE_POINTS uniform breakpoints (peaks: 7, 68 us)
DRIVE_POINTS = 800
DRIVE_DV = 1e-3                   # V: the gate moved by +-DRIVE_DV for the current's sensitivity
# tolerances (module doc) and the README's rounding
TOL_RATIO, ROUND_RATIO = 0.01, 0.005
TOL_CAP, ROUND_CAP = 0.01, 0.05e-15
TOL_HOLD, ROUND_HOLD = 0.005, 0.005
TOL_DEVICE, SIG_DEVICE = 0.01, 2          # relative; the README prints the ratio to 2 significant digits
TOL_SS, ROUND_SS = TOL_RATIO, 0.5         # as (a); printed to 1 (a whole number)
TOL_LEVEL, ROUND_LEVEL = 0.5e-3, 0.05e-3  # V; the header prints levels to 0.1 mV
TOL_DRIVE, SIG_DRIVE = 0.015, 2           # relative; the table prints currents to (at least) 2 significant digits
# rough seconds a run takes on one core (order only: the slowest first keeps both workers busy)
COST = {("ratio", "clkbuf_16", "sleep-lean"): 5.1, ("ratio", "clkbuf_16", "fast"): 3.2,
        ("ratio", "inv_16", "sleep-lean"): 3.2, ("ratio", "inv_16", "fast"): 2.8, ("hold", HOLD_CELL, HOLD_BUILD): 3.3,
        ("ss_ratio", SS_CELL, SS_BUILD): 5.0, ("drive", "boot_ee", "sleep-lean"): 2.6,
        ("drive", "boot_conv", "sleep-lean"): 2.2, ("drive", "inv_16", "kit"): 0.3,
        ("device", "ion", DEVICE_BUILD): 0.3}


class FigureError(bench.BenchError):
    pass


@dataclass(frozen=True)
class Job:
    kind: str    # ratio, decap, hold, device, ss_ratio, drive
    cell: str
    build: str   # a tech.BUILDS key, or "kit" (the kit's own cell, drive only)

    @property
    def key(self) -> str:
        return f"{self.kind} {self.cell} {self.build}"

    @property
    def folder(self) -> Path:
        return WORK / self.key.replace(" ", "_")

    @property
    def name(self) -> str:
        if self.build == "kit":
            return f"{KIT_PREFIX}{self.cell}"
        return f"{BUILDS[self.build]['lib']}__{self.cell}"

    @property
    def spice(self) -> Path:
        if self.build == "kit":
            return runs.KIT_SPICE
        return runs.EXT / f"{self.name}.{EXTRACTION}.spice"

    @property
    def cost(self) -> float:
        return COST.get((self.kind, self.cell, self.build), 1.0)


def plan() -> list[Job]:
    """The 6 ratio runs, a decap run per build, the fast boot_ee's hold, the device currents, the sleep-lean
    inv_16's ss ratio and the output drive of the two sleep-lean drivers and the kit's inv_16."""
    return ([Job("ratio", c, b) for b in BUILDS for c in RATIO_CELLS] + [Job("decap", "decap", b) for b in BUILDS]
            + [Job("hold", HOLD_CELL, HOLD_BUILD), Job("device", "ion", DEVICE_BUILD),
               Job("ss_ratio", SS_CELL, SS_BUILD)] + [Job("drive", c, b) for c, b in DRIVE_CELLS])


# ---- (a) rise/fall ratio ------------------------------------------------------------------------------------------
def _rise_fall(job: Job, folder: Path, corner: str, phase: float) -> dict:
    d = runs.dut(job.spice, job.name, folder)
    run = bench.transient(d, corner, SLEW, [LOAD], phase, folder, "ratio", fine_points=FINE_POINTS)
    w, r = run["w"], run["r"]
    t, out = w["time"], w["v(out)"]
    res: dict = {}
    for te in run["edges"][1:]:
        rising = wave.level(t, out, te + phase) > wave.level(t, out, te)
        e = wave.edge(t, out, te, te + phase, VDD, rising)
        if e is None:
            raise FigureError(f"{job.key}: no output edge after the input edge at {te:g} s ({folder})")
        res["rise" if rising else "fall"] = e["t50"] - (te + r / 2)
    if set(res) != {"rise", "fall"}:
        raise FigureError(f"{job.key}: the output did not rise and fall ({folder})")
    res["ratio"] = res["rise"] / res["fall"]
    return res


def measure_ratio(job: Job, folder: Path) -> dict:
    return _rise_fall(job, folder, CORNER, PHASE)


# ---- (b) decap ----------------------------------------------------------------------------------------------------
def decap_deck(d: dk.Dut, models: Path) -> tuple[str, dict[str, tuple[float, float]]]:
    """VPWR and VPB rise to VDD; then VPWR alone steps to VDD - DV/2, up to VDD + DV/2 (measured), down to
    VDD - DV/2 (measured). Returns the deck and the measured steps {name: (start, signed dV)}."""
    s, ramp = DECAP_SETTLE, DECAP_RAMP
    t1 = DECAP_SUPPLY + s
    t2, t3 = t1 + ramp + s, t1 + 2 * (ramp + s)
    stop = t3 + ramp + s
    lo, hi = VDD - DECAP_DV / 2, VDD + DECAP_DV / 2
    pts = [(0.0, 0.0), (DECAP_SUPPLY, VDD), (t1, VDD), (t1 + ramp, lo), (t2, lo), (t2 + ramp, hi), (t3, hi),
           (t3 + ramp, lo), (stop, lo)]
    grid = dk.geometric(0.0, 1e-6 * DECAP_SUPPLY, DECAP_SUPPLY) + dk.geometric(DECAP_SUPPLY, 1e-3 * ramp, s)
    for ts in (t1, t2, t3):
        grid += dk.uniform(ts, ts + ramp, DECAP_POINTS) + dk.geometric(ts + ramp, 1e-3 * ramp, s)
    nodes = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
    _, temp = CORNERS[CORNER]
    lines = [f"* ulvbootlabs.libcheck.signoff_figures decap {d.subckt}", f".include {models}", f".include {d.spice}",
             f".temp {temp:g}", dk.OPTIONS, dk.pwl("Vpwr", "vpwr", pts),
             dk.pwl("Vpb", "vpb", [(0.0, 0.0), (DECAP_SUPPLY, VDD)]),
             f"Xdut {' '.join(nodes.get(p, p) for p in d.ports)} {d.subckt}", dk.breakpoints(grid, stop),
             f".tran {stop / 1000:.6e} {stop:.6e} 0 {ramp / 20:.6e} uic", ".control", "set wr_singlescale",
             "set wr_vecnames", "option numdgt=12", "run", "wrdata decap.txt v(vpwr) i(vpwr)", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"up": (t2, DECAP_DV), "down": (t3, -DECAP_DV)}


def measure_decap(job: Job, folder: Path) -> dict:
    folder = folder.resolve()
    d = runs.dut(job.spice, job.name, folder)
    if "VPWR" not in d.ports:
        raise FigureError(f"{job.key}: the decap has no VPWR port ({d.ports})")
    text, steps = decap_deck(d, section(CORNERS[CORNER][0], folder))
    w = bench._run(text, folder, "decap")
    t, i = w["time"], -w["i(vpwr)"]
    res: dict = {}
    for label, (ts, dv) in steps.items():
        base = wave.mean(t, i, ts - 0.1 * DECAP_SETTLE, ts)   # steady (leakage) current before the step
        q = wave.integral(t, i - base, ts, ts + DECAP_RAMP + DECAP_SETTLE)
        res[f"c_{label}"], res[f"i_before_{label}"] = q / dv, base
    res["c"] = (res["c_up"] + res["c_down"]) / 2
    return res


# ---- (c) boost hold -----------------------------------------------------------------------------------------------
def boosted_nodes(spice: Path) -> dict[str, str]:
    """vp: the gate of the output pfets (between Y and VPWR); vn: of the output nfets (between Y and VGND), the gate
    net with the most width (not a keeper's): output_groups. Each as the output device's gate terminal first in
    name order."""
    groups = output_groups(spice)
    return {label: sorted(f.g for f in groups[group]["fingers"])[0]
            for label, group in (("vp", "pull_up"), ("vn", "pull_down"))}


def measure_hold(job: Job, folder: Path) -> dict:
    folder = folder.resolve()
    d = runs.dut(job.spice, job.name, folder)
    nodes = boosted_nodes(d.spice)
    models = section(CORNERS[CORNER][0], folder)
    r, ph = dk.ramp(SLEW), PHASE
    edges = [ph, 2 * ph, 3 * ph]        # preamble fall, rise (vp boosted), fall (vn boosted)
    stim = dk.input_wave(ph * dk.SUPPLY_RAMP, edges, r)
    grid = bench._coarse_grid(ph, r, edges, 1)
    for te in edges[1:]:
        grid += dk.uniform(te, te + PEAK_SPAN, PEAK_POINTS) + [te + T_HOLD]
    probes = ["v(in)", "v(out)"] + [f"v(xdut.{n})" for n in nodes.values()]
    text = dk.deck(d, CORNER, models, 4 * ph, ph * dk.SUPPLY_RAMP, stim, [N_SEG * SEG_C], grid, "hold.txt", probes)
    w = bench._run(text, folder, "hold")
    t = w["time"]
    res: dict = {"nodes": nodes}
    for label, te, rail in (("vp", 2 * ph, 0.0), ("vn", 3 * ph, VDD)):
        v = w[f"v(xdut.{nodes[label]})".lower()]
        m = (t >= te) & (t <= te + ph)
        k = int(np.argmin(v[m]) if rail == 0.0 else np.argmax(v[m]))
        peak, t_peak = float(v[m][k]), float(t[m][k]) - te
        if t_peak > PEAK_SPAN:
            raise FigureError(f"{job.key}: {label} peaks {t_peak:.3g} s after its edge, past the fine grid's "
                              f"{PEAK_SPAN:g} s ({folder})")
        held = wave.level(t, v, te + T_HOLD)
        sign = -1.0 if rail == 0.0 else 1.0
        res[label] = {"peak": peak, "t_peak": t_peak, "held": held,
                      "kept": (sign * (held - rail)) / (sign * (peak - rail))}
    return res


# ---- DC currents (d, f) -------------------------------------------------------------------------------------------
def dc_currents(devices: list[dict], corner: str, folder: Path, tag: str) -> list[float]:
    """On-current (A, magnitude) of each device at |Vds| = VDD in one DC operating point: devices are {kind (n/p),
    model, params (as an instance line writes them), gate (V)}. An nfet: drain at VDD, source and body at 0; a
    pfet: source and body at VDD, drain at 0. Each has its own gate source and its own drain source (the meter)."""
    folder = folder.resolve()
    _, temp = CORNERS[corner]
    lines = [f"* ulvbootlabs.libcheck.signoff_figures {tag}", f".include {section(CORNERS[corner][0], folder)}",
             f".temp {temp:g}", dk.OPTIONS, f"Vsup sup 0 {VDD:g}"]
    for k, dev in enumerate(devices):
        lines.append(f"Vg{k} g{k} 0 {dev['gate']:.9g}")
        if dev["kind"] == "n":
            lines += [f"Vd{k} d{k} 0 {VDD:g}", f"X{k} d{k} g{k} 0 0 {dev['model']} {dev['params']}"]
        else:
            lines += [f"Vd{k} d{k} 0 0", f"X{k} d{k} g{k} sup sup {dev['model']} {dev['params']}"]
    lines += [".control", "op", "option numdgt=12"] + [f"print i(vd{k})" for k in range(len(devices))]
    lines += [".endc", ".end"]
    p = ngspice("\n".join(lines) + "\n", folder, tag)
    got = {int(m.group(1)): abs(float(m.group(2)))
           for m in re.finditer(r"^i\(vd(\d+)\)\s*=\s*(\S+)", p.stdout, re.M)}
    if p.returncode != 0 or len(got) != len(devices):
        raise FigureError(f"ngspice DC failed in {folder} ({tag}): {(p.stdout + p.stderr)[-400:]}")
    return [got[k] for k in range(len(devices))]


# ---- (d) device current ratio -------------------------------------------------------------------------------------
def measure_device(job: Job, folder: Path) -> dict:
    """nfet and hvt pfet of the build (one finger, DEVICE_W x DEVICE_L) at |Vgs| = |Vds| = DEVICE_BIAS, tt."""
    params = f"w={DEVICE_W:g} l={DEVICE_L:g}"
    devs = [{"kind": k, "model": f"sky130_fd_pr__{BUILDS[job.build][k]}", "params": params,
             "gate": DEVICE_BIAS if k == "n" else VDD - DEVICE_BIAS} for k in ("n", "p")]
    i_n, i_p = dc_currents(devs, CORNER, folder, "device")
    return {"n": {"model": BUILDS[job.build]["n"], "current": i_n, "per_um": i_n / DEVICE_W},
            "p": {"model": BUILDS[job.build]["p"], "current": i_p, "per_um": i_p / DEVICE_W}, "ratio": i_n / i_p}


# ---- (e) ss asymmetry ---------------------------------------------------------------------------------------------
def measure_ss_ratio(job: Job, folder: Path) -> dict:
    return _rise_fall(job, folder, SS_CORNER, SS_PHASE)


# ---- (f) output drive ---------------------------------------------------------------------------------------------
def output_groups(spice: Path) -> dict[str, dict]:
    """The output devices of a netlist: "pull_down" the nfets between Y and VGND, "pull_up" the pfets between Y and
    VPWR, each only those on the gate net with the most width (not a keeper's): {net, fingers (netlist.Fet)}."""
    fets = netlist.fets(spice.read_text().splitlines())
    out = {}
    for label, kind, rail in (("pull_down", "n", "VGND"), ("pull_up", "p", "VPWR")):
        on = [f for f in fets if f.kind == kind and {netlist.net(f.d), netlist.net(f.s)} == {"Y", rail}]
        if not on:
            raise FigureError(f"no {kind}fet between Y and {rail} in {spice}")
        width: dict[str, float] = {}
        for f in on:
            width[netlist.net(f.g)] = width.get(netlist.net(f.g), 0.0) + f.w
        net = max(sorted(width), key=lambda n: width[n])
        out[label] = {"net": net, "fingers": [f for f in on if netlist.net(f.g) == net]}
    return out


def _boost_levels(d: dk.Dut, nodes: dict[str, str], folder: Path) -> dict:
    """vp's minimum in the phase in which the output rises and vn's maximum in the one in which it falls (tt, VDD,
    N_SEG segments lumped, phases of PHASE after a preamble edge, 10 ns edges; DRIVE_POINTS uniform breakpoints over
    DRIVE_SPAN after each measured edge)."""
    models = section(CORNERS[CORNER][0], folder)
    r, ph = dk.ramp(SLEW), PHASE
    edges = [ph, 2 * ph, 3 * ph]
    stim = dk.input_wave(ph * dk.SUPPLY_RAMP, edges, r)
    grid = bench._coarse_grid(ph, r, edges, 1)
    for te in edges[1:]:
        grid += dk.uniform(te, te + DRIVE_SPAN, DRIVE_POINTS)
    probes = ["v(in)", "v(out)"] + [f"v(xdut.{n})" for n in nodes.values()]
    text = dk.deck(d, CORNER, models, 4 * ph, ph * dk.SUPPLY_RAMP, stim, [N_SEG * SEG_C], grid, "drive.txt", probes)
    w = bench._run(text, folder, "drive")
    t, out = w["time"], w["v(out)"]
    phase = {}
    for te in edges[1:]:
        phase["vp" if wave.level(t, out, te + ph) > wave.level(t, out, te) else "vn"] = te
    if set(phase) != {"vp", "vn"}:
        raise FigureError(f"{d.subckt}: the output did not rise and fall ({folder})")
    res = {}
    for label, te in phase.items():
        v = w[f"v(xdut.{nodes[label]})".lower()]
        m = (t >= te) & (t <= te + ph)
        k = int(np.argmin(v[m]) if label == "vp" else np.argmax(v[m]))
        res[label] = {"node": nodes[label], "peak": float(v[m][k]), "t_peak": float(t[m][k]) - te}
        if res[label]["t_peak"] > DRIVE_SPAN:
            raise FigureError(f"{d.subckt}: {label} peaks {res[label]['t_peak']:.3g} s after its edge, past the fine "
                              f"grid's {DRIVE_SPAN:g} s ({folder})")
    return res


def measure_drive(job: Job, folder: Path) -> dict:
    """The output devices' on-current at |Vds| = VDD, tt: a bootstrapped driver's with each gate at the peak the
    bench measured (pull-down at vn, pull-up at vp), the kit's inverter's with its gates at the rails. Each group
    as its fingers are (each instance as the netlist writes it), at the level and +-DRIVE_DV (sensitivity: the
    relative change per volt towards more drive); one_device: one device of the group's total width (one model
    and L), as docs/benches/output_drive.sp simulates it."""
    folder = folder.resolve()
    d = runs.dut(job.spice, job.name, folder)
    groups = output_groups(d.spice)
    res: dict = {}
    if job.build == "kit":
        gates = {"pull_down": VDD, "pull_up": 0.0}
    else:
        nodes = {k: sorted(f.g for f in groups[g]["fingers"])[0] for k, g in (("vn", "pull_down"), ("vp", "pull_up"))}
        res["levels"] = _boost_levels(d, nodes, folder)
        gates = {"pull_down": res["levels"]["vn"]["peak"], "pull_up": res["levels"]["vp"]["peak"]}
    devs, index = [], {}
    for label, g in groups.items():
        kind = g["fingers"][0].kind
        more = 1.0 if kind == "n" else -1.0          # the gate's direction of more drive
        for step in (0.0, 1.0, -1.0):
            index[(label, step)] = (len(devs), len(devs) + len(g["fingers"]))
            devs += [{"kind": kind, "model": f.model, "params": f.params,
                      "gate": gates[label] + more * step * DRIVE_DV} for f in g["fingers"]]
        models, lengths = {f.model for f in g["fingers"]}, {f.l for f in g["fingers"]}
        if len(models) == 1 and len(lengths) == 1:
            index[(label, "one")] = (len(devs), len(devs) + 1)
            devs.append({"kind": kind, "model": models.pop(), "gate": gates[label],
                         "params": f"w={sum(f.w for f in g['fingers']):.6g} l={lengths.pop():.6g}"})
    cur = dc_currents(devs, CORNER, folder, "drive_dc")
    for label, g in groups.items():
        total = {k: sum(cur[a:b]) for k, (a, b) in index.items() if k[0] == label}
        i0 = total[(label, 0.0)]
        fg = g["fingers"]
        res[label] = {"net": g["net"], "fingers": len(fg), "w": sum(f.w for f in fg),
                      "widths": sorted({f.w for f in fg}), "l": sorted({f.l for f in fg}),
                      "model": sorted({f.model.removeprefix("sky130_fd_pr__") for f in fg}),
                      "gate": gates[label], "current": i0,
                      "sensitivity": (total[(label, 1.0)] - total[(label, -1.0)]) / (2 * DRIVE_DV * i0),
                      "one_device": total.get((label, "one"))}
    return res


MEASURE = {"ratio": measure_ratio, "decap": measure_decap, "hold": measure_hold, "device": measure_device,
           "ss_ratio": measure_ss_ratio, "drive": measure_drive}


def measure(job: Job, folder: Path | None = None) -> dict:
    """One run of the bench for one job (SI units): "ratio" and "ss_ratio": rise, fall (50 %-50 % delays, s) and
    ratio = rise / fall; "decap": c (F; c_up, c_down the two steps); "hold": vp / vn {peak, held (V), t_peak (s),
    kept}; "device": n / p {model, current, per_um (A, A/um)} and ratio = n / p; "drive": pull_down / pull_up
    {net, fingers, w, widths, l (um), model, gate (V), current (A), sensitivity (1/V), one_device (A)} and, for a
    bootstrapped driver, levels vn / vp {node, peak (V), t_peak (s)}."""
    return MEASURE[job.kind](job, folder or job.folder)


def conditions() -> dict:
    return {"extraction": EXTRACTION, "corner": CORNER, "vdd": VDD, "load": LOAD, "slew": SLEW, "phase": PHASE,
            "fine_points": FINE_POINTS, "decap_dv": DECAP_DV, "decap_ramp": DECAP_RAMP,
            "decap_settle": DECAP_SETTLE, "t_hold": T_HOLD, "hold_load": N_SEG * SEG_C, "peak_span": PEAK_SPAN,
            "peak_points": PEAK_POINTS, "device_w": DEVICE_W, "device_l": DEVICE_L, "device_bias": DEVICE_BIAS,
            "ss_corner": SS_CORNER, "ss_phase": SS_PHASE, "drive_span": DRIVE_SPAN, "drive_points": DRIVE_POINTS,
            "drive_dv": DRIVE_DV}


def run(jobs: list[Job], workers: int, out: Path = OUT) -> dict:
    """Every job in a pool of `workers` (one ngspice each, each job in its own folder); saves `out` with the
    conditions, sorted and rounded (runs._fmt), so the file reads the same from run to run."""
    order = sorted(jobs, key=lambda j: (-j.cost, j.key))
    done, failed = runs.in_pool(order, workers, measure, lambda j, res, secs: f"{j.key}: {_short(j.kind, res)} ({secs:.1f} s)")
    results = {j.key: res for j, res in done}
    doc = {"conditions": conditions(), "runs": results}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(runs._fmt(doc), indent=1, sort_keys=True) + "\n")
    if failed:
        raise bench.BenchError("signoff figure runs failed:\n" + "\n".join(failed))
    return doc


def _short(kind: str, res: dict) -> str:
    if kind == "device":
        return (f"{res['n']['model']} {res['n']['current'] * 1e9:.4g} nA, {res['p']['model']} "
                f"{res['p']['current'] * 1e9:.4g} nA, ratio {res['ratio']:.4f}")
    if kind == "drive":
        lv = res.get("levels", {})
        return ", ".join([f"{k} {lv[k]['peak'] * 1e3:.2f} mV" for k in ("vn", "vp") if k in lv]
                         + [f"{g} {res[g]['current'] * 1e9:.4g} nA" for g in ("pull_down", "pull_up")])
    if kind in ("ratio", "ss_ratio"):
        return f"rise {res['rise'] * 1e9:.4g} ns, fall {res['fall'] * 1e9:.4g} ns, ratio {res['ratio']:.4f}"
    if kind == "decap":
        return f"{res['c'] * 1e15:.4f} fF"
    return ", ".join(f"{k} kept {res[k]['kept'] * 100:.2f} %" for k in ("vp", "vn"))


# ---- the README against the bench ---------------------------------------------------------------------------------
NUM = r"([0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"
RATIO_RE = re.compile(
    rf"Post-extraction rise/fall ratio into {NUM} fF at {NUM} V tt \(from `make all`; each cell's "
    rf"`build/work/<name>/result\.json`\): fast inv_4 {NUM}, inv_16 {NUM}; sleep-lean inv_4 {NUM}, inv_16 {NUM} "
    rf"\(stated limit: within {NUM}x\); clock buffer clkbuf_16 fast {NUM}, sleep-lean {NUM} \(stated limit {NUM}\)")
DECAP_RE = re.compile(
    rf"\| decap \|[^|]*\| stated {NUM} fF \(fast\) / {NUM} fF \(sleep-lean\) at {NUM} V, checked \+-{NUM} % by AC "
    rf"simulation of the extraction \(tt: {NUM} / {NUM} fF\) \|")
HOLD_RE = re.compile(
    rf"Both lab references score every point but depth \(hold included: fast boot_ee vp keeps {NUM} % of its boost "
    rf"after {NUM} "
    rf"us, vn {NUM} %\)")
SNUM = r"([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"
DEVICE_RE = re.compile(
    rf"At {NUM} V tt {SNUM} C the hvt pfet gives {NUM}x less current per um than nfet_01v8 \(\|Vgs\| = \|Vds\| = "
    rf"{NUM} V, L {NUM} um, W {NUM} um\)")
SS_RE = re.compile(rf"At ss {SNUM} C {NUM} V the sleep-lean inv_16's rise into {NUM} fF is {NUM}x its fall")
DRIVE_HEAD_RE = re.compile(
    r"\| device \| sleep-lean boot_conv \| sleep-lean boot_ee \| inv_16 \| \|---\|---\|---\|---\|"
    r"((?: ?\|[^|]*\|[^|]*\|[^|]*\|[^|]*\|)*)")   # group 1: the table's rows (four cells each)
DRIVE_ROWS = {"pull_down": ("MN1", re.compile(rf"\| MN1 \(pull-down\) \| {NUM} nA \| {NUM} nA \| {NUM} nA \|")),
              "pull_up": ("MP1", re.compile(rf"\| MP1 \(pull-up\) \| {NUM} nA \| {NUM} nA \| {NUM} nA \|"))}
LEVELS_RE = re.compile(rf"\(v1n {SNUM} mV, v1p {SNUM} mV; vn {SNUM} mV, vp {SNUM} mV\)")
# the header's levels in LEVELS_RE's order: (its name, the drive job's cell, the bench's level)
LEVELS = (("v1n", "boot_conv", "vn"), ("v1p", "boot_conv", "vp"), ("vn", "boot_ee", "vn"), ("vp", "boot_ee", "vp"))
SENTENCES = {"ratio": "Post-extraction rise/fall ratio into ... fF at ... V tt ...",
             "decap": "| decap | ... | stated ... fF (fast) / ... fF (sleep-lean) at ... V, checked +-... % ... "
                      "(tt: ...)",
             "hold": "Both lab references score every point but depth (hold included: fast boot_ee vp keeps ... % ...)",
             "device": "At ... V tt ... C the hvt pfet gives ...x less current per um than nfet_01v8 (|Vgs| = |Vds| = "
                       "... V, L ... um, W ... um)",
             "ss": "At ss ... C ... V the sleep-lean inv_16's rise into ... fF is ...x its fall",
             "drive": "| device | sleep-lean boot_conv | sleep-lean boot_ee | inv_16 | |---|---|---|---|",
             "pull_down": "| MN1 (pull-down) | ... nA | ... nA | ... nA |",
             "pull_up": "| MP1 (pull-up) | ... nA | ... nA | ... nA |",
             "levels": "(v1n ... mV, v1p ... mV; vn ... mV, vp ... mV)"}


def flat(text: str) -> str:
    """The README with every run of white space (line breaks included) as one space."""
    return " ".join(text.split())


def check(label: str, fig: float, got: float, tol: float, rounding: float, unit: float = 1.0,
          relative: bool = True) -> str | None:
    """None when the README's figure `fig` agrees with the bench's `got` within tol (relative to got, or absolute)
    plus the README's rounding; else what differs (figures printed in `unit`)."""
    slack = (tol * abs(got) if relative else tol) + rounding
    if abs(fig - got) <= slack:
        return None
    off = f"{(fig / got - 1) * 100:+.2f} %" if relative else f"{(fig - got) / unit:+.3g}"
    return f"{label}: README {fig / unit:.6g}, bench {got / unit:.6g} ({off}; allowed +-{slack / unit:.3g})"


def sig_round(x: float, sig: int) -> float:
    """Half a unit of the sig-th significant digit of x: the rounding of a figure printed to sig digits."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(x))) - sig + 1)


def ratio_check(label: str, fig: float, got: float) -> str | None:
    """check() of a rise/fall ratio at tt: TOL_RATIO plus ROUND_RATIO."""
    return check(label, fig, got, TOL_RATIO, ROUND_RATIO)


def cap_check(label: str, fig: float, got: float) -> str | None:
    """check() of the decap's capacitance (F): TOL_CAP plus ROUND_CAP."""
    return check(label, fig, got, TOL_CAP, ROUND_CAP, 1e-15)


def hold_check(label: str, fig: float, got: float) -> str | None:
    """check() of a kept boost (fraction): TOL_HOLD absolute plus ROUND_HOLD."""
    return check(label, fig, got, TOL_HOLD, ROUND_HOLD, 0.01, relative=False)


def device_check(label: str, fig: float, got: float) -> str | None:
    """check() of the device current ratio: TOL_DEVICE plus half its SIG_DEVICE-th digit."""
    return check(label, fig, got, TOL_DEVICE, sig_round(got, SIG_DEVICE))


def ss_check(label: str, fig: float, got: float) -> str | None:
    """check() of the ss rise/fall ratio: TOL_SS plus ROUND_SS."""
    return check(label, fig, got, TOL_SS, ROUND_SS)


def drive_check(label: str, fig: float, got: float) -> str | None:
    """check() of an output-drive current (A): TOL_DRIVE plus half its SIG_DRIVE-th digit."""
    return check(label, fig, got, TOL_DRIVE, sig_round(got, SIG_DRIVE), 1e-9)


def level_check(label: str, fig: float, got: float) -> str | None:
    """check() of a boosted level in the deck's header (V): TOL_LEVEL absolute plus ROUND_LEVEL."""
    return check(label, fig, got, TOL_LEVEL, ROUND_LEVEL, 1e-3, relative=False)


def _run_of(doc: dict, job: Job) -> dict | None:
    return doc.get("runs", {}).get(job.key)


def ratio_faults(text: str, doc: dict) -> list[str]:
    m = RATIO_RE.search(flat(text))
    if not m:
        return [f"README: no sentence '{SENTENCES['ratio']}'"]
    load, vdd, f4, f16, l4, l16, lim_inv, c_fast, c_lean, lim_clk = (float(x) for x in m.groups())
    out = []
    if abs(load * 1e-15 - LOAD) > 1e-18 or abs(vdd - VDD) > 1e-9:
        out.append(f"README ratio: condition {load:g} fF at {vdd:g} V is not the bench's {LOAD * 1e15:g} fF at "
                   f"{VDD:g} V")
    figs = {("inv_4", "fast"): (f4, lim_inv), ("inv_16", "fast"): (f16, lim_inv),
            ("inv_4", "sleep-lean"): (l4, lim_inv), ("inv_16", "sleep-lean"): (l16, lim_inv),
            ("clkbuf_16", "fast"): (c_fast, lim_clk), ("clkbuf_16", "sleep-lean"): (c_lean, lim_clk)}
    for (cell, build), (fig, lim) in figs.items():
        label = f"README rise/fall ratio {build} {cell}"
        run = _run_of(doc, Job("ratio", cell, build))
        if run is None:
            out.append(f"{label}: not measured")
            continue
        out.append(ratio_check(label, fig, run["ratio"]))
        if not 1 / lim <= run["ratio"] <= lim:
            out.append(f"{label}: the bench's {run['ratio']:.4g} is outside the stated limit 1/{lim:g}..{lim:g}")
    return [f for f in out if f]


def decap_faults(text: str, doc: dict) -> list[str]:
    m = DECAP_RE.search(flat(text))
    if not m:
        return [f"README: no sentence '{SENTENCES['decap']}'"]
    st_fast, st_lean, vdd, tol_pct, tt_fast, tt_lean = (float(x) for x in m.groups())
    out = []
    if abs(vdd - VDD) > 1e-9:
        out.append(f"README decap: condition {vdd:g} V is not the bench's {VDD:g} V")
    for build, stated, fig in (("fast", st_fast, tt_fast), ("sleep-lean", st_lean, tt_lean)):
        label = f"README decap {build}"
        run = _run_of(doc, Job("decap", "decap", build))
        if run is None:
            out.append(f"{label}: not measured")
            continue
        c = run["c"]
        out.append(cap_check(f"{label} tt", fig * 1e-15, c))
        if abs(c - stated * 1e-15) > tol_pct / 100 * stated * 1e-15:
            out.append(f"{label}: the bench's {c * 1e15:.4g} fF is not within the stated {stated:g} fF "
                       f"+-{tol_pct:g} %")
    return [f for f in out if f]


def hold_faults(text: str, doc: dict) -> list[str]:
    m = HOLD_RE.search(flat(text))
    if not m:
        return [f"README: no sentence '{SENTENCES['hold']}'"]
    vp, t_us, vn = (float(x) for x in m.groups())
    out = []
    if abs(t_us * 1e-6 - T_HOLD) > 1e-12:
        out.append(f"README hold: after {t_us:g} us is not the bench's {T_HOLD * 1e6:g} us")
    run = _run_of(doc, Job("hold", HOLD_CELL, HOLD_BUILD))
    if run is None:
        return out + [f"README hold {HOLD_BUILD} {HOLD_CELL}: not measured"]
    for label, fig in (("vp", vp), ("vn", vn)):
        out.append(hold_check(f"README hold {HOLD_BUILD} {HOLD_CELL} {label} kept", fig / 100, run[label]["kept"]))
    return [f for f in out if f]


def device_faults(text: str, doc: dict) -> list[str]:
    m = DEVICE_RE.search(flat(text))
    if not m:
        return [f"README: no sentence '{SENTENCES['device']}'"]
    vdd, temp, fig, bias, length, width = (float(x) for x in m.groups())
    out = []
    cond = (abs(vdd - VDD) > 1e-9 or abs(temp - CORNERS[CORNER][1]) > 1e-9 or abs(bias - DEVICE_BIAS) > 1e-9
            or abs(length - DEVICE_L) > 1e-9 or abs(width - DEVICE_W) > 1e-9)
    if cond:
        out.append(f"README device ratio: condition {vdd:g} V tt {temp:g} C, |Vgs| = |Vds| = {bias:g} V, L {length:g} "
                   f"um, W {width:g} um is not the bench's {VDD:g} V tt {CORNERS[CORNER][1]:g} C, {DEVICE_BIAS:g} V, "
                   f"L {DEVICE_L:g} um, W {DEVICE_W:g} um")
    run = _run_of(doc, Job("device", "ion", DEVICE_BUILD))
    if run is None:
        return out + ["README device ratio hvt pfet / nfet_01v8: not measured"]
    out.append(device_check("README device ratio hvt pfet / nfet_01v8", fig, run["ratio"]))
    return [f for f in out if f]


def ss_faults(text: str, doc: dict) -> list[str]:
    m = SS_RE.search(flat(text))
    if not m:
        return [f"README: no sentence '{SENTENCES['ss']}'"]
    temp, vdd, load, fig = (float(x) for x in m.groups())
    out = []
    if abs(temp - CORNERS[SS_CORNER][1]) > 1e-9 or abs(vdd - VDD) > 1e-9 or abs(load * 1e-15 - LOAD) > 1e-18:
        out.append(f"README ss ratio: condition ss {temp:g} C {vdd:g} V into {load:g} fF is not the bench's ss "
                   f"{CORNERS[SS_CORNER][1]:g} C {VDD:g} V into {LOAD * 1e15:g} fF")
    run = _run_of(doc, Job("ss_ratio", SS_CELL, SS_BUILD))
    if run is None:
        return out + [f"README ss ratio {SS_BUILD} {SS_CELL}: not measured"]
    out.append(ss_check(f"README ss ratio {SS_BUILD} {SS_CELL}", fig, run["ratio"]))
    return [f for f in out if f]


def drive_faults(text: str, doc: dict) -> list[str]:
    m = DRIVE_HEAD_RE.search(flat(text))
    if not m:
        return [f"README: no table '{SENTENCES['drive']}'"]
    out = []
    for group, (dev, regex) in DRIVE_ROWS.items():
        r = regex.search(m.group(1))
        if not r:
            out.append(f"README: no row '{SENTENCES[group]}' in the table '{SENTENCES['drive']}'")
            continue
        for (cell, build), fig in zip(DRIVE_CELLS, (float(x) * 1e-9 for x in r.groups())):
            label = f"README output drive {dev} {build} {cell}"
            run = _run_of(doc, Job("drive", cell, build))
            if run is None:
                out.append(f"{label}: not measured")
                continue
            g = run[group]
            f = drive_check(label, fig, g["current"])
            if f and g.get("one_device"):
                f += (f"; {g['fingers']} fingers of {'/'.join(f'{w:g}' for w in g['widths'])} um {'/'.join(g['model'])}"
                      f"; one device of their total {g['w']:g} um gives {g['one_device'] * 1e9:.4g} nA")
            out.append(f)
    return [f for f in out if f]


def deck_header(deck_text: str) -> str:
    """The comment lines at the top of a deck (before its first element), '*' dropped, white space flattened."""
    head = []
    for line in deck_text.splitlines():
        if not line.startswith("*"):
            break
        head.append(line[1:])
    return flat("\n".join(head))


def level_faults(deck_text: str, doc: dict) -> list[str]:
    m = LEVELS_RE.search(deck_header(deck_text))
    if not m:
        return [f"{DRIVE_DECK.name}: no header '{SENTENCES['levels']}'"]
    out = []
    for (name, cell, level), fig in zip(LEVELS, (float(x) * 1e-3 for x in m.groups())):
        label = f"{DRIVE_DECK.name} level {name} (sleep-lean {cell} {level})"
        run = _run_of(doc, Job("drive", cell, "sleep-lean"))
        if run is None or "levels" not in run:
            out.append(f"{label}: not measured")
            continue
        out.append(level_check(label, fig, run["levels"][level]["peak"]))
    return [f for f in out if f]


def faults(readme_text: str, doc: dict, deck_text: str | None = None) -> list[str]:
    """Every figure of the README sentences (ratio, decap, hold, device ratio, ss ratio, output-drive table) and of
    the levels in docs/benches/output_drive.sp's header (deck_text; read from DRIVE_DECK if None) outside its
    tolerance of the bench's `doc` (signoff_figures.json), a missing sentence, row or header, a condition other
    than the bench's, and a stated limit the bench's figure breaks."""
    if deck_text is None:
        deck_text = DRIVE_DECK.read_text() if DRIVE_DECK.exists() else ""
    return (ratio_faults(readme_text, doc) + decap_faults(readme_text, doc) + hold_faults(readme_text, doc)
            + device_faults(readme_text, doc) + ss_faults(readme_text, doc) + drive_faults(readme_text, doc)
            + level_faults(deck_text, doc))


def main(argv: list[str] | None = None) -> int:
    args = runs.report_bench_args(argv, "python -m ulvbootlabs.libcheck.signoff_figures", __doc__, OUT)
    start = time.monotonic()
    if not args.compare_only:
        jobs = plan()
        print(f"signoff figures: {len(jobs)} runs on {args.j} workers", flush=True)
        run(jobs, args.j)
        print(f"signoff figures: {OUT} in {time.monotonic() - start:.1f} s", flush=True)
    # what tests/test_signoff_figures.py will say (the tests are the gate, not this status)
    bad = faults((ROOT / "README.md").read_text(), json.loads(OUT.read_text()))
    print(f"signoff figures: {len(bad)} README / {DRIVE_DECK.name} figures outside tolerance", *bad, sep="\n  ",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
