"""Power sequencing of the level converters: what a cell does while one supply is off or ramping.

A multi-voltage design switches a domain off while the other stays on; this bench measures a converter (extracted
or schematic SPICE) in those states. Every scenario is one instance of the cell with its own supplies, inputs and
load, and the scenarios of one kind share one ngspice session (one thread):

* hold (`holds`): both supplies on, the inputs set a state (Y = 0, Y = 1, and for an isolation cell the clamp:
  EN = 0), one supply ramps to 0 V in 10 ns, the inputs of a domain that went off go to 0 V or float (1 TOhm to
  VSS), the inputs of a domain still on stay (0, at their supply, or float); then HOLD_S (1 s) of transient.
  Figures: Y and the supply currents at the end, the peak current after the supply went off, when (if ever) Y
  left its rail.
* dc (`dc_states`): the operating point of each hold scenario's half-powered state, every internal node started
  (.nodeset) from where the hold's transient ended: the limit of a hold of any length (leakage at -40 C takes far
  longer than a second to move a floating node). Plus the static currents with both supplies on for every input
  combination, each latch state started from a transient that set it.
* ramps (`ramps`): each supply ramps (RAMPS: 10 ns and 10 us) in every order, up from both off and down from both
  on, with A held low, held high (at its supply's nominal level throughout) and following its supply; an isolation
  cell with EN low throughout and with EN following its supply (up: EN rises after both supplies; down: EN falls
  first when the clamp is latched, the documented order). Figures: peak current from each supply, the largest
  excursion of Y from the value it should have (isolation cells: the clamp while the input supply is off and EN is
  low (the input supply below 90 %: off or ramping), from the time the output supply is half up, SETTLE after EN
  falls; every cell: its function once both supplies are on, after SETTLE), from the nearest rail while
  the output supply is on and the input supply off (reported), the time Y takes to reach its final value after
  both supplies are up, and the state reached in the half-powered phase.

Every current is what the supply delivers (positive = drawn from it). Levels are fractions of the supply's
nominal value at the corner (sim.CORNERS). The study and reports/power_sequencing.md: tide_step.studies.sequencing.
"""
from __future__ import annotations

import math
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tide_step.charz import sim

HOLD_S = 1.0             # the long hold after a supply goes off
RAMPS = (10e-9, 10e-6)   # supply ramp times
T_OFF = 100e-9           # hold: when the supply starts to ramp down
EDGE = 50e-12            # input edges
SETTLE = 50e-9           # after both supplies are up, or after an input edge, before Y is held to its function
FLOAT_R = 1e12           # a floating input: only this to VSS (the node sits where leakage puts it)
RAIL = 0.10              # "at a rail": within 10 % of the supply


@dataclass(frozen=True)
class Dut:
    """One cell on the benches. direction 'up': A (and EN) on VDDL, Y on VDDH; 'down': A on VDDH, Y on VDDL.
    latched: an isolation cell whose clamp is set through the input side and kept by a latch (EN goes low before
    the input supply goes off: the documented order)."""
    name: str
    spice: str
    direction: str = "up"
    iso: bool = False
    latched: bool = False
    load: float = 19.6e-15

    @property
    def sup_in(self) -> str:
        return "VDDL" if self.direction == "up" else "VDDH"

    @property
    def sup_out(self) -> str:
        return "VDDH" if self.direction == "up" else "VDDL"

    def function(self, a: int, en: int = 1) -> int:
        return int(a or (self.iso and not en))


