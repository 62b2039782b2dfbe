"""Probes of the sign-off's gates (tests/spec_check.py `side_failures`): each runs the check's own comparison on a
synthetic measurement x, with the limit the check itself reads (its module's constant at call time, the cell's
own cell.toml, the derived tap plan, the kit's netgen setup), never with a limit passed in:

- static_within: verify/static._verdict (DC point, end of each hold) and static.completed (each preamble edge) at
  every case of tech.STATIC_CASES, the output x x VDD away from its high or low rail.
- function_high / function_low: verify/sim.level_ok, a settled output at x x VDD where it should be 1 / 0.
- rise_fall_ratio_inverters / rise_fall_ratio_clkbuf_16: verify/sim.rise_fall_ok with the cell's stated limit at
  tt (sim.rise_fall_limit), rise/fall = x ("rise slower") or 1/x ("fall slower"); one bool per cell.
- tie_level_within: verify/sim.tie_ok on tie_hi at VDD (1 - x) and tie_lo at x VDD.
- decap_within: verify/sim.decap_ok, the decap x (relative) above or below its stated value; one bool per build.
- supply_current_max: verify/sim.quiet_ok, x A drawn from or fed into VPWR; one bool per tap and fill cell.
- energy_ratio_max: grader/energy.verdict with its default limit, the cell's energy per cycle x times inv_16's.
- junction_fraction: verify/junction_limit.diode_limit (the derivation, its ngspice runs replaced by a synthetic
  exponential diode and on-current), then the report's verdict (junction_report.overall) on a node biased where
  that junction carries x times the weakest on-current.
- junction_converge / junction_max_stretch: verify/junction_report._job (its ngspice runs replaced by synthetic
  excursions) and junction_report.overall: a case whose excursion grows x V at each longer phase, or x V beyond
  the edges from DC at the longest phase; a case that stops growing only at counted phase x.
- tap_gap_max: pnr/route.tap_gaps (the block's placement check) and array.rows_of (the abutment array's rows) on a
  run of cells x um wide between two taps, or between a tap and a self-tapped driver.
- drc_errors_max / route_violations_max / sta_unannotated_max: verify/drc.DrcResult.clean with x errors from each
  deck, pnr/route.routed_clean with x violations in the count or the report, pnr/sta.corner_ok with x unannotated.
- lvs_wl_tolerance: verify/lvs.lvs (netgen with the kit's setup, ~0.02 s a run) on two netlists of the library's
  four devices, one device's W or L differing by x relative to the mean of the two (netgen's measure); one bool per
  device.
- ci_minutes / core_set_min / core_set_max: brief.ci_time with x minutes; brief's core-set probe with x cells.
- name_max / stick_sites_max: names.name_problem on a name of x characters; stick/parse._sites on `sites x`.
"""
from __future__ import annotations

import importlib
import math
import tempfile
from pathlib import Path
from unittest import mock

from ulvbootlabs import array, brief, names
from ulvbootlabs.cells import CELLS, Cell, library, load
from ulvbootlabs.grader import energy
from ulvbootlabs.pnr import route, sta
from ulvbootlabs.stick import StickError
from ulvbootlabs.tech import BUILDS
from ulvbootlabs.verify import drc, junction_limit, junction_report, lvs, sim, static

stick_parse = importlib.import_module("ulvbootlabs.stick.parse")  # the module (the package exports its function)


# ------------------------------------------------------------------------------------------- static state
def _inverter() -> Cell:
    return Cell(name="probe_inv", folder=CELLS, kind="logic", topology="-", description="", lab=None,
                function={"Y": "~A"}, inputs=["A"], outputs=["Y"], params={}, power=["VPWR", "VGND"])


def _static_within(x: float, side: str) -> list[bool]:
    """Y = ~A: state s0 (A=0) wants Y high, s1 (A=1) low; the probed side's output x x VDD from its rail, the other
    on its rail."""
    cell, out = _inverter(), []
    for _, vdd in static.STATIC_CASES:
        high = side == "high rail"
        v = (1 - x) * vdd if high else x * vdd
        got = {"y_s0": v, "y_s1": 0.0} if high else {"y_s0": vdd, "y_s1": v}
        out.append(static._verdict(cell, vdd, got)[0] == [])
        out.append(static.completed(v, int(high), vdd))
    return out


# ------------------------------------------------------------------------------------------- sign-off sim
def _function_high(x: float, side: str) -> bool:
    return sim.level_ok(x * sim.VDD, True)


def _function_low(x: float, side: str) -> bool:
    return sim.level_ok(x * sim.VDD, False)


def _rise_fall(*cells: str):
    def probe(x: float, side: str) -> list[bool]:
        ratio = x if side == "rise slower" else 1 / x
        return [sim.rise_fall_ok(ratio, sim.rise_fall_limit(load(CELLS / c), "tt")) for c in cells]
    return probe


def _tie_level(x: float, side: str) -> bool:
    if side.startswith("tie_hi"):
        return sim.tie_ok(load(CELLS / "tie_hi"), sim.VDD * (1 - x))
    return sim.tie_ok(load(CELLS / "tie_lo"), sim.VDD * x)


