"""Grade one submission for one lab: draw, DRC (Magic full + KLayout deck), extraction and netgen LVS against the
lab's Hdl21 netlist, then ngspice on the R+C extraction (ladder bench per corner, charge-conservation bench per
boosted side), in parallel worker processes with progress; then score against the rubric. Every file of a grade,
the met4 segment and the benches' model headers included, goes into the grade's own base folder. A tool past
its safety net raises SafetyNetTimeout out of grade(): the grade stops, no score is given."""
from __future__ import annotations

import hashlib
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from .. import BUILD
from ..verify.tools import SafetyNetTimeout
from . import leakage, tasks
from .boost import excursion, rail_of
from .labs import CHECKS, Item, Lab, Submission, lab, report, submission
from .ladder import STIM, expected, segment

EDGE_PHASE = {"rise": 2, "fall": 3}  # bench phase in which the input rises / falls
SIM_CHECKS = ("swing", "depth", "hold", "leakage")


def _us(t: float | None) -> str:
    return "n/a" if t is None else f"{t * 1e6:.4g} us"


def _fail_all(lb: Lab, checks, label: str, why: str) -> list[Item]:
    return [Item(c, label, False, why) for c in checks if c in lb.points]


def drc_verdict(lb: Lab, check: str, count: int, error: str = "") -> bool:
    """One DRC deck's mark: the tool ran (no error) and its error count meets the rubric's `<check>__errors`."""
    return not error and count >= 0 and lb.passes(f"{check}__errors", count)


def lvs_verdict(lb: Lab, match: bool) -> bool:
    """The LVS mark: netgen's match (lvs.LvsResult.match) as 1 / 0 against the rubric's `lvs__match`."""
    return lb.passes("lvs__match", 1 if match else 0)


def swing_items(lb: Lab, build: str, corner: str, b: dict, function: str) -> list[Item]:
    vdd, bad, dl = b["vdd"], [], []
    for n, lv in b["levels"].items():
        for p in (2, 3):
            v, want = lv.get(p), expected(function, STIM[p])
            edge = "rise" if STIM[p] else "fall"
            if v is None:
                bad.append(f"{n} seg, input {edge}: no far-end level")
            elif want and not lb.passes("swing__high", v / vdd):
                bad.append(f"{n} seg, input {edge}: far end {v:.3f} V at 95 % of the phase, want >= "
                           f"{lb.mark('swing__high')[0] * vdd:.3f} V")
            elif not want and not lb.passes("swing__low", v / vdd):
                bad.append(f"{n} seg, input {edge}: far end {v:.3f} V at 95 % of the phase, want <= "
                           f"{lb.mark('swing__low')[0] * vdd:.3f} V")
        d = b["delay"][n]
        dl.append(f"{n} seg rise {_us(d.get('rise'))} fall {_us(d.get('fall'))}")
    why = ("; ".join(bad) + " | " if bad else "full swing at the far end on both edges; ") + "delay " + ", ".join(dl)
    if b.get("note"):
        why += f" [{b['note']}]"
    return [Item("swing", f"{build} {corner}", not bad, why)]


def depth_verdict(lb: Lab, probe: str, peak: float | None, rail: float, e: dict) -> tuple[bool, str, dict]:
    """The statement's depth mark on one boosted side: the excursion beyond the rail against the charge-sharing
    value VDD*Cb/(Cb+Cpar) of the extraction (e: grader/boost.Expected as a dict), within the rubric's
    `depth__error` either way. The charge-conservation level is printed beside it (why the two differ)."""
    xt = e["textbook"]
    data = {"peak": peak, "rail": rail, "textbook": xt, "cb": e["cb_eff"], "cpar": e["cpar"], "balance": e["v"]}
    caps = f"Cb {e['cb_eff'] * 1e15:.1f} fF, Cpar {e['cpar'] * 1e15:.1f} fF"
    balance = (f"charge conservation over the group from its precharges gives {e['v'] * 1000:.1f} mV "
               f"({excursion(e['v'], rail) * 1000:.1f} mV beyond the rail)")
    if peak is None:
        return False, f"no value of {probe} in the bench", data
    if xt <= 0:
        return False, f"VDD*Cb/(Cb+Cpar) gives no boost of {probe} ({caps})", data
    xm = excursion(peak, rail)
    err = abs(xm - xt) / xt
    data.update(excursion=xm, error=err)
    mark = lb.mark("depth__error")[0]
    return lb.passes("depth__error", err), (
        f"{probe} reaches {peak * 1000:.1f} mV ({xm * 1000:.1f} mV beyond the rail) against VDD*Cb/(Cb+Cpar) = "
        f"{xt * 1000:.1f} mV ({caps}): {xm / xt:.0%} of it, {err:.1%} off (mark {mark:.0%}); {balance}"), data


