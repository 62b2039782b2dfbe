"""No file of the project names a process or a foundry that is not under $PDK_ROOT.

A name is found in four ways, none of which spells a real name out:
  figure   a process by its node: a figure in nm ("<n> nm", "<n>nm", "<n>-nm"), or in um / micron followed by a
           process word ("<n> um CMOS", "<n> micron process"); a figure in nm followed by a word of size ("grid",
           "wide", "apart" ...) is a dimension, not a node
  context  a name before a kit word: any word but a stop word before PDK, foundry, fab, MPW, shuttle or kit
           ("the <name> kit"); a word with a capital letter or a digit before CMOS, BiCMOS, SOI or FinFET ("<Name>
           CMOS"); a word with a digit before process or technology ("<name2> process"); a name after a fabrication
           verb ("fabricated at <name>", "taped out on <name>", "made at <Name>"); a name given as a kit in a file
           ('pdk = "<name>"', "PDK=<name>", "kit named <name>") or as a folder of the kit root ("$PDK_ROOT/<name>")
  digest   a word, a word without its hyphens, a part of it, its leading letters (and digits), or two words joined,
           whose SHA-256 (first 16 hex digits) is in DIGESTS: foundries and open kits known elsewhere, kept as
           digests so that no file of the project names them
A name of what lies under $PDK_ROOT passes: each folder's name and its parts (split at - and _) with their leading
letters and digits ("sky130" of "sky130A"), and a kit's own `.config/nodeinfo.json` (its foundry, foundry-name,
node); a figure passes only when it is the feature-size a kit's nodeinfo.json gives. MADE_UP is the brief's
made-up name for a wrong kit: a scan of the project lets it stand, a test of this module does not.

What it cannot find: a bare name in no such context that is not in DIGESTS; a lowercase name before CMOS (read as
a circuit style) or after "made at"; a node without a unit ("N5"). Review finds those.

The project's files are those git tracks and those it would track (untracked, not ignored), the path of each read
as its line 0; the source papers lie outside the project (../shared/references), so no file is set aside.
tests/test_brief.py runs it, with planted names that are all invented. Run alone:
`python tests/kit_names.py [project folder]` (exit 1 and one line per name found).
"""
from __future__ import annotations

import functools
import hashlib
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MADE_UP = ("nokit",)

DIGESTS = frozenset("""
    05b823c033aad1b7 070a6a7f0eb2d735 0d0f0d0f21e4fdbe 0faea38fce7e6592 12f1251c77f2d682 176f68dcbd0da082
    17b7a45dc3a95bfd 17e8631f65d7a1e9 2143f591abf1feaa 21b8dca6d1b7560f 377b4c8a56292c3d 37b2270a9b94f18a
    3af02c62ffe12c7a 4015e5ba1ac10084 41322839e4890f0d 42aa010138e73fde 44f154b246228270 4742b2b6563b92ed
    47679f81beb4cebd 49b036d0248f53d5 506f00c9ee89b195 564ba7b1b94e285c 58a848d0e35c638f 640bafde7f0f58c2
    667040073d29fdce 6d8237bfd1f90ec9 6dad5b400a3a9802 714261429704cbec 7429e2298cdc1ac6 7f4a168333444749
    7f673186ea89595c 8ee20a34597a9f64 916a98f0fa2a39af 968e2d5b08687bf4 96ce4cb1825d2c18 96eebba49dbbf422
    98e929c331516030 9d1de0c5e8617211 a147802cf14ed7f5 ae72364e40301cb0 b587dfd40b41e862 b69d13353d70b1c6
    b87f01b8006ba6f7 c51bc3e8096c8319 c6e8baca12b9d1de cc389cd5eaedb1e3 cdacd6b0add435ae cdff9ff0f5957624
    d8de1e249f20c1c5 db6ffbe0518e3fd5 df8217e03f80575b dfa455d60022347b e1401bc4339b5212 e258746a49a5069a
    e383d4e85c1c9447 e3b445aefea4bda9 e90e39007181955f eea40d55d7cf1b05 f91827e5089f76de f9da68a20d88a5a0
    fb2f4c024f0a074b feed58daa3153b75 ff022baaf94db259
""".split())

# ------------------------------------------------------------------------------------------------- the patterns
PROCESS_WORDS = {"cmos", "bicmos", "process", "processes", "technology", "node", "nodes", "pdk", "kit", "soi",
                 "fdsoi", "finfet", "bulk", "generation", "logic", "rf", "bcd", "lp", "hp", "hv", "ull", "ulp"}
SIZE_WORDS = {"grid", "wide", "long", "high", "thick", "apart", "away", "step", "steps", "spacing", "gap", "offset",
              "shift", "snap", "resolution", "tolerance", "width", "length", "pitch", "overlap", "of", "off", "per"}
