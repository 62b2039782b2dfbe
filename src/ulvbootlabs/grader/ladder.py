"""The RC-ladder load and the driver bench.

The load is N segments (1 to 4) of a minimum-width met4 wire that the project draws in Magic from
tests/cases/met4_segment.tcl and extracts at run time (into the grade's own folder): each segment is a pi section,
C/2 - R - C/2, with Magic's lumped R and C of the net.

The bench drives one copy of the cell per ladder length from one input, each with its own supply source:
  phase 0  input high from DC (not checked: a bootstrapped driver's boosted nodes are dynamic),
  phase 1  input falls (the preamble edge, reported only),
  phase 2  input rises  (checked: function, delay, negative boost),
  phase 3  input falls  (checked: function, delay, positive boost).
Each phase is held PHASE[corner] (scaled for lower supplies), with breakpoints at geometric distances after each
edge (edge_grid), and the far end of each ladder is read at 95 % of each phase; delays are 50 %-50 % from the input to the far end; the supply current of the first copy, averaged
over the last 10 % of phases 2 and 3, is the leakage with the input held high and held low.
"""
from __future__ import annotations

import fcntl
import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import ROOT
from ..tech import VDD
from ..verify.sim import RAMP, py_expr, subckt_ports
from ..verify.tools import fresh, magic
from .spice import SpiceError, header, spice

SEGMENT_TCL = ROOT / "tests" / "cases" / "met4_segment.tcl"
PHASE = {"tt": 1e-3, "ss": 1.0}  # s at 0.45 V: as the sign-off function check (README, Corners)
# stretch below 0.45 V. At ss 0.30 V 600x: at 150x the sleep-lean boot_ee's far end was still 36 mV (of 300) at the end
# of its low phase, and its rise came 9.94 s after a start from DC against 11.1 s after a supply ramp (the
# independent bench); at 600x it is at 0.15 mV and both read 12.24 s.
PHASE_VDD = {"tt": {0.3: 30.0, 0.4: 3.0}, "ss": {0.3: 600.0, 0.4: 5.0}}
STIM = (1, 0, 1, 0)  # input value per phase
EDGE_GRID = 50  # breakpoints per decade of time after each edge (edge_grid)
# a far end read at 95 % of a held phase has switched at these fractions of VDD: the energy gate's (energy.switched)
# and the delay tables' (tables._delay: otherwise `n/s`); the rubric's swing marks are the labs' own
HIGH, LOW = 0.9, 0.1


@dataclass
class Segment:
    length_um: float
    width_um: float
    r_ohm: float
    c_f: float

    def describe(self) -> str:
        return (f"{self.length_um:g} um of met4, {self.width_um:g} um wide: R = {self.r_ohm:.1f} ohm, "
                f"C = {self.c_f * 1e15:.2f} fF (Magic extraction)")


def _tcl_var(text: str, name: str) -> float:
    m = re.search(rf"^set {name}\s+([0-9.]+)", text, re.M)
    if not m:
        raise ValueError(f"{SEGMENT_TCL} does not set {name}")
    return float(m.group(1))


def parse_ext(ext: Path) -> tuple[float, float]:
    """Lumped R (ohm) and C to substrate (F) of the single net of an extracted wire (.ext `node` line).
    Units from the `scale rscale cscale lscale` line: R in milliohm x rscale, C in aF x cscale."""
    text = ext.read_text()
    sc = re.search(r"^scale\s+(\d+)\s+(\d+)\s+(\d+)", text, re.M)
    rscale, cscale = (float(sc.group(1)), float(sc.group(2))) if sc else (1000.0, 1.0)
    nodes = re.findall(r'^node\s+"[^"]+"\s+(\d+)\s+([\d.]+)', text, re.M)
    if len(nodes) != 1:
        raise ValueError(f"expected one net in {ext}, found {len(nodes)}")
    r, c = float(nodes[0][0]), float(nodes[0][1])
    return r * rscale / 1000.0, c * cscale * 1e-18


def segment(wire_dir: Path) -> Segment:
    """Draw and extract the met4 segment, every run (about 3 s), in wire_dir (a folder of the caller's own: the
    grade's base folder); segment.json records it."""
    src = SEGMENT_TCL.read_text()
    wire_dir.mkdir(parents=True, exist_ok=True)
    with open(wire_dir / ".lock", "w") as lock:  # two grades of one submission share their base folder
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _draw_segment(src, wire_dir, wire_dir / "segment.json")


