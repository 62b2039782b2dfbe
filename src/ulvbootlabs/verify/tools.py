"""Run the sign-off tools in batch and capture what they print."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from ..names import tcl
from ..tech import MAGICRC

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"


# One thread per tool process, and no spinning waits: the flow already runs one process per core. Two
# ngspice runs sharing two cores took 134 s each with only OMP_NUM_THREADS=1, and 4 s with waits made
# passive as well (measured on this machine).
ENV = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE", GOMP_SPINCOUNT="0", OPENBLAS_NUM_THREADS="1")


def template(name: str, **kw) -> str:
    """A Tcl template filled in: every value becomes one quoted Tcl word (names.tcl), except a names.Script,
    which is Tcl this package wrote with its own words quoted."""
    return (TEMPLATES / name).read_text().format(**{k: tcl(v) for k, v in kw.items()})


def magic(script: str, cwd: Path, name: str, timeout: int = 3600) -> str:
    """Run a Tcl script in a fresh Magic process (batch, no display); return its log. Past `timeout` (a safety
    net, not a limit) it raises SafetyNetTimeout."""
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    p = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)], cwd, cwd / f"{name}.log",
            timeout=timeout)
    return p.stdout + p.stderr


def fresh(magdir: Path, cell: str) -> None:
    """Remove a cell's old .mag: Magic's `load` would reopen it and paint over what it holds."""
    (magdir / f"{cell}.mag").unlink(missing_ok=True)


def _replace(path: Path, text: str) -> None:
    """Write a file whole: a run starting in the same folder meanwhile reads the old or the new text, never half."""
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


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


# The safety net of an ngspice run (s): far beyond the longest deck of the project (a sleep-lean characterization at
# ss), so only a hung or runaway run reaches it; it is not a limit on any result.
NGSPICE_SAFETY_NET = 4 * 3600


def ngspice(deck: str, workdir: Path, tag: str, timeout: int | None = None) -> subprocess.CompletedProcess:
    """Write <tag>.sp and a .spiceinit (one thread) into workdir and run ngspice in batch there; log <tag>.log.
    timeout: the safety net (default NGSPICE_SAFETY_NET); passing it raises SafetyNetTimeout."""
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        _replace(init, SPICEINIT)
    (workdir / f"{tag}.sp").write_text(deck)
    return run(["ngspice", "-b", f"{tag}.sp"], workdir, workdir / f"{tag}.log",
               timeout=NGSPICE_SAFETY_NET if timeout is None else timeout)
