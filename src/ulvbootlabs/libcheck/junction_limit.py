"""The junction forward-bias limit of reports/junction.md re-derived on the bench's own small decks.

The report's criterion, as it states it: the forward bias at which the kit's junction diode, at the drawn area and
perimeter of the largest diffusion on one net other than the rails (over the four drivers' C-only extractions),
carries 1 % of the on-current of the weakest output-stage device (|Vgs| = |Vds| = 0.45 V), at tt 25 C and ff 100 C;
the limit is the smallest of the four (n+/p-well, p+/n-well at both corners).

Here: the geometry summed from the C-only netlists' ad/pd (drain) and as/ps (source) per net, read with the bench's
own netlist reader; the largest area and, as the report's derivation takes it, the largest perimeter of each
diffusion type (over every non-rail net, Y included). The on-current: one deck per corner, each output device
(transistors with Y on a drain or source, widths of one model summed per cell, at their drawn L) with its source
and body on its supply and gate and drain on the other rail, the current read from the source that drives the drain.
The diode: the kit's subcircuit (sky130_fd_pr__diode_pw2nd_05v5: n+ in p-well; _pd2nw_05v5: p+ in n-well), its
anode on ground and its cathode on a voltage source swept 0 to -0.4 V (forward) in 1 mV steps, the current read from
that source; the forward bias at the criterion current interpolated linearly in log(current). (The anode on ground:
the kit's series resistance sits on the anode side and is ~1e-9 ohm, so with the anode on a source at 0.3 V ngspice
reads the source's current as exactly 0: the voltage across that resistance is below double precision at 0.3 V.)
"""
from __future__ import annotations

import math
from pathlib import Path

from ..tech import ALL_CORNERS, BUILDS
from ..verify.models import section
from ..verify.tools import ngspice
from . import bench, netlist, runs, wave

DRIVERS = ("boot_conv", "boot_ee")
CORNERS = ("tt", "ff")
VON = 0.45                  # V: |Vgs| = |Vds| of the on-current
FRACTION = 0.01             # of the weakest output device's on-current
SWEEP = (0.0, 0.4, 0.001)   # V: forward bias, start, stop, step
RAILS = {"vgnd", "vpwr", "vpb", "vnb"}
DIODES = {"n": "sky130_fd_pr__diode_pw2nd_05v5", "p": "sky130_fd_pr__diode_pd2nw_05v5"}
OPTIONS = ".option gmin=1e-18 abstol=1e-18"


def fets(spice: Path, subckt: str) -> list[netlist.Fet]:
    """The transistors of one subcircuit."""
    return netlist.fets(netlist.cut(spice.read_text(), subckt)[1])


def netlists() -> list[tuple[Path, str]]:
    return [(runs.EXT / f"{b['lib']}__{c}.pex.spice", f"{b['lib']}__{c}") for b in BUILDS.values() for c in DRIVERS]


def geometry(nls: list[tuple[Path, str]]) -> dict[str, dict]:
    """Per diffusion type: the largest summed area (um^2) on one non-rail net and that net, its own perimeter, and
    the largest summed perimeter (um) on one non-rail net and that net."""
    best = {k: {"area": 0.0, "area_net": "", "area_net_perimeter": 0.0, "perimeter": 0.0, "perimeter_net": ""}
            for k in "np"}
    for spice, subckt in nls:
        geo: dict[tuple[str, str], list[float]] = {}
        for t in fets(spice, subckt):
            for node, a, p in ((t.d, "ad", "pd"), (t.s, "as", "ps")):
                if node.lower() not in RAILS:
                    g = geo.setdefault((t.kind, node), [0.0, 0.0])
                    g[0], g[1] = g[0] + t.num(a), g[1] + t.num(p)
        for (k, node), (a, p) in sorted(geo.items()):
            b = best[k]
            if a > b["area"]:
                b.update(area=a, area_net=f"{subckt}:{node}", area_net_perimeter=p)
            if p > b["perimeter"]:
                b.update(perimeter=p, perimeter_net=f"{subckt}:{node}")
    return best


def output_devices(nls: list[tuple[Path, str]]) -> dict[str, dict]:
    """'<cell> <model>' -> {"w": summed width (um), "l": drawn length (um)} of the devices with Y on drain/source."""
    out: dict[str, dict] = {}
    for spice, subckt in nls:
        for t in fets(spice, subckt):
            if "Y" in (t.d, t.s):
                e = out.setdefault(f"{subckt} {t.model}", {"w": 0.0, "l": t.l})
                if abs(e["l"] - t.l) > 1e-9:
                    raise bench.BenchError(f"{subckt}: output devices of {t.model} with different L")
                e["w"] += t.w
    return out


