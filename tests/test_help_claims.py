"""What the help and the README state about a default or a size holds in the code and in the committed files.

Every literal default of `tide-step` is printed from the parser itself (cli._Parser); an option whose
default is computed says in its help what is taken, and each such sentence is checked here against the code
that takes it: the Monte Carlo's default load, the Liberty table sizes (help, README and every committed file),
the default VDDL, the default netlists, the default sizing method.
"""
from __future__ import annotations

import argparse
import inspect
import re
from pathlib import Path

import pytest

from tide_step import cli
from tide_step.charz import sim
from tide_step.charz import tables as charz
from tide_step.views import liberty

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"


def options() -> dict[tuple[str, str], argparse.Action]:
    """(subcommand, option) -> action of every option of every `tide-step` subcommand."""
    out = {}
    for a in cli.parser()._actions:
        if isinstance(a, argparse._SubParsersAction):
            for name, sp in a.choices.items():
                for x in sp._actions:
                    for o in x.option_strings:
                        out[(name, o)] = x
    return out


def help_of(cmd: str, opt: str) -> str:
    """The option's help as `tide-step CMD -h` prints it (one line)."""
    a = options()[(cmd, opt)]
    return " ".join((a.help or "").replace("%(default)s", str(a.default)).split())


# ------------------------------------------------------------------------------------------ stated defaults
def default_load_claims(text: str) -> tuple[float, float]:
    """(factor, fF per unit drive) the --load help states: '<factor> x the input capacitance of inv_hv_x1 ...
    about <fF> fF per unit'."""
    f = re.search(r"default: ([0-9.]+) x the input capacitance of inv_hv_x1", text)
    v = re.search(r"about ([0-9.]+) fF per unit", text)
    assert f and v, f"the --load help states no default load: {text!r}"
    return float(f.group(1)), float(v.group(1))


def load_claim_problems(text: str, cin_typ: float, default_load) -> list[str]:
    """What the --load help states against the code: default_load(cell) for drives 1, 2, 4, and the stated fF
    per unit within 3 % of the measured one (a help of 10 fF against 19.6 fF measured fails)."""
    try:
        factor, per_unit = default_load_claims(text)
    except AssertionError as e:
        return [str(e)]
    bad = []

    class C:
        def __init__(self, d):
            self.drive = d
    for d in (1, 2, 4):
        got = default_load(C(d))
        if abs(got - factor * cin_typ * d) > 1e-3 * got:
            bad.append(f"drive {d}: the code takes {got * 1e15:.2f} fF, the help {factor:g} x Cin x {d} = "
                       f"{factor * cin_typ * d * 1e15:.2f} fF")
    if abs(per_unit * 1e-15 - factor * cin_typ) > 0.03 * factor * cin_typ:
        bad.append(f"the help states about {per_unit:g} fF per unit drive, the code takes "
                   f"{factor * cin_typ * 1e15:.2f} fF")
    return bad


def test_mc_default_load_is_the_one_its_help_states():
    from tide_step.charz import benches, mc
    cin = benches.inv_hv_x1_cin("typ")
    text = help_of("mc", "--load")
    assert load_claim_problems(text, cin, mc.default_load) == []
    # the help as it was (10 fF per unit drive), and a factor off by one: caught; 3 % off the measured: inside
    old = "output load in F (default 10 fF per unit drive)"
    assert load_claim_problems(old, cin, mc.default_load)
    assert load_claim_problems(text.replace("default: 4 x", "default: 3 x"), cin, mc.default_load)
    assert load_claim_problems(text.replace("about 19.6 fF", "about 10 fF"), cin, mc.default_load)
    near = f"default: 4 x the input capacitance of inv_hv_x1, about {4 * cin * 1e15 * 1.025:.2f} fF per unit"
    assert load_claim_problems(near, cin, mc.default_load) == []


def test_computed_defaults_say_what_the_code_takes():
    """Every option whose help mentions a default while the parser holds none is one of the sentences checked
    here; the literal ones come from the parser (shown by the formatter)."""
    checked = {("views", "--table"), ("mc", "--load"), ("mc", "--vddl"), ("views", "--netlists"),
               ("size", "--method")}
    stated = {k for k, a in options().items() if a.help and "default" in a.help.replace("(default: %(default)s)", "")}
    assert stated <= checked, f"a default stated by hand and not checked: {sorted(stated - checked)}"
    # mc --vddl: the corner's nominal when not given
    from tide_step.charz import mc
    assert "vddl if vddl is not None else vl" in inspect.getsource(mc.main)
    assert "default: the corner's nominal" in help_of("mc", "--vddl")
    # views --netlists: cells/*.cir
    assert 'args.netlists or sorted(Path("cells").glob("*.cir"))' in inspect.getsource(cli._dispatch)
    assert "default cells/*.cir" in help_of("views", "--netlists")
    # size --method: the default is the one named
    a = options()[("size", "--method")]
    assert a.default == "mismatch" and help_of("size", "--method").startswith("mismatch-aware step (default)")


