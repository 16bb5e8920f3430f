"""python -m tide_step.studies.downstudy on dnlc_x1 (synthesised into tmp_path) with a few Monte Carlo samples at typ:
the report has a bench row per cell and netlist and a Monte Carlo row per cell, the figures list can read them,
and the numbers sit in the band measured when the cell was sized (benches/dnlc/README.md)."""
import json
from pathlib import Path

from tide_step import figures
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.studies import downstudy

ROOT = Path(__file__).resolve().parents[1]
CELL = "dnlc_x1"
LD = "sg13g2_LevelDown"


def _row(tables, **want):
    hits = [r for t in tables for r in t if all(r.get(k) == v for k, v in want.items())]
    assert len(hits) == 1, (want, hits)
    return hits[0]


def _num(s: str) -> float:
    v = figures._number(s)
    assert v is not None, s
    return v


def test_downstudy_x1_typ(tmp_path, kit):
    r, t, geo = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
    sub = parse_cdl(ROOT / f"cells/{CELL}.cir")[CELL]
    synth.synth_cell(sub, r, t, geo, tmp_path / "build" / "cells", png=False)
    report = tmp_path / "reports" / "down_shifters.md"
    rc = downstudy.main(["-j", "3", "--cells", CELL, "--corners", "typ", "--samples", "4", "--build",
                         str(tmp_path / "build"), "--report", str(report)])
    assert rc == 0
    text = report.read_text()
    assert "python -m tide_step.studies.downstudy -j 3 --cells dnlc_x1 --corners typ --samples 4" in text

    bench = figures.md_tables(text, "## Benches")
    assert len(bench) == 1 and len(bench[0]) == 4        # dnlc_x1 and LevelDown, schematic and extracted
    for kind in ("schematic", "extracted"):
        ours = _row(bench, corner="typ", netlist=kind, cell=CELL, **{"bench load of": CELL})
        kit_ = _row(bench, corner="typ", netlist=kind, cell=LD, **{"bench load of": CELL})
        assert 14.0 < _num(ours["load fF"]) < 16.0 and ours["load fF"] == kit_["load fF"]
        assert 50 < _num(ours["area um^2"]) < 110 and abs(_num(kit_["area um^2"]) - 221.4) < 0.5
        # delays: ours 51-56 / 132-157 ps, the kit cell 60-65 / 344-412 ps when sized
        assert 35 < _num(ours["tPLH ps"]) < 80 and 90 < _num(ours["tPHL ps"]) < 220
        assert 45 < _num(kit_["tPLH ps"]) < 90 and 250 < _num(kit_["tPHL ps"]) < 550
        assert _num(ours["tPHL ps"]) < _num(kit_["tPHL ps"])
        assert 30 < _num(ours["E/cycle fJ"]) < 300
        for col in ("I(VDDL) A=1 pA", "I(VDDL) A=0 pA", "I(VDDH) A=1 pA", "I(VDDH) A=0 pA"):
            assert -10 < _num(ours[col]) < 1000, (col, ours[col])
        # thresholds between a 3.3 V CMOS VIL (0.8 V) and VIH (2.0 V); the kit cell switches near 0.62 V
        assert 0.8 < _num(ours["VIL V"]) <= _num(ours["VIH V"]) < 2.0
        assert 0.4 < _num(kit_["VIL V"]) < 0.8
        # VDDL off: no DC path into the unpowered VDDL with A held high or low (leakage, < 1 nA)
        hi, lo = ours["VDDL off: I into VDDL settled A=1/A=0 pA"].split("/")
        assert abs(float(hi)) < 1000 and abs(float(lo)) < 1000

    mc = figures.md_tables(text, "## Monte Carlo")
    assert len(mc) == 1 and len(mc[0]) == 2
    for cell in (CELL, LD):
        row = _row(mc, corner="typ", netlist="extracted", cell=cell)
        assert row["converts (95 % CI)"].startswith("4/4") and _num(row["fraction"]) == 1.0
        assert 0.3 <= _num(row["lowest VDDL"]) < 1.2
        assert "±" in row["tPLH ps"] and "±" in row["VT+ mV"]
    ours = _row(mc, corner="typ", netlist="extracted", cell=CELL)
    assert 35 < _num(ours["tPLH ps"]) < 80 and 1000 < _num(ours["VT+ mV"]) < 1500

    data = json.loads((tmp_path / "reports" / "down_shifters.json").read_text())
    assert len(data["bench"]) == 4 and len(data["monte_carlo"]) == 2
    assert data["monte_carlo"][0]["nominal"]["samples"] == 4

    # the figures list reads the same rows (the down-shifter targets against the LevelDown extracted row)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{CELL}.cir").write_text((ROOT / "cells" / f"{CELL}.cir").read_text())
    rows = [x for x in figures.rows(figures.load_targets(ROOT / "reports/targets.yaml"), tmp_path)
            if x.issue == 14 and CELL in x.what and "slow" not in x.what and "sign-off" not in x.what]
    assert len(rows) == 4, rows                          # tPLH, tPHL typ; area; Monte Carlo fraction typ
    assert all("reference" in x.measured for x in rows if "vs" in x.what), rows
    assert all(not x.measured.startswith("not measured") for x in rows), rows
