"""Power sequencing (tide_step.charz.seq, tide_step.studies.sequencing): the benches agree with an independent deck,
planted faults fail the targets just past their limits and pass just inside, the committed report is what the
benches measure now, and the views state what the benches measured."""
import copy
import json
import re
import subprocess
from pathlib import Path

import pytest
import yaml

from conftest import case_text, case_yaml, fill

from tide_step import figures
from tide_step.charz import benches, kitref, seq, sim
from tide_step.studies import sequencing as S

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports/power_sequencing.json"


def _levelup_schematic() -> str:
    text = sim.subckt_text(benches.KIT_IO_SPI, kitref.LEVELUP)
    return kitref.map_ports(text, kitref.LEVELUP, kitref.PORTS[kitref.LEVELUP])


def test_half_powered_current_agrees_with_an_independent_deck(kit, tmp_path):
    """sg13g2_LevelUp (the kit's schematic), slow, VDDL off after Y = 1: the DC limit of the bench against a plain
    transient of our own (tests/cases/sequencing/levelup_vddl_off_deck.sp: the supply and A go to 0 V, 20 ms later
    the VDDH current). The kit cell's latch node drifts over about a millisecond at 125 C (kit notes: 52 uA)."""
    text = _levelup_schematic()
    d = seq.Dut(kitref.LEVELUP, text, "up")
    r = next(x for x in seq.holds(d, "slow", "VDDL", hold=20e-3) if x["key"] == "VDDLoff/y1/in=0")
    _, _, vl, vh = sim.CORNERS["slow"]
    deck = case_text("sequencing/levelup_vddl_off_deck.sp", models=sim.model_lines('slow'),
                     netlist=sim.subckt_text(benches.KIT_IO_SPI, kitref.LEVELUP), vh=vh, vl=vl)
    own = sim.run(deck)
    assert own["ih"] < -1e-6, "the kit cell leaks with VDDL off (reference figure of the kit notes)"
    assert r["dc_ih"] == pytest.approx(-own["ih"], rel=0.25)
    assert r["ih_end"] == pytest.approx(-own["ih"], rel=0.25)
    assert r["dc_y"] == pytest.approx(own["yend"], abs=0.1)
    # the figure the study reports is this state's current (the largest of the half-powered states)
    assert S.half_current([r])[0] == pytest.approx(max(abs(r["dc_ih"]), abs(r["ih_end"])), rel=1e-9)


def _tgblc_x1(extra: str = "", iso_shell: bool = False) -> tuple[str, str]:
    """tgblc_x1's schematic, with `extra` cards inside; iso_shell: wrapped as an isolation cell whose EN does
    nothing (an isolation cell with its clamp removed)."""
    text = benches.spice_of_cell("tgblc_x1")
    if extra:
        text = text.replace(".ends", extra + "\n.ends")
    if not iso_shell:
        return text, "tgblc_x1"
    return text + case_text("sequencing/noclamp_iso.sp"), "noclamp_iso"


LEAK = case_yaml("sequencing/leak_vddh_to_a.yaml")


@pytest.mark.parametrize("ohm,fails", [(c["ohm"], c["fails"]) for c in LEAK["cases"]])
def test_planted_leak_path_fails_the_half_powered_target_just_past_it(kit, ohm, fails):
    """A leak from VDDH to a node the input side holds (A: driven to 0 V, or floating with its domain off):
    3.3 V / 3.0 GOhm = 1.1 nA must fail the 1 nA target, 3.6 GOhm (0.92 nA) must pass. tgblc_x1 alone leaks fA."""
    text, cell = _tgblc_x1(fill(LEAK["card"], {"ohm": f"{ohm:g}"}))
    d = seq.Dut(cell, text, "up")
    hs = seq.holds(d, "typ", "VDDL")
    i, where = S.half_current(hs)
    assert (i > S.LIMIT_A) == fails, (i, where)
    assert i == pytest.approx(3.3 / ohm, rel=0.05), "the current is the planted resistor's"


def test_planted_clamp_removal_fails_the_clamp_target(kit):
    """An isolation cell whose clamp is removed (EN drives nothing) leaves Y at A's value with VDDL off: the clamp
    figure is ~1 (target <= 0.10), and the class is 'lost'. The same bench on tgblc_x1's holds is the control:
    Y = 0 there, VDDH on, which for a plain cell is a rail, not a fault."""
    text, cell = _tgblc_x1(iso_shell=True)
    d = seq.Dut(cell, text, "up", iso=True)
    hs = seq.holds(d, "typ", "VDDL")
    value, where = S.clamp_figure(hs, [], "typ")
    assert value > 0.9, where
    assert S.clamp_class(hs, "typ") == "lost"
    plain = seq.holds(seq.Dut("tgblc_x1", _tgblc_x1()[0], "up"), "typ", "VDDL")
    assert S.half_current(plain)[0] < S.LIMIT_A


