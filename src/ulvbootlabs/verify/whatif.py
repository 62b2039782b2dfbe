"""What-if sizing of a bootstrapped driver on its own extraction, before redrawing it.

Takes the cell's R+C extraction (build/ext/<name>.rc.spice), changes the size of named devices (schematic names
MN1.., MP1.., CNEG/CPOS, CBP/CBN, found by their nets), and runs the grader's boosted-node benches (depth against
VDD*Cb/(Cb+Cpar), the charge balance beside it, and hold, tt, 0.45 V), the energy bench (switching energy per cycle
into 4 segments against the kit's inv_16, grader/energy.py), the ss output transitions of the Liberty table
(characterize.py) and the junction excursion bench (worst node beyond a rail) on it; with --static,
also the static-state check (DC and hold at every case of tech.STATIC_CASES, verify/static.py). The
layout's wiring stays that of the drawn cell, so the numbers are a guide: a resize is only real once it is drawn
and signed off. Example:

    python -m ulvbootlabs.verify.whatif ulvb_fast__boot_ee MP6:l=0.15 MN2:l=0.38 CPOS:scale_l=0.9 --corners tt:0.5,ff:0.5
"""
from __future__ import annotations

import argparse
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import BUILD
from ..tech import STATIC_CASES
from .extracted import fets, net_of, schematic_names
from .junction import RAILS, excursions

EXT = BUILD / "ext"
ALL = [f"{c}:{v}" for c in ("tt", "ss", "ff") for v in (0.3, 0.4, 0.45, 0.5)]


def _part(name: str) -> tuple[str, str, str]:
    part = "boot_ee" if name.endswith("boot_ee") else "boot_conv"
    return part, "fast" if "_fast__" in name else "sleep-lean", "lab4" if part == "boot_ee" else "lab3"


def devices(name: str) -> dict[str, list[str]]:
    """Schematic device name -> instance names in the R+C extraction (fingers give several): each extracted
    transistor is matched to the cell's schematic (netlist/topology.py) by kind, gate net and drain/source nets."""
    from .. import cells as cells_mod
    from ..netlist.topology import circuit
    part, build, _ = _part(name)
    names = schematic_names(EXT / f"{name}.pex.spice", name, part, build)
    alias = {"VPB": "VPWR", "VNB": "VGND"}

    def nm(node: str) -> str:
        return names.get(net_of(node), names.get(net_of(node) + "#", net_of(node)))

    def key(kind: str, g: str, d: str, s: str) -> tuple:
        return kind, alias.get(g, g), frozenset(alias.get(x, x) for x in (d, s))
    sch = circuit(cells_mod.load(cells_mod.CELLS / part), build)
    roles = {key("n" if "nfet" in d.model else "p", d.g, d.d, d.s): d.name for d in sch.devices}
    out: dict[str, list[str]] = {}
    for t in fets(EXT / f"{name}.rc.spice", name):
        dev = roles.get(key(t.kind, nm(t.g), nm(t.d), nm(t.s)))
        if dev:
            out.setdefault(dev, []).append(t.name)
    return out


def resized(name: str, changes: dict[str, dict], out: Path) -> Path:
    """Copy of the R+C netlist with w=/l= set, l scaled (scale_l) or the kit device swapped (model) on the named
    devices."""
    inst = devices(name)
    unknown = set(changes) - set(inst)
    if unknown:
        raise SystemExit(f"no device {', '.join(sorted(unknown))} in {name} (has {', '.join(sorted(inst))})")
    by_inst = {i: ch for dev, ch in changes.items() for i in inst[dev]}
    lines = []
    for ln in (EXT / f"{name}.rc.spice").read_text().splitlines():
        m = re.match(r"^(X\S+) ", ln)
        for k, v in by_inst.get(m.group(1), {}).items() if m else ():
            if k == "model":
                ln = re.sub(r"sky130_fd_pr__\w+", f"sky130_fd_pr__{v}", ln)
            elif k == "scale_l":
                l0 = float(re.search(r" l=([\d.]+)", ln).group(1))
                ln = re.sub(r" l=[\d.]+", f" l={l0 * v:.4g}", ln)
            else:
                ln = re.sub(rf" {k}=[\d.]+", f" {k}={v:g}", ln)
        lines.append(ln)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def _depth(rc: str, name: str, work: str) -> list[str]:
    from ..grader import boost, ladder, labs
    part, build, lab = _part(name)
    lb = labs.lab(lab)
    wanted = sorted({n for s in lb.boost.values() for n in [*s["group"], *s["kick"]]})
    nodes = boost.find_nodes(EXT / f"{name}.pex.spice", Path(rc), name, part, build, wanted)
    probes = {s["probe"]: nodes[s["probe"]] for s in lb.boost.values()}
    b = ladder.run_bench(Path(rc), name, "A", "tt", Path(work), [1, 4], ladder.segment(Path(work) / "wire"), probes,
                         t_hold=1e-4)
    out = []
    for side, spec in lb.boost.items():
        e = boost.expected(Path(rc), name, nodes, spec, side, "tt", Path(work))
        p, rail = (2 if spec["edge"] == "rise" else 3), boost.rail_of(spec)
        pr = b.probes[spec["probe"]]
        xe, xm = boost.excursion(e.v, rail), boost.excursion(pr[f"min{p}"] if rail == 0 else pr[f"max{p}"], rail)
        held = boost.excursion(pr[f"hold{p}"], rail) / xm if xm > 0 else float("nan")
        xt = e.textbook
        out.append(f"{side}: {spec['probe']} {xm * 1e3:.1f} mV beyond the rail against VDD*Cb/(Cb+Cpar) "
                   f"{xt * 1e3:.1f} mV ({abs(xm - xt) / xt:.1%} off, the depth mark), charge balance {xe * 1e3:.1f} mV, "
                   f"{held:.0%} held after 100 us")
    d = b.delay[4]
    out.append(f"delay into 4 segments: rise {d['rise'] * 1e6:.3g} us, fall {d['fall'] * 1e6:.3g} us"
               if d.get("rise") and d.get("fall") else "delay into 4 segments: the output did not switch")
    return out


