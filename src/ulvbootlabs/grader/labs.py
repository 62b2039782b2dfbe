"""Labs, rubrics and submissions.

A lab is labs/<lab>/ with handout.md, rubric.json and stub/. The rubric names the lab's parts (reference cells
in cells/, pointed at, never copied), the points of each check, and its marks in the shape of an
OpenROAD-flow-scripts rules file: {metric: {"value": v, "compare": "<=" | ">=" | "=="}}. The grader reads every
mark through Lab.passes: drc_magic__errors and drc_klayout__errors (each deck's error count; a deck that did not
run fails), lvs__match (1 when netgen matches, else 0), swing__high / swing__low (the far end's level over VDD),
leakage__<build> (A), depth__error (the relative error of the depth) and hold__retained (the boost kept).
A submission is a cell folder: <name>.stick (required) and cell.toml (its [cell] `part` says which of the lab's
parts it is; without it the part is the cell's name, or the lab's only part).
The lab's schematic (LVS, function, boosted nodes) is the part's reference definition, cells/<part>/cell.toml,
under the submission's name: a change to the library cell is what is graded.
"""
from __future__ import annotations

import json
import operator
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import ROOT
from ..cells import Cell, load
from ..names import name_problem
from ..stick import StickError, parse

LABS = ROOT / "labs"
CHECKS = ("drc_magic", "drc_klayout", "lvs", "swing", "depth", "hold", "leakage")
COMPARE = {"<=": operator.le, ">=": operator.ge, "==": operator.eq, "<": operator.lt, ">": operator.gt}


class SubmissionError(Exception):
    pass


@dataclass
class Lab:
    key: str  # lab1 .. lab4
    folder: Path
    title: str
    parts: dict[str, Path]  # part -> reference cell folder
    points: dict[str, float]
    metrics: dict[str, dict]
    bench: dict
    boost: dict = field(default_factory=dict)

    def mark(self, metric: str) -> tuple[float, str]:
        m = self.metrics[metric]
        return m["value"], m["compare"]

    def passes(self, metric: str, value: float) -> bool:
        v, cmp = self.mark(metric)
        return COMPARE[cmp](value, v)

    def corners(self, check: str) -> list[str]:
        return self.bench["corners"].get(check, [])

    def reference(self, part: str) -> Cell:
        return load(self.parts[part])


def lab(key: str) -> Lab:
    folder = LABS / key
    f = folder / "rubric.json"
    if not f.exists():
        known = sorted(p.name for p in LABS.iterdir() if (p / "rubric.json").exists())
        raise SubmissionError(f"no lab {key!r} (labs: {', '.join(known)})")
    d = json.loads(f.read_text())
    parts = {p: (ROOT / v).resolve() for p, v in d["parts"].items()}
    return Lab(key, folder, d["title"], parts, d["points"], d["metrics"], d["bench"], d.get("boost", {}))


@dataclass
class Submission:
    folder: Path
    name: str | None  # cell name (stem of the .stick), None if there is none
    part: str | None
    notes: list[tuple[bool, str]]  # (ok, message) about the files, in order
    cell: Cell | None = None  # layout side: the submission's stick under the lab part's definition
    schematic: Cell | None = None  # the lab part's reference definition under the submission's name

    @property
    def usable(self) -> bool:
        return self.cell is not None


