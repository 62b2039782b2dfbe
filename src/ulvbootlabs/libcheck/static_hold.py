"""reports/drivers.md's static hold re-measured on the independent bench and compared with the report.

Each driver's output level after each input state is held as the report states, on the bench's own deck, time
steps and waveform arithmetic; compared with the report's "Static hold, as measured:" lines and its "static hold"
column (`faults`).

python -m ulvbootlabs.libcheck.static_hold -j N   ->  build/libcheck/static_hold.json (tests/test_reports_bench.py)

The report's conditions (grader/drivers.py runs verify/static.py's hold(); restated here, not imported):
- netlist: each driver's R+C Magic extraction (grader/drivers.py extracts it with the flow's own extraction, as
  build/ext/<lib>__<cell>.rc.spice is made); this bench reads build/ext/ (EXTRACTION), through its own sorted copy;
- load: 5 fF from Y to ground (LOAD); no wire;
- supply: VPWR (the wells are tied to the rails inside the drivers) at VDD = 0.30 V from t = 0, no ramp;
- cases (CASES): tt 25 C and ss -40 C, both 0.30 V;
- input A: the transient starts from the DC operating point with A high (START); then PREAMBLE edges (A falls,
  rises, falls), each level held PREAMBLE_PHASE[corner] (tt 0.1 s, ss 200 s); then the checked edges: A rises and
  is held HOLD[corner], then A falls and is held as long (tt 1 s, ss 1000 s); every edge a 10 ns linear ramp
  (0-100 %, EDGE), the first one starting at t = 0;
- read: Y at the end of each held state, READ_BEFORE x the elapsed time before the next edge starts (1 us at tt,
  1 ms at ss), as the report; linearly interpolated between ngspice's own time points. (At the edge's start
  itself the file's 12 printed digits cannot separate the last point before the ramp from the first ones on it.)
- verdict: Y within WITHIN = 10 % of VDD of the rail the cell's function gives for the state (want 1: Y >= 0.9
  VDD; want 0: Y <= 0.1 VDD, as verify/static.py's _verdict), every state of the case; "holds" / "FAILS".

Deck (deck.py's helpers, not its transient deck: no supply ramp, no `uic`): the bench's OPTIONS (gmin 1e-18,
reltol 1e-4, abstol 1e-16), ngspice's default trapezoidal rule (the report: gear), its dummy breakpoint source
with RAMP_POINTS points over each input edge and a geometric grid of GEO_PER_DECADE points a decade from
GEO_FIRST x the edge to the end of each held level, the step at most 1/20 of the shortest held level.
Where ngspice finds no DC point by Newton, gmin or source stepping it falls back on its pseudo-transient
(`op_fallback` in the file), as the report's deck does (none of the 8 runs needed it). The function is read
from the cell's definition (cells/<cell>/cell.toml) and evaluated by this module (`evaluate`).

A run counts as settled when Y ended every preamble level within WITHIN of the rail its A gives ("settled" in
the file). At ss -40 C 0.30 V the sleep-lean drivers need 10 s (boot_conv) and 36 s (boot_ee) to fall to 10 % of
VDD: with the report's former 2 s preamble levels Y never left its high rail (298.6-299.4 mV at their ends), so
its 1000 s A=1 hold continued the DC point's output, not one a rising edge had set. This bench found it; the
report's bench now holds each ss preamble level 200 s and checks that every preamble edge completes
(verify/static.py); here a run that is not settled is a fault (bench_faults).

Cost: 8 runs (DRIVERS x BUILDS x CASES), 1.5-2.5 s each at tt and 5-10 s at ss on one core; 17-22 s wall for all
of them with -j 2 on two cores (taskset -c 6,7; four runs). The comparison: `faults`.
"""
from __future__ import annotations

import json
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD
from ..cells import CELLS, load
from ..tech import ALL_CORNERS, BUILDS
from ..verify.models import section
from ..verify.tools import ngspice
from . import bench, deck as dk, runs, wave

