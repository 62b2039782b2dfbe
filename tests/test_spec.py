"""The one spec file (tech/spec.toml) against everything that uses its values: every limit, condition and flow
setting equals each place the code and the checks' data files hold it; the README states each; every constant of
the package named as a limit, every rubric mark and every number of a cell's [check] is in it; every limit has a
case just inside and just past each of its sides, run on the code's own check (tests/probes_*.py); the block's
flow (STA scripts the last run wrote, its parasitic corner, derate, load and the Liberty limits) reads the spec's
settings. Planted: a limit loosened in the code (the copy of the project with STATIC_WITHIN = 0.45), in a rubric,
a cell.toml, the spec alone, a new limit constant not in the spec, a flipped rubric comparison, a probe missing."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import spec_check as S
from ulvbootlabs import BUILD, ROOT
from ulvbootlabs.tech import BUILDS, CORNERS

SPEC = S.load()


def test_the_spec_file_is_well_formed():
    assert S.form_problems(SPEC) == []
    assert len(SPEC["limit"]) >= 40 and len(SPEC["value"]) >= 10 and SPEC["flow"]


def test_flows_use_the_spec_values():
    """Every place the code, a rubric, a cell.toml, the kit's netgen setup or a committed Liberty holds an entry's
    number is the spec's number."""
    assert S.differences(SPEC) == []


def test_the_readme_states_every_spec_value():
    assert S.readme_problems(SPEC, S.README.read_text()) == []


def test_every_limit_of_the_code_is_in_the_spec():
    assert S.unlisted(SPEC) == []


def test_every_gate_has_a_case_past_each_side():
    """For every [limit] and each of its sides: just inside passes and just past fails, on the code's own check
    with the limit the code uses, at every build, corner and site it gates."""
    probes = S.all_probes()
    assert S.side_failures(SPEC, probes) == []
    assert set(probes) == set(SPEC["limit"])


def test_the_block_flow_reads_the_spec_settings():
    """The STA scripts the block's run wrote: the sign-off corners, each with its own corner's Liberty of both
    builds (equal to the committed views), the one parasitic file extracted at the spec's RC corner, the spec's
    derate and output load, and each build's smallest slew index as its inputs' transition."""
    block = BUILD / "block"
    route = (ROOT / "src/ulvbootlabs/templates/pnr_route.tcl").read_text()
    rc = SPEC["flow"]["sta_rc_corner"]["value"]
    assert re.findall(r"^define_process_corner .*$", route, re.M) == [
        "define_process_corner -ext_model_index 0 $rc_corner"]
    assert re.findall(r'^set rc_corner "(.*)"$', (block / "vars.tcl").read_text(), re.M) == [rc]
    assert route.index("define_process_corner") < route.index("extract_parasitics") < route.index("write_spef")
    assert sorted(p.name for p in block.glob("sta_*.tcl")) == sorted(f"sta_{c}.tcl" for c in CORNERS)
    for corner in CORNERS:
        tcl = (block / f"sta_{corner}.tcl").read_text()
        libs = re.findall(r"^read_liberty (\S+)$", tcl, re.M)
        temp = {"tt": "tt_025C", "ss": "ss_n40C"}[corner]
        want = sorted(f"{b['lib']}__{temp}_0v45.lib" for b in BUILDS.values())
        assert sorted(Path(p).name for p in libs) == want, tcl
        for p in libs:
            lib = Path(p).name.split("__")[0]
            assert Path(p).read_bytes() == (ROOT / "views" / lib / Path(p).name).read_bytes()
        assert re.findall(r"^read_spef (\S+)$", tcl, re.M) == [str(block / "ulvb_block.spef")]
        assert re.findall(r"^set_load (\S+) \[all_outputs\]$", tcl, re.M) == [
            f"{SPEC['value']['block_output_load']['value']:g}"]
        derate = SPEC["value"]["sta_derate"]["value"]
        assert sorted(re.findall(r"^set_timing_derate (-early|-late) (\S+)$", tcl, re.M)) == [
            ("-early", f"{derate:g}"), ("-late", f"{derate:g}")], tcl
        assert "create_clock" not in tcl and "report_checks -unconstrained" in tcl
        for p in libs:
            first = re.search(r'index_1\s*\("([^",]+)', Path(p).read_text())[1]
            pins = "a_fast ck_fast" if "fast" in Path(p).name else "a_lean ck_lean"
            assert f"set_input_transition {float(first):g} [get_ports {{{pins}}}]" in tcl


