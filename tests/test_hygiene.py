"""Runner hygiene (issue 13, item 4): every ngspice run is single-threaded and goes through tools.ngspice; a tool
past its safety net fails loudly (never a pass); with no kit the main command, the tests and `make setup` stop at
once with a `nokit:` line. Each check beside its planted fault."""
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from ulvbootlabs import ROOT, cells
from ulvbootlabs.tech import PDK, SPICE_LIB
from ulvbootlabs.verify import sim, tools
from ulvbootlabs.verify.tools import SafetyNetTimeout
from ulvbootlabs.views.datasheet import KIT_SPICE

SRC = ROOT / "src"
BIN = Path(sys.executable).parent  # the venv pytest runs from (build/venv/bin)

# The kit's inv_16 at 0.45 V tt into 50 fF, whole corner section: ~4 s of model loading (one thread either way),
# then ~2 s of transient, in which ngspice-45 runs two threads unless told otherwise (TOOLCHAIN-NOTES section 9).
DECK = f"""* kit inv_16 at 0.45 V tt: a deck that runs a few seconds
.lib {SPICE_LIB} tt
.include {KIT_SPICE}
.option gmin=1e-18
Vp vp 0 0.45
Vn vn 0 0
Va a 0 pulse(0 0.45 10u 1u 1u 100u 200u)
X1 a vn vn vp vp y sky130_fd_sc_hd__inv_16
Cl y 0 50f
.tran 1n 20u
.meas tran tfall trig v(a) val=0.225 rise=1 targ v(y) val=0.225 fall=1
.end
"""


def _ngspice_in(folder: Path) -> list[int]:
    """Pids of the ngspice processes whose working folder is `folder`."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            if (d / "comm").read_text().strip() == "ngspice" and os.readlink(d / "cwd") == str(folder):
                out.append(int(d.name))
        except OSError:  # gone meanwhile, or another user's
            continue
    return out


def _threads(pid: int) -> int | None:
    try:
        m = re.search(r"^Threads:\s+(\d+)", Path(f"/proc/{pid}/status").read_text(), re.M)
    except OSError:
        return None
    return int(m.group(1)) if m else None


def _watch(folder: Path, start, budget: float = 600.0) -> tuple[int, int, str]:
    """Start a run (start() returns a way to wait for it) and sample the Threads of its ngspice process every
    10 ms until it exits. Returns (most threads seen, samples taken, what the run printed)."""
    box: dict = {}
    th = threading.Thread(target=lambda: box.update(out=start()), daemon=True)
    th.start()
    pid, t0 = None, time.monotonic()
    while pid is None and th.is_alive():
        found = _ngspice_in(folder)
        pid = found[0] if found else None
        if time.monotonic() - t0 > 60:
            pytest.fail("SAFETY NET: no ngspice process appeared in 60 s")
        time.sleep(0.005)
    most, n = 0, 0
    while pid is not None:
        t = _threads(pid)
        if t is None:
            break
        most, n = max(most, t), n + 1
        if time.monotonic() - t0 > budget:
            pytest.fail(f"SAFETY NET: ngspice {pid} still running after {budget:g} s")
        time.sleep(0.01)
    th.join(budget)
    assert pid is not None, "the ngspice process was never seen (it ended before the first sample)"
    return most, n, box.get("out", "")


def test_ngspice_runs_single_threaded(tmp_path):
    """tools.ngspice writes a .spiceinit with `set num_threads=1`: the process never has more than one thread."""
    work = tmp_path / "one"
    most, n, out = _watch(work, lambda: tools.ngspice(DECK, work, "inv16").stdout)
    assert (work / ".spiceinit").read_text() == tools.SPICEINIT
    assert "tfall" in out and n >= 100, (n, out[-500:])  # it ran the transient, and was watched throughout
    assert most == 1, f"{most} threads"


def test_planted_ngspice_without_spiceinit_runs_two_threads(tmp_path):
    """The planted fault beside it: the same deck, run by plain subprocess (same environment, OMP_NUM_THREADS=1
    included) in a folder with no .spiceinit, shows two threads: the sampling above would see a second one."""
    work = tmp_path / "plain"
    work.mkdir()
    (work / "inv16.sp").write_text(DECK)

    def start():
        return subprocess.run(["ngspice", "-b", "inv16.sp"], cwd=work, env=tools.ENV, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=600).stdout
    most, n, out = _watch(work, start)
    assert "tfall" in out, out[-500:]
    assert most >= 2, f"{most} threads in {n} samples"


def test_safety_net_timeout_raises_and_kills(tmp_path):
    """tools.ngspice with a 1 s safety net on a deck that runs several seconds: SafetyNetTimeout (never a result),
    the log says SAFETY NET, and no ngspice is left running in the folder."""
    work = tmp_path / "net"
    t0 = time.monotonic()
    with pytest.raises(SafetyNetTimeout, match=r"^SAFETY NET: ngspice ran past 1 s"):
        tools.ngspice(DECK, work, "inv16", timeout=1)
    assert time.monotonic() - t0 < 30
    assert "SAFETY NET: ngspice killed after 1 s" in (work / "inv16.log").read_text()
    assert _ngspice_in(work) == []


def test_signoff_simulation_past_its_safety_net_is_a_fail(tmp_path, monkeypatch):
    """sim.check (the sign-off's function check): a run past its safety net is a FAIL whose text starts SAFETY NET.
    Planted: the safety net set to 1 s, and the kit's inv_16 checked at ss (1 s per vector: seconds of ngspice)."""
    monkeypatch.setattr(sim, "SAFETY_NET", 1)
    cell = cells.load(cells.CELLS / "inv_16")
    r = sim.check(cell, "fast", KIT_SPICE, "sky130_fd_sc_hd__inv_16", "ss", tmp_path / "sim")
    assert not r.ok and r.why.startswith("SAFETY NET"), r.why
    assert "sky130_fd_sc_hd__inv_16" in r.why and "logic_ss.log" in r.why


# ------------------------------------------------------------------------------ every ngspice through tools.ngspice
LAUNCH = re.compile(r"""["']ngspice(?:["']|\s+-)""")  # "ngspice" as a command word: ["ngspice", ...] or "ngspice -b"


def launches(text: str) -> list[str]:
    return [ln.strip() for ln in text.splitlines() if LAUNCH.search(ln)]


def test_no_ngspice_started_outside_tools_ngspice():
    """No file under src/ names ngspice as a command except verify/tools.py (whose ngspice() writes the one-thread
    .spiceinit); the planted launch beside it is found."""
    found = {str(f.relative_to(ROOT)): launches(f.read_text(errors="replace"))
             for f in sorted(SRC.rglob("*")) if f.is_file() and f.suffix in (".py", ".tcl", ".sh", ".mk", "")}
    found = {k: v for k, v in found.items() if v}
    assert list(found) == ["src/ulvbootlabs/verify/tools.py"], found
    assert len(found["src/ulvbootlabs/verify/tools.py"]) == 1, found  # the one in ngspice()
    planted = 'p = run(["ngspice", "-b", sp.name], workdir, log, timeout=900)\nos.system("ngspice -b x.sp")\n'
    assert len(launches(planted)) == 2


# ------------------------------------------------------------------------------------------------ nokit
def _no_kit_env(tmp_path: Path) -> dict:
    empty = tmp_path / "empty-pdk"
    empty.mkdir()
    return dict(os.environ, PDK_ROOT=str(empty), PYTHONDONTWRITEBYTECODE="1")


def _run(cmd: list[str], env: dict, cwd: Path = ROOT) -> tuple[int, str, float]:
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       timeout=300)  # a safety net: passing it is an error of the test, never a pass
    return p.returncode, p.stdout + p.stderr, time.monotonic() - t0


