"""LVS (issue 13): a layout with no devices never matches a schematic that has some, and a cell without devices
(fill, tap) matches only if its extraction has none either and the pins agree. Device counts and pins are read from
the two netlists; netgen's report alone says "Cell pin lists are equivalent" in every one of these cases."""
import re
import shutil
from pathlib import Path

import pytest
import spec_check

from ulvbootlabs import cells, flow
from ulvbootlabs.grader.checks import grade
from ulvbootlabs.grader.labs import score
from ulvbootlabs.verify import lvs

from conftest import CASES, copy_cell

NETGEN = Path(__file__).parent / "fixtures" / "netgen"
FILL, INV = "ulvb_fast__fill_4", "ulvb_fast__inv_4"


def with_stick(tmp_path: Path, name: str, case: str) -> cells.Cell:
    """A copy of cells/<name> whose stick diagram is replaced by tests/cases/<case>."""
    cell = copy_cell(tmp_path, name)
    shutil.copy(CASES / case, cell.folder / f"{name}.stick")
    return cells.load(cell.folder)


def judged(report: str, cell: str, layout: Path, schematic: Path) -> lvs.LvsResult:
    return lvs.verdict(NETGEN / report, NETGEN / "none.log", cell, lvs.count(layout, cell),
                       lvs.count(schematic, cell), ports=lvs.declared_ports(cell))


def spice(tmp_path: Path, name: str, text: str) -> Path:
    f = tmp_path / name
    f.write_text(text)
    return f


# ------------------------------------------------------------------------------------------ sign-off and grader
@pytest.mark.parametrize("name", ["inv_4", "fill_4", "tap"])
def test_clean_reference_matches(tmp_path, name):
    r = flow.signoff(copy_cell(tmp_path, name), "fast", None, base=tmp_path / "build", steps=("lvs",))
    assert r.steps["lvs"][0], r.steps
    if name != "inv_4":
        assert "no devices on either side" in r.steps["lvs"][1], r.steps


@pytest.mark.parametrize("build", ["fast", "sleep-lean"])
def test_inv_4_with_only_its_pins_fails_signoff_lvs(tmp_path, build):
    cell = with_stick(tmp_path, "inv_4", "inv_4_pins_only.stick")
    r = flow.signoff(cell, build, None, base=tmp_path / "build", steps=("lvs",))
    ok, why = r.steps["lvs"]
    assert not ok and "the layout has no devices" in why and "layout 0" in why and r.name in why, r.steps


def test_inv_4_with_only_its_pins_scores_no_lvs_points(tmp_path):
    d = tmp_path / "sub"
    d.mkdir()
    (d / "cell.toml").write_text('[cell]\npart = "inv_4"\ndescription = "pins only (planted fault)"\n')
    shutil.copy(CASES / "inv_4_pins_only.stick", d / "pins.stick")
    text, items, lb, sub = grade("lab1", d, jobs=2, builds=["fast"], base=tmp_path / "grade", log=lambda m: None)
    got, pts, its = score(lb, items)["lvs"]
    assert pts > 0 and got == 0 and its, text
    assert all("the layout has no devices" in i.why for i in its), text


def test_fill_with_a_stray_transistor_fails_lvs(tmp_path):
    cell = with_stick(tmp_path, "fill_4", "fill_4_stray_fet.stick")
    r = flow.signoff(cell, "fast", None, base=tmp_path / "build", steps=("lvs",))
    ok, why = r.steps["lvs"]
    assert not ok and "the schematic has no devices" in why and "layout 1, schematic 0" in why, r.steps


# ------------------------------------------------------------------------------------------ verdict on reports
def test_layout_without_devices_fails_against_a_schematic_with_devices():
    r = judged("inv_4_pins_only.out", INV, NETGEN / "inv_4_pins_only.lay.spice", NETGEN / "inv_4.sch.spice")
    assert not r.match and INV in r.why and "layout 0, schematic 2" in r.why


def test_layout_with_devices_fails_against_a_schematic_without(tmp_path):
    # the clean fill report (netgen: "Not checked", "pin lists are equivalent") with a stray device in the layout
    lay = spice(tmp_path, "stray.spice", f".subckt {FILL} VGND VPWR VPB VNB\n"
                                         "X0 a_1# a_2# a_3# VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n.ends\n")
    r = judged("fill_4_clean.out", FILL, lay, NETGEN / "fill_4.sch.spice")
    assert not r.match and FILL in r.why and "layout 1, schematic 0" in r.why


