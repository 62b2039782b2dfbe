"""The routed block (issue 6): OpenROAD places and routes every cell of both builds in the ulv15t SITE, and the
merged GDS passes both DRC decks and LVS; planted faults on copies must be caught."""
import json
import re
import xml.etree.ElementTree as ET

import gdstk
import pytest
import spec_check

from ulvbootlabs import BUILD, unmet
from ulvbootlabs.array import plan, rows_of
from ulvbootlabs.pnr import BLOCK, route, signoff, spec, sta
from ulvbootlabs.pnr import platform as plat
from ulvbootlabs.pnr.block import STAGES
from ulvbootlabs.tech import CORNERS, row, rule
from ulvbootlabs.verify import drc

SP = spec()


@pytest.fixture(scope="session")
def block():
    """The block's result (build/block/result.json), made by `make block` before pytest: the tests read build/,
    they never run the flow into it."""
    if not (BLOCK / "result.json").exists():
        pytest.fail(f"build/block/result.json missing: run `make block` (make test runs it first); looked in {BLOCK}",
                    pytrace=False)
    result = json.loads((BLOCK / "result.json").read_text())
    result["stages"] = {s["name"]: s for s in result["stages"]}
    return result


@pytest.fixture(scope="session")
def pf(block, tmp_path_factory):
    """The platform, generated again into a folder of this worker's own."""
    return plat.generate(tmp_path_factory.mktemp("platform") / plat.NAME)


def test_every_stage_passes_or_is_listed_unmet(block):
    """Every stage ran; each failing check of the block is a row of unmet.toml, and no row of the block passes."""
    assert len(block["stages"]) == STAGES, list(block["stages"])
    rec = {"block": {"subjects": [SP.design], "checks": block["checks"]}}
    assert unmet.reconcile(rec, unmet.rows()) == ([], []) and block["ok"]


def test_platform_has_the_site_rails_and_tap_distance(pf):
    assert "SITE ulv15t" in pf.tlef.read_text() and "LAYER met5" in pf.tlef.read_text()
    assert "export PLACE_SITE = ulv15t" in (pf.dir / "config.mk").read_text()
    assert f"-width {row().rail_width} -followpins" in (pf.dir / "pdn.tcl").read_text()
    assert f"-distance {plan().tap_pitch / 2:g} " in (pf.dir / "tapcell.tcl").read_text()
    assert len(re.findall(r"^MACRO ", pf.lef.read_text(), re.M)) == len(pf.cells) == 28


def test_route_has_zero_violations(block):
    final, entries = route.route_violations(BLOCK, (BLOCK / "route.log").read_text())
    assert (final, entries) == (0, 0) and route.routed_clean(final, entries)


def test_route_violation_count_is_read(tmp_path):
    (tmp_path / "3_route_drc.rpt").write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n")
    assert route.route_violations(tmp_path, "Number of violations = 7.\nNumber of violations = 2.\n") == (2, 2)
    assert not route.routed_clean(2, 2) and not route.routed_clean(1, 0) and not route.routed_clean(0, 1)
    assert not route.routed_clean(-1, 0) and not route.routed_clean(0, -1)  # a count not found is no pass


def test_every_cell_of_both_builds_is_placed(block, pf):
    used = {c.master for c in route.components((BLOCK / f"{SP.design}.def").read_text())}
    assert {c.full_name(b) for c, b in pf.cells} <= used


def test_taps_within_the_derived_gap_and_row_ends_covered(block, pf):
    comps = route.components((BLOCK / f"{SP.design}.def").read_text())
    width, taps = route.lef_widths(pf.lef), {pf.tap, pf.endcap}
    assert route.tap_gaps(comps, width, taps, pf.self_tapped) == []
    # planted: a tap taken out of a row leaves a gap wider than the derived one
    inner = [c for c in comps if c.master == pf.tap and c.y == round(SP.margin_y + 2 * row().height, 3)]
    damaged = [c for c in comps if c is not inner[1]]
    assert any("between taps" in p for p in route.tap_gaps(damaged, width, taps, pf.self_tapped))
    # planted: a row whose end cap is missing
    end = max((c for c in comps if c.y == inner[0].y), key=lambda c: c.x)
    assert any("row ends" in p for p in route.tap_gaps([c for c in comps if c is not end], width, taps,
                                                       pf.self_tapped))


