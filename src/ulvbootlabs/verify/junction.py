"""Junction safety of the bootstrapped drivers: every diffusion node's excursion beyond the rails, from
ngspice on the post-extraction netlist, against a forward-bias limit derived from the kit's junction diodes.

The boosted nodes of boot_conv (v1p/v2p below ground, v1n/v2n above VDD) and boot_ee (vp/vneg1/vneg2 and
vn/vpos1/vpos2) forward-bias the n+/p-well (below ground) or p+/n-well (above VDD) junction of every
diffusion they touch. `junction_limit.diode_limit` derives how far that may go; `excursions` here measures how
far it goes; `junction_report` runs every case and writes the table.

Run: python -m ulvbootlabs.verify.junction  (writes build/reports/junction.md; exit 1 if a node exceeds).
"""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

from ..tech import CORNERS, SPICE_LIB
from . import models
from .extracted import diffusion_nodes
from .sim import RAMP, subckt_ports
from .tools import ngspice

# tt/ss as signed off (tech.CORNERS); ff at the hot end is added here: hot is where junctions leak most.
JCORNERS = {**CORNERS, "ff": ("ff", 100.0)}
VDDS = (0.3, 0.4, 0.45, 0.5)
DRIVERS = ("boot_conv", "boot_ee")
LOAD_F = 300e-15  # plain capacitive load on Y (F)
FRACTION = 0.01   # criterion: junction forward current = this fraction of the weakest output device's on-current
RAILS = {"vgnd", "vpwr", "vpb", "vnb"}
TIE_V = 5  # decimals of a volt (0.01 mV) to which a report chooses "the worst" node: nearer values are a tie

NDIODE = "sky130_fd_pr__diode_pw2nd_05v5"  # n+ diffusion in p-well (anode = p-well)
PDIODE = "sky130_fd_pr__diode_pd2nw_05v5"  # p+ diffusion in n-well (cathode = n-well)

# Time each input state is held (s), at 0.45 V; scaled by PHASE_VDD below 0.45 V. Boosted nodes are dynamic:
# they decay through leakage for as long as a state is held, so "settled" is judged on what is measured: each
# case is run at its phase and at PHASE_X times it; if any node's excursion grows by more than CONVERGE_V the
# phase is stretched PHASE_X again (up to MAX_STRETCH runs), then checked against edges from DC (see _job).
# The reported excursion is the worst over every phase tried: the driver may be clocked at any of them.
PHASE = {
    ("fast", "ff"): 10e-6, ("fast", "tt"): 100e-6, ("fast", "ss"): 50e-3,
    ("sleep-lean", "ff"): 20e-6, ("sleep-lean", "tt"): 1e-3, ("sleep-lean", "ss"): 1.0,
}
PHASE_VDD = {  # (cold: steeper subthreshold slope, so slower at low VDD) measured with this bench, 300 fF
    "tt": {0.3: 30.0, 0.4: 3.0}, "ff": {0.3: 30.0, 0.4: 3.0}, "ss": {0.3: 150.0, 0.4: 5.0},
}
PHASE_X = 5.0
MAX_STRETCH = 3     # counted runs per case at most (phase, 5x, 25x)
MAX_SHORT = 2       # stretches allowed to reach a phase in which Y switches
CONVERGE_V = 0.005  # a longer phase growing no excursion by more than this: converged
Y_HIGH, Y_LOW = 0.9, 0.1  # fractions of VDD Y must reach in a phase for it to count as switched (y_switched)
# Time steps from the edge: the 10 ns input edge in EDGE_POINTS corners, then held corners EDGE_GRID per decade
# after it. With only the phase's step bound (phase / 50) and reltol 1e-4, ngspice cut short the spike an edge
# couples into a boosted node: fast boot_ee's vneg2 at tt 0.5 V read 179.7 mV, 184.4 mV at reltol 1e-6 and on the
# independent bench (libcheck/junction.py). Times are written to 16 digits (stimulus(): 12 merged a 10 ns ramp at
# t >= 1000 s into one instant, 9 at t >= 10 s).
EDGE_POINTS = 20
EDGE_GRID = 50
SETTLE_V = 0.005    # a node moving more than this over the last 20 % of a phase is still moving (reported only)




