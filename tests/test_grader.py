"""The lab grader: reference and stub scores, planted faults that must fail exactly their check, broken
submissions that must give messages (never a traceback), and the pieces the checks stand on."""
import json
import shutil
from pathlib import Path

import pytest

from ulvbootlabs import cli, flow
from ulvbootlabs.cells import CELLS
from ulvbootlabs.grader import checks, ladder, spice, tasks
from ulvbootlabs.grader.checks import grade
from ulvbootlabs.grader.labs import LABS, score
from ulvbootlabs.verify.tools import SafetyNetTimeout
from ulvbootlabs.views.datasheet import KIT_SPICE

DRC = ("drc_magic", "drc_klayout")


def lost(items, check):
    return [i for i in items if i.check == check and not i.ok]


def kept(items, check):
    return [i for i in items if i.check == check and i.ok]


def edit_grid(folder: Path, name: str, section: str, cells: dict) -> None:
    """Set stick symbols by (row, column) in one section ('fast', 'sleep-lean', 'fast:met1', ...);
    row 0 is the bottom grid line, column 1 the first character (docs/stick-format.md)."""
    f = folder / f"{name}.stick"
    lines = f.read_text().split("\n")
    start = lines.index(f"[{section}]") + 1
    if not section.endswith(":met1"):
        while not lines[start - 1].startswith("sites"):
            start += 1
    for (row, col), ch in cells.items():
        k = start + 14 - row
        assert lines[k][col - 1] != ch, f"{section} ({row}, {col}) is already {ch!r}"
        lines[k] = lines[k][:col - 1] + ch + lines[k][col:]
    f.write_text("\n".join(lines))


def copy(tmp_path: Path, cell: str) -> Path:
    dst = tmp_path / cell
    shutil.copytree(CELLS / cell, dst)
    return dst


def graded(tmp_path, lab, folder, builds=None):
    text, items, lb, sub = grade(lab, folder, jobs=2, builds=builds, base=tmp_path / "grade", log=lambda m: None)
    return text, items, score(lb, items)


# ------------------------------------------------------------------------------------------ references, stubs
REFERENCES = [(lab, part) for lab in ("lab1", "lab2", "lab3", "lab4")
              for part in json.loads((LABS / lab / "rubric.json").read_text())["parts"]]


SIDE = {"neg": "vp", "pos": "vn"}  # the rubric's boosted sides -> the independent bench's
# The grader's depth figures against the independent bench (libcheck/boost_depth.py, the same definitions on its own
# decks): (relative, absolute) tolerance of each. Measured on the four drivers: peaks within 0.2 mV, VDD*Cb/(Cb+Cpar)
# within 0.3 %, Cb within 0.6 %, Cpar within 1 %, charge balance within 0.2 mV but fast boot_ee's vp (0.85 mV: the
# bench's own early and late joins differ by 0.63 mV there, its `spread`, which the balance's tolerance adds). Each
# is tight enough for a factor of 2, the two sides swapped (their Cb differ by 28 % or more), or the charge
# balance given for VDD*Cb/(Cb+Cpar).
DEPTH_TOL = {"peak": (0.0, 0.5e-3), "balance": (0.0, 0.5e-3), "cb": (0.02, 0.0), "cpar": (0.03, 0.0),
             "textbook": (0.02, 0.0)}


def _bench_depth() -> dict:
    from ulvbootlabs.libcheck import boost_depth as D
    if not D.OUT.exists():
        pytest.fail(f"no {D.OUT}: run the independent bench first ({D.CMD})")
    return json.loads(D.OUT.read_text())