def test_tap_gap_at_the_spec_value_from_both_sides():
    """A run of cells exactly the spec's tap gap (26.68 um, 58 sites) between two taps, or between a tap and a
    self-tapped driver, passes the block's check and stands in one row of the abutment array; a site more fails."""
    gap, site = spec_check.load()["limit"]["tap_gap_max"]["value"], row().site_width
    C = route.Comp
    for run, ok in ((gap, True), (round(gap + site, 3), False)):
        width = {"TAP": 0.92, "CELL": run, "DRV": 10.0}
        two_taps = [C("t0", "TAP", 0, 0), C("c", "CELL", 0.92, 0), C("t1", "TAP", round(0.92 + run, 3), 0)]
        driver = [C("t0", "TAP", 0, 0), C("c", "CELL", 0.92, 0), C("d", "DRV", round(0.92 + run, 3), 0),
                  C("t1", "TAP", round(10.92 + run, 3), 0)]
        for comps in (two_taps, driver):
            assert (route.tap_gaps(comps, width, {"TAP"}, {"DRV"}) == []) is ok, (run, comps)
        for seq, tapped in ((["a", "b", "c"], set()), (["d", "a", "b", "c"], {"d"})):  # the run: a, b, c
            thirds = {"a": 20 * site, "b": 20 * site, "c": round(run - 40 * site, 3), "d": 10.0}  # whole sites
            rows = rows_of(seq, thirds, tapped=tapped)
            assert any(r[i:i + 3] == ["a", "b", "c"] for r in rows for i in range(len(r))) is ok, (run, rows)


def test_routed_netlist_keeps_the_source(block):
    src, routed = SP.verilog.read_text(), (BLOCK / f"{SP.design}.v").read_text()
    assert route.netlist_kept(src, routed) == []
    assert route.netlist_kept(src, routed.replace(".A(f3)", ".A(f2)", 1))  # planted: a rewired pin


def test_drivers_drive_long_routes(block):
    wires = block["stages"]["route"]["data"]["wires"]
    core_w = SP.core_sites * row().site_width
    assert len(wires) == 4 and all(length > core_w / 2 for length in wires.values()), wires


def _klayout_count(report):
    return len(ET.parse(report).getroot().find("items"))


def test_both_drc_decks_clean_on_merged_gds(block):
    log = (BLOCK / "drc" / "magic" / f"drc_{SP.design}.log").read_text()
    assert drc.magic_verdict(log, BLOCK).clean
    assert _klayout_count(BLOCK / "drc" / f"{SP.design}.lyrdb") == 0


def test_lvs_matches_uniquely(block):
    text = (BLOCK / "lvs" / f"lvs_{SP.design}.out").read_text()
    assert "Final result: Circuits match uniquely." in text and "Property errors were found" not in text
    assert re.search(r"ulvb_fast__boot_ee \(1\)\s+\|ulvb_fast__boot_ee \(1\)", text)


def test_timing_reported_at_tt_and_ss(block):
    got = {k: sta.parse((BLOCK / f"timing_{k}.rpt").read_text()) for k in CORNERS}
    for k, r in got.items():
        assert set(sta.timed_outputs(SP)) <= set(r["arrival"]), k
        assert r["unannotated"] == 0 and not r["problems"], (k, r["problems"])
        assert sta.corner_ok(r, sta.timed_outputs(SP)), k
        assert not sta.corner_ok(dict(r, unannotated=r["unannotated"] + 1), sta.timed_outputs(SP)), k  # planted
    assert all(got["ss"]["arrival"][o] > got["tt"]["arrival"][o] for o in sta.timed_outputs(SP))