def test_literal_defaults_are_printed_from_the_parser():
    p = next(a for a in cli.parser()._actions if isinstance(a, argparse._SubParsersAction)).choices["mc"]
    text = p.format_help()
    assert "--samples SAMPLES     (default: 200)" in text and "(default: 0.99)" in text


# ------------------------------------------------------------------------------------------- table sizes
def stated_sizes_help(text: str) -> tuple[int, int]:
    m = re.search(r"default (\d+) at typ, (\d+) at slow, fast and every VDDL-sweep point", text)
    assert m, text
    return int(m.group(1)), int(m.group(2))


def stated_sizes_readme(text: str) -> tuple[int, int]:
    m = re.search(r"Tables: (\d+)x\1 \(slew x load\) at typ, (\d+)x\2 at slow, fast and every point of the VDDL "
                  r"sweep,\s+1\.20 V included", text)
    assert m, "README 'Using the views' states the table sizes"
    return int(m.group(1)), int(m.group(2))


def corner_of(lib_name: str) -> str:
    return re.fullmatch(r"tide_step_(\w+)\.lib", lib_name).group(1)


def size_problems(lib_name: str, text: str) -> list[str]:
    """Every template and every timing and energy table of a Liberty against the size its corner takes
    (charz.table_points; energy tables on at most liberty.POWER_POINTS of those points per axis)."""
    n = charz.table_points(corner_of(lib_name))
    ne = min(n, liberty.POWER_POINTS)
    bad = []
    for kind, name, i1, i2 in re.findall(r"(lu_table_template|power_lut_template) \((\w+)\) \{[^}]*?"
                                         r"index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\)", text):
        want = n if kind == "lu_table_template" else ne
        got = (len(i1.split(",")), len(i2.split(",")))
        if got != (want, want):
            bad.append(f"{lib_name}: {kind} {name} is {got[0]}x{got[1]}, the corner takes {want}x{want}")
    for m in re.finditer(r"\b(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) "
                         r"\((\w+)\) \{\s*values \(([^;]*)\);", text):
        rows = re.findall(r"\"([^\"]*)\"", m.group(3))
        want = ne if m.group(1).endswith("_power") else n
        got = (len(rows), len(rows[0].split(",")))
        if got != (want, want):
            bad.append(f"{lib_name}: a {m.group(1)} table ({m.group(2)}) is {got[0]}x{got[1]}, the corner takes "
                       f"{want}x{want}")
    return bad


def test_table_sizes_of_help_readme_and_code_agree():
    assert stated_sizes_help(help_of("views", "--table")) == (charz.TABLE_POINTS, charz.OTHER_POINTS)
    assert stated_sizes_readme((ROOT / "README.md").read_text()) == (charz.TABLE_POINTS, charz.OTHER_POINTS)
    assert charz.table_points("typ") == charz.TABLE_POINTS
    for c in [*sim.CORNERS, *sim.SWEEP_CORNERS]:
        if c != "typ":
            assert charz.table_points(c) == charz.OTHER_POINTS, c


@pytest.mark.parametrize("lib", sorted(p.name for p in VIEWS.glob("tide_step_*.lib")))
def test_every_committed_table_has_the_stated_size(lib):
    text = (VIEWS / lib).read_text()
    assert re.search(r"cell_rise \(\w+\) \{", text), lib
    assert size_problems(lib, text) == []


def test_planted_table_of_another_size_is_caught():
    """The typ library's 4x4 tables under the name of the 1.20 V sweep file (how it was written before): caught;
    the slow library's own 3x3 ones under that name: not. One table of the slow library cut to 2 rows: caught."""
    typ = (VIEWS / "tide_step_typ.lib").read_text()
    slow = (VIEWS / "tide_step_slow.lib").read_text()
    assert size_problems("tide_step_typ_vddl1p20.lib", typ)
    assert size_problems("tide_step_typ_vddl1p20.lib", slow) == []
    m = re.search(r"cell_fall \(\w+\) \{\s*values \( \\\n\s*(\"[^\"]*\", \\\n\s*)", slow)
    assert m, "a 3-row table"
    cut = slow[:m.start(1)] + slow[m.end(1):]
    bad = size_problems("tide_step_slow.lib", cut)
    assert len(bad) == 1 and "cell_fall" in bad[0], bad
