"""The map of the brief (tech/brief.toml): every item of the statement of work has a row and every row names an item
(a planted statement with one more item fails), the main job recorded one check per row and a planted row naming a
check no stage records fails it, each kind of evidence fails when it is missing, a broken map is a message naming
its file and row, CI's time limit from both sides, the README names no issue, and no file of the project names a
process or foundry that is not under $PDK_ROOT (tests/kit_names.py; every planted name and figure invented)."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import kit_names
import pytest
import spec_check

from ulvbootlabs import ROOT, brief, cli, statement, tech, unmet

STATEMENT = statement.STATEMENT


def _statement() -> str:
    assert STATEMENT.is_file(), f"the statement of work is not at {STATEMENT} (CI lays shared/ beside the clone)"
    return STATEMENT.read_text(encoding="utf-8")


def unmapped(text: str, rows: list[brief.Row]) -> list[str]:
    covered = {w for r in rows for w in r.where}
    return [k for k in statement.items(text) if k not in covered]


def test_every_statement_item_has_a_map_row():
    assert unmapped(_statement(), brief.rows()) == []


def test_every_row_names_an_item_of_the_statement_or_a_house_rule():
    keys = statement.items(_statement())
    stray = [(r.id, w) for r in brief.rows() for w in r.where if w not in keys and not w.startswith(brief.HOUSE)]
    assert stray == []


def test_statement_structure():
    """What the parser reads off the statement: its six numbered requirements, the four lab bullets, the acceptance
    bullets and planted faults, the CI paragraph's checks and damaged copies, the next-release bullets."""
    keys = statement.items(_statement())
    assert [k for k in keys if re.fullmatch(r"requirement \d+", k)] == [f"requirement {n}" for n in range(1, 7)]
    assert sum(k.startswith("requirement 3, bullet") for k in keys) == 4
    assert sum(k.startswith("requirement 6, bullet") for k in keys) == 3
    assert sum(k.startswith("acceptance, bullet") for k in keys) == 5
    assert sum(k.startswith("acceptance, planted fault") for k in keys) == 3
    assert sum(k.startswith("CI, damaged copy") for k in keys) == 5
    assert sum(re.fullmatch(r"CI, check \d+", k) is not None for k in keys) == 8
    assert "CI, time limit" in keys and not any(k.startswith("unrecognized") for k in keys)


PLANTS = {  # a copy of the statement with one more item -> the key that then has no row
    "acceptance bullet": (r"(- The rise and fall delays[^\n]*\n)", r"\1- A planted acceptance item.\n",
                          ["acceptance, bullet 6"]),
    "planted fault": (r"(  - Removing the only contact[^\n]*\n)", r"\1  - A planted fault that must fail.\n",
                      ["acceptance, planted fault 4"]),
    "next-release bullet": (r"(- A conditional-bootstrap variant\.\n)", r"\1- A planted next-release target.\n",
                            ["requirement 6, bullet 4"]),
    "damaged copy": (r"a Liberty delay halved\)", "a Liberty delay halved, a planted damage)", ["CI, damaged copy 6"]),
    "CI check": (r"(whose merged GDS passes DRC and LVS)", r"\1; a planted check", ["CI, check 9"]),
    "requirement sentence": (r"(5\. Views\. [^\n]*)", r"\1 A planted sentence.", ["requirement 5, sentence 4"]),
    "requirement": (r"(\nKeep the boosted swing)", r"\n7. Planted. A planted requirement.\n\1",
                    ["requirement 7", "requirement 7, sentence 1"]),
    "paragraph": (r"(\nAcceptance:)", r"\nA planted paragraph of its own.\n\1", None),
}


@pytest.mark.parametrize("plant", list(PLANTS))
def test_planted_statement_item_without_a_row_fails(plant):
    pattern, repl, want = PLANTS[plant]
    text = _statement()
    planted, n = re.subn(pattern, repl, text, count=1)
    assert n == 1, f"the plant {plant!r} found no place in the statement"
    got = unmapped(planted, brief.rows())
    if want is None:
        assert len(got) == 1 and got[0].startswith("unrecognized paragraph at line"), got
    else:
        assert got == want


