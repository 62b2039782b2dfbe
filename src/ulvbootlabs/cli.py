"""ulvbootlabs: one command, with a subcommand per stage."""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import BUILD, unmet
from .cells import library
from .tech import BUILDS


def _jobs(n: int | None) -> int:
    return n or max(1, min(os.cpu_count() or 2, 8))


def cmd_build(a) -> int:
    from . import array, flow, kitxor
    from .report import table

    cells = library(a.cells or None)
    builds = a.builds or list(BUILDS)
    taps = [c for c in library(["tap"])]
    t0 = time.time()
    results, tapinfo = [], {}
    todo = [(c, b) for c in cells if c.kind != "tap" for b in builds]
    total = len(todo) + len(builds)
    done = 0
    with ProcessPoolExecutor(_jobs(a.jobs)) as ex:
        # taps first: every other cell is signed off between two of them
        for fut in as_completed([ex.submit(flow.signoff, taps[0], b, None) for b in builds]):
            r = fut.result()
            tapinfo[r.build] = (r.name, r.width)
            done += 1
            print(f"[{done}/{total}] {r.name}: {'ok' if r.ok else 'FAIL'} ({time.time() - t0:.0f} s)", flush=True)
            if "tap" in {c.name for c in cells}:
                results.append(r)
        futs = {ex.submit(flow.signoff, c, b, tapinfo[b]): (c, b) for c, b in todo}
        for fut in as_completed(futs):
            r = fut.result()
            results.append(r)
            done += 1
            bad = [s for s, (ok, _) in r.steps.items() if not ok]
            print(f"[{done}/{total}] {r.name}: {'ok' if r.ok else 'FAIL ' + ', '.join(bad)} ({time.time() - t0:.0f} s)",
                  flush=True)
    results.sort(key=lambda r: (r.build, r.cell))
    extra = []
    if not a.cells:
        extra.append(array.check(results, tapinfo))
        print(f"abutment array: {'clean' if extra[-1][1] else 'FAIL'} {extra[-1][2]}", flush=True)
        extra.append(kitxor.check(results))
        print(f"kit XOR: {'pass' if extra[-1][1] else 'FAIL'} {extra[-1][2]}", flush=True)
    text = table(results, extra)
    BUILD.mkdir(exist_ok=True)
    (BUILD / "report.md").write_text(text)
    (BUILD / "taps.md").write_text(array.plan().report())
    print(text)
    print(array.plan().report())
    print(f"wrote {BUILD / 'report.md'} in {time.time() - t0:.0f} s")
    checks = {unmet.check_id("build", r.name, s): v for r in results for s, v in r.steps.items()}
    if not results or any(not r.steps for r in results):
        checks[unmet.check_id("build", "library", "every cell signed off")] = (False, "a cell has no result")
    checks.update({unmet.check_id("build", "library", n): (ok, t) for n, ok, t in extra})
    subjects = [r.name for r in results] + ([] if a.cells else ["library"])
    return _judge("build", subjects, checks)


def _judge(stage: str, subjects: list[str], checks: dict) -> int:
    """A stage passes when every failing check is a row of unmet.toml and no row of it passes (unmet.py)."""
    ok, lines = unmet.verdict(stage, subjects, checks)
    print("\n".join(lines), flush=True)
    return 0 if ok else 1


def cmd_views(a) -> int:
    """Characterize every cell (both builds, tt and ss) and write Liberty, Verilog and LEF to build/views."""
    import shutil

    from . import views
    from .views import check as vcheck
    out = views.generate(_jobs(a.jobs))
    print(f"wrote {out}")
    if a.update:
        if views.COMMITTED.exists():
            shutil.rmtree(views.COMMITTED)
        shutil.copytree(out, views.COMMITTED)
        print(f"copied to {views.COMMITTED}")
    diff = views.differences(out, views.COMMITTED)
    for d in diff:
        print(d)
    print("views: regenerated views equal the committed ones" if not diff else f"views: {len(diff)} files differ")
    checks = {unmet.check_id("views", "library", "regenerated views equal the committed ones"):
              (not diff, "; ".join(diff) or "equal")}
    subjects = ["library"]
    for lib in sorted(out.rglob("*.lib")):  # physics and limits of every table (views/check.py)
        faults = vcheck.table_faults(lib.read_text())
        subjects.append(lib.stem)
        checks[unmet.check_id("views", lib.stem, "tables keep physics and limits")] = (
            not faults, "; ".join(faults[:5]) + (f" (+{len(faults) - 5})" if len(faults) > 5 else "") or "kept")
    from .independent import checks as independent
    checks.update(independent(_jobs(a.jobs), a.update, subjects))
    return _judge("views", subjects, checks)


