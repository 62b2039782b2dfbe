"""Liberty (NLDM) per library and corner, from the characterizer's tables; deterministic text."""
from __future__ import annotations

from ..cells import Cell
from ..characterize import Tables
from ..tech import CORNERS, LIB_HOLD, LIB_WINDOW, VDD, row

TIME = 1e-6   # time_unit 1us
CAP = 1e-12   # capacitive_load_unit pf
ENERGY = CAP  # internal power tables in pf * V^2 = pJ
LEAK = 1e-12  # leakage_power_unit 1pW


def corner_name(corner: str) -> str:
    lib, temp = CORNERS[corner]
    t = f"n{abs(temp):.0f}" if temp < 0 else f"{temp:03.0f}"
    return f"{lib}_{t}C_{VDD:.2f}".replace("0.", "0v")


def lib_name(lib: str, corner: str) -> str:
    return f"{lib}__{corner_name(corner)}"


DIGITS = 4  # significant digits of every number the Liberty writes


def f(v: float) -> str:
    return f"{v + 0.0:.{DIGITS}g}"  # + 0.0: no "-0"


def _row(vals, unit) -> str:
    return ", ".join(f(v / unit) for v in vals)


def _table(kind: str, template: str, t: Tables, vals, unit, ind: str) -> list[str]:
    out = [f"{ind}{kind} ({template}) {{", f'{ind}  index_1 ("{_row(t.slews, TIME)}");',
           f'{ind}  index_2 ("{_row(t.loads, CAP)}");', f"{ind}  values ( \\"]
    rows = [f'{ind}    "{_row(r, unit)}"' for r in vals]
    out += [",\\\n".join(rows) + " );", f"{ind}}}"]
    return out


def template(kind: str, t: Tables) -> str:
    return f"{kind}_{len(t.slews)}x{len(t.loads)}"


def footprint(cell: Cell) -> str:
    return cell.name.rstrip("0123456789").rstrip("_") or cell.name


def liberty_function(expr: str) -> str:
    return expr.replace("~", "!").replace(" ", "")


def max_transition(t: Tables) -> float:
    """The library's max_transition (s): the largest input-slew index, so STA never extrapolates on input slew."""
    return max(t.slews)


def max_capacitance(t: Tables) -> float:
    """An output's max_capacitance (F): the largest load, up to the largest load index, at which the table's
    largest output transition (either edge, any input slew) stays within max_transition; linear between loads."""
    limit = max_transition(t)
    worst = [max(t.arcs[k][i][j] for k in ("rise_transition", "fall_transition") for i in range(len(t.slews)))
             for j in range(len(t.loads))]
    if worst[-1] <= limit:
        return t.loads[-1]
    j = next(j for j, w in enumerate(worst) if w > limit)
    if j == 0:
        raise ValueError(f"{t.cell} {t.build} {t.corner}: output transition {worst[0]:.3g} s past max_transition "
                         f"{limit:.3g} s at the smallest load; the slew axis does not cover this cell")
    c0, c1, w0, w1 = t.loads[j - 1], t.loads[j], worst[j - 1], worst[j]
    return c0 + (c1 - c0) * (limit - w0) / (w1 - w0)


HEADER = """  /* ulvbootlabs, characterized by ngspice on the Magic C-only extraction (src/ulvbootlabs/characterize.py)
     and checked against an independent bench (src/ulvbootlabs/libcheck, reports/liberty-check.md).
     Input history: a bootstrapped driver's next edge depends on how long its input held the level before it, so
     each timing and power entry is the larger of two histories, every input level held {long:g} s and every
     level held {short:g} s, and covers an input that holds each level for any time between the two ({long:g} s is
     the static check's hold). Shorter holds are not covered: a driver's precharge is then cut short. An edge
     after a hold in that range can be faster than its entry (reports/liberty-check.md gives how much at the
     points the bench measures); a min-delay check through a driver should allow for it.
     The input is high from the DC point for {short:g} s, falls (preamble), is low {long:g} s, rises, high
     {long:g} s, falls, low {short:g} s, rises, high {short:g} s, falls (the four measured edges), each a linear
     ramp of slew / 0.8; each measured edge is read over the {short:g} s window after its start.
     Delays 50 % in to 50 % out; transitions 10-90 %.
     Internal energy (rise_power, fall_power, pJ): VDD x the integral, over the window after the edge starts, of
     the current drawn from VPWR and VPB less that current's mean over the window's last 10 % (leakage left out),
     less C_load x VDD^2 on an output rise. Pin capacitance: the input's charge during its ramp / VDD at the middle
     table point, rise and fall (each the larger of the two histories); capacitance is their mean. Leakage:
     VDD x (I(VPWR) + I(VPB)) at the DC operating point of each input state (the steady state; where DC needs
     ngspice's pseudo-transient, at the end of a 1 s (tt) or 1000 s (ss) hold after an edge into the state).
     max_transition is the largest input-slew index; max_capacitance the largest load whose output transitions
     stay within it. */"""