def submission(folder: Path, lb: Lab) -> Submission:
    """Read a submission folder; every problem becomes a note, never an exception."""
    folder = Path(folder)
    notes: list[tuple[bool, str]] = []
    if not folder.is_dir():
        return Submission(folder, None, None, [(False, f"{folder} is not a folder")])
    sticks = sorted(folder.glob("*.stick"))
    name = None
    if not sticks:
        notes.append((False, f"no .stick file in {folder}"))
    elif len(sticks) > 1:
        same = [s for s in sticks if s.stem == folder.name]
        if same:
            name = same[0].stem
            notes.append((True, f"several .stick files; grading {same[0].name} (named as the folder)"))
        else:
            notes.append((False, f"several .stick files in {folder} ({', '.join(s.name for s in sticks)}); "
                                 "keep one, or name one as the folder"))
    else:
        name = sticks[0].stem
    stem = name
    why = name_problem(name) if name else None
    if why:  # the file's name becomes the cell's name in Magic, SPICE and LEF: a plain identifier or nothing
        notes.append((False, f"{folder / (name + '.stick')}: the file's name is the cell's name, and {why}"))
        name = stem = None
    if name:
        try:
            parse(folder / f"{name}.stick")
            notes.append((True, f"stick diagram {name}.stick parses"))
        except StickError as e:
            notes.append((False, f"stick diagram does not parse: {e}"))
            name = None
        except (OSError, UnicodeDecodeError) as e:
            notes.append((False, f"stick diagram cannot be read: {e}"))
            name = None
    declared = None
    toml = folder / "cell.toml"
    if not toml.exists():
        notes.append((False, f"no cell.toml in {folder} (the part is taken from the cell name or the lab)"))
    else:
        try:
            doc = tomllib.loads(toml.read_text(encoding="utf-8"))
            table = doc.get("cell", {})
            declared = table.get("part") if isinstance(table, dict) else None
            if not isinstance(table, dict) or not isinstance(declared, (str, type(None))):
                notes.append((False, f"{toml}: [cell] part must be a string (the name of one of the lab's parts); "
                                     "the part is taken from the cell name or the lab"))
                declared = None
            else:
                notes.append((True, "cell.toml read"))
        except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as e:
            notes.append((False, f"{toml}: not valid TOML ({e}); the part is taken from the cell name or the lab"))
    part = declared if declared in lb.parts else stem if stem in lb.parts else (
        next(iter(lb.parts)) if len(lb.parts) == 1 else None)
    if declared and declared not in lb.parts:
        notes.append((False, f"cell.toml names part {declared!r}, not one of {', '.join(lb.parts)}"))
    if part is None:
        notes.append((False, f"cannot tell which part of {lb.key} this is: set part = one of "
                             f"{', '.join(repr(p) for p in lb.parts)} under [cell] in cell.toml"))
    sub = Submission(folder, name, part, notes)
    if name and part:
        ref = lb.reference(part)
        sub.schematic = replace(ref, name=name)  # the lab's schematic, under the submission's name
        sub.cell = replace(ref, name=name, folder=folder)  # the submission's stick, same definition
        notes.append((True, f"graded as part {part} against {ref.folder.relative_to(ROOT)}/cell.toml"))
    return sub


@dataclass
class Item:
    """One scored line: a check, the build/corner/etc. it is about, pass or fail, and why."""
    check: str
    label: str
    ok: bool
    why: str
    data: dict = field(default_factory=dict)  # the figures behind the verdict (SI units), for tests and reports


def score(lb: Lab, items: list[Item]) -> dict[str, tuple[float, float, list[Item]]]:
    """check -> (points got, points possible, its items). Each item of a check carries an equal share."""
    out = {}
    for c in CHECKS:
        if c not in lb.points:
            continue
        its = [i for i in items if i.check == c]
        pts = float(lb.points[c])
        got = pts * sum(i.ok for i in its) / len(its) if its else 0.0
        out[c] = (got, pts, its)
    return out


def report(lb: Lab, sub: Submission, items: list[Item], info: list[str], seconds: float) -> str:
    sc = score(lb, items)
    total, possible = sum(g for g, _, _ in sc.values()), sum(p for _, p, _ in sc.values())
    lines = [f"{lb.key}: {lb.title}",
             f"submission {sub.folder} (cell {sub.name or '?'}, part {sub.part or '?'})", ""]
    lines += [("  ok   " if ok else "  FAIL ") + msg for ok, msg in sub.notes] + [""]
    for c, (got, pts, its) in sc.items():
        tag = "" if pts else "  (reported, no points)"
        lines.append(f"{c:<12} {got:5.1f} / {pts:g}{tag}")
        for i in its:
            lines.append(f"    {'ok  ' if i.ok else 'LOST'} [{i.label}] {i.why}")
    if info:
        lines += ["", "Reported (no points):"] + [f"    {t}" for t in info]
    lines += ["", f"Score {lb.key}: {total:.1f} / {possible:g}   ({seconds:.0f} s)"]
    return "\n".join(lines)
