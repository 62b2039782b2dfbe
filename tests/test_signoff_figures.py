"""The README's sign-off figures against the independent bench (ulvbootlabs.libcheck.signoff_figures, whose doc
states each tolerance and its reason): the rise/fall ratios into 5 fF, the decap's capacitance at tt (and its stated
value's +-15 %), the fast boot_ee's hold.

Reads build/libcheck/signoff_figures.json, written by `python -m ulvbootlabs.libcheck.signoff_figures -j 2`; without
it every test fails and names the command. The planted faults are made on a copy of the README's text whose
figures are first set to the bench's own (printed as the README prints them), so each plant is the only
disagreement: every figure x2 and x0.5, each tolerance just inside and just past on both sides, each ratio inverted,
each sentence missing, each condition changed, and the stated limits and values the bench's figures must meet.
"""
import json

import pytest

from ulvbootlabs import ROOT
from ulvbootlabs.libcheck import signoff_figures as S

README = ROOT / "README.md"
CMD = "build/venv/bin/python -m ulvbootlabs.libcheck.signoff_figures -j 2"

# figure -> (regex, group, job, what of the run, README unit (SI per printed unit), decimals the README prints)
FIGS = {
    "ratio fast inv_4": (S.RATIO_RE, 3, S.Job("ratio", "inv_4", "fast"), ("ratio",), 1.0, 2),
    "ratio fast inv_16": (S.RATIO_RE, 4, S.Job("ratio", "inv_16", "fast"), ("ratio",), 1.0, 2),
    "ratio sleep-lean inv_4": (S.RATIO_RE, 5, S.Job("ratio", "inv_4", "sleep-lean"), ("ratio",), 1.0, 2),
    "ratio sleep-lean inv_16": (S.RATIO_RE, 6, S.Job("ratio", "inv_16", "sleep-lean"), ("ratio",), 1.0, 2),
    "ratio fast clkbuf_16": (S.RATIO_RE, 8, S.Job("ratio", "clkbuf_16", "fast"), ("ratio",), 1.0, 2),
    "ratio sleep-lean clkbuf_16": (S.RATIO_RE, 9, S.Job("ratio", "clkbuf_16", "sleep-lean"), ("ratio",), 1.0, 2),
    "decap fast": (S.DECAP_RE, 5, S.Job("decap", "decap", "fast"), ("c",), 1e-15, 1),
    "decap sleep-lean": (S.DECAP_RE, 6, S.Job("decap", "decap", "sleep-lean"), ("c",), 1e-15, 1),
    "hold vp": (S.HOLD_RE, 1, S.Job("hold", "boot_ee", "fast"), ("vp", "kept"), 0.01, 0),
    "hold vn": (S.HOLD_RE, 3, S.Job("hold", "boot_ee", "fast"), ("vn", "kept"), 0.01, 0),
}
# what the fault for each figure says (its label in signoff_figures.faults)
LABEL = {"ratio fast inv_4": "ratio fast inv_4:", "ratio fast inv_16": "ratio fast inv_16:",
         "ratio sleep-lean inv_4": "ratio sleep-lean inv_4:", "ratio sleep-lean inv_16": "ratio sleep-lean inv_16:",
         "ratio fast clkbuf_16": "ratio fast clkbuf_16:", "ratio sleep-lean clkbuf_16": "ratio sleep-lean clkbuf_16:",
         "decap fast": "decap fast tt:", "decap sleep-lean": "decap sleep-lean tt:",
         "hold vp": "hold fast boot_ee vp kept:", "hold vn": "hold fast boot_ee vn kept:"}
RATIOS = [f for f in FIGS if f.startswith("ratio")]
STATED = {"fast": 1, "sleep-lean": 2}  # DECAP_RE group of each build's stated value


@pytest.fixture(scope="module")
def doc() -> dict:
    if not S.OUT.exists():
        pytest.fail(f"no {S.OUT}: run the bench first: {CMD}")
    return json.loads(S.OUT.read_text())


def got(doc: dict, fig: str) -> float:
    _, _, job, path, _, _ = FIGS[fig]
    v = doc["runs"][job.key]
    for k in path:
        v = v[k]
    return v


def plant(text: str, regex, group: int, value: str) -> str:
    """The README's text (white space flattened, as faults reads it) with one figure of a sentence replaced."""
    t = S.flat(text)
    m = regex.search(t)
    assert m, f"the README has no sentence matching {regex.pattern[:60]}..."
    return t[:m.start(group)] + value + t[m.end(group):]


def put(text: str, fig: str, value: float, digits: int | None = None) -> str:
    regex, group, _, _, unit, dec = FIGS[fig]
    x = value / unit
    return plant(text, regex, group, f"{x:.{dec}f}" if digits is None else f"{x:.{digits}g}")


@pytest.fixture(scope="module")
def agreeing(doc) -> str:
    """The README with every compared figure set to the bench's, printed as the README prints it."""
    text = README.read_text()
    for fig in FIGS:
        text = put(text, fig, got(doc, fig))
    return text


def slack(doc: dict, fig: str) -> float:
    """The allowed difference (SI) of a figure: tolerance plus the README's rounding."""
    g = got(doc, fig)
    if fig.startswith("ratio"):
        return S.TOL_RATIO * abs(g) + S.ROUND_RATIO
    if fig.startswith("decap"):
        return S.TOL_CAP * abs(g) + S.ROUND_CAP
    return S.TOL_HOLD + S.ROUND_HOLD


