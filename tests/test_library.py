"""The specification's check of the committed views against the committed sources, on every cell:

- the LEF written from a fresh synthesis of every cell equals views/tide_step.lef, macro by macro, line by line;
- every cell group of every committed Liberty was characterised on the netlist that a fresh synthesis and
  extraction of the cell gives (its recorded source fingerprint), and its text is the one the characterisation
  wrote (its content fingerprint: a number changed afterwards no longer matches);
- a set of cells is characterised again from scratch at typ, slow and fast: every number of its groups within
  1 % (timing: or 0.5 ps) of the committed one;
- every arc of every cell re-simulated at one table point by an independent deck (tests/indep.py: its own
  Liberty reader and benches) at typ, slow and fast: delays, transitions, internal energies, the pin's
  capacitance within 10 %, and every leakage state;
- the Verilog models equal those written from the committed sources and the committed typ Liberty;
- the extracted netlist of every cell follows its function at typ and at slow;
- every cell in an abutment array (between tap cells, beside each other, mirrored and flipped) is clean in the
  kit's DRC;
- planted: a LEF pin moved off its shape, a Liberty delay table halved, one number changed by 1 %, a delay
  beyond the re-simulation's bound on each side and one just inside.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest
import yaml

import indep
import library
from library import ROOT, VIEWS

LIBS = ["tide_step_typ.lib", "tide_step_slow.lib", "tide_step_fast.lib"]
SWEEP_LIBS = sorted(p.name for p in VIEWS.glob("tide_step_typ_vddl*.lib"))
# characterised again from scratch: the case of a layout rebuilt differently (cclc_x2) and a plain logic cell
# (the cell whose internal node settles late is characterised again at the settle case's points)
REGEN = ["cclc_x2", "inv_lv_x1"]
RESIM_REL = 0.10             # the specification: one arc a cell re-simulates within 10 % of its table
ENERGY_FLOOR = 0.0005        # pJ: internal energies this close to zero are compared absolutely
LEAK_FLOOR = 0.002           # nW: below 0.001 nW the Liberty writes 0
EDGE_SEP = 0.02              # rise/fall timing and energy pairs further apart than this are ordered (tables and
                             # re-simulation agree within 0.6 % (median), 7 % at worst, over every check point)
CAP_SEP = 0.005              # rise/fall capacitance pairs likewise (they agree within 0.3 %, 0.8 % at worst)
CASES = ROOT / "tests/cases/library"
SHARED = ROOT / "tests/fixtures/shared-cases"


# ------------------------------------------------------------------------------------------------- LEF
def lef_differences(committed: str, fresh: str) -> list[str]:
    """Macros that differ (or exist on one side only), and the header/SITE when it differs."""
    a, b = library.macros(committed), library.macros(fresh)
    bad = [f"{m}: {'missing from the committed LEF' if m not in a else 'not in the sources' if m not in b else 'differs'}"
           for m in sorted(set(a) | set(b)) if a.get(m) != b.get(m)]
    head = lambda t: t.split("\nMACRO ", 1)[0]  # noqa: E731
    if head(committed) != head(fresh):
        bad.append("header/SITE differs")
    return bad


def test_committed_lef_equals_the_sources(lib_build):
    bad = lef_differences((VIEWS / "tide_step.lef").read_text(), (lib_build / "tide_step.lef").read_text())
    assert bad == [], bad


def move_pin(lef: str, cell: str, pin: str, dx: float) -> str:
    """A copy of the LEF with every RECT of PIN `pin` of MACRO `cell` moved by dx um."""
    m = library.macros(lef)[cell]
    blk = re.search(rf"(?s)  PIN {pin}\n.*?  END {pin}\n", m + "\n").group(0)
    moved = re.sub(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;",
                   lambda r: "RECT " + " ".join(f"{float(v) + (dx if i % 2 == 0 else 0):.3f}".rstrip("0").rstrip(".")
                                                for i, v in enumerate(r.groups())) + " ;", blk)
    assert moved != blk
    return lef.replace(m, m.replace(blk, moved))


def test_planted_lef_pin_moved_off_its_shape_is_caught(lib_build):
    case = yaml.safe_load((CASES / "lef_pin_moved.yaml").read_text())
    committed = (VIEWS / "tide_step.lef").read_text()
    bad = move_pin(committed, case["cell"], case["pin"], case["dx_um"])
    assert lef_differences(bad, (lib_build / "tide_step.lef").read_text()) == [f"{case['cell']}: differs"]


# --------------------------------------------------------------------------------------------- Liberty
def liberty_source_problems(lib_text: str, fresh: dict[str, str]) -> list[str]:
    """Cells whose recorded netlist fingerprint is not the fresh one, or whose text is not what was written."""
    from tide_step.views import liberty
    bad = []
    for name, lines in library.cell_groups(lib_text).items():
        src = [ln for ln in lines if ln.lstrip().startswith(liberty.SOURCE_TAG)]
        if len(src) != 1:
            bad.append(f"{name}: no source line")
            continue
        m = re.search(r"netlist (.+?); content (\w+) \*/", src[0])
        want = fresh.get(name, "none (no devices)")
        if m is None:
            bad.append(f"{name}: unreadable source line")
            continue
        if m.group(1) != want:
            bad.append(f"{name}: characterised on netlist {m.group(1)}, the sources give {want}")
        if m.group(2) != liberty.content_fingerprint(lines):
            bad.append(f"{name}: text changed after the characterisation wrote it")
    return bad


@pytest.fixture(scope="session")
def fresh_sources(lib_build) -> dict[str, str]:
    from tide_step.views import build as views
    return {p.stem: views.source_fingerprint(p.read_text()) for p in (lib_build / "extract").glob("*.spice")}


@pytest.mark.parametrize("lib", LIBS + SWEEP_LIBS)
def test_committed_liberty_was_characterised_on_the_sources(fresh_sources, lib):
    text = (VIEWS / lib).read_text()
    groups = library.cell_groups(text)
    if lib in LIBS:
        assert sorted(groups) == library.names(), "the Liberty does not hold every cell of cells/"
    bad = liberty_source_problems(text, fresh_sources)
    assert bad == [], bad


def test_planted_liberty_edits_are_caught(fresh_sources):
    """A halved delay table and a single number 1 % off: each caught, in that cell only."""
    text = (VIEWS / "tide_step_typ.lib").read_text()
    assert liberty_source_problems(text, fresh_sources) == []
    for case in yaml.safe_load((CASES / "liberty_edits.yaml").read_text()):
        bad = liberty_source_problems(scale_table(text, **case), fresh_sources)
        assert bad == [f"{case['cell']}: text changed after the characterisation wrote it"], (case, bad)


def scale_table(text: str, cell: str, related: str, table: str, factor: float, entries: str = "all") -> str:
    """A copy of a Liberty text with one timing table of `cell` (arc from `related`) scaled: every entry, or
    only the first ('first')."""
    g = "\n".join(library.cell_groups(text)[cell])
    t = re.search(rf'(?s)related_pin : "{related}";.*?{table} \([^)]*\) {{\n\s*values \( \\\n(.*?)\n\s*\);', g)
    rows = t.group(1)
    count = [0]

    def one(m):
        count[0] += 1
        v = float(m.group(0))
        return f"{v * factor:.4g}" if entries == "all" or count[0] == 1 else m.group(0)
    new_rows = re.sub(r"-?[0-9.]+(?:e[-+]?\d+)?", one, rows)
    g2 = g[:t.start(1)] + new_rows + g[t.end(1):]
    return text.replace(g, g2)


def _numbers(lines: list[str]) -> list[tuple[str, float]]:
    """(enclosing table or attribute, value) of every number of a cell group, source line left out."""
    out, where = [], ""
    for ln in lines:
        s = ln.strip()
        if s.startswith("/*"):
            continue
        m = re.match(r"(\w+) \(", s)
        if m and s.endswith("{"):
            where = m.group(1)
        key = s.split(":")[0].strip() if ":" in s and not s.startswith('"') else where
        for x in re.findall(r"(?<![\w.])-?\d+\.?\d*(?:e[-+]?\d+)?(?![\w.])", s.split("(", 1)[-1] if "values" in s else s):
            out.append((key, float(x)))
    return out


def liberty_number_differences(committed: list[str], fresh: list[str]) -> list[str]:
    a, b = _numbers(committed), _numbers(fresh)
    if [k for k, _ in a] != [k for k, _ in b]:
        return ["the groups differ in structure"]
    bad = []
    for (k, x), (_, y) in zip(a, b):
        timing = k in indep.TABLES
        if abs(x - y) > max(0.01 * max(abs(x), abs(y)), 0.0005 if timing else 0.0) and not (x == 0 == y):
            bad.append(f"{k}: committed {x:g}, regenerated {y:g}")
    return bad


@pytest.fixture(scope="session")
def regenerated(lib_build, tmp_path_factory):
    """REGEN characterised from scratch at typ, slow and fast by `tide-step views`' own characterisation."""
    from tide_step import template
    from tide_step.views import build as views
    from tide_step.views import liberty
    items = [it for it in views.load_specs(lib_build / "cells", library.SOURCES, None, log=lambda *a: None,
                                           template=template.load(library.TMPL)) if it[2].name in REGEN]
    work = tmp_path_factory.mktemp("regen")
    chars, _, _ = views.characterise(items, ["typ", "slow", "fast"], work, jobs=library.jobs(), progress=False)
    return {c: library.cell_groups(liberty.library_text(cs, c)) for c, cs in chars.items()}


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_liberty_regenerated_from_scratch_equals_the_committed(regenerated, corner):
    committed = library.cell_groups((VIEWS / f"tide_step_{corner}.lib").read_text())
    bad = {}
    for cell in REGEN:
        strip = lambda ls: [ln for ln in ls if "input_voltage_range" not in ln]  # noqa: E731 (from the study)
        d = liberty_number_differences(strip(committed[cell]), strip(regenerated[corner][cell]))
        if d:
            bad[cell] = d[:5] + ([f"... {len(d)} in all"] if len(d) > 5 else [])
    assert bad == {}, bad


