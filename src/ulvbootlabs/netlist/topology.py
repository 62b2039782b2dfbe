"""One generator per cell topology. Each returns a Circuit: ports, and devices with kit names and sizes.

Sizes come from the cell's cell.toml (the designer's schematic), never from its layout.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cells import Cell
from ..tech import BUILDS


@dataclass(frozen=True)
class Device:
    name: str
    model: str  # kit device: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt
    d: str
    g: str
    s: str
    b: str
    w: float  # total width, um
    nf: int = 1
    l: float = 0.15


@dataclass
class Circuit:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)


def _w(x: float) -> float:
    return round(x, 4)


def inverter(c: Cell, build: str, p: dict) -> list[Device]:
    n, pm = BUILDS[build]["n"], BUILDS[build]["p"]
    a, y = c.inputs[0], c.outputs[0]
    return [Device("MN1", n, y, a, "VGND", "VNB", _w(p["wn"] * p["nfn"]), p["nfn"]),
            Device("MP1", pm, y, a, "VPWR", "VPB", _w(p["wp"] * p["nfp"]), p["nfp"])]


def buffer(c: Cell, build: str, p: dict) -> list[Device]:
    n, pm = BUILDS[build]["n"], BUILDS[build]["p"]
    a, x = c.inputs[0], c.outputs[0]
    return [Device("MN1", n, "n1", a, "VGND", "VNB", _w(p["wn1"] * p["nfn1"]), p["nfn1"]),
            Device("MP1", pm, "n1", a, "VPWR", "VPB", _w(p["wp1"] * p["nfp1"]), p["nfp1"]),
            Device("MN2", n, x, "n1", "VGND", "VNB", _w(p["wn2"] * p["nfn2"]), p["nfn2"]),
            Device("MP2", pm, x, "n1", "VPWR", "VPB", _w(p["wp2"] * p["nfp2"]), p["nfp2"])]


def tie_hi(c: Cell, build: str, p: dict) -> list[Device]:
    """A diode-connected nfet holds the pull-up's gate low; no gate sits on a rail."""
    n, pm = BUILDS[build]["n"], BUILDS[build]["p"]
    hi = c.outputs[0]
    return [Device("MN1", n, "lo", "lo", "VGND", "VNB", _w(p["wn"])),
            Device("MP1", pm, hi, "lo", "VPWR", "VPB", _w(p["wp"] * p["nfp"]), p["nfp"])]


def tie_lo(c: Cell, build: str, p: dict) -> list[Device]:
    """A diode-connected pfet holds the pull-down's gate high."""
    n, pm = BUILDS[build]["n"], BUILDS[build]["p"]
    lo = c.outputs[0]
    return [Device("MP1", pm, "hi", "hi", "VPWR", "VPB", _w(p["wp"])),
            Device("MN1", n, lo, "hi", "VGND", "VNB", _w(p["wn"] * p["nfn"]), p["nfn"])]


def decap(c: Cell, build: str, p: dict) -> list[Device]:
    """MOS capacitor: nfet gate on VPWR over S=D=VGND (the pfet is a poor capacitor near threshold)."""
    n = BUILDS[build]["n"]
    return [Device("MN1", n, "VGND", "VPWR", "VGND", "VNB", _w(p["wn"] * p["nfn"]), p["nfn"], p["l"])]


def empty(c: Cell, build: str, p: dict) -> list[Device]:
    return []


TOPOLOGIES = {f.__name__: f for f in (inverter, buffer, tie_hi, tie_lo, decap, empty)}


def circuit(cell: Cell, build: str) -> Circuit:
    devs = TOPOLOGIES[cell.topology](cell, build, cell.params[build])
    return Circuit(cell.full_name(build), cell.ports, devs)
