"""The cases the issues name (../shared/cases/c-*, read-only, laid beside the clone in CI too), each run here with
the verdict its README requires. A case that still fails its required verdict is a row of unmet.toml, never a skip.

- c-depth-statement: the statement's depth mark, VDD*Cb/(Cb+Cpar) from the extraction within 10 %, on the lab 3 and
  lab 4 references (both builds, both boosted sides, tt 25 C 0.45 V): required verdict, every side misses it. The
  grader's own verdict on the same references is compared with the bench in tests/test_grader.py
  (test_reference_scores_full_marks_except_the_unmet_depth); here the bench's verdicts, what the views stage recorded
  and the list's rows, whose measured figures must be the bench's.
- c-student-text: a student's stick file is data. A superscript digit and a 4400-digit number for the site count
  each give one line `file:line:column: message` from `ulvbootlabs check-stick` and a non-zero exit; a pin named
  `A[expr{6*7}]` is a stick error on its line, from check-stick and from `ulvbootlabs grade lab1 FOLDER --build
  fast`, and no Tcl script is written with it.
- c-hold-history: a driver's next edge depends on how long its input held the level. At slew index 1, load index 3
  every driver, build and corner is re-simulated on the independent bench after the Liberty's two input histories
  and after two holds between them; no delay or transition may exceed its committed Liberty entry by more than
  10 %, and each entry is the larger history within the bench's tolerance. The case's ss row (sleep-lean boot_conv
  rising after 1000 s holds) and its tt rows run here, in CI.
- c-lvs-ports: Magic's extraction of the fast inv_4 against its Hdl21 schematic and five damaged copies; the
  project's LVS verdict (verify.lvs.lvs, the one sign-off, grader and block use) must give each the verdict of the
  case's table, read from its README: W +0.5 % matches; W or L +1.02 % (past the kit setup's 1 % tolerance), two
  ports exchanged in the .SUBCKT line and the names A and Y exchanged do not.
- c-liberty-column: the fast tt Liberty with load index 1 simulated at 2.5 fF under its 5 fF heading. The project's
  comparison with the independent bench (`python -m ulvbootlabs.libcheck --report-only`, every row and column of
  every table) must fail on it, on every cell with an arc at load index 1, each row naming cell, table and point;
  the case's three figures of the fast inv_4 are simulated on the bench here, and must be the case's bench figures
  within 1 %; and the case's fault planted in today's characterizer fails at load index 1 and nowhere else.
- c-readme-figures: figures the README stated about the block run and the committed Liberty that no check held to
  the run. Each of the case's stale figures (block timing at tt and ss, the fast boot_ee's tt rise_power range, the
  test count), put back into today's README, must fail the comparison with the run (readme_figures, the check the
  views and block stages run), while today's README agrees with the run.
- c-abutment-pairs: an order of the array's 26 cells that abuts 26 of the 676 ordered pairs (a round robin). Laid into
  rows and placed as the array lays its own order, the array's check must count 26 distinct ordered pairs on the
  placements and fail naming pairs never abutted (tests/test_array.py plants the same kind of fault in other ways).
- c-magic-empty: the project's Magic DRC drivers on input that is not there (no .mag in the folder, a GDS path that
  does not exist, a top the block's GDS does not hold) must each fail with a message, as the KLayout driver does on
  the same kinds of input; Magic alone calls the empty cell its `load` makes clean (count 0), shown here too. The
  same kinds of input for every Magic DRC the project runs (cell, wrapper, abutment array, block, grader), and
  empty cells, are in tests/test_magic_drc.py.
- c-offgrid: the fast inv_4 with one li1 edge 2 nm off the kit's 5 nm grid. The sign-off's KLayout DRC
  (verify.drc.klayout_drc, the one every cell, the array, the block and the grader use) must fail on it with the
  case's count of `li_OFFGRID` items, alone and placed in a row between two tap cells; with its off-grid part
  switched off the driver must fail naming the part, never call it clean (the raw deck then gives 0 items, shown
  here too). Shapes that only one part of the deck sees, and every part switched off, are in
  tests/test_klayout_drc.py.
"""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import spec_check
from ulvbootlabs import ROOT, unmet
from ulvbootlabs.cells import library
from ulvbootlabs.libcheck import bench, libparse as lp, runs
from ulvbootlabs.libcheck import boost_depth as D
from ulvbootlabs.libcheck.compare import TABLES as TIMING
from ulvbootlabs.libcheck.limits import TOL
from ulvbootlabs.tech import BUILDS, CORNERS, LIB_HOLD, LIB_WINDOW

CASES = ROOT.parent / "shared" / "cases"


def case(name: str):
    folder = CASES / name
    assert (folder / "README.md").is_file(), f"case {name} is not at {folder} (CI lays shared/ beside the clone)"
    return folder


def _bench() -> dict:
    if not D.OUT.exists():
        pytest.fail(f"no {D.OUT}: run the bench first ({D.CMD})")
    return json.loads(D.OUT.read_text())