# ------------------------------------------------------------------------------------------------ ngspice
# Which model files the benches load. The kit's combined corner section (`.lib sky130.lib.spice tt`) also reads
# the BJT, resistor, capacitor, legacy, special-cell and RF model files; none of them defines a device these
# benches instantiate (the extracted drivers hold only nfet/pfet models, the limit run the two diodes), yet reading
# them is almost all of an ngspice run here (~10 s of ~10 s per run on a loaded machine, against 0.6 s cut). So
# each bench reads the same corner section cut to its `.param` lines, the `continuous/parameters_*` files and
# the continuous fet and diode models (models_global, models_fet, models_diodes), from the same kit directory,
# written into the bench's own run folder (verify/models.py).
# ULVB_JUNCTION_FULL_LIB=1 (`python -m ulvbootlabs.verify.junction --full-lib`) loads the whole section instead,
# to re-check that both give the same numbers.
def _head(corner: str, folder: Path) -> list[str]:
    lib, temp = JCORNERS[corner]
    full = os.environ.get("ULVB_JUNCTION_FULL_LIB") == "1"
    head = f".lib {SPICE_LIB} {lib}" if full else f".include {models.section(lib, folder)}"
    return [f"* ulvbootlabs junction bench, corner {corner}", head, f".temp {temp:g}",
            ".option gmin=1e-18 reltol=1e-4 method=gear"]  # gear: trapezoidal rings on these stiff nodes at
    # long time steps (a 0.3 V run showed Y alternating 0.47 / -0.01 V step to step), which min/max would report


def _spice(deck: str, workdir: Path, tag: str) -> str:
    p = ngspice(deck, workdir, tag)  # the default safety net: a hang raises SafetyNetTimeout (a failed case)
    return p.stdout + p.stderr


# ------------------------------------------------------------------------------------------- excursions
def after_edge(ph: float) -> list[float]:
    """Distances after an edge's ramp, geometric from RAMP / 10 to the phase, EDGE_GRID per decade."""
    n = int(math.ceil(EDGE_GRID * math.log10(ph * 10 / RAMP)))
    return [d for d in (RAMP / 10 * 10 ** (i / EDGE_GRID) for i in range(n)) if d < ph - RAMP]


def phase_for(build: str, corner: str, vdd: float) -> float:
    tab = PHASE_VDD[corner]
    f = 1.0 if vdd >= 0.45 else tab[0.4] if vdd >= 0.4 else tab[0.3]
    return PHASE[(build, corner)] * f


def stimulus(ph: float, stim: tuple[int, ...], vdd: float) -> list[str]:
    """The input's PWL corners ("time value"): A at stim[k] x vdd in phase k; each edge in EDGE_POINTS corners
    over RAMP (a boosted node's spike is coupled in during it), then held corners at geometric distances after it
    (every corner is a breakpoint). Times in 16 significant digits: with 12, a 10 ns ramp at t >= 1000 s merged
    into one instant (several corners at one time: a step), and the sleep-lean drivers' ss 0.30 V runs (edges at
    up to 3000 s and 15000 s) read 2-4 mV more (boot_conv below GND: 15.1 mV against 12.4 mV with the times
    written out; the independent bench, libcheck/junction.py, reads 12.3 mV)."""
    def t(x: float) -> str:
        return f"{x:.15e}"
    pts = [f"0 {stim[0] * vdd:g}"]
    for k, s in enumerate(stim):
        t0 = k * ph
        if k:
            v0 = stim[k - 1] * vdd
            pts += [f"{t(t0 + RAMP * m / EDGE_POINTS)} {v0 + (s * vdd - v0) * m / EDGE_POINTS:.6g}"
                    for m in range(1, EDGE_POINTS + 1)]
            pts += [f"{t(t0 + RAMP + d)} {s * vdd:g}" for d in after_edge(ph)]
        pts.append(f"{t(t0 + ph)} {s * vdd:g}")
    return pts


