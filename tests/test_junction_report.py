"""reports/junction.md and the README's junction figures against the independent bench (ulvbootlabs.libcheck.junction),
compared by ulvbootlabs.libcheck.junction_compare (its doc states each tolerance and its reason) under the conditions
junction_terms checks.

Reads build/libcheck/junction.json, written by `python -m ulvbootlabs.libcheck.junction -j 2`; without it every test
fails and names the command. The planted faults are made on a copy of the report and README in which every compared
figure is the bench's own (rounded as printed; so the check is shown to pass there and each fault to be caught
whatever the committed figures are): every figure x2 and x0.5, the two rails' figures swapped, another corner's
or supply's figure, another net named, the limit's corners and junctions swapped, a wrong condition; and each
tolerance passes a figure just inside it and fails one just past it.
"""
import dataclasses
import json

import pytest

import spec_check
from ulvbootlabs import ROOT
from ulvbootlabs.libcheck import junction as J
from ulvbootlabs.libcheck.junction_compare import cells, figures, table
from ulvbootlabs.libcheck.junction_terms import bench_faults, condition_faults
from ulvbootlabs.tech import ALL_CORNERS, BUILDS

REPORT, README = ROOT / "reports" / "junction.md", ROOT / "README.md"
CMD = "python -m ulvbootlabs.libcheck.junction -j 2"
CASES = {f"{c} {b} {k} {v:g}" for c in J.DRIVERS for b in BUILDS for k in ALL_CORNERS for v in J.VDDS}  # 48


def bench(path=J.OUT) -> dict:
    if not path.exists():
        pytest.fail(f"no {path}: run the bench first: {CMD}")
    return json.loads(path.read_text())


def texts() -> dict:
    return {"report": REPORT.read_text(), "readme": README.read_text()}


def figs(t: dict, b: dict):
    return figures(t["report"], t["readme"], b)


def put(t: dict, changes) -> dict:
    """t with each (figure, new text) put in place of the figure's printed text."""
    lines = {k: v.splitlines() for k, v in t.items()}
    for f, new in sorted(changes, key=lambda c: (c[0].doc, c[0].line, -c[0].span[0])):
        ln = lines[f.doc][f.line]
        lines[f.doc][f.line] = ln[:f.span[0]] + new + ln[f.span[1]:]
    return {k: "\n".join(v) + "\n" for k, v in lines.items()}


def printed(f, value: float) -> str:
    """value (SI) as the report prints a figure of f's kind: mV as integers, else 3 or 4 significant digits."""
    if f.unit == 1e-3:
        return f"{value * 1e3:.0f}"
    return f"{value:.3g}" if f.rel else f"{value:.4g}"


def slack(f) -> float:
    return (f.tol * abs(f.got) if f.rel else f.tol) + f.rounding


def agreeing(b: dict) -> dict:
    """The report and README with every compared figure replaced by the bench's, as printed."""
    fs = figs(texts(), b)
    assert all(f.got is not None for f in fs), [f.label for f in fs if f.got is None]
    return put(texts(), [(f, printed(f, f.got)) for f in fs])


def caught(t: dict, b: dict, label: str) -> bool:
    return any(p.startswith(label + ":") for f in figs(t, b) if (p := f.problem()))


def test_a_missing_bench_file_fails_and_names_the_command(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=CMD):
        bench(tmp_path / "junction.json")


def test_the_bench_measured_every_case_and_phase():
    b = bench()
    assert not (bad := bench_faults(b)), "\n".join(bad)
    for planted in ({"load": 150e-15}, {"cases": {}}, {"limit": None}):
        assert bench_faults({**b, **planted}), planted
    key = J.plan()[0].key
    runs = [dict(r, switched=False) for r in b["cases"][key]["runs"]]
    assert bench_faults({**b, "cases": {**b["cases"], key: {**b["cases"][key], "runs": runs}}})


def test_every_case_of_the_junction_report_is_compared():
    """Every case of the report (2 drivers x 2 builds x 3 corners x 4 supplies) is run by the bench at the phases
    the report counted, and every figure of the per-run and per-net tables is compared: both sides of each case,
    both sides of each net. Planted: a case left out of the bench's file leaves its figures unmeasured."""
    b, t = bench(), texts()
    assert len(CASES) == 48 and {j.key for j in J.plan()} == CASES == set(b["cases"])
    fs = figs(t, b)
    runs = [f for f in fs if f.label.startswith("junction.md run ")]
    assert len(runs) == 2 * len(CASES) and {f.case for f in runs} == CASES
    net_rows = list(table(t["report"].splitlines(), "| cell | build | net | type |"))
    assert len([f for f in fs if f.label.startswith("junction.md net ")]) == 2 * len(net_rows) > 0
    key = "boot_conv sleep-lean ss 0.3"
    less = {**b, "cases": {k: v for k, v in b["cases"].items() if k != key}}
    assert any(f.label == f"junction.md run {key} below" for f in figs(t, less)) is False
    assert bench_faults(less) and condition_faults(t["report"], less)