def test_planted_regenerated_difference_is_caught():
    g = library.cell_groups((VIEWS / "tide_step_typ.lib").read_text())["spblc_x1"]
    text = "\n".join(g)
    for factor, caught in ((1.012, True), (1.008, False)):
        bad = scale_table(text + "\n", "spblc_x1", "A", "cell_fall", factor, entries="first")
        d = liberty_number_differences(bad.splitlines(), g)
        assert bool(d) == caught, (factor, d)


# ------------------------------------------------------------------------------------ independent re-simulation
def _drive(name: str) -> int:
    m = re.search(r"_x(\d+)$", name)
    return int(m.group(1)) if m else 1


def order_problem(what: str, table: tuple[float, float], sim: tuple[float, float], sep: float,
                  floor: float = 0.0) -> str | None:
    """A rise/fall pair of a table against the re-simulated pair: where the re-simulated edges are more than
    `sep` apart (relative; `floor` absolute), the table's pair must match them better in its own order than
    exchanged. Two edges closer than that are not told apart (an exchange moves neither by more than `sep`)."""
    (A, B), (a, b) = table, sim
    if abs(a - b) <= max(sep * max(abs(a), abs(b)), floor):
        return None
    if abs(A - a) + abs(B - b) > abs(A - b) + abs(B - a):
        return (f"{what}: table rise {A:.4g} / fall {B:.4g}, re-simulated rise {a:.4g} / fall {b:.4g}: the table "
                "matches with its edges exchanged")
    return None


