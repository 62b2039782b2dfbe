"""ngspice on the Magic-extracted netlist (with parasitics): logic function, tie levels, decap value."""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell
from ..tech import CORNERS, SPICE_LIB, VDD
from .tools import NGSPICE_SAFETY_NET, SafetyNetTimeout, ngspice

HIGH, LOW = 0.9, 0.1  # fractions of VDD a settled logic level must reach
SUPPLY_CURRENT_MAX = 1e-12  # A: the supply current a cell with no logic (tap, fill) may draw (cell.toml max_current)
LOAD_FF = 5.0         # load on each output (fF)
RAMP = 10e-9          # input edge, 0-100 % (s)
PHASE = {"tt": 1e-3, "ss": 1.0}  # time each input vector is held (s): ss at -40 C is slow (sleep-lean precharge ~0.1 s)
EDGE_GRID = 50        # breakpoints per decade of time after each input edge (after_edge)


@dataclass
class SimResult:
    ok: bool
    why: str
    values: dict


def subckt_ports(netlist: Path, name: str) -> list[str]:
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {name} in {netlist}")
    return m.group(1).split()


def _head(corner: str) -> list[str]:
    lib, temp = CORNERS[corner]
    return [f"* ulvbootlabs bench, corner {corner}", f".lib {SPICE_LIB} {lib}", f".temp {temp:g}",
            ".option gmin=1e-18 reltol=1e-5"]  # 1e-4 read the fast inv_16's 29 ns fall 1.6 % short (after_edge)


def _supplies(cell: Cell) -> list[str]:
    out = []
    for p in cell.power:
        v = VDD if p in ("VPWR", "VPB") else 0.0
        out.append(f"V{p} {p} 0 {v}")
    return out


def _inst(cell: Cell, netlist: Path, name: str) -> str:
    ports = subckt_ports(netlist, name)
    return f"Xdut {' '.join(ports)} {name}"


def py_expr(verilog: str) -> str:
    return verilog.replace("~", " not ").replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")


def vectors(inputs: list[str]) -> list[dict[str, int]]:
    """Every input combination, then back to the first, so each output sees both edges."""
    combos = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    return combos + [combos[0]]


SAFETY_NET = NGSPICE_SAFETY_NET  # s per sign-off deck: only a hung run reaches it, and it is then a FAIL (check)


def _ngspice(deck: str, workdir: Path, tag: str) -> dict[str, float]:
    p = ngspice(deck, workdir, tag, timeout=SAFETY_NET)
    out = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def after_edge(ph: float) -> list[float]:
    """Distances after an input edge's ramp, geometric from RAMP / 10 to the phase, EDGE_GRID per decade: each a
    breakpoint, so ngspice does not step phase / 2000 (0.5 us at tt) across the fast cells' 30-50 ns output edges.
    With them and reltol 1e-4 the fast inv_16's fall still read 28.69 ns (rise/fall 1.22); reltol 1e-5 gives
    29.15 ns (1.20), 1e-6 29.37 ns; the independent bench (libcheck/signoff_figures.py) 29.40 ns (1.203)."""
    n = int(math.ceil(EDGE_GRID * math.log10(ph * 10 / RAMP)))
    return [d for d in (RAMP / 10 * 10 ** (i / EDGE_GRID) for i in range(n)) if d < ph - RAMP]


def level_ok(v: float, want: bool) -> bool:
    """A settled output at its logic level: >= HIGH x VDD when it should be 1, <= LOW x VDD when 0."""
    return v >= HIGH * VDD if want else v <= LOW * VDD


def rise_fall_limit(cell: Cell, corner: str) -> float | None:
    """The cell's stated limit on its rise/fall delay ratio at the corner (cell.toml [check]), None if it states none."""
    return cell.checks.get("rise_fall_ratio_max", {}).get(corner)


def rise_fall_ok(ratio: float, lim: float | None) -> bool:
    """The rise/fall delay ratio within 1/lim..lim (no stated limit: not checked)."""
    return not lim or 1 / lim <= ratio <= lim


