"""netgen LVS of the Magic extraction against the schematic netlist.

Whether each side has devices is read from the two netlists themselves (`count`), not from netgen's wording: netgen
reports a cell without devices as "has no elements ... Not checked" and calls its pin lists "equivalent" even when
a pin is missing on one side, so a layout with no devices at all must never be taken for a match of a schematic
that has some.

netgen pairs the top-level pins of the two netlists by name, so it calls a schematic whose .SUBCKT line lists two
ports exchanged "equivalent" (the body still names the right nets). Everything that calls the schematic by position
(a SPICE bench, a user's netlist) would then connect the input to the output. For a cell, the verdict therefore also
compares the schematic's .SUBCKT order with the cell's own order (`declared_ports`: inputs, outputs, then the power
pins, as its cell.toml lists them). The layout's order is Magic's port numbering; nothing calls the extraction by
position (every bench reads its .subckt line), so only its pin names count, through netgen."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..cells import CELLS, CellError, load
from ..tech import BUILDS, NETGEN_SETUP
from .tools import run

DEVICE_LETTERS = frozenset("MCRDQ")  # SPICE primitives counted as devices; X is followed (or is a model call)


@dataclass
class LvsResult:
    match: bool
    why: str

    def summary(self) -> str:
        return f"lvs: {self.why}"  # "lvs: match", "lvs: match (no devices ...)" or why it failed


# ------------------------------------------------------------------------------------------ netlist reading
@dataclass
class Subckt:
    pins: list[str]
    calls: list[tuple[str, str]] = field(default_factory=list)  # (kind letter or "X", called subckt/model name)


@dataclass
class Count:
    """One side of an LVS: the named cell's device instances (subcircuit hierarchy followed) and its pins."""
    source: str
    devices: int | None = None  # None: the cell could not be read (see error)
    pins: tuple[str, ...] = ()
    error: str = ""


def _spice_lines(text: str) -> list[str]:
    """Comment-free logical lines: '+' continuations joined, '*' lines and inline '$' comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(" $", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if out:
                out[-1] += " " + line[1:].strip()
            continue
        out.append(line)
    return out


def _read_spice(text: str, into: dict[str, Subckt]) -> None:
    cur: Subckt | None = None
    for line in _spice_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1:
            pins = []
            for t in tok[2:]:
                if "=" in t or t.lower() == "params:":
                    break
                pins.append(t)
            cur = into[tok[1].lower()] = Subckt(pins)
        elif head.startswith(".ends"):
            cur = None
        elif cur is not None and head[0] == "x":
            plain = []
            for t in tok[1:]:
                if "=" in t or t.lower() == "params:":
                    break
                plain.append(t)
            if plain:
                cur.calls.append(("X", plain[-1].lower()))
        elif cur is not None and head[0].upper() in DEVICE_LETTERS:
            cur.calls.append((head[0].upper(), ""))


_VERILOG_KEYWORDS = {"input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri", "wand",
                     "wor", "parameter", "localparam", "defparam", "specify", "endspecify"}


def _read_verilog(text: str, into: dict[str, Subckt]) -> None:
    """Structural Verilog (the routed netlist): each module's instances, as calls of their cell type."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    for m in re.finditer(r"\bmodule\s+(\\\S+|\w+)\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", text, flags=re.S):
        name, ports, body = m.group(1).lstrip("\\"), m.group(2) or "", m.group(3)
        pins = [p.strip().lstrip("\\") for p in ports.replace("\n", " ").split(",") if p.strip()]
        pins = [p.split()[-1] for p in pins]  # ANSI headers: "input a" -> "a"
        sub = into[name.lower()] = Subckt(pins)
        for stmt in body.split(";"):
            tok = stmt.split()
            if len(tok) >= 2 and tok[0] not in _VERILOG_KEYWORDS and "(" in stmt:
                sub.calls.append(("X", tok[0].lstrip("\\").lower()))


def count(netlists: Path | Sequence[Path], cell: str) -> Count:
    """Device instances inside .subckt `cell` (or Verilog module `cell`) of the netlist files read together.
    M/C/R/D/Q lines count one each; an X line calling a subcircuit defined in the files counts that subcircuit's
    devices (recursively), an X line calling anything else (the kit's sky130_fd_pr__* models) counts one.
    Never raises: an unreadable file or a missing cell comes back as Count.error."""
    paths = [Path(netlists)] if isinstance(netlists, (str, Path)) else [Path(p) for p in netlists]
    source = ", ".join(str(p) for p in paths)
    subs: dict[str, Subckt] = {}
    for p in paths:
        try:
            text = p.read_text(errors="replace")
        except OSError as e:
            return Count(source, error=f"cannot read netlist {p}: {e.strerror or e}")
        (_read_verilog if p.suffix.lower() in (".v", ".sv") else _read_spice)(text, subs)
    top = subs.get(cell.lower())
    if top is None:
        return Count(source, error=f"no subcircuit {cell} in {source}")
    memo: dict[str, int] = {}

    def devices(name: str, stack: tuple[str, ...]) -> int:
        if name in memo:
            return memo[name]
        n = 0
        for kind, target in subs[name].calls:
            if kind != "X" or target not in subs:
                n += 1
            elif target in stack:
                raise RecursionError(f"subcircuit {target} instantiates itself")
            else:
                n += devices(target, stack + (target,))
        memo[name] = n
        return n

    try:
        n = devices(cell.lower(), (cell.lower(),))
    except RecursionError as e:
        return Count(source, error=f"{e} in {source}")
    return Count(source, n, tuple(top.pins))