def test_c_depth_statement_every_reference_side_misses_the_statements_mark():
    text = case("c-depth-statement").joinpath("README.md").read_text()
    assert "VDD·Cb/(Cb+Cpar)" in text and "fails for all eight" in text  # the verdict this test requires
    doc = _bench()
    got = D.verdicts(doc)
    assert len(got) == 8 and set(got) == {(c, b, s) for c in D.DRIVERS for b in BUILDS for s in D.SIDES}
    assert [k for k, (ok, _) in got.items() if ok] == [], "a reference side meets the statement's depth mark: " \
        "the case says none does; update the case's row of unmet.toml and the README"
    # the views stage recorded the same verdicts, and each stands in the list with the bench's figures
    rec = unmet.load().get("views", {}).get("checks", {})
    listed = {r.check: r for r in unmet.rows()}
    for (cell, build, side), (ok, why) in got.items():
        cid = unmet.check_id("views", f"{BUILDS[build]['lib']}__{cell}", D.check_name(cell, side))
        assert cid in rec and rec[cid][0] is False, f"{cid}: not recorded as failing by the views stage"
        assert cid in listed, f"{cid}: misses the mark and is not a row of unmet.toml"
        r = doc["runs"][f"{cell} {build}"][side]
        m = re.search(r"([0-9.]+) mV beyond the rail against VDD\*Cb/\(Cb\+Cpar\) ([0-9.]+) mV", listed[cid].measured)
        assert m, f"{cid}: the row's measured text names no peak and VDD*Cb/(Cb+Cpar): {listed[cid].measured!r}"
        assert abs(float(m.group(1)) - r["xm"] * 1e3) <= 0.01 * r["xm"] * 1e3 + 0.05, (cid, listed[cid].measured)
        assert abs(float(m.group(2)) - r["naive"] * 1e3) <= 0.01 * r["naive"] * 1e3 + 0.05, (cid, listed[cid].measured)


def test_c_depth_statement_row_with_another_figure_is_caught(monkeypatch):
    """The planted fault of the case's comparison: a row whose measured peak is twice the bench's fails it."""
    doc = _bench()
    rows = unmet.rows()
    key = ("boot_ee", "fast", "vp")
    cid = unmet.check_id("views", "ulvb_fast__boot_ee", D.check_name(*[key[0], key[2]]))
    r = doc["runs"]["boot_ee fast"]["vp"]
    bad = [unmet.Row(**{**row.__dict__, "measured": f"{r['xm'] * 2e3:.1f} mV beyond the rail against "
                                                    f"VDD*Cb/(Cb+Cpar) {r['naive'] * 1e3:.1f} mV"})
           if row.check == cid else row for row in rows]
    monkeypatch.setattr(unmet, "rows", lambda path=None: bad)
    with pytest.raises(AssertionError, match=re.escape(cid)):
        test_c_depth_statement_every_reference_side_misses_the_statements_mark()


# ------------------------------------------------------------------------------------------------ c-student-text
STUDENT = {  # file -> (line, column, words) of the one error line the case requires
    "superscript_digit.stick": (5, 7, "sites: '⁵' is not a whole number"),
    "long_number.stick": (5, 7, "sites: a number of 4400 digits is outside"),
    "pin_name_brackets.stick": (22, 5, "pin name: 'A[expr{6*7}]' is not a plain name"),
}


def one_error_line(rc: int, out: str, err: str, path: str) -> tuple[int, int, str]:
    """The case's verdict on a check-stick run: a non-zero exit, no traceback, and exactly one line
    `path:line:column: message`; returns (line, column, message)."""
    assert rc != 0, f"exit {rc}: bad input must not pass"
    assert "Traceback" not in out + err and err == "", err[-1500:]
    lines = out.splitlines()
    assert len(lines) == 1, f"{len(lines)} lines: {out[:500]!r}"
    m = re.fullmatch(re.escape(path) + r":(\d+):(\d+): (.+)", lines[0])
    assert m, f"not 'file:line:column: message': {lines[0][:300]!r}"
    assert len(lines[0]) < 300, "the message echoes the input at length"
    return int(m.group(1)), int(m.group(2)), m.group(3)


@pytest.mark.parametrize("name", sorted(STUDENT))
def test_c_student_text_check_stick_gives_one_line(name):
    f = case("c-student-text") / name
    assert name in f.parent.joinpath("README.md").read_text()
    p = subprocess.run([sys.executable, "-m", "ulvbootlabs.cli", "check-stick", str(f)], capture_output=True,
                       text=True)
    line, col, msg = one_error_line(p.returncode, p.stdout, p.stderr, str(f))
    want = STUDENT[name]
    assert (line, col) == want[:2] and msg.startswith(want[2]), (line, col, msg)
    assert f.read_text().splitlines()[line - 1].split()[0] in ("sites", "pin")  # the line at fault


@pytest.mark.parametrize("out,err,rc", [
    ("Traceback (most recent call last):\n  ...\nValueError: invalid literal", "", 1),  # the traceback, as it was
    ("{f}:5:7: sites: bad\n{f}:6:1: again", "", 1),  # two lines
    ("{f}: sites: bad", "", 1),  # no line and column
    ("{f}:5:7: sites: bad", "", 0),  # a zero exit
    ("{f}:5:7: sites: " + "9" * 4400, "", 1),  # the number echoed whole
])
def test_c_student_text_verdict_catches_each_fault(out, err, rc):
    f = "x.stick"
    with pytest.raises(AssertionError):
        one_error_line(rc, out.format(f=f), err, f)


