"""The boost depth against the statement's mark on the independent bench (ulvbootlabs.libcheck.boost_depth, whose doc
states the method and the tolerances with their reasons), and the README's depth table against that bench.

Reads build/libcheck/boost_depth.json, written by `python -m ulvbootlabs.libcheck.boost_depth -j 2`; without it every
test fails and names the command. The real README must agree. The planted faults are made on a copy of the README
whose depth table is regenerated from the bench (boost_depth.table), so each plant is the only disagreement: every
figure x2 and x0.5, every figure just inside and just past its tolerance above and below, the two sides of a driver
swapped, two drivers' rows swapped, a row missing or twice, the table missing, a run missing; and, on copies of the
bench's results, every side's peak just inside and just past the mark, too shallow and too deep.
"""
import copy
import json
import re

import pytest

import spec_check
from ulvbootlabs import ROOT
from ulvbootlabs.libcheck import boost_depth as D

README = ROOT / "README.md"
STEP = 1e-4  # "just" inside / past: 0.01 % of the figure, or 0.0001 of the ratio


def spec_limit(name: str) -> float:
    """A limit's value in the spec (tech/spec.toml)."""
    return spec_check.load()["limit"][name]["value"]


def spec_tol(col: str) -> tuple[float, float]:
    """(relative, absolute) tolerance of a README table column, from the spec: 1 % of each figure, 0.01 of the
    ratio."""
    return (0.0, spec_limit("boost_ratio_tol")) if col == "ratio" else (spec_limit("boost_figure_tol"), 0.0)


def load() -> dict:
    if not D.OUT.exists():
        pytest.fail(f"no {D.OUT}: run the bench first: {D.CMD}")
    return json.loads(D.OUT.read_text())


@pytest.fixture(scope="module")
def doc() -> dict:
    return load()


def entries(doc: dict) -> dict:
    got = D.entries(doc)
    assert len(got) == len(D.DRIVERS) * 2 * len(D.SIDES), f"the bench's file lacks runs ({D.CMD})"
    return got


def with_table(text: str, table: str) -> str:
    """The README's text with its depth table (the first table after the heading) replaced by `table`."""
    at = text.index(D.HEADING)
    start = text.index("\n|", at) + 1
    end = start
    while end < len(text) and text[end] == "|":
        end = text.index("\n", end) + 1
    return text[:start] + table + "\n" + text[end:]


@pytest.fixture(scope="module")
def agreeing(doc) -> str:
    return with_table(README.read_text(), D.table(doc))


def set_row(text: str, key: tuple[str, str, str], figs: dict) -> str:
    """The text with one row of the table rewritten from SI figures (its label kept)."""
    cell, build, side = key
    return re.sub(rf"^\| {cell} \| {build} \| {D.probe_name(cell, side)} \|.*$",
                  D.row_text(cell, build, side, figs).replace("\\", "\\\\"), text, count=1, flags=re.M)


def bench_figs(doc, key) -> dict:
    cell, build, side = key
    return D.figures(doc["runs"][f"{cell} {build}"][side])


def figure_faults(bad: list[str], key, col: str) -> list[str]:
    cell, build, side = key
    return [f for f in bad if f.startswith(f"README depth table {cell} {build} {side} {col}:")]


# ---- the real README and the bench's own runs -------------------------------------------------------------------
def test_readme_depth_table_agrees_with_the_bench(doc):
    bad = D.faults(README.read_text(), doc)
    assert bad == [], f"the README's depth table disagrees with the independent bench ({D.CMD}):\n" + "\n".join(bad)


