"""The README's worst boosted-node depth against the independent bench (ulvbootlabs.libcheck.boost_depth, whose doc
states the method, its equivalence with the grader's charge balance and the tolerance with its reasons).

Reads build/libcheck/boost_depth.json, written by `python -m ulvbootlabs.libcheck.boost_depth -j 2`; without it every
test fails and names the command. The real README must agree. The planted faults are made on a copy of the
README's text whose "Worst depth" sentence first names the bench's own worst entry with the bench's figure (printed
as the README prints it), so each plant is the only disagreement with it: the figure x2 and x0.5, the tolerance just
inside and just past on both sides (for every entry), another driver, build or side named as the worst, a mark
other than the rubric's, the sentence missing, a run missing; and, on copies of the bench's results, an entry past
the rubric's mark by just more and just less than its tolerance.
"""
import copy
import json
import re

import pytest

from ulvbootlabs import ROOT
from ulvbootlabs.libcheck import boost_depth as D

README = ROOT / "README.md"
STEP = 0.0001  # 0.01 percentage points: "just" inside / past a tolerance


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


def worst(doc: dict) -> tuple[str, str, str]:
    got = entries(doc)
    return max(got, key=lambda k: got[k][0])


def plant(text: str, entry: tuple[str, str, str], pct: str, mark: str | None = None, side: str | None = None) -> str:
    """The README's text (white space flattened, as faults reads it) with its "Worst depth" sentence naming `entry`
    (cell, build, side) with the figure `pct` (as printed, in %)."""
    t = D.flat(text)
    m = D.WORST_RE.search(t)
    assert m, f"the README has no sentence '{D.SENTENCE}'"
    cell, build, s = entry
    new = (f"Worst depth: {cell} {build}'s {side or s}, {pct} % off its charge balance "
           f"(mark {mark if mark is not None else m.group(5)} %)")
    return t[:m.start()] + new + t[m.end():]


def figure_faults(bad: list[str], entry: tuple[str, str, str]) -> list[str]:
    """The faults about the named entry's figure (not about which entry is the worst, nor the mark)."""
    cell, build, side = entry
    return [f for f in bad if f.startswith(f"README worst depth {cell} {build} {side}: README ")]


def not_worst(bad: list[str]) -> list[str]:
    return [f for f in bad if "is not the worst" in f]


@pytest.fixture(scope="module")
def agreeing(doc) -> str:
    """The README with its sentence naming the bench's worst entry and the bench's figure (to 0.1 %)."""
    w = worst(doc)
    return plant(README.read_text(), w, f"{entries(doc)[w][0] * 100:.1f}")


# ---- the real README --------------------------------------------------------------------------------------------
def test_readme_worst_depth_agrees_with_the_bench(doc):
    bad = D.faults(README.read_text(), doc)
    assert bad == [], f"the README's worst depth disagrees with the independent bench ({D.CMD}):\n" + "\n".join(bad)


def test_bench_ran_every_driver_build_and_side_at_the_graders_conditions(doc):
    c = doc["conditions"]
    assert (c["corner"], c["vdd"], c["extraction"]) == ("tt", 0.45, "rc")
    got = entries(doc)
    for (cell, build, side), (e, spread) in got.items():
        r = doc["runs"][f"{cell} {build}"][side]
        assert r["xe"] > 0 and r["xm"] > 0, (cell, build, side)
        assert e == pytest.approx(abs(r["xm"] - r["xe"]) / r["xe"], rel=1e-6)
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


def test_mark_is_the_rubrics():
    assert D.mark("boot_conv") == D.mark("boot_ee") == 0.1


# ---- planted faults on the README's text ----------------------------------------------------------------------
def test_agreeing_copy_has_no_figure_or_worst_fault(doc, agreeing):
    assert D.faults(agreeing, doc) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_figure_scaled_is_caught(doc, agreeing, factor):
    w = worst(doc)
    e = entries(doc)[w][0]
    bad = D.faults(plant(agreeing, w, f"{e * factor * 100:.1f}"), doc)
    assert figure_faults(bad, w), bad


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("inside", [True, False])
def test_tolerance_edges_every_entry(doc, agreeing, sign, inside):
    """For every entry named with a figure just inside / just past its tolerance (TOL_POINTS + its spread + the
    README's rounding), above and below the bench's: only the figure check is looked at."""
    for entry, (e, spread) in entries(doc).items():
        slack = D.tolerance(spread) + D.ROUND_POINTS
        fig = e + sign * (slack - STEP if inside else slack + STEP)
        if fig <= 0:
            continue
        bad = figure_faults(D.faults(plant(agreeing, entry, f"{fig * 100:.4f}"), doc), entry)
        assert (bad == []) == inside, (entry, fig, bad)


