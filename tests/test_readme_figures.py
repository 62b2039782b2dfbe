"""The README's figures of the block run and of the committed views against what the run produced
(ulvbootlabs.readme_figures with the ledger tech/readme_figures.toml, sources in ulvbootlabs.figure_sources).

Reads what `make all` left: build/block (the block's OpenSTA reports, DEF, scripts and result) and build/libcheck (the
independent bench's measurements), with the committed views/ and reports/. Planted: every figure of the ledger one
unit of its last printed digit up and down, and every word hole changed (each caught on its own entry); the rounding
gate just inside and just past on both sides; the run's outputs changed under an unchanged README (a timing report,
a Liberty table, a LEF, a DEF); a number without a source in the scope of the scan; a broken ledger; the README's
test count one off, and the hook that compares it in a planted suite. Each worst, least or greatest value the
sources take is fed unequal values in both orders. The block's arrivals are timed again by an OpenSTA script of this
test's own.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ulvbootlabs import BUILD, ROOT
from ulvbootlabs import figure_sources as S
from ulvbootlabs import readme_figures as R
from ulvbootlabs.libcheck import compare, libparse
from ulvbootlabs.libcheck.runs import lib_path
from ulvbootlabs.pnr import BLOCK, spec

README = ROOT / "README.md"
CMD = "make all (build/block and build/libcheck)"
ENTRIES = R.ledger()


@pytest.fixture(scope="session")
def run_values():
    """Every entry's values from this run (one list per entry, or the message why there is none)."""
    if not (BLOCK / "result.json").exists() or not any((BUILD / "libcheck").glob("*.json")):
        pytest.fail(f"the run's outputs are missing: {CMD}", pytrace=False)
    ctx = S.Context()
    return {e.key: R.run_values(e, ctx) for e in ENTRIES}


def _match(text: str, e: R.Entry) -> re.Match:
    ms, why = R.find(R.flatten(text), e)
    assert why is None, why
    return ms[0]


def _with_hole(text: str, e: R.Entry, k: int, new: str) -> str:
    """The README's flattened text with hole k (1-based) of entry e printed as `new`."""
    flat = R.flatten(text).text
    m = _match(flat, e)
    return flat[:m.start(k)] + new + flat[m.end(k):]


def _shifted(printed: str, steps: int) -> str:
    """The printed figure moved by `steps` units of its last digit, printed the same way."""
    m = re.fullmatch(r"([-+]?)(\d+)(?:\.(\d+))?(?:e([-+]?\d+))?", printed, re.I)
    sign, whole, frac, exp = m.group(1), m.group(2), m.group(3) or "", m.group(4)
    digits = int(whole + frac) * (-1 if sign == "-" else 1) + steps
    body = f"{abs(digits):0{len(frac) + 1}d}"
    body = (body[:-len(frac)] + "." + body[-len(frac):]) if frac else body
    return ("-" if digits < 0 else "") + body + (f"e{exp}" if exp is not None else "")


# ---- the real README --------------------------------------------------------------------------------------------
def test_every_readme_figure_of_the_block_and_the_views_is_the_runs():
    bad = R.faults(README.read_text(), ENTRIES)
    assert bad == [], f"{len(bad)} README figures disagree with the run ({CMD}):\n" + "\n".join(bad)


def test_every_number_of_the_block_and_the_liberty_has_a_source():
    bad = R.unclaimed(README.read_text(), ENTRIES)
    assert bad == [], "\n".join(bad)


def test_each_stage_judges_its_own_entries():
    assert {e.stage for e in ENTRIES} == {"views", "block"}
    assert all(e.stage == "block" for e in ENTRIES if any(v.startswith("block.") for v in e.values))
    assert all(e.stage == "views" for e in ENTRIES if not any(v.startswith("block.") for v in e.values))