OUT = BUILD / "libcheck" / "static_hold.json"
WORK = BUILD / "libcheck" / "static_hold"
DRIVERS = ("boot_conv", "boot_ee")
EXTRACTION = "rc"                      # build/ext/<lib>__<cell>.<EXTRACTION>.spice: the report's netlist
LOAD = 5e-15                           # F on Y
EDGE = 10e-9                           # s, 0-100 %, every input edge
CASES = (("tt", 0.30), ("ss", 0.30))   # (corner, VDD): the report's column, in its order
HOLD = {"tt": 1.0, "ss": 1000.0}       # s each checked input state is held
PREAMBLE_PHASE = {"tt": 0.1, "ss": 200.0}  # s each preamble level is held
START = 1                              # A at the DC operating point
PREAMBLE = (0, 1, 0)                   # A after each preamble edge
HELD = (1, 0)                          # A after each checked edge, each held HOLD[corner] and read at its end
READ_BEFORE = 1e-6                     # Y is read at t_next_edge x (1 - READ_BEFORE)
WITHIN = 0.10                          # the verdict: within 10 % of VDD of the function's rail
GEO_PER_DECADE = 25                    # breakpoints a decade after each edge
GEO_FIRST = 0.05                       # first breakpoint after an edge start, in edges
RAMP_POINTS = 20                       # breakpoints over each input edge
# Tolerances on a level (V): the report prints mV with no decimals (TOL_ROUND), plus the measured agreement.
# Measured against the report's own deck (verify/static.py's hold() run on the same netlists into a folder of
# build/libcheck/static_hold/, its levels read to 7 digits) and against variants of this bench (gear instead of
# trap; the step cut 4 and 16 times, 64 at tt; the grid 4x finer).
# - tt 0.30 V, and ss -40 C 0.30 V of the fast build (12 of the 16 levels): bench and report's deck within
#   0.002 mV of each other, every variant of the bench within 0.001 mV of it. TOL_SETTLED = 0.5 + 0.1 mV.
# - the sleep-lean build at ss -40 C 0.30 V: its A=1 level is set by leakage alone (the hvt pull-up against the
#   nfets' off current, over 1000 s) and scatters with the numerics: on this bench 299.13-299.45 mV (boot_ee; trap,
#   reltol 1e-5, 4x the grid, gear) and 299.16-299.54 mV (boot_conv); the report's own deck 299.07-299.78 mV
#   (boot_ee) as its largest step goes from 0.5 s to its 50 s. TOL_SLOW = 0.5 + 1.0 mV.
# - a run whose preamble edges did not all complete ("settled" false) is a fault of the conditions, not a wider
#   tolerance: its A=1 level wandered by 1.43 mV over seven numerical variants (sleep-lean boot_conv at ss
#   0.30 V with the former 2 s preamble levels), the hold then starting from the DC point's output.
# Far below what a verdict needs (10 % of 0.30 V = 30 mV), and a swap of the two states (~300 mV) or a level
# moved by 2.1 mV is still caught.
TOL_ROUND = 0.5e-3
TOL_SETTLED = TOL_ROUND + 0.1e-3
TOL_SLOW = TOL_ROUND + 1.0e-3


@dataclass(frozen=True)
class Job:
    cell: str
    build: str
    corner: str
    vdd: float

    @property
    def key(self) -> str:
        return f"{self.cell} {self.build} {self.corner} {self.vdd:.2f}"

    @property
    def name(self) -> str:
        return f"{BUILDS[self.build]['lib']}__{self.cell}"

    @property
    def folder(self) -> Path:
        return WORK / self.key.replace(" ", "_")


def plan(cases=CASES) -> list[Job]:
    """One run per driver, build and case: 8 runs."""
    return [Job(c, b, k, v) for k, v in cases for c in DRIVERS for b in BUILDS]


# ---------------------------------------------------------------------------------------------------------------
# the function


def _tokens(expr: str) -> list[str]:
    return re.findall(r"[A-Za-z_]\w*|[~!&|^()]|1'b[01]|[01]", expr)


