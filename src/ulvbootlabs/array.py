"""Abutment array: every cell abutted to every other (both orders, itself included), rows flipped in pairs
so they share rails, taps at both ends of every row and never further apart than the derived tap gap."""
from __future__ import annotations

from . import BUILD
from .cells import CELLS
from .stick import parse
from .tech import TapPlan, row, tap_plan
from .verify import drc
from .verify.tools import TEMPLATES, fresh, magic, run

TOP = "ulvb_abutment_array"


def plan() -> TapPlan:
    """The tap plan for the library's own tap cell."""
    st = parse(CELLS / "tap" / "tap.stick")
    return tap_plan(max(st.sites_by.values()))


def max_gap() -> float:
    """The widest run of cells (um) allowed between two taps of the library (or a self-tapped cell's ends)."""
    return plan().max_gap


def pair_sequence(n: int) -> list[int]:
    """An Eulerian circuit of the complete digraph with loops: every ordered pair (a, b) is adjacent once."""
    if n == 0:
        return []
    out_edges = {a: list(range(n)) for a in range(n)}
    stack, seq = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def rows_of(seq: list[str], width: dict[str, float], gap: float | None = None,
            tapped: set[str] = frozenset()) -> list[list[str]]:
    """Cut the sequence into rows in which no run of cells between two taps is wider than gap (default
    max_gap(); a self-tapped cell counts as a tap at each of its ends); each row repeats the last cell of the row
    before, so every adjacent pair of the sequence stands abutted in some row."""
    gap = max_gap() if gap is None else gap
    rows, cur, w = [], [], 0.0

    def run_after(name: str) -> float:
        return 0.0 if name in tapped else width[name]

    for name in seq:
        add = 0.0 if name in tapped else width[name]
        if cur and w + add > gap:
            rows.append(cur)
            cur, w = [cur[-1]], run_after(cur[-1])
        cur.append(name)
        w = 0.0 if name in tapped else w + add
    if len(cur) > 1 or not rows:
        rows.append(cur)
    return rows


def placements(rows: list[list[str]], width: dict[str, float], taps: dict[str, tuple[str, float]],
               build_of: dict[str, str]):
    H = row().height
    out, maxw = [], 0.0
    for k, names in enumerate(rows):
        y, flip = k * H, k % 2 == 1
        tap, tw = taps[build_of[names[0]]]
        x = 0.0
        for name in [tap, *names, tap]:
            out.append((name, round(x, 3), y, flip))
            x += tw if name == tap else width[name]
        maxw = max(maxw, x)
    return out, maxw, len(rows) * H


def check(results, taps, base=BUILD) -> tuple[str, bool, str]:
    ok_cells = [r for r in results if r.steps.get("layout", (False,))[0] and r.cell != "tap"]
    missing = [r.name for r in results if r.cell != "tap" and not r.steps.get("layout", (False,))[0]]
    if missing:
        return ("abutment array", False, f"cells with no layout: {', '.join(missing)}")
    names = [r.name for r in ok_cells]
    width = {r.name: r.width for r in ok_cells}
    build_of = {r.name: r.build for r in ok_cells}
    seq = [names[i] for i in pair_sequence(len(names))]
    tapped = {r.name for r in ok_cells if getattr(r, "self_tapped", False)}
    rows = rows_of(seq, width, tapped=tapped)
    pl, w, h = placements(rows, width, taps, build_of)
    mag, gds = base / "mag", base / "gds" / f"{TOP}.gds"
    fresh(mag, TOP)
    magic(drc.place_script(TOP, pl, w, h, gds), mag, f"wrap_{TOP}")
    work = base / "work" / TOP
    work.mkdir(parents=True, exist_ok=True)
    m = drc.magic_drc(TOP, mag)
    k = drc.klayout_drc(gds, TOP, work)
    # the same array merged by KLayout from each cell's own GDS: Magic's writer fills implant seams in the
    # parent cell, a block's stream-out does not
    km = drc.klayout_drc(merged(pl, base, work), f"{TOP}_merged", work)
    pairs = len(seq) - 1
    text = (f"{len(names)} cells, {pairs} abutted pairs, {len(rows)} rows (flipped in pairs); "
            f"{m.summary()}; {k.summary()}; merged outside Magic: {km.summary()}")
    return ("abutment array", m.clean and k.clean and km.clean and pairs == len(names) ** 2, text)


def merged(pl, base, work) -> "Path":
    """Write the placements as one GDS built by KLayout from the cells' own GDS files."""
    spec = work / "placements.txt"
    spec.write_text("".join(f"{n} {x:g} {y:g} {int(f)}\n" for n, x, y, f in pl))
    out = (base / "gds" / f"{TOP}_merged.gds").resolve()
    out.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", str(TEMPLATES / "merge.py"), "-rd", f"top_name={TOP}_merged",
         "-rd", f"placements={spec.resolve()}", "-rd", f"gds_dir={(base / 'gds').resolve()}", "-rd", f"out={out}"],
        work, work / "merge.log")
    return out
