"""Energy per cycle of a driver into the lab's met4 ladder, with the kit's inv_16 on the same bench in the same run.

One ngspice transient holds two copies of the bench: the cell (its R+C extraction) and the kit's
sky130_fd_sc_hd__inv_16 (its own SPICE netlist), each with its own supply, its own input source (the same PWL) and
its own ladder of ENERGY_SEGS segments of the extracted met4 wire (ladder.py). The input is the ladder bench's:
high from DC, then falls, rises and falls, each level held ladder.phase_for(corner, vdd). The cycle is the rise and
the fall after the preamble edge (phases 2 and 3). The switching energy of an edge is what the supply delivers over
its phase less the phase's leakage: VDD x the integral of (supply current - the current averaged over the last 10 %
of the phase), the way Liberty's internal power leaves leakage out. It holds the ladder's C V^2, the cell's own
switched capacitance, any crowbar current and the recharge of its boosted nodes; the leakage is reported apart (a
1 ms phase at 30-100 pA would add 15-45 fJ per edge that depends only on how long the bench holds the input).
`total` is the supply energy of the two phases with the leakage left in. The energy each input source delivers
(the cell's input capacitance) is measured apart and not counted in the supply figures.

The gate (tech.ENERGY_RATIO_LIMIT): the cell's supply energy per cycle is at most that many times the kit inv_16's
in the same run, and both far ends switched (>= 90 % / <= 10 % of VDD at 95 % of phases 2 and 3).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..tech import ENERGY_RATIO_LIMIT, ENERGY_SEGS
from ..verify.sim import RAMP, py_expr, subckt_ports
from .ladder import HIGH, LOW, STIM, Segment, connect, ladder, phase_for
from .spice import SpiceError, header, spice

KIT = "sky130_fd_sc_hd__inv_16"
LEAK_TAIL = 0.1  # a phase's leakage: the supply current averaged over this last fraction of the phase


@dataclass
class Energy:
    """Energies in J per edge and per cycle; `switched`: both far ends reached their levels on both edges."""
    corner: str
    vdd: float
    segments: int
    phase: float
    cell: dict  # J: 'rise', 'fall', 'cycle' (switching, leakage out), 'total' (both phases, leakage in), 'input';
    #              A: 'leak1', 'leak0' (supply current held after the rise / the fall)
    kit: dict
    switched: dict  # {'cell': bool, 'kit': bool}

    @property
    def ratio(self) -> float:
        return self.cell["cycle"] / self.kit["cycle"]


def deck(netlist: Path, name: str, kit_netlist: Path, corner: str, vdd: float, seg: Segment, folder: Path,
         nseg: int = ENERGY_SEGS, phase: float | None = None) -> str:
    ph = phase or phase_for(corner, vdd)
    lines = header(corner, folder, title="ulvbootlabs energy bench") + [
        f".include {netlist.resolve()}", f".include {kit_netlist}"]
    pts = []
    for k, s in enumerate(STIM):
        t0 = k * ph
        pts += [f"{t0 + (RAMP if k else 0):.9g}", f"{s * vdd:g}", f"{t0 + ph:.9g}", f"{s * vdd:g}"]
    far = {}
    for tag, sub, nl in (("c", name, netlist), ("k", KIT, kit_netlist)):
        lines += [f"VA{tag} a{tag} 0 pwl({' '.join(pts)})", f"VDD{tag} vdd{tag} 0 {vdd:g}",
                  f"X{tag} {connect(subckt_ports(nl, sub), f'vdd{tag}', f'a{tag}', f'y{tag}')} {sub}"]
        lad, far[tag] = ladder(nseg, seg, f"y{tag}", f"w{tag}")
        lines += lad
    lines.append(".save v(ac) v(ak) " + " ".join(f"v({f})" for f in far.values()) + " i(VDDc) i(VDDk) i(VAc) i(VAk)")
    lines += [".control", "set width=300", f"tran {ph / 2000:.4g} {len(STIM) * ph:.6g}"]
    for tag in far:
        lines += [f"let pin{tag} = -v(a{tag}) * i(VA{tag})"]
        for p, edge in ((2, "rise"), (3, "fall")):
            lines += [f"meas tran q{tag}_{edge} integ i(VDD{tag}) from={p * ph:.9g} to={(p + 1) * ph:.9g}",
                      f"meas tran e{tag}_in{p} integ pin{tag} from={p * ph:.9g} to={(p + 1) * ph:.9g}",
                      f"meas tran i{tag}_{edge} avg i(VDD{tag}) from={(p + 1 - LEAK_TAIL) * ph:.9g} "
                      f"to={(p + 1) * ph:.9g}",
                      f"meas tran l{tag}_{p} find v({far[tag]}) at={(p + 0.95) * ph:.9g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench(netlist: Path, name: str, function: str, corner: str, vdd: float, seg: Segment, workdir: Path,
          kit_netlist: Path | None = None, nseg: int = ENERGY_SEGS, tag: str = "energy") -> Energy:
    """Run the bench in workdir (the caller's own folder). function: the cell's output function of A."""
    from ..views.datasheet import KIT_SPICE
    kit_netlist = kit_netlist or KIT_SPICE
    workdir.mkdir(parents=True, exist_ok=True)
    ph = phase_for(corner, vdd)
    got = spice(deck(netlist, name, kit_netlist, corner, vdd, seg, workdir, nseg, ph), workdir, tag)
    need = [f"{k}{t}_{e}" for t in "ck" for k, e in (("q", "rise"), ("q", "fall"), ("i", "rise"), ("i", "fall"),
                                                      ("e", "in2"), ("e", "in3"))]
    need += [f"l{t}_{p}" for t in "ck" for p in (2, 3)]
    missing = [k for k in need if k not in got]
    if missing:
        raise SpiceError(f"energy bench gave no {', '.join(missing)} (see {workdir}/{tag}.log)")
    res, sw = {}, {}
    for t, fn in (("c", function), ("k", "~A")):
        e = {edge: -vdd * (got[f"q{t}_{edge}"] - got[f"i{t}_{edge}"] * ph) for edge in ("rise", "fall")}
        e["cycle"] = e["rise"] + e["fall"]
        e["total"] = -vdd * (got[f"q{t}_rise"] + got[f"q{t}_fall"])
        e["leak1"], e["leak0"] = -got[f"i{t}_rise"], -got[f"i{t}_fall"]
        e["input"] = got[f"e{t}_in2"] + got[f"e{t}_in3"]
        res[t] = e
        sw["cell" if t == "c" else "kit"] = switched({p: got[f"l{t}_{p}"] for p in (2, 3)}, fn, vdd)
    return Energy(corner, vdd, nseg, ph, res["c"], res["k"], sw)


def switched(levels: dict[int, float], function: str, vdd: float) -> bool:
    """Both far ends where `function` of the input puts them: the level read at 95 % of phases 2 and 3 (V) at
    >= HIGH x VDD where the output is high, <= LOW x VDD where it is low (ladder.py)."""
    want = {p: bool(eval(py_expr(function), {}, {"A": STIM[p]})) for p in (2, 3)}
    return all((levels[p] >= HIGH * vdd) if want[p] else (levels[p] <= LOW * vdd) for p in (2, 3))


def verdict(e: Energy, limit: float = ENERGY_RATIO_LIMIT) -> tuple[bool, str]:
    """Pass when both switched and the cell's supply energy per cycle is at most `limit` x the kit inv_16's."""
    text = (f"{e.corner} {e.vdd:g} V, {e.segments} segments: {e.cell['cycle'] * 1e15:.1f} fJ per cycle "
            f"(rise {e.cell['rise'] * 1e15:.1f}, fall {e.cell['fall'] * 1e15:.1f}; leakage out) against inv_16 "
            f"{e.kit['cycle'] * 1e15:.1f} fJ: {e.ratio:.2f}x (limit {limit:g}x)")
    if not e.switched["cell"]:
        return False, text + "; the cell's far end did not switch"
    if not e.switched["kit"]:
        return False, text + "; the kit inv_16's far end did not switch"
    return e.ratio <= limit, text