def resim_problems(lib: indep.Library, name: str) -> list[str]:
    """Every arc of `name` at its check points (indep.check_points: the middle point, and where a rise/fall
    pair is close there, the point where it is furthest apart), every leakage state: what differs from the table
    by more than the bounds, and every rise/fall pair whose order the re-simulation contradicts, as lines."""
    cell = lib.cells[name]
    # the capacitance load unit: inv_hv_x1's input of this library, or of the typ library (the VDDL sweep holds
    # converters only; its process, temperature and VDDH are typ's)
    ref = lib if "inv_hv_x1" in lib.cells else _lib(VIEWS / "tide_step_typ.lib")
    cin = float(ref.cells["inv_hv_x1"].pins["A"]["capacitance"])
    bad = []
    for t in cell.timing:
        if not t.tables:
            continue
        pts = indep.check_points(t)
        runs = indep.simulate_points(lib, cell, t, pts, _drive(name), cin)
        for k, (cp, r) in enumerate(zip(pts, runs)):
            sl, ld = cp.slew, cp.load
            where = f"{name} {t.related}->{t.pin} {lib.name} slew {sl} load {ld}"
            for key in indep.TABLES:
                want = indep.table_value(t.tables[key], sl, ld)
                edge = key.split("_")[1] if key.startswith("cell") else key.split("_")[0]
                got = (r.delay if key.startswith("cell") else r.transition)[edge]
                if not indep.within(got, want, RESIM_REL):
                    bad.append(f"{where}: {key} table {want:.4g} ns, re-simulated {got:.4g} ns")
            for rk, fk in indep.TIMING_PAIRS:
                src = r.delay if rk.startswith("cell") else r.transition
                o = order_problem(f"{where}: {rk} / {fk}", (indep.table_value(t.tables[rk], sl, ld),
                                  indep.table_value(t.tables[fk], sl, ld)), (src["rise"], src["fall"]), EDGE_SEP)
                if o:
                    bad.append(o)
            if not cp.energy:
                continue        # a point for the timing tables only (its window is not the energies')
            for pg in sorted({pg for pg, _ in t.power}):
                tab = {e: indep.table_value(t.power[(pg, f"{e}_power")], sl, ld) for e in ("rise", "fall")}
                for e in ("rise", "fall"):
                    # the energies' bound at the middle point (at the extremes an internal energy is the small
                    # difference of the supply's charge and the load's, which the bound is not meant for)
                    if k == 0 and not indep.within(r.energy[(pg, e)], tab[e], RESIM_REL, ENERGY_FLOOR):
                        bad.append(f"{where}: {pg} {e}_power table {tab[e]:.4g} pJ, re-simulated "
                                   f"{r.energy[(pg, e)]:.4g} pJ")
                sim = x, y = r.energy[(pg, "rise")], r.energy[(pg, "fall")]
                if k > 0 and not any(indep.within(x, a, RESIM_REL, ENERGY_FLOOR) and
                                     indep.within(y, b, RESIM_REL, ENERGY_FLOOR)
                                     for a, b in ((tab["rise"], tab["fall"]), (tab["fall"], tab["rise"]))):
                    # away from the middle point the energies are ordered only where the re-simulation
                    # reproduces them (in one order or the other): the CMLC cells' VDDL energies at the largest
                    # loads depend on how long their floating mirror nodes had, 10-17 % from a DC start
                    continue
                o = order_problem(f"{where}: {pg} rise_power / fall_power", (tab["rise"], tab["fall"]), sim,
                                  EDGE_SEP, ENERGY_FLOOR)
                if o:
                    bad.append(o)
        pin = cell.pins[t.related]
        where = f"{name} {t.related}->{t.pin} {lib.name}"
        cap = runs[0].cap
        for edge in ("rise", "fall"):
            want = float(pin[f"{edge}_capacitance"])
            if not indep.within(cap[edge], want, RESIM_REL):
                bad.append(f"{where}: {t.related} {edge}_capacitance {want:.4g} pF, re-simulated {cap[edge]:.4g} pF")
        o = order_problem(f"{where}: {t.related} rise_capacitance / fall_capacitance",
                          (float(pin["rise_capacitance"]), float(pin["fall_capacitance"])),
                          (cap["rise"], cap["fall"]), CAP_SEP)
        if o:
            bad.append(o)
    if cell.leakage:
        lk = indep.leakage(lib, cell)
        for when, pg, want in cell.leakage:
            key = next(k for k in lk if k[1] == pg and set(k[0].split("&")) == set(when.split("&")))
            if not indep.within(lk[key], want, RESIM_REL, LEAK_FLOOR):
                bad.append(f"{name} {lib.name}: leakage {when} {pg} {want:.4g} nW, re-simulated {lk[key]:.4g} nW")
    return bad


