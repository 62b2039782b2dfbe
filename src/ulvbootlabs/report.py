"""The per-cell sign-off report: one row a cell and build, printed and written as markdown."""
from __future__ import annotations

from .flow import Result

COLUMNS = [("magic_drc", "Magic DRC"), ("klayout_drc", "KLayout DRC"), ("lvs", "LVS"),
           ("sim_tt", "post-ext tt"), ("sim_ss", "post-ext ss")]


def _mark(r: Result, step: str) -> str:
    if step not in r.steps:
        return "not run"
    ok, _ = r.steps[step]
    return "clean" if ok and "drc" in step else ("pass" if ok else "FAIL")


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
    if fails:
        lines += ["## Failures", ""] + [f"- {n} {s}: {t}" for n, s, t in fails] + [""]
    return "\n".join(lines)
