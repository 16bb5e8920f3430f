"""Every worst, least or greatest value the project judges, reports or writes, fed two unequal inputs in both
orders: the stricter (worse) one must be kept, so a min in place of a max (or the reverse) fails here.
Lower-is-better and higher-is-better quantities each. The rule table's stricter of the main and the extra deck
is tested with the rule table (tests/test_rules.py), the worst over corners as the open figures judge it in
tests/test_figures.py."""
import copy
import json
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CASES, case_text
from tide_step import rules
from tide_step.charz import benches, mc, mc_down, sim
from tide_step.flow import block
from tide_step.layout.place import Geo
from tide_step.studies import quality, sequencing as S, size
from tide_step.views import build as views_build, datasheet_data as dd, liberty

ROOT = Path(__file__).resolve().parents[1]


def both(a, b):
    """The two orders of a pair."""
    return [(a, b), (b, a)]


# ---------------------------------------------------------------------------------------------- sequencing
def _seq_case():
    return json.loads(case_text("extremes/sequencing_summary.json"))


def _reversed(res):
    r = copy.deepcopy(res)
    for k in ("holds", "on", "ramps"):
        r[k].reverse()
    return r


def test_sequencing_summary_keeps_every_largest_figure_in_both_orders():
    res = _seq_case()
    for case in (res, _reversed(res)):
        s = S.summarize(case)
        assert s["i_half"] == 4e-10 and s["i_half_where"] == "VDDLoff/pwrup/in=0 (DC, VDDL)"   # |I|, not signed
        # the nearest rail of each state (a least), then the farthest of those (a largest)
        assert s["rail"] == pytest.approx(0.2 / 3.3) and s["rail_where"] == "VDDLoff/pwrup/in=0 (1 s)"
        assert s["clamp"] == 0.09 and s["clamp_where"] == "down/VDDL/follow ramp 10000 ns"
        assert s["en_current"] == pytest.approx(9.02e-10)
        assert s["static_on"] == pytest.approx(1.201e-9)
        assert s["designed"] == 4e-9
        assert (s["func"], s["t_correct"], s["glitch"], s["glitch_on"]) == (0.06, 5e-9, 0.04, 0.08)
        assert s["glitch_on_where"] == "down/VDDL/follow ramp 10000 ns"
        assert (s["ramp_ipk_l"], s["ramp_ipk_h"]) == (3e-4, 5e-4)
        assert s["clamp_class"] == "latched+pwrup"


def test_half_current_and_clamp_figure_keep_the_largest():
    res = _seq_case()
    for hs in both(*res["holds"][:2]):
        assert S.half_current(list(hs)) == (4e-10, "VDDLoff/pwrup/in=0 (DC, VDDL)")
        v, where = S.clamp_figure(list(hs), [], "typ")
        assert v == pytest.approx(0.07) and where == "VDDLoff/pwrup/in=0 (hold)"


def test_worst_over_corners_both_orders():
    hi = {"i_half": 3e-10, "rail": 0.08, "clamp": 0.06, "en_current": 7e-10, "func": 0.05, "t_correct": 4e-9,
          "static_on": 2e-9, "designed": 5e-9, "ramp_ipk_l": 4e-4, "ramp_ipk_h": 6e-4, "glitch": 0.03,
          "glitch_on": 0.09, "clamp_class": "forced", "rail_where": "hi"}
    lo = {k: (v / 2 if isinstance(v, float) else v) for k, v in hi.items()}
    lo.update(clamp_class="latched", rail_where="lo")
    for (ca, a), (cb, b) in both(("slow", hi), ("fast", lo)):
        w = S.worst({ca: a, cb: b})
        for k, v in hi.items():
            if isinstance(v, float):
                assert w[k] == v and w[k + "_corner"] == "slow", k
        assert w["rail_where"] == "hi"
        assert w["i_half_na"] == pytest.approx(0.3) and w["en_current_na"] == pytest.approx(0.7)
        assert w["clamp_class"] == "latched"   # the weakest class of the corners (a least)


@pytest.mark.parametrize("weak, strong", [("lost", "latched"), ("latched", "latched+pwrup"),
                                          ("latched+pwrup", "forced")])
def test_weakest_clamp_class_both_orders(weak, strong):
    for a, b in both(weak, strong):
        assert S.weakest_clamp_class([a, b]) == weak


