"""The conditions reports/junction.md states, against the bench's (junction.py): its bench paragraph, its criterion,
its "Runs" table (one row per driver, build, corner and supply; each counted phase 5x the one before; Y switched
in each), and where its worst-node table puts the worst nodes; and the bench's own file against its module. The
"Runs" table is also what the bench runs (junction.plan)."""
from __future__ import annotations

import re

from ..tech import BUILDS
from . import junction as J, junction_limit as JL
from .junction_compare import case_key, table

RUNS_HEAD = "| cell | build | corner | VDD | too short"


def runs_table(report: str) -> dict[tuple, dict]:
    """(cell, build, corner, vdd) -> {"short": [s], "phases": [s], "switched": 'yy..', "dc": mV or None}."""
    out = {}
    for _, c in table(report.splitlines(), RUNS_HEAD):
        nums = (lambda s: [] if s.strip() == "-" else [float(x) for x in s.split(",")])
        dc = c[8].split()[0]
        out[(c[0], c[1], c[2], float(c[3]))] = {"short": nums(c[4]), "phases": nums(c[5]), "switched": c[6],
                                                "dc": None if dc == "-" else float(dc)}
    return out


def _same(a: list[float], b: list[float]) -> bool:
    return len(a) == len(b) and all(abs(x - y) <= 1e-6 * abs(y) for x, y in zip(a, b))


def condition_faults(report: str, b: dict) -> list[str]:
    out = []
    bench_par = next((ln for ln in report.splitlines() if ln.startswith("Bench: ")), "")
    netlist = f"{'R+C' if J.EXTRACTION == 'rc' else 'C-only'} extraction (build/ext/*.{J.EXTRACTION}.spice)"
    sequence = f"input A {'high' if J.STIM[0] else 'low'} (preamble), then " + \
        ", ".join("rise" if s else "fall" for s in J.STIM[1:])
    corners = ", ".join(f"{k} {t:g} C" for k, (_, t) in J.ALL_CORNERS.items())
    for want, what in ((netlist, "netlist"), (sequence + ";", "input sequence"),
                       (f"; {J.LOAD * 1e15:g} fF on Y;", "load"), (f"corners {corners};", "corners")):
        if want not in bench_par:
            out.append(f"junction.md's bench: its {what} is not the bench's ({want!r})")
    crit = f"Criterion: junction forward current = {JL.FRACTION:.0%} of the on-current of the weakest output-stage " \
           f"device (|Vgs| = |Vds| = {JL.VON:g} V, same corner and temperature)."
    if crit not in report or not all(d in report for d in JL.DIODES.values()):
        out.append("junction.md's limit criterion or diode models are not the bench's")
    lim = b.get("limit") or {"corners": {}}
    for m in re.finditer(r"^  (tt|ff) \S+ C: weakest output device (\S+) W=\S+ um in (\S+): I_on", report, re.M):
        c = lim["corners"].get(m[1])
        ion = c and c["on_current"].get(f"{m[3]} {m[2]}")
        if not c or ion is None or ion > c["on_current"][c["weakest"]] * (1 + 1e-9):  # ties: same device
            got = c["weakest"] if c else "not derived"
            out.append(f"junction.md limit: the weakest output device at {m[1]} is {m[3]} {m[2]}; the bench's: {got}")
    if len(re.findall(r"weakest output device", report)) != len(JL.CORNERS):
        out.append("junction.md limit: not one weakest output device per corner of the bench")
    rt = runs_table(report)
    want = {(c, b_, k, v) for c in J.DRIVERS for b_ in BUILDS for k in J.ALL_CORNERS for v in J.VDDS}
    if set(rt) != want:
        out.append(f"junction.md runs: cases {sorted(set(rt) ^ want)} missing or not the bench's")
    for (cell, build, corner, vdd), row in sorted(rt.items()):
        lab, ph = f"junction.md runs {cell} {build} {corner} {vdd:g} V", row["phases"]
        if not ph or any(abs(b_ / a - J.PHASE_X) > 1e-6 * J.PHASE_X for a, b_ in zip(ph, ph[1:])):
            out.append(f"{lab}: phases counted {ph} are not each {J.PHASE_X:g}x the one before")
        elif row["short"] and abs(ph[0] / row["short"][-1] - J.PHASE_X) > 1e-6 * J.PHASE_X:
            out.append(f"{lab}: the first phase counted {ph[0]:g} s is not {J.PHASE_X:g}x the last too short")
        if row["switched"] != "y" * (len(ph) + (row["dc"] is not None)):
            out.append(f"{lab}: Y did not switch in every run ({row['switched']})")
    named = set()
    for _, c in table(report.splitlines(), "| cell | build | worst net |"):
        for col in (4, 5):
            m = re.search(r", (\w+ [0-9.]+ V)\)$", c[col])
            named.add(case_key(c[0], c[1], m[1]) if m else None)
    cases = {f"{c} {b_} {k} {v:g}" for c, b_, k, v in rt}
    if not named <= cases:
        out.append(f"junction.md's worst nodes are at {sorted(map(str, named - cases))}, not cases of its runs")
    return out + bench_faults(b, report)


def bench_faults(b: dict, report: str | None = None) -> list[str]:
    """The bench's file against its module: conditions, every case and phase of the report's runs (default: the
    committed one), Y switched, DC point reached."""
    out = []
    want = {"extraction": J.EXTRACTION, "load": J.LOAD, "edge": J.EDGE, "stim": list(J.STIM),
            "options": J.dk.OPTIONS, "geo_per_decade": J.GEO_PER_DECADE, "ramp_points": J.RAMP_POINTS}
    for k, v in want.items():
        if b.get(k) != v:
            out.append(f"{J.OUT.name}: {k} is {b.get(k)!r}, the bench's is {v!r}: run it again")
    jobs = J.plan(report)
    want = {k: sorted((j.phase, list(j.stim)) for j in jobs if j.key == k) for k in {j.key for j in jobs}}
    for key, case in sorted(b.get("cases", {}).items()):
        got = sorted((r["phase"], r["stim"]) for r in case.get("runs", []))
        if len(got) != len(want.get(key, [])):
            out.append(f"{J.OUT.name}: {key} V: runs at {got}, the report counted {want.get(key, [])}")
    for job in jobs:
        runs = b.get("cases", {}).get(job.key, {}).get("runs", [])
        r = next((r for r in runs if abs(r["phase"] - job.phase) <= 1e-9 * job.phase
                  and r["stim"] == list(job.stim)), None)
        if r is None:
            out.append(f"{J.OUT.name}: {job.key} V phase {job.phase:g} s not measured")
        elif not r["switched"] or r["op_fallback"]:
            out.append(f"{J.OUT.name}: {job.key} V phase {job.phase:g} s: Y switched {r['switched']}, "
                       f"DC point by the transient fallback {r['op_fallback']}")
    if not b.get("limit"):
        out.append(f"{J.OUT.name}: no limit derivation")
    return out


def faults(report: str, readme_text: str, b: dict) -> list[str]:
    """Every condition that differs and every compared figure outside its tolerance (junction_compare)."""
    from .junction_compare import figures
    return condition_faults(report, b) + [p for f in figures(report, readme_text, b) if (p := f.problem())]