def test_c_student_text_grade_rejects_the_pin_name(tmp_path):
    src = case("c-student-text")
    sub = tmp_path / "pin_name_brackets"
    sub.mkdir()
    shutil.copy(src / "pin_name_brackets.stick", sub)
    shutil.copy(src / "pin_name_brackets.cell.toml", sub / "cell.toml")
    p = subprocess.run([sys.executable, "-m", "ulvbootlabs.cli", "grade", "lab1", str(sub), "--build", "fast"],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "Traceback" not in p.stdout + p.stderr and p.stderr == "", p.stderr[-1500:]
    where = f"{sub / 'pin_name_brackets.stick'}:22:5: pin name: 'A[expr{{6*7}}]' is not a plain name"
    assert f"FAIL stick diagram does not parse: {where}" in p.stdout, p.stdout[:2000]
    assert "Magic" not in p.stdout and re.search(r"Score lab1: 0\.0 / \d+", p.stdout), p.stdout[-1500:]
    # the name never reached a Tcl script: the grade stopped before it wrote any
    grade_dir = ROOT / "build" / "grade" / "lab1"
    hits = [f for f in grade_dir.rglob("*.tcl") if "expr{6*7}" in f.read_text(errors="replace")] \
        if grade_dir.exists() else []
    assert hits == [], hits


# ------------------------------------------------------------------------------------------------ c-hold-history
# A driver's next edge depends on how long its input held the level before it; each Liberty entry is the larger of
# the two histories its header names (every level held LIB_HOLD, every level held LIB_WINDOW) and must cover every
# hold between them. The case's rows (point slew 1, load 3) are re-simulated on the independent bench at both
# histories and at two holds between them, for every driver, build and corner; the case's own rows first.
HOLD_POINT = (1, 3)
HOLD_ROWS = {  # (cell, build, corner) -> the case's entries
    ("boot_conv", "sleep-lean", "ss"): ("cell_rise", "rise_transition"),
    ("boot_ee", "sleep-lean", "tt"): ("cell_fall",),
    ("boot_conv", "fast", "tt"): ("fall_transition",),
}
HOLD_CELLS = list(HOLD_ROWS) + [(c, b, k) for c in ("boot_conv", "boot_ee") for b in BUILDS for k in CORNERS
                                if (c, b, k) not in HOLD_ROWS]
COVER = 0.10  # the statement's re-simulation tolerance: no hold the Liberty covers may exceed an entry by more
# (tech/spec.toml [limit.history_cover]; its probe: tests/probes_bench.py)


def _liberty_point(build: str, corner: str, cell: str) -> tuple[dict[str, float], float, float]:
    """The committed Liberty's four timing entries of the cell at HOLD_POINT (s), read with the bench's reader, and
    the point's slew (s) and load (F)."""
    lib = lp.load(runs.lib_path(ROOT / "views", build, corner))
    tm = lp.timing(lp.pins(lib.cells()[f"{BUILDS[build]['lib']}__{cell}"])["Y"])
    i, j = HOLD_POINT
    tabs = {e: lp.table(tm.first(e), lib.templates) for e in TIMING}
    axes = tabs["cell_rise"]
    return ({e: t.values[i][j] * lib.time for e, t in tabs.items()}, axes.index_1[i] * lib.time,
            axes.index_2[j] * lib.cap)


def uncovered(table: dict[str, float], sims: dict[str, dict[str, float]]) -> list[str]:
    """Entries some simulated hold exceeds by more than COVER: '<entry> after <hold>: <sim> > <table> + 10 %'."""
    return [f"{e} after {h}: {s[e]:.6g} s > {table[e]:.6g} s + {COVER * 100:g} %"
            for h, s in sims.items() for e in TIMING if s[e] > (1 + COVER) * table[e]]


def disagrees(table: dict[str, float], largest: dict[str, float]) -> list[str]:
    """Entries beyond the bench's tolerance of the larger of the two histories (what the header says it is)."""
    return [f"{e}: Liberty {table[e]:.6g} s, bench {largest[e]:.6g} s" for e in TIMING
            if abs(table[e] / largest[e] - 1) > TOL[e]]


def _hold_sims(cell: str, build: str, corner: str, slew: float, load: float, folder) -> dict[str, dict[str, float]]:
    """The cell at one table point on the bench: the Liberty's two histories in one run, two holds between them in
    another (a third and two thirds of the way on a log scale); keyed by the holds."""
    name = f"{BUILDS[build]['lib']}__{cell}"
    w, lng = LIB_WINDOW[(build, corner)], LIB_HOLD[(build, corner)]
    m1, m2 = (w * (lng / w) ** (k / 3) for k in (1, 2))
    d = runs.dut(runs.EXT / f"{name}.pex.spice", name, folder)
    out = {}
    for holds in ((lng, lng, w, w), (m1, m1, m2, m2)):
        r = bench.point(d, corner, slew, load, w, folder / f"h{holds[0]:.6g}", "p", holds=holds)
        for k, h in enumerate(r["history"]):
            out[f"{holds[2 * k]:.4g} s"] = {e: h[e] for e in TIMING}
    return out


@pytest.mark.parametrize("cell,build,corner", HOLD_CELLS, ids=[f"{c}-{b}-{k}" for c, b, k in HOLD_CELLS])
def test_c_hold_history_every_covered_hold_within_the_table(cell, build, corner, tmp_path):
    text = case("c-hold-history").joinpath("README.md").read_text()
    assert "1 s at tt, 1000 s at ss" in text and "within 10 %" in text  # the verdict this test requires
    table, slew, load = _liberty_point(build, corner, cell)
    sims = _hold_sims(cell, build, corner, slew, load, tmp_path)
    w, lng = LIB_WINDOW[(build, corner)], LIB_HOLD[(build, corner)]
    long, short = sims[f"{lng:.4g} s"], sims[f"{w:.4g} s"]
    largest = {e: max(long[e], short[e]) for e in TIMING}
    assert disagrees(table, largest) == [], "the Liberty is not the larger of its two histories"
    assert uncovered(table, sims) == [], f"{cell} {build} {corner}: a covered hold exceeds the Liberty"
    # an absolute figure: the case's ss row, sleep-lean boot_conv rising into 80 fF after 1000 s, is ~6.0 ms
    if (cell, build, corner) == ("boot_conv", "sleep-lean", "ss"):
        assert 5.5e-3 < table["cell_rise"] < 6.6e-3 and 8.6e-3 < table["rise_transition"] < 1.0e-2, table
    # planted faults: the Liberty of one history (each entry the short hold's, the convention before) fails the
    # case's ss row on both its entries; just inside and just past COVER on the entry the holds push hardest
    old = uncovered(short, sims)
    for e in HOLD_ROWS.get((cell, build, corner), ()) if corner == "ss" else ():
        assert any(f.startswith(f"{e} after {lng:.4g} s") for f in old), (e, old)
    e, h = max(((e, h) for e in TIMING for h in sims), key=lambda eh: sims[eh[1]][eh[0]] / table[eh[0]])
    edge = sims[h][e] / (1 + spec_check.load()["limit"]["history_cover"]["value"])   # the spec's 10 %
    assert uncovered({**table, e: edge * 1.001}, sims) == []
    assert uncovered({**table, e: edge * 0.999}, sims) != []
    for k in (2.0, 0.5):  # the agreement with the larger history catches a factor of 2 either way
        assert disagrees({**table, e: table[e] * k}, largest) != []
    # the smaller history for the larger, on the entry where the two differ most: caught wherever they differ by
    # more than twice the tolerance, which the case's ss row must
    e = max(TIMING, key=lambda x: 1 - min(long[x], short[x]) / largest[x])
    gap = 1 - min(long[e], short[e]) / largest[e]
    if gap > 2 * TOL[e] or (cell, build, corner) == ("boot_conv", "sleep-lean", "ss"):
        assert disagrees({**table, e: min(long[e], short[e])}, largest) != [], (e, gap)


# ------------------------------------------------------------------------------------------------ c-lvs-ports
def _lvs_rows(folder) -> dict[str, bool]:
    """The case's table: schematic file -> required verdict (True: match)."""
    rows = {}
    for line in (folder / "README.md").read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 3 and cols[0].endswith(".spice"):
            assert cols[2] in ("match", "no match"), line
            rows[cols[0]] = cols[2] == "match"
    return rows


def test_c_lvs_ports_each_schematic_gets_its_required_verdict(tmp_path):
    from ulvbootlabs.verify.lvs import lvs
    folder = case("c-lvs-ports")
    rows = _lvs_rows(folder)
    assert set(rows) == {p.name for p in folder.glob("schematic_*.spice")} and len(rows) == 6, rows
    assert sum(rows.values()) == 2, rows  # clean and W +0.5 %: the rest must fail
    got = {}
    for name, want in rows.items():
        work = tmp_path / name
        work.mkdir()
        got[name] = lvs(folder / "layout_inv_4_fast.spice", folder / name, "ulvb_fast__inv_4", work)
    wrong = {n: r.why for n, r in got.items() if r.match != rows[n]}
    assert not wrong, wrong
    assert "port order" in got["schematic_ports_swapped.spice"].why


# ------------------------------------------------------------------------------------------------ c-liberty-column
COLUMN_LIB = "ulvb_fast__tt_025C_0v45.column1_at_half_load.lib"
ARC_CELLS = [c for c in library() if c.inputs and c.outputs]
US = 1e-6


def _column_rows(folder) -> list[tuple[str, int, int, float, float]]:
    """The case's table: (entry, slew index, load index, this file's value, the case's bench value), in us."""
    rows = []
    for line in (folder / "README.md").read_text().splitlines():
        m = re.match(r"\|\s*(\w+) \((\d), (\d)\)[^|]*\|\s*([\d.]+) us\s*\|\s*([\d.]+) us\s*\|", line)
        if m:
            rows.append((m.group(1), int(m.group(2)), int(m.group(3)), float(m.group(4)), float(m.group(5))))
    return rows


def _libcheck(tree, out) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ulvbootlabs.libcheck", "--report-only", "--libs", str(tree),
                           "--out", str(out)], capture_output=True, text=True, cwd=ROOT)


