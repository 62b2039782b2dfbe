"""The drivers' reports on the independent bench: reports/drivers.md and reports/driver-delays.md re-measured.

python -m ulvbootlabs.libcheck.ladders -j N   ->  build/libcheck/ladders.json (tests/test_driver_reports.py)

Each figure is measured with the bench's own code (bench.transient on its own decks, wave.py's crossings and
integrals) at the report's own condition: the driver (boot_conv, boot_ee; both builds) or the kit's
sky130_fd_sc_hd__inv_16 (its own netlist), the corner (tt 25 C, ss -40 C), the supply, and N segments of the lab's
met4 wire as a lumped capacitor of N x SEG_C; input edges of 10 ns 0-100 % (slew 8 ns 10-90 %); each input level
held HOLD[corner] x STRETCH (the reports' holds); delays 50 %-50 %, output edges after a preamble edge.

Load: near threshold the drivers' output resistance is megaohms, so the wire's 157 ohm a segment barely matters: on
the bench, four pi sections (C/2, R, C/2; delay to the far end) and the lumped 4 x C gave delays within 0.005 % and
energies per cycle within 0.002 % of each other (fast boot_conv and inv_16 at tt 0.50 V, among the fastest edges of
the reports: 225 ns and 419 ns, against the ladder's own RC of ~0.1 ns).

Netlist: each driver's R+C Magic extraction (build/ext/<lib>__<cell>.rc.spice), as the reports: 2-4x the run time
of the C-only one (11-21 s against ~4.5 s a run at tt 0.45 V), and the only one that agrees with them. On the
C-only extraction every driver came out slower at tt 0.45 V, by 0.5-11 % on the rise and 9-26 % on the fall (fast
boot_conv fall into 1 segment: 0.882 us against the report's 0.709 us; its internal nodes carry up to 2x the
capacitance they have in the R+C netlist); on the R+C one all tt 0.45 V figures are within 0.7 %.

Resolution: the bench's own two passes, with FINE_POINTS = 100 uniform breakpoints over each measured edge instead
of the Liberty runs' 1500: 300 moved no delay by more than 0.05 % at tt and 0.2 % at ss (transitions 0.3 %) from
1500 on the 50 runs of the 4-segment and 0.45 V rows; 100 moved none by more than 0.006 % from 300 (fast boot_ee
and inv_16 at tt 0.45 V 1 segment, tt 0.30 V 1 segment, ss 0.30 V 4 segments) and cut a run by 12 %. Breakpoints
are most of a run's cost (ngspice restarts its step after each): GEO_PER_DECADE = 10 instead of 25 and
MEAN_POINTS = 30 instead of 300 (GEO_PER_DECADE now the deck's default too) moved no delay by more than 0.1 % (8 runs: fast boot_ee and sleep-lean boot_conv at
tt 0.45 V 1 segment, tt 0.30 V 1 segment, ss 0.30 V 4 segments, ss 0.45 V 2 segments) and halved a run (4.3 s
to 2.3 s on one core).
With 1500 the bench itself moves 0.1 % when its grid is halved.

Rows compared (ROWS): every row of driver-delays.md (both corners, the four supplies, 1-4 segments), which
includes drivers.md's (tt 0.45 V, 1 and 4 segments). One run per driver, build, corner, supply and N (inv_16 once
for both builds): 160 runs, 2-5 s each on one core.
The comparison and its tolerances: driver_reports.py. `--compare-only` prints it from the saved file.
"""
from __future__ import annotations

import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD
from ..tech import BUILDS
from . import bench, runs, wave

