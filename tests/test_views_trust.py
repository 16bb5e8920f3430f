"""Views that real flows can trust: the committed Liberty, LEF and Verilog in views/ checked as a
library user would, plus the few simulations that tie them to the circuits and the reports.

Every committed Liberty is parsed: tables monotonic in load, no negative internal energy or leakage without a
reason written beside it, every cell dont_use with a footprint, std_cell_main_rail on the output supply,
related_pg_pin on leakage, pin caps consistent with reports/level_converters.md (same method; the report is
schematic, the Liberty extracted: the difference must be explained by the layout's input-net capacitance in
reports/layout_quality.json), isolation cells whose Liberty, Verilog and circuit agree, level shifter voltage
ranges from the Monte Carlo. OpenROAD: `set_isolation ... -clamp_value 1` with use_interface_cell picks one of
our isolation cells by its attributes; buffer_ports and repair_design insert none of our cells. OpenSTA reads
every VDDL-sweep Liberty. The testbenches, netlists, UPF and scripts the tests write are tests/cases/views_trust.
"""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import case, case_text

from tide_step.charz import benches, sim
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.views import liberty
from tide_step.views import build as views

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
LIBS = sorted(VIEWS.glob("tide_step_*.lib"))
BASE = ("typ", "slow")   # needed by the block (blocks/tide_block); any other committed corner is checked the same
PLATFORM = Path(__import__("os").environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2"


def _tool(name):
    exe = shutil.which(name)
    if not exe:
        pytest.fail(f"{name} not on PATH: this test needs the real tool")
    return exe


def _cells(lib: Path) -> dict[str, str]:
    return {m.group(1): m.group(2) for m in re.finditer(r"^  cell \((\w+)\) \{$(.*?)^  \}$", lib.read_text(),
                                                          re.M | re.S)}


def _groups(body: str, head: str) -> list[str]:
    """Bodies of the groups `head () {` ... matching `}` (brace-counted)."""
    out = []
    for m in re.finditer(re.escape(head) + r" \(\) \{", body):
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(body[i], 0)
            i += 1
        out.append(body[m.end():i - 1])
    return out


def _pin(body: str, pin: str) -> str:
    m = re.search(r"^    pin \(" + pin + r"\) \{$(.*?)^    \}$", body, re.M | re.S)
    assert m, pin
    return m.group(1)


def _source_specs():
    out = {}
    for p in sorted((ROOT / "cells").glob("*.cir")):
        for sub in parse_cdl(p).values():
            out[sub.name] = liberty.cell_spec(sub, synth.cell_options(p, sub), 1.0)
    return out


def test_committed_liberty_files_cover_the_corners_and_the_vddl_sweep():
    names = {p.stem for p in LIBS}
    for c in BASE:
        assert f"tide_step_{c}" in names, names
    items = [(None, None, s) for s in _source_specs().values()]
    for corner, its in views.sweep_cells(items, ROOT / "reports/mc_study.md").items():
        lib = VIEWS / f"tide_step_{corner}.lib"
        want = {it[2].name for it in its}
        if not want:
            assert not lib.exists(), lib
            continue
        assert lib.is_file(), lib
        assert set(_cells(lib)) == want, (corner, sorted(set(_cells(lib)) ^ want))
        assert f"VDDL {sim.corner(corner)[2]} V" in lib.read_text().splitlines()[0]


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_tables_monotonic_in_load(lib):
    bad = []
    for cell, arcs_ in liberty.read_tables(lib).items():
        for (pin, out), tabs in arcs_.items():
            for name in liberty.TABLES:
                for i, j in liberty.non_monotonic(tabs[name][2], digits=liberty.LIB_DIGITS):
                    bad.append(f"{cell} {pin}->{out} {name} row {i}: {tabs[name][2][i]}")
    assert not bad, "\n".join(bad[:10])


def test_the_monotonic_check_catches_a_glitch():
    row = [2.367, 2.373, 1.757, 2.400]            # slow tgblc_x2 cell_fall of the views before the settle rule
    assert liberty.non_monotonic([row]) == [(0, 2)]
    assert liberty.non_monotonic([[1.0, 1.0, 1.0001, 2.0]]) == []
    # read back from a Liberty (4 significant digits) two values may each be off by half a unit in the last
    # place: 1.409 -> 1.406 is within the noise plus that rounding, the glitch above is not
    assert liberty.non_monotonic([[1.409, 1.406, 2.095]]) == [(0, 1)]
    assert liberty.non_monotonic([[1.409, 1.406, 2.095]], digits=4) == []
    assert liberty.non_monotonic([row], digits=4) == [(0, 2)]


def test_settle_rule_refuses_the_window_that_made_the_glitch():
    """slow tgblc_x2, slew 0.651 ns, 3.7 fF: the output crossed 50 % 1.84 ns after the input, the hold was 1.48 ns;
    the next edge then measured 1.76 ns instead of 2.39 ns. The rule asks for a longer window."""
    p = {"d1": 1.839e-9, "s1": 5.37e-11}
    assert not liberty._settled(p, 1, 1.085e-9, 1.479e-9)
    assert liberty._settled(p, 1, 1.085e-9, 5.9e-9)


def test_characterisation_of_a_small_cell_checks_itself(kit):
    """inv_hv_x1 (schematic) on a 3x3 grid: settled windows, tables monotonic in load, every negative energy
    within the input's own coupled charge (the bound the Liberty writer enforces)."""
    specs = _source_specs()
    spec = specs["inv_hv_x1"]
    text = sim.spice_subckt(spec.sub)
    arc = liberty.arcs(spec)[0]
    d = liberty.characterise_arc(spec, text, "typ", arc, [0.02, 0.2, 1.0], [0.001, 0.01, 0.05])
    for k in liberty.TABLES:
        assert not liberty.non_monotonic(d.tables[k]), (k, d.tables[k])
    cin = max(liberty.pin_caps(spec, text, "typ")["A"])
    bound = 3.3 * cin * 3.3
    low = min(x for t in d.energy["VDDH"].values() for r in t for x in r)
    assert low > -bound, (low, bound)
    assert min(x for r in d.energy["VDDH"]["rise_power"] for x in r) > 0    # rising output: the cell draws


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_no_negative_energy_or_leakage_without_a_reason(lib):
    bad = []
    for cell, body in _cells(lib).items():
        for g in _groups(body, "internal_power"):
            vals = [float(x) for v in re.findall(r'values \((.*?)\);', g, re.S)
                    for x in re.findall(r"-?[0-9.]+(?:e-?\d+)?", v)]
            if min(vals) < 0 and "negative_energy_reason:" not in g:
                bad.append(f"{cell}: internal_power down to {min(vals)} without negative_energy_reason")
        for m in re.finditer(r"cell_leakage_power : (\S+);", body):
            if float(m.group(1)) < 0:
                bad.append(f"{cell}: cell_leakage_power {m.group(1)}")
        for g in _groups(body, "leakage_power"):
            v = float(re.search(r"value : (\S+);", g).group(1))
            if v < 0 and "negative_leakage_reason:" not in g:
                bad.append(f"{cell}: leakage {v} without negative_leakage_reason")
            assert "related_pg_pin :" in g, (lib.name, cell, g)
    assert not bad, "\n".join(bad[:10])


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_every_cell_dont_use_with_footprint_and_main_rail(lib):
    for cell, body in _cells(lib).items():
        assert re.search(r"^    dont_use : true;$", body, re.M), (lib.name, cell)
        fp = re.search(r'^    cell_footprint : "(\w+)";$', body, re.M)
        assert fp and cell.startswith(fp.group(1)), (lib.name, cell)
        outs = re.findall(r"^    pin \((\w+)\) \{\s*direction : output;", body, re.M)
        rails = re.findall(r"pg_pin \((\w+)\) \{[^}]*std_cell_main_rail : true;", body)
        if outs:
            sup = re.search(r"related_power_pin : (\w+);", _pin(body, outs[0])).group(1)
            assert rails == [sup], (lib.name, cell, rails, sup)


def _report_cin() -> dict[str, dict[str, float]]:
    """cell -> {pin: Cin fF} from reports/level_converters.md (Cin column of the typ tables, Cin(EN))."""
    out: dict[str, dict[str, float]] = {}
    cols = None
    for ln in (ROOT / "reports/level_converters.md").read_text().splitlines():
        if not ln.startswith("|"):
            cols = None
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if cols is None:
            cols = cells
            continue
        if set("".join(cells)) <= set("-: ") or not re.match(r"^[a-z]+(_iso)?_x\d$", cells[0]):
            continue
        row = dict(zip(cols, cells))
        if "Cin fF" in row:
            out.setdefault(cells[0], {})["A"] = float(row["Cin fF"])
        if "Cin(EN) fF" in row:
            out.setdefault(cells[0], {})["EN"] = float(row["Cin(EN) fF"])
    return out


def _inv_ratio() -> float:
    text = (ROOT / "reports/signoff.md").read_text()
    cin = {lvl: float(re.search(rf"^\| {lvl} \| inv_lv_x1 \| [\d.]+ \| ([\d.]+) \|", text, re.M).group(1))
           for lvl in ("schematic", "extracted")}
    return cin["extracted"] / cin["schematic"]


LV_RATIO = _inv_ratio()


def _lv_only(cell: str, pin: str) -> bool:
    sub = parse_cdl(ROOT / f"cells/{cell}.cir")[cell]
    gated = [d for d in sub.devices if d.g == pin]
    return bool(gated) and all(d.model.startswith("sg13_lv_") for d in gated)


def test_pin_caps_agree_with_the_report():
    """Same method as the report (schematic); the Liberty is extracted: it may exceed the report by at most the
    input net's extracted capacitance counted twice (coupling to a node swinging the other way) + 0.5 fF, and
    may not fall below it by more than 5 %."""
    rep = _report_cin()
    assert len(rep) >= 12, rep
    net_cap = {c: d["net_cap"] for c, d in json.loads((ROOT / "reports/layout_quality.json").read_text())
               ["cells"].items()}
    lib = _cells(VIEWS / "tide_step_typ.lib")
    checked, bad = 0, []
    for cell, pins in rep.items():
        if cell not in lib or cell not in net_cap:
            continue
        for pin, sch in pins.items():
            m = re.search(r"^      capacitance : (\S+);", _pin(lib[cell], pin), re.M)
            assert m, (cell, pin)
            got = float(m.group(1)) * 1e3
            allow = 2 * net_cap[cell].get(pin, 0.0) * 1e15 + 0.5
            # a pin that drives only lv gates: the kit's schematic convention (pre_layout=1) adds estimated overlap
            # caps the extracted netlist (pre_layout=0) does not have; the sign-off's own inverter comparison
            # measures how much (inv_lv_x1 extracted / schematic Cin)
            low = 0.95 * (LV_RATIO if _lv_only(cell, pin) else 1.0)
            checked += 1
            if not (low * sch <= got <= sch + allow):
                bad.append(f"{cell} {pin}: Liberty {got:.2f} fF, report {sch:.2f} fF (allowance {allow:.2f} fF)")
    assert checked >= 12 and not bad, "\n".join(bad)


def test_pin_cap_method_reproduces_the_report(kit):
    """liberty.pin_caps on the schematic gives the report's figure: one method, one source of truth."""
    rep = _report_cin()
    specs = _source_specs()
    for cell in ("cclc_x1", "cclc_iso_x1"):
        got = liberty.pin_caps(specs[cell], benches.spice_of_cell(cell), "typ")
        for pin, sch in rep[cell].items():
            assert got[pin][0] * 1e3 == pytest.approx(sch, rel=0.02), (cell, pin, got[pin], sch)


def test_isolation_cells_liberty_and_verilog_agree():
    specs = _source_specs()
    vtext = (VIEWS / "tide_step.v").read_text()
    iso = [s for s in specs.values() if s.enable]
    assert len(iso) >= 15
    for lib in LIBS:
        cells = _cells(lib)
        for s in iso:
            if s.name not in cells:
                continue
            body = cells[s.name]
            assert "is_isolation_cell : true;" in body
            assert "isolation_cell_enable_pin : true;" in _pin(body, "EN")
            assert "isolation_cell_data_pin : true;" in _pin(body, "A")
            y = _pin(body, "Y")
            assert 'function : "A | !EN";' in y
            pdf = "!VDDL + !VDDH + VSS" if liberty.clamp_hold(s) == "none" else "!VDDH + VSS"
            assert f'power_down_function : "{pdf}";' in y, (lib.name, s.name)
            assert f"clamp {liberty.clamp_hold(s)}" in body, (lib.name, s.name)
    for s in iso:
        mod = re.search(r"^module " + s.name + r" \(.*?^endmodule", vtext, re.M | re.S).group(0)
        if liberty.clamp_hold(s) == "forced":
            assert "!pwr_VDDL || EN === 1'b0" in mod, mod
        elif liberty.clamp_hold(s) == "none":
            assert "assign Y = pwr_VDDH && pwr_VDDL ? (A | ~EN) : 1'bx;" in mod, mod
        else:
            assert "the latch keeps Y_q" in mod, mod
    assert {liberty.clamp_hold(s) for s in iso} == {"forced", "latched", "none"}


def test_clamp_hold_declared_matches_the_circuit(kit):
    """DC with VDDL = 0, EN = 0 from the unclamped state (Y = 0): a forced clamp ends at Y = VDDH, a latched
    one stays where it was (benches.clamp_bench's DC limit)."""
    specs = _source_specs()
    vh = sim.CORNERS["typ"][3]
    for cell, fam in (("tgblc_iso_x1", "tg"), ("cclc_iso_x1", "cclc")):
        ns = {n: (vh if v == "vh" else v) for n, v in benches.UNCLAMPED[fam].items()}
        y, _ = benches.dc_point(benches.spice_of_cell(cell), cell, "typ", 0.0, 0.0, 0.0, ns)
        want = liberty.clamp_hold(specs[cell])
        assert (y > 0.9 * vh) == (want == "forced"), (cell, want, y)


def _simulate(tb: Path, tmp_path: Path) -> tuple[dict[str, str], str]:
    """Icarus on a testbench with the committed models (power pins on): its LABEL value lines, and the output."""
    exe = tmp_path / "sim"
    c = subprocess.run([_tool("iverilog"), "-g2012", "-DUSE_POWER_PINS", "-o", str(exe), str(tb),
                        str(VIEWS / "tide_step.v")], capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    out = subprocess.run([_tool("vvp"), "-n", str(exe)], capture_output=True, text=True, timeout=60).stdout
    return dict(ln.split(" ", 1) for ln in out.splitlines() if ln[:1].isupper()), out


def test_verilog_isolation_with_vddl_off(tmp_path):
    """The committed models: forced clamp (tgblc_iso_x1) gives Y = 1 with VDDL off whatever EN and A do; the
    latched one (cclc_iso_x1) keeps what it had when VDDL went off (1 after isolating first, 0 otherwise)."""
    tb = tmp_path / "tb.v"
    tb.write_text(case_text("views_trust/isolation_vddl_off_tb.v"))
    got, out = _simulate(tb, tmp_path)
    assert got == {"ON_FOLLOW": "0 0", "OFF_UNISOLATED": "1 0", "ON_CLAMP": "1 1", "OFF_ISOLATED": "1 1"}, out


def test_verilog_latched_clamp_powers_up_clamped(tmp_path):
    """VDDH powering up with VDDL off: a latched clamp declared `clamp_powerup=1` (cclc_iso_x1) comes up at the
    clamp value; the forced one (tgblc_iso_x1) is clamped anyway; once VDDL is on both follow A again, and VDDL
    going off after that (not isolated) keeps the last value in the latched model."""
    specs = _source_specs()
    assert liberty.clamp_powerup(specs["cclc_iso_x1"]) and not liberty.clamp_powerup(specs["tgblc_iso_x1"])
    tb = tmp_path / "tb.v"
    tb.write_text(case_text("views_trust/latched_powerup_tb.v"))
    got, out = _simulate(tb, tmp_path)
    assert got == {"BOTH_OFF": "x x", "VDDH_UP": "1 1", "ON_FOLLOW": "0 0", "OFF_UNISOLATED": "1 0"}, out


def test_level_shifter_voltage_ranges_from_the_monte_carlo():
    """Every level-up converter's low end is a measured one: the study's lowest VDDL, else the VDDL at which the
    sizing pass confirmed the yield of the cell it wrote; only a cell measured by neither carries the
    characterised corners, and the comment says so."""
    specs = _source_specs()
    mc = {c: views.mc_lowest_vddl(ROOT / "reports/mc_study.md", c) for c in ("typ", "slow")}
    sized = {c: views.sizing_confirmed_vddl(ROOT / "reports/sizing.md", c) for c in ("typ", "slow")}
    assert len(mc["typ"]) >= 12
    assert sized["typ"] and all(n.endswith("_lv_x1") for n in sized["typ"]), sized
    for lib in LIBS:
        corner = lib.stem[len("tide_step_"):]
        src = "slow" if corner == "slow" else "typ"
        for cell, body in _cells(lib).items():
            s = specs[cell]
            m = re.search(r"input_voltage_range \(([\d.]+), ([\d.]+)\);", body)
            if s.level_shifter is None:
                assert "is_level_shifter" not in body, cell
                continue
            assert f"level_shifter_type : {s.level_shifter};" in body and m and "output_voltage_range" in body
            if s.level_shifter == "LH" and cell in mc[src]:
                assert float(m.group(1)) == pytest.approx(mc[src][cell]), (lib.name, cell)
            elif s.level_shifter == "LH" and cell in sized[src]:
                assert float(m.group(1)) == pytest.approx(sized[src][cell]), (lib.name, cell)
                assert "sizing confirmation (reports/sizing.md" in body, (lib.name, cell)
            elif s.level_shifter == "LH":
                assert "neither the Monte Carlo study nor the sizing pass measures this cell" in body, (lib.name, cell)
            if s.level_shifter == "HL":
                assert float(m.group(1)) >= 2.5, (cell, m.group(0))   # a 3.3 V input
    assert any(s.level_shifter == "HL" for n, s in specs.items() if n.startswith("dnlc"))


def test_opensta_reads_every_liberty(tmp_path):
    for lib in LIBS:
        tcl = tmp_path / f"{lib.stem}.tcl"
        tcl.write_text(case_text("views_trust/read_liberty.tcl", lib=lib))
        p = subprocess.run([_tool("sta"), "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                           timeout=120)
        out = p.stdout + p.stderr
        assert p.returncode == 0 and not re.search(r"^(Error|Warning)", out, re.M), (lib.name, out)
        assert f"CELLS {len(_cells(lib))}" in out, (lib.name, out)


def test_lef_classes_and_output_antenna():
    text = (VIEWS / "tide_step.lef").read_text()
    specs = _source_specs()
    macros = dict(re.findall(r"^MACRO (\S+)\n  CLASS ([A-Z ]+) ;", text, re.M))
    assert macros, "no MACRO in the LEF"
    for name, cls in macros.items():
        s = specs[name]
        want = {"fill": "CORE SPACER", "tap": "CORE WELLTAP"}.get(s.kind, "CORE")
        assert cls == want, (name, cls)
        for o in s.outputs:
            pin = re.search(rf"^MACRO {name}\n.*?^  PIN {o}\n(.*?)^  END {o}", text, re.M | re.S).group(1)
            assert re.search(r"ANTENNADIFFAREA [\d.]+ LAYER Metal1 ;", pin), (name, o)


# ------------------------------------------------------------------------------------------------ OpenROAD
def _openroad(tcl: Path) -> str:
    p = subprocess.run([_tool("openroad"), "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=300, cwd=tcl.parent)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "[ERROR" not in out, out
    return out


def _read_libs() -> str:
    return case_text("views_trust/read_libs.tcl", platform=PLATFORM, views=VIEWS)


def test_openroad_upf_isolation_picks_our_iso_cell(tmp_path):
    """Two domains; `set_isolation -clamp_value 1 -isolation_sense low` on the low domain's outputs, and
    use_interface_cell offering every cell of ours (isolation or not): OpenROAD keeps the cells whose Liberty
    says isolation cell with an enable pin and an OR function (clamp 1), takes one and wires EN to the
    isolation signal and A to the domain output."""
    specs = _source_specs()
    in_lef = set(re.findall(r"^MACRO (\S+)$", (VIEWS / "tide_step.lef").read_text(), re.M))
    ours = sorted(n for n, s in specs.items() if s.kind == "logic" and n in in_lef)   # OpenROAD 26Q2 crashes
    assert sum(specs[n].enable is not None for n in ours) >= 12                        # on an unknown lib cell
    (tmp_path / "d.v").write_text(case_text("views_trust/two_domains.v"))
    (tmp_path / "d.upf").write_text(case_text("views_trust/two_domains.upf", lib_cells=" ".join(ours)))
    tcl = tmp_path / "r.tcl"
    tcl.write_text(_read_libs() + case_text("views_trust/upf_isolation.tcl"))
    out = _openroad(tcl)
    insts = [ln.split() for ln in out.splitlines() if ln.startswith("INST ")]
    iso = [i for i in insts if i[2] in specs and specs[i[2]].enable]
    assert len(iso) == 1, out
    conn = dict(x.split("=", 1) for x in iso[0][3:])
    assert conn["EN"] == "iso_n", conn
    assert all(i[2].startswith("sg13g2_") for i in insts if i is not iso[0]), out


def test_openroad_buffer_ports_and_repair_design_insert_none_of_our_cells(tmp_path):
    """With our LEF/Liberty loaded next to the kit's, buffer_ports and repair_design (long wires, a big fanout,
    tight slew/cap limits) buffer only with kit cells: every cell of ours is dont_use."""
    (tmp_path / "d.v").write_text(case_text("views_trust/fanout40.v"))   # one inverter driving 40
    ours = set(_cells(VIEWS / "tide_step_typ.lib"))
    tcl = tmp_path / "r.tcl"
    tcl.write_text(_read_libs() + case_text("views_trust/buffer_and_repair.tcl", platform=PLATFORM))
    out = _openroad(tcl)
    masters = [ln.split()[2] for ln in out.splitlines() if ln.startswith("INST ")]
    assert len(masters) > 41, out          # buffer_ports and repair_design did insert buffers
    assert not [m for m in masters if m in ours], sorted({m for m in masters if m in ours})


def test_sizing_low_end_only_from_a_confirmed_written_cell():
    """Of the planted sizing rows only the met one whose cell was written gives a low end, per corner."""
    rows = case("views_trust/sizing_rows.md")
    assert views.sizing_confirmed_vddl(rows, "typ") == {"tgblc_lv_x1": 0.85}
    assert views.sizing_confirmed_vddl(rows, "slow") == {"tgblc_lv_x1": 0.90}
    got = views.input_ranges({"typ": {"tgblc_x1": 0.88}}, "fast", sized={"typ": {"tgblc_lv_x1": 0.85}})
    assert got["tgblc_lv_x1"][0] == 0.85 and "sizing confirmation" in got["tgblc_lv_x1"][2]
    assert got["tgblc_x1"][0] == 0.88 and "Monte Carlo" in got["tgblc_x1"][2]