NODE = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)[ \t]?-?[ \t]?(nm|nanometers?|um|µm|μm|microns?)(?![\w])"
                  r"(?:[ \t-]+([A-Za-z]+))?", re.I)
NAME = r"[A-Za-z][A-Za-z0-9&+-]*[A-Za-z0-9]|[A-Za-z]"
FAB = r"PDKs?|foundr(?:y|ies)|fabs?|MPW|shuttles?|kits?"
STRONG = rf"{FAB}|CMOS|BiCMOS|FinFET|FDSOI|SOI"
WEAK = r"process(?:es)?|technolog(?:y|ies)"
BEFORE = re.compile(rf"(?<![\w&+-])({NAME})(?:'s)?[ \t]+(?:({STRONG})|({WEAK}))\b")
FABBED = re.compile(rf"\b(?:fabricated|fabbed|manufactured|taped[ \t-]?out)[ \t]+(?:in|at|by|on|with|through)"
                    rf"[ \t]+(?:the[ \t]+|a[ \t]+|an[ \t]+)?({NAME})", re.I)
MADE_AT = re.compile(rf"\b(?:made|produced)[ \t]+at[ \t]+(?:the[ \t]+)?({NAME})", re.I)
GIVEN = re.compile(rf"(?<![\w-])(?:(?:(?:\w+_)?(?:pdk|foundry)(?:_\w+)?)[ \t]*[:=][ \t]*({NAME})(?=[ \t]*(?:#|$))|"
                   rf"(?:(?:\w+_)?(?:(?:pdk|foundry)(?:_\w+)?|kit(?:_name)?))[ \t]*[:=][ \t]*[\"'`]({NAME})[\"'`])", re.I)
NAMED = re.compile(rf"\b(?:kits?|PDKs?|foundr(?:y|ies)|process(?:es)?)[ \t]+(?:named|called)[ \t]+[\"'`]?({NAME})",
                   re.I)
FOLDER = re.compile(rf"(?:PDK_ROOT\}}?|/opt/pdk)/({NAME})")
STOP = {"the", "a", "an", "this", "that", "these", "those", "our", "its", "their", "his", "her", "your", "my", "one",
        "each", "every", "any", "no", "all", "both", "either", "neither", "same", "other", "another", "which", "what",
        "whose", "wrong", "right", "made-up", "invented", "fake", "real", "whole", "own", "local", "open", "new", "old",
        "single", "first", "given", "such", "some", "not", "is", "of", "in", "on", "at", "to", "for", "with", "by",
        "and", "or", "as", "if", "it", "from", "import", "um", "nm", "student", "design", "process", "test", "cell",
        "tool", "build", "reference", "default", "standard", "installed", "missing", "full", "complete", "official",
        "foreign", "broken", "chosen", "current", "once", "run", "least", "most", "last", "next", "home", "before",
        "after", "under", "over", "into", "about", "per", "than", "like", "where", "when", "then"}


def digest(word: str) -> str:
    return hashlib.sha256(word.lower().encode()).hexdigest()[:16]


# ------------------------------------------------------------------------------------------ what is on this machine
@dataclass(frozen=True)
class Here:
    names: frozenset[str]      # lowercase
    nodes_nm: frozenset[float]


def _parts(name: str) -> set[str]:
    name = name.lower()
    out = {name, name.replace("-", "").replace("_", "")}
    for p in re.split(r"[-_.\s]+", name):
        if p:
            out.add(p)
            m = re.match(r"[a-z]+\d+", p)
            if m:
                out.add(m.group(0))
    return out