def test_slew_cap_fanout_limit_violations_are_exactly_the_listed_ones(block):
    """A limit violation is a check of its own (corner and pin); each found is a row of unmet.toml, each row of the
    kind is found. The fast boot_ee's ss slew was such a row until issue 14 met it; today there is none."""
    found = {k: sta.parse((BLOCK / f"timing_{k}.rpt").read_text())["limit_violations"] for k in CORNERS}
    ids = {unmet.check_id("block", SP.design, f"timing limit {k} {x.split()[0]}") for k, vs in found.items() for x in vs}
    listed = {r.check for r in unmet.rows() if r.check.startswith(f"block: {SP.design}: timing limit ")}
    assert ids == listed, (ids, listed)


# Planted faults on copies of the merged GDS and the netlist


def _damaged_gds(tmp_path, edit):
    lib = gdstk.read_gds(str(BLOCK / f"{SP.design}.gds"))
    top = next(c for c in lib.cells if c.name == SP.design)
    edit(top)
    out = tmp_path / f"{SP.design}.gds"
    lib.write_gds(str(out))
    return out


def test_met1_spacing_cut_caught_by_both_decks(block, tmp_path):
    gap = round(rule("met1_space") - 0.07, 3)

    def cut(top):  # a met1 strip beside the longest routed met1 wire of the block, closer than m1.2 allows
        boxes = [q.bounding_box() for p in top.paths if p.layers == (68,) for q in p.to_polygons()]
        boxes += [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (68, 20)]
        wires = [b for b in boxes if b[1][1] - b[0][1] < 0.2]  # signal wires (rails are 0.62 high)
        (x0, y0), (x1, y1) = max(wires, key=lambda b: b[1][0] - b[0][0])
        top.add(gdstk.rectangle((x0 + 1, y1 + gap), (x1 - 1, y1 + gap + 0.14), layer=68, datatype=20))

    gds = _damaged_gds(tmp_path, cut)
    m = signoff.magic_drc(gds, SP.design, tmp_path / "magic")
    k = drc.klayout_drc(gds, SP.design, tmp_path)
    assert not m.clean and any("met1.2" in r or "m1.2" in r for r in m.rules), m.summary()
    assert not k.clean and "m1.2" in k.rules, k.summary()


def test_offgrid_vertex_caught_by_the_block_signoff_deck(block, tmp_path):
    """A met1 square beside the routed block with one edge 1 nm off the 5 nm grid: the block's sign-off deck fails
    on m1_OFFGRID alone (only the kit deck's off-grid part sees it); the same square on the grid is clean."""
    def square(dx):
        def edit(top):
            (x0, y0), (x1, y1) = top.bounding_box()
            x, y = round(x1 + 2, 2), round(y0, 2)
            top.add(gdstk.rectangle((x, y), (round(x + 0.5 + dx, 3), y + 0.5), layer=68, datatype=20))
        return edit

    k = drc.klayout_drc(_damaged_gds(tmp_path, square(0.001)), SP.design, tmp_path)
    assert not k.clean and k.rules == {"m1_OFFGRID": 2}, k.summary()  # the moved edge's two vertices
    ok = drc.klayout_drc(_damaged_gds(tmp_path, square(0.0)), SP.design, tmp_path)
    assert ok.clean, ok.summary()


def test_block_without_taps_fails_latchup(block, tmp_path):
    def untap(top):
        for ref in [r for r in top.references if r.cell.name.endswith("__tap")]:
            top.remove(ref)

    m = signoff.magic_drc(_damaged_gds(tmp_path, untap), SP.design, tmp_path / "magic")
    assert not m.clean and any("LU.2" in r or "LU.3" in r for r in m.rules), m.summary()


def test_net_removed_from_verilog_fails_lvs(block, pf, tmp_path):
    v = (BLOCK / f"{SP.design}.pg.v").read_text()
    assert ".A(f3)" in v
    bad = tmp_path / "cut.v"
    bad.write_text(v.replace(".A(f3)", ".A()", 1))  # the fast boot_conv's input left unconnected
    layout = BLOCK / "lvs" / f"{SP.design}.ext.spice"
    assert signoff.run_lvs(layout, BLOCK / f"{SP.design}.pg.v", signoff.cell_netlists(pf), SP.design,
                           tmp_path).match
    assert not signoff.run_lvs(layout, bad, signoff.cell_netlists(pf), SP.design, tmp_path).match
