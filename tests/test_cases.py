"""The cases the issues name (../shared/cases/c-*, read-only, laid beside the clone in CI too), each run here with
the verdict its README requires. A case that still fails its required verdict is a row of unmet.toml, never a skip.

- c-depth-statement: the statement's depth mark, VDD*Cb/(Cb+Cpar) from the extraction within 10 %, on the lab 3 and
  lab 4 references (both builds, both boosted sides, tt 25 C 0.45 V): required verdict, every side misses it. The
  grader's own verdict on the same references is compared with the bench in tests/test_grader.py
  (test_reference_scores_full_marks_except_the_unmet_depth); here the bench's verdicts, what the views stage recorded
  and the list's rows, whose measured figures must be the bench's.
- c-student-text: a student's stick file is data. A superscript digit and a 4400-digit number for the site count
  each give one line `file:line:column: message` from `ulvbootlabs check-stick` and a non-zero exit; a pin named
  `A[expr{6*7}]` is a stick error on its line, from check-stick and from `ulvbootlabs grade lab1 FOLDER --build
  fast`, and no Tcl script is written with it.
"""
import json
import re
import shutil
import subprocess
import sys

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


# ------------------------------------------------------------------------------------------------ c-student-text
STUDENT = {  # file -> (line, column, words) of the one error line the case requires
    "superscript_digit.stick": (5, 7, "sites: '⁵' is not a whole number"),
    "long_number.stick": (5, 7, "sites: a number of 4400 digits is outside"),
    "pin_name_brackets.stick": (22, 5, "pin name: 'A[expr{6*7}]' is not a plain name"),
}


def one_error_line(rc: int, out: str, err: str, path: str) -> tuple[int, int, str]:
    """The case's verdict on a check-stick run: a non-zero exit, no traceback, and exactly one line
    `path:line:column: message`; returns (line, column, message)."""
    assert rc != 0, f"exit {rc}: bad input must not pass"
    assert "Traceback" not in out + err and err == "", err[-1500:]
    lines = out.splitlines()
    assert len(lines) == 1, f"{len(lines)} lines: {out[:500]!r}"
    m = re.fullmatch(re.escape(path) + r":(\d+):(\d+): (.+)", lines[0])
    assert m, f"not 'file:line:column: message': {lines[0][:300]!r}"
    assert len(lines[0]) < 300, "the message echoes the input at length"
    return int(m.group(1)), int(m.group(2)), m.group(3)


@pytest.mark.parametrize("name", sorted(STUDENT))
def test_c_student_text_check_stick_gives_one_line(name):
    f = case("c-student-text") / name
    assert name in f.parent.joinpath("README.md").read_text()
    p = subprocess.run([sys.executable, "-m", "ulvbootlabs.cli", "check-stick", str(f)], capture_output=True,
                       text=True)
    line, col, msg = one_error_line(p.returncode, p.stdout, p.stderr, str(f))
    want = STUDENT[name]
    assert (line, col) == want[:2] and msg.startswith(want[2]), (line, col, msg)
    assert f.read_text().splitlines()[line - 1].split()[0] in ("sites", "pin")  # the line at fault


@pytest.mark.parametrize("out,err,rc", [
    ("Traceback (most recent call last):\n  ...\nValueError: invalid literal", "", 1),  # the traceback, as it was
    ("{f}:5:7: sites: bad\n{f}:6:1: again", "", 1),  # two lines
    ("{f}: sites: bad", "", 1),  # no line and column
    ("{f}:5:7: sites: bad", "", 0),  # a zero exit
    ("{f}:5:7: sites: " + "9" * 4400, "", 1),  # the number echoed whole
])
def test_c_student_text_verdict_catches_each_fault(out, err, rc):
    f = "x.stick"
    with pytest.raises(AssertionError):
        one_error_line(rc, out.format(f=f), err, f)


def test_c_student_text_grade_rejects_the_pin_name(tmp_path):
    src = case("c-student-text")
    sub = tmp_path / "pin_name_brackets"
    sub.mkdir()
    shutil.copy(src / "pin_name_brackets.stick", sub)
    shutil.copy(src / "pin_name_brackets.cell.toml", sub / "cell.toml")
    p = subprocess.run([sys.executable, "-m", "ulvbootlabs.cli", "grade", "lab1", str(sub), "--build", "fast"],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "Traceback" not in p.stdout + p.stderr and p.stderr == "", p.stderr[-1500:]
    where = f"{sub / 'pin_name_brackets.stick'}:22:5: pin name: 'A[expr{{6*7}}]' is not a plain name"
    assert f"FAIL stick diagram does not parse: {where}" in p.stdout, p.stdout[:2000]
    assert "Magic" not in p.stdout and re.search(r"Score lab1: 0\.0 / \d+", p.stdout), p.stdout[-1500:]
    # the name never reached a Tcl script: the grade stopped before it wrote any
    grade_dir = ROOT / "build" / "grade" / "lab1"
    hits = [f for f in grade_dir.rglob("*.tcl") if "expr{6*7}" in f.read_text(errors="replace")] \
        if grade_dir.exists() else []
    assert hits == [], hits
