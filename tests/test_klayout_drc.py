"""The kit's KLayout deck as the sign-off runs it (verify.drc.klayout_drc: every cell between taps, the abutment
array, the block and the grader call it). The deck has three parts, feol, beol and offgrid, each switched on by
`-rd <part>=1`; a part switched off writes none of its rules and the rest of the deck calls the layout clean. So:
the driver reads the parts and their rules from the deck and fails a report that lacks any of them, and each part
is made to fail here by a shape only it sees, with its twin just inside the rule clean. The off-grid part is the
only check of the flow that sees a vertex off the 5 nm grid (Magic snaps such a vertex when it reads a GDS)."""
import re
from pathlib import Path

import gdstk
import pytest

from ulvbootlabs import ROOT
from ulvbootlabs.tech import GRID, KLAYOUT_DRC, rule
from ulvbootlabs.verify import drc

LAYER = {"poly": (66, 20), "li": (67, 20), "met1": (68, 20), "met2": (69, 20)}
TOP = "ulvb_drc_probe"
NM = 0.001  # um: the finest step of the GDS written here (its database unit, 0.001 um)


def _gds(tmp_path, layer: str, rect) -> Path:
    """One rectangle (x0, y0, x1, y1 in um) on a kit layer, in a GDS of its own with a database unit of 0.001 um."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(TOP)
    x0, y0, x1, y1 = rect
    top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
    out = tmp_path / f"{TOP}.gds"
    lib.write_gds(str(out))
    return out


def switched(monkeypatch, edit):
    """Run the driver's KLayout command after `edit` (a planted fault in the switches it passes)."""
    real = drc.run

    def run(cmd, *a, **k):
        return real(edit(list(cmd)), *a, **k)
    monkeypatch.setattr(drc, "run", run)


def _rd(cmd):
    return [cmd[i + 1] for i, c in enumerate(cmd[:-1]) if c == "-rd"]


# ---- the deck's parts --------------------------------------------------------------------------------------------
def test_the_deck_has_the_three_parts_the_docs_name():
    parts = drc.deck_parts()
    assert list(parts) == ["feol", "beol", "offgrid"], list(parts)
    named = re.findall(r"sky130A_mr\.drc`? \(([a-z, ]+)\)", (ROOT / "README.md").read_text())
    named += re.findall(r"sky130A_mr\.drc \(([a-z, ]+)\)", (ROOT / "tech" / "spec.toml").read_text())
    named += re.findall(r"KLayout deck \(([a-z, ]+)\)", drc.__doc__)
    assert len(named) >= 4 and {n.replace(" ", "") for n in named} == {",".join(parts)}, named
    # a rule each part owns, the three disjoint
    assert {"poly.1a", "difftap.1"} <= parts["feol"] and {"li.1", "m1.1", "m1.2"} <= parts["beol"]
    assert {"li_OFFGRID", "m1_OFFGRID", "poly_OFFGRID"} <= parts["offgrid"]
    assert not (parts["feol"] & parts["beol"] or parts["feol"] & parts["offgrid"] or parts["beol"] & parts["offgrid"])
    assert min(len(r) for r in parts.values()) > 40, {p: len(r) for p, r in parts.items()}


def test_deck_parts_keeps_only_each_parts_own_rules(tmp_path):
    """A made-up deck: a rule under a further `if` or in a comment is not a part's own; a block whose name is not
    switched by `-rd` is not a part; a `do ... end` block inside a part does not end it."""
    deck = tmp_path / "probe.drc"
    deck.write_text('FEOL = $feol == "1"\nBEOL = $beol == "1"\n'
                    'if FEOL\n  a.output("a.1", "a.1 : x")\n# b.output("a.2", "commented out")\n'
                    '  if SEAL\n    c.output("s.1", "s.1")\n  else\n    c.output("s.2", "s.2")\n  end\n'
                    '  x.each do |p|\n    y = p\n  end\n  d.output(\'a.3\', "a.3")\nend #FEOL\n'
                    'if BEOL\n  log("nothing")\nend\nif NOSWITCH\n  e.output("n.1", "n.1")\nend\n'
                    'if FEOL\n  f.output("a.4", "a.4")\nend\n')
    assert drc.deck_parts(deck) == {"feol": frozenset({"a.1", "a.3", "a.4"})}
    deck.write_text('if $x\n  a.output("a.1", "a.1")\nend\n')
    assert drc.deck_parts(deck) == {}


def test_a_deck_without_parts_is_never_clean(tmp_path, monkeypatch):
    deck = tmp_path / "flat.drc"
    deck.write_text(KLAYOUT_DRC.read_text().replace("if OFFGRID", "if OFF_GRID")
                    .replace("if FEOL", "if FRONT").replace("if BEOL", "if BACK"))
    monkeypatch.setattr(drc, "KLAYOUT_DRC", deck)
    r = drc.klayout_drc(_gds(tmp_path, "met1", (0, 0, 0.5, 0.5)), TOP, tmp_path)
    assert r.count == -1 and not r.clean and "found no parts" in r.error, r.summary()


