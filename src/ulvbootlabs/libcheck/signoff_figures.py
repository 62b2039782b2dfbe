"""Three kinds of README figures of the sign-off and the grader, re-measured on the independent bench.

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
Time: the 9 runs took 8.7-9.0 s of wall time on 2 cores (`taskset -c 4,5 ... -j 2`, three runs); the JSON is the
same byte for byte from run to run.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import BUILD
from ..tech import BUILDS, CORNERS, VDD
from ..verify.models import section
from . import bench, runs, wave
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
# tolerances (module doc) and the README's rounding
TOL_RATIO, ROUND_RATIO = 0.01, 0.005
TOL_CAP, ROUND_CAP = 0.01, 0.05e-15
TOL_HOLD, ROUND_HOLD = 0.005, 0.005
# rough seconds a run takes on one core (order only: the slowest first keeps both workers busy)
COST = {("ratio", "clkbuf_16", "sleep-lean"): 5.1, ("ratio", "clkbuf_16", "fast"): 3.2,
        ("ratio", "inv_16", "sleep-lean"): 3.2, ("ratio", "inv_16", "fast"): 2.8, ("hold", HOLD_CELL, HOLD_BUILD): 3.3}


class FigureError(bench.BenchError):
    pass


@dataclass(frozen=True)
class Job:
    kind: str    # ratio, decap, hold
    cell: str
    build: str

    @property
    def key(self) -> str:
        return f"{self.kind} {self.cell} {self.build}"

    @property
    def folder(self) -> Path:
        return WORK / self.key.replace(" ", "_")

    @property
    def name(self) -> str:
        return f"{BUILDS[self.build]['lib']}__{self.cell}"

    @property
    def spice(self) -> Path:
        return runs.EXT / f"{self.name}.{EXTRACTION}.spice"

    @property
    def cost(self) -> float:
        return COST.get((self.kind, self.cell, self.build), 1.0)


def plan() -> list[Job]:
    """The 6 ratio runs, a decap run per build and the fast boot_ee's hold."""
    return ([Job("ratio", c, b) for b in BUILDS for c in RATIO_CELLS] + [Job("decap", "decap", b) for b in BUILDS]
            + [Job("hold", HOLD_CELL, HOLD_BUILD)])


# ---- (a) rise/fall ratio ------------------------------------------------------------------------------------------
def measure_ratio(job: Job, folder: Path) -> dict:
    d = runs.dut(job.spice, job.name, folder)
    run = bench.transient(d, CORNER, SLEW, [LOAD], PHASE, folder, "ratio", fine_points=FINE_POINTS)
    w, r = run["w"], run["r"]
    t, out = w["time"], w["v(out)"]
    res: dict = {}
    for te in run["edges"][1:]:
        rising = wave.level(t, out, te + PHASE) > wave.level(t, out, te)
        e = wave.edge(t, out, te, te + PHASE, VDD, rising)
        if e is None:
            raise FigureError(f"{job.key}: no output edge after the input edge at {te:g} s ({folder})")
        res["rise" if rising else "fall"] = e["t50"] - (te + r / 2)
    if set(res) != {"rise", "fall"}:
        raise FigureError(f"{job.key}: the output did not rise and fall ({folder})")
    res["ratio"] = res["rise"] / res["fall"]
    return res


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
def _net(node: str) -> str:
    """The net of an R+C extraction's node: Magic names device terminals <net>.t<k> and inner nodes <net>.n<k>."""
    return re.sub(r"\.[tn]\d+$", "", node)


def _fets(spice: Path) -> list[dict]:
    """The transistors of the bench's netlist copy: d, g, s (nodes), kind (n/p) and w (um)."""
    out = []
    for line in spice.read_text().splitlines():
        f = line.split()
        if not f or f[0][0].upper() != "X" or len(f) < 6:
            continue
        model = f[5]
        if "fet" not in model:
            continue
        w = next((float(p.split("=", 1)[1]) for p in f[6:] if p.lower().startswith("w=")), 0.0)
        out.append({"d": f[1], "g": f[2], "s": f[3], "kind": "p" if "pfet" in model else "n", "w": w})
    return out


def boosted_nodes(spice: Path) -> dict[str, str]:
    """vp: the gate of the pfets between Y and VPWR; vn: of the nfets between Y and VGND, the gate net with the most
    width (not a keeper's). Each as the output device's gate terminal first in name order."""
    fets = _fets(spice)
    out = {}
    for label, kind, rail in (("vp", "p", "VPWR"), ("vn", "n", "VGND")):
        width: dict[str, float] = {}
        terms: dict[str, list[str]] = {}
        for f in fets:
            if f["kind"] == kind and {_net(f["d"]), _net(f["s"])} == {"Y", rail}:
                g = _net(f["g"])
                width[g] = width.get(g, 0.0) + f["w"]
                terms.setdefault(g, []).append(f["g"])
        if not width:
            raise FigureError(f"no {kind}fet between Y and {rail} in {spice}")
        net = max(sorted(width), key=lambda n: width[n])
        out[label] = sorted(terms[net])[0]
    return out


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


