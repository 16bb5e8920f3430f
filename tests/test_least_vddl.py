"""A lowest VDDL is a least value: the lowest search step at which the target yield was shown. Every place that
writes one (the Monte Carlo report, the Liberty's input_voltage_range, the power-sequencing report, the
down-shifter report) writes it never below that step, and the VDDL-sweep libraries take only the cells shown
converting at their VDDL. The check runs over every point of the committed files (the case in
tests/fixtures/shared-cases/c-vddl-rounding), and its planted cases fail just past the limit and pass just inside.
"""
from __future__ import annotations

import json
import random
import re
from pathlib import Path

import pytest
import yaml

from tide_step import supply
from tide_step.charz import sim
from tide_step.figures import md_tables
from tide_step.views import build as views

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "reports"
VIEWS = ROOT / "views"
CASE = ROOT / "tests/fixtures/shared-cases/c-vddl-rounding/case.yaml"
EPS = 1e-9


# ------------------------------------------------------------------------------------------------ the sources
def study_lows(study: dict) -> dict[tuple[str, str, str], float | None]:
    """(cell, corner, netlist) -> the lowest passing step of the search (reports/mc_study.json)."""
    return {(p["cell"], p["corner"], p["netlist"]): p["lowest_vddl"] for p in study["points"]}


def down_lows(down: dict) -> dict[tuple[str, str, str], float | None]:
    """The same of the down-shifter study (reports/down_shifters.json), its own cells only."""
    return {(m["cell"], m["corner"], m["netlist"]): m["lowest_vddl"] for m in down["monte_carlo"]
            if m["cell"] == m["pair"]}


def _volts(text: str) -> float | None:
    m = re.search(r"([0-9]+\.[0-9]+)\s*V?\s*$", text.strip())
    return float(m.group(1)) if m else None


# ------------------------------------------------------------------------------------------------ the writers
def report_values(md: str, sections=("typ", "slow")) -> list[tuple[str, str, str, float | None]]:
    """(cell, corner, netlist, written) of every row of reports/mc_study.md's corner tables."""
    out = []
    for corner in sections:
        for tab in md_tables(md, f"## {corner}"):
            for row in tab:
                if "lowest VDDL" in row:
                    out.append((row["cell"], corner, row["netlist"], _volts(row["lowest VDDL"])))
    return out


def down_report_values(md: str) -> list[tuple[str, str, str, float | None]]:
    out = []
    for tab in md_tables(md, None):
        for row in tab:
            if "lowest VDDL" in row and row.get("cell") == row.get("bench load of"):
                out.append((row["cell"], row["corner"], row["netlist"], _volts(row["lowest VDDL"])))
    return out


_CELL = re.compile(r"^  cell \((\w+)\) \{$", re.M)


def liberty_low_ends(text: str) -> dict[str, tuple[float, str]]:
    """cell -> (input_voltage_range low end, the comment above it) of every level-up shifter (LH) of a Liberty (the
    low end of a down-shifter is its VDDH input's, which no Monte Carlo searches)."""
    out = {}
    heads = list(_CELL.finditer(text))
    for k, m in enumerate(heads):
        body = text[m.end(): heads[k + 1].start() if k + 1 < len(heads) else len(text)]
        r = re.search(r"/\* input_voltage_range: (.*?) \*/\s*input_voltage_range \(([-0-9.eE]+),", body, re.S)
        if r and re.search(r"level_shifter_type : LH;", body):
            out[m.group(1)] = (float(r.group(2)), r.group(1))
    return out


def liberty_cells(text: str) -> set[str]:
    return {m.group(1) for m in _CELL.finditer(text)}


def study_corner(lib_name: str) -> str:
    """The study a Liberty's low ends come from: the slow library's from the slow study, the others' from typ."""
    return "slow" if lib_name == "tide_step_slow.lib" else "typ"


def sequencing_values(md: str) -> list[tuple[str, float]]:
    """(cell, written now) of the 'lowest VDDL V' column of reports/power_sequencing.md (typ, extracted); a
    before -> after cell gives its after value."""
    out = []
    for tab in md_tables(md, None):
        for row in tab:
            if "lowest VDDL V" in row and row["lowest VDDL V"] not in ("-", ""):
                v = _volts(row["lowest VDDL V"].split("->")[-1])
                out.append((row["cell"].replace(" (kit)", ""), v))
    return out


# ------------------------------------------------------------------------------------------------ the check
def below(written: float | None, low: float | None) -> bool:
    """A written low end that claims less than the search showed (or a value where the search found none)."""
    if low is None:
        return written is not None
    return written is None or written < low - EPS


