"""The spec (tech/spec.toml) against the code, the data files the checks read, and the README.

tech/spec.toml holds every pass/fail limit the checks use ([limit.<name>]) and the conditions and flow settings
they are read under ([value.<name>]), and the settings of the block's flow that are not numbers ([flow.<name>]: a
word or list, compared as it is; `shows` is then the word as the README writes it), each with:
  what    what it gates or sets, in a designer's words
  value   the number (SI units, or "fraction" of VDD, "ratio", "count", "um", "min", "points")
  unit    the unit of `value`
  kind    (limits only) "max": the check passes at or below the value; "min": at or above it
  sides   (limits only) the sides a case plants just inside and just past (tests/probes_*.py)
  readme  the README's words that state it (whitespace, ** and ` ignored)
  shows   the value as those words write it ("10 %", "1.5x", "100 pA", "60 minutes")
  code    where the checks and flows hold it: "module:NAME[key]..." (a constant of the package) or
          "module:function()[key]..." (what a function of the package gives, called without arguments),
          "path/file.toml:key[key]..." / "path/file.json:key[key]..." (a data file the checks read), or
          "kit:<what>" (read from the kit, below), or "lib:path/file.lib:<attribute>" (a committed Liberty's number:
          every occurrence of the attribute must give the same one)
This module reads the spec with its own tomllib (not through the package) and compares it with each of them;
tests/test_spec.py runs it, with planted differences. Run alone: `python tests/spec_check.py [spec.toml]`.
"""
from __future__ import annotations

import ast
import importlib
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "tech" / "spec.toml"
README = ROOT / "README.md"
SRC = ROOT / "src" / "ulvbootlabs"
FIELDS = {"limit": ("what", "value", "unit", "kind", "sides", "readme", "shows", "code"),
          "value": ("what", "value", "unit", "readme", "shows", "code"),
          "flow": ("what", "value", "readme", "shows", "code")}
KINDS = ("max", "min")
REL = 1e-9  # a code's value equals the spec's to this (relative): the same number written twice

# How the README may write a quantity of each unit: suffix -> factor to the spec's unit.
UNITS = {
    "fraction": {"%": 0.01, "": 1.0},
    "ratio": {"x": 1.0, "": 1.0},
    "count": {"": 1.0},
    "points": {"points": 1.0, "point": 1.0},
    "um": {"um": 1.0},
    "min": {"minutes": 1.0, "min": 1.0},
    "s": {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9},
    "V": {"V": 1.0, "mV": 1e-3},
    "A": {"A": 1.0, "nA": 1e-9, "pA": 1e-12, "fA": 1e-15},
    "F": {"F": 1.0, "pF": 1e-12, "fF": 1e-15},
    "W": {"W": 1.0, "pW": 1e-12},
    "J": {"J": 1.0, "pJ": 1e-12, "fJ": 1e-15},
    "fF": {"fF": 1.0},
    "pF": {"pF": 1.0, "fF": 1e-3},
    "pW": {"pW": 1.0},
    "mV": {"mV": 1.0},
    "us": {"us": 1.0, "ms": 1e3, "s": 1e6},
    "C": {"C": 1.0},
}
QUANTITY = re.compile(r"^\+?-?\s*([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)\s*(\S*)$")

# Constants of the package whose names say they are a limit: each must be named by an entry's `code`.
LIMIT_NAME = re.compile(r"(WITHIN|LIMIT|TOL|FLOOR|MAX|MIN|MARK|LEVEL|FRACTION|HIGH|LOW|SWITCHED|CONVERGE|THRESH"
                        r"|SLACK|COVER|MARGIN|CRIT)")


class SpecProblem(Exception):
    pass


def load(path: Path = SPEC) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecProblem(f"{path}: {e}") from None


def entries(spec: dict):
    """(section, name, entry) for every entry, limits first."""
    for section in FIELDS:
        for name, e in spec.get(section, {}).items():
            yield section, name, e