def test_another_entry_named_as_the_worst_is_caught(doc, agreeing):
    got = entries(doc)
    w = worst(doc)
    told = 0
    for entry, (e, spread) in got.items():
        if entry == w:
            continue
        bad = D.faults(plant(agreeing, entry, f"{e * 100:.1f}"), doc)
        apart = got[w][0] - e > D.TOL_POINTS + max(spread, got[w][1])
        assert bool(not_worst(bad)) == apart, (entry, bad)
        assert figure_faults(bad, entry) == [], bad  # its figure is the bench's: only the ranking is wrong
        told += apart
    assert told >= 1, "no entry is told apart from the worst: the planted ranking faults test nothing"


def test_boot_conv_schematic_side_names_are_accepted(doc, agreeing):
    """boot_conv's boosted gates are v1p / v1n in its schematic: the sentence may name them so."""
    for build in ("fast", "sleep-lean"):
        for side, alias in (("vp", "v1p"), ("vn", "v1n")):
            entry = ("boot_conv", build, side)
            e = entries(doc)[entry][0]
            bad = D.faults(plant(agreeing, entry, f"{e * 100:.1f}", side=alias), doc)
            assert figure_faults(bad, entry) == [], bad


def test_unknown_side_is_caught(doc, agreeing):
    bad = D.faults(plant(agreeing, ("boot_ee", "fast", "vx"), "1.0"), doc)
    assert any("is no driver, build and boosted side" in f for f in bad), bad


def test_other_mark_is_caught(doc, agreeing):
    w = worst(doc)
    bad = D.faults(plant(agreeing, w, f"{entries(doc)[w][0] * 100:.1f}", mark="20"), doc)
    assert any("is not the rubric's" in f for f in bad), bad


def test_missing_sentence_is_caught(doc, agreeing):
    text = D.WORST_RE.sub("Worst depth: see the grader.", agreeing)
    assert D.faults(text, doc) == [f"README: no sentence '{D.SENTENCE}'"]


def test_reworded_sentence_is_caught(doc, agreeing):
    text = re.sub(r"off its charge balance", "off its expected level", agreeing)
    assert D.faults(text, doc) == [f"README: no sentence '{D.SENTENCE}'"]


@pytest.mark.parametrize("key", ["boot_conv fast", "boot_conv sleep-lean", "boot_ee fast", "boot_ee sleep-lean"])
def test_missing_run_is_caught(doc, agreeing, key):
    d = copy.deepcopy(doc)
    del d["runs"][key]
    bad = D.faults(agreeing, d)
    assert any(f.startswith("boost depth: not measured") and key in f and D.CMD in f for f in bad), bad


def test_missing_side_is_caught(doc, agreeing):
    d = copy.deepcopy(doc)
    del d["runs"]["boot_ee fast"]["vn"]
    bad = D.faults(agreeing, d)
    assert any(f.startswith("boost depth: not measured") and "boot_ee fast" in f for f in bad), bad


def test_no_bench_file_is_a_fail_naming_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(D, "OUT", tmp_path / "boost_depth.json")
    with pytest.raises(pytest.fail.Exception, match=re.escape(D.CMD)):
        load()


# ---- the mark, on copies of the bench's results ---------------------------------------------------------------
@pytest.mark.parametrize("inside", [True, False])
def test_entry_past_the_mark_by_its_tolerance(doc, agreeing, inside):
    """Every entry set just inside / just past mark + its tolerance (the others below the mark) is (not) flagged."""
    for key, res in doc["runs"].items():
        for side in D.SIDES:
            d = copy.deepcopy(doc)
            for r in d["runs"].values():
                for s in D.SIDES:
                    r[s]["error"] = min(r[s]["error"], 0.05)
            r = d["runs"][key][side]
            cell = key.split()[0]
            r["error"] = D.mark(cell) + D.tolerance(r["spread"]) + (-STEP if inside else STEP)
            bad = D.past_mark(d)
            assert (bad == []) == inside, (key, side, bad)