def logic(cell: Cell, netlist: Path, name: str, corner: str, workdir: Path, build: str) -> SimResult:
    """Every input vector after a preamble vector (not checked): a bootstrapped driver's boosted nodes are
    dynamic, set by the edge before, so the check starts as the cell would be used, after an edge."""
    vec = vectors(cell.inputs)
    stim = [vec[-2]] + vec
    ph = PHASE[corner]
    lines = _head(corner) + [f".include {netlist.resolve()}"] + _supplies(cell) + [_inst(cell, netlist, name)]
    for a in cell.inputs:
        pts = []
        for k, v in enumerate(stim):
            t0, level = k * ph, f"{v[a] * VDD:g}"
            pts += [f"{t0 + (RAMP if k else 0):.15e}", level]
            if k:  # held corners after the edge: each a breakpoint, so the output edge is resolved on its scale
                pts += [x for d in after_edge(ph) for x in (f"{t0 + RAMP + d:.15e}", level)]
            pts += [f"{t0 + ph:.15e}", level]
        lines.append(f"V{a} {a} 0 pwl({' '.join(pts)})")
    for o in cell.outputs:
        lines.append(f"Cl{o} {o} 0 {LOAD_FF}f")
    lines.append(f".tran {ph / 2000:.4g} {len(stim) * ph:.6g}")
    lines.append(".control\nrun")
    for k in range(len(vec)):
        for o in cell.outputs:
            lines.append(f"meas tran {o.lower()}_{k} find v({o}) at={(k + 1.95) * ph:.6g}")
    timed = len(cell.inputs) == 1 and len(cell.outputs) == 1
    if timed:  # 50 %-50 % delays after the preamble: the input falls at ph and rises at 2 ph
        a, o, h = cell.inputs[0], cell.outputs[0], VDD / 2
        inverting = not eval(py_expr(cell.function[o]), {}, {a: 1})
        for edge in ("rise", "fall"):
            t_in = ph if (edge == "rise") == inverting else 2 * ph
            ie = "fall" if t_in == ph else "rise"
            td = t_in - ph / 2
            lines.append(f"meas tran t{edge} trig v({a}) val={h:g} {ie}=1 td={td:.6g} targ v({o}) val={h:g} {edge}=1 td={td:.6g}")
    lines.append(".endc\n.end")
    got = _ngspice("\n".join(lines) + "\n", workdir, f"logic_{corner}")
    bad = []
    for k, v in enumerate(vec):
        env = dict(v)
        for o in cell.outputs:
            want = bool(eval(py_expr(cell.function[o]), {}, env))
            key = f"{o.lower()}_{k}"
            if key not in got:
                return SimResult(False, f"{corner}: ngspice gave no value for {o} (see {workdir}/logic_{corner}.log)", got)
            if not level_ok(got[key], want):
                bad.append(f"{o}={got[key]:.3f} V for {v} (want {int(want)})")
    if bad:
        return SimResult(False, f"{corner}: " + "; ".join(bad), got)
    text = f"{corner}: function ok over {len(vec)} vectors"
    if timed and "trise" in got and "tfall" in got:
        ratio = got["trise"] / got["tfall"]
        text += f"; into {LOAD_FF:g} fF rise {got['trise'] * 1e9:.4g} ns, fall {got['tfall'] * 1e9:.4g} ns (ratio {ratio:.2f})"
        lim = rise_fall_limit(cell, corner)
        if not rise_fall_ok(ratio, lim):
            return SimResult(False, text + f", outside the stated 1/{lim:g}..{lim:g}", got)
    return SimResult(True, text, got)


def tie_ok(cell: Cell, v: float) -> bool:
    """A tie cell's DC level within its stated fraction (cell.toml [check] within) of VDD of its stated rail."""
    lim = cell.checks["within"] * VDD
    return v >= VDD - lim if cell.checks["level"] == "high" else v <= lim


