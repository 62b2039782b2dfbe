"""The README's sign-off figures against the independent bench (ulvbootlabs.libcheck.signoff_figures, whose doc
states each tolerance and its reason): the rise/fall ratios into 5 fF, the decap's capacitance at tt (and its stated
value's +-15 %), the fast boot_ee's hold, the hvt pfet / nfet_01v8 current ratio, the sleep-lean inv_16's ss
rise/fall ratio, the output-drive table and the boosted levels in docs/benches/output_drive.sp's header.

Reads build/libcheck/signoff_figures.json, written by `python -m ulvbootlabs.libcheck.signoff_figures -j 2`; without
it every test fails and names the command. The planted faults are made on a copy of the README's text (with the
device-ratio and ss sentences put in where the README still has their earlier wording, with_new_sentences) and of
the deck's text whose figures are first set to the bench's own (printed as the README prints them), so each plant
is the only disagreement: every figure x2 and x0.5, each tolerance just inside and just past on both sides, each
ratio inverted, each sentence, row and header missing, each condition changed, and the stated limits and values
the bench's figures must meet.
"""
import json
import re

import pytest

import spec_check
from ulvbootlabs import ROOT
from ulvbootlabs.libcheck import netlist as N
from ulvbootlabs.libcheck import signoff_figures as S

README = ROOT / "README.md"
CMD = "build/venv/bin/python -m ulvbootlabs.libcheck.signoff_figures -j 2"
DRIVE_CELLS = [S.Job("drive", c, b) for c, b in S.DRIVE_CELLS]
DRIVE_COLS = {"sleep-lean boot_conv": 1, "sleep-lean boot_ee": 2, "kit inv_16": 3}  # row regex group of each column
ROWS = {"pull_down": "MN1", "pull_up": "MP1"}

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
    "device": (S.DEVICE_RE, 3, S.Job("device", "ion", "sleep-lean"), ("ratio",), 1.0, "2g"),
    "ss": (S.SS_RE, 4, S.Job("ss_ratio", "inv_16", "sleep-lean"), ("ratio",), 1.0, 0),
    **{f"drive {row} {col}": (S.DRIVE_ROWS[group][1], grp, S.Job("drive", col.split()[1], col.split()[0]),
                              (group, "current"), 1e-9, "3g")
       for group, row in ROWS.items() for col, grp in DRIVE_COLS.items()},
    **{f"level {name}": (S.LEVELS_RE, k + 1, S.Job("drive", cell, "sleep-lean"), ("levels", level, "peak"), 1e-3, 1)
       for k, (name, cell, level) in enumerate(S.LEVELS)},
}
IN_DECK = {f for f in FIGS if f.startswith("level")}  # figures of docs/benches/output_drive.sp, not of the README
# what the fault for each figure says (its label in signoff_figures.faults)
LABEL = {"ratio fast inv_4": "ratio fast inv_4:", "ratio fast inv_16": "ratio fast inv_16:",
         "ratio sleep-lean inv_4": "ratio sleep-lean inv_4:", "ratio sleep-lean inv_16": "ratio sleep-lean inv_16:",
         "ratio fast clkbuf_16": "ratio fast clkbuf_16:", "ratio sleep-lean clkbuf_16": "ratio sleep-lean clkbuf_16:",
         "decap fast": "decap fast tt:", "decap sleep-lean": "decap sleep-lean tt:",
         "hold vp": "hold fast boot_ee vp kept:", "hold vn": "hold fast boot_ee vn kept:",
         "device": "README device ratio hvt pfet / nfet_01v8:", "ss": "README ss ratio sleep-lean inv_16:",
         **{f"drive {row} {col}": f"README output drive {row} {col}:" for row in ROWS.values() for col in DRIVE_COLS},
         **{f"level {name}": f"output_drive.sp level {name} (sleep-lean {cell} {level}):"
            for name, cell, level in S.LEVELS}}
