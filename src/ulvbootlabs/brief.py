"""The map of the brief (tech/brief.toml) and the main job's `brief` stage.

The map holds a row for every item of the statement of work (its keys: statement.items) and for the house rules
of verification; each row names what shows it:
- checks:  ids the other stages record in build/checks (fnmatch patterns; `{cell}` stands for every cell of
           cells/): each pattern must match at least one recorded check, and every check it matches must pass;
- tests:   "tests/<file>.py::<name>" test functions that must exist (pytest runs them in the same `make test`);
- target:  a make target the Makefile must have;
- outputs: committed files (tracked by git and present; `{cell}` as above);
- parts:   other rows of the map, each of which must be shown;
- probes:  named checks of this module on the project itself (PROBES).
The stage records one check per row, "brief: <id>: shown", passing only when all of its evidence holds. A row
that is not built fails like any other check, so it stands in unmet.toml with the issue meant to build it.
"""
from __future__ import annotations

import ast
import fnmatch
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, unmet

MAP = ROOT / "tech" / "brief.toml"
EVIDENCE = ("checks", "tests", "target", "outputs", "parts", "probes")
FIELDS = ("id", "name", "where", "note") + EVIDENCE
HOUSE = "house rules: "  # a row of the house rules of verification names its rule after this
STAGE = "brief"


class MapError(Exception):
    """The map is not what it must be: the message names the file and the row."""


@dataclass(frozen=True)
class Row:
    id: str
    name: str
    where: tuple[str, ...]
    note: str = ""
    checks: tuple[str, ...] = ()
    tests: tuple[str, ...] = ()
    target: str = ""
    outputs: tuple[str, ...] = ()
    parts: tuple[str, ...] = ()
    probes: tuple[str, ...] = ()

    @property
    def check(self) -> str:
        return unmet.check_id(STAGE, self.id, "shown")


def rows(path: Path = MAP) -> list[Row]:
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise MapError(f"{path}: missing (the map of the brief)") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise MapError(f"{path}: not valid TOML ({e})") from None
    if set(data) - {"row"}:
        raise MapError(f"{path}: unknown table(s) {', '.join(sorted(set(data) - {'row'}))}; rows are [[row]] tables")
    out: list[Row] = []
    for k, r in enumerate(data.get("row", []), 1):
        out.append(_row(r, f"{path}: row {k}"))
    ids = [r.id for r in out]
    for k, r in enumerate(out, 1):
        if ids.index(r.id) != k - 1:
            raise MapError(f"{path}: row {k}: id {r.id!r} is used twice")
        for p in r.parts:
            if p not in ids:
                raise MapError(f"{path}: row {k} ({r.id}): part {p!r} is no row of the map")
    _no_cycle(out, path)
    return out


def _row(r, where: str) -> Row:
    if not isinstance(r, dict):
        raise MapError(f"{where}: not a table")
    extra = sorted(set(r) - set(FIELDS))
    missing = [f for f in ("id", "name", "where") if f not in r]
    if extra or missing:
        raise MapError(f"{where}: " + "; ".join(filter(None, [f"missing {', '.join(missing)}" if missing else "",
                                                              f"unknown {', '.join(extra)}" if extra else ""])))
    if not isinstance(r["id"], str) or not re.fullmatch(r"[a-z0-9]+(-[a-z0-9]+)*", r["id"]):
        raise MapError(f"{where}: id {r['id']!r} is not a short kebab-case name")
    where = f"{where} ({r['id']})"
    for f in ("name", "note", "target"):
        if f in r and (not isinstance(r[f], str) or (f != "note" and not r[f].strip())):
            raise MapError(f"{where}: {f} is a non-empty string")
    lists = {}
    for f in ("where",) + tuple(e for e in EVIDENCE if e != "target"):
        v = r.get(f, [])
        if not isinstance(v, list) or any(not isinstance(x, str) or not x.strip() for x in v):
            raise MapError(f"{where}: {f} is a list of non-empty strings")
        lists[f] = tuple(v)
    if not lists["where"]:
        raise MapError(f"{where}: where names at least one item of the statement or '{HOUSE}...'")
    if not any(r.get(e) for e in EVIDENCE):
        raise MapError(f"{where}: names nothing that shows it (one of {', '.join(EVIDENCE)})")
    for t in lists["tests"]:
        if not re.fullmatch(r"tests/[\w/]+\.py::\w+(::\w+)?", t):
            raise MapError(f"{where}: test {t!r} is not 'tests/<file>.py::<name>'")
    for o in lists["outputs"]:
        if o.startswith("/") or ".." in Path(o).parts:
            raise MapError(f"{where}: output {o!r} is not a path inside the repository")
    for p in lists["probes"]:
        if p not in PROBES:
            raise MapError(f"{where}: probe {p!r} is unknown (known: {', '.join(sorted(PROBES))})")
    if "target" in r and not re.fullmatch(r"[A-Za-z0-9_-]+", r["target"]):
        raise MapError(f"{where}: target {r['target']!r} is not a make target name")
    return Row(id=r["id"], name=r["name"], note=r.get("note", ""), target=r.get("target", ""), **lists)