def _draw_segment(src: str, wire_dir: Path, cache: Path) -> Segment:
    fresh(wire_dir, "met4_segment")
    magic(src, wire_dir, "draw_met4_segment")
    if not (wire_dir / "met4_segment.mag").exists():
        raise RuntimeError(f"Magic did not save the met4 segment (see {wire_dir}/draw_met4_segment.log)")
    (wire_dir / "met4_segment.ext").unlink(missing_ok=True)
    magic("load met4_segment\nselect top cell\nextract do capacitance\nextract do resistance\nextract all",
          wire_dir, "extract_met4_segment")
    r, c = parse_ext(wire_dir / "met4_segment.ext")
    seg = Segment(_tcl_var(src, "length_um"), _tcl_var(src, "width_um"), r, c)
    cache.write_text(json.dumps(asdict(seg), indent=1))
    return seg


def ladder(n: int, seg: Segment, near: str, tag: str) -> tuple[list[str], str]:
    """n pi sections from node `near`; returns the lines and the far-end node."""
    lines, node = [], near
    for k in range(n):
        nxt = f"{tag}_{k + 1}"
        lines += [f"C{tag}_{k}a {node} 0 {seg.c_f / 2:.6g}", f"R{tag}_{k} {node} {nxt} {seg.r_ohm:.6g}",
                  f"C{tag}_{k}b {nxt} 0 {seg.c_f / 2:.6g}"]
        node = nxt
    return lines, node


def connect(ports: list[str], sup: str, a: str, y: str) -> str:
    """A driver's ports on the bench's nets: supply and well to `sup` / ground, input to `a`, output to `y`."""
    out = []
    for p in ports:
        u = p.upper()
        out.append(sup if u in ("VPWR", "VPB") else "0" if u in ("VGND", "VNB") else a if u == "A"
                   else y if u in ("Y", "X") else p)
    return " ".join(out)


def edge_grid(ph: float) -> list[float]:
    """Distances after an edge's ramp at which the held input gets a corner (each a breakpoint, and ngspice keeps
    its step under the distance to the next): geometric from RAMP / 10 to the phase, EDGE_GRID per decade, so an
    edge is resolved on its own time scale, not on the phase's (a 1 ms phase with steps up to phase / 2000 put
    inv_16's 0.30 V fall 2 % and a fast boot_ee ss rise 11 % off the independent bench, libcheck/ladders.py)."""
    n = int(math.ceil(EDGE_GRID * math.log10(ph * 10 / RAMP)))
    return [d for d in (RAMP / 10 * 10 ** (i / EDGE_GRID) for i in range(n)) if d < ph - RAMP]


def phase_for(corner: str, vdd: float) -> float:
    tab = PHASE_VDD[corner]
    f = 1.0 if vdd >= 0.45 - 1e-9 else tab[0.4] if vdd >= 0.4 - 1e-9 else tab[0.3]
    return PHASE[corner] * f


@dataclass
class Bench:
    """What one bench run measured. levels[n][p]: far-end voltage at 95 % of phase p (ladder of n segments);
    delay[n]: {'rise'|'fall': s or None}; probes[node]: {'min', 'max', 'end2', 'end3', 'hold2', 'hold3'};
    leak: {'A=1'|'A=0': A from the supply}."""
    corner: str
    vdd: float
    phase: float
    inverting: bool
    levels: dict
    delay: dict
    probes: dict
    leak: dict
    t_hold: float | None
    note: str = ""


