"""A small real Monte Carlo: mismatch spreads the results, the same seed repeats them, extraction is used."""
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import case_text

from tide_step.charz import mc
from tide_step.errors import UserError
from tide_step.layout import synth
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


def _mc(*args, cwd=ROOT):
    return subprocess.run([str(ROOT / ".venv/bin/tide-step"), "mc", *map(str, args)], capture_output=True, text=True,
                          cwd=cwd)


def test_mc_on_a_fresh_checkout_synthesises_and_repeats_exactly(tmp_path, kit):
    """`tide-step mc CELL` with no layout yet: it synthesises build/cells/CELL.gds (default rules and template),
    extracts it and simulates. A second run with the same seed on a FRESH Magic extraction (Magic orders the
    capacitors differently from run to run) gives the very same numbers, sample by sample."""
    build = tmp_path / "build"
    p = _mc("spblc_x1", "--samples", 6, "--corner", "typ", "--seed", 3, "--build", build)
    assert p.returncode == 0, p.stderr
    assert "synthesising spblc_x1" in p.stderr and (build / "cells/spblc_x1.gds").is_file()
    js = json.loads(next((build / "mc").glob("spblc_x1_typ_extracted_*.json")).read_text())
    assert js["netlist"] == "extracted" and js["samples"] == 6
    vx = js["stats"]["vx"]
    assert 0.3 * 3.3 < vx["mean"] < 3.3, "VX with A high sits below VDDH (read from the labelled node)"
    assert (build / "mc/extract/spblc_x1/spblc_x1.spice").exists()
    assert not list((build / "mc").glob("*.part"))
    csv = next((build / "mc").glob("spblc_x1_typ_extracted_*.csv"))
    first = csv.read_text()
    shutil.rmtree(build / "mc")               # fresh extraction, fresh results
    p = _mc("spblc_x1", "--samples", 6, "--corner", "typ", "--seed", 3, "--build", build)
    assert p.returncode == 0, p.stderr
    assert "synthesising" not in p.stderr, "the layout is newer than its netlist: no re-synthesis"
    assert csv.read_text() == first
    # a netlist newer than its layout is synthesised again
    cdl = tmp_path / "cells/spblc_x1.cir"
    cdl.parent.mkdir()
    shutil.copy(ROOT / "cells/spblc_x1.cir", cdl)
    p = _mc("spblc_x1", "--samples", 2, "--corner", "typ", "--cells", cdl.parent, "--build", build)
    assert p.returncode == 0 and "older than" in p.stderr, p.stderr


def test_canonical_extraction_ignores_capacitor_order():
    """The same extracted netlist (tests/cases/mc/extracted_caps.spice) with its C cards shuffled and renumbered,
    and one cap split in two parallel halves, canonicalises to the same text; a changed value does not."""
    import random
    from tide_step.signoff import check
    lines = case_text("mc/extracted_caps.spice").splitlines(keepends=True)
    head = "".join(ln for ln in lines if not ln.startswith(("C", ".ends")))
    caps = [tuple(ln.split()[1:4]) for ln in lines if ln.startswith("C")]
    assert len(caps) == 4 and lines[-1] == ".ends\n"

    def text(cs):
        return head + "".join(f"C{i} {a} {b} {v}\n" for i, (a, b, v) in enumerate(cs)) + ".ends\n"
    ref = check.canonical_spice(text(caps))
    shuffled = caps[:]
    random.Random(1).shuffle(shuffled)
    split = shuffled + [("Y", "A", "0.1f")]
    split = [c if c[:2] not in (("A", "Y"),) else ("A", "Y", "0.74612f") for c in split]
    assert check.canonical_spice(text(shuffled)) == ref
    assert check.canonical_spice(text(split)) == ref
    assert "C0 A VSS 1.57395f" in ref and ref.count("\nC") == 3
    assert check.canonical_spice(text(caps[:-1] + [("VSS", "A", "0.6f")])) != ref


