"""The README's figures of the block run and of the committed views, each against what the run produced.

`tech/readme_figures.toml` (the ledger) lists them: each entry gives the README's words around one or more figures,
with a hole for each (`{}` a number, `{w}` a word or a few: a cell, an edge, a number written as a word), and for
each hole the source that gives the run's value (`figure_sources.py`: the block's own reports and DEF, the committed
Liberty and LEF, the committed reports, a constant of the package or a data file it reads). Checked:

- `faults`: every entry's words stand in the README exactly once, and each figure is the run's to the README's
  rounding: half a unit of its last printed digit (34.1 us holds 34.05-34.15 us, 0.0070 pJ 0.00695-0.00705 pJ,
  8.1e4 holds 8.05e4-8.15e4), in the unit the README prints right after it (us, s, fF, pJ, %, x ...); a word hole
  must read what the run gives (the slowest output's driver, an edge, "three" for 3). The views stage judges the
  entries whose sources are views and reports, the block stage those of the block (`stage` of each source).
- `unclaimed`: every number of the README's Block section, and of every sentence, table row or bullet elsewhere that
  names the Liberty or one of its attributes (`SCOPE`), outside the sections on run times and tests (`OUT_OF_SCOPE`)
  and outside code spans, is a hole of the ledger or the value a spec entry shows in its README words
  (tech/spec.toml, compared by tests/spec_check.py). A figure added there without a source fails.
- `count_fault`: the test count the README states ("N passed, none skipped") against a pytest run's
  (tests/readme_count.py, the hook tests/conftest.py imports).

The README is read with white space collapsed and `**` and backticks dropped (as tests/spec_check.py reads it); a
message names the README's line.
"""
from __future__ import annotations

import math
import re
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from . import figure_sources as src
from .pnr import Stage

README = ROOT / "README.md"
LEDGER = ROOT / "tech" / "readme_figures.toml"
SPEC = ROOT / "tech" / "spec.toml"

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
UNITS = src.UNITS  # the unit printed after a figure -> its SI factor
UNIT_AFTER = re.compile(r"(?:\s?(ms|us|ns|s|fF|pF|pJ|fJ|pW|nA|pA|mV|V|um|%|C)|(x))(?![\w])")
WORDS = ("zero", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve")
# What `unclaimed` reads: a unit naming the Liberty or an attribute of it, anywhere but OUT_OF_SCOPE; and every unit
# of the Block section.
SCOPE = re.compile(r"\bLiberty\b|\.lib\b|\b(?:default_)?max_(?:transition|capacitance)\b|\bcell_(?:rise|fall)\b|"
                   r"\b(?:rise|fall)_(?:transition|power)\b|\b(?:cell_)?leakage_power\b")
BLOCK_SECTION = "Block"
OUT_OF_SCOPE = ("Time", "Tests")  # run times of one machine, and what the tests plant
TEST_FILE = re.compile(r"\btests/\w+\.py\b")  # a unit naming a test file says what a test plants
# a number as it stands in the text: not part of a name (inv_16, met4, 0v45, m1.2); "960x" is one
TOKEN = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?=x\b|[^\w.]|\.(?!\d)|$)")


class LedgerError(Exception):
    """The ledger is not what it must be: the message names the file and the entry."""


@dataclass(frozen=True)
class Entry:
    key: str           # "<file>: figure <n> (<first words>)": where a message points
    words: str         # the README's words, holes {} and {w}
    values: tuple      # one source string per value; a source may give several (a range gives two)
    stage: str         # "views" or "block": the stage that judges it (from its sources)

    @property
    def holes(self) -> list[str]:
        return re.findall(r"\{w?\}", self.words)


# ---- the README, flattened --------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Flat:
    """The README with white space collapsed and ** and ` dropped; at[i] is the index in the original of text[i]."""
    text: str
    at: tuple
    original: str

    def line(self, i: int) -> int:
        return self.original.count("\n", 0, self.at[min(i, len(self.at) - 1)]) + 1


