"""The row template and rule values, read from tech/row.toml (the one place they are written)."""
from __future__ import annotations

import math
import os
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import ROOT

GRID = 0.005  # manufacturing grid, um

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
NETGEN_SETUP = PDK / "libs.tech/netgen/sky130A_setup.tcl"
KLAYOUT_DRC = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
SPICE_LIB = PDK / "libs.tech/combined/sky130.lib.spice"
KIT_GDS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# Builds: library name and the kit device each stick-diagram gate becomes, per region.
BUILDS = {
    "sleep-lean": {"lib": "ulvb_lean", "n": "nfet_01v8", "p": "pfet_01v8_hvt"},
    "fast": {"lib": "ulvb_fast", "n": "nfet_01v8_lvt", "p": "pfet_01v8"},
}

# Corners signed off at 0.45 V. Near threshold the cold corner is the slow one (see README).
CORNERS = {"tt": ("tt", 25.0), "ss": ("ss", -40.0)}
VDD = 0.45
# Liberty (characterize.py, and the independent bench libcheck/ that checks it). A bootstrapped driver's boosted
# nodes leak while its input holds a level, so its next edge depends on how long that level was held (between the
# two holds below, by up to 26 % on a transition at the bench's points: reports/liberty-check.md, "Input history").
# A table has one value per point; each entry is the larger of two input histories, every level held LIB_HOLD (the
# longest the library covers: the static check's hold, below) and every level held LIB_WINDOW (the shortest), and
# tests/test_cases.py (case c-hold-history) re-simulates every driver after holds between them. LIB_WINDOW is also
# the window after each edge start over which its output and energy are read: long enough for the slowest edge at
# the largest load (sleep-lean boot_ee at ss -40 C rises 10-90 % into 320 fF in ~3 s) and for a driver's precharge
# to finish. Shorter holds are not covered.
LIB_WINDOW = {("fast", "tt"): 1e-3, ("sleep-lean", "tt"): 1e-3, ("fast", "ss"): 1.0, ("sleep-lean", "ss"): 5.0}
# Every corner any check simulates: the signed-off two, and ff at the hot end (where junctions leak most).
ALL_CORNERS = {**CORNERS, "ff": ("ff", 100.0)}

# Static state (verify/static.py): the cases every cell with a function is checked at, the time each input
# state is held after its edge, the edges before it, and how close to its rail the output must stay.
STATIC_CASES = (("tt", 0.30), ("tt", 0.45), ("tt", 0.50), ("ss", 0.30), ("ss", 0.45), ("ff", 0.45))
# Held 1 s at tt. At ss -40 C the kit's off-state drain currents at 0.45 V (channel, junction and gate together,
# 1 x 0.15 um, Vgs = 0) are 1.1x (pfet_01v8_hvt) to 700x (pfet_01v8) below tt's, so a held node leaks in 1000 s
# what it leaks in 1.4 s or more at tt; at ff 100 C they are above tt's, and 1 s is kept. tests/test_static.py
# measures the ratios (verify/static.needed_holds) and checks these holds against them.
STATIC_HOLD = {"tt": 1.0, "ss": 1000.0, "ff": 1.0}
LIB_HOLD = {key: STATIC_HOLD[key[1]] for key in LIB_WINDOW}  # the Liberty covers every hold the static check signs
# s per preamble edge; every edge must complete (verify/static.hold checks it): at ss -40 C 0.30 V the sleep-lean
# drivers need 10 s (boot_conv) and 36 s (boot_ee) to fall to 10 % of VDD, so 2 s left their A=1 hold continuing
# the DC point's output (found by the independent bench, libcheck/static_hold.py).
STATIC_PREAMBLE_PHASE = {"tt": 0.1, "ss": 200.0, "ff": 0.01}
STATIC_WITHIN = 0.10  # outputs within 10 % of VDD of their rail

# Energy per cycle of the bootstrapped drivers (grader/energy.py): into ENERGY_SEGS segments of the lab's met4
# ladder at tt 0.45 V, at most ENERGY_RATIO_LIMIT x the kit's sky130_fd_sc_hd__inv_16 in the same run.
ENERGY_SEGS = 4
ENERGY_RATIO_LIMIT = 1.5


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    rule_id: str


@lru_cache
def _raw() -> dict:
    return tomllib.loads((ROOT / "tech/row.toml").read_text())


def rule(name: str) -> float:
    return _raw()["rules"][name][0]


def rules() -> list[Rule]:
    return [Rule(k, v[0], v[1]) for k, v in _raw()["rules"].items()]


@dataclass(frozen=True)
class Row:
    site: str
    site_width: float
    tracks: int
    track_pitch: float
    rail_width: float
    li_rail_width: float
    nwell_y: float
    nwell_overhang: float
    col_pitch: float
    row_pitch: float

    @property
    def height(self) -> float:
        return round(self.tracks * self.track_pitch, 3)

    @property
    def nwell_row(self) -> int:
        """First stick row inside the nwell."""
        return round(self.nwell_y / self.row_pitch)


@lru_cache
def row() -> Row:
    r = _raw()
    return Row(**r["row"], col_pitch=r["stick"]["col_pitch"], row_pitch=r["stick"]["row_pitch"])


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


@dataclass(frozen=True)
class TapPlan:
    lu_distance: float
    margin: float
    tap_width: float
    max_gap: float  # longest run of cells allowed between two tap cells, whole sites
    tap_pitch: float  # distance between tap cell origins in a row (OpenROAD tapcell -distance)

    def report(self) -> str:
        return "\n".join([
            "# Tap distance derivation",
            "",
            f"- Kit rule LU.2/LU.3: every diffusion within {self.lu_distance} um of a tap contact.",
            f"- Margin for the tap contact's offset inside its cell and Magic's stepped reach: {self.margin} um.",
            f"- A cell between two taps is at most half the gap from the nearer one, so "
            f"gap <= 2 x ({self.lu_distance} - {self.margin}) - tap width {self.tap_width}"
            f" = {2 * (self.lu_distance - self.margin) - self.tap_width:.3f} um,"
            f" rounded down to whole sites: {self.max_gap} um.",
            f"- Tap pitch (origin to origin): {self.tap_pitch} um.",
            "",
        ])


def tap_plan(tap_sites: int = 1) -> TapPlan:
    r = row()
    lu = rule("latchup_distance")
    margin = _raw()["taps"]["margin"]
    tap_w = tap_sites * r.site_width
    gap = 2 * (lu - margin) - tap_w
    gap_sites = math.floor(gap / r.site_width + 1e-9)
    max_gap = round(gap_sites * r.site_width, 3)
    return TapPlan(lu, margin, round(tap_w, 3), max_gap, round(max_gap + tap_w, 3))