RATIOS = [f for f in FIGS if f.startswith("ratio")] + ["ss"]
# the sentences this change adds to the README: the wording each replaces, and the new one (figure {})
NEW_SENTENCES = {
    "device": (S.DEVICE_RE, r"At 0\.45 V the hvt pfet gives about [0-9.]+x less current per um than nfet_01v8",
               "At 0.45 V tt 25 C the hvt pfet gives {:.2g}x less current per um than nfet_01v8 (|Vgs| = |Vds| = "
               "0.45 V, L 0.15 um, W 1 um)"),
    "ss": (S.SS_RE, r"At ss, -40 C the hvt pull-up of the sleep-lean build is ~[0-9.]+x slower than its pull-down",
           "At ss -40 C 0.45 V the sleep-lean inv_16's rise into 5 fF is {:.0f}x its fall"),
}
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


def plant_deck(deck: str, group: int, value: str) -> str:
    """The deck's text with one level of its header replaced (the header's line keeps its place)."""
    m = S.LEVELS_RE.search(deck)
    assert m, "docs/benches/output_drive.sp has no levels in its header"
    return deck[:m.start(group)] + value + deck[m.end(group):]


def _printed(fig: str, value: float, digits: int | None) -> str:
    _, _, _, _, unit, dec = FIGS[fig]
    x = value / unit
    if digits is not None:
        return f"{x:.{digits}g}"
    return f"{x:.{dec}}" if isinstance(dec, str) else f"{x:.{dec}f}"


def put(text: str, fig: str, value: float, digits: int | None = None) -> str:
    regex, group, _, _, _, _ = FIGS[fig]
    assert fig not in IN_DECK
    return plant(text, regex, group, _printed(fig, value, digits))


def put_deck(deck: str, fig: str, value: float, digits: int | None = None) -> str:
    assert fig in IN_DECK
    return plant_deck(deck, FIGS[fig][1], _printed(fig, value, digits))


def with_new_sentences(text: str, doc: dict) -> str:
    """The README's text (flattened) with this change's sentences where it still has their earlier wording (the
    figure the bench's); a README that already has them is returned as it is."""
    t = S.flat(text)
    for key, (regex, old, new) in NEW_SENTENCES.items():
        if regex.search(t):
            continue
        sentence = new.format(got(doc, key))
        t, n = re.subn(old, lambda _: sentence, t)
        assert n == 1, f"the README has neither the {key} sentence nor its earlier wording"
    return t


@pytest.fixture(scope="module")
def agreeing(doc) -> str:
    """The README with the new sentences and every compared figure set to the bench's, printed as the README
    prints it."""
    text = with_new_sentences(README.read_text(), doc)
    for fig in FIGS:
        if fig not in IN_DECK:
            text = put(text, fig, got(doc, fig))
    return text


@pytest.fixture(scope="module")
def deck(doc) -> str:
    """docs/benches/output_drive.sp with the levels of its header set to the bench's (to 0.1 mV, as it prints them)."""
    text = S.DRIVE_DECK.read_text()
    for fig in IN_DECK:
        text = put_deck(text, fig, got(doc, fig))
    return text


def planted(agreeing: str, deck: str, fig: str, value: float, digits: int | None = None) -> tuple[str, str]:
    """(README text, deck text), both agreeing but for `fig` set to value."""
    if fig in IN_DECK:
        return agreeing, put_deck(deck, fig, value, digits)
    return put(agreeing, fig, value, digits), deck


def spec(section: str, name: str) -> float:
    return spec_check.load()[section][name]["value"]


def slack(doc: dict, fig: str) -> float:
    """The allowed difference (SI) of a figure: the spec's tolerance plus the README's rounding."""
    g = got(doc, fig)
    if fig.startswith("ratio"):
        return spec("limit", "signoff_ratio_tol") * abs(g) + S.ROUND_RATIO
    if fig.startswith("decap"):
        return spec("limit", "signoff_cap_tol") * abs(g) + S.ROUND_CAP
    if fig == "device":
        return spec("limit", "signoff_device_tol") * abs(g) + S.sig_round(g, S.SIG_DEVICE)
    if fig == "ss":
        return spec("limit", "signoff_ratio_tol") * abs(g) + S.ROUND_SS
    if fig.startswith("drive"):
        return spec("limit", "signoff_drive_tol") * abs(g) + S.sig_round(g, S.SIG_DRIVE)
    if fig.startswith("level"):
        return spec("limit", "signoff_level_tol") + spec("value", "signoff_level_rounding")
    return spec("limit", "signoff_hold_tol") + S.ROUND_HOLD


