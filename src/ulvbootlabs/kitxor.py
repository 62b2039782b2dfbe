"""KLayout XOR of diff, poly, li1 and met1 of every cell against every cell of the kit's sky130_fd_sc_hd."""
from __future__ import annotations

import re

from . import BUILD
from .tech import KIT_GDS
from .verify.tools import TEMPLATES, run


def compare(gds_files: list) -> dict[str, str]:
    work = BUILD / "work" / "kitxor"
    work.mkdir(parents=True, exist_ok=True)
    p = run(["klayout", "-b", "-r", str(TEMPLATES / "kitxor.py"), "-rd", f"kit_gds={KIT_GDS}",
             "-rd", "ours=" + ",".join(str(g.resolve()) for g in gds_files)], work, work / "kitxor.log")
    return dict(re.findall(r"ULVB_XOR (\S+) (.+)", p.stdout))


def check(results) -> tuple[str, bool, str]:
    files = [BUILD / "gds" / f"{r.name}.gds" for r in results if (BUILD / "gds" / f"{r.name}.gds").exists()]
    got = compare(files)
    equal = {k: v for k, v in got.items() if v.startswith("EQUAL")}
    ok = len(got) == len(files) and not equal
    text = (f"{len(got)} of {len(files)} cells compared with every sky130_fd_sc_hd cell; "
            + (f"equal: {equal}" if equal else "none equal"))
    return ("kit XOR (diff, poly, li1, met1)", ok, text)
