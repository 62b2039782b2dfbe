"""The cases the issues name (../shared/cases/c-*, read-only, laid beside the clone in CI too), each run here with
the verdict its README requires. A case that still fails its required verdict is a row of unmet.toml, never a skip.

- c-depth-statement: the statement's depth mark, VDD*Cb/(Cb+Cpar) from the extraction within 10 %, on the lab 3 and
  lab 4 references (both builds, both boosted sides, tt 25 C 0.45 V): required verdict, every side misses it. The
  grader's own verdict on the same references is compared with the bench in tests/test_grader.py
  (test_reference_scores_full_marks_except_the_unmet_depth); here the bench's verdicts, what the views stage recorded
  and the list's rows, whose measured figures must be the bench's.
"""
import json
import re

import pytest

from ulvbootlabs import ROOT, unmet
from ulvbootlabs.libcheck import boost_depth as D
from ulvbootlabs.tech import BUILDS

CASES = ROOT.parent / "shared" / "cases"


def case(name: str):
    folder = CASES / name
    assert (folder / "README.md").is_file(), f"case {name} is not at {folder} (CI lays shared/ beside the clone)"
    return folder


def _bench() -> dict:
    if not D.OUT.exists():
        pytest.fail(f"no {D.OUT}: run the bench first ({D.CMD})")
    return json.loads(D.OUT.read_text())


def test_c_depth_statement_every_reference_side_misses_the_statements_mark():
    text = case("c-depth-statement").joinpath("README.md").read_text()
    assert "VDD·Cb/(Cb+Cpar)" in text and "fails for all eight" in text  # the verdict this test requires
    doc = _bench()
    got = D.verdicts(doc)
    assert len(got) == 8 and set(got) == {(c, b, s) for c in D.DRIVERS for b in BUILDS for s in D.SIDES}
    assert [k for k, (ok, _) in got.items() if ok] == [], "a reference side meets the statement's depth mark: " \
        "the case says none does; update the case's row of unmet.toml and the README"
    # the views stage recorded the same verdicts, and each stands in the list with the bench's figures
    rec = unmet.load().get("views", {}).get("checks", {})
    listed = {r.check: r for r in unmet.rows()}
    for (cell, build, side), (ok, why) in got.items():
        cid = unmet.check_id("views", f"{BUILDS[build]['lib']}__{cell}", D.check_name(cell, side))
        assert cid in rec and rec[cid][0] is False, f"{cid}: not recorded as failing by the views stage"
        assert cid in listed, f"{cid}: misses the mark and is not a row of unmet.toml"
        r = doc["runs"][f"{cell} {build}"][side]
        m = re.search(r"([0-9.]+) mV beyond the rail against VDD\*Cb/\(Cb\+Cpar\) ([0-9.]+) mV", listed[cid].measured)
        assert m, f"{cid}: the row's measured text names no peak and VDD*Cb/(Cb+Cpar): {listed[cid].measured!r}"
        assert abs(float(m.group(1)) - r["xm"] * 1e3) <= 0.01 * r["xm"] * 1e3 + 0.05, (cid, listed[cid].measured)
        assert abs(float(m.group(2)) - r["naive"] * 1e3) <= 0.01 * r["naive"] * 1e3 + 0.05, (cid, listed[cid].measured)


def test_c_depth_statement_row_with_another_figure_is_caught(monkeypatch):
    """The planted fault of the case's comparison: a row whose measured peak is twice the bench's fails it."""
    doc = _bench()
    rows = unmet.rows()
    key = ("boot_ee", "fast", "vp")
    cid = unmet.check_id("views", "ulvb_fast__boot_ee", D.check_name(*[key[0], key[2]]))
    r = doc["runs"]["boot_ee fast"]["vp"]
    bad = [unmet.Row(**{**row.__dict__, "measured": f"{r['xm'] * 2e3:.1f} mV beyond the rail against "
                                                    f"VDD*Cb/(Cb+Cpar) {r['naive'] * 1e3:.1f} mV"})
           if row.check == cid else row for row in rows]
    monkeypatch.setattr(unmet, "rows", lambda path=None: bad)
    with pytest.raises(AssertionError, match=re.escape(cid)):
        test_c_depth_statement_every_reference_side_misses_the_statements_mark()
