"""tide_step.studies.size: the mismatch ranking finds the device whose threshold decides conversion, and bad input exits 2."""
import subprocess
from pathlib import Path

from tide_step.charz import mc
from tide_step.netlist import parse_cdl
from tide_step.studies import size

from conftest import TIDE_STEP, case_yaml

ROOT = Path(__file__).resolve().parents[1]


def _sens(cell):
    text, info = mc.load_cell(cell, ROOT / "cells", ROOT / "build", extracted=False)
    sub = parse_cdl(ROOT / "cells" / f"{cell}.cir")[cell]
    return sub, size.sensitivities(text, info, sub.devices, "typ", mc.default_load(info), 3, strength=False)


def test_ranking_spblc_input_nmos(kit):
    # SPBLC: the hv NMOS MN1 (gate A at VDDL) alone pulls AN down against the stacked PMOS: its threshold sets
    # the lowest converting VDDL about one to one; the output inverter (full 3.3 V swing) does not matter.
    sub, s = _sens("spblc_x1")
    share = s.share()
    assert next(iter(share)) == "MN1"
    assert share["MN1"] > 0.8
    assert 0.6 < s.g["MN1"] < 1.2
    assert share["MP2"] < 0.05 and share["MN2"] < 0.05
    assert 0.5 < s.vmin0 < 1.2
    coef = size.pelgrom_coefficients()
    mn1 = next(d for d in sub.devices if d.name == "MN1")
    assert abs(s.sigma["MN1"] - 0.007 / (mn1.w * mn1.l) ** 0.5) < 1e-6   # the kit's hv NMOS delvto_mm
    assert coef["sg13_hv_nmos"] == 0.007


def test_ranking_cclc_weak_side(kit):
    # CCLC: on A's rising edge MN1 pulls B down against the latch; on A's falling edge MN2 pulls C down, and the
    # keeper MKB (source on AN, which rises first) charges B towards VDDL and helps that edge, so the rising edge
    # is the weaker one: MN1's threshold decides, the keeper, the lv input inverter and the output stage not at all.
    _, s = _sens("cclc_x1")
    order = list(s.share())
    assert order[0] == "MN1"
    assert s.share()["MN1"] > 0.5 and s.share()["MKB"] < 0.05
    for n in ("MPO", "MNO"):
        assert s.share()[n] < 0.05
    # per edge of A: the A-rise edge is MN1 pulling B down (against MP1), the A-fall edge MN2 pulling C down;
    # the cell's Vmin is the worse of the two and that is the Sens returned
    assert set(s.edges) == {"rise", "fall"}
    assert next(iter(s.edges["rise"].share())) == "MN1" and s.edges["rise"].g["MN2"] == 0
    assert next(iter(s.edges["fall"].share())) == "MN2" and s.edges["fall"].g["MN1"] == 0
    assert s.vmin0 == max(e.vmin0 for e in s.edges.values()) and s.edge == "rise"
    assert s.edges["fall"].vmin0 < s.edges["rise"].vmin0 - 0.02, "the keeper helps the falling edge"


def test_vmin_is_the_worse_edge(kit):
    # both edges judged together (the Monte Carlo's criterion) give the max of the two one-edge bisections
    text, info = mc.load_cell("cclc_x1", ROOT / "cells", ROOT / "build", extracted=False)
    load = mc.default_load(info)
    both, rise, fall = (size.vmin(text, info, "typ", load, e) for e in (None, "rise", "fall"))
    assert 0.5 < both < 1.2
    assert abs(both - max(rise, fall)) <= 0.002, (both, rise, fall)
    assert abs(rise - fall) > 0.002   # the two edges are limited by different devices, at different VDDL


def _model_two_edges(devices):
    """A Model of a symmetric latch (tests/cases/size/two_edge_latch.yaml): MP1 longer helps the rise edge and
    hurts the fall edge, MP2 the mirror."""
    from dataclasses import replace
    m = case_yaml("size/two_edge_latch.yaml")
    c = m["corner"]
    sig = {d.name: m["sigma"] for d in devices}
    zero = {d.name: 0.0 for d in devices}
    edges = {e: size.Sens(c, v["vmin0"], {**zero, **v["g"]}, dict(zero), sig, {**zero, **v["hl"]}, e)
             for e, v in m["edges"].items()}
    top = replace(edges[m["worst"]], edges=edges)
    return size.Model({c: top}, {c: m["k"]}, {c: m["target"]}, m["z"])


