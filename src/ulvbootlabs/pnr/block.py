"""`ulvbootlabs block`: from the block's Verilog to a signed-off GDS, with a report of every stage and its time.

Stages: cells (draw any cell whose GDS or schematic is missing or older than its source), platform, floorplan,
place, route (OpenROAD), placement checks, timing (OpenSTA, tt and ss), merge (KLayout), DRC (Magic and
KLayout), LVS (Magic extraction + netgen), picture, then what the caller adds (the CLI: the README's figures of
the block, readme_figures.block_stage). Outputs go to build/block/.
"""
from __future__ import annotations

import json
import shutil
import time
from collections.abc import Callable
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from .. import BUILD, ROOT, netlist, unmet
from ..cells import Cell, library
from ..flow import dirs, draw
from ..tech import BUILDS
from . import BLOCK, Stage, platform, route, signoff, spec, sta

DOCS_PNG = ROOT / "docs" / "block.png"


def _stale(cell: Cell, build: str) -> bool:
    name = cell.full_name(build)
    outs = [BUILD / "gds" / f"{name}.gds", BUILD / "netlist" / f"{name}.spice"]
    src = max(p.stat().st_mtime for p in cell.folder.iterdir())
    return any(not p.exists() or p.stat().st_mtime < src for p in outs)


def _draw(cell: Cell, build: str) -> str:
    d = dirs()
    draw(cell, build, d)
    netlist.write(cell, build, d["netlist"] / f"{cell.full_name(build)}.spice")
    return cell.full_name(build)


def cells_stage(jobs: int) -> Stage:
    st, t0 = Stage("cells (GDS + schematic)"), time.time()
    todo = [(c, b) for c in library() for b in BUILDS if _stale(c, b)]
    if todo:
        with ProcessPoolExecutor(jobs) as ex:
            list(ex.map(_draw, *zip(*todo)))
    left = [c.full_name(b) for c in library() for b in BUILDS if _stale(c, b)]
    st.ok = not left
    st.summary = (f"drew {len(todo)} cells" if todo else "all up to date") + (f"; missing {left}" if left else "")
    st.seconds = round(time.time() - t0, 1)
    return st


STAGES = 13  # cells, platform, floorplan, place, route, placement checks, timing, limits, merge, DRC, LVS, picture,
#              the README's figures of the block


def report(stages: list[Stage], total: float, judged: list[str]) -> str:
    lines = ["# Block sign-off (`ulvbootlabs block`)", "", "| stage | result | time s | detail |", "|---|---|---|---|"]
    for s in stages:
        lines.append(f"| {s.name} | {'pass' if s.ok else 'FAIL'} | {s.seconds:g} | {s.summary} |")
    lines += ["", f"Total {total:.0f} s.", "", "Against the list of unmet figures (unmet.toml):", ""]
    return "\n".join(lines + [f"- {j}" for j in judged] + [""])


def checks(sp_design: str, stages: list[Stage]) -> dict[str, tuple[bool, str]]:
    """Every check of the block, by unmet.toml id: a stage's own checks where it has several, else its verdict."""
    out = {}
    for s in stages:
        for name, v in (s.checks or {s.name: (s.ok, s.summary)}).items():
            out[unmet.check_id("block", sp_design, name)] = v
    if len(stages) != STAGES:
        out[unmet.check_id("block", sp_design, "every stage ran")] = (False, f"{len(stages)} of {STAGES} stages ran")
    return out


def run(jobs: int = 2, out: Path = BLOCK, docs: bool = False,
        last: tuple[Callable[[Path], Stage], ...] = ()) -> tuple[bool, list[Stage]]:
    """Run every stage, then each of `last` on the output folder (the CLI passes the README's figures of the
    block: readme_figures.block_stage); the block passes when each failing check is a row of unmet.toml and no row
    passes (a run into build/block records its checks in build/checks/block.json for that; a run elsewhere only
    reports)."""
    record = out.resolve() == BLOCK.resolve()
    t0 = time.time()
    out.mkdir(parents=True, exist_ok=True)
    sp = spec()
    stages: list[Stage] = []

    def step(s: Stage) -> bool:
        stages.append(s)
        print(f"[block] {s.name}: {'pass' if s.ok else 'FAIL'} ({s.seconds:g} s) {s.summary}", flush=True)
        return s.ok

    ok = step(cells_stage(jobs))
    ts = time.time()
    pf = platform.generate()
    ok = ok and step(Stage("platform", True, str(pf.dir), round(time.time() - ts, 1)))
    if ok:
        for s in route.place_and_route(sp, pf, out, threads=min(jobs, 2)):
            ok = step(s) and ok
    if ok:
        timing = sta.check(sp, pf, out)
        step(timing)
        step(sta.limits(timing))
        m = signoff.merge(sp, pf, out)
        if step(m):
            gds = Path(m.data["gds"])
            step(signoff.check_drc(gds, sp.design, out / "drc"))
            step(signoff.check_lvs(sp, pf, gds, out / f"{sp.design}.pg.v", out / "lvs"))
            pic = step(signoff.picture(gds, out / f"{sp.design}.png"))
            if pic and docs:
                shutil.copy(out / f"{sp.design}.png", DOCS_PNG)
            for stage in last:
                step(stage(out))
    total = time.time() - t0
    found = checks(sp.design, stages)
    if record:
        passed, judged = unmet.verdict("block", [sp.design], found)
    else:
        passed, judged = all(ok for ok, _ in found.values()), ["not recorded (a run outside the main job)"]
    (out / "report.md").write_text(report(stages, total, judged))
    (out / "result.json").write_text(json.dumps({"ok": passed, "seconds": round(total, 1),
                                                 "checks": found, "stages": [asdict(s) for s in stages]},
                                                indent=1, default=str))
    print(report(stages, total, judged))
    return passed, stages