def hold_verdict(lb: Lab, probe: str, peak: float | None, held: float | None, rail: float,
                 th: float | None) -> tuple[bool, str]:
    """The hold mark on one boosted side: the excursion beyond the rail left at the bench's hold time (`held`) over
    the one at the peak, against the rubric's `hold__retained`. No boost at all (nothing beyond the rail) fails."""
    if peak is None or held is None or excursion(peak, rail) <= 0:
        return False, f"no boosted level of {probe} to hold"
    kept = excursion(held, rail) / excursion(peak, rail)
    return lb.passes("hold__retained", kept), (
        f"{probe}: {peak * 1000:.1f} mV at its peak, {held * 1000:.1f} mV {_us(th)} after the edge: "
        f"{kept:.0%} of the boost kept (mark {lb.mark('hold__retained')[0]:.0%})")


def boost_items(lb: Lab, build: str, corner: str, b: dict | None, exp: dict, scored: bool) -> tuple[list, list]:
    """depth and hold of each boosted side; returns (items, info lines)."""
    items, info = [], []
    label = f"{build} {corner}"
    for side, spec in lb.boost.items():
        probe, rail = spec["probe"], rail_of(spec)
        p = EDGE_PHASE[spec["edge"]]
        e = exp.get(side)
        if b is None or e is None or isinstance(e, str):
            why = e if isinstance(e, str) else "no bench result (see above)"
            if scored:
                items += [Item("depth", f"{label} {side}", False, why), Item("hold", f"{label} {side}", False, why)]
            continue
        pr = b["probes"].get(probe) or {}
        peak = pr.get(f"min{p}") if rail == 0.0 else pr.get(f"max{p}")
        held = pr.get(f"hold{p}")
        d_ok, d_why, d_data = depth_verdict(lb, probe, peak, rail, e)
        h_ok, h_why = hold_verdict(lb, probe, peak, held, rail, b.get("t_hold"))
        if scored:
            items += [Item("depth", f"{label} {side}", d_ok, d_why, d_data),
                      Item("hold", f"{label} {side}", h_ok, h_why)]
        else:
            info += [f"depth [{label} {side}] {d_why}", f"hold [{label} {side}] {h_why}"]
    return items, info


