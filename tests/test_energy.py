"""Energy per cycle of the drivers (grader/energy.py): the gate's limit from both sides, a cell or kit that does
not switch, the bench against C V^2 of the ladder it charges, and the planted fault (a pull-up gate returned
through a long pfet: the crowbar that made ulvb_fast__boot_ee draw 2 pJ per fall)."""
from pathlib import Path

import pytest
import spec_check

from ulvbootlabs import BUILD
from ulvbootlabs.grader import energy, ladder
from ulvbootlabs.tech import ENERGY_SEGS
from ulvbootlabs.verify import whatif

EXT = BUILD / "ext"
LIMIT = spec_check.load()["limit"]["energy_ratio_max"]["value"]  # the spec's, not tech.ENERGY_RATIO_LIMIT


def _e(cell_j: float, kit_j: float, switched=(True, True)) -> energy.Energy:
    part = lambda j: {"rise": j / 2, "fall": j / 2, "cycle": j, "total": j, "input": 0.0,  # noqa: E731
                      "leak1": 0.0, "leak0": 0.0}
    return energy.Energy("tt", 0.45, 4, 1e-3, part(cell_j), part(kit_j),
                         {"cell": switched[0], "kit": switched[1]})


def test_limit_from_both_sides():
    kit = 64e-15
    assert energy.verdict(_e(kit * LIMIT * 0.999, kit))[0]
    ok, why = energy.verdict(_e(kit * LIMIT * 1.001, kit))
    assert not ok and f"limit {LIMIT:g}x" in why, why
    assert energy.verdict(_e(kit * 0.5, kit))[0]  # far below: passes (the limit is an upper one)


def test_a_far_end_that_does_not_switch_fails():
    kit = 64e-15
    ok, why = energy.verdict(_e(kit, kit, (False, True)))
    assert not ok and "cell's far end did not switch" in why
    ok, why = energy.verdict(_e(kit, kit, (True, False)))
    assert not ok and "inv_16's far end did not switch" in why


def _bench(rc: Path, name: str, work: Path) -> energy.Energy:
    return energy.bench(rc, name, "A", "tt", 0.45, ladder.segment(work / "wire"), work)


@pytest.mark.parametrize("name", ["ulvb_fast__boot_conv", "ulvb_fast__boot_ee"])
def test_bench_holds_the_ladder_cv2_and_the_fast_drivers_pass(tmp_path, name):
    """A cycle charges the ladder once from the supply (the rise draws C V^2, the fall none), so each side's
    switching energy lies between C V^2 and 1.5 C V^2: half of it (one edge) or twice it (both edges counted as
    charging) would fall outside. Both fast drivers pass the gate."""
    e = _bench(EXT / f"{name}.rc.spice", name, tmp_path)
    seg = ladder.segment(tmp_path / "wire")
    cv2 = ENERGY_SEGS * seg.c_f * 0.45 ** 2
    # edges are the input's: the driver (Y = A) charges the ladder on the input's rise, inv_16 on its fall
    for side, charging, other in ((e.cell, "rise", "fall"), (e.kit, "fall", "rise")):
        assert cv2 < side["cycle"] < 1.5 * cv2, (side, cv2)
        assert side[charging] > 0.9 * cv2 and side[other] < 0.5 * cv2, side
        assert side["total"] > side["cycle"]  # leakage over the held phases is left out of the switching energy
    ok, why = energy.verdict(e)
    assert ok, why


def test_crowbar_fails(tmp_path):
    """The planted fault: ulvb_fast__boot_ee with its MP2 (which returns the pull-up's gate vp to VDD when A
    falls; a stack of three pfets since issue 14) at L = 0.38 um, the length before issue 14: MP1 stays on
    against MN1 and the fall draws picojoules."""
    name = "ulvb_fast__boot_ee"
    mp2 = [d for d in whatif.devices(name) if d.startswith("MP2")]
    assert len(mp2) == 3, mp2
    rc = whatif.resized(name, {d: {"l": 0.38} for d in mp2}, tmp_path / f"{name}.rc.spice")
    e = _bench(rc, name, tmp_path)
    ok, why = energy.verdict(e)
    assert not ok and e.ratio > 5, why
