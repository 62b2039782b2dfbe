"""Probes of the grader's gates (tests/spec_check.py `side_failures`): each runs the grader's own comparison on a
synthetic measurement x, with each lab's rubric as the grader loads it (grader/labs.lab) or the ladder's own
constants, never with a limit passed in:

- swing_high / swing_low: grader/checks.swing_items on a ladder bench result whose far end, on one segment count of
  the rubric's (1, 4) and one swing corner (tt, ss), sits at x x VDD where the lab part's function puts it high
  ("rise") or low ("fall"), every other level on its rail; one bool per lab, part, corner and segment count.
- leakage_fast / leakage_sleep_lean: grader/leakage.items with the supply current x (A) in one input state; one bool
  per lab and scored corner.
- depth_within: grader/checks.depth_verdict on each boosted side of labs 3 and 4, its peak x (relative) beyond
  ("above") or short of ("below") VDD*Cb/(Cb+Cpar); and the independent bench's verdict on each lab driver
  (libcheck/boost_depth.meets_mark, tests/probes_bench.py) at the same error.
- hold_retained_min: grader/checks.hold_verdict on each boosted side, the boost kept x (relative) at the hold time.
- far_end_high / far_end_low: grader/energy.switched (the cell, a buffer, and the kit's inv_16, an inverter) and
  grader/tables._delay (`n/s` or a number) with one far-end level at x x VDD.
- grader_drc_errors / grader_lvs_match: grader/checks.drc_verdict with x errors from each deck, and
  grader/checks.lvs_verdict with x matches (1: netgen matched, 0: it did not).
"""
from __future__ import annotations

from ulvbootlabs.grader import checks, energy, leakage, tables
from ulvbootlabs.grader.boost import excursion, rail_of
from ulvbootlabs.grader.labs import LABS, lab
from ulvbootlabs.grader.ladder import STIM, expected
from ulvbootlabs.tech import VDD

from probes_bench import depth_mark_on_the_bench

CB, CPAR = 20e-15, 25e-15  # a boosted side's coupling and parasitic capacitance (F)
BOOST = 0.1  # V beyond the rail at the peak (hold)
DELAY = 1e-6  # s, any delay


def _labs(metric: str) -> list:
    """Every lab whose rubric holds the mark, as the grader loads it."""
    out = [lab(f.parent.name) for f in sorted(LABS.glob("*/rubric.json"))]
    return [lb for lb in out if metric in lb.metrics]


def _swing(x: float, side: str) -> list[bool]:
    high = side == "rise"
    out = []
    for lb in _labs("swing__high" if high else "swing__low"):
        segs = lb.bench["segments"]
        for part in lb.parts:
            ref = lb.reference(part)
            fn = ref.function[ref.outputs[0]]
            for corner in lb.corners("swing"):
                for n in segs:
                    levels = {}
                    for m in segs:
                        levels[m] = {}
                        for p in (2, 3):
                            want = bool(expected(fn, STIM[p]))
                            levels[m][p] = x * VDD if (m == n and want == high) else (VDD if want else 0.0)
                    b = {"vdd": VDD, "levels": levels, "delay": {m: {"rise": DELAY, "fall": DELAY} for m in segs}}
                    out += [i.ok for i in checks.swing_items(lb, "fast", corner, b, fn)]
    return out


def _leakage(build: str):
    states = {"input high": "A=1", "input low": "A=0"}

    def probe(x: float, side: str) -> list[bool]:
        out = []
        for lb in _labs(f"leakage__{build}"):
            for corner in lb.corners("leakage"):
                b = {"leak": {s: (x if s == states[side] else 0.0) for s in states.values()}}
                its, _ = leakage.items(lb, build, corner, b, True)
                out += [i.ok for i in its if i.label.endswith(states[side])]
        return out
    return probe


def _depth(x: float, side: str) -> list[bool]:
    out = []
    xt = VDD * CB / (CB + CPAR)
    for lb in _labs("depth__error"):
        for spec in lb.boost.values():
            rail = rail_of(spec)
            xm = xt * (1 + x if side == "above" else 1 - x)
            peak = rail - xm if rail == 0.0 else rail + xm
            e = {"v": peak, "cb_eff": CB, "cpar": CPAR, "textbook": xt}
            out.append(checks.depth_verdict(lb, spec["probe"], peak, rail, e)[0])
    return out + depth_mark_on_the_bench(x, side)


def _hold(x: float, side: str) -> list[bool]:
    out = []
    for lb in _labs("hold__retained"):
        for spec in lb.boost.values():
            rail = rail_of(spec)
            if (rail == 0.0) != (side == "below ground"):
                continue
            sign = -1.0 if rail == 0.0 else 1.0
            peak, held = rail + sign * BOOST, rail + sign * x * BOOST
            assert abs(excursion(held, rail) / excursion(peak, rail) - x) < 1e-9
            for corner in lb.corners("hold"):
                out.append(checks.hold_verdict(lb, spec["probe"], peak, held, rail, lb.bench["hold_time"][corner])[0])
    return out


def _far_end(high: bool):
    def probe(x: float, side: str) -> list[bool]:
        if side == "energy bench":
            out = []
            for fn in ("A", "~A"):  # the cell (a driver: Y = A) and the kit's inv_16
                levels = {}
                for p in (2, 3):
                    want = bool(expected(fn, STIM[p]))
                    levels[p] = x * VDD if want == high else (VDD if want else 0.0)
                out.append(energy.switched(levels, fn, VDD))
            return out
        levels = {2: x * VDD, 3: 0.0} if high else {2: VDD, 3: x * VDD}
        r = {"ok": True, "vdd": VDD, "delay": {1: {"rise": DELAY, "fall": DELAY}}, "levels": {1: levels}}
        return [tables._delay(r, 1, edge) != "n/s" for edge in ("rise", "fall")]
    return probe


def _drc(x: float, side: str) -> list[bool]:
    return [checks.drc_verdict(lb, side, int(x)) for lb in _labs(f"{side}__errors")]


def _lvs(x: float, side: str) -> list[bool]:
    return [checks.lvs_verdict(lb, bool(x)) for lb in _labs("lvs__match")]


PROBES = {
    "swing_high": _swing,
    "swing_low": _swing,
    "leakage_fast": _leakage("fast"),
    "leakage_sleep_lean": _leakage("sleep-lean"),
    "depth_within": _depth,
    "hold_retained_min": _hold,
    "far_end_high": _far_end(True),
    "far_end_low": _far_end(False),
    "grader_drc_errors": _drc,
    "grader_lvs_match": _lvs,
}
