"""datasheet_data: everything a datasheet page shows, read from the files other stages wrote (never typed in):

- views/tide_step_<corner>.lib: area, pins (direction, supply, capacitance), function, timing tables,
  internal-power (energy) tables, leakage per input state;
- views/tide_step.lef: the cell's size;
- the signed-off GDS (build/cells/<cell>.gds) and the kit's layer colours (sg13g2.lyp);
- the Monte Carlo study: reports/mc_study.json (written by tide_step.studies.study: per-step conversion fractions of
  the VDDL search and the per-sample delays at nominal supplies); when it is missing, build/mc/study.json plus
  the per-sample CSVs tide_step.charz.mc wrote under build/mc;
- the kit's reference cells (sg13g2_LevelUp / sg13g2_LevelDown): reports/datasheets/kitref.json
  (tide_step.charz.kitchar: the same characterisation as our Liberty, run on the kit cells' extracted layouts).

tide_step.views.datasheet draws the pages from these objects; nothing here draws."""
from __future__ import annotations

import csv
import itertools
import json
import math
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from tide_step.views import liberty

KIT_UP, KIT_DOWN = "sg13g2_LevelUp", "sg13g2_LevelDown"
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ------------------------------------------------------------------------------------------------ Liberty
@dataclass
class Table:
    index_1: list[float]          # input transition, ns
    index_2: list[float]          # output load, pF
    values: list[list[float]]     # [slew][load]

    def at(self, slew: float, load: float) -> float:
        return liberty.interpolate((self.index_1, self.index_2, self.values), slew, load)


@dataclass
class Arc:
    pin: str
    out: str
    sense: str
    timing: dict[str, Table] = field(default_factory=dict)                # TIMING name -> ns
    energy: dict[str, dict[str, Table]] = field(default_factory=dict)     # pg pin -> rise_power/fall_power, pJ


@dataclass
class CellView:
    """One cell in one Liberty corner."""
    name: str
    corner: str
    area: float
    leakage: float | None                                  # nW, cell_leakage_power
    leak_states: list[tuple[str, float]] = field(default_factory=list)   # (when, nW)
    pins: dict[str, dict[str, str]] = field(default_factory=dict)        # pin -> attributes
    functions: dict[str, str] = field(default_factory=dict)              # output -> Liberty expression
    arcs: dict[tuple[str, str], Arc] = field(default_factory=dict)
    level_shifter: str | None = None                      # LH / HL
    isolation: bool = False
    voltages: dict[str, float] = field(default_factory=dict)              # VDDL/VDDH/VSS of the corner

    @property
    def inputs(self) -> list[str]:
        return [p for p, a in self.pins.items() if a.get("direction") == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, a in self.pins.items() if a.get("direction") == "output"]


