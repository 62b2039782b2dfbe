"""Both schematic writers (Hdl21 and the plain CDL fallback) give netlists netgen finds equal."""
import pytest

from ulvbootlabs import cells, netlist
from ulvbootlabs.verify.lvs import lvs

JOBS = [(c, b) for c in cells.library() if c.topology != "empty" for b in ("fast", "sleep-lean")]


def test_hdl21_is_the_writer_here():
    assert netlist.writer() == "hdl21", "the Hdl21 venv did not install: setup should have said so"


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