def test_bench_ran_every_driver_build_and_side_at_the_graders_conditions(doc):
    c = doc["conditions"]
    assert (c["corner"], c["vdd"], c["extraction"]) == ("tt", 0.45, "rc")
    for (cell, build, side), (e, spread) in entries(doc).items():
        r = doc["runs"][f"{cell} {build}"][side]
        assert r["xm"] > 0 and r["naive"] > 0 and r["xe"] > 0, (cell, build, side)
        assert r["naive"] == pytest.approx(0.45 * r["cb"] / (r["cb"] + r["cpar"]), rel=1e-6)
        assert e == pytest.approx(abs(r["xm"] - r["naive"]) / r["naive"], rel=1e-6)
        assert r["ratio"] == pytest.approx(r["xm"] / r["naive"], rel=1e-6)
        assert spread >= 0
    # each group as the rubric describes it (found on the bench from the netlist, precharges read off its
    # transient): as many nodes, precharged to the same rails, the same edge and kick
    for key, res in doc["runs"].items():
        rubric = json.loads(D.RUBRICS[key.split()[0]].read_text())["boost"]
        for side, spec in (("vp", rubric["neg"]), ("vn", rubric["pos"])):
            r = res[side]
            rails = sorted(0.45 if v == "VDD" else 0.0 for v in spec["group"].values())
            assert sorted(r["group"].values()) == rails, (key, side)
            (k0, k1), = spec["kick"].values()
            assert r["kick"] == [0.45 if k0 == "VDD" else 0.0, 0.45 if k1 == "VDD" else 0.0], (key, side)
            assert r["edge"] == spec["edge"], (key, side)


def test_mark_is_the_statements_ten_percent():
    assert D.mark("boot_conv") == D.mark("boot_ee") == 0.1
    assert D.check_name("boot_ee", "vp") == "vp depth within 10 % of VDD*Cb/(Cb+Cpar)"
    assert D.check_name("boot_conv", "vn") == "v1n depth within 10 % of VDD*Cb/(Cb+Cpar)"


# ---- planted faults on the README's table -----------------------------------------------------------------------
def test_agreeing_copy_has_no_fault(doc, agreeing):
    assert D.faults(agreeing, doc) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_every_figure_scaled_is_caught(doc, agreeing, factor):
    for key in entries(doc):
        for col in D.COLUMNS:
            f = bench_figs(doc, key)
            f[col] *= factor
            bad = D.faults(set_row(agreeing, key, f), doc)
            assert figure_faults(bad, key, col), (key, col, bad)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("inside", [True, False])
def test_tolerance_edges_every_figure(doc, agreeing, sign, inside):
    """Every figure of every row printed just inside / just past the spec's tolerance plus the rounding, above and
    below the bench's: only that figure is looked at (printed to 8 decimals)."""
    for key in entries(doc):
        for col in D.COLUMNS:
            (rel, ab), (_, _, rnd, scale) = spec_tol(col), D.TOL[col]
            want = bench_figs(doc, key)[col] * scale
            slack = rel * abs(want) + ab + rnd
            printed = want + sign * slack * (1 - STEP if inside else 1 + STEP)
            cell, build, side = key
            row = D.row_text(cell, build, side, bench_figs(doc, key))
            cells = row[2:-2].split(" | ")
            cells[3 + D.COLUMNS.index(col)] = f"{printed:.8f}"
            text = re.sub(rf"^\| {cell} \| {build} \| {D.probe_name(cell, side)} \|.*$",
                          "| " + " | ".join(cells) + " |", agreeing, count=1, flags=re.M)
            bad = figure_faults(D.faults(text, doc), key, col)
            assert (bad == []) == inside, (key, col, printed, want, bad)


def test_two_sides_swapped_are_caught(doc, agreeing):
    for cell in D.DRIVERS:
        for build in ("fast", "sleep-lean"):
            text = set_row(agreeing, (cell, build, "vp"), bench_figs(doc, (cell, build, "vn")))
            text = set_row(text, (cell, build, "vn"), bench_figs(doc, (cell, build, "vp")))
            bad = D.faults(text, doc)
            assert any(f.startswith(f"README depth table {cell} {build} v") for f in bad), (cell, build, bad)


def test_two_drivers_swapped_are_caught(doc, agreeing):
    for build in ("fast", "sleep-lean"):
        for side in D.SIDES:
            a, b = ("boot_conv", build, side), ("boot_ee", build, side)
            text = set_row(set_row(agreeing, a, bench_figs(doc, b)), b, bench_figs(doc, a))
            bad = D.faults(text, doc)
            assert any(f.startswith(f"README depth table boot_conv {build} {side}") for f in bad), bad
            assert any(f.startswith(f"README depth table boot_ee {build} {side}") for f in bad), bad


