"""The one list of figures not yet met: `unmet.toml` at the repository root.

Every stage of the main job (build, views, junction, block, brief) records each check it ran, by id, in
build/checks/<stage>.json: {"subjects": [...], "checks": {id: [ok, text]}}. An id reads
"<stage>: <subject>: <check>" (e.g. "build: ulvb_fast__boot_ee: static dc tt 25C 0.45V"); the subject is what the
stage ran on (a cell, "library", a view library, a driver, the block's design, a row of the map of the brief). Against
the list:

- a check that fails and is not a row of the list is an error (the stage exits 1, and the test fails);
- a row whose subject the stage ran, but whose check passed or was not produced, is an error too (the row is
  stale: the figure is met, or the check was renamed), so the list never holds more than what fails.

Nothing else may hold a known failure: no skip, no xfail, no "not gating". `make release` refuses while the list
has a row. CI prints the list last (`ulvbootlabs unmet`).
"""
from __future__ import annotations

import json
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT

LIST = ROOT / "unmet.toml"
RECORDS = BUILD / "checks"
STAGES = ("build", "views", "junction", "block", "brief")  # the main job's stages, in order (brief reads the rest)
FIELDS = ("check", "what", "cell", "build", "corner", "measured", "target", "issue")


class ListError(Exception):
    """The list file is not what it must be: the message names the file and the row."""


@dataclass(frozen=True)
class Row:
    check: str     # the check's id, as recorded (see module doc)
    what: str      # the figure, in words
    cell: str      # cell (or block/library), as a reader would look for it
    build: str     # fast | sleep-lean | both | -
    corner: str    # e.g. "tt 25C 0.45V"
    measured: str  # what was measured when the row was written (the run prints today's value beside it)
    target: str    # the figure to meet
    issue: int     # the issue meant to meet it

    @property
    def stage(self) -> str:
        return self.check.split(":", 1)[0]

    @property
    def subject(self) -> str:
        return _subject(self.check)


def rows(path: Path | None = None) -> list[Row]:
    path = path or LIST
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ListError(f"{path}: missing (the list of unmet figures must exist, even empty)") from None
    except tomllib.TOMLDecodeError as e:
        raise ListError(f"{path}: not valid TOML ({e})") from None
    unknown = set(data) - {"row"}
    if unknown:
        raise ListError(f"{path}: unknown table(s) {', '.join(sorted(unknown))}; rows are [[row]] tables")
    out, seen = [], set()
    for k, r in enumerate(data.get("row", []), 1):
        where = f"{path}: row {k}"
        if not isinstance(r, dict):
            raise ListError(f"{where}: not a table")
        missing = [f for f in FIELDS if f not in r]
        extra = sorted(set(r) - set(FIELDS))
        if missing or extra:
            raise ListError(f"{where}: " + "; ".join(filter(None, [
                f"missing {', '.join(missing)}" if missing else "", f"unknown {', '.join(extra)}" if extra else ""])))
        if not isinstance(r["issue"], int) or any(not isinstance(r[f], str) or not r[f].strip()
                                                   for f in FIELDS if f != "issue"):
            raise ListError(f"{where}: every field is a non-empty string, and issue a number")
        if r["check"].split(":", 1)[0] not in STAGES or r["check"].count(": ") < 2:
            raise ListError(f"{where}: check {r['check']!r} is not '<stage>: <subject>: <check>' with a stage of "
                            f"{', '.join(STAGES)}")
        if r["check"] in seen:
            raise ListError(f"{where}: check {r['check']!r} is listed twice")
        seen.add(r["check"])
        out.append(Row(**{f: r[f] for f in FIELDS}))
    return out


def check_id(stage: str, subject: str, check: str) -> str:
    return f"{stage}: {subject}: {check}"


def record(stage: str, subjects: list[str], checks: dict[str, tuple[bool, str]], folder: Path = RECORDS) -> Path:
    """Write (merge) what a stage ran: its subjects' checks replace those they had before."""
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / f"{stage}.json"
    old = json.loads(f.read_text()) if f.exists() else {"subjects": [], "checks": {}}
    keep = {k: v for k, v in old["checks"].items() if _subject(k) not in subjects}
    data = {"subjects": sorted(set(old["subjects"]) | set(subjects)),
            "checks": dict(sorted({**keep, **{k: [bool(ok), t] for k, (ok, t) in checks.items()}}.items()))}
    f.write_text(json.dumps(data, indent=1) + "\n")
    return f