def test_designed_ratio_worst_corner_both_orders():
    for a, b in both(2e-9, 6e-9):
        results = {"tgblc_iso_x1": {"iso": True, "corners": {"typ": {"designed": a}, "slow": {"designed": b}},
                                    "worst": {}},
                   "tgblc_x1": {"iso": False, "corners": {"typ": {"designed": 4e-9}, "slow": {"designed": 4e-9}}}}
        S.designed_ratios(results)
        assert results["tgblc_iso_x1"]["worst"]["designed_ratio"] == pytest.approx(1.5)


# ---------------------------------------------------------------------------------------------- layout quality
def test_worst_penalty_is_the_worse_edge_both_orders():
    for a, b in both(1.05, 1.31):
        r = {"extracted": {"tplh": a * 500e-12, "tphl": b * 600e-12}, "schematic": {"tplh": 500e-12, "tphl": 600e-12}}
        assert quality.worst_penalty(r) == pytest.approx(1.31)


def test_couplings_largest_first_in_either_card_order():
    text = case_text("extremes/caps.cir")
    for cell in ("fwd", "rev"):
        coup, total = quality.caps(text, cell, {})
        assert [(a, b) for a, b, _ in coup] == [("Y", "n1"), ("A", "Y"), ("A", "n1")]
        assert [c for _, _, c in coup] == pytest.approx([0.7e-15, 0.35e-15, 0.1e-15])
        assert list(total) == ["Y", "n1", "A"]
        assert total["Y"] == pytest.approx(6.05e-15)


# ---------------------------------------------------------------------------------------------- Liberty
def test_supply_ranges_both_orders():
    for a, b in both(("mos_ss", 125, 1.08, 3.0), ("mos_ff", -40, 1.32, 3.6)):
        corners = {"x": a, "y": b, "z": ("mos_tt", 25, 1.2, 3.3)}
        assert liberty.supply_ranges(corners) == {"VDDL": (1.08, 1.32), "VDDH": (3.0, 3.6)}
        mc_low = {"typ": {"cclc_x1": 0.85}, "slow": {"cclc_x1": 0.9}}
        assert views_build.input_ranges(mc_low, "typ", corners)["cclc_x1"][:2] == (0.85, 1.32)
        assert views_build.input_ranges(mc_low, "slow", corners)["cclc_x1"][:2] == (0.9, 1.32)
    assert liberty.supply_ranges() == {"VDDL": (1.08, 1.32), "VDDH": (3.0, 3.6)}   # the characterised corners


def test_max_transition_and_capacitance_cover_every_arc_both_orders():
    wide = SimpleNamespace(slews=[0.01, 0.1, 1.0], loads=[0.001, 0.01, 0.2])
    narrow = SimpleNamespace(slews=[0.01, 0.1, 0.5], loads=[0.001, 0.01, 0.1])
    for arcs in both(wide, narrow):
        assert liberty.index_limit(list(arcs), "slews") == 0.5
        assert liberty.index_limit(list(arcs), "loads") == 0.1
    shuffled = SimpleNamespace(slews=[0.1, 0.8, 0.01], loads=[0.2, 0.001])   # the greatest of an arc's index
    assert liberty.index_limit([shuffled], "slews") == 0.8 and liberty.index_limit([shuffled], "loads") == 0.2


def test_lowest_energy_is_judged_both_orders():
    for a, b in both(-2e-4, 3e-3):
        assert liberty.lowest_energy({"rise_power": [[1e-3, a]], "fall_power": [[b, 2e-3]]}) == -2e-4


def test_negative_energy_bound_uses_the_larger_input_capacitance_both_orders():
    # |E| between V x Cmin x V and V x Cmax x V: the input's charge on its larger edge explains it
    v_sup, v_in, c_lo, c_hi = 3.3, 1.2, 1.0e-3, 2.0e-3
    energy = -v_sup * 1.5e-3 * v_in
    for cin in both(c_lo, c_hi):
        bound = liberty.input_charge_bound(v_sup, cin, v_in)
        assert bound == pytest.approx(v_sup * c_hi * v_in)
        assert liberty.negative_energy_reason("VDDH", energy, bound) is not None
        assert liberty.negative_energy_reason("VDDH", -1.01 * bound, bound) is None   # just past the bound


# ---------------------------------------------------------------------------------------------- datasheets
def test_static_current_is_the_worst_state_both_orders():
    for a, b in both(2e-10, 7e-10):
        st = {"ih_high": {"mean": a}, "il_high": {"mean": 1e-12}, "ih_low": {"mean": b}, "il_low": {"mean": 1e-12}}
        p = dd.McPoint("cclc_x1", "typ", "extracted", 0.85, 0.99, {"stats": st}, [])
        assert dd.static_current(p) == pytest.approx(7.01e-10)


