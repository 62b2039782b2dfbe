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


class SafetyNetTimeout(RuntimeError):
    """A tool ran past its safety-net time. Outcomes are decided by counts (steps, iterations, samples); a time
    limit only guards against a hung process, and hitting it is an error to fix, never a pass or a lost mark."""


def run(cmd: list[str], cwd: Path, log: Path, timeout: int = 900) -> subprocess.CompletedProcess:
    cwd.mkdir(parents=True, exist_ok=True)
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL,
                           env=ENV)
    except subprocess.TimeoutExpired as e:
        out = (e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        log.write_text(out + f"\nSAFETY NET: {cmd[0]} killed after {timeout} s\n")
        raise SafetyNetTimeout(f"SAFETY NET: {cmd[0]} ran past {timeout} s in {cwd} (log {log}); this is a hang "
                               f"or a bench that needs a smaller step count, not a result") from None
    log.write_text(p.stdout + p.stderr)
    return p


# ngspice-45 is linked to libgomp and starts its own threads (two by default) whatever OMP_NUM_THREADS says;
# `set num_threads=1` in the .spiceinit of the folder it runs in is what makes it single-threaded (TOOLCHAIN-NOTES
# section 9). Every ngspice run of the project goes through ngspice() below, which writes that file.
SPICEINIT = "* ulvbootlabs: one thread per ngspice run\nset num_threads=1\n"


def ngspice(deck: str, workdir: Path, tag: str, timeout: int = 3600) -> subprocess.CompletedProcess:
    """Write <tag>.sp and a .spiceinit (one thread) into workdir and run ngspice in batch there; log <tag>.log."""
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
    (workdir / f"{tag}.sp").write_text(deck)
    return run(["ngspice", "-b", f"{tag}.sp"], workdir, workdir / f"{tag}.log", timeout=timeout)
