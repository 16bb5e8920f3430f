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
    """Anchors written by hand from the kit (kit-notes: 3.3 V gate length 0.45 NMOS / 0.40 PMOS, NW.b1 1.8 um):
    a table that drifted from the kit fails here even if extract and check agreed with each other."""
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
