"""Bad input to every command ends with exit code 2 and ONE line on stderr naming the file, line or rule --
never a traceback -- and leaves no output that looks valid."""
import shutil
import subprocess
from pathlib import Path

import pytest

from tide_step.errors import UserError
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.views import build as views

ROOT = Path(__file__).resolve().parents[1]
CLI = ROOT / ".venv/bin/tide-step"
RULES = ROOT / "rules/sg13g2.yaml"
TMPL = ROOT / "tmpl/two_rail.yaml"

INV = """* {title}
.SUBCKT {name} A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=!A
MN0 Y A VSS VSS {n} W={wn} L={ln}
MP0 Y A {sup} {sup} {p} W=1.12u L={lp}
.ENDS
"""


def inv(name="inv_t", dom="lv", wn="0.74u", ln=None, lp=None, title="test cell"):
    hv = dom == "hv"
    return INV.format(title=title, name=name, n=f"sg13_{dom}_nmos", p=f"sg13_{dom}_pmos", wn=wn,
                      ln=ln or ("0.45u" if hv else "0.13u"), lp=lp or ("0.40u" if hv else "0.13u"),
                      sup="VDDH" if hv else "VDDL")


def run(*args, cwd=ROOT):
    return subprocess.run([str(CLI), *map(str, args)], capture_output=True, text=True, cwd=cwd, timeout=600)


def one_line_error(p, *needles):
    assert p.returncode == 2, p.stdout + p.stderr
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
    for n in needles:
        assert str(n) in p.stderr, (n, p.stderr)


def synth_cli(files, out):
    return run("synth", *files, "--rules", RULES, "--template", TMPL, "-o", out, "--no-png")


# ------------------------------------------------------------------------------------------------ synth
@pytest.mark.parametrize("dom, ln, lp, rule, line", [
    ("hv", "0.13u", None, "Gat.a3", 5),    # hv nmos below 0.45
    ("hv", None, "0.30u", "Gat.a4", 6),    # hv pmos below 0.40
    ("lv", "0.10u", None, "Gat.a", 5),     # lv nmos below 0.13
    ("lv", None, "0.132u", "off the", 6),  # off the 5 nm grid
    ("hv", None, "0.755u", "odd multiple", 6),  # centred gate: L/2 would be off the grid (kit 3.1 Offgrid)
])
def test_gate_length_against_the_rule_table(tmp_path, dom, ln, lp, rule, line):
    f = tmp_path / "bad.cir"
    f.write_text(inv(dom=dom, ln=ln, lp=lp))
    p = synth_cli([f], tmp_path / "out")
    one_line_error(p, f"{f}:{line}:", rule)
    assert not (tmp_path / "out").exists()


def test_gate_length_rule_values_come_from_the_table(tmp_path):
    """A table whose Gat.a3 says 0.50 refuses an hv nmos of 0.45 um that the real table accepts: the limit is
    read from the table, not written in the code."""
    f = tmp_path / "hv.cir"
    f.write_text(inv(dom="hv"))
    assert synth_cli([f], tmp_path / "ok").returncode == 0
    strict = tmp_path / "strict.yaml"
    strict.write_text(RULES.read_text().replace("- name: Gat.a3\n  value: 0.45\n", "- name: Gat.a3\n  value: 0.5\n"))
    p = run("synth", f, "--rules", strict, "--template", TMPL, "-o", tmp_path / "out", "--no-png")
    one_line_error(p, f"{f}:5:", "Gat.a3 = 0.5 um")


def test_gate_width_against_the_rule_table(tmp_path):
    f = tmp_path / "narrow.cir"
    f.write_text(inv(wn="0.10u"))
    one_line_error(synth_cli([f], tmp_path / "out"), f"{f}:5:", "Act.a")


def test_second_cell_bad_leaves_no_gds_of_the_first(tmp_path):
    f = tmp_path / "two.cir"
    f.write_text(inv("good_t") + inv("bad_t", ln="0.10u").split("\n", 1)[1])
    out = tmp_path / "out"
    out.mkdir()
    one_line_error(synth_cli([f], out), "bad_t", "Gat.a")
    assert list(out.iterdir()) == []
    # and a good run replaces files only when every cell is done
    g = tmp_path / "good.cir"
    g.write_text(inv("good_t"))
    assert synth_cli([g], out).returncode == 0
    assert sorted(p.name for p in out.iterdir()) == ["good_t.cdl", "good_t.gds"]


def test_two_files_defining_the_same_cell(tmp_path):
    a, b = tmp_path / "a.cir", tmp_path / "b.cir"
    a.write_text(inv("same_t"))
    b.write_text(inv("same_t", wn="1.0u"))
    one_line_error(synth_cli([a, b], tmp_path / "out"), f"{b}:2:", f"{a}:2", "same_t")
    assert not (tmp_path / "out").exists()


def test_missing_netlist_and_bad_output_folder(tmp_path):
    one_line_error(synth_cli([tmp_path / "none.cir"], tmp_path / "out"), "none.cir")
    f = tmp_path / "ok.cir"
    f.write_text(inv())
    blocker = tmp_path / "file"
    blocker.write_text("x")
    one_line_error(synth_cli([f], blocker), str(blocker), "not a directory")
    one_line_error(synth_cli([f], blocker / "sub"), str(blocker / "sub"))
    one_line_error(synth_cli([tmp_path], tmp_path / "out"), str(tmp_path))   # a folder given as netlist
    binary = tmp_path / "bin.cir"
    binary.write_bytes(b"\xff\xfe\x00garbage")
    one_line_error(synth_cli([binary], tmp_path / "out"), "bin.cir")
    assert not (tmp_path / "out").exists()