# ---- planted on the README: each figure one unit off, each word changed --------------------------------------------
@pytest.mark.parametrize("e", ENTRIES, ids=lambda e: e.key.split("(")[0].strip())
def test_each_figure_one_unit_off_is_caught(e, run_values):
    text = README.read_text()
    got = run_values[e.key]
    assert R.entry_faults(R.flatten(text), e, got) == []
    m = _match(text, e)
    for k, hole in enumerate(e.holes, 1):
        printed = m.group(k)
        if hole == "{w}":
            other = "fast" if printed != "fast" else "sleep-lean"
            planted = R.flatten(_with_hole(text, e, k, other))
            assert R.entry_faults(planted, e, got), (e.key, k, other)
            continue
        for steps in (1, -1):
            planted = R.flatten(_with_hole(text, e, k, _shifted(printed, steps)))
            bad = R.entry_faults(planted, e, got)
            assert len(bad) == 1 and f"{_shifted(printed, steps)}" in bad[0], (e.key, k, printed, steps, bad)


def test_a_sentence_missing_or_twice_is_caught(run_values):
    text = README.read_text()
    e = next(e for e in ENTRIES if e.words.startswith("tt: slowest"))
    gone = text.replace("tt: slowest", "tt: the slowest")
    assert "no sentence reads" in R.entry_faults(R.flatten(gone), e, run_values[e.key])[0]
    m = _match(text, e)
    twice = R.flatten(text).text + " " + m.group(0)
    assert "twice" in R.entry_faults(R.flatten(twice), e, run_values[e.key])[0]


def test_a_figure_printed_in_another_unit_is_caught(run_values):
    e = next(e for e in ENTRIES if e.words.startswith("tt: slowest"))
    flat = R.flatten(README.read_text()).text
    m = _match(flat, e)
    planted = flat[:m.end(1)] + " ms" + flat[m.end(1) + len(" us"):]
    assert R.entry_faults(R.flatten(planted), e, run_values[e.key])


# ---- the rounding gate ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("printed,half", [("34.1", 0.05), ("179", 0.5), ("0.0070", 5e-5), ("8.1e4", 500),
                                          ("2.0e5", 5000), ("5e-17", 5e-18), ("-0.27", 0.005), ("960", 0.5)])
def test_rounding_just_inside_passes_and_just_past_fails_on_each_side(printed, half):
    assert R.half_unit(printed) == pytest.approx(half)
    v = float(printed)
    for side in (1, -1):
        assert R.agrees(printed, v + side * half * 0.999)
        assert not R.agrees(printed, v + side * half * 1.001)
    assert not R.agrees(printed, float("nan"))


def test_word_holes_read_words_and_counts():
    assert R.word_agrees("three", 3) and R.word_agrees("3", 3) and not R.word_agrees("four", 3)
    assert R.word_agrees("sleep-lean boot_ee", "sleep-lean boot_ee") and not R.word_agrees("fast boot_ee",
                                                                                            "sleep-lean boot_ee")
    assert not R.word_agrees("1", True)


# ---- planted on the run: the README stays, the outputs change ---------------------------------------------------
def _copy_block(tmp_path: Path) -> Path:
    out = tmp_path / "block"
    out.mkdir()
    for f in BLOCK.iterdir():
        if f.is_file():
            shutil.copy(f, out)
    shutil.copytree(BLOCK / "platform", out / "platform")
    return out


def test_a_changed_block_timing_report_is_caught(tmp_path):
    """The block's own tt report with the slowest arrival 3 % later: the README's 'slowest' figure fails; the
    report with another output slowest fails its driver's name."""
    out = _copy_block(tmp_path)
    rpt = (out / "timing_tt.rpt").read_text()
    arr = S._arrivals(S.Context(), "tt")
    slow = max(arr, key=arr.get)
    t = arr[slow] / S.Context().lib("fast", "tt").time
    later = re.sub(rf"(Endpoint: {slow} .*?\n\s*){t:.4f}(\s+data arrival time)",
                   lambda m: f"{m.group(1)}{t * 1.03:.4f}{m.group(2)}", rpt, count=1, flags=re.S)
    assert later != rpt
    (out / "timing_tt.rpt").write_text(later)
    bad = R.faults(README.read_text(), ENTRIES, "block", S.Context(block=out))
    assert any("tt: slowest" in b and "but the run gives" in b for b in bad), bad
    # another output made the slowest: the driver named in the README is no longer the run's
    fast = "y_ee_fast"
    tf = arr[fast] / S.Context().lib("fast", "tt").time
    swapped = re.sub(rf"(Endpoint: {fast} .*?\n\s*){tf:.4f}(\s+data arrival time)",
                     lambda m: f"{m.group(1)}{t * 2:.4f}{m.group(2)}", rpt, count=1, flags=re.S)
    (out / "timing_tt.rpt").write_text(swapped)
    bad = R.faults(README.read_text(), ENTRIES, "block", S.Context(block=out))
    assert any("reads 'sleep-lean boot_ee', the run gives 'fast boot_ee'" in b for b in bad), bad