def test_worst_delay_is_the_worse_of_tplh_and_tphl_both_orders():
    for a, b in both(0.41, 0.56):
        s = dd.Summary("cclc_x1", False, 50.0, a, b, 0.01, 1e-10, 0.85)
        assert dd.worst_delay(s) == 0.56


# ---------------------------------------------------------------------------------------------- lowest VDDL
THRESHOLDS = [0.537, 0.862]   # where the fake converts: unequal searches, the pass/fail side must be kept


@pytest.mark.parametrize("thr", THRESHOLDS)
def test_bench_lowest_vddl_keeps_the_converting_end(monkeypatch, thr):
    monkeypatch.setattr(benches, "bench", lambda spice, cell, corner, load, vddl, iso=False: {"converts": vddl >= thr})
    v = benches.lowest_vddl("", "x", 1e-15)
    assert thr <= v <= thr + 0.01
    assert benches.lowest_vddl("", "x", 1e-15, lo=0.6) == (0.6 if thr < 0.6 else pytest.approx(v, abs=0.01))
    monkeypatch.setattr(benches, "bench", lambda *a, **k: {"converts": False})
    assert benches.lowest_vddl("", "x", 1e-15) is None


def _fake_point(pt, thr, samples):
    k = samples if pt.vddl >= thr else samples // 2
    return replace(pt, rows=[{"converts": i < k} for i in range(samples)])


@pytest.mark.parametrize("thr", THRESHOLDS)
def test_mc_vddl_search_keeps_the_lowest_passing_step(monkeypatch, thr):
    monkeypatch.setattr(mc, "run_point", lambda pt, *a, **k: _fake_point(pt, thr, pt.samples))
    monkeypatch.setattr(mc, "summary", lambda pt: {"vddl": pt.vddl, "samples": len(pt.rows),
                                                   "converts": sum(pt.converted),
                                                   "fraction": sum(pt.converted) / len(pt.rows)})
    sub = SimpleNamespace(name="x")
    v, trail = mc.vddl_search("", sub, "typ", 20, 1, 0.99, "schematic", 1e-15, False)
    assert thr <= v <= thr + 0.01 + 1e-9
    passing = [s["vddl"] for s in trail if s["fraction"] >= 0.99]
    assert v == min(passing) and all(s["vddl"] < thr for s in trail if s["fraction"] < 0.99)


@pytest.mark.parametrize("thr", THRESHOLDS)
def test_mc_down_vddl_search_keeps_the_lowest_passing_step(monkeypatch, thr):
    monkeypatch.setattr(mc_down, "run_point", lambda pt, *a, **k: _fake_point(pt, thr, pt.samples))
    v, trail = mc_down.vddl_search("", "x", "typ", 20, 1, "schematic", 1e-15)
    assert thr <= v <= thr + 0.01 + 1e-9
    assert v == min(s["vddl"] for s in trail if s["converts"] == 20)


# ---------------------------------------------------------------------------------------------- sizing
def _sens(vmin0, edge=""):
    return size.Sens("typ", vmin0, {"MN1": 1.0}, {"MN1": 0.0}, {"MN1": 0.01}, {}, edge)


def test_highest_vmin_edge_both_orders():
    for a, b in both(_sens(0.91, "rise"), _sens(0.95, "fall")):
        assert size.highest_vmin([a, b]).edge == "fall"


def test_model_takes_the_worst_edge_and_corner_both_orders():
    for ra, fa in both(0.80, 0.90):
        edges = {"rise": _sens(ra, "rise"), "fall": _sens(fa, "fall")}
        top = replace(size.highest_vmin(edges.values()), edges=edges)
        slow = replace(_sens(0.97), corner="slow")
        m = size.Model({"typ": top, "slow": slow}, {"typ": 1.0, "slow": 1.0}, {"typ": 0.85, "slow": 0.90}, 2.33)
        spread = 2.33 * 0.01
        assert m.q("typ", {}) == pytest.approx(0.90 + spread)
        assert m.worst_edge("typ").vmin0 == 0.90
        # typ: 0.9233 - 0.85 = +73 mV; slow: 0.9933 - 0.90 = +93 mV
        assert m.f({}) == pytest.approx(0.97 + spread - 0.90) and m.worst_corner() == "slow"
        m2 = replace(m, targets={"typ": 0.80, "slow": 0.95})   # now typ is the furthest above its target
        assert m2.f({}) == pytest.approx(0.90 + spread - 0.80) and m2.worst_corner() == "typ"