def test_c_liberty_column_the_comparison_fails_naming_cell_table_and_point(tmp_path):
    """The project's comparison (python -m ulvbootlabs.libcheck --report-only, the views stage's, on the saved
    bench measurements) on the views with the case's fast tt Liberty: exit 1, and every cell with an arc has a row
    outside tolerance at load index 1, each naming entry, cell, build, corner and point; the committed views pass
    the same command. (The case's file was written by an earlier characterizer, so rows at other points can fail
    too; the fault on its own is planted by the test below.)"""
    folder = case("c-liberty-column")
    readme = (folder / "README.md").read_text()
    assert "load index 1 simulated at 2.5 fF" in readme and "fails on this file" in readme  # the verdict
    tree = tmp_path / "views"
    shutil.copytree(ROOT / "views", tree)
    assert _libcheck(tree, tmp_path / "clean.md").returncode == 0, "the committed views fail the comparison"
    shutil.copyfile(folder / COLUMN_LIB, runs.lib_path(tree, "fast", "tt"))
    r = _libcheck(tree, tmp_path / "damaged.md")
    assert r.returncode == 1, r.stdout + r.stderr
    bad = re.findall(r"^  (\w+) (\w+) (\S+) (\w+) (\d),(\d): Liberty (\S+) bench (\S+) \((.*)\)$", r.stdout, re.M)
    tables = set(TIMING) | {"rise_power", "fall_power"}
    assert bad and all(e in tables and (b, k) == ("fast", "tt") for e, _, b, k, *_ in bad), r.stdout
    column = {c for e, c, b, k, i, j, *_ in bad if j == "1"}
    assert column == {c.name for c in ARC_CELLS}, sorted(column)
    inv = [x for x in bad if x[1] == "inv_4" and x[0] == "cell_rise" and x[5] == "1"]
    assert inv and float(inv[0][6]) < float(inv[0][7]) * (1 - TOL["cell_rise"]), inv  # the column's delay is short
    print(f"c-liberty-column: {len(bad)} rows outside tolerance; at load index 1 on {', '.join(sorted(column))}")