def _pwl(pts: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


@dataclass(frozen=True)
class Release:
    """An input driven (PWL points) until time t, then floating: a switch opens and leaves FLOAT_R to 0 V."""
    pts: tuple
    t: float


@dataclass
class Scenario:
    """One instance: sources as PWL point lists (or 'float' for an input), plus what the figures need."""
    key: str
    vl: list
    vh: list
    a: list | str
    en: list | str | None = None
    meta: dict = field(default_factory=dict)


def internal_nets(spice: str, cell: str) -> list[str]:
    """Nets of the subckt that are not its ports (device and capacitor terminals)."""
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", spice)
    if not m:
        raise ValueError(f"subckt {cell} not found")
    ports = {p.upper() for p in m.group(1).split() if "=" not in p}
    nets = []
    for ln in m.group(2).splitlines():
        t = ln.split()
        if not t or t[0][0] in "*.+":
            continue
        k = t[0][0].upper()
        terms = t[1:5] if k in "XM" else t[1:3] if k in "CRD" else []
        if k == "X":   # X d g s b model ...: the model name is the 5th token
            terms = t[1:5]
        for n in terms:
            n = n.lower()   # ngspice is case-blind; wrdata's names come back lower-case
            if "=" not in n and n.upper() not in ports and n not in nets and n != "0":
                nets.append(n)
    return nets


def _ports(spice: str, cell: str) -> list[str]:
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice)
    return [p for p in m.group(1).split() if "=" not in p]


def _deck(dut: Dut, corner: str, scen: list[Scenario], analysis: str, save: list[str], out: str,
          nodeset: dict[str, float] | None = None) -> str:
    ports = _ports(dut.spice, dut.name)
    L = [f"* tide-step power sequencing: {dut.name} {corner}", sim.model_lines(corner), ".options method=gear",
         dut.spice]
    for i, s in enumerate(scen):
        n = {"VDDL": f"l{i}", "VDDH": f"h{i}", "VSS": "0", "A": f"a{i}", "EN": f"e{i}", "Y": f"y{i}"}
        L.append(f"VL{i} l{i} 0 {_pwl(s.vl)}")
        L.append(f"VH{i} h{i} 0 {_pwl(s.vh)}")
        for pin, src in (("A", s.a), ("EN", s.en)):
            if src is None:
                continue
            node = n[pin]
            if src == "float":            # floating from the start (DC points)
                L.append(f"R{pin}{i} {node} 0 {FLOAT_R:g}")
            elif isinstance(src, Release):  # driven to a level, then let go (a switch opens: FLOAT_R to 0 V)
                L.append(f"V{pin}{i} d{pin}{i} 0 {_pwl(list(src.pts))}")
                L.append(f"VC{pin}{i} c{pin}{i} 0 {_pwl([(0, 1.0), (src.t, 1.0), (src.t + EDGE, 0.0)])}")
                L.append(f"S{pin}{i} {node} d{pin}{i} c{pin}{i} 0 swrel")
            else:
                L.append(f"V{pin}{i} {node} 0 {_pwl(src)}")
        L.append(f"X{i} {' '.join(n.get(p.upper(), f'{p.lower()}{i}') for p in ports)} {dut.name}")
        L.append(f"CL{i} y{i} 0 {dut.load:.4g}")
    if any(isinstance(x, Release) for sc in scen for x in (sc.a, sc.en)):
        L.append(f".model swrel sw vt=0.5 vh=0.1 ron=1 roff={FLOAT_R:g}")
    if nodeset:
        L.append(".nodeset " + " ".join(f"v({k})={v:.6g}" for k, v in nodeset.items()))
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", analysis,
          f"wrdata {out} {' '.join(save)}", ".endc", ".end", ""]
    return "\n".join(L)


def _read(path: Path) -> dict[str, np.ndarray]:
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


def _run(dut: Dut, corner: str, scen: list[Scenario], analysis: str, save: list[str],
         nodeset: dict[str, float] | None = None, keep: Path | None = None) -> dict[str, np.ndarray]:
    with tempfile.TemporaryDirectory(prefix="tide_seq_") as d:
        wd = Path(keep) if keep else Path(d)
        wd.mkdir(parents=True, exist_ok=True)
        sim.run_text(_deck(dut, corner, scen, analysis, save, "seq.dat", nodeset), keep=wd, timeout=3600)
        return _read(wd / "seq.dat")


def _save(scen: list[Scenario]) -> list[str]:
    out = []
    for i, s in enumerate(scen):
        out += [f"v(y{i})", f"v(l{i})", f"v(h{i})", f"v(a{i})", f"i(vl{i})", f"i(vh{i})"]
        out += [f"v(e{i})"] if s.en is not None else []
    return out