def test_no_devices_on_either_side_with_equal_pins_matches():
    assert judged("fill_4_clean.out", FILL, NETGEN / "fill_4.lay.spice", NETGEN / "fill_4.sch.spice").match


def test_no_devices_on_either_side_with_differing_pins_fails():
    r = judged("fill_4_no_vnb.out", FILL, NETGEN / "fill_4_no_vnb.lay.spice", NETGEN / "fill_4.sch.spice")
    assert not r.match and "pins differ" in r.why and "VNB" in r.why
    # the same report with pins that agree in the netlists: netgen's "(no matching pin)" still fails it
    pins = lvs.count(NETGEN / "fill_4.sch.spice", FILL)
    assert not lvs.verdict(NETGEN / "fill_4_no_vnb.out", NETGEN / "none.log", FILL, pins, pins,
                            ports=pins.pins).match


def test_devices_on_both_sides_keep_the_netgen_rule(tmp_path):
    assert judged("inv_4_clean.out", INV, NETGEN / "inv_4.lay.spice", NETGEN / "inv_4.sch.spice").match
    bad = tmp_path / "prop.out"
    bad.write_text((NETGEN / "inv_4_clean.out").read_text() + "\nProperty errors were found.\n")
    lay, sch = lvs.count(NETGEN / "inv_4.lay.spice", INV), lvs.count(NETGEN / "inv_4.sch.spice", INV)
    assert not lvs.verdict(bad, NETGEN / "none.log", INV, lay, sch, ports=sch.pins).match
    assert not lvs.verdict(tmp_path / "missing.out", NETGEN / "none.log", INV, lay, sch, ports=sch.pins).match


def test_count_follows_hierarchy_continuations_and_verilog(tmp_path):
    sp = spice(tmp_path, "h.spice", "* nested\n.SUBCKT inv\n+ A Y VPWR VGND\nxMN\n+ Y A VGND VGND\n"
               "+ sky130_fd_pr__nfet_01v8_lvt\n+ w='1' l='0.15' ad='int((nf+1)/2) * w/nf * 0.29'\n"
               "XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ inline comment\n.ENDS\n"
               ".subckt fill VPWR VGND\n.ends\n"
               ".subckt top A Y VPWR VGND\nx1 A m VPWR VGND inv\nx2 m Y VPWR VGND inv\nxf VPWR VGND fill\n"
               "C1 m VGND 1f\n.ends top\n")
    assert (lvs.count(sp, "inv").devices, lvs.count(sp, "fill").devices, lvs.count(sp, "TOP").devices) == (2, 0, 5)
    assert lvs.count(sp, "top").pins == ("A", "Y", "VPWR", "VGND")
    v = spice(tmp_path, "t.v", "// block\nmodule blk (a, y);\n  input a; output y; wire m;\n  assign q = a;\n"
              "  inv u1 (.A(a), .Y(m));\n  inv u2 (.A(m), .Y(y)); /* x */\n  fill f1 ();\nendmodule\n")
    assert lvs.count([sp, v], "blk").devices == 4
    assert lvs.count([sp, v], "blk").pins == ("a", "y")


def test_unusable_netlist_is_a_message(tmp_path):
    garbage = spice(tmp_path, "g.spice", "hello\x00world\n.subckt\n+\n")
    for c in (lvs.count(tmp_path / "none.spice", FILL), lvs.count(garbage, FILL)):
        assert c.devices is None and c.error
    r = lvs.verdict(NETGEN / "fill_4_clean.out", NETGEN / "none.log", FILL, lvs.count(garbage, FILL),
                    lvs.count(NETGEN / "fill_4.sch.spice", FILL), ports=lvs.declared_ports(FILL))
    assert not r.match and "layout netlist not usable" in r.why and FILL in r.why


# ------------------------------------------------------------------------------------------ damage LVS alone catches
# The kit's netgen setup compares W and L with a 1 % tolerance (sky130A_setup.tcl: tolerance {l 0.01} {w 0.01}),
# relative to the mean of the two values; the spec states it (limit.lvs_wl_tolerance), and a schematic's W or L
# scaled by 1 -+ 2 % of it lies inside / past it either way. netgen pairs the top-level pins by name, so the order
# of the schematic's .SUBCKT line is the verdict's own check.
TOL = spec_check.load()["limit"]["lvs_wl_tolerance"]["value"]
INSIDE, PAST = 0.98 * TOL, 1.02 * TOL
DAMAGED = [("inv_4", "fast"), ("boot_ee", "sleep-lean")]


