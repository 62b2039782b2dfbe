"""Static state of every cell with a function: does the output hold its level when an input is held?

Near threshold a node that is only held dynamically (a bootstrapped driver's boosted gate) decides a cell's output
for milliseconds, so a 1 ms function check can pass a cell that loses its output later. Two checks per case
(corner and supply, `tech.STATIC_CASES`), on the R+C extraction:

- dc:   the DC operating point of every input state (one copy of the cell per state, in one deck): each output
        within STATIC_WITHIN of the rail the function gives. Tie cells: their one state. Where Newton iteration,
        gmin stepping and source stepping all fail (a driver's output gates are held only by leakage, ~1e-14 A at
        ss -40 C), ngspice falls back to a pseudo-transient from a zero state ('optran'); its default span,
        10 us, ends long before such a node settles and gave mid-rail snapshots that are no DC point. The span is
        set to the corner's hold (HOLD[corner], OPTRAN_STEPS steps) and the text says when it was used.
- hold: after PREAMBLE edges, an edge into each input state, then the state held HOLD[corner] s; each output
        read at the end of the hold, within STATIC_WITHIN of its rail. Tie cells: the supply ramps up from 0 V,
        then is held as long.

Time steps: every PWL corner is a breakpoint, and ngspice keeps its step under a tenth of the distance to the
next one; the input carries extra corners at geometric distances after each edge (EDGE_GRID per decade, from
the input ramp to the hold), so each edge is resolved on its own time scale without a fixed small step over a
long hold. Results are bounded by counts (edges, grid points), never by seconds.
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..cells import Cell
from ..tech import ALL_CORNERS, STATIC_CASES, STATIC_HOLD, STATIC_PREAMBLE_PHASE, STATIC_WITHIN
from . import models
from .sim import RAMP, py_expr, subckt_ports
from .tools import ngspice

KINDS = ("logic", "tie")  # cells with a function
PREAMBLE = 3      # edges before the checked ones (a bootstrapped driver's boosted nodes are set by the edge before)
EDGE_GRID = 4     # breakpoints per decade of time after each edge
LOAD_F = 5e-15    # on each output
MAX_STEP_FRACTION = 0.05  # largest time step, as a fraction of the hold
OPTRAN_STEPS = 10000      # time steps of the DC pseudo-transient fallback over the corner's hold
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt")  # the library's, for the hold derivation


@dataclass
class Case:
    corner: str
    vdd: float
    kind: str  # dc | hold
    ok: bool
    why: str
    values: dict = field(default_factory=dict)  # state label -> output voltage (V)

    @property
    def key(self) -> str:
        return f"{self.kind} {case_label(self.corner, self.vdd)}"


def case_label(corner: str, vdd: float) -> str:
    return f"{corner} {ALL_CORNERS[corner][1]:g}C {vdd:.2f}V"


def states(cell: Cell) -> list[dict[str, int]]:
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def label(state: dict[str, int]) -> str:
    return ",".join(f"{k}={v}" for k, v in state.items()) or "const"


def want(cell: Cell, out: str, state: dict[str, int]) -> int:
    return int(bool(eval(py_expr(cell.function[out]), {}, dict(state))))


def _head(corner: str, vdd: float, folder: Path) -> list[str]:
    lib, temp = ALL_CORNERS[corner]
    return [f"* ulvbootlabs static-state bench, {case_label(corner, vdd)}",
            f".include {models.section(lib, folder)}", f".temp {temp:g}",
            ".option gmin=1e-18 reltol=1e-4 abstol=1e-16 method=gear"]


def _instance(cell: Cell, ports: list[str], name: str, tag: str, supply: str, inputs: dict[str, str]) -> list[str]:
    """One copy of the cell: its outputs on nets <out>_<tag> with LOAD_F, inputs on the given nets."""
    nets = []
    for p in ports:
        u = p.upper()
        if u in ("VPWR", "VPB"):
            nets.append(supply)
        elif u in ("VGND", "VNB"):
            nets.append("0")
        elif p in inputs:
            nets.append(inputs[p])
        else:
            nets.append(f"{p}_{tag}")
    lines = [f"X{tag} {' '.join(nets)} {name}"]
    lines += [f"Cl{o}_{tag} {o}_{tag} 0 {LOAD_F:g}" for o in cell.outputs]
    return lines


def _verdict(cell: Cell, vdd: float, got: dict, within: float | None = None) -> tuple[list[str], dict]:
    """Problems (one per output and state) and the values: each output within `within` (STATIC_WITHIN) x VDD of
    the rail its function gives."""
    within = STATIC_WITHIN if within is None else within
    bad, values = [], {}
    for k, st in enumerate(states(cell)):
        for o in cell.outputs:
            key = f"{o.lower()}_s{k}"
            v = got.get(key)
            values[f"{o} {label(st)}"] = v
            w = want(cell, o, st)
            if v is None:
                bad.append(f"{o} for {label(st)}: no value")
            elif (w and v < (1 - within) * vdd) or (not w and v > within * vdd):
                bad.append(f"{o} = {v * 1000:.0f} mV for {label(st)} (want {'>=' if w else '<='} "
                           f"{(1 - within if w else within) * vdd * 1000:.0f} mV)")
    return bad, values


def completed(v: float, level: int, vdd: float) -> bool:
    """A preamble edge completed: its output `v` within STATIC_WITHIN x VDD of the rail `level` (0/1) gives."""
    return abs(v - level * vdd) <= STATIC_WITHIN * vdd


def _parse(log: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", log, re.M)}


def dc(cell: Cell, netlist: Path, name: str, corner: str, vdd: float, workdir: Path, span: float | None = None) -> Case:
    """span: the pseudo-transient fallback's time (default the corner's hold; see the module doc)."""
    ports = subckt_ports(netlist, name)
    lines = _head(corner, vdd, workdir) + [f".include {netlist.resolve()}", f"Vsup sup 0 {vdd:g}"]
    for k, st in enumerate(states(cell)):
        nets = {}
        for a, v in st.items():
            lines.append(f"V{a}_s{k} {a}_s{k} 0 {v * vdd:g}")
            nets[a] = f"{a}_s{k}"
        lines += _instance(cell, ports, name, f"s{k}", "sup", nets)
    span = span or STATIC_HOLD[corner]
    lines += [".control", f"optran 1 1 1 {span / OPTRAN_STEPS:.4g} {span:.4g} 0", "op"]
    for k, _ in enumerate(states(cell)):
        for o in cell.outputs:
            lines += [f"let {o.lower()}_s{k} = v({o}_s{k})", f"print {o.lower()}_s{k}"]
    lines += [".endc", ".end"]
    tag = f"dc_{corner}_{vdd:.2f}"
    p = ngspice("\n".join(lines) + "\n", workdir, tag, timeout=600)
    got = _parse(p.stdout)
    if not got:
        return Case(corner, vdd, "dc", False, f"{case_label(corner, vdd)} DC: no operating point "
                                                f"(see {workdir}/{tag}.log)")
    log = p.stdout + p.stderr
    if re.search(r"Transient op (failed|not successful)", log, re.I):
        return Case(corner, vdd, "dc", False, f"{case_label(corner, vdd)} DC: no operating point, the "
                                                f"pseudo-transient failed too (see {workdir}/{tag}.log)")
    how = (f" (by pseudo-transient over {span:g} s: Newton, gmin and source stepping failed)"
           if "Transient op finished" in log else "")
    bad, values = _verdict(cell, vdd, got)
    text = f"{case_label(corner, vdd)} DC{how}: " + ("; ".join(bad) if bad else
                                                      ", ".join(f"{k} {v * 1000:.0f} mV" for k, v in values.items()))
    return Case(corner, vdd, "dc", not bad, text, values)


def _grid(t0: float, t1: float) -> list[float]:
    """Breakpoints after an edge at t0, geometric from RAMP to the phase length (EDGE_GRID per decade)."""
    out, span = [], t1 - t0
    n = int(math.ceil(EDGE_GRID * math.log10(span / RAMP)))
    for i in range(1, n):
        dt = RAMP * 10 ** (i / EDGE_GRID)
        if dt < span:
            out.append(t0 + dt)
    return out


def hold(cell: Cell, netlist: Path, name: str, corner: str, vdd: float, workdir: Path) -> Case:
    ports = subckt_ports(netlist, name)
    th, tp = STATIC_HOLD[corner], STATIC_PREAMBLE_PHASE[corner]
    sts = states(cell)
    lines = _head(corner, vdd, workdir) + [f".include {netlist.resolve()}"]
    if cell.inputs:
        # from DC in the last state, the states in turn: PREAMBLE edges, then one checked edge into each state
        n = len(sts)
        seq = [(sts[i % n], tp) for i in range(PREAMBLE)] + [(sts[(PREAMBLE + i) % n], th) for i in range(n)]
        start = sts[-1]
        t, pts = 0.0, {a: [f"0 {start[a] * vdd:g}"] for a in cell.inputs}
        reads = []
        for st, ph in seq:
            grid = _grid(t, t + ph)
            for a in cell.inputs:
                pts[a].append(f"{t + RAMP:.12g} {st[a] * vdd:g}")
                pts[a] += [f"{g:.12g} {st[a] * vdd:g}" for g in grid + [t + ph]]  # held to the next edge
            t += ph
            reads.append(t * (1 - 1e-6))
        pre = list(zip(range(PREAMBLE), reads[:PREAMBLE]))  # each preamble edge must complete (read at its end)
        lines.append(f"Vsup sup 0 {vdd:g}")
        for a in cell.inputs:
            lines.append(f"V{a} {a} 0 pwl({' '.join(pts[a])})")
        lines += _instance(cell, ports, name, "h", "sup", {a: a for a in cell.inputs})
        reads = reads[PREAMBLE:]
    else:  # tie cells: power-up, then held
        pre = []
        grid = " ".join(f"{g:.12g} {vdd:g}" for g in _grid(0.0, th))
        lines.append(f"Vsup sup 0 pwl(0 0 {RAMP:.12g} {vdd:g} {grid})")
        lines += _instance(cell, ports, name, "h", "sup", {})
        t, reads = th, [th * (1 - 1e-6)]
    lines += [".control", f"tran {RAMP:.4g} {t:.12g} 0 {th * MAX_STEP_FRACTION:.4g}"]
    order = [sts.index(s) for s, _ in seq[PREAMBLE:]] if cell.inputs else [0]
    for k, r in zip(order, reads):
        lines += [f"meas tran {o.lower()}_s{k} find v({o}_h) at={r:.12g}" for o in cell.outputs]
    for i, r in pre:
        lines += [f"meas tran {o.lower()}_p{i} find v({o}_h) at={r:.12g}" for o in cell.outputs]
    lines += [".endc", ".end"]
    tag = f"hold_{corner}_{vdd:.2f}"
    p = ngspice("\n".join(lines) + "\n", workdir, tag, timeout=3600)
    got = _parse(p.stdout)
    bad, values = _verdict(cell, vdd, got)
    for i, _ in pre:  # a preamble edge that did not complete leaves the checked hold starting from the DC point
        st = seq[i][0]
        for o in cell.outputs:
            v = got.get(f"{o.lower()}_p{i}")
            if v is None or not completed(v, want(cell, o, st), vdd):
                bad.append(f"preamble edge {i + 1} into {label(st)}: {o} "
                           f"{'not measured' if v is None else f'{v * 1000:.0f} mV'} after {tp:g} s, not at its rail")
    text = f"{case_label(corner, vdd)} held {th:g} s: " + (
        "; ".join(bad) if bad else ", ".join(f"{k} {v * 1000:.0f} mV" for k, v in values.items()))
    return Case(corner, vdd, "hold", not bad, text, values)


def check(cell: Cell, netlist: Path, name: str, workdir: Path, kinds=("dc", "hold"), cases=None) -> list[Case]:
    """Every case of STATIC_CASES (or `cases`), DC and hold; a bench that cannot run is a failed case."""
    out = []
    for corner, vdd in cases or STATIC_CASES:
        for kind in kinds:
            fn = dc if kind == "dc" else hold
            try:
                out.append(fn(cell, netlist, name, corner, vdd, workdir / "static"))
            except (ValueError, KeyError, OSError, RuntimeError) as e:
                out.append(Case(corner, vdd, kind, False, f"{case_label(corner, vdd)} {kind}: {e}"))
    return out


def off_currents(corner: str, folder: Path, vdd: float = 0.45) -> dict[str, float]:
    """Off-state current (A) into the drain of a 1 x 0.15 um device of each kind at |Vds| = vdd, Vgs = 0 at the
    corner: channel, junction and gate leakage together, as a held node loses charge."""
    lines = _head(corner, vdd, folder) + [f"Vs vs 0 {vdd:g}"]
    for k, dev in enumerate(DEVICES):
        if dev.startswith("n"):
            lines += [f"Vd{k} d{k} 0 {vdd:g}", f"X{k} d{k} 0 0 0 sky130_fd_pr__{dev} w=1 l=0.15"]
        else:
            lines += [f"Vd{k} d{k} 0 0", f"X{k} d{k} vs vs vs sky130_fd_pr__{dev} w=1 l=0.15"]
    lines += [".control", "op"]
    for k, dev in enumerate(DEVICES):
        lines += [f"let i{k} = abs(i(Vd{k}))", f"print i{k}"]
    lines += [".endc", ".end"]
    got = _parse(ngspice("\n".join(lines) + "\n", folder, f"ioff_{corner}", timeout=600).stdout)
    if len(got) != len(DEVICES):
        raise RuntimeError(f"no off-currents from ngspice (see {folder}/ioff_{corner}.log)")
    return {dev: got[f"i{k}"] for k, dev in enumerate(DEVICES)}


def needed_holds(folder: Path) -> dict[str, float]:
    """The hold each corner needs to leak what 1 s leaks at tt: 1 s x the largest tt/corner off-current ratio of
    the library's four devices (never below 1 s)."""
    tt = off_currents("tt", folder / "tt")
    out = {}
    for corner in ALL_CORNERS:
        cur = tt if corner == "tt" else off_currents(corner, folder / corner)
        out[corner] = max(1.0, max(tt[d] / cur[d] for d in DEVICES))
    return out
