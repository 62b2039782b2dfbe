"""The characterizer's numerics and the physics every Liberty table keeps (the values themselves are checked by
the independent bench, tests/test_liberty_check.py): halving the time grid moves a driver's table point by less
than 0.5 %; delays and transitions never fall as the load rises (where physics says so); no internal energy below
-capacitance x VDD^2; max_transition is the largest input-slew index and every output transition up to
max_capacitance stays within it; the header states the conventions. Each check has its planted fault."""
import re

import pytest

import spec_check
from ulvbootlabs import BUILD, views
from ulvbootlabs import characterize as characterize_mod
from ulvbootlabs.cells import CELLS, load
from ulvbootlabs.characterize import characterize
from ulvbootlabs.tech import BUILDS, CORNERS
from ulvbootlabs.views import check, liberty

LIBS = [(b, k) for b in BUILDS for k in CORNERS]


def _text(build: str, corner: str) -> str:
    lib = BUILDS[build]["lib"]
    return (views.COMMITTED / lib / f"{liberty.lib_name(lib, corner)}.lib").read_text()


def test_halving_the_time_grid_keeps_a_drivers_table(tmp_path):
    """fast boot_ee at tt, middle and largest points: twice the breakpoints per decade and along each ramp."""
    c = load(CELLS / "boot_ee")
    name = c.full_name("fast")
    net = BUILD / "ext" / f"{name}.pex.spice"
    pts = [(2, 2), (5, 4)]
    a = characterize(c, "fast", "tt", net, name, tmp_path / "a", points=pts)
    b = characterize(c, "fast", "tt", net, name, tmp_path / "b", points=pts, per_decade=100, ramp_points=200)
    for i, j in pts:
        for kind in a.arcs:
            x, y = a.arcs[kind][i][j], b.arcs[kind][i][j]
            assert abs(x - y) <= 0.005 * abs(y), (kind, i, j, x, y)
        for edge in a.energy:
            x, y = a.energy[edge][i][j], b.energy[edge][i][j]
            assert abs(x - y) <= 0.01 * abs(y), (edge, i, j, x, y)


def _moved(a, b, pts) -> dict:
    return {(kind, i, j): a.arcs[kind][i][j] / b.arcs[kind][i][j] - 1 for kind in a.arcs for i, j in pts}


def test_halving_the_time_grid_keeps_a_slow_input_into_a_small_load(tmp_path, monkeypatch):
    """fast buf_8 at ss, slew index 4 (240 us) into 1 and 5 fF: its output edge ends just after the input's ramp,
    where the geometric grid is as coarse as the edge; twice the breakpoints per decade and along and after each
    ramp move no delay or transition by 0.5 %. Planted: the grid of ramp corners stopping at the ramp's end (as
    it did) moves a transition by more than 2 %."""
    c = load(CELLS / "buf_8")
    name = c.full_name("fast")
    net = BUILD / "ext" / f"{name}.pex.spice"
    pts = [(4, 0), (4, 1)]

    def pair(tag):
        a = characterize(c, "fast", "ss", net, name, tmp_path / f"{tag}a", points=pts)
        b = characterize(c, "fast", "ss", net, name, tmp_path / f"{tag}b", points=pts, per_decade=100,
                         ramp_points=2 * characterize_mod.RAMP_POINTS)
        return _moved(a, b, pts)
    moved = pair("now")
    assert max(abs(v) for v in moved.values()) <= 0.005, moved
    monkeypatch.setattr(characterize_mod, "AFTER_RAMP", 1)
    old = pair("old")
    assert max(abs(v) for k, v in old.items() if "transition" in k[0]) > 0.02, old


@pytest.mark.parametrize("build,corner", LIBS, ids=[f"{b}-{k}" for b, k in LIBS])
def test_tables_keep_physics_and_limits(build, corner):
    assert check.table_faults(_text(build, corner)) == []


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return start, end if end > 0 else len(text)