def flatten(text: str) -> Flat:
    out, at, i = [], [], 0
    while i < len(text):
        if text.startswith("**", i) or text[i] == "`":
            i += 2 if text[i] == "*" else 1
            continue
        if text[i].isspace():
            if out and out[-1] != " ":
                out.append(" ")
                at.append(i)
            i += 1
            continue
        out.append(text[i])
        at.append(i)
        i += 1
    return Flat("".join(out), tuple(at), text)


def _pattern(words: str) -> re.Pattern:
    """The entry's words as a regex on the flattened README: {} a number, {w} a word or a few."""
    parts = re.split(r"(\{w?\})", " ".join(words.split()))
    rx = []
    for p in parts:
        if p == "{}":
            rx.append(f"({NUMBER})")
        elif p == "{w}":
            rx.append(r"([\w-]+(?: [\w-]+)*?)")
        else:
            rx.append(re.escape(p))
    return re.compile("".join(rx))


def find(flat: Flat, e: Entry) -> tuple[list[re.Match], str | None]:
    """The entry's matches in the README; a message unless it stands there exactly once."""
    ms = list(_pattern(e.words).finditer(flat.text))
    if not ms:
        return ms, f"README: {e.key}: no sentence reads '{e.words}'"
    if len(ms) > 1:
        return ms, f"README lines {', '.join(str(flat.line(m.start())) for m in ms)}: {e.key}: '{e.words}' twice"
    return ms, None


# ---- the ledger -------------------------------------------------------------------------------------------------
def ledger(path: Path = LEDGER) -> list[Entry]:
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LedgerError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as e:
        raise LedgerError(f"{path}: not valid TOML ({e})") from None
    if set(data) - {"figure"}:
        raise LedgerError(f"{path}: unknown table(s) {', '.join(sorted(set(data) - {'figure'}))}")
    out, seen = [], set()
    for n, d in enumerate(data.get("figure", []), 1):
        key = f"{path.name}: figure {n}"
        if not isinstance(d, dict) or set(d) != {"readme", "values"}:
            raise LedgerError(f"{path}: figure {n}: needs exactly readme and values")
        words, values = d["readme"], d["values"]
        if not isinstance(words, str) or not isinstance(values, list) or not all(isinstance(v, str) for v in values):
            raise LedgerError(f"{path}: figure {n}: readme is a string, values a list of strings")
        key = f"{key} ('{' '.join(words.split())[:48]}')"
        if words in seen:
            raise LedgerError(f"{key}: the same words twice")
        seen.add(words)
        stages = set()
        for v in values:
            why = src.problem(v)
            if why:
                raise LedgerError(f"{key}: value '{v}': {why}")
            stages.add(src.stage(v))
        if len(stages) != 1:
            raise LedgerError(f"{key}: values of stages {sorted(stages)}; one entry, one stage")
        e = Entry(key, words, tuple(values), stages.pop())
        if not e.holes:
            raise LedgerError(f"{key}: no hole ({{}} or {{w}}) in its words")
        out.append(e)
    return out


# ---- comparing --------------------------------------------------------------------------------------------------
def half_unit(printed: str) -> float:
    """Half a unit of the last printed digit: '34.1' -> 0.05, '179' -> 0.5, '8.1e4' -> 500, '5e-17' -> 5e-18."""
    m = re.fullmatch(r"[-+]?\d+(?:\.(\d+))?(?:e([-+]?\d+))?", printed, re.I)
    if not m:
        raise ValueError(f"not a printed number: {printed!r}")
    return 0.5 * 10.0 ** (int(m.group(2) or 0) - len(m.group(1) or ""))


def agrees(printed: str, value: float) -> bool:
    """The run's value (in the printed unit) rounds to the printed figure: within half a unit of its last digit."""
    return math.isfinite(value) and abs(value - float(printed)) <= half_unit(printed) * (1 + 1e-9)


def word_agrees(printed: str, value) -> bool:
    """A word hole: the run's text, or a count written as a word ("three") or in digits."""
    if isinstance(value, bool) or not isinstance(value, (int, str)):
        return False
    if isinstance(value, int):
        return printed in (str(value), WORDS[value] if 0 <= value < len(WORDS) else None)
    return printed == value


def unit_after(flat: Flat, end: int) -> str:
    m = UNIT_AFTER.match(flat.text, end)
    return (m.group(1) or m.group(2)) if m else ""