def depth_against_bench(items, part: str, bench: dict) -> list[str]:
    """Every depth item of a driver's grade against the independent bench's figures and verdict: what disagrees."""
    from ulvbootlabs.libcheck import boost_depth as D
    bad = []
    verdict = D.verdicts(bench)
    for i in [i for i in items if i.check == "depth"]:
        build, corner, side = i.label.split()
        r = bench["runs"][f"{part} {build}"][SIDE[side]]
        got = {"peak": abs(i.data["peak"] - i.data["rail"]), "balance": abs(i.data["balance"] - i.data["rail"]),
               "cb": i.data["cb"], "cpar": i.data["cpar"], "textbook": i.data["textbook"]}
        want = {"peak": r["xm"], "balance": r["xe"], "cb": r["cb"], "cpar": r["cpar"], "textbook": r["naive"]}
        for k, (rel, ab) in DEPTH_TOL.items():
            if k == "balance":
                ab += abs(r["expected_late"] - r["expected"])
            if abs(got[k] - want[k]) > rel * abs(want[k]) + ab:
                bad.append(f"{i.label} {k}: grader {got[k]:.4g}, bench {want[k]:.4g}")
        if i.ok != verdict[(part, build, SIDE[side])][0]:
            bad.append(f"{i.label}: grader {'passes' if i.ok else 'fails'} the depth mark, the bench does not")
    return bad


@pytest.mark.parametrize("lab,part", REFERENCES, ids=[f"{lab}-{part}" for lab, part in REFERENCES])
def test_reference_scores_full_marks_except_the_unmet_depth(tmp_path, lab, part):
    """Each lab's reference cell (both builds) gets every point of DRC, LVS, swing, hold and leakage (Lab 3's hold is
    reported without points: the conventional driver is expected to decay). The drivers' depth is judged by the
    statement's mark, VDD*Cb/(Cb+Cpar) within 10 %: each depth item agrees with the independent bench (figures and
    verdict), and every one lost stands in unmet.toml as its views check; nothing else may be lost."""
    from ulvbootlabs import unmet
    from ulvbootlabs.libcheck import boost_depth as D
    from ulvbootlabs.tech import BUILDS
    text, items, sc = graded(tmp_path, lab, CELLS / part)
    assert items and not [i for i in items if not i.ok and sc[i.check][1] > 0 and i.check != "depth"], text
    for check, (got, pts, its) in sc.items():
        assert check == "depth" or got == pts, f"{check}: {got} of {pts}\n{text}"
    if lab not in ("lab3", "lab4"):
        assert "depth" not in sc or not kept(items, "depth") and not lost(items, "depth")
        return
    assert len(items_of(items, "depth")) == 4, text  # two builds x two boosted sides
    assert depth_against_bench(items, part, _bench_depth()) == [], text
    listed = {r.check for r in unmet.rows()}
    for i in lost(items, "depth"):
        build, _, side = i.label.split()
        check = unmet.check_id("views", f"{BUILDS[build]['lib']}__{part}", D.check_name(part, SIDE[side]))
        assert check in listed, f"{i.label} misses the depth mark and is not a row of unmet.toml ({check})\n{text}"


def items_of(items, check):
    return [i for i in items if i.check == check]


@pytest.mark.parametrize("lab_key", ["lab3", "lab4"])
@pytest.mark.parametrize("deep", [False, True], ids=["too-shallow", "too-deep"])
@pytest.mark.parametrize("side", ["neg", "pos"], ids=["below-ground", "above-vdd"])
def test_depth_mark_is_the_statements_both_ways(lab_key, side, deep):
    """The grader's depth verdict (with the lab's own rubric mark) on each boosted side of a side whose
    VDD*Cb/(Cb+Cpar) is 200 mV: an excursion just inside the spec's depth limit (tech/spec.toml, the statement's
    10 %) passes and one just past fails, short of it and beyond it, for the node boosted below ground and the
    one boosted above VDD; the charge-balance level (here equal to the peak) plays no part."""
    import spec_check
    from ulvbootlabs.grader.boost import rail_of
    from ulvbootlabs.grader.labs import lab
    from ulvbootlabs.tech import VDD
    lb = lab(lab_key)
    spec = lb.boost[side]
    rail = rail_of(spec)
    limit = spec_check.load()["limit"]["depth_within"]
    cb, cpar = 20e-15, 25e-15
    xt = VDD * cb / (cb + cpar)
    for off, ok in zip(spec_check.side_cases(limit), (True, False)):
        x = xt * (1 + off if deep else 1 - off)
        peak = rail - x if rail == 0.0 else rail + x
        e = {"v": peak, "cb_eff": cb, "cpar": cpar, "textbook": xt}
        got, why, data = checks.depth_verdict(lb, spec["probe"], peak, rail, e)
        assert got == ok, why
        assert data["error"] == pytest.approx(off, rel=1e-9)
        assert f"VDD*Cb/(Cb+Cpar) = {xt * 1000:.1f} mV" in why