# --- planted ----------------------------------------------------------------------------------------------------

def _copy_project(dst: Path) -> Path:
    """What the spec check reads, copied: the package, tech/, cells/, labs/, views/, the README and the tests'
    modules (the spec check, the probes, and the test constant one of them reads)."""
    for d in ("src", "tech", "labs", "views"):
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copytree(ROOT / "cells", dst / "cells")
    shutil.copytree(ROOT / "tests/cases", dst / "tests/cases")
    for f in (ROOT / "tests").glob("*.py"):
        shutil.copy(f, dst / "tests" / f.name)
    shutil.copy(ROOT / "README.md", dst)
    return dst


def _run_copy(dst: Path) -> subprocess.CompletedProcess:
    """The spec check and every gate's cases on the copy, in a Python of its own (the copy's package first)."""
    code = ("import sys; sys.path[:0] = ['src', 'tests']; import spec_check as S; "
            "found = S.problems(); print('\\n'.join(found)); sys.exit(1 if found else 0)")
    return subprocess.run([sys.executable, "-c", code], cwd=dst, capture_output=True, text=True, timeout=600)


def test_a_copy_with_the_static_gate_loosened_fails(tmp_path):
    """The fault as it was found: a copy of the project with `STATIC_WITHIN = 0.45` in tech.py. The unchanged copy
    passes the same run."""
    dst = _copy_project(tmp_path / "copy")
    clean = _run_copy(dst)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    tech = dst / "src/ulvbootlabs/tech.py"
    text = tech.read_text()
    assert len(re.findall(r"^STATIC_WITHIN = .*$", text, re.M)) == 1
    tech.write_text(re.sub(r"^STATIC_WITHIN = .*$", "STATIC_WITHIN = 0.45", text, flags=re.M))
    r = _run_copy(dst)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "[limit.static_within] ulvbootlabs.tech:STATIC_WITHIN = 0.45, the spec says 0.1" in r.stdout
    assert re.search(r"\[limit.static_within\] (high|low) rail: just past .* passes", r.stdout), r.stdout


@pytest.mark.parametrize("module,name", [("ulvbootlabs.tech", "ENERGY_RATIO_LIMIT"),
                                         ("ulvbootlabs.libcheck.limits", "LEVEL"),
                                         ("ulvbootlabs.brief", "CI_MINUTES")])
def test_a_code_constant_off_the_spec_is_caught(monkeypatch, module, name):
    assert S.differences(SPEC) == []  # every module the spec names imported before the change (none binds it)
    mod = __import__(module, fromlist=[name])
    monkeypatch.setattr(mod, name, getattr(mod, name) * 2)
    found = S.differences(SPEC)
    assert any(f"{module}:{name} = " in f for f in found), found


@pytest.mark.parametrize("file,old,new,entry", [
    ("labs/lab3/rubric.json", '"value": 0.9,\n   "compare": ">="\n  },\n  "swing__low"', None, "swing_high"),
    ("cells/tie_lo/cell.toml", "within = 0.02", "within = 0.05", "tie_level_within"),
    ("cells/decap/cell.toml", "tolerance = 0.15", "tolerance = 0.3", "decap_within"),
])
def test_a_data_file_off_the_spec_is_caught(tmp_path, monkeypatch, file, old, new, entry):
    """A rubric mark, a tie cell's level and the decap's tolerance, each loosened in a copy of its file."""
    dst = tmp_path / "root"
    (dst / Path(file).parent).mkdir(parents=True)
    text = (ROOT / file).read_text()
    if new is None:  # the lab 3 swing mark, lowered to 0.5
        new = old.replace("0.9", "0.5")
    assert old in text
    (dst / file).write_text(text.replace(old, new, 1))
    real = S.ROOT
    monkeypatch.setattr(S, "ROOT", dst)
    spec = {"limit": {entry: SPEC["limit"][entry]}}
    refs = [r for r in SPEC["limit"][entry]["code"] if r.startswith(file)]
    assert refs
    for r in SPEC["limit"][entry]["code"]:  # the other files of the entry, unchanged
        if "/" in r.split(":")[0] and not r.startswith(file):
            (dst / Path(r.split(":")[0]).parent).mkdir(parents=True, exist_ok=True)
            shutil.copy(real / r.split(":")[0], dst / r.split(":")[0])
    found = S.differences(spec)
    assert [f for f in found if file in f], found


