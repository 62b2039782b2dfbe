"""Every simulated figure of the datasheets and of reports/ that is a cell's delay, transition, energy, pin
capacitance or leakage is the independent bench's own measurement or agrees with it (libcheck): the datasheets'
rows of the library's cells and of the kit's inv_16, buf_8 and clkbuf_16 (middle table point) against the bench's
run at that point; reports/leakage.md is the bench's steady state; the drivers' report quotes the Liberty's leakage
and ss transitions (which the bench checks); its static hold levels and verdicts agree with the bench's own hold
runs (libcheck/static_hold.py). Each check has a planted fault. Needs the main run (build/libcheck) and
build/libcheck/static_hold.json."""
import json
import re

import pytest

import spec_check
from ulvbootlabs import BUILD, ROOT
from ulvbootlabs.cells import library
from ulvbootlabs.libcheck import static_hold as SH
from ulvbootlabs.libcheck.limits import TOL, floor
from ulvbootlabs.tech import BUILDS, CORNERS, LIB_WINDOW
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
        ph = LIB_WINDOW[(build, key.rsplit(".", 1)[1])]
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


# ---------------------------------------------------------------------------------------------------------------
# reports/drivers.md's static hold (its "Static hold, as measured:" lines and its static hold column) against the
# independent bench's own runs (libcheck/static_hold.py -> build/libcheck/static_hold.json), and planted faults.
HOLD_CMD = "build/venv/bin/python -m ulvbootlabs.libcheck.static_hold -j 2"


def _hold_doc() -> dict:
    assert SH.OUT.exists(), f"no {SH.OUT}: run `{HOLD_CMD}` first"
    return json.loads(SH.OUT.read_text())


def _drivers_md() -> str:
    return (ROOT / "reports" / "drivers.md").read_text()


def _line(text: str, cell: str, build: str) -> str:
    return next(ln for ln in text.splitlines() if ln.startswith(f"- {cell} {build}: "))


def _with_case(text: str, cell: str, build: str, k: int, edit) -> str:
    """text with case k of one measured line replaced by edit(case text)."""
    line = _line(text, cell, build)
    head, body = line.split(": ", 1)
    parts = SH.CASE_SPLIT.split(body)
    parts[k] = edit(parts[k])
    new = head + ": " + "; ".join(parts)
    assert new != line
    return text.replace(line, new)


def _with_level(text: str, cell: str, build: str, k: int, state: str, mv: str) -> str:
    return _with_case(text, cell, build, k, lambda c: re.sub(rf"Y {state} -?[0-9.]+ mV", f"Y {state} {mv} mV", c))


def _with_column(text: str, cell: str, build: str, value: str) -> str:
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| {cell} | {build} |"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    cells[-1] = value
    return text.replace(row, "| " + " | ".join(cells) + " |")


def _every_level():
    for cell in SH.DRIVERS:
        for build in BUILDS:
            for k, (corner, vdd) in enumerate(SH.CASES):
                for state in ("A=0", "A=1"):
                    yield cell, build, k, corner, vdd, state


def test_static_hold_levels_agree_with_the_bench():
    doc = _hold_doc()
    assert SH.faults(_drivers_md(), doc) == []
    # every level the report states was compared: 2 drivers x 2 builds x 2 cases x 2 states, 8 verdicts
    assert len(doc["runs"]) == 8 and all(set(r["levels"]) == {"A=0", "A=1"} for r in doc["runs"].values())
    assert len(SH.measured_lines(_drivers_md())) == 4
    assert sum(cell in SH.DRIVERS for cell, _ in SH.column(_drivers_md())[1]) == 4


def _spec_hold_tol(build: str, corner: str) -> float:
    """The spec's tolerance on a static-hold level: 1.5 mV for the sleep-lean build at ss, else 0.6 mV."""
    name = "static_hold_slow_level_tol" if (build, corner) == ("sleep-lean", "ss") else "static_hold_level_tol"
    return spec_check.load()["limit"][name]["value"]


def test_a_static_hold_level_past_its_tolerance_fails_and_just_inside_passes():
    """Each level set just past / just inside the spec's tolerance (printed to 0.001 mV, so 0.05 mV either side)."""
    doc, text = _hold_doc(), _drivers_md()
    bit = 0.05e-3
    for cell, build, k, corner, vdd, state in _every_level():
        run = doc["runs"][SH.Job(cell, build, corner, vdd).key]
        b, tol = run["levels"][state], _spec_hold_tol(build, corner)
        for sign in (1, -1):
            out = _with_level(text, cell, build, k, state, f"{(b + sign * (tol + bit)) * 1e3:.3f}")
            bad = SH.faults(out, doc)
            assert any(f"{cell} {build} {corner} {vdd:.2f} V Y {state}:" in x for x in bad), \
                (cell, build, corner, state, sign, bad)
            inside = _with_level(text, cell, build, k, state, f"{(b + sign * (tol - bit)) * 1e3:.3f}")
            assert SH.faults(inside, doc) == [], (cell, build, corner, state, sign)


def test_static_hold_states_swapped_fail():
    doc, text = _hold_doc(), _drivers_md()
    for cell, build, k, corner, vdd, state in _every_level():
        if state != "A=0":
            continue

        def swap(c):
            m = dict(re.findall(r"Y (A=[01]) (-?[0-9.]+) mV", c))
            return re.sub(r"Y (A=[01]) -?[0-9.]+ mV", lambda x: f"Y {x[1]} {m['A=1' if x[1] == 'A=0' else 'A=0']} mV",
                          c)
        bad = SH.faults(_with_case(text, cell, build, k, swap), doc)
        assert any(f"{cell} {build} {corner} {vdd:.2f} V Y A=0:" in x for x in bad), (cell, build, corner, bad)
        assert any(f"{cell} {build} {corner} {vdd:.2f} V Y A=1:" in x for x in bad), (cell, build, corner, bad)