def _no_cycle(out: list[Row], path: Path) -> None:
    parts = {r.id: r.parts for r in out}

    def visit(i: str, trail: tuple[str, ...]) -> None:
        if i in trail:
            raise MapError(f"{path}: parts run in a circle: {' -> '.join(trail + (i,))}")
        for p in parts[i]:
            visit(p, trail + (i,))

    for r in out:
        visit(r.id, ())


# ---------------------------------------------------------------------------------------------- what the repo has
@dataclass
class Project:
    """What a row's evidence is judged against (a test builds its own)."""
    root: Path = ROOT
    recorded: dict[str, tuple[bool, str]] = field(default_factory=dict)  # check id -> (ok, text)
    cells: list[str] = field(default_factory=list)
    tracked: set[str] | None = None  # git's tracked files; None outside a git checkout

    @classmethod
    def here(cls, records: Path = unmet.RECORDS, root: Path = ROOT) -> "Project":
        rec = unmet.load(records, [s for s in unmet.STAGES if s != STAGE])
        checks = {cid: (bool(v[0]), v[1]) for d in rec.values() for cid, v in d["checks"].items()}
        cells = sorted(p.name for p in (root / "cells").iterdir() if (p / "cell.toml").is_file())
        return cls(root, checks, cells, _tracked(root))

    def targets(self) -> set[str]:
        text = (self.root / "Makefile").read_text()
        names = set()
        for m in re.finditer(r"^([A-Za-z0-9_][A-Za-z0-9_ -]*?)\s*:(?!=)", text, re.M):
            names.update(m.group(1).split())
        return names

    def test_names(self, file: str) -> set[str]:
        f = self.root / file
        if not f.is_file():
            return set()
        tree = ast.parse(f.read_text(), str(f))
        names = set()
        for node in tree.body:
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                names.add(node.name)
            elif isinstance(node, ast.ClassDef):
                names.update(f"{node.name}::{n.name}" for n in node.body if isinstance(n, ast.FunctionDef))
        return names


def _tracked(root: Path) -> set[str] | None:
    try:
        p = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return set(p.stdout.split("\0")) - {""}


def _each_cell(pattern: str, cells: list[str]) -> list[str]:
    return [pattern.replace("{cell}", c) for c in cells] if "{cell}" in pattern else [pattern]


# ------------------------------------------------------------------------------------------------------ judging
def judge(rows_: list[Row], pr: Project) -> dict[str, tuple[bool, str]]:
    """Row id -> (shown, what was found)."""
    done: dict[str, tuple[bool, str]] = {}
    by_id = {r.id: r for r in rows_}
    targets = pr.targets()

    def one(r: Row) -> tuple[bool, str]:
        if r.id in done:
            return done[r.id]
        bad, good = [], []
        n_checks = 0
        for pat in (p for x in r.checks for p in _each_cell(x, pr.cells)):
            hits = {c: v for c, v in pr.recorded.items() if fnmatch.fnmatchcase(c, pat)}
            if not hits:
                bad.append(f"no stage recorded a check '{pat}'")
            for c, (ok, text) in sorted(hits.items()):
                if not ok:
                    bad.append(f"{c} fails: {text[:160]}")
            n_checks += len(hits)
        if r.checks:
            good.append(f"{n_checks} recorded checks")
        for t in r.tests:
            file, name = t.split("::", 1)
            if name in pr.test_names(file):
                good.append(f"test {t}")
            else:
                bad.append(f"test {t} does not exist")
        if r.target in targets:
            good.append(f"make {r.target}")
        elif r.target:
            bad.append(f"make {r.target}: the Makefile has no such target")
        for o in (p for x in r.outputs for p in _each_cell(x, pr.cells)):
            present = (pr.root / o).is_file()
            tracked = pr.tracked is None or o in pr.tracked
            if present and tracked:
                good.append(o)
            else:
                bad.append(f"{o} " + ("is not committed" if present else "does not exist"))
        for p in r.parts:
            ok, _ = one(by_id[p])
            (good if ok else bad).append(f"row {p}" + ("" if ok else " is not shown"))
        for p in r.probes:
            ok, text = PROBES[p](pr)
            (good if ok else bad).append(f"{p}: {text}")
        done[r.id] = (not bad, "; ".join(bad) if bad else "shown by " + ", ".join(good))
        return done[r.id]

    for r in rows_:
        one(r)
    return {r.id: done[r.id] for r in rows_}


