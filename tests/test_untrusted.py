"""A user's file is data: a stick diagram, a cell.toml or a submission folder never gives a traceback, and none of its
text is ever evaluated by Tcl.

- The fuzz: mutants of every stick diagram the project holds (fixed seed, a fixed count), each either parses with
  plain pin names and sites in range, or stops with one `file:line:column: message` on a line of the file. The same
  mutants through `ulvbootlabs check-stick` give one line each and no traceback. Planted: the old int() on a number,
  a parser that lets any pin name through.
- Tcl: every script the flow writes for Magic is run through tclsh itself with every Magic command stubbed, with
  hostile cell and pin names and paths put into the layout (past the parser): each must arrive as one word, exactly
  as written, and no command may run from it. Planted: the quoting taken out of the paint script and the templates.
"""
import importlib
import random
import subprocess
import sys
from pathlib import Path

import pytest
import spec_check

from ulvbootlabs import ROOT, cells
from ulvbootlabs.grader import checks as grader_checks
from ulvbootlabs.grader.labs import lab, submission
from ulvbootlabs.layout import magic as paint
from ulvbootlabs.layout.geom import build_layout
from ulvbootlabs.names import NAME, Script, name_problem, tcl
from ulvbootlabs.pnr import signoff
from ulvbootlabs.stick import StickError, parse, parse_text
from ulvbootlabs.verify import drc, tools

P = importlib.import_module("ulvbootlabs.stick.parse")  # the module (the package exports its function)
SOURCES = sorted([*ROOT.glob("cells/*/*.stick"), *ROOT.glob("labs/*/*/*.stick"), *ROOT.glob("tests/cases/*.stick")])
SEED, PER_FILE = 20261217, 160
_SPEC = spec_check.load()["limit"]
SITES_MAX, NAME_LEN = int(_SPEC["stick_sites_max"]["value"]), int(_SPEC["name_max"]["value"])  # the spec's: 999, 64

POOL = list(".dGKHxtT|-#+*o=vm") + ["⁵", "٥", "５", "\u00a0", "\t", "[", "]", "{", "}", "$", ";", "\\", '"', "'",
                                   "Q", "\x00", "é", "0", "9", " ", "\ufeff"]
TOKENS = ["⁵", "٥", "５", "9" * 4400, "0" * 4400 + "5", "-1", "0", "1e3", "5.0", "0x5", "A[expr{6*7}]", "$env(HOME)",
          "A;B", "{A}", '"A"', "A\\", "[pwned]", "VPWR", "vgnd", "a" * 100, "é", "pin", "sites", "[fast]", "[all]",
          "[fast:met1]", "input", "output", "inout", "999", "1000", "15", "14", "Ⅻ", "1_000", "+5", "A\u200b"]
LINES = ["sites 5", "sites ⁵", "sites 5 5", "pin A input 3 5", "pin A input 3 5 6", "pin", "sites", "[fast:met1]",
         "[sleep-lean:met1]", "[]", "[fast", "[all]", "#", "# comment", "  ..=|.|=..", "pin B[0] output 3 5",
         "pin a output 3 5", "pin Y output 99999999999999999999999 5", "\ufeffsites 5", "..=|.|=.. # trailing"]
CASES_INV4 = (ROOT / "cells" / "inv_4" / "inv_4.stick").read_text()
assert CASES_INV4.splitlines()[4] == "sites 5"  # the line the cases below edit (line 5)
HOSTILE = ["A[pwned]", "A[expr{6*7}]", "$x", "a b", "{A", "A}", '"A', "A;pwned", "A\\", "é[pwned]", "A\\[pwned]"]


# ------------------------------------------------------------------------------------------------- the fuzz
def _mutate(text: str, rng: random.Random) -> str:
    lines = text.splitlines()
    for _ in range(rng.randint(1, 3)):
        if not lines:
            lines = [rng.choice(LINES)]
        k = rng.randrange(len(lines))
        op = rng.randrange(8)
        if op == 0 and lines[k]:  # one character
            j = rng.randrange(len(lines[k]))
            lines[k] = lines[k][:j] + rng.choice(POOL) + lines[k][j + 1:]
        elif op == 1 and lines[k].split():  # one word
            words = lines[k].split(" ")
            j = rng.randrange(len(words))
            words[j] = rng.choice(TOKENS)
            lines[k] = " ".join(words)
        elif op == 2:
            del lines[k]
        elif op == 3:
            lines.insert(k, lines[k])
        elif op == 4:
            lines.insert(k, rng.choice(LINES))
        elif op == 5:
            j = rng.randrange(len(lines))
            lines[k], lines[j] = lines[j], lines[k]
        elif op == 6:
            lines = lines[:k]
        else:  # a pin renamed on every line that declares it, so that both builds still agree
            pins = sorted({s.split()[1] for s in lines if s.startswith("pin ") and len(s.split()) > 1})
            if pins:
                old, new = rng.choice(pins), rng.choice(TOKENS + HOSTILE)
                lines = [f"pin {new} {s.split(' ', 2)[2]}" if s.startswith(f"pin {old} ") else s for s in lines]
    return "\n".join(lines) + rng.choice(["\n", "", "\r\n"])


