"""Rule table: extracted from the real kit deck, checked back against the deck files themselves."""
import json
import re
import shutil
import subprocess

import pytest
from pathlib import Path

from conftest import TIDE_STEP, case_text, case_yaml, edited
from tide_step import rules
from tide_step.errors import UserError

LAYERS = {"Activ", "GatPoly", "Cont", "nSD", "pSD", "Metal1", "Via1", "Metal2", "NWell", "ThickGateOx"}
EXTRA_ONLY = ["TGO.a", "TGO.b", "TGO.c", "TGO.d", "TGO.e", "Gat.a3", "Gat.a4", "Gat.b1",
              "NW.c1", "NW.d1", "NW.e1", "pSD.i1", "pSD.j1"]
SAMPLE = ["Gat.a3", "TGO.a", "NW.b1", "Cnt.c", "M1.b", "V1.a"]
NUM = r"\d+(?:\.\d+)?"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def table(kit):
    return rules.extract(kit)


def run(*args):
    return subprocess.run([str(TIDE_STEP), *map(str, args)], capture_output=True, text=True, timeout=300)


def line_of(path, n):
    return path.read_text(encoding="utf-8").splitlines()[n - 1]


def test_extract_real_kit(table):
    ours = [r for r in table.rules.values() if LAYERS & set(r.layers)]
    assert len(ours) >= 90
    for r in table.rules.values():
        assert r.name and r.source and r.line > 0, r
        assert r.deck in ("main", "extra", "main+extra")
    for name in EXTRA_ONLY + ["TGO.f"] + SAMPLE:
        assert name in table
    assert {table[n].deck for n in EXTRA_ONLY} == {"extra"}
    assert "ThickGateOx" in table["TGO.a"].layers and "inside ThickGateOx" in table["pSD.i1"].condition
    assert "different net" in table["NW.b1"].condition
    with pytest.raises(UserError, match="rule 'No.such' missing from"):
        table.value("No.such")


@pytest.mark.parametrize("name", SAMPLE)
def test_sample_matches_deck_files(kit, name):
    """The COMMITTED table's value against the deck files read here independently of tide_step.rules: for the
    extra deck, the number in the rule's output message at the recorded line; for the main deck, the JSON
    value of the key spelt from the rule name (M1.b -> M1_b), which the recorded deck line must read."""
    r = rules.load(ROOT / "rules/sg13g2.yaml")[name]
    src = line_of(kit / r.source, r.line)
    assert name in src
    if r.deck == "extra":
        m = re.search(rf"output\(\s*\"{re.escape(name)}\".*=\s*({NUM})\s*\"\)", src)
        assert m, src
        assert float(m.group(1)) == r.value
    else:
        key = name.replace(".", "_")
        jpath = kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
        with open(jpath, encoding="utf-8") as f:
            assert json.load(f)["drc_rules"][key] == r.value
        assert f"drc_rules['{key}']" in line_of(kit / r.source, r.extra["read_line"])


@pytest.mark.parametrize("name, value", [("Gat.a3", 0.45), ("Gat.a4", 0.40), ("Gat.a", 0.13), ("NW.b1", 1.8)])
def test_thick_oxide_gate_lengths_as_the_kit_notes_measured(name, value):
    """Anchors written by hand from the kit (SG13G2 kit notes, "Rule values: where they live": 3.3 V gate length
    0.45 NMOS / 0.40 PMOS, NW.b1 1.8 um): a table that drifted from the kit fails here even if extract and check agreed with each other."""
    assert rules.load(ROOT / "rules/sg13g2.yaml").value(name) == value


def test_write_load_round_trip_deterministic(table, tmp_path):
    a, b, c = tmp_path / "a.yaml", tmp_path / "b.yaml", tmp_path / "c.yaml"
    rules.write(table, a)
    rules.write(table, b)
    assert a.read_bytes() == b.read_bytes()
    back = rules.load(a)
    assert dict(back.rules) == dict(table.rules)
    rules.write(back, c)
    assert c.read_bytes() == a.read_bytes()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a.yaml", "b.yaml", "c.yaml"]  # no temp files left


