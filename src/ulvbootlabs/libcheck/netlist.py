"""The bench's own copy of a cell's netlist: one `.subckt` cut out of a file, its elements in a fixed order.

Magic writes the elements of an extraction in an order that varies between runs, and ngspice's last digits move
with that order; so the copy sorts its element lines (by their text without the element name, the two nodes of a
capacitor in order) and numbers them afresh. The kit's netlist file holds every cell of the kit; only the one
`.subckt` asked for is copied.
"""
from __future__ import annotations

import re
from pathlib import Path


def _logical_lines(text: str) -> list[str]:
    """Lines with SPICE continuations ('+' at the start of the next line) joined; comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def cut(text: str, name: str) -> tuple[list[str], list[str]]:
    """(ports, element lines) of `.subckt name` in a netlist text."""
    lines = _logical_lines(text)
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            ports = [p for p in f[2:] if "=" not in p]
            body = []
            for elem in lines[i + 1:]:
                if elem.split()[0].lower() == ".ends":
                    return ports, body
                body.append(elem)
            raise ValueError(f".subckt {name} has no .ends")
    raise ValueError(f"no .subckt {name}")


def _key(elem: str) -> tuple[str, str]:
    f = elem.split()
    kind = f[0][0].upper()
    rest = f[1:]
    if kind == "C" and len(rest) >= 3:
        rest = sorted(rest[:2]) + rest[2:]
    return kind, " ".join(rest)


def canonical(name: str, ports: list[str], body: list[str]) -> str:
    """The subckt text with its elements sorted and renamed <kind><n> in that order."""
    keyed = sorted(_key(e) for e in body)
    count: dict[str, int] = {}
    out = [f".subckt {name} {' '.join(ports)}"]
    for kind, rest in keyed:
        n = count.get(kind, 0)
        count[kind] = n + 1
        out.append(f"{kind}{n} {rest}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def copy(netlist: Path, name: str, folder: Path) -> tuple[Path, list[str]]:
    """Write the sorted copy of `.subckt name` from `netlist` into folder; return (path, ports)."""
    ports, body = cut(netlist.read_text(), name)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{re.sub(r'[^A-Za-z0-9_.-]', '_', name)}.cell.spice"
    path.write_text(f"* {name} from {netlist.name}, elements sorted by ulvbootlabs.libcheck\n"
                    + canonical(name, ports, body))
    return path, ports