def mutants() -> list[tuple[str, str]]:
    """(name, text): PER_FILE mutants of each source, from one fixed seed."""
    rng = random.Random(SEED)
    return [(f"{src.stem}-{k}.stick", _mutate(src.read_text(), rng)) for src in SOURCES for k in range(PER_FILE)]


def fuzz(items: list[tuple[str, str]]) -> tuple[list[str], int, int]:
    """Parse each mutant; return (faults, parsed, refused). A fault: any exception other than StickError, a
    StickError not at a line and column of the text, or a parsed stick with a name or number the format forbids."""
    faults, parsed, refused = [], 0, 0
    for name, text in items:
        nlines = max(1, len(text.splitlines()))
        try:
            st = parse_text(text, name)
        except StickError as e:
            refused += 1
            if str(e) != f"{name}:{e.line}:{e.col}: {e.msg}" or not (1 <= e.line <= nlines and e.col >= 1):
                faults.append(f"{name}: error not at a place of the file: {str(e)[:200]!r}")
            elif "\n" in e.msg or len(e.msg) > 400:
                faults.append(f"{name}: error message not one short line: {e.msg[:200]!r}")
            continue
        except Exception as e:  # noqa: BLE001 - the fault this test looks for
            faults.append(f"{name}: {type(e).__name__}: {str(e)[:200]}")
            continue
        parsed += 1
        for b in st.grids:
            if not 1 <= st.sites(b) <= SITES_MAX:
                faults.append(f"{name}: [{b}] parsed with sites {st.sites(b)}")
            for p in st.pins(b):
                if name_problem(p.name) or p.name.upper() in cells.POWER:
                    faults.append(f"{name}: [{b}] parsed with pin name {p.name!r}")
    return faults, parsed, refused


def test_stick_fuzz_gives_no_traceback():
    items = mutants()
    faults, parsed, refused = fuzz(items)
    assert faults == [], f"{len(faults)} of {len(items)} mutants:\n" + "\n".join(faults[:20])
    # the fuzz reaches both outcomes, and a number and a name of each hostile kind are among the refused
    assert len(items) == len(SOURCES) * PER_FILE and parsed > 100 and refused > 1000, (parsed, refused)


def test_stick_fuzz_through_the_cli(tmp_path):
    """The same mutants as files through `ulvbootlabs check-stick`: one line each, `ok` or file:line:column."""
    files = []
    for name, text in mutants()[::7]:
        f = tmp_path / name
        f.write_text(text, encoding="utf-8")
        files.append(f)
    p = subprocess.run([sys.executable, "-m", "ulvbootlabs.cli", "check-stick", *map(str, files)],
                       capture_output=True, text=True, cwd=tmp_path)
    out = p.stdout.splitlines()
    assert p.stderr == "" and "Traceback" not in p.stdout, p.stderr[-2000:]
    assert len(out) == len(files), (len(out), len(files))
    for f, line in zip(files, out):
        assert line == f"{f}: ok" or (line.startswith(f"{f}:") and line[len(str(f)) + 1:].split(":")[0].isdigit()), line
    bad = sum(not line.endswith(": ok") for line in out)
    assert p.returncode == (1 if bad else 0) and bad > 0


def test_fuzz_catches_a_traceback_from_int(monkeypatch):
    """Planted: a number read with int() as it was (a superscript digit or 4400 digits raise ValueError)."""
    monkeypatch.setattr(P, "_number", lambda path, n, col, text, what, lo, hi: int(text))
    faults, _, _ = fuzz(mutants())
    assert any("ValueError" in f for f in faults), faults[:5]


def test_fuzz_catches_a_pin_name_let_through(monkeypatch):
    """Planted: a parser that takes any word for a pin name."""
    monkeypatch.setattr(P, "name_problem", lambda text: None)
    faults, _, _ = fuzz(mutants())
    assert any("parsed with pin name" in f for f in faults), faults[:5]


