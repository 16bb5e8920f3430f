"""Level-up converters: real ngspice runs with the kit's models (typ corner), plus the CDL conventions.
About 1 min of simulation in total; the benches are tide_step.charz.benches.bench / en_bench / clamp_bench and the
truth-table check (tide_step.signoff.truth) of the isolation cells, Y = A | !EN (EN=0 clamps Y=1)."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import faults
from conftest import edited

from tide_step.charz import benches
from tide_step.circuits import upconv
from tide_step.layout.synth import cell_options
from tide_step.netlist import MODELS, parse_cdl
from tide_step.signoff import truth

ROOT = Path(__file__).resolve().parents[1]
RAILS = {"VSS", "VDDL", "VDDH"}
ISO_X1 = [f"{t}_iso_x1" for t in upconv.TOPOLOGIES]
ISO = [n for n in upconv.cell_names() if "_iso_" in n]


@pytest.mark.parametrize("name", upconv.cell_names())
def test_cell_file_follows_conventions(name):
    path = ROOT / "cells" / f"{name}.cir"
    assert path.read_text() == upconv.cdl(name.split("_")[0], int(name[-1]), "_iso_" in name), \
        "cells/*.cir out of date: python -m tide_step.circuits.upconv --write-cells"
    assert path.read_text().startswith("*")
    subs = parse_cdl(path)
    assert list(subs) == [name]
    sub = subs[name]
    iso = "_iso_" in name
    assert sub.pins == (["A", "EN", "Y", "VDDL", "VDDH", "VSS"] if iso else ["A", "Y", "VDDL", "VDDH", "VSS"])
    assert sub.pin_dirs["Y"] == "O" and sub.pin_dirs["VSS"] == "G"
    # <= 14 for the plain cells; iso: CCLC 16 (NOR2 pull-up as two one-finger stacks), TG family 14-18 (6 lv devices
    # ENB + NOR2 in front, X4: a 4-inverter chain after the front), TGBLC-G X4 20 with its two tie devices:
    # benches/README.md "isochain", "TG iso h30" (a 2-inverter X4 chain saves 4 devices but costs 0.23 ns slow)
    # CMLC: X1 18 (mirror, auxiliary mirror, their two idle resets), X2/X4 22 (3-stage output),
    # iso + 8 (the CCLC iso front)
    cmlc = name.startswith("cmlc")
    assert not sub.instances and len(sub.devices) <= ((30 if iso else 22) if cmlc else (20 if iso else 14))
    opts = cell_options(path, sub)
    if iso:
        assert (opts["function"], opts["enable"], opts["clamp"]) == ("Y=A|!EN", "EN", "1")
        assert opts["supply_a"] == opts["supply_en"] == "VDDL"
    else:
        assert opts["function"] == "Y=A" and "enable" not in opts
    assert (opts.get("probe") == "VX") == ("VX" in sub.nets()) == (not name.startswith(("cclc", "cmlc")))
    for d in sub.devices:
        dom, pol = MODELS[d.model]
        assert d.b == ("VSS" if pol == "n" else "VDDL" if dom == "lv" else "VDDH"), d
        assert d.g not in RAILS, f"{d.name}: gate tied to a rail"
        assert d.l >= (0.13 if dom == "lv" else 0.45 if pol == "n" else 0.40), d
        assert d.w >= 0.30, d


def _bench_file(name, **kw):
    sp = benches.spice_of_cell(name)
    return benches.bench(sp, name, "typ", 4 * int(name[-1]) * benches.CIN_HV_X1, iso="_iso_" in name,
                    has_vx=not name.startswith(("cclc", "cmlc")), **kw)


def test_every_x1_converts_at_typ():
    names = [n for n in upconv.cell_names() if n.endswith("_x1")]
    with ThreadPoolExecutor(2) as ex:
        res = dict(zip(names, ex.map(_bench_file, names)))
    for n, r in res.items():
        assert r["converts"], (n, r)
        assert r["tplh"] < 1.5e-9 and r["tphl"] < 1.5e-9, (n, r["tplh"], r["tphl"])
        assert r["yhi"] > 0.99 * r["vddh"] and r["ylo"] < 0.01 * r["vddh"], n
        if n.startswith("cclc"):
            assert r["ih_hi"] < 1e-9 and r["ih_lo"] < 1e-9, n          # no static path
        elif n.startswith("cmlc"):
            # no static path (DC: pA, tests/test_cmlc.py), but 20 ns after an edge the floating mirror-gate and
            # stack nodes are still settling: 2-2.5 nA measured (benches/cmlc/README.md, target not met there)
            assert r["ih_hi"] < 5e-9 and r["ih_lo"] < 5e-9, (n, r["ih_hi"], r["ih_lo"])
        else:
            # the ratioed front's documented uA while its input is high: A = 1 (plain), DN = !A & EN = 1 (iso: the
            # lv NOR2 feeds the front, so enabled with A = 0; with A = 1 nothing but leakage)
            on, off, vx = ("ih_lo", "ih_hi", "vx_lo") if "_iso_" in n else ("ih_hi", "ih_lo", "vx_hi")
            assert 1e-6 < r[on] < 2e-5, (n, r[on])
            assert r[off] < 1e-9, (n, r[off])
            assert 2.0 < r[vx] < r["vddh"], n                            # VX stays far above VDDL


def test_broken_cclc_fails_the_check(tmp_path):
    """MN2's gate on A instead of AN: both latch pull-downs switch together; the check must say no."""
    text = edited("converters/cclc_mn2_gate_on_a.yaml", upconv.cdl("cclc", 1, name="cclc_bad"))
    assert "MN2 C A VSS" in text
    sp = benches.spice_of_cdl_text(text, "cclc_bad")
    r = benches.bench(sp, "cclc_bad", "typ", 4 * benches.CIN_HV_X1)
    assert not r["converts"]
    # and the unbroken one converts on the same bench (the check is not merely strict)
    good = benches.bench(benches.spice_of_cdl_text(upconv.cdl("cclc", 1, name="cclc_ok"), "cclc_ok"), "cclc_ok",
                         "typ", 4 * benches.CIN_HV_X1)
    assert good["converts"]