def _head(corner: str, folder: Path) -> list[str]:
    lib, temp = ALL_CORNERS[corner]
    return [f"* ulvbootlabs.libcheck.junction_limit {corner}", f".include {section(lib, folder)}",
            f".temp {temp:g}", OPTIONS]


def on_currents(devs: dict[str, dict], corner: str, folder: Path) -> dict[str, float]:
    keys = sorted(devs)
    lines = _head(corner, folder) + [f"Vhi hi 0 {VON:g}"]
    for i, k in enumerate(keys):
        model, w, l = k.split()[1], devs[k]["w"], devs[k]["l"]
        if "pfet" in model:   # source and body on VON, gate and drain at 0 (through the measuring source)
            lines += [f"Vm{i} m{i} 0 0", f"X{i} m{i} m{i} s{i} s{i} {model} w={w:g} l={l:g}", f"Vs{i} s{i} hi 0"]
        else:                 # source and body at 0 (through the measuring source), gate and drain on VON
            lines += [f"Vm{i} m{i} 0 0", f"X{i} hi hi m{i} m{i} {model} w={w:g} l={l:g}"]
    lines += [".control", "op", "set wr_vecnames", "set wr_singlescale", "option numdgt=12",
              "wrdata ion.txt " + " ".join(f"i(vm{i})" for i in range(len(keys))), ".endc", ".end"]
    p = ngspice("\n".join(lines) + "\n", folder, "ion")
    if p.returncode != 0 or not (folder / "ion.txt").exists():
        raise bench.BenchError(f"on-current run failed in {folder}")
    w = wave.read(folder / "ion.txt")
    return {k: abs(float(w[f"i(vm{i})"][0])) for i, k in enumerate(keys)}


def diode_iv(kind: str, area: float, perim: float, corner: str, folder: Path) -> tuple[list[float], list[float]]:
    """Forward bias (V) and forward current (A) of the kit's junction diode of this type and size."""
    name = DIODES[kind]
    lines = _head(corner, folder) + [f"Xd 0 j {name} area={area:g} perim={perim:g}", "Vf j 0 0", ".control",
                                     f"dc Vf {-SWEEP[0]:g} {-SWEEP[1]:g} {-SWEEP[2]:g}", "set wr_singlescale",
                                     "set wr_vecnames", "option numdgt=12", f"wrdata iv_{kind}.txt i(vf)", ".endc",
                                     ".end"]
    p = ngspice("\n".join(lines) + "\n", folder, f"iv_{kind}")
    if p.returncode != 0 or not (folder / f"iv_{kind}.txt").exists():
        raise bench.BenchError(f"diode sweep failed in {folder}")
    w = wave.read(folder / f"iv_{kind}.txt")
    volts = [-float(v) for v in w["v-sweep"]]
    amps = [float(i) for i in w["i(vf)"]]   # from the anode (ground) through the junction into the source
    return volts, amps


def bias_at(volts: list[float], amps: list[float], target: float) -> float:
    """The forward bias where the current first reaches target (log-linear between the sweep's points)."""
    for k in range(1, len(volts)):
        if amps[k] >= target and amps[k - 1] > 0:
            f = (math.log(target) - math.log(amps[k - 1])) / (math.log(amps[k]) - math.log(amps[k - 1]))
            return volts[k - 1] + f * (volts[k] - volts[k - 1])
    raise bench.BenchError(f"the diode does not reach {target:g} A within the sweep")


def derive(folder: Path) -> dict:
    """Geometry, on-currents, criterion and forward bias per corner and junction, and the limit (V)."""
    nls = netlists()
    geo, devs = geometry(nls), output_devices(nls)
    res: dict = {"geometry": geo, "devices": devs, "corners": {}}
    for corner in CORNERS:
        f = (folder / corner).resolve()
        ion = on_currents(devs, corner, f)
        weakest = min(sorted(ion), key=lambda k: ion[k])
        c = {"on_current": ion, "weakest": weakest, "criterion": FRACTION * ion[weakest]}
        for k in "np":
            v, i = diode_iv(k, geo[k]["area"], geo[k]["perimeter"], corner, f)
            c[f"bias_{k}"] = bias_at(v, i, c["criterion"])
            c[f"current_0.3_{k}"] = i[min(range(len(v)), key=lambda j: abs(v[j] - 0.3))]
        res["corners"][corner] = c
    res["limit"] = min(c[f"bias_{k}"] for c in res["corners"].values() for k in "np")
    return res
