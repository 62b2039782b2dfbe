"""One-page datasheet per cell: layout picture, delay and energy against load, both builds and corners, side by
side with the kit's sky130_fd_sc_hd__inv_16, buf_8 and clkbuf_16 simulated on the same bench at the same supply
(the kit cells are only simulated, from the kit's own SPICE netlists, never copied)."""
from __future__ import annotations

from pathlib import Path

from .. import BUILD, ROOT
from ..cells import Cell, library
from ..characterize import MID, Tables, characterize, load, save
from ..tech import BUILDS, CORNERS, PDK, VDD
from ..verify.tools import TEMPLATES, run
from .liberty import footprint

OUT = ROOT / "docs" / "datasheets"
KIT_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT = {"inv_16": ("Y", "~A"), "buf_8": ("X", "A"), "clkbuf_16": ("X", "A")}
KIT_AXES = "sleep-lean"  # the kit's hd cells use nfet_01v8 and pfet_01v8_hvt, as the sleep-lean build does


def kit_cell(name: str) -> Cell:
    out, fn = KIT[name]
    return Cell(name=name, folder=Path("."), kind="logic", topology="", description=f"sky130_fd_sc_hd__{name}",
                lab=None, function={out: fn}, inputs=["A"], outputs=[out], params={})


def kit_tables(name: str, corner: str) -> Tables:
    f = BUILD / "char" / f"kit__{name}.{corner}.json"
    if not f.exists():
        c = kit_cell(name)
        t = characterize(c, KIT_AXES, corner, KIT_SPICE, f"sky130_fd_sc_hd__{name}", BUILD / "work" / f"kit_{name}")
        save(t, f)
    return load(f)


def picture(gds: Path, png: Path) -> None:
    run(["klayout", "-zz", "-r", str(TEMPLATES / "picture.py"), "-rd", f"gds={gds.resolve()}", "-rd",
         f"png={png.resolve()}"], png.parent, BUILD / "work" / f"picture_{gds.stem}.log")


def plot(cell: Cell, tabs: dict, kit: dict, png: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(1, 2, figsize=(9, 3.2))
    loads = None
    for (label, t), style in zip(list(tabs.items()) + list(kit.items()), ["-o", "-s", "--^", "--v", ":x", ":+"]):
        loads = [c * 1e15 for c in t.loads]
        i = MID[0]
        d = [(r + f) / 2 * 1e6 for r, f in zip(t.arcs["cell_rise"][i], t.arcs["cell_fall"][i])]
        e = [(r + f) / 2 * 1e15 for r, f in zip(t.energy["rise"][i], t.energy["fall"][i])]
        ax[0].loglog(loads, d, style, label=label)
        ax[1].loglog(loads, [max(v, 1e-6) for v in e], style, label=label)
    ax[0].set(xlabel="load (fF)", ylabel="mean delay (us)", title="delay, tt 0.45 V")
    ax[1].set(xlabel="load (fF)", ylabel="internal energy (fJ)", title="energy per edge, tt 0.45 V")
    ax[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def _mid(t: Tables, kind: str) -> float:
    i, j = MID
    return t.arcs[kind][i][j]


def _energy(t: Tables) -> float:
    i, j = MID
    return (t.energy["rise"][i][j] + t.energy["fall"][i][j]) / 2


def page(cell: Cell, widths: dict[str, float]) -> str:
    tabs = {b: {k: load(BUILD / "char" / f"{cell.full_name(b)}.{k}.json") for k in CORNERS} for b in BUILDS}
    lines = [f"# {cell.name}", "", cell.description, "",
             f"Function: {', '.join(f'{o} = {e}' for o, e in cell.function.items()) or 'none (physical cell)'}; "
             f"footprint `{footprint(cell)}`; height 5.10 um.", "",
             f"![layout of {cell.full_name('fast')}]({cell.name}.fast.png) ![layout of {cell.full_name('sleep-lean')}]"
             f"({cell.name}.lean.png)", ""]
    rows = ["| build | corner | area um^2 | input cap fF | rise us | fall us | rise slew us | fall slew us "
            "| energy fJ | leakage pW (per input state) |", "|---|---|---|---|---|---|---|---|---|---|"]
    kit = {f"kit {n} {k}": kit_tables(n, k) for n in KIT for k in CORNERS} if cell.inputs else {}
    for b in BUILDS:
        for k in CORNERS:
            t = tabs[b][k]
            leak = ", ".join(f"{s or 'all'}: {v * 1e12:.3g}" for s, v in sorted(t.leakage.items()))
            if cell.inputs:
                e = _energy(t)
                rows.append(f"| {b} | {k} | {widths[b] * 5.1:.2f} | {t.input_cap * 1e15:.3g} | "
                            f"{_mid(t, 'cell_rise') * 1e6:.4g} | {_mid(t, 'cell_fall') * 1e6:.4g} | "
                            f"{_mid(t, 'rise_transition') * 1e6:.4g} | {_mid(t, 'fall_transition') * 1e6:.4g} | "
                            f"{e * 1e15:.3g} | {leak} |")
            else:
                rows.append(f"| {b} | {k} | {widths[b] * 5.1:.2f} | - | - | - | - | - | - | {leak} |")
    for label, t in kit.items():
        leak = ", ".join(f"{s}: {v * 1e12:.3g}" for s, v in sorted(t.leakage.items()))
        e = _energy(t)
        rows.append(f"| {label} | (kit) | - | {t.input_cap * 1e15:.3g} | {_mid(t, 'cell_rise') * 1e6:.4g} | "
                    f"{_mid(t, 'cell_fall') * 1e6:.4g} | {_mid(t, 'rise_transition') * 1e6:.4g} | "
                    f"{_mid(t, 'fall_transition') * 1e6:.4g} | {e * 1e15:.3g} | {leak} |")
    i, j = MID
    lines += rows + ["", f"Delays, slews and energy (the mean of the rise and fall internal energy, leakage left "
                         f"out) at the middle table point: input transition (10-90 %) index {i + 1} of each library's "
                         f"axis, load {tabs['fast']['tt'].loads[j] * 1e15:g} fF; leakage in the steady state, drawn "
                         f"from VPWR and VPB; all at {VDD} V, from ngspice on the Magic extraction (C-only "
                         "parasitics). tt is 25 C, ss -40 C. The kit rows simulate the kit's own netlists on the same "
                         "bench with the sleep-lean axes. Every figure is checked against an independent bench "
                         "(reports/liberty-check.md, tests/test_liberty_check.py).", ""]
    if cell.inputs:
        plot(cell, {f"{b} tt": tabs[b]["tt"] for b in BUILDS}, {k: v for k, v in kit.items() if k.endswith("tt")},
             OUT / f"{cell.name}.plot.png")
        lines += [f"![delay and energy against load]({cell.name}.plot.png)", ""]
    return "\n".join(lines)


def generate(cells: list[Cell] | None = None) -> Path:
    from . import width
    OUT.mkdir(parents=True, exist_ok=True)
    for c in cells or library():
        for b, short in (("fast", "fast"), ("sleep-lean", "lean")):
            picture(BUILD / "gds" / f"{c.full_name(b)}.gds", OUT / f"{c.name}.{short}.png")
        (OUT / f"{c.name}.md").write_text(page(c, {b: width(c, b) for b in BUILDS}))
        print(f"datasheet {c.name}", flush=True)
    return OUT