OUT = BUILD / "libcheck" / "ladders.json"
WORK = BUILD / "libcheck" / "ladders"
EXTRACTION = "rc"                 # build/ext/<lib>__<cell>.<EXTRACTION>.spice (see above)
SEG_R, SEG_C = 157.0, 75.91e-15   # one met4 segment as the reports state it (R only in the text: not simulated)
SLEW = 8e-9                       # 10-90 % of the reports' 10 ns (0-100 %) input edge
FINE_POINTS = 100                 # uniform breakpoints over each measured edge (the Liberty runs' 1500: see above)
GEO_PER_DECADE = 10               # geometric breakpoints a decade after each edge (see above)
MEAN_POINTS = 30                  # breakpoints over the window the steady current is averaged on
HOLD = {"tt": 1e-3, "ss": 1.0}    # s per input level at 0.45 V and above ...
STRETCH = {0.3: {"tt": 30.0, "ss": 600.0}, 0.4: {"tt": 3.0, "ss": 5.0}}  # ... and x this at 0.3 V, 0.4 V
READ_AT = 0.95                    # the reports read the far end at 95 % of each held level ...
SWITCHED = 0.9                    # ... and call it switched at 90 % / 10 % of VDD
DRIVERS = ("boot_conv", "boot_ee")
KIT = "sky130_fd_sc_hd__inv_16"
VDDS = (0.3, 0.4, 0.45, 0.5)
SEGS = (1, 2, 3, 4)
ENERGY = ("tt", 0.45, 4)          # drivers.md's energy per cycle: tt 0.45 V into 4 segments
# (corner, supply, segments) of every row compared: all of driver-delays.md.
ROWS = tuple((k, v, n) for k in HOLD for v in VDDS for n in SEGS)


def hold(corner: str, vdd: float) -> float:
    """The reports' time each input level is held (s) at a corner and supply."""
    f = STRETCH[0.3][corner] if vdd < 0.4 - 1e-9 else STRETCH[0.4][corner] if vdd < 0.45 - 1e-9 else 1.0
    return HOLD[corner] * f


def switched_to(v: float, vdd: float, rising: bool) -> bool:
    """The far end's level `v` read at READ_AT of the held level has switched: at least SWITCHED x VDD after a rising
    output edge, at most (1 - SWITCHED) x VDD after a falling one."""
    return v >= SWITCHED * vdd if rising else v <= (1 - SWITCHED) * vdd


@dataclass(frozen=True)
class Job:
    cell: str          # boot_conv, boot_ee or KIT
    build: str | None  # None for the kit's inv_16 (its own netlist: one row for both builds)
    corner: str
    vdd: float
    nseg: int

    @property
    def key(self) -> str:
        return f"{self.cell} {self.build or 'kit'} {self.corner} {self.vdd:g} {self.nseg}"

    @property
    def folder(self) -> Path:
        return WORK / self.key.replace(" ", "_")

    def netlist(self) -> tuple[Path, str]:
        if self.build is None:
            return runs.KIT_SPICE, KIT
        name = f"{BUILDS[self.build]['lib']}__{self.cell}"
        return runs.EXT / f"{name}.{EXTRACTION}.spice", name


def plan(rows=ROWS) -> list[Job]:
    """One job per cell, build and row; the kit's inv_16 once per row."""
    jobs = [Job(c, b, k, v, n) for k, v, n in rows for c in DRIVERS for b in BUILDS]
    return jobs + [Job(KIT, None, k, v, n) for k, v, n in rows]


