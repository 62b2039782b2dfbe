"""The kit's model section of one corner, cut to what the project's benches instantiate.

The kit's combined corner section (`.lib sky130.lib.spice tt`) also reads the BJT, resistor, capacitor, legacy,
special-cell and RF model files; none of them defines a device these benches use (extracted cells hold only
nfet/pfet models, the junction limit the two diodes), yet reading them is almost all of a short ngspice run
(~4.6 s against ~0.3 s). `section` writes the same corner section cut to its `.param` lines, the
`continuous/parameters_*` files and the continuous fet and diode models into the caller's own folder (one run
folder per worker: nothing is shared between parallel runs). The grader's and the junction check's tests
compare benches on the cut and on the whole section.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..tech import SPICE_LIB
from .tools import _replace

KEEP = ("continuous/parameters_", "continuous/models_global.", "continuous/models_fet.",
        "continuous/models_diodes.")


def section_text(lib: str) -> str:
    """`.lib <lib>` of SPICE_LIB cut to KEEP (absolute include paths)."""
    text = Path(SPICE_LIB).read_text()
    m = re.search(rf"^\.lib\s+{re.escape(lib)}\s*$(.*?)^\.endl", text, re.M | re.S)
    if not m:
        raise ValueError(f"no .lib {lib} in {SPICE_LIB}")
    root = Path(SPICE_LIB).parent
    out = [f"* {SPICE_LIB} section {lib}, cut to parameters and fet/diode models by ulvbootlabs.verify.models"]
    for line in m.group(1).splitlines():
        f = line.split()
        if f and f[0].lower() == ".param":
            out.append(line)
        elif f and f[0].lower() == ".include" and f[1].strip('"').startswith(KEEP):
            out.append(f".include {root / f[1].strip(chr(34))}")
    return "\n".join(out) + "\n"


def section(lib: str, folder: Path) -> Path:
    """Write the cut section of corner `lib` into folder (a run folder of the caller's own); return its path."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"models_{lib}.spice"
    body = section_text(lib)
    if not path.exists() or path.read_text() != body:
        _replace(path, body)
    return path