def test_the_bench_measured_every_figure(doc):
    assert doc["conditions"] == S.conditions()
    assert sorted(doc["runs"]) == sorted(j.key for j in S.plan())
    for fig in FIGS:
        negative = fig in ("level v1p", "level vp")   # the negative boosts' peaks lie below 0 V
        assert (got(doc, fig) < 0) if negative else (got(doc, fig) > 0), fig


def test_the_real_readme_agrees_with_the_bench(doc):
    bad = S.faults(README.read_text(), doc)
    assert bad == [], "README figures disagree with the independent bench (" + CMD + "):\n" + "\n".join(bad)


def test_the_copy_with_the_bench_figures_agrees(doc, agreeing, deck):
    assert S.faults(agreeing, doc, deck) == []


def test_the_real_deck_header_agrees_with_the_bench(doc, agreeing):
    """The levels docs/benches/output_drive.sp states (the grader's) against the bench's."""
    bad = S.faults(agreeing, doc)
    assert bad == [], "docs/benches/output_drive.sp's levels disagree with the bench (" + CMD + "):\n" + "\n".join(bad)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("fig", list(FIGS))
def test_a_figure_x2_or_x05_fails(doc, agreeing, deck, fig, factor):
    text, dk = planted(agreeing, deck, fig, got(doc, fig) * factor, 8)
    bad = S.faults(text, doc, dk)
    assert any(LABEL[fig] in f for f in bad), bad


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("fig", list(FIGS))
def test_each_tolerance_just_inside_passes_and_just_past_fails(doc, agreeing, deck, fig, side):
    g, s = got(doc, fig), slack(doc, fig)
    text, dk = planted(agreeing, deck, fig, g + side * 0.99 * s, 10)
    assert S.faults(text, doc, dk) == []
    text, dk = planted(agreeing, deck, fig, g + side * 1.01 * s, 10)
    bad = S.faults(text, doc, dk)
    assert len(bad) == 1 and LABEL[fig] in bad[0], bad


@pytest.mark.parametrize("fig", RATIOS)
def test_a_ratio_inverted_fails(doc, agreeing, deck, fig):
    bad = S.faults(put(agreeing, fig, 1 / got(doc, fig)), doc, deck)
    assert any(LABEL[fig] in f for f in bad), bad


@pytest.mark.parametrize("which,cut", [("ratio", "Post-extraction rise/fall ratio into"),
                                       ("decap", "checked +-15 % by AC simulation"),
                                       ("hold", "Both lab references score every point but depth (hold included:"),
                                       ("device", "the hvt pfet gives"),
                                       ("ss", "the sleep-lean inv_16's rise into")])
def test_a_missing_sentence_fails(doc, agreeing, deck, which, cut):
    assert cut in agreeing
    bad = S.faults(agreeing.replace(cut, "Also"), doc, deck)
    assert bad == [f"README: no sentence '{S.SENTENCES[which]}'"], bad


def test_a_missing_drive_table_fails(doc, agreeing, deck):
    cut = "| device | sleep-lean boot_conv | sleep-lean boot_ee | inv_16 |"
    assert cut in agreeing
    bad = S.faults(agreeing.replace(cut, "| device | boot_conv | boot_ee | inv_16 |"), doc, deck)
    assert bad == [f"README: no table '{S.SENTENCES['drive']}'"], bad


@pytest.mark.parametrize("group", list(ROWS))
def test_a_missing_drive_row_fails(doc, agreeing, deck, group):
    m = S.DRIVE_ROWS[group][1].search(agreeing)
    assert m
    bad = S.faults(agreeing[:m.start()] + agreeing[m.end():], doc, deck)
    assert bad == [f"README: no row '{S.SENTENCES[group]}' in the table '{S.SENTENCES['drive']}'"], bad


def test_a_drive_row_outside_its_table_fails(doc, agreeing, deck):
    """A row after the table has ended (text between) is not the table's."""
    m = S.DRIVE_ROWS["pull_up"][1].search(agreeing)
    moved = agreeing[:m.start()] + "The gap. " + agreeing[m.start():]
    bad = S.faults(moved, doc, deck)
    assert bad == [f"README: no row '{S.SENTENCES['pull_up']}' in the table '{S.SENTENCES['drive']}'"], bad