# ------------------------------------------------------------------------------------------ the main job's record
def test_main_job_recorded_one_check_per_row():
    rec = unmet.load().get("brief")
    assert rec, "the brief stage recorded nothing: run `make all` first (make test does)"
    rows = brief.rows()
    assert sorted(rec["subjects"]) == sorted(r.id for r in rows)
    assert sorted(rec["checks"]) == sorted(r.check for r in rows)


def _records(tmp_path: Path) -> Path:
    d = tmp_path / "checks"
    d.mkdir()
    for s in unmet.STAGES:
        f = unmet.RECORDS / f"{s}.json"
        assert s == "brief" or f.exists(), f"{f} is missing: run `make all` first (make test does)"
        if s != "brief":
            shutil.copy(f, d / f.name)
    return d


PLANTED_ROW = """
[[row]]
id = "planted-row"
name = "a planted row naming a check no stage records"
where = ["house rules: planted"]
checks = ["build: ulvb_fast__inv_4: a check no stage records"]
"""


def test_planted_row_naming_an_unrecorded_check_fails_the_main_job(tmp_path, capsys):
    records = _records(tmp_path)
    assert cli.main(["brief", "--records", str(records)]) == 0, capsys.readouterr().out
    planted = tmp_path / "brief.toml"
    planted.write_text(brief.MAP.read_text() + PLANTED_ROW)
    assert cli.main(["brief", "--map", str(planted), "--records", str(records)]) == 1
    out = capsys.readouterr().out
    assert "UNLISTED FAILURE brief: planted-row: shown" in out
    assert "no stage recorded a check 'build: ulvb_fast__inv_4: a check no stage records'" in out
    got = json.loads((records / "brief.json").read_text())["checks"]["brief: planted-row: shown"]
    assert got[0] is False


# ------------------------------------------------------------------------------------- each kind of evidence
def _project(tmp_path: Path, tracked: set[str] | None = None) -> brief.Project:
    (tmp_path / "Makefile").write_text("all: x\nmc: setup\n\t@echo\nVAR := 1\n")
    (tmp_path / "tests").mkdir(exist_ok=True)
    (tmp_path / "tests" / "test_a.py").write_text("def test_here():\n    pass\n\nclass TestC:\n    def test_m(self):\n"
                                                   "        pass\n")
    (tmp_path / "reports").mkdir(exist_ok=True)
    (tmp_path / "reports" / "mc.md").write_text("x\n")
    recorded = {"build: ulvb_fast__a: lvs": (True, "match"), "build: ulvb_lean__a: lvs": (True, "match"),
                "build: ulvb_fast__b: lvs": (False, "no match")}
    return brief.Project(tmp_path, recorded, ["a", "b"], tracked)


def _row(**kw) -> brief.Row:
    return brief.Row(id=kw.pop("id", "r"), name="n", where=("house rules: x",), **kw)


@pytest.mark.parametrize("kw,ok,says", [
    (dict(checks=("build: ulvb_*__a: lvs",)), True, "2 recorded checks"),
    (dict(checks=("build: ulvb_*__{cell}: lvs",)), False, "build: ulvb_fast__b: lvs fails: no match"),
    (dict(checks=("build: ulvb_*__c: lvs",)), False, "no stage recorded a check 'build: ulvb_*__c: lvs'"),
    (dict(tests=("tests/test_a.py::test_here", "tests/test_a.py::TestC::test_m")), True, "test tests/test_a.py"),
    (dict(tests=("tests/test_a.py::test_gone",)), False, "test tests/test_a.py::test_gone does not exist"),
    (dict(tests=("tests/test_none.py::test_here",)), False, "does not exist"),
    (dict(target="mc"), True, "make mc"),
    (dict(target="VAR"), False, "make VAR: the Makefile has no such target"),
    (dict(target="claim-lab"), False, "make claim-lab: the Makefile has no such target"),
    (dict(outputs=("reports/mc.md",)), True, "reports/mc.md"),
    (dict(outputs=("reports/none.md",)), False, "reports/none.md does not exist"),
    (dict(probes=("core-set-size",)), False, "2 cells in cells/ (the core set is 12 to 16)"),
])
def test_each_kind_of_evidence(tmp_path, kw, ok, says):
    got = brief.judge([_row(**kw)], _project(tmp_path))["r"]
    assert got[0] is ok and says in got[1], got


