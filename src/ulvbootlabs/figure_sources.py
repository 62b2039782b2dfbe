"""What the run produced, for the README's figures (readme_figures.py): each source reads one figure of the block's
own outputs (build/block: OpenSTA reports and scripts, the DEF and routed Verilog, the DRC reports, the router's
log, the scripts the flow ran), of the committed views (Liberty, LEF), of the committed reports or the independent
bench's saved measurements, or a constant of the package. A source is named with its arguments in one string ("block.arrival tt slowest"); it gives SI values
(seconds, farads, joules, watts, metres, fractions), a count, or a word (a cell, an edge); a whole row of
reports/drivers.md comes as the report prints it, for the README's copy of that table, whose header gives the units.

Sources of the `block` stage read build/block (made by `ulvbootlabs block`); those of the `views` stage read
views/, reports/ and build/libcheck (made by `ulvbootlabs views`).
"""
from __future__ import annotations

import importlib
import math
import re
import tomllib
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT
from .libcheck import libparse as lp
from .libcheck.runs import lib_path
from .tech import BUILDS, CORNERS

# The unit a README figure is printed in -> its SI factor (% and x: a fraction and a ratio).
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "fF": 1e-15, "pF": 1e-12, "pJ": 1e-12, "fJ": 1e-15,
         "pW": 1e-12, "nA": 1e-9, "pA": 1e-12, "mV": 1e-3, "V": 1.0, "um": 1e-6, "%": 0.01, "x": 1.0, "C": 1.0}
LIB_PREFIX = {b: info["lib"] for b, info in BUILDS.items()}  # build -> its library's prefix (ulvb_fast ...)


class SourceError(Exception):
    """The run has no such figure (an output missing, a name not found): the message says what."""


@dataclass
class Context:
    """Where the run's outputs are (tests point it at copies)."""
    block: Path = BUILD / "block"
    views: Path = ROOT / "views"
    reports: Path = ROOT / "reports"
    libcheck: Path = BUILD / "libcheck"
    root: Path = ROOT
    cache: dict = field(default_factory=dict)

    def read(self, path: Path) -> str:
        if path not in self.cache:
            if not path.exists():
                raise SourceError(f"{path} missing")
            self.cache[path] = path.read_text()
        return self.cache[path]

    def lib(self, build: str, corner: str) -> lp.Library:
        key = ("lib", build, corner)
        if key not in self.cache:
            if build not in BUILDS or corner not in CORNERS:
                raise SourceError(f"no Liberty of build {build!r} at corner {corner!r}")
            self.cache[key] = lp.read(self.read(lib_path(self.views, build, corner)))
        return self.cache[key]


def label(full_name: str) -> str:
    """'ulvb_lean__boot_ee' -> 'sleep-lean boot_ee' (the README's way of naming a cell of a build)."""
    for b, prefix in LIB_PREFIX.items():
        if full_name.startswith(prefix + "__"):
            return f"{b} {full_name[len(prefix) + 2:]}"
    return full_name


# ---- worst-of values (a test feeds each unequal inputs in both orders) -------------------------------------------
def largest(items: list[tuple[float, object]]) -> tuple[float, object]:
    """The (value, what) with the largest value; the first of equals."""
    if not items:
        raise SourceError("nothing to take the largest of")
    best = items[0]
    for it in items[1:]:
        if it[0] > best[0]:
            best = it
    return best


def span(values: list[float]) -> tuple[float, float]:
    """(smallest, largest)."""
    if not values:
        raise SourceError("no values")
    return min(values), max(values)


def smallest(items: list[tuple[float, object]]) -> tuple[float, object]:
    """The (value, what) with the smallest value; the first of equals."""
    if not items:
        raise SourceError("nothing to take the smallest of")
    best = items[0]
    for it in items[1:]:
        if it[0] < best[0]:
            best = it
    return best