def tie_level(cell: Cell, netlist: Path, name: str, corner: str, workdir: Path, build: str) -> SimResult:
    o = cell.outputs[0]
    want = cell.checks["level"]  # "high" or "low"
    lines = _head(corner) + [f".include {netlist.resolve()}"] + _supplies(cell) + [_inst(cell, netlist, name)]
    lines += [f"Cl{o} {o} 0 {LOAD_FF}f", ".control\nop", f"let vout = v({o})", "print vout", ".endc\n.end"]
    got = _ngspice("\n".join(lines) + "\n", workdir, f"tie_{corner}")
    v = got.get("vout")
    if v is None:
        return SimResult(False, f"{corner}: no DC level (see {workdir}/tie_{corner}.log)", got)
    lim = cell.checks["within"] * VDD
    return SimResult(tie_ok(cell, v), f"{corner}: {o} = {v * 1000:.2f} mV (stated: within {lim * 1000:.1f} mV of {want})",
                     {"v": v})


def decap_ok(cell: Cell, build: str, c: float) -> bool:
    """The decap's capacitance (F) within its stated tolerance of its stated value for the build (cell.toml [check])."""
    stated = cell.checks["cap_ff"][build] * 1e-15
    return abs(c - stated) <= cell.checks["tolerance"] * stated


def decap(cell: Cell, netlist: Path, name: str, corner: str, workdir: Path, build: str) -> SimResult:
    f = 1e3
    lines = _head(corner) + [f".include {netlist.resolve()}"]
    lines += [f"VVPWR VPWR 0 dc {VDD} ac 1", "VVGND VGND 0 0", f"VVPB VPB 0 {VDD}", "VVNB VNB 0 0",
              _inst(cell, netlist, name), ".control", f"ac lin 1 {f:g} {f:g}",
              "let c = -imag(i(VVPWR))/(2*pi*frequency)", "print c", ".endc", ".end"]
    got = _ngspice("\n".join(lines) + "\n", workdir, f"decap_{corner}")
    c = got.get("c")
    if c is None:
        return SimResult(False, f"{corner}: no capacitance (see {workdir}/decap_{corner}.log)", got)
    stated = cell.checks["cap_ff"][build] * 1e-15
    tol = cell.checks["tolerance"]
    return SimResult(decap_ok(cell, build, c),
                     f"{corner}: {c * 1e15:.2f} fF between VPWR and VGND (stated {stated * 1e15:g} fF +-{tol:.0%})", {"c": c})


def supply_limit(cell: Cell) -> float:
    """The largest supply current (A) a cell with no logic may draw: SUPPLY_CURRENT_MAX, or its cell.toml's max_current."""
    return cell.checks.get("max_current", SUPPLY_CURRENT_MAX)


def quiet_ok(cell: Cell, isup: float) -> bool:
    """The supply current (A, either direction) of a cell with no logic within its limit."""
    return abs(isup) <= supply_limit(cell)


def quiet(cell: Cell, netlist: Path, name: str, corner: str, workdir: Path, build: str) -> SimResult:
    """Cells with no logic (tap, fill): the supply draws no more than a stated current."""
    lines = _head(corner) + [f".include {netlist.resolve()}"] + _supplies(cell) + [_inst(cell, netlist, name)]
    lines += [".control\nop", "let isup = -i(VVPWR)", "print isup", ".endc\n.end"]
    got = _ngspice("\n".join(lines) + "\n", workdir, f"quiet_{corner}")
    vals = [got["isup"]] if "isup" in got else []
    if not vals:
        return SimResult(False, f"{corner}: no supply current (see {workdir}/quiet_{corner}.log)", got)
    i = abs(vals[0])
    lim = supply_limit(cell)
    return SimResult(quiet_ok(cell, vals[0]), f"{corner}: supply current {i:.2e} A (stated <= {lim:g} A)", {"i": i})


CHECKS = {"logic": logic, "tie": tie_level, "decap": decap, "tap": quiet, "fill": quiet}


def check(cell: Cell, build: str, netlist: Path, name: str, corner: str, workdir: Path) -> SimResult:
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        return CHECKS[cell.kind](cell, netlist, name, corner, workdir, build)
    except SafetyNetTimeout as e:  # a hung run: never a pass, and said as what it is
        return SimResult(False, f"SAFETY NET: {corner} {cell.kind} check of {name}: "
                                f"{str(e).removeprefix('SAFETY NET: ')}", {})
    except (ValueError, KeyError, OSError) as e:
        return SimResult(False, f"{corner}: {e}", {})

