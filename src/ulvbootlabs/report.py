"""The per-cell sign-off report: one row a cell and build, printed and written as markdown; then the static state
of every cell with a function, one row a cell, build and case."""
from __future__ import annotations

from .flow import Result
from .tech import STATIC_HOLD, STATIC_WITHIN

COLUMNS = [("magic_drc", "Magic DRC"), ("klayout_drc", "KLayout DRC"), ("lvs", "LVS"),
           ("sim_tt", "post-ext tt"), ("sim_ss", "post-ext ss"), ("static", "static state")]


def _mark(r: Result, step: str) -> str:
    if step == "static":
        st = [ok for s, (ok, _) in r.steps.items() if s.startswith("static")]
        if not st:
            return "-"
        return "pass" if all(st) else f"FAIL ({st.count(False)} of {len(st)})"
    if step not in r.steps:
        return "not run"
    ok, _ = r.steps[step]
    return "clean" if ok and "drc" in step else ("pass" if ok else "FAIL")


def static_table(results: list[Result]) -> list[str]:
    rows = [(r, s[len("static "):], ok, t) for r in results for s, (ok, t) in r.steps.items() if s.startswith("static ")]
    if not rows:
        return []
    holds = ", ".join(f"{c} {h:g} s" for c, h in STATIC_HOLD.items())
    out = ["## Static state", "",
           f"DC operating point of every input state, and each state held after an edge into it ({holds}); "
           f"every output within {STATIC_WITHIN:.0%} of VDD of its rail (R+C extraction, `verify/static.py`).", "",
           "| cell | check | result | outputs |", "|---|---|---|---|"]
    for r, case, ok, text in rows:
        out.append(f"| {r.name} | {case} | {'pass' if ok else 'FAIL'} | {text.split(': ', 1)[-1]} |")
    return out + [""]


def table(results: list[Result], extra: list[tuple[str, bool, str]] = ()) -> str:
    out = ["| cell | build | width um | " + " | ".join(h for _, h in COLUMNS) + " |",
           "|---|---|---|" + "---|" * len(COLUMNS)]
    for r in results:
        out.append(f"| {r.name} | {r.build} | {r.width:g} | " + " | ".join(_mark(r, s) for s, _ in COLUMNS) + " |")
    fails = [(r.name, s, t) for r in results for s, (ok, t) in r.steps.items() if not ok]
    lines = ["# Sign-off report", "", *out, ""]
    if extra:
        lines += ["| library check | result | detail |", "|---|---|---|"]
        lines += [f"| {n} | {'pass' if ok else 'FAIL'} | {t} |" for n, ok, t in extra]
        lines.append("")
    lines += static_table(results)
    if fails:
        lines += ["## Failures", ""] + [f"- {n} {s}: {t}" for n, s, t in fails] + [""]
    return "\n".join(lines)