def evaluate(expr: str, values: dict[str, int]) -> int:
    """A Verilog expression of single-bit inputs (~ ! & | ^, parentheses, 0/1) at the given input values; the
    usual precedence: unary, &, ^, |."""
    toks = _tokens(expr)
    if "".join(toks) != re.sub(r"\s+", "", expr):
        raise ValueError(f"cannot read the function {expr!r}")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def unary() -> int:
        t = take()
        if t in ("~", "!"):
            return 1 - unary()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"unbalanced {expr!r}")
            return v
        if t in ("0", "1", "1'b0", "1'b1"):
            return int(t[-1])
        return int(values[t])

    def binary(sub, op):
        def f() -> int:
            v = sub()
            while peek() == op:
                take()
                w = sub()
                v = v & w if op == "&" else v ^ w if op == "^" else v | w
            return v
        return f

    orx = binary(binary(binary(unary, "&"), "^"), "|")
    v = orx()
    if pos != len(toks):
        raise ValueError(f"cannot read the function {expr!r}")
    return v


def want(cell: str, a: int) -> int:
    """The rail (0/1) the cell's function gives its first output with its input at a."""
    c = load(CELLS / cell)
    return evaluate(c.function[c.outputs[0]], {c.inputs[0]: a})


def verdict(levels: dict[str, float], wants: dict[str, int], vdd: float) -> bool:
    """Every level within WITHIN x VDD of its rail (keys 'A=0', 'A=1')."""
    return all((v >= (1 - WITHIN) * vdd) if wants[s] else (v <= WITHIN * vdd) for s, v in levels.items())


# ---------------------------------------------------------------------------------------------------------------
# the bench


def sequence(corner: str) -> list[tuple[int, float]]:
    """(A after the edge, held s) for every edge, the preamble's then the checked ones."""
    return [(a, PREAMBLE_PHASE[corner]) for a in PREAMBLE] + [(a, HOLD[corner]) for a in HELD]


def timing(corner: str) -> tuple[list[float], float]:
    """(edge start times, end of the run)."""
    t, edges = 0.0, []
    for _, ph in sequence(corner):
        edges.append(t)
        t += ph
    return edges, t


def stimulus(corner: str, vdd: float) -> list[tuple[float, float]]:
    pts, level = [], START
    edges, tstop = timing(corner)
    for te, (a, _) in zip(edges, sequence(corner)):
        if te > 0:
            pts.append((te, level * vdd))
        elif not pts:
            pts.append((0.0, level * vdd))
        pts.append((te + EDGE, a * vdd))
        level = a
    pts.append((tstop, level * vdd))
    return pts


def grid(corner: str) -> list[float]:
    edges, tstop = timing(corner)
    g = []
    for te, (_, ph) in zip(edges, sequence(corner)):
        g += dk.uniform(te, te + EDGE, RAMP_POINTS) + dk.geometric(te, GEO_FIRST * EDGE, ph, GEO_PER_DECADE)
    return g