def grade(lab_key: str, folder: Path, jobs: int = 2, builds: list[str] | None = None, base: Path | None = None,
          log=print) -> tuple[str, list[Item], Lab, Submission]:
    t0 = time.time()
    lb = lab(lab_key)
    sub = submission(folder, lb)
    builds = builds or lb.bench["builds"]

    def say(msg: str) -> None:
        log(f"[{time.time() - t0:5.0f} s] {msg}")

    items: list[Item] = []
    info: list[str] = []
    if not sub.usable:
        why = "not graded: the submission's files are not usable (see FAIL above)"
        items = _fail_all(lb, CHECKS, "all", why)
        return report(lb, sub, items, info, time.time() - t0), items, lb, sub
    tag = hashlib.sha256(str(sub.folder.resolve()).encode()).hexdigest()[:8]
    base = Path(base or BUILD / "grade" / lab_key / f"{sub.name}-{tag}")
    seg = None
    try:
        seg = segment(base / "wire")
        say(f"RC ladder segment: {seg.describe()}")
        info.append(f"RC ladder: {', '.join(str(n) for n in lb.bench['segments'])} segments, each {seg.describe()}")
    except SafetyNetTimeout:
        raise
    except Exception as e:  # noqa: BLE001
        say(f"the met4 segment could not be drawn or extracted: {e}")
    function = sub.schematic.function[sub.schematic.outputs[0]]
    high_on_rise = bool(expected(function, 1))
    sim_corners = sorted({c for k in SIM_CHECKS for c in lb.corners(k)} | set(lb.corners("report")),
                         key=["tt", "ss"].index)
    boost_corners = [c for c in sim_corners if lb.boost and c in lb.corners("depth")]
    probes = {s["probe"] for s in lb.boost.values()}
    wanted = sorted({n for s in lb.boost.values() for n in list(s["group"]) + list(s["kick"])} | probes)
    benches: dict = {}
    expect: dict = {}
    with ProcessPoolExecutor(jobs) as ex:
        todo = {ex.submit(tasks.draw, sub.cell, b, base): ("draw", b) for b in builds}
        while todo:
            done, _ = wait(todo, return_when=FIRST_COMPLETED)
            for fut in done:
                kind, b, *rest = todo.pop(fut)
                try:
                    out = fut.result()
                except SafetyNetTimeout:  # a hang: stop the grade (queued tasks are dropped), no score
                    ex.shutdown(wait=False, cancel_futures=True)
                    raise
                except Exception as e:  # noqa: BLE001 - a worker that died
                    out = tasks.Out(False, f"worker failed: {type(e).__name__}: {e}")
                if kind == "draw":
                    say(f"{b}: layout {out.msg}")
                    if not out.ok:
                        items += _fail_all(lb, CHECKS, b, f"no layout: {out.msg}")
                        continue
                    todo[ex.submit(tasks.drc, sub.cell, b, base, out.data["width"], out.data["tap"])] = ("drc", b)
                    todo[ex.submit(tasks.extract, sub.cell, sub.schematic, b, base, wanted, sub.part)] = ("ext", b)
                elif kind == "drc":
                    steps = out.data if out.ok else {}
                    for c, step in (("drc_magic", "magic_drc"), ("drc_klayout", "klayout_drc")):
                        r = steps.get(step)
                        if r is None:
                            items.append(Item(c, b, False, out.msg or "DRC did not run"))
                        else:
                            items.append(Item(c, b, drc_verdict(lb, c, r["count"], r["error"]), r["summary"]))
                    say(f"{b}: DRC " + "; ".join(v["summary"] for v in steps.values()) if steps
                        else f"{b}: DRC {out.msg}")
                elif kind == "ext":
                    if not out.ok:
                        items += _fail_all(lb, ("lvs",) + SIM_CHECKS, b, f"extraction failed: {out.msg}")
                        say(f"{b}: extraction failed: {out.msg}")
                        continue
                    match, why = out.data["lvs"]
                    items.append(Item("lvs", b, lvs_verdict(lb, match), f"{why} (schematic: {out.data['writer']} "
                                                                        f"from cells/{sub.part}/cell.toml)"))
                    say(f"{b}: LVS {why}")
                    rc = out.data["rc"]
                    if not rc or seg is None:
                        why = "no R+C extraction" if not rc else "no RC ladder segment"
                        items += _fail_all(lb, SIM_CHECKS, b, why)
                        continue
                    nodes = out.data.get("nodes")
                    if lb.boost and not nodes:
                        for c in boost_corners:
                            for side in lb.boost:
                                expect[(b, c, side)] = out.data.get("nodes_error", "boosted nodes not found")
                    work = base / "grader" / sub.cell.full_name(b)
                    pr = {s["probe"]: nodes[s["probe"]] for s in lb.boost.values()} if nodes else {}
                    for c in sim_corners:
                        th = lb.bench.get("hold_time", {}).get(c)
                        todo[ex.submit(tasks.bench, rc, sub.cell.full_name(b), function, c, work,
                                       lb.bench["segments"], seg, pr, th)] = ("bench", b, c)
                    for c in boost_corners if nodes else []:
                        for side, spec in lb.boost.items():
                            todo[ex.submit(tasks.charge, rc, sub.cell.full_name(b), nodes, spec, side, c, work,
                                           high_on_rise)] = ("charge", b, c, side)
                elif kind == "bench":
                    benches[(b, rest[0])] = out
                    say(f"{b}: bench {rest[0]} " + ("done" if out.ok else out.msg))
                elif kind == "charge":
                    expect[(b, *rest)] = out.data if out.ok else out.msg
                    say(f"{b}: charge balance {rest[0]} {out.msg}")
    for b in builds:
        for c in sim_corners:
            out = benches.get((b, c))
            if out is None:
                continue
            if not out.ok:
                for chk in SIM_CHECKS:
                    if c in lb.corners(chk) and chk in lb.points and (chk not in ("depth", "hold") or lb.boost):
                        items.append(Item(chk, f"{b} {c}", False, f"ngspice bench: {out.msg}"))
                continue
            if c in lb.corners("swing"):
                items += swing_items(lb, b, c, out.data, function)
            if lb.boost and c in boost_corners:
                exp = {s: expect.get((b, c, s), "no charge-balance result") for s in lb.boost}
                its, inf = boost_items(lb, b, c, out.data, exp, c in lb.corners("depth"))
                items += its
                info += inf
            its, inf = leakage.items(lb, b, c, out.data, c in lb.corners("leakage"))
            items += its
            info += inf
    return report(lb, sub, items, info, time.time() - t0), items, lb, sub