_LIBS: dict = {}


def _lib(path: Path) -> indep.Library:
    if path not in _LIBS:
        _LIBS[path] = indep.read_liberty(path)
    return _LIBS[path]


def _use_extraction(lib_build, name):
    indep.EXTRACTED[name] = (lib_build / "extract" / f"{name}.spice").read_text()


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("name", library.names())
def test_every_arc_resimulates_within_its_table(lib_build, name, corner):
    lib = _lib(VIEWS / f"tide_step_{corner}.lib")
    if not lib.cells[name].timing and not lib.cells[name].leakage:
        assert lib.cells[name].pins.keys() <= {"VDDL", "VDDH", "VSS"} or name.startswith(("fill", "tap")), name
        return
    _use_extraction(lib_build, name)
    bad = resim_problems(lib, name)
    assert bad == [], bad


SWEEP_CELLS = [(lib, m.group(1)) for lib in SWEEP_LIBS
               for m in re.finditer(r"^  cell \((\w+)\) \{$", (VIEWS / lib).read_text(), re.M)]


@pytest.mark.parametrize("lib_name,name", SWEEP_CELLS)
def test_every_arc_of_the_vddl_sweep_resimulates(lib_build, lib_name, name):
    lib = _lib(VIEWS / lib_name)
    _use_extraction(lib_build, name)
    bad = resim_problems(lib, name)
    assert bad == [], bad