def measure(job: Job, folder: Path | None = None) -> dict:
    """One run of the bench: a lumped load of nseg x SEG_C at the job's supply and hold. Returns (SI units)
    "rise"/"fall": delays keyed by the output edge (None when the output did not switch), "switched", the
    transitions, "level_A1"/"level_A0": the output at READ_AT of the held level; at drivers.md's ENERGY condition
    also the switching energy of each output edge and of the cycle: VDD x the supply current less its mean over
    the last END_WINDOW of the held level, integrated over the level: leakage out, the load's C VDD^2 in; and
    "energy_total": the supply energy of the two held levels, leakage in."""
    folder = folder or job.folder
    spice, subckt = job.netlist()
    d = runs.dut(spice, subckt, folder)
    ph, load = hold(job.corner, job.vdd), job.nseg * SEG_C
    run = bench.transient(d, job.corner, SLEW, [load], ph, folder, "lad", vdd=job.vdd, stuck_ok=True,
                          fine_points=FINE_POINTS, geo_per_decade=GEO_PER_DECADE, mean_points=MEAN_POINTS)
    w, r = run["w"], run["r"]
    t, out, isup = w["time"], w["v(out)"], bench._supply_current(w, d)
    res: dict = {"load": load, "hold": ph, "vdd": job.vdd, "rise": None, "fall": None}
    edges, switched, energy = {}, True, {}
    for te, in_rising in zip(run["edges"][1:], (True, False)):
        t1 = te + ph
        before, v_end = wave.level(t, out, te), wave.level(t, out, te + READ_AT * ph)
        res["level_A1" if in_rising else "level_A0"] = v_end
        rising = v_end > before
        on_rail = switched_to(v_end, job.vdd, rising)
        e = wave.edge(t, out, te, t1, job.vdd, rising)
        switched = switched and on_rail and e is not None
        i_end = wave.mean(t, isup, t1 - bench.END_WINDOW * ph, t1)
        key = "rise" if rising else "fall"
        energy[f"energy_{key}"] = job.vdd * wave.integral(t, isup - i_end, te, t1)
        edges[key] = (e, te + r / 2)
    res["switched"] = switched and set(edges) == {"rise", "fall"}
    if (job.corner, job.vdd, job.nseg) == ENERGY:
        t0 = run["edges"][1]
        res.update(energy, energy_cycle=sum(energy.values()),
                   energy_total=job.vdd * wave.integral(t, isup, t0, t0 + 2 * ph))
    if res["switched"]:
        for key, (e, t_in) in edges.items():
            res[key] = e["t50"] - t_in
            res[f"{key}_transition"] = e["end"] - e["start"]
    return res


def _show(j: Job, res: dict, secs: float) -> str:
    d = " / ".join("n/s" if res[k] is None else f"{res[k] * 1e6:.4g}" for k in ("rise", "fall"))
    return f"{j.key}: rise / fall {d} us ({secs:.1f} s)"


def run(jobs: list[Job], workers: int, out: Path = OUT) -> dict:
    """Every job in a pool of `workers` (runs.in_pool); saves `out` with the conditions, sorted and rounded
    (runs._fmt), so the file reads the same from run to run."""
    order = sorted(jobs, key=lambda j: (j.build is None, -hold(j.corner, j.vdd), j.key))
    done, failed = runs.in_pool(order, workers, measure, _show)
    results = {j.key: res for j, res in done}
    doc = {"extraction": EXTRACTION, "segment": {"r_ohm": SEG_R, "c_f": SEG_C}, "slew": SLEW,
           "fine_points": FINE_POINTS, "geo_per_decade": GEO_PER_DECADE, "mean_points": MEAN_POINTS, "rows": [list(r) for r in sorted({(j.corner, j.vdd, j.nseg) for j in jobs})],
           "runs": results}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(runs._fmt(doc), indent=1, sort_keys=True) + "\n")
    if failed:
        raise bench.BenchError("ladder runs failed:\n" + "\n".join(failed))
    return doc


def main(argv: list[str] | None = None) -> int:
    args = runs.report_bench_args(argv, "python -m ulvbootlabs.libcheck.ladders", __doc__, OUT)
    start = time.monotonic()
    if not args.compare_only:
        jobs = plan()
        print(f"ladders: {len(jobs)} runs on {args.j} workers", flush=True)
        run(jobs, args.j, OUT)
        print(f"ladders: {OUT} in {time.monotonic() - start:.0f} s", flush=True)
    from .. import ROOT  # what tests/test_driver_reports.py will say (the tests are the gate, not this exit status)
    from .driver_reports import faults
    bad = faults(*((ROOT / "reports" / f).read_text() for f in ("driver-delays.md", "drivers.md")),
                 json.loads(OUT.read_text()))
    print(f"ladders: {len(bad)} figures of the reports outside tolerance", *bad, sep="\n  ", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