# ---- the block (build/block) ------------------------------------------------------------------------------------
def _arrivals(ctx: Context, corner: str) -> dict[str, float]:
    """Output port -> data arrival time (s) in the block's own OpenSTA report of `corner`."""
    text = ctx.read(ctx.block / f"timing_{corner}.rpt")
    unit = ctx.lib("fast", corner).time
    found = re.findall(r"Endpoint: (\S+) \(output port[^)]*\)(.*?)\n\s*([-\d.eE+]+)\s+data arrival time", text, re.S)
    if not found:
        raise SourceError(f"no output arrival in {ctx.block / f'timing_{corner}.rpt'}")
    return {ep: float(t) * unit for ep, _, t in found}


def _driver_of(ctx: Context, port: str) -> str:
    """The library cell (e.g. ulvb_lean__boot_ee) whose output drives the block's output port."""
    from .pnr.route import instances
    v = ctx.read(ctx.block / f"{_design(ctx)}.v")
    for inst, (master, pins) in instances(v).items():
        if port in (pins.get("Y"), pins.get("X")):
            return master
    raise SourceError(f"no cell drives {port} in the routed netlist")


def _design(ctx: Context) -> str:
    from .pnr import spec
    return spec().design


def block_arrival(ctx, corner, which):
    arr = _arrivals(ctx, corner)
    if which == "slowest":
        return largest([(t, p) for p, t in sorted(arr.items())])[0]
    if which not in arr:
        raise SourceError(f"no arrival at {which} at {corner}")
    return arr[which]


def block_driver(ctx, corner, which):
    arr = _arrivals(ctx, corner)
    port = largest([(t, p) for p, t in sorted(arr.items())])[1] if which == "slowest" else which
    return label(_driver_of(ctx, port))


def _def(ctx: Context) -> str:
    return ctx.read(ctx.block / f"{_design(ctx)}.def")


def block_rows(ctx):
    return len(re.findall(r"^ROW ", _def(ctx), re.M))


def block_sites(ctx):
    counts = {int(n) for n in re.findall(r"^ROW \S+ \S+ \S+ \S+ \S+ DO (\d+) BY 1", _def(ctx), re.M)}
    if len(counts) != 1:
        raise SourceError(f"rows of different lengths: {sorted(counts)} sites")
    return counts.pop()


def block_tap_pitch(ctx, rows):
    """The one pitch (m) between neighbouring tapcell taps (not the end caps) in the inner rows ('inner') or in
    the first and last rows ('edge'); rows of different pitches are an error."""
    from .pnr.route import components
    tap = _var(ctx, "tap_master")
    xs: dict[float, list[float]] = {}
    for c in components(_def(ctx)):
        if c.master == tap:
            xs.setdefault(c.y, []).append(c.x)
    ys = sorted(xs)
    mine = ys[1:-1] if rows == "inner" else [ys[0], ys[-1]] if ys else []
    pitches = {round(b - a, 3) for y in mine for a, b in zip(sorted(xs[y]), sorted(xs[y])[1:])}
    if len(pitches) != 1:
        raise SourceError(f"tap pitches in the {rows} rows: {sorted(pitches)} um")
    return pitches.pop() * 1e-6


def _var(ctx: Context, name: str) -> str:
    """A value of the run: tapcell's master and distance from the platform's tapcell.tcl, the rail width from its
    pdn.tcl, the others from the flow's vars.tcl."""
    plat = ctx.block / "platform" / "ulv15"
    if name in ("tap_master", "tap_distance"):
        m = re.search(r"^tapcell -distance (\S+) -tapcell_master (\S+)", ctx.read(plat / "tapcell.tcl"), re.M)
        if not m:
            raise SourceError("no tapcell command in the platform's tapcell.tcl")
        return m.group(2) if name == "tap_master" else m.group(1)
    if name == "rail_width":
        m = re.search(r"-layer met1 -width (\S+) -followpins", ctx.read(plat / "pdn.tcl"))
        if not m:
            raise SourceError("no met1 followpins in the platform's pdn.tcl")
        return m.group(1)
    m = re.search(rf"^set {re.escape(name)} (.*)$", ctx.read(ctx.block / "vars.tcl"), re.M)
    if not m:
        raise SourceError(f"no {name} in the flow's vars.tcl")
    return m.group(1).strip().strip("{}\"")