def _supplies(corner: str) -> dict[str, float]:
    _, _, vl, vh = sim.CORNERS[corner]
    return {"VDDL": vl, "VDDH": vh}


# ----------------------------------------------------------------------------------------------------------------
# Holds and DC states
# ----------------------------------------------------------------------------------------------------------------

def hold_scenarios(dut: Dut, corner: str, off: str) -> list[Scenario]:
    """Scenarios of the long hold with supply `off` at 0 V: each state set with both supplies on before `off` ramps
    down at T_OFF (Y = 0, Y = 1, the clamp: EN = 0), and 'pwrup': `off` stays at 0 V throughout and the other supply
    comes up at T_OFF (the state the cell powers up into); then each input condition."""
    v = _supplies(corner)
    on = "VDDH" if off == "VDDL" else "VDDL"
    t1 = T_OFF + 10e-9
    t2 = T_OFF + 100e-9
    vin = v[dut.sup_in]
    states = [("y0", 0, 1), ("y1", 1, 1)] + ([("clamp", 0, 0)] if dut.iso else []) + [("pwrup", 0, 0)]
    # an input floats only when its own domain is off (its driver is down); with its domain on it is driven
    conds = ["0", "float"] if off == dut.sup_in else ["0", "1"]
    out = []
    for st, a, en in states:
        if st == "pwrup":
            sup = {off: [(0, 0.0)], on: [(0, 0.0), (T_OFF, 0.0), (t1, v[on])]}
        else:
            sup = {off: [(0, v[off]), (T_OFF, v[off]), (t1, 0.0)], on: [(0, v[on])]}
        for c in conds:
            def src(level: int):
                if st == "pwrup" and off == dut.sup_in:   # the input domain was never on
                    return "float" if c == "float" else [(0, 0.0)]
                if c == "float":   # the driver follows its supply down, then lets go
                    return Release(((0, level * vin), (T_OFF, level * vin), (t1, 0.0)), t2)
                return [(0, level * vin), (t2, level * vin), (t2 + EDGE, vin if c == "1" else 0.0)]
            out.append(Scenario(f"{off}off/{st}/in={c}", sup["VDDL"], sup["VDDH"], src(a),
                                src(en) if dut.iso else None,
                                {"off": off, "state": st, "cond": c, "a": a, "en": en}))
    return out


