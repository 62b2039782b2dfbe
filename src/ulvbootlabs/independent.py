"""The views stage's independent checks: the committed Liberty against the independent bench (libcheck), every
cell and build, tt and ss; the drivers' reports (every delay, energy and static-hold level) and the junction report
(every case) against the same bench; the bench's report
and the leakage table it feeds, regenerated and compared with reports/ byte for byte. One check id per verdict
(unmet.check_id), recorded by `ulvbootlabs views` with the rest of its stage."""
from __future__ import annotations

import time

from . import BUILD, ROOT, readme_figures, unmet, views
from .cells import library
from .grader import tables
from .libcheck import (boost_depth, compare, driver_reports, junction, junction_terms, ladders, report, runs,
                       signoff_figures, static_hold)
from .tech import BUILDS


def checks(jobs: int, update: bool, subjects: list[str]) -> dict:
    """Run the three benches (jobs workers) and return {check id: (ok, text)}; subjects gets each cell's name.
    update: write the regenerated bench report and leakage table into reports/ first."""
    t0 = time.time()
    todo = runs.plan(views.COMMITTED, library())
    print(f"independent bench: {len(todo)} runs on {jobs} workers", flush=True)
    runs.run(todo, jobs)
    meas = runs.load_saved()
    rows = compare.compare_all(views.COMMITTED, meas)
    print(f"independent bench: {len(rows)} comparisons, {sum(not r.ok for r in rows)} outside tolerance "
          f"({time.time() - t0:.0f} s)", flush=True)
    out = {}
    for c in library():
        for b in BUILDS:
            name = c.full_name(b)
            mine = [r for r in rows if r.cell == c.name and r.build == b]
            bad = [f"{r.entry} {r.corner} {r.point}: Liberty {report.fmt(r.liberty)} bench {report.fmt(r.measured)}"
                   for r in mine if not r.ok]
            subjects.append(name)
            out[unmet.check_id("views", name, "liberty agrees with the independent bench")] = (
                bool(mine) and not bad, "; ".join(bad[:5]) or f"{len(mine)} entries within tolerance")
    lib_rows = [r for r in rows if r.cell == "-"]
    out[unmet.check_id("views", "library", "library entries agree with the independent bench")] = (
        bool(lib_rows) and all(r.ok for r in lib_rows), f"{len(lib_rows)} entries")
    # the drivers' reports (grader benches on the R+C extraction) against the same bench (libcheck/ladders.py)
    doc = ladders.run(ladders.plan(), jobs)
    bad = driver_reports.faults(*((ROOT / "reports" / f).read_text() for f in ("driver-delays.md", "drivers.md")),
                                doc)
    print(f"independent bench: reports/drivers.md and driver-delays.md, {len(bad)} figures outside tolerance "
          f"({time.time() - t0:.0f} s)", flush=True)
    out[unmet.check_id("views", "library", "drivers' reports agree with the independent bench")] = (
        not bad, "; ".join(bad[:5]) or f"{len(doc['runs'])} runs agree")
    # drivers.md's static-hold levels and verdicts (libcheck/static_hold.py)
    sdoc = static_hold.run(static_hold.plan(), jobs)
    bad = static_hold.faults((ROOT / "reports" / "drivers.md").read_text(), sdoc)
    print(f"independent bench: reports/drivers.md's static hold, {len(bad)} figures outside tolerance "
          f"({time.time() - t0:.0f} s)", flush=True)
    out[unmet.check_id("views", "library", "drivers' static hold agrees with the independent bench")] = (
        not bad, "; ".join(bad[:5]) or f"{len(sdoc['runs'])} runs agree")
    # the README's sign-off figures: rise/fall ratios, the decap's value, the fast boot_ee's hold
    fdoc = signoff_figures.run(signoff_figures.plan(), jobs)
    bad = signoff_figures.faults((ROOT / "README.md").read_text(), fdoc)
    print(f"independent bench: README's sign-off figures, {len(bad)} outside tolerance ({time.time() - t0:.0f} s)",
          flush=True)
    out[unmet.check_id("views", "library", "README's sign-off figures agree with the independent bench")] = (
        not bad, "; ".join(bad[:5]) or f"{len(fdoc['runs'])} runs agree")
    # the boost depth the labs grade, against the statement's mark VDD*Cb/(Cb+Cpar): every driver, build and side,
    # and the README's table of it
    ddoc = boost_depth.run(boost_depth.plan(), jobs)
    bad = boost_depth.faults((ROOT / "README.md").read_text(), ddoc)
    marks = boost_depth.verdicts(ddoc)
    print(f"independent bench: README's depth table, {len(bad)} faults; {sum(not ok for ok, _ in marks.values())} "
          f"of {len(marks)} sides miss the statement's depth mark ({time.time() - t0:.0f} s)", flush=True)
    out[unmet.check_id("views", "library", "README's depth table agrees with the independent bench")] = (
        not bad, "; ".join(bad[:5]) or "agrees")
    for (cell, build, side), (ok, why) in marks.items():
        name = f"{BUILDS[build]['lib']}__{cell}"
        out[unmet.check_id("views", name, boost_depth.check_name(cell, side))] = (ok, why)
    # the junction report's worst nodes and limit, and the README's figures of it (libcheck/junction.py)
    jdoc = junction.run(junction.plan(), jobs)
    bad = junction_terms.faults((ROOT / "reports" / "junction.md").read_text(), (ROOT / "README.md").read_text(),
                                jdoc)
    print(f"independent bench: reports/junction.md, {len(bad)} figures outside tolerance "
          f"({time.time() - t0:.0f} s)", flush=True)
    out[unmet.check_id("views", "library", "junction report agrees with the independent bench")] = (
        not bad, "; ".join(bad[:5]) or "agrees")
    # every figure the README states about the views, the reports and the bench's comparison (readme_figures.py)
    bad, n = readme_figures.check("views")
    print(f"README's figures of the views: {len(bad)} of {n} disagree with this run", *bad[:10], sep="\n  ",
          flush=True)
    out[unmet.check_id("views", "library", "README's figures of the views agree with them")] = (
        not bad, "; ".join(bad[:5]) or f"{n} figures agree")
    for name, text in (("liberty-check.md", report.render(views.COMMITTED, meas, rows)),
                       ("leakage.md", tables.leakage_md())):
        (BUILD / "reports").mkdir(parents=True, exist_ok=True)
        (BUILD / "reports" / name).write_text(text)
        committed = ROOT / "reports" / name
        if update:
            committed.write_text(text)
        same = committed.exists() and committed.read_text() == text
        out[unmet.check_id("views", "library", f"reports/{name} regenerates byte for byte")] = (
            same, "equal" if same else f"differs from build/reports/{name}")
    return out
