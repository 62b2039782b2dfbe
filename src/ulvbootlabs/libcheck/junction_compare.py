"""reports/junction.md and the README's junction figures read and compared with the bench (junction.py).

Compared (`figures`): in the report's "Worst node per cell and build", both figures of every row (the named net at
the named corner and supply); in "Every diffusion net", every figure whose corner and supply is a measured case;
in "Worst excursion per run", both figures of every measured case (the worst over all nets); the derivation's
geometry, on-currents, criteria, currents at 0.3 V, the four forward biases and the limit; in the README, the
worst per driver (the net it names at its corner and supply: below or above, whichever is larger) and the limit
with its tt value, and the weakest device's ff on-current. A figure agrees when it is within its tolerance of the
bench beyond the printed rounding (mV: 0.5; 3 significant digits: half a unit of the third, 4: of the fourth).

Tolerances, from the measured agreement:
- excursions, TOL_MV = 1.0 mV: the report's own decks (build/work/junction, as verify/junction.py writes them)
  re-run with ngspice's reltol at 1e-7 agree with this bench within 0.38 mV on every net, side and case of the 12
  runs (worst over the phases, as compared), 0.11 mV on the worst-node figures; this bench moves by 0.13 mV at
  most under a twice finer grid, gear or reltol 1e-6 (junction.py). At the reltol 1e-4 the report was made
  with, its decks are off by up to 4.6 mV on a worst-node figure (fast boot_ee vneg2, tt 0.5 V: 179.7 mV
  against 184.4 at reltol 1e-6, 184.4 at 1e-7 and 184.5 here) and by 14 mV on smaller nets: its step control
  truncates the spike that an input edge couples into the boosted nodes. The report's bench (verify/junction*)
  run whole at tt and ff 0.5 V with reltol 1e-7 wrote a report whose 98 figures compared here all agree (1e-6:
  one 1.7 mV off; 1e-4: 26 off). 1.5 mV in all (with the rounding) is below most differences a fault makes on
  the bench, over the 48 cases: a factor of 2 moves every compared figure over 3 mV by more; the other rail's
  column is caught on 46 of the 52 rows (the 6 others, all sleep-lean boot_ee, have both sides within 1.5 mV:
  ss 0.3-0.5 V, tt 0.3 V, ff 0.4 V); another corner's figure at the same supply, or 0.45 V's at the same corner, is
  caught except where the two agree within 1.5 mV on the bench (7 of 384 candidates, e.g. sleep-lean boot_ee
  162.0 mV above VDD at both tt and ff 0.5 V; fast boot_conv above VDD at 0.4 V, tt 90.9 against ff 91.7 mV).
- forward biases, TOL_MV as well: this bench's 1 mV sweep and the report's 5 mV one, both log-linear, agree within
  0.4 mV (255.2, 287.4, 206.2, 191.1 mV against 255, 287, 206, 191); corners are 49 mV apart, junctions 15 mV.
- currents (on-currents, criteria, I at 0.3 V), TOL_REL = 1 %: the same models at the same bias; agreement 0.1 %.
- geometry (areas, perimeters, the weakest device's width): 0 beyond the 4-digit rounding (the netlists' sums).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

TOL_MV, TOL_REL = 1.0e-3, 0.01
ROUND_MV = 0.5e-3  # V: the report and the README print mV with no decimals
SIDES = ("below", "above")
MV = r"(\d+)"


@dataclass(frozen=True)
class Figure:
    label: str           # where it is and what it says
    doc: str             # "report" or "readme"
    line: int            # line index in its file
    span: tuple[int, int]  # the figure's characters in that line
    text: str            # as printed
    unit: float          # SI per printed unit
    got: float | None    # the bench's value (SI); None: not measured
    tol: float           # absolute (SI) if rel is False, else relative
    rel: bool
    rounding: float      # SI
    case: str | None = None  # excursions: the bench's case key ("<cell> <build> <corner> <vdd>")
    side: str | None = None  # "below" / "above"; None: the larger of the two (the README's worst)
    net: str | None = None   # the extracted net it names, if any

    def problem(self) -> str | None:
        if self.got is None:
            return f"{self.label}: {self.text}, not measured by the bench"
        try:
            rep = float(self.text) * self.unit
        except ValueError:
            return f"{self.label}: {self.text!r} is not a figure"
        slack = (self.tol * abs(self.got) if self.rel else self.tol) + self.rounding
        if abs(rep - self.got) <= slack:
            return None
        return f"{self.label}: report {self.text}, bench {self.got / self.unit:.4g} (tolerance {slack / self.unit:.3g})"


def cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def table(lines: list[str], header: str):
    """(line index, cells) of every row under the table whose header line starts with `header`."""
    i = next((k for k, ln in enumerate(lines) if ln.startswith(header)), None)
    if i is None:
        return
    for k in range(i + 2, len(lines)):
        if not lines[k].startswith("|"):
            return
        yield k, cells(lines[k])


def cell_spans(line: str) -> list[tuple[int, int]]:
    """The character span of each cell's text (stripped) in a table line."""
    bars = [m.start() for m in re.finditer(r"\|", line)]
    out = []
    for a, b in zip(bars, bars[1:]):
        s = line[a + 1:b]
        lead = len(s) - len(s.lstrip())
        out.append((a + 1 + lead, a + 1 + lead + len(s.strip())))
    return out