def test_planted_delay_past_the_bound_is_caught(lib_build, tmp_path):
    """spblc_x1's A->Y cell_rise scaled by 0.5 (the specification's damage), 0.88 and 1.12 (just past 10 % on
    each side): caught; 0.95 and 1.05 (inside): not."""
    text = (VIEWS / "tide_step_typ.lib").read_text()
    _use_extraction(lib_build, "spblc_x1")
    for factor, caught in ((0.5, True), (0.88, True), (1.12, True), (0.95, False), (1.05, False)):
        p = tmp_path / f"x{factor}.lib"
        p.write_text(scale_table(text, "spblc_x1", "A", "cell_rise", factor))
        bad = resim_problems(indep.read_liberty(p), "spblc_x1")
        assert bool([b for b in bad if "cell_rise" in b]) == caught, (factor, bad)
        assert not [b for b in bad if "cell_rise" not in b], (factor, bad)


# ------------------------------------------------------------------------------ a rise and a fall exchanged
def _values_span(group: str, start: int, table: str) -> tuple[int, int]:
    """(start, end) of the values block of the first `table` group at or after `start` in a cell group."""
    m = re.compile(rf"{table} \([^)]*\) {{\n\s*values \( \\\n(.*?)\n\s*\);", re.S).search(group, start)
    assert m, table
    return m.span(1)


def exchange(text: str, cell: str, related: str, a: str, b: str, pg: str | None = None) -> str:
    """A copy of a Liberty text with two tables of one arc of `cell` exchanged (timing tables, or with `pg` the
    internal_power tables of that supply), or with a = b = 'capacitance' the input pin's rise and fall
    capacitance; the cell group's content fingerprint is then written again the way the views writer computes
    it, as a writer that had exchanged them would have written it."""
    from tide_step.views import liberty
    lines = library.cell_groups(text)[cell]
    g = "\n".join(lines)
    if a == "capacitance":
        pin = re.search(rf"pin \({related}\) {{.*?rise_capacitance : ([^;]+);\s*fall_capacitance : ([^;]+);", g, re.S)
        g2 = g[:pin.start(1)] + pin.group(2) + g[pin.end(1):pin.start(2)] + pin.group(1) + g[pin.end(2):]
    else:
        head = (rf'internal_power \(\) {{\n\s*related_pin : "{related}";\n\s*related_pg_pin : {pg};' if pg
                else rf'timing \(\) {{\n\s*related_pin : "{related}";')
        at = re.search(head, g).end()
        (sa, ea), (sb, eb) = _values_span(g, at, a), _values_span(g, at, b)
        assert ea < sb
        g2 = g[:sa] + g[sb:eb] + g[ea:sb] + g[sa:ea] + g[eb:]
    new = g2.split("\n")
    fp = liberty.content_fingerprint(new)
    new = [re.sub(r"content \w+ \*/", f"content {fp} */", ln) if ln.lstrip().startswith(liberty.SOURCE_TAG) else ln
           for ln in new]
    return text.replace(g, "\n".join(new))