# ---------------------------------------------------------------------------------------------------------------
# The targets: each figure just inside and just past its limit, one at a time (planted report values)
# ---------------------------------------------------------------------------------------------------------------

def _targets29():
    return [e for e in yaml.safe_load((ROOT / "reports/targets.yaml").read_text()) if e.get("issue") == 29]


PLANTED = case_yaml("sequencing/target_values.yaml")
GOOD, BAD = PLANTED["good"], PLANTED["bad"]


@pytest.mark.parametrize("figure", sorted(GOOD))
def test_each_sequencing_target_fails_just_past_its_limit_alone(tmp_path, figure):
    cell = "tgblc_iso_x1"   # an isolation cell of the TG family has every one of the figures
    (tmp_path / "cells").mkdir()
    (tmp_path / f"cells/{cell}.cir").write_text("* planted\n")
    (tmp_path / "reports").mkdir()
    entries = [e for e in _targets29() if cell in e.get("cells", [])]
    measured = {e["measure"]["path"][-1] for e in entries}
    assert measured == set(GOOD), "every figure of an isolation TG cell has a target"
    for values, want in ((GOOD, True), ({**GOOD, figure: BAD[figure]}, False)):
        (tmp_path / "reports/power_sequencing.json").write_text(json.dumps({"cells": {cell: {"worst": values}}}))
        rows = {e["measure"]["path"][-1]: figures.evaluate(e, cell, tmp_path) for e in entries}
        if want:
            assert all(r.met for r in rows.values()), [r.what for r in rows.values() if not r.met]
        else:
            assert [k for k, r in rows.items() if not r.met] == [figure]


def test_verdict_needs_every_figure():
    v = case_yaml("sequencing/verdict_worst.yaml")
    base = v["good"]
    assert S.verdict(base)
    assert set(v["bad"]) == set(base["worst"])
    for k, bad in v["bad"].items():
        r = copy.deepcopy(base)
        r["worst"][k] = bad
        assert not S.verdict(r), k


def test_bad_input_is_one_line(tmp_path):
    for args, msg in ((["--corners", "nokit"], "unknown corner nokit"), (["--cells", "inv_lv_x1"], "not a converter"),
                      (["--cells", "nocell_x1"], "no such cell"), (["-j", "0"], "-j must be at least 1")):
        p = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "tide_step.studies.sequencing", *args,
                            "--report", str(tmp_path / "ps.md"), "--build", str(tmp_path)],
                           capture_output=True, text=True, cwd=ROOT)
        assert p.returncode == 2, (args, p.stderr)
        assert msg in p.stderr and "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1
        assert not (tmp_path / "ps.md").exists()


def test_costs_are_read_from_the_reports():
    c = S.costs(ROOT / "reports")
    q = json.loads((ROOT / "reports/layout_quality.json").read_text())["cells"]["cclc_x1"]
    assert c["cclc_x1"]["area"] == q["area"] and c["cclc_x1"]["tphl"] == q["extracted"]["tphl"]
    pt = next(p for p in json.loads((ROOT / "reports/mc_study.json").read_text())["points"]
              if p["cell"] == "cclc_x1" and p["corner"] == "typ" and p["netlist"] == "extracted")
    assert c["cclc_x1"]["vddl_min"] == pt["lowest_vddl"]
    assert 1e-15 < c["cclc_x1"]["energy"] < 1e-12
    d = json.loads((ROOT / "reports/down_shifters.json").read_text())
    assert c["dnlc_x1"]["area"] == d["areas_um2"]["dnlc_x1"] and c["dnlc_x1"]["tplh"] > 0
    assert S.costs(ROOT / "reports/nothing") == {}


@pytest.mark.parametrize("grow,marked", [(1.11, True), (1.09, False), (0.89, True), (0.91, False)])
def test_before_after_marks_a_change_past_10_percent(grow, marked):
    c = case_yaml("sequencing/before_after.yaml")
    before, w = c["before"], c["worst_now"]
    results = {"cclc_x1": {"worst": w}, kitref.LEVELUP: {"worst": w}}
    now = {"cclc_x1": {**c["cost_now"], "tplh": c["cost_now"]["tplh"] * grow}}
    text = "\n".join(S.before_after(before, results, now))
    row = next(ln for ln in text.splitlines() if ln.startswith("| cclc_x1 |"))
    assert "20000.000 -> 0.500" in row
    assert ("**(" in row) == marked and ("Why:" in text) == marked
    assert f"| {kitref.LEVELUP} (kit) |" in text

# ---------------------------------------------------------------------------------------------------------------
# The committed report is what the benches measure now (one cell per family, typ and slow)
# ---------------------------------------------------------------------------------------------------------------

SMALL = ("cclc_x1", "tgblc_iso_x1", "cmlc_x1", "dnlc_x1")   # CCLC, TG/SP, CMLC, down-shifter


