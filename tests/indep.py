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
    """The middle point of an arc: the middle index of its energy tables (which are on a subset of the timing
    tables' indices), else of its timing tables."""
    i1, i2, _ = next(iter(t.power.values())) if t.power else t.tables["cell_rise"]
    return i1[len(i1) // 2], i2[len(i2) // 2]


# the rise/fall pairs of one arc whose order the re-simulation checks (timing, energy per supply)
TIMING_PAIRS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))


def separation(a: float, b: float) -> float:
    """How far apart two edges are, relative to the larger one."""
    m = max(abs(a), abs(b))
    return abs(a - b) / m if m else 0.0


WIDEN = 0.05   # a pair less than this apart at the middle point is also re-simulated where it is furthest apart


@dataclass(frozen=True)
class CheckPoint:
    slew: float          # ns, input_transition
    load: float          # pF
    energy: bool         # the window long enough for the internal energies (and the point on their tables)


def _least_sep(tabs: dict, pairs, p) -> float:
    return min(separation(table_value(tabs[x], *p), table_value(tabs[y], *p)) for x, y in pairs)


def check_points(t: Timing) -> list[CheckPoint]:
    """The points an arc is re-simulated at: its middle point (check_point), with its energies; where its rise
    and fall timing tables are less than WIDEN apart there (the closer of its two pairs), also the timing-table
    point where that pair is furthest apart; where its rise and fall energies are (the closest supply), also the
    energy-table point where they are furthest apart. Exchanging two edges leaves |rise - fall| as it was, so an
    exchange does not move the points."""
    mid = check_point(t)
    pts = [CheckPoint(*mid, True)]
    i1, i2, _ = t.tables["cell_rise"]
    if _least_sep(t.tables, TIMING_PAIRS, mid) < WIDEN:
        best = max(((a, b) for a in i1 for b in i2), key=lambda p: _least_sep(t.tables, TIMING_PAIRS, p))
        if best != mid:
            pts.append(CheckPoint(*best, False))
    if t.power:
        e1, e2, _ = next(iter(t.power.values()))
        pairs = [((pg, "rise_power"), (pg, "fall_power")) for pg in sorted({pg for pg, _ in t.power})]
        if _least_sep(t.power, pairs, mid) < WIDEN:
            best = max(((a, b) for a in e1 for b in e2), key=lambda p: _least_sep(t.power, pairs, p))
            if best != mid:
                pts.append(CheckPoint(*best, True))
    return pts


def table_value(table, slew_ns: float, load_pf: float) -> float:
    """The entry of a table at one of its own index points."""
    i1, i2, rows = table
    i = min(range(len(i1)), key=lambda k: abs(i1[k] - slew_ns))
    j = min(range(len(i2)), key=lambda k: abs(i2[k] - load_pf))
    assert abs(i1[i] - slew_ns) <= 1e-9 + 1e-6 * slew_ns and abs(i2[j] - load_pf) <= 1e-12 + 1e-6 * load_pf, \
        (slew_ns, load_pf, i1, i2)
    return rows[i][j]


def simulate_arc(lib: Library, cell: LibCell, t: Timing, slew_ns: float, load_pf: float, drive: int,
                 cin_hv_x1_pf: float) -> ArcResult:
    """The arc at one (input_transition, load) point, with its energies (simulate_points)."""
    return simulate_points(lib, cell, t, [CheckPoint(slew_ns, load_pf, True)], drive, cin_hv_x1_pf)[0]


def simulate_points(lib: Library, cell: LibCell, t: Timing, points: list[CheckPoint], drive: int,
                    cin_hv_x1_pf: float) -> list[ArcResult]:
    """The arc at each point (one transient each), and the pin's capacitance by the stated method
    (pin_capacitance, shared by the points)."""
    cap = pin_capacitance(lib, cell, t, drive, cin_hv_x1_pf)
    return [_simulate(lib, cell, t, p, cap) for p in points]