def cmd_datasheets(a) -> int:
    from .views import datasheet
    print(f"wrote {datasheet.generate(library(a.cells or None))}")
    return 0


def cmd_block(a) -> int:
    """Place and route the block (tests/cases/ulvb_block.v) and sign it off; outputs in build/block."""
    from .pnr.block import run
    from .readme_figures import block_stage
    ok, _ = run(_jobs(a.jobs), docs=a.docs, last=(block_stage,))
    return 0 if ok else 1


def cmd_taps(a) -> int:
    from .array import plan
    print(plan().report())
    return 0


def cmd_check_stick(a) -> int:
    from .stick import StickError, parse
    rc = 0
    for f in a.files:
        try:
            parse(f)
            print(f"{f}: ok")
        except StickError as e:
            print(e)
            rc = 1
    return rc


def cmd_grade(a) -> int:
    """Grade one cell folder for one lab; exit 0 only with full marks."""
    from pathlib import Path
    from .grader.checks import grade
    from .grader.labs import SubmissionError, score
    from .verify.tools import SafetyNetTimeout
    try:
        text, items, lab, _ = grade(a.lab, Path(a.cell), jobs=a.jobs or 2, builds=a.builds)
    except SubmissionError as e:
        print(e)
        return 2
    except SafetyNetTimeout as e:  # a hung tool run: no score at all, never a silently lost mark
        print(e if str(e).startswith("SAFETY NET:") else f"SAFETY NET: {e}", flush=True)
        print("grade aborted: a tool run passed its safety net (a hang to fix, not a result); no score given")
        return 3
    print(text, flush=True)
    sc = score(lab, items)
    return 0 if all(g >= p - 1e-9 for g, p, _ in sc.values()) else 1


def cmd_unmet(a) -> int:
    """Print the list of figures not yet met, with what the last run measured; --check: fail on a failure the list
    does not hold or a row that passes; --release: fail while the list holds any row. --list: another list file
    (the tests plant one)."""
    if a.list:
        unmet.LIST = Path(a.list).resolve()
    try:
        listed = unmet.rows()
        print(unmet.text(), end="")
    except unmet.ListError as e:
        print(e)
        return 2
    rc = 0
    if a.check:
        rec = unmet.load()
        unexpected, stale = unmet.reconcile(rec, listed)
        missing = [s for s in unmet.STAGES if s not in rec]
        for line in [f"UNLISTED FAILURE {u}" for u in unexpected] + [f"STALE ROW {s}" for s in stale] + \
                [f"NOT RUN: stage {s} recorded nothing (run `make all`)" for s in missing]:
            print(line)
        rc = 1 if unexpected or stale or missing else 0
    if a.release and listed:
        print(f"release refused: {unmet.LIST.name} holds {len(listed)} row(s); a release is cut only when it is empty")
        rc = 1
    return rc


def cmd_brief(a) -> int:
    """The map of the brief (tech/brief.toml): one check per row, judged against unmet.toml."""
    from . import brief
    return brief.run(Path(a.map) if a.map else brief.MAP, Path(a.records) if a.records else unmet.RECORDS)


def cmd_ci_time(a) -> int:
    from .brief import ci_time
    ok, text = ci_time(a.seconds)
    print(text)
    return 0 if ok else 1


