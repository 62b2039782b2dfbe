"""Planted faults: damaged copies of library cells that each check must catch."""
import pytest
import spec_check

from ulvbootlabs import flow
from ulvbootlabs.array import plan
from ulvbootlabs.kitxor import compare
from ulvbootlabs.tech import KIT_GDS, row, rule

from conftest import copy_cell


def test_clean_reference_passes(base, tmp_path):
    """The undamaged cell passes every step, so each fault below is what makes its check fail."""
    r = flow.signoff(copy_cell(tmp_path, "inv_4"), "fast", base.taps["fast"], base=base)
    assert r.ok, r.steps


def test_spacing_cut_below_rule_fails_both_drc_decks(base, tmp_path):
    cell = copy_cell(tmp_path, "inv_4")
    gap = round(rule("li_space") - 0.07, 3)

    def cut(lay):  # a new li1 strap beside the output strap (x 1.065-1.235), closer than li.3 allows
        lay.add("li", (1.235 + gap, 1.45, 1.235 + gap + 0.17, 2.3))

    r = flow.signoff(cell, "fast", base.taps["fast"], base=base, mutate=cut, steps=("drc",))
    assert not r.steps["magic_drc"][0] and "li.3" in r.steps["magic_drc"][1]
    assert not r.steps["klayout_drc"][0] and "li.3" in r.steps["klayout_drc"][1]


def test_cell_without_taps_fails_latchup(base, tmp_path):
    r = flow.signoff(copy_cell(tmp_path, "inv_4"), "fast", None, base=base, steps=("drc",))
    assert not r.steps["magic_drc"][0] and "LU.2" in r.steps["magic_drc"][1]


def test_only_contact_of_a_node_removed_fails_lvs(base, tmp_path):
    # tie_hi: the poly contact is the only contact joining MN1's drain to the gates
    cell = copy_cell(tmp_path, "tie_hi", {".stick": [("...|o..", "...|=..")]})
    r = flow.signoff(cell, "fast", base.taps["fast"], base=base, steps=("lvs",))
    assert not r.steps["lvs"][0], r.steps


def test_inner_node_cut_fails_post_extraction_function(base, tmp_path):
    # inv_4 (fast): the li1 strap joining the pfet drains to Y is cut above the pin
    cell = copy_cell(tmp_path, "inv_4", {".stick": [("...|=|...\n..o|+|...", "...|.|...\n..o|+|...")]})
    r = flow.signoff(cell, "fast", base.taps["fast"], base=base, steps=("sim",))
    assert not r.steps["sim_tt"][0] and "want 1" in r.steps["sim_tt"][1]


def test_wrong_stated_tie_level_fails(base, tmp_path):
    cell = copy_cell(tmp_path, "tie_hi", {".toml": [('level = "high"', 'level = "low"')]})
    r = flow.signoff(cell, "fast", base.taps["fast"], base=base, steps=("sim",))
    assert not r.steps["sim_tt"][0]


def test_wrong_stated_decap_fails(base, tmp_path):
    cell = copy_cell(tmp_path, "decap", {".toml": [("fast = 16.2", "fast = 8.0")]})
    r = flow.signoff(cell, "fast", base.taps["fast"], base=base, steps=("sim",))
    assert not r.steps["sim_tt"][0]


def test_kit_xor_finds_a_kit_cell_equal_to_itself(tmp_path):
    import gdstk
    kit = gdstk.read_gds(str(KIT_GDS))
    cell = next(c for c in kit.cells if c.name == "sky130_fd_sc_hd__inv_2")
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    f = tmp_path / "copy.gds"
    lib.write_gds(str(f))
    got = compare([f])
    assert got["sky130_fd_sc_hd__inv_2"].startswith("EQUAL")


def test_tap_distance_is_derived_from_the_latchup_rule():
    """The derivation from the spec's LU distance (15.0 um) and margin (1.0 um) to its tap gap (26.68 um): whole
    sites, at most 2 x (LU - margin) - the tap's width, and less than a site short of it."""
    spec = spec_check.load()
    p, site = plan(), row().site_width
    assert p.lu_distance == rule("latchup_distance") == spec["value"]["latchup_distance"]["value"]
    assert p.margin == spec["value"]["tap_margin"]["value"]
    assert p.max_gap == spec["limit"]["tap_gap_max"]["value"]
    assert p.max_gap <= 2 * (p.lu_distance - p.margin) - p.tap_width < p.max_gap + site
    assert "LU.2/LU.3" in p.report()