def test_output_on_disk_but_not_committed_fails(tmp_path):
    pr = _project(tmp_path, tracked={"Makefile"})
    assert brief.judge([_row(outputs=("reports/mc.md",))], pr)["r"] == (False, "reports/mc.md is not committed")
    pr.tracked = {"reports/mc.md"}
    assert brief.judge([_row(outputs=("reports/mc.md",))], pr)["r"][0]


def test_a_row_with_a_part_not_shown_is_not_shown(tmp_path):
    rows = [_row(id="whole", parts=("good", "bad")), _row(id="good", target="mc"), _row(id="bad", target="nope")]
    got = brief.judge(rows, _project(tmp_path))
    assert got["good"][0] and not got["bad"][0]
    assert got["whole"] == (False, "row bad is not shown")
    rows[2] = _row(id="bad", target="all")
    assert brief.judge(rows, _project(tmp_path))["whole"][0]


def test_core_set_size_from_both_sides(tmp_path):
    limits = spec_check.load()["limit"]
    lo, hi = int(limits["core_set_min"]["value"]), int(limits["core_set_max"]["value"])  # the spec's: 12 and 16
    for n, ok in ((lo - 1, False), (lo, True), (hi, True), (hi + 1, False)):
        pr = brief.Project(tmp_path, {}, [f"c{i}" for i in range(n)], None)
        assert brief.PROBES["core-set-size"](pr)[0] is ok, n


def test_no_eval_probe_reads_the_source(tmp_path):
    src = tmp_path / "src" / "ulvbootlabs"
    src.mkdir(parents=True)
    (src / "a.py").write_text("x = 1\nliteral = 'eval(x)'\n")
    pr = brief.Project(tmp_path, {}, [], None)
    assert brief.PROBES["no-eval"](pr) == (True, "no eval or exec in src")
    (src / "b.py").write_text("y = eval('1')\n")
    assert brief.PROBES["no-eval"](pr) == (False, "1 eval/exec call(s) at src/ulvbootlabs/b.py:1")


ROW = 'id = "r"\nname = "n"\nwhere = ["house rules: x"]\n'


@pytest.mark.parametrize("text,want", [
    ("[[row]\n", "not valid TOML"),
    ("[rows]\n", "unknown table"),
    ('[[row]]\nid = "r"\n', "row 1: missing name, where"),
    (f"[[row]]\n{ROW}", "row 1 (r): names nothing that shows it"),
    (f'[[row]]\n{ROW}target = "mc"\nextra = 1\n', "row 1: unknown extra"),
    ('[[row]]\nid = "Bad Id"\nname = "n"\nwhere = ["x"]\ntarget = "mc"\n', "row 1: id 'Bad Id' is not"),
    (f'[[row]]\n{ROW}tests = ["test_a.py::test_x"]\n', "row 1 (r): test 'test_a.py::test_x' is not"),
    (f'[[row]]\n{ROW}outputs = ["../x"]\n', "row 1 (r): output '../x' is not a path inside"),
    (f'[[row]]\n{ROW}probes = ["nope"]\n', "row 1 (r): probe 'nope' is unknown"),
    (f'[[row]]\n{ROW}checks = "build: *: lvs"\n', "row 1 (r): checks is a list"),
    (f'[[row]]\n{ROW}target = "mc"\n[[row]]\n{ROW}target = "mc"\n', "row 2: id 'r' is used twice"),
    (f'[[row]]\n{ROW}parts = ["q"]\n', "row 1 (r): part 'q' is no row"),
    (f'[[row]]\n{ROW}parts = ["s"]\n[[row]]\nid = "s"\nname = "n"\nwhere = ["x"]\nparts = ["r"]\n',
     "parts run in a circle: r -> s -> r"),
])
def test_broken_map_is_a_message_naming_file_and_row(tmp_path, text, want):
    f = tmp_path / "brief.toml"
    f.write_text(text)
    with pytest.raises(brief.MapError) as e:
        brief.rows(f)
    assert str(e.value).startswith(str(f)) and want in str(e.value), str(e.value)


