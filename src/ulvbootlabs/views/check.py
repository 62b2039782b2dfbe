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


def spot_compare(lib_text: str, cell: str, measured: dict[str, float], point=(2, 2), tol: float = 0.10) -> list[str]:
    """Compare re-simulated delays (s) at one table point with the Liberty's values (us); return the misses."""
    i, j = point
    bad = []
    for kind, sim in measured.items():
        table = liberty_table(lib_text, cell, kind)[i][j] * 1e-6
        if abs(sim - table) > tol * abs(sim):
            bad.append(f"{cell} {kind}[{i}][{j}]: table {table:.4g} s, re-simulated {sim:.4g} s")
    return bad