def _decap(x: float, side: str) -> list[bool]:
    cell = load(CELLS / "decap")
    sign = 1 if side == "above" else -1
    return [sim.decap_ok(cell, b, cell.checks["cap_ff"][b] * 1e-15 * (1 + sign * x)) for b in BUILDS]


def _supply_current(x: float, side: str) -> list[bool]:
    isup = x if side == "drawn from VPWR" else -x
    return [sim.quiet_ok(c, isup) for c in library() if c.kind in ("tap", "fill")]


def _energy_ratio(x: float, side: str) -> bool:
    kit = 64e-15

    def part(j: float) -> dict:
        return {"rise": j / 2, "fall": j / 2, "cycle": j, "total": j, "input": 0.0, "leak1": 0.0, "leak0": 0.0}
    e = energy.Energy("tt", 0.45, 4, 1e-3, part(kit * x), part(kit), {"cell": True, "kit": True})
    return energy.verdict(e)[0]


# ------------------------------------------------------------------------------------------ junction safety
I_ON, I0, NVT = 4e-7, 1e-15, 0.03  # A, A, V: the synthetic weakest on-current and diode i = I0 exp(v / NVT)


def _junction_fraction(x: float, side: str) -> bool:
    """The derivation on a synthetic diode (the probed junction type; the other carries 1000x less, so its bias at
    the criterion is higher), then a node biased where the probed junction carries x x I_ON."""
    n_side = side.startswith("n+")
    v = [k * 0.005 for k in range(161)]  # 0 to 0.8 V, as the derivation's sweep

    def curve(scale: float) -> list[float]:
        return [I0 * scale * math.exp(u / NVT) for u in v]
    sweep = {"n": (v, curve(1.0 if n_side else 1e-3)), "p": (v, curve(1e-3 if n_side else 1.0))}
    geo = {"n": (1.0, 4.0, "probe:n1"), "p": (1.0, 4.0, "probe:p1")}
    with mock.patch.object(junction_limit, "junction_geometry", lambda nl: geo), \
            mock.patch.object(junction_limit, "output_devices", lambda nl: {("probe", "pfet"): 1.0}), \
            mock.patch.object(junction_limit, "_on_currents", lambda devs, corner, vdd, wd: {k: I_ON for k in devs}), \
            mock.patch.object(junction_limit, "_diode_sweep", lambda corner, g, wd: sweep):
        lim, _ = junction_limit.diode_limit(Path("probe"), netlists=[(Path("probe.spice"), "probe")])
    bias = NVT * math.log(x * I_ON / I0)
    below, above = (bias, 0.0) if n_side else (0.0, bias)
    row = junction_report.Row("probe", "fast", "ff", 0.45, "n1", "n" if n_side else "p", below, above, lim)
    return junction_report.overall([row]) == "PASS"


def _job(series, dc_first: float) -> bool:
    """junction_report._job on a synthetic case: counted run k (from 1) takes node n1 series(k) V below ground, every
    edge from DC dc_first V below ground, Y switches in every phase; then the report's verdict on it."""
    counted = []

    def excursions(netlist, name, corner, vdd, workdir, phase=None, build="sleep-lean", settle=None,
                   stim=(1, 0, 1, 0, 1)):
        if stim == (1, 0, 1, 0, 1):
            counted.append(phase)
        if settle is not None:
            settle.update(drift=0.0, node="n1", phase=phase, switched=True, first={"n1": (-dc_first, vdd)})
        return {"n1": (-series(len(counted)), vdd)}
    with tempfile.TemporaryDirectory() as d, \
            mock.patch.object(junction_report, "excursions", excursions), \
            mock.patch.object(junction_report, "canonical", lambda netlist, out, digits=None: netlist):
        worst, note, _ = junction_report._job(str(Path(d) / "probe.spice"), "probe", "fast", "tt", 0.45, d)
    below, above = junction_report.beyond(*worst["n1"], 0.45)
    row = junction_report.Row("probe", "fast", "tt", 0.45, "n1", "n", below, above, 1.0)
    return junction_report.overall([row], [note]) == "PASS"


def _junction_converge(x: float, side: str) -> bool:
    if side == "growth between phases":  # grows x at every longer phase; the edges from DC bound nothing
        return _job(lambda k: 0.05 + x * (k - 1), 0.0)
    # grows 20 mV at every phase (never converges by stretching); the longest counted phase x beyond the edges
    # from DC
    longest = 0.05 + 0.02 * (junction_report.MAX_STRETCH - 1)
    return _job(lambda k: 0.05 + 0.02 * (k - 1), longest - x)


def _junction_max_stretch(x: float, side: str) -> bool:
    """The excursion grows 20 mV at every longer phase until counted phase x, then no more."""
    n = int(x)
    return _job(lambda k: 0.05 + 0.02 * min(k - 1, n - 2), 0.0)


# ---------------------------------------------------------------------------------------------------- taps
TAP_W, DRIVER_W = 0.92, 10.0