def test_the_report_states_the_benchs_conditions():
    b, report = bench(), REPORT.read_text()
    assert not (bad := condition_faults(report, b)), "\n".join(bad)
    planted = [("300 fF on Y", "150 fF on Y"), ("then fall, rise, fall, rise", "then rise, fall, rise, fall"),
               ("R+C extraction (build/ext/*.rc.spice)", "C-only extraction (build/ext/*.pex.spice)"),
               ("= 1% of the on-current", "= 2% of the on-current"), ("ff 100 C; VDD", "ff 125 C; VDD"),
               ("| boot_conv | fast | ff | 0.5 | - | 1e-05, 5e-05 |", "| boot_conv | fast | ff | 0.5 | - | 1e-05, 5e-05, 0.00025 |"),
               ("| boot_ee | sleep-lean | tt | 0.5 | - | 0.001, 0.005 | yy |", "| boot_ee | sleep-lean | tt | 0.5 | - | 0.001, 0.005 | yN |"),
               ("| boot_conv | fast | ff | 0.5 | - | 1e-05, 5e-05 |", "| boot_conv | fast | ff | 0.5 | - | 1e-05, 4e-05 |"),
               ("| boot_ee | fast | ss | 0.3 | - | 7.5, 37.5 |", "| boot_ee | fast | ss | 0.3 | 7.5 | 37.5 |"),
               ("(v2p (a_1443_74), ff 0.5 V)", "(v2p (a_1443_74), ff 0.55 V)"),
               ("in ulvb_lean__boot_conv: I_on = 4.31e-07", "in ulvb_fast__boot_conv: I_on = 4.31e-07")]
    for old, new in planted:
        assert old in report, old
        assert condition_faults(report.replace(old, new), b), new


def test_junction_report_agrees_with_the_bench():
    fs = [f for f in figs(texts(), bench()) if f.doc == "report"]
    bad = [p for f in fs if (p := f.problem())]
    assert not bad, f"{len(bad)} of {len(fs)} figures of reports/junction.md disagree ({CMD}):\n" + "\n".join(bad)


def test_readme_junction_figures_agree_with_the_bench():
    fs = [f for f in figs(texts(), bench()) if f.doc == "readme"]
    assert len(fs) == 7, [f.label for f in fs]  # four drivers' worst, the limit, its tt value, the ff on-current
    bad = [p for f in fs if (p := f.problem())]
    assert not bad, f"{len(bad)} of {len(fs)} junction figures of README.md disagree:\n" + "\n".join(bad)


def test_the_check_passes_a_report_that_agrees():
    b = bench()
    t = agreeing(b)
    assert not [p for f in figs(t, b) if (p := f.problem())]
    assert not condition_faults(t["report"], b)


def test_a_figure_off_by_two_is_caught():
    b = bench()
    t = agreeing(b)
    n = 0
    for f in figs(t, b):
        # ~0 mV: x2 is no fault (rails, nets inside the rails); nor is x0.5 of a figure so small that, printed to
        # the report's digits (another f.rounding), it stays within the slack (3 mV halved prints as 2)
        if abs(f.got) <= 2 * (slack(f) + f.rounding):
            continue
        for k in (2, 0.5):
            assert caught(put(t, [(f, printed(f, f.got * k))]), b, f.label), (f.label, k)
        n += 1
    assert n >= 60, n


def test_a_figure_moved_to_the_other_rails_column_is_caught():
    """The two rails' figures swapped, on every worst-node row and every case of the per-run table; a swap is no
    fault only where the two sides agree within the tolerance on the bench: 6 of the 52, all sleep-lean boot_ee
    (ss 0.3-0.5 V: 31.4 / 31.6 up to 67.7 / 68.9 mV; tt 0.3 V, ff 0.4 V)."""
    b = bench()
    t = agreeing(b)
    pairs: dict = {}
    for f in figs(t, b):
        if f.label.startswith(("junction.md worst ", "junction.md run ")):
            kind = f.label.split()[1]
            pairs.setdefault((kind, f.line, f.case if kind == "run" else ""), {})[f.side] = f
    assert len(pairs) == 4 + len(CASES)
    same = []
    for where, p in pairs.items():
        lo, hi = p["below"], p["above"]
        if abs(lo.got - hi.got) <= max(slack(lo), slack(hi)):
            same.append(where)
            continue
        swapped = put(t, [(lo, hi.text), (hi, lo.text)])
        assert caught(swapped, b, lo.label) and caught(swapped, b, hi.label), where
    assert len(same) <= 6, same


