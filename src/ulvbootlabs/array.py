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


def lay_out(results, taps, order=None):
    """The array's cells (every result but the taps), their widths (the taps' too), the self-tapped ones, and the
    rows and placements of the order `order(n)` gives (default pair_sequence), cut into rows between taps."""
    cells = [r for r in results if r.cell != "tap"]
    names = [r.name for r in cells]
    width = {r.name: r.width for r in cells}
    build_of = {r.name: r.build for r in cells}
    seq = [names[i] for i in (order or pair_sequence)(len(names))]
    tapped = {r.name for r in cells if getattr(r, "self_tapped", False)}
    rows = rows_of(seq, width, tapped=tapped)
    pl, w, h = placements(rows, width, taps, build_of)
    width.update({t: tw for t, tw in taps.values()})
    return names, width, tapped, rows, pl, w, h


def write_placements(pl, path) -> None:
    path.write_text("".join(f"{n} {x:g} {y:g} {int(f)}\n" for n, x, y, f in pl))


def read_placements(path) -> list[tuple[str, float, float, bool]]:
    out = []
    for k, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        if len(f) != 4 or f[3] not in ("0", "1"):
            raise ValueError(f"{path}:{k}: not 'cell x y flipped': {line!r}")
        out.append((f[0], float(f[1]), float(f[2]), f[3] == "1"))
    return out


def _rows(placed) -> dict[float, list]:
    rows: dict[float, list] = {}
    for p in placed:
        rows.setdefault(round(p[2], 3), []).append(p)
    for cs in rows.values():
        cs.sort(key=lambda p: p[1])
    return dict(sorted(rows.items()))


def abutted_pairs(placed, width: dict[str, float], taps: set[str]) -> set[tuple[str, str]]:
    """The ordered pairs (left, right) of cells that stand abutted in the placements: in one row, the right one's
    left edge at the left one's right edge (to 0.001 um); taps left out."""
    pairs = set()
    for cs in _rows(placed).values():
        for (a, xa, *_), (b, xb, *_) in zip(cs, cs[1:]):
            if a not in taps and b not in taps and abs(xa + width[a] - xb) < 1e-3:
                pairs.add((a, b))
    return pairs


def tap_gaps(placed, width: dict[str, float], taps: set[str], self_tapped: set[str]) -> list[str]:
    """Problems with the taps of each row of placements (cell, x, y, ...): a run of cells between two taps (or a
    self-tapped cell's end) wider than the derived gap, or a row that does not start and end with a tap."""
    gap, problems = max_gap(), []
    for y, cs in _rows(placed).items():
        if cs[0][0] not in taps or cs[-1][0] not in taps:
            problems.append(f"row y={y:g}: row ends not both taps ({cs[0][0]}, {cs[-1][0]})")
        start = None  # right edge of the last tap
        for name, x, *_ in cs:
            if name in taps or name in self_tapped:
                if start is not None and x - start > gap + 1e-6:
                    problems.append(f"row y={y:g}: {x - start:.2f} um between taps at x={start:g} (max {gap})")
                start = round(x + width[name], 3)
    return problems


def flip_problems(placed) -> list[str]:
    """Rows that do not stack on the row pitch from y=0 flipped in pairs (row k mirrored about x when k is odd), so
    that each pair of rows shares a rail."""
    H, problems = row().height, []
    for k, (y, cs) in enumerate(_rows(placed).items()):
        if abs(y - k * H) > 1e-3:
            problems.append(f"row {k} at y={y:g}, not {k * H:g}")
        wrong = sorted({p[0] for p in cs if bool(p[3]) != (k % 2 == 1)})
        if wrong:
            problems.append(f"row {k} (y={y:g}): {', '.join(wrong)} {'not ' if k % 2 else ''}flipped")
    return problems


def survey(placed, names: list[str], width: dict[str, float], taps: set[str], tapped: set[str]) -> tuple[bool, str]:
    """Judge the placements against what the array claims: every ordered pair of the cells (itself included)
    abutted, taps at both ends of every row and never further apart than the derived gap, rows flipped in pairs.
    Returns (ok, text); the text counts the distinct ordered pairs that stand abutted and names what is missing."""
    pairs = abutted_pairs(placed, width, taps) & {(a, b) for a in names for b in names}
    missing = [(a, b) for a in sorted(names) for b in sorted(names) if (a, b) not in pairs]
    problems = tap_gaps(placed, width, taps, tapped) + flip_problems(placed)
    text = f"{len(names)} cells, {len(pairs)} of {len(names) ** 2} ordered pairs abutted"
    if missing:
        shown = ", ".join(f"{a} followed by {b}" for a, b in missing[:3])
        text += f" ({len(missing)} never abutted: {shown}{', ...' if len(missing) > 3 else ''})"
    if problems:
        text += f"; {len(problems)} row problems: {'; '.join(problems[:3])}{'; ...' if len(problems) > 3 else ''}"
    return bool(names) and not missing and not problems, text


def check(results, taps, base=BUILD, order=None) -> tuple[str, bool, str]:
    missing = [r.name for r in results if r.cell != "tap" and not r.steps.get("layout", (False,))[0]]
    if missing:
        return ("abutment array", False, f"cells with no layout: {', '.join(missing)}")
    names, width, tapped, rows, pl, w, h = lay_out(results, taps, order)
    work = base / "work" / TOP
    work.mkdir(parents=True, exist_ok=True)
    spec = work / "placements.txt"
    write_placements(pl, spec)
    # judged on the placements as written, the ones Magic and KLayout are given below
    pl = read_placements(spec)
    ok, text = survey(pl, names, width, {t for t, _ in taps.values()}, tapped)
    mag, gds = base / "mag", base / "gds" / f"{TOP}.gds"
    fresh(mag, TOP)
    magic(drc.place_script(TOP, pl, w, h, gds), mag, f"wrap_{TOP}")
    m = drc.magic_drc(TOP, mag, parts=[p[0] for p in pl])
    k = drc.klayout_drc(gds, TOP, work)
    # the same array merged by KLayout from each cell's own GDS: Magic's writer fills implant seams in the
    # parent cell, a block's stream-out does not
    km = drc.klayout_drc(merge_file(spec, base, work), f"{TOP}_merged", work)
    text = (f"{text}, {len(rows)} rows (flipped in pairs); "
            f"{m.summary()}; {k.summary()}; merged outside Magic: {km.summary()}")
    return ("abutment array", ok and m.clean and k.clean and km.clean, text)


def merged(pl, base, work) -> "Path":
    """Write the placements as one GDS built by KLayout from the cells' own GDS files."""
    spec = work / "placements.txt"
    write_placements(pl, spec)
    return merge_file(spec, base, work)


def merge_file(spec, base, work) -> "Path":
    """One GDS built by KLayout from the cells' own GDS files at the placements written in spec."""
    out = (base / "gds" / f"{TOP}_merged.gds").resolve()
    out.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", str(TEMPLATES / "merge.py"), "-rd", f"top_name={TOP}_merged",
         "-rd", f"placements={spec.resolve()}", "-rd", f"gds_dir={(base / 'gds').resolve()}", "-rd", f"out={out}"],
        work, work / "merge.log")
    return out
