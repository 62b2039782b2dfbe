"""reports/drivers.md and reports/driver-delays.md read and compared with the bench's runs (ladders.py).

Compared: every figure of driver-delays.md (ladders.ROWS: every row), the delays of both drivers in both builds and
of the kit's inv_16; drivers.md's delays into 1 and 4 segments, its energy per cycle, its energy with leakage and both
energy ratios to inv_16 (tt 0.45 V). A figure agrees when it is within its tolerance of the bench's beyond the
report's rounding (delays 3 significant digits, energies 0.1 fJ, ratios 0.01); `n/s` agrees only with a bench run
whose output did not switch (not at 90 % / 10 % of VDD at 95 % of the held level).

Tolerances, from the measured agreement (150 delay figures, 10 energies, 10 ratios). The reports' bench
(grader/ladder.py) lets ngspice step up to hold / 2000, longer than the fastest edges: cut 10x, its figures moved
by up to 2 % at tt and 10 % at ss, to within 0.4 % (tt) and 1.8 % (ss) of this bench's on the six rows tried; this
bench moves 0.1 % when its grid is halved.
- tt, 1 %: worst 0.88 % beyond rounding (inv_16 tt 0.50 V 1 seg rise: report 0.97 us, bench 0.961 us; the reports'
  bench gives 0.960 us with the finer step); capped by the closest rise/fall pair, fast boot_ee at tt 0.45 V into
  1 segment (0.493 / 0.487 us): swapped, its rise is 1.3 % off the bench.
- ss, 4 %: worst 2.8 % beyond rounding (boot_ee fast ss 0.30 V 4 seg rise: report 7.72e4 us, bench 7.51e4 us; the
  reports' bench gave 7.45e4 us with this copy alone in its deck); 1.7 % with the reports' bench on a 100x finer
  step (boot_conv sleep-lean ss 0.45 V 1 seg rise: 3.97e4 us against 3.90e4 us). The closest rise/fall pair at ss
  (boot_conv sleep-lean ss 0.45 V 1 seg, 3.83e4 / 4.15e4 us) swapped is 6.3 % off.
- energies (per cycle, and with leakage), 1 %: worst 0.39 % (fast boot_ee per cycle: report 79.3 fJ, bench
  79.0 fJ); ratios to inv_16, 2 % (the quotient of two energies each within 1 %): worst 0.5 %.
All far below the 50 % / 100 % of a factor of 2. Two figures of driver-delays.md as committed (b09aa11) fall
outside, both from that step: inv_16 tt 0.30 V 1 seg fall (report 19.2 us; its bench 18.79 us with a 10x finer
step; this bench 18.79 us) and fast boot_ee ss 0.40 V 4 seg rise (report 1.61e3 us; 1.45e3 us; 1.43e3 us).
"""
from __future__ import annotations

import math
import re

from ..tech import BUILDS
from . import ladders as L

TOL = {"tt": 0.01, "ss": 0.04}
TOL_ENERGY, TOL_RATIO = 0.01, 0.02
# The reports' rounding: drivers.md prints energies to 0.1 fJ and ratios to 0.01 (half a unit of the last digit);
# delays are printed to 3 significant digits (half_ulp).
ROUND_ENERGY, ROUND_RATIO = 0.05e-15, 0.005
CELLS = {"boot_conv": "boot_conv", "boot_ee": "boot_ee", L.KIT: "inv_16 (kit)"}  # cell -> driver-delays column
DELAY_COLS = {1: "delay 1 seg rise / fall", 4: "delay 4 seg rise / fall"}
ENERGY_COL, RATIO_COL, TOTAL_COL = "energy / cycle (fJ)", "x inv_16", "with leakage (fJ, x inv_16)"
FIGURES = [(b, k, v, n, c, e) for k, v, n in L.ROWS for b in BUILDS for c in CELLS for e in ("rise", "fall")]
DRIVER_ROWS = [(c, b) for c in L.DRIVERS for b in BUILDS] + [(L.KIT, None)]  # drivers.md's rows compared


