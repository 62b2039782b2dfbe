"""Junction safety check: the limit derived from the kit's diode models is sane, and a planted node kicked far below
ground fails the check while the same circuit with a small kick passes. (The library's drivers themselves are
checked by `make all` / `make test`, which run `python -m ulvbootlabs.verify.junction` and fail past the limit.)"""
from pathlib import Path

import pytest
import spec_check

from ulvbootlabs import ROOT
from ulvbootlabs.verify import extracted, junction, junction_limit, junction_report

CASES = Path(__file__).parent / "cases"
FAULT = CASES / "junction_fault.spice"
DRIVERS = junction_limit.driver_netlists()


@pytest.fixture(scope="module")
def limit(tmp_path_factory):
    missing = [str(p) for p, _ in DRIVERS if not p.exists()]
    if missing:
        pytest.fail(f"driver extractions missing ({', '.join(missing)}): run `make all` first (make test does)",
                    pytrace=False)
    return junction_limit.diode_limit(tmp_path_factory.mktemp("limit"))


def test_limit_is_sane(limit):
    lim, text = limit
    assert 0.1 < lim < 0.8, text
    for word in (junction.NDIODE, junction.PDIODE, "Criterion", "Limit"):
        assert word in text


def _worst(name, tmp_path, lim):
    ex = junction.excursions(FAULT, name, "tt", 0.45, tmp_path / name, phase=1e-5)
    assert "n1" in ex  # the internal diffusion node is found and measured
    rows = [junction_report.Row(name, "test", "tt", 0.45, n, junction.diffusion_nodes(FAULT, name)[n],
                         *junction.beyond(lo, hi, 0.45), lim) for n, (lo, hi) in ex.items()]
    return rows, ex["n1"]


def test_node_kicked_below_ground_fails(limit, tmp_path):
    lim, _ = limit
    rows, (lo, hi) = _worst("junction_fault", tmp_path, lim)
    assert lo < -lim  # driven well below ground (the junction clamps it short of -0.9 V)
    assert junction_report.overall(rows) == "FAIL"


def test_small_swing_passes(limit, tmp_path):
    lim, _ = limit
    rows, (lo, hi) = _worst("junction_ok", tmp_path, lim)
    assert -0.2 < lo < -0.02  # it is kicked, just not far
    assert junction_report.overall(rows) == "PASS", [(r.node, r.below, r.above) for r in rows if not r.ok]



def test_y_switched_at_the_spec_levels_from_both_sides():
    """A phase counts as switched when Y reaches the spec's 90 % of VDD (A high: Y = A) or 10 % (A low); just short
    of either level in one phase, the run has not switched."""
    spec, vdd, stim, eps = spec_check.load()["value"], 0.45, (1, 0, 1, 0, 1), 1e-6
    hi, lo = spec["junction_y_high"]["value"] * vdd, spec["junction_y_low"]["value"] * vdd
    at = {k: hi if stim[k] else lo for k in range(1, len(stim))}
    assert junction.y_switched(at, stim, vdd)
    assert not junction.y_switched({**at, 1: lo + eps}, stim, vdd)  # A low in phase 1: Y short of 10 %
    assert not junction.y_switched({**at, 2: hi - eps}, stim, vdd)  # A high in phase 2: Y short of 90 %
    assert not junction.y_switched({k: at[k] for k in (1, 2, 3)}, stim, vdd)  # a phase not measured


@pytest.mark.parametrize("name,count", [("ulvb_fast__boot_ee", 19), ("ulvb_lean__boot_conv", 12)])
def test_whatif_finds_every_device_and_resizes_it(name, count, tmp_path):
    """The what-if tool names every device of the driver's schematic in its extraction, and changes only the
    size asked for (an unknown device is refused)."""
    from ulvbootlabs.verify import whatif
    if not (whatif.EXT / f"{name}.rc.spice").exists():
        pytest.fail(f"{whatif.EXT / name}.rc.spice missing: run `make all` first (make test does)", pytrace=False)
    devs = whatif.devices(name)
    assert len(devs) == count and all(devs.values()), devs
    cap = "CPOS" if name.endswith("boot_ee") else "CBN"
    out = whatif.resized(name, {"MN2": {"l": 0.61}, cap: {"scale_l": 0.5}}, tmp_path / "x.spice")
    old = {f.name: f for f in extracted.fets(whatif.EXT / f"{name}.rc.spice", name)}
    new = {f.name: f for f in extracted.fets(out, name)}
    for inst, f in new.items():
        want = dict(old[inst].params)
        if inst in devs["MN2"]:
            want["l"] = 0.61
        if inst in devs[cap]:
            want["l"] = round(old[inst].params["l"] * 0.5, 4)
        assert {k: round(v, 4) for k, v in f.params.items()} == {k: round(v, 4) for k, v in want.items()}, inst
    with pytest.raises(SystemExit):
        whatif.resized(name, {"MN9": {"l": 0.5}}, tmp_path / "y.spice")


