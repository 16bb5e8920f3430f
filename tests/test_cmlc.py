"""CMLC: the auxiliary circuit is what makes the low-VDDL conversion work, and a layout with the
auxiliary pull-down path cut is caught by the kit's LVS. Real ngspice (kit models, typ) and real kit LVS."""
from pathlib import Path

import pytest

import faults

from tide_step.charz import benches
from tide_step.circuits import upconv
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.signoff import check, truth

ROOT = Path(__file__).resolve().parents[1]
# between the lowest VDDL of the no-aux schematic (0.82 V typ) and of the real one (0.71 V typ), measured with the
# MN2 2.4 / MP2 1.8 sizing (benches/cmlc/README.md "Low-VDDL resize"; with MN2 1.2 they were 1.11 / 0.74 V)
LOW_VDDL = 0.78


def _bench(p: dict, name: str, vddl: float | None) -> dict:
    sp = benches.spice_of_cdl_text(upconv.cdl("cmlc", 1, p=p, name=name), name)
    return benches.bench(sp, name, "typ", 4 * benches.CIN_HV_X1, vddl=vddl)


def test_noaux_schematic_loses_the_low_vddl_conversion():
    real = _bench({}, "cmlc_real", LOW_VDDL)
    noaux = _bench({"aux": 0}, "cmlc_noaux", LOW_VDDL)
    assert real["converts"], real
    assert not noaux["converts"], noaux
    # at nominal VDDL both convert: the bench tells the auxiliary circuit apart, not a broken netlist
    assert _bench({"aux": 0}, "cmlc_noaux", None)["converts"]


def test_noaux_netlist_really_lacks_the_auxiliary_devices():
    text = upconv.cdl("cmlc", 1, p={"aux": 0})
    names = {ln.split()[0] for ln in text.splitlines() if ln.startswith("M")}
    assert not names & {"MP6", "MN6", "MN7", "MP7", "MPR2"}
    assert {"MP1", "MN1", "MN4", "MP2", "MN2", "MP4", "MP5", "MN5"} <= names


@pytest.mark.parametrize("name", ["cmlc_x1", "cmlc_x2", "cmlc_x4", "cmlc_iso_x2", "cmlc_iso_x4"])
def test_static_current_dc_both_states(name):
    """True static current (operating point) from VDDH with A = 0 and A = 1 (iso cells EN = 1): pA, far below
    1 nA, also for the 3-stage X2/X4 output chains (2-4 pA measured, benches/cmlc/README.md)."""
    sp = benches.spice_of_cell(name)
    for a, ns in ((0.0, {"q": 3.3, "qc": 0.0, "y": 0.0}), (1.2, {"q": 0.0, "qc": 3.3, "y": 3.3})):
        y, ih = benches.dc_point(sp, name, "typ", 1.2, 1.2, a, ns)
        assert abs(ih) < 1e-9, (a, ih)
        assert (y > 3.2) == (a > 0.6), (a, y)


def test_iso_x2_core_is_its_own_and_the_plain_cells_keep_theirs():
    """SIZES' *_iso_x2 values reach only cmlc_iso_x2 (MN2 3.6, MN6/MN7 1.2, MP2 2.4) and so does its chain
    (CMLC_ISO_OUT: last stage INV4, cmlc_x2 INV2); cmlc_x2 keeps the X1 core (MN2 2.4, MP2 1.8), the X4 cells
    their MP2 1.2; an explicit override still wins."""
    def w(text, dev):
        return next(float(ln.split("W=")[1].split("u")[0]) for ln in text.splitlines() if ln.startswith(dev + " "))
    iso2, x2 = upconv.cdl("cmlc", 2, True), upconv.cdl("cmlc", 2)
    assert (w(iso2, "MN2"), w(iso2, "MN7"), w(iso2, "MN6"), w(iso2, "MP2")) == (3.6, 1.2, 1.2, 2.4)
    assert (w(x2, "MN2"), w(x2, "MN7"), w(x2, "MP2")) == (2.4, 1.0, 1.8)
    assert (w(iso2, "MPO"), w(x2, "MPO"), w(upconv.cdl("cmlc", 4, True), "MPO")) == (6.0, 3.0, 6.0)
    for iso in (False, True):
        assert (w(upconv.cdl("cmlc", 4, iso), "MN2"), w(upconv.cdl("cmlc", 4, iso), "MP2")) == (2.4, 1.2)
        assert w(upconv.cdl("cmlc", 1, iso), "MN2") == 2.4
    assert w(upconv.cdl("cmlc", 2, True, p={"wn2": 2.4}), "MN2") == 2.4


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp("cmlc")
    r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
    sub = parse_cdl(ROOT / "cells/cmlc_x1.cir")["cmlc_x1"]
    return sub, synth.synth_cell(sub, r, t, geo, out, png=False)


def test_layout_lvs_and_extracted_truth_table(built, tmp_path):
    sub, c = built
    assert check.run_lvs(c.gds, c.cdl, "cmlc_x1", tmp_path / "lvs").match
    text = check.magic_extract(c.gds, "cmlc_x1", tmp_path / "ext").read_text()
    assert truth.failures(truth.check(text, sub)) == []


def test_planted_aux_pulldown_cut_caught_by_lvs(built, tmp_path):
    sub, c = built
    wa = next(d.w for d in sub.devices if d.name == "MN7")
    assert wa == next(d.w for d in sub.devices if d.name == "MN6")
    cut = faults.recipe("cmlc/aux_pulldown_cut.yaml")
    assert cut["cell"] == "cmlc_x1" and cut["layout"][0]["device"] == "MN6"
    bad = faults.plant(cut, c.gds, tmp_path / "cmlc_x1.gds", height_um=wa)
    lvs = check.run_lvs(bad, c.cdl, "cmlc_x1", tmp_path / "lvs_bad")
    assert not lvs.match, lvs.summary
