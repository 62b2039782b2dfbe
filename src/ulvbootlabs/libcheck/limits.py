"""Where the bench compares and how closely the Liberty must agree with it, each with its reason.

An entry agrees when |Liberty / bench - 1| <= TOL[entry], or when |Liberty - bench| is below the entry's absolute
floor (floor() below: only the energies and the leakage have one). The numbers were chosen from the measured
agreement of the bench with a Liberty written to the same conventions (reported in reports/liberty-check.md), and
each is far tighter than the factor of 2 (x2, x0.5) that a wrong unit, a wrong threshold or a missed edge makes.
"""
from __future__ import annotations

from ..tech import VDD

# The middle table point: slew index 2, load index 2 (pin capacitance is specified there).
MIDDLE = (2, 2)


def points(n_slew: int, n_load: int, shift: int = 0) -> tuple[tuple[int, int], ...]:
    """Table points compared, (slew index, load index), sorted: the middle (where the pin capacitance is read) and
    a diagonal, (k mod n_slew, (k + shift) mod n_load) for k up to the larger count, so every slew index (row) and
    every load index (column) of the table is compared: a row or a column simulated at another slew or load than
    its index says is caught on every cell. `shift` (`shift_of`): each cell of a Liberty has its diagonal at
    another offset, so with at least n_load cells with timing the Liberty's cells together compare every table
    position."""
    diag = {(k % n_slew, (k + shift) % n_load) for k in range(max(n_slew, n_load))}
    return tuple(sorted(diag | {MIDDLE}))


def shift_of(lib, name: str) -> int:
    """The diagonal's offset for cell `name` of Liberty `lib` (a libparse.Library): its rank among the Liberty's
    cells with a timing table, by name. The bench's jobs and the comparison both take it from the same Liberty."""
    return lib.timing_cells().index(name)


# Relative tolerances. Measured agreement with the Liberty of the characterizer written to these conventions
# (worst row over both builds, both corners and every compared point; reports/liberty-check.md lists every row):
# delays 0.58 % (sleep-lean boot_ee ss, point 0,1), transitions 2.1 % (sleep-lean clkbuf_16 ss, point 5,3), energy
# 1.6 % above its floor (sleep-lean clkbuf_16 ss fall), pin capacitance 0.08 % (fast boot_conv ss fall; the bench
# moves 0.004 % when its grid is halved), leakage 0.37 % at tt and within the floor at ss. Each tolerance sits above
# its worst agreement and far below the 50 % / 100 % of a factor of 2; at one of its compared points at least, every
# cell's rise and fall differ by far more than the delay and transition tolerances (delays by 22 % or more, fast
# boot_ee ss; transitions by 29 % or more, fast buf_8 tt), so a rise/fall swap is caught on every cell, and the
# tolerances stay below the two input histories' difference wherever it is more than twice theirs (26 % on a
# sleep-lean boot_conv ss transition), so a table of one history is caught (tests/test_liberty_check.py).
TOL = {
    "cell_rise": 0.02, "cell_fall": 0.02,
    "rise_transition": 0.04, "fall_transition": 0.04,
    "rise_power": 0.05, "fall_power": 0.05,
    "rise_capacitance": 0.06, "fall_capacitance": 0.06, "capacitance": 0.06,
    "leakage_power": 0.05, "cell_leakage_power": 0.05,
    # Limit: worst output transition at (max_transition, max_capacitance) against max_transition; the
    # transition at a max_capacitance between two simulated loads is interpolated linearly.
    "limit": 0.05,
}

# A steady current read from a transient jitters by ~5e-17 A from one time point to the next (ngspice-45, these
# models, at any abstol the runs pass with); the benches average it, not away. Energy: the bench's own energies
# at sleep-lean ss (5 s phases) moved by up to 5.3e-17 J (2.4e-17 A over a phase) when its grid was halved, so an
# energy agrees within ENERGY_CURRENT x VDD x phase. Leakage: the worst agreement at sleep-lean ss, where both
# values are ~1e-4 pW, was 4.0e-5 pW (8.9e-17 A), so a leakage agrees within LEAK_CURRENT x VDD.
ENERGY_CURRENT = 5e-17  # A
LEAK_CURRENT = 2e-16    # A


def floor(entry: str, phase: float) -> float:
    """Absolute agreement floor (SI) of an entry measured with phases of `phase` s; none but energy and leakage."""
    if entry in ("rise_power", "fall_power"):
        return ENERGY_CURRENT * VDD * phase
    if entry in ("leakage_power", "cell_leakage_power"):
        return LEAK_CURRENT * VDD
    return 0.0


# A settled output level is within 10 % of VDD of its rail (timing_sense is read from the levels).
LEVEL = 0.1


# The groups of entries whose worst agreement the report states (reports/liberty-check.md, "Tolerances").
GROUPS = {"delays": ("cell_rise", "cell_fall"), "transitions": ("rise_transition", "fall_transition"),
          "energy": ("rise_power", "fall_power"),
          "capacitance": ("rise_capacitance", "fall_capacitance", "capacitance"),
          "leakage": ("leakage_power", "cell_leakage_power")}


def group_of(entry: str) -> str | None:
    return next((g for g, es in GROUPS.items() if entry in es), None)


def explained(measured: dict[str, str]) -> dict[str, tuple[str, str, str]]:
    """entry -> (relative tolerance, absolute floor, reason) for the report. measured: what this run measured,
    as printed: the worst agreement of each group of GROUPS (of leakage: at tt) and, as "delays split" and
    "transitions split", by how much each cell's rise and fall differ at one of its compared points at least."""
    out = {}
    for entry, tol in TOL.items():
        g = group_of(entry)
        worst = f"worst {measured[g]} %" if g else ""
        if g == "energy":
            fl = f"{ENERGY_CURRENT:g} A x VDD x phase"
            why = f"{worst}; floor: 2x the bench's own scatter of a steady current over a phase"
        elif g == "leakage":
            fl = f"{LEAK_CURRENT * VDD * 1e12:g} pW"
            why = f"{worst} at tt; floor: 2x the worst difference at sleep-lean ss (~1e-4 pW values)"
        elif g in ("delays", "transitions"):
            fl, why = "-", (f"{worst}; each cell's rise and fall differ by {measured[g + ' split']} % or more at a "
                            "compared point")
        elif g == "capacitance":
            fl, why = "-", f"{worst}; the bench's own value moves 0.004 % with a halved grid"
        else:
            fl, why = "-", "transitions at the limit load, interpolated between simulated loads"
        out[entry] = (f"{tol * 100:g} %", fl, why)
    return out