def test_depth_figures_against_the_bench_catch_planted_faults():
    """The comparison of the grader's depth items with the bench catches a factor of 2 on any figure, the two sides
    swapped, the charge balance given for VDD*Cb/(Cb+Cpar), and a verdict the bench does not share."""
    from ulvbootlabs.grader.labs import Item, lab
    from ulvbootlabs.tech import VDD
    bench = _bench_depth()

    def item(build, side, r, **over):
        d = {"peak": -r["xm"] if side == "neg" else VDD + r["xm"], "rail": 0.0 if side == "neg" else VDD,
             "balance": -r["xe"] if side == "neg" else VDD + r["xe"], "cb": r["cb"], "cpar": r["cpar"],
             "textbook": r["naive"]}
        d.update(over)
        return Item("depth", f"{build} tt {side}", lb.passes("depth__error", r["error"]), "", d)

    for part, lb in (("boot_conv", lab("lab3")), ("boot_ee", lab("lab4"))):
        for build in ("fast", "sleep-lean"):
            rs = {s: bench["runs"][f"{part} {build}"][SIDE[s]] for s in SIDE}
            good = [item(build, s, rs[s]) for s in SIDE]
            assert depth_against_bench(good, part, bench) == []
            for s in SIDE:
                for k in ("cb", "cpar", "textbook"):
                    for f in (2.0, 0.5):
                        bad = [item(build, s, rs[s], **{k: good[list(SIDE).index(s)].data[k] * f})]
                        assert depth_against_bench(bad, part, bench), (part, build, s, k, f)
                r = rs[s]
                for k in ("peak", "balance"):
                    for f in (2.0, 0.5):
                        x = r["xm" if k == "peak" else "xe"] * f
                        bad = [item(build, s, r, **{k: -x if s == "neg" else VDD + x})]
                        assert depth_against_bench(bad, part, bench), (part, build, s, k, f)
                assert depth_against_bench([item(build, s, r, textbook=r["xe"])], part, bench)
                flipped = Item("depth", f"{build} tt {s}", not lb.passes("depth__error", r["error"]), "",
                               item(build, s, r).data)
                assert depth_against_bench([flipped], part, bench)
            swapped = [Item("depth", f"{build} tt {o}", i.ok, "", i.data) for i, o in zip(good, ("pos", "neg"))]
            assert depth_against_bench(swapped, part, bench), (part, build)


@pytest.mark.parametrize("lab_key", ["lab1", "lab2", "lab3", "lab4"])
def test_drc_and_lvs_verdicts_are_the_rubrics_marks(lab_key):
    """Each DRC deck's error count against the rubric's drc_<deck>__errors, through the grader's verdict: the spec's
    limit (tech/spec.toml) just inside passes and one past fails; a deck that did not run fails whatever its count;
    netgen's match counts 1 and passes the rubric's lvs__match, no match counts 0 and fails. A rubric edited to
    allow 2 errors (the planted edit) lets 2 pass and fails 3: the mark is the rubric's."""
    import dataclasses

    import spec_check
    from ulvbootlabs.grader.labs import lab
    lb = lab(lab_key)
    limits = spec_check.load()["limit"]
    inside, past = spec_check.side_cases(limits["grader_drc_errors"])
    for c in DRC:
        assert checks.drc_verdict(lb, c, int(inside)) and not checks.drc_verdict(lb, c, int(past))
        assert not checks.drc_verdict(lb, c, 0, "KLayout wrote no report")
        assert not checks.drc_verdict(lb, c, -1)
        edited = dataclasses.replace(lb, metrics={**lb.metrics, f"{c}__errors": {"value": 2, "compare": "<="}})
        assert checks.drc_verdict(edited, c, 2) and not checks.drc_verdict(edited, c, 3)
    inside, past = spec_check.side_cases(limits["grader_lvs_match"])
    assert checks.lvs_verdict(lb, bool(inside)) and not checks.lvs_verdict(lb, bool(past))


def _planted_draw(cell, build, base):
    return tasks.Out(True, "drawn (planted: no Magic)", {"width": 1.0, "tap": ("tap", 1.0)})


