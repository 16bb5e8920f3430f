"""The kit's own DRC (extra rules on) and LVS on a representative subset of the template cells, the abutment
rows, and the planted faults that must fail: a loosened M1.b table and a VDDL track shifted off its place."""
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from tide_step import check, signoff, synth
from tide_step.netlist import parse_cdl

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


def _shift_vddl_track(gds: Path, dy: int) -> None:
    """Planted fault: move the cell's VDDL Metal2 track (and its pin) off its place by dy nm."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    for lay in ((10, 0), (10, 2), (19, 0)):
        li = ly.find_layer(*lay)
        for s in list(c.shapes(li).each()):
            s.transform(kdb.Trans(0, dy))
    ly.write(str(gds))


def test_planted_shifted_vddl_track_is_caught(tmp_path, kit):
    res, t = build(["inv_lv_x1", "fill_2"], tmp_path)
    _shift_vddl_track(res["inv_lv_x1"].gds, 100)
    signoff.abutment_rows([c.gds for c in res.values()], tmp_path / "a.gds", "abut", t.height)
    drc = check.run_drc(tmp_path / "a.gds", "abut", tmp_path / "drc")
    assert drc.markers.get("M2.b", 0) > 0, drc.markers


def test_planted_loosened_m1b_gives_a_cell_the_kit_flags(tmp_path, kit):
    raw = yaml.safe_load(RULES.read_text())
    for rule in raw["rules"]:
        if rule["name"] == "M1.b":
            rule["value"] = round(rule["value"] / 2, 3)
    loose = tmp_path / "loose.yaml"
    loose.write_text(yaml.safe_dump(raw, sort_keys=False))
    res, _ = build(["inv_lv_x2"], tmp_path / "o", rules=loose)
    c = res["inv_lv_x2"]
    drc = check.run_drc(c.gds, "inv_lv_x2", tmp_path / "drc")
    assert drc.markers.get("M1.b", 0) > 0, drc.markers