def _splice_column(text: str, cell: str, entry: str, j: int, values: list[str]) -> str:
    """text with column j of one table of one cell replaced by values (one per row, in the Liberty's unit)."""
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    m = re.compile(rf"\b{entry}\s*\([^)]*\)\s*\{{[^}}]*?values\s*\(([^)]*)\)", re.S).search(text, start, end)
    new = iter(values)

    def row(q):
        vals = [v.strip() for v in q.group(1).split(",")]
        vals[j] = next(new)
        return '"' + ", ".join(vals) + '"'
    body = re.sub(r'"([^"]*)"', row, m.group(1))
    return text[:m.start(1)] + body + text[m.end(1):]


def test_c_liberty_column_the_characterizers_fault_is_caught_on_its_column(tmp_path, monkeypatch):
    """The case's input made again from today's characterizer: load index 1 simulated at 2.5 fF (the fault the
    case names, planted in characterize.LOADS) for every cell with an arc at fast tt, its column written into a
    copy of the committed Liberty under the 5 fF heading. The comparison fails on every cell whose compared point
    on that column moves by more than twice a tolerance, on load index 1 only; the inv_4 among them."""
    from ulvbootlabs import characterize as ch
    from ulvbootlabs.libcheck import compare, limits
    from ulvbootlabs.views.liberty import ENERGY, TIME, f
    loads = list(ch.LOADS)
    monkeypatch.setattr(ch, "LOADS", [c / 2 if k == 1 else c for k, c in enumerate(loads)])
    good_text = runs.lib_path(ROOT / "views", "fast", "tt").read_text()
    text = good_text
    for c in ARC_CELLS:
        name = c.full_name("fast")
        t = ch.characterize(c, "fast", "tt", runs.EXT / f"{name}.pex.spice", name, tmp_path / c.name,
                            points=[(i, 1) for i in range(len(ch.SLEW_BASE))])
        for e in TIMING:
            text = _splice_column(text, name, e, 1, [f(r[1] / TIME) for r in t.arcs[e]])
        for edge in ("rise", "fall"):
            text = _splice_column(text, name, f"{edge}_power", 1, [f(r[1] / ENERGY) for r in t.energy[edge]])
    meas = runs.load_saved()
    good = {(r.entry, r.cell, r.point): r for r in compare.compare(lp.read(good_text), "fast", "tt", meas)}
    rows = compare.compare(lp.read(text), "fast", "tt", meas)
    bad = [r for r in rows if not r.ok]
    assert bad and all(r.point.endswith(",1") for r in bad), [(r.entry, r.cell, r.point) for r in bad]
    lib = lp.read(text)
    must = set()
    for r in rows:
        g = good[(r.entry, r.cell, r.point)]
        if r.point.endswith(",1") and isinstance(r.liberty, float) and isinstance(g.liberty, float) and g.liberty:
            unit = lib.energy if "power" in r.entry else lib.time
            if abs(r.liberty / g.liberty - 1) > 2 * limits.TOL[r.entry] and \
                    abs(r.liberty - g.liberty) * unit > 2 * limits.floor(r.entry, LIB_WINDOW[("fast", "tt")]):
                must.add(r.cell)
    caught = {r.cell for r in bad}
    assert "inv_4" in must and must <= caught, (sorted(must), sorted(caught))
    print(f"planted column: caught on {', '.join(sorted(caught))}; moved past twice a tolerance on "
          f"{', '.join(sorted(must))}")


