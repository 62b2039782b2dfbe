"""Liberty check: the Liberty files in views/ against the independent bench (ulvbootlabs.libcheck).

The comparison and the planted faults run on the measurements the bench saved (build/libcheck/*.json, written by
`python -m ulvbootlabs.libcheck -j 2`); without them the tests fail and say so. Each fault is made on a copy of
the Liberty text and must be caught by the rows of the entry it changes, for every cell, build and corner it
applies to."""
import os
import re
from pathlib import Path

import numpy as np
import pytest

import spec_check
from ulvbootlabs import ROOT
from ulvbootlabs.cells import library
from ulvbootlabs.libcheck import bench, compare, deck, libparse as lp, limits, netlist, report, runs, wave
from ulvbootlabs.tech import BUILDS, CORNERS, LIB_HOLD, LIB_WINDOW, VDD

VIEWS = Path(os.environ.get("LIBCHECK_LIBS", ROOT / "views"))  # another Liberty tree, e.g. build/views
LIBS = [(b, k) for b in BUILDS for k in CORNERS]
ARCS = [c for c in library() if c.inputs and c.outputs]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
PAIRS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power"))


@pytest.fixture(scope="module")
def meas():
    data = runs.load_saved()
    want = [f"{c.full_name(b)}.{k}" for c in library() for b, k in LIBS]
    want += [f"kit__{n}.{k}" for n in runs.KIT for k in CORNERS]
    missing = [w for w in want if w not in data]
    if missing:
        pytest.fail(f"no saved bench measurements for {len(missing)} cells ({', '.join(missing[:4])}, ...): run "
                    f"the bench first: python -m ulvbootlabs.libcheck -j 2")
    return data


@pytest.fixture(scope="module")
def texts():
    return {bk: runs.lib_path(VIEWS, *bk).read_text() for bk in LIBS}


def rows_of(text, build, corner, meas):
    return compare.compare(lp.read(text), build, corner, meas)


def test_every_entry_type_agrees_with_an_independent_bench(meas):
    rows = compare.compare_all(VIEWS, meas)
    bad = [f"{r.entry} {r.cell} {r.build} {r.corner} {r.point}: Liberty {report.fmt(r.liberty)} bench "
           f"{report.fmt(r.measured)} ({r.why})" for r in rows if not r.ok]
    assert not bad, f"{len(bad)} of {len(rows)} rows outside tolerance:\n" + "\n".join(bad)
    seen = {r.entry for r in rows}
    every = set(TABLES) | {"rise_capacitance", "fall_capacitance", "capacitance", "leakage_power",
                           "cell_leakage_power", "timing_sense", "related_pin", "max_capacitance",
                           "default_max_transition"}
    assert every <= seen, every - seen
    per_arc = {(r.cell, r.build, r.corner) for r in rows if r.entry == "cell_rise"}
    assert per_arc == {(c.name, b, k) for c in ARCS for b, k in LIBS}


def test_committed_report_is_the_regenerated_one(meas):
    assert report.render(VIEWS, meas) == report.OUT.read_text(), \
        "reports/liberty-check.md differs: python -m ulvbootlabs.libcheck --report-only"


# ------------------------------------------------------------------------------------------ planted faults
def _scaled(text_num: str, f: float) -> str:
    return re.sub(NUM, lambda n: f"{float(n.group()) * f:.6g}", text_num)


def scale_table(text, entry, f):
    pat = re.compile(rf"(\b{entry}\s*\([^)]*\)\s*\{{[^}}]*?values\s*\()([^)]*)(\))", re.S)
    return pat.sub(lambda m: m.group(1) + _scaled(m.group(2), f) + m.group(3), text)


def scale_attr(text, name, f):
    return re.sub(rf"(?<![\w]){name}(\s*:\s*)({NUM})", lambda m: f"{name}{m.group(1)}{float(m.group(2)) * f:.6g}",
                  text)


