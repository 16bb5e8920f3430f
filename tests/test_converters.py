"""Level-up converters: real ngspice runs with the kit's models (typ corner), plus the CDL conventions.
About 40 s of simulation in total; the benches are tide_step.converters.bench / clamp_bench."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tide_step import converters as cv
from tide_step.netlist import MODELS, parse_cdl

ROOT = Path(__file__).resolve().parents[1]
RAILS = {"VSS", "VDDL", "VDDH"}


@pytest.mark.parametrize("name", cv.cell_names())
def test_cell_file_follows_conventions(name):
    path = ROOT / "cells" / f"{name}.cir"
    assert path.read_text() == cv.cdl(name.split("_")[0], int(name[-1]), "_iso_" in name), \
        "cells/*.cir out of date: python -m tide_step.converters --write-cells"
    assert path.read_text().startswith("*")
    subs = parse_cdl(path)
    assert list(subs) == [name]
    sub = subs[name]
    iso = "_iso_" in name
    assert sub.pins == (["A", "EN", "Y", "VDDL", "VDDH", "VSS"] if iso else ["A", "Y", "VDDL", "VDDH", "VSS"])
    assert sub.pin_dirs["Y"] == "O" and sub.pin_dirs["VSS"] == "G"
    assert not sub.instances and len(sub.devices) <= 14
    for d in sub.devices:
        dom, pol = MODELS[d.model]
        assert d.b == ("VSS" if pol == "n" else "VDDL" if dom == "lv" else "VDDH"), d
        assert d.g not in RAILS, f"{d.name}: gate tied to a rail"
        assert d.l >= (0.13 if dom == "lv" else 0.45 if pol == "n" else 0.40), d
        assert d.w >= 0.30, d


def _bench_file(name, **kw):
    sp = cv.spice_of_cell(name)
    return cv.bench(sp, name, "typ", 4 * int(name[-1]) * cv.CIN_HV_X1, iso="_iso_" in name,
                    has_vx=not name.startswith("cclc"), **kw)


def test_every_x1_converts_at_typ():
    names = [n for n in cv.cell_names() if n.endswith("_x1")]
    with ThreadPoolExecutor(2) as ex:
        res = dict(zip(names, ex.map(_bench_file, names)))
    for n, r in res.items():
        assert r["converts"], (n, r)
        assert r["tplh"] < 1.5e-9 and r["tphl"] < 1.5e-9, (n, r["tplh"], r["tphl"])
        assert r["yhi"] > 0.99 * r["vddh"] and r["ylo"] < 0.01 * r["vddh"], n
        if n.startswith("cclc"):
            assert r["ih_hi"] < 1e-9 and r["ih_lo"] < 1e-9, n          # no static path
        else:
            assert 1e-6 < r["ih_hi"] < 2e-5, (n, r["ih_hi"])            # the ratioed front: documented uA
            assert r["ih_lo"] < 1e-9, n
            assert 2.0 < r["vx_hi"] < r["vddh"], n                       # VX stays far above VDDL


def test_broken_cclc_fails_the_check(tmp_path):
    """MN2's gate on A instead of AN: both latch pull-downs switch together; the check must say no."""
    text = cv.cdl("cclc", 1, name="cclc_bad").replace("MN2 C AN VSS", "MN2 C A VSS")
    assert "MN2 C A VSS" in text
    sp = cv.spice_of_cdl_text(text, "cclc_bad")
    r = cv.bench(sp, "cclc_bad", "typ", 4 * cv.CIN_HV_X1)
    assert not r["converts"]
    # and the unbroken one converts on the same bench (the check is not merely strict)
    good = cv.bench(cv.spice_of_cdl_text(cv.cdl("cclc", 1, name="cclc_ok"), "cclc_ok"), "cclc_ok", "typ",
                    4 * cv.CIN_HV_X1)
    assert good["converts"]


def test_tgblc_iso_clamps_zero_even_with_vddl_off():
    name = "tgblc_iso_x1"
    c = cv.clamp_bench(cv.spice_of_cell(name), name, "typ", 4 * cv.CIN_HV_X1, cv.UNCLAMPED["tg"])
    vh = c["vddh"]
    assert c["en1_y"] > 0.9 * vh                     # enabled, A=1: Y=1 before the clamp
    assert c["clamps_vddl_on"] and c["en0_ymax"] < 0.05 * vh
    assert c["clamps_vddl_off"] and c["clamp_forced_dc"]
    assert all(c[f"{t}_dc_y"] < 0.01 * vh for t in ("a0", "amid", "a1"))


def test_cclc_iso_clamp_is_latched_not_forced():
    """The documented CCLC isolation behaviour: EN=0 clamps Y=0 with VDDL on and keeps it after VDDL goes off;
    from the unclamped state with VDDL off it does not clamp (the report says so)."""
    name = "cclc_iso_x1"
    c = cv.clamp_bench(cv.spice_of_cell(name), name, "typ", 4 * cv.CIN_HV_X1, cv.UNCLAMPED["cclc"])
    assert c["clamps_vddl_on"] and c["clamps_vddl_off"]
    assert not c["clamp_forced_dc"]
