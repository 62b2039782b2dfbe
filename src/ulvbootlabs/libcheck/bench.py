"""The independent bench: one table point, a limit sweep or a steady-state leakage run of one cell, simulated on
the bench's own decks (deck.py) and measured from ngspice's own time points (wave.py). Every run takes the supply
`vdd` (V; default tech.VDD, the Liberty's 0.45 V): supplies, input levels and the 10/50/90 % thresholds follow it.

Table point (slew s, load C, phase ph): supplies and input rise together from 0 (no DC operating point); the
input falls at ph (preamble), rises at 2 ph and falls at 3 ph (measured), each a linear ramp of s / 0.8; the run
ends at 4 ph. With `holds` (the Liberty's input histories), the input instead stays at each level after the
preamble for the next hold in turn, each pair a low level before a measured rise and a high level before the
measured fall; every measured edge is read over the phase after its start, each entry is the largest over the
pairs, and each pair's own figures are kept under "history". A locating pass on the geometric grid finds where
each measured output edge ends; the measuring pass adds a uniform grid over each. Leakage: the input (if any) is
toggled into each state and held `hold` s, and the supply current is read over the last LEAK_WINDOW of the hold; a
cell without inputs gets its supplies ramped up and held.
"""
from __future__ import annotations

from pathlib import Path

from ..tech import CORNERS, VDD
from ..verify.models import section
from ..verify.tools import ngspice
from . import deck as dk
from . import wave

END_WINDOW = 0.1      # I_end: mean current over the last 10 % of the phase (the Liberty's convention)
LEAK_WINDOW = 0.1     # leakage: mean supply current over the last 10 % of the hold
LEAK_RAMP = 1e-3      # leakage runs: input ramps of 1e-3 phase (fast beside the phase, any edge completes)
SUPPLY_FIRST = 1e-6   # first breakpoint of the supply ramp, in phases
RAMP_POINTS = 20      # uniform breakpoints over every input ramp on the locating pass


class BenchError(RuntimeError):
    pass


def _run(text: str, folder: Path, tag: str) -> dict:
    p = ngspice(text, folder, tag)
    w = folder / f"{tag}.txt"
    if p.returncode != 0 or not w.exists():
        raise BenchError(f"ngspice failed in {folder} ({tag}): {(p.stdout + p.stderr)[-400:]}")
    return wave.read(w)


def _probes(dut: dk.Dut, n_out: int) -> list[str]:
    pr = ["v(in)"] + [f"v(out{'' if k == 0 else f'_{k}'})" for k in range(n_out)]
    return pr + [f"i(v{p})" for p in dut.supplies] + ([f"i(v{dut.inp})"] if dut.inp else [])


def _supply_current(w: dict, dut: dk.Dut):
    return -sum(w[f"i(v{p.lower()})"] for p in dut.supplies)


def _edges(ph: float, holds: tuple[float, ...] | None = None) -> list[float]:
    """Edge starts: the preamble at ph, then one after each hold (default: two of ph)."""
    out = [ph]
    for h in holds or (ph, ph):
        out.append(out[-1] + h)
    return out


def _coarse_grid(ph: float, r: float, edges: list[float], density: int, geo: int = dk.GEO_PER_DECADE) -> list[float]:
    per = geo * density
    g = dk.geometric(0.0, SUPPLY_FIRST * ph, ph * dk.SUPPLY_RAMP, per)
    g += dk.geometric(ph * dk.SUPPLY_RAMP, ph * 1e-4, ph, per)
    for te, nxt in zip(edges, edges[1:] + [edges[-1] + ph]):
        g += dk.uniform(te, te + r, RAMP_POINTS * density) + dk.geometric(te, dk.GEO_FIRST * r, nxt - te, per)
    return g