# ------------------------------------------------------------------------------------------ netgen and verdict
def declared_ports(cell: str) -> list[str] | None:
    """The port order of library cell `cell` (<lib>__<name> of a build): inputs, outputs, then the power pins, as
    cells/<name>/cell.toml lists them (cells.Cell.ports). None when `cell` names no cell of the library."""
    lib, _, name = cell.partition("__")
    if lib in {b["lib"] for b in BUILDS.values()} and name and (CELLS / name / "cell.toml").is_file():
        try:
            return load(CELLS / name).ports
        except CellError:
            return None
    return None


def lvs(layout_spice: Path, schematic_spice: Path, cell: str, workdir: Path,
        ports: Sequence[str] | None = None) -> LvsResult:
    """netgen on the two netlists, then `verdict`. `ports`: the order the schematic's .SUBCKT line must give (a
    submission's cell passes its part's); by default the library's order of `cell`. A cell with neither is no
    match: its schematic's order could not be checked."""
    want = list(ports) if ports is not None else declared_ports(cell)
    if want is None:
        return LvsResult(False, f"{cell}: not a cell of the library and no port order given, so the order of the "
                                f"schematic's .SUBCKT line cannot be checked")
    out = (workdir / f"lvs_{cell}.out").resolve()
    if out.exists():
        out.unlink()
    run(["netgen", "-batch", "lvs", f"{layout_spice.resolve()} {cell}", f"{schematic_spice.resolve()} {cell}",
         str(NETGEN_SETUP), str(out)], workdir, workdir / f"lvs_{cell}.log")
    return verdict(out, workdir / f"lvs_{cell}.log", cell, count(layout_spice, cell), count(schematic_spice, cell),
                   ports=want)


def verdict(out: Path, log: Path, cell: str, layout: Count, schematic: Count, *,
            ports: Sequence[str] | None) -> LvsResult:
    """The LVS verdict from netgen's report and the device counts of the two netlists (`_netgen_verdict`); then, when
    that is a match and `ports` is given (a cell), the schematic's .SUBCKT line must list exactly these ports in this
    order (names compared without case, as SPICE does). `ports` is None only where the schematic connects by name
    (the block's Verilog)."""
    r = _netgen_verdict(out, log, cell, layout, schematic)
    if r.match and ports is not None and [p.lower() for p in schematic.pins] != [p.lower() for p in ports]:
        return LvsResult(False, f"{cell}: port order: the schematic's .SUBCKT line gives "
                                f"{' '.join(schematic.pins) or 'no ports'}, the cell's order is {' '.join(ports)} "
                                f"(netgen pairs pins by name; a call by position would not)")
    return r


def _netgen_verdict(out: Path, log: Path, cell: str, layout: Count, schematic: Count) -> LvsResult:
    """- a side that cannot be read, or devices on one side only: no match (the message names the cell and counts);
    - no devices on either side (fill, tap): a match only if both netlists have the same pins and netgen found
      the pin lists equivalent with no pin left unmatched;
    - devices on both sides: "Circuits match uniquely." with no property errors and no pin mismatch."""
    for side, c in (("layout", layout), ("schematic", schematic)):
        if c.devices is None:
            return LvsResult(False, f"{cell}: {side} netlist not usable: {c.error}")
    if (layout.devices == 0) != (schematic.devices == 0):
        empty = "layout" if layout.devices == 0 else "schematic"
        return LvsResult(False, f"{cell}: the {empty} has no devices (layout {layout.devices}, schematic "
                                f"{schematic.devices} device(s))")
    if not out.exists():
        return LvsResult(False, f"netgen wrote no report (see {log})")
    text = out.read_text(errors="replace")
    if "Property errors were found" in text:
        return LvsResult(False, f"property errors (see {out})")
    if "failed pin matching" in text:
        return LvsResult(False, f"pin mismatch (see {out})")
    if layout.devices == 0:
        lp, sp = sorted(p.lower() for p in layout.pins), sorted(p.lower() for p in schematic.pins)
        if lp != sp:
            return LvsResult(False, f"{cell}: no devices on either side, and the pins differ (layout "
                                    f"{' '.join(layout.pins) or 'none'}; schematic "
                                    f"{' '.join(schematic.pins) or 'none'})")
        if "Cell pin lists are equivalent" not in text or "(no matching pin)" in text:
            return LvsResult(False, f"{cell}: no devices on either side, and netgen did not match the pins "
                                    f"(see {out})")
        return LvsResult(True, "match (no devices on either side; pins agree)")
    if "Final result: Circuits match uniquely." not in text:
        return LvsResult(False, f"netlists do not match (see {out})")
    return LvsResult(True, "match")
