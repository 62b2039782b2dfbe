"""Reading Magic's extracted driver netlists: transistors with their terminals (R+C node names like `a_1903_74.t0`),
the nets that touch diffusion, and the schematic name of each layout net (matched through netgen-style device
roles). Used by the junction check, the grader's boosted-node benches and the what-if tool."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Fet:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict

    @property
    def kind(self) -> str:
        return "n" if "nfet" in self.model else "p"


def _body(netlist: Path, name: str) -> list[str]:
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise ValueError(f"no .subckt {name} in {netlist}")
    return m.group(1).splitlines()


def fets(netlist: Path, name: str) -> list[Fet]:
    """The transistors (X or M lines whose model is a kit nfet/pfet) of one subcircuit."""
    out = []
    for line in _body(netlist, name):
        f = line.split()
        if not f or f[0][0].upper() not in "XM" or len(f) < 6:
            continue
        model = f[5]
        if "fet" not in model.lower():
            continue
        params = {}
        for kv in f[6:]:
            if "=" in kv:
                k, v = kv.split("=", 1)
                try:
                    params[k.lower()] = float(re.sub(r"[a-zA-Z]+$", "", v) or 0)
                except ValueError:
                    pass
        out.append(Fet(f[0], f[1], f[2], f[3], f[4], model.lower(), params))
    return out


def diffusion_nodes(netlist: Path, name: str) -> dict[str, str]:
    """Every net on a transistor's drain or source -> the diffusion types it touches ('n', 'p' or 'np')."""
    kinds: dict[str, set] = {}
    for t in fets(netlist, name):
        for node in (t.d, t.s):
            kinds.setdefault(node, set()).add(t.kind)
    return {k: "".join(sorted(v)) for k, v in kinds.items()}


def net_of(node: str) -> str:
    """The extracted net a R+C node belongs to: `a_1903_74.t0` -> `a_1903_74`, `VPWR.n3` -> `VPWR`."""
    return re.sub(r"\.[tn]\d+$", "", node)


def schematic_names(netlist: Path, name: str, cell: str, build: str) -> dict[str, str]:
    """Extracted net -> schematic net (v1p, v2n, x, ...), by matching the extraction's transistors (parallel
    fingers merged) to the cell's schematic (netlist/topology.py) on model, size and the nets already named,
    starting from the ports. Nets it cannot pin down keep their extracted names."""
    from .. import cells as cells_mod
    from ..netlist.topology import circuit

    sch = circuit(cells_mod.load(cells_mod.CELLS / cell), build)
    ports = {p.upper(): p for p in sch.ports}
    alias = {"VPB": "VPWR", "VNB": "VGND"}
    merged: dict[tuple, float] = {}
    for t in fets(netlist, name):
        key = (t.model.replace("sky130_fd_pr__", ""), round(t.params.get("l", 0.15), 2), t.g, tuple(sorted((t.d, t.s))))
        merged[key] = merged.get(key, 0.0) + t.params.get("w", 0.0)
    ext = [(m, l, g, sd, round(w, 2)) for (m, l, g, sd), w in merged.items()]
    ref = [(d.model, round(d.l, 2), d.g, (d.d, d.s), round(d.w, 2)) for d in sch.devices]
    names = {n: alias.get(n.upper(), ports.get(n.upper(), "")) for e in ext for n in (e[2], *e[3])}
    names = {k: v for k, v in names.items() if v}
    used_ref: set[int] = set()
    progress = True
    while progress:
        progress = False
        for e in ext:
            m, l, g, sd, w = e
            cands = []
            for j, r in enumerate(ref):
                if j in used_ref or r[0] != m or r[1] != l or abs(r[4] - w) > 0.02:
                    continue
                rg = alias.get(r[2], r[2])
                if g in names and names[g] != rg:
                    continue
                for order in (r[3], r[3][::-1]):
                    rs = [alias.get(x, x) for x in order]
                    if all(names.get(x, y) == y for x, y in zip(sd, rs)):
                        cands.append((j, rg, rs))
            js = {c[0] for c in cands}
            if len(js) != 1:
                continue
            orients = {tuple(c[2]) for c in cands}
            j = js.pop()
            binds = [(g, cands[0][1])]
            if len(orients) == 1:
                binds += list(zip(sd, cands[0][2]))
            elif sd[0] == sd[1]:
                binds.append((sd[0], cands[0][2][0]))
            for x, y in binds:
                if x not in names and y not in names.values():
                    names[x] = y
                    progress = True
            if len(orients) == 1 and all(x in names for x in (g, *sd)):
                used_ref.add(j)
                progress = True
    return {k: v for k, v in names.items() if k != v}


_VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


def _rounded(line: str, digits: int) -> str:
    """An R or C line with its value (the last field, a number and an optional scale suffix) to `digits` significant
    digits."""
    f = line.split()
    m = _VALUE.match(f[-1])
    if m:
        f[-1] = f"{float(m.group(1)):.{digits}g}{m.group(2)}"
    return " ".join(f)


def canonical(netlist: Path, out: Path, digits: int | None = None) -> Path:
    """A copy of an extracted netlist with its element lines in a fixed order. Magic writes the same elements in
    a varying order from run to run, and ngspice's results move in the last digits with the order. With `digits`,
    every R and C value is also rounded to that many significant digits: Magic's R+C extraction gives a capacitor
    a last digit that varies from run to run (1.18277f / 1.18276f on the same layout), which is enough to tip a
    figure printed at a rounding boundary, or the choice between two nodes at the same level."""
    lines = netlist.read_text().replace("\n+", " ").splitlines()
    head, body, tail = [], [], []
    for ln in lines:
        low = ln.lower()
        if not body and not low.startswith((".ends",)) and (not ln.strip() or ln.startswith("*") or low.startswith(".subckt")):
            head.append(ln)
        elif low.startswith(".ends") or tail:
            tail.append(ln)
        else:
            body.append(ln)
    if digits is not None:
        body = [_rounded(ln, digits) if ln[:1] in "CcRr" else ln for ln in body]
    caps = sorted(tuple(sorted(ln.split()[1:3])) + (ln.split()[3],) for ln in body if ln[:1] in "Cc")
    devs = sorted(ln.split(None, 1)[1] for ln in body if ln[:1] in "Xx")  # by terminals and values, not name
    others = sorted(ln for ln in body if ln[:1] not in "CcXx")
    text = (head + [f"X{k} {d}" for k, d in enumerate(devs)] + others
            + [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(caps)] + tail)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return out