def _close_current(a: float, b: float) -> bool:
    """Two currents agree: within 10 %, or both at leakage level (below 10 pA: run-to-run noise of the DC point)."""
    return (abs(a) < 1e-11 and abs(b) < 1e-11) or abs(a - b) <= 0.10 * max(abs(a), abs(b))


def test_small_sequencing_bench_reproduces_the_committed_report(kit, tmp_path):
    committed = json.loads(REPORT.read_text())["cells"]
    build = tmp_path / "build"
    p = subprocess.run([str(ROOT / ".venv/bin/tide-step"), "synth", *[str(ROOT / f"cells/{c}.cir") for c in SMALL],
                        "--rules", str(ROOT / "rules/sg13g2.yaml"), "--template", str(ROOT / "tmpl/two_rail.yaml"),
                        "-o", str(build / "cells"), "--no-png"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    out = tmp_path / "ps.md"
    p = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "tide_step.studies.sequencing", "--cells",
                        ",".join(SMALL), "--corners", "typ,slow", "--build", str(build), "--report", str(out),
                        "--no-plots", "-j", "4"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr[-2000:]
    now = json.loads(out.with_suffix(".json").read_text())["cells"]
    for cell in SMALL:
        for corner in ("typ", "slow"):
            a, b = now[cell]["corners"][corner], committed[cell]["corners"][corner]
            for k in ("i_half", "static_on", "en_current"):
                if k in b:
                    assert _close_current(a[k], b[k]), (cell, corner, k, a[k], b[k])
            for k in ("rail", "func", "clamp", "glitch_on"):
                if b.get(k) is not None:
                    assert a[k] == pytest.approx(b[k], abs=0.02), (cell, corner, k)
            assert a.get("clamp_class") == b.get("clamp_class")
    assert "| cclc_x1 | typ |" in out.read_text()


# ---------------------------------------------------------------------------------------------------------------
# The views state what the benches measured
# ---------------------------------------------------------------------------------------------------------------

def _lib_cells(path: Path) -> dict[str, str]:
    text = path.read_text()
    out = {}
    for m in re.finditer(r"(?m)^  cell \((\w+)\) \{", text):
        out[m.group(1)] = text[m.end():text.find("\n  cell (", m.end())]
    return out


def test_liberty_and_verilog_state_what_the_benches_measured():
    """For every converter of the report: the output's power_down_function names VDDL only when the benches show Y
    undefined without it (a plain converter; an isolation cell whose clamp is lost), and the clamp an isolation
    cell declares (Liberty comment, Verilog model) is the class the holds measured."""
    seqr = json.loads(REPORT.read_text())["cells"]
    libs = _lib_cells(ROOT / "views/tide_step_typ.lib")
    verilog = (ROOT / "views/tide_step.v").read_text()
    checked = 0
    for cell, r in seqr.items():
        if cell in S.KIT:
            continue
        assert cell in libs, f"{cell}: in the sequencing report but not in the typ Liberty"
        pdf = re.search(r'pin \(Y\) \{.*?power_down_function : "([^"]+)"', libs[cell], re.S).group(1)
        head = re.search(rf"(?m)^// {cell}: .*$", verilog).group(0)
        if not r["iso"]:
            assert "!VDDL" in pdf and "!VDDH" in pdf, (cell, pdf)
            assert "isolation" not in head
        else:
            cls = r["worst"]["clamp_class"]
            if cls == "lost":   # the views must not promise a clamp with VDDL off
                assert "!VDDL" in pdf and "clamp none" in head, (cell, pdf, head)
                assert re.search(r"/\* clamp none", libs[cell]), cell
                checked += 1
                continue
            assert pdf == "!VDDH + VSS", (cell, pdf)
            declared = "forced" if cls == "forced" else "latched"
            assert f"clamp {declared}" in head, (cell, head, cls)
            assert re.search(rf"/\* clamp {declared}", libs[cell]), (cell, cls)
            pwrup = cls == "latched+pwrup"
            assert ("powers up clamped" in head) == pwrup, (cell, head, cls)
            assert ("VDDH powering up with VDDL off comes up at Y = 1" in libs[cell]) == pwrup, (cell, cls)
        checked += 1
    assert checked == len([c for c in seqr if c not in S.KIT]) >= 38


def test_datasheet_carries_the_power_sequencing_row():
    from tide_step.views import datasheet_data as dd
    seqr = dd.read_sequencing(REPORT)
    for cell, r in seqr.items():
        line = dd.sequencing_line(seqr, cell)
        w = r["worst"]
        assert line.startswith("power sequencing (worst of typ, slow, fast, extracted)")
        assert f"within {w['rail'] * 100:.1f} % of a rail" in line and r["verdict"] in line
        if r["iso"]:
            assert f"clamp {w['clamp_class']}" in line
    assert dd.sequencing_line(seqr, "inv_lv_x1") is None, "only converters have the row"
    assert dd.read_sequencing(ROOT / "reports/nothing.json") == {}