def key(cell: str, build: str | None, corner: str, vdd: float, n: int) -> str:
    return L.Job(cell, None if cell == L.KIT else build, corner, vdd, n).key


def cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def half_ulp(x: float, digits: int = 3) -> float:
    """Half a unit in the last place of x printed to `digits` significant digits (the reports' :.3g)."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(x))) - digits + 1) if x else 0.0


def check(label: str, text: str, got: float | None, tol: float, unit: float, rounding: float | None = None):
    """None when the report's figure `text` (in `unit`) agrees with the bench's `got` (SI; None: not switched);
    else what differs. rounding: the report's (absolute, SI); default half a unit of its 3rd digit."""
    if text == "n/s" or got is None:
        return None if text == "n/s" and got is None else \
            f"{label}: report {text}, bench {'n/s' if got is None else f'{got / unit:.4g}'}"
    try:
        rep = float(text) * unit
    except ValueError:
        return f"{label}: report {text!r} is not a figure"
    slack = tol * abs(got) + (half_ulp(rep) if rounding is None else rounding)
    return None if abs(rep - got) <= slack else \
        f"{label}: report {text}, bench {got / unit:.4g} ({(rep / got - 1) * 100:+.1f} %, tolerance {tol * 100:g} %)"


def delay_check(label: str, text: str, got: float | None, corner: str):
    """check() of a delay (printed in us) at `corner`: TOL[corner] beyond the 3-digit rounding."""
    return check(label, text, got, TOL[corner], 1e-6)


def energy_check(label: str, text: str, got: float):
    """check() of an energy (printed in fJ): TOL_ENERGY beyond ROUND_ENERGY."""
    return check(label, text, got, TOL_ENERGY, 1e-15, ROUND_ENERGY)


def ratio_check(label: str, text: str, got: float):
    """check() of an energy ratio to inv_16: TOL_RATIO beyond ROUND_RATIO."""
    return check(label, text, got, TOL_RATIO, 1, ROUND_RATIO)


def delay_rows(lines: list[str]):
    """(line index, (build, corner), column headers, cells) of every table row of driver-delays.md."""
    sec, cols = None, []
    for i, line in enumerate(lines):
        m = re.match(r"## (\S+), (\S+)\s*$", line)
        sec, cols = (m.groups() if m else sec), (cells(line) if line.startswith("| VDD") else cols)
        if sec and re.match(r"\| [0-9.]+ \| \d+ \|", line):
            yield i, sec, cols, cells(line)


def delays_table(text: str) -> dict[tuple, str]:
    """(build, corner, vdd, n, cell, edge) -> driver-delays.md's figure as printed."""
    out = {}
    for _, sec, cols, row in delay_rows(text.splitlines()):
        c = dict(zip(cols, row))
        for cell, col in CELLS.items():
            for edge in ("rise", "fall"):
                out[(*sec, float(c["VDD (V)"]), int(c["segments"]), cell, edge)] = c.get(f"{col} {edge}", "-")
    return out


def label(build, corner, vdd, n, cell, edge="") -> str:
    return f"driver-delays.md {build} {corner} {vdd:g} V {n} seg {cell} {edge}".rstrip()


def delay_faults(text: str, b: dict) -> list[str]:
    """Every compared figure of driver-delays.md that disagrees with the bench's measurements `b` (ladders.json)."""
    tab, out = delays_table(text), []
    for build, corner, vdd, n, cell, edge in FIGURES:
        lab, fig = label(build, corner, vdd, n, cell, edge), tab.get((build, corner, vdd, n, cell, edge))
        run = b["runs"].get(key(cell, build, corner, vdd, n))
        if fig is None or run is None:
            out.append(f"{lab}: {'not in the report' if fig is None else 'not measured'}")
            continue
        out.append(delay_check(lab, fig, run[edge], corner))
    return [f for f in out if f]