def problems(study: dict, md: str, libs: dict[str, str], seq_md: str | None = None, down: dict | None = None,
             down_md: str | None = None) -> list[str]:
    """Every written lowest VDDL below the step that passed, and every sweep library cell not shown converting at
    the library's VDDL, as lines naming the file, the cell and the corner."""
    lows = study_lows(study)
    bad = []
    for cell, corner, netlist, w in report_values(md):
        key = (cell, corner, netlist)
        if key in lows and below(w, lows[key]):
            bad.append(f"reports/mc_study.md: {cell} {corner} {netlist}: written {w}, lowest passing step "
                       f"{lows[key]}")
    for name, text in libs.items():
        src = study_corner(name)
        for cell, (lo, why) in liberty_low_ends(text).items():
            key = (cell, src, "extracted")
            if key in lows:
                if "Monte Carlo" not in why or f"the {src} " not in why:
                    bad.append(f"views/{name}: {cell}: the low end does not name the {src} Monte Carlo: {why}")
                if below(lo, lows[key]):
                    bad.append(f"views/{name}: {cell}: input_voltage_range low end {lo}, lowest passing step "
                               f"({src} study) {lows[key]}")
        sweep = re.fullmatch(r"tide_step_(typ_vddl\dp\d\d)\.lib", name)
        if sweep:
            vddl = sim.SWEEP_CORNERS[sweep.group(1)][2]
            for cell in liberty_cells(text):
                low = lows.get((cell, "typ", "extracted"))
                if low is None or low > vddl + EPS:
                    bad.append(f"views/{name}: {cell} is in the VDDL {vddl} library, but the typ study shows it "
                               f"converting from {low} only")
    dl = down_lows(down or {"monte_carlo": []})
    if seq_md is not None:
        for cell, w in sequencing_values(seq_md):
            low = lows.get((cell, "typ", "extracted"), dl.get((cell, "typ", "extracted")))
            if low is not None and below(w, low):
                bad.append(f"reports/power_sequencing.md: {cell}: lowest VDDL written {w}, lowest passing step {low}")
    if down_md is not None:
        for cell, corner, netlist, w in down_report_values(down_md):
            key = (cell, corner, netlist)
            if key in dl and below(w, dl[key]):
                bad.append(f"reports/down_shifters.md: {cell} {corner} {netlist}: written {w}, lowest passing "
                           f"step {dl[key]}")
    return bad


def committed() -> dict:
    return {"study": json.loads((REPORTS / "mc_study.json").read_text()),
            "md": (REPORTS / "mc_study.md").read_text(),
            "libs": {p.name: p.read_text() for p in sorted(VIEWS.glob("tide_step_*.lib"))},
            "seq_md": (REPORTS / "power_sequencing.md").read_text(),
            "down": json.loads((REPORTS / "down_shifters.json").read_text()),
            "down_md": (REPORTS / "down_shifters.md").read_text()}


# ------------------------------------------------------------------------------------------------ the tests
def test_every_written_lowest_vddl_is_a_step_that_passed():
    """The case's check over every point of the committed files: the report, the Liberty low ends (typ, fast
    and the sweep from the typ study, slow from the slow one), the sequencing and down-shifter reports."""
    c = committed()
    lows = study_lows(c["study"])
    up = [k for k in lows if k[2] == "extracted" and not k[0].startswith(("dnlc", "sg13g2_LevelDown"))]
    assert len(up) >= 36, "the study holds the extracted up-converter points"
    assert len(report_values(c["md"])) == len(lows), "every point of the study has its row in the report"
    typ_ends = liberty_low_ends(c["libs"]["tide_step_typ.lib"])
    assert {k[0] for k in up if k[1] == "typ" and k[0] in liberty_cells(c["libs"]["tide_step_typ.lib"])} \
        <= typ_ends.keys()
    bad = problems(**c)
    assert bad == [], bad


def test_the_case_points_are_written_at_their_steps():
    """The case's three points: written at the step that passed (0.884, 0.934, 0.764), not rounded to 10 mV."""
    case = yaml.safe_load(CASE.read_text())
    c = committed()
    rep = {(cell, corner): w for cell, corner, netlist, w in report_values(c["md"]) if netlist == "extracted"}
    for p in case["seen_on_the_tested_commit"]:
        assert rep[(p["cell"], p["corner"])] == pytest.approx(p["lowest_vddl"], abs=1e-9), p
        lib = "tide_step_slow.lib" if p["corner"] == "slow" else "tide_step_typ.lib"
        lo, _ = liberty_low_ends(c["libs"][lib])[p["cell"]]
        assert lo >= p["lowest_vddl"] - EPS and lo != p["written"], p


def _plant_report(md: str, cell: str, corner: str, value: str) -> str:
    """The report with one row's lowest VDDL replaced (section `corner`, extracted row of `cell`)."""
    lines, section = md.splitlines(), None
    for i, ln in enumerate(lines):
        if ln.startswith("## "):
            section = ln[3:].strip()
        if section == corner and ln.startswith(f"| {cell} | extracted |"):
            cols = ln.split("|")
            cols[4] = f" {value} "
            lines[i] = "|".join(cols)
            return "\n".join(lines)
    raise AssertionError(f"no row {cell} {corner}")


def _plant_liberty(text: str, cell: str, value: float) -> str:
    m = next(m for m in _CELL.finditer(text) if m.group(1) == cell)
    r = re.compile(r"input_voltage_range \(([-0-9.eE]+),")
    r2 = r.search(text, m.end())
    return text[:r2.start(1)] + f"{value:g}" + text[r2.end(1):]