def deck_text(d: dk.Dut, job: Job, models: Path, wave_file: str) -> str:
    _, temp = ALL_CORNERS[job.corner]
    _, tstop = timing(job.corner)
    step = min(ph for _, ph in sequence(job.corner))
    nodes = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", d.inp: "in", d.out: "out"}
    lines = [f"* ulvbootlabs.libcheck.static_hold {d.subckt} {job.corner} {job.vdd:g} V",
             f".include {models}", f".include {d.spice}", f".temp {temp:g}", dk.OPTIONS,
             f"Vpwr vpwr 0 {job.vdd:g}", dk.pwl("Vin", "in", stimulus(job.corner, job.vdd)),
             f"Cload out 0 {LOAD:.6e}", f"Xdut {' '.join(nodes[p] for p in d.ports)} {d.subckt}",
             dk.breakpoints(grid(job.corner), tstop),
             f".tran {EDGE:.6e} {tstop:.6e} 0 {step / 20:.6e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
             f"wrdata {wave_file} v(in) v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(job: Job, folder: Path | None = None) -> dict:
    """One run: {"levels": {"A=1": V, "A=0": V} (Y at the end of each checked hold), "want": {state: rail},
    "holds": the verdict, "preamble": Y at the end of each preamble level, "settled": each of those within WITHIN
    of its rail, "op_fallback": the DC point came from ngspice's transient fallback, "points"}."""
    folder = (folder or job.folder).resolve()
    d = runs.dut(runs.EXT / f"{job.name}.{EXTRACTION}.spice", job.name, folder)
    if d.inp != "A" or d.out != "Y":
        raise bench.BenchError(f"{job.name}: ports {d.ports}, the bench expects input A and output Y")
    models = section(ALL_CORNERS[job.corner][0], folder)
    p = ngspice(deck_text(d, job, models, "sh.txt"), folder, "sh")
    if p.returncode != 0 or not (folder / "sh.txt").exists():
        raise bench.BenchError(f"ngspice failed in {folder}: {(p.stdout + p.stderr)[-400:]}")
    w = wave.read(folder / "sh.txt")
    t, y = w["time"], w["v(out)"]
    edges, tstop = timing(job.corner)
    ends = edges[1:] + [tstop]
    seq = sequence(job.corner)
    n = len(PREAMBLE)
    reads = [te * (1 - READ_BEFORE) for te in ends]
    levels = {f"A={a}": wave.level(t, y, tr) for (a, _), tr in zip(seq[n:], reads[n:])}
    wants = {f"A={a}": want(job.cell, a) for a in HELD}
    pre = [wave.level(t, y, tr) for tr in reads[:n]]
    settled = all(verdict({"A": v}, {"A": want(job.cell, a)}, job.vdd) for v, (a, _) in zip(pre, seq[:n]))
    return {"levels": levels, "want": wants, "holds": verdict(levels, wants, job.vdd), "preamble": pre,
            "settled": settled, "points": len(t),
            "op_fallback": "Transient op started" in p.stdout + p.stderr, "vdd": job.vdd, "build": job.build,
            "corner": job.corner,
            "hold": HOLD[job.corner], "preamble_phase": PREAMBLE_PHASE[job.corner]}


def _show(j: Job, res: dict, secs: float) -> str:
    lv = ", ".join(f"Y {s} {v * 1e3:.3f} mV" for s, v in sorted(res["levels"].items()))
    return (f"{j.key} V held {HOLD[j.corner]:g} s: {lv}, {'holds' if res['holds'] else 'FAILS'} "
            f"({res['points']} points, {secs:.1f} s)")


def run(jobs: list[Job], workers: int, out: Path = OUT) -> dict:
    """Every job in a pool of `workers` (one ngspice each, each job in its own folder); saves `out` with the
    conditions, sorted and rounded (runs._fmt), so the file reads the same from run to run; returns that doc
    (the `doc` of `faults`). A run that fails raises bench.BenchError after the others are saved."""
    order = sorted(jobs, key=lambda j: (-HOLD[j.corner], j.key))  # the long ss runs first
    done, failed = runs.in_pool(order, workers, measure, _show)
    results = {j.key: res for j, res in done}
    doc = {"extraction": EXTRACTION, "load": LOAD, "edge": EDGE, "cases": [list(c) for c in CASES],
           "hold": HOLD, "preamble_phase": PREAMBLE_PHASE, "start": START, "preamble": list(PREAMBLE),
           "held": list(HELD), "read_before": READ_BEFORE, "within": WITHIN, "options": dk.OPTIONS,
           "geo_per_decade": GEO_PER_DECADE, "ramp_points": RAMP_POINTS, "runs": results}
    doc = runs._fmt(doc)  # what the file holds: `faults` reads the returned doc and the file alike
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
    if failed:
        raise bench.BenchError("static hold runs failed:\n" + "\n".join(failed))
    return doc


# ---------------------------------------------------------------------------------------------------------------
# the comparison

HEAD = "| cell | build |"
LINES_HEAD = "Static hold, as measured:"
COLUMN = re.compile(r"^static hold (\w+) ([0-9.]+) V / (\w+) ([0-9.]+) V$")
BULLET = re.compile(r"^- static hold: .*? held (\S+) s at (\w+) ([0-9.]+) V and (\S+) s at (\w+) (-?[0-9.]+) C "
                    r"([0-9.]+) V\b", re.M)
LINE = re.compile(r"^- (\S+) (\S+): (.*)$")
CASE_SPLIT = re.compile(r"; (?=\S+ -?[0-9.]+C [0-9.]+V held )")
CASE_TEXT = re.compile(r"^(\S+) (-?[0-9.]+)C ([0-9.]+)V held (\S+) s: (.*)$")
LEVEL_OK = re.compile(r"^Y (A=[01]) (-?[0-9.]+) mV$")                                       # as verify/static.py
LEVEL_BAD = re.compile(r"^Y = (-?[0-9.]+) mV for (A=[01]) \(want (?:<=|>=) -?[0-9.]+ mV\)$")  # prints them


def tolerance(run: dict) -> float:
    """The tolerance (V) on a level of a run: TOL_SLOW for the sleep-lean build at ss, else TOL_SETTLED
    (bench_faults fails a run whose preamble did not complete)."""
    return TOL_SLOW if (run["build"], run["corner"]) == ("sleep-lean", "ss") else TOL_SETTLED


def level_agrees(report: float, bench_level: float, run: dict) -> bool:
    """The report's level and the bench's (V) of a run agree: within the run's `tolerance`."""
    return not abs(report - bench_level) > tolerance(run)


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1.0)


