"""The boosted nodes' depth against the statement's mark, re-measured on the independent bench.

python -m ulvbootlabs.libcheck.boost_depth -j N   ->  build/libcheck/boost_depth.json, and prints the README's table
(tests/test_boost_depth.py; faults(readme_text, doc) compares the README's depth table with it; verdicts(doc) judges
every driver, build and side against the mark, recorded by the views stage)

The mark (requirement 4 of the statement; labs/lab3 and lab4 rubric.json `depth__error` <= 0.1, bench.corners.depth
= tt only; grader/checks.py depth_verdict): for each lab driver (boot_conv, lab 3; boot_ee, lab 4), each build (fast,
sleep-lean) and each boosted side, error = |measured excursion beyond the rail - VDD Cb/(Cb+Cpar)| / (VDD Cb/(Cb+Cpar)),
- sides: vp, the output pfets' gate (boot_conv's v1p), pushed below ground on the input's rise; vn, the output
  nfets' gate (boot_conv's v1n), pushed above VDD on the input's fall;
- measured: the node's peak (vp's minimum, vn's maximum) over the 1 ms phase after the edge, on the R+C extraction
  (build/ext/<name>.rc.spice) driving 4 met4 segments, tt 25 C, 0.45 V, 10 ns input edges after a preamble edge
  (grader/ladder.run_bench, the copy driving 4 segments);
- Cb: the MOS coupling capacitor alone (the device between x and the group, as extracted, its charge from the kit's
  model), large-signal: the charge it moves on the group side over the change of its own voltage between the
  precharged state and the group's charge-balance level below; Cpar: the rest of the group's capacitance at that
  level, incremental (dQ_par/dV, every other device terminal on the group's nets and every extracted capacitor).
- beside it, the charge-balance level (grader/boost.py): the switches join a group of nodes (boot_ee vp, vneg1,
  vneg2 on the rise, vn, vpos1, vpos2 on the fall; boot_conv v1p, v2p / v1n, v2n), each precharged to a rail, while
  the kick node x swings the coupling capacitor's other plate; with the input, x and the output at their new levels,
  the group's common voltage V at which the charge on every device terminal and extracted capacitor of the group
  equals that of the precharged state. The peaks sit near it; VDD Cb/(Cb+Cpar) assumes every part of the group
  starts at the one rail with linear capacitors, which the drawn drivers do not (their groups join nodes precharged
  to opposite rails), so they reach 0.25-0.52 of it: the README says so, and each side that misses the mark is a row
  of unmet.toml.

The bench here shares no code with grader/ or verify/ beyond the kit's model section (verify.models.section) and
the ngspice runner under bench._run, as every libcheck module:
- nodes, from the extraction alone (the bench's sorted copy, runs.dut): x is the net the input inverter drives (the
  drain of a pfet from VPWR and of an nfet from VGND, both gated by A) that is a plate of a MOS capacitor (a fet
  whose source and drain are one net); vp and vn as signoff_figures.boosted_nodes (the gate of the output pfets /
  of the widest output nfets, at the output device's gate terminal first in name order); vp's group is every net
  reached from vp through nfets gated by A (on once A has risen), vn's through pfets gated by A (on once A has
  fallen); the side's coupling device is the one MOS capacitor between x and the group. Each group node's
  precharge and x's swing are read off the bench's own driver transient (just before the edge; x at 95 % of the
  phase) and snapped to the rail they sit at (within PRECHARGE_TOL, else the run fails; all are within 1.1 mV), as
  is Y's final level; the grader takes the same rails from the rubric.
- measured peak: the driver transient of signoff_figures part (c) for every driver and build: the same netlist,
  phases, edges and corner on deck.deck with the load lumped (4 x ladders.SEG_C), the bench's coarse grid plus
  PEAK_PER_DECADE geometric breakpoints from PEAK_FIRST after each edge to the phase's end (the peaks come 0.9 us
  to 67 us after their edges); the peak is the extreme ngspice time point over the phase.
- expected level: the charge the coupling device moves against the charge the rest of the group takes. One deck
  per side: the cell with the group's nodes, x, A and Y forced by sources (every other node free), the coupling
  device in place with its group-side terminals behind 0 V sources; supplies and sources ramp up from 0 and settle
  (T_SETTLE) in the precharged state; A, x and Y move to their final levels over T_MOVE (the bench's 10 ns edge)
  with the group held; T_HOLD after the move's start every group node ramps to the rail (T_JOIN), then the common
  voltage sweeps to the far side of it (-VDD / 2 VDD, T_SWEEP, SWEEP_POINTS breakpoints). The charges since the
  move's start are integrals of the source currents (less the precharged state's steady current): Q_cb(V) into the
  coupling device's group side, Q_par(V) = the group sources' total less Q_cb. The expected level is the V at which
  Q_cb + Q_par = 0 (linear interpolation between time points). Cb (Q_cb over the change of the device's voltage,
  group side minus kick side), Cpar (dQ_par/dV over +-CPAR_SPAN) and the textbook VDD*Cb/(Cb+Cpar) are saved beside
  it. Equivalence with the grader's definition: the total is the group's charge on every terminal and extracted
  capacitor (the 0 V sources change nothing), and the model charges are functions of the terminal voltages, so the
  change is the same along the bench's path as along the grader's, PROVIDED the path is quasi-static: the R+C
  extraction's resistances (VGND's tap path to the capacitors' bodies up to 8.2 kohm, the coupling gates' poly) must
  carry no charging current when the charges are read. The bench's ramps (10-200 ns) are, and so are the grader's
  (moves of 100 ns, a 200 ns sweep; at 1-2 ns they moved its level by up to 9 mV). The group must also join before leakage through the
  off devices around it moves charge in: the same deck is run a second time joined T_HOLD_LATE after the move; the
  two errors' difference is the entry's `spread`, the definition's own resolution (fast boot_ee's vp moves most:
  its MP2 stack's inner node shares charge with vp through an off pfet). Leakage over the deck otherwise: pA x 0.3 us against charges of ~5 fC.

Tolerances of the README's table against the bench (TOL): 1 % of each figure (peak, Cb, Cpar, VDD Cb/(Cb+Cpar),
charge balance) and 0.01 of the ratio, plus the README's rounding; the bench is deterministic (the JSON is the same
byte for byte from run to run), so the table is the bench's own figures, and a factor of 2, the two sides swapped
(their Cb differ by 28 % or more) or another driver's row is caught. The grader's own figures are
compared with this bench in tests/test_grader.py (the references' depth items).
"""
from __future__ import annotations

