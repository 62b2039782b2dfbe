"""OpenSTA on the routed block with the project's Liberty, at each sign-off corner, with the parasitics OpenRCX
extracted from the routed block."""
from __future__ import annotations

import re
import time
from pathlib import Path

from ..tech import BUILDS, CORNERS
from ..verify.tools import run
from . import Spec, Stage
from .platform import Platform

DERATE = 1.0  # early and late timing derate at every corner: no on-chip-variation margin on the arrival times
UNANNOTATED_MAX = 0  # drivers OpenSTA may find without parasitics from the routed block's SPEF, at each corner


def smallest_transition(lib: Path) -> float:
    """The first input-transition index of the library's delay template (time unit of the Liberty)."""
    m = re.search(r"lu_table_template\s*\(\w+\)\s*\{.*?index_1\s*\(\"([^\"]+)\"\)", lib.read_text(), re.S)
    return float(m.group(1).split(",")[0])


def script(sp: Spec, pf: Platform, corner: str, out: Path) -> str:
    libs = pf.libs[corner]
    tcl = [f"read_liberty {p}" for p in libs]
    tcl += [f"read_verilog {out / f'{sp.design}.v'}", f"link_design {sp.design}",
            f"read_spef {out / f'{sp.design}.spef'}"]
    suffix = {b: info["lib"].split("_")[-1] for b, info in BUILDS.items()}  # fast / lean
    for b, lib in zip(BUILDS, libs):
        pins = [p for p in sp.pins["left"] if p.endswith("_" + suffix[b])]
        tcl.append(f"set_input_transition {smallest_transition(lib):g} [get_ports {{{' '.join(pins)}}}]")
    tcl += [f"set_timing_derate -early {DERATE:g}", f"set_timing_derate -late {DERATE:g}",
            f"set_load {sp.output_load_pf} [all_outputs]",
            'puts "ULVB_SECTION annotation"', "report_parasitic_annotation",
            'puts "ULVB_SECTION paths"',
            "report_checks -unconstrained -group_path_count 100 -endpoint_path_count 1 -fields {slew cap} -digits 4",
            'puts "ULVB_SECTION limits"', "report_check_types -max_slew -max_capacitance -max_fanout -violators",
            'puts "ULVB_SECTION end"', "exit"]
    return "\n".join(tcl) + "\n"


def parse(text: str) -> dict:
    arrivals = {ep: float(t) for ep, t in
                re.findall(r"Endpoint: (\S+) \(output port\).*?([-\d.eE+]+)\s+data arrival time", text, re.S)}
    annot = re.search(r"ULVB_SECTION annotation(.*?)ULVB_SECTION", text, re.S).group(1)
    unannotated = sum(int(n) for n in re.findall(r"Found (\d+) (?:partially )?unannotated drivers", annot))
    limits = re.search(r"ULVB_SECTION limits(.*?)ULVB_SECTION end", text, re.S).group(1)
    violators = [" ".join(l.split()[:3]) for l in limits.splitlines() if l.rstrip().endswith("(VIOLATED)")]
    problems = [l for l in text.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    return {"arrival": arrivals, "unannotated": unannotated, "limit_violations": violators, "problems": problems}


def timed_outputs(sp: Spec) -> list[str]:
    """Outputs with a path from an input (the tie cells' outputs are constants: no path)."""
    return [p for p in sp.pins["right"] if not re.search(r"_(hi|lo)_", p)]


def corner_ok(r: dict, want: list[str]) -> bool:
    """One corner's timing passes: an arrival at every output of `want`, at most UNANNOTATED_MAX unannotated
    drivers, and no Warning or Error line."""
    missing = [o for o in want if o not in r["arrival"]]
    return not missing and r["unannotated"] <= UNANNOTATED_MAX and not r["problems"]


def check(sp: Spec, pf: Platform, out: Path) -> Stage:
    st = Stage("timing (OpenSTA)")
    t0 = time.time()
    want = timed_outputs(sp)
    notes, ok = [], True
    for corner in CORNERS:
        tcl = out / f"sta_{corner}.tcl"
        tcl.write_text(script(sp, pf, corner, out))
        log = out / f"timing_{corner}.rpt"
        p = run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], out, log)
        r = parse(log.read_text()) if "ULVB_SECTION end" in log.read_text() else None
        if r is None or p.returncode != 0:
            ok = False
            notes.append(f"{corner}: sta did not finish (see {log})")
            continue
        st.data[corner] = r
        missing = [o for o in want if o not in r["arrival"]]
        ok = ok and corner_ok(r, want)
        worst = max(r["arrival"].values()) if r["arrival"] else float("nan")
        notes.append(f"{corner}: {len(r['arrival'])} outputs timed, slowest {worst:.4g} us; "
                     f"{r['unannotated']} unannotated; {len(r['limit_violations'])} slew/cap/fanout limit violations"
                     + (f"; no path to {', '.join(missing)}" if missing else "")
                     + (f"; {r['problems'][0]}" if r["problems"] else ""))
    st.ok, st.summary = ok, "; ".join(notes)
    st.seconds = round(time.time() - t0, 1)
    return st


def limits(timing: Stage) -> Stage:
    """The Liberty's max slew / capacitance / fanout limits on the routed block, at every corner: one check per
    corner (it ran) and one per violating pin, so unmet.toml can hold exactly the violations it knows."""
    st = Stage("timing limits (max slew/cap/fanout)")
    found = {k: timing.data[k]["limit_violations"] for k in CORNERS if k in timing.data}
    st.ok = len(found) == len(CORNERS) and not any(found.values())
    st.summary = "; ".join(f"{k}: " + (", ".join(f"{p} limit {lim} slew {v}" for p, lim, v in
                                                (x.split() for x in vs)) if vs else "none")
                           for k, vs in found.items())
    st.data = found
    for k in CORNERS:
        st.checks[f"timing limits {k}"] = (k in found, f"{len(found.get(k, []))} violations" if k in found
                                           else "OpenSTA gave no limit report")
        for x in found.get(k, []):
            pin, lim, v = x.split()
            st.checks[f"timing limit {k} {pin}"] = (False, f"{pin}: slew {v} over its limit {lim}")
    return st