def transient(dut: dk.Dut, corner: str, slew: float, loads: list[float], ph: float, folder: Path, tag: str,
              density: int = 1, vdd: float = VDD, stuck_ok: bool = False,
              fine_points: int = dk.FINE_POINTS, geo_per_decade: int = dk.GEO_PER_DECADE,
              mean_points: int = dk.MEAN_POINTS, holds: tuple[float, ...] | None = None) -> dict:
    """Both passes of one table point (or a limit sweep: several loads) at supply vdd (V). Returns the measuring
    pass's waveforms plus the times: {"w": waves, "r": ramp, "ph": ph, "edges": [...], "fine": [(t0, t1), ...]}.
    stuck_ok: an output without an edge on the locating pass is no error (the caller finds none on the measuring
    pass either); the fine grid follows the outputs that have one, or spans the whole phase if none has.
    fine_points: the uniform breakpoints over each measured edge on the measuring pass (x density);
    geo_per_decade: the geometric breakpoints a decade after each edge; mean_points: the breakpoints over the window
    a steady current is averaged on (both x density); holds: see the module's doc (each at least ph)."""
    if holds is not None and (not holds or len(holds) % 2 or min(holds) < ph):
        raise BenchError(f"holds {holds}: pairs, each at least the phase {ph:g} s")
    folder = folder.resolve()
    r = dk.ramp(slew)
    edges = _edges(ph, holds)
    stop = edges[-1] + ph
    models = section(CORNERS[corner][0], folder)
    stim = dk.input_wave(ph * dk.SUPPLY_RAMP, edges, r, vdd)
    probes = _probes(dut, len(loads))
    grid = _coarse_grid(ph, r, edges, density, geo_per_decade)
    w = _run(dk.deck(dut, corner, models, stop, ph * dk.SUPPLY_RAMP, stim, loads, grid, f"{tag}_a.txt",
                     probes, vdd), folder, f"{tag}_a")
    fine = []
    for te in edges[1:]:
        ends = []
        for k in range(len(loads)):
            v = w[f"v(out{'' if k == 0 else f'_{k}'})"]
            before, after = wave.level(w["time"], v, te), wave.level(w["time"], v, te + ph)
            e = wave.edge(w["time"], v, te, te + ph, vdd, after > before)
            if e is None and stuck_ok:
                continue
            if e is None:
                raise BenchError(f"{dut.subckt} {corner} slew {slew:g} load {loads[k]:g}: no output edge after "
                                 f"the input edge at {te:g} s on the locating pass ({folder})")
            ends.append(e["end"])
        span = min(dk.FINE_SPAN * (max(ends) - te), ph) if ends else ph
        span = max(span, r)
        fine.append((te, te + span))
        grid += dk.uniform(te, te + span, fine_points * density)
        grid += dk.geometric(te, span, ph, geo_per_decade * density)
        grid += dk.irregular(te + (1 - END_WINDOW) * ph, te + ph, mean_points * density)
    w = _run(dk.deck(dut, corner, models, stop, ph * dk.SUPPLY_RAMP, stim, loads, grid, f"{tag}_b.txt",
                     probes, vdd), folder, f"{tag}_b")
    return {"w": w, "r": r, "ph": ph, "edges": edges, "fine": fine}


def _pair(t, out, isup, iin, ph: float, r: float, load: float, vdd: float, starts, dut: dk.Dut, corner: str,
          folder: Path) -> dict:
    """The figures of one measured rise and the fall after it (see `point`)."""
    res: dict = {}
    for te, in_rising in zip(starts, (True, False)):
        before, after = wave.level(t, out, te), wave.level(t, out, te + ph)
        out_rising = after > before
        e = wave.edge(t, out, te, te + ph, vdd, out_rising)
        if e is None:
            raise BenchError(f"{dut.subckt} {corner}: no output edge after the input edge at {te:g} s ({folder})")
        key = "rise" if out_rising else "fall"
        t1 = te + ph
        i_end = wave.mean(t, isup, t1 - END_WINDOW * ph, t1)
        energy = vdd * wave.integral(t, isup - i_end, te, t1)
        if out_rising:
            energy -= load * vdd ** 2
        a_end = wave.mean(t, iin, t1 - END_WINDOW * ph, t1)
        q = wave.integral(t, iin - a_end, te, te + r)
        q_phase = wave.integral(t, iin - a_end, te, t1)
        res[f"cell_{key}"] = e["t50"] - (te + r / 2)
        res[f"{key}_transition"] = e["end"] - e["start"]
        res[f"{key}_power"] = energy
        res[f"{key}_input"] = "rise" if in_rising else "fall"
        edge_in = "rise" if in_rising else "fall"
        res[f"{edge_in}_capacitance"] = (q if in_rising else -q) / vdd
        res[f"{edge_in}_capacitance_phase"] = (q_phase if in_rising else -q_phase) / vdd
        res[f"level_{'A1' if in_rising else 'A0'}"] = after
    return res


LARGEST = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
           "rise_capacitance", "fall_capacitance", "rise_capacitance_phase", "fall_capacitance_phase")