def holds(dut: Dut, corner: str, off: str, hold: float = HOLD_S, keep: Path | None = None,
          waves: bool = False) -> list[dict]:
    """The long-hold transients with `off` at 0 V, then the DC limit of each (see the module docstring)."""
    scen = hold_scenarios(dut, corner, off)
    nets = internal_nets(dut.spice, dut.name)
    save = _save(scen) + [f"v(x{i}.{n})" for i in range(len(scen)) for n in nets]
    tr = _run(dut, corner, scen,
              f"tran 1n {hold:.6g} 0 {hold / 200:.6g}", save, keep=keep)
    v = _supplies(corner)
    t1 = T_OFF + 10e-9
    res = []
    t = tr["time"]
    end = {}
    for i, s in enumerate(scen):
        y = tr[f"v(y{i})"]
        il, ih = -tr[f"i(vl{i})"], -tr[f"i(vh{i})"]
        on = "VDDH" if off == "VDDL" else "VDDL"
        after = t >= T_OFF + 200e-9
        r = {"key": s.key, **s.meta, "y_end": float(y[-1]), "il_end": float(il[-1]), "ih_end": float(ih[-1]),
             "ipk_l": float(il[after].max()), "ipk_h": float(ih[after].max()), "v_on": v[on]}
        r["y_frac_end"] = float(y[-1]) / v[dut.sup_out] if dut.sup_out == on else float(y[-1]) / v[on]
        if dut.sup_out == on:
            st = s.meta["state"]
            # the rail Y must keep: the state set before; after power-up an isolation cell's clamp, else none
            want = {"y0": 0, "y1": 1, "clamp": 1}.get(st, 1 if (dut.iso and off == dut.sup_in) else None)
            if want is not None:
                dist = np.abs(y - want * v[on]) / v[on]
                bad = np.nonzero(after & (dist > RAIL))[0]
                r["t_leave"] = float(t[bad[0]] - t1) if len(bad) else None
                r["y_min_frac"] = float(y[after].min() / v[on])
            r["state_rail"] = want
        if waves:
            r["wave"] = {"t": t, "y": y, "vl": tr[f"v(l{i})"], "vh": tr[f"v(h{i})"], "a": tr[f"v(a{i})"],
                         "en": tr.get(f"v(e{i})"), "il": il, "ih": ih}
        for n in nets:
            end[f"x{i}.{n}"] = float(tr[f"v(x{i}.{n})"][-1])
        end[f"y{i}"] = float(y[-1])
        res.append(r)
    # the DC limit, every node started where the hold ended; the supply and inputs at their final values
    dc_scen = [Scenario(s.key, [(0, s.vl[-1][1])], [(0, s.vh[-1][1])], _final(s.a), _final(s.en), s.meta)
               for s in scen]
    op = _run(dut, corner, dc_scen, "op", _save(scen), nodeset=end)
    for i, r in enumerate(res):
        r["dc_y"] = float(op[f"v(y{i})"][0])
        r["dc_il"] = float(-op[f"i(vl{i})"][0])
        r["dc_ih"] = float(-op[f"i(vh{i})"][0])
        vo = v[dut.sup_out] if dut.sup_out != off else v[dut.sup_in]
        r["dc_rail_dist"] = float(min(abs(r["dc_y"]), abs(vo - r["dc_y"])) / vo) if dut.sup_out != off else \
            float(abs(r["dc_y"]) / v[dut.sup_out])
    return res


def _final(src):
    if src is None or src == "float" or isinstance(src, Release):
        return "float" if isinstance(src, Release) else src
    return [(0, src[-1][1])]


# ----------------------------------------------------------------------------------------------------------------
# Both supplies on: static currents per input state
# ----------------------------------------------------------------------------------------------------------------

def on_states(dut: Dut, corner: str, keep: Path | None = None) -> list[dict]:
    """Both supplies on, every input combination (A, EN), each reached from both output states (a latch may
    hold either): transient to 2 us, then the DC point from there. Figures: Y, current from each supply."""
    v = _supplies(corner)
    vin = v[dut.sup_in]
    combos = [(a, en) for a in (0, 1) for en in ((0, 1) if dut.iso else (1,))]
    scen = []
    for a, en in combos:
        for prev in (0, 1):   # the A level before: the state the latch comes from
            pa = [(0, prev * vin), (200e-9, prev * vin), (200e-9 + EDGE, a * vin)]
            pe = [(0, 1 * vin), (300e-9, vin), (300e-9 + EDGE, en * vin)] if dut.iso else None
            scen.append(Scenario(f"on/A={a}/EN={en}/from={prev}", [(0, v["VDDL"])], [(0, v["VDDH"])], pa, pe,
                                 {"a": a, "en": en, "from": prev}))
    nets = internal_nets(dut.spice, dut.name)
    save = _save(scen) + [f"v(x{i}.{n})" for i in range(len(scen)) for n in nets]
    tr = _run(dut, corner, scen, "tran 1n 600n 0 10n", save, keep=keep)
    end = {f"x{i}.{n}": float(tr[f"v(x{i}.{n})"][-1]) for i in range(len(scen)) for n in nets}
    end.update({f"y{i}": float(tr[f"v(y{i})"][-1]) for i in range(len(scen))})
    dc = [Scenario(s.key, s.vl, s.vh, _final(s.a), _final(s.en), s.meta) for s in scen]
    vx = "vx" in nets   # the TG/SP family's virtual supply (a named probe net): collapsed = designed current
    op = _run(dut, corner, dc, "op", _save(scen) + ([f"v(x{i}.vx)" for i in range(len(scen))] if vx else []),
              nodeset=end)
    out = []
    for i, s in enumerate(scen):
        y = float(op[f"v(y{i})"][0])
        r = {"key": s.key, **s.meta, "y": y, "il": float(-op[f"i(vl{i})"][0]), "ih": float(-op[f"i(vh{i})"][0]),
             "correct": bool(abs(y - dut.function(s.meta["a"], s.meta["en"]) * v[dut.sup_out])
                             <= RAIL * v[dut.sup_out])}
        if vx:
            r["vx"] = float(op[f"v(x{i}.vx)"][0])
            r["designed"] = bool(r["vx"] < 0.95 * v["VDDH"])
        out.append(r)
    return out


