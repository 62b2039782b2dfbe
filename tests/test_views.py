"""Views: committed LEF/Liberty/Verilog equal the regenerated ones, LEF pins sit on their shapes, one arc per
cell re-simulates within 10 % of its table, OpenSTA reads every Liberty and times a path through each cell.
Needs `make all` (build/ext, build/gds, build/views)."""
import functools
import re
from pathlib import Path

import pytest

from ulvbootlabs import BUILD, views
from ulvbootlabs.cells import library
from ulvbootlabs.characterize import characterize
from ulvbootlabs.tech import BUILDS
from ulvbootlabs.views import check, liberty, sta

LOGIC = [(c, b) for c in library() if c.inputs for b in BUILDS]
ALL = [(c, b) for c in library() for b in BUILDS]


def test_committed_views_equal_regenerated():
    assert (BUILD / "views").exists(), "run `make all` first: it regenerates build/views"
    assert views.differences(BUILD / "views", views.COMMITTED) == []


@pytest.mark.parametrize("cell,build", ALL, ids=[f"{c.name}-{b}" for c, b in ALL])
def test_lef_pins_lie_on_their_shapes(tmp_path, cell, build):
    name = cell.full_name(build)
    lef = views.COMMITTED / BUILDS[build]["lib"] / "lef" / f"{name}.lef"
    assert check.lef_on_layout(lef, BUILD / "gds" / f"{name}.gds", tmp_path) == []


def test_lef_pin_moved_off_its_shape_is_caught(tmp_path):
    name = "ulvb_fast__inv_4"
    text = (views.COMMITTED / "ulvb_fast" / "lef" / f"{name}.lef").read_text()
    pin = re.search(r"PIN A.*?RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", text, re.S)
    x0, y0, x1, y1 = (float(v) for v in pin.groups())
    moved = text.replace(pin.group(0), pin.group(0).replace(
        f"RECT {pin.group(1)} {pin.group(2)} {pin.group(3)} {pin.group(4)}",
        f"RECT {x0:.3f} {y0 + 0.5:.3f} {x1:.3f} {y1 + 0.5:.3f}"))
    assert moved != text
    bad = tmp_path / f"{name}.lef"
    bad.write_text(moved)
    problems = check.lef_on_layout(bad, BUILD / "gds" / f"{name}.gds", tmp_path)
    assert problems and problems[0].startswith("A ")


@pytest.fixture(scope="session")
def spot(tmp_path_factory):
    """spot(cell, build): one table point of a one-input cell, re-simulated at tt in a deck of its own, in a run
    folder of this pytest(-xdist) worker's own (reads build/ext, writes nothing into build/)."""
    @functools.lru_cache
    def one(cell_name: str, build: str) -> dict[str, float]:
        c = next(c for c, b in LOGIC if c.name == cell_name)
        name = c.full_name(build)
        t = characterize(c, build, "tt", BUILD / "ext" / f"{name}.pex.spice", name,
                         tmp_path_factory.mktemp(f"spot-{name}"), points=[(2, 2)])
        return {k: t.arcs[k][2][2] for k in ("cell_rise", "cell_fall")}
    return one


def _lib(build: str) -> str:
    lib = BUILDS[build]["lib"]
    return (views.COMMITTED / lib / f"{liberty.lib_name(lib, 'tt')}.lib").read_text()


@pytest.mark.parametrize("cell,build", LOGIC, ids=[f"{c.name}-{b}" for c, b in LOGIC])
def test_one_arc_resimulates_within_10_percent(spot, cell, build):
    assert check.spot_compare(_lib(build), cell.full_name(build), spot(cell.name, build)) == []


def test_halved_liberty_delay_is_caught(spot):
    c, b = LOGIC[0]
    name = c.full_name(b)
    text = _lib(b)
    start = text.index(f"cell ({name})")
    m = re.compile(r'(cell_rise \(\w+\) \{.*?values \( \\\n(?:\s*"[^"]*",\\\n){2}\s*")([^"]*)"', re.S).search(text, start)
    vals = m.group(2).split(", ")
    vals[2] = f"{float(vals[2]) / 2:.4g}"
    damaged = text[:m.start(2)] + ", ".join(vals) + text[m.end(2):]
    assert check.spot_compare(text, name, spot(c.name, b)) == []
    bad = check.spot_compare(damaged, name, spot(c.name, b))
    assert bad and "cell_rise[2][2]" in bad[0]


@pytest.mark.parametrize("build", list(BUILDS))
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_reads_liberty_and_times_every_cell(tmp_path, build, corner):
    lib = BUILDS[build]["lib"]
    ok, why = sta.check(views.COMMITTED / lib / f"{liberty.lib_name(lib, corner)}.lib",
                        [(c, build) for c in library()], tmp_path)
    assert ok, why


def test_opensta_check_fails_without_a_cell(tmp_path):
    lib = views.COMMITTED / "ulvb_fast" / f"{liberty.lib_name('ulvb_fast', 'tt')}.lib"
    text = lib.read_text()
    start = text.index("  cell (ulvb_fast__inv_4)")
    end = text.index("\n  cell (", start + 1)
    cut = tmp_path / lib.name
    cut.write_text(text[:start] + text[end + 1:])
    ok, why = sta.check(cut, [(c, "fast") for c in library()], tmp_path)
    assert not ok


def test_opensta_check_fails_on_unusable_power_tables(tmp_path):
    """A power template indexed by input_net_transition (as timing tables are) makes report_power abort."""
    lib = views.COMMITTED / "ulvb_fast" / f"{liberty.lib_name('ulvb_fast', 'tt')}.lib"
    text = lib.read_text()
    start = text.index("power_lut_template")
    end = text.index("}", start)
    damaged = text[:start] + text[start:end].replace("input_transition_time", "input_net_transition") + text[end:]
    assert damaged != text
    bad = tmp_path / lib.name
    bad.write_text(damaged)
    ok, why = sta.check(bad, [(c, "fast") for c in library()], tmp_path)
    assert not ok and "unsupported table axes" in why, why