def drivers_rows(text: str) -> dict[tuple, dict]:
    """(cell, build or None for the kit) -> {column: drivers.md's figure as printed}."""
    lines = text.splitlines()
    cols = cells(next(ln for ln in lines if ln.startswith("| cell | build |")))
    out = {}
    for ln in lines:
        c = cells(ln)
        if ln.startswith("| ") and len(c) == len(cols) and c[0].split()[0] in CELLS:
            out[(c[0].split()[0], None if c[1] == "-" else c[1])] = dict(zip(cols, c))
    return out


def driver_faults(text: str, b: dict) -> list[str]:
    """Every compared figure of drivers.md that disagrees with the bench's measurements `b` (ladders.json)."""
    rows, out = drivers_rows(text), []
    corner, vdd, n_e = L.ENERGY
    kit = b["runs"][key(L.KIT, None, *L.ENERGY)]
    for cell, build in DRIVER_ROWS:
        lab, row = f"drivers.md {cell} {build or 'kit'}", rows.get((cell, build))
        if row is None:
            out.append(f"{lab}: no row")
            continue
        for n, col in DELAY_COLS.items():
            run, figs = b["runs"][key(cell, build, corner, vdd, n)], row[col].split(" / ")
            if len(figs) != 2:
                out.append(f"{lab} {col}: {row[col]!r} is not rise / fall")
                continue
            for fig, edge in zip(figs, ("rise", "fall")):
                out.append(delay_check(f"{lab} {n} seg {edge}", fig, run[edge], corner))
        run = b["runs"][key(cell, build, corner, vdd, n_e)]
        m = re.fullmatch(r"(\S+) \((\S+)x\)", row[TOTAL_COL])
        total, ratio_total = m.groups() if m else (row[TOTAL_COL], "-")
        out += [energy_check(f"{lab} energy", row[ENERGY_COL], run["energy_cycle"]),
                ratio_check(f"{lab} ratio", row[RATIO_COL], run["energy_cycle"] / kit["energy_cycle"]),
                energy_check(f"{lab} with leakage", total, run["energy_total"]),
                ratio_check(f"{lab} ratio with leakage", ratio_total, run["energy_total"] / kit["energy_total"])]
    return [f for f in out if f]


def condition_faults(delays: str, drivers: str) -> list[str]:
    """The conditions the reports state against the bench's: the segment, the holds, the edge, the supply."""
    out = []
    m = re.search(r"R = ([0-9.]+) ohm, C = ([0-9.]+) fF", delays)
    if not m or abs(float(m[1]) - L.SEG_R) > 0.05 or abs(float(m[2]) * 1e-15 - L.SEG_C) > 0.005e-15:
        out.append(f"driver-delays.md's segment is not R = {L.SEG_R} ohm, C = {L.SEG_C * 1e15:.2f} fF")
    m = re.search(r"held (\d+) ms at tt and (\d+) s at ss at 0.45 V, (\d+)x / (\d+)x longer at 0.4 V and "
                  r"(\d+)x / (\d+)x at 0.3 V", delays)
    want = (L.HOLD["tt"] * 1e3, L.HOLD["ss"], *L.STRETCH[0.4].values(), *L.STRETCH[0.3].values())
    if not m or tuple(float(x) for x in m.groups()) != want:
        out.append(f"driver-delays.md's holds are not the bench's {want}")
    if f"({L.SLEW / 0.8 * 1e9:g} ns edges)" not in delays:
        out.append(f"driver-delays.md's input edge is not {L.SLEW / 0.8 * 1e9:g} ns")
    if "tt 25 C, 0.45 V unless" not in drivers or "per cycle (rise + fall) into 4 segments" not in drivers:
        out.append("drivers.md's condition is not tt 25 C, 0.45 V, energy into 4 segments")
    if "(1 ms per input level" not in drivers:
        out.append("drivers.md's energy with leakage is not over 1 ms per input level")
    return out


def faults(delays: str, drivers: str, b: dict) -> list[str]:
    return condition_faults(delays, drivers) + delay_faults(delays, b) + driver_faults(drivers, b)