def _nums(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?", s)]


def _block(text: str, start: int) -> tuple[str, int]:
    """The body of the brace group opening at text[start] == '{' and the index after its '}'."""
    depth = 0
    for i in range(start, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:i], i + 1
    raise ValueError("unbalanced braces in Liberty")


def _groups(body: str, kind: str) -> list[tuple[str, str]]:
    """(argument, body) of every top-level `kind (arg) { ... }` group directly inside body."""
    out = []
    i = 0
    pat = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")
    while True:
        m = pat.search(body, i)
        if not m:
            return out
        inner, end = _block(body, m.end() - 1)
        if m.group(1) == kind:
            out.append((m.group(2).strip().strip('"'), inner))
        i = end


def _top(body: str) -> str:
    """body with every nested brace group removed."""
    out, depth = [], 0
    for ch in body:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        elif depth == 0:
            out.append(ch)
    return "".join(out)


def _table(body: str, templates: dict[str, tuple[list[float], list[float]]], tmpl: str) -> Table:
    i1 = re.search(r'index_1 \("([^"]*)"\)', body)
    i2 = re.search(r'index_2 \("([^"]*)"\)', body)
    idx1, idx2 = (_nums(i1.group(1)), _nums(i2.group(1))) if i1 and i2 else templates[tmpl]
    flat = _nums(re.search(r"values \((.*?)\);", body, re.S).group(1).replace("\\", " "))
    return Table(idx1, idx2, [flat[k * len(idx2):(k + 1) * len(idx2)] for k in range(len(idx1))])


def read_liberty(path: Path) -> dict[str, CellView]:
    """{cell: CellView} of one Liberty written by tide_step.views.liberty (or tide_step.charz.kitchar)."""
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    corner = re.search(r"default_operating_conditions : (\w+);", text)
    corner = corner.group(1) if corner else Path(path).stem
    lib_body = _groups(text, "library")[0][1]
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for name, b in _groups(lib_body, kind):
            templates[name] = (_nums(re.search(r'index_1 \("([^"]*)"\)', b).group(1)),
                               _nums(re.search(r'index_2 \("([^"]*)"\)', b).group(1)))
    volts = {m.group(1): float(m.group(2)) for m in re.finditer(r"voltage_map \((\w+), ([-0-9.eE+]+)\);", lib_body)}
    out: dict[str, CellView] = {}
    for name, body in _groups(lib_body, "cell"):
        top = _top(body)
        area = float(re.search(r"area : ([-0-9.eE+]+);", top).group(1))
        lk = re.search(r"cell_leakage_power : ([-0-9.eE+]+);", top)
        cv = CellView(name, corner, area, float(lk.group(1)) if lk else None, voltages=volts)
        ls = re.search(r"level_shifter_type : (\w+);", top)
        cv.level_shifter = ls.group(1) if ls and "is_level_shifter : true" in top else None
        cv.isolation = "is_isolation_cell : true" in top
        per_state: dict[str, float] = {}   # one group per (state, supply): a state's leakage is their sum
        for _, lb in _groups(body, "leakage_power"):
            w = re.search(r'when : "([^"]*)";', lb)
            k = w.group(1) if w else ""
            per_state[k] = per_state.get(k, 0.0) + float(re.search(r"value : ([-0-9.eE+]+);", lb).group(1))
        cv.leak_states = list(per_state.items())
        for pin, pb in _groups(body, "pin"):
            ptop = _top(pb)
            cv.pins[pin] = dict(re.findall(r"^\s*(\w+) : \"?([^\";]*)\"?;", ptop, re.M))
            if "function" in cv.pins[pin]:
                cv.functions[pin] = cv.pins[pin]["function"]
            for _, tb in _groups(pb, "timing"):
                rel = re.search(r'related_pin : "(\w+)"', tb).group(1)
                sense = re.search(r"timing_sense : (\w+);", tb)
                arc = cv.arcs.setdefault((rel, pin), Arc(rel, pin, sense.group(1) if sense else ""))
                for t in TIMING:
                    for tmpl, b in _groups(tb, t):
                        arc.timing[t] = _table(b, templates, tmpl)
            for _, ib in _groups(pb, "internal_power"):
                rel = re.search(r'related_pin : "(\w+)"', ib).group(1)
                pg = re.search(r"related_pg_pin : (\w+);", ib)
                arc = cv.arcs.setdefault((rel, pin), Arc(rel, pin, ""))
                d = arc.energy.setdefault(pg.group(1) if pg else "", {})
                for t in ("rise_power", "fall_power"):
                    for tmpl, b in _groups(ib, t):
                        d[t] = _table(b, templates, tmpl)
        out[name] = cv
    return out


def read_libs(views: Path, corners: list[str]) -> dict[str, dict[str, CellView]]:
    """{corner: {cell: CellView}} for the corners whose Liberty exists."""
    return {c: read_liberty(views / f"tide_step_{c}.lib") for c in corners
            if (views / f"tide_step_{c}.lib").is_file()}


# ------------------------------------------------------------------------------------------------ function
def truth_table(cv: CellView) -> tuple[list[str], list[list[int]]]:
    """(header, rows): every input combination and each output's value from the Liberty function."""
    ins = cv.inputs
    outs = [o for o in cv.outputs if o in cv.functions]
    asts = {o: liberty.parse_expr(cv.functions[o]) for o in outs}
    rows = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        env = dict(zip(ins, bits))
        rows.append(list(bits) + [liberty.expr_eval(asts[o], env) for o in outs])
    return ins + outs, rows


def lef_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    """{macro: (width, height) um} from the committed LEF."""
    if not Path(lef).is_file():
        return {}
    return {m.group(1): (float(m.group(2)), float(m.group(3))) for m in re.finditer(
        r"^MACRO (\S+)\n(?:.*\n)*?  SIZE ([0-9.]+) BY ([0-9.]+) ;", Path(lef).read_text(), re.M)}


# ------------------------------------------------------------------------------------------------ layout
@dataclass
class LayerStyle:
    name: str
    fill: str
    frame: str


def read_lyp(path: Path) -> dict[tuple[int, int], LayerStyle]:
    """(layer, datatype) -> name and colours from a KLayout layer-properties file (the kit's sg13g2.lyp)."""
    out = {}
    for p in ET.parse(str(path)).getroot().iter("properties"):
        src = (p.findtext("source") or "").split("@")[0].strip()
        m = re.fullmatch(r"(\d+)/(\d+)", src)
        if m:
            out[(int(m.group(1)), int(m.group(2)))] = LayerStyle(p.findtext("name") or src,
                                                                  p.findtext("fill-color") or "#808080",
                                                                  p.findtext("frame-color") or "#808080")
    return out


@dataclass
class Layout:
    cell: str
    bbox: tuple[float, float, float, float]                       # um
    layers: list[tuple[LayerStyle, list[list[tuple[float, float]]]]]   # drawing order, polygons in um
    labels: list[tuple[str, float, float]]                        # pin text, x, y (um)


# Layers drawn and their order (bottom first): wells and implants, then devices, then wiring.
DRAW_ORDER = [(31, 0), (46, 21), (14, 0), (7, 0), (44, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)]
BOUNDARY = (189, 4)
TEXT_LAYERS = [(8, 25), (10, 25)]


def read_layout(gds: Path, cell: str, lyp: Path) -> Layout:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell) or ly.top_cell()
    styles = read_lyp(lyp)
    layers = []
    for ld in DRAW_ORDER + [BOUNDARY]:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        polys = []
        for poly in db.Region(c.begin_shapes_rec(li)).merged().each():
            polys.append([(pt.x * ly.dbu, pt.y * ly.dbu) for pt in poly.to_simple_polygon().each_point()])
        if polys:
            layers.append((styles.get(ld, LayerStyle(f"{ld[0]}/{ld[1]}", "#808080", "#808080")), polys))
    labels = []
    for ld in TEXT_LAYERS:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        for s in c.begin_shapes_rec(li).each():
            if s.shape().is_text():
                t = s.shape().text.transformed(s.trans())
                labels.append((t.string, t.x * ly.dbu, t.y * ly.dbu))
    bli = ly.find_layer(*BOUNDARY)
    bb = c.bbox_per_layer(bli) if bli is not None and not c.bbox_per_layer(bli).empty() else c.bbox()
    return Layout(cell, (bb.left * ly.dbu, bb.bottom * ly.dbu, bb.right * ly.dbu, bb.top * ly.dbu), layers,
                  sorted(set(labels)))


