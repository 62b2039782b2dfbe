"""The bench's decks: supplies, the input's piecewise-linear stimulus, loads, and the bench's own time-step
control, a dummy PWL source whose corners ngspice must land on (it forces a time point at every corner).

Time-step control: after every edge a geometric grid (GEO_PER_DECADE points a decade, from a fraction of the
input ramp up to the end of the phase), so a phase a million times longer than its edge costs a few hundred
steps; on the measuring pass a uniform grid of FINE_POINTS points over each measured edge, from the start of the
input ramp to FINE_SPAN times the time its output took to finish on the locating pass (its 90 % or 10 %
crossing). ngspice also cuts its step wherever its own error estimate asks for it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..tech import CORNERS, VDD

GEO_PER_DECADE = 10     # breakpoints a decade after each edge (25 moved no Liberty entry by more than 0.25 %, at 1.5x the time)
GEO_FIRST = 0.05        # first geometric breakpoint after an edge start, in input ramps
FINE_POINTS = 1500      # uniform breakpoints over each measured edge on the measuring pass
FINE_SPAN = 2.0         # ... up to this many times the edge's finish time (from the input ramp's start)
MEAN_POINTS = 300       # breakpoints over each window a steady current is averaged on (I_end, leakage; 30 moved
                        # the sleep-lean ss energies, where leakage over the phase is most of the edge's, by 1-5 %)
SUPPLY_RAMP = 0.1       # supplies rise from 0 over this fraction of the first phase (no DC operating point)
OPTIONS = ".option gmin=1e-18 reltol=1e-4 abstol=1e-16"  # gmin: TOOLCHAIN-NOTES section 8; abstol: pA leakage


@dataclass(frozen=True)
class Dut:
    """A cell to simulate: its sorted netlist copy, subckt name and ports (connected by name)."""
    spice: Path
    subckt: str
    ports: tuple[str, ...]
    inp: str | None
    out: str | None

    @property
    def supplies(self) -> list[str]:
        """The current-drawing supplies present: VPWR and, where the cell has the pin, VPB."""
        return [p for p in ("VPWR", "VPB") if p in self.ports]


def ramp(slew: float) -> float:
    """0-100 % duration (s) of an input whose 10-90 % transition is slew (s)."""
    return slew / 0.8


def geometric(t0: float, first: float, last: float, per_decade: int = GEO_PER_DECADE) -> list[float]:
    """t0 + d for d geometric from first to last (both included), per_decade points a decade."""
    n = max(1, math.ceil(math.log10(last / first) * per_decade))
    return [t0 + first * (last / first) ** (k / n) for k in range(n + 1)]


def uniform(t0: float, t1: float, n: int = FINE_POINTS) -> list[float]:
    return [t0 + (t1 - t0) * k / n for k in range(n + 1)]


def irregular(t0: float, t1: float, n: int = MEAN_POINTS) -> list[float]:
    """n points spread over [t0, t1] with every spacing different (fractional parts of k x the golden ratio).
    A steady current read from ngspice jitters by ~5e-17 A from one time point to the next, with a bias that
    follows the step size; a mean over many unequal steps settles to ~1 % of a 2e-16 A current."""
    phi = (5 ** 0.5 - 1) / 2
    return [t0 + (t1 - t0) * ((k * phi) % 1.0) for k in range(1, n + 1)]


def breakpoints(times: list[float], tstop: float) -> str:
    """The dummy source: a PWL with a corner at each time (rounded to 1e-15 relative, sorted, no duplicates)."""
    ts = sorted({float(f"{t:.15e}") for t in times if 0 < t < tstop})
    pairs = ["0 0"] + [f"{t:.15e} 0" for t in ts] + [f"{tstop:.15e} 0"]
    body = "\n".join("+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))
    return f"Vbp bp 0 pwl(\n{body} )\nRbp bp 0 1"


def pwl(name: str, node: str, points: list[tuple[float, float]]) -> str:
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.15e} {v:.6g}" for t, v in points) + ")"


def input_wave(start_high: float, edges: list[float], r: float, vdd: float = VDD) -> list[tuple[float, float]]:
    """Input that rises with the supplies (to vdd, over start_high s) and then toggles at each edge start, ramp r."""
    pts = [(0.0, 0.0), (start_high, vdd)]
    level = vdd
    for te in edges:
        pts += [(te, level), (te + r, vdd - level)]
        level = vdd - level
    return pts


def deck(dut: Dut, corner: str, models: Path, tstop: float, t_supply: float, stim: list[tuple[float, float]] | None,
         loads: list[float], grid: list[float], wave: str, probes: list[str], vdd: float = VDD) -> str:
    """A transient deck, the supplies ramped to vdd (V) over t_supply. loads: one instance of the cell per load (F),
    output node <out>_<k>; the first instance alone is connected to the measured supply and input sources (the
    others hang on their own copies, so the currents read are those of instance 0). probes: vectors written to
    `wave` by wrdata."""
    _, temp = CORNERS[corner]
    lines = [f"* ulvbootlabs.libcheck {dut.subckt} {corner}", f".include {models}", f".include {dut.spice}",
             f".temp {temp:g}", OPTIONS, pwl("Vsup", "sup", [(0.0, 0.0), (t_supply, vdd)])]
    if stim is not None:
        lines.append(pwl("Vin", "in", stim))
    for k, c in enumerate(loads or [0.0]):
        tail = "" if k == 0 else f"_{k}"
        nodes = {"VGND": "0", "VNB": "0"}
        for p in dut.supplies:
            nodes[p] = f"{p}{tail}"
            lines.append(f"V{p}{tail} {p}{tail} sup 0")
        if dut.inp:
            nodes[dut.inp] = f"{dut.inp}{tail}"
            lines.append(f"V{dut.inp}{tail} {dut.inp}{tail} in 0")
        if dut.out:
            nodes[dut.out] = f"out{tail}"
            if c > 0:
                lines.append(f"Cload{tail} out{tail} 0 {c:.6e}")
        lines.append(f"Xdut{tail} {' '.join(nodes.get(p, f'{p}{tail}') for p in dut.ports)} {dut.subckt}")
    lines += [breakpoints(grid, tstop), f".tran {tstop / 1000:.6e} {tstop:.6e} 0 {tstop / 20:.6e} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata {wave} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"