@pytest.mark.parametrize("where", ["report", "liberty"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_planted_one_point_one_mv_below_fails_and_at_its_step_passes(where, corner):
    """Exactly one point written 1 mV below its step (the rest as committed): caught, naming it; the same point
    written at its step, or 1 mV above: passes. Once in the report, once in the Liberty of the corner."""
    c = committed()
    low = study_lows(c["study"])[("spblc_x1", corner, "extracted")]
    lib = "tide_step_slow.lib" if corner == "slow" else "tide_step_typ.lib"
    for value, caught in ((low - 0.001, True), (low, False), (low + 0.001, False)):
        d = dict(c, libs=dict(c["libs"]))
        if where == "report":
            d["md"] = _plant_report(c["md"], "spblc_x1", corner, f"{value:.3f} V")
        else:
            d["libs"][lib] = _plant_liberty(c["libs"][lib], "spblc_x1", round(value, 3))
        bad = problems(**d)
        assert bool(bad) == caught, (where, corner, value, bad)
        assert all("spblc_x1" in b for b in bad), bad


def test_planted_sweep_member_not_converting_at_its_vddl_fails():
    """A cell added to the 0.90 V library whose typ step is above 0.90 V: caught; a cell at or below: passes."""
    c = committed()
    lows = study_lows(c["study"])
    text = c["libs"]["tide_step_typ_vddl0p90.lib"]
    inside = liberty_cells(text)
    above = next(k[0] for k, v in sorted(lows.items()) if k[1:] == ("typ", "extracted") and v and 0.9 < v < 1.0
                 and not k[0].startswith("sg13g2"))
    first = _CELL.search(text)
    for cell, caught in ((above, True), (sorted(inside)[0], False)):
        planted = text[:first.start()] + f"  cell ({cell}) {{\n  }}\n" + text[first.start():]
        d = dict(c, libs={"tide_step_typ_vddl0p90.lib": planted})
        bad = problems(**d)
        assert bool(bad) == caught, (cell, bad)


def test_planted_sequencing_and_down_report_below_fail():
    c = committed()
    seq = c["seq_md"]
    m = re.search(r"^\| cclc_x1 \|.*\| ([0-9.]+ -> )?([0-9.]+) \|$", seq, re.M)
    low = study_lows(c["study"])[("cclc_x1", "typ", "extracted")]
    planted = seq[:m.start(2)] + f"{low - 0.001:.3f}" + seq[m.end(2):]
    assert any("power_sequencing" in b and "cclc_x1" in b for b in problems(**dict(c, seq_md=planted)))
    dm = c["down_md"]
    dl = down_lows(c["down"])[("dnlc_x1", "typ", "extracted")]
    r = re.search(rf"^\| typ \| extracted \| dnlc_x1 \| dnlc_x1 \|.*\| ({dl:.3f}) V \|$", dm, re.M)
    planted = dm[:r.start(1)] + f"{dl - 0.001:.3f}" + dm[r.end(1):]
    assert any("down_shifters" in b and "dnlc_x1" in b for b in problems(**dict(c, down_md=planted)))


# ------------------------------------------------------------------------------------------------ the writer
def test_least_text_never_writes_below_and_at_most_one_step_above():
    assert supply.least_text(0.884) == "0.884"
    assert supply.least_text(0.8841) == "0.885"
    assert supply.least_text(0.88399999999) == "0.884"     # float noise of a whole-mV step
    assert supply.least_text(0.9125) == "0.913"             # a 0.1 mV bisection step: rounded up
    assert supply.least_text(0.85) == "0.85" and supply.least_text(0.9) == "0.90"
    rnd = random.Random(7)
    for _ in range(5000):
        v = rnd.uniform(0.2, 1.65)
        w = float(supply.least_text(v))
        assert v - EPS <= w <= v + 0.001 + EPS, (v, w)


def test_the_study_report_and_the_views_reader_keep_the_step(tmp_path):
    """The report writer and the views' reader on steps that a two-place rounding would write below: read back
    at the step exactly, and the sweep selection takes a cell only at or above its step."""
    from tide_step.studies import study
    steps = {"spblc_x1": 0.884, "cmlc_x1": 0.764, "cclc_x2": 0.905}
    results = [{"cell": cell, "corner": "typ", "netlist": "extracted", "lowest_vddl": v, "search": [],
                "nominal": {"converts": 200, "samples": 200, "ci95": (0.98, 1.0), "stats": {}}}
               for cell, v in steps.items()]

    class A:
        samples = search_samples = 200
        target, seed, corners, j, reuse = 0.99, 1, ["typ"], 1, []
    md = tmp_path / "mc_study.md"
    study.write_report(md, results, A, 1.0, [])
    read = views.mc_lowest_vddl(md, "typ")
    assert read == steps
    assert [p for p in problems({"points": results}, md.read_text(), {})] == []

    class S:
        level_shifter, name = "LH", "cclc_x2"
    items = [(None, None, S)]
    sel = views.sweep_cells(items, md)
    assert S not in [it[2] for it in sel["typ_vddl0p90"]] and S in [it[2] for it in sel["typ_vddl1p00"]]
