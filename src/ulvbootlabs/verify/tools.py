"""Run the sign-off tools in batch and capture what they print."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from ..tech import MAGICRC

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"


# One thread per tool process, and no spinning waits: the flow already runs one process per core. Two
# ngspice runs sharing two cores took 134 s each with only OMP_NUM_THREADS=1, and 4 s with waits made
# passive as well (measured on this machine).
ENV = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE", GOMP_SPINCOUNT="0", OPENBLAS_NUM_THREADS="1")


def template(name: str, **kw) -> str:
    return (TEMPLATES / name).read_text().format(**kw)


def magic(script: str, cwd: Path, name: str, timeout: int = 900) -> str:
    """Run a Tcl script in a fresh Magic process (batch, no display); return its log."""
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                       cwd=cwd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL, env=ENV)
    log = p.stdout + p.stderr
    (cwd / f"{name}.log").write_text(log)
    return log


def fresh(magdir: Path, cell: str) -> None:
    """Remove a cell's old .mag: Magic's `load` would reopen it and paint over what it holds."""
    (magdir / f"{cell}.mag").unlink(missing_ok=True)


def run(cmd: list[str], cwd: Path, log: Path, timeout: int = 900) -> subprocess.CompletedProcess:
    cwd.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL, env=ENV)
    log.write_text(p.stdout + p.stderr)
    return p