def scale_leakage_values(text, f):
    pat = re.compile(rf"(leakage_power\s*\(\s*\)\s*\{{[^}}]*?\bvalue\s*:\s*)({NUM})", re.S)
    return pat.sub(lambda m: m.group(1) + f"{float(m.group(2)) * f:.6g}", text)


def swap(text, a, b):
    return re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, text)


def set_attr(text, name, value):
    return re.sub(rf"(?<![\w]){name}(\s*:\s*){NUM}", lambda m: f"{name}{m.group(1)}{value:g}", text)


def smallest(text, which):
    lib = lp.read(text)
    return min(v for g in lib.templates.values() for v in lp.numbers(",".join(g.attrs[which])))


def caught(rows, entries, cell):
    return any(not r.ok for r in rows if r.entry in entries and r.cell == cell)


def _assert_caught(meas, texts, fault, entries, cells=None, applies=None):
    missed, rest = [], []
    for (b, k), text in texts.items():
        rows = rows_of(fault(text), b, k, meas)
        for c in cells if cells is not None else [c.name for c in ARCS]:
            if applies is not None and not applies(text, b, k, c):
                rest.append(f"{c} {b} {k}")
                continue
            if not caught(rows, entries, c):
                missed.append(f"{c} {b} {k}")
    assert not missed, f"fault not caught by {entries} on: {missed}"
    return rest


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("entry", TABLES)
def test_table_scaled_is_caught(meas, texts, entry, factor):
    _assert_caught(meas, texts, lambda t: scale_table(t, entry, factor), {entry})


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("entry", ["capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"])
def test_pin_attribute_scaled_is_caught(meas, texts, entry, factor):
    _assert_caught(meas, texts, lambda t: scale_attr(t, entry, factor), {entry})


def _leaks(text, b, cell):
    g = lp.read(text).cells()[next(c for c in library() if c.name == cell).full_name(b)]
    return lp.leakage(g)


def _leak_visible(factor):
    """A leakage fault can be seen where it moves a value by more than twice the bench's floor."""
    fl = limits.floor("leakage_power", 0.0) / 1e-12
    return lambda text, b, k, c: max(abs(v) for v in _leaks(text, b, c).values()) * abs(factor - 1) > 2 * fl


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("entry", ["leakage_power", "cell_leakage_power"])
def test_leakage_scaled_is_caught(meas, texts, entry, factor):
    fault = (lambda t: scale_leakage_values(t, factor)) if entry == "leakage_power" else \
        (lambda t: scale_attr(t, entry, factor))
    rest = _assert_caught(meas, texts, fault, {entry}, [c.name for c in library()], _leak_visible(factor))
    seen = len(library()) * len(LIBS) - len(rest)
    assert seen >= 2 * len(ARCS), f"leakage faults visible on only {seen} cells"
    print(f"{entry} x{factor:g}: below twice the floor, not applicable: {', '.join(rest)}")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_default_max_transition_scaled_is_caught(meas, texts, factor):
    _assert_caught(meas, texts, lambda t: scale_attr(t, "default_max_transition", factor),
                   {"default_max_transition"}, ["-"])


@pytest.mark.parametrize("pair", PAIRS, ids=lambda p: p[0])
def test_rise_fall_swap_is_caught_on_every_cell(meas, texts, pair):
    _assert_caught(meas, texts, lambda t: swap(t, *pair), set(pair))


def test_flipped_timing_sense_is_caught(meas, texts):
    _assert_caught(meas, texts, lambda t: swap(t, "positive_unate", "negative_unate"), {"timing_sense"})


