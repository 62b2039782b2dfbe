"""python -m ulvbootlabs.libcheck -j N [--libs DIR] [--out FILE] [--report-only] [--cells NAME ...]

Runs the independent bench for every cell, build and corner (and the kit's three cells), saves the measurements
in build/libcheck/*.json, compares the Liberty files under --libs (default views/) and writes the report
(default reports/liberty-check.md). Exit status 1 if any entry is outside its tolerance."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .. import ROOT
from ..cells import library
from . import report, runs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ulvbootlabs.libcheck", description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2, help="worker processes (one ngspice each)")
    ap.add_argument("--libs", type=Path, default=ROOT / "views", help="tree holding <lib>/<lib>__<corner>.lib")
    ap.add_argument("--out", type=Path, default=report.OUT, help="report file")
    ap.add_argument("--report-only", action="store_true", help="compare the saved measurements; no simulation")
    ap.add_argument("--cells", nargs="*", help="only these cells (development)")
    args = ap.parse_args(argv)
    if not args.report_only:
        start = time.monotonic()
        jobs = runs.plan(args.libs, library(args.cells), kit=not args.cells)
        print(f"libcheck: {len(jobs)} runs on {args.j} workers", flush=True)
        runs.run(jobs, args.j)
        print(f"libcheck: bench done in {time.monotonic() - start:.0f} s", flush=True)
    bad = report.write(args.libs, runs.load_saved(), args.out)
    print(f"libcheck: report {args.out}; {len(bad)} rows outside tolerance", flush=True)
    for r in bad:
        print(f"  {r.entry} {r.cell} {r.build} {r.corner} {r.point}: Liberty {report.fmt(r.liberty)} bench "
              f"{report.fmt(r.measured)} ({r.why})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
