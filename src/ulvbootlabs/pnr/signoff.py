"""Sign-off of the routed block: the DEF merged with the cells' GDS (KLayout), Magic drc(full) and the kit's
KLayout deck on the merged GDS, Magic extraction of it, and netgen LVS against the routed Verilog with every cell
expanded to its Hdl21 netlist. Nothing is filtered or waived."""
from __future__ import annotations

import re
import shutil
import time
from pathlib import Path

from .. import BUILD
from ..names import Script, tcl
from ..tech import NETGEN_SETUP
from ..verify import drc, lvs
from ..verify.tools import TEMPLATES, magic, run, template
from . import Spec, Stage
from .platform import KIT_LAYER_MAP, Platform


def merge(sp: Spec, pf: Platform, out: Path) -> Stage:
    st, t0 = Stage("merge GDS (KLayout)"), time.time()
    gds = out / f"{sp.design}.gds"
    gds.unlink(missing_ok=True)
    missing = [str(g) for g in pf.gds if not g.exists()]
    if missing:
        st.summary = f"no cell GDS: {', '.join(missing[:3])}"
        return st
    cmd = ["klayout", "-b", "-r", str(TEMPLATES / "block_merge.py"), "-rd", f"tlef={pf.tlef}", "-rd", f"lef={pf.lef}",
           "-rd", f"def_in={(out / f'{sp.design}.def').resolve()}", "-rd", f"design={sp.design}",
           "-rd", f"gds_files={' '.join(str(g) for g in pf.gds)}", "-rd", f"layer_map={KIT_LAYER_MAP}",
           "-rd", f"gds_out={gds.resolve()}"]
    log = out / "merge.log"
    run(cmd, out, log)
    m = re.search(r"ULVB_MERGE cells=(\d+) empty=(\S+) stray=(\S+)", log.read_text())
    st.ok = bool(m) and gds.exists() and m.group(2) == "-" and m.group(3) == "-"
    st.summary = (f"{m.group(1)} cells; empty: {m.group(2)}; stray: {m.group(3)}" if m else f"see {log}")
    st.data["gds"] = str(gds)
    st.seconds = round(time.time() - t0, 1)
    return st


def magic_drc(gds: Path, top: str, work: Path) -> drc.DrcResult:
    """Magic drc(full) on `top` of a GDS, flattened. A GDS that is not there, a top it does not hold, or a top with
    nothing in it fails with a message, never a count of 0."""
    work.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        return drc.DrcResult("magic", -1, error=f"nothing to check: no GDS file {gds}")
    # flattened: every shape at the top, so nothing hides in the hierarchy
    opened = Script(f"gds read {tcl(gds.resolve())}\n"
                    f"if {{[cellname list exists {tcl(top)}] eq 0}} {{ ulvb_nocell [concat no cell {tcl(top)} in "
                    f"{tcl(gds.name)}] }}\n"
                    f"load {tcl(top)}\nselect top cell\nflatten {tcl(top + '_flat')}\nload {tcl(top + '_flat')}")
    log = magic(template("drc.tcl", open=opened, top=top + "_flat", parts=drc.words(()), after=Script("")), work,
                f"drc_{top}")
    return drc.magic_verdict(log, work / f"drc_{top}.log")


def check_drc(gds: Path, top: str, work: Path) -> Stage:
    st, t0 = Stage("DRC (Magic drc(full) + KLayout sky130A_mr feol/beol/offgrid)"), time.time()
    m = magic_drc(gds, top, work / "magic")
    k = drc.klayout_drc(gds, top, work)
    st.ok = m.clean and k.clean
    st.summary = f"{m.summary()}; {k.summary()}"
    st.data.update(magic=m.count, klayout=k.count, magic_rules=dict(m.rules), klayout_rules=dict(k.rules))
    st.seconds = round(time.time() - t0, 1)
    return st


def extract(gds: Path, top: str, work: Path) -> Path:
    """Magic's LVS netlist of a GDS (in a folder of its own, so no .mag of the library is picked up)."""
    ext = work / "ext"
    if ext.exists():
        shutil.rmtree(ext)
    ext.mkdir(parents=True)
    spice = work / f"{top}.ext.spice"
    spice.unlink(missing_ok=True)
    magic(template("block_extract.tcl", gds=gds.resolve(), top=top, ext=ext.resolve(), spice=spice.resolve()), work,
          f"extract_{top}")
    return spice


def cell_netlists(pf: Platform, netlist_dir: Path = BUILD / "netlist") -> list[Path]:
    return [netlist_dir / f"{c.full_name(b)}.spice" for c, b in pf.cells]


def run_lvs(layout: Path, verilog: Path, cells: list[Path], top: str, work: Path) -> lvs.LvsResult:
    """netgen: the extraction against the Verilog netlist read on top of the cells' schematic netlists."""
    out = (work / f"lvs_{top}.out").resolve()
    out.unlink(missing_ok=True)
    tcl = [f"set layout [readnet spice {layout.resolve()}]", f"set schem [readnet spice {cells[0].resolve()}]"]
    tcl += [f"readnet spice {c.resolve()} $schem" for c in cells[1:]]
    tcl += [f"readnet verilog {verilog.resolve()} $schem",
            f'lvs "$layout {top}" "$schem {top}" {NETGEN_SETUP} {out}']
    script = work / f"lvs_{top}.tcl"
    script.write_text("\n".join(tcl) + "\n")
    log = work / f"lvs_{top}.log"
    run(["netgen", "-batch", "source", str(script.resolve())], work, log)
    # device counts from the netlists themselves: the extraction (hierarchical) and the Verilog over the cells; no
    # port order: the block's schematic is Verilog, whose instances connect to the cells by pin name (each cell's
    # schematic order was checked at its own sign-off), and the routed netlist's port order is OpenROAD's
    return lvs.verdict(out, log, top, lvs.count(layout, top), lvs.count(list(cells) + [verilog], top), ports=None)


def check_lvs(sp: Spec, pf: Platform, gds: Path, verilog: Path, work: Path) -> Stage:
    st, t0 = Stage("LVS (Magic extraction vs Verilog + Hdl21 cells, netgen)"), time.time()
    missing = [str(p) for p in cell_netlists(pf) if not p.exists()]
    if missing:
        st.summary = f"no schematic netlist: {', '.join(missing[:3])}"
        return st
    layout = extract(gds, sp.design, work)
    if not layout.exists():
        st.summary = f"Magic wrote no extraction (see {work}/extract_{sp.design}.log)"
        return st
    r = run_lvs(layout, verilog, cell_netlists(pf), sp.design, work)
    st.ok, st.summary = r.match, r.summary()
    st.data["report"] = str((work / f"lvs_{sp.design}.out").resolve())
    st.seconds = round(time.time() - t0, 1)
    return st


def picture(gds: Path, png: Path, width: int = 900) -> Stage:
    st, t0 = Stage("picture (KLayout)"), time.time()
    png.unlink(missing_ok=True)
    run(["klayout", "-zz", "-r", str(TEMPLATES / "block_picture.py"), "-rd", f"gds={gds.resolve()}",
         "-rd", f"png={png.resolve()}", "-rd", f"width={width}"], png.parent, png.parent / "picture.log")
    st.ok, st.summary = png.exists(), str(png) if png.exists() else f"no picture (see {png.parent}/picture.log)"
    st.seconds = round(time.time() - t0, 1)
    return st