import json
import operator
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import BUILD, ROOT
from ..tech import BUILDS, CORNERS, VDD
from ..verify.models import section
from . import bench, netlist, runs, wave
from . import deck as dk
from .ladders import SEG_C
from .signoff_figures import boosted_nodes

OUT = BUILD / "libcheck" / "boost_depth.json"
WORK = BUILD / "libcheck" / "boost_depth"
CORNER = "tt"                     # rubric bench.corners.depth (lab 3 and lab 4): tt only
EXTRACTION = "rc"                 # build/ext/<lib>__<cell>.rc.spice: the netlist the grader benches
DRIVERS = ("boot_conv", "boot_ee")
SIDES = ("vp", "vn")              # vp: below ground on the input's rise; vn: above VDD on the input's fall
# driver transient (signoff_figures part (c))
SLEW = 8e-9                       # 10-90 % of the 10 ns (0-100 %) input edge
PHASE = 1e-3                      # s each input level is held at tt
N_SEG = 4                         # the probed copy drives 4 segments
PEAK_FIRST = 1e-9                 # s after each edge: the first of the fine grid's breakpoints
PEAK_PER_DECADE = 100             # ... geometric to the phase's end (2.3 % of the time apart)
PEAK_LAST = 2e-4                  # s: a peak later than this after its edge is an error (peaks: 0.9 to 67 us)
PRECHARGE_TOL = 0.01              # V: a group node must sit this close to a rail before its edge
# charge balance deck
T_SUPPLY = 1e-6                   # s: supplies and forced nodes ramp up from 0
T_SETTLE = 1e-4                   # s: the move starts here (free nodes settled in the precharged state)
T_MOVE = 1e-8                     # s: A, x and Y move to their final levels (the bench's 10 ns input edge)
T_HOLD = 1e-7                     # s after the move's start before the group joins
T_HOLD_LATE = 1e-6                # s: the same, joined late (the spread between the two: the definition's resolution)
T_JOIN = 1e-7                     # s: each group node ramps from its precharge to the rail
T_SWEEP = 2e-7                    # s: the common voltage sweeps from the rail to the far side
SWEEP_POINTS = 300                # uniform breakpoints over the sweep (1.5 mV apart)
MOVE_POINTS = 50                  # uniform breakpoints over the move and over the join
CPAR_SPAN = 0.01                  # V either side of the expected level for the fit of dQ_par/dV
COST = {("boot_ee", "fast"): 4.0, ("boot_ee", "sleep-lean"): 3.5, ("boot_conv", "fast"): 3.0,
        ("boot_conv", "sleep-lean"): 3.0}
RUBRICS = {"boot_conv": ROOT / "labs" / "lab3" / "rubric.json", "boot_ee": ROOT / "labs" / "lab4" / "rubric.json"}


class DepthError(bench.BenchError):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    build: str

    @property
    def key(self) -> str:
        return f"{self.cell} {self.build}"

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
        return COST.get((self.cell, self.build), 1.0)


def plan() -> list[Job]:
    """Every driver and build (each job: one driver transient and a charge-balance deck per side)."""
    return [Job(c, b) for c in DRIVERS for b in BUILDS]


# ---- the netlist: x, the groups, the coupling devices -----------------------------------------------------------
SUPPLY = {"VPWR", "VGND", "VPB", "VNB"}


def _terminals(devs: list[netlist.Fet], n: str) -> list[str]:
    return sorted({t for f in devs for t in (f.d, f.g, f.s) if netlist.net(t) == n})