def excursions(netlist: Path, name: str, corner: str, vdd: float, workdir: Path, phase: float | None = None,
               build: str = "sleep-lean", settle: dict | None = None,
               stim: tuple[int, ...] = (1, 0, 1, 0, 1)) -> dict[str, tuple[float, float]]:
    """Min and max voltage of every diffusion node (every net on a transistor's drain or source) of the
    extracted subcircuit, over two input cycles after a preamble (stim: A high from DC, then fall, rise, fall,
    rise), driving LOAD_F on Y. Node names are as in the netlist (R+C terminals like `a_1903_74.t0`). If
    `settle` is a dict it receives: drift/node (largest movement of a node over the last 20 % of the last two
    phases), switched (Y reached 10 %/90 % of VDD in every phase after the preamble), first (min/max of each
    node in the first phase after the preamble: the edge from DC), phase."""
    netlist, workdir = Path(netlist), Path(workdir)
    ph = phase or phase_for(build, corner, vdd)
    ports = subckt_ports(netlist, name)
    nodes = sorted(n for n in diffusion_nodes(netlist, name))
    lines = _head(corner, workdir) + [f".include {netlist.resolve()}", f"Xdut {' '.join(ports)} {name}"]
    for p in ports:
        if p.upper() in ("VPWR", "VPB"):
            lines.append(f"V{p} {p} 0 {vdd:g}")
        elif p.upper() in ("VGND", "VNB"):
            lines.append(f"V{p} {p} 0 0")
    lines.append(f"VA A 0 pwl({' '.join(stimulus(ph, stim, vdd))})")
    lines.append(f"Cl Y 0 {LOAD_F:g}")
    tstop = len(stim) * ph
    # a port on a drain/source (C-only netlists) is the bench's own net of that name; internal nodes are Xdut's
    probe = {n: f"v({n})" if n.lower() in (q.lower() for q in ports) else f"v(xdut.{n})" for n in nodes}
    lines.append(".save v(y) " + " ".join(sorted(set(probe.values()))))
    lines += [".control", "set width=300", f"tran {ph / 2000:.4g} {tstop:.6g} 0 {ph / 50:.4g}"]
    checks = [(3 + 0.8) * ph, (3 + 0.995) * ph, (4 + 0.8) * ph, (4 + 0.995) * ph]  # before each next edge
    for i, n in enumerate(nodes):
        v = probe[n]
        lines += [f"let mn = vecmin({v})", f"let mx = vecmax({v})",
                  f"meas tran f{i}_0 min {v} from={ph:.9g} to={2 * ph:.9g}",  # the first edge: from DC
                  f"meas tran f{i}_1 max {v} from={ph:.9g} to={2 * ph:.9g}"]
        ms = [f"$&f{i}_0", f"$&f{i}_1"]
        for j, t in enumerate(checks):
            lines.append(f"meas tran s{i}_{j} find {v} at={t:.9g}")
            ms.append(f"$&s{i}_{j}")
        lines.append(f'echo "ULVB {i} $&mn $&mx {" ".join(ms)}"')
    for k in range(1, len(stim)):  # how far Y got in each phase after the preamble: did it switch?
        fn = "max" if stim[k] else "min"
        lines += [f"meas tran y{k} {fn} v(y) from={k * ph:.9g} to={(k + 1) * ph:.9g}", f'echo "ULVBY {k} $&y{k}"']
    lines += [".endc", ".end"]
    tag = f"exc_{name}_{corner}_{vdd:g}" + ("" if stim[0] else "_lowstart")
    log = _spice("\n".join(lines) + "\n", workdir, tag)
    out, first, drift = {}, {}, (0.0, "")
    for m in re.finditer(r"^ULVB (\d+) (.*)$", log, re.M):
        vals = [float(x) for x in m.group(2).split()]
        if len(vals) != 8:
            continue
        n = nodes[int(m.group(1))]
        out[n] = (vals[0], vals[1])
        first[n] = (vals[2], vals[3])
        vals = vals[2:]
        d = round(max(abs(vals[3] - vals[2]), abs(vals[5] - vals[4])), TIE_V)
        if d > drift[0]:  # to TIE_V: a tie below it keeps the first node in the netlist's order, on every run
            drift = (d, n)
    if len(out) != len(nodes):
        raise RuntimeError(f"ngspice gave {len(out)} of {len(nodes)} nodes (see {workdir}/{tag}.log)")
    ys = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^ULVBY (\d+) (\S+)$", log, re.M)}
    switched = y_switched(ys, stim, vdd)
    if settle is not None:
        settle.update(drift=drift[0], node=drift[1], phase=ph, switched=switched, first=first)
    return out


def y_switched(ys: dict[int, float], stim: tuple[int, ...], vdd: float) -> bool:
    """Y switched in every phase after the preamble: ys[k], how far Y got in phase k (its max where the input is
    high, its min where low: Y = A), at least Y_HIGH x VDD / at most Y_LOW x VDD."""
    return len(ys) == len(stim) - 1 and all(
        (ys[k] >= Y_HIGH * vdd) if stim[k] else (ys[k] <= Y_LOW * vdd) for k in ys)


def beyond(vmin: float, vmax: float, vdd: float) -> tuple[float, float]:
    """(below ground, above VDD), each 0 when inside the rails."""
    return (max(0.0, -vmin), max(0.0, vmax - vdd))


if __name__ == "__main__":
    from .junction_report import main
    sys.exit(main())