def test_swapped_when_states_are_caught(meas, texts):
    def differ(text, b, k, c):
        v = _leaks(text, b, c)
        a, n = v.get("A", 0.0), v.get("!A", 0.0)
        fl = limits.floor("leakage_power", 0.0) / 1e-12
        return abs(a - n) > 2 * limits.TOL["leakage_power"] * max(abs(a), abs(n)) and abs(a - n) > 2 * fl

    def fault(text):
        return re.sub(r'(when\s*:\s*)"(!?)A"', lambda m: m.group(1) + ('"A"' if m.group(2) else '"!A"'), text)

    rest = _assert_caught(meas, texts, fault, {"leakage_power"}, None, differ)
    assert len(rest) < len(ARCS) * len(LIBS), "no cell whose states differ enough"
    print(f"when swap: states within twice the tolerance, not applicable: {', '.join(rest)}")


def test_limits_at_the_table_minimum_are_caught(meas, texts):
    _assert_caught(meas, texts, lambda t: set_attr(t, "max_capacitance", smallest(t, "index_2")),
                   {"max_capacitance"})
    _assert_caught(meas, texts, lambda t: set_attr(t, "default_max_transition", smallest(t, "index_1")),
                   {"default_max_transition"}, ["-"])


def set_point(text: str, cell: str, entry: str, i: int, j: int, value: str) -> str:
    """text with one value of one table of one cell replaced (value in the Liberty's unit)."""
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    m = re.compile(rf"\b{entry}\s*\([^)]*\)\s*\{{[^}}]*?values\s*\(([^)]*)\)", re.S).search(text, start, end)
    rows = re.findall(r'"([^"]*)"', m.group(1))
    vals = [v.strip() for v in rows[i].split(",")]
    vals[j] = value
    body = m.group(1).replace(f'"{rows[i]}"', f'"{", ".join(vals)}"', 1)
    return text[:m.start(1)] + body + text[m.end(1):]


def test_a_liberty_of_one_input_history_is_caught(meas, texts):
    """Each entry is the larger of the two input histories the header names. Wherever the bench's two histories
    differ by more than twice an entry's tolerance at a compared point, the Liberty given the smaller one there
    (the table of one history, as the convention was before) is caught on that entry."""
    planted = []
    for (b, k), text in texts.items():
        lib = lp.read(text)
        for c in ARCS:
            name = c.full_name(b)
            for part, p in sorted(meas[f"{name}.{k}"].items()):
                if not part.startswith("p") or len(p.get("history", [])) != 2:
                    continue
                for e in TABLES:
                    lo, hi = sorted(h[e] for h in p["history"])
                    if hi <= 0 or lo <= 0 or 1 - lo / hi <= 2 * limits.TOL[e]:
                        continue
                    unit = lib.time if "power" not in e else lib.energy
                    bad = set_point(text, name, e, int(part[1]), int(part[2]), f"{lo / unit:.6g}")
                    rows = rows_of(bad, b, k, meas)
                    hit = [r for r in rows if r.entry == e and r.cell == c.name and r.point == f"{part[1]},{part[2]}"]
                    assert hit and not hit[0].ok, (name, k, e, part)
                    assert all(r.ok for r in rows if r is not hit[0]), (name, k, e, part)
                    planted.append((name, k, e))
    drivers = {(n, k) for n, k, _ in planted}
    assert ("ulvb_lean__boot_conv", "ss") in drivers and len(drivers) >= 4, sorted(drivers)
    assert all("boot_" in n for n, _ in drivers), sorted(drivers)  # only the drivers depend on the history


# ------------------------------------------------------------------------------ rows and columns of the tables
def shape(text: str, build: str, cell) -> tuple[int, int]:
    """(slew indices, load indices) of the cell's compared table (its first output's cell_rise)."""
    lib = lp.read(text)
    out = lp.pins(lib.cells()[cell.full_name(build)])[cell.outputs[0]]
    tab = lp.table(lp.timing(out).first("cell_rise"), lib.templates)
    return len(tab.index_1), len(tab.index_2)