def test_c_liberty_column_the_bench_gives_the_cells_figures_at_the_case_points(tmp_path):
    """The case's points of the fast inv_4 at tt, simulated on the independent bench: each figure within 1 % of
    the case's bench column (an absolute delay a designer signs: 0.3875 us rising into 5 fF after a 9.6 us slew),
    the committed Liberty within the comparison's tolerance of it, and the case file's value past it."""
    folder = case("c-liberty-column")
    rows = _column_rows(folder)
    assert len(rows) == 3 and {j for _, _, j, _, _ in rows} == {1}, rows
    name = "ulvb_fast__inv_4"
    lib = lp.load(runs.lib_path(ROOT / "views", "fast", "tt"))
    damaged = lp.read((folder / COLUMN_LIB).read_text())
    tm = lp.timing(lp.pins(lib.cells()[name])["Y"])
    bad_tm = lp.timing(lp.pins(damaged.cells()[name])["Y"])
    d = runs.dut(runs.EXT / f"{name}.pex.spice", name, tmp_path)
    w, lng = LIB_WINDOW[("fast", "tt")], LIB_HOLD[("fast", "tt")]
    sims = {}
    for e, i, j, in_file, want in rows:
        tab = lp.table(tm.first(e), lib.templates)
        slew, load = tab.index_1[i] * lib.time, tab.index_2[j] * lib.cap
        assert load == pytest.approx(5e-15), load  # the heading's 5 fF
        if (i, j) not in sims:
            sims[(i, j)] = bench.point(d, "tt", slew, load, w, tmp_path / f"p{i}{j}", "p", holds=(lng, lng, w, w))
        got = sims[(i, j)][e] / US
        assert got == pytest.approx(want, rel=0.01), (e, i, j, got, want)
        committed = tab.values[i][j] * lib.time / US
        assert abs(committed / got - 1) <= TOL[e], (e, i, j, committed, got)
        file_v = lp.table(bad_tm.first(e), damaged.templates).values[i][j] * damaged.time / US
        assert file_v == pytest.approx(in_file, rel=1e-3), (e, i, j, file_v, in_file)
        assert abs(file_v / got - 1) > TOL[e], (e, i, j, file_v, got)


# --- c-gate-values ------------------------------------------------------------------------------------------------
# The case's limits.toml: each limit as the README states it. Each of its rows is an entry of tech/spec.toml; the
# case's value must be the spec's and every place the code and the checks' data files hold it (spec_check).
GATE_VALUES = {
    ("static_within", "value"): "limit.static_within",
    ("static_hold_s", "tt"): "value.static_hold_tt",
    ("static_hold_s", "ss"): "value.static_hold_ss",
    ("static_hold_s", "ff"): "value.static_hold_ff",
    ("energy_ratio_max", "value"): "limit.energy_ratio_max",
    ("tie_level_within", "value"): "limit.tie_level_within",
    ("decap_within", "value"): "limit.decap_within",
    ("rise_fall_ratio_max", "inverters"): "limit.rise_fall_ratio_inverters",
    ("rise_fall_ratio_max", "clkbuf_16"): "limit.rise_fall_ratio_clkbuf_16",
    ("grader_swing", "high"): "limit.swing_high",
    ("grader_swing", "low"): "limit.swing_low",
    ("grader_hold_retained_min", "value"): "limit.hold_retained_min",
    ("grader_leakage_max_A", "fast"): "limit.leakage_fast",
    ("grader_leakage_max_A", "sleep_lean"): "limit.leakage_sleep_lean",
    ("grader_depth_within", "value"): "limit.depth_within",
    ("arc_resimulation_within", "value"): "limit.arc_resimulation_within",
    ("latchup_distance_um", "value"): "value.latchup_distance",
    ("ci_minutes_max", "value"): "limit.ci_minutes",
}


def _gate_values_against_the_code(listed: dict) -> list[str]:
    """Every row of the case's list against the spec's entry and each place the code holds it."""
    import spec_check as S
    spec = S.load()
    out = []
    for table, rows in listed.items():
        for key, v in rows.items():
            if key == "where":
                continue
            name = GATE_VALUES.get((table, key))
            if name is None:
                out.append(f"{table}.{key}: no entry of tech/spec.toml")
                continue
            section, entry = name.split(".")
            e = spec[section][entry]
            if e["value"] != pytest.approx(v, rel=1e-9):
                out.append(f"{table}.{key} = {v!r}: tech/spec.toml [{name}] says {e['value']!r}")
            for ref in e["code"]:
                got = S.resolve(ref)
                if got != pytest.approx(v, rel=1e-9):
                    out.append(f"{table}.{key} = {v!r}: {ref} = {got!r}")
    return out


def test_c_gate_values_every_listed_limit_is_the_codes():
    """Required verdict: every limit the code uses equals the README's as the case lists it; none differs."""
    import tomllib
    listed = tomllib.loads((case("c-gate-values") / "limits.toml").read_text())
    assert sum(len(r) - 1 for r in listed.values()) == len(GATE_VALUES) == 18
    assert _gate_values_against_the_code(listed) == []


