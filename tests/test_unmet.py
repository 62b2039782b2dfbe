"""The one list of unmet figures (unmet.toml): the main job's recorded checks agree with it both ways, planted
disagreements are caught, a broken list is a message naming its row, and `make release` refuses while it has rows."""
import subprocess
from pathlib import Path

import pytest

from ulvbootlabs import ROOT, cli, unmet

FIELDS = dict(what="w", cell="c", build="fast", corner="tt 25C 0.45V", measured="m", target="t", issue=14)


def _rec(**checks):
    return {"build": {"subjects": ["ulvb_fast__x", "ulvb_fast__y"], "checks": checks}}


def _row(check):
    return unmet.Row(check=check, **FIELDS)


def test_recorded_checks_agree_with_the_list():
    """Every check that failed in the main job (`make all`/`make test` before pytest) is a row; every row's check
    ran and still fails; every stage recorded."""
    rec = unmet.load()
    assert set(rec) == set(unmet.STAGES), f"stages recorded: {sorted(rec)}; run `make all` first (make test does)"
    listed = unmet.rows()
    assert unmet.reconcile(rec, listed) == ([], [])
    assert unmet.unjudged(rec, listed) == []


def test_unlisted_failure_is_caught():
    got = unmet.reconcile(_rec(**{"build: ulvb_fast__x: lvs": (False, "no match")}), [])
    assert len(got[0]) == 1 and "build: ulvb_fast__x: lvs" in got[0][0] and got[1] == []


def test_listed_failure_is_held():
    cid = "build: ulvb_fast__x: static dc tt 25C 0.45V"
    assert unmet.reconcile(_rec(**{cid: (False, "Y = 441 mV")}), [_row(cid)]) == ([], [])


def test_row_whose_check_passes_now_is_caught():
    cid = "build: ulvb_fast__x: static dc tt 25C 0.45V"
    got = unmet.reconcile(_rec(**{cid: (True, "ok")}), [_row(cid)])
    assert got[0] == [] and len(got[1]) == 1 and "passes now" in got[1][0]


def test_row_whose_check_is_gone_is_caught():
    got = unmet.reconcile(_rec(), [_row("build: ulvb_fast__x: renamed check")])
    assert len(got[1]) == 1 and "no such check" in got[1][0]


def test_row_of_a_subject_not_run_is_left_to_its_run():
    row = _row("build: ulvb_fast__z: lvs")
    assert unmet.reconcile(_rec(), [row]) == ([], []) and unmet.unjudged(_rec(), [row]) == [row.check]


@pytest.mark.parametrize("text,want", [
    ('[[row]]\ncheck = "build: a: b"\n', "row 1: missing what"),
    ("[[row]]\n" + "".join(f'{k} = "x"\n' for k in unmet.FIELDS if k != "issue") + "issue = 14\n",
     "row 1: check 'x' is not"),
    ("[[row]]\n" + "".join(f'{k} = "build: a: b"\n' for k in unmet.FIELDS if k != "issue") + "issue = 14\n" +
     "[[row]]\n" + "".join(f'{k} = "build: a: b"\n' for k in unmet.FIELDS if k != "issue") + "issue = 14\n",
     "row 2: check 'build: a: b' is listed twice"),
    ("[[row]]\n" + "".join(f'{k} = "build: a: b"\n' for k in unmet.FIELDS if k != "issue") + 'issue = "14"\n',
     "row 1: every field"),
    ("[[row]\n", "not valid TOML"),
    ("[rows]\n", "unknown table"),
])
def test_broken_list_is_a_message_naming_file_and_row(tmp_path, text, want):
    f = tmp_path / "unmet.toml"
    f.write_text(text)
    with pytest.raises(unmet.ListError) as e:
        unmet.rows(f)
    assert str(e.value).startswith(str(f)) and want in str(e.value), str(e.value)


ONE_ROW = Path(__file__).parent / "cases" / "unmet_one_row.toml"


def test_release_refuses_while_the_list_has_rows(tmp_path, monkeypatch, capsys):
    """A planted list with one row refuses the release; an empty list allows it (whatever unmet.toml holds today)."""
    monkeypatch.setattr(unmet, "LIST", unmet.LIST)  # restored after the test: --list rebinds it
    assert len(unmet.rows(ONE_ROW)) == 1
    assert cli.main(["unmet", "--release", "--list", str(ONE_ROW)]) == 1
    assert "release refused" in capsys.readouterr().out
    empty = tmp_path / "unmet.toml"
    empty.write_text("# nothing unmet\n")
    assert cli.main(["unmet", "--release", "--list", str(empty)]) == 0


def test_make_release_refuses_a_list_with_a_row():
    p = subprocess.run(["make", "-s", "release", f"UNMET_LIST={ONE_ROW}"], cwd=ROOT, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode != 0 and "release refused" in p.stdout + p.stderr, p.stdout + p.stderr


# ---- the README's summary of the list ----------------------------------------------------------------------------
def _summary(checks, n=None):
    return ("intro\n" + f"Today it holds {len(checks) if n is None else n} rows, one per check:\n"
            + "".join(f"- `{c}` (what)\n" for c in checks) + "\nnext paragraph\n")


def test_readme_summary_names_every_row_of_the_list():
    bad = unmet.readme_faults((ROOT / "README.md").read_text(), unmet.rows())
    assert bad == [], "\n".join(bad)


def test_readme_summary_planted_faults_are_caught():
    listed = [_row("build: ulvb_fast__x: lvs"), _row("views: ulvb_fast__y: depth"), _row("brief: z: shown")]
    ids = [r.check for r in listed]
    assert unmet.readme_faults(_summary(ids), listed) == []
    # a row left out, a row that is no longer in the list, a count that is off by one, a row twice, no sentence
    assert any("leaves out its row 'views: ulvb_fast__y: depth'" in f
               for f in unmet.readme_faults(_summary([ids[0], ids[2]], 3), listed))
    assert any("names 'build: gone: row', which is no row" in f
               for f in unmet.readme_faults(_summary(ids + ["build: gone: row"], 3), listed))
    assert unmet.readme_faults(_summary(ids, 4), listed) == [
        "README: says the list holds 4 rows; unmet.toml holds 3"]
    assert any("twice" in f for f in unmet.readme_faults(_summary(ids + [ids[1]], 3), listed))
    assert unmet.readme_faults("no summary here", listed)[0].startswith("README: no sentence")
