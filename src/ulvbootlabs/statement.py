"""The structure of the statement of work (../shared/STATEMENT-OF-WORK.md): every item a row of the map must cover.

`items(text)` returns {key: line} with keys such as
- "intro, sentence 4": the opening paragraph, sentence by sentence;
- "requirement 3", "requirement 3, sentence 2", "requirement 3, bullet 4": each numbered requirement, the
  sentences after its title (a bullet's continuation lines count on) and its bullets;
- "junction, sentence 1" (the diode paragraph), "test inputs, sentence 1" (where test inputs live);
- "acceptance, bullet 5", "acceptance, planted fault 2";
- "CI, check 4", "CI, check 4, part 2" (a parenthesis of the check with its own ';' parts),
  "CI, damaged copy 3", "CI, time limit".
A paragraph between the requirements and "Out of scope" that is none of these is "unrecognized paragraph at line N":
it too needs a row (or this parser a rule), so nothing new in the statement goes unmapped. Nothing of the
statement is copied into the map: a row names its key and a short name of its own.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import ROOT

STATEMENT = ROOT.parent / "shared" / "STATEMENT-OF-WORK.md"

SENTENCE = re.compile(r"(?<=[.!?])\s+(?=[A-Z\"'])")
CLAUSE = re.compile(r",\s+(?=(?:and\s+)?(?:a|an|the|one|two|each|every)\s)")  # ", one arc ...", ", and a ..."
SKIP = ("# ", "The user's own words", "Requirements, in priority order")
SECTIONS = {"Statement of work:": "intro", "Acceptance:": "acceptance", "Keep the boosted swing": "junction",
            "Keep test inputs": "test inputs"}


def _top(text: str, sep: str) -> list[str]:
    """Split on sep outside parentheses."""
    out, depth, cur, i = [], 0, "", 0
    while i < len(text):
        c = text[i]
        depth += (c == "(") - (c == ")")
        if depth == 0 and text.startswith(sep, i):
            out.append(cur)
            cur, i = "", i + len(sep)
            continue
        cur += c
        i += 1
    return [p.strip() for p in out + [cur] if p.strip()]


def paragraphs(text: str) -> list[tuple[int, list[str]]]:
    """(first line number, lines) of every block of non-blank lines."""
    paras, cur, start = [], [], 0
    for n, line in enumerate(text.splitlines(), 1):
        if line.strip():
            start = start if cur else n
            cur.append(line)
        elif cur:
            paras.append((start, cur))
            cur = []
    return paras + ([(start, cur)] if cur else [])


def items(text: str) -> dict[str, int]:
    out: dict[str, int] = {}
    for start, lines in paragraphs(text):
        head = lines[0]
        if head.startswith(SKIP):
            continue
        if head.startswith("Out of scope"):
            break
        if head.startswith("CI must run"):
            _ci(" ".join(lines), start, out)
            continue
        num = re.match(r"(\d+)\.\s+(.*)", head)
        sec = next((v for k, v in SECTIONS.items() if head.startswith(k)), None)
        if num:
            sec, lines = f"requirement {num.group(1)}", [num.group(2)] + lines[1:]
            out[sec] = start
        elif sec is None:
            out[f"unrecognized paragraph at line {start}"] = start
            continue
        elif sec == "acceptance":
            lines = lines[1:]
        _body(sec, lines, start, out)
    return out


def _body(sec: str, lines: list[str], start: int, out: dict[str, int]) -> None:
    s = b = f = 0
    title = sec.startswith("requirement")  # "Template." / "Next release, by make target:" is a title, not an item
    for k, line in enumerate(lines):
        if line.startswith("  - "):
            f += 1
            out[f"{sec}, planted fault {f}"] = start + k
        elif line.startswith("- "):
            b += 1
            out[f"{sec}, bullet {b}"] = start + k
        else:
            for part in SENTENCE.split(line.strip()):
                if title:
                    title = False
                    if re.fullmatch(r"[^.:]*[.:]", part):
                        continue
                s += 1
                out[f"{sec}, sentence {s}"] = start + k


def _ci(text: str, line: int, out: dict[str, int]) -> None:
    n = 0
    for sent in SENTENCE.split(text):
        if "damages copies" in sent:
            par = re.search(r"\(([^)]*)\)", sent)
            for k, _ in enumerate(_top(par.group(1) if par else sent, ", "), 1):
                out[f"CI, damaged copy {k}"] = line
            if re.search(r"ends within \d+ minutes", sent):
                out["CI, time limit"] = line
            continue
        body = sent.split(":", 1)[1] if sent.startswith("CI must run") else sent
        for part in (_top(body, "; ") if ";" in body else CLAUSE.split(body)):
            n += 1
            out[f"CI, check {n}"] = line
            par = re.search(r"\(([^)]*;[^)]*)\)", part)
            for j, _ in enumerate(_top(par.group(1), "; ") if par else [], 1):
                out[f"CI, check {n}, part {j}"] = line


def read(path: Path = STATEMENT) -> dict[str, int]:
    return items(path.read_text(encoding="utf-8"))