def edit_line(text: str, entry: str, axis: str, k: int, edit) -> str:
    """text with line k of every `entry` table changed: axis "row" is slew index k (the k-th quoted row of
    values), "column" load index k (the k-th number of every row); edit(values of the table as a list of rows of
    strings, k) returns the new values, written back row by row in place."""
    pat = re.compile(rf"(\b{entry}\s*\([^)]*\)\s*\{{[^}}]*?values\s*\()([^)]*)(\))", re.S)

    def one(m):
        rows = [[v.strip() for v in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(2))]
        new = iter(edit(rows, k))
        body = re.sub(r'"[^"]*"', lambda _: '"' + ", ".join(next(new)) + '"', m.group(2))
        return m.group(1) + body + m.group(3)
    return pat.sub(one, text)


def scaled_line(axis: str, f: float):
    def edit(rows, k):
        return [[f"{float(v) * f:.6g}" if (i if axis == "row" else j) == k else v for j, v in enumerate(r)]
                for i, r in enumerate(rows)]
    return edit


def neighbour_line(axis: str):
    """line k takes the values of line k + 1 (k - 1 for the last): the line simulated at its neighbour's slew or
    load, as a characterizer that reads one index wrong would write it."""
    def edit(rows, k):
        n = len(rows) if axis == "row" else len(rows[0])
        src = k + 1 if k + 1 < n else k - 1
        if axis == "row":
            return [list(rows[src]) if i == k else r for i, r in enumerate(rows)]
        return [[r[src] if j == k else v for j, v in enumerate(r)] for r in rows]
    return edit


def on_line(point: str, axis: str, k: int) -> bool:
    i, j = (int(x) for x in point.split(","))
    return (i if axis == "row" else j) == k


@pytest.mark.parametrize("n_slew,n_load", [(6, 5), (5, 6), (3, 3), (8, 4)])
def test_the_points_cover_every_row_and_column_at_any_shift(n_slew, n_load):
    """limits.points on any table shape: at every shift each row and each column once at least, the middle point
    always; n_load cells with consecutive shifts compare every point."""
    union = set()
    for shift in range(3 * n_load):
        pts = limits.points(n_slew, n_load, shift)
        assert {i for i, _ in pts} == set(range(n_slew)) and {j for _, j in pts} == set(range(n_load)), (shift, pts)
        assert limits.MIDDLE in pts and len(pts) <= max(n_slew, n_load) + 1
        if shift < n_load:
            union |= set(pts)
    assert union == {(i, j) for i in range(n_slew) for j in range(n_load)}


def test_every_row_and_column_of_every_table_is_compared(meas, texts):
    """Each cell's tables are compared on every slew index (row) and every load index (column), and the cells of
    each Liberty together compare every point of the table."""
    for (b, k), text in texts.items():
        rows = [r for r in rows_of(text, b, k, meas) if r.entry in TABLES]
        union = set()
        for c in ARCS:
            n_slew, n_load = shape(text, b, c)
            for e in TABLES:
                pts = {tuple(int(x) for x in r.point.split(",")) for r in rows if r.cell == c.name and r.entry == e}
                assert {i for i, _ in pts} == set(range(n_slew)), (c.name, b, k, e, sorted(pts))
                assert {j for _, j in pts} == set(range(n_load)), (c.name, b, k, e, sorted(pts))
                union |= pts
        assert union == {(i, j) for i in range(n_slew) for j in range(n_load)}, (b, k, sorted(union))


@pytest.mark.parametrize("axis", ["row", "column"])
@pytest.mark.parametrize("entry", TABLES)
def test_each_row_and_column_scaled_is_caught(meas, texts, entry, axis):
    """Every row and every column of each table type, x2 and x0.5 on its own: caught for every cell, build and
    corner, on a point of that line and nowhere else."""
    n_slew, n_load = shape(texts[LIBS[0]], LIBS[0][0], ARCS[0])
    for line in range(n_slew if axis == "row" else n_load):
        for f in (2.0, 0.5):
            missed = []
            for (b, k), text in texts.items():
                rows = rows_of(edit_line(text, entry, axis, line, scaled_line(axis, f)), b, k, meas)
                bad = [r for r in rows if not r.ok]
                assert all(r.entry == entry and on_line(r.point, axis, line) for r in bad), \
                    [(r.entry, r.cell, r.point) for r in bad]
                missed += [f"{c.name} {b} {k}" for c in ARCS if not caught(rows, {entry}, c.name)]
            assert not missed, f"{entry} {axis} {line} x{f:g} not caught on: {missed}"


