"""Integrity checks of the views: LEF pins on their layout shapes, Liberty tables against a re-simulation,
and OpenSTA reading every Liberty file."""
from __future__ import annotations

import re
from pathlib import Path

from ..verify.tools import TEMPLATES, run


def liberty_table(text: str, cell: str, kind: str) -> list[list[float]]:
    """The values of one table (cell_rise, cell_fall, ...) of one cell, in the file's units."""
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise KeyError(f"no cell {cell}")
    nxt = text.find("\n  cell (", start + 1)
    body = text[start: nxt if nxt > 0 else len(text)]
    m = re.search(rf"{kind} \(\w+\) \{{.*?values \((.*?)\);", body, re.S)
    if not m:
        raise KeyError(f"no {kind} table in {cell}")
    rows = re.findall(r'"([^"]*)"', m.group(1))
    return [[float(v) for v in r.split(",")] for r in rows]


def lef_pins(text: str) -> dict[str, list[tuple[str, tuple[float, ...]]]]:
    """PIN name -> [(layer, rect)] from a one-macro LEF."""
    pins = {}
    for m in re.finditer(r"PIN (\S+)(.*?)END \1", text, re.S):
        layer, shapes = None, []
        for line in m.group(2).splitlines():
            w = line.split()
            if w[:1] == ["LAYER"]:
                layer = w[1]
            elif w[:1] == ["RECT"]:
                shapes.append((layer, tuple(float(v) for v in w[1:5])))
        pins[m.group(1)] = shapes
    return pins


GDS_LAYER = {"li1": "67/20", "met1": "68/20", "nwell": "64/20"}


def lef_on_layout(lef: Path, gds: Path, workdir: Path) -> list[str]:
    """Every LEF pin rectangle must lie on drawn metal of its layer in the cell's GDS. Returns the problems."""
    specs = []
    for pin, shapes in lef_pins(lef.read_text()).items():
        for layer, r in shapes:
            if layer in GDS_LAYER:
                specs.append(f"{pin}:{GDS_LAYER[layer]}:" + ":".join(f"{v:g}" for v in r))
    workdir.mkdir(parents=True, exist_ok=True)
    p = run(["klayout", "-b", "-r", str(TEMPLATES / "lefcheck.py"), "-rd", f"gds={gds.resolve()}",
             "-rd", "rects=" + ";".join(specs)], workdir, workdir / f"lefcheck_{lef.stem}.log")
    if "ULVB_LEFCHECK_DONE" not in p.stdout:
        return [f"KLayout did not finish the LEF check (see {workdir}/lefcheck_{lef.stem}.log)"]
    return re.findall(r"ULVB_OFFSHAPE (.*)", p.stdout)


def sta_script(libs: list[Path], verilog: Path, top: str) -> str:
    out = [f"read_liberty {p}" for p in libs] + [f"read_verilog {verilog}", f"link_design {top}",
                                                   "create_clock -name virt -period 1000", "set_input_delay 0 -clock virt [all_inputs]",
                                                   "set_output_delay 0 -clock virt [all_outputs]"]
    return "\n".join(out) + "\n"


# The statement: one arc a cell re-simulates within 10 % of its table (relative to the re-simulated value).
ARC_WITHIN = 0.10


def arc_agrees(sim: float, table: float) -> bool:
    """A re-simulated delay `sim` and the Liberty table's `table` (both s) agree: within ARC_WITHIN of sim."""
    return not abs(sim - table) > ARC_WITHIN * abs(sim)


def spot_compare(lib_text: str, cell: str, measured: dict[str, float], point=(2, 2)) -> list[str]:
    """Compare re-simulated delays (s) at one table point with the Liberty's values (us), each within ARC_WITHIN
    (arc_agrees); return the misses."""
    i, j = point
    bad = []
    for kind, sim in measured.items():
        table = liberty_table(lib_text, cell, kind)[i][j] * 1e-6
        if not arc_agrees(sim, table):
            bad.append(f"{cell} {kind}[{i}][{j}]: table {table:.4g} s, re-simulated {sim:.4g} s")
    return bad


def _cells(text: str) -> list[str]:
    return re.findall(r"^  cell \((\S+)\) \{", text, re.M)


def _attr(body: str, name: str) -> float | None:
    m = re.search(rf"^\s*{name} : ([-0-9.eE+]+);", body, re.M)
    return float(m.group(1)) if m else None


def _index(text: str, n: int) -> list[float]:
    m = re.search(rf"lu_table_template \(\w+\) \{{.*?index_{n} \(\"([^\"]*)\"\)", text, re.S)
    return [float(v) for v in m.group(1).split(",")] if m else []


TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Leakage below this (pW) is at ngspice's resolution here: gmin 1e-18 S across a cell's junctions at 0.45 V puts
# ~1e-17 W of current into every node; measured, cells with no devices read up to 1.3e-4 pW and the sleep-lean
# drivers at ss -40 C -2e-5 to 5e-5 pW. A Liberty value may be that far below zero, no further.
LEAK_FLOOR_PW = 1e-4
# An edge's internal energy may be negative: a rising input pushes charge into VPWR and VPB through the pull-up's
# gate (its overlap and channel), which the input's driver, not the supply, paid for. It can return at most what
# the input took, so no entry may be below -ENERGY_FLOOR_CV2 x capacitance x VDD^2 of the cell's input pin
# (measured: down to -0.27x).
ENERGY_FLOOR_CV2 = 1.0
# An output transition may exceed max_transition by this fraction: the Liberty prints 4 significant digits, so a
# transition equal to max_transition can read up to 0.05 % above it.
MAX_TRANSITION_SLACK = 1e-3


def leakage_below_floor(v: float) -> bool:
    """A Liberty leakage value `v` (pW) below -LEAK_FLOOR_PW: past the simulator's resolution."""
    return v < -LEAK_FLOOR_PW


def energy_floor(cin: float | None, vdd: float | None) -> float:
    """The lowest internal energy (pJ) an edge may have: -ENERGY_FLOOR_CV2 x the input pin's capacitance `cin` (pF)
    x `vdd`^2 (V)."""
    return -ENERGY_FLOOR_CV2 * (cin or 0.0) * (vdd or 0.0) ** 2


def below_energy_floor(v: float, cin: float | None, vdd: float | None) -> bool:
    """An internal energy `v` (pJ) below energy_floor(cin, vdd)."""
    return v < energy_floor(cin, vdd)


def past_max_transition(v: float, limit: float) -> bool:
    """An output transition `v` past max_transition `limit` (both in the Liberty's time unit) by more than
    MAX_TRANSITION_SLACK."""
    return v > limit * (1 + MAX_TRANSITION_SLACK)


def table_faults(text: str) -> list[str]:
    """What physics and the library's own limits say of every table: delays and transitions never fall as the
    load rises; no internal energy below -ENERGY_FLOOR_CV2 x C_in x VDD^2; no leakage below -LEAK_FLOOR_PW;
    default_max_transition is the largest input-slew index (STA never extrapolates on slew); every
    max_capacitance within the load axis, and every output transition at a load up to it within max_transition
    (MAX_TRANSITION_SLACK; the slew axis covers what the library's cells drive)."""
    out = []
    slews, loads = _index(text, 1), _index(text, 2)
    mt = _attr(text.split("  cell (", 1)[0], "default_max_transition")
    if slews and mt is not None and abs(mt - max(slews)) > 1e-9 * max(slews):
        out.append(f"default_max_transition {mt:g} is not the largest input-slew index {max(slews):g}")
    for cell in _cells(text):
        start = text.find(f"cell ({cell})")
        nxt = text.find("\n  cell (", start + 1)
        body = text[start: nxt if nxt > 0 else len(text)]
        for m in re.finditer(r"^\s*(cell_leakage_power|value) : ([-0-9.eE+]+);", body, re.M):
            if leakage_below_floor(float(m.group(2))):
                out.append(f"{cell} {m.group(1)} {m.group(2)} pW below -{LEAK_FLOOR_PW:g} pW (the simulator's floor)")
        if "timing ()" not in body:
            continue
        for kind in TIMING:
            for i, row in enumerate(liberty_table(text, cell, kind)):
                # a transition is set by the load where the input is faster than the output; deep in a slow input's
                # ramp a larger load can shorten the output's 10-90 % (it starts later, when the gate is driven
                # harder), so transitions are held to it only where the slew is within the smallest load's
                if "transition" in kind and slews and slews[i] > row[0]:
                    continue
                for j in range(1, len(row)):
                    if row[j] < row[j - 1]:
                        out.append(f"{cell} {kind}[{i}]: {row[j]:g} at load {j} below {row[j - 1]:g} at load {j - 1}")
        cin = _attr(body, "capacitance")
        vdd = _attr(text.split("  cell (", 1)[0], "nom_voltage")
        floor = energy_floor(cin, vdd)  # pF x V^2 = pJ
        for kind in ("rise_power", "fall_power"):
            for i, row in enumerate(liberty_table(text, cell, kind)):
                for j, v in enumerate(row):
                    if below_energy_floor(v, cin, vdd):
                        out.append(f"{cell} {kind}[{i}][{j}]: {v:g} pJ below -capacitance x VDD^2 = {floor:.4g} pJ")
        cmax = _attr(body, "max_capacitance")
        limit = _attr(body, "max_transition") or mt
        if cmax is None or not loads:
            out.append(f"{cell}: no max_capacitance")
            continue
        if cmax > max(loads) * (1 + 1e-9):
            out.append(f"{cell}: max_capacitance {cmax:g} past the largest load index {max(loads):g}")
        for kind in ("rise_transition", "fall_transition"):
            for i, row in enumerate(liberty_table(text, cell, kind)):
                for j, v in enumerate(row):
                    if loads[j] <= cmax * (1 + 1e-9) and limit is not None and past_max_transition(v, limit):
                        out.append(f"{cell} {kind}[{i}][{j}]: {v:g} past max_transition {limit:g} at a load within "
                                   f"max_capacitance {cmax:g}")
    return out