def test_a_regenerated_liberty_cannot_leave_a_stale_figure(tmp_path):
    """The fast tt Liberty with boot_ee's rise_power x1.1 (as a new characterization would give): the README's
    range fails."""
    views = tmp_path / "views"
    shutil.copytree(ROOT / "views", views)
    lib = views / "ulvb_fast" / "ulvb_fast__tt_025C_0v45.lib"
    text = lib.read_text()
    cell = text.index("cell (ulvb_fast__boot_ee)")
    k = text.index("rise_power", cell)
    a = text.index("values (", k)
    b = text.index(");", a)
    scaled = re.sub(r"[-\d.e+]+(?=[,\"])", lambda m: f"{float(m.group()) * 1.1:.4g}", text[a:b])
    lib.write_text(text[:a] + scaled + text[b:])
    bad = R.faults(README.read_text(), ENTRIES, "views", S.Context(views=views))
    assert any("rise_power" in b for b in bad), bad


def test_a_wider_cell_or_a_moved_row_is_caught(tmp_path):
    views = tmp_path / "views"
    shutil.copytree(ROOT / "views", views)
    lef = views / "ulvb_fast" / "lef" / "ulvb_fast__boot_ee.lef"
    lef.write_text(re.sub(r"SIZE ([\d.]+) BY", lambda m: f"SIZE {float(m.group(1)) + 0.46:.3f} BY", lef.read_text()))
    bad = R.faults(README.read_text(), ENTRIES, "views", S.Context(views=views))
    assert any("the fast boot_ee is" in b for b in bad), bad
    out = _copy_block(tmp_path)
    d = out / f"{spec().design}.def"
    text = d.read_text()
    rows = re.findall(r"^ROW .*$", text, re.M)
    d.write_text(text.replace(rows[-1] + "\n", "", 1))  # one row fewer
    bad = R.faults(README.read_text(), ENTRIES, "block", S.Context(block=out))
    assert any("rows x" in b for b in bad), bad


def test_drc_errors_in_the_blocks_own_reports_are_caught(tmp_path):
    """The README's "0 and 0" read from the block's Magic log and KLayout report: an error in either fails it."""
    out = _copy_block(tmp_path)
    shutil.copytree(BLOCK / "drc", out / "drc")
    design = spec().design
    log = out / "drc" / "magic" / f"drc_{design}.log"
    log.write_text(re.sub(r"ULVB_DRC_COUNT \d+", "ULVB_DRC_COUNT 2", log.read_text()))
    bad = R.faults(README.read_text(), ENTRIES, "block", S.Context(block=out))
    assert len(bad) == 1 and "0 but the run gives 2" in bad[0] and "offgrid" in bad[0], bad
    shutil.copytree(BLOCK / "drc", out / "drc", dirs_exist_ok=True)
    rdb = out / "drc" / f"{design}.lyrdb"
    rdb.write_text(rdb.read_text().replace("<items>", "<items><item><category>'m1.2'</category></item>", 1)
                   .replace("<items/>", "<items><item><category>'m1.2'</category></item></items>", 1))
    bad = R.faults(README.read_text(), ENTRIES, "block", S.Context(block=out))
    assert len(bad) == 1 and "0 but the run gives 1" in bad[0], bad


def test_missing_outputs_are_a_fault_not_a_pass(tmp_path):
    none = tmp_path / "none"
    empty = S.Context(block=none, views=none, libcheck=none, reports=none)
    run = [e for e in ENTRIES if any(not v.startswith("code ") for v in e.values)]  # not constants alone
    bad = R.faults(README.read_text(), run, None, empty)
    assert len(bad) == len(run) > 30 and all("the run gives no value" in b for b in bad), bad[:3]