def form_problems(spec: dict, path: Path = SPEC) -> list[str]:
    out = []
    extra = set(spec) - set(FIELDS) - {"about"}
    if extra:
        out.append(f"{path}: unknown sections {sorted(extra)}")
    for section, name, e in entries(spec):
        where = f"{path}: [{section}.{name}]"
        if not isinstance(e, dict):
            out.append(f"{where}: not a table")
            continue
        for f in FIELDS[section]:
            if f not in e:
                out.append(f"{where}: no `{f}`")
        for f in set(e) - set(FIELDS[section]) - {"statement", "note"}:
            out.append(f"{where}: unknown field `{f}`")
        if section == "limit" and e.get("kind") not in KINDS:
            out.append(f"{where}: kind {e.get('kind')!r} is not one of {KINDS}")
        if section == "flow":
            if not isinstance(e.get("value"), (str, list)):
                out.append(f"{where}: a flow setting's value is a word or a list")
        else:
            if e.get("unit") not in UNITS:
                out.append(f"{where}: unit {e.get('unit')!r} is not one of {sorted(UNITS)}")
            if not isinstance(e.get("value"), (int, float)) or isinstance(e.get("value"), bool):
                out.append(f"{where}: value {e.get('value')!r} is not a number")
        if not e.get("code"):
            out.append(f"{where}: names no code that holds it")
        if section == "limit" and not e.get("sides"):
            out.append(f"{where}: names no side")
    return out


# --- where the code holds a value -------------------------------------------------------------------------------

REF = re.compile(r"^(?P<target>[^:\[]+):(?P<first>[^\[\]]+)(?P<keys>(?:\[[^\[\]]+\])*)$")


def _keys(text: str) -> list:
    return [int(k) if k.lstrip("-").isdigit() else k for k in re.findall(r"\[([^\[\]]+)\]", text)]