def test_swapped_edge_case_is_caught(lib_build, fresh_sources, tmp_path):
    """The case: spblc_x2 A -> Y rise_transition and fall_transition exchanged in the typ library, its content
    fingerprint written again: the fingerprints cannot tell (they record what was written, not what is true);
    the re-simulation names the arc and the pair."""
    case = yaml.safe_load((SHARED / "c-swapped-edge/case.yaml").read_text())
    text = (ROOT / case["liberty"]).read_text()
    cell, arc = case["cell"], case["arc"]
    bad_text = exchange(text, cell, arc["related_pin"], "rise_transition", "fall_transition")
    assert bad_text != text
    assert [b for b in liberty_source_problems(bad_text, fresh_sources) if b.startswith(cell + ":")] == []
    p = tmp_path / "swapped.lib"
    p.write_text(bad_text)
    _use_extraction(lib_build, cell)
    bad = resim_problems(indep.read_liberty(p), cell)
    assert [b for b in bad if f"{cell} {arc['related_pin']}->{arc['pin']}" in b
            and "rise_transition / fall_transition" in b], bad


# Exchanges of every kind of pair, each where its two edges are close: among the arcs of the committed
# libraries, ones whose re-simulated edges are least apart at their check points while still above the bounds
# (cell_rise/cell_fall 3.7 % and 5.1 %, transitions 4.4 % and 5.0 %, energies 4.9 % on VDDH and 3.6 % on
# VDDL, capacitances 0.8 %), in the typ, slow and fast libraries.
SWAPS = [("tide_step_typ.lib", "cmlc_iso_x4", "EN", "cell_rise", "cell_fall", None),
         ("tide_step_slow.lib", "cmlc_iso_x4", "A", "cell_rise", "cell_fall", None),
         ("tide_step_typ.lib", "tgblcg_iso_x4", "A", "rise_transition", "fall_transition", None),
         ("tide_step_fast.lib", "tgblcg_iso_x4", "A", "rise_transition", "fall_transition", None),
         ("tide_step_slow.lib", "tgblc_iso_x4", "A", "rise_power", "fall_power", "VDDH"),
         ("tide_step_typ.lib", "cmlc_iso_x1", "EN", "rise_power", "fall_power", "VDDL"),
         ("tide_step_typ.lib", "cmlc_x1", "A", "capacitance", "capacitance", None)]


@pytest.mark.parametrize("lib_name,cell,related,a,b,pg", SWAPS)
def test_planted_exchanged_pair_is_caught(lib_build, tmp_path, lib_name, cell, related, a, b, pg):
    text = (VIEWS / lib_name).read_text()
    p = tmp_path / lib_name
    p.write_text(exchange(text, cell, related, a, b, pg))
    _use_extraction(lib_build, cell)
    bad = resim_problems(indep.read_liberty(p), cell)
    what = {"capacitance": "rise_capacitance / fall_capacitance", "rise_power": f"{pg} rise_power / fall_power",
            "cell_rise": "cell_rise / cell_fall", "rise_transition": "rise_transition / fall_transition"}[a]
    assert [x for x in bad if what in x and "exchanged" in x], bad


def test_order_rule_bounds():
    """The order rule alone, on each side of its bound: edges 2.1 % apart exchanged are caught, 1.9 % apart
    are not told apart; a pair in its own order within the bound passes; below the absolute floor nothing."""
    a, b = 1.0, 1.0 / (1 - 0.021)
    assert order_problem("x", (b, a), (a, b), EDGE_SEP)
    assert order_problem("x", (a, b), (a, b), EDGE_SEP) is None
    c = 1.0 / (1 - 0.019)
    assert order_problem("x", (c, a), (a, c), EDGE_SEP) is None
    assert order_problem("x", (2e-4, 1e-4), (1e-4, 2e-4), EDGE_SEP, ENERGY_FLOOR) is None
    assert order_problem("x", (0.0072, 0.0074), (0.0074, 0.0072), CAP_SEP)       # 2.7 % apart, exchanged