def _planted_drc(cell, build, base, width, tap):
    return tasks.Out(True, "", {s: {"count": 1, "error": "", "summary": f"{s}: 1 errors: 1 x planted"}
                                for s in ("magic_drc", "klayout_drc")})


def _planted_extract(cell, schematic, build, base, nodes, part):
    return tasks.Out(True, "", {"lvs": (False, "lvs: planted mismatch"), "writer": "planted", "rc": None,
                                "pex": None})


def test_grade_scores_drc_and_lvs_by_the_rubric(tmp_path, monkeypatch):
    """grade() scores the DRC and LVS items through the rubric's marks. Planted (the grade's workers fork): one
    error in each deck and no LVS match. Lab 1's rubric loses all three items; a copy of it whose marks allow one
    error per deck and no match keeps them, with the same results."""
    from ulvbootlabs.grader import labs
    monkeypatch.setattr(tasks, "draw", _planted_draw)
    monkeypatch.setattr(tasks, "drc", _planted_drc)
    monkeypatch.setattr(tasks, "extract", _planted_extract)
    monkeypatch.setattr(checks, "segment", lambda d: ladder.Segment(1000, 0.3, 157.0, 76e-15))

    def judged():
        text, items, _ = graded(tmp_path, "lab1", CELLS / "inv_4", ["fast"])
        got = {i.check: i.ok for i in items if i.check in DRC + ("lvs",)}
        assert set(got) == set(DRC + ("lvs",)), text
        return got, text

    got, text = judged()
    assert not any(got.values()), text
    edited = tmp_path / "labs"
    shutil.copytree(LABS, edited)
    f = edited / "lab1" / "rubric.json"
    rubric = json.loads(f.read_text())
    for c in DRC:
        rubric["metrics"][f"{c}__errors"]["value"] = 1
    rubric["metrics"]["lvs__match"]["value"] = 0
    f.write_text(json.dumps(rubric))
    monkeypatch.setattr(labs, "LABS", edited)
    got, text = judged()
    assert all(got.values()), text


@pytest.mark.parametrize("lab,part", [("lab3", "boot_conv"), ("lab4", "boot_ee")])
def test_driver_stub_places_the_reference_devices(lab, part):
    """The driver stubs hold the reference's devices, contacts and li1 (only the met1 is left to draw): a student
    who completes the routes can reach full marks, so the stubs follow every resize of the reference."""
    from ulvbootlabs.stick.parse import parse
    stub, ref = parse(LABS / lab / "stub" / "stub.stick"), parse(CELLS / part / f"{part}.stick")
    assert stub.grids == ref.grids and stub.sites_by == ref.sites_by
    assert stub.pins_by == ref.pins_by


def test_lab1_stub_scores_low_with_reasons(tmp_path):
    text, items, sc = graded(tmp_path, "lab1", LABS / "lab1" / "stub")
    total = sum(g for g, _, _ in sc.values())
    assert total <= 30, text
    assert lost(items, "lvs") and lost(items, "swing")
    assert all(i.why for i in items if not i.ok)
    # the stub's lone li1 piece: the grader's DRC checks fail it in both decks (their planted fault)
    assert any("li.6" in i.why for i in lost(items, "drc_magic"))
    assert any("li.6" in i.why for i in lost(items, "drc_klayout"))
    assert "Score lab1:" in text


# ------------------------------------------------------------------------------------------ planted faults
def test_cut_node_from_capacitor_to_output_gate_fails_swing(tmp_path):
    """Lab 4: cut vneg1's met1 between the coupling capacitor CNEG (and MN5) and the switches MN4/MN6 that join
    it to the MP1 gate vp: vp is never boosted, the output never rises."""
    d = copy(tmp_path, "boot_ee")
    edit_grid(d, "boot_ee", "fast:met1", {(2, c): "." for c in range(38, 42)})
    text, items, sc = graded(tmp_path, "lab4", d, ["fast"])
    assert all(i.ok for c in DRC for i in items if i.check == c), text
    assert {i.label for i in lost(items, "swing")} == {"fast tt", "fast ss"}, text
    assert "fast tt neg" in {i.label for i in lost(items, "depth")}  # the depth check's planted fault too
    assert not lost(items, "leakage")