def block_var(ctx, name, unit=""):
    v = float(_var(ctx, name))
    return v * UNITS[unit] if unit else v


def block_decaps(ctx, build):
    from .pnr.route import components
    master = f"{LIB_PREFIX.get(build, '?')}__decap"
    return sum(c.master == master for c in components(_def(ctx)))


def block_violations(ctx):
    from .pnr.route import route_violations
    final, entries = route_violations(ctx.block, ctx.read(ctx.block / "route.log"))
    if final < 0 or entries < 0:
        raise SourceError("the router's violation count was not found")
    return max(final, entries)


def block_placed(ctx):
    """Library cells (cell and build) that stand in the DEF."""
    from .pnr.route import components
    prefixes = tuple(p + "__" for p in LIB_PREFIX.values())
    return len({c.master for c in components(_def(ctx)) if c.master.startswith(prefixes)})


def block_unannotated(ctx):
    found = []
    for corner in CORNERS:
        text = ctx.read(ctx.block / f"timing_{corner}.rpt")
        found.append(sum(int(n) for n in re.findall(r"Found (\d+) (?:partially )?unannotated drivers", text)))
    return max(found)


def block_drc(ctx, deck):
    """The error count of the block's Magic DRC (its log's count line) or KLayout DRC (the items of its report)."""
    design = _design(ctx)
    if deck == "magic":
        from .verify.drc import magic_verdict
        log = ctx.block / "drc" / "magic" / f"drc_{design}.log"
        n = magic_verdict(ctx.read(log), log).count
        if n < 0:
            raise SourceError("the block's Magic DRC log has no count")
        return n
    items = ET.fromstring(ctx.read(ctx.block / "drc" / f"{design}.lyrdb")).find("items")
    if items is None:
        raise SourceError("the block's KLayout DRC report has no items list")
    return len(items)


def block_route(ctx, end):
    """The shortest or longest routed output net of the bootstrapped drivers (m), from the DEF."""
    from .pnr.route import wire_length
    d = _def(ctx)
    nets = [p for p, cell in _outputs(ctx).items() if cell.split("__")[-1] in ("boot_conv", "boot_ee")]
    lo, hi = span([wire_length(d, n) for n in nets])
    return (lo if end == "min" else hi) * 1e-6


def _outputs(ctx: Context) -> dict[str, str]:
    from .pnr.route import instances
    out = {}
    for inst, (master, pins) in instances(ctx.read(ctx.block / f"{_design(ctx)}.v")).items():
        for p in ("Y", "X"):
            if pins.get(p, "").startswith("y_"):
                out[pins[p]] = master
    return out


def block_fixed_rows(ctx):
    """The rows (0 at the core's bottom), in order, where the DEF places the instances the flow fixed at the row
    starts (fixed_left of its vars.tcl)."""
    from .pnr.route import components
    names = set(re.findall(r"(\w+) [-\d.]+ [-\d.]+ \w+", _var(ctx, "fixed_left")))
    core_y0, height = float(_var(ctx, "core_y0")) / 1000, float(_var(ctx, "row_height")) / 1000
    rows = sorted(round((c.y - core_y0) / height) for c in components(_def(ctx)) if c.name in names)
    if not rows or len(rows) != len(names):
        raise SourceError(f"the DEF places {len(rows)} of the {len(names)} fixed instances")
    return rows


def block_sta_lib(ctx, corner, what):
    """The temperature (C) or voltage (V) of the Liberty the block's STA read at `corner`."""
    libs = [p for c in (CORNERS if corner == "all" else [corner])
            for p in re.findall(r"^read_liberty (\S+)", ctx.read(ctx.block / f"sta_{c}.tcl"), re.M)]
    if not libs:
        raise SourceError(f"the block's sta_{corner}.tcl reads no Liberty")
    vals = {float(lp.read(Path(p).read_text()).root.get(f"nom_{what}")) for p in libs}
    if len(vals) != 1:
        raise SourceError(f"the Liberty files at {corner} differ in nom_{what}: {sorted(vals)}")
    return vals.pop()


