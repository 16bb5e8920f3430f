"""views: LEF, Liberty and Verilog checked with the real tools (OpenSTA, OpenROAD, Icarus) and ngspice.

A few cells are synthesised and characterised here (small 4x4 tables, typ and slow) into a folder shared
by the xdist workers (built once, under a file lock); the committed views/ files are checked too when
present. Level shifters: two constructed ones (plain and isolation, tests/cases/views/level_shifters.cir)
are characterised from their schematic and their Liberty/Verilog checked the same way (the real converters
are characterised by `tide-step views` in the main job and their committed views checked here). The other
inputs the tests write (netlists, scripts, a sign-off report) are tests/cases/views as well.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import apply_edits, case_text, case_yaml, edited

from tide_step.charz import sim
from tide_step.errors import UserError
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.views import liberty, verilog
from tide_step.views import build as views

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules/sg13g2.yaml"
TMPL = ROOT / "tmpl/two_rail.yaml"
CLI = ROOT / ".venv/bin/tide-step"
CELLS = ["inv_lv_x1", "inv_hv_x1", "buf_hv_x1", "tiehi_lv", "tielo_hv"]
SLEWS = [0.02, 0.06, 0.15, 0.4]            # ns, 20-80 %
LOADS = [0.002, 0.006, 0.015, 0.04]        # pF
OFF_GRID = (0.1, 0.01)                     # between the indices on both axes
TOL = 0.05                                 # off-grid: interpolated table vs direct ngspice run
LS_CDL = case_text("views/level_shifters.cir")   # constructed level shifters (schematic only, no layout)

def _tool(name):
    exe = shutil.which(name)
    if not exe:
        pytest.fail(f"{name} not on PATH: the views tests need the real tool")
    return exe


def _ls_specs(d: Path):
    """The constructed level shifters (tests/cases/views/level_shifters.cir) and their CellSpecs."""
    cdl = d / "ls.cir"
    cdl.write_text(LS_CDL)
    return [(s, liberty.cell_spec(s, synth.cell_options(cdl, s), 20.0)) for s in parse_cdl(cdl).values()]


def _build(d: Path) -> None:
    r, t, geo = synth.load_context(RULES, TMPL)
    cells = d / "cells"
    for n in CELLS:
        synth.synth_cell(parse_cdl(ROOT / f"cells/{n}.cir")[n], r, t, geo, cells, png=False)
    items = views.load_specs(cells, sorted((ROOT / "cells").glob("*.cir")), None)
    out = d / "views"
    out.mkdir()
    views.write_lef([(g, s) for g, s, _ in items], t, out / "tide_step.lef")
    chars, secs, _ = views.characterise(items, ["typ", "slow"], d / "work", jobs=2,
                                     indices={n: (SLEWS, LOADS) for n in CELLS}, progress=False)
    for corner, cs in chars.items():
        (out / f"tide_step_{corner}.lib").write_text(liberty.library_text(cs, corner))
    (out / "tide_step.v").write_text(verilog.library_text([s for _, _, s in items],
                                                          liberty.mid_delays(out / "tide_step_typ.lib")))
    # constructed level shifters: schematic netlist, typ only, 2x2
    ls = []
    for sub, spec in _ls_specs(d):
        text = sim.spice_subckt(sub)
        ads = [liberty.characterise_arc(spec, text, "typ", a, [0.03, 0.2], [0.002, 0.02]) for a in liberty.arcs(spec)]
        st = liberty.static(spec, text, "typ")
        ls.append(liberty.CellChar(spec, "typ", ads, st["leak"], st["cin"]))
    (out / "tide_ls_typ.lib").write_text(liberty.library_text(ls, "typ", "tide_ls"))
    (d / "seconds").write_text(f"{secs:.1f}")


@pytest.fixture(scope="session")
def built(tmp_path_factory, kit) -> Path:
    """Build once for all xdist workers (shared base temp + file lock)."""
    for t in ("ngspice", "magic"):
        _tool(t)
    import library
    return library.shared_folder(tmp_path_factory, "tide_views", _build)


def _libs(built):
    libs = sorted((built / "views").glob("tide_step_*.lib")) + sorted((ROOT / "views").glob("tide_step_*.lib"))
    libs = [p for p in libs if "_vddl" not in p.name]   # the VDDL sweep holds converters only (test_views_trust)
    assert len(libs) >= 2
    return libs


# ------------------------------------------------------------------------------------------------ units
def test_expressions():
    for text, env, want in [("!A", {"A": 1}, 0), ("A&!EN", {"A": 1, "EN": 0}, 1), ("A B + C", {"A": 0, "B": 1, "C": 1}, 1),
                            ("(A+B)'", {"A": 0, "B": 0}, 1), ("1", {}, 1), ("A^B", {"A": 1, "B": 1}, 0)]:
        ast = liberty.parse_expr(text)
        assert liberty.expr_eval(ast, env) == want, text
        assert liberty.expr_eval(liberty.parse_expr(liberty.expr_text(ast)), env) == want
    with pytest.raises(UserError):
        liberty.parse_expr("A &")


def _source_specs():
    """CellSpecs of every cell in cells/*.cir; cells still without a *.TIDE function line (work in progress
    elsewhere) are left out."""
    out = []
    for p in sorted((ROOT / "cells").glob("*.cir")):
        for s in parse_cdl(p).values():
            try:
                out.append(liberty.cell_spec(s, synth.cell_options(p, s), 1.0))
            except UserError as e:
                if "no *.TIDE function" not in str(e):
                    raise
    return out


def test_signed_off_cells_from_the_report(tmp_path):
    r = tmp_path / "signoff.md"
    r.write_text(case_text("views/signoff_report.md"))
    assert views.signed_off(r) == {"a": True, "b": False, "c": False, "d": False, "e": True}
    assert views.signed_off(tmp_path / "missing.md") is None


def test_cell_kinds_from_the_netlists():
    kinds = {s.name: s for s in _source_specs()}
    for spec in kinds.values():
        # a level shifter: data input on VDDL, output on VDDH (lv+hv devices, or hv only with supply_A=VDDL)
        data = {spec.pin_supply[p] for p in spec.inputs if p != spec.enable}
        lh = spec.kind == "logic" and data == {"VDDL"} and {spec.pin_supply[o] for o in spec.outputs} == {"VDDH"}
        assert (spec.level_shifter == "LH") == lh, spec.name
        assert (spec.enable is not None) == ("enable" in spec.opts)
        if re.match(r"(inv|buf|tie)", spec.name):
            assert spec.level_shifter is None, spec.name
    assert kinds["inv_lv_x1"].pin_supply == {"A": "VDDL", "Y": "VDDL"} and kinds["inv_lv_x1"].kind == "logic"
    assert kinds["buf_hv_x4"].pin_supply == {"A": "VDDH", "X": "VDDH"}
    assert kinds["tiehi_hv"].kind == "tie" and kinds["fill_1"].kind == "fill" and kinds["tap"].kind == "tap"
    assert [(a.pin, a.sense) for a in liberty.arcs(kinds["inv_hv_x1"])] == [("A", "negative_unate")]


def test_level_shifter_detection_and_liberty_attributes(built, tmp_path):
    specs = dict((s.name, spec) for s, spec in _ls_specs(tmp_path))
    ls, iso = specs["lsup_x1"], specs["lsupiso_x1"]
    assert ls.level_shifter == "LH" and ls.enable is None
    assert ls.pin_supply == {"A": "VDDL", "Y": "VDDH"} and ls.supplies_used == ["VDDL", "VDDH"]
    assert iso.level_shifter == "LH" and (iso.enable, iso.clamp, iso.enable_active) == ("EN", 0, 1)
    text = (built / "views/tide_ls_typ.lib").read_text()
    cell = re.search(r"cell \(lsupiso_x1\) \{.*?\n  \}\n", text, re.S).group(0)
    for want in ["is_level_shifter : true;", "level_shifter_type : LH;", "input_voltage_range (1.08, 1.32);",
                 "output_voltage_range (3.0, 3.6);", "is_isolation_cell : true;", 'function : "A & !EN";',
                 'power_down_function : "!VDDH + VSS";', "related_pg_pin : VDDH;", "related_pg_pin : VDDL;"]:
        assert want in cell, want
    pin_a = re.search(r"pin \(A\) \{.*?\n    \}", cell, re.S).group(0)
    for want in ["related_power_pin : VDDL;", "input_signal_level : VDDL;", "level_shifter_data_pin : true;",
                 "isolation_cell_data_pin : true;"]:
        assert want in pin_a, want
    pin_en = re.search(r"pin \(EN\) \{.*?\n    \}", cell, re.S).group(0)
    assert "isolation_cell_enable_pin : true;" in pin_en
    pin_y = re.search(r"pin \(Y\) \{.*?\n    \}", cell, re.S).group(0)
    assert "related_power_pin : VDDH;" in pin_y and 'related_pin : "EN"' in pin_y and 'related_pin : "A"' in pin_y
    # a converter with hv devices only, its input declared on VDDL, is a level shifter too
    hv = tmp_path / "hv_only.cir"
    hv.write_text(case_text("views/lsup_hv_only.cir"))
    sub = parse_cdl(hv)["lsup_x1"]
    assert {d.domain for d in sub.devices} == {"hv"}
    spec = liberty.cell_spec(sub, synth.cell_options(hv, sub), 1.0)
    assert spec.level_shifter == "LH" and spec.pin_supply["A"] == "VDDL" and spec.supplies_used == ["VDDH"]
    # a bad clamp (EN=1 does not force Y=1) is refused
    bad = tmp_path / "bad.cir"
    bad.write_text(edited("views/lsupiso_clamp_1.yaml"))
    sub = parse_cdl(bad)["lsupiso_x1"]
    with pytest.raises(UserError, match="clamps"):
        liberty.cell_spec(sub, synth.cell_options(bad, sub), 1.0)
    # clamp_hold / clamp_powerup: an unknown value, and a power-up promise on a forced clamp, are refused by name
    opts = case_yaml("views/clamp_options.yaml")
    for opt in opts["refused"]:
        odd = tmp_path / "odd.cir"
        odd.write_text(apply_edits(LS_CDL, {"edits": [opt]}))
        sub = parse_cdl(odd)["lsupiso_x1"]
        with pytest.raises(UserError, match=re.escape(opt["error"])) as e:
            liberty.cell_spec(sub, synth.cell_options(odd, sub), 1.0)
        assert str(odd) in str(e.value) and "\n" not in str(e.value)
    # each declared hold is what the views say: none names the input supply in power_down_function
    for opt in opts["accepted"]:
        hold = opt["hold"]
        ok = tmp_path / f"{hold}.cir"
        ok.write_text(apply_edits(LS_CDL, {"edits": [opt]}))
        sub = parse_cdl(ok)["lsupiso_x1"]
        s = liberty.cell_spec(sub, synth.cell_options(ok, sub), 1.0)
        assert liberty.clamp_hold(s) == hold
        en_sup, y_sup = s.pin_supply["EN"], s.pin_supply["Y"]
        assert en_sup != y_sup
        assert (f"!{en_sup}" in liberty.power_down(s, "Y")) == (hold == "none"), (hold, liberty.power_down(s, "Y"))


# ---------------------------------------------------------------------------------------------- OpenSTA
def _sta(tcl: Path) -> str:
    p = subprocess.run([_tool("sta"), "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"^(Error|Critical)", out, re.M), out
    return out


def _arrival(out: str) -> float:
    m = re.search(r"^\s*([-\d.]+)\s+data arrival time", out, re.M)
    assert m, out
    return float(m.group(1))


def _sta_script(d: Path, libs, mid: str) -> Path:
    """tests/cases/views/sta_top.v with `mid` as its middle instance, timed by tests/cases/views/sta_paths.tcl."""
    (d / "top.v").write_text(case_text("views/sta_top.v", mid=mid))
    tcl = d / "t.tcl"
    tcl.write_text(case_text("views/sta_paths.tcl", read_liberty="\n".join(f"read_liberty {{{p}}}" for p in libs),
                             netlist=d / "top.v"))
    return tcl


def test_sta_reads_every_liberty_and_times_a_path(built, tmp_path):
    for lib in _libs(built):
        d = tmp_path / lib.stem / lib.parent.parent.name
        d.mkdir(parents=True)
        out = _sta(_sta_script(d, [lib], "buf_hv_x1 u2 (.A(n1), .X(n2));"))
        arr = _arrival(out)
        assert math.isfinite(arr) and 0.2 < arr < 5, (lib, arr)
        for inst in ("u1/Y (inv_lv_x1)", "u2/X (buf_hv_x1)", "u3/Y (inv_hv_x1)"):
            assert inst in out, (lib, inst, out)


def test_sta_times_through_the_level_shifters(built, tmp_path):
    libs = [built / "views/tide_step_typ.lib", built / "views/tide_ls_typ.lib"]
    arrs = {}
    for cell, mid in (("lsup_x1", "lsup_x1 u2 (.A(n1), .Y(n2));"), ("lsupiso_x1", "lsupiso_x1 u2 (.A(n1), .EN(en), .Y(n2));")):
        d = tmp_path / cell
        d.mkdir()
        out = _sta(_sta_script(d, libs, mid))
        arrs[cell] = _arrival(out)
        assert f"u2/Y ({cell})" in out, out
    assert all(0.3 < a < 5 for a in arrs.values()), arrs


# --------------------------------------------------------------------------------------------- OpenROAD
def test_openroad_reads_lef(built, kit, tmp_path):
    tech = kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    lefs = [built / "views/tide_step.lef"] + ([ROOT / "views/tide_step.lef"] if (ROOT / "views/tide_step.lef").is_file() else [])
    for k, lef in enumerate(lefs):
        tcl = tmp_path / f"lef{k}.tcl"
        tcl.write_text(case_text("views/openroad_read_lef.tcl", tech=tech, lef=lef))
        p = subprocess.run([_tool("openroad"), "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                           timeout=120)
        out = p.stdout + p.stderr
        assert p.returncode == 0 and "[ERROR" not in out, out
        want = set(re.findall(r"^MACRO (\S+)", lef.read_text(), re.M))
        got = {m.group(1): m.groups()[1:] for m in re.finditer(r"^MACRO (\S+) (\d+) (\d+) (\d+)", out, re.M)}
        assert want and want <= set(got), want - set(got)
        assert re.search(r"^SITE tide_step_2r 480 11340$", out, re.M), out
        assert all(h == "11340" for _w, h, _n in got.values())


def test_lef_ports_and_obs_cover_the_metal_exactly(built):
    """Every Metal1/Metal2/Via1 shape of the GDS is in exactly one pin's PORT or in OBS, and a supply pin
    carries all of its net's metal (VDDL: the Metal1 strap, the Via1 and the Metal2 track)."""
    import klayout.db as db
    text = (built / "views/tide_step.lef").read_text()
    for cell in CELLS:
        ly = db.Layout()
        ly.read(str(built / f"cells/{cell}.gds"))
        top = ly.top_cell()
        rects = views.read_lef(text)[cell].rects
        for layer, ld in (("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Via1", (19, 0))):
            li = ly.find_layer(*ld)
            drawn = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
            owners = {o: db.Region([db.Box(*(round(v * 1000) for v in r)) for r in rs])
                      for (o, ln), rs in rects.items() if ln == layer}
            union = db.Region()
            for o, reg in owners.items():
                for o2, reg2 in owners.items():
                    if o < o2:
                        assert (reg & reg2).is_empty(), (cell, layer, o, o2)
                union += reg
            assert (union.merged() ^ drawn).is_empty(), (cell, layer)
        assert {"Metal1", "Metal2", "Via1"} <= {ln for (o, ln) in rects if o == "VDDL"}, cell


# ---------------------------------------------------------------------------------------------- Icarus
def _icarus(tmp_path: Path, lib_v: Path, specs, tag: str):
    tb = tmp_path / f"tb_{tag}.v"
    tb.write_text(verilog.testbench_text(specs))
    for defs in ([], ["-DUSE_POWER_PINS"]):
        exe = tmp_path / f"sim_{tag}{'_pwr' if defs else ''}"
        c = subprocess.run([_tool("iverilog"), "-g2012", "-gspecify", *defs, "-o", str(exe), str(tb), str(lib_v)],
                           capture_output=True, text=True)
        assert c.returncode == 0 and "error" not in c.stderr.lower(), c.stderr
        r = subprocess.run([_tool("vvp"), "-n", str(exe)], capture_output=True, text=True, timeout=60)
        assert re.search(r"^PASS \d+$", r.stdout, re.M) and "FAIL" not in r.stdout, (defs, r.stdout + r.stderr)


def test_icarus_every_cell_function(built, tmp_path):
    specs = _source_specs() + [spec for _, spec in _ls_specs(tmp_path)]
    v = tmp_path / "all.v"
    delays = liberty.mid_delays(built / "views/tide_step_typ.lib")
    delays.update(liberty.mid_delays(built / "views/tide_ls_typ.lib"))
    v.write_text(verilog.library_text(specs, delays))
    text = v.read_text()
    assert "(A => Y) = (" in text and "`ifdef USE_POWER_PINS" in text
    _icarus(tmp_path, v, specs, "gen")
    _icarus(tmp_path, built / "views/tide_step.v",
            [s for s in specs if s.name in CELLS], "built")
    committed = ROOT / "views/tide_step.v"
    if committed.is_file():   # the committed model against the functions of the committed Liberty
        _icarus(tmp_path, committed, _lib_specs(ROOT / "views/tide_step_typ.lib"), "committed")


def _lib_specs(lib: Path):
    """Just enough of a CellSpec (name, pins, functions) for the testbench, read from a Liberty."""
    from types import SimpleNamespace
    out = []
    for cm in re.finditer(r"^  cell \((\w+)\) \{$(.*?)^  \}$", lib.read_text(), re.M | re.S):
        body = cm.group(2)
        pins = re.findall(r"^    pin \((\w+)\) \{\s*direction : (\w+);(?:\s*function : \"([^\"]*)\";)?", body, re.M)
        pg = re.findall(r"^    pg_pin \((\w+)\)", body, re.M)
        out.append(SimpleNamespace(
            name=cm.group(1), inputs=[p for p, d, _ in pins if d == "input"],
            outputs=[p for p, d, _ in pins if d == "output"],
            functions={p: liberty.parse_expr(f) for p, d, f in pins if d == "output"},
            sub=SimpleNamespace(pins=[p for p, _, _ in pins] + pg)))
    assert out
    return out


def test_verilog_specify_delays_come_from_the_typ_liberty(built):
    tabs = liberty.read_tables(built / "views/tide_step_typ.lib")["inv_lv_x1"][("A", "Y")]
    i1, i2, v = tabs["cell_rise"]
    r = v[len(i1) // 2][len(i2) // 2]
    assert f"(A => Y) = ({r:.3f}," in (built / "views/tide_step.v").read_text()


# ------------------------------------------------------------------------------------- off-grid accuracy
def test_off_grid_point_matches_direct_ngspice(built):
    """cell_rise of inv_lv_x1 (typ) interpolated between the table indices against (a) the independent
    sim.inverter_bench and (b) a one-point run of the characterisation bench, both on the same extracted
    netlist, within TOL."""
    slew, load = OFF_GRID
    assert SLEWS[1] < slew < SLEWS[2] and LOADS[1] < load < LOADS[2]
    tab = liberty.read_tables(built / "views/tide_step_typ.lib")["inv_lv_x1"][("A", "Y")]
    interp = liberty.interpolate(tab["cell_rise"], slew, load)
    spice = sim.extracted_netlist((built / "work/inv_lv_x1/inv_lv_x1.spice").read_text())
    inst = sim.instance(spice, "inv_lv_x1", {"A": "a", "Y": "y", "VDDL": "vdd", "VDDH": "vdd", "VSS": "0"})
    ramp = slew * 1e-9 / (liberty.SLEW_HI - liberty.SLEW_LO)
    direct = sim.inverter_bench(spice, inst, 1.2, "typ", load * 1e-12, slew=ramp)["tpd_fall"] * 1e9  # A fall -> Y rise
    src = ROOT / "cells/inv_lv_x1.cir"
    sub = parse_cdl(src)["inv_lv_x1"]
    spec = liberty.cell_spec(sub, synth.cell_options(src, sub), 1.0)
    one = liberty.characterise_arc(spec, spice, "typ", liberty.arcs(spec)[0], [slew], [load]).tables["cell_rise"][0][0]
    print(f"off-grid slew {slew} ns load {load} pF: table {interp:.4f} ns, inverter_bench {direct:.4f} ns, "
          f"one-point bench {one:.4f} ns")
    assert abs(interp - direct) / direct < TOL
    assert abs(interp - one) / one < TOL


# -------------------------------------------------------------------------------------------------- CLI
def test_cli_views_end_to_end(built, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for n in ("inv_lv_x1", "tielo_hv"):
        for ext in ("gds", "cdl"):
            shutil.copy(built / f"cells/{n}.{ext}", cells / f"{n}.{ext}")
    out = tmp_path / "views"
    p = subprocess.run([str(CLI), "views", "--corner", "typ,fast", "-j", "2", "--table", "2", "--cells", cells,
                        "-o", out, "--signoff", "none", "--work", tmp_path / "work", "--template", TMPL],
                       capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    for f in ("tide_step.lef", "tide_step_typ.lib", "tide_step_fast.lib", "tide_step.v"):
        assert (out / f).is_file(), f
    fast = (out / "tide_step_fast.lib").read_text()
    assert "voltage_map (VDDH, 3.6);" in fast and "temperature : -40;" in fast
    assert set(re.findall(r"^  cell \((\w+)\)", fast, re.M)) == {"inv_lv_x1", "tielo_hv"}
    bad = subprocess.run([str(CLI), "views", "--corner", "nominal", "--cells", cells, "-o", out, "--signoff", "none"],
                         capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 2 and "unknown corner" in bad.stderr


def test_datasheet_pages_from_the_built_views(built, tmp_path):
    """One page per cell of the freshly built views (no study, no kit reference: those panels say so); the
    figures it reads are the Liberty's (read back here and compared)."""
    from tide_step.views import datasheet, datasheet_data
    libs = datasheet_data.read_libs(built / "views", ["typ", "slow"])
    mid = liberty.mid_delays(built / "views/tide_step_typ.lib")
    inv = libs["typ"]["inv_lv_x1"]
    t = inv.arcs[("A", "Y")].timing["cell_rise"]
    assert t.values[len(t.index_1) // 2][len(t.index_2) // 2] == pytest.approx(mid["inv_lv_x1"][("A", "Y")][0])
    assert float(inv.pins["A"]["capacitance"]) > 0 and inv.leakage is not None and inv.area > 0
    slow = libs["slow"]["inv_lv_x1"].arcs[("A", "Y")].timing["cell_rise"]
    assert slow.at(0.1, 0.01) > t.at(0.1, 0.01)
    names = ["inv_lv_x1", "tiehi_lv"]
    pages = datasheet.write_all(names, built / "views", ["typ", "slow"], built / "cells", tmp_path / "none.json",
                                tmp_path / "ds", tmp_path / "none.json")
    import matplotlib.image as mpimg
    assert [p.name for p in pages] == [f"{n}.png" for n in names] + ["summary.png"]
    for p in pages:
        h, w = mpimg.imread(str(p)).shape[:2]
        assert h > w > 400                 # a portrait page
        assert p.with_suffix(".pdf").is_file()
    assert not list((tmp_path / "ds").glob("*.part*"))


def test_cache_key_ignores_magic_capacitor_order():
    """Magic numbers and orders its coupling caps differently on each run; the cache must still hit, and a
    changed value must still miss."""
    a, b, c = (case_text(f"views/cache_key_{k}.spice") for k in ("reference", "reordered", "changed_value"))
    assert views._canonical(a) == views._canonical(b) != views._canonical(c)