# ---- the scan: a figure without a source ----------------------------------------------------------------------------
def test_a_number_without_a_source_is_caught():
    text = README.read_text()
    block = text.replace("a tap at both ends of every row;", "a tap at both ends of every row (41 taps);", 1)
    assert block != text
    bad = R.unclaimed(block, ENTRIES)
    assert len(bad) == 1 and "'41'" in bad[0] and "Block" in bad[0], bad
    liberty = text.replace("(320 fF for every cell today)", "(320 fF for every cell today), at most 37 fF apart", 1)
    assert liberty != text
    bad = R.unclaimed(liberty, ENTRIES)
    assert len(bad) == 1 and "'37'" in bad[0], bad
    # the same number in a code span, in the Time section or in no sentence naming the Liberty is no figure
    for ok in (text.replace("a tap at both ends of every row;", "a tap at both ends of every row (`-n 41`);", 1),
               text.replace("## Time (", "## Time (41 runs, ", 1),
               re.sub(r"(## Grader and labs[^\n]*\n)", r"\1The grader takes 41 s.\n\n", text, count=1)):
        assert ok != text and R.unclaimed(ok, ENTRIES) == []


def test_the_scope_names_each_liberty_word():
    for words in ("the Liberty", "views/x.lib", "max_transition", "default_max_transition", "max_capacitance",
                  "cell_rise", "cell_fall", "rise_transition", "fall_power", "leakage_power", "cell_leakage_power"):
        assert R.SCOPE.search(f"a {words} of 5 fF"), words
    assert not R.SCOPE.search("a liberty taken with 5 fF") and not R.SCOPE.search("a transition")


# ---- the ledger: a broken one is a message naming file and figure ---------------------------------------------------
@pytest.mark.parametrize("body,says", [
    ('[[figure]]\nreadme = "a {} b"\nvalues = ["no.such 1"]\n', "value 'no.such 1': no source"),
    ('[[figure]]\nreadme = "a {} b"\nvalues = ["block.rows 3"]\n', "block.rows takes 0-0 arguments"),
    ('[[figure]]\nreadme = "a b"\nvalues = ["block.rows"]\n', "no hole"),
    ('[[figure]]\nreadme = "a {} b"\n', "needs exactly readme and values"),
    ('[[figure]]\nreadme = "a {} {} b"\nvalues = ["block.rows", "lib.axis_ratio"]\n', "one entry, one stage"),
    ('[[figure]]\nreadme = "a {} b"\nvalues = ["code ulvbootlabs.tech:VDD furlong"]\n', "unit 'furlong'"),
    ('[figure\n', "not valid TOML"),
    ('[[other]]\nx = 1\n', "unknown table"),
])
def test_a_broken_ledger_names_file_and_figure(tmp_path, body, says):
    p = tmp_path / "readme_figures.toml"
    p.write_text(body)
    with pytest.raises(R.LedgerError, match=re.escape(p.name) + ".*" + re.escape(says)):
        R.ledger(p)


def test_hole_count_and_value_count_must_agree(run_values):
    e = next(e for e in ENTRIES if e.words.startswith("tt: slowest"))
    short = run_values[e.key][:-1]
    assert "holes but its sources give" in R.entry_faults(R.flatten(README.read_text()), e, short)[0]