# ---- the committed views and reports ----------------------------------------------------------------------------
def _out_pin(cell: lp.Group) -> lp.Group | None:
    for p in lp.pins(cell).values():
        if p.get("direction") == "output":
            return p
    return None


def _tables(lib: lp.Library, kinds: tuple[str, ...]):
    """(cell name, kind, table) of every output pin's timing/power table of `kinds`."""
    for name, cell in sorted(lib.cells().items()):
        out = _out_pin(cell)
        if out is None:
            continue
        for g in (lp.timing(out), lp.power(out)):
            for k in kinds:
                t = g.first(k) if g is not None else None
                if t is not None:
                    yield name, k, lp.table(t, lib.templates)


def lib_max_transition(ctx, build, corner):
    lib = ctx.lib(build, corner)
    return lib.default_max_transition() * lib.time


def _axis(lib: lp.Library, n: int) -> list[float]:
    tmpl = [g for g in lib.templates.values() if g.kind == "lu_table_template"]
    axes = {tuple(lp.numbers(",".join(g.attrs[f"index_{n}"]))) for g in tmpl}
    if len(axes) != 1:
        raise SourceError(f"the Liberty's delay templates have {len(axes)} index_{n}")
    return list(axes.pop())


def _every(ctx: Context, build: str, corner: str, fn):
    """fn(build, corner) for one Liberty, or the one value it gives for every Liberty ('all'; else an error)."""
    got = {float(f"{v:.9g}") if isinstance(v, float) else v
           for b in (LIB_PREFIX if build == "all" else [build]) for c in (CORNERS if corner == "all" else [corner])
           for v in [fn(b, c)]}
    if len(got) != 1:
        raise SourceError(f"the Liberty files differ: {sorted(got)}")
    return got.pop()


def lib_axis(ctx, build, corner, axis, what):
    def one(b, c):
        lib = ctx.lib(b, c)
        vals = _axis(lib, 1 if axis == "slews" else 2)
        scale = lib.time if axis == "slews" else lib.cap
        return {"count": len(vals), "first": vals[0] * scale, "last": vals[-1] * scale,
                "ratio": vals[-1] / vals[0]}[what]
    return _every(ctx, build, corner, one)


def lib_axis_ratio(ctx):
    """The largest slew index over the smallest, the same in every Liberty (else an error)."""
    return lib_axis(ctx, "all", "all", "slews", "ratio")


def lib_range(ctx, build, corner, cell, kind, end):
    lib = ctx.lib(build, corner)
    full = f"{LIB_PREFIX[build]}__{cell}"
    vals = [v for name, k, t in _tables(lib, (kind,)) if name == full for r in t.values for v in r]
    if not vals:
        raise SourceError(f"no {kind} of {full} in the {build} {corner} Liberty")
    lo, hi = span(vals)
    scale = lib.time if kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") else lib.energy
    return (lo if end == "min" else hi) * scale


def lib_slowest(ctx, corner, what):
    """The output transition of every table of both builds at `corner` (or both corners: 'all') that is the
    largest against its Liberty's time scale (its smallest slew index; max_transition is the largest): its ratio to
    that scale, its value (s), cell ('fast boot_conv'), corner, edge (rise/fall) and load (F)."""
    items = []
    for b in LIB_PREFIX:
        for c in (CORNERS if corner == "all" else [corner]):
            lib = ctx.lib(b, c)
            first = _axis(lib, 1)[0]
            for name, kind, t in _tables(lib, ("rise_transition", "fall_transition")):
                for row in t.values:
                    for j, v in enumerate(row):
                        items.append((v / first, (v * lib.time, label(name), c, kind.split("_")[0],
                                                  t.index_2[j] * lib.cap)))
    ratio, (value, cell, c, edge, load) = largest(items)
    return {"value": value, "ratio": ratio, "cell": cell, "corner": c, "edge": edge, "load": load}[what]