def entry_faults(flat: Flat, e: Entry, got: list | str) -> list[str]:
    """One entry against the run's values `got` (one per hole, SI), or the message why the run has none."""
    ms, why = find(flat, e)
    if why:
        return [why]
    m = ms[0]
    line = flat.line(m.start())
    if isinstance(got, str):
        return [f"README line {line}: {e.key}: the run gives no value ({got})"]
    if len(got) != len(e.holes):
        return [f"README line {line}: {e.key}: {len(e.holes)} holes but its sources give {len(got)} values"]
    units = [""] * (len(e.holes) + 2)
    for k in range(len(e.holes), 0, -1):  # a range's first figure takes the unit printed after the second
        ranged = k < len(e.holes) and m.start(k + 1) == m.end(k) + 1 and flat.text[m.end(k)] == "-"
        units[k] = units[k + 1] if ranged else unit_after(flat, m.end(k))
    out = []
    for k, (hole, value) in enumerate(zip(e.holes, got), 1):
        printed = m.group(k)
        if hole == "{w}":
            if not word_agrees(printed, value):
                out.append(f"README line {line}: {e.key}: reads '{printed}', the run gives '{value}'")
            continue
        unit = units[k]
        if isinstance(value, (str, bool)) or not isinstance(value, (int, float)):
            out.append(f"README line {line}: {e.key}: '{printed}' is a number, the run gives '{value}'")
        elif not agrees(printed, value / UNITS.get(unit, 1.0)):
            out.append(f"README line {line}: {e.key}: {printed}{' ' + unit if unit else ''} but the run gives "
                       f"{value / UNITS.get(unit, 1.0):.6g}{' ' + unit if unit else ''} (to the README's rounding, "
                       f"+-{half_unit(printed):g})")
    return out


def run_values(e: Entry, ctx: src.Context) -> list | str:
    """The run's values of an entry's holes, in order, or the message why the run has none."""
    got: list = []
    for v in e.values:
        try:
            r = src.value(v, ctx)
        except src.SourceError as x:
            return str(x)
        got += list(r) if isinstance(r, (list, tuple)) else [r]
    return got


def faults(readme: str, entries: list[Entry], stage: str | None = None, ctx: src.Context | None = None) -> list[str]:
    """Every entry (of `stage`, or all) against the run (`ctx`: where the run's outputs are)."""
    flat, ctx = flatten(readme), ctx or src.Context()
    return [f for e in entries if not stage or e.stage == stage for f in entry_faults(flat, e, run_values(e, ctx))]


def check(stage: str, ctx: src.Context | None = None) -> tuple[list[str], int]:
    """A stage's verdict on the README: (faults, figures compared). A broken ledger is a fault too."""
    try:
        entries = ledger()
    except LedgerError as e:
        return [str(e)], 0
    mine = [e for e in entries if e.stage == stage]
    return faults(README.read_text(), mine, stage, ctx), sum(len(e.holes) for e in mine)


def block_stage(out: Path) -> Stage:
    """The block's last stage (pnr.block.run): every figure the README states about the block against the outputs
    of this run in `out`."""
    st, t0 = Stage("README figures of the block"), time.time()
    bad, n = check("block", src.Context(block=out))
    st.ok = not bad
    st.summary = f"{n} figures agree with this run" if not bad else f"{len(bad)} of {n} disagree: " + "; ".join(bad[:3])
    st.data["faults"] = bad
    st.seconds = round(time.time() - t0, 1)
    return st


# ---- what must be in the ledger ---------------------------------------------------------------------------------
@dataclass(frozen=True)
class Unit:
    section: str
    start: int     # offsets in the original README
    end: int