# ---- worst, least and greatest values: unequal inputs in both orders -------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_largest_smallest_and_span_on_unequal_inputs(order):
    items = [(3.0, "a"), (7.0, "b"), (5.0, "c")][::order]
    assert S.largest(items) == (7.0, "b") and S.smallest(items) == (3.0, "a")
    assert S.span([x for x, _ in items]) == (3.0, 7.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_output_is_the_latest_arrival(tmp_path, order):
    ports = [("y_ee_fast", 1.1540), ("y_ee_lean", 34.0957)][::order]
    text = "".join(f"Endpoint: {p} (output port)\nx\n   {t:.4f}   data arrival time\n\n" for p, t in ports)
    (tmp_path / "timing_tt.rpt").write_text(text)
    ctx = S.Context(block=tmp_path)
    unit = ctx.lib("fast", "tt").time
    assert S.block_arrival(ctx, "tt", "slowest") == pytest.approx(34.0957 * unit)
    assert S.block_arrival(ctx, "tt", "y_ee_fast") == pytest.approx(1.154 * unit)


@pytest.mark.parametrize("order", [1, -1])
def test_the_bench_s_worst_row_is_the_largest_disagreement(order):
    rows = [compare.Row("cell_rise", "inv_4", "fast", "tt", "0,1", 1.01, 1.0, True),
            compare.Row("cell_fall", "buf_8", "sleep-lean", "ss", "2,2", 0.97, 1.0, True),
            compare.Row("cell_rise", "boot_ee", "fast", "ss", "1,1", 1.02, 1.0, True, by_floor=True)][::order]
    w = compare.worst(rows, ("cell_rise", "cell_fall"))
    assert (w.cell, w.point) == ("buf_8", "2,2")  # 3 %, above the floor; 2 % within the floor does not count
    assert compare.worst(rows, ("cell_rise",)).cell == "inv_4"
    assert compare.worst(rows, ("cell_rise", "cell_fall"), "tt").cell == "inv_4"
    assert compare.worst(rows, ("rise_power",)) is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_rise_fall_split_is_the_smallest_cell_largest(order):
    cells = dict([("a", [(1.0, 1.5), (1.0, 1.1)]), ("b", [(1.0, 1.3), (1.0, 1.0)])][::order])
    split, name = compare.least_split(cells)
    assert name == "b" and split == pytest.approx(1 - 1 / 1.3)


def test_the_slowest_transition_is_ranked_against_its_scale():
    """Over both builds at ss the sleep-lean transitions are the longer in seconds, but the fast build's are the
    larger against their own axis (the README's 'slowest'): the rank is by ratio, and the value is the same table
    entry."""
    ctx = S.Context()
    ratio, value = S.lib_slowest(ctx, "ss", "ratio"), S.lib_slowest(ctx, "ss", "value")
    first = S.lib_axis(ctx, S.lib_slowest(ctx, "ss", "cell").split()[0], "ss", "slews", "first")
    assert value == pytest.approx(ratio * first)
    longest = max(v * lib.time for b in S.LIB_PREFIX for lib in [ctx.lib(b, "ss")]
                  for _, _, t in S._tables(lib, ("rise_transition", "fall_transition")) for r in t.values for v in r)
    assert longest > value  # a ranking by seconds would pick another entry


@pytest.mark.parametrize("order", [1, -1])
def test_the_limit_sweep_reports_the_smallest_max_capacitance(order):
    rows = [compare.Row("max_capacitance", "inv_4", "fast", "tt", "limit", 0.32, 0.32, True),
            compare.Row("max_capacitance", "boot_ee", "fast", "ss", "limit", 0.08, 0.08, True)][::order]
    ctx = S.Context()
    ctx.cache["libcheck"] = rows
    assert S.libcheck_limits(ctx, "cap") == pytest.approx(0.08e-12) and S.libcheck_limits(ctx, "count") == 2


@pytest.mark.parametrize("order", [1, -1])
def test_a_range_takes_the_smallest_and_largest_table_value(tmp_path, order):
    views = tmp_path / "views"
    shutil.copytree(ROOT / "views", views)
    lib = views / "ulvb_fast" / "ulvb_fast__tt_025C_0v45.lib"
    text = lib.read_text()
    k = text.index("rise_power", text.index("cell (ulvb_fast__boot_ee)"))
    a = text.index("values (", k)
    b = text.index(");", a)
    vals = ["0.001", "0.009"][::order]
    n = len(re.findall(r"[-\d.e+]+(?=[,\"])", text[a:b]))
    seq = iter(vals + ["0.005"] * (n - 2))
    lib.write_text(text[:a] + re.sub(r"[-\d.e+]+(?=[,\"])", lambda m: next(seq), text[a:b]) + text[b:])
    ctx = S.Context(views=views)
    unit = ctx.lib("fast", "tt").energy
    assert S.lib_range(ctx, "fast", "tt", "boot_ee", "rise_power", "min") == pytest.approx(0.001 * unit)
    assert S.lib_range(ctx, "fast", "tt", "boot_ee", "rise_power", "max") == pytest.approx(0.009 * unit)


# ---- the test count ----------------------------------------------------------------------------------------------
def test_the_readme_states_this_suites_size():
    """The README's count is the whole suite's (collected here on its own; the hook checks the run's passes)."""
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        str(ROOT / "tests")], capture_output=True, text=True, cwd=ROOT)
    n = sum(1 for line in p.stdout.splitlines() if "::" in line)
    assert n > 900, p.stdout[-2000:] + p.stderr[-2000:]
    assert R.count_fault(README.read_text(), n) is None, (R.count_fault(README.read_text(), n), n)
    stale = re.sub(r"\b\d+ passed, none skipped", "823 passed, none skipped", README.read_text())
    assert R.count_fault(stale, n) and R.count_fault(README.read_text(), n + 1)
    assert R.count_fault(README.read_text(), n, skipped=1)