def topology(spice: Path) -> dict:
    """x, and per side: the probe node, the group (net -> forced node), the coupling device and its group side."""
    devs = netlist.fets(spice.read_text().splitlines())
    inv_p = {netlist.net(f.d) if netlist.net(f.s) == "VPWR" else netlist.net(f.s) for f in devs
             if f.kind == "p" and netlist.net(f.g) == "A" and "VPWR" in (netlist.net(f.d), netlist.net(f.s))}
    inv_n = {netlist.net(f.d) if netlist.net(f.s) == "VGND" else netlist.net(f.s) for f in devs
             if f.kind == "n" and netlist.net(f.g) == "A" and "VGND" in (netlist.net(f.d), netlist.net(f.s))}
    caps = [f for f in devs if netlist.net(f.d) == netlist.net(f.s) and netlist.net(f.d) not in SUPPLY]
    plates = {netlist.net(f.g) for f in caps} | {netlist.net(f.d) for f in caps}
    xs = sorted((inv_p & inv_n & plates) - {"Y"})
    if len(xs) != 1:
        raise DepthError(f"no single kick node (inverter from A onto a capacitor plate) in {spice}: {xs}")
    x = xs[0]
    probes = boosted_nodes(spice)
    out: dict = {"x": _terminals(devs, x)[0], "x_net": x, "sides": {}}
    for side, kind in (("vp", "n"), ("vn", "p")):
        start = netlist.net(probes[side])
        group, todo = [start], [start]
        while todo:
            cur = todo.pop()
            for f in devs:
                if f.kind != kind or netlist.net(f.g) != "A" or cur not in (netlist.net(f.d), netlist.net(f.s)):
                    continue
                other = netlist.net(f.s) if netlist.net(f.d) == cur else netlist.net(f.d)
                if other not in SUPPLY and other not in group and other not in ("A", "Y"):
                    group.append(other)
                    todo.append(other)
        cps = [f for f in caps if (netlist.net(f.g) == x and netlist.net(f.d) in group) or (netlist.net(f.d) == x and netlist.net(f.g) in group)]
        if len(cps) != 1:
            raise DepthError(f"{side}: want one coupling device between {x} and the group {group}, found "
                             f"{[f.name for f in cps]} ({spice})")
        cb = cps[0]
        gside = "channel" if netlist.net(cb.g) == x else "gate"
        forced = {n: (probes[side] if n == start else _terminals(devs, n)[0]) for n in group}
        out["sides"][side] = {"probe": probes[side], "group": forced, "cap": cb.name, "cap_side": gside,
                              "cap_net": netlist.net(cb.d) if gside == "channel" else netlist.net(cb.g),
                              "edge": "rise" if kind == "n" else "fall", "rail": 0.0 if side == "vp" else VDD}
    return out


# ---- the driver transient: peaks and the precharged levels -------------------------------------------------------
def _snap(v: float, what: str) -> float:
    r = 0.0 if abs(v) < abs(v - VDD) else VDD
    if abs(v - r) > PRECHARGE_TOL:
        raise DepthError(f"{what} is at {v * 1000:.1f} mV, not within {PRECHARGE_TOL * 1000:g} mV of a rail")
    return r


def transient(d: dk.Dut, topo: dict, folder: Path) -> dict:
    """The driver transient (module doc): per side its peak and when, the group's levels just before the edge
    (measured and snapped to their rails), x's swing and Y's final level."""
    models = section(CORNERS[CORNER][0], folder)
    r, ph = dk.ramp(SLEW), PHASE
    edges = [ph, 2 * ph, 3 * ph]        # preamble fall, rise (vp boosted), fall (vn boosted)
    stim = dk.input_wave(ph * dk.SUPPLY_RAMP, edges, r)
    grid = bench._coarse_grid(ph, r, edges, 1)
    for te in edges[1:]:
        grid += dk.geometric(te, PEAK_FIRST, ph, PEAK_PER_DECADE)
    nodes = sorted({topo["x"]} | {n for s in topo["sides"].values() for n in s["group"].values()})
    probes = ["v(in)", "v(out)"] + [f"v(xdut.{n})" for n in nodes]
    text = dk.deck(d, CORNER, models, 4 * ph, ph * dk.SUPPLY_RAMP, stim, [N_SEG * SEG_C], grid, "peak.txt", probes)
    w = bench._run(text, folder, "peak")
    t = w["time"]
    res: dict = {}
    for side, te in (("vp", 2 * ph), ("vn", 3 * ph)):
        s = topo["sides"][side]
        v = w[f"v(xdut.{s['probe']})".lower()]
        m = (t >= te) & (t <= te + ph)
        k = int(np.argmin(v[m]) if side == "vp" else np.argmax(v[m]))
        peak, t_peak = float(v[m][k]), float(t[m][k]) - te
        peak_in_time(side, t_peak)
        pre = {g: wave.level(t, w[f"v(xdut.{n})".lower()], te) for g, n in s["group"].items()}
        xv = w[f"v(xdut.{topo['x']})".lower()]
        x0, x1 = wave.level(t, xv, te), wave.level(t, xv, te + 0.95 * ph)
        y1 = wave.level(t, w["v(out)"], te + 0.95 * ph)
        res[side] = {"peak": peak, "t_peak": t_peak, "pre": pre, "x": [x0, x1], "y_end": y1,
                     "precharge": {g: _snap(v0, f"{side} group node {g} before its edge") for g, v0 in pre.items()},
                     "kick": [_snap(x0, "x before the edge"), _snap(x1, "x after the edge")],
                     "y_final": _snap(y1, "Y after the edge")}
    return res


