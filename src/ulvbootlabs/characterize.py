"""A small NLDM characterizer: ngspice on the R+C extraction, one deck per cell, build and corner.

Single-input cells: the input first falls (a preamble edge that also sets a bootstrapped driver's boosted
nodes, so its tables are those of a driver in steady operation), then rises and falls again; both measured
edges are timed 50 %-50 %, output transitions 10 %-90 %, supply charge gives the switching energy, and the
supply current late in each held state gives leakage. Cells with no inputs get leakage only.
"""
from __future__ import annotations

import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .cells import Cell
from .tech import CORNERS, VDD
from .verify.sim import PHASE, _head, _inst, _supplies, py_expr
from .verify.tools import ngspice

LOADS = [0.001e-12, 0.005e-12, 0.02e-12, 0.08e-12, 0.32e-12]  # F
SLEW_BASE = [1, 4, 15, 60, 240]  # input transitions (10-90 %), in units of the build/corner's time scale
SCALE = {  # (build, corner) -> time scale (s): about the delay of inv_4 into a few fF
    ("fast", "tt"): 10e-9, ("sleep-lean", "tt"): 200e-9,
    ("fast", "ss"): 1e-6, ("sleep-lean", "ss"): 1e-3,
}
# Each input state is held as long as in the function check (1 ms at tt, 1 s at ss), and 5 s for the
# sleep-lean build at ss: long enough for the slowest edge at the largest load (sleep-lean boot_ee at ss -40 C
# rises 10-90 % into 320 fF in ~3 s), and for a bootstrapped driver's precharge to finish before the next edge.
HOLD = {("sleep-lean", "ss"): 5.0}  # s, where longer than the function check's PHASE
LO, HI = 0.1, 0.9


@dataclass
class Tables:
    cell: str
    build: str
    corner: str
    slews: list[float]
    loads: list[float]
    arcs: dict = field(default_factory=dict)  # "cell_rise" etc. -> [[value per load] per slew] (s)
    energy: dict = field(default_factory=dict)  # "rise"/"fall" -> table of internal energy (J)
    input_cap: float = 0.0  # F
    leakage: dict = field(default_factory=dict)  # input state ("A=0") -> W
    sense: str = ""  # positive_unate / negative_unate


def canonical(netlist: Path, out: Path) -> Path:
    """A copy of an extracted netlist with its element lines in a fixed order. Magic writes the same elements in
    a varying order from run to run, and ngspice's results move in the last digits with the order."""
    lines = netlist.read_text().replace("\n+", " ").splitlines()
    head, body, tail = [], [], []
    for ln in lines:
        low = ln.lower()
        if not body and not low.startswith((".ends",)) and (not ln.strip() or ln.startswith("*") or low.startswith(".subckt")):
            head.append(ln)
        elif low.startswith(".ends") or tail:
            tail.append(ln)
        else:
            body.append(ln)
    caps = sorted(tuple(sorted(ln.split()[1:3])) + (ln.split()[3],) for ln in body if ln[:1] in "Cc")
    devs = sorted(ln.split(None, 1)[1] for ln in body if ln[:1] in "Xx")  # by terminals and values, not name
    others = sorted(ln for ln in body if ln[:1] not in "CcXx")
    text = (head + [f"X{k} {d}" for k, d in enumerate(devs)] + others
            + [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(caps)] + tail)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return out


def slews(build: str, corner: str) -> list[float]:
    return [round(k * SCALE[(build, corner)], 15) for k in SLEW_BASE]


def _unate(cell: Cell) -> str:
    a, o = cell.inputs[0], cell.outputs[0]
    hi = bool(eval(py_expr(cell.function[o]), {}, {a: 1}))
    return "positive_unate" if hi else "negative_unate"


