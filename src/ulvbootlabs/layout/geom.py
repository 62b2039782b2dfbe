"""Stick diagram -> rectangles per layer, in um. Shapes follow the rule values in tech/row.toml.

Each symbol draws a core shape at its tile centre and, for wires (poly, li1, met1), an arm towards every
4-neighbour that carries the same layer, so runs of symbols become continuous wires of rule width.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..stick import Stick
from ..tech import BUILDS, row, rule, snap

Rect = tuple[float, float, float, float]
CAP_DEVICE = "nfet_01v8_lvt"  # 'K': MOS capacitor gates in every build (most capacitance per um^2 at 0.45 V)
HVT_DEVICE = "pfet_01v8_hvt"  # 'H': a pfet that must leak little in every build (the fast build's pfets are svt)
FIXED = {"K": CAP_DEVICE, "H": HVT_DEVICE}


@dataclass
class Layout:
    name: str
    width: float
    height: float
    shapes: dict[str, list[Rect]] = field(default_factory=dict)
    gates: list[tuple[str, Rect]] = field(default_factory=list)  # (kit device, channel rect)
    pins: list[tuple[str, str, str, Rect]] = field(default_factory=list)  # name, direction, layer, rect

    def add(self, layer: str, r: Rect) -> None:
        x0, y0, x1, y1 = (snap(v) for v in r)
        if x1 > x0 and y1 > y0:
            self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))


WIRE = {"poly": set("GKH|-o+#*"), "li": set("xTo=v+"), "met1": set("vm*")}
SOLID = set("GKH#")  # poly symbols that fill their row's height, so side-by-side they form one wide shape


def _has(st: Stick, build: str, layer: str, j: int, i: int) -> bool:
    if st.at(build, j, i) in WIRE[layer]:
        return True
    return layer == "met1" and st.met1_at(build, j, i) in "mv"


def _half(layer: str) -> float:
    return {"poly": rule("poly_width") / 2, "li": rule("li_width") / 2, "met1": 0.115}[layer]


def build_layout(st: Stick, build: str, name: str, power=("VPWR", "VGND", "VPB", "VNB")) -> Layout:
    R = row()
    cp, rp = R.col_pitch, R.row_pitch
    W = round(st.sites(build) * R.site_width, 3)
    H = R.height
    lay = Layout(name, W, H)
    dev = BUILDS[build]
    g = st.grid(build)
    lc = rule("licon_size") / 2
    dx = lc + rule("licon_diff_encl1")  # diffusion half-width around a contact column
    margin = {"diff": rule("diff_space") / 2, "poly": rule("poly_space") / 2, "tap": rule("diff_space") / 2}
    # Transistor diffusion keeps its threshold implant (lvtn/hvtp, 0.18 around the gate) half a spacing from
    # the top and bottom edges, so cells in flipped rows that share a rail never face each other closer than
    # lvtn.2/hvtp.2 allow. (Across the side edges the gates are further in anyway.)
    vmargin = {"diff": rule("vt_space") / 2 + rule("vt_gate_encl")}

    def clip(r: Rect, kind: str) -> Rect:
        m = margin[kind]
        v = vmargin.get(kind, m)
        return (max(r[0], m), max(r[1], v), min(r[2], W - m), min(r[3], H - v))

    for i, line in enumerate(g):
        y = rp / 2 + i * rp
        inwell = i >= R.nwell_row
        for j, ch in enumerate(line, 1):
            x = j * cp
            tile = (x - dx, y - rp / 2, x + dx, y + rp / 2)
            if ch in "dGKHx":
                lay.add("pdiff" if inwell else "ndiff", clip(tile, "diff"))
            if ch in "tT":
                lay.add("ntap" if inwell else "ptap", clip(tile, "tap"))
            cut = (x - lc, y - lc, x + lc, y + lc)
            if ch == "x":
                lay.add("pdiffc" if inwell else "ndiffc", cut)
            if ch == "T":
                lay.add("nsc" if inwell else "psc", cut)
            if ch == "o":
                lay.add("polycont", cut)
                pe = lc + rule("licon_poly_encl")
                lay.add("poly", (x - pe, y - rp / 2 + 0.005, x + pe, y + rp / 2 - 0.005))
            if ch == "v":
                lay.add("mcon", cut)
            if ch in "GKH":
                pw = rule("poly_width") / 2
                x0 = x - cp / 2 if st.at(build, j - 1, i) == ch else x - pw
                x1 = x + cp / 2 if st.at(build, j + 1, i) == ch else x + pw
                kind = FIXED.get(ch) or dev["p" if inwell else "n"]
                chan = clip((x0, y - rp / 2, x1, y + rp / 2), "diff")  # the channel is where diffusion is
                lay.gates.append((kind, tuple(snap(v) for v in chan)))
            if st.met1_at(build, j, i) == "v":
                lay.add("mcon", cut)
            for layer, syms in WIRE.items():
                if not _has(st, build, layer, j, i):
                    continue
                h = _half(layer)
                hy = h
                if layer == "li" and ch in "xT":
                    hy = lc + rule("li_licon_encl1")  # li.5: 0.08 past the licon, vertically on diffusion
                hx = h
                if layer == "li" and ch == "o":
                    hx = lc + rule("li_licon_encl1")  # li.5: horizontally on a poly contact
                if layer == "poly" and ch == "o":
                    hy = lc + rule("licon_poly_encl1")
                if layer == "poly" and ch in SOLID:
                    hy = rp / 2
                if layer == "met1" and "v" in (ch, st.met1_at(build, j, i)):
                    hy = lc + rule("met1_mcon_encl1")
                core = (x - hx, y - hy, x + hx, y + hy)
                lay.add(layer, clip(core, "poly") if layer == "poly" else core)
                for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    if _has(st, build, layer, j + dc, i + dr):
                        nb = st.at(build, j + dc, i + dr)
                        ah = h
                        if dr == 0 and layer == "poly" and (ch == "o" or (ch in SOLID and nb in SOLID)):
                            ah = hy  # a poly-contact pad spreads; wide poly stays solid
                        arm = (min(x, x + dc * cp) - (h if dc == 0 else 0), min(y, y + dr * rp) - (ah if dr == 0 else 0),
                               max(x, x + dc * cp) + (h if dc == 0 else 0), max(y, y + dr * rp) + (ah if dr == 0 else 0))
                        lay.add(layer, clip(arm, "poly") if layer == "poly" else arm)
                # a vertical li1 strap in the end rows reaches the rail
                if layer == "li" and i in (0, len(g) - 1):
                    ry = 0.0 if i == 0 else H
                    lay.add(layer, (x - h, min(y, ry), x + h, max(y, ry)))
    _template(lay, st, build, power)
    return lay


def _template(lay: Layout, st: Stick, build: str, power) -> None:
    """Rails, wells and pins common to every cell of the row template."""
    R = row()
    W, H = lay.width, lay.height
    rw, lw = R.rail_width / 2, R.li_rail_width / 2
    ov = R.nwell_overhang
    for y, net in ((0.0, "VGND"), (H, "VPWR")):
        lay.add("met1", (0, y - rw, W, y + rw))
        lay.add("li", (0, y - lw, W, y + lw))
        for k in range(st.sites(build)):
            x = R.site_width * (k + 0.5)
            c = rule("mcon_size") / 2
            lay.add("mcon", (x - c, y - c, x + c, y + c))
        if net in power:
            lay.pins.append((net, "inout", "met1", (0, y - rw, W, y + rw)))
    lay.add("nwell", (-ov, R.nwell_y, W + ov, H + ov))
    pw = (0, 0, W, R.row_pitch)
    lay.add("pwell", pw)
    if "VPB" in power:
        lay.pins.append(("VPB", "inout", "nwell", (0, R.nwell_y, W, H)))
    if "VNB" in power:
        lay.pins.append(("VNB", "inout", "pwell", pw))
    for p in st.pins(build):
        x, y = p.col * R.col_pitch, R.row_pitch / 2 + p.row * R.row_pitch
        h = rule("li_width") / 2
        lay.pins.append((p.name, p.direction, "li", (snap(x - h), snap(y - h), snap(x + h), snap(y + h))))
