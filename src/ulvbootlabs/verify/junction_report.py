"""The junction-safety table: every driver, build, corner (tt/ss/ff) and supply (0.3-0.5 V), with phases
stretched until the excursions converge, against the derived limit; the markdown report (reports/junction.md)."""
from __future__ import annotations

import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD, ROOT, unmet
from ..tech import BUILDS
from .extracted import canonical, diffusion_nodes, net_of, schematic_names
from .junction import (CONVERGE_V, DRIVERS, JCORNERS, LOAD_F, MAX_SHORT, MAX_STRETCH, PHASE_X, TIE_V, VDDS, beyond,
                       excursions, phase_for)
from .junction_limit import diode_limit, driver_cases

VALUE_DIGITS = 4  # significant digits of every R and C value of the simulated netlist (run-to-run noise is in the 6th)


@dataclass
class Row:
    cell: str
    build: str
    corner: str
    vdd: float
    node: str
    kinds: str
    below: float
    above: float
    limit: float
    sch: str = ""  # schematic name of the net, where the matcher found it

    @property
    def label(self) -> str:
        net = net_of(self.node)
        return f"{self.sch} ({net})" if self.sch else net

    @property
    def forward(self) -> float:
        """The excursion that forward-biases a junction this node actually has (below GND: n+; above VDD: p+)."""
        return max(self.below if "n" in self.kinds else 0.0, self.above if "p" in self.kinds else 0.0)

    @property
    def ok(self) -> bool:
        return self.below <= self.limit and self.above <= self.limit


def _job(netlist: str, name: str, build: str, corner: str, vdd: float, workdir: str):
    """One case. A phase too short for Y to reach 10 %/90 % of VDD in every phase is not an operating condition
    (the boost would stack on an unfinished edge): it is stretched (at most MAX_SHORT times) until Y switches.
    From there the phase grows until a longer phase no longer makes any node's excursion grow by more than
    CONVERGE_V (longer holds let boosted nodes leak back toward the rail, which mostly shrinks the next boost).
    Returns the worst min/max per node over every counted run, and notes."""
    t = time.time()
    ph = phase_for(build, corner, vdd)
    # elements in a fixed order: Magic writes them in an order that varies from run to run, and the last digits of
    # ngspice's results (the "still moving" column) moved with it; R and C values to VALUE_DIGITS significant
    # digits: Magic's last digit of a capacitor varies too, and tipped a figure printed at a rounding boundary
    # (0.0 / 0.1 mV) and the node named between two at the same level
    netlist = str(canonical(Path(netlist), Path(workdir) / "canon" / Path(netlist).name, VALUE_DIGITS))
    runs, short = [], []
    delta = math.inf
    while True:
        settle: dict = {}
        wd = Path(workdir) / f"ph{len(runs) + len(short)}"
        ex = excursions(Path(netlist), name, corner, vdd, wd, phase=ph, build=build, settle=settle)
        if not settle["switched"] and not runs and len(short) < MAX_SHORT:
            short.append(ph)
        else:
            runs.append((ph, ex, settle))
            if len(runs) >= 2:  # growth of any node's excursion from the previous (shorter) phase
                prev = runs[-2][1]
                delta = max(max(beyond(*ex[n], vdd)[i] - beyond(*prev[n], vdd)[i] for i in (0, 1)) for n in ex)
                if delta <= CONVERGE_V or len(runs) >= MAX_STRETCH:
                    break
        ph *= PHASE_X
    converged, dc = delta <= CONVERGE_V, None
    if not converged:
        # Still growing with the hold: the limit of an endless hold is an edge from DC. The standard run's first
        # edge (A falls) already starts from DC; add the other (A rises from DC) at the longest phase. If no node
        # at the longest phase comes within CONVERGE_V of exceeding what the edges from DC give, the growth is
        # bounded by them (assuming a longer hold never shrinks the boost it precharges).
        ph = runs[-1][0]
        settle = {}
        ex = excursions(Path(netlist), name, corner, vdd, Path(workdir) / "dc", phase=ph, build=build,
                        settle=settle, stim=(0, 1, 0, 1, 0))
        fa, fb = runs[-1][2]["first"], settle["first"]  # the falling and the rising edge from DC
        both = {n: (min(fa[n][0], fb[n][0]), max(fa[n][1], fb[n][1])) for n in ex}
        longest = runs[-1][1]
        dc = max(max(beyond(*longest[n], vdd)[i] - beyond(*both[n], vdd)[i] for i in (0, 1)) for n in ex)
        converged = dc <= CONVERGE_V
        runs.append((ph, ex, settle))
        phases = [r[0] for r in runs[:-1]]
    else:
        phases = [r[0] for r in runs]
    worst = {n: (min(r[1][n][0] for r in runs), max(r[1][n][1] for r in runs)) for n in runs[0][1]}
    note = dict(phases=phases, short=short, delta=delta, converged=converged, dc=dc,
                switched=[r[2]["switched"] for r in runs], drift=runs[-1][2]["drift"], node=runs[-1][2]["node"])
    return worst, note, time.time() - t