# ----------------------------------------------------------------------------------------------------------------
# Ramps
# ----------------------------------------------------------------------------------------------------------------

ORDERS = ("up:VDDL>VDDH", "up:VDDH>VDDL", "down:VDDL>VDDH", "down:VDDH>VDDL")


def ramp_scenarios(dut: Dut, corner: str, tr: float) -> tuple[list[Scenario], float]:
    """Every order of the two supplies, up and down, ramp time tr; A low / high / following its supply; EN (iso)
    low throughout or following its supply in the documented order. Returns the scenarios and the stop time."""
    v = _supplies(corner)
    hold = max(300e-9, 5 * tr)
    t0 = 100e-9
    t1 = t0 + tr + hold           # the second supply starts
    t2 = t1 + tr + hold           # both settled: up: EN rises here (documented order)
    tend = t2 + hold
    scen = []
    for order in ORDERS:
        way, seq = order.split(":")
        first, second = seq.split(">")
        pts = {}
        for s in ("VDDL", "VDDH"):
            ts = t0 if s == first else t1
            if way == "up":
                pts[s] = [(0, 0.0), (ts, 0.0), (ts + tr, v[s])]
            else:
                pts[s] = [(0, v[s]), (ts, v[s]), (ts + tr, 0.0)]
        vin = v[dut.sup_in]
        for amode in ("low", "high", "follow"):
            if amode == "low":
                a = [(0, 0.0)]
            elif amode == "high":
                a = [(0, vin)]
            else:
                a = pts[dut.sup_in]
            for emode in (("low", "follow", "doc") if dut.iso else (None,)):
                en = None
                if emode == "low":
                    en = [(0, 0.0)]
                elif emode == "follow":     # enabled: EN at its supply throughout
                    en = pts[dut.sup_in]
                elif way == "up":           # documented order: EN low while the supplies come up, then enabled
                    en = [(0, 0.0), (t2, 0.0), (t2 + EDGE, vin)]
                elif dut.latched and dut.sup_in == first:
                    # documented order for a latched clamp: isolate (EN low) while the input supply is on
                    en = [(0, vin), (t0 - 50e-9, vin), (t0 - 50e-9 + EDGE, 0.0)]
                else:                       # a forced clamp needs no order: EN goes down with its supply
                    en = pts[dut.sup_in]
                scen.append(Scenario(f"{order}/A={amode}" + (f"/EN={emode}" if emode else ""),
                                     pts["VDDL"], pts["VDDH"], a, en,
                                     {"order": order, "way": way, "first": first, "amode": amode, "emode": emode,
                                      "t2": t2}))
    return scen, tend


def _since_change(t: np.ndarray, want: np.ndarray, mask: np.ndarray) -> np.ndarray:
    """Time since the last change of `want` or (mask given) since `mask` last became true."""
    edge = np.ones_like(want, dtype=bool)
    edge[1:] = want[1:] != want[:-1]
    if mask is not None:
        edge[1:] |= mask[1:] & ~mask[:-1]
    idx = np.maximum.accumulate(np.where(edge, np.arange(len(t)), 0))
    return t - t[idx]


def _logic(x: np.ndarray, vnom: float) -> np.ndarray:
    return (x > 0.5 * vnom).astype(int)


