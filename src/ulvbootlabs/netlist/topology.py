"""One generator per cell topology. Each returns a Circuit: ports, and devices with kit names and sizes.

Sizes come from the cell's cell.toml (the designer's schematic), never from its layout.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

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


CAP = "nfet_01v8_lvt"  # coupling capacitors in both builds: ~6.1 fF/um^2 at 0.45 V, and still inverted when cold


def _switch(build: str, p: dict, name: str, d: str, g: str, s: str) -> Device:
    """A minimum switch of the bootstrapped drivers (MN.. nfet, MP.. pfet of the build): width wsn/wsp, length
    from the build's `l` table in cell.toml (per device), else lsn/lsp, else 0.15; the kit device from the build's
    `model` table (per device; drawn with the stick's 'H'), else the build's."""
    n = name.startswith("MN")
    model = p.get("model", {}).get(name, BUILDS[build]["n" if n else "p"])
    length = p.get("l", {}).get(name, p.get("lsn" if n else "lsp", 0.15))
    return Device(name, model, d, g, s, "VNB" if n else "VPB", _w(p["wsn" if n else "wsp"]), 1, length)


def _caps(n: str, p: dict, neg: tuple[str, str], pos: tuple[str, str]) -> list[Device]:
    """The two MOS coupling capacitors. Cneg/Cbp: gate on x, channel on the node pushed below ground
    (inverted while x is high). Cpos/Cbn: gate on the node pushed above VDD, channel on x (inverted while x is low)."""
    (cn_name, vneg), (cp_name, vpos) = neg, pos
    return [Device(cn_name, CAP, vneg, "x", vneg, "VNB", _w(p["wcn"]), 1, p["lcn"]),
            Device(cp_name, CAP, "x", vpos, "x", "VNB", _w(p["wcp"]), 1, p["lcp"])]


def boot_conv(c: Cell, build: str, p: dict) -> list[Device]:
    """Conventional bootstrapped driver (Lou and Kuo; Figure 1 of reference 000): 5 nfets, 5 pfets, 2 capacitors.
    MN4 (gate on x) precharges V2p to ground and MP4 precharges V2n to VDD; while the node is boosted their
    gate-source voltage is about VDD, which is the leakage path the energy-efficient driver removes.
    A build whose cell.toml gives wnk/wpk adds a static keeper, MN6/MP6: an inverter from x onto Y. The output
    gates V1n/V1p are held only by charge while the input is held, so without it the output drifts to the far
    rail within milliseconds (verify/static.py); with it the cell has 6 nfets and 6 pfets."""
    n, pm = BUILDS[build]["n"], BUILDS[build]["p"]
    a, y = c.inputs[0], c.outputs[0]
    return [
        Device("MN1", n, y, "v1n", "VGND", "VNB", _w(p["wn1"] * p["nfn1"]), p["nfn1"]),
        Device("MP1", pm, y, "v1p", "VPWR", "VPB", _w(p["wp1"] * p["nfp1"]), p["nfp1"]),
        _switch(build, p, "MN2", "v1n", a, "VGND"),
        _switch(build, p, "MP2", "v1p", a, "VPWR"),
        _switch(build, p, "MN3", "v1p", a, "v2p"),
        _switch(build, p, "MP3", "v1n", a, "v2n"),
        _switch(build, p, "MN4", "v2p", "x", "VGND"),
        _switch(build, p, "MP4", "v2n", "x", "VPWR"),
        Device("MN5", n, "x", a, "VGND", "VNB", _w(p["wn5"])),
        Device("MP5", pm, "x", a, "VPWR", "VPB", _w(p["wp5"])),
    ] + _keeper(n, pm, p, y) + _caps(n, p, ("CBP", "v2p"), ("CBN", "v2n"))


def _keeper(n: str, pm: str, p: dict, y: str) -> list[Device]:
    """The static keeper of boot_conv (only where cell.toml sizes it): MN6/MP6, gate x, drains on the output."""
    if "wnk" not in p and "wpk" not in p:
        return []
    return [Device("MN6", n, y, "x", "VGND", "VNB", _w(p["wnk"])),
            Device("MP6", pm, y, "x", "VPWR", "VPB", _w(p["wpk"]))]


def boot_ee(c: Cell, build: str, p: dict) -> list[Device]:
    """Energy-efficient (leakage-free) bootstrapped driver (Lu and Chuang; Figure 2 of reference 000):
    7 nfets, 7 pfets, 2 capacitors. MN5 and MP5 precharge Vneg1/Vpos1 with their gates on the far boosted node
    (Vneg2/Vpos2), which MN6/MP6 equalise with it during the boost, so their Vgs stays 0: no discharge path.
    A build may give (cell.toml):
    - mp2_stack = k: MP2 (vp to VPWR, gate A) as k pfets in series (MP2, MP2B, MP2C; MP2's length and kit
      device), which cuts its off-state leak into the held negative boost (the stack's inner nodes p2b, p2c);
    - wnk: the static keeper MN8 (gate x, drain Y, source VGND), which holds Y low while A is held low and the
      vn group is held only by MP5's diode at 0.30 V."""
    n, pm = BUILDS[build]["n"], BUILDS[build]["p"]
    a, y = c.inputs[0], c.outputs[0]
    k = int(p.get("mp2_stack", 1))
    chain = ["vp"] + [f"p2{chr(ord('a') + i)}" for i in range(1, k)] + ["VPWR"]
    mp2 = _switch(build, p, "MP2", "vp", a, "VPWR")
    stack = [replace(mp2, name="MP2" + ("" if i == 0 else chr(ord("A") + i)), d=chain[i], s=chain[i + 1])
             for i in range(k)]
    devs = [
        Device("MN1", n, y, "vn", "VGND", "VNB", _w(p["wn1"] * p["nfn1"]), p["nfn1"]),
        Device("MP1", pm, y, "vp", "VPWR", "VPB", _w(p["wp1"] * p["nfp1"]), p["nfp1"]),
        _switch(build, p, "MN2", "vn", a, "VGND"),
        *stack,
        _switch(build, p, "MN3", "vpos2", a, "VGND"),
        _switch(build, p, "MP3", "vneg2", a, "VPWR"),
        _switch(build, p, "MN4", "vp", a, "vneg1"),
        _switch(build, p, "MP4", "vn", a, "vpos1"),
        _switch(build, p, "MN5", "VGND", "vneg2", "vneg1"),
        _switch(build, p, "MP5", "VPWR", "vpos2", "vpos1"),
        _switch(build, p, "MN6", "vneg2", a, "vneg1"),
        _switch(build, p, "MP6", "vpos2", a, "vpos1"),
        Device("MN7", n, "x", a, "VGND", "VNB", _w(p["wn7"])),
        Device("MP7", pm, "x", a, "VPWR", "VPB", _w(p["wp7"])),
    ]
    if "wnk" in p:
        devs.append(Device("MN8", n, y, "x", "VGND", "VNB", _w(p["wnk"])))
    return devs + _caps(n, p, ("CNEG", "vneg1"), ("CPOS", "vpos1"))


def empty(c: Cell, build: str, p: dict) -> list[Device]:
    return []


TOPOLOGIES = {f.__name__: f for f in (inverter, buffer, tie_hi, tie_lo, decap, boot_conv, boot_ee, empty)}


def circuit(cell: Cell, build: str) -> Circuit:
    devs = TOPOLOGIES[cell.topology](cell, build, cell.params[build])
    # a cell that ties its own wells has no VPB/VNB pins: the bodies sit on the rails
    tie = {k: v for k, v in (("VPB", "VPWR"), ("VNB", "VGND")) if k not in cell.power}
    devs = [replace(d, b=tie.get(d.b, d.b)) for d in devs]
    return Circuit(cell.full_name(build), cell.ports, devs)
