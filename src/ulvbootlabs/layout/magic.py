"""Layout -> Tcl that paints it in Magic and saves the .mag (run by verify.tools.magic). Every name and path is
one quoted Tcl word (names.tcl): a cell or pin name is data, never a command."""
from __future__ import annotations

from ..names import tcl
from ..tech import row
from .geom import Layout

PAINT = {  # our layer -> Magic paint type, in paint order
    "nwell": "nwell", "pwell": "pwell",
    "ndiff": "ndiff", "pdiff": "pdiff", "ptap": "psubdiff", "ntap": "nsubdiff",
    "poly": "poly",
    "li": "locali",
    "ndiffc": "ndiffc", "pdiffc": "pdiffc", "psc": "psubdiffcont", "nsc": "nsubdiffcont", "polycont": "polycont",
    "met1": "metal1", "mcon": "viali",
}
GATE = {"nfet_01v8": "nfet", "nfet_01v8_lvt": "nfetlvt", "pfet_01v8": "pfet", "pfet_01v8_hvt": "pfethvt"}
LABEL_LAYER = {"li": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}
USE = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


def _box(r) -> str:
    return f"box {r[0]:g}um {r[1]:g}um {r[2]:g}um {r[3]:g}um"


def paint_tcl(lay: Layout, mag_path: str) -> str:
    out = [f"load {tcl(lay.name)} -silent", "drc off"]
    for layer, mtype in PAINT.items():
        for r in lay.shapes.get(layer, []):
            out.append(f"{_box(r)}; paint {mtype}")
        if layer == "poly":  # gate types after poly so each channel takes its kit device
            for dev, r in lay.gates:
                out.append(f"{_box(r)}; paint {GATE[dev]}")
    for k, (name, direction, layer, r) in enumerate(lay.pins, 1):
        out.append(f"{_box(r)}; label {tcl(name)} FreeSans 0.1 0 0 0 c {LABEL_LAYER[layer]}")
        out.append(f"port make {k}; port class {tcl(direction)}; port use {USE.get(name, 'signal')}")
    R = row()
    out += [
        f'property FIXED_BBOX "0 0 {round(lay.width * 100)} {round(lay.height * 100)}"',
        "property LEFclass CORE", f"property LEFsite {R.site}", 'property LEFsymmetry "X Y"',
        f"save {tcl(mag_path)}",
    ]
    return "\n".join(out) + "\n"
