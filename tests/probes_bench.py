"""Cases just inside and just past every limit of the independent bench and the views' own checks (the [limit.*]
entries of tech/spec.toml that name ulvbootlabs.libcheck, ulvbootlabs.views.check or tests/test_cases.COVER): each
probe runs the code's own comparison, with the limit the code itself holds (read from its module when called), on
a synthetic measurement whose value on the limit's axis is `x`, and says whether it passes (tests/spec_check.py
`side_failures`; a list when the limit gates several entry types, builds, sites or modules).

- the Liberty against the bench: compare.within for every entry type of a tolerance group (the Liberty's value above
  / below the bench's by x of it; floors: a bench value of 0 and a Liberty's x x VDD (x phase)), compare._sense for
  the settled level, compare.limit_miss for max_capacitance / max_transition;
- the views' checks: views/check.py's leakage_below_floor, below_energy_floor, past_max_transition, arc_agrees, and
  test_cases.uncovered (the driver input-history re-simulation);
- the drivers' reports: driver_reports.delay_check / energy_check / ratio_check, ladders.switched_to and
  junction.all_switched, static_hold.level_agrees for every build and corner;
- the README's sign-off figures: signoff_figures' ratio_check, ss_check, cap_check, hold_check, device_check,
  drive_check, level_check;
- the depth bench: boost_depth.figure_agrees, ratio_range_off, gap_bound_off, away_range_off, _snap (precharge) and
  peak_in_time;
- junction figures: junction_compare's Figure.problem, built by _mv (mV) and _fig (relative).

Where a check adds the printed rounding of a figure to its tolerance, the synthetic figure is the bench's value
moved by x plus that rounding, as the figure's printed form gives it (ROUNDING below; the two roundings that are
module constants with a limit's name are also [value] entries): a rounding loosened in the code makes the case
just past pass, and the probe says so.
`depth_mark_on_the_bench` is not a probe of this file's: it is the bench's side of [limit.depth_within] (whose
probe is the grader's), for that probe to include.
"""
from __future__ import annotations

import math
import re

import numpy as np

from ulvbootlabs.libcheck import boost_depth, compare, driver_reports, junction, junction_compare, ladders, limits
from ulvbootlabs.libcheck import signoff_figures, static_hold
from ulvbootlabs.views import check as views_check

SIGN = {"above": 1.0, "below": -1.0}
# The printed precision of each figure a check adds to its tolerance (half a unit of the last printed digit):
# drivers.md energies 0.1 fJ, ratios 0.01; the README's ratios 0.01, decap 0.1 fF, kept boost whole percent, ss ratio
# a whole number; output_drive.sp's levels 0.1 mV; the README's depth table 0.1 (mV, fF) and 0.01 (ratio);
# junction.md whole mV.
ROUNDING = {"driver_energy": 0.05e-15, "driver_ratio": 0.005, "signoff_ratio": 0.005, "signoff_cap": 0.05e-15,
            "signoff_hold": 0.005, "signoff_ss": 0.5, "signoff_level": 0.05e-3, "depth_figure": 0.05,
            "depth_ratio": 0.005, "junction_mv": 0.5e-3}