def peak_in_time(side: str, t_peak: float) -> None:
    """A side's peak `t_peak` s after its edge must come within PEAK_LAST of it (else the run fails: DepthError)."""
    if t_peak > PEAK_LAST:
        raise DepthError(f"{side} peaks {t_peak:.3g} s after its edge, later than {PEAK_LAST:g} s")


# ---- the charge balance -------------------------------------------------------------------------------------------
def charge_deck(spice: Path, name: str, topo: dict, side: str, lv: dict, models: Path, folder: Path,
                hold: float | None = None, tag: str = "") -> tuple:
    """The deck of one side's charge balance (module doc); returns (text, times, group sources, sense sources)."""
    s = topo["sides"][side]
    ports, body = netlist.cut(spice.read_text(), name)
    forced = {f"fg_{g}": n for g, n in s["group"].items()}
    forced["fk"] = topo["x"]
    cells = []
    for e in body:
        f = e.split()
        if f[0] != s["cap"]:
            cells.append(e)
            continue
        # the coupling device in place, its group-side terminal(s) behind 0 V sources (the charge it moves)
        pins = (1, 3) if s["cap_side"] == "channel" else (2,)
        for k in pins:
            cells.append(f"Vcb{k} {f[k]} cbsense{k} 0")
            f[k] = f"cbsense{k}"
        cells.append(" ".join(f))
    sub = folder / f"{name}.{side}.forced.spice"
    sub.write_text(f"* {name}, forced nodes as ports, {s['cap']} sensed (ulvbootlabs.libcheck.boost_depth)\n"
                   + netlist.canonical(name, ports + list(forced.values()), cells))
    # canonical renames elements in sorted order: the sense sources keep a unique text (their node cbsense<k>)
    names = {}
    for line in sub.read_text().splitlines():
        f = line.split()
        if len(f) >= 3 and f[0][0] == "V" and f[2].startswith("cbsense"):
            names[f[2]] = f[0]
    sense = [f"i(v.xdut.{names[f'cbsense{k}'].lower()})" for k in ((1, 3) if s["cap_side"] == "channel" else (2,))]
    rise = s["edge"] == "rise"
    a0, a1 = (0.0, VDD) if rise else (VDD, 0.0)
    y1 = lv["y_final"]
    y0 = VDD - y1
    k0, k1 = lv["kick"]
    rail = s["rail"]
    far = rail - VDD if rail == 0.0 else rail + VDD
    t1 = T_SETTLE
    t2 = t1 + (T_HOLD if hold is None else hold)
    t3 = t2 + T_JOIN
    t4 = t3 + T_SWEEP

    def moving(v0: float, v1: float) -> list[tuple[float, float]]:
        return [(0.0, 0.0), (T_SUPPLY, v0), (t1, v0), (t1 + T_MOVE, v1)]

    def group_wave(v0: float) -> list[tuple[float, float]]:
        return [(0.0, 0.0), (T_SUPPLY, v0), (t2, v0), (t3, rail), (t4, far)]

    conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "A": "a", "Y": "y"}
    conn.update({n: f for f, n in forced.items()})
    _, temp = CORNERS[CORNER]
    lines = [f"* ulvbootlabs.libcheck.boost_depth charge balance {name} {side}", f".include {models}",
             f".include {sub}", f".temp {temp:g}", dk.OPTIONS,
             dk.pwl("Vsup", "vpwr", [(0.0, 0.0), (T_SUPPLY, VDD)]), dk.pwl("Va", "a", moving(a0, a1)),
             dk.pwl("Vy", "y", moving(y0, y1)), dk.pwl("Vk", "fk", moving(k0, k1))]
    for g in s["group"]:
        lines.append(dk.pwl(f"Vg_{g}", f"fg_{g}", group_wave(lv["precharge"][g])))
    lines.append(f"Xdut {' '.join(conn.get(p, p) for p in ports + list(forced.values()))} {name}")
    grid = dk.geometric(0.0, 1e-3 * T_SUPPLY, T_SUPPLY) + dk.geometric(T_SUPPLY, 1e-2 * T_SUPPLY, t1)
    grid += dk.uniform(t1 - 0.1 * T_SUPPLY, t1, 20) + dk.uniform(t1, t1 + T_MOVE, MOVE_POINTS)
    grid += dk.geometric(t1, T_MOVE, t2 - t1) + dk.uniform(t2, t3, MOVE_POINTS) + dk.uniform(t3, t4, SWEEP_POINTS)
    src = [f"i(vg_{g})" for g in s["group"]]
    probes = ["v(fg_" + next(iter(s["group"])) + ")"] + src + sense
    lines += [dk.breakpoints(grid, t4), f".tran {t4 / 1000:.6e} {t4:.6e} 0 {T_SUPPLY / 20:.6e} uic", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata charge_{side}{tag}.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", (t1, t2, t3, t4), src, sense


def balance(spice: Path, name: str, topo: dict, side: str, lv: dict, folder: Path, hold: float | None = None,
            tag: str = "") -> dict:
    """The expected level of one side (module doc), the group joined `hold` s after the move's start: V where
    Q_cb + Q_par = 0 on the sweep; Cb, Cpar, textbook."""
    models = section(CORNERS[CORNER][0], folder)
    text, (t1, t2, t3, t4), src, sense = charge_deck(spice, name, topo, side, lv, models, folder, hold, tag)
    w = bench._run(text, folder, f"charge_{side}{tag}")
    t = w["time"]
    s = topo["sides"][side]
    m = t >= t1

    def charge(i: np.ndarray) -> np.ndarray:
        """Charge delivered since t1 (the move's start) by a current, less the precharged state's steady one."""
        base = wave.mean(t, i, t1 - 0.1 * T_SUPPLY, t1)
        q = np.zeros_like(t)
        yy = (i - base)[m]
        q[m] = np.concatenate(([0.0], np.cumsum(np.diff(t[m]) * (yy[1:] + yy[:-1]) / 2)))
        return q

    q_tot = charge(-sum(w[c] for c in src))          # into the group from its sources
    q_cb = charge(sum(w[c] for c in sense))          # into the coupling device's group side
    q_par = q_tot - q_cb
    sw = (t >= t3) & (t <= t4)
    v = w[f"v(fg_{next(iter(s['group']))})".lower()][sw]
    q = q_tot[sw]
    idx = np.nonzero((q[:-1] > 0) != (q[1:] > 0))[0]
    if len(idx) != 1:
        raise DepthError(f"{side}: the group's charge balances {len(idx)} times on the sweep (want once)")
    k = int(idx[0])
    frac = q[k] / (q[k] - q[k + 1]) if q[k] != q[k + 1] else 0.0
    vstar = float(v[k] + frac * (v[k + 1] - v[k]))
    up = v[-1] > v[0]
    at = (lambda y: float(np.interp(vstar, v, y))) if up else (lambda y: float(np.interp(-vstar, -v, y)))
    qcb = at(q_cb[sw])
    k0, k1 = lv["kick"]
    v0 = lv["precharge"][s["cap_net"]]
    dvc = (vstar - k1) - (v0 - k0)                     # the device's voltage change, group side minus kick side
    cb = abs(qcb / dvc) if dvc else 0.0
    near = np.abs(v - vstar) <= CPAR_SPAN
    cpar = abs(float(np.polyfit(v[near], q_par[sw][near], 1)[0]))
    rail = s["rail"]
    xe = (rail - vstar) if rail == 0.0 else (vstar - rail)
    return {"expected": vstar, "xe": xe, "cb": cb, "cpar": cpar, "naive": VDD * cb / (cb + cpar), "q_cb": qcb}


# ---- one job -----------------------------------------------------------------------------------------------------
def measure(job: Job, folder: Path | None = None) -> dict:
    """One driver and build (SI units): per side (vp, vn) the measured peak, its time after the edge and its
    excursion beyond the rail (xm), the expected level and excursion from the charge balance (expected, xe),
    error = |xm - xe| / xe, Cb, Cpar, the textbook excursion (naive), the same joined late (expected_late,
    error_late) and spread = |error_late - error|, the group (extraction net names) with each node's precharge,
    the coupling device, and x's swing. The job's own folder is emptied first."""
    if folder is None:
        shutil.rmtree(job.folder, ignore_errors=True)
    folder = (folder or job.folder).resolve()
    d = runs.dut(job.spice, job.name, folder)
    topo = topology(d.spice)
    lv = transient(d, topo, folder)
    res: dict = {"x": topo["x"]}
    for side in SIDES:
        s, m = topo["sides"][side], lv[side]
        b = balance(d.spice, job.name, topo, side, m, folder)
        late = balance(d.spice, job.name, topo, side, m, folder, T_HOLD_LATE, "_late")
        rail = s["rail"]
        xm = (rail - m["peak"]) if rail == 0.0 else (m["peak"] - rail)
        if min(b["xe"], late["xe"], b["naive"], late["naive"]) <= 0:
            raise DepthError(f"{job.key} {side}: the charge balance gives no boost ({b['expected']:.4g} V)")
        err, err_late = abs(xm - b["naive"]) / b["naive"], abs(xm - late["naive"]) / late["naive"]
        berr, berr_late = abs(xm - b["xe"]) / b["xe"], abs(xm - late["xe"]) / late["xe"]
        res[side] = {"probe": s["probe"], "group": {g: m["precharge"][g] for g in s["group"]},
                     "coupling": s["cap"], "coupling_side": s["cap_side"], "kick": m["kick"], "edge": s["edge"],
                     "precharge_measured": m["pre"], "x_measured": m["x"],
                     "rail": rail, "peak": m["peak"], "t_peak": m["t_peak"], "xm": xm, **b,
                     "ratio": xm / b["naive"], "error": err, "naive_late": late["naive"], "error_late": err_late,
                     "spread": abs(err_late - err), "balance_error": berr, "expected_late": late["expected"],
                     "balance_error_late": berr_late}
    return res


def _one(job: Job) -> tuple[str, dict, float]:
    start = time.monotonic()
    return job.key, measure(job), time.monotonic() - start


def conditions() -> dict:
    return {"extraction": EXTRACTION, "corner": CORNER, "vdd": VDD, "slew": SLEW, "phase": PHASE,
            "load": N_SEG * SEG_C, "peak_first": PEAK_FIRST, "peak_per_decade": PEAK_PER_DECADE,
            "t_settle": T_SETTLE, "t_move": T_MOVE, "t_hold": T_HOLD, "t_hold_late": T_HOLD_LATE, "t_join": T_JOIN,
            "t_sweep": T_SWEEP, "sweep_points": SWEEP_POINTS, "move_points": MOVE_POINTS}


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
            print(f"[{n}/{len(jobs)}] {key}: {_short(res)} ({secs:.1f} s)", flush=True)
    doc = {"conditions": conditions(), "runs": results}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(runs._fmt(doc), indent=1, sort_keys=True) + "\n")
    if failed:
        raise bench.BenchError("boost depth runs failed:\n" + "\n".join(failed))
    return doc


