"""The list of figures not yet met: met figures leave it, unmet/unbuilt/unmeasured ones stay, the committed
list is what the targets and the committed reports give, and the release gate refuses while it has rows.
Inputs: tests/cases/figures (a study report, one targets entry, a sentence-read figure)."""
import json
import subprocess
import sys
from pathlib import Path

import yaml

from conftest import case_text, case_yaml

from tide_step import figures

ROOT = Path(__file__).resolve().parents[1]


def _root(tmp_path):
    (tmp_path / "reports").mkdir()
    (tmp_path / "cells").mkdir()
    for c in ("a_x1", "b_x1"):
        (tmp_path / f"cells/{c}.cir").write_text("* x\n")
    (tmp_path / "reports/study.md").write_text(case_text("figures/study.md"))
    return tmp_path


def _entry(**kw):
    e = case_yaml("figures/target_entry.yaml")
    e.update(kw)
    return e


def test_met_unmet_unbuilt_and_unmeasured(tmp_path):
    root = _root(tmp_path)
    rs = figures.rows([_entry(cells=["a_x1", "b_x1", "c_x1"])], root)
    assert [(r.met, r.measured) for r in rs] == [(True, "0.79 V"), (False, "0.95 V"), (False, "not built")]
    slow = figures.rows([_entry(cells=["a_x1"], measure={**_entry()["measure"], "section": "## slow"},
                                limit={"op": "<=", "value": 0.85})], root)
    assert not slow[0].met and slow[0].measured == "0.90 V"          # the slow table, not the typ one
    none = figures.rows([_entry(measure=None, cells=["a_x1"], report="reports/later.md")], root)[0]
    assert not none.met and none.measured == "not measured" and none.where.startswith("reports/later.md")
    gone = figures.rows([_entry(cells=["a_x1"], measure={**_entry()["measure"], "file": "reports/none.md"})], root)[0]
    assert not gone.met and "not written" in gone.measured


def test_limit_against_a_reference_measurement(tmp_path):
    root = _root(tmp_path)
    ref = {"file": "reports/study.md", "section": "## typ", "row": {"cell": "ref", "netlist": "extracted"},
           "column": "tPLH ps"}
    e = _entry(cells=["a_x1", "b_x1"], measure={**ref, "row": {"cell": "{cell}", "netlist": "extracted"}},
               limit={"op": "<=", "scale": 0.9, "ref": ref})
    a, b = figures.rows([e], root)
    assert a.met and not b.met and "limit 540" in b.measured          # 500 <= 0.9 x 600 < 700
    missing = {**ref, "row": {"cell": "nosuch", "netlist": "extracted"}}
    r = figures.rows([_entry(cells=["a_x1"], limit={"op": "<=", "ref": missing})], root)[0]
    assert not r.met and "reference not measured" in r.measured


def test_cli_writes_the_list_and_release_gate(tmp_path):
    root = _root(tmp_path)
    t = root / "reports/targets.yaml"
    out = root / "reports/open_figures.md"
    run = lambda *a: subprocess.run([sys.executable, "-m", "tide_step.figures", "--targets", t, "-o", out,  # noqa: E731
                                     "--root", root, *a], capture_output=True, text=True, cwd=ROOT)
    t.write_text(yaml.safe_dump([_entry(cells=["a_x1"])]))
    p = run("--check")
    assert p.returncode == 0, p.stderr
    assert "None: every figure" in out.read_text()
    t.write_text(yaml.safe_dump([_entry(cells=["a_x1", "b_x1"])]))
    p = run("--check")
    assert p.returncode == 1 and "release refused: 1 figures" in p.stderr
    text = out.read_text()
    assert "| #1 | b_x1 lowest VDDL typ | <= 0.80 V | 0.95 V | reports/study.md (`make study`) |" in text
    assert "a_x1" not in text.split("| issue |")[1]
    t.write_text(case_text("figures/targets_unparsable.yaml"))
    p = run()
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and "targets.yaml" in p.stderr


def test_committed_list_is_current():
    """reports/open_figures.md is exactly what the committed targets and reports give (make figures re-run)."""
    rs = figures.rows(figures.load_targets(ROOT / "reports/targets.yaml"), ROOT)
    assert figures.render(rs, "reports/targets.yaml") == (ROOT / "reports/open_figures.md").read_text()
    for e in figures.load_targets(ROOT / "reports/targets.yaml"):
        assert {"issue", "what", "target", "command"} <= set(e), e
    listed = (ROOT / "reports/open_figures.md").read_text()
    assert all((f"| {r.what} |" in listed) != r.met for r in rs)   # every unmet figure listed, no met one


def test_sentence_ratio_measure(tmp_path):
    """A figure read from a sentence (synth wall time against the DRC run time under the sign-off table)."""
    root = _root(tmp_path)
    c = case_yaml("figures/sentence_ratio.yaml")
    e = c["entry"]
    (root / "reports/signoff.md").write_text(c["met"])
    r = figures.rows([e], root)[0]
    assert r.met and r.measured == "22.3 / 58.5 = 0.38"
    (root / "reports/signoff.md").write_text(c["unmet"])
    assert not figures.rows([e], root)[0].met
    (root / "reports/signoff.md").write_text(c["absent"])
    r = figures.rows([e], root)[0]
    assert not r.met and r.measured.startswith("not measured")


def test_worst_of_corners_decides_the_figure_in_both_orders(tmp_path):
    """A figure of reports/targets.yaml that is the worst over the corners (power sequencing: `worst` of
    tide_step.studies.sequencing, as the study writes it): one corner just past the limit keeps the figure open
    whichever corner it is, just inside at every corner it is met; the measured value shown is the worse one."""
    from tide_step.studies import sequencing as S
    root = _root(tmp_path)
    e = {"issue": 1, "what": "{cell} rail distance, worst of corners", "target": "<= 0.10", "cells": ["a_x1"],
         "measure": {"json": "reports/power_sequencing.json", "path": ["cells", "{cell}", "worst", "rail"]},
         "limit": {"op": "<=", "value": 0.10}, "command": "make sequencing"}
    for fine, other, met in ((0.05, 0.11, False), (0.05, 0.09, True)):
        for a, b in ((fine, other), (other, fine)):
            per = {"typ": {"i_half": 1e-10, "rail": a}, "slow": {"i_half": 2e-10, "rail": b}}
            doc = {"cells": {"a_x1": {"worst": S.worst(per)}}}
            (root / "reports/power_sequencing.json").write_text(json.dumps(doc))
            r = figures.rows([e], root)[0]
            assert r.met is met and r.measured == str(other), (a, b, r)