# ------------------------------------------------------------------------ the late-settling internal node
def test_settle_case_the_characterisation_and_the_committed_tables(lib_build, tmp_path):
    """The points of the case: the characterisation's own run at each point, the independent re-simulation and
    the committed table all within 3 % of the expected value (measured from the DC operating point)."""
    from tide_step.charz import tables
    from tide_step.netlist import parse_cdl
    from tide_step.layout import synth
    from tide_step.views import liberty
    case = yaml.safe_load((SHARED / "c-lib-settle/case.yaml").read_text())
    for pt in case["points"]:
        name, sl, ld = pt["cell"], pt["input_transition_ns"], pt["total_output_net_capacitance_pF"]
        lib = _lib(ROOT / pt["liberty"])
        corner = lib.name.rsplit("_", 1)[-1]
        t = next(x for x in lib.cells[name].timing if x.related == case["arc"]["related_pin"])
        committed = indep.table_value(t.tables[case["entry"]], sl, ld)
        _use_extraction(lib_build, name)
        r = indep.simulate_arc(lib, lib.cells[name], t, sl, ld, _drive(name),
                               float(lib.cells["inv_hv_x1"].pins["A"]["capacitance"]))
        src = ROOT / f"cells/{name}.cir"
        sub = parse_cdl(src)[name]
        spec = liberty.cell_spec(sub, synth.cell_options(src, sub), 1.0)
        arc = next(a for a in liberty.arcs(spec) if a.pin == t.related and a.out == t.pin)
        own = tables.characterise_arc(spec, indep.EXTRACTED[name], corner, arc, [sl], [ld]).tables[case["entry"]][0][0]
        got = {"committed table": committed, "independent": r.delay["fall"], "characterisation": own}
        print(name, corner, got, "expected", pt["expected_ns"])
        for what, v in got.items():
            assert abs(v - pt["expected_ns"]) <= 0.03 * pt["expected_ns"], (name, corner, what, v, pt)


def test_settle_rule_flags_an_edge_just_past_its_bound():
    from tide_step.charz import tables
    rel, ab = tables.SETTLE_REF_TOL
    longer = {"d2": 600e-12, "s2": 70e-12}
    assert tables.settle_mismatch({"d2": 600e-12 * (1 + rel * 1.05), "s2": 70e-12}, longer, 2)
    assert tables.settle_mismatch({"d2": 600e-12 * (1 - rel * 1.05), "s2": 70e-12}, longer, 2)
    assert tables.settle_mismatch({"d2": 600e-12, "s2": 70e-12 * (1 + rel * 1.05)}, longer, 2)
    assert not tables.settle_mismatch({"d2": 600e-12 * (1 + rel * 0.95), "s2": 70e-12 * (1 - rel * 0.95)}, longer, 2)
    small = {"d2": 20e-12, "s2": 10e-12}   # short delays: the absolute bound
    assert not tables.settle_mismatch({"d2": 20e-12 + ab * 0.9, "s2": 10e-12}, small, 2)
    assert tables.settle_mismatch({"d2": 20e-12 + ab * 1.1, "s2": 10e-12}, small, 2)


# ---------------------------------------------------------------------------------------------- Verilog
def test_committed_verilog_equals_the_sources(lib_build):
    from tide_step import template
    from tide_step.views import build as views
    from tide_step.views import liberty, verilog
    items = views.load_specs(lib_build / "cells", library.SOURCES, None, log=lambda *a: None,
                             template=template.load(library.TMPL))
    typ = VIEWS / "tide_step_typ.lib"
    fresh = verilog.library_text([s for _, _, s in items], liberty.mid_delays(typ), typ.name)
    assert (VIEWS / "tide_step.v").read_text().rstrip("\n") == fresh.rstrip("\n")


