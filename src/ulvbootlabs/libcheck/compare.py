"""Liberty against the independent bench: one row per entry, cell, build, corner and point, each with the
Liberty's value, the bench's (both in the Liberty's units), ok and, when not ok, why."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell, library
from ..tech import BUILDS, CORNERS, VDD
from . import libparse as lp
from .limits import LEVEL, MIDDLE, TOL, floor, points, shift_of
from .runs import lib_path

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")


@dataclass
class Row:
    entry: str
    cell: str
    build: str
    corner: str
    point: str
    liberty: float | str | None
    measured: float | str | None
    ok: bool
    why: str = ""
    by_floor: bool = False  # it agrees because |Liberty - bench| is within the entry's absolute floor

    @property
    def ratio(self) -> float | None:
        if isinstance(self.liberty, float) and isinstance(self.measured, float) and self.measured != 0:
            return self.liberty / self.measured
        return None


def under_floor(entry: str, lib: float, meas: float, unit: float, phase: float) -> bool:
    """|Liberty - bench| (SI) is within the entry's absolute floor (limits.floor)."""
    return math.isfinite(lib) and math.isfinite(meas) and abs(lib - meas) * unit <= floor(entry, phase)


def within(entry: str, lib: float, meas: float, unit: float, phase: float) -> tuple[bool, str]:
    """lib and meas in the Liberty's unit (unit: its SI value). Relative tolerance TOL[entry], or an absolute
    difference below the entry's floor (limits.floor, SI)."""
    if not (math.isfinite(lib) and math.isfinite(meas)):
        return False, "not a number"
    if under_floor(entry, lib, meas, unit, phase):
        return True, ""
    tol = TOL[entry]
    if meas != 0 and abs(lib / meas - 1) <= tol:
        return True, ""
    rel = f"{(lib / meas - 1) * 100:+.1f} %" if meas != 0 else "bench 0"
    return False, f"{rel}, beyond {tol * 100:g} %"