def test_the_bench_measured_every_figure(doc):
    assert doc["conditions"] == S.conditions()
    assert sorted(doc["runs"]) == sorted(j.key for j in S.plan())
    for fig in FIGS:
        assert got(doc, fig) > 0, fig


def test_the_real_readme_agrees_with_the_bench(doc):
    bad = S.faults(README.read_text(), doc)
    assert bad == [], "README figures disagree with the independent bench (" + CMD + "):\n" + "\n".join(bad)


def test_the_copy_with_the_bench_figures_agrees(doc, agreeing):
    assert S.faults(agreeing, doc) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("fig", list(FIGS))
def test_a_figure_x2_or_x05_fails(doc, agreeing, fig, factor):
    bad = S.faults(put(agreeing, fig, got(doc, fig) * factor, 8), doc)
    assert any(LABEL[fig] in f for f in bad), bad


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("fig", list(FIGS))
def test_each_tolerance_just_inside_passes_and_just_past_fails(doc, agreeing, fig, side):
    g, s = got(doc, fig), slack(doc, fig)
    assert S.faults(put(agreeing, fig, g + side * 0.99 * s, 10), doc) == []
    bad = S.faults(put(agreeing, fig, g + side * 1.01 * s, 10), doc)
    assert len(bad) == 1 and LABEL[fig] in bad[0], bad


@pytest.mark.parametrize("fig", RATIOS)
def test_a_ratio_inverted_fails(doc, agreeing, fig):
    bad = S.faults(put(agreeing, fig, 1 / got(doc, fig)), doc)
    assert any(LABEL[fig] in f for f in bad), bad


@pytest.mark.parametrize("which,cut", [("ratio", "Post-extraction rise/fall ratio into"),
                                       ("decap", "checked +-15 % by AC simulation"),
                                       ("hold", "Both lab references score 100/100 (hold included:")])
def test_a_missing_sentence_fails(doc, agreeing, which, cut):
    assert cut in agreeing
    bad = S.faults(agreeing.replace(cut, "Also"), doc)
    assert bad == [f"README: no sentence '{S.SENTENCES[which]}'"], bad


@pytest.mark.parametrize("regex,group,value,says", [
    (S.RATIO_RE, 1, "10", "README ratio: condition 10 fF"),
    (S.RATIO_RE, 2, "0.5", "README ratio: condition 5 fF at 0.5 V"),
    (S.DECAP_RE, 3, "0.5", "README decap: condition 0.5 V"),
    (S.HOLD_RE, 2, "50", "README hold: after 50 us")], ids=["load", "ratio-vdd", "decap-vdd", "hold-time"])
def test_a_condition_other_than_the_bench_fails(doc, agreeing, regex, group, value, says):
    bad = S.faults(plant(agreeing, regex, group, value), doc)
    assert any(f.startswith(says) for f in bad), bad


@pytest.mark.parametrize("group,value,cell", [(7, "1.3", "sleep-lean inv_4"), (10, "1.02", "fast clkbuf_16")])
def test_a_stated_limit_the_bench_breaks_fails(doc, agreeing, group, value, cell):
    bad = S.faults(plant(agreeing, S.RATIO_RE, group, value), doc)
    assert any(cell in f and "outside the stated limit" in f for f in bad), bad


@pytest.mark.parametrize("build", list(STATED))
def test_the_stated_decap_value_and_its_tolerance(doc, agreeing, build):
    c = got(doc, f"decap {build}") * 1e15
    tol = 0.15  # the README's +-15 %
    grp = STATED[build]

    def bad(stated: float) -> list[str]:
        return S.faults(plant(agreeing, S.DECAP_RE, grp, f"{stated:.10g}"), doc)

    for stated in (c / (1 - 0.99 * tol), c / (1 + 0.99 * tol)):
        assert bad(stated) == [], stated
    for stated in (c / (1 - 1.01 * tol), c / (1 + 1.01 * tol), 2 * c, 0.5 * c):
        b = bad(stated)
        assert len(b) == 1 and f"decap {build}: the bench's" in b[0] and "stated" in b[0], (stated, b)


def test_a_missing_run_is_a_fault(doc, agreeing):
    for job in S.plan():
        partial = {**doc, "runs": {k: v for k, v in doc["runs"].items() if k != job.key}}
        bad = S.faults(agreeing, partial)
        assert any("not measured" in f for f in bad), (job.key, bad)


def test_the_hold_nodes_are_the_output_devices_gates(doc):
    """vp is MP1's gate net and vn MN1's (the fast build's keeper MN8, also between Y and VGND, has its gate on x)."""
    nodes = doc["runs"][S.Job("hold", "boot_ee", "fast").key]["nodes"]
    spice = S.runs.EXT / "ulvb_fast__boot_ee.rc.spice"
    fets = S._fets(spice)
    gates = {S._net(f["g"]) for f in fets if {S._net(f["d"]), S._net(f["s"])} == {"Y", "VGND"}}
    assert len(gates) == 2 and S._net(nodes["vn"]) in gates
    keeper = (gates - {S._net(nodes["vn"])}).pop()
    assert sum(f["w"] for f in fets if S._net(f["g"]) == keeper and "Y" in (S._net(f["d"]), S._net(f["s"]))) < \
        sum(f["w"] for f in fets if S._net(f["g"]) == S._net(nodes["vn"]))
    assert all(f["kind"] == "p" for f in fets if f["g"] == nodes["vp"])
