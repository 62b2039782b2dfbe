"""Boosted nodes of the bootstrapped drivers: where they are in the extraction, and how deep they should go.

The mark (requirement 4 of the statement): the boosted node's excursion beyond its rail must reach the
charge-sharing value VDD * Cb / (Cb + Cpar), computed from the extracted capacitances, within 10 % (the rubric's
`depth__error`, both ways: |excursion - VDD Cb/(Cb+Cpar)| / (VDD Cb/(Cb+Cpar)) <= 0.1).
- Cb: the MOS coupling capacitor of the side (the device between the kick node x and the group, as extracted, its
  charge from the kit's model) as a large-signal capacitance: the charge it moves on the group side over the change
  of its own voltage, from the precharged state to the group's level below.
- Cpar: the rest of the boosted group's capacitance at that level (every other device terminal on the group's nets,
  from the models, and every extracted capacitor), incremental: dQ/dV of the group less the coupling device's.

Both come from one ngspice deck on the R+C extraction, the charge balance of the group. When the input switches,
the switches join a group of nodes (boot_ee: vp, vneg1, vneg2 on the rising edge) that were precharged to given
rails (vneg1 to 0, vp and vneg2 to VDD), and the kick node x swings by VDD across the coupling capacitor. Nothing
else charges the group, so its total charge is conserved:

    Q_group(V, final terminals) = Q_group(initial voltages, initial terminals)

where Q_group is the charge on every device terminal on the group's nets plus every extracted capacitor times the
voltage across it. The final terminals are the input, x and the output at their new rails. V is found by ngspice:
the group nodes and x are forced by sources, first to their initial voltages, then the input, x and the output move
to their final values, then the group (one common voltage) sweeps; V is where the charge delivered to the group is
zero. The deck is quasi-static: every move and the sweep take hundreds of ns, so the extraction's resistances (the
taps' paths to the capacitors' bodies, up to ~8 kohm, the coupling gates' poly) carry no charging current when the
charges are read (a 1-2 ns sweep moved V by up to 9 mV). With linear capacitors and every part of the group
precharged to the same rail, V is the textbook level: rail -/+ VDD * Cb / (Cb + Cpar). Parts precharged to the
opposite rail (boot_ee's vp and vneg2 sit at VDD before the rise) take charge back, so the drawn drivers reach
only 0.25-0.52 of the textbook value (README, the depth table): the level V is printed beside the mark to say why,
and is not itself a mark.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..tech import VDD
from ..verify.extracted import fets, net_of, schematic_names
from .spice import header, spice, subckt_with_ports

# deck times (s): set the precharged state, move A/x/Y, join the group, start the sweep, sweep; quasi-static (doc)
T_SET, T_MOVE, T_JOIN, T_START, T_SWEEP = 1e-6, 1e-7, 1.2e-6, 1e-7, 2e-7
TSTEP = "1n"


class BoostError(Exception):
    pass


def _val(s: str | float, vdd: float) -> float:
    return vdd * float(str(s).upper().replace("VDD", "1")) if "VDD" in str(s).upper() else float(s)


def find_nodes(pex: Path, rc: Path, name: str, part: str, build: str, wanted: list[str]) -> dict[str, str]:
    """Schematic net name -> a node of that net in the R+C netlist (the output device's gate where it is one)."""
    sch = {v: k for k, v in schematic_names(pex, name, part, build).items()}
    out = {}
    rc_fets = fets(rc, name)
    for w in wanted:
        if w not in sch:
            raise BoostError(f"node {w} of the schematic is not found in the extraction (is it drawn and joined "
                             "as in the schematic?)")
        net = sch[w].rstrip("#")
        gates = [t.g for t in rc_fets if net_of(t.g) == net and "y" in (net_of(t.d).lower(), net_of(t.s).lower())]
        terms = sorted({n for t in rc_fets for n in (t.d, t.g, t.s) if net_of(n) == net})
        if not (gates or terms):
            raise BoostError(f"node {w} ({net}) has no terminal in the R+C extraction")
        out[w] = (gates or terms)[0]
    return out


@dataclass
class Expected:
    side: str
    v: float  # the group's level by charge conservation (V): the explanation, not the mark
    cb_eff: float  # F, coupling device(s) large-signal over the actual swing
    cpar: float  # F, the group's other incremental capacitance at the final bias
    textbook: float  # V, the statement's mark as an excursion beyond the rail: VDD * Cb / (Cb + Cpar)
    group: dict  # schematic node -> initial voltage

    def describe(self) -> str:
        init = ", ".join(f"{k} from {v:g} V" for k, v in self.group.items())
        return (f"{self.side}: VDD*Cb/(Cb+Cpar) {self.textbook * 1000:.1f} mV beyond the rail "
                f"(Cb {self.cb_eff * 1e15:.1f} fF, Cpar {self.cpar * 1e15:.1f} fF); charge conservation ({init}) "
                f"gives {self.v * 1000:.1f} mV")


def coupling_devices(rc: Path, name: str, kick_net: str, group_nets: set[str]) -> list:
    """The MOS coupling capacitor(s): one side (gate, or source = drain) on the kick net, the other on the group."""
    out = []
    for t in fets(rc, name):
        g, d, s = net_of(t.g), net_of(t.d), net_of(t.s)
        if d == s and ((g == kick_net and d in group_nets) or (d == kick_net and g in group_nets)):
            out.append((t, "gate" if g in group_nets else "channel"))
    return out


def expected(rc: Path, name: str, nodes: dict[str, str], spec: dict, side: str, corner: str, workdir: Path,
             vdd: float = VDD, function_high_on_rise: bool = True) -> Expected:
    """Charge-conservation level of one boosted group (spec: edge, group {node: initial}, kick {node: [v0, v1]})."""
    rise = spec["edge"] == "rise"
    group = {n: _val(v, vdd) for n, v in spec["group"].items()}
    (kick, (k0, k1)), = spec["kick"].items()
    k0, k1 = _val(k0, vdd), _val(k1, vdd)
    a0, a1 = (0.0, vdd) if rise else (vdd, 0.0)
    y1 = vdd if rise == function_high_on_rise else 0.0
    y0 = vdd - y1
    rail = 0.0 if spec.get("rail", "0") in ("0", 0) else vdd
    vs, ve = rail, (rail - vdd if rail == 0.0 else rail + vdd)
    forced = {n: nodes[n] for n in group}
    forced[kick] = nodes[kick]
    work = workdir / f"charge_{side}_{corner}"
    sub = work / f"{name}.ports.spice"
    ports = subckt_with_ports(rc, name, list(forced.values()), sub)
    net_by_node = {v: k for k, v in forced.items()}
    t1, t2, t3, t4 = T_SET, T_SET + T_MOVE, T_JOIN, T_JOIN + T_START

    def pwl(v0: float, v1: float, ta: float, tb: float) -> str:
        return f"pwl(0 {v0:g} {ta:.4g} {v0:g} {tb:.4g} {v1:g})"

    lines = header(corner, work, title=f"charge conservation, {side} boost") + [f".include {sub.resolve()}"]
    conn = []
    for p in ports:
        u = p.upper()
        if p in net_by_node:
            conn.append(f"f_{net_by_node[p]}")
        else:
            conn.append("vdd" if u in ("VPWR", "VPB") else "0" if u in ("VGND", "VNB") else "a" if u == "A"
                        else "y" if u in ("Y", "X") else p)
    lines += [f"VDD vdd 0 {vdd:g}", f"VA a 0 {pwl(a0, a1, t1, t2)}", f"VY y 0 {pwl(y0, y1, t1, t2)}",
              f"Xd {' '.join(conn)} {name}", f"VK f_{kick} 0 {pwl(k0, k1, t1, t2)}"]
    sweep = f"{T_SWEEP + t4:.4g} {ve:g}"
    for n, v0 in group.items():
        lines.append(f"VG_{n} f_{n} 0 pwl(0 {v0:g} {t3:.4g} {v0:g} {t4:.4g} {vs:g} {sweep})")
    # the coupling device alone, on sources that repeat the same waveforms: its charge over the same swing
    kick_net = net_of(nodes[kick])
    gnets = {net_of(nodes[n]): n for n in group}
    caps = coupling_devices(rc, name, kick_net, set(gnets))
    if not caps:
        raise BoostError(f"no coupling capacitor between {kick} and the {side} group in the extraction")
    for i, (t, group_side) in enumerate(caps):
        gnode = gnets[net_of(t.g)] if group_side == "gate" else gnets[net_of(t.d)]
        v0 = group[gnode]
        lines.append(f"VCG{i} cg{i} 0 pwl(0 {v0:g} {t3:.4g} {v0:g} {t4:.4g} {vs:g} {sweep})")
        lines.append(f"VCK{i} ck{i} 0 {pwl(k0, k1, t1, t2)}")
        params = " ".join(f"{k}={v:g}" for k, v in t.params.items() if k in ("w", "l", "ad", "as", "pd", "ps"))
        g, sd = (f"cg{i}", f"ck{i}") if group_side == "gate" else (f"ck{i}", f"cg{i}")
        lines.append(f"XC{i} {sd} {g} {sd} 0 {t.model} {params}")
    qsum = " + ".join(f"i(VG_{n})" for n in group)
    csum = " + ".join(f"i(VCG{i})" for i in range(len(caps)))
    dv = (ve - vs) / 40
    lines += [".control", f"tran {TSTEP} {t4 + T_SWEEP:.4g} 0 {TSTEP}", f"let q = integ({qsum})",
              f"let qc = integ({csum})",
              f"meas tran tstar when q=0 from={t4:.4g}", f"meas tran vstar find v(f_{next(iter(group))}) when q=0 "
              f"from={t4:.4g}", f"meas tran qcs find qc when q=0 from={t4:.4g}",
              f"let tplus = tstar + {T_SWEEP / 40:.4g}", "meas tran qp find q at=$&tplus",
              "meas tran qcp find qc at=$&tplus", ".endc", ".end"]
    got = spice("\n".join(lines) + "\n", work, "charge")
    if "vstar" not in got:
        raise BoostError(f"{side}: the group's charge does not balance between {vs:g} and {ve:g} V "
                         f"(see {work}/charge.log)")
    v = got["vstar"]
    # coupling device: its charge on the group side, over the change of its voltage (group side - kick side)
    t0, side0 = caps[0]
    v0c = group[gnets[net_of(t0.g if side0 == "gate" else t0.d)]]
    dvc = (v - k1) - (v0c - k0)
    cb = abs(got.get("qcs", 0.0) / dvc) if dvc else 0.0
    ctot = abs(got.get("qp", 0.0) / dv)
    cb_inc = abs((got.get("qcp", 0.0) - got.get("qcs", 0.0)) / dv)
    cpar = max(ctot - cb_inc, 0.0)
    tb = vdd * cb / (cb + cpar) if cb + cpar > 0 else 0.0
    return Expected(side, v, cb, cpar, tb, group)


def excursion(v: float, rail: float) -> float:
    """How far beyond its rail a level is (positive when boosted)."""
    return (rail - v) if rail == 0.0 else (v - rail)


def rail_of(spec: dict, vdd: float = VDD) -> float:
    return 0.0 if str(spec.get("rail", "0")) == "0" else vdd