# ------------------------------------------------------------------------------------------------ Monte Carlo
@dataclass
class McPoint:
    """One (cell, corner, netlist) row of the study."""
    cell: str
    corner: str
    netlist: str
    lowest_vddl: float | None
    target: float
    nominal: dict                                   # tide_step.charz.mc.summary of the nominal point
    search: list[dict]                              # vddl, converts, samples, simulated, stopped_early
    tplh: list[float] = field(default_factory=list)   # ps, converting samples at nominal supplies
    tphl: list[float] = field(default_factory=list)

    def yield_curve(self) -> list[tuple[float, float, bool]]:
        """(VDDL, fraction converting, complete) per search step, sorted by VDDL. A step stopped early (more
        failures than the target allows) has only an upper bound: (samples - failures seen) / samples."""
        out = {}
        for s in self.search:
            n = s["samples"]
            if s.get("stopped_early"):
                failed = s.get("simulated", n) - s["converts"]
                out[round(s["vddl"], 3)] = ((n - failed) / n, False)
            else:
                out[round(s["vddl"], 3)] = (s["converts"] / n, True)
        return [(v, f, ok) for v, (f, ok) in sorted(out.items())]


def _mc_csv_delays(build_mc: Path, r: dict) -> tuple[list[float], list[float]]:
    n = r["nominal"]
    f = build_mc / (f"{r['cell']}_{r['corner']}_{r['netlist']}_vddl{n['vddl']:.3f}_n{n['samples']}_s{n['seed']}.csv")
    if not f.is_file():
        return [], []
    tplh, tphl = [], []
    with f.open() as fh:
        for row in csv.DictReader(fh):
            if row["converts"] == "True":
                tplh.append(float(row["tplh"]) * 1e12)
                tphl.append(float(row["tphl"]) * 1e12)
    return tplh, tphl


