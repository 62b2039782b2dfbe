"""DRC: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid). Nothing is filtered or waived."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..names import Script, tcl
from ..tech import KLAYOUT_DRC, row
from .tools import magic, run, template

DRC_ERRORS_MAX = 0  # errors a clean layout may have, in each deck (nothing is filtered or waived)


@dataclass
class DrcResult:
    tool: str
    count: int
    rules: Counter = field(default_factory=Counter)
    error: str = ""

    @property
    def clean(self) -> bool:
        return 0 <= self.count <= DRC_ERRORS_MAX and not self.error

    def summary(self) -> str:
        if self.error:
            return f"{self.tool}: {self.error}"
        if self.clean:
            return f"{self.tool}: clean"
        return f"{self.tool}: {self.count} errors: " + "; ".join(f"{n} x {r}" for r, n in self.rules.most_common(6))


def magic_drc(cell: str, workdir: Path, after: str = "", parts=()) -> DrcResult:
    """Magic drc(full) on <workdir>/<cell>.mag; `parts` are the cells it places, each of which must be in its
    hierarchy. A .mag that is not there, a part Magic could not read, or a cell with no paint and no instances fails
    with a message (Magic would call it clean: its `load` of an unknown name makes a new, empty cell)."""
    missing = [f"{c}.mag" for c in dict.fromkeys((cell, *parts)) if not (workdir / f"{c}.mag").is_file()]
    if missing:
        return DrcResult("magic", -1, error=f"nothing to check: no {', '.join(missing)} in {workdir}")
    log = magic(template("drc.tcl", open=Script(f"load {tcl(cell)}"), top=cell, parts=words(parts),
                         after=Script(after)), workdir, f"drc_{cell}")
    return magic_verdict(log, workdir / f"drc_{cell}.log")


def words(names) -> Script:
    """Names as Tcl words (for `[list ...]` in a template), each quoted."""
    return Script(" ".join(tcl(n) for n in names))


def magic_verdict(log: str, where: Path) -> DrcResult:
    """The count and rules a drc.tcl-style script printed (ULVB_DRC_COUNT / ULVB_DRC_ERROR lines); a cell the script
    found missing or empty (ULVB_DRC_NOCELL lines) is an error, never a count."""
    nocell = re.findall(r"^ULVB_DRC_NOCELL \{(.*)\}$", log, re.M)
    if nocell:
        return DrcResult("magic", -1, error=f"{'; '.join(nocell[:3])}{'; ...' if len(nocell) > 3 else ''} "
                                            f"(see {where})")
    m = re.search(r"ULVB_DRC_COUNT (\d+)", log)
    if not m:
        return DrcResult("magic", -1, error=f"Magic did not report a DRC count (see {where})")
    rules = Counter(re.findall(r"ULVB_DRC_ERROR \{(.*?)\}", log))
    count = int(m.group(1))
    # error tiles can be fewer lines than boxes; a cell with any box listed is never clean
    return DrcResult("magic", max(count, sum(rules.values())), rules)


# A line of the kit deck that opens a Ruby block closed by `end`, and one that closes it; a rule it writes.
_OPENS = re.compile(r"^\s*(if|unless|while|until|case|begin|def|class|module)\b|\bdo\s*(\|[^|]*\|)?\s*(#.*)?$")
_ENDS = re.compile(r"^\s*end\b")
_PART = re.compile(r"^if\s+([A-Z][A-Z_]*)\s*(#.*)?$")
_OUTPUT = re.compile(r"""\.output\(\s*(["'])(.+?)\1""")


def deck_parts(deck: Path | None = None) -> dict[str, frozenset[str]]:
    """The parts of the kit's KLayout deck, each with the rules it writes: every block `if NAME ... end` at the top
    of the deck that writes rules and is switched on by `-rd name=1` (the deck sets NAME from `$name`). A part's
    rules are those it writes whatever else is set (rules under a further `if` inside it, such as SEAL, are left
    out). The sign-off runs every part and requires every one of these rules in its report (klayout_drc)."""
    return _parts((deck or KLAYOUT_DRC).read_text())


@lru_cache(maxsize=4)
def _parts(text: str) -> dict[str, frozenset[str]]:
    parts: dict[str, set[str]] = {}
    stack: list[str | None] = []
    for line in text.splitlines():
        if line.lstrip().startswith("#"):  # a comment (a rule commented out is not run)
            continue
        if _ENDS.match(line):
            if stack:
                stack.pop()
            continue
        if len(stack) == 1 and stack[0]:
            parts[stack[0]].update(m.group(2) for m in _OUTPUT.finditer(line))
        if _OPENS.search(line):
            m = _PART.match(line) if not stack else None
            name = m.group(1).lower() if m and f"${m.group(1).lower()}" in text else None
            if name:
                parts.setdefault(name, set())
            stack.append(name)
    return {p: frozenset(r) for p, r in parts.items() if r}


def klayout_drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    """The kit's KLayout deck on `top` of `gds`, every part of it switched on. A report that lacks any rule of a
    part (the part did not run: a switch off, misspelt or not read) is an error, never clean: only the deck's
    off-grid part sees a vertex off the 5 nm grid (Magic snaps it when it reads the GDS)."""
    parts = deck_parts()
    if not parts:
        return DrcResult("klayout", -1, error=f"found no parts (if FEOL ... end) in the kit deck {KLAYOUT_DRC}")
    report = (workdir / f"{top}.lyrdb").resolve()
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(KLAYOUT_DRC), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}"] + [a for part in parts for a in ("-rd", f"{part}=1")]
    log = workdir / f"klayout_{top}.log"
    run(cmd, workdir, log)
    if not report.exists():
        return DrcResult("klayout", -1, error=f"KLayout wrote no report (see {log})")
    root = ET.parse(report).getroot()
    declared = {(c.findtext("name") or "").strip("'") for c in root.iterfind("categories/category")}
    unrun = []
    for part, rules in parts.items():
        lost = sorted(rules - declared)
        if lost:
            unrun.append(f"{part} ({len(lost)} of its {len(rules)} rules not in the report, {', '.join(lost[:3])}"
                         f"{', ...' if len(lost) > 3 else ''})")
    if unrun:
        return DrcResult("klayout", -1, error=f"a part of the kit deck did not run: {'; '.join(unrun)} (see {log})")
    items = root.find("items")
    cats = Counter((i.findtext("category") or "?").strip("'") for i in items) if items is not None else Counter()
    return DrcResult("klayout", sum(cats.values()), cats)


def place_script(top: str, placements: list[tuple[str, float, float, bool]], width: float, height: float,
                 gds: Path) -> str:
    """Tcl for a wrapper of cell instances. Each placement: (cell, x, y, flipped about x); y is the row's base."""
    lines = []
    for k, (cell, x, y, flip) in enumerate(placements):
        lines.append(f"box {x:g}um {y:g}um {x:g}um {y:g}um")
        lines.append(f"getcell {tcl(cell)}" + (" v" if flip else ""))
        lines.append(f"identify i{k}")
    return template("place.tcl", cell=top, placements=Script("\n".join(lines)), w100=round(width * 100),
                    h100=round(height * 100), mag=top, gds=gds)


def between_taps(cell: str, tap: str, cell_w: float, tap_w: float) -> list[tuple[str, float, float, bool]]:
    return [(tap, 0.0, 0.0, False), (cell, tap_w, 0.0, False), (tap, round(tap_w + cell_w, 3), 0.0, False)]


def row_height() -> float:
    return row().height
