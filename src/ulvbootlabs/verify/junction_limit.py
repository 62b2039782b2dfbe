"""The forward-bias limit of the drivers' junctions, derived from the kit's diode models: the bias at which the
largest boosted-node diffusion carries FRACTION of the weakest output device's on-current, per corner."""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

from .. import BUILD
from ..tech import BUILDS, SPICE_LIB, VDD
from .extracted import fets
from .junction import DRIVERS, FRACTION, JCORNERS, NDIODE, PDIODE, RAILS, _head, _spice

def junction_geometry(netlists: list[tuple[Path, str]]) -> dict[str, tuple[float, float, str]]:
    """Largest drawn diffusion (area um^2, perimeter um) on one net other than the rails (Y included), per type, over the
    C-only extractions (their ad/as/pd/ps hold the whole diffusion; the R+C split gives some terminals 0)."""
    best = {"n": (0.0, 0.0, ""), "p": (0.0, 0.0, "")}
    for path, name in netlists:
        geo: dict[tuple[str, str], list[float]] = {}
        for t in fets(path, name):
            for node, a, p in ((t.d, "ad", "pd"), (t.s, "as", "ps")):
                if node.lower() in RAILS:
                    continue
                g = geo.setdefault((t.kind, node), [0.0, 0.0])
                g[0] += t.params.get(a, 0.0)
                g[1] += t.params.get(p, 0.0)
        for (k, node), (a, p) in geo.items():
            if a > best[k][0]:
                best[k] = (a, max(p, best[k][1]), f"{name}:{node}")
            elif p > best[k][1]:
                best[k] = (best[k][0], p, best[k][2])
    return best


def output_devices(netlists: list[tuple[Path, str]]) -> dict[tuple[str, str], float]:
    """(cell, model) -> total width of the transistors with the output Y on drain or source."""
    out: dict[tuple[str, str], float] = {}
    for path, name in netlists:
        for t in fets(path, name):
            if "y" in (t.d.lower(), t.s.lower()):
                key = (name, t.model)
                out[key] = out.get(key, 0.0) + t.params.get("w", 0.0)
    return out


