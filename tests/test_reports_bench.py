"""Every simulated figure of the datasheets and of reports/ that is a cell's delay, transition, energy, pin
capacitance or leakage is the independent bench's own measurement or agrees with it (libcheck): the datasheets'
rows of the library's cells and of the kit's inv_16, buf_8 and clkbuf_16 (middle table point) against the bench's
run at that point; reports/leakage.md is the bench's steady state; the drivers' report quotes the Liberty's leakage
and ss transitions (which the bench checks). Each check has a planted fault. Needs the main run (build/libcheck)."""
import json
import re

import pytest

from ulvbootlabs import BUILD, ROOT
from ulvbootlabs.cells import library
from ulvbootlabs.libcheck.limits import TOL, floor
from ulvbootlabs.tech import BUILDS, CORNERS, LIB_HOLD
from ulvbootlabs.views.datasheet import KIT, OUT

BENCH = BUILD / "libcheck"
LOGIC = [c for c in library() if c.inputs]
# datasheet column -> (bench key at the middle point, unit of the column, tolerance entry)
COLS = {"input cap fF": ("cap", 1e-15, "capacitance"), "rise us": ("cell_rise", 1e-6, "cell_rise"),
        "fall us": ("cell_fall", 1e-6, "cell_fall"), "rise slew us": ("rise_transition", 1e-6, "rise_transition"),
        "fall slew us": ("fall_transition", 1e-6, "fall_transition"), "energy fJ": ("energy", 1e-15, "rise_power")}


def _bench(key: str) -> dict:
    f = BENCH / f"{key}.json"
    assert f.exists(), f"no {f}: run the main job (make all) or `python -m ulvbootlabs.libcheck` first"
    return json.loads(f.read_text())


def _at_middle(m: dict) -> dict:
    p = m["p22"]
    return {**p, "cap": (p["rise_capacitance"] + p["fall_capacitance"]) / 2,
            "energy": (p["rise_power"] + p["fall_power"]) / 2}


def _rows(text: str) -> dict[str, list[str]]:
    """Datasheet rows by their first two cells ('fast tt', 'kit inv_16 tt (kit)')."""
    head = next(line for line in text.splitlines() if line.startswith("| build | corner |"))
    cols = [c.strip() for c in head.strip("|").split("|")]
    out = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith(("| build", "|---")):
            cells = [c.strip() for c in line.strip("|").split("|")]
            out[f"{cells[0]} {cells[1]}"] = dict(zip(cols, cells))
    return out


def faults(text: str, rows_of: dict[str, tuple[str, str]]) -> list[str]:
    """rows_of: datasheet row label -> (bench key, build) whose middle point it must agree with."""
    out, rows = [], _rows(text)
    for label, (key, build) in rows_of.items():
        if label not in rows:
            out.append(f"no row {label}")
            continue
        m = _bench(key)
        got = _at_middle(m)
        ph = LIB_HOLD[(build, key.rsplit(".", 1)[1])]
        for col, (k, unit, entry) in COLS.items():
            sheet = float(rows[label][col]) * unit
            bench = got[k]
            if abs(sheet - bench) > max(TOL[entry] * abs(bench), floor(entry, ph) + 1e-3 * abs(bench)):
                out.append(f"{label} {col}: datasheet {sheet:.4g}, bench {bench:.4g}")
        leak = dict(re.findall(r"(A=[01]): ([-0-9.e+]+)", rows[label]["leakage pW (per input state)"]))
        for state, bstate in (("A=1", "A"), ("A=0", "!A")):
            sheet, bench = float(leak[state]) * 1e-12, m["leak"]["power"][bstate]
            if abs(sheet - bench) > max(TOL["leakage_power"] * abs(bench), floor("leakage_power", ph)):
                out.append(f"{label} leakage {state}: datasheet {sheet:.4g}, bench {bench:.4g}")
    return out


def _own(cell) -> dict:
    return {f"{b} {k}": (f"{cell.full_name(b)}.{k}", b) for b in BUILDS for k in CORNERS}


def _kit() -> dict:
    return {f"kit {n} {k} (kit)": (f"kit__{n}.{k}", "sleep-lean") for n in KIT for k in CORNERS}


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_datasheet_figures_agree_with_the_bench(cell):
    assert faults((OUT / f"{cell.name}.md").read_text(), {**_own(cell), **_kit()}) == []


def _with(text: str, label: str, col: str, value: str) -> str:
    """text with one column of one datasheet row replaced."""
    head = next(line for line in text.splitlines() if line.startswith("| build | corner |"))
    names = [c.strip() for c in head.strip("|").split("|")]
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("| ") and f"{cells[0]} {cells[1]}" == label:
            cells[names.index(col)] = value
            return text.replace(line, "| " + " | ".join(cells) + " |")
    raise KeyError(label)


def test_a_datasheet_figure_off_by_two_is_caught():
    inv_4 = next(c for c in LOGIC if c.name == "inv_4")
    text = (OUT / "inv_4.md").read_text()
    rows = _rows(text)
    every = {**_own(inv_4), **_kit()}
    for label in ("fast tt", "sleep-lean ss", "kit buf_8 ss (kit)"):
        assert faults(text, {label: every[label]}) == []
        for col in COLS:
            for k in (2, 0.5):
                bad = faults(_with(text, label, col, f"{float(rows[label][col]) * k:.4g}"), {label: every[label]})
                assert bad and bad[0].startswith(f"{label} {col}"), (label, col, k, bad)
        leak = rows[label]["leakage pW (per input state)"]
        num = re.search(r"A=1: ([-0-9.e+]+)", leak).group(1)
        if abs(float(num)) * 1e-12 > 2 * floor("leakage_power", 1.0):  # a value the bench resolves
            damaged = _with(text, label, "leakage pW (per input state)", leak.replace(num, f"{float(num) * 2:.3g}"))
            assert any("leakage A=1" in b for b in faults(damaged, {label: every[label]})), label


def test_leakage_report_is_the_benchs():
    from ulvbootlabs.grader import tables
    assert (ROOT / "reports" / "leakage.md").read_text() == tables.leakage_md()


def test_drivers_report_quotes_the_liberty_leakage_and_slews():
    from ulvbootlabs.grader import drivers
    text = (ROOT / "reports" / "drivers.md").read_text()
    for cell in drivers.DRIVERS:
        for build in BUILDS:
            line = next(ln for ln in text.splitlines() if ln.startswith(f"| {cell} | {build} |"))
            cols = [c.strip() for c in line.strip("|").split("|")]
            lk = drivers._leak(cell, build)
            assert cols[7] == f"{lk['A=1'] * 1e12:.3g} / {lk['A=0'] * 1e12:.3g}", (cell, build, cols[7])
            sl = drivers._slew(cell, build)
            assert cols[8] == f"{drivers._us(sl['rise'])} / {drivers._us(sl['fall'])}", (cell, build, cols[8])
    kit = next(ln for ln in text.splitlines() if ln.startswith(f"| {drivers.KIT} (kit)"))
    lk = drivers._kit_leak()
    assert f"{lk['A=1'] * 1e12:.3g} / {lk['A=0'] * 1e12:.3g}" in kit
