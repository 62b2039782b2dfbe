"""The row template on every drawn cell (build/gds, written by `make all`): met1 rails 0.62 um wide centred on both
edges along the whole cell, the nwell's lower edge at the one stated height, and only the kit's devices of each
build in the schematics that LVS matches the layout against. Each check has a planted fault beside it."""
import gdstk
import pytest

from ulvbootlabs import BUILD, cells
from ulvbootlabs.netlist.topology import circuit
from ulvbootlabs.tech import BUILDS, row

NAMES = [(c, b) for c in cells.library() for b in BUILDS]
IDS = [c.full_name(b) for c, b in NAMES]
MET1, NWELL = (68, 20), (64, 20)
KIT_DEVICES = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"}


def _top(name: str) -> gdstk.Cell:
    f = BUILD / "gds" / f"{name}.gds"
    assert f.exists(), f"{f} is missing: run `make all` first (make test does)"
    return next(c for c in gdstk.read_gds(str(f)).cells if c.name == name)


def rail_gaps(top: gdstk.Cell, width: float) -> list[str]:
    """Where the met1 rails (rail_width, centred on y = 0 and y = row height) are not fully covered."""
    r = row()
    out = []
    met1 = top.get_polygons(layer=MET1[0], datatype=MET1[1])
    for name, y in (("VGND", 0.0), ("VPWR", r.height)):
        want = gdstk.rectangle((0, y - r.rail_width / 2), (width, y + r.rail_width / 2))
        missing = gdstk.boolean(want, met1, "not", precision=1e-4)
        if any(p.area() > 1e-6 for p in missing):
            out.append(f"{name} rail not covered over {sum(p.area() for p in missing):.4f} um^2")
    return out


def nwell_bottoms(top: gdstk.Cell) -> set[float]:
    return {round(float(min(p.points[:, 1])), 4) for p in top.get_polygons(layer=NWELL[0], datatype=NWELL[1])}


def width_of(top: gdstk.Cell) -> float:
    (x0, _), (x1, _) = top.bounding_box()
    return round(x1 - x0 - 2 * row().nwell_overhang, 4)


@pytest.mark.parametrize("cell,build", NAMES, ids=IDS)
def test_rails_are_met1_062_centred_on_both_edges(cell, build):
    top = _top(cell.full_name(build))
    assert rail_gaps(top, width_of(top)) == []


def test_rail_one_grid_step_narrower_is_caught():
    """Planted: the inv_4 with its VPWR rail 0.005 um short of its edge, and both rails checked 0.01 um wider."""
    top = _top(cells.load(cells.CELLS / "inv_4").full_name("fast")).copy("planted")
    w = width_of(top)
    assert rail_gaps(top, w) == []
    r = row()
    cut = gdstk.rectangle((-1, r.height + r.rail_width / 2 - 0.005), (w + 1, r.height + 1))
    met1 = top.get_polygons(layer=MET1[0], datatype=MET1[1])
    top.remove(*[p for p in top.polygons if (p.layer, p.datatype) == MET1])
    top.add(*gdstk.boolean(met1, cut, "not", layer=MET1[0], datatype=MET1[1]))
    assert any("VPWR" in g for g in rail_gaps(top, w))


@pytest.mark.parametrize("cell,build", NAMES, ids=IDS)
def test_nwell_edge_at_the_stated_height(cell, build):
    assert nwell_bottoms(_top(cell.full_name(build))) == {row().nwell_y}


def test_nwell_moved_one_grid_step_is_caught():
    top = _top(cells.load(cells.CELLS / "inv_4").full_name("fast")).copy("planted")
    for p in top.polygons:
        if (p.layer, p.datatype) == NWELL:
            p.translate(0, -0.005)
    assert nwell_bottoms(top) != {row().nwell_y}


def device_faults(cell, build: str, devices=None) -> list[str]:
    """The schematic's devices against the statement's list and the build's rule: every device a kit
    nfet_01v8 / nfet_01v8_lvt / pfet_01v8 / pfet_01v8_hvt; in the sleep-lean build every pfet high-Vt (its pull-ups)
    and every nfet but the MOS capacitors nfet_01v8; in the fast build the devices on an output are pfet_01v8 and
    nfet_01v8_lvt (an inner switch may be high-Vt where its cell.toml says so)."""
    devs = devices if devices is not None else circuit(cell, build).devices
    out = []
    for d in devs:
        if d.model not in KIT_DEVICES:
            out.append(f"{d.name}: {d.model} is not one of the kit devices")
        elif d.name.startswith("C"):
            continue  # MOS coupling capacitors: nfet_01v8_lvt in both builds
        elif build == "sleep-lean" and d.model != BUILDS[build][d.model[0]]:
            out.append(f"{d.name}: {d.model} in the sleep-lean build (wants {BUILDS[build][d.model[0]]})")
        elif build == "fast" and {d.d, d.s} & set(cell.outputs) and d.model != BUILDS[build][d.model[0]]:
            out.append(f"{d.name}: {d.model} drives an output of the fast build (wants {BUILDS[build][d.model[0]]})")
    return out


@pytest.mark.parametrize("cell,build", NAMES, ids=IDS)
def test_devices_are_the_kit_devices_of_each_build(cell, build):
    assert device_faults(cell, build) == []


def test_svt_pullup_in_sleep_lean_and_hvt_output_in_fast_are_caught():
    from dataclasses import replace
    inv = cells.load(cells.CELLS / "inv_4")
    lean = circuit(inv, "sleep-lean").devices
    assert device_faults(inv, "sleep-lean", [replace(d, model="pfet_01v8") if d.name.startswith("MP") else d
                                             for d in lean])
    fast = circuit(inv, "fast").devices
    assert device_faults(inv, "fast", [replace(d, model="pfet_01v8_hvt") if d.name.startswith("MP") else d
                                       for d in fast])
    assert device_faults(inv, "fast", [replace(d, model="nfet_03v3_nvt") for d in fast])