def test_broken_map_fails_the_stage_with_its_message(tmp_path, capsys):
    f = tmp_path / "brief.toml"
    f.write_text("[[row]\n")
    assert cli.main(["brief", "--map", str(f), "--records", str(tmp_path)]) == 2
    assert "not valid TOML" in capsys.readouterr().out


# -------------------------------------------------------------------------------------------------- CI's time
def test_ci_time_limit_from_both_sides(capsys):
    minutes = spec_check.load()["limit"]["ci_minutes"]["value"]  # the spec's: 60
    limit = int(minutes * 60)
    assert brief.ci_time(limit)[0] and not brief.ci_time(limit + 1)[0]
    assert cli.main(["ci-time", str(limit)]) == 0
    assert cli.main(["ci-time", str(limit + 1)]) == 1
    assert f"PAST the statement's {minutes:g} min" in capsys.readouterr().out
    assert "ci-time" in (ROOT / ".ci" / "run").read_text()


# ----------------------------------------------------------------------------------------------------- the docs
def issue_mentions(text: str) -> list[str]:
    return re.findall(r"\bissues? #?\d+|\bat [0-9a-f]{7,40}\b", text, re.I)


def test_readme_names_no_issue():
    assert issue_mentions((ROOT / "README.md").read_text()) == []
    assert issue_mentions("What changed (issue 14)\nthe cells at 96011ea\n") == ["issue 14", "at 96011ea"]


# Names of processes and foundries (tests/kit_names.py). Every planted name and figure below is invented; the
# templates put them in context only when a test runs, so this file names none.
INVENTED = ["nokit", "Zorvane", "qellix", "Qellix-Semi", "QX90LP"]
FIGURES = ["37", "91", "4.5"]
NAME_FORMS = ["the {x} kit", "the {x} PDK", "{x}'s foundry", "a {x} MPW shuttle", "fabricated at {x}",
              "taped out on {x}", 'pdk = "{x}"', "PDK={x}", "kit: '{x}'", "a kit named {x}", "$PDK_ROOT/{x}/libs.tech",
              "/opt/pdk/{x}"]
PROPER_FORMS = ["a {x} CMOS run", "made at {x}", "{x} FinFET"]
FIGURE_FORMS = ["the paper's {n} nm test chip", "a {n}nm run", "the {n}-nm node", "{n} nanometer", "a {n} um CMOS process",
                "a {n} micron technology", "{n} um SOI"]


def test_no_file_of_the_project_names_a_process_not_under_the_kit_root():
    found = kit_names.scan()
    assert found == {}, "\n".join(f"{f}:{x.line}: {x.text!r} ({x.why})" for f, hits in found.items() for x in hits)
    assert len(kit_names.project_files()) > 250


@pytest.mark.parametrize("form", NAME_FORMS + PROPER_FORMS)
@pytest.mark.parametrize("name", INVENTED)
def test_an_invented_name_in_context_is_found(form, name):
    if form in PROPER_FORMS and name.islower():
        name = name.capitalize()
    text = "first line\n" + form.format(x=name) + "\n"
    got = kit_names.names(text, made_up=())
    assert [x.line for x in got] == [2] * len(got) and name in {x.text for x in got}, got
    if name == "nokit":  # the brief's made-up name stands in a scan of the project, and only it
        assert kit_names.names(text) == []