def cmd_tables(a) -> int:
    from .grader import drivers, tables
    if a.only in (None, "leakage", "delays"):
        try:
            for f in tables.generate(jobs=_jobs(a.jobs), only=a.only):
                print(f"wrote {f}")
        except RuntimeError as e:
            print(f"tables: {e}")
            return 1
    if a.only in (None, "drivers"):
        print(f"wrote {drivers.generate(jobs=_jobs(a.jobs))}")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="ulvbootlabs", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build, sign off and report every cell (both builds)")
    b.add_argument("cells", nargs="*", help="only these cells (default: the whole library)")
    b.add_argument("--build", dest="builds", action="append", choices=list(BUILDS))
    b.add_argument("-j", "--jobs", type=int)
    b.set_defaults(func=cmd_build)
    v = sub.add_parser("views", help="characterize and write Liberty/Verilog/LEF; compare with views/")
    v.add_argument("-j", "--jobs", type=int)
    v.add_argument("--update", action="store_true", help="copy the regenerated views into views/ (to commit)")
    v.set_defaults(func=cmd_views)
    d = sub.add_parser("datasheets", help="one-page datasheet per cell, with the kit's cells on the same bench")
    d.add_argument("cells", nargs="*")
    d.set_defaults(func=cmd_datasheets)
    k = sub.add_parser("block", help="place and route a block of every cell (OpenROAD); timing, DRC, LVS of its GDS")
    k.add_argument("-j", "--jobs", type=int)
    k.add_argument("--docs", action="store_true", help="also copy the block's picture to docs/block.png")
    k.set_defaults(func=cmd_block)
    t = sub.add_parser("taps", help="print the tap distance derivation")
    t.set_defaults(func=cmd_taps)
    s = sub.add_parser("check-stick", help="parse stick diagrams and report errors by file:line:column")
    s.add_argument("files", nargs="+")
    s.set_defaults(func=cmd_check_stick)
    g = sub.add_parser("grade", help="grade a cell folder for a lab (labs/lab1..lab4): score per check, with reasons")
    g.add_argument("lab", help="lab1 .. lab4")
    g.add_argument("cell", help="cell folder: <name>.stick and cell.toml")
    g.add_argument("--build", dest="builds", action="append", choices=list(BUILDS), help="only this build")
    g.add_argument("-j", "--jobs", type=int, help="worker processes (default 2)")
    g.set_defaults(func=cmd_grade)
    u = sub.add_parser("unmet", help="print the list of figures not yet met (unmet.toml) with the last run's state")
    u.add_argument("--check", action="store_true", help="exit 1 on a failure the list does not hold or a stale row")
    u.add_argument("--release", action="store_true", help="exit 1 while the list holds any row")
    u.add_argument("--list", help="read this list instead of unmet.toml (for tests)")
    u.set_defaults(func=cmd_unmet)
    br = sub.add_parser("brief", help="judge every row of the map of the brief (tech/brief.toml) on the last run")
    br.add_argument("--map", help="another map file (for tests)")
    br.add_argument("--records", help="another folder of stage records (for tests; default build/checks)")
    br.set_defaults(func=cmd_brief)
    ct = sub.add_parser("ci-time", help="exit 1 when SECONDS is past the statement's CI time limit")
    ct.add_argument("seconds", type=float)
    ct.set_defaults(func=cmd_ci_time)
    tb = sub.add_parser("tables", help="regenerate reports/leakage.md, reports/driver-delays.md and reports/drivers.md")
    tb.add_argument("-j", "--jobs", type=int)
    tb.add_argument("--only", choices=["leakage", "delays", "drivers"], help="one table only")
    tb.set_defaults(func=cmd_tables)
    a = ap.parse_args(argv)
    if a.cmd in ("build", "views", "datasheets", "block", "grade", "tables"):  # the subcommands that read the kit
        from . import kit
        if not kit.check():  # one `nokit:` line, before anything reads it
            return 2
    from .cells import CellError
    from .verify.tools import SafetyNetTimeout
    try:
        return a.func(a)
    except CellError as e:  # a cell folder or cell.toml that cannot be a cell: its file and key, never a traceback
        print(e, flush=True)
        return 2
    except SafetyNetTimeout as e:  # a hung tool run (a table run, a Magic run of the flow): loud, never a result
        print(e if str(e).startswith("SAFETY NET:") else f"SAFETY NET: {e}", flush=True)
        return 3


if __name__ == "__main__":
    sys.exit(main())