def _moved(good: compare.Row, bad: compare.Row, lib: lp.Library, phase: float) -> bool:
    """The fault moved this compared value by more than twice its tolerance and twice its floor."""
    unit = lib.energy if "power" in good.entry else lib.time
    return (abs(bad.liberty / good.liberty - 1) > 2 * limits.TOL[good.entry]
            and abs(bad.liberty - good.liberty) * unit > 2 * limits.floor(good.entry, phase))


@pytest.mark.parametrize("axis", ["row", "column"])
@pytest.mark.parametrize("entry", TABLES)
def test_a_line_simulated_at_its_neighbours_index_is_caught(meas, texts, entry, axis):
    """Each row (column) given the values of the next one, as if simulated at the neighbouring slew (load):
    caught on every cell whose compared point on that line it moves by more than twice the tolerance (a line
    along which the entry hardly changes, such as the transitions of the two fastest slews, cannot be told from
    its neighbour), on a point of that line and nowhere else."""
    n_slew, n_load = shape(texts[LIBS[0]], LIBS[0][0], ARCS[0])
    applied, seen = [], 0
    for line in range(n_slew if axis == "row" else n_load):
        for (b, k), text in texts.items():
            lib = lp.read(text)
            good = {(r.cell, r.point): r for r in rows_of(text, b, k, meas) if r.entry == entry}
            rows = rows_of(edit_line(text, entry, axis, line, neighbour_line(axis)), b, k, meas)
            bad = [r for r in rows if not r.ok]
            assert all(r.entry == entry and on_line(r.point, axis, line) for r in bad), \
                [(r.entry, r.cell, r.point) for r in bad]
            for r in rows:
                if r.entry != entry or not on_line(r.point, axis, line):
                    continue
                c = next(c for c in ARCS if c.name == r.cell)
                phase = meas[f"{c.full_name(b)}.{k}"][f"p{r.point[0]}{r.point[2]}"]["phase"]
                seen += 1
                if _moved(good[(r.cell, r.point)], r, lib, phase):
                    applied.append((line, b, k, r.cell, r.point))
                    assert not r.ok, f"{entry} {axis} {line} in {b} {k}: {r.cell} {r.point} moved and passed"
    lines = {a[0] for a in applied}
    if entry in compare.TABLES:  # delays and transitions: every line moves somewhere, so every line is tried
        assert lines == set(range(n_slew if axis == "row" else n_load)), sorted(lines)
    assert applied  # internal energy hardly moves along either axis but at its ends
    print(f"{entry} {axis}: {len(applied)} of {seen} compared points moved past twice the tolerance, all caught")


def test_an_untouched_copy_changes_nothing(meas, texts):
    """The fault helpers leave a text alone when asked for a factor of 1, so every catch above is the fault's."""
    for (b, k), text in texts.items():
        assert scale_table(text, "cell_rise", 1.0).count("values") == text.count("values")
        a = [(r.entry, r.ok) for r in rows_of(text, b, k, meas)]
        assert a == [(r.entry, r.ok) for r in rows_of(scale_attr(text, "capacitance", 1.0), b, k, meas)]
        for axis in ("row", "column"):
            same = edit_line(text, "cell_rise", axis, 1, scaled_line(axis, 1.0))
            assert [(r.entry, r.liberty, r.ok) for r in rows_of(same, b, k, meas)] == \
                [(r.entry, r.liberty, r.ok) for r in rows_of(text, b, k, meas)]


