"""The bench's own copy of a cell's netlist: one `.subckt` cut out of a file, its elements in a fixed order; and
the bench's own reading of it: its transistors (fets) and the net of an R+C terminal (net).

Magic writes the elements of an extraction in an order that varies between runs, and ngspice's last digits move
with that order; so the copy sorts its element lines (by their text without the element name, the two nodes of a
capacitor in order) and numbers them afresh. The kit's netlist file holds every cell of the kit; only the one
`.subckt` asked for is copied.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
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


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix: '0.99' -> 0.99, '650000u' -> 0.65, '1e+06u' -> 1.0 (the kit's netlist
    writes its widths so; under the models' `.option scale=1e-6` both mean um)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def net(node: str) -> str:
    """The net of an R+C extraction's node: Magic names device terminals <net>.t<k> and inner nodes <net>.n<k>."""
    return re.sub(r"\.[tn]\d+$", "", node)


@dataclass(frozen=True)
class Fet:
    """One transistor: its instance name, terminals, model (the kit's name) and parameters as written."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: str

    @property
    def kind(self) -> str:
        return "p" if "pfet" in self.model else "n"

    def num(self, key: str) -> float:
        """A numeric parameter (w, l, ad, pd, as, ps, ...), 0 when absent."""
        return next((spice_number(p.split("=", 1)[1]) for p in self.params.split()
                     if p.lower().startswith(f"{key}=")), 0.0)

    @property
    def w(self) -> float:
        return self.num("w")

    @property
    def l(self) -> float:
        return self.num("l")


def fets(lines: list[str]) -> list[Fet]:
    """The transistors among element lines (a subcircuit's body, or a netlist copy's lines), in their order."""
    out = []
    for line in lines:
        f = line.split()
        if len(f) >= 6 and f[0][0].upper() == "X" and "fet" in f[5]:
            out.append(Fet(f[0], f[1], f[2], f[3], f[4], f[5], " ".join(f[6:])))
    return out