def test_check_passes_then_catches_planted_fault(table, kit, tmp_path):
    good = tmp_path / "good.yaml"
    rules.write(table, good)
    ok = run("rules", "check", good, kit)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    deck_value = table.value("M1.b")
    loose = deck_value / 2
    text = edited("rules/m1b_loosened.yaml", good.read_text(encoding="utf-8"))
    bad = tmp_path / "bad.yaml"
    bad.write_text(text, encoding="utf-8")
    assert rules.load(bad).value("M1.b") == loose
    res = run("rules", "check", bad, kit)
    assert res.returncode == 1
    msg = [ln for ln in res.stdout.splitlines() if ln.startswith("M1.b:")]
    assert len(msg) == 1 and f"{loose:g}" in msg[0] and f"{deck_value:g}" in msg[0]
    assert len(res.stdout.strip().splitlines()) == 1  # nothing else differs


def test_missing_kit_path(tmp_path):
    out, kit = tmp_path / "out.yaml", tmp_path / "no-kit"
    res = run("rules", "extract", kit, "-o", out)
    assert res.returncode == 2 and str(kit) in res.stderr and not out.exists()


def test_json_lacks_key_the_deck_reads(kit, tmp_path):
    plan = case_yaml("rules/kit_copy_m1b_key_missing.yaml")
    key = plan["delete_key"]
    copy = tmp_path / "kit"
    drc = "libs.tech/klayout/tech/drc"
    shutil.copytree(kit / drc, copy / drc, ignore=shutil.ignore_patterns("images", "docs"))
    shutil.copy(kit / "libs.tech/klayout/tech/sg13g2.lyp", copy / "libs.tech/klayout/tech/sg13g2.lyp")
    jpath = copy / drc / plan["json"]
    data = json.loads(jpath.read_text(encoding="utf-8"))
    del data["drc_rules"][key]
    jpath.write_text(json.dumps(data, indent=4), encoding="utf-8")
    deck = copy / drc / plan["read_by"]
    n = next(i for i, ln in enumerate(deck.read_text(encoding="utf-8").splitlines(), 1) if f"drc_rules['{key}']" in ln)
    out = tmp_path / "out.yaml"
    res = run("rules", "extract", copy, "-o", out)
    assert res.returncode == 2
    assert key in res.stderr and f"{deck.name}:{n}" in res.stderr
    assert not out.exists()
    # a moved deck file is named as well
    moved = copy / drc / plan["moved_deck"]
    moved.rename(copy / "moved.drc")
    data["drc_rules"][key] = plan["restored_value"]
    jpath.write_text(json.dumps(data), encoding="utf-8")
    res = run("rules", "extract", copy, "-o", out)
    assert res.returncode == 2 and moved.name in res.stderr and not out.exists()


def test_unwritable_output_and_malformed_table(kit, tmp_path):
    blocker = tmp_path / "file.txt"
    blocker.write_text("x")
    out = blocker / "out.yaml"  # parent is a file: cannot be written
    res = run("rules", "extract", kit, "-o", out)
    assert res.returncode == 2 and str(out) in res.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["file.txt"]
    broken = tmp_path / "broken.yaml"
    broken.write_text(case_text("rules/malformed_table.yaml"))
    res = run("rules", "check", broken, kit)
    assert res.returncode == 2 and str(broken) in res.stderr


def both(a, b):
    """The two orders of a pair."""
    return [(a, b), (b, a)]


# ---------------------------------------------------------------- the stricter of the main and the extra deck
def _rule(name, value, desc, deck, extra):
    return rules.Rule(name, value, "um", "space", ("Metal1",), "", desc, f"{deck}.drc", 10, deck, extra)


def _main(name, value, desc):
    return _rule(name, value, desc, "main", {"json_key": name.replace(".", "_"), "json_line": 3, "read_line": 9,
                                             "checked": {"main": "json"}})


def _ext(name, value, desc):
    return _rule(name, value, desc, "extra", {"message_value": value, "message_line": 20,
                                              "checked": {"extra": "message"}})


@pytest.mark.parametrize("desc, upper", [("Min. Metal1 space or notch", False), ("Max. LBE width", True),
                                         ("Maximum Metal1 width", True), ("Metal1 maximum width", True),
                                         ("Min. and max. Via1 width", False), ("EdgeSeal-Cont ring width", None),
                                         ("Min. space to a maximal area", False)])
def test_rule_sense_from_its_description(desc, upper):
    assert rules.upper_bound(desc) is upper


