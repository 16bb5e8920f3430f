"""Port order of the library cells: the .SUBCKT order equals the *.PININFO order, the directions agree with the
cell's function and the supplies, the order is the library's (inputs, outputs, then VDDL VDDH VSS), and the
Verilog models list their ports in the same order. The kit's LVS pairs pins by name, so a port order that
lies passes it; the planted netlists in tests/cases/port_order must be refused by `tide-step synth` (exit 2,
one line naming the file and line) and the unchanged cell must pass."""
import re
import subprocess
from pathlib import Path

import pytest

from tide_step.errors import UserError
from tide_step.layout import synth
from tide_step.netlist import SUPPLIES, check_ports, parse_cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/port_order"
CLI = ROOT / ".venv/bin/tide-step"
CELLS = sorted((ROOT / "cells").glob("*.cir"))


def _cells():
    return [s for p in CELLS for s in parse_cdl(p).values()]


def test_the_library_order_holds_in_every_cell_file():
    """The convention is read off the files, not assumed: every cell lists its inputs, then its outputs, then
    VDDL VDDH VSS, and every one passes the check."""
    subs = _cells()
    assert len(subs) == len(CELLS) == 59
    for sub in subs:
        dirs = [sub.pin_dirs[p] for p in sub.pins]
        assert sub.pins[-3:] == list(SUPPLIES) and dirs[-3:] == ["P", "P", "G"], sub.name
        sig = dirs[:-3]
        assert sig == sorted(sig, key="IO".index), (sub.name, sub.pins, dirs)   # I... then O...
        assert sub.pininfo == sub.pins, sub.name
        check_ports(sub, synth.cell_options(sub.path, sub).get("function"))


def test_every_cell_passes_synth_validation():
    r, t, _ = synth.load_context(ROOT / "rules/sg13g2.yaml", ROOT / "tmpl/two_rail.yaml")
    for sub in _cells():
        synth.validate_cell(sub, r, t)


def _synth(cir: Path, out: Path) -> subprocess.CompletedProcess:
    return subprocess.run([str(CLI), "synth", str(cir), "--rules", str(ROOT / "rules/sg13g2.yaml"), "--template",
                           str(ROOT / "tmpl/two_rail.yaml"), "-o", str(out), "--no-png"],
                          capture_output=True, text=True, cwd=ROOT, timeout=600)


@pytest.mark.parametrize("case, line, needles", [
    ("subckt_swapped", 2, ["port order Y A VDDL VDDH VSS", "*.PININFO order A Y VDDL VDDH VSS"]),
    ("pininfo_swapped", 4, ["*.PININFO gives Y:I", "function Y=!A makes it an output"]),
    ("output_first", 3, ["not the library's", "want A Y VDDL VDDH VSS"]),
    ("supplies_swapped", 3, ["not the library's", "want A Y VDDL VDDH VSS"]),
])
def test_planted_port_order_refused(tmp_path, case, line, needles):
    cir = CASES / f"{case}.cir"
    p = _synth(cir, tmp_path / "out")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert f"{cir}:{line}: cell inv_lv_x1" in p.stderr, p.stderr
    for n in needles:
        assert n in p.stderr, (n, p.stderr)
    assert not (tmp_path / "out").exists() or not list((tmp_path / "out").glob("*.gds"))


def test_unchanged_cell_passes(tmp_path):
    """Just inside: the cell the planted files were copied from synthesises (exit 0, a GDS)."""
    src = ROOT / "cells/inv_lv_x1.cir"
    for case in CASES.glob("*.cir"):   # each planted file differs from the cell only in its two port lines
        a = [ln for ln in src.read_text().splitlines() if not ln.startswith("* ")]
        b = [ln for ln in case.read_text().splitlines() if not ln.startswith("* ")]
        diff = {i for i, (x, y) in enumerate(zip(a, b)) if x != y}
        assert len(a) == len(b) and diff and diff <= {0, 1}, case   # 0: .SUBCKT, 1: *.PININFO
    p = _synth(src, tmp_path / "out")
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "out/inv_lv_x1.gds").is_file()


def test_no_pininfo_and_missing_entry_refused(tmp_path):
    text = (ROOT / "cells/inv_lv_x1.cir").read_text()
    f = tmp_path / "nopininfo.cir"
    f.write_text(text.replace("*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G\n", ""))
    with pytest.raises(UserError, match=re.escape(f"{f}:2: cell inv_lv_x1: no *.PININFO line")):
        check_ports(parse_cdl(f)["inv_lv_x1"], "Y=!A")
    g = tmp_path / "short.cir"
    g.write_text(text.replace("*.PININFO A:I Y:O VDDL:P", "*.PININFO A:I VDDL:P"))
    with pytest.raises(UserError, match=re.escape(f"{g}:2: cell inv_lv_x1: .SUBCKT port order")):
        check_ports(parse_cdl(g)["inv_lv_x1"], "Y=!A")
    h = tmp_path / "vss.cir"
    h.write_text(text.replace("VSS:G", "VSS:P"))
    with pytest.raises(UserError, match=re.escape(f"{h}:3: cell inv_lv_x1: *.PININFO gives VSS:P")):
        check_ports(parse_cdl(h)["inv_lv_x1"], "Y=!A")


_MODULE = re.compile(r"^module (\w+) \((.*?)\);", re.M | re.S)


def test_verilog_module_ports_follow_the_cdl():
    """views/tide_step.v: each module's ports (the power pins under USE_POWER_PINS included) in the CDL order."""
    text = (ROOT / "views/tide_step.v").read_text()
    mods = {m[1]: re.findall(r"\b(?:input|output|inout)\s+(\w+)", m[2]) for m in _MODULE.finditer(text)}
    cdl = {s.name: s.pins for s in _cells()}
    assert set(mods) == set(cdl)
    for name, pins in cdl.items():
        assert mods[name] == pins, (name, mods[name], pins)
