"""Cells as data: cells/<name>/cell.toml (definition) and cells/<name>/<name>.stick (layout)."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .names import name_problem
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


class CellError(Exception):
    """A cell folder or cell.toml that cannot be a cell: the file, the key and why."""


def _check_names(toml: Path, key: str, value) -> None:
    """An optional list of plain names (names.NAME) under [cell] key: they become SPICE, Liberty, LEF and Tcl words."""
    if value is None:
        return
    if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
        raise CellError(f"{toml}: [cell] {key}: expected a list of names")
    for v in value:
        why = name_problem(v)
        if why:
            raise CellError(f"{toml}: [cell] {key}: {why}")


def load(folder: Path) -> Cell:
    toml = folder / "cell.toml"
    why = name_problem(folder.name)
    if why:
        raise CellError(f"{folder}: the folder's name is the cell's name, and {why}")
    try:
        d = tomllib.loads(toml.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise CellError(f"{toml}: cannot be read as TOML ({e})") from None
    c = d.get("cell")
    if not isinstance(c, dict):
        raise CellError(f"{toml}: no [cell] table")
    for key in ("kind", "topology"):
        if not isinstance(c.get(key), str):
            raise CellError(f"{toml}: [cell] {key}: missing or not a string")
    for key in ("inputs", "outputs", "power"):
        _check_names(toml, key, c.get(key))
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
