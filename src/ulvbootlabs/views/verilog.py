"""Behavioural Verilog per library, with specify delays from the tt Liberty tables."""
from __future__ import annotations

from ..cells import Cell
from ..characterize import MID, Tables

SPOT = MID  # the table point (slew index, load index) quoted in specify blocks: the middle one, which the
# independent bench re-simulates (libcheck)


def module_text(cell: Cell, build: str, t: Tables | None) -> str:
    name = cell.full_name(build)
    sig = cell.outputs + cell.inputs
    ports = ", ".join(sig + cell.power)
    out = ["`celldefine", f"module {name} ({ports});"]
    out += [f"  output {o};" for o in cell.outputs] + [f"  input {a};" for a in cell.inputs]
    out += [f"  inout {', '.join(cell.power)};"]
    for o in cell.outputs:
        expr = cell.function[o]
        expr = {"1": "1'b1", "0": "1'b0"}.get(expr, expr)
        out.append(f"  assign {o} = {expr};")
    if cell.inputs and t and t.arcs:
        i, j = SPOT
        a, o = cell.inputs[0], cell.outputs[0]
        rise, fall = t.arcs["cell_rise"][i][j] * 1e6, t.arcs["cell_fall"][i][j] * 1e6
        polarity = "+" if t.sense == "positive_unate" else "-"
        out += ["  specify", f"    ({a} {polarity}=> {o}) = ({rise:.4g}, {fall:.4g});", "  endspecify"]
    out += ["endmodule", "`endcelldefine", ""]
    return "\n".join(out)


def library_text(lib: str, cells: list[tuple[Cell, str, Tables | None]]) -> str:
    head = [f"// {lib}: behavioural models; specify delays in us from the tt 0.45 V Liberty "
            f"(input transition index {SPOT[0] + 1}, load index {SPOT[1] + 1})", "`timescale 1us/1ps", ""]
    return "\n".join(head + [module_text(c, b, t) for c, b, t in cells])
