"""reports/liberty-check.md: what the bench is, its tolerances, and every comparison row (deterministic: fixed
order, numbers to 4 significant digits, no dates), then the kit's cells measured on the same bench."""
from __future__ import annotations

import math
from pathlib import Path

from .. import ROOT
from ..tech import CORNERS, LIB_HOLD, LIB_WINDOW, STATIC_HOLD
from . import limits
from .compare import Row, compare_all, rise_fall_split, worst
from .runs import KIT, KIT_BUILD

OUT = ROOT / "reports" / "liberty-check.md"
UNITS = {"cell_rise": "us", "cell_fall": "us", "rise_transition": "us", "fall_transition": "us",
         "rise_power": "pJ", "fall_power": "pJ", "rise_capacitance": "pF", "fall_capacitance": "pF",
         "capacitance": "pF", "leakage_power": "pW", "cell_leakage_power": "pW", "max_capacitance": "pF",
         "default_max_transition": "us"}


def fmt(v) -> str:
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v + 0.0:.4g}"  # + 0.0: no "-0"
    return str(v)


def row_line(r: Row) -> str:
    ratio = r.ratio if r.liberty != 0 else None
    ok = "ok" if r.ok else f"**NO** {r.why}"
    return (f"| {r.entry} | {r.cell} | {r.build} | {r.corner} | {r.point} | {fmt(r.liberty)} | {fmt(r.measured)} "
            f"| {'-' if ratio is None else f'{ratio:.4g}'} | {ok} |")


def _kit(meas: dict[str, dict]) -> list[str]:
    out = ["## The kit's cells on the same bench", "",
           f"sky130_fd_sc_hd cells from the kit's own netlist, at the {KIT_BUILD} build's middle table point and "
           f"holds; leakage after the steady-state hold. Units: us, pJ, fF, pW.", "",
           "| cell | corner | slew | load fF | cell_rise | cell_fall | rise_tr | fall_tr | rise_power | fall_power "
           "| cap rise fF | cap fall fF | leakage A | leakage !A |", "|" + "---|" * 14]
    for name in KIT:
        for corner in CORNERS:
            m = meas.get(f"kit__{name}.{corner}", {})
            p = next((v for k, v in sorted(m.items()) if k.startswith("p")), None)
            lk = m.get("leak", {}).get("power", {})
            if p is None:
                out.append(f"| {name} | {corner} | not measured: run the bench |" + " |" * 11)
                continue
            vals = [p["slew"] * 1e6, p["load"] * 1e15] + [p[k] * 1e6 for k in
                                                           ("cell_rise", "cell_fall", "rise_transition",
                                                            "fall_transition")]
            vals += [p["rise_power"] * 1e12, p["fall_power"] * 1e12, p["rise_capacitance"] * 1e15,
                     p["fall_capacitance"] * 1e15, lk.get("A", float("nan")) * 1e12, lk.get("!A", float("nan")) * 1e12]
            out.append(f"| {name} | {corner} | " + " | ".join(f"{v:.4g}" for v in vals) + " |")
    return out + [""]


TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def history(meas: dict[str, dict]) -> list[str]:
    """Per cell and corner, the delay or transition whose two input histories differ most at the compared points:
    each entry of the Liberty is the larger, so an edge after the other history is faster by the shortfall."""
    out = ["## Input history", "",
           "Each timing entry is the larger of the two input histories (every level held the long hold, every level "
           "held one phase). Per cell and corner, the entry and point where the two differ most on the bench, "
           "and by how much the other history falls short of the larger (an edge after it is that much faster "
           "than the Liberty). Units: us.", "",
           "| cell | corner | entry | point | long hold | short hold | shortfall |", "|---|---|---|---|---|---|---|"]
    for (cell, corner), (gap, e, part, a, b) in history_gaps(meas).items():
        out.append(f"| {cell} | {corner} | {e} | {part[1]},{part[2]} | {fmt(a * 1e6)} | {fmt(b * 1e6)} "
                   f"| {gap * 100:.1f} % |")
    return out + [""]