def test_a_missing_deck_header_fails(doc, agreeing, deck):
    assert "(v1n " in deck
    bad = S.faults(agreeing, doc, deck.replace("(v1n ", "(v1 "))
    assert bad == [f"output_drive.sp: no header '{S.SENTENCES['levels']}'"], bad
    assert S.faults(agreeing, doc, "") == bad


@pytest.mark.parametrize("regex,group,value,says", [
    (S.RATIO_RE, 1, "10", "README ratio: condition 10 fF"),
    (S.RATIO_RE, 2, "0.5", "README ratio: condition 5 fF at 0.5 V"),
    (S.DECAP_RE, 3, "0.5", "README decap: condition 0.5 V"),
    (S.HOLD_RE, 2, "50", "README hold: after 50 us"),
    (S.DEVICE_RE, 1, "0.5", "README device ratio: condition 0.5 V tt 25 C"),
    (S.DEVICE_RE, 2, "27", "README device ratio: condition 0.45 V tt 27 C"),
    (S.DEVICE_RE, 4, "0.5", "README device ratio: condition 0.45 V tt 25 C, |Vgs| = |Vds| = 0.5 V"),
    (S.DEVICE_RE, 5, "0.35", "README device ratio: condition 0.45 V tt 25 C, |Vgs| = |Vds| = 0.45 V, L 0.35 um"),
    (S.DEVICE_RE, 6, "0.65", "README device ratio: condition 0.45 V tt 25 C, |Vgs| = |Vds| = 0.45 V, L 0.15 um, "
                             "W 0.65 um"),
    (S.SS_RE, 1, "25", "README ss ratio: condition ss 25 C"),
    (S.SS_RE, 2, "0.5", "README ss ratio: condition ss -40 C 0.5 V"),
    (S.SS_RE, 3, "10", "README ss ratio: condition ss -40 C 0.45 V into 10 fF")],
    ids=["load", "ratio-vdd", "decap-vdd", "hold-time", "device-vdd", "device-temp", "device-bias", "device-l",
         "device-w", "ss-temp", "ss-vdd", "ss-load"])
def test_a_condition_other_than_the_bench_fails(doc, agreeing, deck, regex, group, value, says):
    bad = S.faults(plant(agreeing, regex, group, value), doc, deck)
    assert any(f.startswith(says) for f in bad), bad


@pytest.mark.parametrize("group,value,cell", [(7, "1.3", "sleep-lean inv_4"), (10, "1.02", "fast clkbuf_16")])
def test_a_stated_limit_the_bench_breaks_fails(doc, agreeing, deck, group, value, cell):
    bad = S.faults(plant(agreeing, S.RATIO_RE, group, value), doc, deck)
    assert any(cell in f and "outside the stated limit" in f for f in bad), bad


@pytest.mark.parametrize("build", list(STATED))
def test_the_stated_decap_value_and_its_tolerance(doc, agreeing, deck, build):
    c = got(doc, f"decap {build}") * 1e15
    tol = spec("limit", "decap_within")  # the README's +-15 %
    grp = STATED[build]

    def bad(stated: float) -> list[str]:
        return S.faults(plant(agreeing, S.DECAP_RE, grp, f"{stated:.10g}"), doc, deck)

    for stated in (c / (1 - 0.99 * tol), c / (1 + 0.99 * tol)):
        assert bad(stated) == [], stated
    for stated in (c / (1 - 1.01 * tol), c / (1 + 1.01 * tol), 2 * c, 0.5 * c):
        b = bad(stated)
        assert len(b) == 1 and f"decap {build}: the bench's" in b[0] and "stated" in b[0], (stated, b)


def test_a_missing_run_is_a_fault(doc, agreeing, deck):
    for job in S.plan():
        partial = {**doc, "runs": {k: v for k, v in doc["runs"].items() if k != job.key}}
        bad = S.faults(agreeing, partial, deck)
        assert any("not measured" in f for f in bad), (job.key, bad)