def _corner_times(pts: list[str]) -> list[float]:
    return [float(p.split()[0]) for p in pts]


def test_every_ramp_corner_keeps_its_own_time_at_the_longest_phase():
    """The input's corners stay distinct and in order at the longest phase the report counts (3750 s: edges up to
    15000 s); each 10 ns edge spans its RAMP. Planted: the same corners written to 12 digits merge."""
    pts = junction.stimulus(3750.0, (1, 0, 1, 0, 1), 0.3)
    t = _corner_times(pts)
    assert all(b > a for a, b in zip(t, t[1:]))
    last = 4 * 3750.0
    ramp = [x for x in t if last <= x <= last + junction.RAMP * 1.0001]
    assert len(ramp) == junction.EDGE_POINTS + 1 and abs(ramp[-1] - ramp[0] - junction.RAMP) < 1e-12
    short = [float(f"{x:.12g}") for x in t]
    assert not all(b > a for a, b in zip(short, short[1:]))


def test_the_committed_report_must_regenerate_byte_for_byte(tmp_path):
    """The junction stage's check: equal text passes; one changed figure, a missing report, or one byte more fail."""
    md = (ROOT / "reports" / "junction.md").read_text()
    committed = tmp_path / "junction.md"
    committed.write_text(md)
    assert junction_report.regenerates(md, committed, tmp_path / "new.md") == (True, "equal")
    for planted in (md.replace("| 185 |", "| 186 |", 1), md + "\n"):
        assert planted != md
        ok, why = junction_report.regenerates(planted, committed, tmp_path / "new.md")
        assert not ok and "differs" in why
    assert not junction_report.regenerates(md, tmp_path / "none.md", tmp_path / "new.md")[0]


# ---- the report regenerates byte for byte whatever the last digits of Magic's extraction ----------------------------
NOISY = ("* two extractions of one layout\n.subckt cell A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 "
         "l=0.15\nR1 Y Y.n1 169.026\nC1 VGND Y.n1 {c}f\nC2 A Y 0.0775f\n.ends\n")


def test_canonical_values_hide_magics_last_digit(tmp_path):
    """Magic gives the same capacitor 1.18277f on one run and 1.18276f on another (seen on the sleep-lean
    boot_conv): the junction bench's canonical copy (VALUE_DIGITS) is the same for both; without rounding (the
    planted fault) it is not."""
    from ulvbootlabs.verify.extracted import canonical
    from ulvbootlabs.verify.junction_report import VALUE_DIGITS
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(NOISY.format(c="1.18277"))
    b.write_text(NOISY.format(c="1.18276"))
    ra = canonical(a, tmp_path / "ca.spice", VALUE_DIGITS).read_text()
    rb = canonical(b, tmp_path / "cb.spice", VALUE_DIGITS).read_text()
    assert ra == rb and "1.183f" in ra and "169" in ra and "0.0775f" in ra
    assert canonical(a, tmp_path / "na.spice").read_text() != canonical(b, tmp_path / "nb.spice").read_text()


def test_the_worst_node_of_a_tie_is_the_first_in_order():
    """Two terminals of one net at the same level but for simulator noise (1e-9 V): the report names the first in
    the rows' order, whichever is larger by the noise; 0.02 mV apart, the larger (the planted fault: a real gap)."""
    from ulvbootlabs.verify.junction_report import Row, _top
    r = [Row("c", "fast", "tt", 0.5, f"a_1_2.t{k}", "n", v, 0.0, 0.2) for k, v in enumerate((0.1850, 0.1850))]
    for noise in (1e-9, -1e-9):
        r[1].below = 0.1850 + noise
        assert _top(r, lambda x: x.below).node == "a_1_2.t0"
    r[1].below = 0.1850 + 2e-5
    assert _top(r, lambda x: x.below).node == "a_1_2.t1"