@functools.lru_cache(maxsize=None)
def here(pdk_root: str | None = None) -> Here:
    """The names and feature sizes of what lies under $PDK_ROOT (default /opt/pdk, as the package's)."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    names: set[str] = set()
    nodes: set[float] = set()
    for entry in sorted(root.iterdir()) if root.is_dir() else ():
        names |= _parts(entry.name)
        info = entry / ".config" / "nodeinfo.json"
        if info.is_file():
            try:
                data = json.loads(info.read_text(encoding="utf-8"))
            except (OSError, ValueError):
                continue
            for key in ("foundry", "foundry-name", "node"):
                if isinstance(data.get(key), str):
                    names |= _parts(data[key])
            size = _nm(str(data.get("feature-size", "")))
            if size is not None:
                nodes.add(size)
    return Here(frozenset(names), frozenset(nodes))


def _nm(text: str) -> float | None:
    m = NODE.search(text)
    if not m:
        return None
    value, unit = float(m.group(1)), m.group(2).lower()
    return round(value if unit.startswith("n") else value * 1000, 3)


# ---------------------------------------------------------------------------------------------------- the finder
@dataclass(frozen=True)
class Found:
    line: int
    text: str
    why: str


def _allowed(word: str, allow: frozenset[str]) -> bool:
    """A name of what is under $PDK_ROOT (or MADE_UP), as it is or without its hyphens."""
    w = word.lower()
    return w in allow or w.replace("-", "") in allow


def _proper(word: str) -> bool:
    """A word that reads as a name: no stop word, and a capital letter or a digit in it."""
    return word.lower() not in STOP and any(c.isupper() or c.isdigit() for c in word)


def _words(line: str):
    for m in re.finditer(r"[a-z0-9]+(?:[-&][a-z0-9]+)*", line.lower()):
        yield m.group(0)


def names(text: str, made_up: tuple[str, ...] = MADE_UP, extra_digests: frozenset[str] = frozenset(),
          pdk_root: str | None = None) -> list[Found]:
    """Every name in `text` of a process or foundry not under $PDK_ROOT (MADE_UP let stand)."""
    h = here(pdk_root)
    allow = h.names | {m.lower() for m in made_up}
    digests = DIGESTS | extra_digests
    out: list[Found] = []
    for i, line in enumerate(text.splitlines(), 1):
        for m in NODE.finditer(line):
            unit, after = m.group(2).lower(), (m.group(3) or "").lower()
            node_like = after in PROCESS_WORDS or (unit.startswith("n") and after not in SIZE_WORDS)
            if node_like and _nm(m.group(0)) not in h.nodes_nm:
                out.append(Found(i, m.group(0).strip(), "a process by its node"))
        for m in BEFORE.finditer(line):
            word, fab, strong = m.group(1), re.fullmatch(FAB, m.group(2) or "") is not None, m.group(2) is not None
            named = (_proper(word) and (strong or any(c.isdigit() for c in word))) or \
                    (fab and len(word) > 2 and word.lower() not in STOP)
            if named and not _allowed(word, allow) and not re.fullmatch(f"{STRONG}|{WEAK}", word, re.I):
                out.append(Found(i, word, f"a name before '{m.group(2) or m.group(3)}'"))
        for pattern, why in ((FABBED, "a name a chip was made at"), (MADE_AT, "a name a chip was made at"),
                             (GIVEN, "a name given as a kit"), (NAMED, "a name given as a kit"),
                             (FOLDER, "a folder of the kit root")):
            for m in pattern.finditer(line):
                word = m.group(1) or m.group(pattern.groups)
                if word.lower() not in STOP and not _allowed(word, allow) and (pattern is not MADE_AT or _proper(word)):
                    out.append(Found(i, word, why))
        words = list(_words(line))
        for j, w in enumerate(words):
            cands = {w, w.replace("-", "").replace("&", "")} | set(re.split(r"[-&]", w))
            cands |= {re.match(r"[a-z]*\d*", c).group(0) for c in list(cands)}
            cands |= {re.match(r"[a-z]*", c).group(0) for c in list(cands)}
            if j + 1 < len(words) and words[j + 1].isalpha() and w.isalpha() and min(len(w), len(words[j + 1])) > 1:
                cands.add(w + words[j + 1])
            for c in cands:
                if c and c not in allow and digest(c) in digests:
                    out.append(Found(i, c, "a foundry or kit of the digest list"))
    return sorted(set(out), key=lambda f: (f.line, f.text, f.why))


def project_files(root: Path = ROOT) -> list[str]:
    """What git tracks in `root` and what it would track (untracked, not ignored); outside a git folder, every file
    but those under .git/ and build/."""
    def ls(*extra: str) -> list[str]:
        p = subprocess.run(["git", "ls-files", "-z", *extra], cwd=root, capture_output=True)
        if p.returncode:
            raise OSError(p.stderr.decode(errors="replace").strip())
        return [f for f in p.stdout.decode().split("\0") if f]
    try:
        return sorted(set(ls()) | set(ls("--others", "--exclude-standard")))
    except OSError:
        return sorted(str(f.relative_to(root)) for f in root.rglob("*")
                      if f.is_file() and f.relative_to(root).parts[0] not in (".git", "build"))


def scan(root: Path = ROOT, made_up: tuple[str, ...] = MADE_UP) -> dict[str, list[Found]]:
    """{file: names found} over the project's files; a file's path is read as its line 0."""
    found: dict[str, list[Found]] = {}
    for rel in project_files(root):
        f = root / rel
        if not f.is_file():
            continue
        data = f.read_bytes()
        text = "" if b"\0" in data[:8192] else data.decode("utf-8", errors="replace")
        hits = [Found(0, x.text, x.why) for x in names(rel, made_up)] + names(text, made_up)
        if hits:
            found[rel] = hits
    return found


def main(argv: list[str]) -> int:
    root = Path(argv[0]).resolve() if argv else ROOT
    found = scan(root)
    for rel, hits in found.items():
        for x in hits:
            print(f"{rel}:{x.line}: '{x.text}': {x.why}, not under $PDK_ROOT")
    if found:
        return 1
    print(f"no file of the project names a process or foundry that is not under $PDK_ROOT "
          f"({len(project_files(root))} files)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
