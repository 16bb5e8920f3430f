"""A small real Monte Carlo: mismatch spreads the results, the same seed repeats them, extraction is used."""
import json
import subprocess
from pathlib import Path

import pytest

from tide_step import mc, synth
from tide_step.errors import UserError
from tide_step.netlist import parse_cdl

ROOT = Path(__file__).resolve().parents[1]


def _point(cell, seed, n=20):
    text, info = mc.load_cell(cell, ROOT / "cells", ROOT / "build", extracted=False)
    return mc.run_point(mc.Point(cell, "typ", 1.2, 3.3, n, seed, "schematic"), text, info, mc.default_load(info))


def test_mismatch_spreads_and_seed_repeats(kit):
    a, b, c = _point("cclc_x1", 7), _point("cclc_x1", 7), _point("cclc_x1", 8)
    ta = [r["tplh"] for r in a.rows]
    assert len(set(ta)) == len(ta), "every sample draws its own mismatch"
    s = mc.summary(a)["stats"]["tplh"]
    assert s["sigma"] > 0.005 * s["mean"]
    assert [r["tplh"] for r in b.rows] == ta, "same seed, same samples"
    assert [r["tplh"] for r in c.rows] != ta, "another seed, other samples"
    assert mc.summary(a)["converts"] == 20


def test_extracted_spblc_reads_vx_and_writes_results(tmp_path, kit):
    build = tmp_path / "build"
    r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
    sub = parse_cdl(ROOT / "cells/spblc_x1.cir")["spblc_x1"]
    synth.synth_cell(sub, r, t, geo, build / "cells", png=False)
    p = subprocess.run([str(ROOT / ".venv/bin/tide-step"), "mc", "spblc_x1", "--samples", "6", "--corner", "typ",
                        "--cells", str(ROOT / "cells"), "--build", str(build)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    js = json.loads(next((build / "mc").glob("spblc_x1_typ_extracted_*.json")).read_text())
    assert js["netlist"] == "extracted" and js["samples"] == 6
    vx = js["stats"]["vx"]
    assert 0.3 * 3.3 < vx["mean"] < 3.3, "VX with A high sits below VDDH (read from the labelled node)"
    assert (build / "mc/extract/spblc_x1/spblc_x1.spice").exists()
    assert not list((build / "mc").glob("*.part"))


def test_clopper_pearson_bounds():
    lo, hi = mc.clopper_pearson(198, 200)
    assert 0.96 < lo < 0.99 < hi <= 1.0
    assert mc.clopper_pearson(0, 20)[0] == 0.0 and mc.clopper_pearson(20, 20)[1] == 1.0


def test_unknown_cell_is_a_clear_error(tmp_path):
    p = subprocess.run([str(ROOT / ".venv/bin/tide-step"), "mc", "nosuch_x1", "--samples", "2",
                        "--cells", str(ROOT / "cells"), "--build", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 2 and "nosuch_x1" in p.stderr


def test_search_step_stops_once_it_cannot_pass(kit):
    """At 0.3 V nothing converts: a step allowed 2 failures ends after the third, marked so; a search with
    early-stopped steps still ends on a step where every sample converts, within 10 mV of one that failed."""
    text, info = mc.load_cell("spblc_x1", ROOT / "cells", ROOT / "build", extracted=False)
    pt = mc.run_point(mc.Point("spblc_x1", "typ", 0.3, 3.3, 20, 1, "schematic"), text, info,
                      mc.default_load(info), max_failures=2)
    assert pt.stopped_early and len(pt.rows) == 3 and not any(pt.converted)
    low, trail = mc.vddl_search(text, info, "typ", 8, 1, 0.99, "schematic", mc.default_load(info), False)
    assert low is not None and 0.6 < low < 1.2
    # every step at or above the answer simulated all samples and passed; the step just below failed
    assert all(s["converts"] == 8 for s in trail if s["vddl"] >= low)
    below = [s for s in trail if s["vddl"] < low]
    assert below and max(below, key=lambda s: s["vddl"])["converts"] < 8
    assert low - max(s["vddl"] for s in below) <= 0.01 + 1e-9


def test_process_variation_widens_the_spread_and_is_typ_only(kit):
    """--process adds the kit's global (mos_tt_stat) draws to mismatch: tPHL spreads clearly more than with
    mismatch alone for the same seed; a corner without a *_stat section is a clear error."""
    import statistics
    text, info = mc.load_cell("spblc_x1", ROOT / "cells", ROOT / "build", extracted=False)
    ld = mc.default_load(info)
    sig = {}
    for proc in (False, True):
        pt = mc.run_point(mc.Point("spblc_x1", "typ", 1.2, 3.3, 20, 1, "schematic", proc), text, info, ld)
        assert all(pt.converted)
        sig[proc] = statistics.stdev(r["tphl"] for r in pt.rows)
    assert sig[True] > 1.5 * sig[False], sig
    with pytest.raises(UserError, match="mos_ss_stat"):
        mc.deck(text, info, "slow", 1.08, 3.0, 2, 1, ld, process=True)