def read_mc(path: Path) -> dict[tuple[str, str, str], McPoint]:
    """{(cell, corner, netlist): McPoint} from reports/mc_study.json (or build/mc/study.json with the per-sample
    CSVs beside it); {} when there is no study."""
    path = Path(path)
    if not path.is_file():
        return {}
    d = json.loads(path.read_text())
    out = {}
    if isinstance(d, dict):                       # reports/mc_study.json
        target = d.get("target", 0.99)
        for r in d["points"]:
            out[(r["cell"], r["corner"], r["netlist"])] = McPoint(
                r["cell"], r["corner"], r["netlist"], r["lowest_vddl"], target, r["nominal"], r["search"],
                r.get("tplh_ps", []), r.get("tphl_ps", []))
    else:                                         # build/mc/study.json
        for r in d:
            search = [dict(s, samples=s.get("samples", r["nominal"]["samples"])) for s in r["search"]]
            tplh, tphl = _mc_csv_delays(path.parent, r)
            out[(r["cell"], r["corner"], r["netlist"])] = McPoint(
                r["cell"], r["corner"], r["netlist"], r["lowest_vddl"], 0.99, r["nominal"], search, tplh, tphl)
    return out


def mc_for(mc: dict, cell: str, corner: str) -> McPoint | None:
    """The study row of a cell at a corner: extracted when there is one, else schematic."""
    return mc.get((cell, corner, "extracted")) or mc.get((cell, corner, "schematic"))


def static_current(p: McPoint) -> float | None:
    """Worst input state's total static supply current (A), mean over the samples at nominal supplies."""
    st = p.nominal.get("stats", {})
    states = [("ih_high", "il_high"), ("ih_low", "il_low"), ("il_hi",), ("il_lo",)]
    vals = [sum(st[k]["mean"] for k in ks) for ks in states if all(k in st for k in ks)]
    return max(vals) if vals else None


# ------------------------------------------------------------------------------------------------ kit reference
def read_kitref(path: Path) -> dict[str, dict[str, CellView]]:
    """{corner: {kit cell: CellView}} from reports/datasheets/kitref.json (tide_step.charz.kitchar)."""
    path = Path(path)
    if not path.is_file():
        return {}
    d = json.loads(path.read_text())
    out: dict[str, dict[str, CellView]] = {}
    for corner, cells in d["corners"].items():
        for name, c in cells.items():
            cv = CellView(name, corner, c["area"], c["leakage"], [tuple(x) for x in c["leak_states"]],
                          c["pins"], c["functions"], {}, c["level_shifter"], False, c["voltages"])
            for a in c["arcs"]:
                arc = Arc(a["pin"], a["out"], a["sense"],
                          {t: Table(a["slews"], a["loads"], v) for t, v in a["tables"].items()},
                          {pg: {t: Table(a["energy_slews"], a["energy_loads"], v) for t, v in e.items()}
                           for pg, e in a["energy"].items()})
                cv.arcs[(a["pin"], a["out"])] = arc
            out.setdefault(corner, {})[name] = cv
    return out