def test_kit_check_passes_on_the_kit_and_names_a_missing_file(tmp_path):
    """`python3 -m ulvbootlabs.kit` with the system python (stdlib only): ok on $PDK_ROOT; on a copy of the kit's
    files (symlinks) with models_fet.spice left out, a `nokit:` line naming PDK_ROOT and that file (planted)."""
    env = dict(os.environ, PYTHONPATH=str(SRC), PYTHONDONTWRITEBYTECODE="1")
    rc, out, _ = _run(["python3", "-m", "ulvbootlabs.kit"], env)
    assert rc == 0 and out.startswith("kit: ") and "ok" in out, out
    fake = tmp_path / "pdk"
    from ulvbootlabs import kit
    for f in kit.required()[:-1]:
        dst = fake / f.relative_to(PDK.parent)
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.symlink_to(f)
    rc, out, _ = _run(["python3", "-m", "ulvbootlabs.kit"], dict(env, PDK_ROOT=str(fake)))
    assert rc == 2 and out.startswith("nokit: ") and f"PDK_ROOT='{fake}'" in out and "models_fet.spice" in out, out
    assert len(out.strip().splitlines()) == 1, out


def test_nokit_stops_the_main_command(tmp_path):
    exe = BIN / "ulvbootlabs"
    assert exe.exists(), f"{exe} missing: run `make setup`"
    rc, out, dt = _run([str(exe), "build", "inv_4", "--build", "fast", "-j", "1"], _no_kit_env(tmp_path))
    assert rc == 2 and out.startswith("nokit: ") and "Traceback" not in out, out
    assert dt < 15, f"took {dt:.1f} s"


@pytest.mark.parametrize("workers", [[], ["-n", "2"]], ids=["serial", "xdist"])
def test_nokit_stops_the_tests(tmp_path, workers):
    rc, out, dt = _run([str(BIN / "pytest"), "-q", "-p", "no:cacheprovider", *workers, "tests/test_stick.py"],
                       _no_kit_env(tmp_path))
    assert rc != 0 and "nokit: " in out and " passed" not in out, out
    assert dt < 30, f"took {dt:.1f} s"


def test_nokit_stops_make_setup_before_the_venv(tmp_path):
    """`make setup` runs the kit check first: it stops before any venv or pip (VENV points into tmp_path, so a
    check that failed to stop could not touch build/venv)."""
    venv = tmp_path / "venv"
    rc, out, dt = _run(["make", "-C", str(ROOT), "setup", f"VENV={venv}"], _no_kit_env(tmp_path))
    assert rc != 0 and "nokit: " in out, out
    assert "pip" not in out and not venv.exists(), out
    assert dt < 15, f"took {dt:.1f} s"
