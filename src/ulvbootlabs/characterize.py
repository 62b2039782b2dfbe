"""A small NLDM characterizer: ngspice on the C-only extraction, one deck per cell, build and corner.

The conventions (stated in every Liberty's header, `views/liberty.py`, and checked by the independent bench in
`libcheck/`, which shares none of this code):

- An input of table slew s is a linear ramp lasting s / 0.8 (0-100 %). A bootstrapped driver's boosted nodes leak
  while its input holds a level, so its next edge depends on how long the level was held; a table has one value
  per point, so each entry is the larger of two input histories (`history`): every level held
  L = tech.LIB_HOLD[(build, corner)] (the static check's hold, the longest the library covers) and every level held
  W = tech.LIB_WINDOW[(build, corner)] (the shortest). The input is high from the DC point for W, falls (a
  preamble edge that also sets a driver's boosted nodes), is low L, rises, high L, falls, low W, rises, high W,
  falls (four measured edges), and the run ends W after the last. Each measured edge is read over the window W
  after its start; each history's own tables are kept in Tables.history.
- Delays 50 % of the input to 50 % of the output; transitions 10-90 % of the output (slew_derate 1).
- Internal energy of an edge: VDD x the integral over [t_e, t_e + W] of (I(t) - I_end), I the current drawn from
  the cell's supply pins (VPWR and VPB), t_e the start of the input ramp, I_end its mean over the last 10 % of the
  window (the state's leakage then), less C_load VDD^2 on an output rise (the charge the load takes from VPWR):
  leakage is left out, as Liberty's internal power does.
- Pin capacitance: the charge the input source delivers during its ramp (0-100 %), / VDD, on the input rise and
  fall at the middle table point (each the larger of the two histories); `capacitance` is their mean. (Over a
  whole hold, the rise and fall charges are equal by charge conservation; over the ramp they differ by when the
  output moves.)
- Leakage per input state: VDD x (I_VPWR + I_VPB) at the DC operating point (the steady state); where Newton,
  gmin and source stepping fail (a driver's boosted gates at ss -40 C), at the end of the static check's hold
  (tech.STATIC_HOLD) after an edge into the state.

Time steps come from the edge, not from the hold: a dummy source carries a breakpoint grid of GRID_PER_DECADE
points per decade, geometric from SCALE/100 after each edge start to the end of its window, TAIL_PER_DECADE from
there to the next edge (ngspice puts a time point on every corner and keeps its step under the distance to the
next), so every edge is resolved on its own time scale (TOOLCHAIN-NOTES section 9), and the input carries
RAMP_POINTS corners along each ramp and as many again after its end, so an output edge inside or just after a slow
input's ramp is resolved on the ramp's scale; `tests/test_characterize.py` halves the spacing and finds the same
table.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .cells import Cell
from .tech import CORNERS, LIB_HOLD, LIB_WINDOW, STATIC_HOLD, VDD
from .verify import models
from .verify.extracted import canonical
from .verify.sim import _inst, py_expr
from .verify.tools import ngspice

LOADS = [0.001e-12, 0.005e-12, 0.02e-12, 0.08e-12, 0.32e-12]  # F
# Input transitions (10-90 %), in units of the build/corner's time scale: up to 960, so the axis covers the
# output transitions the library's own cells drive into the largest load (the slowest, fast boot_conv at ss into
# 320 fF, is ~690 x its scale), and max_transition, the largest index, is inside the characterized range.
SLEW_BASE = [1, 4, 15, 60, 240, 960]
SCALE = {  # (build, corner) -> time scale (s): about the delay of inv_4 into a few fF
    ("fast", "tt"): 10e-9, ("sleep-lean", "tt"): 200e-9,
    ("fast", "ss"): 1e-6, ("sleep-lean", "ss"): 1e-3,
}
MID = (2, 2)  # the table point of the pin capacitance
LO, HI = 0.1, 0.9
GRID_PER_DECADE = 50  # breakpoints per decade of time after each edge start
# Corners along each input ramp and on after its end, every ramp / RAMP_POINTS up to AFTER_RAMP ramps from its
# start: a slow input's output edge lies inside its ramp or just after its end, where the geometric grid's
# spacing (~5 % of the time since the edge's start) is as long as the output edge itself. With the grid stopping
# at the ramp's end the transitions a slow input gives a small load came out up to 18 % long (sleep-lean buf_8 at
# ss, slew index 4, found by the independent bench); with these, the fast buf_8's ss table is within 0.7 % of a
# run with 16x the breakpoints per decade.
RAMP_POINTS = 100
AFTER_RAMP = 2
TAIL_PER_DECADE = 10  # breakpoints per decade over a long hold after its edge's window (50 moved no entry by 0.3 %)
TMAX_PER_HOLD = 50  # the largest time step: the longest hold / this (400 moved no entry by 0.3 %)
MEAN_POINTS = 20  # uniform breakpoints over the window's last 10 %, where a state's leakage is read
OPTRAN_STEPS = 10000  # time steps of the DC pseudo-transient fallback over the corner's static hold


@dataclass
class Tables:
    cell: str
    build: str
    corner: str
    slews: list[float]
    loads: list[float]
    arcs: dict = field(default_factory=dict)  # "cell_rise" etc. -> [[value per load] per slew] (s)
    energy: dict = field(default_factory=dict)  # "rise"/"fall" -> table of internal energy (J)
    input_cap: float = 0.0  # F, mean of the rise and fall capacitance
    input_cap_rise: float = 0.0  # F
    input_cap_fall: float = 0.0  # F
    leakage: dict = field(default_factory=dict)  # input state ("A=0") -> W
    sense: str = ""  # positive_unate / negative_unate
    dc_fallback: list = field(default_factory=list)  # states whose DC point needed the pseudo-transient
    history: list = field(default_factory=list)  # per pair of holds: {"holds", "arcs", "energy", "input_cap_*"}


def slews(build: str, corner: str) -> list[float]:
    return [round(k * SCALE[(build, corner)], 15) for k in SLEW_BASE]


def _unate(cell: Cell) -> str:
    a, o = cell.inputs[0], cell.outputs[0]
    hi = bool(eval(py_expr(cell.function[o]), {}, {a: 1}))
    return "positive_unate" if hi else "negative_unate"


def _head(corner: str, folder: Path) -> list[str]:
    """The corner's models (the kit's section cut to its fet and diode models, written into the run's own folder:
    the same tables as the whole section, ~4 s less start-up a run), temperature and options."""
    lib, temp = CORNERS[corner]
    return [f"* ulvbootlabs characterization, corner {corner}", f".include {models.section(lib, folder)}",
            f".temp {temp:g}", ".option gmin=1e-18 reltol=1e-4"]


def _supplies(cell: Cell, tag: str = "") -> list[str]:
    return [f"V{p}{tag} {p}{tag} 0 {VDD if p in ('VPWR', 'VPB') else 0.0}" for p in cell.power]


def _drawn(cell: Cell, tag: str = "") -> str:
    """The current drawn from the cell's supply pins at VDD (VPWR, and VPB where the cell has it), as an
    ngspice expression (a source's current is negative when it delivers)."""
    return " + ".join(f"-i(V{p}{tag})" for p in ("VPWR", "VPB") if p in cell.power)


def grid(t0: float, t1: float, start: float, per_decade: int = GRID_PER_DECADE) -> list[float]:
    """Breakpoints after an edge starting at t0: geometric from t0 + start to t1, per_decade per decade."""
    steps = (start * 10 ** (k / per_decade) for k in range(int(math.ceil(per_decade * math.log10((t1 - t0) / start)))))
    return [t0 + d for d in steps if d < t1 - t0]


def history(build: str, corner: str) -> tuple[float, ...]:
    """The holds of a table point's input, in pairs (the low level before a measured rise, the high level before
    the following measured fall): first the longest hold the library covers, then the shortest."""
    long, short = LIB_HOLD[(build, corner)], LIB_WINDOW[(build, corner)]
    return (long, long, short, short)


def deck(cell: Cell, build: str, corner: str, netlist: Path, name: str, points=None,
         per_decade: int | None = None, ramp_points: int | None = None, holds=None) -> str:
    """One deck for a cell's table points. The input is high from the DC point for one window LIB_WINDOW, falls
    (the preamble edge), and then stays at each level for the next of `holds` (default history(): pairs of the low
    level before a measured rise and the high level before the measured fall that follows); the run ends a window
    after the last fall. Each measured edge is read over the window after its start."""
    win = LIB_WINDOW[(build, corner)]
    h = tuple(holds or history(build, corner))
    if not h or len(h) % 2 or min(h) < win:
        raise ValueError(f"holds {h}: pairs, each at least the edge window {win:g} s")
    starts = [win]
    for x in h:
        starts.append(starts[-1] + x)
    end = starts[-1] + win
    sl = slews(build, corner)
    if AFTER_RAMP * max(sl) / 0.8 >= win:
        raise ValueError(f"{AFTER_RAMP} ramps of the slowest slew {max(sl):g} s do not fit the edge window {win:g} s")
    lines = _head(corner, netlist.parent) + [f".include {netlist.resolve()}", f".param slew={sl[0]} cl={LOADS[0]}"]
    lines += _supplies(cell) + [_inst(cell, netlist, name)]
    a, o = cell.inputs[0], cell.outputs[0]
    v, half = VDD, VDD / 2
    n = ramp_points or RAMP_POINTS
    pwl = [f"0 {v}"]
    for k, t0 in enumerate(starts):
        v0, v1 = (v, 0.0) if k % 2 == 0 else (0.0, v)
        pwl += [f"{t0:.12g} {v0:g}"] + [f"{{{t0:.12g}+slew/0.8*{m / n:.6g}}} {v0 + (v1 - v0) * min(m, n) / n:.6g}"
                                         for m in range(1, AFTER_RAMP * n + 1)]
    pwl.append(f"{end:.12g} 0")
    lines.append(f"V{a} {a} 0 pwl({' '.join(pwl)})")
    lines.append(f"Cl {o} 0 {{cl}}")
    per = per_decade or GRID_PER_DECADE
    bps = []
    for t0, t1 in zip(starts, starts[1:] + [end]):  # the edge's window on the fine grid, a long hold's rest coarser
        bps += grid(t0, min(t1, t0 + win), SCALE[(build, corner)] / 100, per)
        bps += grid(t0, t1, win, per * TAIL_PER_DECADE // GRID_PER_DECADE) if t1 - t0 > win else []
    # the window's last 10 %, where a state's leakage is read, on a uniform grid whatever the hold's length
    bps += [t0 + win * (1 - 0.1 * m / MEAN_POINTS) for t0 in starts[1:] for m in range(MEAN_POINTS)]
    bps = sorted(set(round(t, 15) for t in bps))
    lines += [f"Vbp bp 0 pwl(0 0 {' '.join(f'{t:.12g} 0' for t in bps)} {end:.12g} 0)", "Rbp bp 0 1"]
    pos = _unate(cell) == "positive_unate"
    e1, e2 = ("rise", "fall") if pos else ("fall", "rise")  # output edge after the input's rise, fall
    pts = points or [(i, j) for i in range(len(SLEW_BASE)) for j in range(len(LOADS))]
    ctl = [".control", "set noaskquit"]
    for i, j in pts:
        ctl += [f"alterparam slew = {sl[i]}", f"alterparam cl = {LOADS[j]}", "reset",
                f"tran {win / 400:.4g} {end:.12g} 0 {max(h) / TMAX_PER_HOLD:.4g}", f"let isup = {_drawn(cell)}",
                f"let iin = -i(V{a})"]
        names = []
        for k, t0 in enumerate(starts[1:], 1):
            edge, trig = (e1, "rise=1") if k % 2 else (e2, "fall=1")
            first, last = (LO, HI) if edge == "rise" else (HI, LO)
            t1, t9 = t0 + win, t0 + 0.9 * win
            ctl += [f"meas tran d{k} trig v({a}) val={half} {trig} td={t0:.12g} targ v({o}) val={half} cross=1 "
                    f"td={t0:.12g}",
                    f"meas tran t{k} trig v({o}) val={first * v:.4g} cross=1 td={t0:.12g} "
                    f"targ v({o}) val={last * v:.4g} cross=1 td={t0:.12g}",
                    f"meas tran q{k} integ isup from={t0:.12g} to={t1:.12g}",
                    f"meas tran l{k} avg isup from={t9:.12g} to={t1:.12g}",
                    f"meas tran qa{k} integ iin from={t0:.12g} to={t0 + sl[i] / 0.8:.12g}"]
            names += [f"$&{x}{k}" for x in ("d", "t", "q", "l", "qa")]
        ctl.append(f'echo "ULVB {i} {j} {e1} {e2} {" ".join(names)}"')
    lines += ctl + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell: Cell, corner: str, netlist: Path, name: str) -> str:
    """The DC operating point of every input state, one copy of the cell per state on its own supplies."""
    # abstol 1e-16 A: ngspice's default (1e-12 A) counts a current as converged within a pA, far above a cell's
    # leakage at ss -40 C (fA); gmin stays 1e-18 S (TOOLCHAIN-NOTES section 8)
    lines = _head(corner, netlist.parent) + [".option abstol=1e-16", f".include {netlist.resolve()}"]
    ports = _inst(cell, netlist, name).split()[1:-1]
    states = [{}] if not cell.inputs else [{cell.inputs[0]: 1}, {cell.inputs[0]: 0}]
    for k, st in enumerate(states):
        lines += _supplies(cell, f"_s{k}")
        nets = [f"{p}_s{k}" for p in ports]
        for a, val in st.items():
            lines.append(f"V{a}_s{k} {a}_s{k} 0 {val * VDD:g}")
        lines += [f"X{k} {' '.join(nets)} {name}"] + [f"Cl{o}_s{k} {o}_s{k} 0 {LOADS[0]}" for o in cell.outputs]
    span = STATIC_HOLD[corner]
    lines += [".control", f"optran 1 1 1 {span / OPTRAN_STEPS:.4g} {span:.4g} 0", "op"]
    for k, st in enumerate(states):
        label = ",".join(f"{a}={val}" for a, val in st.items())
        lines += [f"let p{k} = ({_drawn(cell, f'_s{k}')}) * {VDD}", f'echo "ULVB_LEAK {k} {label} $&p{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_deck(cell: Cell, corner: str, netlist: Path, name: str) -> str:
    """Each input state held STATIC_HOLD[corner] after an edge into it (from the DC point of the other state), one
    copy of the cell per state; the supply power averaged over the hold's last 10 %."""
    a = cell.inputs[0]
    hold = STATIC_HOLD[corner]
    pre, ramp = hold / 10, 10e-9
    lines = _head(corner, netlist.parent) + [".option abstol=1e-16", f".include {netlist.resolve()}"]
    ports = _inst(cell, netlist, name).split()[1:-1]
    bps = " ".join(f"{t:.12g} 0" for t in grid(pre, pre + hold, ramp))
    lines += [f"Vbp bp 0 pwl(0 0 {bps} {pre + hold:.12g} 0)", "Rbp bp 0 1"]
    for k, val in enumerate((1, 0)):
        lines += _supplies(cell, f"_s{k}")
        lines.append(f"V{a}_s{k} {a}_s{k} 0 pwl(0 {(1 - val) * VDD:g} {pre:.12g} {(1 - val) * VDD:g} "
                     f"{pre + ramp:.12g} {val * VDD:g})")
        lines += [f"X{k} {' '.join(f'{p}_s{k}' for p in ports)} {name}"]
        lines += [f"Cl{o}_s{k} {o}_s{k} 0 {LOADS[0]}" for o in cell.outputs]
    # the starting point needs the same pseudo-transient as the DC deck; the edge and the hold then settle the state
    lines += [".control", f"optran 1 1 1 {hold / OPTRAN_STEPS:.4g} {hold:.4g} 0",
              f"tran {ramp:.4g} {pre + hold:.12g} 0 {hold / 50:.4g}"]
    for k, val in enumerate((1, 0)):
        lines += [f"let p{k} = ({_drawn(cell, f'_s{k}')}) * {VDD}",
                  f"meas tran m{k} avg p{k} from={pre + 0.9 * hold:.12g} to={pre + hold:.12g}",
                  f'echo "ULVB_LEAK {k} {a}={val} $&m{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(cell: Cell, corner: str, netlist: Path, name: str, workdir: Path, tag: str) -> tuple[dict, bool]:
    """Leakage per input state at the DC point; where ngspice's DC needs its pseudo-transient fallback (a
    driver's boosted gates at ss -40 C, held by fA), whose end point moves with its step count (0.0056 to
    0.0145 pW against a held 0.00055 pW on the fast boot_conv), from the state held STATIC_HOLD after an edge."""
    want = 1 if not cell.inputs else 2
    pat = r"^ULVB_LEAK (\d+) (\S*) (\S+)$"
    p = ngspice(leakage_deck(cell, corner, netlist, name), workdir, tag)
    log = p.stdout + p.stderr
    got = {m.group(2): float(m.group(3)) for m in re.finditer(pat, p.stdout, re.M)}
    fallback = "Transient op finished" in log or bool(re.search(r"Transient op (failed|not successful)", log, re.I))
    if fallback and cell.inputs:
        p = ngspice(held_deck(cell, corner, netlist, name), workdir, f"{tag}_held")
        got = {m.group(2): float(m.group(3)) for m in re.finditer(pat, p.stdout, re.M)}
    if len(got) != want:
        raise RuntimeError(f"no leakage from ngspice (see {workdir}/{tag}.log)")
    return got, fallback


def characterize(cell: Cell, build: str, corner: str, netlist: Path, name: str, workdir: Path,
                 points=None, per_decade: int | None = None, ramp_points: int | None = None,
                 holds=None) -> Tables:
    workdir.mkdir(parents=True, exist_ok=True)
    tag = f"char_{corner}" + ("_spot" if points else "")
    # one copy per run: the tt and ss jobs of a cell run at once, and a shared copy was read while rewritten
    netlist = canonical(netlist, workdir / f"{name}.{tag}.canonical.spice")
    t = Tables(cell.name, build, corner, slews(build, corner), list(LOADS))
    t.leakage, fb = leakage(cell, corner, netlist, name, workdir, f"{tag}_leak")
    t.dc_fallback = sorted(t.leakage) if fb else []
    if not cell.inputs:
        return t
    h = tuple(holds or history(build, corner))
    p = ngspice(deck(cell, build, corner, netlist, name, points, per_decade, ramp_points, h), workdir, tag)
    t.sense = _unate(cell)
    n_s, n_l = len(SLEW_BASE), len(LOADS)
    grid_ = lambda: [[None] * n_l for _ in range(n_s)]  # noqa: E731
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    t.history = [{"holds": list(h[k:k + 2]), "arcs": {key: grid_() for key in kinds},
                  "energy": {"rise": grid_(), "fall": grid_()}, "input_cap_rise": 0.0, "input_cap_fall": 0.0}
                 for k in range(0, len(h), 2)]
    win = LIB_WINDOW[(build, corner)]
    found = 0
    for line in p.stdout.splitlines():
        if not line.startswith("ULVB "):
            continue
        w = line.split()
        i, j, e1, e2 = int(w[1]), int(w[2]), w[3], w[4]
        vals = [float(x) for x in w[5:]]
        if len(vals) != 10 * len(t.history):
            raise RuntimeError(f"point ({i}, {j}): {len(vals)} measurements, not {10 * len(t.history)} "
                               f"(see {workdir}/{tag}.log)")
        cl = LOADS[j]
        for hist, part in zip(t.history, (vals[k:k + 10] for k in range(0, len(vals), 10))):
            for edge, (d, tr, q, lk, qa), rose in ((e1, part[:5], True), (e2, part[5:], False)):
                hist["arcs"][f"cell_{edge}"][i][j] = d
                hist["arcs"][f"{edge}_transition"][i][j] = tr
                hist["energy"][edge][i][j] = VDD * (q - lk * win) - (cl * VDD * VDD if edge == "rise" else 0.0)
                if (i, j) == MID:  # the input rose on the first measured edge of a pair, fell on the second
                    hist["input_cap_rise" if rose else "input_cap_fall"] = qa / VDD if rose else -qa / VDD
        found += 1
    want = len(points) if points else n_s * n_l
    if found != want:
        raise RuntimeError(f"{found} of {want} table points measured (see {workdir}/{tag}.log)")
    # every entry the largest over the histories: a table one value per point must not be exceeded by any of them
    pts = points or [(i, j) for i in range(n_s) for j in range(n_l)]
    t.arcs = {key: grid_() for key in kinds}
    t.energy = {"rise": grid_(), "fall": grid_()}
    for i, j in pts:
        for key in kinds:
            t.arcs[key][i][j] = max(hist["arcs"][key][i][j] for hist in t.history)
        for edge in t.energy:
            t.energy[edge][i][j] = max(hist["energy"][edge][i][j] for hist in t.history)
    t.input_cap_rise = max(hist["input_cap_rise"] for hist in t.history)
    t.input_cap_fall = max(hist["input_cap_fall"] for hist in t.history)
    t.input_cap = (t.input_cap_rise + t.input_cap_fall) / 2
    return t


def save(t: Tables, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(t), indent=1, sort_keys=True))


def load(path: Path) -> Tables:
    return Tables(**json.loads(path.read_text()))