def test_bad_mc_input_is_one_line_and_writes_nothing(tmp_path):
    other = tmp_path / "cells/mycell.cir"
    other.parent.mkdir()
    other.write_text((ROOT / "cells/spblc_x1.cir").read_text())
    cases = [("spblc_x1", "--samples", 0), ("spblc_x1", "--samples", -3), ("spblc_x1", "--vddl", -1),
             ("spblc_x1", "--vddl", 0), ("spblc_x1", "--yield", 1.5), ("spblc_x1", "--load", 0),
             ("spblc_x1", "-j", 0), ("mycell", "--cells", other.parent), ("nosuch_x1",),
             ("spblc_x1", "--corner", "hot")]
    for args in cases:
        p = _mc(*args, "--build", tmp_path / "build")
        assert p.returncode == 2, (args, p.stderr)
        assert len(p.stderr.strip().splitlines()) == 1 and "Traceback" not in p.stderr, (args, p.stderr)
        assert not (tmp_path / "build").exists(), args
    p = _mc("mycell", "--cells", other.parent, "--build", tmp_path / "build")
    assert "mycell.cir" in p.stderr and "spblc_x1" in p.stderr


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


def test_static_current_is_the_dc_point_of_each_sample(kit):
    """Static current is each sample's DC operating point (its own mismatch draw), not the transient's tail:
    cmlc_x1's floating mirror gates still settle 8 ns after an edge (nA in the window) while its DC current
    is pA; the TG-family tgblc_x1 leaks microamps through its pass gate with A high in DC as well. Every
    sample's two DC points hold Y at opposite rails."""
    cm = _point("cmlc_x1", 5, n=4)
    s = mc.summary(cm)
    st = s["stats"]
    assert s["dc_state_ok"] == 4
    for k in ("ih_high", "ih_low", "il_high", "il_low"):
        assert st[k]["n"] == 4 and abs(st[k]["mean"]) < 0.1e-9, (k, st[k])
    assert abs(st["ihw_low"]["mean"]) > 1e-9, "the window 8 ns after A falls still carries the settling tail"
    tg = mc.summary(_point("tgblc_x1", 5, n=4))
    assert tg["dc_state_ok"] == 4
    assert tg["stats"]["ih_high"]["mean"] > 1e-6 and tg["stats"]["ih_low"]["mean"] < 1e-9


def test_study_fingerprint_sees_the_deck_and_the_settings(kit, monkeypatch):
    """--reuse takes an earlier point only when its fingerprint matches: the same job gives the same one; another
    cell, sample count, corner or search setting gives another."""
    from tide_step.studies import study
    monkeypatch.chdir(ROOT)
    f = lambda job, n=20, sn=20, t=0.99: study.fingerprint(job, n, sn, t, 1, ROOT / "build")  # noqa: E731
    a = f(("cclc_x1", "typ", "schematic"))
    assert a == f(("cclc_x1", "typ", "schematic"))
    others = {f(("spblc_x1", "typ", "schematic")), f(("cclc_x1", "slow", "schematic")),
              f(("cclc_x1", "typ", "schematic"), n=21), f(("cclc_x1", "typ", "schematic"), sn=30),
              f(("cclc_x1", "typ", "schematic"), t=0.9), f(("dnlc_x1", "typ", "schematic"))}
    assert a not in others and len(others) == 6


def test_study_reuses_only_identical_points(tmp_path, kit, monkeypatch):
    """A second run with --reuse takes over the points of the first (same fingerprint) and simulates none;
    with another sample count nothing is taken. A finished run leaves no partial checkpoint behind."""
    from tide_step.studies import study
    monkeypatch.chdir(ROOT)
    b, rep = tmp_path / "build", tmp_path / "r.md"
    args = ["--cells", "cclc_x1", "--samples", "3", "--search-samples", "3", "--corners", "typ", "--build", str(b),
            "--report", str(rep), "--json", str(tmp_path / "r.json"), "-j", "2"]
    assert study.main(args) == 0
    assert not (b / "mc/study.partial.json").exists()
    first = json.loads((b / "mc/study.json").read_text())
    assert all(r["fingerprint"] for r in first)
    shutil.copy(b / "mc/study.json", tmp_path / "old.json")
    assert study.main(args + ["--reuse", str(tmp_path / "old.json")]) == 0
    assert "2 of 2 points were taken" in rep.read_text()
    assert json.loads((b / "mc/study.json").read_text()) == first
    args[3] = "4"
    assert study.main(args + ["--reuse", str(tmp_path / "old.json")]) == 0
    assert "points were taken" not in rep.read_text()