def lib_hold(ctx, build, corner, which):
    """The input history the Liberty's header states: the long hold or the short window (s); build 'all': the one
    value of every build."""
    def one(b, c):
        text = ctx.read(lib_path(ctx.views, b, c))
        m = re.search(r"every input level held ([\d.e+-]+) s and every\s+level held ([\d.e+-]+) s", text)
        if not m:
            raise SourceError(f"the {b} {c} Liberty's header states no input history")
        return float(m.group(1) if which == "long" else m.group(2))
    return _every(ctx, build, corner, one)


def lib_energy_floor(ctx):
    """The most negative internal energy of any table over C_in VDD^2 (C_in: the cell's input capacitance)."""
    items = []
    for b in LIB_PREFIX:
        for c in CORNERS:
            lib = ctx.lib(b, c)
            vdd = float(lib.root.get("nom_voltage"))
            for name, cell in lib.cells().items():
                cin = [float(p.get("capacitance")) for p in lp.pins(cell).values()
                       if p.get("direction") == "input" and p.get("capacitance")]
                if not cin:
                    continue
                out = _out_pin(cell)
                pw = lp.power(out) if out is not None else None
                for k in ("rise_power", "fall_power"):
                    g = pw.first(k) if pw is not None else None
                    if g is None:
                        continue
                    for r in lp.table(g, lib.templates).values:
                        items += [(v / (cin[0] * vdd ** 2), name) for v in r]
    return smallest(items)[0]


def lib_rise_fall_split(ctx, which):
    """How far apart each cell's rise and fall lie at the points the bench compares, on the closest cell
    (compare.rise_fall_split). which: delays or transitions."""
    from .libcheck.compare import rise_fall_split
    tables = ("cell_rise", "cell_fall") if which == "delays" else ("rise_transition", "fall_transition")
    return rise_fall_split(ctx.views, tables)[0]


def lib_leakage(ctx, build, corner, cells, end):
    """The smallest or largest leakage_power (W) of any input state of `cells` (comma-separated) in a Liberty."""
    lib = ctx.lib(build, corner)
    names = {f"{LIB_PREFIX[build]}__{c}" for c in cells.split(",")}
    found = [v for n, g in lib.cells().items() if n in names for v in lp.leakage(g).values()]
    if len(found) < len(names):
        raise SourceError(f"no leakage_power of {cells} in the {build} {corner} Liberty")
    lo, hi = span(found)
    return (lo if end == "min" else hi) * lib.leak


def lef_width(ctx, build, cell):
    text = ctx.read(ctx.views / LIB_PREFIX[build] / "lef" / f"{LIB_PREFIX[build]}__{cell}.lef")
    m = re.search(r"^\s*SIZE ([\d.]+) BY", text, re.M)
    if not m:
        raise SourceError(f"no SIZE in the {build} {cell} LEF")
    return float(m.group(1)) * 1e-6