@pytest.mark.parametrize("form", FIGURE_FORMS)
@pytest.mark.parametrize("n", FIGURES)
def test_an_invented_node_is_found(form, n):
    got = kit_names.names(form.format(n=n))
    assert len(got) == 1 and got[0].text.startswith(n) and got[0].why == "a process by its node", got


def test_digests_find_a_bare_name_without_naming_it():
    """A bare name in no context is found through its digest: planted with the digest of an invented name, in
    each form the digest layer reads (the word, without its hyphen, its leading letters, two words joined)."""
    extra = frozenset({kit_names.digest("zorvane")})
    for text in ("as Zorvane does", "Zor-vane", "zorvane28hp", "Zorvane Semi", "zor vane"):
        assert [x.text for x in kit_names.names(text, extra_digests=extra)] == ["zorvane"], text
        assert kit_names.names(text) == [], text
    here = kit_names.here()
    assert not {kit_names.digest(n) for n in here.names} & kit_names.DIGESTS and len(kit_names.DIGESTS) > 50


@pytest.mark.parametrize("text", [
    "the sky130A kit", "SkyWater's 130 nm process (0.13 um CMOS)", "$PDK_ROOT/sky130A/libs.tech", 'PDK = "sky130A"',
    "the paper's test chip", "the kit's own models", "a 1.2 um wire", "the 1 nm grid", "a static CMOS gate",
    "from ulvbootlabs import kit", "a fresh Magic run", "a wrong kit stops with the word nokit", "pdk = 'nokit'",
    "SKY130 process", "the sky130_fd_sc_hd cells"])
def test_what_is_here_is_not_found(text):
    assert kit_names.here().names >= {"sky130a", "sky130", "skywater"} and 130.0 in kit_names.here().nodes_nm
    assert kit_names.names(text) == []


def test_every_folder_under_the_kit_root_may_be_named():
    entries = sorted(p.name for p in tech.PDK_ROOT.iterdir())
    assert "sky130A" in entries
    assert {e: kit_names.names(f"the {e} kit, {e}'s PDK, $PDK_ROOT/{e}") for e in entries} == {e: [] for e in entries}


def test_a_planted_file_fails_the_scan(tmp_path):
    """A project (a git folder) with a tracked file and an untracked one, each naming an invented kit or node: the
    scan exits 1 and names each file and line; with the names taken out it passes."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / ".gitignore").write_text("build/\n")
    (tmp_path / "README.md").write_text("# A library\nbuilt for " + NAME_FORMS[0].format(x="qellix") + "\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "README.md", ".gitignore"], check=True)
    (tmp_path / "notes.txt").write_text("ok\n\nthe paper's " + FIGURES[0] + " nm chip\n")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "log.txt").write_text(NAME_FORMS[1].format(x="Zorvane") + "\n")  # ignored: not the project's
    run = [sys.executable, str(ROOT / "tests" / "kit_names.py"), str(tmp_path)]
    p = subprocess.run(run, capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert p.stdout.splitlines() == [
        "README.md:2: 'qellix': a name before 'kit', not under $PDK_ROOT",
        f"notes.txt:3: '{FIGURES[0]} nm chip': a process by its node, not under $PDK_ROOT"], p.stdout
    (tmp_path / "README.md").write_text("# A library\nbuilt for the sky130A kit\n")
    (tmp_path / "notes.txt").write_text("ok\n")
    p = subprocess.run(run, capture_output=True, text=True)
    assert p.returncode == 0 and "names a process" in p.stdout and "(3 files)" in p.stdout, p.stdout + p.stderr


def test_make_has_the_brief_stage_and_runs_it_in_all_and_test():
    p = subprocess.run(["make", "-n", "all", "test"], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.stdout.count("ulvbootlabs brief") == 2, p.stdout