MEASURE = {"ratio": measure_ratio, "decap": measure_decap, "hold": measure_hold}


def measure(job: Job, folder: Path | None = None) -> dict:
    """One run of the bench for one job (SI units): "ratio": rise, fall (50 %-50 % delays, s) and ratio = rise /
    fall; "decap": c (F; c_up, c_down the two steps); "hold": vp / vn {peak, held (V), t_peak (s), kept}."""
    return MEASURE[job.kind](job, folder or job.folder)


def _one(job: Job) -> tuple[str, dict, float]:
    start = time.monotonic()
    return job.key, measure(job), time.monotonic() - start


def conditions() -> dict:
    return {"extraction": EXTRACTION, "corner": CORNER, "vdd": VDD, "load": LOAD, "slew": SLEW, "phase": PHASE,
            "fine_points": FINE_POINTS, "decap_dv": DECAP_DV, "decap_ramp": DECAP_RAMP,
            "decap_settle": DECAP_SETTLE, "t_hold": T_HOLD, "hold_load": N_SEG * SEG_C, "peak_span": PEAK_SPAN,
            "peak_points": PEAK_POINTS}


def run(jobs: list[Job], workers: int, out: Path = OUT) -> dict:
    """Every job in a pool of `workers` (one ngspice each, each job in its own folder); saves `out` with the
    conditions, sorted and rounded (runs._fmt), so the file reads the same from run to run."""
    results, failed = {}, []
    order = sorted(jobs, key=lambda j: (-j.cost, j.key))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(_one, j): j for j in order}
        for n, fut in enumerate(as_completed(futs), 1):
            j = futs[fut]
            try:
                key, res, secs = fut.result()
            except bench.BenchError as e:
                failed.append(f"{j.key}: {e}")
                print(f"[{n}/{len(jobs)}] {j.key} FAILED: {e}", flush=True)
                continue
            results[key] = res
            print(f"[{n}/{len(jobs)}] {key}: {_short(j.kind, res)} ({secs:.1f} s)", flush=True)
    doc = {"conditions": conditions(), "runs": results}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(runs._fmt(doc), indent=1, sort_keys=True) + "\n")
    if failed:
        raise bench.BenchError("signoff figure runs failed:\n" + "\n".join(failed))
    return doc


def _short(kind: str, res: dict) -> str:
    if kind == "ratio":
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
    rf"Both lab references score 100/100 \(hold included: fast boot_ee vp keeps {NUM} % of its boost after {NUM} "
    rf"us, vn {NUM} %\)")
SENTENCES = {"ratio": "Post-extraction rise/fall ratio into ... fF at ... V tt ...",
             "decap": "| decap | ... | stated ... fF (fast) / ... fF (sleep-lean) at ... V, checked +-... % ... "
                      "(tt: ...)",
             "hold": "Both lab references score 100/100 (hold included: fast boot_ee vp keeps ... % ...)"}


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
        out.append(check(label, fig, run["ratio"], TOL_RATIO, ROUND_RATIO))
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
        out.append(check(f"{label} tt", fig * 1e-15, c, TOL_CAP, ROUND_CAP, 1e-15))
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
        out.append(check(f"README hold {HOLD_BUILD} {HOLD_CELL} {label} kept", fig / 100, run[label]["kept"],
                         TOL_HOLD, ROUND_HOLD, 0.01, relative=False))
    return [f for f in out if f]


def faults(readme_text: str, doc: dict) -> list[str]:
    """Every figure of the three README sentences outside its tolerance of the bench's `doc` (signoff_figures.json),
    a missing sentence, a condition other than the bench's, and a stated limit the bench's figure breaks."""
    return ratio_faults(readme_text, doc) + decap_faults(readme_text, doc) + hold_faults(readme_text, doc)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ulvbootlabs.libcheck.signoff_figures",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2, help="worker processes (one ngspice each)")
    ap.add_argument("--compare-only", action="store_true", help=f"compare the README with {OUT.name}; no runs")
    args = ap.parse_args(argv)
    start = time.monotonic()
    if not args.compare_only:
        jobs = plan()
        print(f"signoff figures: {len(jobs)} runs on {args.j} workers", flush=True)
        run(jobs, args.j)
        print(f"signoff figures: {OUT} in {time.monotonic() - start:.1f} s", flush=True)
    from .. import ROOT  # what tests/test_signoff_figures.py will say (the tests are the gate, not this status)
    bad = faults((ROOT / "README.md").read_text(), json.loads(OUT.read_text()))
    print(f"signoff figures: {len(bad)} README figures outside tolerance", *bad, sep="\n  ", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