@pytest.fixture(scope="module", params=DAMAGED, ids=[f"{c}-{b}" for c, b in DAMAGED])
def built(request, tmp_path_factory):
    """One cell drawn, extracted and checked (LVS only) in a folder of its own:
    (cell, build, name, layout, schematic)."""
    name, build = request.param
    base = tmp_path_factory.mktemp(f"lvs_{name}_{build}")
    cell = cells.load(cells.CELLS / name)
    r = flow.signoff(cell, build, None, base=base, steps=("lvs",))
    assert r.steps["lvs"][0], r.steps
    d = flow.dirs(base)
    return cell, build, r.name, d["ext"] / f"{r.name}.lvs.spice", d["netlist"] / f"{r.name}.spice"


def scaled(text: str, key: str, factor: float) -> str:
    """The schematic with the first device's w or l (after the .SUBCKT line) multiplied by factor."""
    start = text.lower().index(".subckt")
    m = re.compile(rf"(?<=\s){key}='?([0-9.eE+-]+)'?").search(text, start)
    assert m, f"no {key}= after the .SUBCKT line"
    return text[:m.start()] + f"{key}='{float(m.group(1)) * factor:.6g}'" + text[m.end():]


def reordered(text: str, first: str, second: str) -> str:
    """The schematic with two ports exchanged in its .SUBCKT line (continuation lines included), body unchanged."""
    lines = text.splitlines()
    i = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt"))
    j = i + 1
    while j < len(lines) and lines[j].startswith("+"):
        j += 1
    head = " ".join(lines[i:j]).replace("+", " ").split()
    a, b = head.index(first), head.index(second)
    head[a], head[b] = head[b], head[a]
    return "\n".join(lines[:i] + [" ".join(head)] + lines[j:]) + "\n"


def judge(built, tmp_path, label: str, text: str) -> lvs.LvsResult:
    _, _, name, layout, _ = built
    sch = tmp_path / f"{label}.spice"
    sch.write_text(text)
    work = tmp_path / label
    work.mkdir()
    return lvs.lvs(layout, sch, name, work)


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["high", "low"])
def test_w_and_l_just_inside_the_tolerance_match_and_just_past_fail(built, tmp_path, key, sign):
    clean = built[4].read_text()
    inside = judge(built, tmp_path, "inside", scaled(clean, key, 1 + sign * INSIDE))
    past = judge(built, tmp_path, "past", scaled(clean, key, 1 + sign * PAST))
    assert inside.match, inside.why
    assert not past.match and "property errors" in past.why, past.why


@pytest.mark.parametrize("pair", ["first-two", "supplies"])
def test_two_ports_exchanged_in_the_subckt_line_fail(built, tmp_path, pair):
    cell, _, name, _, sch = built
    first, second = cell.ports[:2] if pair == "first-two" else ("VPWR", "VGND")
    r = judge(built, tmp_path, "swapped", reordered(sch.read_text(), first, second))
    assert not r.match and "port order" in r.why and name in r.why, r.why
    want = " ".join(cell.ports)
    assert want in r.why and want.startswith(" ".join(cell.inputs + cell.outputs)), r.why


def test_the_port_order_is_the_cells_inputs_outputs_then_supplies():
    """The order stated in the README for the cells the case names, read back from the library."""
    assert lvs.declared_ports("ulvb_fast__inv_4") == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
    assert lvs.declared_ports("ulvb_lean__boot_ee") == ["A", "Y", "VPWR", "VGND"]
    assert lvs.declared_ports("ulvb_lean__tie_lo") == ["LO", "VPWR", "VGND", "VPB", "VNB"]
    assert lvs.declared_ports("ulvb_fast__nocell") is None and lvs.declared_ports("inv_4") is None


def test_a_cell_with_no_port_order_is_no_match(built, tmp_path):
    _, _, _, layout, sch = built
    r = lvs.lvs(layout, sch, "ulvb_nolib__inv_4", tmp_path)
    assert not r.match and "no port order" in r.why


def test_a_schematic_writer_that_exchanges_two_ports_fails_signoff_lvs(built, tmp_path, monkeypatch):
    """The whole sign-off with a writer that exchanges the first two ports of the .SUBCKT line: LVS fails."""
    cell, build, _, _, _ = built
    real = flow.netlist.write

    def swapping(c, b, path, which=None):
        out = real(c, b, path, which)
        path.write_text(reordered(path.read_text(), c.ports[0], c.ports[1]))
        return out

    monkeypatch.setattr(flow.netlist, "write", swapping)
    r = flow.signoff(cell, build, None, base=tmp_path / "build", steps=("lvs",))
    ok, why = r.steps["lvs"]
    assert not ok and "port order" in why, r.steps