def test_rated_vddl_min_both_orders():
    for (ca, a), (cb, b) in both(("slow", 0.90), ("fast", 0.80)):
        assert size.rated_vddl_min({ca: a, cb: b}) == 0.90   # the VDDL every rated corner converts at
        assert size.rated_vddl_min({ca: a, cb: b, "typ": 0.85}) == 0.85


def _table_with(tmp_path, **values):
    t = rules.load(ROOT / "rules/sg13g2.yaml")
    rs = dict(t.rules)
    for k, v in values.items():
        rs[k.replace("_", ".")] = replace(rs[k.replace("_", ".")], value=v)
    out = tmp_path / "rules.yaml"
    rules.write(rules.RuleTable(rs), out)
    return out


def test_legal_gate_length_is_the_strictest_rule_both_orders(tmp_path):
    for a, a3 in both(0.45, 0.50):
        lim = size.legal_limits(_table_with(tmp_path, Gat_a=a, Gat_a3=a3))
        assert lim["L:sg13_hv_nmos"] == 0.50


def test_layout_geometry_takes_the_stricter_rule_both_orders():
    base = rules.load(ROOT / "rules/sg13g2.yaml")
    grid = SimpleNamespace(grid=5)
    for a, b in both(0.05, 0.08):
        rs = dict(base.rules)
        rs["M1.c1"], rs["V1.c1"] = replace(rs["M1.c1"], value=a), replace(rs["V1.c1"], value=b)
        rs["Gat.b"], rs["Gat.b1"] = replace(rs["Gat.b"], value=a * 4), replace(rs["Gat.b1"], value=b * 4)
        rs["M1.c"], rs["V1.c"] = replace(rs["M1.c"], value=a / 2), replace(rs["V1.c"], value=b / 2)
        rs["Cnt.a"], rs["V1.a"] = replace(rs["Cnt.a"], value=0.20), replace(rs["V1.a"], value=0.20)
        g = Geo.from_rules(rules.RuleTable(rs), grid)
        assert g.m1_endcap == 80
        assert g.gate_space == {"lv": round(a * 4 * 1000), "hv": 320}
        assert g.lane_w == 200 + 80


# ---------------------------------------------------------------------------------------------- block STA
def test_block_worst_setup_and_hold_slack(tmp_path):
    """OpenSTA on a small routed-netlist case (tests/cases/extremes/sta_block, its parasitics 1 fF on the net into
    the probe cell): the worst setup slack is on the output port path, the worst hold slack on the register path
    through the probe cell; block.sta must report each (a best slack, or setup and hold exchanged, fails). Checked
    against report_checks of an own script (tests/cases/extremes/own_sta.tcl)."""
    results = tmp_path / "results"
    shutil.copytree(CASES / "extremes/sta_block", results)
    # the parasitics are kept as .spef.txt (the repository ignores *.spef, the flow's output)
    shutil.copy(CASES / "extremes/sta_block_6_final.spef.txt", results / "6_final.spef")
    res = block.sta(results, ROOT / "views", tmp_path / "sta")
    kit_lib = block.KIT / "libs.ref/sg13g2_stdcell/lib"
    for corner, r in res.items():
        assert r["ok"] and r["probe_cell"] == "cclc_x1" and 0.1 < r["probe_delay"] < 2.0, r
        tcl = tmp_path / f"own_{corner}.tcl"
        tcl.write_text(case_text("extremes/own_sta.tcl", kit_lib=kit_lib / block.KIT_LIBS[corner],
                                 lib=ROOT / "views" / f"tide_step_{corner}.lib", results=results))
        p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
        assert p.returncode == 0 and "HOLD_PATHS" in p.stdout, p.stdout + p.stderr
        setup_text, hold_text = p.stdout.split("SETUP_PATHS")[1].split("HOLD_PATHS")
        slacks = lambda t: [float(x) for x in re.findall(r"^\s*(-?[\d.]+)\s+slack", t, re.M)]  # noqa: E731
        setups, holds = slacks(setup_text), slacks(hold_text)
        assert len(setups) >= 2 and len(holds) >= 2 and len(set(setups)) > 1 and len(set(holds)) > 1, p.stdout
        assert r["setup"] == pytest.approx(min(setups), abs=1e-4)
        assert r["hold"] == pytest.approx(min(holds), abs=1e-4)
        assert r["hold"] < r["setup"]
        first_end = lambda t: re.search(r"^Endpoint: (\S+)", t, re.M).group(1)  # noqa: E731
        assert (first_end(setup_text), first_end(hold_text)) == ("q", "r2")   # the two worst paths differ
