"""Both schematic writers (Hdl21 and the plain CDL fallback) give netlists netgen finds equal."""
import pytest

from ulvbootlabs import cells, netlist
from ulvbootlabs.verify.lvs import lvs

JOBS = [(c, b) for c in cells.library() if c.topology != "empty" for b in ("fast", "sleep-lean")]


def test_hdl21_is_the_writer_here():
    assert netlist.writer() == "hdl21", "the Hdl21 venv did not install: setup should have said so"


def test_hdl21_lives_in_a_venv_of_its_own():
    """Hdl21 and sky130-hdl21 import in build/hdl-venv and not in the project's venv (the one pytest runs in); the
    probe that the main job records says the same, and fails when handed a Python that has Hdl21."""
    import importlib.util
    import subprocess
    import sys

    from ulvbootlabs import brief
    assert importlib.util.find_spec("hdl21") is None, f"{sys.executable} can import hdl21"
    assert subprocess.run([str(netlist.HDL_PYTHON), "-c", "import hdl21, sky130_hdl21"]).returncode == 0
    ok, why = brief.PROBES["hdl21-own-venv"](None)
    assert ok, why
    ok, why = brief._hdl21_own_venv(None, python=str(netlist.HDL_PYTHON))
    assert not ok and "project's own venv" in why


def test_without_the_hdl_venv_the_cdl_writer_takes_over(tmp_path, monkeypatch):
    """No stamp (the Hdl21 venv did not install): the plain CDL writer writes the schematic, and netgen finds it
    equal to the Hdl21 one."""
    cell = cells.load(cells.CELLS / "boot_ee")
    want = tmp_path / "hdl.spice"
    assert netlist.write(cell, "fast", want) == "hdl21"
    monkeypatch.setattr(netlist, "HDL_STAMP", tmp_path / "no-such-stamp")
    got = tmp_path / "fallback.spice"
    assert netlist.writer() == "cdl" and netlist.write(cell, "fast", got) == "cdl"
    assert "plain CDL writer" in got.read_text()
    r = lvs(want, got, cell.full_name("fast"), tmp_path)
    assert r.match, r.why


@pytest.mark.parametrize("cell,build", JOBS, ids=[f"{c.name}-{b}" for c, b in JOBS])
def test_hdl21_and_cdl_netlists_match(tmp_path, cell, build):
    a, b = tmp_path / "hdl.spice", tmp_path / "cdl.spice"
    netlist.write(cell, build, a, "hdl21")
    netlist.write(cell, build, b, "cdl")
    assert "sky130_fd_pr__" in a.read_text()
    r = lvs(a, b, cell.full_name(build), tmp_path)
    assert r.match, r.why


def test_netgen_sees_a_size_difference(tmp_path):
    cell = cells.load(cells.CELLS / "inv_4")
    a, b = tmp_path / "hdl.spice", tmp_path / "cdl.spice"
    netlist.write(cell, "fast", a, "hdl21")
    cell.params["fast"] = dict(cell.params["fast"], wp=1.7)
    netlist.write(cell, "fast", b, "cdl")
    assert not lvs(a, b, cell.full_name("fast"), tmp_path).match


def test_driver_device_counts():
    """Lab 3 is Lou and Kuo's 5 nfets + 5 pfets + 2 capacitors; the fast build adds the static keeper MN6/MP6
    (gate x, drains on Y), because without it its output drifts to the far rail while the input is held
    (verify/static.py). Lab 4 is Lu and Chuang's 7 + 7 + 2; the fast build has MP2 as three pfets in series
    (vp - p2b - p2c - VPWR, all gate A) and the keeper MN8 (gate x, Y to VGND): 8 + 9 + 2."""
    from ulvbootlabs.netlist.topology import circuit

    def counts(part, build):
        devs = circuit(cells.load(cells.CELLS / part), build).devices
        caps = [d for d in devs if d.name.startswith("C")]
        return (sum(1 for d in devs if d.name.startswith("MN")), sum(1 for d in devs if d.name.startswith("MP")),
                len(caps)), {d.name: d for d in devs}

    (n, p, c), fast = counts("boot_conv", "fast")
    assert (n, p, c) == (6, 6, 2)
    assert (fast["MN6"].g, fast["MN6"].d, fast["MN6"].s) == ("x", "Y", "VGND")
    assert (fast["MP6"].g, fast["MP6"].d, fast["MP6"].s) == ("x", "Y", "VPWR")
    assert counts("boot_conv", "sleep-lean")[0] == (5, 5, 2)
    assert counts("boot_ee", "sleep-lean")[0] == (7, 7, 2)
    (n, p, c), ee = counts("boot_ee", "fast")
    assert (n, p, c) == (8, 9, 2)
    assert [(ee[k].d, ee[k].g, ee[k].s) for k in ("MP2", "MP2B", "MP2C")] == [
        ("vp", "A", "p2b"), ("p2b", "A", "p2c"), ("p2c", "A", "VPWR")]
    assert (ee["MN8"].d, ee["MN8"].g, ee["MN8"].s) == ("Y", "x", "VGND")
