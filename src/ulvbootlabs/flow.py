"""Build and sign off one cell of one build: stick -> .mag -> GDS/LEF, schematic, DRC x2, LVS, extraction, sim."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import BUILD, netlist
from .cells import Cell
from .layout.geom import build_layout
from .layout.magic import paint_tcl
from .stick import StickError, parse
from .tech import CORNERS, ENERGY_SEGS, VDD
from .verify import drc, lvs, sim, static
from .verify.tools import TEMPLATES, fresh, magic, run, template


EDGE_IMPLANT_REACH = 0.02  # um: an implant this close to a side edge is carried to it (0.01 beside a tap)


@dataclass
class Result:
    cell: str
    build: str
    name: str
    width: float = 0.0
    self_tapped: bool = False
    steps: dict = field(default_factory=dict)  # step -> (ok, text)

    @property
    def ok(self) -> bool:
        return bool(self.steps) and all(ok for ok, _ in self.steps.values())

    def set(self, step: str, ok: bool, text: str) -> None:
        self.steps[step] = (bool(ok), text)


def dirs(base: Path = BUILD) -> dict[str, Path]:
    d = {k: base / k for k in ("mag", "gds", "lef", "netlist", "ext", "work")}
    for p in d.values():
        p.mkdir(parents=True, exist_ok=True)
    return d


def draw(cell: Cell, build: str, d: dict[str, Path], mutate=None) -> float:
    """Stick diagram -> build/mag/<name>.mag, then GDS and LEF from the saved .mag in a fresh Magic.
    mutate(layout), if given, damages the geometry before it is painted (planted-fault tests)."""
    name = cell.full_name(build)
    lay = build_layout(parse(cell.stick), build, name, cell.power)
    if mutate:
        mutate(lay)
    work = d["work"] / name
    fresh(d["mag"], name)
    magic(paint_tcl(lay, name), d["mag"], f"paint_{name}")  # saved by bare name: a path would rename the cell
    if not (d["mag"] / f"{name}.mag").exists():
        raise RuntimeError(f"Magic did not save {name}.mag (see {d['mag']}/paint_{name}.log)")
    magic(template("views.tcl", cell=name, gds=d["gds"] / f"{name}.gds", lef=d["lef"] / f"{name}.lef"), d["mag"],
          f"views_{name}")
    work.mkdir(parents=True, exist_ok=True)
    gds = (d["gds"] / f"{name}.gds").resolve()
    if gds.exists():  # implants that stop just short of a side edge go to the edge (templates/edge_implant.py)
        run(["klayout", "-b", "-r", str(TEMPLATES / "edge_implant.py"), "-rd", f"gds={gds}", "-rd", f"cell={name}",
             "-rd", f"reach={EDGE_IMPLANT_REACH}"], work, work / "edge_implant.log")
    return lay.width


def signoff(cell: Cell, build: str, tap: tuple[str, float] | None, base: Path = BUILD, mutate=None,
            steps: tuple[str, ...] = ("drc", "lvs", "sim", "static", "energy")) -> Result:
    d = dirs(base)
    name = cell.full_name(build)
    res = Result(cell.name, build, name, self_tapped=cell.self_tapped)
    work = d["work"] / name
    try:
        res.width = draw(cell, build, d, mutate)
    except StickError as e:
        res.set("layout", False, str(e))
        return res
    res.set("layout", True, f"{res.width:g} um wide")
    which = netlist.write(cell, build, d["netlist"] / f"{name}.spice")
    res.set("schematic", True, f"{which} netlist")
    if "drc" in steps:
        _drc(res, cell, tap, d, work)
    if {"lvs", "sim", "static", "energy"} & set(steps):
        _extract_lvs_sim(res, cell, build, d, work, steps)
    (work / "result.json").write_text(json.dumps(asdict(res), indent=1, sort_keys=True))
    return res


def _drc(res: Result, cell: Cell, tap, d: dict[str, Path], work: Path) -> dict[str, drc.DrcResult]:
    """Magic drc(full) and the KLayout deck on the cell between two taps (the tap cell alone); each deck's result
    is also returned (the grader marks its error count against the rubric)."""
    name = res.name
    if tap and cell.kind != "tap":
        top = f"{name}__wrap"
        tap_name, tap_w = tap
        gds = d["gds"] / f"{top}.gds"
        placed = drc.between_taps(name, tap_name, res.width, tap_w)
        fresh(d["mag"], top)
        magic(drc.place_script(top, placed, res.width + 2 * tap_w, drc.row_height(), gds), d["mag"], f"wrap_{name}")
    else:
        top, gds, placed = name, d["gds"] / f"{name}.gds", []
    m = drc.magic_drc(top, d["mag"], parts=[p[0] for p in placed])
    res.set("magic_drc", m.clean, m.summary())
    k = drc.klayout_drc(gds, top, work)
    res.set("klayout_drc", k.clean, k.summary())
    return {"magic_drc": m, "klayout_drc": k}


def _extract_lvs_sim(res: Result, cell: Cell, build: str, d: dict[str, Path], work: Path, steps) -> None:
    """Extraction from the saved .mag in fresh processes, netgen LVS, then ngspice on the R+C netlist."""
    name = res.name
    ext = work / "ext"
    ext.mkdir(parents=True, exist_ok=True)
    lvs_sp, pex_sp, rc_sp = (d["ext"] / f"{name}.{k}.spice" for k in ("lvs", "pex", "rc"))
    for f in (lvs_sp, pex_sp, rc_sp):
        f.unlink(missing_ok=True)
    magic(template("extract.tcl", cell=name, ext=ext, lvs=lvs_sp, pex=pex_sp), d["mag"], f"extract_{name}")
    magic(template("extract_rc.tcl", cell=name, ext=ext, rc=rc_sp), d["mag"], f"extract_rc_{name}")
    if not lvs_sp.exists():
        res.set("lvs", False, "Magic wrote no extracted netlist")
        return
    if "lvs" in steps:
        lv = lvs.lvs(lvs_sp, d["netlist"] / f"{name}.spice", name, work, ports=cell.ports)
        res.set("lvs", lv.match, lv.summary())
    net = rc_sp if rc_sp.exists() else pex_sp
    if "sim" in steps:
        for corner in CORNERS:
            s = sim.check(cell, build, net, name, corner, work / "sim")
            res.set(f"sim_{corner}", s.ok, s.why)
    if "static" in steps and cell.kind in static.KINDS:
        if not rc_sp.exists():
            res.set("static", False, "no R+C extraction to check the static state on")
            return
        for case in static.check(cell, rc_sp, name, work):
            res.set(f"static {case.key}", case.ok, case.why)
    if "energy" in steps and cell.topology in ENERGY_TOPOLOGIES:
        _energy(res, cell, rc_sp, work)


ENERGY_TOPOLOGIES = ("boot_conv", "boot_ee")  # the drivers: energy per cycle against the kit's inv_16


def _energy(res: Result, cell: Cell, rc_sp: Path, work: Path) -> None:
    """Energy per cycle into the lab's met4 ladder at tt, VDD, against the kit's inv_16 in the same run (grader/energy.py)."""
    from .grader import energy, ladder
    from .grader.spice import SpiceError
    step = f"energy tt 0.45V {ENERGY_SEGS} segments"
    if not rc_sp.exists():
        res.set(step, False, "no R+C extraction to measure the energy on")
        return
    try:
        e = energy.bench(rc_sp, res.name, cell.function[cell.outputs[0]], "tt", VDD, ladder.segment(work / "wire"),
                         work / "energy")
    except (SpiceError, ValueError, OSError, RuntimeError) as err:
        res.set(step, False, str(err))
        return
    res.set(step, *energy.verdict(e))