def test_the_hold_nodes_are_the_output_devices_gates(doc):
    """vp is MP1's gate net and vn MN1's (the fast build's keeper MN8, also between Y and VGND, has its gate on x)."""
    nodes = doc["runs"][S.Job("hold", "boot_ee", "fast").key]["nodes"]
    spice = S.runs.EXT / "ulvb_fast__boot_ee.rc.spice"
    fets = N.fets(spice.read_text().splitlines())
    gates = {N.net(f.g) for f in fets if {N.net(f.d), N.net(f.s)} == {"Y", "VGND"}}
    assert len(gates) == 2 and N.net(nodes["vn"]) in gates
    keeper = (gates - {N.net(nodes["vn"])}).pop()
    assert sum(f.w for f in fets if N.net(f.g) == keeper and "Y" in (N.net(f.d), N.net(f.s))) < \
        sum(f.w for f in fets if N.net(f.g) == N.net(nodes["vn"]))
    assert all(f.kind == "p" for f in fets if f.g == nodes["vp"])


def test_the_output_devices_are_the_drawn_fingers(tmp_path):
    """Each group as the netlists hold it: the sleep-lean drivers' MN1 4 x 0.99 um nfet_01v8 on vn's net and MP1
    4 x 2.35 um pfet_01v8_hvt on vp's (the nets (c)'s rule picks), the kit inv_16's 16 x 0.65 and 16 x 1.0 um on A."""
    want = {"pull_down": ("sky130_fd_pr__nfet_01v8", 0.99, 4), "pull_up": ("sky130_fd_pr__pfet_01v8_hvt", 2.35, 4)}
    for job in DRIVE_CELLS:
        spice = S.runs.dut(job.spice, job.name, tmp_path / job.cell).spice   # the one subckt, as the bench copies it
        groups = S.output_groups(spice)
        kit = job.build == "kit"
        for label, (model, w, n) in want.items():
            g = groups[label]
            w, n = ((0.65, 16) if label == "pull_down" else (1.0, 16)) if kit else (w, n)
            assert [f.model for f in g["fingers"]] == [model] * n, (job.key, label)
            assert [f.w for f in g["fingers"]] == pytest.approx([w] * n), (job.key, label)
            assert all(abs(f.l - 0.15) < 1e-9 for f in g["fingers"]), (job.key, label)
            assert all("Y" in (N.net(f.d), N.net(f.s)) for f in g["fingers"])
        if kit:
            assert groups["pull_down"]["net"] == groups["pull_up"]["net"] == "A"
        else:
            nodes = S.boosted_nodes(spice)
            assert N.net(nodes["vn"]) == groups["pull_down"]["net"] and N.net(nodes["vp"]) == groups["pull_up"]["net"]


def test_the_drive_runs_probe_the_output_gates(doc):
    for job in DRIVE_CELLS:
        run = doc["runs"][job.key]
        for level, group in (("vn", "pull_down"), ("vp", "pull_up")):
            if job.build == "kit":
                assert "levels" not in run and run[group]["gate"] == (S.VDD if group == "pull_down" else 0.0)
                continue
            assert N.net(run["levels"][level]["node"]) == run[group]["net"]
            assert run[group]["gate"] == run["levels"][level]["peak"]
            assert 0 < run["levels"][level]["t_peak"] <= S.DRIVE_SPAN


def test_the_current_tolerance_covers_the_level_tolerance(doc):
    """TOL_DRIVE is at least what a level TOL_LEVEL off moves a boosted group's current (its measured sensitivity)."""
    for job in DRIVE_CELLS:
        for group in ("pull_down", "pull_up"):
            sens = doc["runs"][job.key][group]["sensitivity"]
            assert 15 < sens < 35, (job.key, group, sens)   # 1.5-3.5 % per mV: near threshold, as the doc says
            if job.build != "kit":
                assert S.TOL_DRIVE >= S.TOL_LEVEL * sens, (job.key, group, sens)


@pytest.mark.parametrize("text,value", [("0.99", 0.99), ("650000u", 0.65), ("1e+06u", 1.0), ("150000u", 0.15),
                                        ("5f", 5e-15), ("2meg", 2e6), ("3.3", 3.3)])
def test_spice_numbers(text, value):
    assert N.spice_number(text) == pytest.approx(value)


def test_sig_round():
    assert S.sig_round(11.82, 2) == pytest.approx(0.5)
    assert S.sig_round(583.6, 2) == pytest.approx(5.0)
    assert S.sig_round(7.954e-9, 2) == pytest.approx(0.05e-9)