class Checker:
    def __init__(self, lib: lp.Library, build: str, corner: str, meas: dict[str, dict]):
        self.lib, self.build, self.corner, self.meas = lib, build, corner, meas
        self.rows: list[Row] = []

    def num(self, entry: str, cell: str, point: str, lib_v: str | float | None, meas_si: float | None,
            unit: float, why_missing: str = "", phase: float = 0.0) -> None:
        meas = None if meas_si is None else meas_si / unit
        if lib_v is None or meas is None:
            why = why_missing or ("not in the Liberty" if lib_v is None else "not measured: run the bench")
            self.rows.append(Row(entry, cell, self.build, self.corner, point,
                                 None if lib_v is None else float(lib_v), meas, False, why))
            return
        ok, why = within(entry, float(lib_v), meas, unit, phase)
        self.rows.append(Row(entry, cell, self.build, self.corner, point, float(lib_v), meas, ok, why,
                             under_floor(entry, float(lib_v), meas, unit, phase)))

    def text(self, entry: str, cell: str, lib_v: str | None, meas: str | None) -> None:
        ok = lib_v is not None and lib_v == meas
        why = "" if ok else ("not in the Liberty" if lib_v is None else f"bench says {meas}")
        self.rows.append(Row(entry, cell, self.build, self.corner, "-", lib_v, meas, ok, why))

    def cell(self, cell: Cell) -> None:
        name = cell.full_name(self.build)
        m = self.meas.get(f"{name}.{self.corner}", {})
        g = self.lib.cells().get(name)
        if g is None:
            self.rows.append(Row("cell", cell.name, self.build, self.corner, "-", None, name, False,
                                 "cell not in the Liberty"))
            return
        leak = m.get("leak", {}).get("power", {})
        lib_leak = lp.leakage(g)
        states = sorted(leak) if leak else ([f"!{cell.inputs[0]}", cell.inputs[0]] if cell.inputs else [""])
        for s in states:
            self.num("leakage_power", cell.name, s or "-", lib_leak.get(s), leak.get(s), self.lib.leak)
        mean = sum(leak.values()) / len(leak) if leak else None
        self.num("cell_leakage_power", cell.name, "-", g.get("cell_leakage_power"), mean, self.lib.leak)
        if cell.inputs and cell.outputs:
            self.arc(cell, g, m)

    def arc(self, cell: Cell, g: lp.Group, m: dict) -> None:
        pins = lp.pins(g)
        inp, out = pins.get(cell.inputs[0]), pins.get(cell.outputs[0])
        if inp is None or out is None:
            self.rows.append(Row("pin", cell.name, self.build, self.corner, "-", None, "A/Y", False,
                                 "pin missing in the Liberty"))
            return
        tm, pw = lp.timing(out), lp.power(out)
        if tm is None or tm.first("cell_rise") is None:
            self.rows.append(Row("timing", cell.name, self.build, self.corner, "-", None, None, False,
                                 "no timing tables in the Liberty"))
            return
        shape = lp.table(tm.first("cell_rise"), self.lib.templates)
        for i, j in points(len(shape.index_1), len(shape.index_2), shift_of(self.lib, g.args[0])):
            p = m.get(f"p{i}{j}")
            for entry in TABLES + ENERGIES:
                grp = (tm if entry in TABLES else pw)
                tab_g = grp.first(entry) if grp is not None else None
                unit = self.lib.time if entry in TABLES else self.lib.energy
                if tab_g is None or p is None:
                    self.num(entry, cell.name, f"{i},{j}", None if tab_g is None else math.nan,
                             None if p is None else p.get(entry), unit)
                    continue
                tab = lp.table(tab_g, self.lib.templates)
                off = _moved(tab, i, j, p, self.lib)
                self.num(entry, cell.name, f"{i},{j}", tab.values[i][j], p.get(entry), unit, off, p["phase"])
                if off:
                    self.rows[-1].ok, self.rows[-1].why = False, off
        cap = m.get(f"p{MIDDLE[0]}{MIDDLE[1]}", {})
        rc, fc = cap.get("rise_capacitance"), cap.get("fall_capacitance")
        mid = f"{MIDDLE[0]},{MIDDLE[1]}"
        self.num("rise_capacitance", cell.name, mid, inp.get("rise_capacitance"), rc, self.lib.cap)
        self.num("fall_capacitance", cell.name, mid, inp.get("fall_capacitance"), fc, self.lib.cap)
        self.num("capacitance", cell.name, mid, inp.get("capacitance"),
                 None if rc is None or fc is None else (rc + fc) / 2, self.lib.cap)
        self.text("timing_sense", cell.name, tm.get("timing_sense") if tm else None, _sense(m, cell.inputs[0]))
        self.text("related_pin", cell.name, tm.get("related_pin") if tm else None, cell.inputs[0])
        self.text("internal_power related_pin", cell.name, pw.get("related_pin") if pw else None, cell.inputs[0])
        self.limit(cell, out, m.get("limit"))

    def limit(self, cell: Cell, out: lp.Group, sweep: dict | None) -> None:
        tab = lp.table(lp.timing(out).first("cell_rise"), self.lib.templates)
        max_tr = out.get("max_transition") or self.lib.root.get("default_max_transition")
        max_cap = out.get("max_capacitance")
        if max_tr is None or max_cap is None or sweep is None:
            why = "max_capacitance or max_transition not in the Liberty" if sweep is not None or max_cap is None \
                else "limit not measured: run the bench"
            self.rows.append(Row("max_capacitance", cell.name, self.build, self.corner, "limit",
                                 None if max_cap is None else float(max_cap), None, False, why))
            return
        max_tr, max_cap = float(max_tr), float(max_cap)
        t_si, c_si = max_tr * self.lib.time, max_cap * self.lib.cap
        loads = [r["load"] for r in sweep["loads"]]
        worst = [max(r["rise_transition"], r["fall_transition"]) for r in sweep["loads"]]
        own = _own_limit(loads, worst, t_si, max(tab.index_2) * self.lib.cap)
        whys = []
        if not _same(sweep["slew"], t_si):
            whys.append(f"bench measured at slew {sweep['slew'] / self.lib.time:.4g}, not max_transition: run it")
        if max_cap > max(tab.index_2) * (1 + 1e-9):
            whys.append(f"above the largest load index {max(tab.index_2):g}")
        if not loads[0] * (1 - 1e-9) <= c_si <= loads[-1] * (1 + 1e-9):
            whys.append("outside the measured loads: run the bench")
        else:
            tr = _interp(loads, worst, c_si)
            miss = limit_miss(tr, t_si, max_cap < max(tab.index_2) * (1 - 1e-9))
            if miss == "above":
                whys.append(f"transition {tr / self.lib.time:.4g} exceeds max_transition {max_tr:.4g}")
            if miss == "below":
                whys.append(f"transition {tr / self.lib.time:.4g} below max_transition {max_tr:.4g}: "
                            f"not the largest load")
        self.rows.append(Row("max_capacitance", cell.name, self.build, self.corner, "limit", max_cap,
                             own / self.lib.cap, not whys, "; ".join(whys)))


def limit_miss(tr: float, max_tr: float, below_largest: bool) -> str | None:
    """How the bench's worst output transition `tr` at max_capacitance misses max_transition `max_tr` (both s):
    "above" when it exceeds it by more than TOL["limit"]; "below" when it falls short of it by more and
    max_capacitance is below the largest load index (`below_largest`: then it is not the largest load whose
    transitions stay within max_transition); None when it agrees."""
    if tr > max_tr * (1 + TOL["limit"]):
        return "above"
    if below_largest and tr < max_tr * (1 - TOL["limit"]):
        return "below"
    return None


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b))