def _float(x: str) -> float | None:
    try:
        return float(x)
    except ValueError:
        return None


def column(report: str) -> tuple[str | None, dict[tuple[str, str], str]]:
    """(the static hold column's header, {(cell, build): its text}) of the drivers' table."""
    lines = report.splitlines()
    head = next((ln for ln in lines if ln.startswith(HEAD)), None)
    if head is None:
        return None, {}
    names = _cells(head)
    k = next((i for i, n in enumerate(names) if n.startswith("static hold")), None)
    if k is None:
        return None, {}
    out = {}
    for ln in lines[lines.index(head) + 2:]:
        if not ln.startswith("|"):
            break
        c = _cells(ln)
        if len(c) == len(names):
            out[(c[0], c[1])] = c[k]
    return names[k], out


def measured_lines(report: str) -> dict[tuple[str, str], str]:
    """(cell, build) -> the text after '- <cell> <build>: ' of each line under "Static hold, as measured:"."""
    lines = report.splitlines()
    if LINES_HEAD not in lines:
        return {}
    out = {}
    for ln in lines[lines.index(LINES_HEAD) + 1:]:
        m = LINE.match(ln)
        if m:
            out[(m[1], m[2])] = m[3]
        elif ln.strip():
            break
    return out


def parse_line(text: str) -> list[dict | str]:
    """The cases of one measured line, in order: each {"corner", "temp" (C), "vdd" (V), "hold" (s), "levels":
    {"A=0": V, ...}, "failing": printed in verify/static.py's failing form}, or a str saying what is unreadable.
    A passing case lists every state ("Y A=0 2 mV, Y A=1 300 mV"), a failing one only the failing states
    ("Y = 150 mV for A=1 (want >= 270 mV)")."""
    out: list[dict | str] = []
    for part in CASE_SPLIT.split(text.strip()):
        m = CASE_TEXT.match(part.strip())
        if not m:
            out.append(f"cannot read {part.strip()!r}")
            continue
        corner, temp, vdd, hold, body = m.groups()
        case = {"corner": corner, "temp": _float(temp), "vdd": _float(vdd), "hold": _float(hold), "levels": {},
                "failing": False}
        for piece in re.split(r", |; ", body):
            ok, bad = LEVEL_OK.match(piece.strip()), LEVEL_BAD.match(piece.strip())
            if ok:
                state, mv = ok[1], ok[2]
            elif bad:
                state, mv, case["failing"] = bad[2], bad[1], True
            else:
                case = f"cannot read the level {piece.strip()!r} in {part.strip()!r}"
                break
            if state in case["levels"] or _float(mv) is None:
                case = f"{state} twice or unreadable in {part.strip()!r}"
                break
            case["levels"][state] = float(mv) * 1e-3
        if isinstance(case, dict) and None in (case["temp"], case["vdd"], case["hold"]):
            case = f"cannot read the conditions of {part.strip()!r}"
        out.append(case)
    return out