# ------------------------------------------------------------------------------------------------------- probes
def _python_311(pr: Project) -> tuple[bool, str]:
    v = sys.version_info
    return v[:2] == (3, 11), f"the project runs on Python {v.major}.{v.minor}"


def _hdl21_own_venv(pr: Project, python: str | None = None) -> tuple[bool, str]:
    """Hdl21 and sky130-hdl21 import in their own venv and not in the project's (requirement 2)."""
    from .netlist import HDL_PYTHON, writer
    own = writer() == "hdl21"
    here = subprocess.run([python or sys.executable, "-c", "import hdl21"], capture_output=True).returncode == 0
    if own and not here:
        return True, f"netlists from Hdl21 in {HDL_PYTHON.parent.parent.name}; the project's venv has no hdl21"
    return False, ("Hdl21 imports in the project's own venv" if here else "") + \
        ("" if own else f"{'; ' if here else ''}no Hdl21 venv at {HDL_PYTHON.parent.parent}")


def _no_eval(pr: Project) -> tuple[bool, str]:
    """No eval() or exec() anywhere in the package: a student's text is data, never code."""
    found = []
    for f in sorted((pr.root / "src" / "ulvbootlabs").rglob("*.py")):
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in ("eval", "exec"):
                found.append(f"{f.relative_to(pr.root)}:{node.lineno}")
    return not found, (f"{len(found)} eval/exec call(s) at {', '.join(found)}" if found else "no eval or exec in src")


CORE_SET = (12, 16)  # requirement 3: the core set is 12 to 16 cells


def _core_set(pr: Project) -> tuple[bool, str]:
    n = len(pr.cells)
    return CORE_SET[0] <= n <= CORE_SET[1], f"{n} cells in cells/ (the core set is {CORE_SET[0]} to {CORE_SET[1]})"


PROBES = {"python-3.11": _python_311, "hdl21-own-venv": _hdl21_own_venv, "no-eval": _no_eval,
          "core-set-size": _core_set}


# ------------------------------------------------------------------------------------------------------ CI time
CI_MINUTES = 60  # the statement's CI paragraph: CI ends within 60 minutes


def ci_time(seconds: float) -> tuple[bool, str]:
    """.ci/run's own gate on how long the run took."""
    ok = seconds <= CI_MINUTES * 60
    return ok, (f"CI: the run took {seconds:.0f} s ({seconds / 60:.1f} min), "
                f"{'within' if ok else 'PAST'} the statement's {CI_MINUTES} min")


# -------------------------------------------------------------------------------------------------------- stage
def run(map_path: Path = MAP, records: Path = unmet.RECORDS) -> int:
    """The `brief` stage: judge every row of the map, record one check per row and judge them against unmet.toml."""
    try:
        listed = rows(map_path)
    except MapError as e:
        print(e)
        return 2
    got = judge(listed, Project.here(records))
    checks = {r.check: got[r.id] for r in listed}
    shown = sum(ok for ok, _ in got.values())
    print(f"brief: {len(listed)} rows of {map_path.name}, {shown} shown, {len(listed) - shown} not (yet)")
    for r in listed:
        if not got[r.id][0]:
            print(f"  not shown: {r.id} ({r.name}): {got[r.id][1]}")
    ok, lines = unmet.verdict(STAGE, [r.id for r in listed], checks, records)
    print("\n".join(lines), flush=True)
    return 0 if ok else 1