def table(cells: list[tuple[Path, str, str, str]], limit: float, workdir: Path, corners=("tt", "ss", "ff"),
          vdds=VDDS, workers: int = 4, log=print) -> tuple[list[Row], list[dict]]:
    """cells: (netlist, subckt name, cell, build). One row per (cell, build, corner, vdd, diffusion node);
    also returns per-run notes (phase, settling drift, run time)."""
    jobs = {}
    rows: list[Row] = []
    notes: list[dict] = []
    sch: dict[str, dict[str, str]] = {}
    for netlist, name, cell, build in cells:
        pex = Path(str(netlist).replace(".rc.spice", ".pex.spice"))
        try:
            found = schematic_names(pex if pex.exists() else Path(netlist), name, cell, build)
        except Exception:  # not a library cell (a test case): extracted names only
            found = {}
        sch[name] = {k.rstrip("#"): v for k, v in found.items()}
    with ProcessPoolExecutor(max_workers=workers) as ex:
        for netlist, name, cell, build in cells:
            for corner in corners:
                for vdd in vdds:
                    wd = Path(workdir) / name / f"{corner}_{vdd:g}"
                    f = ex.submit(_job, str(netlist), name, build, corner, vdd, str(wd))
                    jobs[f] = (netlist, name, cell, build, corner, vdd)
        done = 0
        for f in as_completed(jobs):
            netlist, name, cell, build, corner, vdd = jobs[f]
            done += 1
            try:
                exc, settle, dt = f.result()
            except Exception as e:  # a run that fails is a failed check, not a skipped one
                log(f"[{done}/{len(jobs)}] {cell} {build} {corner} {vdd:g} V: FAILED TO RUN: {e}")
                rows.append(Row(cell, build, corner, vdd, "(simulation failed)", "", math.inf, math.inf, limit))
                continue
            kinds = diffusion_nodes(Path(netlist), name)
            worst = (0.0, "")
            for node, (lo, hi) in exc.items():
                b, a = beyond(lo, hi, vdd)
                rows.append(Row(cell, build, corner, vdd, node, kinds[node], b, a, limit,
                                sch[name].get(net_of(node), "")))
                worst = max(worst, (max(b, a), node))
            notes.append(dict(cell=cell, build=build, corner=corner, vdd=vdd, time=dt, **settle))
            flag = "" if settle["converged"] else (f"  NOT CONVERGED: an excursion still grew {settle['delta'] * 1000:.1f} mV "
                                                   f"at the longest phase and exceeds the edges from DC by {settle['dc'] * 1000:.1f} mV")
            if settle["short"]:
                flag += f"  (Y did not switch at {', '.join(f'{p:.3g}' for p in settle['short'])} s)"
            if not all(settle["switched"]):
                flag += "  Y FAILS TO HOLD/SWITCH in a counted run"
            log(f"[{done}/{len(jobs)}] {cell} {build} {corner} {vdd:g} V: {len(exc)} nodes, worst {worst[0] * 1000:.0f} mV "
                f"beyond a rail at {worst[1]} (phases {', '.join(f'{p:.3g}' for p in settle['phases'])} s; {dt:.1f} s){flag}")
    # in a fixed order (not completion order), so ties in the report ("worst at") read the same on every run
    order = {c: i for i, c in enumerate(JCORNERS)}
    rows.sort(key=lambda r: (r.cell, r.build, order.get(r.corner, 99), r.vdd, r.node))
    return rows, notes


# ---------------------------------------------------------------------------------------------- report
def _top(rows: list[Row], value) -> Row:
    """The row of the largest value to TIE_V (0.01 mV): among rows nearer than that, the first in the rows' fixed
    order (cell, build, corner, VDD, node), so the node a report names does not follow run-to-run noise."""
    return max(rows, key=lambda r: round(value(r), TIE_V))


def overall(rows: list[Row], notes: list[dict] | None = None) -> str:
    """FAIL if any node exceeds the limit; INCONCLUSIVE if none does but some case did not converge; else PASS."""
    if not rows or not all(r.ok for r in rows):
        return "FAIL"
    if notes and not all(n["converged"] for n in notes):
        return "INCONCLUSIVE"
    return "PASS"