def condition_faults(report: str) -> list[str]:
    """The conditions the report states in its column header and its "static hold" bullet against the bench's
    CASES, HOLD and corner temperatures."""
    out = []
    head, _ = column(report)
    m = COLUMN.match(head or "")
    if not m:
        out.append(f"drivers.md: no static hold column 'static hold <corner> <V> V / <corner> <V> V' ({head!r})")
    else:
        stated = [(m[1], float(m[2])), (m[3], float(m[4]))]
        if any(a != c or not _close(b, d) for (a, b), (c, d) in zip(stated, CASES)):
            out.append(f"drivers.md: the static hold column states {stated}; the bench's cases are {list(CASES)}")
    b = BULLET.search(report)
    if not b:
        out.append("drivers.md: no bullet '- static hold: ... held <s> s at <corner> <V> V and <s> s at <corner> "
                   "<T> C <V> V'")
        return out
    stated = [(b[2], _float(b[3]), _float(b[1]), None), (b[5], _float(b[7]), _float(b[4]), _float(b[6]))]
    for (corner, vdd), (sc, sv, sh, st) in zip(CASES, stated):
        temp = ALL_CORNERS[corner][1]
        if sc != corner or sv is None or sh is None or not _close(sv, vdd) or not _close(sh, HOLD[corner]) or \
                (st is not None and not _close(st, temp)):
            out.append(f"drivers.md's static hold bullet states {b[0][2:]!r}; the bench holds {HOLD[corner]:g} s "
                       f"at {corner} {temp:g} C {vdd:.2f} V")
    return out


def bench_faults(doc: dict) -> list[str]:
    """The bench's file against this module: its conditions and every run present."""
    out = []
    want = {"extraction": EXTRACTION, "load": LOAD, "edge": EDGE, "cases": [list(c) for c in CASES],
            "hold": HOLD, "preamble_phase": PREAMBLE_PHASE, "start": START, "preamble": list(PREAMBLE),
            "held": list(HELD), "read_before": READ_BEFORE, "within": WITHIN, "options": dk.OPTIONS}
    for k, v in want.items():
        if runs._fmt(v) != doc.get(k):
            out.append(f"{OUT.name}: {k} is {doc.get(k)!r}, the bench's is {v!r}: run it again")
    for job in plan():
        r = doc.get("runs", {}).get(job.key)
        if r is None:
            out.append(f"{OUT.name}: {job.key} V not measured")
        elif not r["settled"]:
            out.append(f"{OUT.name}: {job.key} V: a preamble edge did not complete (Y at the end of each preamble "
                       f"level: {', '.join(f'{v * 1e3:.1f} mV' for v in r['preamble'])})")
    return out


def _verdict_fault(lab: str, said: str, case: dict | None, got: dict, vdd: float) -> str | None:
    """The column's verdict against the bench's levels; a bench level within its tolerance of the verdict's
    threshold decides nothing, and then the verdict must be the one the report's own levels give."""
    tol = tolerance(got)
    bench_ok = verdict(got["levels"], got["want"], vdd)
    if (said == "holds") == bench_ok:
        return None
    near = any(abs(v - ((1 - WITHIN) if got["want"][s] else WITHIN) * vdd) <= tol for s, v in got["levels"].items())
    if near and case is not None and not case["failing"] and set(case["levels"]) == set(got["levels"]) and \
            verdict(case["levels"], got["want"], vdd) == (said == "holds"):
        return None
    levels = ", ".join(f"Y {s} {v * 1e3:.2f} mV" for s, v in sorted(got["levels"].items()))
    rails = ", ".join(f"Y {s} -> {w}" for s, w in sorted(got["want"].items()))
    return f"{lab}: report {said}; the bench's levels {levels} {'hold' if bench_ok else 'do not hold'} " \
           f"(within {WITHIN:.0%} of VDD of the function's rail: {rails})"