def _simulate(lib: Library, cell: LibCell, t: Timing, p: CheckPoint, cap: dict) -> ArcResult:
    """Output rise and fall at one point, each from DC (two DUTs in one transient). A point with energies runs
    the long window the energies need (10 ns, 20 ns hot); a timing-only point runs until the slower edge has
    had three times its tabulated delay plus transition, at least 1 ns."""
    spice = pre_layout_zero(_spice_of(cell.name))
    vi = lib.volts[cell.pins[t.related]["related_power_pin"]]
    vo = lib.volts[cell.pins[t.pin]["related_power_pin"]]
    side = side_inputs(cell, t.pin, t.related, t.sense)
    ramp = p.slew * 1e-9 / 0.6
    at = {k: table_value(t.tables[k], p.slew, p.load) for k in TABLES if k in t.tables}
    window = 20e-9 if lib.temperature > 100 else 10e-9
    if not p.energy:
        slowest = max(at["cell_rise"] + at["rise_transition"], at["cell_fall"] + at["fall_transition"])
        window = min(window, max(1e-9, ramp + 3 * slowest * 1e-9))
    lines = _head(lib, spice)
    dc = {q: f"{lib.volts[cell.pins[q]['related_power_pin']] * v:g}" for q, v in side.items()}
    # r: input rises, f: input falls (from DC)
    for tag, v0, v1 in (("r", 0, vi), ("f", vi, 0)):
        lines += _inst(tag, lib, cell, spice, {**dc, t.related: f"pwl(0 {v0} {T0} {v0} {T0 + ramp:.6g} {v1})"})
        lines.append(f"Cl_{tag} n{t.pin.lower()}_{tag} 0 {p.load}p")
    # largest time step: a tenth of the fastest output edge the table states here, 1 to 20 ps (ngspice's own
    # error control shortens it on the edges; against a 40th, delays and energies within 1 %)
    edge = min(at.values())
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
                 f"{out_dir}=1"]
        if p.energy:
            meas += [f"meas tran tx_{tag} when v({o}_{tag})={vo / 2} {out_dir}=1",
                     f"meas tran ve_{tag} find v({o}_{tag}) at={T0 + window:.6g}"]
            for s in ("VL", "VH"):
                meas += [f"meas tran q{s}_{tag} integ i({s}_{tag}) from={T0} to={T0 + window:.6g}",
                         f"meas tran b{s}_{tag} find i({s}_{tag}) at={T0 / 2}",
                         f"meas tran a{s}_{tag} find i({s}_{tag}) at={T0 + window:.6g}"]
    names = [m.split()[2] for m in meas]
    lines += meas + ["echo RES " + " ".join(f"$&{n}" for n in names), ".endc", ".end"]
    text = ngspice("\n".join(lines) + "\n")
    m = re.search(r"^RES\s+(.*)$", text, re.M)
    assert m, f"{cell.name} {t.related}->{t.pin}: no result:\n" + "\n".join(text.splitlines()[-15:])
    v = dict(zip(names, (float(x) for x in m.group(1).split())))
    res = ArcResult({}, {}, {}, cap)
    for tag, out_dir in (("r", out_r), ("f", out_f)):
        res.delay[out_dir] = v[f"d_{tag}"] * 1e9
        res.transition[out_dir] = v[f"s_{tag}"] * 1e9
        if not p.energy:
            continue
        t_cross = v[f"tx_{tag}"] - T0
        for s, pg in (("VL", "VDDL"), ("VH", "VDDH")):
            volt = lib.volts[pg]
            static = v[f"b{s}_{tag}"] * t_cross + v[f"a{s}_{tag}"] * (window - t_cross)
            e = -volt * (v[f"q{s}_{tag}"] - static)
            if out_dir == "rise" and pg == cell.pins[t.pin]["related_power_pin"]:
                e -= p.load * 1e-12 * vo * v[f"ve_{tag}"]
            res.energy[(pg, out_dir)] = e * 1e12
    return res


CAP_GAP = 3e-9   # s from the capacitance's rising edge to its falling one
CAP_STEP = "2p"  # largest time step of the capacitance transient (the 50 ps edges are breakpoints)


def pin_capacitance(lib: Library, cell: LibCell, t: Timing, drive: int, cin_hv_x1_pf: float) -> dict:
    """The arc's input pin's capacitance by the stated method: on a 50 ps edge, the charge the pin draws from
    0.2 ns before to 1 ns after it, over the swing, 4 x drive x C(inv_hv_x1 A) on the output. The rising edge
    from the DC point of the low state, the falling one CAP_GAP later from the state that edge left (as a pin
    sees it in use: a node held only by leakage keeps what the rising edge left it), at a CAP_STEP step."""
    spice = pre_layout_zero(_spice_of(cell.name))
    vi = lib.volts[cell.pins[t.related]["related_power_pin"]]
    side = side_inputs(cell, t.pin, t.related, t.sense)
    dc = {p: f"{lib.volts[cell.pins[p]['related_power_pin']] * v:g}" for p, v in side.items()}
    t1, t2 = T0, T0 + CAP_GAP
    lines = _head(lib, spice)
    lines += _inst("c", lib, cell, spice, {**dc, t.related: f"pwl(0 0 {t1} 0 {t1 + 50e-12:.6g} {vi} {t2:.6g} {vi} "
                                                            f"{t2 + 50e-12:.6g} 0)"})
    lines.append(f"Cl_c n{t.pin.lower()}_c 0 {4 * drive * cin_hv_x1_pf}p")
    lines += [".options method=gear", f".tran 0.1p {t2 + 1.05e-9:.6g} 0 {CAP_STEP}", ".control", "set num_threads=1", "run",
              f"meas tran qr integ i(V{t.related}_c) from={t1 - 0.2e-9:.6g} to={t1 + 1e-9:.6g}",
              f"meas tran qf integ i(V{t.related}_c) from={t2 - 0.2e-9:.6g} to={t2 + 1e-9:.6g}",
              "echo CAP $&qr $&qf", ".endc", ".end"]
    text = ngspice("\n".join(lines) + "\n")
    m = re.search(r"^CAP\s+(\S+)\s+(\S+)", text, re.M)
    assert m, f"{cell.name} {t.related}: no capacitance:\n" + "\n".join(text.splitlines()[-15:])
    return {"rise": abs(float(m.group(1))) / vi * 1e12, "fall": abs(float(m.group(2))) / vi * 1e12}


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