# ---- a part not run ----------------------------------------------------------------------------------------------
def test_every_part_is_switched_on(tmp_path, monkeypatch):
    """Just inside: the driver as it is passes each part's switch and calls a legal met1 square clean."""
    seen = []
    switched(monkeypatch, lambda cmd: seen.append(cmd) or cmd)
    r = drc.klayout_drc(_gds(tmp_path, "met1", (0, 0, 0.5, 0.5)), TOP, tmp_path)
    assert r.clean and r.count == 0 and not r.error, r.summary()
    assert {"feol=1", "beol=1", "offgrid=1"} <= set(_rd(seen[0])), seen


@pytest.mark.parametrize("part", ["feol", "beol", "offgrid"])
@pytest.mark.parametrize("how", ["0", "on", "dropped"])
def test_a_part_switched_off_is_an_error_naming_it(tmp_path, monkeypatch, part, how):
    """Each part switched off (`=0`), set to a word the deck does not read as on, or not passed at all: the
    report lacks that part's rules and the driver fails naming it, on a layout that is otherwise clean."""
    def edit(cmd):
        k = cmd.index(f"{part}=1")
        return cmd[:k - 1] + cmd[k + 1:] if how == "dropped" else cmd[:k] + [f"{part}={how}"] + cmd[k + 1:]
    switched(monkeypatch, edit)
    r = drc.klayout_drc(_gds(tmp_path, "met1", (0, 0, 0.5, 0.5)), TOP, tmp_path)
    n = len(drc.deck_parts()[part])
    assert r.count == -1 and not r.clean, r.summary()
    assert f"did not run: {part} ({n} of its {n} rules not in the report" in r.error, r.error
    assert [p for p in drc.deck_parts() if f"{p} (" in r.error] == [part], r.error


# ---- a shape only one part sees ----------------------------------------------------------------------------------
def _off(v: float) -> float:
    """v moved by 0.001 um (one database unit), off the 5 nm grid."""
    return round(v + NM, 3)


PLANTS = [  # (what, layer, the rectangle past the rule, its twin just inside, part, rule)
    # items: an edge moved off the grid gives its two vertices, a narrow rectangle one width error
    ("li1 right edge 1 nm off the grid", "li", (0, 0, _off(0.6), 0.17), (0, 0, 0.6, 0.17), "offgrid", "li_OFFGRID"),
    ("li1 left edge 1 nm off the grid", "li", (_off(0.2), 0, 0.8, 0.17), (0.2, 0, 0.8, 0.17), "offgrid",
     "li_OFFGRID"),
    ("met1 top edge 1 nm off the grid", "met1", (0, 0, 0.6, _off(0.3)), (0, 0, 0.6, 0.3), "offgrid", "m1_OFFGRID"),
    ("met2 bottom edge 1 nm off the grid", "met2", (0, _off(-0.3), 0.6, 0.2), (0, -0.3, 0.6, 0.2), "offgrid",
     "m2_OFFGRID"),
    ("poly right edge 1 nm off the grid", "poly", (0, 0, _off(0.6), 0.2), (0, 0, 0.6, 0.2), "offgrid",
     "poly_OFFGRID"),
    ("poly narrower than poly.1a", "poly", (0, 0, 1.0, rule("poly_width") - GRID), (0, 0, 1.0, rule("poly_width")),
     "feol", "poly.1a"),
    ("met1 narrower than m1.1", "met1", (0, 0, 1.0, rule("met1_width") - GRID), (0, 0, 1.0, rule("met1_width")),
     "beol", "m1.1"),
    ("li1 narrower than li.1", "li", (0, 0, 1.0, rule("li_width") - GRID), (0, 0, 1.0, rule("li_width")),
     "beol", "li.1"),
]


@pytest.mark.parametrize("what,layer,bad,good,part,rule_name", PLANTS, ids=[p[0] for p in PLANTS])
def test_a_shape_only_one_part_sees_fails_the_signoff_deck(tmp_path, what, layer, bad, good, part, rule_name):
    assert rule_name in drc.deck_parts()[part]
    r = drc.klayout_drc(_gds(tmp_path, layer, bad), TOP, tmp_path)
    assert not r.clean and r.rules == {rule_name: 2 if part == "offgrid" else 1}, (what, r.summary())
    ok = drc.klayout_drc(_gds(tmp_path, layer, good), TOP, tmp_path)
    assert ok.clean and ok.count == 0, (what, ok.summary())