def _run_cells(t: dict) -> dict:
    """(cell, build, corner, vdd) -> (below, above) as printed in the report's "Worst excursion per run"."""
    lines = t["report"].splitlines()
    head = next(cells(ln) for ln in lines if ln.startswith("| cell | build | corner | 0.3 V"))
    return {(c[0], c[1], c[2], float(head[k].split()[0])): tuple(c[k].split(" / "))
            for _, c in table(lines, "| cell | build | corner | 0.3 V") for k in range(3, len(c))}


def test_another_corners_or_supplys_figure_is_caught():
    """Each worst-node, per-run and README worst figure replaced by the same driver's (and side's) figure of the
    per-run table at the two other corners (same supply) and at 0.45 V (same corner). A candidate within the
    figure's tolerance of the bench's is the same figure, no fault (sleep-lean boot_ee above VDD: 162.0 mV at both
    tt and ff 0.5 V); every other one must be caught, and every figure must have two caught."""
    b = bench()
    t = agreeing(b)
    runs = _run_cells(t)
    for f in figs(t, b):
        if not f.label.startswith(("junction.md worst ", "junction.md run ", "README worst ")):
            continue
        cell, build, corner, vdd = f.case.split()
        hits = 0
        for k, v in [(k, float(vdd)) for k in ("tt", "ss", "ff") if k != corner] + [(corner, 0.45)]:
            for s, text in zip(("below", "above"), runs[(cell, build, k, v)]):
                if f.side not in (None, s) or abs(float(text) * 1e-3 - f.got) <= slack(f):
                    continue
                assert caught(put(t, [(f, text)]), b, f.label), (f.label, k, v, text)
                hits += 1
        assert hits >= 2, f.label


def test_another_net_named_is_caught():
    b = bench()
    t = agreeing(b)
    for f in figs(t, b):
        if not f.label.startswith("junction.md worst "):
            continue
        other = next(n for n, w in sorted(b["cases"][f.case]["worst"].items())
                     if n != f.net and abs(w[f.side] - f.got) > 3 * slack(f))
        lines = t["report"].splitlines()
        lines[f.line] = lines[f.line].replace(f"({f.net}), {f.case.split()[2]}", f"({other}), {f.case.split()[2]}")
        planted = {**t, "report": "\n".join(lines) + "\n"}
        assert planted != t
        assert caught(planted, b, f.label.replace(f"({f.net})", f"({other})")), (f.label, other)


def test_the_limits_corners_and_junctions_swapped_are_caught():
    b = bench()
    t = agreeing(b)
    fs = {f.label: f for f in figs(t, b)}
    bias = {(k, j): fs[f"junction.md limit bias {k} {j}"] for k in ("tt", "ff") for j in "np"}
    for a, c in ((("tt", "n"), ("ff", "n")), (("tt", "p"), ("ff", "p")), (("tt", "n"), ("tt", "p")),
                 (("ff", "n"), ("ff", "p"))):
        swapped = put(t, [(bias[a], bias[c].text), (bias[c], bias[a].text)])
        assert caught(swapped, b, bias[a].label) and caught(swapped, b, bias[c].label), (a, c)
    for k in ("tt", "ff"):  # another corner's on-current
        other = fs[f"junction.md limit on_current {'ff' if k == 'tt' else 'tt'}"].text
        assert caught(put(t, [(fs[f"junction.md limit on_current {k}"], other)]), b, f"junction.md limit on_current {k}")
    for wrong in (bias[("tt", "n")].text, bias[("ff", "n")].text):  # the README's limit: tt's, or the n+ junction's
        assert caught(put(t, [(fs["README limit"], wrong)]), b, "README limit")


def test_tolerances_pass_just_inside_and_fail_just_outside():
    """The spec's tolerances (1 mV, currents 1 %; geometry exact) plus each figure's printed rounding."""
    b = bench()
    lim = spec_check.load()["limit"]
    tol_mv, tol_rel = lim["junction_mv_tol"]["value"], lim["junction_rel_tol"]["value"]
    fs = {f.label: f for f in figs(texts(), b)}
    kinds = [next(f for f in fs.values() if f.label.startswith("junction.md worst boot_ee fast below")),
             fs["junction.md limit on_current ff"], fs["junction.md limit area n"]]  # mV, relative, geometry
    for f in kinds:
        s = (tol_mv if f.unit == 1e-3 else tol_rel * abs(f.got) if f.rel else 0) + f.rounding
        for sign in (1, -1):
            inside = dataclasses.replace(f, text=repr((f.got + sign * 0.98 * s) / f.unit))
            outside = dataclasses.replace(f, text=repr((f.got + sign * 1.02 * s) / f.unit))
            assert inside.problem() is None, (f.label, sign)
            assert outside.problem(), (f.label, sign)
    assert dataclasses.replace(kinds[0], got=None).problem()
