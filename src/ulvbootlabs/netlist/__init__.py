"""Schematic netlists written from the cell definitions (never from the layout).

Hdl21 and sky130-hdl21 live in a venv of their own (build/hdl-venv, made by `make setup`); the project's venv
does not have them. The Hdl21 writer (hdl.py) runs in that venv's Python on the circuit as JSON. If that venv did
not install (no stamp file), the plain CDL writer takes over."""
from __future__ import annotations

import json
import subprocess
from dataclasses import asdict
from pathlib import Path

from .. import BUILD
from ..cells import Cell
from . import cdl
from .topology import circuit

HDL_VENV = BUILD / "hdl-venv"
HDL_PYTHON = HDL_VENV / "bin" / "python"
HDL_STAMP = HDL_VENV / "installed"  # written by the Makefile once hdl21 and sky130-hdl21 have installed
HDL_SCRIPT = Path(__file__).with_name("hdl.py")


class NetlistError(RuntimeError):
    pass


def writer() -> str:
    """'hdl21' when the Hdl21 venv is installed, else 'cdl' (the plain fallback writer)."""
    return "hdl21" if HDL_STAMP.is_file() and HDL_PYTHON.exists() else "cdl"


def write(cell: Cell, build: str, path: Path, which: str | None = None) -> str:
    which = which or writer()
    circ = circuit(cell, build)
    if which == "hdl21":
        p = subprocess.run([str(HDL_PYTHON), str(HDL_SCRIPT)], input=json.dumps(asdict(circ)), capture_output=True,
                           text=True)
        if p.returncode:
            raise NetlistError(f"Hdl21 writer ({HDL_PYTHON}) failed on {circ.name}: {p.stderr.strip()[-400:]}")
        text = p.stdout
    else:
        text = cdl.netlist(circ)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return which