def test_c_gate_values_the_loosened_static_gate_is_a_difference(monkeypatch):
    """The case's own change, STATIC_WITHIN = 0.45, fails the comparison with the case's list (the whole copy of the
    project with that line changed: tests/test_spec.py)."""
    import tomllib
    from ulvbootlabs import tech
    monkeypatch.setattr(tech, "STATIC_WITHIN", 0.45)
    listed = tomllib.loads((case("c-gate-values") / "limits.toml").read_text())
    assert _gate_values_against_the_code(listed) == ["static_within.value = 0.1: ulvbootlabs.tech:STATIC_WITHIN = 0.45"]


# ---- c-readme-figures ---------------------------------------------------------------------------------------------
# the case's rows -> (the first words of the ledger entry that holds the figure, its holes in order)
README_FIGURE_ROWS = {"block_tt_slowest_us": ("tt: slowest", [1]), "block_ss_fast_boot_ee_us": ("tt: slowest", [6]),
                      "liberty_fast_boot_ee_tt_rise_power_pJ": ("The fast boot_ee's Liberty fall_power", [3, 4])}


def test_c_readme_figures_each_stale_figure_fails_against_the_run():
    import tomllib

    from ulvbootlabs import figure_sources as S
    from ulvbootlabs import readme_figures as R
    rows = tomllib.loads(case("c-readme-figures").joinpath("figures.toml").read_text())
    assert set(rows) == set(README_FIGURE_ROWS) | {"time_section_tests_passed"}, sorted(rows)
    text = (ROOT / "README.md").read_text()
    entries = R.ledger()
    assert R.faults(text, entries) == []  # today's README: the run's figures
    ctx = S.Context()
    for key, (words, holes) in README_FIGURE_ROWS.items():
        e = next(e for e in entries if e.words.startswith(words))
        got = R.run_values(e, ctx)
        stale = rows[key]["readme"] if isinstance(rows[key]["readme"], list) else [rows[key]["readme"]]
        flat = R.flatten(text).text
        m = R._pattern(e.words).search(flat)
        for k, old in sorted(zip(holes, stale), reverse=True):
            flat = flat[:m.start(k)] + f"{old:g}" + flat[m.end(k):]
        bad = R.entry_faults(R.flatten(flat), e, got)
        assert len(bad) == len(holes) and all("but the run gives" in b for b in bad), (key, bad)
    old = rows["time_section_tests_passed"]["readme"]
    planted = re.sub(r"\b\d+ passed, none skipped", f"{old} passed, none skipped", text)
    n = int(re.search(r"\b(\d+) passed, none skipped", R.flatten(text).text).group(1))
    assert R.count_fault(text, n) is None and R.count_fault(planted, n) == (
        f"README: '{old} passed, none skipped', but this run passed {n} and skipped 0")



# ---- c-abutment-pairs ---------------------------------------------------------------------------------------------
def test_c_abutment_pairs_the_round_robin_order_fails_naming_a_pair_never_abutted():
    """The case's 677-long order, laid as the array lays its order: the check counts the distinct ordered pairs
    that stand abutted in the placements (the case's 26 of 676, as counted here by the test's own parser) and fails
    naming pairs never abutted; main's order passes with 676."""
    import test_array as A
    seq = case("c-abutment-pairs").joinpath("sequence.txt").read_text().split()
    res, taps = A.results()
    names = [r.name for r in res if r.cell != "tap"]
    assert len(seq) == 677 and set(seq) == set(names)
    _, width, tapped, _, pl, _, _ = A.array.lay_out(res, taps, lambda n: [names.index(s) for s in seq])
    counted = A.count_pairs([f"{n} {x:g} {y:g} {int(f)}" for n, x, y, f in pl])
    assert len(counted) == 26
    ok, text = A.array.survey(pl, names, width, {t for t, _ in taps.values()}, tapped)
    assert not ok and "26 of 676 ordered pairs abutted (650 never abutted: " in text, text
    shown = re.findall(r"(\w+) followed by (\w+)", text)
    assert shown and not set(shown) & counted, shown
    (ok, text), _ = A.judged()
    assert ok and "676 of 676" in text, text