def report_markdown(rows: list[Row], limit: float, derivation: str, notes: list[dict] | None = None) -> str:
    verdict = overall(rows, notes)
    unconv = [n for n in notes or [] if not n["converged"]]
    noswitch = [n for n in notes or [] if not all(n["switched"])]
    out = ["# Junction safety of the bootstrapped drivers", "",
           f"Overall: **{verdict}**: limit {limit * 1000:.0f} mV of forward bias beyond a rail; "
           f"{sum(not r.ok for r in rows)} of {len(rows)} (node terminal, corner, VDD) entries exceed it.", ""]
    if unconv:
        out += [f"Not converged (an excursion still grew at the longest phase tried and beyond the edges from DC; the worst may be larger): "
                + ", ".join(f"{n['cell']} {n['build']} {n['corner']} {n['vdd']:g} V" for n in unconv) + ".", ""]
    if noswitch:
        out += [f"Y did not reach 10 %/90 % of VDD in some phase of a counted run (a driver that cannot hold or "
                f"complete its output at that phase; not a junction finding, listed for the lead): "
                + ", ".join(f"{n['cell']} {n['build']} {n['corner']} {n['vdd']:g} V" for n in noswitch) + ".", ""]
    out += ["```", derivation, "```", "",
           f"Bench: R+C extraction (build/ext/*.rc.spice), input A high (preamble), then fall, rise, fall, rise; "
           f"{LOAD_F * 1e15:g} fF on Y; corners " + ", ".join(f"{c} {t:g} C" for c, (_, t) in JCORNERS.items())
           + f"; VDD {', '.join(f'{v:g}' for v in VDDS)} V. Excursion = how far a node goes below ground or above "
           "VDD; either direction is compared with the limit, whatever the node's diffusion type (the per-net "
           "table also shows the part that forward-biases a junction the net really has: n+ below GND, p+ above VDD). "
           "Node types: n = touches n+ diffusion, p = p+, np = both.", ""]
    groups: dict[tuple[str, str], list[Row]] = {}
    for r in rows:
        groups.setdefault((r.cell, r.build), []).append(r)
    out += ["## Worst node per cell and build", "",
            "| cell | build | worst net | type | worst below GND (mV) | worst above VDD (mV) | worst at | result |",
            "|---|---|---|---|---|---|---|---|"]
    for (cell, build), rs in sorted(groups.items()):
        w = _top(rs, lambda r: max(r.below, r.above))
        at = f"{w.corner} {w.vdd:g} V"
        wb = _top(rs, lambda r: r.below)
        wa = _top(rs, lambda r: r.above)
        res = "PASS" if all(r.ok for r in rs) else "FAIL"
        out.append(f"| {cell} | {build} | {w.label}, terminal {w.node} | {w.kinds} | {wb.below * 1000:.0f} "
                   f"({wb.label}, {wb.corner} {wb.vdd:g} V) | {wa.above * 1000:.0f} ({wa.label}, {wa.corner} {wa.vdd:g} V) "
                   f"| {at} | {res} |")
    out += ["", "## Every diffusion net: worst over its terminals, corners and supplies", "",
            "| cell | build | net | type | below GND (mV) | at | above VDD (mV) | at | of which forward-biasing its own junction (mV) | result |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for (cell, build), rs in sorted(groups.items()):
        nets: dict[str, list[Row]] = {}
        for r in rs:
            nets.setdefault(net_of(r.node), []).append(r)
        for net, nr in sorted(nets.items(), key=lambda kv: (-round(max(max(r.below, r.above) for r in kv[1]), TIE_V),
                                                            kv[0])):
            b = _top(nr, lambda r: r.below)
            a = _top(nr, lambda r: r.above)
            kinds = "".join(sorted(set("".join(r.kinds for r in nr))))
            res = "PASS" if all(r.ok for r in nr) else "FAIL"
            out.append(f"| {cell} | {build} | {nr[0].label} | {kinds} | {b.below * 1000:.0f} | {b.corner} {b.vdd:g} V "
                       f"| {a.above * 1000:.0f} | {a.corner} {a.vdd:g} V | {max(r.forward for r in nr) * 1000:.0f} | {res} |")
    by = {}
    for r in rows:
        k = (r.cell, r.build, r.corner, r.vdd)
        by[k] = max(by.get(k, (0.0, 0.0)), (r.below, 0.0))[:1] + (max(by.get(k, (0.0, 0.0))[1], r.above),)
    out += ["", "## Worst excursion per run (mV below GND / above VDD)", "",
            "| cell | build | corner | " + " | ".join(f"{v:g} V" for v in VDDS) + " |",
            "|---|---|---|" + "---|" * len(VDDS)]
    for (cell, build) in sorted(groups):
        for corner in JCORNERS:
            cells_ = []
            for v in VDDS:
                if (cell, build, corner, v) in by:
                    b, a = by[(cell, build, corner, v)]
                    cells_.append(f"{b * 1000:.0f} / {a * 1000:.0f}")
                else:
                    cells_.append("-")
            out.append(f"| {cell} | {build} | {corner} | " + " | ".join(cells_) + " |")
    if notes:
        out += ["", "## Runs", "",
                f"Each case is run at growing phases (x{PHASE_X:g}, from the first in which Y reaches 10 %/90 % of VDD in "
                f"every phase) until a longer phase grows no node's excursion by more than {CONVERGE_V * 1000:g} mV (at most "
                f"{MAX_STRETCH} phases); if an excursion still grows, the rising edge is also run from DC (the falling one "
                f"already is: the preamble) and the case counts as converged when the longest phase exceeds the edges "
                f"from DC by no more than {CONVERGE_V * 1000:g} mV at every node (a hold can at most complete the "
                f"precharge a DC start has). The worst over all runs is reported. The last column is "
                f"the largest movement of a node over the last 20 % of the longest phase (a boosted node decaying "
                f"through leakage; for information).", "",
                "| cell | build | corner | VDD | too short for Y (s) | phases counted (s) | Y switched in each | growth at the last (mV) | edges from DC: longest phase exceeds them by (mV) | still moving (mV, node) |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for n in sorted(notes, key=lambda n: (n["cell"], n["build"], n["corner"], n["vdd"])):
            flag = "" if n["converged"] else " **not converged**"
            out.append(f"| {n['cell']} | {n['build']} | {n['corner']} | {n['vdd']:g} | "
                       f"{', '.join(f'{p:.3g}' for p in n['short']) or '-'} | "
                       f"{', '.join(f'{p:.3g}' for p in n['phases'])} | {''.join('y' if x else 'N' for x in n['switched'])} | "
                       f"{n['delta'] * 1000:.1f} | "
                       f"{'-' if n['dc'] is None else format(n['dc'] * 1000, '.1f')}{flag} | "
                       f"{n['drift'] * 1000:.1f} ({n['node']}) |")
    return "\n".join(out) + "\n"


def regenerates(md: str, committed: Path, written: Path) -> tuple[bool, str]:
    """The committed report against the one just written: equal byte for byte, or a failed check naming both."""
    same = committed.exists() and committed.read_text() == md
    return same, "equal" if same else f"{committed} differs from {written} (make junction writes it)"


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ulvbootlabs.verify.junction",
                                 description="Junction safety of the bootstrapped drivers (reports/junction.md)")
    ap.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs in parallel (default 4)")
    ap.add_argument("--full-lib", action="store_true",
                    help="load the kit's whole corner section in every bench (slow; to re-check the cut one)")
    args = ap.parse_args(argv)
    if args.full_lib:
        os.environ["ULVB_JUNCTION_FULL_LIB"] = "1"  # inherited by the worker processes
    t0 = time.time()
    ext = BUILD / "ext"
    work = BUILD / "work" / "junction"
    lim, der = diode_limit(work / "limit")
    print(der, flush=True)
    cells = driver_cases(ext)
    rows, notes = table(cells, lim, work, workers=args.jobs, log=lambda s: print(s, flush=True))
    md = report_markdown(rows, lim, der, notes)
    out = BUILD / "reports" / "junction.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(md)  # no run times in it: it regenerates byte for byte
    print(md)
    print(f"Total run time {time.time() - t0:.0f} s.", flush=True)
    checks = {unmet.check_id("junction", "library", "reports/junction.md regenerates byte for byte"):
              regenerates(md, ROOT / "reports" / "junction.md", out)}
    for key in sorted({(r.cell, r.build) for r in rows} | {(n["cell"], n["build"]) for n in notes}):
        rs = [r for r in rows if (r.cell, r.build) == key]
        ns = [n for n in notes if (n["cell"], n["build"]) == key]
        v = overall(rs, ns)
        worst = max((max(r.below, r.above) for r in rs), default=0.0)
        subject = f"{BUILDS[key[1]]['lib']}__{key[0]}"
        checks[unmet.check_id("junction", subject, "every diffusion node within the diode limit")] = (
            v == "PASS", f"{v}: worst {worst * 1000:.0f} mV against {lim * 1000:.0f} mV")
    subjects = sorted({s.split(": ")[1] for s in checks} - {"library"}) + ["library"]
    want = len(DRIVERS) * len(BUILDS)
    checks[unmet.check_id("junction", "library", "every driver checked")] = (
        len(subjects) - 1 == want, f"{len(subjects) - 1} of {want} drivers, {len(rows)} node/corner/supply entries")
    ok, lines = unmet.verdict("junction", subjects, checks)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
