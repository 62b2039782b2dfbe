"""The bench's jobs: what to simulate for each cell, build and corner (points and limits read from the Liberty's
own indices), run in a pool of worker processes, each job in its own run folder, and the measurements saved as
build/libcheck/<lib>__<cell>.<corner>.json (and kit__<cell>.<corner>.json for the kit's cells)."""
from __future__ import annotations

import json
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD
from ..cells import Cell
from ..tech import BUILDS, CORNERS, LIB_HOLD, LIB_WINDOW, PDK, STATIC_HOLD, VDD
from . import bench, libparse, netlist
from .deck import Dut
from .limits import MIDDLE, points, shift_of

OUT = BUILD / "libcheck"
EXT = BUILD / "ext"
KIT_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT = ("inv_16", "buf_8", "clkbuf_16")
KIT_BUILD = "sleep-lean"  # the kit's hd cells use nfet_01v8 and pfet_01v8_hvt: the sleep-lean axes and holds
POWER = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Job:
    key: str          # measurement file stem: <lib>__<cell>.<corner> or kit__<cell>.<corner>
    part: str         # p<i><j> (table point), limit, leak
    spice: str        # netlist file
    subckt: str
    corner: str
    phase: float
    slew: float = 0.0
    loads: tuple[float, ...] = ()
    hold: float = 0.0  # leak: the steady state's hold; table points and limits: the Liberty's longest input hold

    @property
    def holds(self) -> tuple[float, ...]:
        """A table point's or limit's input history (the Liberty's header): every level held `hold`, then every
        level held one phase."""
        return (self.hold, self.hold, self.phase, self.phase)

    @property
    def cost(self) -> float:
        """Relative run time (for ordering only: the slowest first keeps both workers busy to the end)."""
        return self.phase * (1 + len(self.loads)) * (3 if self.part == "leak" else 1)


def lib_path(libs: Path, build: str, corner: str) -> Path:
    lib = BUILDS[build]["lib"]
    _, temp = CORNERS[corner]
    t = f"n{-temp:g}" if temp < 0 else f"{temp:03g}"
    return libs / lib / f"{lib}__{corner}_{t}C_0v45.lib"


def dut(spice: Path, subckt: str, folder: Path) -> Dut:
    copy, ports = netlist.copy(spice, subckt, folder.resolve())
    sig = [p for p in ports if p not in POWER]
    inp = "A" if "A" in sig else None
    outs = [p for p in sig if p != inp]
    return Dut(copy, subckt, tuple(ports), inp, outs[0] if outs else None)


def run_job(job: Job) -> tuple[str, str, dict, float]:
    start = time.monotonic()
    folder = OUT / job.key / job.part
    d = dut(Path(job.spice), job.subckt, folder)
    if job.part == "leak":
        res = bench.leakage(d, job.corner, job.phase, job.hold, folder, "leak")
    elif job.part == "limit":
        res = bench.limit(d, job.corner, job.slew, list(job.loads), job.phase, folder, "limit", holds=job.holds)
    else:
        res = bench.point(d, job.corner, job.slew, job.loads[0], job.phase, folder, job.part, holds=job.holds)
    return job.key, job.part, res, time.monotonic() - start


def cell_jobs(cell: Cell, build: str, corner: str, lib: libparse.Library) -> list[Job]:
    name = cell.full_name(build)
    key, spice, ph = f"{name}.{corner}", str(EXT / f"{name}.pex.spice"), LIB_WINDOW[(build, corner)]
    longest = LIB_HOLD[(build, corner)]
    jobs = [Job(key, "leak", spice, name, corner, ph, hold=STATIC_HOLD[corner])]
    if not (cell.inputs and cell.outputs):
        return jobs
    pin = libparse.pins(lib.cells()[name])[cell.outputs[0]]
    tab = libparse.table(libparse.timing(pin).first("cell_rise"), lib.templates)
    for i, j in points(len(tab.index_1), len(tab.index_2), shift_of(lib, name)):
        jobs.append(Job(key, f"p{i}{j}", spice, name, corner, ph, tab.index_1[i] * lib.time,
                        (tab.index_2[j] * lib.cap,), longest))
    max_tr = pin.get("max_transition") or lib.root.get("default_max_transition")
    max_cap = pin.get("max_capacitance")
    loads = {round(c * lib.cap, 18) for c in tab.index_2}
    if max_cap is not None:
        loads.add(round(float(max_cap) * lib.cap, 18))
    if max_tr is not None:
        jobs.append(Job(key, "limit", spice, name, corner, ph, float(max_tr) * lib.time, tuple(sorted(loads)),
                        longest))
    return jobs


def plan(libs: Path, cells: list[Cell], kit: bool = True) -> list[Job]:
    """Every job: each cell, build and corner (points and limits from the Liberty files under libs), and the
    kit's three cells."""
    jobs = []
    for build in BUILDS:
        for corner in CORNERS:
            lib = libparse.load(lib_path(libs, build, corner))
            for c in cells:
                jobs += cell_jobs(c, build, corner, lib)
    return jobs + (kit_jobs(libs) if kit else [])