def _half_digit(x: float, digits: int) -> float:
    """Half a unit of the `digits`-th significant digit of x (a figure printed to that many digits)."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(x))) - digits + 1)


# ---- the Liberty against the bench ------------------------------------------------------------------------------
def _within(entries: tuple[str, ...]):
    def probe(x: float, side: str) -> list[bool]:
        meas = 1.0
        return [compare.within(e, meas * (1 + SIGN[side] * x), meas, 1.0, 0.0)[0] for e in entries]
    return probe


def liberty_energy_floor(x: float, side: str) -> list[bool]:
    phase = 1.0
    return [compare.within(e, SIGN[side] * x * limits.VDD * phase, 0.0, 1.0, phase)[0]
            for e in ("rise_power", "fall_power")]


def liberty_leakage_floor(x: float, side: str) -> list[bool]:
    return [compare.within(e, SIGN[side] * x * limits.VDD, 0.0, 1.0, 0.0)[0]
            for e in ("leakage_power", "cell_leakage_power")]


def liberty_settled_level(x: float, side: str) -> list[bool]:
    """Held levels x VDD from the rail on `side` (the other level on its rail): the sense is read, both ways."""
    vdd = compare.VDD
    high, low = ((1 - x) * vdd, 0.0) if side == "high rail" else (vdd, x * vdd)
    pos = compare._sense({"leak": {"level": {"A": high, "!A": low}}}, "A") == "positive_unate"
    neg = compare._sense({"leak": {"level": {"A": low, "!A": high}}}, "A") == "negative_unate"
    return [pos, neg]


def liberty_limit_tol(x: float, side: str) -> bool:
    return compare.limit_miss(1e-6 * (1 + SIGN[side] * x), 1e-6, True) is None


# ---- the views' checks --------------------------------------------------------------------------------------------
def views_leakage_floor(x: float, side: str) -> bool:
    return not views_check.leakage_below_floor(-x)


def views_energy_floor(x: float, side: str) -> bool:
    cin, vdd = 0.002, 0.45   # pF, V
    return not views_check.below_energy_floor(-x * cin * vdd ** 2, cin, vdd)


def views_max_transition_slack(x: float, side: str) -> bool:
    limit = 9.6
    return not views_check.past_max_transition(limit * (1 + x), limit)


def arc_resimulation_within(x: float, side: str) -> bool:
    sim = 0.3875e-6
    return views_check.arc_agrees(sim, sim * (1 + SIGN[side] * x))


def history_cover(x: float, side: str) -> bool:
    import test_cases
    table = {e: 6.0e-3 for e in test_cases.TIMING}
    return test_cases.uncovered(table, {"1000 s": {e: v * (1 + x) for e, v in table.items()}}) == []


# ---- the drivers' reports -----------------------------------------------------------------------------------------
def _delay(corner: str):
    def probe(x: float, side: str) -> bool:
        got = 5.0   # us: its figures, up to 5.2 / down to 4.8, print 3 digits to 0.01 us
        s = SIGN[side]
        text = f"{got * (1 + s * x) + s * _half_digit(got, 3):.10g}"
        return driver_reports.delay_check("p", text, got * 1e-6, corner) is None
    return probe


def driver_energy_tol(x: float, side: str) -> bool:
    got, s = 79.3, SIGN[side]   # fJ
    text = f"{got * (1 + s * x) + s * ROUNDING['driver_energy'] / 1e-15:.10g}"
    return driver_reports.energy_check("p", text, got * 1e-15) is None


def driver_ratio_tol(x: float, side: str) -> bool:
    got, s = 1.19, SIGN[side]
    text = f"{got * (1 + s * x) + s * ROUNDING['driver_ratio']:.10g}"
    return driver_reports.ratio_check("p", text, got) is None


def bench_switched(x: float, side: str) -> list[bool]:
    """ladders' far end read at x VDD from the rail it leaves, and the junction bench's Y over a phase."""
    vdd, rising = 0.3, side == "rising"
    level = x * vdd if rising else (1 - x) * vdd
    t = np.linspace(0.0, 2.0, 9)
    y = np.full_like(t, level)
    return [ladders.switched_to(level, vdd, rising),
            junction.all_switched(t, y, 1.0, (0, 1) if rising else (1, 0), vdd)]


def _static_hold(runs: tuple[tuple[str, str], ...]):
    def probe(x: float, side: str) -> list[bool]:
        bench = 0.2994   # V
        return [static_hold.level_agrees(bench + SIGN[side] * x, bench, {"build": b, "corner": k}) for b, k in runs]
    return probe


# ---- the README's sign-off figures --------------------------------------------------------------------------------
def signoff_ratio_tol(x: float, side: str) -> list[bool]:
    s = SIGN[side]
    tt, ss = 1.17, 3.0
    return [signoff_figures.ratio_check("p", tt * (1 + s * x) + s * ROUNDING["signoff_ratio"], tt) is None,
            signoff_figures.ss_check("p", ss * (1 + s * x) + s * ROUNDING["signoff_ss"], ss) is None]


def signoff_cap_tol(x: float, side: str) -> bool:
    got, s = 16.2e-15, SIGN[side]
    return signoff_figures.cap_check("p", got * (1 + s * x) + s * ROUNDING["signoff_cap"], got) is None


def signoff_hold_tol(x: float, side: str) -> bool:
    got, s = 0.95, SIGN[side]
    return signoff_figures.hold_check("p", got + s * (x + ROUNDING["signoff_hold"]), got) is None


def signoff_device_tol(x: float, side: str) -> bool:
    got, s = 5.0, SIGN[side]   # printed to 2 significant digits
    return signoff_figures.device_check("p", got * (1 + s * x) + s * _half_digit(got, 2), got) is None


def signoff_drive_tol(x: float, side: str) -> bool:
    got, s = 5.0e-9, SIGN[side]   # A, printed to 2 significant digits
    return signoff_figures.drive_check("p", got * (1 + s * x) + s * _half_digit(got, 2), got) is None


def signoff_level_tol(x: float, side: str) -> bool:
    got, s = 0.5806, SIGN[side]
    fig = got + s * (x + ROUNDING["signoff_level"])
    return signoff_figures.level_check("p", fig, got) is None


# ---- the depth bench ----------------------------------------------------------------------------------------------
def boost_figure_tol(x: float, side: str) -> list[bool]:
    want, s = 100.0, SIGN[side]
    return [boost_depth.figure_agrees(c, want * (1 + s * x) + s * ROUNDING["depth_figure"], want)
            for c in ("peak", "cb", "cpar", "textbook", "balance")]


def boost_ratio_tol(x: float, side: str) -> bool:
    want, s = 0.46, SIGN[side]
    return boost_depth.figure_agrees("ratio", want + s * (x + ROUNDING["depth_ratio"]), want)


def boost_summary_ratio_tol(x: float, side: str) -> list[bool]:
    lo, hi, s = 0.25, 0.52, SIGN[side]
    return [not boost_depth.ratio_range_off(lo + s * x, hi, lo, hi),
            not boost_depth.ratio_range_off(lo, hi + s * x, lo, hi)]


def boost_summary_gap_slack(x: float, side: str) -> bool:
    gap = 10.2
    return not boost_depth.gap_bound_off(gap + x, gap)


def boost_summary_away_slack(x: float, side: str) -> bool:
    lo, hi = 122.4, 163.2
    if side == "near end":
        return not boost_depth.away_range_off(lo - x, hi, lo, hi)
    return not boost_depth.away_range_off(lo, hi + x, lo, hi)


def _raises_not(f, *args) -> bool:
    try:
        f(*args)
    except boost_depth.DepthError:
        return False
    return True


def boost_precharge_tol(x: float, side: str) -> list[bool]:
    rail = 0.0 if side == "at ground" else boost_depth.VDD
    return [_raises_not(boost_depth._snap, rail + x, "p"), _raises_not(boost_depth._snap, rail - x, "p")]


def boost_peak_last(x: float, side: str) -> bool:
    return _raises_not(boost_depth.peak_in_time, "vp", x)


def depth_mark_on_the_bench(x: float, side: str) -> list[bool]:
    """The bench's depth verdict (boost_depth.meets_mark, the rubric's value and compare) of each lab driver at an
    error of x, either way: for [limit.depth_within]'s probe to include (not in PROBES here)."""
    return [boost_depth.meets_mark(cell, x) for cell in boost_depth.DRIVERS]