# ------------------------------------------------------------------------------------------ the bench itself
def test_crossings_and_integrals_on_a_known_ramp():
    t = np.linspace(0.0, 1.0, 11)
    v = np.clip((t - 0.2) / 0.5, 0, 1) * 0.45  # 0 -> 0.45 V from 0.2 to 0.7 s
    e = wave.edge(t, v, 0.0, 1.0, 0.45, True)
    assert e == pytest.approx({"start": 0.25, "t50": 0.45, "end": 0.65})
    assert wave.edge(t, v, 0.0, 1.0, 0.45, False) is None
    assert wave.integral(t, np.ones_like(t), 0.05, 0.95) == pytest.approx(0.9)
    assert wave.mean(t, t, 0.0, 1.0) == pytest.approx(0.5)


def test_the_netlist_copy_does_not_depend_on_the_element_order():
    name = "ulvb_lean__boot_ee"
    ports, body = netlist.cut(runs.EXT.joinpath(f"{name}.pex.spice").read_text(), name)
    shuffled = [f"{e.split()[0]}x {' '.join(e.split()[1:])}" for e in reversed(body)]  # other order, other names
    assert netlist.canonical(name, ports, shuffled) == netlist.canonical(name, ports, body)
    assert netlist.canonical(name, ports, body[1:]) != netlist.canonical(name, ports, body)


def test_measure_cell_gives_the_saved_kit_row(meas, tmp_path):
    """measure_cell (for the datasheets' kit rows) on the kit's inv_16 at tt repeats the main run's numbers."""
    saved = meas["kit__inv_16.tt"]
    p = saved["p22"]
    got = runs.measure_cell(runs.KIT_SPICE, "sky130_fd_sc_hd__inv_16", "tt", p["slew"], p["load"], p["phase"],
                            saved["leak"]["hold"], tmp_path)
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
              "rise_capacitance", "fall_capacitance"):
        assert got[k] == pytest.approx(p[k], rel=1e-6), k
    assert got["leakage"] == pytest.approx(saved["leak"]["power"], rel=1e-6)
    assert got["level"]["A"] < 0.1 * 0.45 < 0.9 * 0.45 < got["level"]["!A"]  # an inverter


def test_a_driver_point_holds_when_the_time_grid_is_halved(tmp_path):
    """fast boot_ee at tt, the smallest table point (slew 10 ns, 1 fF), both input histories: every quantity
    moves < 0.5 % when every breakpoint grid of the bench is twice as dense."""
    name = "ulvb_fast__boot_ee"
    d = runs.dut(runs.EXT / f"{name}.pex.spice", name, tmp_path)
    ph, long = LIB_WINDOW[("fast", "tt")], LIB_HOLD[("fast", "tt")]
    holds = (long, long, ph, ph)
    one = bench.point(d, "tt", 1e-8, 1e-15, ph, tmp_path / "x1", "p", density=1, holds=holds)
    two = bench.point(d, "tt", 1e-8, 1e-15, ph, tmp_path / "x2", "p", density=2, holds=holds)
    keys = [k for k in one if isinstance(one[k], float) and not k.startswith(("level", "slew", "load", "phase"))]
    assert set(TABLES) | {"rise_capacitance", "fall_capacitance"} <= set(keys)
    moved = {k: abs(two[k] / one[k] - 1) for k in keys}
    assert max(moved.values()) < 0.005, moved


# each entry type's tolerance in the spec (tech/spec.toml)
SPEC_TOL = {"cell_rise": "liberty_delay_tol", "cell_fall": "liberty_delay_tol",
            "rise_transition": "liberty_transition_tol", "fall_transition": "liberty_transition_tol",
            "rise_power": "liberty_energy_tol", "fall_power": "liberty_energy_tol",
            "rise_capacitance": "liberty_capacitance_tol", "fall_capacitance": "liberty_capacitance_tol",
            "capacitance": "liberty_capacitance_tol", "leakage_power": "liberty_leakage_tol",
            "cell_leakage_power": "liberty_leakage_tol", "limit": "liberty_limit_tol"}


