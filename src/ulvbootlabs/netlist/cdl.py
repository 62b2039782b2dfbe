"""Plain SPICE/CDL writer: the fallback when the Hdl21 venv is not there."""
from __future__ import annotations

from .topology import Circuit


def netlist(c: Circuit) -> str:
    out = [f"* {c.name}: written by ulvbootlabs' plain CDL writer", f".SUBCKT {c.name} {' '.join(c.ports)}"]
    for d in c.devices:
        out.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} sky130_fd_pr__{d.model} w={d.w:g} l={d.l:g} nf={d.nf}")
    out.append(f".ENDS {c.name}")
    return "\n".join(out) + "\n"