# ---- c-magic-empty ------------------------------------------------------------------------------------------------
def test_c_magic_empty_each_call_fails_with_a_message(tmp_path):
    """The case's rows, each called as the case calls it (a built clone: the routed block's GDS and the fast inv_4's
    GDS of the main job); each must fail, Magic's as KLayout's, with a message naming what is not there."""
    from ulvbootlabs import BUILD
    from ulvbootlabs.pnr import BLOCK, signoff
    from ulvbootlabs.verify import drc
    text = case("c-magic-empty").joinpath("README.md").read_text()
    d = tmp_path / "empty"
    d.mkdir()
    block, inv = BLOCK / "ulvb_block.gds", BUILD / "gds" / "ulvb_fast__inv_4.gds"
    assert block.is_file() and inv.is_file(), "run `make all` first (make test does)"
    rows = [
        ("magic_drc(\"ulvb_no_such_cell\", d)", lambda: drc.magic_drc("ulvb_no_such_cell", d),
         "no ulvb_no_such_cell.mag in"),
        ("magic_drc(\"ulvb_fast__inv_4\", d)", lambda: drc.magic_drc("ulvb_fast__inv_4", d),
         "no ulvb_fast__inv_4.mag in"),
        ("magic_drc(Path(\"no_such.gds\"), \"ulvb_block\", d)",
         lambda: signoff.magic_drc(Path("no_such.gds"), "ulvb_block", d), "no GDS file no_such.gds"),
        ("\"ulvb_blokc\", d)", lambda: signoff.magic_drc(block, "ulvb_blokc", d / "b"),
         "no cell ulvb_blokc in ulvb_block.gds"),
        ("klayout_drc(<fast inv_4 GDS>, \"ulvb_no_such_top\", d)",
         lambda: drc.klayout_drc(inv, "ulvb_no_such_top", d / "k"), "KLayout wrote no report"),
        ("klayout_drc(Path(\"no_such.gds\"), \"ulvb_fast__inv_4\", d)",
         lambda: drc.klayout_drc(Path("no_such.gds"), "ulvb_fast__inv_4", d / "k2"), "KLayout wrote no report"),
    ]
    for call, run, words in rows:
        assert call in text, f"the case no longer lists {call}"
        r = run()
        assert r.count == -1 and not r.clean and words in r.error, (call, r.summary())
    assert text.count("| `ulvbootlabs.") == len(rows)


def test_c_magic_empty_magic_alone_calls_the_cell_its_load_makes_clean(tmp_path):
    """The cause, as the case states it: Magic's `load` of a name it cannot read makes a new, empty cell whose DRC
    count is 0. So the drivers' refusal above is theirs, not Magic's."""
    from ulvbootlabs.verify.tools import magic
    log = magic("load ulvb_no_such_cell\nselect top cell\ndrc style drc(full)\ndrc check\ndrc catchup\n"
                "puts \"COUNT [drc list count total]\"", tmp_path, "raw")
    assert "Creating new cell" in log and re.search(r"^COUNT 0$", log, re.M), log[-400:]


# ---- c-offgrid ----------------------------------------------------------------------------------------------------
def _offgrid_case():
    text = case("c-offgrid").joinpath("README.md").read_text()
    m = re.search(r"offgrid=1 \| (\d+) items, both `(\w+)`", text)
    off = re.search(r"offgrid=0 \| (\d+) items", text)
    assert m and off, "the case's table no longer gives the deck's counts"
    gds = case("c-offgrid") / "ulvb_fast__inv_4_offgrid.gds"
    return gds, "ulvb_fast__inv_4", int(m.group(1)), m.group(2), int(off.group(1))


def test_c_offgrid_the_signoff_klayout_drc_fails_on_the_offgrid_shape(tmp_path, monkeypatch):
    from ulvbootlabs.verify import drc
    gds, top, n, rule_name, n_off = _offgrid_case()
    r = drc.klayout_drc(gds, top, tmp_path / "on")
    assert not r.clean and r.rules == {rule_name: n} and r.count == n, r.summary()
    # the raw deck with its off-grid part off sees nothing (the case's second row) ...
    report = tmp_path / "raw.lyrdb"
    subprocess.run(["klayout", "-b", "-r", str(drc.KLAYOUT_DRC), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                    "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=0"],
                   capture_output=True, check=True, cwd=tmp_path)
    assert report.read_text().count("<item>") == n_off == 0
    # ... and the driver with that switch off fails naming the part, never clean
    from test_klayout_drc import switched
    switched(monkeypatch, lambda cmd: [c.replace("offgrid=1", "offgrid=0") for c in cmd])
    r = drc.klayout_drc(gds, top, tmp_path / "off")
    assert r.count == -1 and not r.clean and "did not run: offgrid (" in r.error, r.summary()


def test_c_offgrid_fails_placed_between_two_taps(tmp_path):
    """The case's cell placed in a row between two fast tap cells and merged from the cells' own GDS files (as the
    abutment array's merged check and a block's stream-out do): the same off-grid items, nothing else."""
    from test_array import lef_width
    from ulvbootlabs import BUILD
    from ulvbootlabs.array import merged
    from ulvbootlabs.verify import drc
    gds, top, n, rule_name, _ = _offgrid_case()
    tap = "ulvb_fast__tap"
    assert (BUILD / "gds" / f"{tap}.gds").is_file(), "run `make all` first (make test does)"
    (tmp_path / "gds").mkdir()
    shutil.copy(BUILD / "gds" / f"{tap}.gds", tmp_path / "gds")
    shutil.copy(gds, tmp_path / "gds" / f"{top}.gds")
    tw, cw = lef_width("ulvb_fast", "tap"), lef_width("ulvb_fast", "inv_4")
    row = drc.between_taps(top, tap, cw, tw)
    out = merged(row, tmp_path, tmp_path)
    r = drc.klayout_drc(out, out.stem, tmp_path)
    assert not r.clean and r.rules == {rule_name: n}, r.summary()
    # just inside: the library's own inv_4 in the same row is clean
    shutil.copy(BUILD / "gds" / f"{top}.gds", tmp_path / "gds" / f"{top}.gds")
    out = merged(row, tmp_path, tmp_path)
    ok = drc.klayout_drc(out, out.stem, tmp_path)
    assert ok.clean, ok.summary()