def _short(res: dict) -> str:
    return ", ".join(f"{s} {res[s]['xm'] * 1e3:.2f} mV against VDD*Cb/(Cb+Cpar) {res[s]['naive'] * 1e3:.2f} mV "
                     f"({res[s]['ratio']:.2f} of it; charge balance {res[s]['xe'] * 1e3:.2f} mV)" for s in SIDES)


# ---- the mark and the README against the bench -------------------------------------------------------------------
NUM = r"(-?[0-9]+(?:\.[0-9]+)?)"
ROW_RE = re.compile(rf"^\| (\S+) \| (\S+) \| (\S+) \| {NUM} \| {NUM} \| {NUM} \| {NUM} \| {NUM} \| {NUM} \|\s*$", re.M)
HEADING = "Depth against the statement's mark"
COLUMNS = ("peak", "cb", "cpar", "textbook", "ratio", "balance")   # the README table's figure columns, in order
# per column: (relative tolerance, absolute tolerance, the README's rounding, scale from SI to the printed unit)
TOL = {"peak": (0.01, 0.0, 0.05, 1e3), "cb": (0.01, 0.0, 0.05, 1e15), "cpar": (0.01, 0.0, 0.05, 1e15),
       "textbook": (0.01, 0.0, 0.05, 1e3), "ratio": (0.0, 0.01, 0.005, 1.0), "balance": (0.01, 0.0, 0.05, 1e3)}
