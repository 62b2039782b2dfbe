"""LVS (issue 13): a layout with no devices never matches a schematic that has some, and a cell without devices
(fill, tap) matches only if its extraction has none either and the pins agree. Device counts and pins are read from
the two netlists; netgen's report alone says "Cell pin lists are equivalent" in every one of these cases."""
import shutil
from pathlib import Path

import pytest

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
    return lvs.verdict(NETGEN / report, NETGEN / "none.log", cell, lvs.count(layout, cell), lvs.count(schematic, cell))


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
    assert not lvs.verdict(NETGEN / "fill_4_no_vnb.out", NETGEN / "none.log", FILL, pins, pins).match


def test_devices_on_both_sides_keep_the_netgen_rule(tmp_path):
    assert judged("inv_4_clean.out", INV, NETGEN / "inv_4.lay.spice", NETGEN / "inv_4.sch.spice").match
    bad = tmp_path / "prop.out"
    bad.write_text((NETGEN / "inv_4_clean.out").read_text() + "\nProperty errors were found.\n")
    lay, sch = lvs.count(NETGEN / "inv_4.lay.spice", INV), lvs.count(NETGEN / "inv_4.sch.spice", INV)
    assert not lvs.verdict(bad, NETGEN / "none.log", INV, lay, sch).match
    assert not lvs.verdict(tmp_path / "missing.out", NETGEN / "none.log", INV, lay, sch).match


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
                    lvs.count(NETGEN / "fill_4.sch.spice", FILL))
    assert not r.match and "layout netlist not usable" in r.why and FILL in r.why
