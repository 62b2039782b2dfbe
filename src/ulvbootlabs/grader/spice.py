"""ngspice for the grader: a model header per corner and a runner that turns failures into messages.

The header loads the kit's corner section cut to its parameters and fet/diode models (verify/models.py), written
into the bench's own folder: a deck starts in ~0.3 s instead of ~4.6 s, with identical results
(tests/test_grader.py compares the two on the kit's inv_16; the grader's earlier fet-only header gave
bit-identical benches on boot_ee at tt and ss).
"""
from __future__ import annotations

import re
from pathlib import Path

from ..tech import CORNERS, SPICE_LIB
from ..verify import models
from ..verify.tools import NGSPICE_SAFETY_NET, SafetyNetTimeout, ngspice

# The safety net of one grader bench (s): a hung run, not a result. Reaching it aborts the whole grade loudly
# (SafetyNetTimeout passes through tasks.guarded to `ulvbootlabs grade`, which exits 3); it never costs marks.
SAFETY_NET = NGSPICE_SAFETY_NET


class SpiceError(Exception):
    """ngspice failed, did not converge or gave no value: the message says which and where the log is."""


def header(corner: str, folder: Path, full: bool = False, title: str = "ulvbootlabs grader bench") -> list[str]:
    """Deck head: models of the corner (tt 25 C, ss -40 C), its temperature, gmin 1e-18 (TOOLCHAIN-NOTES section 8).
    The cut model section is written into `folder` (the bench's own); full=True loads the whole kit section."""
    lib, temp = CORNERS[corner]
    models_line = f".lib {SPICE_LIB} {lib}" if full else f".include {models.section(lib, folder)}"
    return [f"* {title}, corner {corner}", models_line, f".temp {temp:g}", ".option gmin=1e-18 reltol=1e-4 abstol=1e-16"]


NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def spice(deck: str, workdir: Path, tag: str, timeout: int | None = None) -> dict[str, float]:
    """Run a deck in batch; return every `name = value` it printed (names lower case). Raises SpiceError, or
    SafetyNetTimeout past the safety net (default SAFETY_NET, read at call time)."""
    sp, log = workdir / f"{tag}.sp", workdir / f"{tag}.log"
    try:
        p = ngspice(deck, workdir, tag, timeout=SAFETY_NET if timeout is None else timeout)
    except SafetyNetTimeout:
        raise  # loud: never a lost mark
    except OSError as e:  # no ngspice binary, a folder that cannot be written
        raise SpiceError(f"ngspice did not start ({type(e).__name__}: {e}); deck {sp}") from None
    text = p.stdout + p.stderr
    if re.search(r"timestep too small|singular matrix|Transient solution failed|doAnalyses: iteration limit",
                 text, re.I):
        raise SpiceError(f"ngspice did not converge (see {log})")
    if p.returncode != 0 and "fatal" in text.lower():
        raise SpiceError(f"ngspice stopped with an error (see {log})")
    out = {}
    for m in re.finditer(rf"^(\w+)\s*=\s*{NUM}", p.stdout, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def subckt_with_ports(netlist: Path, name: str, extra: list[str], out: Path) -> list[str]:
    """A copy of an extracted netlist whose subckt also brings the given internal nodes out as ports.
    Returns the new port list."""
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SpiceError(f"no .subckt {name} in {netlist}")
    ports = m.group(1).split() + [n for n in extra if n not in m.group(1).split()]
    text = text[:m.start()] + f".subckt {name} {' '.join(ports)}" + text[m.end():]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return ports
