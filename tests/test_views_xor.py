"""The converter's two back ends agree: the Magic .mag (written out as GDS by Magic) and the gdstk GDS
hold the same drawn layers, for every cell of both builds. The Magic side is the main job's own drawing
(build/gds/<name>.gds, written by `ulvbootlabs build` from the same stick diagram: the one that is signed off);
one cell is also drawn afresh here, so the test does not rest on the main job alone."""
import pytest

from ulvbootlabs import BUILD, cells, flow
from ulvbootlabs.layout.gds import write_gds
from ulvbootlabs.layout.geom import build_layout
from ulvbootlabs.layout.xor import xor
from ulvbootlabs.stick import parse

JOBS = [(c, b) for c in cells.library() for b in ("fast", "sleep-lean")]


@pytest.mark.parametrize("cell,build", JOBS, ids=[f"{c.name}-{b}" for c, b in JOBS])
def test_magic_and_gdstk_layouts_are_equal(tmp_path, cell, build):
    name = cell.full_name(build)
    magic_gds = BUILD / "gds" / f"{name}.gds"
    assert magic_gds.exists(), f"no {magic_gds}: run the main job first (make all)"
    _same_layers(cell, build, magic_gds, tmp_path)


def test_a_fresh_magic_drawing_equals_gdstk(tmp_path):
    cell = cells.load(cells.CELLS / "boot_ee")
    d = flow.dirs(tmp_path)
    flow.draw(cell, "fast", d)
    _same_layers(cell, "fast", d["gds"] / f"{cell.full_name('fast')}.gds", tmp_path)


def _same_layers(cell, build, magic_gds, tmp_path):
    name = cell.full_name(build)
    fallback = tmp_path / f"{name}.gdstk.gds"
    write_gds(build_layout(parse(cell.stick), build, name, cell.power), str(fallback))
    left = xor(magic_gds, fallback, tmp_path)
    assert left == {k: 0 for k in left}, f"layers differ: { {k: v for k, v in left.items() if v} }"


def test_xor_sees_a_difference(tmp_path):
    """The XOR itself can fail: a layout against a copy with one li1 rectangle more."""
    cell = cells.load(cells.CELLS / "inv_4")
    a, b = tmp_path / "a.gds", tmp_path / "b.gds"
    lay = build_layout(parse(cell.stick), "fast", "x", cell.power)
    write_gds(lay, str(a))
    lay.add("li", (0.2, 2.6, 0.4, 2.8))
    write_gds(lay, str(b))
    left = xor(a, b, tmp_path)
    assert left["67/20"] > 0 and left["66/20"] == 0
