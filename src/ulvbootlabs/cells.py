"""Cells as data: cells/<name>/cell.toml (definition) and cells/<name>/<name>.stick (layout)."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .tech import BUILDS

CELLS = ROOT / "cells"
POWER = ["VPWR", "VGND", "VPB", "VNB"]


@dataclass
class Cell:
    name: str
    folder: Path
    kind: str  # logic | tap | tie | fill | decap
    topology: str
    description: str
    lab: int | None
    function: dict[str, str]  # output -> Verilog expression of the inputs
    inputs: list[str]
    outputs: list[str]
    params: dict[str, dict]  # build -> topology parameters
    checks: dict = field(default_factory=dict)  # stated values for DC/AC tests
    power: list[str] = field(default_factory=lambda: list(POWER))
    self_tapped: bool = False  # carries its own well taps at both ends

    @property
    def stick(self) -> Path:
        return self.folder / f"{self.name}.stick"

    def full_name(self, build: str) -> str:
        return f"{BUILDS[build]['lib']}__{self.name}"

    @property
    def ports(self) -> list[str]:
        return self.inputs + self.outputs + self.power


def load(folder: Path) -> Cell:
    d = tomllib.loads((folder / "cell.toml").read_text())
    c = d["cell"]
    params = d.get("build", {})
    return Cell(
        name=folder.name, folder=folder, kind=c["kind"], topology=c["topology"],
        description=c.get("description", ""), lab=c.get("lab"),
        function=c.get("function", {}), inputs=c.get("inputs", []), outputs=c.get("outputs", []),
        params={b: params.get(b, params.get("all", {})) for b in BUILDS},
        checks=d.get("check", {}), power=c.get("power", list(POWER)), self_tapped=c.get("self_tapped", False),
    )


def library(names: list[str] | None = None) -> list[Cell]:
    folders = sorted(p for p in CELLS.iterdir() if (p / "cell.toml").exists())
    cells = [load(p) for p in folders]
    if names:
        unknown = set(names) - {c.name for c in cells}
        if unknown:
            raise SystemExit(f"unknown cell(s): {', '.join(sorted(unknown))}")
        cells = [c for c in cells if c.name in names]
    # the tap cell goes first: every other cell is signed off between two of them
    return sorted(cells, key=lambda c: (c.kind != "tap", c.name))
