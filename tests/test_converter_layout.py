"""Level converters through synth and the kit's decks (a representative subset), the functional check on
their extracted layout, and the planted faults (recipes of tests/cases/damages): A/EN swapped in the layout's
pins (swap_a_en), VX cut (vx_cut)."""
from pathlib import Path

import pytest

import faults

from tide_step.charz import sim
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.signoff import check, truth
from tide_step.signoff import run as signoff

ROOT = Path(__file__).resolve().parents[1]
SUBSET = ["spblc_x1", "cclc_iso_x1", "tgblcg_x1"]


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp("lc")
    r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
    res = {}
    for n in SUBSET + ["inv_hv_x1", "fill_1", "spblc_iso_x1"]:
        sub = parse_cdl(ROOT / f"cells/{n}.cir")[n]
        res[n] = (sub, synth.synth_cell(sub, r, t, geo, out, png=False))
    return res, t, out


def test_converters_drc_and_abutment_clean(built, tmp_path):
    res, t, _ = built
    gds = [c.gds for n, (_, c) in res.items() if n != "spblc_iso_x1"]
    boxes = signoff.gallery(gds, tmp_path / "g.gds", "g")
    drc = check.run_drc(tmp_path / "g.gds", "g", tmp_path / "drc")
    assert drc.markers == {}, signoff.markers_by_cell(drc.lyrdb, boxes)
    signoff.abutment_rows(gds, tmp_path / "a.gds", "a", t.height, template_cells={"inv_hv_x1", "fill_1"})
    ab = check.run_drc(tmp_path / "a.gds", "a", tmp_path / "drc_a")
    assert ab.markers == {}


@pytest.mark.parametrize("name", SUBSET)
def test_converter_lvs(built, tmp_path, name):
    res, _, _ = built
    c = res[name][1]
    lvs = check.run_lvs(c.gds, c.cdl, name, tmp_path)
    assert lvs.match, lvs.summary


@pytest.mark.parametrize("name", ["spblc_x1", "cclc_iso_x1"])
def test_converter_truth_table_extracted(built, tmp_path, name):
    sub, c = built[0][name]
    text = sim.extract(c.gds, name, tmp_path)
    steps = truth.check(text, sub)
    assert truth.failures(steps) == []


def test_planted_swapped_a_en_caught_by_lvs(built, tmp_path):
    _, c = built[0]["spblc_iso_x1"]
    bad, cdl = faults.apply("swap_a_en", c.gds, c.cdl, tmp_path)
    lvs = check.run_lvs(bad, cdl, "spblc_iso_x1", tmp_path / "lvs")
    assert faults.recipe("swap_a_en")["expect"]["lvs"] == "mismatch" and not lvs.match


def test_planted_vx_cut_caught_by_lvs(built, tmp_path):
    _, c = built[0]["spblc_x1"]
    bad, cdl = faults.apply("vx_cut", c.gds, c.cdl, tmp_path)
    lvs = check.run_lvs(bad, cdl, "spblc_x1", tmp_path / "lvs")
    assert faults.recipe("vx_cut")["expect"]["lvs"] == "mismatch" and not lvs.match


def test_planted_swapped_a_en_caught_by_truth_table(built, tmp_path):
    """Isolation-high (Y = A | !EN) is asymmetric in A and EN: the swapped layout fails its truth table."""
    sub, c = built[0]["spblc_iso_x1"]
    good = sim.extract(c.gds, "spblc_iso_x1", tmp_path / "good")
    assert truth.failures(truth.check(good, sub)) == []
    bad, _ = faults.apply("swap_a_en", c.gds, c.cdl, tmp_path)
    text = sim.extract(bad, "spblc_iso_x1", tmp_path / "bad")
    assert truth.failures(truth.check(text, sub))