def kit_jobs(libs: Path) -> list[Job]:
    jobs = []
    for corner in CORNERS:
        lib = libparse.load(lib_path(libs, KIT_BUILD, corner))
        tab = _any_table(lib)
        i, j = MIDDLE
        ph, longest = LIB_WINDOW[(KIT_BUILD, corner)], LIB_HOLD[(KIT_BUILD, corner)]
        for name in KIT:
            sub, key = f"sky130_fd_sc_hd__{name}", f"kit__{name}.{corner}"
            jobs.append(Job(key, f"p{i}{j}", str(KIT_SPICE), sub, corner, ph, tab.index_1[i] * lib.time,
                            (tab.index_2[j] * lib.cap,), longest))
            jobs.append(Job(key, "leak", str(KIT_SPICE), sub, corner, ph, hold=STATIC_HOLD[corner]))
    return jobs


def _any_table(lib: libparse.Library) -> libparse.Table:
    for cell in lib.cells().values():
        for pin in libparse.pins(cell).values():
            t = libparse.timing(pin)
            if t is not None and t.first("cell_rise") is not None:
                return libparse.table(t.first("cell_rise"), lib.templates)
    raise ValueError("the Liberty has no timing table")


def _fmt(x):
    """Measurements rounded to 8 significant digits, so a saved file reads the same from run to run."""
    if isinstance(x, float):
        return float(f"{x:.8g}")
    if isinstance(x, dict):
        return {k: _fmt(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_fmt(v) for v in x]
    return x


def _timed(measure, job) -> tuple[object, float]:
    start = time.monotonic()
    return measure(job), time.monotonic() - start


def in_pool(jobs: list, workers: int, measure, show) -> tuple[list[tuple[object, dict]], list[str]]:
    """measure(job) for every job, in the order given, in a pool of `workers` processes (one ngspice each; each job
    runs in its own folder); prints show(job, result, seconds) as each finishes. Returns the (job, result) pairs in
    the order they finished and the failed jobs (`<key>: <BenchError>`), so the caller saves what ran first."""
    done, failed = [], []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(_timed, measure, j): j for j in jobs}
        for n, fut in enumerate(as_completed(futs), 1):
            j = futs[fut]
            try:
                res, secs = fut.result()
            except bench.BenchError as e:
                failed.append(f"{j.key}: {e}")
                print(f"[{n}/{len(jobs)}] {j.key} FAILED: {e}", flush=True)
                continue
            done.append((j, res))
            print(f"[{n}/{len(jobs)}] {show(j, res, secs)}", flush=True)
    return done, failed


def run(jobs: list[Job], workers: int, out: Path = OUT) -> dict[str, dict]:
    """Run every job (-j workers), print a line per finished job, save one JSON per key; return them."""
    out.mkdir(parents=True, exist_ok=True)
    results: dict[str, dict] = {}
    failed: list[str] = []
    order = sorted(jobs, key=lambda j: (-j.cost, j.key, j.part))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(run_job, j): j for j in order}
        for n, fut in enumerate(as_completed(futs), 1):
            j = futs[fut]
            try:
                key, part, res, secs = fut.result()
            except bench.BenchError as e:
                failed.append(f"{j.key} {j.part}: {e}")
                print(f"[{n}/{len(jobs)}] {j.key} {j.part} FAILED: {e}", flush=True)
                continue
            results.setdefault(key, {})[part] = res
            print(f"[{n}/{len(jobs)}] {key} {part} {secs:.1f} s", flush=True)
    for key, parts in sorted(results.items()):
        (out / f"{key}.json").write_text(json.dumps(_fmt(parts), indent=1, sort_keys=True) + "\n")
    if failed:
        raise bench.BenchError("bench runs failed:\n" + "\n".join(failed))
    return results


def measure_cell(spice: Path, subckt: str, corner: str, slew: float, load: float, phase: float, hold: float,
                 folder: Path, vdd: float = VDD) -> dict:
    """One cell from any netlist (e.g. the kit's sky130_fd_sc_hd__inv_16: ports A VGND VNB VPB VPWR Y/X) at one
    slew (s, 10-90 %), load (F) and supply vdd (V): delays, transitions, internal energies (J) and input
    capacitances (F) as `point` with the Liberty's input history (every level held `hold`, then one phase each),
    plus "leakage": steady-state power (W) per input state after a `hold`-s hold, and output levels."""
    d = dut(spice, subckt, folder)
    res = bench.point(d, corner, slew, load, phase, folder / "point", "p", vdd=vdd,
                      holds=(hold, hold, phase, phase))
    leak = bench.leakage(d, corner, phase, hold, folder / "leak", "leak", vdd)
    return {**res, "leakage": leak["power"], "level": leak["level"]}


def load_saved(out: Path = OUT) -> dict[str, dict]:
    return {p.stem: json.loads(p.read_text()) for p in sorted(out.glob("*.json"))}


def report_bench_args(argv: list[str] | None, prog: str, doc: str, out: Path):
    """The command line of a report's bench: -j, --compare-only (compare the report with the saved out; no runs)."""
    import argparse
    ap = argparse.ArgumentParser(prog=prog, description=doc.splitlines()[0])
    ap.add_argument("-j", type=int, default=2, help="worker processes (one ngspice each)")
    ap.add_argument("--compare-only", action="store_true", help=f"compare the report with {out.name}; no runs")
    return ap.parse_args(argv)