def _on_currents(devs: dict[tuple[str, str], float], corner: str, vdd: float, workdir: Path) -> dict:
    lines = _head(corner, workdir)
    keys = list(devs)
    for i, (cell, model) in enumerate(keys):
        sgn = 1 if "nfet" in model else -1
        lines += [f"V{i} d{i} 0 {sgn * vdd:g}", f"X{i} d{i} d{i} 0 0 {model} w={devs[(cell, model)]:g} l=0.15"]
    lines += [".control", "op"] + [f"print abs(i(v{i}))" for i in range(len(keys))] + [".endc", ".end"]
    log = _spice("\n".join(lines) + "\n", workdir, f"ion_{corner}")
    vals = [float(v) for v in re.findall(r"^abs\(i\(v\d+\)\)\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if len(vals) != len(keys):
        raise RuntimeError(f"on-current run failed: see {workdir}/ion_{corner}.log")
    return dict(zip(keys, vals))


def _diode_sweep(corner: str, geo: dict, workdir: Path) -> dict[str, tuple[list[float], list[float]]]:
    (an, pn, _), (ap, pp, _) = geo["n"], geo["p"]
    lines = _head(corner, workdir) + [
        f"Xn 0 n {NDIODE} area={an:g} perim={pn:g}", "Vn n 0 0",   # forward when the n+ side is below the well
        f"Xp p 0 {PDIODE} area={ap:g} perim={pp:g}", "Vp p 0 0",   # forward when the p+ side is above the well
        f".save @d.xn.d{NDIODE}[id] @d.xp.d{PDIODE}[id]",
        ".control", "set width=200",
        "dc Vn 0 -0.8 -0.005", f"wrdata jn_{corner}.dat @d.xn.d{NDIODE}[id]",
        "dc Vp 0 0.8 0.005", f"wrdata jp_{corner}.dat @d.xp.d{PDIODE}[id]",
        ".endc", ".end"]
    _spice("\n".join(lines) + "\n", workdir, f"diode_{corner}")
    out = {}
    for k in ("n", "p"):
        f = workdir / f"j{k}_{corner}.dat"
        if not f.exists():
            raise RuntimeError(f"diode sweep failed: see {workdir}/diode_{corner}.log")
        v, i = [], []
        for row in f.read_text().split("\n"):
            c = row.split()
            if len(c) >= 2:
                v.append(abs(float(c[0])))
                i.append(float(c[1]))
        out[k] = (v, i)
    return out


def _cross(v: list[float], i: list[float], target: float) -> float:
    """Forward voltage where the current first reaches target (log-linear interpolation)."""
    for k in range(1, len(v)):
        if i[k] >= target:
            if i[k - 1] <= 0:
                return v[k]
            f = (math.log(target) - math.log(i[k - 1])) / (math.log(i[k]) - math.log(i[k - 1]))
            return v[k - 1] + f * (v[k] - v[k - 1])
    return v[-1]


def driver_netlists(ext: Path = BUILD / "ext", flavour: str = "pex") -> list[tuple[Path, str]]:
    out = []
    for build in BUILDS.values():
        for cell in DRIVERS:
            name = f"{build['lib']}__{cell}"
            out.append((ext / f"{name}.{flavour}.spice", name))
    return out


def driver_cases(ext: Path = BUILD / "ext") -> list[tuple[Path, str, str, str]]:
    """(R+C netlist, subckt name, cell, build) of every bootstrapped driver, both builds: what `table` takes."""
    return [(ext / f"{b['lib']}__{cell}.rc.spice", f"{b['lib']}__{cell}", cell, build)
            for build, b in BUILDS.items() for cell in DRIVERS]


def diode_limit(workdir: Path, netlists: list[tuple[Path, str]] | None = None,
                vdd: float = VDD, hot: str = "ff") -> tuple[float, str]:
    """The forward bias a diffusion node may take beyond its rail, from the kit's junction diode models.

    Criterion: the forward current of the largest diffusion on one non-rail net of the drivers reaches
    FRACTION (1 %) of the on-current (|Vgs| = |Vds| = vdd) of the weakest output-stage device of the drivers,
    at the same corner and temperature. Below that the junction steals under 1 % of the current the driver
    moves, so the boost it would clamp, the charge it loses and the carriers it injects are all negligible.
    Evaluated for both junctions at tt 25 C and at the hottest corner simulated (ff 100 C); the limit is the
    smallest of the four forward voltages."""
    workdir = Path(workdir)
    netlists = netlists or driver_netlists()
    geo = junction_geometry(netlists)
    devs = output_devices(netlists)
    lines = ["Derivation of the junction forward-bias limit", "",
             f"Junction models: n+/p-well `{NDIODE}` (nodes below ground), p+/n-well `{PDIODE}` (nodes above VDD),",
             f"from {SPICE_LIB} (continuous/models_diodes.spice; "
             f"{'whole corner section loaded' if os.environ.get('ULVB_JUNCTION_FULL_LIB') == '1' else 'corner section cut to its parameters, fet and diode models'}); currents read inside the diode (`@d...[id]`).",
             "Junction geometry (largest drawn diffusion on one net other than the rails, C-only extractions):"]
    for k, label in (("n", "n+"), ("p", "p+")):
        a, p, where = geo[k]
        lines.append(f"  {label}: area {a:.4g} um^2, perimeter {p:.4g} um ({where})")
    lines.append(f"Criterion: junction forward current = {FRACTION:.0%} of the on-current of the weakest output-stage "
                 f"device (|Vgs| = |Vds| = {vdd:g} V, same corner and temperature).")
    limits = []
    for corner in ("tt", hot):
        lib, temp = JCORNERS[corner]
        ion = _on_currents(devs, corner, vdd, workdir)
        (wc, wm), wi = min(ion.items(), key=lambda kv: kv[1])
        crit = FRACTION * wi
        iv = _diode_sweep(corner, geo, workdir)
        lines.append(f"  {corner} {temp:g} C: weakest output device {wm} W={devs[(wc, wm)]:g} um in {wc}: "
                     f"I_on = {wi:.3g} A -> criterion {crit:.3g} A")
        for k, label in (("n", "n+/p-well"), ("p", "p+/n-well")):
            v, i = iv[k]
            vf = _cross(v, i, crit)
            i03 = i[min(range(len(v)), key=lambda j: abs(v[j] - 0.3))]
            a = geo[k][0]
            lines.append(f"    {label}: reaches {crit:.3g} A ({crit / a:.3g} A/um^2 of drawn area) at {vf * 1000:.0f} mV "
                         f"(I at 0.3 V = {i03:.3g} A)")
            limits.append((vf, f"{label} at {corner} {temp:g} C"))
    lim, where = min(limits)
    lines.append(f"Limit: {lim * 1000:.0f} mV beyond the rail (smallest of the four: {where}).")
    return lim, "\n".join(lines)
