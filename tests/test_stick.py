"""Stick diagrams: every library stick parses; bad input names file, line and column."""
import subprocess
import sys

import pytest

from ulvbootlabs import cells
from ulvbootlabs.stick import StickError, parse
from ulvbootlabs.tech import row

from conftest import CASES


@pytest.mark.parametrize("cell", cells.library(), ids=lambda c: c.name)
def test_library_sticks_parse_with_pins_on_the_grid(cell):
    st = parse(cell.stick)
    R = row()
    for b in st.grids:
        for p in st.pins(b):
            x, y = p.col * R.col_pitch, R.row_pitch / 2 + p.row * R.row_pitch
            assert abs((x - R.site_width / 2) / R.site_width - round((x - R.site_width / 2) / R.site_width)) < 1e-9
            assert abs((y - R.track_pitch / 2) / R.track_pitch - round((y - R.track_pitch / 2) / R.track_pitch)) < 1e-9


@pytest.mark.parametrize("case,line,col,words", [
    ("bad_symbol.stick", 6, 2, "unknown symbol 'Q'"),
    ("bad_ragged.stick", 7, 4, "ragged row"),
    ("bad_contact.stick", 15, 3, "contact on nothing"),
    ("bad_pin.stick", 19, 13, "off the site grid"),
    ("bad_hvt_gate.stick", 16, 3, "high-Vt gate 'H' below the nwell edge"),
])
def test_bad_stick_names_file_line_column(case, line, col, words):
    with pytest.raises(StickError) as e:
        parse(CASES / case)
    assert (e.value.line, e.value.col) == (line, col)
    assert words in str(e.value)
    assert str(e.value).startswith(f"{CASES / case}:{line}:{col}:")


def test_cli_reports_bad_stick_without_traceback():
    p = subprocess.run([sys.executable, "-m", "ulvbootlabs.cli", "check-stick", str(CASES / "bad_symbol.stick"),
                        str(CASES / "missing.stick")], capture_output=True, text=True)
    assert p.returncode == 1
    assert "Traceback" not in p.stdout + p.stderr
    assert "bad_symbol.stick:6:2: unknown symbol" in p.stdout
    assert "missing.stick:0:0: cannot read" in p.stdout