def run_bench(netlist: Path, name: str, function: str, corner: str, workdir: Path, segs: list[int],
              seg: Segment, probes: dict[str, str] | None = None, probe_seg: int | None = None,
              vdd: float = VDD, t_hold: float | None = None, tag: str = "bench", full_models: bool = False,
              phase: float | None = None, options: str = "") -> Bench:
    """One transient: a copy of the cell per ladder length in `segs`. probes: label -> node inside the cell
    (read on the copy driving `probe_seg` segments; default the longest)."""
    ph = phase or phase_for(corner, vdd)
    ports = subckt_ports(netlist, name)
    inverting = not bool(eval(py_expr(function), {}, {"A": 1}))
    lines = header(corner, workdir, full_models) + ([options] if options else []) + [f".include {netlist.resolve()}"]
    pts = []
    for k, s in enumerate(STIM):  # times in 16 digits: with 9, the 10 ns edge at t >= 10 s (ss, 0.30 / 0.40 V) was
        t0 = k * ph               # a step at a repeated time (a sleep-lean boot_ee ss 0.30 V rise 11 % off)
        pts += [f"{t0 + (RAMP if k else 0):.15e}", f"{s * vdd:g}"]
        if k:  # time steps from the edge: held corners at geometric distances after it (module doc)
            pts += [x for d in edge_grid(ph) for x in (f"{t0 + RAMP + d:.15e}", f"{s * vdd:g}")]
        pts += [f"{t0 + ph:.15e}", f"{s * vdd:g}"]
    lines.append(f"VA A 0 pwl({' '.join(pts)})")
    far = {}
    for n in segs:
        lines += [f"VDD{n} vdd{n} 0 {vdd:g}", f"Xd{n} {connect(ports, f'vdd{n}', 'A', f'y{n}')} {name}"]
        lad, far[n] = ladder(n, seg, f"y{n}", f"w{n}")
        lines += lad
    pseg = probe_seg or max(segs)
    probes = probes or {}
    save = ["v(A)"] + [f"v({f})" for f in far.values()] + [f"v(xd{pseg}.{node})" for node in probes.values()]
    lines.append(".save " + " ".join(save) + f" i(VDD{segs[0]})")
    lines += [".control", "set width=300", f"tran {ph / 2000:.4g} {len(STIM) * ph:.6g}"]
    h = vdd / 2
    for n, f in far.items():
        for p in range(1, len(STIM)):
            lines.append(f"meas tran l{n}_{p} find v({f}) at={(p + 0.95) * ph:.9g}")
        for p, edge_in in ((2, "rise"), (3, "fall")):
            out = ("fall" if edge_in == "rise" else "rise") if inverting else edge_in
            td = (p - 0.5) * ph
            lines.append(f"meas tran d{n}_{out} trig v(A) val={h:g} {edge_in}=1 td={td:.9g} "
                         f"targ v({f}) val={h:g} {out}=1 td={td:.9g}")
    for i, (label, node) in enumerate(probes.items()):
        v = f"v(xd{pseg}.{node})"
        for p in (2, 3):
            lines += [f"meas tran p{i}_min{p} min {v} from={p * ph:.9g} to={(p + 1) * ph:.9g}",
                      f"meas tran p{i}_max{p} max {v} from={p * ph:.9g} to={(p + 1) * ph:.9g}",
                      f"meas tran p{i}_end{p} find {v} at={(p + 0.95) * ph:.9g}"]
            if t_hold:
                lines.append(f"meas tran p{i}_hold{p} find {v} at={p * ph + t_hold:.9g}")
    for p, state in ((2, "A=1"), (3, "A=0")):
        lines.append(f"meas tran i{p} avg i(VDD{segs[0]}) from={(p + 0.9) * ph:.9g} to={(p + 1) * ph:.9g}")
    lines += [".endc", ".end"]
    got = spice("\n".join(lines) + "\n", workdir, tag)
    if not got:
        raise SpiceError(f"ngspice printed no measurement (see {workdir}/{tag}.log)")
    levels = {n: {p: got.get(f"l{n}_{p}") for p in range(1, len(STIM))} for n in segs}
    delay = {n: {e: got.get(f"d{n}_{e}") for e in ("rise", "fall")} for n in segs}
    pr = {}
    for i, label in enumerate(probes):
        pr[label] = {k: got.get(f"p{i}_{k}") for k in ("min2", "max2", "end2", "hold2",
                                                       "min3", "max3", "end3", "hold3")}
    leak = {"A=1": -got["i2"] if "i2" in got else None, "A=0": -got["i3"] if "i3" in got else None}
    return Bench(corner, vdd, ph, inverting, levels, delay, pr, leak, t_hold)


def expected(function: str, a: int) -> int:
    return int(bool(eval(py_expr(function), {}, {"A": a})))