PG = [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")]


def cell_text(cell: Cell, build: str, width: float, t: Tables) -> list[str]:
    name = cell.full_name(build)
    area = round(width * row().height, 4)
    out = [f"  cell ({name}) {{", f"    area : {area:.4f};", f'    cell_footprint : "{footprint(cell)}";']
    if cell.kind == "fill":
        out.append("    is_filler : true;")
    if cell.kind == "decap":
        out.append("    is_decap_cell : true;")
    if cell.kind == "tap":
        out.append("    is_tap_cell : true;")
    leaks = t.leakage
    out.append(f"    cell_leakage_power : {f(sum(leaks.values()) / len(leaks) / LEAK)};")
    for state, p in sorted(leaks.items()):
        out.append("    leakage_power () {")
        if state:
            pin, v = state.split("=")
            out.append(f'      when : "{pin if v == "1" else "!" + pin}";')
        out += [f"      value : {f(p / LEAK)};", "    }"]
    for pg, kind in PG:
        if pg in cell.power:
            out += [f"    pg_pin ({pg}) {{", f"      pg_type : {kind};", f"      voltage_name : {pg};", "    }"]
    rel = '      related_power_pin : VPWR;\n      related_ground_pin : VGND;'
    for a in cell.inputs:
        out += [f"    pin ({a}) {{", "      direction : input;", f"      capacitance : {f(t.input_cap / CAP)};",
                f"      rise_capacitance : {f(t.input_cap_rise / CAP)};",
                f"      fall_capacitance : {f(t.input_cap_fall / CAP)};", rel, "    }"]
    for o in cell.outputs:
        out += [f"    pin ({o}) {{", "      direction : output;",
                f'      function : "{liberty_function(cell.function[o])}";', rel]
        if cell.inputs:
            out.append(f"      max_capacitance : {f(max_capacitance(t) / CAP)};")
            a = cell.inputs[0]
            out += ["      timing () {", f'        related_pin : "{a}";', f"        timing_sense : {t.sense};",
                    "        timing_type : combinational;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out += _table(kind, template("delay", t), t, t.arcs[kind], TIME, "        ")
            out += ["      }", "      internal_power () {", f'        related_pin : "{a}";']
            for edge in ("rise", "fall"):
                out += _table(f"{edge}_power", template("energy", t), t, t.energy[edge], ENERGY, "        ")
            out += ["      }"]
        out.append("    }")
    out.append("  }")
    return out


def library_text(lib: str, corner: str, cells: list[tuple[Cell, str, float, Tables]]) -> str:
    name = lib_name(lib, corner)
    proc, temp = CORNERS[corner]
    any_t = next((t for _, _, _, t in cells if t.arcs), None)
    build = cells[0][1] if cells else "fast"
    text = HEADER.format(long=LIB_HOLD[(build, corner)], short=LIB_WINDOW[(build, corner)])
    head = [
        f"library ({name}) {{", text, "  technology (cmos);", "  delay_model : table_lookup;",
        '  time_unit : "1us";', '  voltage_unit : "1V";', '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);", '  pulling_resistance_unit : "1kohm";',
        "  nom_process : 1;", f"  nom_temperature : {temp:g};", f"  nom_voltage : {VDD:g};",
        f"  operating_conditions ({corner_name(corner)}) {{", "    process : 1;", f"    temperature : {temp:g};",
        f"    voltage : {VDD:g};", "  }", f"  default_operating_conditions : {corner_name(corner)};",
        "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 10;", "  slew_lower_threshold_pct_fall : 10;",
        "  slew_upper_threshold_pct_rise : 90;", "  slew_upper_threshold_pct_fall : 90;",
        "  slew_derate_from_library : 1;",
        f"  voltage_map (VPWR, {VDD:g});", "  voltage_map (VGND, 0);", f"  voltage_map (VPB, {VDD:g});",
        "  voltage_map (VNB, 0);",
        f"  default_max_transition : {f(max_transition(any_t) / TIME) if any_t else 1};",
    ]
    if any_t:
        # power tables index the input by input_transition_time (OpenSTA's power analysis rejects a power
        # template on input_net_transition as "unsupported table axes")
        for tmpl, kind, var in ((template("delay", any_t), "lu_table_template", "input_net_transition"),
                                (template("energy", any_t), "power_lut_template", "input_transition_time")):
            head += [f"  {kind} ({tmpl}) {{", f"    variable_1 : {var};",
                     "    variable_2 : total_output_net_capacitance;",
                     f'    index_1 ("{_row(any_t.slews, TIME)}");', f'    index_2 ("{_row(any_t.loads, CAP)}");', "  }"]
    body = []
    for cell, build, width, t in cells:
        body += cell_text(cell, build, width, t)
    return "\n".join(head + body + ["}"]) + "\n"
