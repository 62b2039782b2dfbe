"""Library views written from the cells and the characterization: Liberty, Verilog, LEF.

`generate` characterizes every cell, build and corner in parallel (ngspice on the R+C extraction that the build
stage left in build/ext) and writes build/views/<lib>/; the committed copy lives in views/<lib>/.
"""
from __future__ import annotations

import filecmp
import shutil
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import BUILD, ROOT
from ..cells import Cell, library
from ..characterize import characterize, load, save
from ..stick import parse
from ..tech import BUILDS, CORNERS, row
from . import liberty, verilog

COMMITTED = ROOT / "views"


def site_lef() -> str:
    R = row()
    return (f"VERSION 5.7 ;\nSITE {R.site}\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
            f"  SIZE {R.site_width:.3f} BY {R.height:.3f} ;\nEND {R.site}\n\nEND LIBRARY\n")


def _job(cell: Cell, build: str, corner: str):
    name = cell.full_name(build)
    # C-only parasitics: the R+C netlist has ~10x the nodes (a driver deck took >10 min instead of 13 s); on
    # inv_4 (fast, tt) the tables from the two agree within 11 % (largest at slow inputs into small loads)
    net = BUILD / "ext" / f"{name}.pex.spice"
    if not net.exists():
        raise RuntimeError(f"{name}: no extracted netlist {net}; run `ulvbootlabs build` first")
    t = characterize(cell, build, corner, net, name, BUILD / "work" / name / "char")
    save(t, BUILD / "char" / f"{name}.{corner}.json")
    return name, corner


def generate(jobs: int, out: Path = BUILD / "views", cells: list[Cell] | None = None) -> Path:
    cells = cells or library()
    todo = [(c, b, k) for c in cells for b in BUILDS for k in CORNERS]
    t0 = time.time()
    with ProcessPoolExecutor(jobs) as ex:
        futs = [ex.submit(_job, *j) for j in todo]
        for n, fut in enumerate(as_completed(futs), 1):
            name, corner = fut.result()
            print(f"[{n}/{len(todo)}] characterized {name} {corner} ({time.time() - t0:.0f} s)", flush=True)
    write(out, cells)
    return out


def width(cell: Cell, build: str) -> float:
    return round(parse(cell.stick).sites(build) * row().site_width, 3)


def write(out: Path, cells: list[Cell]) -> None:
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / f"{row().site}.lef").write_text(site_lef())
    for build, b in BUILDS.items():
        lib = b["lib"]
        d = out / lib
        (d / "lef").mkdir(parents=True)
        tabs = {c.name: {k: load(BUILD / "char" / f"{c.full_name(build)}.{k}.json") for k in CORNERS} for c in cells}
        for corner in CORNERS:
            entries = [(c, build, width(c, build), tabs[c.name][corner]) for c in cells]
            (d / f"{liberty.lib_name(lib, corner)}.lib").write_text(liberty.library_text(lib, corner, entries))
        (d / f"{lib}.v").write_text(verilog.library_text(lib, [(c, build, tabs[c.name]["tt"]) for c in cells]))
        for c in cells:
            shutil.copy(BUILD / "lef" / f"{c.full_name(build)}.lef", d / "lef")


def differences(a: Path = BUILD / "views", b: Path = COMMITTED) -> list[str]:
    """Files that differ between two view trees (missing on either side counts)."""
    fa = {p.relative_to(a) for p in a.rglob("*") if p.is_file()}
    fb = {p.relative_to(b) for p in b.rglob("*") if p.is_file()} if b.exists() else set()
    out = [f"only in {a}: {p}" for p in sorted(fa - fb)] + [f"only in {b}: {p}" for p in sorted(fb - fa)]
    out += [f"differs: {p}" for p in sorted(fa & fb) if not filecmp.cmp(a / p, b / p, shallow=False)]
    return out
