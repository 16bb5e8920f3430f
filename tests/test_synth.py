"""synth without the kit's decks: determinism, geometry derived from the rule table, bad input."""
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from tide_step import template
from tide_step.errors import UserError
from tide_step.layout import synth
from tide_step.netlist import parse_cdl

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules/sg13g2.yaml"
TMPL = ROOT / "tmpl/two_rail.yaml"
CLI = ROOT / ".venv/bin/tide-step"


def run(*args, cwd=ROOT):
    return subprocess.run([str(CLI), *map(str, args)], capture_output=True, text=True, cwd=cwd)


def test_synth_is_deterministic(tmp_path):
    for d in ("a", "b"):
        p = run("synth", ROOT / "cells/buf_hv_x4.cir", "--rules", RULES, "--template", TMPL, "-o", tmp_path / d, "--no-png")
        assert p.returncode == 0, p.stderr
    assert (tmp_path / "a/buf_hv_x4.gds").read_bytes() == (tmp_path / "b/buf_hv_x4.gds").read_bytes()


def test_cell_geometry_follows_template(tmp_path):
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = parse_cdl(ROOT / "cells/inv_lv_x4.cir")["inv_lv_x4"]
    res = synth.synth_cell(sub, r, t, geo, tmp_path, png=False)
    ly = kdb.Layout()
    ly.read(str(res.gds))
    c = ly.top_cell()
    bnd = c.bbox_per_layer(ly.find_layer(189, 4))
    assert bnd.height() == t.height and bnd.width() % t.site_w == 0 and bnd.width() == res.width
    # every pin of the CDL has a label on a pin purpose (8/25 or 10/25), inside a pin shape of the same layer
    labels = {}
    for lay in ((8, 25), (10, 25)):
        li = ly.find_layer(*lay)
        for s in c.shapes(li).each():
            labels[s.text.string] = (lay, s.text.trans.disp)
    assert set(labels) == set(sub.pins)
    for net, (lay, p) in labels.items():
        pins = kdb.Region(c.shapes(ly.find_layer(lay[0], 2)))
        assert pins.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count() == 1, net
    # X4 folds into four N and four P fingers: 8 gate crossings of GatPoly over Activ
    gates = kdb.Region(c.shapes(ly.find_layer(5, 0))) & kdb.Region(c.shapes(ly.find_layer(1, 0)))
    assert gates.count() == 8
    # all hv-free: no Activ inside ThickGateOx besides the tap strip
    tgo = kdb.Region(c.shapes(ly.find_layer(44, 0)))
    assert (gates & tgo).is_empty()


def test_hv_gates_keep_their_own_length(tmp_path):
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = parse_cdl(ROOT / "cells/inv_hv_x1.cir")["inv_hv_x1"]
    res = synth.synth_cell(sub, r, t, geo, tmp_path, png=False)
    ly = kdb.Layout()
    ly.read(str(res.gds))
    c = ly.top_cell()
    gates = kdb.Region(c.shapes(ly.find_layer(5, 0))) & kdb.Region(c.shapes(ly.find_layer(1, 0)))
    widths = sorted(p.bbox().width() for p in gates.each())
    assert widths == sorted(round(d.l * 1000) for d in sub.devices)


def _bad(tmp_path, text):
    p = tmp_path / "bad.cir"
    p.write_text(text)
    out = tmp_path / "out"
    res = run("synth", p, "--rules", RULES, "--template", TMPL, "-o", out)
    assert res.returncode == 2
    assert not out.exists() or not list(out.glob("*.gds"))
    return res.stderr


HEAD = "* test\n.SUBCKT c1 A Y VDDL VDDH VSS\n*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G\n"


def test_unknown_model(tmp_path):
    err = _bad(tmp_path, HEAD + "MN0 Y A VSS VSS nfet_03v3 W=1u L=0.13u\n.ENDS\n")
    assert "bad.cir:4" in err and "nfet_03v3" in err


def test_pininfo_pin_not_in_subckt(tmp_path):
    err = _bad(tmp_path, "* t\n.SUBCKT c1 A VDDL VDDH VSS\n*.PININFO A:I Q:O VDDL:P VDDH:P VSS:G\n"
                         "MN0 A A VSS VSS sg13_lv_nmos W=1u L=0.13u\n.ENDS\n")
    assert "Q" in err and "bad.cir:3" in err


