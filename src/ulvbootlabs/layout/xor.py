"""XOR of two GDS files on the drawn layers (KLayout in batch)."""
from __future__ import annotations

import re
from pathlib import Path

from ..verify.tools import TEMPLATES, run

DRAWN = ["64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20"]


def xor(a: Path, b: Path, workdir: Path, layers: list[str] = DRAWN) -> dict[str, int]:
    """Area (database units squared) left after XOR, per layer; all zero means the layers are equal."""
    p = run(["klayout", "-b", "-r", str(TEMPLATES / "xor2.py"), "-rd", f"a={a.resolve()}", "-rd", f"b={b.resolve()}",
             "-rd", "layers=" + ",".join(layers)], workdir, workdir / f"xor_{a.stem}.log")
    got = {k: int(v) for k, v in re.findall(r"ULVB_XOR2 (\S+) (\d+)", p.stdout)}
    if set(got) != set(layers):
        raise RuntimeError(f"KLayout XOR did not report every layer (see {workdir}/xor_{a.stem}.log)")
    return got