def test_conventional_leakage_path_fails_hold(tmp_path):
    """Lab 4: MN5's gate moved from vneg2 to x (the conventional precharge of boot_conv's MN4): while vp is
    boosted, MN5 sees Vgs ~ |vneg1| and recharges it. The output still switches; the boost is not held."""
    d = copy(tmp_path, "boot_ee")
    edit_grid(d, "boot_ee", "fast", {(4, 38): "v", (4, 39): ".", (4, 40): "."})
    edit_grid(d, "boot_ee", "fast:met1", {(r, 38): "m" for r in range(5, 12)})
    text, items, sc = graded(tmp_path, "lab4", d, ["fast"])
    assert all(i.ok for c in DRC + ("swing", "leakage") for i in items if i.check == c), text
    assert "fast tt neg" in {i.label for i in lost(items, "hold")}, text


def test_only_contact_on_capacitor_plate_removed_fails_lvs(tmp_path):
    """Lab 4: the poly contact (and the via above it) joining CNEG's gate plate to x removed: the plate floats."""
    d = copy(tmp_path, "boot_ee")
    edit_grid(d, "boot_ee", "fast", {(6, 8): "|"})
    edit_grid(d, "boot_ee", "fast:met1", {(6, 8): "m"})
    text, items, sc = graded(tmp_path, "lab4", d, ["fast"])
    assert all(i.ok for c in DRC for i in items if i.check == c), text
    assert [i.label for i in lost(items, "lvs")] == ["fast"], text


def test_lvt_pulldown_in_sleep_lean_fails_leakage(tmp_path):
    """Lab 1: the sleep-lean inv_16's four nfet fingers drawn as lvt (`K`): with the input low, the off
    pull-down leaks more than the sleep-lean mark."""
    d = copy(tmp_path, "inv_16")
    edit_grid(d, "inv_16", "sleep-lean", {(r, c): "K" for r in (1, 2) for c in (4, 12, 20, 28)})
    text, items, sc = graded(tmp_path, "lab1", d, ["sleep-lean"])
    assert all(i.ok for c in DRC + ("swing",) for i in items if i.check == c), text
    assert [i.label for i in lost(items, "leakage")] == ["sleep-lean tt A=0"], text


# ------------------------------------------------------------------------------------------ broken submissions
def _broken(tmp_path, kind: str) -> Path:
    d = tmp_path / kind
    d.mkdir()
    if kind != "notoml":
        (d / "cell.toml").write_text('[cell]\npart = "boot_ee"\n' if kind != "badtoml" else "this is = not [toml\n")
    if kind == "garbage":
        (d / "garbage.stick").write_text("hello\x00world\n")
    if kind in ("badtoml", "magic", "badname"):
        shutil.copy(LABS / "lab4" / "stub" / "stub.stick", d / {"badname": "my cell.stick"}.get(kind, "stub.stick"))
    return d


@pytest.fixture
def grade_home(tmp_path, monkeypatch):
    """`ulvbootlabs grade` puts a grade's files under BUILD/grade/...: in the tests, under tmp_path."""
    monkeypatch.setattr(checks, "BUILD", tmp_path / "build")
    return tmp_path / "build"


@pytest.mark.parametrize("kind", ["nostick", "garbage", "badtoml", "badname", "magic"])
def test_broken_submission_gives_zeros_with_messages(tmp_path, grade_home, capsys, monkeypatch, kind):
    d = _broken(tmp_path, kind)
    if kind == "magic":  # a layout Magic cannot save: the paint script stops before `save` (the grade's workers fork)
        monkeypatch.setattr(flow, "paint_tcl", lambda lay, name: f"load {name} -silent\nno_such_command\n")
    # lab1 has two parts: with no readable cell.toml the part cannot be told, and nothing is graded
    lab = "lab1" if kind == "badtoml" else "lab4"
    rc = cli.main(["grade", lab, str(d), "-j", "2"] + (["--build", "fast"] if kind == "magic" else []))
    out = capsys.readouterr()
    assert rc == 1
    assert "Traceback" not in out.out + out.err
    assert f"Score {lab}: 0.0 / 100" in out.out, out.out
    want = {"nostick": "no .stick file", "garbage": "does not parse", "badtoml": "not valid TOML",
            "badname": "the file's name is the cell's name", "magic": "Magic did not save"}[kind]
    assert want in out.out


