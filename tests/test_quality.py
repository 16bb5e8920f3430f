"""The kit's sg13g2_LevelUp as an extracted reference, the one extraction convention, and the layout
quality metrics computed from a real GDS (a planted longer wire is seen)."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

import faults
from conftest import case_text, case_yaml, edited

from tide_step.charz import benches, kitref, sim
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.studies import quality

ROOT = Path(__file__).resolve().parents[1]
# Measured on this kit (SG13G2 kit notes, "The kit's level shifters as measurement references"): LevelUp extracted, pre_layout=0, typ, 19.6 fF, 50 ps edges.
LU_TPLH, LU_TPHL = 559e-12, 646e-12
BAND = 0.05


@pytest.fixture(scope="module")
def levelup(tmp_path_factory, kit):
    build = tmp_path_factory.mktemp("lu")
    return build, kitref.extracted(kitref.LEVELUP, build)


def test_levelup_cut_is_one_flat_cell_of_66um2(levelup):
    build, _ = levelup
    gds = build / "kit" / f"{kitref.LEVELUP}.gds"
    ly = kdb.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.each_cell()] == [kitref.LEVELUP]
    w, h = kitref.drawn_bbox(gds, kitref.LEVELUP)
    assert (round(w, 2), round(h, 2)) == (3.51, 18.80)


def test_levelup_extracted_ports_convention_and_delay(levelup):
    _, text = levelup
    head = re.search(r"(?im)^\.subckt\s+sg13g2_LevelUp\s+(.*)$", text).group(1).split()
    assert sorted(head) == ["A", "VDDH", "VDDL", "VSS", "Y"]
    mos = [ln for ln in text.splitlines() if re.search(r"\bsg13_(lv|hv)_[np]mos\b", ln)]
    assert len(mos) == 8 and all(ln.endswith("pre_layout=0") for ln in mos)
    load = 4 * benches.CIN_HV_X1
    r = benches.bench(text, kitref.LEVELUP, "typ", load)
    assert r["converts"]
    assert abs(r["tplh"] / LU_TPLH - 1) < BAND and abs(r["tphl"] / LU_TPHL - 1) < BAND, (r["tplh"], r["tphl"])
    # the convention matters: the kit default (pre_layout=1) on the same extraction counts overlap caps twice
    twice = benches.bench(edited("quality/levelup_pre_layout_1.yaml", text), kitref.LEVELUP, "typ", load)
    assert twice["tplh"] > 1.1 * r["tplh"] and twice["tphl"] > 1.1 * r["tphl"]


def test_extracted_netlist_marks_only_mos_cards():
    text = case_text("quality/mos_and_other_cards.spice")
    out = sim.extracted_netlist(text).splitlines()
    assert out[1].endswith(" pre_layout=0") and "pre_layout" not in out[2] + out[3]
    assert sim.extracted_netlist("\n".join(out)).count("pre_layout") == 1  # never twice


def test_quality_metrics_of_a_real_cell_see_a_planted_wire(tmp_path, kit):
    cell = "cclc_x1"
    r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
    sub = parse_cdl(ROOT / f"cells/{cell}.cir")[cell]
    c = synth.synth_cell(sub, r, t, geo, tmp_path / "cells", png=False)
    # nets of the Magic extraction map onto the schematic's, internal ones included
    ext = sim.extract(c.gds, cell, tmp_path / "x")
    names = quality.match_nets(ext, cell, sim.spice_subckt(sub), cell)
    assert set(names.values()) == sub.nets()   # every net, internal AN, B, C included
    assert {"AN", "B", "C"} <= set(names.values())
    coup, total = quality.caps(ext, cell, names)
    assert coup and all(a not in quality.SUPPLIES and b not in quality.SUPPLIES for a, b, _ in coup)
    assert total["A"] > 0
    # wire length of A from the kit LVS database of this very GDS (nothing reused from build/)
    db0 = quality.lvsdb_for(cell, c.gds, c.cdl, tmp_path / "w0", tmp_path)
    before = quality.wire_lengths(db0, c.gds, cell, spelling=sub.nets())
    assert before["A"]["Metal2"] > 1.0 and before["B"]["Metal1"] > 0
    (tmp_path / "planted").mkdir()
    stub = case_yaml("quality/cclc_x1_a_stub.yaml")
    grow = stub["layout"][0]
    assert stub["cell"] == cell and grow["net"] == "A"
    planted = faults.plant(stub, c.gds, tmp_path / "planted" / f"{cell}.gds", l2n_db=db0, db_gds=c.gds)
    db1 = quality.lvsdb_for(cell, planted, c.cdl, tmp_path / "w1", tmp_path)
    after = quality.wire_lengths(db1, planted, cell, spelling=sub.nets())
    assert after["A"]["Metal2"] == pytest.approx(before["A"]["Metal2"] + grow["length_um"], abs=0.25)
    assert after["B"] == before["B"] and after["Y"] == before["Y"]
    ext1 = sim.extract(planted, cell, tmp_path / "x1")
    _, total1 = quality.caps(ext1, cell, quality.match_nets(ext1, cell, sim.spice_subckt(sub), cell))
    assert total1["A"] > total["A"]


def test_mc_runs_levelup_extracted(levelup):
    """`tide-step mc sg13g2_LevelUp` used to refuse the extracted netlist; now it is the kitref extraction."""
    from tide_step.charz import mc
    build, text = levelup
    got, info = mc.load_cell(mc.KIT_LEVELUP, ROOT / "cells", build, extracted=True)
    assert got == text
    pt = mc.run_point(mc.Point(mc.KIT_LEVELUP, "typ", 1.2, 3.3, 4, 3, "extracted"), got, info, 4 * benches.CIN_HV_X1)
    s = mc.summary(pt)
    assert s["converts"] == 4 and s["pre_layout"] == "0"
    assert abs(s["stats"]["tplh"]["mean"] / LU_TPLH - 1) < 0.1


def test_levelup_reference_at_the_cells_own_load():
    """The 'ext / LevelUp ext' comparison (and the CMLC delay targets) take LevelUp at the cell's own load."""
    from tide_step.studies.quality import levelup_at
    lu = case_yaml("quality/levelup_record.yaml")
    assert levelup_at(lu, "cmlc_x1")["tplh"] == 1.0
    assert levelup_at(lu, "cmlc_iso_x2")["tphl"] == 4.0
    assert levelup_at(lu, "tgblc_x4")["tplh"] == 5.0
    assert levelup_at(lu, "sg13g2_LevelUp")["tphl"] == 2.0
    assert levelup_at(None, "cclc_x1") is None
