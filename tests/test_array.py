"""The abutment array's check judges the placements it hands to Magic and KLayout, not the order it meant to lay:
every ordered pair of the library's non-tap cells (each cell next to itself included) must stand abutted in one
row, every row must start and end with a tap with no run between taps wider than the derived gap, and rows must be
flipped in pairs. Here the run's placements are counted by a parser of the test's own, and the check is fed planted
faults: an order that misses pairs (one pair short, a round robin), rows cut without repeating the last cell, a cell
moved off its neighbour's edge, a row left unflipped and a row without its end tap."""
import re

import pytest

from ulvbootlabs import ROOT, BUILD, array, unmet
from ulvbootlabs.cells import library
from ulvbootlabs.flow import Result
from ulvbootlabs.tech import BUILDS

PLACED = BUILD / "work" / array.TOP / "placements.txt"


def lef_width(lib: str, cell: str) -> float:
    text = (ROOT / "views" / lib / "lef" / f"{lib}__{cell}.lef").read_text()
    return float(re.search(r"^\s*SIZE ([\d.]+) BY", text, re.M).group(1))


def results() -> tuple[list[Result], dict[str, tuple[str, float]]]:
    """The library's cells as the build stage hands them to the array (laid out, widths of the committed LEF)."""
    res = [Result(c.name, b, c.full_name(b), lef_width(BUILDS[b]["lib"], c.name), c.self_tapped,
                  {"layout": (True, "")}) for b in BUILDS for c in library()]
    res.sort(key=lambda r: (r.build, r.cell))
    taps = {b: (f"{BUILDS[b]['lib']}__tap", lef_width(BUILDS[b]["lib"], "tap")) for b in BUILDS}
    return res, taps


def judged(order=None, edit=None):
    res, taps = results()
    names, width, tapped, _, pl, _, _ = array.lay_out(res, taps, order)
    pl = edit(pl) if edit else pl
    return array.survey(pl, names, width, {t for t, _ in taps.values()}, tapped), names


def count_pairs(lines: list[str]) -> set[tuple[str, str]]:
    """The test's own count: cells left and right of each other in one row, touching, taps left out."""
    res, taps = results()
    width = {r.name: r.width for r in res} | {t: w for t, w in taps.values()}
    rows: dict[str, list[tuple[float, str]]] = {}
    for line in lines:
        name, x, y, _ = line.split()
        rows.setdefault(y, []).append((float(x), name))
    pairs = set()
    for cs in rows.values():
        cs.sort()
        for (xa, a), (xb, b) in zip(cs, cs[1:]):
            if not a.endswith("__tap") and not b.endswith("__tap") and abs(xa + width[a] - xb) < 1e-3:
                pairs.add((a, b))
    return pairs


def test_the_runs_array_abuts_every_ordered_pair():
    """The placements the main job's array was checked on hold all 26 x 26 ordered pairs, counted here; the
    build record states that count and passed."""
    assert PLACED.is_file(), f"{PLACED} missing: run `make all` first (make test does)"
    names = sorted(r.name for r in results()[0] if r.cell != "tap")
    pairs = count_pairs(PLACED.read_text().splitlines())
    assert len(names) == 26 and pairs == {(a, b) for a in names for b in names}
    ok, text = unmet.load()["build"]["checks"]["build: library: abutment array"]
    assert ok and text.startswith("26 cells, 676 of 676 ordered pairs abutted, "), text


def test_the_arrays_order_abuts_every_pair_in_both_directions():
    (ok, text), names = judged()
    assert ok and text == f"{len(names)} cells, {len(names) ** 2} of {len(names) ** 2} ordered pairs abutted", text
    (ok, text), _ = judged(lambda n: array.pair_sequence(n)[::-1])  # the circuit backwards holds every pair too
    assert ok, text


@pytest.mark.parametrize("cut", ["last", "first"])
def test_one_pair_short_fails_naming_it(cut):
    """The circuit less its last (or first) cell lacks one ordered pair; the check names exactly that pair."""
    res, _ = results()
    names = [r.name for r in res if r.cell != "tap"]
    full = array.pair_sequence(len(names))
    seq = full[:-1] if cut == "last" else full[1:]
    lost = (names[full[-2]], names[full[-1]]) if cut == "last" else (names[full[0]], names[full[1]])
    (ok, text), _ = judged(lambda n: seq)
    assert not ok and f"675 of 676 ordered pairs abutted (1 never abutted: {lost[0]} followed by {lost[1]})" in text


def test_a_round_robin_fails_naming_a_cell_next_to_itself():
    (ok, text), names = judged(lambda n: [k % n for k in range(n * n + 1)])
    assert not ok and "26 of 676 ordered pairs abutted (650 never abutted: " in text, text
    first = sorted(names)[0]
    assert f"{first} followed by {first}" in text


def test_rows_cut_without_repeating_the_last_cell_fail(monkeypatch):
    cut = array.rows_of

    def dropped(seq, width, gap=None, tapped=frozenset()):
        rows = cut(seq, width, gap, tapped)
        return [rows[0]] + [r[1:] for r in rows[1:]]

    monkeypatch.setattr(array, "rows_of", dropped)
    (ok, text), _ = judged()
    assert not ok and "never abutted" in text, text


def test_a_cell_moved_off_its_neighbours_edge_fails():
    def moved(pl):
        k = next(i for i, p in enumerate(pl) if i > 2 and not p[0].endswith("__tap")
                 and not pl[i - 1][0].endswith("__tap") and not pl[i + 1][0].endswith("__tap"))
        n, x, y, f = pl[k]
        return pl[:k] + [(n, round(x + 0.005, 3), y, f)] + pl[k + 1:]

    (ok, text), _ = judged(edit=moved)
    assert not ok and "674 of 676 ordered pairs abutted (2 never abutted" in text, text


def test_a_row_left_unflipped_fails():
    def unflipped(pl):
        y1 = sorted({p[2] for p in pl})[1]
        return [(n, x, y, False if y == y1 else f) for n, x, y, f in pl]

    (ok, text), _ = judged(edit=unflipped)
    assert not ok and "row 1 " in text and "not flipped" in text, text


def test_a_row_without_its_end_tap_fails():
    def untapped(pl):
        y0 = min(p[2] for p in pl)
        last = max((p for p in pl if p[2] == y0), key=lambda p: p[1])
        return [p for p in pl if p is not last]

    (ok, text), _ = judged(edit=untapped)
    assert not ok and "row ends not both taps" in text, text
