"""reports/junction.md's worst nodes on the independent bench: how far the bootstrapped drivers' diffusion nodes go
beyond the rails, on the bench's own decks, time steps and waveform arithmetic; and the report's junction limit
re-derived (junction_limit.py).

python -m ulvbootlabs.libcheck.junction -j N   ->  build/libcheck/junction.json (tests/test_junction_report.py)

Cases (plan()): every case of the report's "Runs" table: each driver (boot_conv, boot_ee), build, corner (tt
25 C, ss -40 C, ff 100 C) and supply (0.3, 0.4, 0.45, 0.5 V), 48 in all, at every phase the report counted there
(its "phases counted"; the conditions come from the report, as the holds of the drivers' reports do) and, where
the report also ran the rising edge from DC ("edges from DC"), that run too; per net the worst over them is kept,
as the report does. Conditions as the report states them: the R+C extraction, 300 fF on Y, supplies and A high
from the DC operating point (the preamble), then A falls, rises, falls and rises, one phase each, with edges of
10 ns (0-100 %, the report bench's). Measured: every terminal of every net on a transistor's drain or source, its
lowest and highest voltage over every time point of the run (the DC point included); per net the worst over its
terminals; and whether Y reached 90 % / 10 % of VDD in every phase (a phase too short for Y is a fault).

Deck (deck.py's helpers, not its transient deck: no supply ramp, no `uic`): the bench's OPTIONS, its dummy
breakpoint source with RAMP_POINTS points over each input edge and a geometric grid of GEO_PER_DECADE points a
decade from GEO_FIRST x the edge to the end of the phase; ngspice's trapezoidal rule.

Resolution (the 12 runs, worst over the phases per net and side): GEO_PER_DECADE 100 and 100 points over each edge
instead of 50 and 20 moved no figure by more than 0.06 mV; gear instead of trap 0.13 mV; reltol 1e-6 instead of
1e-4 0.05 mV (1e-3: 0.48 mV).
Netlist: the R+C extraction, as the report (build/ext/<lib>__<cell>.rc.spice; 25-40 terminals probed a driver): a
run costs 2-3 s on one core; the 98 runs of the 48 cases 112 s on 2 cores (taskset -c 2,3, -j 2). The C-only one
(.pex.spice) costs 2.5-3.5x less (1.7 s against 6.0 s for fast boot_ee at tt 0.5 V) but is not the report's
netlist and moves the worst figures by 3-5 mV (that run: vneg2 189.2 mV below GND against 184.5; sleep-lean
boot_conv v1n 174.1 mV above VDD against 179.1), past the tolerance.
Times in the decks are written to 16 digits (deck.pwl, deck.breakpoints): the report's bench wrote 12 and merged
each 10 ns edge at t >= 1000 s into one instant, 2-4 mV too much at ss 0.30 V; found by this comparison.
The comparison and its tolerances: junction_compare.py; the conditions: junction_terms.py.
"""
from __future__ import annotations

import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD
from ..tech import ALL_CORNERS, BUILDS
from ..verify.models import section
from ..verify.tools import ngspice
from . import bench, deck as dk, junction_limit, netlist, runs, wave

OUT = BUILD / "libcheck" / "junction.json"
WORK = BUILD / "libcheck" / "junction"
EXTRACTION = "rc"          # build/ext/<lib>__<cell>.<EXTRACTION>.spice: the report's netlist
LOAD = 300e-15             # F on Y
EDGE = 10e-9               # s, 0-100 %, every input edge
STIM = (1, 0, 1, 0, 1)     # A per phase: high (the preamble, from DC), fall, rise, fall, rise
STIM_LOW = (0, 1, 0, 1, 0)  # the report's extra run where an excursion still grew: the rising edge from DC
GEO_PER_DECADE = 50        # breakpoints a decade after each edge
GEO_FIRST = 0.05           # first breakpoint after an edge start, in edges
RAMP_POINTS = 20           # breakpoints over each input edge
DRIVERS = ("boot_conv", "boot_ee")
PHASE_X = 5.0              # the report's rule: each counted phase 5x the one before
SWITCHED = 0.9             # Y switched in a phase: reached 90 % of VDD (A high) / 10 % of VDD (A low)
VDDS = (0.3, 0.4, 0.45, 0.5)


@dataclass(frozen=True)
class Job:
    cell: str
    build: str
    corner: str
    vdd: float
    phase: float
    stim: tuple[int, ...] = STIM

    @property
    def key(self) -> str:
        return f"{self.cell} {self.build} {self.corner} {self.vdd:g}"

    @property
    def name(self) -> str:
        return f"{BUILDS[self.build]['lib']}__{self.cell}"

    @property
    def folder(self) -> Path:
        low = "" if self.stim == STIM else "_low"
        return WORK / f"{self.key.replace(' ', '_')}_{self.phase:g}{low}"