def test_bad_template_and_rules(tmp_path):
    f = tmp_path / "ok.cir"
    f.write_text(inv())
    t = tmp_path / "t.yaml"
    t.write_text(TMPL.read_text().replace("height: 11.34 ", "height: 11.50 "))
    p = run("synth", f, "--rules", RULES, "--template", t, "-o", tmp_path / "out")
    one_line_error(p, str(t), "0.42")
    t.write_text("site: [1, 2]\n")
    one_line_error(run("synth", f, "--rules", RULES, "--template", t, "-o", tmp_path / "out"), str(t))
    one_line_error(run("synth", f, "--rules", tmp_path / "no.yaml", "--template", TMPL, "-o", tmp_path / "out"),
                   "no.yaml")
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------------------------ views
@pytest.fixture(scope="module")
def one_cell(tmp_path_factory):
    d = tmp_path_factory.mktemp("vcells")
    r, t, geo = synth.load_context(RULES, TMPL)
    synth.synth_cell(parse_cdl(ROOT / "cells/inv_lv_x1.cir")["inv_lv_x1"], r, t, geo, d, png=False)
    return d


def views_cli(cells, out, *extra, tmp):
    return run("views", "--cells", cells, "-o", out, "--work", tmp / "work", "--datasheets", "none", "--table", 2,
               *extra)


def test_views_refuses_a_missing_signoff_report(one_cell, tmp_path):
    out = tmp_path / "views"
    one_line_error(views_cli(one_cell, out, "--signoff", tmp_path / "missing.md", tmp=tmp_path), "missing.md")
    assert not out.exists()


def test_views_checks_the_template_against_rules_and_cells(one_cell, tmp_path):
    out = tmp_path / "views"
    t = tmp_path / "t.yaml"
    t.write_text(TMPL.read_text().replace("height: 11.34 ", "height: 11.50 "))   # not whole 0.42 um tracks
    one_line_error(views_cli(one_cell, out, "--signoff", "none", "--template", t, tmp=tmp_path), str(t), "0.42")
    # 11.76 um meets every rule, but the cells were drawn 11.34 um high: the LEF SITE would not fit them
    t.write_text(TMPL.read_text().replace("height: 11.34 ", "height: 11.76 "))
    one_line_error(views_cli(one_cell, out, "--signoff", "none", "--template", t, tmp=tmp_path),
                   "inv_lv_x1", "prBoundary", "11.760")
    assert not out.exists()


def test_views_truncated_gds_and_wrong_cdl(one_cell, tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(one_cell, cells)
    gds = cells / "inv_lv_x1.gds"
    gds.write_bytes(gds.read_bytes()[:300])
    out = tmp_path / "views"
    one_line_error(views_cli(cells, out, "--signoff", "none", tmp=tmp_path), "inv_lv_x1.gds")
    shutil.copy(one_cell / "inv_lv_x1.gds", gds)
    cdl = cells / "inv_lv_x1.cdl"
    cdl.write_text(cdl.read_text().replace("inv_lv_x1", "other_x1"))
    one_line_error(views_cli(cells, out, "--signoff", "none", tmp=tmp_path), "inv_lv_x1.cdl", "other_x1")
    assert not out.exists()


def test_views_failed_characterisation_leaves_no_lef(one_cell, tmp_path, monkeypatch):
    """A failure after the LEF is drawn (here: characterisation) leaves no LEF, Liberty or Verilog behind."""
    def boom(*a, **k):
        raise UserError("characterisation of inv_lv_x1 typ A->Y failed: planted")
    monkeypatch.setattr(views, "characterise", boom)
    out = tmp_path / "views"
    with pytest.raises(UserError, match="planted"):
        views.main_views(["typ"], one_cell, out, 1, TMPL, sorted((ROOT / "cells").glob("*.cir")), None,
                         tmp_path / "work", 2, None, None, RULES)
    assert list(out.iterdir()) == []


def test_views_bad_numbers(one_cell, tmp_path):
    for args, needle in ((("-j", 0), "-j"), (("--table", "x"), "--table"), (("--corner", "hot"), "hot")):
        one_line_error(views_cli(one_cell, tmp_path / "v", "--signoff", "none", *args, tmp=tmp_path), needle)


# ------------------------------------------------------------------------------------------------ signoff
def test_signoff_bad_input(tmp_path):
    one_line_error(run("signoff", "--rules", RULES, "--template", TMPL, "--cells", tmp_path / "none.cir",
                       "--build", tmp_path / "b"), "none.cir")
    one_line_error(run("signoff", "--rules", RULES, "--template", TMPL, "-j", 0), "-j")
    a, b = tmp_path / "a.cir", tmp_path / "b.cir"
    a.write_text(inv("same_t"))
    b.write_text(inv("same_t"))
    one_line_error(run("signoff", "--rules", RULES, "--template", TMPL, "--cells", a, b, "--build", tmp_path / "b"),
                   "same_t", str(a))
    assert not (tmp_path / "b").exists()