def _suite(tmp_path: Path, readme_count: int) -> tuple[Path, dict]:
    suite = tmp_path / "suite"
    suite.mkdir()
    (suite / "conftest.py").write_text("from readme_count import pytest_sessionfinish  # noqa: F401\n")
    (suite / "test_two.py").write_text("def test_a():\n    pass\n\n\ndef test_b():\n    pass\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n## Time\nThe suite: {readme_count} passed, none skipped.\n")
    env = {**__import__("os").environ, "ULVB_README": str(readme),
           "PYTHONPATH": str(Path(__file__).parent)}
    return suite, env


@pytest.mark.parametrize("count,args,rc", [(2, [], 0), (3, [], 1), (1, [], 1), (3, ["-k", "test_a"], 0)])
def test_the_count_hook_fails_a_whole_run_whose_readme_count_is_off(tmp_path, count, args, rc):
    suite, env = _suite(tmp_path, count)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:randomly",
                        *args, str(suite)], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert p.returncode == rc, p.stdout + p.stderr
    if rc:
        assert f"README: '{count} passed, none skipped', but this run passed 2" in p.stdout, p.stdout


# ---- the block's arrivals on an OpenSTA script of this test's own ------------------------------------------------
def test_block_arrivals_agree_with_an_own_opensta_run(tmp_path):
    """The committed Liberty of both builds, the routed Verilog and SPEF, 5 fF on every output and each input's
    transition the smallest slew of its build's Liberty (read here with the bench's Liberty reader): every output's
    arrival within 0.1 % of the block's report, at tt and ss."""
    sp = spec()
    for corner in ("tt", "ss"):
        libs = {b: lib_path(ROOT / "views", b, corner) for b in S.LIB_PREFIX}
        tcl = [f"read_liberty {p}" for p in libs.values()]
        tcl += [f"read_verilog {BLOCK / (sp.design + '.v')}", f"link_design {sp.design}",
                f"read_spef {BLOCK / (sp.design + '.spef')}", f"set_load {sp.output_load_pf} [all_outputs]"]
        for b, p in libs.items():
            lib = libparse.load(p)
            slew = min(S._axis(lib, 1))
            suffix = "fast" if b == "fast" else "lean"
            tcl.append(f"set_input_transition {slew:g} [get_ports *_{suffix}]")
        outs = [p for p in sp.pins["right"] if not re.search(r"_(hi|lo)_", p)]
        for o in outs:
            tcl += [f'puts "OWN {o}"', f"report_checks -unconstrained -to [get_ports {o}] -digits 6"]
        tcl.append("exit")
        script = tmp_path / f"own_{corner}.tcl"
        script.write_text("\n".join(tcl) + "\n")
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                           cwd=tmp_path)
        own = {m.group(1): float(m.group(2)) for m in
               re.finditer(r"^OWN (\S+)\n.*?([-\d.]+)\s+data arrival time", p.stdout, re.M | re.S)}
        theirs = S._arrivals(S.Context(), corner)
        unit = libparse.load(libs["fast"]).time
        assert set(own) == set(outs), p.stdout + p.stderr
        for o in outs:
            assert own[o] * unit == pytest.approx(theirs[o], rel=1e-3), (corner, o, own[o], theirs[o])