def diffusion_terminals(spice: Path, subckt: str) -> dict[str, str]:
    """Every terminal on a transistor's drain or source -> the diffusion it touches ('n', 'p' or 'np')."""
    kinds: dict[str, set] = {}
    for t in junction_limit.fets(spice, subckt):
        for node in (t.d, t.s):
            kinds.setdefault(node, set()).add(t.kind)
    return {n: "".join(sorted(k)) for n, k in kinds.items()}


def grid(ph: float, n_phases: int) -> list[float]:
    g = dk.geometric(0.0, 1e-4 * ph, ph, GEO_PER_DECADE)
    for k in range(1, n_phases):
        te = k * ph
        g += dk.uniform(te, te + EDGE, RAMP_POINTS) + dk.geometric(te, GEO_FIRST * EDGE, ph, GEO_PER_DECADE)
    return g


def deck_text(d: dk.Dut, job: Job, models: Path, probes: list[str], wave_file: str) -> str:
    _, temp = ALL_CORNERS[job.corner]
    ph, v, s = job.phase, job.vdd, job.stim
    tstop = len(s) * ph
    stim = [(0.0, s[0] * v)]
    for k in range(1, len(s)):
        stim += [(k * ph, s[k - 1] * v), (k * ph + EDGE, s[k] * v)]
    stim.append((tstop, s[-1] * v))
    nodes = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", d.inp: "in", d.out: "out"}
    lines = [f"* ulvbootlabs.libcheck.junction {d.subckt} {job.corner} {v:g} V phase {ph:g} s",
             f".include {models}", f".include {d.spice}", f".temp {temp:g}", dk.OPTIONS,
             f"Vpwr vpwr 0 {v:g}", dk.pwl("Vin", "in", stim), f"Cload out 0 {LOAD:.6e}",
             f"Xdut {' '.join(nodes[p] for p in d.ports)} {d.subckt}", dk.breakpoints(grid(ph, len(s)), tstop),
             f".tran {ph / 1000:.6e} {tstop:.6e} 0 {ph / 20:.6e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
             f"wrdata {wave_file} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(job: Job, folder: Path | None = None) -> dict:
    """One run: {"phase", "stim", "nets": {net: {"kinds", "below", "above" (V, 0 inside the rails), "min", "max",
    "terminal_below", "terminal_above"}}, "switched": Y reached 90 % / 10 % of VDD in every phase after the
    first, "op_fallback": ngspice reached the DC point only by its transient fallback, "points": time points}."""
    folder = (folder or job.folder).resolve()
    d = runs.dut(runs.EXT / f"{job.name}.{EXTRACTION}.spice", job.name, folder)
    terms = diffusion_terminals(d.spice, job.name)
    probes = ["v(out)"] + [f"v(xdut.{t})" for t in sorted(terms)]
    models = section(ALL_CORNERS[job.corner][0], folder)
    p = ngspice(deck_text(d, job, models, probes, "jn.txt"), folder, "jn")
    if p.returncode != 0 or not (folder / "jn.txt").exists():
        raise bench.BenchError(f"ngspice failed in {folder}: {(p.stdout + p.stderr)[-400:]}")
    w = wave.read(folder / "jn.txt")
    nets: dict[str, dict] = {}
    for t in sorted(terms):
        v = w[f"v(xdut.{t.lower()})"]
        lo, hi = float(v.min()), float(v.max())
        e = nets.setdefault(netlist.net(t), {"kinds": "", "min": lo, "max": hi, "terminal_below": t, "terminal_above": t})
        e["kinds"] = "".join(sorted(set(e["kinds"] + terms[t])))
        if lo < e["min"]:
            e["min"], e["terminal_below"] = lo, t
        if hi > e["max"]:
            e["max"], e["terminal_above"] = hi, t
    for e in nets.values():
        e["below"], e["above"] = max(0.0, -e["min"]), max(0.0, e["max"] - job.vdd)
    t, ph = w["time"], job.phase
    switched = all_switched(t, w["v(out)"], ph, job.stim, job.vdd)
    return {"phase": ph, "stim": list(job.stim), "nets": nets, "switched": bool(switched), "points": len(t),
            "op_fallback": "Transient op started" in p.stdout + p.stderr}


def all_switched(t, y, ph: float, stim: tuple[int, ...], vdd: float) -> bool:
    """Y (`y` at times `t`) switched in every phase of `ph` s after the first: its maximum over the phase at least
    SWITCHED x VDD where `stim` is 1, its minimum at most (1 - SWITCHED) x VDD where it is 0."""
    return all((y[(t >= k * ph) & (t <= (k + 1) * ph)].max() >= SWITCHED * vdd) if stim[k] else
               (y[(t >= k * ph) & (t <= (k + 1) * ph)].min() <= (1 - SWITCHED) * vdd) for k in range(1, len(stim)))


def plan(report: str | None = None) -> list[Job]:
    """Every case and counted phase of the report's "Runs" table (default: the committed reports/junction.md), and
    the rising edge from DC at its longest phase where the report ran it."""
    from .. import ROOT
    from .junction_terms import runs_table
    text = report if report is not None else (ROOT / "reports" / "junction.md").read_text()
    jobs = []
    for (cell, build, corner, vdd), row in runs_table(text).items():
        jobs += [Job(cell, build, corner, vdd, ph) for ph in row["phases"]]
        if row["dc"] is not None:
            jobs.append(Job(cell, build, corner, vdd, row["phases"][-1], STIM_LOW))
    return jobs


def worst(case_runs: list[dict]) -> dict:
    """Per net, the worst below GND and above VDD over the runs of one case (V), with the run that gave each."""
    out: dict[str, dict] = {}
    for r in case_runs:
        for n, e in r["nets"].items():
            w = out.setdefault(n, {"kinds": e["kinds"], "below": -1.0, "above": -1.0})
            for side in ("below", "above"):
                if e[side] > w[side]:
                    w[side], w[f"{side}_phase"], w[f"terminal_{side}"] = e[side], r["phase"], e[f"terminal_{side}"]
                    w[f"{side}_stim"] = r["stim"]
    return out


def _show(j: Job, res: dict, secs: float) -> str:
    top = max(res["nets"].items(), key=lambda kv: max(kv[1]["below"], kv[1]["above"]))
    return (f"{j.key} V phase {j.phase:g} s{'' if j.stim == STIM else ' (low start)'}: worst {top[0]} "
            f"{max(top[1]['below'], top[1]['above']) * 1e3:.1f} mV ({secs:.1f} s)")


def run(jobs: list[Job], workers: int, out: Path = OUT, limit_folder: Path | None = WORK / "limit") -> dict:
    """Every job in a pool of `workers` (one ngspice each, each job in its own folder), and the limit derivation
    (limit_folder; None: not run); saves `out`, sorted and rounded (runs._fmt): it reads the same from run to run."""
    with ProcessPoolExecutor(max_workers=1) as side:  # the limit derivation beside the pool's runs
        lim = side.submit(junction_limit.derive, limit_folder) if limit_folder else None
        pairs, failed = runs.in_pool(sorted(jobs, key=lambda j: (-j.phase, j.key, j.stim)), workers, measure, _show)
        limit = lim.result() if lim else None
    done: dict[str, list[dict]] = {}
    for j, res in pairs:
        done.setdefault(j.key, []).append(res)
    ordered = {k: sorted(rs, key=lambda r: (r["phase"], r["stim"])) for k, rs in done.items()}  # not as completed
    cases = {k: {"runs": rs, "worst": worst(rs)} for k, rs in ordered.items()}
    doc = {"extraction": EXTRACTION, "load": LOAD, "edge": EDGE, "stim": list(STIM), "options": dk.OPTIONS,
           "geo_per_decade": GEO_PER_DECADE, "ramp_points": RAMP_POINTS, "cases": cases, "limit": limit}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(runs._fmt(doc), indent=1, sort_keys=True) + "\n")
    if failed:
        raise bench.BenchError("junction runs failed:\n" + "\n".join(failed))
    return doc


def main(argv: list[str] | None = None) -> int:
    args = runs.report_bench_args(argv, "python -m ulvbootlabs.libcheck.junction", __doc__, OUT)
    start = time.monotonic()
    from .. import ROOT
    from .junction_terms import faults
    report = (ROOT / "reports" / "junction.md").read_text()
    if not args.compare_only:
        jobs = plan(report)
        print(f"junction: {len(jobs)} runs on {args.j} workers", flush=True)
        run(jobs, args.j, OUT, WORK / "limit")
        print(f"junction: {OUT} in {time.monotonic() - start:.0f} s", flush=True)
    bad = faults(report, (ROOT / "README.md").read_text(), json.loads(OUT.read_text()))
    print(f"junction: {len(bad)} figures of the reports outside tolerance", *bad, sep="\n  ", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