def test_device_too_wide_to_fold(tmp_path):
    err = _bad(tmp_path, HEAD + "MN0 Y A VSS VSS sg13_lv_nmos W=1000u L=0.13u\n"
                                "MP0 Y A VDDL VDDL sg13_lv_pmos W=1u L=0.13u\n.ENDS\n")
    assert "MN0" in err and "fold" in err


def test_missing_supply_pin(tmp_path):
    err = _bad(tmp_path, "* t\n.SUBCKT c1 A Y VDDL VSS\n*.PININFO A:I Y:O VDDL:P VSS:G\n"
                         "MN0 Y A VSS VSS sg13_lv_nmos W=1u L=0.13u\n.ENDS\n")
    assert "c1" in err and "VDDH" in err


def test_wrong_bulk(tmp_path):
    err = _bad(tmp_path, HEAD + "MN0 Y A VSS VSS sg13_hv_nmos W=1u L=0.45u\n"
                                "MP0 Y A VDDH VDDL sg13_hv_pmos W=1u L=0.4u\n.ENDS\n")
    assert "MP0" in err and "VDDH" in err


def test_unroutable_net_is_named(tmp_path):
    # a net joining every source/drain of a wide stack needs more Metal2 tracks than the lv half has
    devs = "".join(f"MN{i} n{i} g{i} VSS VSS sg13_lv_nmos W=0.4u L=0.13u\nMP{i} n{(i + 1) % 9} g{i} VDDL VDDL "
                   f"sg13_lv_pmos W=0.4u L=0.13u\n" for i in range(9))
    err = _bad(tmp_path, "* t\n.SUBCKT c1 VDDL VDDH VSS\n*.PININFO VDDL:P VDDH:P VSS:G\n" + devs + ".ENDS\n")
    assert "cannot be routed" in err and "c1" in err


def test_template_that_breaks_a_rule_is_refused(tmp_path):
    raw = yaml.safe_load(TMPL.read_text())
    raw["domains"]["hv"]["nwell"][1] = 4.1   # hv NWell now within NW.d1 of the hv NMOS band
    bad = tmp_path / "t.yaml"
    bad.write_text(yaml.safe_dump(raw))
    res = run("synth", ROOT / "cells/inv_hv_x1.cir", "--rules", RULES, "--template", bad, "-o", tmp_path / "o")
    assert res.returncode == 2 and "NW.d1" in res.stderr and "nwell" in res.stderr
    assert not (tmp_path / "o").exists()


def test_template_checks_every_domain():
    r, t, _ = synth.load_context(RULES, TMPL)
    template.check(t, r)  # the committed template passes
    assert set(t.domains) == {"hv", "lv"} and t.height % 420 == 0


def _via_access(gds: Path) -> dict[str, bool]:
    """Per signal pin: is there a Via1 site on its pin shape whose Metal2 pad keeps M2.b from every Metal2?"""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    m2 = kdb.Region(c.shapes(ly.find_layer(10, 0)))
    pins = kdb.Region(c.shapes(ly.find_layer(8, 2)))
    out = {}
    for s in c.shapes(ly.find_layer(8, 25)).each():
        if not s.is_text() or s.text.string.startswith("VDD") or s.text.string == "VSS":
            continue
        p = s.text.trans.disp
        shape = pins.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
        bb = shape.bbox()
        ok = False
        for y in range(bb.bottom + 145, bb.top - 144, 5):
            x = bb.center().x
            keep = kdb.Region(kdb.Box(x - 100 - 210, y - 145 - 210, x + 100 + 210, y + 145 + 210))
            if (keep & m2).is_empty():
                ok = True
                break
        out[s.text.string] = ok
    return out


@pytest.mark.parametrize("name", ["buf_hv_x1", "buf_lv_x4", "cclc_iso_x1", "tgblcg_x1", "inv_hv_x4"])
def test_every_signal_pin_has_via_access(tmp_path, name):
    r, t, geo = synth.load_context(RULES, TMPL)
    sub = parse_cdl(ROOT / f"cells/{name}.cir")[name]
    res = synth.synth_cell(sub, r, t, geo, tmp_path, png=False)
    acc = _via_access(res.gds)
    assert set(acc) == {p for p in sub.pins if p not in t.rails} and all(acc.values()), acc
