"""reports/drivers.md and reports/driver-delays.md against the independent bench (ulvbootlabs.libcheck.ladders),
compared by ulvbootlabs.libcheck.driver_reports (its doc states each tolerance and its reason).

Reads build/libcheck/ladders.json, written by `python -m ulvbootlabs.libcheck.ladders -j 2`; without it every test
fails and names the command. Each check has planted faults made on a copy of the report's text: every compared
figure x2 and x0.5, rise and fall swapped, a row of another supply, a wrong switching state (`n/s`), a wrong
condition; and each tolerance passes a figure just inside it and fails one just past it.
"""
import json

import pytest

import spec_check
from ulvbootlabs import ROOT
from ulvbootlabs.libcheck import ladders as L
from ulvbootlabs.libcheck.driver_reports import (CELLS, DELAY_COLS, DRIVER_ROWS, ENERGY_COL, FIGURES, RATIO_COL,
                                                 TOL, TOTAL_COL, cells, check, condition_faults, delay_check,
                                                 delay_faults, delay_rows, delays_table, driver_faults,
                                                 drivers_rows, energy_check, half_ulp, key, label, ratio_check)
from ulvbootlabs.tech import BUILDS

DELAYS_MD, DRIVERS_MD = ROOT / "reports" / "driver-delays.md", ROOT / "reports" / "drivers.md"


def bench() -> dict:
    if not L.OUT.exists():
        pytest.fail(f"no {L.OUT}: run the bench first: python -m ulvbootlabs.libcheck.ladders -j 2")
    return json.loads(L.OUT.read_text())


def _put(lines: list[str], i: int, cols: list[str], col: str, value: str) -> str:
    c = cells(lines[i])
    c[cols.index(col)] = value
    lines[i] = "| " + " | ".join(c) + " |"
    return "\n".join(lines) + "\n"


def with_delay(text: str, build: str, corner: str, vdd: float, n: int, col: str, value: str) -> str:
    """text with one figure of driver-delays.md replaced (col: the column's header, e.g. 'boot_ee rise')."""
    lines = text.splitlines()
    for i, sec, cols, c in delay_rows(lines):
        if sec == (build, corner) and float(c[0]) == vdd and int(c[1]) == n:
            return _put(lines, i, cols, col, value)
    raise KeyError((build, corner, vdd, n))


def with_driver(text: str, cell: str, build: str | None, col: str, value: str) -> str:
    """text with one column of one row of drivers.md replaced."""
    lines = text.splitlines()
    cols = cells(next(ln for ln in lines if ln.startswith("| cell | build |")))
    for i, ln in enumerate(lines):
        c = cells(ln)
        if ln.startswith("| ") and len(c) == len(cols) and c[0].split()[0] == cell and c[1] == (build or "-"):
            return _put(lines, i, cols, col, value)
    raise KeyError((cell, build))


def test_the_bench_measured_every_compared_row():
    b = bench()
    assert (b["extraction"], b["slew"], b["fine_points"], b["geo_per_decade"], b["mean_points"], b["segment"]) == (
        L.EXTRACTION, L.SLEW, L.FINE_POINTS, L.GEO_PER_DECADE, L.MEAN_POINTS, {"r_ohm": L.SEG_R, "c_f": L.SEG_C})
    missing = sorted({j.key for j in L.plan()} - set(b["runs"]))
    assert not missing, f"{L.OUT} lacks {missing}: python -m ulvbootlabs.libcheck.ladders -j 2"


def test_every_row_of_driver_delays_is_compared():
    """Every figure of driver-delays.md (each section's every row, each cell's rise and fall: 384) is one the bench
    measured and compares; a run missing from the bench's file leaves its figures failing as not measured."""
    b, text = bench(), DELAYS_MD.read_text()
    tab = delays_table(text)
    rows = list(delay_rows(text.splitlines()))
    assert len(rows) == 2 * 2 * 4 * 4 and len(tab) == len(rows) * len(CELLS) * 2 == 384
    assert set(tab) == set(FIGURES) and all(v != "-" for v in tab.values())
    gone = key("boot_ee", "fast", "ss", 0.4, 3)
    bad = delay_faults(text, {**b, "runs": {k: v for k, v in b["runs"].items() if k != gone}})
    assert [f for f in bad if "not measured" in f] == [f"{label('fast', 'ss', 0.4, 3, 'boot_ee', e)}: not measured"
                                                       for e in ("rise", "fall")]


