"""An independent re-simulation of Liberty entries: its own Liberty reader and its own ngspice decks, written
here and sharing nothing with tide_step.charz or tide_step.views (only the Magic extraction of the layout is
the sign-off's). It measures, on the extracted netlist, what a Liberty entry states, the way the Liberty's own
header defines it:

- cell_rise / cell_fall: 50 % of the input swing to 50 % of the output swing; rise/fall_transition: 20-80 %;
  the input a linear ramp whose 20-80 % time is the table's input_transition, the load a capacitor;
- every edge starts from the DC operating point of the state before it (no earlier edge, nothing to settle);
- internal_power: the energy each supply delivers over a long window after the edge, less the static current
  of the states before and after the edge and, for a rising output on its own supply, less what the load took;
- capacitance: the charge drawn by the pin on a 50 ps edge from 0.2 ns before to 1 ns after it, over the
  swing, with 4 x drive x C(inv_hv_x1 A) on the output (the library's stated method);
- leakage_power: the DC operating point of every input state, I x V per supply.

The side inputs of an arc are found from the output's `function` (the values at which the pin controls the
output in the timing_sense's direction), the supplies from voltage_map, the pins' supplies from
related_power_pin, the temperature from nom_temperature; the process section from the library's name.
"""
from __future__ import annotations

import itertools
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PROCESS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}     # library name suffix -> kit MOS section
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ------------------------------------------------------------------------------------------- Liberty reader
@dataclass
class Timing:
    pin: str                      # output
    related: str                  # input
    sense: str
    tables: dict = field(default_factory=dict)     # name -> (index_1, index_2, rows)
    power: dict = field(default_factory=dict)      # (pg, rise_power|fall_power) -> (index_1, index_2, rows)


@dataclass
class LibCell:
    name: str
    pins: dict = field(default_factory=dict)       # pin -> {attr: value}
    timing: list = field(default_factory=list)
    leakage: list = field(default_factory=list)    # (when, pg, value nW)


@dataclass
class Library:
    name: str
    volts: dict
    temperature: float
    cells: dict