def units(text: str) -> list[Unit]:
    """Headings, table rows, bullets and sentences of the README (code fences left out), with their section."""
    out, section, pos, para = [], "", 0, []
    fence = False

    def flush():
        if para:
            a, b = para[0][0], para[-1][1]
            chunk = text[a:b]
            cuts = [0] + [m.end() for m in re.finditer(r"[.!?](?=\s+[A-Z`*(\[])", chunk)] + [len(chunk)]
            out.extend(Unit(section, a + s, a + t) for s, t in zip(cuts, cuts[1:]) if chunk[s:t].strip())
            para.clear()

    for line in text.splitlines(keepends=True):
        a, b = pos, pos + len(line.rstrip("\n"))
        pos += len(line)
        s = line.strip()
        if s.startswith("```"):
            flush()
            fence = not fence
        elif fence:
            continue
        elif s.startswith("#"):
            flush()
            section = s.lstrip("#").strip()
            out.append(Unit(section, a, b))
        elif not s:
            flush()
        elif s.startswith("|"):
            flush()
            out.append(Unit(section, a, b))
        else:
            if re.match(r"\s*(?:- |\d+\. )", line):
                flush()
            para.append((a, b))
    flush()
    return out


def in_scope(text: str, u: Unit) -> bool:
    if u.section.startswith(OUT_OF_SCOPE) or TEST_FILE.search(text[u.start:u.end]):
        return False
    return u.section.startswith(BLOCK_SECTION) or bool(SCOPE.search(text[u.start:u.end]))


def _code_spans(text: str, u: Unit) -> list[tuple[int, int]]:
    """The inline code spans of a unit (paired within it; a code fence is no unit)."""
    return [m.span() for m in re.compile(r"`[^`]*`").finditer(text, u.start, u.end)]


def spec_spans(flat: Flat, spec_path: Path = SPEC) -> list[tuple[int, int]]:
    """Where the README shows a spec entry's value (its `shows` inside its `readme` words), as flat offsets."""
    spec = tomllib.loads(spec_path.read_text())
    out = []
    for group in spec.values():
        for e in group.values():
            words, shows = " ".join(str(e.get("readme", "")).replace("**", "").replace("`", "").split()), e.get("shows")
            if not words or not shows:
                continue
            shows = " ".join(str(shows).split())
            for m in re.finditer(re.escape(words), flat.text):
                k = words.find(shows)
                if k >= 0:
                    out.append((m.start() + k, m.start() + k + len(shows)))
    return out


def claimed(flat: Flat, entries: list[Entry], spec_path: Path = SPEC) -> list[tuple[int, int]]:
    """Original offsets of every hole of the ledger and every value a spec entry shows."""
    spans = []
    for e in entries:
        for m in _pattern(e.words).finditer(flat.text):
            spans += [m.span(k) for k in range(1, len(e.holes) + 1)]
    spans += spec_spans(flat, spec_path)
    return [(flat.at[a], flat.at[b - 1] + 1) for a, b in spans if b > a]


def unclaimed(readme: str, entries: list[Entry], spec_path: Path = SPEC) -> list[str]:
    """Every number in scope that is neither a hole of the ledger nor a spec entry's shown value."""
    flat = flatten(readme)
    spans = claimed(flat, entries, spec_path)
    out = []
    for u in units(readme):
        if not in_scope(readme, u):
            continue
        code = _code_spans(readme, u)
        for m in TOKEN.finditer(readme, u.start, u.end):
            a, b = m.span()
            if any(s <= a and b <= t for s, t in code) or any(s <= a and b <= t for s, t in spans):
                continue
            line = readme.count("\n", 0, a) + 1
            around = " ".join(readme[max(u.start, a - 40):min(u.end, b + 30)].split())
            out.append(f"README line {line}: '{m.group()}' ({u.section.split('(')[0].strip()}: '...{around}...') "
                       f"is a figure of the block or the Liberty with no source in {LEDGER.name}")
    return out


# ---- the test count ---------------------------------------------------------------------------------------------
TESTS_SENTENCE = re.compile(r"\b(\d+) passed, none skipped")


def count_fault(readme: str, passed: int, skipped: int = 0) -> str | None:
    """The README's "N passed, none skipped" against a pytest run's counts of passed and skipped tests."""
    ms = TESTS_SENTENCE.findall(flatten(readme).text)
    if len(ms) != 1:
        return f"README: '<N> passed, none skipped' stands {len(ms)} times (once, with the suite's count)"
    if int(ms[0]) != passed or skipped:
        return f"README: '{ms[0]} passed, none skipped', but this run passed {passed} and skipped {skipped}"
    return None