def test_missing_row_is_caught(doc, agreeing):
    for key in entries(doc):
        cell, build, side = key
        text = re.sub(rf"^\| {cell} \| {build} \| {D.probe_name(cell, side)} \|.*\n", "", agreeing, count=1,
                      flags=re.M)
        assert f"README depth table: no row for {cell} {build} {side}" in D.faults(text, doc)


def test_row_twice_is_caught(doc, agreeing):
    m = D.ROW_RE.search(agreeing, agreeing.index(D.HEADING))
    text = agreeing[:m.end()] + "\n" + m.group(0) + agreeing[m.end():]
    bad = D.faults(text, doc)
    assert len(bad) == 1 and "twice" in bad[0], bad


def test_unknown_side_is_caught(doc, agreeing):
    text = re.sub(r"^\| boot_ee \| fast \| vp \|", "| boot_ee | fast | vx |", agreeing, count=1, flags=re.M)
    bad = D.faults(text, doc)
    assert any("vx is no driver, build and boosted side" in f for f in bad), bad


def test_missing_heading_is_caught(doc, agreeing):
    assert D.faults(agreeing.replace(D.HEADING, "Depth"), doc) == [f"README: no section '{D.HEADING}'"]


@pytest.mark.parametrize("key", ["boot_conv fast", "boot_conv sleep-lean", "boot_ee fast", "boot_ee sleep-lean"])
def test_missing_run_is_caught(doc, agreeing, key):
    d = copy.deepcopy(doc)
    del d["runs"][key]
    bad = D.faults(agreeing, d)
    assert any(f.startswith("boost depth: not measured") and key in f and D.CMD in f for f in bad), bad


def test_no_bench_file_is_a_fail_naming_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(D, "OUT", tmp_path / "boost_depth.json")
    with pytest.raises(pytest.fail.Exception, match=re.escape(D.CMD)):
        load()


# ---- the statement's mark, on copies of the bench's results ----------------------------------------------------
@pytest.mark.parametrize("deep", [False, True], ids=["too-shallow", "too-deep"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_mark_just_inside_and_past_on_both_sides(doc, inside, deep):
    """Every side's peak set just inside / just past the spec's depth mark (10 % of VDD*Cb/(Cb+Cpar)), short of it
    and beyond it: the verdict of that side follows, and no other side's changes."""
    for key in entries(doc):
        cell, build, side = key
        d = copy.deepcopy(doc)
        r = d["runs"][f"{cell} {build}"][side]
        off = spec_limit("depth_within") + (-STEP if inside else STEP)
        r["xm"] = r["naive"] * (1 + off if deep else 1 - off)
        got = D.verdicts(d)
        assert got[key][0] == inside, (key, got[key])
        base = D.verdicts(doc)
        assert {k: v[0] for k, v in got.items() if k != key} == {k: v[0] for k, v in base.items() if k != key}


@pytest.mark.parametrize("old,new,what", [
    (r"each reaches (\S+) to (\S+) of it", r"each reaches 0.50 to \2 of it", "peaks reach"),
    (r"each reaches (\S+) to (\S+) of it", r"each reaches \1 to 1.04 of it", "peaks reach"),
    (r"is within (\S+) mV of every peak", "is within 5 mV of every peak", "within 5 mV"),
    (r"is within (\S+) mV of every peak", "is within 30 mV of every peak", "within 30 mV"),
    (r"where VDD\*Cb/\(Cb\+Cpar\) is (\S+)-(\S+) mV away", r"where VDD*Cb/(Cb+Cpar) is 60-\2 mV away", "60-"),
    (r"where VDD\*Cb/\(Cb\+Cpar\) is (\S+)-(\S+) mV away", r"where VDD*Cb/(Cb+Cpar) is \1-340 mV away", "-340"),
    (r"each reaches (\S+) to (\S+) of it", "each reaches most of it", "no sentence"),
])
def test_summary_sentences_against_the_bench(doc, agreeing, old, new, what):
    """The sentences that sum the table up: the real ones agree (test_agreeing_copy_has_no_fault); a ratio range
    that does not bound the bench's, a peak-to-balance bound that does not hold or is loose, a distance range that
    does not hold or is loose, and a missing sentence are caught."""
    text = re.sub(old, new, " ".join(agreeing.split()), count=1)
    assert text != " ".join(agreeing.split())
    bad = D.summary_faults(text, doc)
    assert any(what in f for f in bad), bad