def test_the_reports_state_the_benchs_conditions():
    delays, drivers = DELAYS_MD.read_text(), DRIVERS_MD.read_text()
    assert condition_faults(delays, drivers) == []
    for old, new in (("75.91 fF", "151.82 fF"), ("3x / 5x", "3x / 6x"), ("(10 ns edges)", "(1 ns edges)")):
        assert old in delays and condition_faults(delays.replace(old, new), drivers), old
    for old, new in (("tt 25 C, 0.45 V", "tt 25 C, 0.5 V"), ("(1 ms per input level", "(2 ms per input level")):
        assert old in drivers and condition_faults(delays, drivers.replace(old, new)), old


def test_driver_delays_agree_with_the_bench():
    bad = delay_faults(DELAYS_MD.read_text(), bench())
    assert not bad, f"{len(bad)} of {len(FIGURES)} figures disagree:\n" + "\n".join(bad)


def test_drivers_report_agrees_with_the_bench():
    assert not (bad := driver_faults(DRIVERS_MD.read_text(), bench())), "\n".join(bad)


def test_a_delay_off_by_two_or_a_wrong_switching_state_is_caught():
    b, text = bench(), DELAYS_MD.read_text()
    tab, n_s = delays_table(text), 0
    for build, corner, vdd, n, cell, edge in FIGURES:
        fig, col = tab[(build, corner, vdd, n, cell, edge)], f"{CELLS[cell]} {edge}"
        lab = label(build, corner, vdd, n, cell, edge) + ":"
        planted = ["1e+06"] if fig == "n/s" else [f"{float(fig) * k:.3g}" for k in (2, 0.5)] + ["n/s"]
        n_s += fig == "n/s"
        for value in planted:
            bad = delay_faults(with_delay(text, build, corner, vdd, n, col, value), b)
            assert any(f.startswith(lab) for f in bad), (lab, fig, value)
    assert n_s, "the compared rows hold no n/s figure (the report's ss 0.30 V rows have them)"


def test_a_rise_fall_swap_is_caught_for_every_driver():
    b, text = bench(), DELAYS_MD.read_text()
    tab = delays_table(text)  # every compared rise/fall pair differs by more than its tolerance (driver_reports)
    for corner, vdd, n in L.ROWS:
        for build in BUILDS:
            for cell, col in CELLS.items():
                rise, fall = (tab[(build, corner, vdd, n, cell, e)] for e in ("rise", "fall"))
                if "n/s" in (rise, fall):
                    continue  # no delay to swap: the switching state is checked above
                t = with_delay(with_delay(text, build, corner, vdd, n, f"{col} rise", fall), build, corner, vdd, n,
                               f"{col} fall", rise)
                lab = label(build, corner, vdd, n, cell)
                assert any(f.startswith(lab) for f in delay_faults(t, b)), (lab, rise, fall)


def test_a_row_of_another_supply_is_caught():
    b, text, other = bench(), DELAYS_MD.read_text(), {0.3: 0.4, 0.4: 0.45, 0.45: 0.5, 0.5: 0.45}
    tab = delays_table(text)
    for corner, vdd, n in L.ROWS:
        for build in BUILDS:
            t = text
            for cell, col in CELLS.items():
                for e in ("rise", "fall"):
                    t = with_delay(t, build, corner, vdd, n, f"{col} {e}", tab[(build, corner, other[vdd], n, cell, e)])
            bad = delay_faults(t, b)
            for cell in CELLS:
                lab = label(build, corner, vdd, n, cell)
                assert any(f.startswith(lab) for f in bad), (lab, other[vdd])


def _scaled(row: dict, col: str, k: float) -> str:
    """drivers.md's energy columns with their figures x k: '75.7', '1.18', '75.7 (1.17x)' -> the first figure."""
    if col == "total-ratio":
        total, ratio = row[TOTAL_COL].split(" (")
        return f"{total} ({float(ratio.rstrip('x)')) * k:.2f}x)"
    if col == TOTAL_COL:
        total, ratio = row[TOTAL_COL].split(" (")
        return f"{float(total) * k:.1f} ({ratio}"
    return f"{float(row[col]) * k:.{2 if col == RATIO_COL else 1}f}"


