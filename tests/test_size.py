"""tide_step.studies.size: the mismatch ranking finds the device whose threshold decides conversion, and bad input exits 2."""
import subprocess
from pathlib import Path

from tide_step.charz import mc
from tide_step.netlist import parse_cdl
from tide_step.studies import size

from conftest import TIDE_STEP, case_text, case_yaml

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


def test_rise_edge_starts_from_the_held_state(kit):
    # cclc_x1 (schematic, typ): solved at a low VDDL with A = 0, the latch's operating point can be its metastable
    # middle (the keeper MKB ties B to AN), from which the A-rise edge "converts" at ~0.59 V. The bisection starts
    # the edge from the state A = 0 leaves at a converting VDDL, so a 10 % / 25 % longer MP1 (the PMOS MN1 fights
    # on that edge) lowers the edge's Vmin by a few tens of mV, in order, not by 300 mV.
    text, info = mc.load_cell("cclc_x1", ROOT / "cells", ROOT / "build", extracted=False)
    sub = parse_cdl(ROOT / "cells" / "cclc_x1.cir")["cclc_x1"]
    mp1 = next(d for d in sub.devices if d.name == "MP1")
    nets = {n for d in sub.devices for n in (d.d, d.g, d.s, d.b)}
    load = mc.default_load(info)
    v = [size.vmin(size.perturbed(text, mp1, lscale=r, nets=nets) if r != 1 else text, info, "typ", load, "rise")
         for r in (1.0, 1.1, 1.25)]
    assert 0.85 < v[0] < 1.0, v
    assert v[0] - 0.06 < v[1] < v[0] and v[1] - 0.06 < v[2] < v[1], v


def _result(sub, target=0.99):
    r = size.Result("cclc_x1", "cclc_lv_x1", "mismatch", {"typ": 0.85, "slow": 0.90}, target, 50, 1)
    r.devices = list(sub.devices)
    return r


def _after(typ, slow, n=200):
    return {"area": 1.0, "mc": {"typ": {"converts": typ, "samples": n, "fraction": typ / n},
                                "slow": {"converts": slow, "samples": n, "fraction": slow / n}}}


def _cells(tmp_path):
    d = tmp_path / "cells"
    d.mkdir()
    (d / "cclc_x1.cir").write_text((ROOT / "cells" / "cclc_x1.cir").read_text())
    return d, parse_cdl(d / "cclc_x1.cir")["cclc_x1"]


def test_variant_written_only_when_the_confirm_meets_the_yield(tmp_path):
    d, sub = _cells(tmp_path)
    out = d / "cclc_lv_x1.cir"
    rated = {"typ": 0.85, "slow": 0.90}
    # just inside: 198/200 = 0.99 on both corners -> written, its record matches its devices
    assert size.publish("cclc_x1", _result(sub), _after(198, 198), d, rated, 200, log=lambda s: None)
    text = out.read_text()
    assert size.CLAIM in text and ">= 99% of 200 extracted samples" in text and "*.SIZED devices=" in text
    assert "Kept at the sizes of cclc_x1: MKB" in text
    assert size.claim_problems(d) == []
    # just past on one corner (197/200): the earlier run's claim is removed, nothing is written
    said = []
    assert not size.publish("cclc_x1", _result(sub), _after(198, 197), d, rated, 200, log=said.append)
    assert not out.exists() and said and "removed" in said[0]
    # a confirm with fewer samples than the claim names does not publish either
    assert not size.publish("cclc_x1", _result(sub), _after(50, 50, 50), d, rated, 200, log=lambda s: None)
    assert not out.exists()
    # a file without the sizing's claim is not the pass's output: left alone
    out.write_text(case_text("size/hand_made_variant.cir"))
    assert not size.publish("cclc_x1", _result(sub), _after(0, 0), d, rated, 200, log=lambda s: None)
    assert out.exists()


def test_claim_problems_find_edits_after_the_run(tmp_path):
    d, sub = _cells(tmp_path)
    rated = {"typ": 0.85, "slow": 0.90}
    without = [x for x in sub.devices if x.name != "MKB"]
    r = _result(sub)
    r.devices = without
    size.write_variant("cclc_x1", r, d, rated, 200)
    out = d / "cclc_lv_x1.cir"
    good = out.read_text()
    assert size.claim_problems(d) == []
    # a device added to the variant after the run (the keeper), its claim no longer measured on it
    out.write_text(good.replace("\n*.SIZED", "\n" + case_text("size/keeper_card.cir") + "*.SIZED"))
    p = size.claim_problems(d)
    assert len(p) == 1 and "device cards differ" in p[0]
    # one width changed by 5 nm
    mn1 = next(x for x in without if x.name == "MN1")
    out.write_text(good.replace(f"W={mn1.w:.3f}u", f"W={mn1.w + 0.005:.3f}u", 1))
    assert len(size.claim_problems(d)) == 1
    # the source cell changed since the run
    out.write_text(good)
    src = d / "cclc_x1.cir"
    src.write_text(src.read_text().replace("MKB B C AN VSS sg13_hv_nmos W=0.300u", "MKB B C AN VSS sg13_hv_nmos W=0.350u"))
    p = size.claim_problems(d)
    assert len(p) == 1 and "cclc_x1 has changed since the sizing" in p[0]
    # the record removed
    src.write_text((ROOT / "cells" / "cclc_x1.cir").read_text())
    out.write_text("\n".join(ln for ln in good.splitlines() if not ln.startswith("*.SIZED")) + "\n")
    p = size.claim_problems(d)
    assert len(p) == 1 and "no *.SIZED record" in p[0]


def test_committed_variants_are_what_the_sizing_measured():
    # every committed cell that claims the sizing's yield was written by a run on its present devices, from its
    # source cell's present devices
    claims = [p for p in (ROOT / "cells").glob("*.cir") if size.CLAIM in p.read_text()]
    assert claims
    assert size.claim_problems(ROOT / "cells") == []