def point(dut: dk.Dut, corner: str, slew: float, load: float, ph: float, folder: Path, tag: str,
          density: int = 1, vdd: float = VDD, holds: tuple[float, ...] | None = None) -> dict:
    """One table point at supply vdd (V): delays (s), transitions (s), internal energies (J) keyed by the OUTPUT
    edge (rise/fall), plus which input edge made it; input capacitances (F) keyed by the INPUT edge: the charge
    into the input during its ramp / VDD (the Liberty's convention), and over the whole phase
    (`*_capacitance_phase`: equal for rise and fall to within leakage, by charge conservation, so it cannot tell
    them apart). With holds: each of these the largest over the pairs of holds, and "history" the figures of each
    pair in turn."""
    run = transient(dut, corner, slew, [load], ph, folder, tag, density, vdd, holds=holds)
    w, r = run["w"], run["r"]
    t, out = w["time"], w["v(out)"]
    isup = _supply_current(w, dut)
    iin = -w[f"i(v{dut.inp.lower()})"]
    edges = run["edges"]
    hist = [_pair(t, out, isup, iin, ph, r, load, vdd, edges[k:k + 2], dut, corner, folder)
            for k in range(1, len(edges), 2)]
    res: dict = {"slew": slew, "load": load, "phase": ph, **hist[0]}
    if holds is not None:
        res["holds"] = list(holds)
        res["history"] = hist
        for key in LARGEST:
            res[key] = max(h[key] for h in hist)
    return res


def limit(dut: dk.Dut, corner: str, slew: float, loads: list[float], ph: float, folder: Path, tag: str,
          vdd: float = VDD, holds: tuple[float, ...] | None = None) -> dict:
    """Output transitions (s) of both edges at one input slew for each load (one cell instance per load); with
    holds, the largest over the pairs of holds."""
    run = transient(dut, corner, slew, loads, ph, folder, tag, vdd=vdd, holds=holds)
    w = run["w"]
    t = w["time"]
    rows = []
    for k, c in enumerate(loads):
        v = w[f"v(out{'' if k == 0 else f'_{k}'})"]
        row = {"load": c}
        for te in run["edges"][1:]:
            rising = wave.level(t, v, te + ph) > wave.level(t, v, te)
            e = wave.edge(t, v, te, te + ph, vdd, rising)
            if e is None:
                raise BenchError(f"{dut.subckt} {corner}: no output edge at load {c:g} ({folder})")
            key = f"{'rise' if rising else 'fall'}_transition"
            row[key] = max(row.get(key, 0.0), e["end"] - e["start"])
        rows.append(row)
    out = {"slew": slew, "phase": ph, "loads": rows}
    if holds is not None:
        out["holds"] = list(holds)
    return out


def leakage(dut: dk.Dut, corner: str, ph: float, hold: float, folder: Path, tag: str, vdd: float = VDD) -> dict:
    """Steady-state supply power (W) at supply vdd (V) per input state after a `hold`-s transient hold, and the
    output level then. With an input: keys "A" and "!A" (Liberty `when` names); without: "" (one value)."""
    folder = folder.resolve()
    models = section(CORNERS[corner][0], folder)
    t_sup = ph * dk.SUPPLY_RAMP
    probes = ["v(in)"] + (["v(out)"] if dut.out else []) + [f"i(v{p})" for p in dut.supplies]
    if dut.inp:
        r = LEAK_RAMP * ph
        edges = [ph, 2 * ph, 2 * ph + hold]
        stop = 2 * ph + 2 * hold
        stim = dk.input_wave(t_sup, edges, r, vdd)
        grid = dk.geometric(0.0, SUPPLY_FIRST * ph, t_sup) + dk.geometric(t_sup, ph * 1e-4, ph)
        grid += dk.geometric(ph, dk.GEO_FIRST * r, ph)
        for te in edges[1:]:
            grid += dk.geometric(te, dk.GEO_FIRST * r, hold) + dk.irregular(te + (1 - LEAK_WINDOW) * hold, te + hold)
        states = {dut.inp: (2 * ph, 2 * ph + hold), f"!{dut.inp}": (2 * ph + hold, stop)}
    else:
        stop = t_sup + hold
        stim = [(0.0, 0.0), (stop, 0.0)]
        grid = dk.geometric(0.0, SUPPLY_FIRST * ph, t_sup) + dk.geometric(t_sup, ph * 1e-4, hold)
        grid += dk.irregular(stop - LEAK_WINDOW * hold, stop)
        states = {"": (t_sup, stop)}
    text = dk.deck(dut, corner, models, stop, t_sup, stim, [0.0], grid, f"{tag}.txt", probes, vdd)
    w = _run(text, folder, tag)
    t, isup = w["time"], _supply_current(w, dut)
    res: dict = {"hold": hold, "phase": ph, "power": {}, "level": {}}
    for state, (t0, t1) in states.items():
        res["power"][state] = vdd * wave.mean(t, isup, t1 - LEAK_WINDOW * (t1 - t0), t1)
        if dut.out:
            res["level"][state] = wave.mean(t, w["v(out)"], t1 - LEAK_WINDOW * (t1 - t0), t1)
    return res
