"""Functional check on Magic-extracted layout: the truth table holds, and a wrong claim is caught."""
from pathlib import Path

import pytest

from conftest import edited

from tide_step.charz import sim
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.signoff import truth

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp("truth")
    r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
    res = {}
    for n in ("inv_lv_x1", "buf_hv_x1", "tiehi_hv"):
        sub = parse_cdl(ROOT / f"cells/{n}.cir")[n]
        c = synth.synth_cell(sub, r, t, geo, out, png=False)
        res[n] = (sub, sim.extract(c.gds, n, out / f"x_{n}"))
    return res


@pytest.mark.parametrize("name", ["inv_lv_x1", "buf_hv_x1", "tiehi_hv"])
def test_extracted_truth_table(extracted, name):
    sub, text = extracted[name]
    steps = truth.check(text, sub)
    assert steps and truth.failures(steps) == []


def test_wrong_function_is_caught(extracted, tmp_path):
    sub, text = extracted["inv_lv_x1"]
    lie = tmp_path / "inv_lv_x1.cir"
    lie.write_text(edited("truth/inv_lv_x1_claims_buffer.yaml", Path(sub.path).read_text()))
    steps = truth.check(text, parse_cdl(lie)["inv_lv_x1"])
    assert len(truth.failures(steps)) == len(steps)


def test_sequence_toggles_every_input_under_every_state():
    seq = truth.sequence(["A", "EN"])
    assert len(seq) == 12
    for n in ("A", "EN"):
        for other in (0, 1):
            o = "EN" if n == "A" else "A"
            assert {n: 0, o: other} in seq and {n: 1, o: other} in seq
