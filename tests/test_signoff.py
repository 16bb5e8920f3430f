"""The kit's own DRC (extra rules on) and LVS on a representative subset of the template cells, the abutment
rows, and the planted faults that must fail (recipes in tests/cases/signoff): a loosened M1.b table, a VDDL track
shifted off its place, template bands and the cell boundary moved."""
from pathlib import Path

import klayout.db as kdb
import pytest

import faults
from conftest import case_yaml, edited
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.signoff import abut, check
from tide_step.signoff import run as signoff

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules/sg13g2.yaml"
TMPL = ROOT / "tmpl/two_rail.yaml"
SUBSET = ["inv_lv_x1", "inv_hv_x4", "buf_lv_x2", "tiehi_hv", "tielo_lv", "tap", "fill_1"]


def build(names, out, rules=RULES):
    r, t, geo = synth.load_context(rules, TMPL)
    res = {}
    for n in names:
        sub = parse_cdl(ROOT / f"cells/{n}.cir")[n]
        res[n] = synth.synth_cell(sub, r, t, geo, out, png=False)
    return res, t


@pytest.fixture(scope="module")
def cells(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp("cells")
    return build(SUBSET, out)


def test_subset_drc_clean(cells, tmp_path):
    res, _ = cells
    boxes = signoff.gallery([c.gds for c in res.values()], tmp_path / "g.gds", "gallery")
    drc = check.run_drc(tmp_path / "g.gds", "gallery", tmp_path / "drc")
    assert drc.markers == {}, signoff.markers_by_cell(drc.lyrdb, boxes)
    assert drc.lyrdb.exists()


@pytest.mark.parametrize("name", SUBSET)
def test_subset_lvs_match(cells, tmp_path, name):
    res, _ = cells
    c = res[name]
    lvs = check.run_lvs(c.gds, c.cdl, name, tmp_path, ignore_top_ports_mismatch=name in ("tap", "fill_1"))
    assert lvs.match, lvs.summary


def test_abutment_rows_clean(cells, tmp_path):
    res, t = cells
    signoff.abutment_rows([c.gds for c in res.values()], tmp_path / "a.gds", "abut", t.height)
    drc = check.run_drc(tmp_path / "a.gds", "abut", tmp_path / "drc")
    assert drc.markers == {}


def test_every_cell_of_the_subset_follows_the_template(cells):
    res, t = cells
    for n, c in res.items():
        assert abut.check_gds(c.gds, t, taps=n not in ("fill_1",)) == [], n


def test_planted_shifted_vddl_track_is_caught(tmp_path, kit):
    """The VDDL Metal2 track of inv_lv_x1 (with its Via1s, pin and Metal1 patches) moved by one grid step down,
    0.1 um down and 0.1 um up. The cell and all three faulty copies are clean alone in the kit's DRC (one run
    over all four), so only the template comparison can see the fault -- and it must, each time."""
    plan = case_yaml("signoff/inv_lv_x1_vddl_track_shifted.yaml")
    res, t = build([plan["cell"]], tmp_path / "cells")
    good = res[plan["cell"]].gds
    assert abut.check_gds(good, t) == []
    y, w = t.rails["VDDL"].m2_track
    shifts = [v["dy"] for v in plan["variants"]]
    assert -t.grid in shifts, "one of the shifts is one grid step"
    bad = []
    for dy in shifts:
        out = tmp_path / f"{plan['cell']}_{'m' if dy < 0 else 'p'}{abs(dy)}.gds"
        f = faults.plant(plan, good, out, dy=dy, track_y=y, track_w=w)
        diffs = abut.check_gds(f, t)
        assert any(": Metal2 " in d and "VDDL metal2_track" in d for d in diffs), (dy, diffs)
        assert any(": Metal2.pin " in d for d in diffs), (dy, diffs)
        bad.append(f)
    boxes = signoff.gallery([good, *bad], tmp_path / "g.gds", "gallery")
    drc = check.run_drc(tmp_path / "g.gds", "gallery", tmp_path / "drc")
    assert drc.markers == {}, signoff.markers_by_cell(drc.lyrdb, boxes)


def test_template_check_catches_rows_and_bands(tmp_path, kit):
    """Other template features moved by one grid step: the VSS rail, the VDDH tap strip, the lv NWell edge and
    the ThickGateOx edge; a cell whose prBoundary is not the template's height."""
    moves = case_yaml("signoff/inv_hv_x1_template_bands_moved.yaml")
    taller = case_yaml("signoff/inv_hv_x1_boundary_taller.yaml")
    res, t = build([moves["cell"]], tmp_path / "cells")
    gds = res[moves["cell"]].gds
    assert moves["cell"] == taller["cell"]
    for v in moves["variants"]:
        ly = kdb.Layout()
        ly.read(str(gds))
        c = ly.top_cell()
        faults.edit(moves, ly, c, layer=v["layer"], band=v["band"], grid_steps=v["grid_steps"], template=t)
        diffs = abut.check_layout(ly, c, t)
        assert any(f": {v['layer']} " in d and v["expect"] in d for d in diffs), (v["layer"], diffs)
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    faults.edit(taller, ly, c, template=t)
    assert any("prBoundary" in d for d in abut.check_layout(ly, c, t))


def test_planted_loosened_m1b_gives_a_cell_the_kit_flags(tmp_path, kit):
    loose = tmp_path / "loose.yaml"
    loose.write_text(edited("signoff/m1b_loosened.yaml"))
    res, _ = build(["inv_lv_x2"], tmp_path / "o", rules=loose)
    c = res["inv_lv_x2"]
    drc = check.run_drc(c.gds, "inv_lv_x2", tmp_path / "drc")
    assert drc.markers.get("M1.b", 0) > 0, drc.markers
