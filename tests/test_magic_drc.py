"""Magic's DRC never calls a cell that is not there clean. Magic's `load` of a name it cannot read makes a new,
empty cell, and the DRC count of an empty cell is 0; so every Magic DRC the project runs (the cell, the cell
between two taps, the abutment array, the block, the grader) must fail with a message on a .mag or GDS that is not
there, a top the GDS does not hold, a part Magic could not read, and a cell with no paint and no instances, while a
cell holding one shape is checked (clean when the shape is legal, an error count when it is not)."""
import shutil

import gdstk
import pytest
import test_array as A

from ulvbootlabs import BUILD, array, flow
from ulvbootlabs.cells import CELLS, load
from ulvbootlabs.grader import checks, labs, tasks
from ulvbootlabs.pnr import BLOCK, signoff, spec
from ulvbootlabs.tech import BUILDS
from ulvbootlabs.verify import drc

SP = spec()
CELL, TAP = "ulvb_fast__inv_4", "ulvb_fast__tap"
WRAP = f"{CELL}__wrap"
HEAD = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"


def mag(folder, name, body=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.mag").write_text(HEAD + body + "<< end >>\n")


def built(folder, *names):
    """Copies of the main job's .mag files (build/mag), so nothing here writes into build/."""
    folder.mkdir(parents=True, exist_ok=True)
    for n in names:
        src = BUILD / "mag" / f"{n}.mag"
        assert src.is_file(), f"{src} missing: run `make all` first (make test does)"
        shutil.copy(src, folder)
    return folder


def failed(r: drc.DrcResult, words: str) -> None:
    assert r.count == -1 and not r.clean and words in r.error, r.summary()
    assert r.summary() == f"magic: {r.error}" and "clean" not in r.summary()


# ---- one cell (verify.drc.magic_drc) ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["ulvb_no_such_cell", CELL, "sky130_fd_sc_hd__inv_4"])
def test_a_cell_with_no_mag_fails_naming_it(tmp_path, name):
    """No .mag of that name in the folder: the last is a kit cell on Magic's search path, which must not be
    checked in its place."""
    failed(drc.magic_drc(name, tmp_path), f"nothing to check: no {name}.mag in {tmp_path}")


@pytest.mark.parametrize("body", ["", "<< labels >>\nrlabel metal1 0 0 0 0 0 A\n"], ids=["bare", "label-only"])
def test_a_cell_holding_nothing_fails(tmp_path, body):
    mag(tmp_path, "ulvb_e", body)
    failed(drc.magic_drc("ulvb_e", tmp_path), "ulvb_e is empty: no paint and no instances")


def test_a_cell_with_one_shape_is_checked(tmp_path):
    """Just inside: one legal met1 square (1 um) is clean; one met1 strip narrower than met1.1 is an error count."""
    mag(tmp_path, "ulvb_one", "<< metal1 >>\nrect 0 0 200 200\n")
    r = drc.magic_drc("ulvb_one", tmp_path)
    assert r.clean and r.count == 0 and not r.error, r.summary()
    mag(tmp_path, "ulvb_thin", "<< metal1 >>\nrect 0 0 20 400\n")
    r = drc.magic_drc("ulvb_thin", tmp_path)
    assert r.count > 0 and not r.error and any("met1.1" in k for k in r.rules), r.summary()


def test_a_cell_whose_only_instance_is_empty_fails_naming_the_instance(tmp_path):
    mag(tmp_path, "ulvb_e")
    mag(tmp_path, "ulvb_p", "use ulvb_e  i0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 0 0\n")
    failed(drc.magic_drc("ulvb_p", tmp_path), "ulvb_e is empty")
    mag(tmp_path, "ulvb_q", "use ulvb_gone  i0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 0 0\n")
    failed(drc.magic_drc("ulvb_q", tmp_path), "ulvb_gone is empty")  # no .mag: Magic made it, empty


# ---- the cell between two taps (flow._drc, the sign-off's and the grader's) ---------------------------------------
PARTS = [TAP, CELL, TAP]
WIDTH = {c: A.lef_width(BUILDS["fast"]["lib"], c) for c in ("inv_4", "tap")}  # the committed LEF's, as test_array


def test_the_wrapper_of_the_main_job_is_clean(tmp_path):
    """Just inside: the wrapper, its cell and its tap as the main job built them."""
    r = drc.magic_drc(WRAP, built(tmp_path, WRAP, CELL, TAP), parts=PARTS)
    assert r.clean and r.count == 0, r.summary()


def test_a_wrapper_without_its_cells_mag_fails(tmp_path):
    folder = built(tmp_path, WRAP, TAP)
    failed(drc.magic_drc(WRAP, folder, parts=PARTS), f"no {CELL}.mag in")
    failed(drc.magic_drc(WRAP, folder), f"{CELL} is empty")  # not named as a part: Magic made it, empty


def test_a_wrapper_with_an_empty_cell_fails(tmp_path):
    folder = built(tmp_path, WRAP, TAP)
    mag(folder, CELL)
    failed(drc.magic_drc(WRAP, folder, parts=PARTS), f"{CELL} is empty: no paint and no instances")


def test_a_part_the_wrapper_does_not_hold_fails(tmp_path):
    """A part whose .mag is there but that the wrapper does not place (Magic's getcell of a cell it cannot read
    places nothing and goes on)."""
    folder = built(tmp_path, WRAP, CELL, TAP, "ulvb_fast__buf_8")
    failed(drc.magic_drc(WRAP, folder, parts=PARTS + ["ulvb_fast__buf_8"]),
           f"ulvb_fast__buf_8 is not in the hierarchy of {WRAP}")


def _signoff_drc(tmp_path, cell_mag: bool):
    """flow._drc as the sign-off runs it, in a build folder holding the tap and, or not, the cell."""
    d = flow.dirs(tmp_path)
    built(d["mag"], TAP, *([CELL] if cell_mag else []))
    res = flow.Result("inv_4", "fast", CELL, width=WIDTH["inv_4"])
    return res, flow._drc(res, load(CELLS / "inv_4"), (TAP, WIDTH["tap"]), d, d["work"] / CELL)


def test_the_signoff_drc_of_a_cell_without_its_mag_fails(tmp_path):
    res, got = _signoff_drc(tmp_path, cell_mag=False)
    ok, text = res.steps["magic_drc"]
    assert not ok and f"no {CELL}.mag in" in text, text
    assert got["magic_drc"].count == -1
    res, got = _signoff_drc(tmp_path / "inside", cell_mag=True)
    assert res.steps["magic_drc"] == (True, "magic: clean"), res.steps


def test_the_graders_drc_of_a_cell_without_its_mag_loses_the_mark(tmp_path):
    d = flow.dirs(tmp_path)
    built(d["mag"], TAP)
    out = tasks.drc(load(CELLS / "inv_4"), "fast", tmp_path, WIDTH["inv_4"], (TAP, WIDTH["tap"]))
    got = out.data["magic_drc"]
    assert got["count"] == -1 and f"no {CELL}.mag" in got["error"], out
    lb = labs.lab("lab1")
    assert not checks.drc_verdict(lb, "drc_magic", got["count"], got["error"])
    assert checks.drc_verdict(lb, "drc_magic", 0, "")  # the same mark with a clean run


# ---- the abutment array (array.check) -----------------------------------------------------------------------------
def _array(tmp_path, monkeypatch, edit):
    """array.check on copies of the main job's .mag files with one edited; the KLayout decks are left out (their
    own tests are elsewhere), so the verdict here is Magic's."""
    res, taps = A.results()
    base = tmp_path / "b"
    built(base / "mag", *[r.name for r in res], *[t for t, _ in taps.values()])
    (base / "gds").mkdir()
    edit(base / "mag")
    monkeypatch.setattr(drc, "klayout_drc", lambda gds, top, work: drc.DrcResult("klayout", 0))
    monkeypatch.setattr(array, "merge_file", lambda spec, b, work: spec)
    return array.check(res, taps, base)


def test_an_array_missing_a_cells_mag_fails(tmp_path, monkeypatch):
    _, ok, text = _array(tmp_path, monkeypatch, lambda m: (m / "ulvb_lean__boot_ee.mag").unlink())
    assert not ok and "magic: nothing to check: no ulvb_lean__boot_ee.mag in" in text, text


def test_an_array_with_an_empty_cell_fails(tmp_path, monkeypatch):
    _, ok, text = _array(tmp_path, monkeypatch, lambda m: mag(m, "ulvb_fast__buf_8"))
    assert not ok and "magic: ulvb_fast__buf_8 is empty: no paint and no instances" in text, text


# ---- the block (pnr.signoff.magic_drc, on the flattened merged GDS) -----------------------------------------------
GDS = BLOCK / f"{SP.design}.gds"


def _gds(path, cells):
    lib = gdstk.Library()
    for c in cells:
        lib.add(c)
    lib.write_gds(path)
    return path


def test_the_blocks_gds_is_clean(tmp_path):
    """Just inside: the routed block's merged GDS, as the block stage checked it."""
    assert GDS.is_file(), f"{GDS} missing: run `make block` first (make test does)"
    r = signoff.magic_drc(GDS, SP.design, tmp_path)
    assert r.clean and r.count == 0, r.summary()


def test_a_block_gds_that_is_not_there_fails(tmp_path):
    failed(signoff.magic_drc(tmp_path / "no_such.gds", SP.design, tmp_path), "nothing to check: no GDS file")
    st = signoff.check_drc(tmp_path / "no_such.gds", SP.design, tmp_path)
    assert not st.ok and "magic: nothing to check" in st.summary, st.summary


def test_a_top_the_gds_does_not_hold_fails(tmp_path):
    wrong = SP.design[:-2] + SP.design[-1] + SP.design[-2]  # two letters exchanged: ulvb_blokc
    failed(signoff.magic_drc(GDS, wrong, tmp_path), f"no cell {wrong} in {GDS.name}")


def test_an_empty_top_in_a_gds_fails(tmp_path):
    failed(signoff.magic_drc(_gds(tmp_path / "e.gds", [gdstk.Cell(SP.design)]), SP.design, tmp_path),
           f"{SP.design}_flat is empty")
    empty, top = gdstk.Cell("ulvb_e"), gdstk.Cell(SP.design)
    top.add(gdstk.Reference(empty, (1, 1)))
    failed(signoff.magic_drc(_gds(tmp_path / "r.gds", [top, empty]), SP.design, tmp_path / "r"),
           f"{SP.design}_flat is empty")
    top = gdstk.Cell(SP.design)
    top.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))  # just inside: one legal met1 square
    r = signoff.magic_drc(_gds(tmp_path / "one.gds", [top]), SP.design, tmp_path / "one")
    assert r.clean and r.count == 0, r.summary()