def _edit_table(text: str, cell: str, kind: str, fn, fmt: str = ".4g") -> str:
    """text with one table of one cell replaced by fn(rows) (rows of floats, written with `fmt`)."""
    s, e = _cell_span(text, cell)
    m = re.compile(rf"({kind} \(\w+\) \{{.*?values \()(.*?)(\);)", re.S).search(text, s, e)
    rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(2))]
    new = ",\\\n".join('            "' + ", ".join(f"{v:{fmt}}" for v in r) + '"' for r in fn(rows))
    return text[:m.start(2)] + " \\\n" + new + " " + text[m.end(2):]


def _set_attr(text: str, cell: str | None, name: str, value: str) -> str:
    s, e = _cell_span(text, cell) if cell else (0, text.index("  cell ("))
    m = re.compile(rf"^(\s*{name} : )([-0-9.eE+]+);", re.M).search(text, s, e)
    return text[:m.start(2)] + value + text[m.end(2):]


CELL = "ulvb_fast__inv_4"


def spec_limit(name: str) -> float:
    """A limit's value in the spec (tech/spec.toml)."""
    return spec_check.load()["limit"][name]["value"]


def test_planted_table_faults_are_caught():
    text = _text("fast", "tt")
    assert check.table_faults(text) == []

    def swap01(rows):  # a delay that falls as the load rises, at the smallest slew
        rows[0][0], rows[0][1] = rows[0][1], rows[0][0]
        return rows

    for kind in check.TIMING:
        bad = check.table_faults(_edit_table(text, CELL, kind, swap01))
        assert any(f"{CELL} {kind}[0]" in b for b in bad), (kind, bad)
    cin = float(re.search(r"^\s*capacitance : ([-0-9.e]+);", text[slice(*_cell_span(text, CELL))], re.M).group(1))
    floor = -spec_limit("views_energy_floor") * cin * 0.45 ** 2
    for k, want in ((0.999, False), (1.001, True)):  # just inside and just past the spec's -C VDD^2
        def low(rows, k=k):
            rows[0][0] = floor * k
            return rows
        bad = check.table_faults(_edit_table(text, CELL, "fall_power", low))
        assert any("fall_power[0][0]" in b for b in bad) is want, (k, bad)
    slews = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', text).group(1).split(",")]
    bad = check.table_faults(_set_attr(text, None, "default_max_transition", f"{4 * max(slews):g}"))
    assert any("default_max_transition" in b for b in bad), bad
    bad = check.table_faults(_set_attr(text, CELL, "max_capacitance", "0.4"))
    assert any("past the largest load index" in b for b in bad), bad

    def slow(rows):  # an output transition past max_transition at a load within max_capacitance
        rows[0][0] = max(slews) * 1.01
        return rows

    bad = check.table_faults(_edit_table(text, CELL, "rise_transition", slow))
    assert any("past max_transition" in b for b in bad), bad
    slack = spec_limit("views_max_transition_slack")
    for k, want in ((0.99, False), (1.01, True)):  # just inside and just past the spec's slack over max_transition
        def edge(rows, k=k):
            rows[0][0] = max(slews) * (1 + k * slack)
            return rows
        bad = check.table_faults(_edit_table(text, CELL, "rise_transition", edge, ".10g"))
        assert any("past max_transition" in b for b in bad) is want, (k, bad)
    leak = spec_limit("views_leakage_floor")
    for v, want in ((-0.99 * leak, False), (-1.01 * leak, True)):
        bad = check.table_faults(_set_attr(text, CELL, "value", f"{v:.4g}"))
        assert any("below" in b and "pW" in b for b in bad) is want, (v, bad)


@pytest.mark.parametrize("build,corner", LIBS, ids=[f"{b}-{k}" for b, k in LIBS])
def test_liberty_header_states_the_conventions(build, corner):
    head = " ".join(_text(build, corner).split("  technology", 1)[0].split())
    for words in ("Delays 50 % in to 50 % out", "transitions 10-90 %", "leakage left out", "VPWR and VPB",
                  "DC operating point", "max_transition is the largest input-slew index", "held"):
        assert words in head, words
