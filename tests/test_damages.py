"""Damaged copies of a freshly synthesised cell through the kit's own LVS and DRC. Each damage is a recipe in
tests/cases/damages (applied by tests/faults.py to a copy; the product has no switch for it): a device's W or L
one grid step past the netlist on either side, with a just-inside copy whose netlist says the same W or L;
the only gate contact of the input removed; a Metal1 space one grid step below M1.b and exactly at M1.b. The
recipes of the converters (two inputs of an isolation cell swapped, an inner node cut) run in
tests/test_converter_layout.py and tests/test_converters.py. LVS: one run per copy; DRC: one run over a gallery
of every copy."""
from pathlib import Path

import pytest

import faults
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.signoff import check
from tide_step.signoff import run as signoff

ROOT = Path(__file__).resolve().parents[1]
CELL = "inv_lv_x1"
# the recipes of cells built elsewhere: tests/test_converter_layout.py (and tests/test_converters.py)
ELSEWHERE = {"swap_a_en", "vx_cut"}


def _mine(kind: str) -> list[str]:
    return [n for n in faults.recipes() if faults.recipe(n)["cell"] == CELL and kind in faults.recipe(n)["expect"]]


def test_every_recipe_is_run_somewhere():
    names = set(faults.recipes())
    assert set(_mine("lvs")) | set(_mine("drc")) | ELSEWHERE == names
    assert {faults.recipe(n)["expect"]["lvs"] for n in _mine("lvs")} == {"match", "mismatch"}
    assert {str(faults.recipe(n)["expect"]["drc"]) for n in _mine("drc")} >= {"clean"}


@pytest.fixture(scope="module")
def cell(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp("dmg")
    r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
    return synth.synth_cell(parse_cdl(ROOT / f"cells/{CELL}.cir")[CELL], r, t, geo, out / "cell", png=False), out


@pytest.mark.parametrize("name", _mine("lvs"))
def test_damage_through_kit_lvs(cell, tmp_path, name):
    c, _ = cell
    gds, cdl = faults.apply(name, c.gds, c.cdl, tmp_path)
    lvs = check.run_lvs(gds, cdl, CELL, tmp_path / "lvs")
    want = faults.recipe(name)["expect"]["lvs"]
    assert lvs.match == (want == "match"), (name, lvs.summary)


def test_damages_through_one_kit_drc(cell, tmp_path):
    """The unchanged cell and every DRC recipe's copy in one gallery, one kit DRC run: the copy just past M1.b
    is flagged by M1.b and by nothing else, the copy exactly at M1.b and the unchanged cell are clean."""
    c, _ = cell
    names = _mine("drc")
    copies = [faults.apply(n, c.gds, c.cdl, tmp_path / "copies")[0] for n in names]
    boxes = signoff.gallery([c.gds, *copies], tmp_path / "g.gds", "dmg_gallery")
    drc = check.run_drc(tmp_path / "g.gds", "dmg_gallery", tmp_path / "drc")
    per = signoff.markers_by_cell(drc.lyrdb, boxes)
    assert "?" not in per, per
    assert per[CELL] == {}, per
    for n in names:
        want = faults.recipe(n)["expect"]["drc"]
        if want == "clean":
            assert per[n] == {}, (n, per[n])
        else:
            assert set(per[n]) == set(want) and all(v > 0 for v in per[n].values()), (n, per[n])