@pytest.mark.parametrize("name", ISO)
def test_iso_truth_table_en0_clamps_y1_for_both_a(name):
    """Every isolation cell: EN=1 Y follows A, EN=0 gives Y=1 for A=0 and A=1 (each input toggled under every
    state of the other, tide_step.signoff.truth on the schematic)."""
    steps = benches.truth_steps(name)
    assert truth.failures(steps) == []
    en0 = [s for s in steps if s.inputs["EN"] == 0]
    assert {s.inputs["A"] for s in en0} == {0, 1} and all(s.expect == 1 and s.got > 0.9 for s in en0)
    assert all(s.got > 0.9 if s.inputs["A"] else s.got < 0.1 for s in steps if s.inputs["EN"] == 1)


@pytest.mark.parametrize("name", ISO_X1)
def test_swapped_a_en_wiring_fails_the_truth_check(name):
    """A layout with the A and EN pins swapped computes Y = EN | !A: the truth-table check must fail for it
    (Y = A & EN, the earlier function, is symmetric and would pass)."""
    f = benches.truth_steps(name, swap=True)
    bad = truth.failures(f)
    assert len(bad) == 6 and len(f) == 12, bad           # (A=1, EN=0) and (A=0, EN=1), every visit
    assert all(s.inputs["A"] != s.inputs["EN"] for s in f if (s.got > 0.5) != bool(s.expect))
    # the check tells the functions apart, the symmetric one it could not
    seq = truth.sequence(["A", "EN"])
    flip = [{"A": e["EN"], "EN": e["A"]} for e in seq]
    assert any(truth.evaluate("A|!EN", e) != truth.evaluate("A|!EN", g) for e, g in zip(seq, flip))
    assert all(truth.evaluate("A&EN", e) == truth.evaluate("A&EN", g) for e, g in zip(seq, flip))


@pytest.mark.parametrize("name", ISO_X1)
def test_iso_enable_edges(name):
    """EN falls with A=0: Y rises (clamp entry); EN rises: Y falls; with A=1 Y stays 1 while EN toggles."""
    e = benches.en_bench(benches.spice_of_cell(name), name, "typ", 4 * benches.CIN_HV_X1)
    assert e["en_ok"], e
    assert e["t_clamp"] < 1.5e-9 and e["t_release"] < 1.5e-9, (e["t_clamp"], e["t_release"])
    assert e["a1_ymin"] > 0.95 * e["vddh"]


def test_tgblc_iso_clamps_one_even_with_vddl_off():
    name = "tgblc_iso_x1"
    c = benches.clamp_bench(benches.spice_of_cell(name), name, "typ", 4 * benches.CIN_HV_X1, benches.UNCLAMPED["tg"])
    vh = c["vddh"]
    assert c["en1_y"] < 0.1 * vh                     # enabled, A=0: Y=0 before the clamp
    assert c["clamps_vddl_on"] and c["en0_ymin"] > 0.95 * vh
    assert c["en0_dc_y_a0"] > 0.99 * vh and c["en0_dc_y_a1"] > 0.99 * vh
    assert c["clamps_vddl_off"] and c["clamp_forced_dc"]
    assert all(c[f"{t}_dc_y"] > 0.99 * vh for t in ("a0", "amid", "a1"))


def test_cclc_iso_clamp_is_latched_not_forced():
    """The documented CCLC isolation behaviour: EN=0 clamps Y=1 with VDDL on and keeps it after VDDL goes off;
    from the unclamped state (Y=0) with VDDL off it does not clamp (the report says so)."""
    name = "cclc_iso_x1"
    c = benches.clamp_bench(benches.spice_of_cell(name), name, "typ", 4 * benches.CIN_HV_X1, benches.UNCLAMPED["cclc"])
    vh = c["vddh"]
    assert c["en1_y"] < 0.1 * vh
    assert c["clamps_vddl_on"] and c["clamps_vddl_off"]
    assert c["en0_dc_y_a0"] > 0.99 * vh and c["en0_dc_y_a1"] > 0.99 * vh
    assert not c["clamp_forced_dc"]


@pytest.mark.parametrize("name", ["cclc_iso_x1", "tgblc_iso_x1"])
def test_extracted_layout_with_swapped_pins_fails_the_truth_check(tmp_path, kit, name):
    """The case the asymmetric function is for: synthesise, extract (Magic), check the truth table; then swap the
    A and EN pin labels in the GDS (a layout whose pins are swapped) and the same check must fail."""
    from tide_step.charz import sim
    from tide_step.layout import synth
    r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
    sub = parse_cdl(ROOT / f"cells/{name}.cir")[name]
    c = synth.synth_cell(sub, r, t, geo, tmp_path, png=False)
    good = sim.extract(c.gds, name, tmp_path / "x")
    assert truth.failures(benches.truth_steps(name, spice=good)) == []
    bad_gds, _ = faults.apply("swap_a_en", c.gds, c.cdl, tmp_path / "swapped")
    bad = sim.extract(bad_gds, name, tmp_path / "xs")
    assert len(truth.failures(benches.truth_steps(name, spice=bad))) == 6
