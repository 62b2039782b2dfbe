"""Static state (verify/static.py): the 10 % limit on both sides, a dynamically held cell that passes the 1 ms
function check but fails the static check, the library's inverter passing, the hold times against the kit's
leakage, and the hold bench's answer unchanged by a finer time grid."""
import json
from pathlib import Path

import pytest
import spec_check

from ulvbootlabs import BUILD, unmet
from ulvbootlabs.cells import CELLS, Cell, library, load
from ulvbootlabs.tech import ALL_CORNERS, BUILDS, STATIC_CASES, STATIC_HOLD
from ulvbootlabs.verify import sim, static

CASES = Path(__file__).parent / "cases"
DYN = CASES / "static_dyn_inv.spice"
EPS = 1e-4  # V: just inside / just past the limit
WITHIN = spec_check.load()["limit"]["static_within"]["value"]  # the spec's, not the code's constant


def _dyn_cell() -> Cell:
    return Cell(name="dyn_inv", folder=CASES, kind="logic", topology="-", description="", lab=None,
                function={"Y": "~A"}, inputs=["A"], outputs=["Y"], params={}, power=["VPWR", "VGND"])


@pytest.mark.parametrize("corner,vdd", STATIC_CASES)
def test_ten_percent_limit_on_both_rails(corner, vdd):
    """Y = ~A: A=0 wants Y >= 90 % of VDD, A=1 wants Y <= 10 %; just inside passes, just past fails, each side,
    at the DC point and the end of a hold (_verdict) and at the end of a preamble edge (completed), each with the
    limit the check itself uses, the spec's 10 % planted."""
    cell = _dyn_cell()
    hi, lo = (1 - WITHIN) * vdd, WITHIN * vdd
    assert static._verdict(cell, vdd, {"y_s0": hi + EPS, "y_s1": lo - EPS})[0] == []
    for got, bad in [({"y_s0": hi - EPS, "y_s1": lo - EPS}, "A=0"), ({"y_s0": hi + EPS, "y_s1": lo + EPS}, "A=1"),
                     ({"y_s1": lo - EPS}, "A=0")]:
        why = static._verdict(cell, vdd, got)[0]
        assert len(why) == 1 and bad in why[0], why
    assert static.completed(hi + EPS, 1, vdd) and static.completed(lo - EPS, 0, vdd)
    assert not static.completed(hi - EPS, 1, vdd) and not static.completed(lo + EPS, 0, vdd)


def test_dynamically_held_inverter_passes_1ms_check_but_fails_static(tmp_path):
    """The planted fault: a pull-up gate only kicked by a capacitor. The sign-off's 1 ms function check passes it;
    the static check fails it, at DC and after the 1 s hold (its output decays in ~0.1 s)."""
    cell = _dyn_cell()
    quick = sim.logic(cell, DYN, "dyn_inv", "tt", tmp_path / "logic", "fast")
    assert quick.ok, quick.why
    cases = static.check(cell, DYN, "dyn_inv", tmp_path, cases=[("tt", 0.45)])
    assert [c.kind for c in cases if not c.ok] == ["dc", "hold"], [c.why for c in cases]
    held = next(c for c in cases if c.kind == "hold")
    assert "A=0" in held.why and held.values["Y A=0"] < 0.1 and held.values["Y A=1"] < 0.045


@pytest.mark.parametrize("build", list(BUILDS))
def test_library_inverter_passes_every_case(tmp_path, build):
    cell = load(CELLS / "inv_4")
    name = cell.full_name(build)
    rc = BUILD / "ext" / f"{name}.rc.spice"
    assert rc.exists(), f"{rc} missing: run `make all` first (make test does)"
    cases = static.check(cell, rc, name, tmp_path)
    assert len(cases) == 2 * len(STATIC_CASES) and all(c.ok for c in cases), [c.why for c in cases if not c.ok]


def test_tie_cell_powers_up_and_holds(tmp_path):
    cell = load(CELLS / "tie_lo")
    name = cell.full_name("sleep-lean")
    cases = static.check(cell, BUILD / "ext" / f"{name}.rc.spice", name, tmp_path, cases=[("ss", 0.45)])
    assert all(c.ok for c in cases) and len(cases) == 2, [c.why for c in cases]


def test_finer_time_grid_gives_the_same_hold(tmp_path, monkeypatch):
    """The hold bench's steps come from its breakpoint grid: twice the grid (and a tenth of the largest step)
    must not move a driver's held output by more than 2 mV (sleep-lean boot_ee, tt 0.45 V, boosted gates)."""
    cell = load(CELLS / "boot_ee")
    name = cell.full_name("sleep-lean")
    rc = BUILD / "ext" / f"{name}.rc.spice"
    base = static.hold(cell, rc, name, "tt", 0.45, tmp_path / "base")
    monkeypatch.setattr(static, "EDGE_GRID", 2 * static.EDGE_GRID)
    monkeypatch.setattr(static, "MAX_STEP_FRACTION", static.MAX_STEP_FRACTION / 10)
    fine = static.hold(cell, rc, name, "tt", 0.45, tmp_path / "fine")
    assert base.values.keys() == fine.values.keys()
    for k in base.values:
        assert abs(base.values[k] - fine.values[k]) <= 2e-3, (k, base.values[k], fine.values[k])