# ---- junction figures ---------------------------------------------------------------------------------------------
def junction_mv_tol(x: float, side: str) -> bool:
    got, s = 0.1624, SIGN[side]
    text = repr((got + s * (x + ROUNDING["junction_mv"])) / 1e-3)
    return junction_compare._mv("p", 0, (0, 0), text, got).problem() is None


def junction_rel_tol(x: float, side: str) -> bool:
    got, s = 5.0e-9, SIGN[side]   # A, printed to 3 significant digits
    text = repr(got * (1 + s * x) + s * _half_digit(got, 3))
    m = re.match(r"(\S+)", text)
    return junction_compare._fig("p", "report", 0, m, 1, 1.0, "rel", got).problem() is None


PROBES = {
    "liberty_delay_tol": _within(("cell_rise", "cell_fall")),
    "liberty_transition_tol": _within(("rise_transition", "fall_transition")),
    "liberty_energy_tol": _within(("rise_power", "fall_power")),
    "liberty_capacitance_tol": _within(("rise_capacitance", "fall_capacitance", "capacitance")),
    "liberty_leakage_tol": _within(("leakage_power", "cell_leakage_power")),
    "liberty_limit_tol": liberty_limit_tol,
    "liberty_energy_floor": liberty_energy_floor,
    "liberty_leakage_floor": liberty_leakage_floor,
    "liberty_settled_level": liberty_settled_level,
    "views_leakage_floor": views_leakage_floor,
    "views_energy_floor": views_energy_floor,
    "views_max_transition_slack": views_max_transition_slack,
    "arc_resimulation_within": arc_resimulation_within,
    "history_cover": history_cover,
    "driver_delay_tol_tt": _delay("tt"),
    "driver_delay_tol_ss": _delay("ss"),
    "driver_energy_tol": driver_energy_tol,
    "driver_ratio_tol": driver_ratio_tol,
    "bench_switched": bench_switched,
    "static_hold_level_tol": _static_hold((("fast", "tt"), ("fast", "ss"), ("sleep-lean", "tt"))),
    "static_hold_slow_level_tol": _static_hold((("sleep-lean", "ss"),)),
    "signoff_ratio_tol": signoff_ratio_tol,
    "signoff_cap_tol": signoff_cap_tol,
    "signoff_hold_tol": signoff_hold_tol,
    "signoff_device_tol": signoff_device_tol,
    "signoff_drive_tol": signoff_drive_tol,
    "signoff_level_tol": signoff_level_tol,
    "boost_figure_tol": boost_figure_tol,
    "boost_ratio_tol": boost_ratio_tol,
    "boost_summary_ratio_tol": boost_summary_ratio_tol,
    "boost_summary_gap_slack": boost_summary_gap_slack,
    "boost_summary_away_slack": boost_summary_away_slack,
    "boost_precharge_tol": boost_precharge_tol,
    "boost_peak_last": boost_peak_last,
    "junction_mv_tol": junction_mv_tol,
    "junction_rel_tol": junction_rel_tol,
}
