"""A routed block of the library: platform (ORFS style), place and route (OpenROAD), timing (OpenSTA) and sign-off
of the merged GDS (Magic and KLayout DRC, Magic extraction + netgen LVS).

One module per stage: `platform` writes the platform into build/block/platform, `route` places and routes,
`sta` times the routed block, `signoff` merges, checks and pictures the GDS, `run` strings them together.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, ROOT

BLOCK = BUILD / "block"
CASES = ROOT / "tests" / "cases"
SPEC = CASES / "ulvb_block.toml"


@dataclass(frozen=True)
class Spec:
    design: str
    verilog: Path
    rows: int
    core_sites: int
    margin_x: float
    margin_y: float
    density: float
    seed: int
    pins: dict
    decap_target_ff: float
    fixed_left: dict
    output_load_pf: float


def spec(path: Path = SPEC) -> Spec:
    d = tomllib.loads(path.read_text())
    b = d["block"]
    return Spec(design=b["design"], verilog=(path.parent / b["verilog"]).resolve(), rows=b["rows"],
                core_sites=b["core_sites"], margin_x=b["margin_x"], margin_y=b["margin_y"], density=b["density"],
                seed=b["seed"], pins=d["pins"], decap_target_ff=d["decap"]["target_ff"],
                fixed_left=d["place"]["fixed_left"],
                output_load_pf=d["sta"]["output_load_pf"])


@dataclass
class Stage:
    """One stage's outcome: ok, a one-line summary, wall time, and named numbers for the report and tests."""
    name: str
    ok: bool = False
    summary: str = ""
    seconds: float = 0.0
    data: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)  # check name -> (ok, text), where a stage has several (else its ok)