def _kit(what: str):
    """A value the kit holds (the checks read it from the kit's own files, in place)."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    if what in ("netgen_w_tolerance", "netgen_l_tolerance"):
        text = (pdk / "libs.tech/netgen/sky130A_setup.tcl").read_text()
        # the setup lists device classes (`set devices {}`, `lappend devices ...`), then gives each class's
        # `property ... tolerance {l ..} {w ..}`; the library's devices are in the MOS class
        key = what.split("_")[1]
        found = set()
        for block in text.split("set devices {}"):
            if re.search(r"lappend devices sky130_fd_pr__nfet_01v8\s", block):
                found |= {float(v) for v in re.findall(rf"\{{{key}\s+([0-9.eE+-]+)\}}", block)}
        if len(found) != 1:
            raise SpecProblem(f"kit:{what}: the kit's netgen setup gives {sorted(found) or 'no'} {key} tolerance "
                              "for its MOS devices")
        return found.pop()
    raise SpecProblem(f"kit:{what}: not a value this check knows how to read from the kit")


def _lib(ref: str):
    path, _, attr = ref[4:].rpartition(":")
    try:
        text = (ROOT / path).read_text()
    except OSError as e:
        raise SpecProblem(f"{ref}: {e}") from None
    found = {float(v) for v in re.findall(rf"^\s*{re.escape(attr)}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)}
    if len(found) != 1:
        raise SpecProblem(f"{ref}: the Liberty gives {sorted(found) or 'no'} {attr}")
    return found.pop()


def resolve(ref: str):
    """The value `ref` names (see the module's doc)."""
    if ref.startswith("kit:"):
        return _kit(ref[4:])
    if ref.startswith("lib:"):
        return _lib(ref)
    m = REF.match(ref)
    if not m:
        raise SpecProblem(f"{ref!r}: not a reference (module:NAME[key] or path/file.toml:key[key])")
    target, first, keys = m["target"], m["first"], _keys(m["keys"])
    if "/" in target:
        f = ROOT / target
        try:
            text = f.read_text()
        except OSError as e:
            raise SpecProblem(f"{ref}: {e}") from None
        data = json.loads(text) if f.suffix == ".json" else tomllib.loads(text)
        node = data[first] if first in data else _missing(ref, first)
    else:
        try:
            mod = importlib.import_module(target)
        except ImportError as e:
            raise SpecProblem(f"{ref}: {e}") from None
        attr = first.removesuffix("()")
        node = getattr(mod, attr) if hasattr(mod, attr) else _missing(ref, attr)
        if first.endswith("()"):
            node = node()
    for k in keys:
        try:
            node = node[k]
        except (KeyError, IndexError, TypeError):
            _missing(ref, k)
    return node


def _missing(ref, key):
    raise SpecProblem(f"{ref}: no {key!r}")


def _same(a, b) -> bool:
    if isinstance(b, (str, list)):
        return a == b or (isinstance(a, tuple) and list(a) == b)
    if isinstance(a, bool) or not isinstance(a, (int, float)):
        return False
    return math.isclose(float(a), float(b), rel_tol=REL, abs_tol=0.0)


def differences(spec: dict) -> list[str]:
    """Every place the code or a data file holds another value than the spec (or none)."""
    out = []
    for section, name, e in entries(spec):
        for ref in e.get("code", []):
            try:
                got = resolve(ref)
            except SpecProblem as p:
                out.append(f"[{section}.{name}] {p}")
                continue
            if not _same(got, e["value"]):
                out.append(f"[{section}.{name}] {ref} = {got!r}, the spec says {e['value']!r} ({e.get('shows')})")
            if section == "limit" and ref.endswith("[value]") and "rubric.json" in ref:
                cmp = resolve(ref[:-len("[value]")] + "[compare]")
                want = "<=" if e["kind"] == "max" else ">="
                if cmp != want:
                    out.append(f"[{section}.{name}] {ref[:-7]}[compare] = {cmp!r}: a {e['kind']} limit is {want!r}")
    return out


# --- the README states it ---------------------------------------------------------------------------------------

def _plain(text: str) -> str:
    return " ".join(text.replace("**", "").replace("`", "").split())


def quantity(shows: str, unit: str) -> float:
    """The number `shows` writes, in `unit` ("10 %" -> 0.1 of "fraction")."""
    m = QUANTITY.match(shows.strip())
    if not m or m[2] not in UNITS.get(unit, {}):
        raise SpecProblem(f"{shows!r} is not a quantity in {unit} ({', '.join(repr(s) for s in UNITS.get(unit, {}))})")
    sign = -1.0 if shows.strip().startswith("-") and not m[1].startswith("-") else 1.0
    return sign * float(m[1]) * UNITS[unit][m[2]]


def readme_problems(spec: dict, readme: str) -> list[str]:
    """Every entry whose words are not in the README, or whose shown value is not the spec's."""
    text = _plain(readme)
    out = []
    for section, name, e in entries(spec):
        where = f"[{section}.{name}]"
        words, shows = _plain(e.get("readme", "")), _plain(e.get("shows", ""))
        if not words or words not in text:
            out.append(f"{where} the README does not say {words!r}")
        if not shows or shows not in words:
            out.append(f"{where} {shows!r} is not in its README words {words!r}")
        if section == "flow":
            v = e.get("value")
            for w in (v if isinstance(v, list) else [v]):
                if str(w) not in shows:
                    out.append(f"{where} the README's {shows!r} does not name {w!r}")
            continue
        try:
            q = quantity(shows, e.get("unit", ""))
        except SpecProblem as p:
            out.append(f"{where} {p}")
            continue
        v = e.get("value")
        if isinstance(v, (int, float)) and not math.isclose(q, v, rel_tol=1e-6, abs_tol=1e-30):
            out.append(f"{where} the README says {shows!r} ({q:g} {e['unit']}), the spec's value is {v!r}")
    return out


# --- every limit of the code is in the spec ---------------------------------------------------------------------

def _numeric(node) -> bool:
    """A value written with numbers only (a number, or tuples, lists and dicts of them, keyed by anything)."""
    if isinstance(node, ast.Constant):
        return isinstance(node.value, (int, float)) and not isinstance(node.value, bool)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        return _numeric(node.operand)
    if isinstance(node, ast.BinOp):
        return all(_numeric(x) or isinstance(x, ast.Name) for x in (node.left, node.right)) and (
            _numeric(node.left) or _numeric(node.right))
    if isinstance(node, (ast.Tuple, ast.List)):
        return bool(node.elts) and all(_numeric(x) for x in node.elts)
    if isinstance(node, ast.Dict):
        return bool(node.values) and all(_numeric(v) for v in node.values)
    return False


def limit_constants(src: Path = SRC) -> list[tuple[str, str, int]]:
    """(module, NAME, line) of every module-level constant of the package whose name says it is a limit and whose
    value is written with a number."""
    out = []
    for f in sorted(src.rglob("*.py")):
        mod = ".".join(("ulvbootlabs",) + f.relative_to(src).with_suffix("").parts)
        mod = mod.removesuffix(".__init__")
        tree = ast.parse(f.read_text(), str(f))
        for st in tree.body:
            if isinstance(st, ast.Assign):
                targets, value = st.targets, st.value
            elif isinstance(st, ast.AnnAssign) and st.value is not None:
                targets, value = [st.target], st.value
            else:
                continue
            names = []
            for t in targets:
                names += [t] if isinstance(t, ast.Name) else [x for x in getattr(t, "elts", []) if isinstance(x, ast.Name)]
            for t in names:
                if t.id.isupper() and LIMIT_NAME.search(t.id) and _numeric(value):
                    out.append((mod, t.id, st.lineno))
    return out


def _named(spec: dict) -> set[str]:
    """'module:NAME' and 'path:key...' prefixes of every code reference of the spec."""
    out = set()
    for _, _, e in entries(spec):
        for ref in e.get("code", []):
            m = REF.match(ref)
            if m:
                out.add(f"{m['target']}:{m['first']}")
                out.add(ref)
    return out


def data_limits() -> list[str]:
    """The references of every mark of every lab's rubric and every number of every cell's [check]."""
    out = []
    for f in sorted((ROOT / "labs").glob("*/rubric.json")):
        for metric in json.loads(f.read_text()).get("metrics", {}):
            out.append(f"{f.relative_to(ROOT)}:metrics[{metric}][value]")
        hold = json.loads(f.read_text()).get("bench", {}).get("hold_time", {})
        out += [f"{f.relative_to(ROOT)}:bench[hold_time][{k}]" for k in hold]
    for f in sorted((ROOT / "cells").glob("*/cell.toml")):
        check = tomllib.loads(f.read_text()).get("check", {})

        def walk(node, path):
            if isinstance(node, dict):
                for k, v in node.items():
                    yield from walk(v, path + [k])
            elif isinstance(node, (int, float)) and not isinstance(node, bool):
                yield f"{f.relative_to(ROOT)}:check" + "".join(f"[{k}]" for k in path)
        out += list(walk(check, []))
    return out


def unlisted(spec: dict, src: Path = SRC) -> list[str]:
    named = _named(spec)
    out = [f"{mod}:{name} (src line {line}) is a limit of the code that no spec entry names"
           for mod, name, line in limit_constants(src) if f"{mod}:{name}" not in named]
    out += [f"{ref} is a limit of a data file that no spec entry names" for ref in data_limits() if ref not in named]
    return out


# --- every gate has a case just inside and just past each side ---------------------------------------------------

STEP = 1e-3  # just inside / just past: the limit x (1 -+ STEP); a count: the limit itself / one past it


def side_cases(e: dict) -> tuple[float, float]:
    """(just inside, just past) of a limit entry."""
    v, up = e["value"], e["kind"] == "max"
    if e["unit"] == "count":
        return v, v + 1 if up else v - 1
    d = abs(v) * STEP if v else STEP
    return (v - d, v + d) if up else (v + d, v - d)


def side_failures(spec: dict, probes: dict) -> list[str]:
    """Every limit without a probe, and every side whose case just inside fails or just past passes. A probe is
    `probe(x, side) -> bool | list[bool]`: whether the code's own check (with the limit it uses) passes a measured
    x on the limit's axis and unit, at every build and corner it gates."""
    out = []
    limits = spec.get("limit", {})
    for name in sorted(set(probes) - set(limits)):
        out.append(f"probe {name!r} has no [limit.{name}] in the spec")
    for name, e in limits.items():
        probe = probes.get(name)
        if probe is None:
            out.append(f"[limit.{name}] has no case just inside and just past (no probe in tests/probes_*.py)")
            continue
        inside, past = side_cases(e)
        for side in e.get("sides", []):
            got_in, got_past = probe(inside, side), probe(past, side)
            got_in = got_in if isinstance(got_in, list) else [got_in]
            got_past = got_past if isinstance(got_past, list) else [got_past]
            if not got_in or not all(got_in):
                out.append(f"[limit.{name}] {side}: just inside ({inside:.6g} {e['unit']}) fails: {got_in}")
            if not got_past or any(got_past):
                out.append(f"[limit.{name}] {side}: just past ({past:.6g} {e['unit']}) passes: {got_past}")
    return out


def all_probes() -> dict:
    """The probes of tests/probes_*.py, one dict."""
    out = {}
    for f in sorted(Path(__file__).parent.glob("probes_*.py")):
        mod = importlib.import_module(f.stem)
        for k, v in mod.PROBES.items():
            if k in out:
                raise SpecProblem(f"{f.name}: a second probe for {k!r}")
            out[k] = v
    return out


def problems(path: Path = SPEC, probes: bool = True) -> list[str]:
    spec = load(path)
    out = form_problems(spec, path) + differences(spec) + readme_problems(spec, README.read_text()) + unlisted(spec)
    return out + (side_failures(spec, all_probes()) if probes else [])


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "src"))
    sys.path.insert(0, str(Path(__file__).parent))
    found = problems(Path(sys.argv[1]) if len(sys.argv) > 1 else SPEC)
    print("\n".join(found) or "the spec agrees with the code, the data files and the README")
    sys.exit(1 if found else 0)