@pytest.mark.parametrize("line,col,words", [
    ("sites ⁵", 7, "sites: '⁵' is not a whole number in the digits 0-9"),
    ("sites ٥", 7, "sites: '٥' is not a whole number"),
    ("sites " + "9" * 4400, 7, f"sites: a number of 4400 digits is outside 1..{SITES_MAX}"),
    (f"sites {SITES_MAX + 1}", 7, f"sites: '{SITES_MAX + 1}' is outside 1..{SITES_MAX}"),
    ("sites 0", 7, f"sites: '0' is outside 1..{SITES_MAX}"),
    ("  sites 5 5", 11, "expected 'sites N'"),
])
def test_numbers_are_ascii_digits_in_range(line, col, words):
    text = CASES_INV4.replace("sites 5", line, 1)
    with pytest.raises(StickError) as e:
        parse_text(text, "s.stick")
    assert (e.value.line, e.value.col) == (5, col) and words in e.value.msg, str(e.value)
    assert len(str(e.value)) < 200


def test_sites_just_inside_the_range_parse():
    """The edges of the site count: 1 and the spec's 999 are numbers the format takes (the grid is then the error)."""
    for n in (1, SITES_MAX):
        with pytest.raises(StickError, match="ragged row"):
            parse_text(CASES_INV4.replace("sites 5", f"sites {n:03d}", 1), "s.stick")


@pytest.mark.parametrize("name", HOSTILE + ["1A", "", "A" * (NAME_LEN + 1), "VPWR", "vnb", "Ā", "A-B", "A.B"])
def test_pin_name_outside_a_plain_name_is_a_stick_error_on_its_line(name):
    text = CASES_INV4.replace("pin A input 3 5", f"pin {name} input 3 5", 1).replace("pin A input", "pin Z input")
    lineno = next(k for k, s in enumerate(text.splitlines(), 1) if s.startswith("pin ") and "input 3 5" in s)
    with pytest.raises(StickError) as e:
        parse_text(text, "s.stick")
    assert e.value.line == lineno, str(e.value)
    if name and " " not in name:  # a name of two words or none makes a line of the wrong length: its own column
        assert e.value.col == 5, str(e.value)


def test_plain_names_just_inside_parse():
    for name in ("_", "a" * NAME_LEN, "A_1", "VPWR_x", "b9"):
        text = CASES_INV4.replace("pin A input", f"pin {name} input")
        st = parse_text(text, "s.stick")
        assert {p.name for p in st.pins("fast")} == {name, "Y"}


def test_pin_names_told_apart_without_case():
    text = CASES_INV4.replace("pin Y output 5 5", "pin a output 5 5")
    with pytest.raises(StickError, match="already a pin") as e:
        parse_text(text, "s.stick")
    assert e.value.line == 23


def test_a_file_with_byte_order_mark_and_crlf_parses(tmp_path):
    f = tmp_path / "bom.stick"
    f.write_bytes(b"\xef\xbb\xbf" + CASES_INV4.replace("\n", "\r\n").encode())
    assert parse(f).sites("fast") == 5


# ------------------------------------------------------------------------------------------------- Tcl
WRAP = r"""
set fh [open [lindex $argv 0] r]; fconfigure $fh -encoding utf-8; set body [read $fh]; close $fh
rename load _tcl_load
set ::ulvb_calls {}
set ::ulvb_pwned 0
proc pwned {args} { set ::ulvb_pwned 1; return X }
proc unknown {args} { lappend ::ulvb_calls $args; return "" }
fconfigure stdout -encoding utf-8
if {[catch {uplevel #0 $body} err]} { puts "ERROR [binary encode hex [encoding convertto utf-8 $err]]" }
foreach c $::ulvb_calls {
    set out {}
    foreach w $c { lappend out "x[binary encode hex [encoding convertto utf-8 $w]]" }
    puts "CALL [join $out { }]"
}
puts "PWNED $::ulvb_pwned"
"""