def test_unknown_lab_is_a_message(grade_home, capsys):
    assert cli.main(["grade", "lab9", str(CELLS / "inv_4")]) == 2
    assert "no lab 'lab9'" in capsys.readouterr().out


def test_bench_that_cannot_run_is_a_message(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad A Y VPWR VGND\nX0 Y A VGND VGND no_such_model w=1 l=0.15\n.ends\n")
    out = tasks.bench(str(bad), "bad", "A", "tt", tmp_path, [1], ladder.Segment(1000, 0.3, 157.0, 76e-15), {},
                      None)
    assert not out.ok and out.msg


def _slow_benches(monkeypatch):
    """The planted fault: benches slower than their safety net. The net at 1 s, and every ladder bench loading the
    kit's whole corner section (~4 s of ngspice start-up, TOOLCHAIN-NOTES section 8) instead of the cut one."""
    monkeypatch.setattr(spice, "SAFETY_NET", 1)
    monkeypatch.setattr(ladder, "header", lambda corner, folder, full=False, **kw: spice.header(corner, folder,
                                                                                               True, **kw))


def test_bench_task_past_its_safety_net_raises(tmp_path, monkeypatch):
    """A bench past its safety net is not a message (a lost mark): tasks.bench raises SafetyNetTimeout naming the
    bench (planted: _slow_benches)."""
    _slow_benches(monkeypatch)
    with pytest.raises(SafetyNetTimeout, match=r"^SAFETY NET: ladder bench ss of sky130_fd_sc_hd__inv_16: "):
        tasks.bench(str(KIT_SPICE), "sky130_fd_sc_hd__inv_16", "~A", "ss", tmp_path, [1],
                    ladder.Segment(1000, 0.3, 157.0, 76e-15), {}, None)


def test_bench_past_its_safety_net_aborts_the_grade_loudly(tmp_path, grade_home, capsys, monkeypatch):
    """`ulvbootlabs grade` with benches slower than their safety net (_slow_benches; the forked workers inherit
    it): a `SAFETY NET:` line naming the bench, exit 3, and no score line (no mark is silently lost)."""
    _slow_benches(monkeypatch)
    rc = cli.main(["grade", "lab1", str(CELLS / "inv_4"), "--build", "fast", "-j", "1"])
    out = capsys.readouterr()
    lines = out.out.splitlines()
    assert rc == 3, out.out
    assert any(ln.startswith("SAFETY NET: ladder bench ") and "ulvb_fast__inv_4" in ln for ln in lines), out.out
    assert "Score" not in out.out and "Traceback" not in out.out + out.err, out.out


# ------------------------------------------------------------------------------------------ what checks stand on
def test_met4_segment_is_extracted_by_magic(tmp_path):
    """R and C of the drawn segment come from Magic; they agree with the kit's tech-LEF met4 numbers
    (0.047 ohm/sq; 8.415 aF/um^2 area and 36.68 aF/um per edge to ground, TOOLCHAIN-NOTES section 8)."""
    seg = ladder.segment(tmp_path / "wire")
    assert (tmp_path / "wire" / "met4_segment.ext").exists()
    r_lef = 0.047 * seg.length_um / seg.width_um
    c_lef = (8.415 * seg.length_um * seg.width_um + 2 * 36.68 * seg.length_um) * 1e-18
    assert abs(seg.r_ohm - r_lef) <= 0.03 * r_lef
    assert abs(seg.c_f - c_lef) <= 0.05 * c_lef


def test_fet_only_model_header_equals_the_full_library(tmp_path):
    seg = ladder.Segment(1000, 0.3, 157.0, 76e-15)
    got = [ladder.run_bench(KIT_SPICE, "sky130_fd_sc_hd__inv_16", "~A", "tt", tmp_path / str(full), [1], seg,
                            full_models=full, phase=20e-6) for full in (False, True)]
    for e in ("rise", "fall"):
        a, b = got[0].delay[1][e], got[1].delay[1][e]
        assert a and b and abs(a - b) <= 1e-6 * b