def ramps(dut: Dut, corner: str, tr: float, keep: Path | None = None, waves: bool = False) -> list[dict]:
    scen, tend = ramp_scenarios(dut, corner, tr)
    w = _run(dut, corner, scen, f"tran {tr / 20:.4g} {tend:.6g} 0 {max(tr / 2, 2e-9):.4g}", _save(scen),
             keep=keep)
    v = _supplies(corner)
    t = w["time"]
    out = []
    for i, s in enumerate(scen):
        y, vl, vh = w[f"v(y{i})"], w[f"v(l{i})"], w[f"v(h{i})"]
        va, ve = w[f"v(a{i})"], w.get(f"v(e{i})", np.zeros_like(t))
        il, ih = -w[f"i(vl{i})"], -w[f"i(vh{i})"]
        vs = {"VDDL": vl, "VDDH": vh}
        vin, vout = vs[dut.sup_in], vs[dut.sup_out]
        nin, nout = v[dut.sup_in], v[dut.sup_out]
        in_on, out_on = vin >= 0.9 * nin, vout >= 0.9 * nout
        in_off = vin <= 0.1 * nin
        r = {"key": s.key, **s.meta, "tr": tr, "ipk_l": float(il.max()), "ipk_h": float(ih.max()),
             "il_end": float(il[-1]), "ih_end": float(ih[-1])}
        # the function, once both supplies are on and the inputs have been steady for SETTLE
        a_l, e_l = _logic(va, nin), (_logic(ve, nin) if dut.iso else np.ones_like(t, dtype=int))
        want = np.where(a_l | ((1 - e_l) if dut.iso else 0), 1, 0)
        both = in_on & out_on
        since = _since_change(t, want, both)
        held = both & (since >= SETTLE)
        err = np.abs(y - want * vout) / nout
        r["func_err"] = float(err[held].max()) if held.any() else None
        # glitch with the input side on: Y against f(A, EN) x the output supply's own value from the time that
        # supply is half up (through its ramps), SETTLE after every change of the expected value
        live = in_on & (vout >= 0.5 * nout)
        gl = live & (_since_change(t, want, None) >= SETTLE)
        r["glitch_on"] = float(err[gl].max()) if gl.any() else None
        # time from both supplies up to Y at its final value (and staying)
        if s.meta["way"] == "up":   # before EN rises (documented order), the state the supplies alone give
            ok = np.abs(y - want * vout) <= RAIL * nout
            tb = t[np.argmax(both)] if both.any() else None
            bad = np.nonzero(both & ~ok & (t < s.meta["t2"]))[0]
            r["t_correct"] = (float(t[bad[-1]] - tb) if len(bad) else 0.0) if tb is not None else None
            r["y_final"] = float(y[-1] / nout)
        # isolation: the clamp while the input supply is not fully on and EN is low, from the time the output
        # supply is half up (its devices conduct) through its ramp: Y against the output supply's own value.
        # After EN falls the clamp gets SETTLE to engage; otherwise Y must sit at it.
        if dut.iso:
            clamp_t = (vin < 0.9 * nin) & (e_l == 0) & (vout >= 0.5 * nout)
            for k in np.nonzero((e_l[1:] == 0) & (e_l[:-1] == 1))[0]:
                clamp_t &= ~((t >= t[k + 1]) & (t < t[k + 1] + SETTLE))
            r["clamp_err"] = float(((vout - y)[clamp_t]).max() / nout) if clamp_t.any() else None
        # half-powered: output supply on, input supply off
        half = out_on & in_off
        if half.any():
            d = np.minimum(np.abs(y), np.abs(vout - y))[half] / nout
            r["half_rail_dist"] = float(d.max())
            steady = half & (vout >= 0.99 * nout)
            r["half_y"] = float(y[steady][-1] / nout) if steady.any() else float(y[half][-1] / nout)
            r["half_ipk_l"], r["half_ipk_h"] = float(il[half].max()), float(ih[half].max())
        if waves:
            r["wave"] = {"t": t, "y": y, "vl": vl, "vh": vh, "a": va, "en": ve, "il": il, "ih": ih}
        out.append(r)
    return out