def tcl_calls(script: str, tmp: Path) -> list[list[str]]:
    """Run `script` in tclsh with every unknown command (all of Magic's) recorded; return the calls' words.
    Fails on a Tcl error or a call of `pwned`."""
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "wrap.tcl").write_text(WRAP)
    (tmp / "script.tcl").write_text(script, encoding="utf-8")
    p = subprocess.run(["tclsh", str(tmp / "wrap.tcl"), str(tmp / "script.tcl")], capture_output=True, text=True,
                       encoding="utf-8")
    calls, pwned, error = [], None, None
    for line in p.stdout.splitlines():
        head, _, rest = line.partition(" ")
        if head == "CALL":
            calls.append([bytes.fromhex(w[1:]).decode() for w in rest.split(" ")] if rest else [])
        elif head == "ERROR":
            error = bytes.fromhex(rest).decode()
        elif head == "PWNED":
            pwned = rest
    assert p.returncode == 0 and pwned is not None, p.stderr
    assert error is None, f"Tcl stopped on the script: {error}"
    assert pwned == "0", "a name ran a command"
    return calls


def check_paint(tmp: Path) -> None:
    """Hostile cell, pin and path names put into a layout (past the parser) reach Magic each as one literal word."""
    cell = cells.load(cells.CELLS / "inv_4")
    lay = build_layout(parse(cell.stick), "fast", "x", cell.power)
    lay.name = "cell[pwned] $x"
    names = HOSTILE[:len(lay.pins)] + HOSTILE[:max(0, len(lay.pins) - len(HOSTILE))]
    lay.pins = [(names[k], d, layer, r) for k, (_, d, layer, r) in enumerate(lay.pins)]
    calls = tcl_calls(paint.paint_tcl(lay, "dir with space/[pwned].mag"), tmp)
    assert ["load", lay.name, "-silent"] in calls, calls[:3]
    labels = [c[1] for c in calls if c and c[0] == "label"]
    assert labels == names, labels
    assert ["save", "dir with space/[pwned].mag"] in calls


def test_pin_name_never_reaches_tcl_unquoted(tmp_path):
    # the parser refuses every hostile name (a stick error on its line, above), and the paint script quotes any name
    for name in HOSTILE:
        assert name_problem(name), name
    check_paint(tmp_path)


def test_paint_check_catches_unquoted_names(tmp_path, monkeypatch):
    """Planted: the paint script without quoting, as it was (`label A[expr{6*7}] ...`)."""
    monkeypatch.setattr(paint, "tcl", str)
    with pytest.raises(AssertionError):
        check_paint(tmp_path)


def _scripts(captured: list[str], h: str, path: Path) -> dict[str, str]:
    """Every other Tcl script the flow writes for Magic, with hostile names and paths."""
    out = {t: tools.template(t, cell=h, gds=path / "a.gds", lef=path / "a.lef", ext=path, lvs=path / "l.spice",
                             pex=path / "p.spice", rc=path / "r.spice", top=h, spice=path / "s.spice")
           for t in ("views.tcl", "extract.tcl", "extract_rc.tcl", "block_extract.tcl")}
    out["place.tcl"] = drc.place_script(h, [(h + "2", 0.0, 0.0, False), (h + "3", 1.0, 0.0, True)], 2.0, 2.72,
                                        path / "w.gds")
    path.mkdir(parents=True, exist_ok=True)
    for f in (f"{h}.mag", f"{h}2.mag", "b.gds"):  # the drivers check these are there before Magic runs
        (path / f).write_text("")
    drc.magic_drc(h, path, parts=[h + "2"])
    signoff.magic_drc(path / "b.gds", h, path)
    out["drc.tcl (cell)"], out["drc.tcl (block)"] = captured[-2:]
    return out


def check_templates(tmp: Path, monkeypatch) -> None:
    captured: list[str] = []

    def fake_magic(script, cwd, name, timeout=3600):
        captured.append(script)
        return ""
    monkeypatch.setattr(drc, "magic", fake_magic)
    monkeypatch.setattr(signoff, "magic", fake_magic)
    h, path = "c[pwned] $x", tmp / "dir with space" / "[pwned]"
    for k, (t, script) in enumerate(_scripts(captured, h, path).items()):
        words = [w for c in tcl_calls(script, tmp / f"run{k}") for w in c]
        assert h in words or f"{h}_flat" in words, (t, words[:12])
        if "place" in t:
            assert h + "2" in words and h + "3" in words, (t, words)
        if t in ("views.tcl", "extract.tcl", "block_extract.tcl", "place.tcl"):
            assert any(w.startswith(f"{path}/") or w == str(path) for w in words), (t, words[:12])


def test_templates_quote_every_value(tmp_path, monkeypatch):
    check_templates(tmp_path, monkeypatch)