def test_pair_step_when_single_moves_trade_edges():
    # each PMOS alone trades one edge for the other (the max does not move), the pair helps both: the greedy
    # step must find the pair, and MP1/MP2 at the contacted minimum width (0.3 um) may still get longer
    sub = parse_cdl(ROOT / "cells" / "cclc_x1.cir")["cclc_x1"]
    lim = size.legal_limits(ROOT / "rules" / "sg13g2.yaml")
    mp1 = next(d for d in sub.devices if d.name == "MP1")
    assert mp1.w / mp1.ng >= lim["Wc"]
    m = _model_two_edges(sub.devices)
    assert m.f({"MP1": (1.0, 1.25)}) >= m.f({}) - 1e-12
    assert m.f({"MP1": (1.0, 1.25), "MP2": (1.0, 1.25)}) < m.f({}) - 0.015
    frozen = {d.name for d in sub.devices if d.name not in ("MP1", "MP2")}
    sc, notes = size.choose_step(m, sub.devices, lim, frozen, 0.08, {d.name: 2.0 for d in sub.devices})
    assert set(sc) == {"MP1", "MP2"} and all(sw == 1.0 and sl > 1.0 for sw, sl in sc.values())
    assert notes and all(n.startswith("MP1 + MP2 L") for n in notes)
    assert m.f(sc) < m.f({}) - 0.05


def test_bad_input_exits_2(tmp_path):
    for args, word in ((["size", "nosuch_x1"], "unknown cell"),
                       (["size", "cclc_x1", "--yield", "1.5"], "--yield"),
                       (["size", "cclc_x1", "--vddl", "abc"], "--vddl"),
                       (["size", "cclc_x1", "--corner", "hot"], "unknown corner")):
        p = subprocess.run([str(TIDE_STEP), *args], cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert p.returncode == 2, (args, p.stderr)
        lines = p.stderr.strip().splitlines()
        assert len(lines) == 1 and word in lines[0] and "Traceback" not in p.stderr
    p = subprocess.run([str(TIDE_STEP.parent / "python"), "-m", "tide_step.studies.size", "--cells", "nosuch_x1"], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1


def test_variant_name_and_cdl(tmp_path):
    assert size.variant_name("cclc_x1") == "cclc_lv_x1"
    sub = parse_cdl(ROOT / "cells" / "cclc_x1.cir")["cclc_x1"]
    text = size.cdl_text(sub, "cclc_lv_x1", sub.devices, {"function": "Y=A", "supply_A": "VDDL", "vddl_min": "0.85"},
                         "test")
    (tmp_path / "c.cir").write_text(text)
    back = parse_cdl(tmp_path / "c.cir")["cclc_lv_x1"]
    assert [(d.name, d.w, d.l) for d in back.devices] == [(d.name, d.w, d.l) for d in sub.devices]
    assert "*.TIDE function=Y=A supply_A=VDDL vddl_min=0.85" in text


def test_step_lengths_are_drawable():
    # a gate is drawn centred on its column: a step's L is a multiple of twice the 5 nm grid (0.755 um was drawn
    # off the grid and extracted as 0.75 um)
    sub = parse_cdl(ROOT / "cells" / "cclc_x1.cir")["cclc_x1"]
    lim = size.legal_limits(ROOT / "rules" / "sg13g2.yaml")
    for sl in (1.25, 1.5625, 1.8875, 1.953125, 2.0):
        mp1 = next(d for d in size.apply(sub.devices, {"MP1": (1.0, sl)}, lim) if d.name == "MP1")
        assert round(mp1.l * 1000) % 10 == 0 and abs(mp1.l - 0.4 * sl) <= 0.005 + 1e-9, (sl, mp1.l)
