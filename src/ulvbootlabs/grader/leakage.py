"""Sleep leakage: the current drawn from every supply pin of the cell (VPWR and VPB share the bench's supply
source, grader/ladder.py) with its input held high and held low, averaged over the last 10 % of a held phase of
the ladder bench (tt: 1 ms held, ss: 1 s), after the edge into that state. It includes what a boosted node
returns to a rail while it decays, so it can be slightly negative for a sleep-lean driver. (The library's
steady-state figures are in the Liberty and reports/leakage.md, from the independent bench.)"""
from __future__ import annotations

from .labs import Item, Lab


def _pa(i: float) -> str:
    return f"{i * 1e12:.4g} pA"


def items(lb: Lab, build: str, corner: str, b: dict, scored: bool) -> tuple[list[Item], list[str]]:
    out, info = [], []
    metric = f"leakage__{build}"
    limit, cmp = lb.mark(metric)
    for state in ("A=1", "A=0"):
        i = b["leak"].get(state)
        label = f"{build} {corner} {state}"
        if b.get("note"):
            ok, why = False, f"not measurable: {b['note']} (the shunts carry current of their own)"
        elif i is None:
            ok, why = False, "no supply current measured"
        else:
            ok = lb.passes(metric, i)
            why = f"{_pa(i)} from VPWR and VPB with the input held {'high' if state == 'A=1' else 'low'} (mark {cmp} {_pa(limit)})"
        if scored:
            out.append(Item("leakage", label, ok, why))
        else:
            info.append(f"leakage [{label}] {why}")
    return out, info
