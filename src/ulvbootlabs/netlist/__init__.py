"""Schematic netlists written from the cell definitions (never from the layout)."""
from __future__ import annotations

from pathlib import Path

from ..cells import Cell
from . import cdl
from .topology import circuit


def writer() -> str:
    """'hdl21' when Hdl21 and sky130-hdl21 import, else 'cdl' (the plain fallback writer)."""
    try:
        import hdl21  # noqa: F401
        import sky130_hdl21  # noqa: F401
    except ImportError:
        return "cdl"
    return "hdl21"


def write(cell: Cell, build: str, path: Path, which: str | None = None) -> str:
    which = which or writer()
    circ = circuit(cell, build)
    if which == "hdl21":
        from . import hdl
        text = hdl.netlist(circ)
    else:
        text = cdl.netlist(circ)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return which