def test_template_check_catches_unquoted_values(tmp_path, monkeypatch):
    """Planted: the templates filled without quoting."""
    monkeypatch.setattr(tools, "tcl", str)
    with pytest.raises(AssertionError):
        check_templates(tmp_path, monkeypatch)


def test_tcl_word_reads_back_exactly(tmp_path):
    texts = HOSTILE + ["", "plain", "a/b.c", "tab-free ~ {x} [y] $z \\ \" ; #"]
    calls = tcl_calls("\n".join(f"record {tcl(t)}" for t in texts), tmp_path)
    assert [c[1] if len(c) > 1 else None for c in calls] == texts
    assert all(len(c) == 2 for c in calls)
    assert tcl(Script("load x")) == "load x"
    for bad in ("a\nb", "a\rb", "a\x00b"):
        with pytest.raises(ValueError, match="control character"):
            tcl(bad)


# ------------------------------------------------------------------------------------------------- submissions
def _folder(tmp_path: Path, stick_name: str, toml: str | None) -> Path:
    d = tmp_path / "sub"
    d.mkdir()
    (d / stick_name).write_text(CASES_INV4)
    if toml is not None:
        (d / "cell.toml").write_text(toml)
    return d


@pytest.mark.parametrize("stick_name,toml,words", [
    ("inv[pwned].stick", '[cell]\npart = "inv_4"\n', "the file's name is the cell's name"),
    ("9inv.stick", '[cell]\npart = "inv_4"\n', "the file's name is the cell's name"),
    ("inv_4.stick", 'cell = 3\n', "[cell] part must be a string"),
    ("inv_4.stick", '[cell]\npart = ["inv_4"]\n', "[cell] part must be a string"),
    ("inv_4.stick", '[cell\n', "not valid TOML"),
])
def test_bad_submission_is_a_note_never_a_traceback(tmp_path, monkeypatch, stick_name, toml, words):
    def no_tool(*a, **k):
        raise AssertionError("a tool ran on a submission that is not usable")
    monkeypatch.setattr(tools, "magic", no_tool)
    monkeypatch.setattr(grader_checks, "segment", no_tool)
    sub = submission(_folder(tmp_path, stick_name, toml), lab("lab1"))
    notes = [t for ok, t in sub.notes if not ok]
    assert any(words in t for t in notes), sub.notes
    if "name" in words:
        assert not sub.usable
        text, items, _, _ = grader_checks.grade("lab1", sub.folder, builds=["fast"])
        assert all(not i.ok for i in items) and "the file's name is the cell's name" in text


def test_good_submission_folder_is_usable(tmp_path):
    """Just inside: the same folder with a plain file name and a string part is graded."""
    sub = submission(_folder(tmp_path, "inv_4.stick", '[cell]\npart = "inv_4"\n'), lab("lab1"))
    assert sub.usable and [t for ok, t in sub.notes if not ok] == [], sub.notes


@pytest.mark.parametrize("edit,words", [
    (("inputs = [\"A\"]", "inputs = [\"A[pwned]\"]"), "[cell] inputs: 'A[pwned]' is not a plain name"),
    (("outputs = [\"Y\"]", "outputs = [\"Y\", 3]"), "[cell] outputs: expected a list of names"),
    (("kind = \"logic\"", "kind = 3"), "[cell] kind: missing or not a string"),
])
def test_bad_cell_toml_names_file_and_key(tmp_path, edit, words):
    d = tmp_path / "inv_4"
    d.mkdir()
    text = (cells.CELLS / "inv_4" / "cell.toml").read_text()
    assert edit[0] in text
    (d / "cell.toml").write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(cells.CellError) as e:
        cells.load(d)
    assert str(e.value).startswith(f"{d / 'cell.toml'}: ") and words in str(e.value), str(e.value)


def test_cell_folder_name_must_be_a_plain_name(tmp_path):
    d = tmp_path / "inv[pwned]"
    d.mkdir()
    (d / "cell.toml").write_text((cells.CELLS / "inv_4" / "cell.toml").read_text())
    with pytest.raises(cells.CellError, match="the folder's name is the cell's name"):
        cells.load(d)


def test_every_library_name_is_plain():
    for c in cells.library():
        assert NAME.fullmatch(c.name) and all(NAME.fullmatch(p) for p in c.ports), c.name
    for power in cells.POWER:  # the row template's power pins are never a stick diagram's
        with pytest.raises(StickError, match="power pin of the row template"):
            parse_text(CASES_INV4.replace("pin A input", f"pin {power.lower()} input"), "s.stick")