ALIAS = {"v1p": "vp", "v1n": "vn"}   # boot_conv's schematic names of its boosted gates
CMD = "build/venv/bin/python -m ulvbootlabs.libcheck.boost_depth -j 2"


def figures(res: dict) -> dict[str, float]:
    """One side's figures as the README table prints them (SI units; the ratio is a plain number)."""
    return {"peak": res["xm"], "cb": res["cb"], "cpar": res["cpar"], "textbook": res["naive"], "ratio": res["ratio"],
            "balance": res["xe"]}


def entries(doc: dict) -> dict[tuple[str, str, str], tuple[float, float]]:
    """(cell, build, side) -> (|peak - VDD Cb/(Cb+Cpar)| / VDD Cb/(Cb+Cpar) on the bench, its spread between an
    early and a late join), every run."""
    out = {}
    for key, res in doc.get("runs", {}).items():
        cell, build = key.split(" ", 1)
        for side in SIDES:
            if side in res:
                out[(cell, build, side)] = (res[side]["error"], res[side]["spread"])
    return out


def mark(cell: str) -> float:
    """The rubric's depth mark (fraction) of the lab whose reference the driver is."""
    return float(json.loads(RUBRICS[cell].read_text())["metrics"]["depth__error"]["value"])


COMPARE = {"<=": operator.le, ">=": operator.ge, "==": operator.eq, "<": operator.lt, ">": operator.gt}


def meets_mark(cell: str, err: float) -> bool:
    """A side's error (|peak / VDD*Cb/(Cb+Cpar) - 1|) against the rubric's depth mark, with the rubric's own
    comparison (`compare`) of the lab whose reference the driver is."""
    m = json.loads(RUBRICS[cell].read_text())["metrics"]["depth__error"]
    return COMPARE[m["compare"]](err, float(m["value"]))


def probe_name(cell: str, side: str) -> str:
    """The rubric's name of a side's boosted node (boot_conv: v1p / v1n)."""
    spec = json.loads(RUBRICS[cell].read_text())["boost"]["neg" if side == "vp" else "pos"]
    return spec["probe"]


def check_name(cell: str, side: str) -> str:
    return f"{probe_name(cell, side)} depth within {mark(cell) * 100:g} % of VDD*Cb/(Cb+Cpar)"