def _tap_gap(x: float, side: str) -> list[bool]:
    C = route.Comp
    if side == "between two tap cells":
        comps = [C("t0", "TAP", 0.0, 0.0), C("c", "CELL", TAP_W, 0.0), C("t1", "TAP", TAP_W + x, 0.0)]
        seq, tapped = ["a", "b", "c"], set()
    else:
        comps = [C("t0", "TAP", 0.0, 0.0), C("c", "CELL", TAP_W, 0.0), C("d", "DRV", TAP_W + x, 0.0),
                 C("t1", "TAP", TAP_W + x + DRIVER_W, 0.0)]
        seq, tapped = ["d", "a", "b", "c"], {"d"}
    block = route.tap_gaps(comps, {"TAP": TAP_W, "CELL": x, "DRV": DRIVER_W}, {"TAP"}, {"DRV"}) == []
    rows = array.rows_of(seq, {"a": x / 3, "b": x / 3, "c": x / 3, "d": DRIVER_W}, tapped=tapped)
    run = seq[-3:]
    whole = any(r[i:i + 3] == run for r in rows for i in range(len(r)))  # the run of x stands in one row
    return [block, whole]


# -------------------------------------------------------------------------------------------- DRC, route, STA
def _drc_errors(x: float, side: str) -> bool:
    return drc.DrcResult(side, int(x)).clean


def _route_violations(x: float, side: str) -> bool:
    return route.routed_clean(int(x), 0) if side == "router's final count" else route.routed_clean(0, int(x))


def _sta_unannotated(x: float, side: str) -> bool:
    return sta.corner_ok({"arrival": {"out": 1.0}, "unannotated": int(x), "problems": []}, ["out"])


# ----------------------------------------------------------------------------------------------------- LVS
LVS_PORTS = ["A", "Y", "VPWR", "VGND"]
LVS_L = 0.15


def _lvs_netlist(path: Path, sizes: dict[str, tuple[float, float]]) -> None:
    lines = [".subckt probe " + " ".join(LVS_PORTS)]
    for k, (dev, (w, l)) in enumerate(sizes.items()):
        rail = "VGND" if dev.startswith("n") else "VPWR"
        lines.append(f"X{k} Y A {rail} {rail} sky130_fd_pr__{dev} w={w:.12g} l={l:.12g}")
    path.write_text("\n".join(lines + [".ends", ""]))


def _lvs_wl(x: float, side: str) -> list[bool]:
    """For each of the library's devices: the layout's and the schematic's W (or L) differ by x relative to their
    mean (netgen's measure), the schematic's the larger or the smaller; every other device equal."""
    key, larger = side.split()[0], "larger" in side
    devices = sorted({b[t] for b in BUILDS.values() for t in ("n", "p")})
    out = []
    with tempfile.TemporaryDirectory() as d:
        d = Path(d)
        for dev in devices:
            base = {k: (1.0, LVS_L) for k in devices}
            lo, hi = 1 - x / 2, 1 + x / 2
            sch_f, lay_f = (hi, lo) if larger else (lo, hi)
            w, l = base[dev]
            lay, sch = dict(base), dict(base)
            lay[dev] = (w * lay_f, l) if key == "W" else (w, l * lay_f)
            sch[dev] = (w * sch_f, l) if key == "W" else (w, l * sch_f)
            _lvs_netlist(d / "layout.spice", lay)
            _lvs_netlist(d / "schematic.spice", sch)
            work = d / dev
            work.mkdir()
            out.append(lvs.lvs(d / "layout.spice", d / "schematic.spice", "probe", work, ports=LVS_PORTS).match)
    return out


# ----------------------------------------------------------------------------------- the map, CI, inputs
def _ci_minutes(x: float, side: str) -> bool:
    return brief.ci_time(x * 60)[0]


def _core_set(x: float, side: str) -> bool:
    pr = brief.Project(Path("."), {}, [f"c{i}" for i in range(int(x))], None)
    return brief.PROBES["core-set-size"](pr)[0]


def _name_max(x: float, side: str) -> bool:
    return names.name_problem("a" * int(x)) is None


def _sites_max(x: float, side: str) -> bool:
    try:
        stick_parse._sites("probe.stick", 1, [(1, "sites"), (7, str(int(x)))])
    except StickError:
        return False
    return True


PROBES = {
    "static_within": _static_within,
    "function_high": _function_high,
    "function_low": _function_low,
    "rise_fall_ratio_inverters": _rise_fall("inv_4", "inv_16"),
    "rise_fall_ratio_clkbuf_16": _rise_fall("clkbuf_16"),
    "tie_level_within": _tie_level,
    "decap_within": _decap,
    "supply_current_max": _supply_current,
    "energy_ratio_max": _energy_ratio,
    "junction_fraction": _junction_fraction,
    "junction_converge": _junction_converge,
    "junction_max_stretch": _junction_max_stretch,
    "tap_gap_max": _tap_gap,
    "drc_errors_max": _drc_errors,
    "route_violations_max": _route_violations,
    "sta_unannotated_max": _sta_unannotated,
    "lvs_wl_tolerance": _lvs_wl,
    "ci_minutes": _ci_minutes,
    "core_set_min": _core_set,
    "core_set_max": _core_set,
    "name_max": _name_max,
    "stick_sites_max": _sites_max,
}