def _groups(text: str, start: int, end: int):
    """Top-level groups `head (arg) { ... }` between start and end: (head, arg, body_start, body_end)."""
    i = start
    pat = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*\{")
    while True:
        m = pat.search(text, i, end)
        if not m:
            return
        depth, j = 1, m.end()
        while depth:
            c = text[j]
            depth += (c == "{") - (c == "}")
            j += 1
        yield m.group(1), m.group(2).strip().strip('"'), m.end(), j - 1
        i = j


def _strip_comments(text: str) -> str:
    return re.sub(r"/\*.*?\*/", lambda m: " " * len(m.group(0)), text, flags=re.S)


def _attrs(text: str, a: int, b: int) -> dict:
    """Simple attributes `name : value;` at this group's own level (nested groups blanked out)."""
    body = text[a:b]
    for _, _, s, e in list(_groups(text, a, b)):
        body = body[:s - a] + " " * (e - s) + body[e - a:]
    return {m.group(1): m.group(2).strip().strip('"')
            for m in re.finditer(r"([A-Za-z_][A-Za-z0-9_]*)\s*:\s*([^;]*);", body)}


def _floats(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", s)]


def _table(text: str, a: int, b: int, templates: dict, tmpl: str):
    body = text[a:b]
    i1, i2 = templates.get(tmpl, ([], []))
    m1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
    m2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
    i1 = _floats(m1.group(1)) if m1 else i1
    i2 = _floats(m2.group(1)) if m2 else i2
    rows = [_floats(r) for r in re.findall(r"\"([^\"]*)\"", body[body.index("values"):])]
    return i1, i2, rows


def read_liberty(path: Path) -> Library:
    text = _strip_comments(Path(path).read_text())
    (_, lname, a, b), = list(_groups(text, 0, len(text)))
    top = _attrs(text, a, b)
    volts = {m.group(1): float(m.group(2)) for m in re.finditer(r"voltage_map\s*\(\s*(\w+)\s*,\s*([-0-9.eE]+)",
                                                                  text)}
    templates, cells = {}, {}
    for head, arg, s, e in _groups(text, a, b):
        if head in ("lu_table_template", "power_lut_template"):
            at = text[s:e]
            templates[arg] = (_floats(re.search(r"index_1\s*\(\s*\"([^\"]*)\"", at).group(1)),
                              _floats(re.search(r"index_2\s*\(\s*\"([^\"]*)\"", at).group(1)))
        elif head == "cell":
            cell = LibCell(arg)
            for h2, a2, s2, e2 in _groups(text, s, e):
                if h2 == "leakage_power":
                    at = _attrs(text, s2, e2)
                    cell.leakage.append((at.get("when", ""), at.get("related_pg_pin", ""), float(at["value"])))
                elif h2 == "pin":
                    cell.pins[a2] = _attrs(text, s2, e2)
                    for h3, _a3, s3, e3 in _groups(text, s2, e2):
                        at = _attrs(text, s3, e3)
                        if h3 == "timing":
                            t = Timing(a2, at["related_pin"], at.get("timing_sense", ""))
                            for h4, a4, s4, e4 in _groups(text, s3, e3):
                                t.tables[h4] = _table(text, s4, e4, templates, a4)
                            cell.timing.append(t)
                        elif h3 == "internal_power":
                            t = next((x for x in cell.timing if x.related == at["related_pin"] and x.pin == a2),
                                     None)
                            if t is None:
                                t = Timing(a2, at["related_pin"], "")
                                cell.timing.append(t)
                            for h4, a4, s4, e4 in _groups(text, s3, e3):
                                t.power[(at.get("related_pg_pin", ""), h4)] = _table(text, s4, e4, templates, a4)
            cells[arg] = cell
    return Library(lname, volts, float(top.get("nom_temperature", "25")), cells)


# ----------------------------------------------------------------------------------------- logic of a pin
def _eval(expr: str, env: dict[str, int]) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    py = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: m.group(1) if m.group(1) in ("not", "and", "or")
                else f"bool({env[m.group(1)]})", py)
    return int(bool(eval(py)))  # noqa: S307 (a Liberty function over 0/1 values)


def side_inputs(cell: LibCell, out: str, pin: str, sense: str) -> dict[str, int]:
    """Values of the other inputs at which `pin` controls `out` in the direction of `sense`."""
    fn = cell.pins[out]["function"]
    others = [p for p, a in cell.pins.items() if a.get("direction") == "input" and p != pin]
    for bits in itertools.product((1, 0), repeat=len(others)):
        env = dict(zip(others, bits))
        lo, hi = _eval(fn, {**env, pin: 0}), _eval(fn, {**env, pin: 1})
        if lo != hi and (hi == 1) == (sense == "positive_unate"):
            return env
    raise AssertionError(f"{cell.name}: {pin} never controls {out} as {sense} in {fn!r}")


# ---------------------------------------------------------------------------------------------- ngspice
def pre_layout_zero(spice: str) -> str:
    """The extracted netlist with pre_layout=0 on every kit MOS card (the Liberty's stated convention)."""
    out = []
    for ln in spice.splitlines():
        if re.match(r"(?i)^X\S*\s.*\bsg13_(lv|hv)_(n|p)mos\b", ln) and "pre_layout" not in ln.lower():
            ln += " pre_layout=0"
        out.append(ln)
    return "\n".join(out) + "\n"


def _ports(spice: str, cell: str) -> list[str]:
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice)
    assert m, f"no .subckt {cell} in the extracted netlist"
    return m.group(1).split()


def ngspice(deck: str, timeout: int = 1200) -> str:
    with tempfile.TemporaryDirectory(prefix="indep_") as d:
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", Path(d) / ".spiceinit")
        (Path(d) / "deck.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, env=env,
                           timeout=timeout)
    return p.stdout + p.stderr


def _head(lib: Library, spice: str) -> list[str]:
    corner = lib.name.rsplit("_", 1)[-1]
    sec = PROCESS[corner] if corner in PROCESS else "mos_tt"        # the VDDL sweep libraries are typ process
    return ["* independent re-simulation", f".lib cornerMOSlv.lib {sec}", f".lib cornerMOShv.lib {sec}",
            f".temp {lib.temperature:g}", spice.rstrip()]


def _inst(tag: str, lib: Library, cell: LibCell, spice: str, drive: dict[str, str]) -> list[str]:
    """One DUT with its own supplies (VDDL_<tag>, VDDH_<tag>) and DC or driven inputs."""
    nets = {"VDDL": f"vl_{tag}", "VDDH": f"vh_{tag}", "VSS": "0"}
    lines = [f"VL_{tag} vl_{tag} 0 {lib.volts['VDDL']}", f"VH_{tag} vh_{tag} 0 {lib.volts['VDDH']}"]
    for p, a in cell.pins.items():
        nets[p] = f"n{p.lower()}_{tag}"
        if a.get("direction") == "input":
            lines.append(f"V{p}_{tag} {nets[p]} 0 {drive.get(p, '0')}")
    ports = _ports(spice, cell.name)
    lines.append(f"X{tag} " + " ".join(nets.get(p, nets.get(p.upper(), f"n{p.lower()}_{tag}")) for p in ports)
                 + f" {cell.name}")
    return lines