ENERGY_FIGS = {ENERGY_COL: "energy:", RATIO_COL: "ratio:", TOTAL_COL: "with leakage:", "total-ratio": "ratio with"}


def test_drivers_report_faults_are_caught():
    b, text, delays = bench(), DRIVERS_MD.read_text(), delays_table(DELAYS_MD.read_text())
    rows = drivers_rows(text)
    for cell, build in DRIVER_ROWS:
        lab, row = f"drivers.md {cell} {build or 'kit'}", rows[(cell, build)]
        for k in (2, 0.5):
            for n, col in DELAY_COLS.items():
                figs = row[col].split(" / ")
                for i, edge in enumerate(("rise", "fall")):
                    value = " / ".join(f"{float(x) * k:.3g}" if j == i else x for j, x in enumerate(figs))
                    bad = driver_faults(with_driver(text, cell, build, col, value), b)
                    assert any(f.startswith(f"{lab} {n} seg {edge}:") for f in bad), (lab, col, k)
            for col, what in ENERGY_FIGS.items():
                value = _scaled(row, col, k)
                bad = driver_faults(with_driver(text, cell, build, col.replace("total-ratio", TOTAL_COL), value), b)
                assert any(f.startswith(f"{lab} {what}") for f in bad), (lab, col, k)
        for n, col in DELAY_COLS.items():  # rise and fall swapped
            rise, fall = row[col].split(" / ")
            bad = driver_faults(with_driver(text, cell, build, col, f"{fall} / {rise}"), b)
            assert any(f.startswith(f"{lab} {n} seg") for f in bad), (lab, col, row[col])
        t = text  # another supply: driver-delays.md's tt 0.5 V delays, the energies scaled to 0.5 V (C V^2)
        for n, col in DELAY_COLS.items():
            t = with_driver(t, cell, build, col, " / ".join(delays[(build or "fast", "tt", 0.5, n, cell, e)]
                                                           for e in ("rise", "fall")))
        for col in (ENERGY_COL, TOTAL_COL):
            t = with_driver(t, cell, build, col, _scaled(row, col, (0.5 / 0.45) ** 2))
        bad = driver_faults(t, b)
        for what in [f"{n} seg {e}:" for n in DELAY_COLS for e in ("rise", "fall")] + ["energy:", "with leakage:"]:
            assert any(f.startswith(f"{lab} {what}") for f in bad), (lab, what)


def _spec(name: str) -> float:
    return spec_check.load()["limit"][name]["value"]


def test_tolerances_pass_just_inside_and_fail_just_outside():
    """Each tolerance of the spec, beyond the figure's printed rounding (delays 3 significant digits, energies
    0.1 fJ, ratios 0.01), on the checks the comparison runs (delay_check, energy_check, ratio_check)."""
    b = bench()
    for corner in TOL:
        tol = _spec(f"driver_delay_tol_{corner}")
        k = next(r for r in L.ROWS if r[0] == corner)
        got = b["runs"][key("boot_conv", "fast", *k)]["rise"]
        for sign in (1, -1):
            edge = got * (1 + sign * tol)
            h = half_ulp(edge)
            h_in = min(h, half_ulp(edge + sign * 0.9 * h))  # the figure's own rounding, where it crosses a decade
            assert delay_check("in", f"{(edge + sign * 0.9 * h_in) * 1e6:.8g}", got, corner) is None, (corner, sign)
            assert delay_check("out", f"{(edge + sign * 1.1 * h) * 1e6:.8g}", got, corner), (corner, sign)
    run = b["runs"][key("boot_ee", "fast", *L.ENERGY)]
    for got, fn, tol, unit, rnd in ((run["energy_cycle"], energy_check, _spec("driver_energy_tol"), 1e-15, 0.05),
                                    (run["energy_total"], energy_check, _spec("driver_energy_tol"), 1e-15, 0.05),
                                    (1.2, ratio_check, _spec("driver_ratio_tol"), 1, 0.005)):
        for sign in (1, -1):
            edge = got * (1 + sign * tol) / unit
            assert fn("in", f"{edge + sign * 0.8 * rnd:.6f}", got) is None, (got, tol, sign)
            assert fn("out", f"{edge + sign * 1.2 * rnd:.6f}", got), (got, tol, sign)
    assert check("n/s", "n/s", None, 0.01, 1e-6) is None and check("n/s", "n/s", got, 0.01, 1e-6)