def net_of(label: str) -> str:
    """'v2p (a_1443_74)' -> 'a_1443_74'; 'Y' -> 'Y'."""
    m = re.search(r"\((\S+)\)$", label)
    return m.group(1) if m else label


def case_key(cell: str, build: str, at: str) -> str | None:
    m = re.fullmatch(r"(\w+) ([0-9.]+) V", at.strip())
    return f"{cell} {build} {m[1]} {float(m[2]):g}" if m else None


def half(text: str, digits: int) -> float:
    x = float(text)
    return 0.5 * 10 ** (math.floor(math.log10(abs(x))) - digits + 1) if x else 0.0


def _mv(label, line, span, text, got, case=None, side=None, netname=None, doc="report") -> Figure:
    return Figure(label, doc, line, span, text, 1e-3, got, TOL_MV, False, ROUND_MV, case, side, netname)


def _bench_net(b: dict, key: str | None, netname: str, side: str) -> float | None:
    case = b["cases"].get(key or "")
    w = case and case["worst"].get(netname)
    return w[side] if w else None


def worst_table(lines: list[str], b: dict) -> list[Figure]:
    out = []
    for i, c in table(lines, "| cell | build | worst net |"):
        sp = cell_spans(lines[i])
        for col, side in ((4, "below"), (5, "above")):
            m = re.fullmatch(MV + r" \((.+), (\w+ [0-9.]+ V)\)", c[col])
            lab = f"junction.md worst {c[0]} {c[1]} {side}"
            if not m:
                out.append(Figure(lab, "report", i, sp[col], c[col], 1e-3, None, TOL_MV, False, ROUND_MV))
                continue
            key, n = case_key(c[0], c[1], m[3]), net_of(m[2])
            out.append(_mv(f"{lab} {m[2]} {m[3]}", i, (sp[col][0], sp[col][0] + len(m[1])), m[1],
                           _bench_net(b, key, n, side), key, side, n))
    return out


def net_table(lines: list[str], b: dict) -> list[Figure]:
    out = []
    for i, c in table(lines, "| cell | build | net | type |"):
        sp = cell_spans(lines[i])
        for col, side in ((4, "below"), (6, "above")):
            key = case_key(c[0], c[1], c[col + 1])
            if key in b["cases"]:
                out.append(_mv(f"junction.md net {c[0]} {c[1]} {c[2]} {side} {c[col + 1]}", i, sp[col], c[col],
                               _bench_net(b, key, net_of(c[2]), side), key, side, net_of(c[2])))
    return out


def run_table(lines: list[str], b: dict) -> list[Figure]:
    out = []
    head = next((cells(ln) for ln in lines if ln.startswith("| cell | build | corner | 0.3 V")), [])
    for i, c in table(lines, "| cell | build | corner | 0.3 V"):
        sp = cell_spans(lines[i])
        for col in range(3, len(c)):
            key = case_key(c[0], c[1], f"{c[2]} {head[col]}")
            if key not in b["cases"]:
                continue
            for m, side in zip(re.finditer(r"\d+", c[col]), SIDES):
                got = max(w[side] for w in b["cases"][key]["worst"].values())
                out.append(_mv(f"junction.md run {key} {side}", i, (sp[col][0] + m.start(), sp[col][0] + m.end()),
                               m.group(), got, key, side))
    return out


DERIVATION = [  # (pattern, [(group, what, unit, kind)]); kind: mv, rel (3 digits), geo (4 digits)
    (r"Overall: \*\*\w+\*\*: limit (\d+) mV", [(1, "headline limit", 1e-3, "mv")]),
    (r"  (n|p)\+: area (\S+) um\^2, perimeter (\S+) um", [(2, "area", 1, "geo"), (3, "perimeter", 1, "geo")]),
    (r"  (tt|ff) \S+ C: weakest output device \S+ W=(\S+) um .*I_on = (\S+) A -> criterion (\S+) A",
     [(2, "width", 1, "geo"), (3, "on_current", 1, "rel"), (4, "criterion", 1, "rel")]),
    (r"    (n|p)\+/\S+: reaches .* at (\d+) mV \(I at 0.3 V = (\S+) A\)", [(2, "bias", 1e-3, "mv"),
                                                                          (3, "current_0.3", 1, "rel")]),
    (r"Limit: (\d+) mV", [(1, "limit", 1e-3, "mv")]),
]