def test_holds_cover_the_kit_leakage_at_each_corner(tmp_path):
    """Each corner's hold leaks at least the charge 1 s does at tt: hold >= 1 s x (tt off-current / corner's),
    for the worst of the four devices. At ss -40 C this asks for more than 100 s (so a 100 s hold is caught)."""
    need = static.needed_holds(tmp_path)
    assert set(need) == set(ALL_CORNERS)
    for corner, t in need.items():
        assert STATIC_HOLD[corner] >= t, (corner, STATIC_HOLD[corner], t)
    assert need["ss"] > 100.0 and need["tt"] == 1.0


def test_report_has_every_static_case_of_every_cell_with_a_function():
    """The main job's record (build/checks/build.json) holds DC and hold for every case, cell and build."""
    rec = unmet.load().get("build")
    assert rec, "build/checks/build.json missing: run `make all` first (make test does)"
    for cell in library():
        for b in BUILDS:
            name = cell.full_name(b)
            got = {k for k in rec["checks"] if k.startswith(f"build: {name}: static ")}
            want = {unmet.check_id("build", name, f"static {k} {static.case_label(c, v)}")
                    for c, v in STATIC_CASES for k in ("dc", "hold")} if cell.kind in static.KINDS else set()
            assert got == want, (name, sorted(got ^ want))
    assert "## Static state" in (BUILD / "report.md").read_text()


def test_dc_that_needs_the_pseudo_transient_gets_a_dc_point(tmp_path):
    """The fast boot_conv at ss -40 C: Newton, gmin and source stepping fail (its output gates are held only by
    ~1e-14 A of leakage). ngspice's own fallback, a 10 us pseudo-transient, stops long before those nodes settle
    and gave Y ~ 0.17-0.19 V in both states: no DC point. Over the corner's hold it reaches the DC point, says so,
    and both states are at their rails; the 10 us span still fails (the planted fault of the fix)."""
    cell = load(CELLS / "boot_conv")
    name = cell.full_name("fast")
    rc = BUILD / "ext" / f"{name}.rc.spice"
    assert rc.exists(), f"{rc} missing: run `make all` first (make test does)"
    good = static.dc(cell, rc, name, "ss", 0.45, tmp_path / "long")
    assert good.ok and "by pseudo-transient over 1000 s" in good.why, good.why
    short = static.dc(cell, rc, name, "ss", 0.45, tmp_path / "short", span=10e-6)
    assert not short.ok and "by pseudo-transient over 1e-05 s" in short.why, short.why


def test_a_preamble_edge_that_does_not_complete_fails(tmp_path, monkeypatch):
    """At ss -40 C 0.30 V the sleep-lean boot_ee needs ~36 s to fall: with 2 s preamble levels (the hold's former
    setting) its preamble falls do not complete and the hold fails, naming the preamble edge; with the library's
    setting every one completes (the build's own check passes)."""
    cell = load(CELLS / "boot_ee")
    name = cell.full_name("sleep-lean")
    rc = BUILD / "ext" / f"{name}.rc.spice"
    assert rc.exists(), f"no {rc}: run the main job first (make all)"
    monkeypatch.setattr(static, "STATIC_PREAMBLE_PHASE", {"tt": 0.1, "ss": 2.0, "ff": 0.01})
    case = static.hold(cell, rc, name, "ss", 0.30, tmp_path / "short")
    assert not case.ok and "preamble edge 1 into A=0: Y" in case.why, case.why
    # the other side, an output rise that does not complete: the sleep-lean inv_4's hvt pull-up at ss 0.30 V takes
    # seconds, its pull-down well under 0.1 s; with 0.1 s levels only the edges into A=0 (Y rising) fail
    inv = load(CELLS / "inv_4")
    inv_name = inv.full_name("sleep-lean")
    monkeypatch.setattr(static, "STATIC_PREAMBLE_PHASE", {"tt": 0.1, "ss": 0.1, "ff": 0.01})
    case = static.hold(inv, BUILD / "ext" / f"{inv_name}.rc.spice", inv_name, "ss", 0.30, tmp_path / "inv")
    assert not case.ok and "into A=0: Y" in case.why and "into A=1" not in case.why, case.why
    monkeypatch.undo()
    assert static.STATIC_PREAMBLE_PHASE["ss"] >= 200.0
    case = static.hold(cell, rc, name, "ss", 0.30, tmp_path / "long")
    assert case.ok, case.why