def verdicts(doc: dict) -> dict[tuple[str, str, str], tuple[bool, str]]:
    """The statement's depth mark on every driver, build and side of the bench's `doc`: the peak beyond the rail
    within the rubric's mark of VDD*Cb/(Cb+Cpar), either way (the recorded views checks)."""
    out = {}
    for key, res in sorted(doc.get("runs", {}).items()):
        cell, build = key.split(" ", 1)
        for side in SIDES:
            r = res.get(side)
            if r is None:
                continue
            ratio = r["xm"] / r["naive"] if r["naive"] > 0 else float("inf")
            err = abs(ratio - 1.0)
            out[(cell, build, side)] = (meets_mark(cell, err), f"{probe_name(cell, side)} {r['xm'] * 1e3:.1f} mV beyond the "
                                        f"rail against VDD*Cb/(Cb+Cpar) {r['naive'] * 1e3:.1f} mV (Cb {r['cb'] * 1e15:.1f}"
                                        f" fF, Cpar {r['cpar'] * 1e15:.1f} fF): {ratio:.2f} of it, "
                                        f"{err * 100:.1f} % off (mark {mark(cell) * 100:g} %)")
    return out


def readme_rows(text: str) -> dict[tuple[str, str, str], dict[str, float]] | str:
    """The README's depth table (the first table after HEADING): (cell, build, side) -> printed figures; a string says
    what is wrong with the table itself."""
    at = text.find(HEADING)
    if at < 0:
        return f"README: no section '{HEADING}'"
    start = text.find("\n|", at)
    end = text.find("\n\n", start) if start >= 0 else -1
    block = text[start:end if end >= 0 else len(text)] if start >= 0 else ""
    out: dict = {}
    for m in ROW_RE.finditer(block):
        cell, build, side = m.group(1), m.group(2), ALIAS.get(m.group(3), m.group(3))
        key = (cell, build, side)
        if key in out:
            return f"README depth table: {cell} {build} {side} twice"
        out[key] = {c: float(m.group(4 + k)) for k, c in enumerate(COLUMNS)}
    return out or f"README: no depth table under '{HEADING}'"


def row_text(cell: str, build: str, side: str, f: dict[str, float]) -> str:
    """One row of the README table from SI figures (what the README holds)."""
    v = {c: f[c] * TOL[c][3] for c in COLUMNS}
    return (f"| {cell} | {build} | {probe_name(cell, side)} | {v['peak']:.1f} | {v['cb']:.1f} | {v['cpar']:.1f} | "
            f"{v['textbook']:.1f} | {v['ratio']:.2f} | {v['balance']:.1f} |")


def figure_slack(col: str, want: float) -> float:
    """The difference a README figure of column `col` may have from the bench's `want` (both in the printed unit):
    TOL[col]'s relative and absolute tolerance plus the README's rounding."""
    rel, ab, rnd, _ = TOL[col]
    return rel * abs(want) + ab + rnd


def figure_agrees(col: str, printed: float, want: float) -> bool:
    """A README figure of column `col` agrees with the bench's `want` (both in the printed unit): figure_slack."""
    return not abs(printed - want) > figure_slack(col, want)


def faults(readme_text: str, doc: dict) -> list[str]:
    """What the README's depth table says that the bench's `doc` (boost_depth.json) does not: no table, a run or a
    side missing from doc or from the table, a row that is no driver, build and side, every figure outside its
    tolerance plus the README's rounding, and the sentences summing it up (summary_faults)."""
    got = readme_rows(readme_text)
    if isinstance(got, str):
        return [got]
    out = []
    missing = [f"{c} {b}" for c in DRIVERS for b in BUILDS if any(f"{c} {b}" not in doc.get("runs", {}) or
                                                                  s not in doc["runs"][f"{c} {b}"] for s in SIDES)]
    if missing:
        out.append(f"boost depth: not measured: {', '.join(missing)} (run {CMD})")
    for c in DRIVERS:
        for b in BUILDS:
            for s in SIDES:
                if (c, b, s) not in got:
                    out.append(f"README depth table: no row for {c} {b} {s}")
    out += summary_faults(readme_text, doc)
    for (c, b, s), printed in sorted(got.items()):
        if c not in DRIVERS or b not in BUILDS or s not in SIDES:
            out.append(f"README depth table: {c} {b} {s} is no driver, build and boosted side")
            continue
        res = doc.get("runs", {}).get(f"{c} {b}", {}).get(s)
        if res is None:
            continue
        bench_f = figures(res)
        for col in COLUMNS:
            want = bench_f[col] * TOL[col][3]
            if not figure_agrees(col, printed[col], want):
                out.append(f"README depth table {c} {b} {s} {col}: README {printed[col]:g}, bench {want:.4g} "
                           f"(allowed +-{figure_slack(col, want):.3g})")
    return out


SUMMARY_RE = (re.compile(rf"each reaches {NUM} to {NUM} of it"), re.compile(rf"is within {NUM} mV of every peak"),
              re.compile(rf"where VDD\*Cb/\(Cb\+Cpar\) is {NUM}-{NUM} mV away"))