def test_a_flipped_static_hold_verdict_fails():
    doc, text = _hold_doc(), _drivers_md()
    for cell in SH.DRIVERS:
        for build in BUILDS:
            for flipped in ("FAILS / holds", "holds / FAILS", "FAILS / FAILS", "holds", "holds / holds / holds"):
                bad = SH.faults(_with_column(text, cell, build, flipped), doc)
                assert any(x.startswith(f"drivers.md {cell} {build}") for x in bad), (cell, build, flipped, bad)


def test_a_failing_case_the_bench_also_fails_passes_and_one_it_holds_fails():
    """The check is no 'holds' detector: a report that prints a case in verify/static.py's failing form and says
    FAILS agrees with a bench whose level is off its rail, and not with the bench as measured."""
    doc, text = _hold_doc(), _drivers_md()
    cell, build, (corner, vdd) = "boot_ee", "fast", SH.CASES[1]
    key = SH.Job(cell, build, corner, vdd).key
    failing = json.loads(json.dumps(doc))
    failing["runs"][key]["levels"]["A=1"] = 0.2
    failing["runs"][key]["holds"] = False
    out = _with_case(text, cell, build, 1, lambda c: c.split(": ")[0] + ": Y = 200 mV for A=1 (want >= 270 mV)")
    out = _with_column(out, cell, build, "holds / FAILS")
    assert SH.faults(out, failing) == []
    assert SH.faults(text, failing) != []                   # the report as committed says holds: caught
    assert any("report FAILS" in x for x in SH.faults(out, doc))


def test_a_wrong_stated_hold_or_case_fails():
    doc, text = _hold_doc(), _drivers_md()
    line = _line(text, "boot_conv", "fast")
    edits = {
        "line ss hold": (line, line.replace("held 1000 s", "held 100 s")),
        "line tt hold": (line, line.replace("held 1 s", "held 10 s")),
        "line supply": (line, line.replace("tt 25C 0.30V", "tt 25C 0.45V")),
        "line temperature": (line, line.replace("ss -40C", "ss 25C")),
        "line corner": (line, line.replace("ss -40C", "ff -40C")),
        "bullet ss hold": ("1000 s at ss -40 C 0.30 V", "100 s at ss -40 C 0.30 V"),
        "bullet tt hold": ("held 1 s at tt 0.30 V", "held 2 s at tt 0.30 V"),
        "bullet supply": ("1000 s at ss -40 C 0.30 V", "1000 s at ss -40 C 0.45 V"),
        "bullet temperature": ("1000 s at ss -40 C 0.30 V", "1000 s at ss 25 C 0.30 V"),
        "column supply": ("static hold tt 0.30 V / ss 0.30 V", "static hold tt 0.45 V / ss 0.30 V"),
        "column corners": ("static hold tt 0.30 V / ss 0.30 V", "static hold ss 0.30 V / tt 0.30 V"),
    }
    for what, (old, new) in edits.items():
        assert text.count(old) >= 1, what
        assert SH.faults(text.replace(old, new, 1), doc) != [], what


def test_a_missing_static_hold_line_or_level_fails():
    doc, text = _hold_doc(), _drivers_md()
    line = _line(text, "boot_ee", "sleep-lean")
    assert any("no line" in x for x in SH.faults(text.replace(line + "\n", ""), doc))
    assert SH.faults(text.replace("Static hold, as measured:", "Static hold:"), doc) != []
    head, body = line.split(": ", 1)
    one_case = head + ": " + SH.CASE_SPLIT.split(body)[0]
    assert SH.faults(text.replace(line, one_case), doc) != []
    no_state = _with_case(text, "boot_ee", "sleep-lean", 1, lambda c: re.sub(r", Y A=1 -?[0-9.]+ mV", "", c))
    assert any("Y A=1: no level" in x for x in SH.faults(no_state, doc))
    row = next(ln for ln in text.splitlines() if ln.startswith("| boot_ee | sleep-lean |"))
    assert any("no row" in x for x in SH.faults(text.replace(row + "\n", ""), doc))


def test_a_bench_file_of_other_conditions_or_missing_a_run_fails():
    doc, text = _hold_doc(), _drivers_md()
    other = json.loads(json.dumps(doc))
    other["hold"]["ss"] = 100.0
    assert any("hold" in x for x in SH.faults(text, other))
    short = json.loads(json.dumps(doc))
    short["runs"].pop(SH.Job("boot_conv", "fast", "tt", 0.30).key)
    assert any("not measured" in x for x in SH.faults(text, short))


def test_the_bench_reads_the_function_it_checks_against():
    ev = SH.evaluate
    assert [ev("A", {"A": a}) for a in (0, 1)] == [0, 1]
    assert [ev("~A", {"A": a}) for a in (0, 1)] == [1, 0]
    assert [ev("!(A & B) | C", {"A": 1, "B": b, "C": 0}) for b in (0, 1)] == [1, 0]
    assert ev("A ^ B & C", {"A": 1, "B": 1, "C": 0}) == 1  # & binds tighter than ^
    assert [SH.want(c, a) for c in SH.DRIVERS for a in (0, 1)] == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        ev("A +", {"A": 1})


def test_a_missing_static_hold_file_fails_and_names_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(SH, "OUT", tmp_path / "static_hold.json")
    with pytest.raises(AssertionError, match=re.escape(HOLD_CMD)):
        _hold_doc()