@pytest.mark.parametrize("desc, lo, hi, keep", [
    ("Min. Metal1 space or notch", 0.17, 0.19, 0.19),      # a minimum: the larger is stricter
    ("EdgeSeal-Cont ring width", 0.17, 0.19, 0.19),        # no bound word: a minimum
    ("Max. LBE width", 1499.0, 1501.0, 1499.0),            # a maximum: the smaller is stricter
    ("Metal1 maximum width", 1499.0, 1501.0, 1499.0)])
def test_stricter_of_two_rule_values_both_orders(desc, lo, hi, keep):
    for a, b in both(lo, hi):
        assert rules.stricter(a, b, desc) == keep


def test_stricter_sense_falls_back_to_the_extra_deck_description():
    for a, b in both(4.0, 6.0):
        assert rules.stricter(a, b, "GatPoly:filler width", "Max. GatPoly:filler width") == 4.0
        assert rules.stricter(a, b, "GatPoly:filler width", "Min. GatPoly:filler width") == 6.0
        assert rules.stricter(a, b, "Min. GatPoly:filler width", "Max. GatPoly:filler width") == 6.0   # main first


@pytest.mark.parametrize("name, desc, main, extra, keep", [
    ("M1.b", "Min. Metal1 space or notch", 0.18, 0.19, 0.19),   # minimum, the extra deck stricter
    ("M1.b", "Min. Metal1 space or notch", 0.18, 0.17, 0.18),   # minimum, the main deck stricter
    ("LBE.b", "Max. LBE width", 1500.0, 1499.0, 1499.0),        # maximum, the extra deck stricter
    ("LBE.b", "Max. LBE width", 1500.0, 1501.0, 1500.0)])       # maximum, the main deck stricter
def test_merge_keeps_the_stricter_deck(name, desc, main, extra, keep):
    r = rules._merge(_main(name, main, desc), _ext(name, extra, desc), {}, {})
    assert r.value == keep and r.deck == "main+extra"
    assert r.extra["json_value"] == main and r.extra["message_value"] == extra
    assert sorted(r.extra["conflicts"]) == sorted([f"message {extra:g}", f"json {main:g}"])


def _kit_with_planted_rules(kit: Path, dst: Path, m1b: float, lbeb: float) -> Path:
    """A copy of the kit's DRC decks whose extra deck also checks M1.b (a minimum, main deck 0.18) and LBE.b (a
    maximum, main deck 1500) with the numbers given."""
    drc = "libs.tech/klayout/tech/drc"
    shutil.copytree(kit / drc, dst / drc, ignore=shutil.ignore_patterns("images", "docs"))
    shutil.copy(kit / "libs.tech/klayout/tech/sg13g2.lyp", dst / "libs.tech/klayout/tech/sg13g2.lyp")
    deck = dst / drc / "rule_decks/sg13g2_maximal.drc"
    deck.write_text(deck.read_text(encoding="utf-8") + case_text("rules/extra_deck_m1b_lbeb.drc", m1b=f"{m1b:g}",
                                                                  lbeb=f"{lbeb:g}"), encoding="utf-8")
    return dst


@pytest.mark.parametrize("m1b, lbeb, want_m1b, want_lbeb", [(0.19, 1499, 0.19, 1499.0),   # extra deck stricter
                                                             (0.17, 1501, 0.18, 1500.0)])  # main deck stricter
def test_extract_keeps_the_stricter_deck_on_a_planted_kit(kit, tmp_path, m1b, lbeb, want_m1b, want_lbeb):
    base = rules.extract(kit)
    assert (base["M1.b"].value, base["M1.b"].deck, base["LBE.b"].value, base["LBE.b"].deck) == \
        (0.18, "main", 1500.0, "main")
    copy_ = _kit_with_planted_rules(kit, tmp_path / "kit", m1b, lbeb)
    out = tmp_path / "rules.yaml"
    p = subprocess.run([str(TIDE_STEP), "rules", "extract", copy_, "-o", out], capture_output=True, text=True,
                       timeout=300)
    assert p.returncode == 0, p.stderr
    t = rules.load(out)
    assert (t["M1.b"].value, t["LBE.b"].value) == (want_m1b, want_lbeb)
    assert t["M1.b"].deck == t["LBE.b"].deck == "main+extra"
    assert "main+extra 2;" in p.stdout
    assert sorted(t["M1.b"].extra["conflicts"]) == sorted(["json 0.18", f"message {m1b:g}"])
