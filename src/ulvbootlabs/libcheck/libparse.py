"""The bench's own Liberty reader (shares nothing with the writer in views/): a tokenizer, a group tree, and the
few views of it the comparison needs (units, indices, tables, pins, leakage, limits)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(//[^\n]*)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, list[str]] = field(default_factory=dict)  # simple and complex attributes (last one wins)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def first(self, kind: str) -> "Group | None":
        found = self.find(kind)
        return found[0] if found else None

    def get(self, name: str, default: str | None = None) -> str | None:
        v = self.attrs.get(name)
        return v[0] if v else default


def tokens(text: str) -> list[str]:
    out, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ValueError(f"Liberty: cannot read at offset {pos}: {text[pos:pos + 40]!r}")
            break
        pos = m.end()
        if m.group(3):
            out.append(m.group(3))
        elif m.group(4) or m.group(6):
            out.append(m.group(4) or m.group(6))
    return out


def _unquote(tok: str) -> str:
    return tok[1:-1].replace("\\\n", "") if tok.startswith('"') else tok


def parse(text: str) -> Group:
    toks = tokens(text)
    pos = 0

    def statement(parent: Group) -> None:
        nonlocal pos
        name = toks[pos]
        pos += 1
        if toks[pos] == ":":
            value = _unquote(toks[pos + 1])
            pos += 2
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
            parent.attrs[name] = [value]
            return
        if toks[pos] != "(":
            raise ValueError(f"Liberty: expected ':' or '(' after {name!r}, got {toks[pos]!r}")
        pos += 1
        args: list[str] = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(_unquote(toks[pos]))
            pos += 1
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = Group(name, args)
            while toks[pos] != "}":
                statement(g)
            pos += 1
            parent.groups.append(g)
        else:
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
            parent.attrs[name] = args

    top = Group("", [])
    while pos < len(toks):
        statement(top)
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise ValueError("Liberty: expected one library group")
    return top.groups[0]


def numbers(s: str) -> list[float]:
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


def table(g: Group, templates: dict[str, Group]) -> Table:
    tmpl = templates.get(g.args[0]) if g.args else None

    def index(name: str) -> list[float]:
        src = g.attrs.get(name) or (tmpl.attrs.get(name) if tmpl else None)
        if not src:
            raise ValueError(f"Liberty table {g.kind} has no {name}")
        return numbers(",".join(src))

    return Table(index("index_1"), index("index_2"), [numbers(row) for row in g.attrs["values"]])


UNIT = re.compile(r"([0-9.eE+-]*)\s*([a-zA-Z]+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _unit(s: str, base: str) -> float:
    m = UNIT.fullmatch(s.strip())
    if not m or not m.group(2).lower().endswith(base.lower()):
        raise ValueError(f"Liberty: unit {s!r} is not in {base}")
    prefix = m.group(2)[: -len(base)].lower()
    return float(m.group(1) or 1) * SCALE[prefix]


@dataclass
class Library:
    """SI scale factors of the Liberty's units and its groups, read once."""
    root: Group
    time: float
    cap: float
    volt: float
    leak: float
    templates: dict[str, Group]

    @property
    def energy(self) -> float:
        """Internal power tables are energies in capacitive_load_unit x voltage_unit^2."""
        return self.cap * self.volt ** 2

    def cells(self) -> dict[str, Group]:
        return {c.args[0]: c for c in self.root.find("cell")}

    def timing_cells(self) -> list[str]:
        """Names of the cells with a timing table (a cell_rise on any pin), sorted."""
        return sorted(name for name, c in self.cells().items()
                      if any(timing(p) is not None and timing(p).first("cell_rise") is not None
                             for p in pins(c).values()))

    def default_max_transition(self) -> float | None:
        v = self.root.get("default_max_transition")
        return float(v) if v is not None else None


def load(path: Path) -> Library:
    return read(path.read_text())


def read(text: str) -> Library:
    root = parse(text)
    cap = root.attrs.get("capacitive_load_unit", ["1", "pf"])
    templates = {g.args[0]: g for g in root.groups if g.kind in ("lu_table_template", "power_lut_template")}
    return Library(root=root, time=_unit(root.get("time_unit", "1ns"), "s"),
                   cap=float(cap[0]) * _unit("1" + cap[1], "f"), volt=_unit(root.get("voltage_unit", "1V"), "V"),
                   leak=_unit(root.get("leakage_power_unit", "1nW"), "W"), templates=templates)


def pins(cell: Group) -> dict[str, Group]:
    return {p.args[0]: p for p in cell.find("pin")}


def leakage(cell: Group) -> dict[str, float]:
    """leakage_power values by `when` ("" when absent), in the Liberty's unit."""
    return {(g.get("when") or ""): float(g.get("value")) for g in cell.find("leakage_power")}


def timing(pin: Group) -> Group | None:
    return pin.first("timing")


def power(pin: Group) -> Group | None:
    return pin.first("internal_power")