def _energy(rc: str, name: str, work: str) -> str:
    from ..grader import energy, ladder
    e = energy.bench(Path(rc), name, "A", "tt", 0.45, ladder.segment(Path(work) / "wire"), Path(work) / "energy")
    return "energy " + energy.verdict(e)[1]


def _slew(rc: str, name: str, work: str) -> str:
    from .. import cells as cells_mod
    from ..characterize import characterize
    part, build, _ = _part(name)
    t = characterize(cells_mod.load(cells_mod.CELLS / part), build, "ss", Path(rc), name, Path(work) / "char_ss")
    worst = {e: max(max(r) for r in t.arcs[f"{e}_transition"]) for e in ("rise", "fall")}
    return f"ss -40 C 0.45 V: largest output transition over the Liberty table: rise {worst['rise'] * 1e6:.3g} us, " \
           f"fall {worst['fall'] * 1e6:.3g} us"


def _static(rc: str, name: str, corner: str, vdd: float, work: str) -> list[str]:
    from .. import cells as cells_mod
    from . import static
    cell = cells_mod.load(cells_mod.CELLS / _part(name)[0])
    return [("pass " if c.ok else "FAIL ") + c.kind + " " + c.why
            for c in static.check(cell, Path(rc), name, Path(work), cases=[(corner, vdd)])]


def _junction(rc: str, name: str, corner: str, vdd: float, work: str) -> tuple[float, str]:
    ex = excursions(Path(rc), name, corner, vdd, Path(work), build=_part(name)[1])
    worst = max((max(-mn, mx - vdd, 0.0), n) for n, (mn, mx) in ex.items()
                if net_of(n).lower() not in RAILS)
    return worst[0], f"{corner} {vdd:g} V: {worst[0] * 1e3:.0f} mV at {worst[1]}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell", help="extracted driver, e.g. ulvb_fast__boot_ee")
    ap.add_argument("changes", nargs="*", help="DEV:w=..|l=..|scale_l=..|model=.. (schematic device names)")
    ap.add_argument("--corners", default="all", help="corner:vdd list for the junction bench, or 'all' (12 runs)")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    ap.add_argument("--static", action="store_true", help="also the static-state check at every STATIC_CASES case")
    a = ap.parse_args(argv)
    changes: dict[str, dict] = {}
    for c in a.changes:
        dev, _, kv = c.partition(":")
        k, _, v = kv.partition("=")
        if k not in ("w", "l", "scale_l", "model") or not v:
            raise SystemExit(f"bad change {c!r}: want DEV:w=..|l=..|scale_l=..|model=pfet_01v8_hvt")
        changes.setdefault(dev, {})[k] = v if k == "model" else float(v)
    tag = "-".join(f"{d}{k}{v}" for d, ch in sorted(changes.items()) for k, v in sorted(ch.items())) or "asdrawn"
    work = BUILD / "whatif" / a.cell / tag
    rc = resized(a.cell, changes, work / f"{a.cell}.rc.spice")
    runs = ALL if a.corners == "all" else a.corners.split(",")
    with ProcessPoolExecutor(a.jobs) as pool:
        depth = pool.submit(_depth, str(rc), a.cell, str(work))
        en = pool.submit(_energy, str(rc), a.cell, str(work))
        slew = pool.submit(_slew, str(rc), a.cell, str(work))
        st = [pool.submit(_static, str(rc), a.cell, c, v, str(work / f"static_{c}_{v:g}")) for c, v in STATIC_CASES
              ] if a.static else []
        junc = [pool.submit(_junction, str(rc), a.cell, r.split(":")[0], float(r.split(":")[1]),
                            str(work / f"junction_{r.replace(':', '_')}")) for r in runs]  # a run folder each
        print(f"{a.cell} {' '.join(a.changes) or '(as drawn)'}: tt 0.45 V")
        for line in depth.result():
            print("  " + line)
        print("  " + en.result())
        print("  " + slew.result())
        for f in st:
            for line in f.result():
                print("  static " + line)
        got = [f.result() for f in junc]
    for _, line in got:
        print("  junction " + line)
    worst = max(got)
    print(f"  worst junction excursion {worst[0] * 1e3:.0f} mV ({worst[1].split(':')[0]})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