def _subject(check: str) -> str:
    return check.split(": ", 2)[1] if check.count(": ") >= 2 else ""


def load(folder: Path = RECORDS, stages=STAGES) -> dict[str, dict]:
    return {s: json.loads((folder / f"{s}.json").read_text()) for s in stages if (folder / f"{s}.json").exists()}


def reconcile(recorded: dict[str, dict], listed: list[Row]) -> tuple[list[str], list[str]]:
    """(failures the list does not hold, rows that are stale), over the stages and subjects recorded."""
    held = {r.check for r in listed}
    unexpected, stale = [], []
    for stage, data in recorded.items():
        for cid, (ok, text) in data["checks"].items():
            if not ok and cid not in held:
                unexpected.append(f"{cid}: FAIL, and unmet.toml does not list it: {text}")
    for r in listed:
        data = recorded.get(r.stage)
        if data is None or r.subject not in data["subjects"]:
            continue
        got = data["checks"].get(r.check)
        if got is None:
            stale.append(f"{r.check}: listed in unmet.toml (issue {r.issue}), but the run produced no such check")
        elif got[0]:
            stale.append(f"{r.check}: listed in unmet.toml (issue {r.issue}), but it passes now: {got[1]}")
    return unexpected, stale


def unjudged(recorded: dict[str, dict], listed: list[Row]) -> list[str]:
    """Rows whose stage or subject no recorded run covered."""
    return [r.check for r in listed if r.stage not in recorded or r.subject not in recorded[r.stage]["subjects"]]


def verdict(stage: str, subjects: list[str], checks: dict[str, tuple[bool, str]],
            folder: Path = RECORDS) -> tuple[bool, list[str]]:
    """Record a stage's checks and judge them against the list: (ok, lines to print)."""
    record(stage, subjects, checks, folder)
    try:
        listed = rows()
    except ListError as e:
        return False, [str(e)]
    unexpected, stale = reconcile({stage: {"subjects": subjects, "checks": checks}}, listed)
    held = [c for c, (ok, _) in checks.items() if not ok and c in {r.check for r in listed}]
    lines = [f"{stage}: {len(checks)} checks, {len(held)} failing as listed in unmet.toml"]
    lines += [f"  UNLISTED FAILURE {u}" for u in unexpected] + [f"  STALE ROW {s}" for s in stale]
    return not unexpected and not stale, lines


def text(folder: Path = RECORDS) -> str:
    """The list, each row with what this run measured for it."""
    listed = rows()
    rec = load(folder)
    out = [f"Figures not yet met ({LIST.name}): {len(listed)} row(s)"]
    for r in listed:
        got = rec.get(r.stage, {}).get("checks", {}).get(r.check)
        now = "not run" if got is None else ("PASSES: a stale row" if got[0] else f"fails: {got[1]}")
        out += [f"- [issue {r.issue}] {r.check}  ({r.cell}, {r.build}, {r.corner})",
                f"    {r.what}: measured {r.measured}; target {r.target}; this run: {now}"]
    return "\n".join(out) + "\n"


README_HEAD = "Today it holds"
README_RE = r"Today it holds (\d+) rows?"


def readme_faults(readme_text: str, listed: list[Row]) -> list[str]:
    """What the README's summary of the list says that the list does not: the sentence "Today it holds N rows"
    with N the list's length, then (after the sentence, before any blank line) one bullet per row, "- `<check>`",
    each row once and no other."""
    import re
    m = re.search(README_RE, readme_text)
    if not m:
        return [f"README: no sentence '{README_HEAD} N rows' summing up {LIST.name}"]
    out = []
    if int(m.group(1)) != len(listed):
        out.append(f"README: says the list holds {m.group(1)} rows; {LIST.name} holds {len(listed)}")
    lines = readme_text[m.end():].split("\n")
    first = next((k for k, line in enumerate(lines) if line.startswith("- `") or not line.strip()), len(lines))
    named = []
    for line in lines[first:]:
        b = re.match(r"^- `([^`]+)`", line)
        if not b:
            break
        named.append(b.group(1))
    want = [r.check for r in listed]
    for c in want:
        if c not in named:
            out.append(f"README: the summary of {LIST.name} leaves out its row '{c}'")
    for c in named:
        if c not in want:
            out.append(f"README: the summary of {LIST.name} names '{c}', which is no row of it")
    dup = sorted({c for c in named if named.count(c) > 1})
    out += [f"README: the summary of {LIST.name} names '{c}' twice" for c in dup]
    return out