def deck(cell: Cell, build: str, corner: str, netlist: Path, name: str, points=None) -> str:
    ph = HOLD.get((build, corner), PHASE[corner]) + max(slews(build, corner)) / 0.8
    lines = _head(corner) + [f".include {netlist.resolve()}", f".param slew={slews(build, corner)[0]} cl={LOADS[0]}"]
    lines += _supplies(cell) + [_inst(cell, netlist, name)]
    if not cell.inputs:
        lines += [".control", "op", "let p = -i(VVPWR)*" + f"{VDD}", 'echo "ULVB_LEAK $&p"', ".endc", ".end"]
        return "\n".join(lines) + "\n"
    a, o = cell.inputs[0], cell.outputs[0]
    v, h = VDD, VDD / 2
    r = "slew/0.8"
    lines.append(f"V{a} {a} 0 pwl(0 {v} {ph} {v} {{{ph}+{r}}} 0 {2 * ph} 0 {{{2 * ph}+{r}}} {v} "
                 f"{3 * ph} {v} {{{3 * ph}+{r}}} 0 {4 * ph} 0)")
    lines.append(f"Cl {o} 0 {{cl}}")
    pos = _unate(cell) == "positive_unate"
    e1, e2 = ("rise", "fall") if pos else ("fall", "rise")  # output edge after the input's rise, fall
    pts = points or [(i, j) for i in range(len(SLEW_BASE)) for j in range(len(LOADS))]
    ctl = [".control", "set noaskquit"]
    for i, j in pts:
        sl, cl = slews(build, corner)[i], LOADS[j]
        ctl += [f"alterparam slew = {sl}", f"alterparam cl = {cl}", "reset", f"tran {ph / 400:.4g} {4 * ph:.6g}"]
        for k, (edge, t0, trig) in enumerate(((e1, 2 * ph, "rise=1"), (e2, 3 * ph, "fall=2")), 1):
            first, last = (LO, HI) if edge == "rise" else (HI, LO)
            ctl += [f"meas tran d{k} trig v({a}) val={h} {trig} targ v({o}) val={h} cross=1 td={t0:.6g}",
                    f"meas tran t{k} trig v({o}) val={first * v:.4g} cross=1 td={t0:.6g} "
                    f"targ v({o}) val={last * v:.4g} cross=1 td={t0:.6g}",
                    f"meas tran q{k} integ i(VVPWR) from={t0:.6g} to={t0 + ph:.6g}"]
        ctl += [f"meas tran qa integ i(V{a}) from={2 * ph:.6g} to={2 * ph + 2 * sl / 0.8:.6g}",
                f"meas tran l1 avg i(VVPWR) from={2.9 * ph:.6g} to={3 * ph:.6g}",
                f"meas tran l0 avg i(VVPWR) from={3.9 * ph:.6g} to={4 * ph:.6g}",
                f'echo "ULVB {i} {j} {e1} {e2} $&d1 $&t1 $&q1 $&d2 $&t2 $&q2 $&qa $&l1 $&l0"']
    lines += ctl + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterize(cell: Cell, build: str, corner: str, netlist: Path, name: str, workdir: Path,
                 points=None) -> Tables:
    workdir.mkdir(parents=True, exist_ok=True)
    tag = f"char_{corner}" + ("_spot" if points else "")
    # one copy per run: the tt and ss jobs of a cell run at once, and a shared copy was read while rewritten
    netlist = canonical(netlist, workdir / f"{name}.{tag}.canonical.spice")
    p = ngspice(deck(cell, build, corner, netlist, name, points), workdir, tag)  # default safety net
    t = Tables(cell.name, build, corner, slews(build, corner), list(LOADS))
    if not cell.inputs:
        m = re.search(r"ULVB_LEAK (\S+)", p.stdout)
        if not m:
            raise RuntimeError(f"no leakage from ngspice (see {workdir}/{tag}.log)")
        t.leakage[""] = abs(float(m.group(1)))
        return t
    t.sense = _unate(cell)
    n_s, n_l = len(SLEW_BASE), len(LOADS)
    grid = lambda: [[None] * n_l for _ in range(n_s)]  # noqa: E731
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t.arcs[key] = grid()
    t.energy = {"rise": grid(), "fall": grid()}
    caps, l1s, l0s = [], [], []
    found = 0
    for line in p.stdout.splitlines():
        if not line.startswith("ULVB "):
            continue
        w = line.split()
        i, j, e1, e2 = int(w[1]), int(w[2]), w[3], w[4]
        d1, t1, q1, d2, t2, q2, qa, l1, l0 = (float(x) for x in w[5:14])
        cl = LOADS[j]
        for edge, d, tr, q in ((e1, d1, t1, q1), (e2, d2, t2, q2)):
            t.arcs[f"cell_{edge}"][i][j] = d
            t.arcs[f"{edge}_transition"][i][j] = tr / (HI - LO) * (HI - LO)  # 10-90 % as measured
            drawn = -q * VDD  # energy from VPWR over the edge's half period
            t.energy[edge][i][j] = drawn - (cl * VDD * VDD if edge == "rise" else 0.0)
        caps.append(abs(qa) / VDD)
        l1s.append(abs(l1) * VDD)
        l0s.append(abs(l0) * VDD)
        found += 1
    want = len(points) if points else n_s * n_l
    if found != want:
        raise RuntimeError(f"{found} of {want} table points measured (see {workdir}/{tag}.log)")
    t.input_cap = sorted(caps)[len(caps) // 2]  # median over the table's points
    a = cell.inputs[0]
    t.leakage = {f"{a}=1": min(l1s), f"{a}=0": min(l0s)}
    return t


def save(t: Tables, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(t), indent=1, sort_keys=True))


def load(path: Path) -> Tables:
    return Tables(**json.loads(path.read_text()))