def kit_of(cv: CellView) -> str | None:
    """The kit cell a converter is compared with: LevelUp for LH, LevelDown for HL."""
    return {"LH": KIT_UP, "HL": KIT_DOWN}.get(cv.level_shifter or "")


# ------------------------------------------------------------------------------------------------ summary
REF_SLEW, REF_LOAD = 0.05, 0.02      # ns, pF: the summary's one reference point (50 ps input, 20 fF load)


@dataclass
class Summary:
    cell: str
    kit: bool
    area: float
    tplh: float | None        # ns at REF_SLEW / REF_LOAD, typ, data input -> output
    tphl: float | None
    energy: float | None      # pJ, rise + fall internal energy over all supplies at the same point
    static: float | None      # A, worst state, MC nominal (typ)
    lowest_vddl: float | None  # V, typ


def data_arc(cv: CellView) -> Arc | None:
    """The data arc of a cell (A -> Y for converters; not the enable)."""
    arcs = [a for a in cv.arcs.values() if a.timing]
    en = {p for p, a in cv.pins.items() if a.get("level_shifter_enable_pin") == "true"
          or a.get("isolation_cell_enable_pin") == "true"}
    data = [a for a in arcs if a.pin not in en]
    return (data or arcs or [None])[0]


def delays_at(arc: Arc, slew: float, load: float) -> tuple[float, float]:
    """(tPLH, tPHL) ns: the output-rise and output-fall delays of the arc."""
    return arc.timing["cell_rise"].at(slew, load), arc.timing["cell_fall"].at(slew, load)


def energy_at(arc: Arc, slew: float, load: float) -> float:
    return sum(t.at(slew, load) for e in arc.energy.values() for t in e.values())


def summarise(cv: CellView, mc: dict, kit: bool = False, area: float | None = None) -> Summary:
    a = data_arc(cv)
    tplh = tphl = en = None
    if a is not None and "cell_rise" in a.timing:
        tplh, tphl = delays_at(a, REF_SLEW, REF_LOAD)
        en = energy_at(a, REF_SLEW, REF_LOAD) if a.energy else None
    p = mc_for(mc, cv.name, cv.corner)
    return Summary(cv.name, kit, area if area is not None else cv.area, tplh, tphl, en,
                   static_current(p) if p else None, p.lowest_vddl if p else None)


def worst_delay(s: Summary) -> float:
    """The worse (larger) of a summary's tPLH and tPHL (ns)."""
    return max(s.tplh, s.tphl)


def finite(x) -> bool:
    return x is not None and isinstance(x, (int, float)) and math.isfinite(x)


# ------------------------------------------------------------------------------------------------ power sequencing
def read_sequencing(path: Path) -> dict:
    """reports/power_sequencing.json's cells (tide_step.studies.sequencing), or {} when not written."""
    import json
    p = Path(path)
    return json.loads(p.read_text()).get("cells", {}) if p.is_file() else {}


def _amps(x: float) -> str:
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(x) >= scale:
            return f"{x / scale:.3g} {unit}"
    return f"{x * 1e15:.3g} fA"


def sequencing_line(seq: dict, cell: str) -> str | None:
    """The datasheet's power-sequencing row: what the benches measured with one supply off or ramping."""
    r = seq.get(cell)
    if not r:
        return None
    w = r["worst"]
    s = (f"power sequencing (worst of {', '.join(r['corners'])}, extracted): half-powered {_amps(w['i_half'])} max "
         f"from either supply, Y within {w['rail'] * 100:.1f} % of a rail")
    if r.get("iso"):
        s += (f"; clamp {w.get('clamp_class', '?')} (Y >= {(1 - w['clamp']) * 100:.0f} % of VDDH with VDDL off, EN low), "
              f"{_amps(w['en_current'])} from EN = 1")
    if w.get("designed") is not None:
        s += f"; designed static current {_amps(w['designed'])}"
    return s + f": {r.get('verdict', '?')} (reports/power_sequencing.md)"