def _spec(name: str) -> float:
    return spec_check.load()["limit"][name]["value"]


def test_every_entry_type_has_its_tolerance_in_the_spec():
    assert set(SPEC_TOL) == set(limits.TOL)


@pytest.mark.parametrize("entry", sorted(SPEC_TOL))
def test_each_tolerance_just_inside_and_just_past(entry):
    """Every tolerance of the spec gates on both sides: a Liberty value just inside it agrees, one just past it
    does not, above and below the bench's value (values far above the entry's absolute floor); the limit entry:
    the worst transition at max_capacitance against max_transition (compare.limit_miss), max_capacitance below
    the largest load index."""
    tol, meas = _spec(SPEC_TOL[entry]), 1.0
    for side in (1, -1):
        if entry == "limit":
            assert compare.limit_miss(meas * (1 + side * tol * 0.99), meas, True) is None, side
            assert compare.limit_miss(meas * (1 + side * tol * 1.01), meas, True) is not None, side
            continue
        assert compare.within(entry, meas * (1 + side * tol * 0.99), meas, 1.0, 1.0)[0], (entry, side)
        assert not compare.within(entry, meas * (1 + side * tol * 1.01), meas, 1.0, 1.0)[0], (entry, side)


@pytest.mark.parametrize("entry,current", [("rise_power", "liberty_energy_floor"),
                                           ("fall_power", "liberty_energy_floor"),
                                           ("leakage_power", "liberty_leakage_floor"),
                                           ("cell_leakage_power", "liberty_leakage_floor")])
def test_each_floor_just_inside_and_just_past(entry, current):
    """The absolute floors of energy (the spec's current x VDD x the phase) and leakage (the spec's current x VDD):
    a difference just inside passes whatever the ratio, just past it fails (the bench's value is zero, so no ratio
    can help)."""
    phase = 1.0
    f = _spec(current) * VDD * (phase if current == "liberty_energy_floor" else 1.0)
    assert f > 0
    for side in (1, -1):
        assert compare.within(entry, side * f * 0.99, 0.0, 1.0, phase)[0], (entry, side)
        assert not compare.within(entry, side * f * 1.01, 0.0, 1.0, phase)[0], (entry, side)


@pytest.mark.parametrize("rail", ["high", "low"])
def test_settled_level_just_inside_and_just_past(rail):
    """timing_sense from the held levels: a level just inside the spec's fraction of VDD from its rail gives the
    sense, one just past gives none."""
    lev = _spec("liberty_settled_level")
    for k, want in ((0.99, True), (1.01, False)):
        hi, lo = ((1 - k * lev) * VDD, 0.0) if rail == "high" else (VDD, k * lev * VDD)
        sense = compare._sense({"leak": {"level": {"A": hi, "!A": lo}}}, "A")
        assert (sense == "positive_unate") is want, (k, sense)
        sense = compare._sense({"leak": {"level": {"A": lo, "!A": hi}}}, "A")
        assert (sense == "negative_unate") is want, (k, sense)


def test_the_supply_sets_the_supplies_and_the_input_levels():
    """bench runs take a supply (default tech.VDD = 0.45 V, the Liberty's): the deck's supply ramp ends at it and
    the input toggles between 0 and it; a deck that kept 0.45 V would fail here."""
    d = deck.Dut(Path("cell.spice"), "cell", ("A", "VGND", "VPWR", "Y"), "A", "Y")
    for vdd, args in ((0.3, (0.3,)), (0.45, ())):
        stim = deck.input_wave(1e-4, [1e-3, 2e-3], 1e-8, *args)
        assert sorted({v for _, v in stim}) == [0.0, vdd]
        text = deck.deck(d, "tt", Path("m.spice"), 3e-3, 1e-4, stim, [1e-15], [1e-3], "w.txt", ["v(out)"], *args)
        assert f"Vsup sup 0 pwl(0.000000000000000e+00 0 1.000000000000000e-04 {vdd:g})" in text, vdd
