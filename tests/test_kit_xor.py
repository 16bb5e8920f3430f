"""No cell equal to a kit cell: Activ, GatPoly and Metal1 of every cell XORed with every cell of the kit's
standard-cell library and its IO library's level shifters and logic cells, under all 8 orientations
(tide_step/signoff/xor.py). Planted: the kit's sg13g2_inv_1 copied under one of our names, and the same copy
mirrored (MY), must be found equal; just inside, the copy with one Metal1 shape moved by one grid step is not."""
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import case_text
from tide_step.errors import UserError
from tide_step.signoff import run as signoff
from tide_step.signoff import xor
from tide_step.views import build as views

ROOT = Path(__file__).resolve().parents[1]
KIT_INV = "sg13g2_inv_1"


def test_every_cell_differs_from_every_kit_cell(lib_build):
    import library
    gds = sorted((lib_build / "cells").glob("*.gds"))
    assert [g.stem for g in gds] == library.names()
    res = xor.check(gds)
    assert set(res) == {g.stem for g in gds}
    n_kit = len(xor.kit_cells(None))
    assert n_kit == 84 + len(xor.IO_CELLS)   # every standard cell of the kit's library, and the IO cells
    for n, v in res.items():
        assert v.compared == n_kit and v.equal == [], (n, v.text)
        assert v.closest_um2 > 0.5, (n, v.text)   # nowhere near: the closest differs by more than 0.5 um^2


def kit_copy(tmp_path: Path, name: str, trans: kdb.Trans | None = None, move_m1=None) -> Path:
    """sg13g2_inv_1 from the kit's GDS, flattened, saved alone as top cell `name` (optionally transformed, or with
    the Metal1 shape whose bounding box is move_m1[0] moved by move_m1[1] nm in x)."""
    from tide_step.signoff.check import kit_root
    ly = kdb.Layout()
    ly.read(str(kit_root() / xor.STDCELL_GDS))
    c = ly.cell(KIT_INV)
    c.flatten(True)
    c.name = name
    if trans is not None:
        c.transform(trans)
    if move_m1 is not None:
        li = ly.find_layer(8, 0)
        box, dx = move_m1
        hit = [s for s in c.shapes(li).each() if s.bbox() == box]
        assert len(hit) == 1, [str(s.bbox()) for s in c.shapes(li).each()]
        hit[0].transform(kdb.Trans(dx, 0))
    out = tmp_path / f"{name}.gds"
    c.write(str(out))   # this cell alone
    return out


def test_planted_kit_copy_is_caught(tmp_path, kit):
    same = kit_copy(tmp_path, "inv_lv_x1")
    v = xor.check([same])["inv_lv_x1"]
    assert v.equal == [(KIT_INV, "R0")] and v.closest == KIT_INV and v.closest_um2 == 0.0, v.text
    (tmp_path / "my").mkdir()
    mirrored = kit_copy(tmp_path / "my", "inv_lv_x1", trans=kdb.Trans.M90)
    v = xor.check([mirrored])["inv_lv_x1"]
    assert v.equal == [(KIT_INV, "MY")], v.text   # sg13g2_inv_1 is not symmetric: only the mirror finds it
    assert not all((a ^ b).is_empty() for a, b in zip(xor.cell_shapes(mirrored).layers,
                                                      xor.cell_shapes(same).layers))


def test_one_metal1_shape_one_grid_step_off_is_not_equal(tmp_path, kit):
    """Just inside: the kit inverter's input pad (Metal1, 0.315 x 0.33 um) moved by 0.005 um: not equal, and the
    closest kit cell is still sg13g2_inv_1, with an XOR of exactly the two 0.005 um slivers."""
    pad = kdb.Box(310, 1520, 625, 1850)
    moved = kit_copy(tmp_path, "inv_lv_x1", move_m1=(pad, 5))
    v = xor.check([moved])["inv_lv_x1"]
    assert v.equal == [], v.text
    assert v.closest == KIT_INV and v.closest_orient == "R0"
    assert v.closest_um2 == pytest.approx(2 * 0.005 * pad.height() / 1000, abs=1e-9), v.text


def test_signoff_report_fails_an_equal_cell(tmp_path, kit):
    """The sign-off's line and table: a cell equal to a kit cell is named, and views do not take it."""
    same = kit_copy(tmp_path, "inv_lv_x1")
    v = xor.check([same])
    res = {"inv_lv_x1": signoff.CellSignoff("inv_lv_x1", 3, 1.0, 0.1, drc_markers=0, lvs=True, truth="pass",
                                            kit_xor=v["inv_lv_x1"])}
    line = signoff.kit_xor_line(res)
    assert line.startswith("Kit cells: FAIL: 1 cell(s) equal to a kit cell") and "inv_lv_x1 = sg13g2_inv_1 (R0)" in line
    res["inv_lv_x1"].kit_xor = xor.Verdict("inv_lv_x1", [], KIT_INV, "R0", 0.0033, 92, 0)
    assert signoff.kit_xor_line(res).startswith("Kit cells: no cell equal to a kit cell (92 kit cells compared)")
    rep = tmp_path / "signoff.md"
    rep.write_text(case_text("kit_xor/signoff.md"))
    assert views.signed_off(rep) == {"a": False, "b": True}


def test_bad_gds_is_refused(tmp_path):
    with pytest.raises(UserError, match="no such GDS file"):
        xor.check([tmp_path / "none.gds"])
    f = tmp_path / "junk.gds"
    f.write_bytes(b"not a gds")
    with pytest.raises(UserError, match="junk.gds"):
        xor.check([f])
