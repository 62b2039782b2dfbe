"""Parse a text stick diagram into grids of symbols, one per build, and pins.

Column j (1-based; x = 0.23*j um) is character j-1 of a grid line; row i (y = 0.17 + 0.34*i um)
counts from the bottom, so the first grid line of a section is the top row (i = 14).

The file is data: a number is ASCII digits within its range (never handed to int() unchecked), a pin name is a plain
identifier (names.NAME), and every error is a StickError at the file, line and column of the text at fault.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import POWER
from ..names import name_problem
from ..tech import BUILDS, row

# symbol -> what it draws (docs/stick-format.md holds the same table for people)
SYMBOLS = {
    ".": "nothing",
    "d": "diffusion (n below the nwell edge, p above)",
    "G": "gate: poly crossing diffusion (device set by region and build)",
    "K": "capacitor gate: like G, but always nfet_01v8_lvt (below the nwell edge only)",
    "H": "high-Vt gate: like G, but always pfet_01v8_hvt (above the nwell edge only)",
    "x": "diffusion contact: diffusion + licon + li1",
    "t": "tap diffusion (p-tap below the nwell edge, n-tap above)",
    "T": "tap contact: tap diffusion + licon + li1",
    "|": "poly (vertical run)",
    "-": "poly (horizontal run)",
    "#": "poly filling its row (wide poly: long gates, gate extensions)",
    "+": "poly and li1 crossing (not connected)",
    "*": "poly and met1 crossing",
    "o": "poly contact: poly + licon + li1 (+ npc)",
    "=": "li1 strap",
    "v": "li1 + mcon + met1",
    "m": "met1",
}
MET1_SYMBOLS = {".": "nothing", "m": "met1", "v": "met1 + mcon down to the li1 below"}
PIN_CLASSES = ("input", "output", "inout")
MAX_SITES = 999  # a cell at most 459.5 um wide; the library's widest is 58 sites
DIFFISH = set("dGKHx")
POLYISH = set("GKH|-o+#*")
LI = set("xTo=v+")


class StickError(Exception):
    """A stick-diagram error located at file:line:column."""

    def __init__(self, path: str, line: int, col: int, msg: str):
        self.path, self.line, self.col, self.msg = path, line, col, msg
        super().__init__(f"{path}:{line}:{col}: {msg}")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    col: int
    row: int


@dataclass
class Stick:
    path: str
    grids: dict[str, list[str]]  # build (or "all") -> rows, index 0 = bottom row
    sites_by: dict[str, int]
    pins_by: dict[str, list[Pin]] = field(default_factory=dict)
    origin: dict = field(default_factory=dict)  # (build, col, row) -> (line, col) in the file
    met1: dict[str, list[str]] = field(default_factory=dict)  # optional met1 overlay grids, like grids

    def key(self, build: str) -> str:
        return build if build in self.grids else "all"

    def grid(self, build: str) -> list[str]:
        return self.grids[self.key(build)]

    def sites(self, build: str) -> int:
        return self.sites_by[self.key(build)]

    def pins(self, build: str) -> list[Pin]:
        return self.pins_by[self.key(build)]

    def met1_at(self, build: str, col: int, r: int) -> str:
        """The met1 overlay symbol ('m', 'v' or '.') at a tile."""
        g = self.met1.get(self.key(build))
        if g and 0 <= r < len(g) and 1 <= col <= len(g[0]):
            return g[r][col - 1]
        return "."

    def at(self, build: str, col: int, r: int) -> str:
        g = self.grid(build)
        if 0 <= r < len(g) and 1 <= col <= len(g[0]):
            return g[r][col - 1]
        return "."


def parse(path: str | Path) -> Stick:
    p = Path(path)
    try:
        text = p.read_text(encoding="utf-8-sig")  # an editor's byte-order mark is not part of the text
    except (OSError, UnicodeDecodeError) as e:
        raise StickError(str(p), 0, 0, f"cannot read stick diagram ({getattr(e, 'strerror', None) or e})") from None
    return parse_text(text, str(p))


def _strip_comment(raw: str) -> str:
    """'#' starts a comment at the start of a line (then a space) or after a space; in a grid row it is wide poly."""
    s = raw.strip()
    if s == "#" or s.startswith("# "):
        return ""
    k = raw.find(" #")
    return (raw[:k] if k >= 0 else raw).rstrip()


def _words(line: str) -> list[tuple[int, str]]:
    """The words of a line, each with its 1-based column."""
    return [(m.start() + 1, m.group()) for m in re.finditer(r"\S+", line)]


def _shown(text: str, most: int = 24) -> str:
    return repr(text if len(text) <= most else text[:most] + "...")


def _number(path: str, n: int, col: int, text: str, what: str, lo: int, hi: int) -> int:
    """A whole number in ASCII digits within lo..hi, or a StickError at its place (int() sees only short digits)."""
    if not re.fullmatch(r"[0-9]+", text):
        raise StickError(path, n, col, f"{what}: {_shown(text)} is not a whole number in the digits 0-9")
    digits = text.lstrip("0") or "0"
    if len(digits) > len(str(hi)) or not lo <= int(digits) <= hi:
        shown = _shown(text) if len(digits) <= 12 else f"a number of {len(digits)} digits"
        raise StickError(path, n, col, f"{what}: {shown} is outside {lo}..{hi}")
    return int(digits)


def _overlay(st: "Stick", name: str, lines: list[tuple[int, str]], lead: dict[int, int]) -> list[str]:
    tracks, width = row().tracks, 2 * st.sites_by[name] - 1
    if len(lines) != tracks:
        raise StickError(st.path, lines[-1][0] if lines else 1, 1,
                         f"section [{name}:met1] has {len(lines)} grid rows; the row template needs {tracks}")
    rows = []
    for k, (n, s) in enumerate(lines):
        at = lead.get(n, 0)
        if len(s) != width:
            raise StickError(st.path, n, at + min(len(s), width) + 1,
                             f"ragged row: {len(s)} columns, expected {width}")
        for c, ch in enumerate(s, 1):
            if ch not in MET1_SYMBOLS:
                raise StickError(st.path, n, at + c, f"unknown met1 symbol {ch!r}; known: {''.join(MET1_SYMBOLS)}")
            if ch == "v" and st.grids[name][tracks - 1 - k][c - 1] not in LI:
                raise StickError(st.path, n, at + c, "contact on nothing: met1 'v' has no li1 under it")
        rows.append(s)
    return rows[::-1]


def _sites(path: str, n: int, word: list[tuple[int, str]]) -> int:
    if len(word) != 2:
        raise StickError(path, n, word[2][0] if len(word) > 2 else word[0][0],
                         f"expected 'sites N' with N a whole number 1..{MAX_SITES}")
    return _number(path, n, word[1][0], word[1][1], "sites", 1, MAX_SITES)


def parse_text(text: str, path: str = "<stick>") -> Stick:
    tracks = row().tracks
    sites, sites_at = {}, {}
    section = None
    sections: dict[str, list[tuple[int, str]]] = {}
    lead: dict[int, int] = {}  # grid line -> characters before its first symbol
    pins: dict[str | None, list[tuple[int, list[tuple[int, str]]]]] = {None: []}
    for n, raw in enumerate(text.splitlines(), 1):
        line = _strip_comment(raw)
        if not line.strip():
            continue
        word = _words(line)
        if word[0][1] == "sites":
            key = section.removesuffix(":met1") if section else None
            if key in sites_at:
                raise StickError(path, n, word[0][0], f"a second 'sites' line for "
                                 f"{'[' + key + ']' if key else 'the file'} (the first is on line {sites_at[key]})")
            sites[key], sites_at[key] = _sites(path, n, word), n
        elif word[0][1] == "pin":  # a pin under [b:met1] belongs to build b
            pins.setdefault(section.removesuffix(":met1") if section else None, []).append((n, word))
        elif line.startswith("["):
            name = line.strip()[1:-1] if line.strip().endswith("]") else None
            if (name or "").removesuffix(":met1") not in ("all", *BUILDS):
                raise StickError(path, n, 1, f"unknown section {line.strip()!r}; use [all] or one of "
                                 f"{', '.join('[' + b + ']' for b in BUILDS)}, optionally with ':met1'")
            if name in sections:
                raise StickError(path, n, 1, f"section [{name}] appears twice")
            section = name
            sections[section] = []
        else:
            if section is None:
                raise StickError(path, n, 1, "grid line before any [section] header")
            lead[n] = len(line) - len(line.lstrip())
            sections[section].append((n, line.strip()))
    overlays = {k.removesuffix(":met1"): v for k, v in sections.items() if k.endswith(":met1")}
    sections = {k: v for k, v in sections.items() if not k.endswith(":met1")}
    if not sections:
        raise StickError(path, 1, 1, "no grid section ([all], [sleep-lean] or [fast])")
    if "all" in sections and len(sections) > 1:
        raise StickError(path, 1, 1, "[all] cannot be combined with per-build sections")
    if "all" not in sections and set(sections) != set(BUILDS):
        raise StickError(path, 1, 1, f"per-build sections must cover every build: {', '.join(BUILDS)}")
    grids, origin, sites_by = {}, {}, {}
    for name, lines in sections.items():
        if name not in sites and None not in sites:
            raise StickError(path, lines[0][0] if lines else 1, 1, f"missing 'sites N' line for [{name}]")
        sites_by[name] = sites.get(name, sites.get(None))
        width = 2 * sites_by[name] - 1
        if len(lines) != tracks:
            where = lines[-1][0] if lines else 1
            raise StickError(path, where, 1, f"section [{name}] has {len(lines)} grid rows; the row template needs {tracks}")
        rows = []
        for k, (n, s) in enumerate(lines):
            at = lead.get(n, 0)
            if len(s) != width:
                raise StickError(path, n, at + min(len(s), width) + 1,
                                 f"ragged row: {len(s)} columns, expected {width} (2 x sites - 1)")
            for c, ch in enumerate(s, 1):
                if ch not in SYMBOLS:
                    raise StickError(path, n, at + c, f"unknown symbol {ch!r}; known: {''.join(SYMBOLS)}")
                origin[(name, c, tracks - 1 - k)] = (n, at + c)
            rows.append(s)
        grids[name] = rows[::-1]
    st = Stick(path, grids, sites_by, {}, origin)
    for name, lines in overlays.items():
        if name not in sections:
            raise StickError(path, lines[0][0] if lines else 1, 1, f"[{name}:met1] has no [{name}] grid to lie on")
        st.met1[name] = _overlay(st, name, lines, lead)
    _check_contacts(st)
    for name in sections:
        st.pins_by[name] = _pins(st, name, pins[None] + pins.get(name, []))
    names = {b: sorted(p.name for p in ps) for b, ps in st.pins_by.items()}
    if len({tuple(v) for v in names.values()}) > 1:
        raise StickError(path, 1, 1, f"builds declare different pins: {names}")
    return st


def _neighbours(st: Stick, b: str, c: int, r: int) -> str:
    return "".join(st.at(b, c + dc, r + dr) for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)))


def _check_contacts(st: Stick) -> None:
    for b, g in st.grids.items():
        for r, s in enumerate(g):
            for c, ch in enumerate(s, 1):
                line, col = st.origin[(b, c, r)]
                nb = _neighbours(st, b, c, r)
                if ch == "x" and not set(nb) & DIFFISH:
                    raise StickError(st.path, line, col, "contact on nothing: 'x' has no diffusion or gate beside it")
                if ch == "o" and not set(nb) & POLYISH:
                    raise StickError(st.path, line, col, "contact on nothing: 'o' has no poly beside it")
                if ch == "K" and r >= row().nwell_row:
                    raise StickError(st.path, line, col, "capacitor gate 'K' above the nwell edge: it is an nfet")
                if ch == "H" and r < row().nwell_row:
                    raise StickError(st.path, line, col, "high-Vt gate 'H' below the nwell edge: it is a pfet")
                if ch in "GKH" and not set(nb[:2]) & DIFFISH:
                    raise StickError(st.path, line, col, f"gate {ch!r} has no diffusion left or right of it")
                if ch in "xGKHdoT" and c % 2 == 1 and (c == 1 or c == len(s)):
                    raise StickError(st.path, line, col,
                                     f"{ch!r} in the cell's edge column: only li1/met1 may sit within half a spacing of the edge")


def _pins(st: Stick, b: str, lines: list[tuple[int, list[tuple[int, str]]]]) -> list[Pin]:
    """The pins of one build; a name given twice (SPICE and LVS do not tell case apart) is an error on its line."""
    out, seen = [], {}
    for n, w in lines:
        p = _pin(st, b, n, w)
        if p.name.upper() in seen:
            first, line = seen[p.name.upper()]
            raise StickError(st.path, n, w[1][0], f"pin {p.name}: {first} is already a pin of [{b}] (line {line}); "
                             "names are told apart without regard to case")
        seen[p.name.upper()] = (p.name, n)
        out.append(p)
    return out


def _pin(st: Stick, b: str, n: int, w: list[tuple[int, str]]) -> Pin:
    if len(w) != 5:
        raise StickError(st.path, n, w[5][0] if len(w) > 5 else w[0][0],
                         "expected 'pin NAME input|output|inout COLUMN ROW'")
    (_, name), (dc, direction) = w[1], w[2]
    why = name_problem(name)
    if why:
        raise StickError(st.path, n, w[1][0], f"pin name: {why}")
    if name.upper() in POWER:  # drawn by the row template, never by a stick diagram
        raise StickError(st.path, n, w[1][0], f"pin {name}: a power pin of the row template (rails and wells "
                         "carry VPWR, VGND, VPB, VNB); a stick diagram does not declare it")
    if direction not in PIN_CLASSES:
        raise StickError(st.path, n, dc, f"pin {name}: direction {_shown(direction)} is not one of "
                         f"{', '.join(PIN_CLASSES)}")
    width = 2 * st.sites_by[b] - 1
    c = _number(st.path, n, w[3][0], w[3][1], f"pin {name}: column", 1, width)
    r = _number(st.path, n, w[4][0], w[4][1], f"pin {name}: row", 0, row().tracks - 1)
    if c % 2 == 0:
        raise StickError(st.path, n, w[3][0], f"pin {name}: column {c} is off the site grid "
                         "(pins sit on odd columns, x = 0.23 + k*0.46 um)")
    if st.at(b, c, r) not in LI:
        raise StickError(st.path, n, w[3][0], f"pin {name}: no li1 at column {c}, row {r} in [{b}]")
    return Pin(name, direction, c, r)