# How closely the summing-up sentences must hold: the ratio range's ends to the bench's within half the printed
# 0.01 (and 0.0001 for the bench's own rounding); the peak-to-balance bound at most 5 mV above the largest gap (it
# must hold); the distance range's ends at most 10 mV inside the bench's smallest and largest distance (it must
# hold them).
SUMMARY_RATIO_TOL = 0.0051
SUMMARY_GAP_SLACK_MV = 5.0
SUMMARY_AWAY_SLACK_MV = 10.0


def ratio_range_off(a: float, b: float, lo: float, hi: float) -> bool:
    """The README's range a to b of peak / VDD*Cb/(Cb+Cpar) is not the bench's lo to hi within SUMMARY_RATIO_TOL."""
    return abs(a - lo) > SUMMARY_RATIO_TOL or abs(b - hi) > SUMMARY_RATIO_TOL


def gap_bound_off(n: float, gap: float) -> bool:
    """The README's bound n (mV) on |peak - charge balance| does not hold the bench's largest gap (mV), or is more
    than SUMMARY_GAP_SLACK_MV above it."""
    return not gap <= n <= gap + SUMMARY_GAP_SLACK_MV


def away_range_off(c: float, d: float, lo: float, hi: float) -> bool:
    """The README's range c-d (mV) of VDD*Cb/(Cb+Cpar) - peak does not hold the bench's lo..hi (mV), or an end is
    more than SUMMARY_AWAY_SLACK_MV inside it."""
    return not (c <= lo <= c + SUMMARY_AWAY_SLACK_MV and d - SUMMARY_AWAY_SLACK_MV <= hi <= d)


def summary_faults(readme_text: str, doc: dict) -> list[str]:
    """The README's sentences summing up the table against the bench: the range of peak / VDD*Cb/(Cb+Cpar) (to the
    printed 0.01: ratio_range_off), a bound on |peak - charge balance| that holds and is no more than 5 mV loose
    (gap_bound_off), and a range that holds every VDD*Cb/(Cb+Cpar) - peak and is no more than 10 mV loose at either
    end (away_range_off)."""
    text = " ".join(readme_text.split())
    f = [figures(r[s]) for r in doc.get("runs", {}).values() for s in SIDES if s in r]
    if not f:
        return []
    found = [rx.search(text) for rx in SUMMARY_RE]
    out = [f"README: no sentence matching '{rx.pattern}'" for rx, m in zip(SUMMARY_RE, found) if not m]
    if out:
        return out
    lo, hi = min(x["ratio"] for x in f), max(x["ratio"] for x in f)
    a, b = float(found[0].group(1)), float(found[0].group(2))
    if ratio_range_off(a, b, lo, hi):
        out.append(f"README: peaks reach {a:g} to {b:g} of VDD*Cb/(Cb+Cpar); the bench {lo:.3f} to {hi:.3f}")
    gap = max(abs(x["peak"] - x["balance"]) for x in f) * 1e3
    n = float(found[1].group(1))
    if gap_bound_off(n, gap):
        out.append(f"README: peaks within {n:g} mV of the charge balance; the bench's largest gap is {gap:.1f} mV")
    away = [(x["textbook"] - x["peak"]) * 1e3 for x in f]
    c, d = float(found[2].group(1)), float(found[2].group(2))
    if away_range_off(c, d, min(away), max(away)):
        out.append(f"README: VDD*Cb/(Cb+Cpar) {c:g}-{d:g} mV from the peaks; the bench {min(away):.1f}-"
                   f"{max(away):.1f} mV")
    return out


def table(doc: dict) -> str:
    """The README's depth table from the bench's results (to paste after a deliberate change)."""
    lines = ["| driver | build | side | peak beyond the rail (mV) | Cb (fF) | Cpar (fF) | VDD·Cb/(Cb+Cpar) (mV) | "
             "peak / VDD·Cb/(Cb+Cpar) | charge balance (mV beyond the rail) |", "|---|---|---|---|---|---|---|---|---|"]
    for c in DRIVERS:
        for b in BUILDS:
            for s in SIDES:
                res = doc.get("runs", {}).get(f"{c} {b}", {}).get(s)
                if res is not None:
                    lines.append(row_text(c, b, s, figures(res)))
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    args = runs.report_bench_args(argv, "python -m ulvbootlabs.libcheck.boost_depth", __doc__, OUT)
    start = time.monotonic()
    if not args.compare_only:
        jobs = plan()
        print(f"boost depth: {len(jobs)} runs on {args.j} workers", flush=True)
        run(jobs, args.j)
        print(f"boost depth: {OUT} in {time.monotonic() - start:.1f} s", flush=True)
    doc = json.loads(OUT.read_text())
    print(table(doc), flush=True)
    bad = faults((ROOT / "README.md").read_text(), doc)
    print(f"boost depth: {len(bad)} README figures outside tolerance", *bad, sep="\n  ", flush=True)
    for (c, b, side), (ok, why) in verdicts(doc).items():
        print(f"  {'meets' if ok else 'MISSES'} the statement's depth mark: {c} {b}: {why}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