# ------------------------------------------------------------------------------- function on extraction
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", library.names())
def test_extracted_cell_follows_its_function(lib_build, name, corner):
    from tide_step.layout import synth
    from tide_step.netlist import parse_cdl
    from tide_step.signoff import truth
    src = next(p for p in library.SOURCES if name in parse_cdl(p))
    sub = parse_cdl(src)[name]
    if "function" not in synth.cell_options(src, sub):
        assert not (lib_build / "extract" / f"{name}.spice").exists() or not sub.devices, name
        return
    steps = truth.check((lib_build / "extract" / f"{name}.spice").read_text(), sub, corner)
    assert steps and truth.failures(steps) == [], truth.failures(steps)


# ------------------------------------------------------------------------------------------ abutment array
def abutment_array(cells: dict[str, Path], out: Path, height: int) -> None:
    """Rows of every cell: (1) each cell between two tap cells, (2) all cells abutting each other, each row
    once as drawn, once mirrored about y (MY), and flipped (MX) onto the row above so that the rails meet."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tide_array")
    idx, width = {}, {}
    for n, g in cells.items():
        src = db.Layout()
        src.read(str(g))
        c = ly.create_cell(n)
        c.copy_tree(src.top_cell())
        idx[n] = c.cell_index()
        width[n] = src.top_cell().bbox_per_layer(src.find_layer(189, 4)).width()
    names = sorted(n for n in cells if n != "tap")
    seqs = [[m for n in names for m in ("tap", n)] + ["tap"], names]
    y = 0
    for seq in seqs:
        for mirror_y in (False, True):
            for flip in (False, True):          # R0 row, and the row above it flipped about the shared edge
                x = 0
                for n in (seq[::-1] if flip else seq):
                    w = width[n]
                    if flip:
                        t = db.Trans(2 if mirror_y else 0, not mirror_y, x + (w if mirror_y else 0), y + 2 * height)
                    else:
                        t = db.Trans(2 if mirror_y else 0, mirror_y, x + (w if mirror_y else 0), y)
                    top.insert(db.CellInstArray(idx[n], t))
                    x += w
            y += 2 * height + 10_000
    ly.write(str(out))


def test_every_cell_in_an_abutment_array_is_drc_clean(lib_build, tmp_path):
    from tide_step import template
    from tide_step.signoff import check
    t = template.load(library.TMPL)
    cells = {p.stem: p for p in sorted((lib_build / "cells").glob("*.gds"))}
    assert sorted(cells) == library.names()
    abutment_array(cells, tmp_path / "array.gds", t.height)
    drc = check.run_drc(tmp_path / "array.gds", "tide_array", tmp_path / "drc", mp=library.jobs())
    assert drc.markers == {}, drc.markers


# ------------------------------------------------------------------ views take only the signed-off layout
def test_views_refuse_a_layout_that_is_not_the_signed_off_one(lib_build, tmp_path):
    """The sign-off report records each cell's GDS hash; a GDS written afterwards (a shape one grid step off)
    is refused with the cell named, the signed-off one is taken."""
    import klayout.db as db
    from conftest import case_text
    from tide_step.errors import UserError
    from tide_step.signoff.run import gds_sha
    from tide_step.views import build as views
    cells = tmp_path / "cells"
    cells.mkdir()
    for ext in ("gds", "cdl"):
        shutil.copy(lib_build / f"cells/inv_lv_x1.{ext}", cells / f"inv_lv_x1.{ext}")
    report = tmp_path / "signoff.md"
    report.write_text(case_text("views/signoff_hashes.md", sha=gds_sha(cells / "inv_lv_x1.gds")))
    assert [s.name for _, _, s in views.load_specs(cells, library.SOURCES, report, log=lambda *a: None)] == ["inv_lv_x1"]
    ly = db.Layout()
    ly.read(str(cells / "inv_lv_x1.gds"))
    c = ly.top_cell()
    li = ly.find_layer(8, 0)
    shapes = list(c.shapes(li).each())
    shapes[0].box = shapes[0].bbox().moved(5, 0)
    ly.write(str(cells / "inv_lv_x1.gds"))
    with pytest.raises(UserError, match=r"inv_lv_x1\.gds: not the layout .* signed off"):
        views.load_specs(cells, library.SOURCES, report, log=lambda *a: None)