def history_gaps(meas: dict[str, dict]) -> dict[tuple[str, str], tuple[float, str, str, float, float]]:
    """(cell, corner) -> (shortfall, entry, point 'pIJ', long-hold value, short-hold value) where the two input
    histories differ most on the bench: the shortfall is 1 - smaller / larger (the first of equals)."""
    out = {}
    for key, parts in sorted(meas.items()):
        if key.startswith("kit__") or "__" not in key or not isinstance(parts, dict):
            continue
        worst = None
        for part, p in sorted(parts.items()):
            hist = p.get("history") if part.startswith("p") and isinstance(p, dict) else None
            if not hist or len(hist) != 2:
                continue
            for e in TIMING:
                a, b = hist[0][e], hist[1][e]
                gap = 1 - min(a, b) / max(a, b)
                if worst is None or gap > worst[0]:
                    worst = (gap, e, part, a, b)
        if worst is not None:
            out[tuple(key.rsplit(".", 1))] = worst
    return out


def percent(x: float) -> str:
    """A fraction as the report and the README print a percentage: 2 significant digits (0.0058 -> '0.58')."""
    return f"{x * 100:.2g}"


def measured(libs: Path, rows: list[Row]) -> dict[str, str]:
    """What the Tolerances table states of this run: each group's worst agreement above its floor (leakage: at
    tt) and how far each cell's rise and fall lie apart (compare.worst, compare.rise_fall_split)."""
    out = {}
    for g, entries in limits.GROUPS.items():
        r = worst(rows, entries, "tt" if g == "leakage" else None)
        out[g] = percent(abs(r.ratio - 1)) if r is not None else "-"
    for g, tables in (("delays", ("cell_rise", "cell_fall")), ("transitions", ("rise_transition", "fall_transition"))):
        out[g + " split"] = f"{math.floor(rise_fall_split(libs, tables)[0] * 100)}"  # "or more": rounded down
    return out


def render(libs: Path, meas: dict[str, dict], rows: list[Row] | None = None) -> str:
    rows = compare_all(libs, meas) if rows is None else rows
    bad = [r for r in rows if not r.ok]
    holds = ", ".join(f"{b} {k} {LIB_HOLD[(b, k)]:g} s and {LIB_WINDOW[(b, k)]:g} s" for b, k in sorted(LIB_HOLD))
    lines = ["# Liberty check", "",
             "Regenerated by `python -m ulvbootlabs.libcheck -j 2` (runs the bench, saves build/libcheck/*.json, "
             "compares the Liberty files in views/); `--report-only` compares the saved measurements again.", "",
             "Each Liberty entry is checked against an independent bench (ulvbootlabs/libcheck) that shares no code "
             "with the characterizer beyond the extracted netlist and the kit's models: its own decks, Liberty "
             "reader, time-step control (a geometric breakpoint grid after every edge, then a uniform grid of "
             "1500 points over each measured output edge on a second pass) and waveform measurement (ngspice "
             "wrdata, linear-interpolated crossings, trapezoid integrals). Supplies and input rise together "
             "from 0 V (no DC operating point); the input falls after one phase (preamble), then holds each level "
             "for the long hold in turn (low, a measured rise, high, a measured fall), then for one phase each "
             "(two more measured edges), and each entry is the larger of the two histories, as the Liberty's "
             f"header states; long holds and phases: {holds}. Each measured edge is read over the phase after "
             "its start. Leakage is read at the end of a transient hold of "
             + ", ".join(f"{STATIC_HOLD[k]:g} s at {k}" for k in CORNERS) + " after an edge into each input "
             "state (cells without inputs: supplies ramped up, then held), from VPWR and VPB. timing_sense comes "
             "from the output levels at the end of those holds. Limits: a sweep of the loads (the load indices and "
             "max_capacitance) at slew = max_transition.", "",
             "Units as in the Liberty: us, pF, pJ (internal energy per edge), pW. Points are (slew index, load "
             "index) of the Liberty's own tables; ratio = Liberty / bench.", "",
             "## Tolerances", "", "| entry | within | floor (absolute) | why |", "|---|---|---|---|"]
    for entry, (tol, floor, why) in limits.explained(measured(libs, rows)).items():
        lines.append(f"| {entry} | {tol} | {floor} | {why} |")
    lines += [""] + history(meas)
    lines += [f"## Rows: {len(rows)}, outside tolerance: {len(bad)}", "",
              "| entry | cell | build | corner | point | Liberty | bench | ratio | ok |",
              "|---|---|---|---|---|---|---|---|---|"]
    lines += [row_line(r) for r in rows]
    lines += [""] + _kit(meas)
    return "\n".join(lines)


def write(libs: Path, meas: dict[str, dict], out: Path = OUT) -> list[Row]:
    """Write the report; return the rows outside tolerance."""
    rows = compare_all(libs, meas)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(libs, meas, rows))
    return [r for r in rows if not r.ok]