def faults(drivers_md: str, doc: dict) -> list[str]:
    """Every figure and condition of reports/drivers.md's static hold that differs from the bench's file `doc`
    (static_hold.json, written by `run`); [] when all agree.
    - conditions: the column header's corners and supplies, the bullet's holds, corners, temperature and
      supplies (condition_faults), and each measured line's corner, temperature, supply and hold, against CASES,
      HOLD and the corners' temperatures; the file's conditions against this module (bench_faults);
    - levels: each of the 16 (driver, build, case, A=0/A=1) within `tolerance` of the bench's; a line, a case or
      a state missing is a fault, except the states a failing case leaves out (verify/static.py prints only
      those);
    - verdicts: each "holds"/"FAILS" of the column is the bench's (_verdict_fault), and agrees with the form its
      measured line is printed in."""
    out = condition_faults(drivers_md) + bench_faults(doc)
    lines, (_, col) = measured_lines(drivers_md), column(drivers_md)
    if not lines:
        out.append(f"drivers.md: no lines under {LINES_HEAD!r}")
    for cell in DRIVERS:
        for build in BUILDS:
            lab = f"drivers.md {cell} {build}"
            text, said = lines.get((cell, build)), col.get((cell, build))
            cases = parse_line(text) if text is not None else []
            verdicts = said.split(" / ") if said is not None else []
            if text is None:
                out.append(f"{lab}: no line under {LINES_HEAD!r}")
            elif len(cases) != len(CASES):
                out.append(f"{lab}: {len(cases)} cases in its line, the bench's are {len(CASES)}")
            if said is None:
                out.append(f"{lab}: no row in the table")
            elif len(verdicts) != len(CASES) or any(v not in ("holds", "FAILS") for v in verdicts):
                out.append(f"{lab}: static hold column {said!r} is not {' / '.join(['holds|FAILS'] * len(CASES))}")
                verdicts = []
            for k, (corner, vdd) in enumerate(CASES):
                clab, temp = f"{lab} {corner} {vdd:.2f} V", ALL_CORNERS[corner][1]
                case = cases[k] if k < len(cases) else None
                if isinstance(case, str):
                    out.append(f"{clab}: {case}")
                    case = None
                elif case is not None and (case["corner"] != corner or not _close(case["temp"], temp) or
                                           not _close(case["vdd"], vdd) or not _close(case["hold"], HOLD[corner])):
                    out.append(f"{clab}: the line states {case['corner']} {case['temp']:g}C {case['vdd']:.2f}V held "
                               f"{case['hold']:g} s; the bench: {corner} {temp:g}C {vdd:.2f}V held {HOLD[corner]:g} s")
                    case = None
                got = doc.get("runs", {}).get(Job(cell, build, corner, vdd).key)
                if got is None:
                    continue  # bench_faults names it
                tol = tolerance(got)
                if case is not None:
                    for s, b in sorted(got["levels"].items()):
                        r = case["levels"].get(s)
                        if r is None and not case["failing"]:
                            out.append(f"{clab} Y {s}: no level in the line")
                        elif r is not None and not level_agrees(r, b, got):
                            out.append(f"{clab} Y {s}: report {r * 1e3:g} mV, bench {b * 1e3:.3f} mV (tolerance "
                                       f"{tol * 1e3:g} mV)")
                if k < len(verdicts):
                    if case is not None and case["failing"] != (verdicts[k] == "FAILS"):
                        out.append(f"{clab}: the column says {verdicts[k]}, the line is printed as "
                                   f"{'failing' if case['failing'] else 'holding'}")
                    bad = _verdict_fault(clab, verdicts[k], case, got, vdd)
                    if bad:
                        out.append(bad)
    return out


def main(argv: list[str] | None = None) -> int:
    args = runs.report_bench_args(argv, "python -m ulvbootlabs.libcheck.static_hold", __doc__, OUT)
    start = time.monotonic()
    if not args.compare_only:
        jobs = plan()
        print(f"static_hold: {len(jobs)} runs on {args.j} workers", flush=True)
        run(jobs, args.j, OUT)
        print(f"static_hold: {OUT} in {time.monotonic() - start:.1f} s", flush=True)
    from .. import ROOT
    bad = faults((ROOT / "reports" / "drivers.md").read_text(), json.loads(OUT.read_text()))
    print(f"static_hold: {len(bad)} figures of reports/drivers.md outside tolerance", *bad, sep="\n  ", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