@dataclass
class ArcResult:
    delay: dict          # 'rise'/'fall' (output edge) -> ns
    transition: dict     # output edge -> ns
    energy: dict         # (pg, output edge) -> pJ
    cap: dict            # 'rise'/'fall' (input edge) -> pF


T0 = 0.2e-9


def check_point(t: Timing) -> tuple[float, float]:
    """The (input_transition, load) point an arc is re-simulated at: the middle index of its energy tables
    (which are on a subset of the timing tables' indices), else of its timing tables."""
    i1, i2, _ = next(iter(t.power.values())) if t.power else t.tables["cell_rise"]
    return i1[len(i1) // 2], i2[len(i2) // 2]


def table_value(table, slew_ns: float, load_pf: float) -> float:
    """The entry of a table at one of its own index points."""
    i1, i2, rows = table
    i = min(range(len(i1)), key=lambda k: abs(i1[k] - slew_ns))
    j = min(range(len(i2)), key=lambda k: abs(i2[k] - load_pf))
    assert abs(i1[i] - slew_ns) <= 1e-9 + 1e-6 * slew_ns and abs(i2[j] - load_pf) <= 1e-12 + 1e-6 * load_pf, \
        (slew_ns, load_pf, i1, i2)
    return rows[i][j]


def _ij(t: Timing, slew_ns: float, load_pf: float) -> tuple[int, int]:
    i1, i2, _ = t.tables["cell_rise"]
    return min(range(len(i1)), key=lambda i: abs(i1[i] - slew_ns)), min(range(len(i2)), key=lambda j: abs(i2[j] - load_pf))


def simulate_arc(lib: Library, cell: LibCell, t: Timing, slew_ns: float, load_pf: float, drive: int,
                 cin_hv_x1_pf: float) -> ArcResult:
    """The arc at one (input_transition, load) point: output rise and fall each from DC (two DUTs in one
    transient), and the pin's capacitance by the stated method (two more DUTs)."""
    spice = pre_layout_zero(_spice_of(cell.name))
    vi = lib.volts[cell.pins[t.related]["related_power_pin"]]
    vo = lib.volts[cell.pins[t.pin]["related_power_pin"]]
    side = side_inputs(cell, t.pin, t.related, t.sense)
    ramp = slew_ns * 1e-9 / 0.6
    window = 20e-9 if lib.temperature > 100 else 10e-9
    lines = _head(lib, spice)
    dc = {p: f"{lib.volts[cell.pins[p]['related_power_pin']] * v:g}" for p, v in side.items()}
    # r: input rises, f: input falls (from DC); cr/cf: the capacitance edges (50 ps, 4 x drive x Cin(inv_hv_x1))
    cload = 4 * drive * cin_hv_x1_pf
    for tag, v0, v1, rmp, cl in (("r", 0, vi, ramp, load_pf), ("f", vi, 0, ramp, load_pf),
                                 ("cr", 0, vi, 50e-12, cload), ("cf", vi, 0, 50e-12, cload)):
        lines += _inst(tag, lib, cell, spice, {**dc, t.related: f"pwl(0 {v0} {T0} {v0} {T0 + rmp:.6g} {v1})"})
        lines.append(f"Cl_{tag} n{t.pin.lower()}_{tag} 0 {cl}p")
    # largest time step: a tenth of the fastest output edge the table states here, 1 to 20 ps (ngspice's own
    # error control shortens it on the edges; against a 40th, delays and energies within 1 %, capacitances 2 %)
    edge = min(min(t.tables[k][2][i][j] for k in TABLES if k in t.tables) for i, j in [_ij(t, slew_ns, load_pf)])
    step = max(1e-12, min(20e-12, edge * 1e-9 / 10))
    lines += [".options method=gear", f".tran 1p {T0 + window + 0.1e-9:.6g} 0 {step:.3g}", ".control",
              "set num_threads=1",
              "run"]
    out_r = "rise" if t.sense == "positive_unate" else "fall"        # output edge when the input rises
    out_f = "fall" if out_r == "rise" else "rise"
    inp = "n" + t.related.lower()
    o = "n" + t.pin.lower()
    meas = []
    for tag, in_dir, out_dir in (("r", "rise", out_r), ("f", "fall", out_f)):
        lo, hi = (0.2, 0.8) if out_dir == "rise" else (0.8, 0.2)
        meas += [f"meas tran d_{tag} trig v({inp}_{tag}) val={vi / 2} {in_dir}=1 targ v({o}_{tag}) val={vo / 2} "
                 f"{out_dir}=1",
                 f"meas tran s_{tag} trig v({o}_{tag}) val={vo * lo} {out_dir}=1 targ v({o}_{tag}) val={vo * hi} "
                 f"{out_dir}=1",
                 f"meas tran tx_{tag} when v({o}_{tag})={vo / 2} {out_dir}=1",
                 f"meas tran ve_{tag} find v({o}_{tag}) at={T0 + window:.6g}"]
        for s in ("VL", "VH"):
            meas += [f"meas tran q{s}_{tag} integ i({s}_{tag}) from={T0} to={T0 + window:.6g}",
                     f"meas tran b{s}_{tag} find i({s}_{tag}) at={T0 / 2}",
                     f"meas tran a{s}_{tag} find i({s}_{tag}) at={T0 + window:.6g}"]
    for tag in ("cr", "cf"):
        meas.append(f"meas tran qi_{tag} integ i(V{t.related}_{tag}) from={T0 - 0.2e-9:.6g} to={T0 + 1e-9:.6g}")
    names = [m.split()[2] for m in meas]
    lines += meas + ["echo RES " + " ".join(f"$&{n}" for n in names), ".endc", ".end"]
    text = ngspice("\n".join(lines) + "\n")
    m = re.search(r"^RES\s+(.*)$", text, re.M)
    assert m, f"{cell.name} {t.related}->{t.pin}: no result:\n" + "\n".join(text.splitlines()[-15:])
    v = dict(zip(names, (float(x) for x in m.group(1).split())))
    res = ArcResult({}, {}, {}, {})
    for tag, out_dir in (("r", out_r), ("f", out_f)):
        res.delay[out_dir] = v[f"d_{tag}"] * 1e9
        res.transition[out_dir] = v[f"s_{tag}"] * 1e9
        t_cross = v[f"tx_{tag}"] - T0
        for s, pg in (("VL", "VDDL"), ("VH", "VDDH")):
            volt = lib.volts[pg]
            static = v[f"b{s}_{tag}"] * t_cross + v[f"a{s}_{tag}"] * (window - t_cross)
            e = -volt * (v[f"q{s}_{tag}"] - static)
            if out_dir == "rise" and pg == cell.pins[t.pin]["related_power_pin"]:
                e -= load_pf * 1e-12 * vo * v[f"ve_{tag}"]
            res.energy[(pg, out_dir)] = e * 1e12
    res.cap = {"rise": abs(v["qi_cr"]) / vi * 1e12, "fall": abs(v["qi_cf"]) / vi * 1e12}
    return res


def leakage(lib: Library, cell: LibCell) -> dict[tuple[str, str], float]:
    """(when, pg) -> nW for every input state, from DC operating points (one DUT per state)."""
    spice = pre_layout_zero(_spice_of(cell.name))
    ins = [p for p, a in cell.pins.items() if a.get("direction") == "input"]
    lines = _head(lib, spice)
    states = list(itertools.product((0, 1), repeat=len(ins)))
    for k, bits in enumerate(states):
        lines += _inst(f"s{k}", lib, cell, spice,
                       {p: f"{lib.volts[cell.pins[p]['related_power_pin']] * b:g}" for p, b in zip(ins, bits)})
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo LK {k} $&i(VL_s{k}) $&i(VH_s{k})" for k in range(len(states))] + [".endc", ".end"]
    text = ngspice("\n".join(lines) + "\n")
    out = {}
    for m in re.finditer(r"^LK\s+(\d+)\s+(\S+)\s+(\S+)", text, re.M):
        bits = states[int(m.group(1))]
        when = "&".join(("" if b else "!") + p for p, b in zip(ins, bits))
        out[(when, "VDDL")] = -float(m.group(2)) * lib.volts["VDDL"] * 1e9
        out[(when, "VDDH")] = -float(m.group(3)) * lib.volts["VDDH"] * 1e9
    assert len(out) == 2 * len(states), text[-2000:]
    return out


# The extracted netlists of the cells under test: set by the caller (name -> spice text).
EXTRACTED: dict[str, str] = {}


def _spice_of(name: str) -> str:
    return EXTRACTED[name]


def within(got: float, want: float, rel: float, floor: float = 0.0) -> bool:
    return abs(got - want) <= max(rel * abs(want), floor)