def _derived(lim: dict | None, what: str, kind: str | None, corner: str | None) -> float | None:
    if lim is None:
        return None
    if what in ("area", "perimeter"):
        return lim["geometry"][kind][what]
    if what in ("limit", "headline limit"):
        return lim["limit"]
    c = lim["corners"][corner]
    if what == "on_current":
        return c["on_current"][c["weakest"]]
    if what == "width":
        return lim["devices"][c["weakest"]]["w"]
    return c[f"{what}_{kind}"] if what in ("bias", "current_0.3") else c[what]


def _fig(label, doc, i, m, g, unit, kind, got) -> Figure:
    tol, rel, rnd = {"mv": (TOL_MV, False, ROUND_MV), "rel": (TOL_REL, True, half(m[g], 3) * unit),
                     "geo": (0.0, False, half(m[g], 4) * unit)}[kind]
    return Figure(label, doc, i, m.span(g), m[g], unit, got, tol, rel, rnd)


def derivation(lines: list[str], lim: dict | None) -> list[Figure]:
    out, corner = [], None
    for i, ln in enumerate(lines):
        for pat, groups in DERIVATION:
            m = re.match(pat, ln)
            if not m:
                continue
            first = m[1] if m.re.groups > 1 else None
            corner = first if first in ("tt", "ff") else corner
            kind = first if first in ("n", "p") else None
            for g, what, unit, k in groups:
                where = " ".join(x for x in (None if what in ("area", "perimeter") or "limit" in what else corner,
                                             kind) if x)
                got = _derived(lim, what, kind, corner)
                out.append(_fig(f"junction.md limit {what} {where}".rstrip(), "report", i, m, g, unit, k, got))
    return out


def readme(lines: list[str], report_lines: list[str], b: dict) -> list[Figure]:
    """The README's worst per driver (net named by schematic name, mapped through the report's net table) and its
    limit figures."""
    names = {}
    for _, c in table(report_lines, "| cell | build | net | type |"):
        names[(c[0], c[1], c[2].split()[0])] = net_of(c[2])
    out = []
    for i, c in table(lines, "| driver | worst | where |"):
        cell, build = c[0].split()
        m = re.match(r"(\d+) mV", c[1])
        w = re.match(r"(\S+), (\w+ [0-9.]+ V)", c[2])
        lab, got, key, netname = f"README worst {cell} {build}", None, None, None
        if m and w:
            key, netname = case_key(cell, build, w[2]), names.get((cell, build, w[1]))
            vals = [_bench_net(b, key, netname, s) for s in SIDES] if netname else [None]
            got = None if None in vals else max(vals)
            lab += f" {w[1]} {w[2]}"
        sp = cell_spans(lines[i])[1]
        out.append(_mv(lab, i, (sp[0], sp[0] + len(m[1])) if m else sp, m[1] if m else c[1], got, key, None,
                       netname, "readme"))
    lim = b.get("limit")
    for pat, what, unit, kind, corner in README_LIMIT:
        i, m = next(((k, m) for k, ln in enumerate(lines) if (m := re.search(pat, ln))), (0, None))
        if m is None:
            out.append(Figure(f"README {what}", "readme", 0, (0, 0), "(missing)", unit, None, 0.0, False, 0.0))
            continue
        if lim is None:
            got = None
        elif what == "limit":
            got = lim["limit"]
        elif kind == "mv":
            got = min(lim["corners"][corner][f"bias_{k}"] for k in "np")
        else:
            got = _derived(lim, "on_current", None, corner)
        out.append(_fig(f"README {what}", "readme", i, m, 1, unit, kind, got))
    return out


README_LIMIT = [(r"is \*\*(\d+) mV\*\*", "limit", 1e-3, "mv", None),
                (r"; (\d+) mV at tt\)", "limit at tt", 1e-3, "mv", "tt"),
                (r"(\S+) A at ff 100 C\)", "ff on-current", 1, "rel", "ff")]


def figures(report: str, readme_text: str, b: dict) -> list[Figure]:
    rl = report.splitlines()
    return (worst_table(rl, b) + net_table(rl, b) + run_table(rl, b) + derivation(rl, b.get("limit"))
            + readme(readme_text.splitlines(), rl, b))
