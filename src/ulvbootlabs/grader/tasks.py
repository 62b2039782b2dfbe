"""The grader's units of work, each run in a worker process. Every task returns a plain result and turns any
failure into a message: one broken step zeroes its own checks and none of the others. The one exception is a
tool past its safety net (SafetyNetTimeout): that is a hang to fix, not a result, so it is raised to the grade,
which stops loudly (never a lost mark)."""
from __future__ import annotations

import functools
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist
from ..cells import CELLS, Cell, load
from ..stick import StickError
from ..verify.tools import SafetyNetTimeout


@dataclass
class Out:
    ok: bool
    msg: str = ""
    data: dict = field(default_factory=dict)


def _why(e: Exception) -> str:
    if isinstance(e, StickError):
        return str(e)
    text = str(e) or type(e).__name__
    ours = type(e).__module__.startswith("ulvbootlabs") or isinstance(e, (RuntimeError, ValueError))
    return text if ours else f"{type(e).__name__}: {text}"


def guarded(fn):
    @functools.wraps(fn)
    def wrap(*a, **kw) -> Out:
        try:
            return fn(*a, **kw)
        except SafetyNetTimeout:
            raise  # loud: the grade stops (checks.grade, cli.cmd_grade), no mark is silently lost
        except Exception as e:  # noqa: BLE001 - the point: a message, never a traceback
            tb = traceback.format_exc(limit=-1).strip().splitlines()
            where = tb[-3].strip() if len(tb) >= 3 else ""
            return Out(False, _why(e), {"where": where})
    return wrap


@guarded
def draw(cell: Cell, build: str, base: Path) -> Out:
    """The tap cell (for the DRC wrapper) and the submission: stick -> .mag -> GDS/LEF in base."""
    from .. import flow
    d = flow.dirs(base)
    tap = load(CELLS / "tap")
    tapinfo = (tap.full_name(build), flow.draw(tap, build, d))
    width = flow.draw(cell, build, d)
    return Out(True, f"drawn, {width:g} um wide", {"width": width, "tap": tapinfo})


@guarded
def drc(cell: Cell, build: str, base: Path, width: float, tap: tuple[str, float]) -> Out:
    """The sign-off's DRC (flow._drc: Magic drc(full) and the kit's KLayout deck on the cell between two taps), with
    each deck's error count kept for the rubric's marks: {'magic_drc' | 'klayout_drc': {count, error, summary}}."""
    from .. import flow
    d = flow.dirs(base)
    res = flow.Result(cell.name, build, cell.full_name(build), width=width, self_tapped=cell.self_tapped)
    work = d["work"] / res.name
    work.mkdir(parents=True, exist_ok=True)
    got = flow._drc(res, cell, tap, d, work)
    return Out(True, "", {k: {"count": r.count, "error": r.error, "summary": r.summary()} for k, r in got.items()})


@guarded
def extract(cell: Cell, schematic: Cell, build: str, base: Path, boost_nodes: list[str], part: str) -> Out:
    """Schematic (the lab's, Hdl21), extraction (LVS, C-only, R+C), netgen LVS, and the boosted nodes."""
    from .. import flow
    from .boost import BoostError, find_nodes
    d = flow.dirs(base)
    name = cell.full_name(build)
    which = netlist.write(schematic, build, d["netlist"] / f"{name}.spice")
    res = flow.Result(cell.name, build, name)
    work = d["work"] / name
    work.mkdir(parents=True, exist_ok=True)
    flow._extract_lvs_sim(res, cell, build, d, work, ("lvs",))
    rc, pex = d["ext"] / f"{name}.rc.spice", d["ext"] / f"{name}.pex.spice"
    data = {"lvs": res.steps.get("lvs", (False, "no LVS result")), "writer": which,
            "rc": str(rc) if rc.exists() else None, "pex": str(pex) if pex.exists() else None}
    if boost_nodes and data["rc"] and data["pex"]:
        try:
            data["nodes"] = find_nodes(pex, rc, name, part, build, boost_nodes)
        except (BoostError, ValueError) as e:
            data["nodes_error"] = str(e)
    return Out(True, "", data)


@guarded
def bench(rc: str, name: str, function: str, corner: str, workdir: Path, segs: list[int], seg, probes: dict,
          t_hold: float | None) -> Out:
    from dataclasses import asdict
    from ..verify.sim import subckt_ports
    from .ladder import run_bench
    ports = [p.upper() for p in subckt_ports(Path(rc), name)]
    missing = [p for p in ("A",) if p not in ports] + ([] if {"Y", "X"} & set(ports) else ["Y"])
    if missing:
        return Out(False, f"the extracted cell has no pin {', '.join(missing)} (ports: {' '.join(ports)})")
    from .spice import SpiceError
    try:
        try:
            b = run_bench(Path(rc), name, function, corner, workdir, segs, seg, probes, t_hold=t_hold,
                          tag=f"bench_{corner}")
        except SpiceError as e:
            if "did not converge" not in str(e):
                raise
            # a floating node (an output or gate left unconnected) makes the matrix singular: solve it with a
            # 1e12 ohm shunt from every node to ground, and say so beside every result of this bench
            b = run_bench(Path(rc), name, function, corner, workdir, segs, seg, probes, t_hold=t_hold,
                          tag=f"bench_{corner}_rshunt", options=".option rshunt=1e12")
            b.note = f"floating nodes: singular matrix ({workdir / f'bench_{corner}.log'}); solved with 1e12 ohm shunts"
    except SafetyNetTimeout as e:
        raise _named(e, f"ladder bench {corner} of {name}") from None
    return Out(True, "", asdict(b))


def _named(e: SafetyNetTimeout, bench: str) -> SafetyNetTimeout:
    return SafetyNetTimeout(f"SAFETY NET: {bench}: {str(e).removeprefix('SAFETY NET: ')}")


@guarded
def charge(rc: str, name: str, nodes: dict, spec: dict, side: str, corner: str, workdir: Path,
           high_on_rise: bool) -> Out:
    from dataclasses import asdict
    from .boost import expected
    try:
        e = expected(Path(rc), name, nodes, spec, side, corner, workdir, function_high_on_rise=high_on_rise)
    except SafetyNetTimeout as err:
        raise _named(err, f"charge-balance bench {side} {corner} of {name}") from None
    return Out(True, e.describe(), asdict(e))