def report_drivers(ctx, cell, build, column=None, unit=""):
    """The numbers and words of one row of reports/drivers.md's table (a driver and build, or the kit's cell and
    '-'), in order, as the table prints them (its header gives the units); or the one at index `column`, in SI
    when `unit` names the unit the table prints it in."""
    text = ctx.read(ctx.reports / "drivers.md")
    want = [f"{cell} (kit)", "-"] if build == "-" else [cell, build]  # the kit's own cell has no build
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[:2] == want:
            out = []
            for c in cells[2:]:
                for tok in re.findall(r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?|[A-Za-z/]+", c):
                    if tok == "/" or tok == "x":
                        continue
                    out.append(float(tok) if re.match(r"[-+\d]", tok) else tok)
            if column is None:
                return out
            return out[int(column)] * UNITS[unit] if unit else out[int(column)]
    raise SourceError(f"reports/drivers.md has no row {' '.join(want)}")


def libcheck_worst(ctx, entries, corner, what):
    """Over the independent bench's rows of `entries` (comma-separated; corner 'all' or one), where the
    difference is above the entry's absolute floor: the largest |Liberty / bench - 1| and where it is."""
    from .libcheck.compare import worst
    r = worst(_libcheck_rows(ctx), tuple(entries.split(",")), None if corner == "all" else corner)
    if r is None:
        raise SourceError(f"no bench rows of {entries} above their floor")
    i, _, j = r.point.partition(",")
    return {"value": abs(r.ratio - 1), "build": r.build, "cell": r.cell, "corner": r.corner,
            "slew": int(i) if j else -1, "load": int(j) if j else -1,
            "edge": r.entry.split("_")[0] if "_" in r.entry else r.entry}[what]


def libcheck_history(ctx, cells, what):
    """Where the bench's two input histories differ most (report.history_gaps) over `cells`: 'all', a build's
    ('fast', 'sleep-lean'), or 'others' (every cell but the bootstrapped drivers). what: value (the shortfall, a
    fraction), cell ('sleep-lean boot_conv'), corner, entry ('rise transition'), slew, load (the point's indices)."""
    from .libcheck.report import history_gaps
    meas = _saved(ctx)
    items = []
    for (name, corner), (gap, entry, part, _, _) in history_gaps(meas).items():
        build, cell = label(name).split(" ", 1)
        if cells == "all" or cells == build or (cells == "others" and cell not in ("boot_conv", "boot_ee")):
            items.append((gap, (label(name), corner, entry.replace("_", " "), int(part[1]), int(part[2]))))
    gap, (cell, corner, entry, i, j) = largest(items)
    return {"value": gap, "cell": cell, "corner": corner, "entry": entry, "slew": i, "load": j}[what]


def libcheck_floor_only(ctx, entries, corner):
    """Every row of `entries` at `corner` agrees within the absolute floor (a word: 'within the floor')."""
    rows = _libcheck_rows(ctx)
    mine = [r for r in rows if r.entry in entries.split(",") and r.corner == corner]
    if not mine:
        raise SourceError(f"no bench rows of {entries} at {corner}")
    return "within the floor" if all(r.by_floor for r in mine) else "above the floor"


def libcheck_limits(ctx, what):
    """The limit rows: how many outputs were swept, and the smallest max_capacitance that was reached (F)."""
    rows = [r for r in _libcheck_rows(ctx) if r.entry == "max_capacitance"]
    if not rows:
        raise SourceError("no limit rows in the bench's comparison")
    if what == "count":
        return len(rows)
    bad = [r for r in rows if not r.ok]
    if bad:
        raise SourceError(f"{len(bad)} outputs do not reach their max_capacitance")
    return min(float(r.liberty) for r in rows) * 1e-12


def libcheck_points(ctx, what):
    """The points the bench compares on a cell of the 6 x 5 tables (limits.points): the fewest and the most over
    the cells' diagonals, or the table's count."""
    from .libcheck.limits import points
    n_slew, n_load = (lib_axis(ctx, "all", "all", a, "count") for a in ("slews", "loads"))
    if what == "table":
        return n_slew * n_load
    counts = [len(points(n_slew, n_load, k)) for k in range(n_load)]
    return min(counts) if what == "min" else max(counts)


def libcheck_floor(ctx, entry):
    """The absolute floor (W) of a leakage entry of the Liberty check."""
    from .libcheck.limits import floor
    return floor(entry, 0.0)


def _saved(ctx: Context) -> dict:
    if "saved" not in ctx.cache:
        from .libcheck import runs
        meas = runs.load_saved(ctx.libcheck)
        if not meas:
            raise SourceError(f"no saved bench measurements in {ctx.libcheck}: run `ulvbootlabs views`")
        ctx.cache["saved"] = meas
    return ctx.cache["saved"]


def _libcheck_rows(ctx: Context):
    if "libcheck" not in ctx.cache:
        from .libcheck import compare
        ctx.cache["libcheck"] = compare.compare_all(ctx.views, _saved(ctx))
    return ctx.cache["libcheck"]


def code(ctx, ref, unit=""):
    """A constant of the package ("module:NAME[key]..."), or a key of a data file ("path.toml:key[key]...")."""
    where, _, path = ref.partition(":")
    head, *keys = re.findall(r"[^\[\]]+", path)
    if where.endswith(".toml"):
        f = ctx.root / where
        v = tomllib.loads(ctx.read(f))[head]
    else:
        try:
            v = getattr(importlib.import_module(where), head)
        except (ImportError, AttributeError) as e:
            raise SourceError(f"{ref}: {e}") from None
    try:
        for k in keys:
            v = v[int(k)] if isinstance(v, (list, tuple)) else v[k]
    except (KeyError, IndexError, ValueError, TypeError):
        raise SourceError(f"{ref}: no such key") from None
    if unit:
        if not isinstance(v, (int, float)):
            raise SourceError(f"{ref} is {v!r}, not a number")
        return v * UNITS[unit]
    return v


# name -> (stage, number of arguments (min, max), function)
SOURCES = {
    "block.arrival": ("block", (2, 2), block_arrival),
    "block.driver": ("block", (2, 2), block_driver),
    "block.rows": ("block", (0, 0), block_rows),
    "block.sites": ("block", (0, 0), block_sites),
    "block.tap_pitch": ("block", (1, 1), block_tap_pitch),
    "block.var": ("block", (1, 2), block_var),
    "block.decaps": ("block", (1, 1), block_decaps),
    "block.violations": ("block", (0, 0), block_violations),
    "block.placed": ("block", (0, 0), block_placed),
    "block.unannotated": ("block", (0, 0), block_unannotated),
    "block.drc": ("block", (1, 1), block_drc),
    "block.route": ("block", (1, 1), block_route),
    "block.fixed_rows": ("block", (0, 0), block_fixed_rows),
    "block.sta_lib": ("block", (2, 2), block_sta_lib),
    "lib.max_transition": ("views", (2, 2), lib_max_transition),
    "lib.axis": ("views", (4, 4), lib_axis),
    "lib.axis_ratio": ("views", (0, 0), lib_axis_ratio),
    "lib.range": ("views", (5, 5), lib_range),
    "lib.slowest": ("views", (2, 2), lib_slowest),
    "lib.hold": ("views", (3, 3), lib_hold),
    "lib.energy_floor": ("views", (0, 0), lib_energy_floor),
    "lib.rise_fall_split": ("views", (1, 1), lib_rise_fall_split),
    "lef.width": ("views", (2, 2), lef_width),
    "report.drivers": ("views", (2, 4), report_drivers),
    "lib.leakage": ("views", (4, 4), lib_leakage),
    "libcheck.worst": ("views", (3, 3), libcheck_worst),
    "libcheck.floor_only": ("views", (2, 2), libcheck_floor_only),
    "libcheck.history": ("views", (2, 2), libcheck_history),
    "libcheck.limits": ("views", (1, 1), libcheck_limits),
    "libcheck.points": ("views", (1, 1), libcheck_points),
    "libcheck.floor": ("views", (1, 1), libcheck_floor),
    "code": ("views", (1, 2), code),
}


def _split(v: str) -> tuple[str, list[str]]:
    name, *args = v.split()
    return name, args


def problem(v: str) -> str | None:
    """Why a source string is not one (an unknown name, a wrong number of arguments), or None."""
    if not v.split():
        return "empty"
    name, args = _split(v)
    if name not in SOURCES:
        return f"no source {name!r} (sources: {', '.join(sorted(SOURCES))})"
    lo, hi = SOURCES[name][1]
    if not lo <= len(args) <= hi:
        return f"{name} takes {lo}-{hi} arguments, not {len(args)}"
    unit = args[1] if name == "code" and len(args) > 1 else args[3] if name == "report.drivers" and len(args) > 3 \
        else ""
    if unit and unit not in UNITS:
        return f"unit {unit!r} is not one of {', '.join(UNITS)}"
    return None


def stage(v: str) -> str:
    return SOURCES[_split(v)[0]][0]


def value(v: str, ctx: Context):
    """The run's value of source string `v` (a number, a word, or a list of them)."""
    name, args = _split(v)
    try:
        r = SOURCES[name][2](ctx, *args)
    except SourceError:
        raise
    except (OSError, KeyError, ValueError, IndexError, AttributeError, TypeError, ZeroDivisionError) as e:
        raise SourceError(f"{v}: {type(e).__name__}: {e}") from None
    if isinstance(r, float) and not math.isfinite(r):
        raise SourceError(f"{v}: not a number")
    return r