def _moved(tab: lp.Table, i: int, j: int, p: dict, lib: lp.Library) -> str:
    if _same(tab.index_1[i] * lib.time, p["slew"]) and _same(tab.index_2[j] * lib.cap, p["load"]):
        return ""
    return "the Liberty's index differs from the point the bench measured: run the bench"


def _interp(xs: list[float], ys: list[float], x: float) -> float:
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    return ys[0] if x <= xs[0] else ys[-1]


def _own_limit(loads: list[float], worst: list[float], max_tr: float, largest: float) -> float:
    """The largest load (up to the largest index) whose worst transition stays within max_tr, interpolated."""
    best = 0.0
    for k, (c, tr) in enumerate(zip(loads, worst)):
        if c > largest * (1 + 1e-9):
            break
        if tr <= max_tr:
            best = c
        else:
            if k and worst[k - 1] <= max_tr:
                best = loads[k - 1] + (c - loads[k - 1]) * (max_tr - worst[k - 1]) / (tr - worst[k - 1])
            break
    return best


def _sense(m: dict, inp: str) -> str | None:
    lv = m.get("leak", {}).get("level", {})
    hi, lo = lv.get(inp), lv.get(f"!{inp}")
    if hi is None or lo is None:
        return None
    if hi >= (1 - LEVEL) * VDD and lo <= LEVEL * VDD:
        return "positive_unate"
    if lo >= (1 - LEVEL) * VDD and hi <= LEVEL * VDD:
        return "negative_unate"
    return f"neither (A=1: {hi:.3g} V, A=0: {lo:.3g} V)"


def compare(lib: lp.Library, build: str, corner: str, meas: dict[str, dict],
            cells: list[Cell] | None = None) -> list[Row]:
    ch = Checker(lib, build, corner, meas)
    for c in cells or library():
        ch.cell(c)
    dmt = lib.default_max_transition()
    slews = sorted({s for c in lib.cells().values() for p in lp.pins(c).values() if lp.timing(p) is not None
                    for s in lp.table(lp.timing(p).first("cell_rise"), lib.templates).index_1})
    largest = slews[-1] if slews else None
    ok = dmt is not None and largest is not None and _same(dmt, largest)
    ch.rows.append(Row("default_max_transition", "-", build, corner, "-", dmt, largest, ok,
                       "" if ok else "not the largest input-slew index"))
    return ch.rows


def compare_all(libs: Path, meas: dict[str, dict]) -> list[Row]:
    rows = []
    for build in BUILDS:
        for corner in CORNERS:
            rows += compare(lp.load(lib_path(libs, build, corner)), build, corner, meas)
    return rows


# ---- figures of the comparison (reports/liberty-check.md and the README state them) ---------------------------
def worst(rows: list[Row], entries: tuple[str, ...], corner: str | None = None) -> Row | None:
    """The row of `entries` (at `corner`, or any) with the largest |Liberty / bench - 1| among the rows whose
    difference is above the entry's absolute floor (the first of equals); None when there is none."""
    best = None
    for r in rows:
        if r.entry in entries and r.ratio is not None and not r.by_floor and corner in (None, r.corner):
            if best is None or abs(r.ratio - 1) > abs(best.ratio - 1):
                best = r
    return best


def rise_fall_split(libs: Path, tables: tuple[str, str]) -> tuple[float, str]:
    """How far a swapped edge is from agreeing: for each cell with an arc, both builds and corners, the largest
    |rise / fall - 1| of `tables` (cell_rise, cell_fall or the transitions) over the points the bench compares;
    the smallest of those over the cells, and which cell it is."""
    rise, fall = tables
    cells: dict[str, list[tuple[float, float]]] = {}
    for build in BUILDS:
        for corner in CORNERS:
            lib = lp.load(lib_path(libs, build, corner))
            for name in lib.timing_cells():
                out = [p for p in lp.pins(lib.cells()[name]).values() if lp.timing(p) is not None][0]
                r = lp.table(lp.timing(out).first(rise), lib.templates)
                f = lp.table(lp.timing(out).first(fall), lib.templates)
                cells[f"{name} {corner}"] = [(r.values[i][j], f.values[i][j])
                                             for i, j in points(len(r.index_1), len(r.index_2), shift_of(lib, name))]
    if not cells:
        raise ValueError(f"no cell with {rise} in {libs}")
    return least_split(cells)


def least_split(cells: dict[str, list[tuple[float, float]]]) -> tuple[float, str]:
    """Over the cells, the smallest of each cell's largest |rise / fall - 1| over its (rise, fall) pairs; and the
    cell (the first of equals)."""
    best = None
    for name, pairs in cells.items():
        split = max(abs(r / f - 1) for r, f in pairs)
        if best is None or split < best[0]:
            best = (split, name)
    return best
