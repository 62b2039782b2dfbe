"""Hdl21 writer, run by the Python of its own venv (build/hdl-venv: hdl21 and sky130-hdl21 only, requirement 2):
`build/hdl-venv/bin/python hdl.py < circuit.json > netlist.spice`. It reads the circuit as JSON (name, ports,
devices with kit model names and sizes in um), builds an h.Module of the kit's sky130-hdl21 devices and netlists it.
It imports nothing of the project, so the project's venv never needs Hdl21."""
import json
import sys

import hdl21 as h
import sky130_hdl21 as sky130
import sky130_hdl21.primitives as s

DEVICES = {
    "nfet_01v8": s.NMOS_1p8V_STD, "nfet_01v8_lvt": s.NMOS_1p8V_LOW,
    "pfet_01v8": s.PMOS_1p8V_STD, "pfet_01v8_hvt": s.PMOS_1p8V_HIGH,
}


def module(c: dict) -> h.Module:
    m = h.Module(name=c["name"])
    for p in c["ports"]:
        m.add(h.Port(name=p))
    nets = {p: getattr(m, p) for p in c["ports"]}
    for d in c["devices"]:
        for n in (d["d"], d["g"], d["s"], d["b"]):
            if n not in nets:
                nets[n] = m.add(h.Signal(name=n))
        prim = DEVICES[d["model"]](sky130.Sky130MosParams(w=d["w"], l=d["l"], nf=d["nf"]))
        m.add(prim(d=nets[d["d"]], g=nets[d["g"]], s=nets[d["s"]], b=nets[d["b"]]), name=d["name"])
    return m


if __name__ == "__main__":
    h.netlist(module(json.load(sys.stdin)), sys.stdout, fmt="spice")
