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


def verilog_faults(text: str, cell, build: str, lib_text: str) -> list[str]:
    """The committed Verilog model of one cell against what sign-off simulates (the function of cell.toml, the one
    the post-extraction check holds every output to) and against the tt Liberty: the assign of every output, and a
    specify arc whose sense follows the function and whose rise/fall are the Liberty's at the quoted table point."""
    from ulvbootlabs.views.verilog import SPOT
    name = cell.full_name(build)
    m = re.search(rf"module {name} \((.*?)\);(.*?)endmodule", text, re.S)
    if not m:
        return [f"no module {name}"]
    body, out = m.group(2), []
    for o, fn in cell.function.items():
        want = {"1": "1'b1", "0": "1'b0"}.get(fn, fn)
        got = re.findall(rf"assign {o} = (.*?);", body)
        if got != [want]:
            out.append(f"{name}: assign {o} = {got} against the simulated function {fn!r}")
    if cell.inputs:
        arc = re.search(r"specify\s*\((\w+) ([+-])=> (\w+)\) = \(([-0-9.e]+), ([-0-9.e]+)\);\s*endspecify", body)
        if not arc:
            return out + [f"{name}: no specify arc"]
        a, sense, o, rise, fall = arc.groups()
        want_sense = "-" if cell.function[o].strip().startswith(("~", "!")) else "+"
        if (a, o, sense) != (cell.inputs[0], cell.outputs[0], want_sense):
            out.append(f"{name}: specify ({a} {sense}=> {o}), wants ({cell.inputs[0]} {want_sense}=> {o})")
        i, j = SPOT
        for kind, v in (("cell_rise", rise), ("cell_fall", fall)):
            table = check.liberty_table(lib_text, name, kind)[i][j]
            if abs(float(v) - table) > 1e-3 * abs(table):
                out.append(f"{name}: specify {kind} {v} us against the Liberty's {table} us")
    return out


def _verilog(build: str) -> str:
    lib = BUILDS[build]["lib"]
    return (views.COMMITTED / lib / f"{lib}.v").read_text()


@pytest.mark.parametrize("cell,build", ALL, ids=[f"{c.name}-{b}" for c, b in ALL])
def test_verilog_models_the_simulated_function(cell, build):
    assert verilog_faults(_verilog(build), cell, build, _lib(build)) == []


def test_verilog_with_a_wrong_assign_sense_or_delay_is_caught():
    c = next(c for c, b in LOGIC if c.function[c.outputs[0]] == "~A")
    name, text, lib = c.full_name("fast"), _verilog("fast"), _lib("fast")
    module = re.search(rf"module {name} .*?endmodule", text, re.S).group(0)
    for old, new, what in (("assign Y = ~A;", "assign Y = A;", "assign"), ("(A -=> Y)", "(A +=> Y)", "specify"),
                           ("(A -=> Y) = (", "(A -=> Y) = (2", "cell_rise")):
        assert old in module
        bad = verilog_faults(text.replace(module, module.replace(old, new)), c, "fast", lib)
        assert any(what in b for b in bad), (what, bad)


def datasheet_faults(text: str, cell) -> list[str]:
    """A datasheet of a cell with a function has rows of the kit's inv_16, buf_8 and clkbuf_16 at tt and ss, on the
    same bench at the supply its own rows state."""
    from ulvbootlabs.tech import VDD
    out = []
    if cell.inputs:
        for kit in ("inv_16", "buf_8", "clkbuf_16"):
            for corner in ("tt", "ss"):
                if not re.search(rf"^\| kit {kit} {corner} \| \(kit\) \|", text, re.M):
                    out.append(f"{cell.name}: no row of the kit's {kit} at {corner}")
        if f"all at {VDD} V" not in text:
            out.append(f"{cell.name}: the page does not state the one supply ({VDD} V) of its rows")
    return out


@pytest.mark.parametrize("cell", library(), ids=lambda c: c.name)
def test_datasheets_compare_with_the_three_kit_cells(cell):
    from ulvbootlabs.views.datasheet import OUT
    assert datasheet_faults((OUT / f"{cell.name}.md").read_text(), cell) == []


def test_datasheet_without_a_kit_cell_is_caught():
    from ulvbootlabs.views.datasheet import OUT
    c = next(c for c in library() if c.name == "boot_ee")
    text = (OUT / "boot_ee.md").read_text()
    damaged = "\n".join(line for line in text.splitlines() if not line.startswith("| kit buf_8 ss"))
    assert datasheet_faults(damaged, c) == ["boot_ee: no row of the kit's buf_8 at ss"]