def test_a_flipped_rubric_comparison_is_caught(tmp_path, monkeypatch):
    dst = tmp_path / "root"
    shutil.copytree(ROOT / "labs", dst / "labs")
    f = dst / "labs/lab4/rubric.json"
    d = json.loads(f.read_text())
    d["metrics"]["leakage__fast"]["compare"] = ">="
    f.write_text(json.dumps(d, indent=1))
    monkeypatch.setattr(S, "ROOT", dst)
    found = S.differences({"limit": {"leakage_fast": SPEC["limit"]["leakage_fast"]}})
    assert found == ["[limit.leakage_fast] labs/lab4/rubric.json:metrics[leakage__fast][compare] = '>=': "
                     "a max limit is '<='"]


def test_the_spec_changed_alone_is_caught():
    """The static limit written 0.45 in the spec (and nowhere else): the README still says 10 %, and the code
    still holds 0.1."""
    spec = json.loads(json.dumps(SPEC))
    spec["limit"]["static_within"]["value"] = 0.45
    assert any("[limit.static_within] the README says '10 %'" in f
               for f in S.readme_problems(spec, S.README.read_text()))
    assert any("ulvbootlabs.tech:STATIC_WITHIN = 0.1, the spec says 0.45" in f for f in S.differences(spec))
    words = spec["limit"]["static_within"]["readme"]
    spec["limit"]["static_within"]["readme"] = words.replace("10 %", "45 %")
    spec["limit"]["static_within"]["shows"] = "45 %"
    assert any("the README does not say" in f for f in S.readme_problems(spec, S.README.read_text()))


def test_a_new_limit_constant_not_in_the_spec_is_caught(tmp_path):
    src = tmp_path / "src/ulvbootlabs"
    shutil.copytree(S.SRC, src, ignore=shutil.ignore_patterns("__pycache__"))
    (src / "verify" / "extra.py").write_text("SWING_TOL = 0.2\nNAME = 'x'\n")
    found = S.unlisted(SPEC, src)
    assert found == ["ulvbootlabs.verify.extra:SWING_TOL (src line 1) is a limit of the code that no spec entry "
                     "names"]


def test_a_data_limit_not_in_the_spec_is_caught():
    spec = json.loads(json.dumps(SPEC))
    del spec["limit"]["hold_retained_min"]
    found = S.unlisted(spec)
    assert "labs/lab4/rubric.json:metrics[hold__retained][value] is a limit of a data file that no spec entry " \
           "names" in found


def test_a_gate_without_a_case_and_a_case_without_a_gate_are_caught():
    probes = S.all_probes()
    del probes["static_within"]
    probes["no_such_limit"] = lambda x, side: True
    found = S.side_failures(SPEC, probes)
    assert found == ["probe 'no_such_limit' has no [limit.no_such_limit] in the spec",
                     "[limit.static_within] has no case just inside and just past (no probe in tests/probes_*.py)"]


def test_a_probe_that_passes_everything_is_caught():
    """A check that cannot fail: its just-past case passes, on every side."""
    probes = S.all_probes()
    probes["energy_ratio_max"] = lambda x, side: True
    found = S.side_failures(SPEC, probes)
    sides = SPEC["limit"]["energy_ratio_max"]["sides"]
    assert [f for f in found if "energy_ratio_max" in f] == [
        f"[limit.energy_ratio_max] {s}: just past (1.5015 ratio) passes: [True]" for s in sides]


@pytest.mark.parametrize("shows,unit,want", [("10 %", "fraction", 0.10), ("1.5x", "ratio", 1.5),
                                             ("100 pA", "A", 1e-10), ("60 minutes", "min", 60),
                                             ("5 mV", "V", 0.005), ("-40 C", "C", -40.0), ("0.96 s", "us", 0.96e6),
                                             ("320 fF", "pF", 0.32), ("+-15 %", "fraction", 0.15)])
def test_quantities_as_the_readme_writes_them(shows, unit, want):
    assert S.quantity(shows, unit) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("shows,unit", [("10 %", "A"), ("ten %", "fraction"), ("5 kV", "V")])
def test_a_quantity_in_another_unit_is_an_error(shows, unit):
    with pytest.raises(S.SpecProblem):
        S.quantity(shows, unit)
