"""Characterisation of one cell with ngspice on its (extracted) netlist: timing arcs, internal energy, leakage,
input capacitance; every result checked by the characterisation itself (see characterise_arc). The Liberty
text is written by tide_step.views.liberty from what this returns."""
from __future__ import annotations

import itertools
import math
import re
from pathlib import Path

from tide_step.charz import sim
from tide_step.views.liberty import (DELAY_TH, SLEW_HI, SLEW_LO, TABLES, Arc, ArcData, CellSpec, arcs,
                      supply_volts)


def prepare_netlist(spice_text: str, pre_layout: int = sim.PRE_LAYOUT_EXTRACTED) -> str:
    """Magic's extracted netlist for simulation under the project's one convention (sim.extracted_netlist)."""
    return sim.extracted_netlist(spice_text, pre_layout)


TABLE_POINTS = 4   # per axis at typ (what flows time against by default): the self-checking characterisation
                   # (settled windows, step / 40) costs about three times per point what the 7x7 tables of
                   # the first characterisation did
OTHER_POINTS = 3   # slow, fast and every point of the VDDL sweep (--table N sets every corner)


def table_points(corner: str) -> int:
    """The table size per axis of a corner when --table is not given: TABLE_POINTS at typ, OTHER_POINTS at every
    other corner and at every VDDL-sweep point (its 1.20 V point too, which has typ's supplies: one size across
    the sweep's files)."""
    sim.corner(corner)     # an unknown corner: UserError
    return TABLE_POINTS if corner == "typ" else OTHER_POINTS


def default_indices(spec: CellSpec, n: int = TABLE_POINTS) -> tuple[list[float], list[float]]:
    """index_1: input transition (ns) 0.01..1.5 geometric; index_2: load (pF) 0.5 fF .. 100 fF x drive."""
    def geo(a, b):
        return [float(f"{a * (b / a) ** (i / (n - 1)):.3g}") for i in range(n)] if n > 1 else [a]
    return geo(0.01, 1.5), geo(0.0005, 0.1 * round(spec.drive))


def _bench_head(spec: CellSpec, spice: str, corner: str, side: dict[str, int],
                drive: tuple[str, str] | None = None) -> str:
    """Supplies, input sources (Vp_<pin>, DC at side[pin]) and the cell; `drive` = (input, output) puts a
    PWL source Vin on node `in` and a load Cl on node `out`."""
    v = supply_volts(corner)
    nets = {"VDDL": "vddl", "VDDH": "vddh", "VSS": "0"}
    nets.update({p: f"in_{p.lower()}" for p in spec.inputs})
    nets.update({p: f"out_{p.lower()}" for p in spec.outputs})
    if drive:
        nets[drive[0]], nets[drive[1]] = "in", "out"
    lines = [f"* tide-step characterisation: {spec.name} {corner}", sim.model_lines(corner).rstrip(), spice.rstrip(),
             f"VL vddl 0 {v['VDDL']}", f"VH vddh 0 {v['VDDH']}"]
    for p in spec.inputs:
        vin = v[spec.pin_supply[p]]
        if drive and p == drive[0]:
            lines.append(f"Vin in 0 pwl(0 0 1n 0 1.1n {vin} 2n {vin} 2.1n 0)")
        else:
            lines.append(f"Vp_{p.lower()} {nets[p]} 0 {vin * side.get(p, 0)}")
    lines.append(sim.instance(spice, spec.name, nets, "Xdut"))
    if drive:
        lines.append("Cl out 0 1f")
    return "\n".join(lines) + "\n"


def _windows(spec: CellSpec, corner: str, points, hold_scale: float = 1.0, base: float = 0.0, fine: float = 1.0):
    """Per point: input ramp (0-100 %, s), load (F), hold after each edge (s), max time step (s). The hold is
    `base` (BASE_HOLD x the cell's own delay, measured by a probe point) plus a guess from the drive and load, times
    `hold_scale`; every point checks afterwards that its output and its internal nodes had time to settle
    (`_settled`). `fine` divides the max time step (outlier re-runs)."""
    slow = 2.0 if corner.startswith("slow") else 1.0
    r_est = 12e3 / spec.drive * slow
    out = []
    for slew_ns, load_pf in points:
        ramp = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
        c = load_pf * 1e-12
        hold = float(f"{hold_scale * (base + 0.4e-9 * slow + 0.3 * ramp + 8 * r_est * c):.6g}")
        tmax = float(f"{max(0.25e-12 / max(1.0, fine), (2.2 * r_est * c + 20e-12 * slow) / TSTEP_DIV / fine):.6g}")
        out.append((float(f"{ramp:.6g}"), c, hold, tmax))
    return out


def arc_deck(spec: CellSpec, spice: str, corner: str, arc: Arc, windows,
             fall_first: bool = False) -> tuple[str, list[str]]:
    """One ngspice session: a `foreach` over the table points (vectors in the const plot), each a transient
    with a rising then a falling input edge (`fall_first`: the input starts high, falls, then rises again);
    prints one `PT k ...` line per point. Whatever the order, the names ending in 1 belong to the input's
    rising edge and those ending in 2 to its falling edge, and the first edge starts from the DC operating
    point. Every measurement of an edge is confined to that edge's window (td= / from= the edge start), so a
    late crossing of the previous edge can never be taken for this one."""
    v = supply_volts(corner)
    vi, vo = v[spec.pin_supply[arc.pin]], v[spec.pin_supply[arc.out]]
    e1, e2 = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")

    def edge(i, e, trig_dir, t_from, t_to):
        lo, hi = (SLEW_LO, SLEW_HI) if e == "rise" else (SLEW_HI, SLEW_LO)
        m = [f"meas tran d{i} trig v(in) val={vi * DELAY_TH:.6g} td={t_from} {trig_dir}=1 "
             f"targ v(out) val={vo * DELAY_TH:.6g} td={t_from} {e}=1",
             f"meas tran s{i} trig v(out) val={vo * lo:.6g} td={t_from} {e}=1 "
             f"targ v(out) val={vo * hi:.6g} td={t_from} {e}=1",
             f"meas tran qi{i} integ i(Vin) from={t_from} to={t_to}",
             f"meas tran v{i} find v(out) at={t_to}"]
        for s in spec.supplies_used:
            tag = s[-1].lower()
            m += [f"meas tran q{tag}{i} integ i(V{s[-1]}) from={t_from} to={t_to}",
                  f"meas tran b{tag}{i} find i(V{s[-1]}) at={t_from}",
                  f"meas tran i{tag}{i} find i(V{s[-1]}) at={t_to}"]
        return m
    names = []
    for i in (1, 2):
        names += [f"d{i}", f"s{i}", f"qi{i}", f"v{i}"] + [f"{k}{s[-1].lower()}{i}" for s in spec.supplies_used
                                                          for k in "qbi"]
    padded = list(windows) * 2 if len(windows) == 1 else windows     # compose needs two or more values
    vec = lambda name, k: f"compose {name} values " + " ".join(f"{w[k]:.6g}" for w in padded)  # noqa: E731
    body = [".options method=gear", ".control", "set num_threads=1", "setplot const",
            vec("p_ramp", 0), vec("p_load", 1), vec("p_hold", 2), vec("p_tmax", 3),
            "foreach k " + " ".join(str(k) for k in range(len(windows))),
            "  let r = p_ramp[$k]", "  let c = p_load[$k]", "  let h = p_hold[$k]", "  let tm = p_tmax[$k]",
            "  alter Cl = $&c",
            "  let t1 = 20e-12", "  let t2 = t1 + r", "  let t3 = t2 + h", "  let t4 = t3 + r", "  let t5 = t4 + h",
            (f"  alter @Vin[pwl] = [ 0 {vi} $&t1 {vi} $&t2 0 $&t3 0 $&t4 {vi} ]" if fall_first else
             f"  alter @Vin[pwl] = [ 0 0 $&t1 0 $&t2 {vi} $&t3 {vi} $&t4 0 ]"),
            "  let tstop = t5 + 20e-12", "  tran 1p $&tstop 0 $&tm"]
    body += [f"  let {n} = -1e30" for n in names]      # a failed meas must not leave an old value
    rise, fall = (("$&t3", "$&t5"), ("$&t1", "$&t3")) if fall_first else (("$&t1", "$&t3"), ("$&t3", "$&t5"))
    body += ["  " + m for m in edge(1, e1, "rise", *rise) + edge(2, e2, "fall", *fall)]
    body.append("  echo PT $k " + " ".join(f"$&{n}" for n in names))
    body += ["end", ".endc", ".end"]
    return _bench_head(spec, spice, corner, arc.side, (arc.pin, arc.out)) + "\n".join(body) + "\n", names


def _pt_lines(text: str, names: list[str]) -> dict[int, dict[str, float]]:
    out = {}
    for m in re.finditer(r"^PT\s+(\d+)\s+(.*)$", text, re.M):
        vals = m.group(2).split()
        if len(vals) == len(names):
            out[int(m.group(1))] = {n: float(x) for n, x in zip(names, vals)}
    return out


TSTEP_DIV = 40         # max time step = expected output edge / 40 (against /80: delays within 0.3 %, transitions within 0.5 %; /20 is off by up to 7 %)
SETTLE_TOL = 0.03      # output within 3 % of its rail before the next edge (and at the end)
SETTLE_AFTER = 1.0     # after the output's 50 % crossing, the window runs on for >= 1x the time it took to get
SETTLE_SLEWS = 2       # there and >= 2 full output transitions (an RC edge is then within 1 %): internal nodes of a level shifter (the latch, the
                       # virtual supply) settle later than the output; an edge started before they do measures the
                       # previous edge's tail (seen: slow tgblc_x2 cell_fall 1.76 ns among 2.37-2.40 ns)


def _settled(p: dict, i: int, ramp: float, hold: float) -> bool:
    t_cross = ramp / 2 + p[f"d{i}"]
    rest = ramp + hold - t_cross
    return rest >= SETTLE_AFTER * t_cross and rest >= SETTLE_SLEWS * p[f"s{i}"] / (SLEW_HI - SLEW_LO)


def _hold_needed(p: dict, ramp: float) -> float:
    """The shortest hold that passes `_settled` for both edges of a measured point (falls back to a long one
    when an edge measured nothing)."""
    need = 0.0
    for i in (1, 2):
        d, sl = p.get(f"d{i}", -1e30), p.get(f"s{i}", -1e30)
        if d <= -1e29 or sl <= -1e29:
            return 20e-9
        t_cross = ramp / 2 + d
        need = max(need, t_cross + max(SETTLE_AFTER * t_cross, SETTLE_SLEWS * sl / (SLEW_HI - SLEW_LO)) - ramp)
    return need


def _run_points(spec, spice, corner, arc, points, scales, keep, base=0.0, fine=None, fall_first=False):
    """One ngspice session over `points` (each with its own hold scale and time-step divisor): {k: measured
    values}, plus the indices whose output had not settled by the end of a window."""
    fine = fine or [1.0] * len(points)
    for attempt in range(2):
        windows = [_windows(spec, corner, [pt], sc, base, fn * 2 ** attempt)[0]
                   for pt, sc, fn in zip(points, scales, fine)]
        deck, names = arc_deck(spec, spice, corner, arc, windows, fall_first)
        try:
            text = sim.run_text(deck, keep=keep, timeout=3600)
            break
        except RuntimeError as e:   # ngspice's "timestep too small" at a window's end: once more, half the step
            if attempt or "Timestep too small" not in str(e):
                raise
    pts = _pt_lines(text, names)
    vo = supply_volts(corner)[spec.pin_supply[arc.out]]
    e1 = "rise" if arc.sense == "positive_unate" else "fall"
    unsettled = []
    for k, pt in enumerate(points):
        p = pts.get(k)
        where = f"{spec.name} {arc.pin}->{arc.out} {corner} slew {pt[0]} ns load {pt[1]} pF"
        if p is None:
            raise RuntimeError(f"ngspice gave no result for {where}:\n" + "\n".join(text.splitlines()[-12:]))
        order = ((1, e1), (2, "fall" if e1 == "rise" else "rise"))
        for i, out_edge in (order[::-1] if fall_first else order):
            if p[f"v{i}"] <= -1e29:
                raise RuntimeError(f"measurement failed (no output voltage at the window end) for {where}")
            if abs(p[f"v{i}"] - (vo if out_edge == "rise" else 0.0)) > SETTLE_TOL * vo:
                unsettled.append((k, f"{where}: output {out_edge} not settled (v={p[f'v{i}']:.3f} V)"))
                break
            if any(p[n] <= -1e29 for n in (f"d{i}", f"s{i}")):
                raise RuntimeError(f"measurement failed (no output {out_edge}) for {where}")
            if not _settled(p, i, windows[k][0], windows[k][2]):
                unsettled.append((k, f"{where}: output {out_edge} crossed 50 % too late in its window "
                                      f"(delay {p[f'd{i}'] * 1e9:.3f} ns, hold {windows[k][2] * 1e9:.3f} ns)"))
                break
        p["ramp"], p["hold"] = windows[k][0], windows[k][2]
    return pts, unsettled


PROBE_FINE = 0.1       # the probe only estimates the delay: 10x the normal time step
BASE_HOLD = 1.6        # x the probe's delay: with SETTLE_AFTER 1.0 a point at the probe's own delay passes
MONO_TOL = (1e-4, 0.002)   # ns, relative: a table may fall along the load axis by no more than this (ngspice noise)


def _half_quantum(x: float, digits: int) -> float:
    """Half a unit in the last place of x written with `digits` significant digits (the Liberty's :.4g)."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(x))) - digits + 1) if x else 0.0


def non_monotonic(rows: list[list[float]], digits: int | None = None) -> list[tuple[int, int]]:
    """(i, j) of every value that is lower than its neighbour at the next-smaller load (beyond MONO_TOL):
    delay and transition grow with the load on every driven output. `digits`: the values were written with
    that many significant digits (a Liberty read back), so each may be off by half a unit in its last place."""
    bad = []
    for i, row in enumerate(rows):
        for j in range(1, len(row)):
            tol = max(MONO_TOL[0], MONO_TOL[1] * abs(row[j - 1]))
            if digits:
                tol += _half_quantum(row[j], digits) + _half_quantum(row[j - 1], digits)
            if row[j] < row[j - 1] - tol:
                bad.append((i, j))
    return bad


SETTLE_REF_TOL = (0.01, 0.5e-12)   # relative, absolute (s): an edge after a window against one after twice the window
SETTLE_TRIES = 6                   # doublings of the base hold before the characterisation gives up


def settle_mismatch(after: dict, longer: dict, i: int) -> str:
    """Why edge `i` measured after one window differs from the same edge after a window twice as long (delay or
    transition beyond SETTLE_REF_TOL), or '' when it does not."""
    for q, what in (("d", "delay"), ("s", "transition")):
        a, b = after.get(f"{q}{i}", -1e30), longer.get(f"{q}{i}", -1e30)
        if a <= -1e29 or b <= -1e29:
            return f"{what} not measured"
        if abs(a - b) > max(SETTLE_REF_TOL[0] * abs(b), SETTLE_REF_TOL[1]):
            return f"{what} {a * 1e12:.1f} ps after the window, {b * 1e12:.1f} ps after twice the window"
    return ""


def settled_base(spec: CellSpec, spice: str, corner: str, arc: Arc, slews: list[float], loads: list[float],
                 keep: Path | None, base: float, log=None) -> float:
    """The base hold (see _windows) at which every window lasts until the cell's internal nodes have settled: at
    the table's first point (the shortest window: every other point's hold is longer by its slew and load terms),
    each input edge that follows a window must measure the delay and transition it measures after a window twice
    as long (the rise-first session gives the falling edge after a window, the fall-first session the rising
    edge). A node still moving when the next edge starts (a latch, a virtual supply such as VX recharging through
    a weak device) shows as a difference; the base is doubled until there is none (SETTLE_TRIES times at most,
    else an error). A node that only leakage sets (a floating mirror gate) keeps the value the edges left it at,
    which is what a longer window measures too: that is settled on the scale of the cell's edges, though it is
    not the DC operating point."""
    check = [(slews[0], loads[0])] * 2
    for attempt in range(SETTLE_TRIES + 1):
        rf, _ = _run_points(spec, spice, corner, arc, check, [1.0, 2.0], keep, base)
        ff, _ = _run_points(spec, spice, corner, arc, check, [1.0, 2.0], keep, base, fall_first=True)
        why = [f"slew {check[0][0]} ns load {check[0][1]} pF input {e}: {w}"
               for i, e, w in ((2, "fall", settle_mismatch(rf[0], rf[1], 2)),
                               (1, "rise", settle_mismatch(ff[0], ff[1], 1))) if w]
        if not why:
            return base
        if attempt == SETTLE_TRIES:
            break
        if log:
            log(f"{spec.name} {arc.pin}->{arc.out} {corner}: not settled with a base hold of {base * 1e9:.3g} ns "
                f"({why[0]}); doubling it")
        base *= 2
    raise RuntimeError(f"{spec.name} {arc.pin}->{arc.out} {corner}: internal nodes not settled even with a base "
                       f"hold of {base * 1e9:.3g} ns: {why[0]}")


def characterise_arc(spec: CellSpec, spice: str, corner: str, arc: Arc, slews: list[float],
                     loads: list[float], keep: Path | None = None, log=None) -> ArcData:
    """All table points of one arc in one ngspice session, checked by the characterisation itself:
    - a probe point (smallest slew and load, long window) measures the cell's own delay; every window holds
      BASE_HOLD x that plus a drive/load guess, the base doubled until an edge that follows a window measures
      what it measures after a window twice as long (`settled_base`: the internal nodes have settled);
    - points whose output or internal nodes had not settled before the next edge (`_settled`) are run again
      with 2.5x, then 6x the hold;
    - every delay and transition table must grow with the load (`non_monotonic`): outliers and their smaller-
      load neighbours are run again with a 4x finer time step and twice the hold, then 16x / 4x; a table still
      not monotonic ends the characterisation with an error (nothing non-monotonic is ever written).
    Internal energy per output edge: supply charge over the edge window minus the static current before the
    edge up to the output's 50 % crossing and the static current after it for the rest of the window."""
    points = [(s, c) for s in slews for c in loads]
    probe, _ = _run_points(spec, spice, corner, arc, [(slews[0], loads[0])], [1.0], keep,
                           base=20e-9 if corner.startswith("slow") else 10e-9, fine=[PROBE_FINE])
    base = settled_base(spec, spice, corner, arc, slews, loads, keep,
                        BASE_HOLD * max(0.0, probe[0]["d1"], probe[0]["d2"]), log)
    scales, fine = [1.0] * len(points), [1.0] * len(points)
    pts, bad = _run_points(spec, spice, corner, arc, points, scales, keep, base)
    for extra in (1.3, 2.5):
        if not bad:
            break
        idx = sorted({k for k, _ in bad})
        for k in idx:   # the hold this point needs by the settle rule, from what it measured, with a margin
            ramp, hold = _windows(spec, corner, [points[k]], scales[k], base)[0][::2][:2]
            scales[k] *= max(1.5, extra * _hold_needed(pts[k], ramp) / hold)
        more, bad2 = _run_points(spec, spice, corner, arc, [points[k] for k in idx],
                                 [scales[k] for k in idx], keep, base, [fine[k] for k in idx])
        for j, k in enumerate(idx):
            pts[k] = more[j]
        bad = [(idx[j], msg) for j, msg in bad2]
    if bad:
        raise RuntimeError(bad[0][1] + f" even with {scales[bad[0][0]]:.0f}x the hold time")

    def build():
        return _arc_data(spec, corner, arc, slews, loads, points, pts)
    data = build()
    for grow, fn in ((2.0, 4.0), (4.0, 16.0)):
        out_of_order = {(i, j) for k in TABLES for i, j in non_monotonic(data.tables[k])}
        if not out_of_order:
            break
        idx = sorted({i * len(loads) + jj for i, j in out_of_order for jj in (j - 1, j)})
        if log:
            log(f"{spec.name} {arc.pin}->{arc.out} {corner}: {len(out_of_order)} table values not monotonic in "
                f"load; re-running {len(idx)} points with a {fn:.0f}x finer step and {grow:.0f}x the hold")
        more, bad2 = _run_points(spec, spice, corner, arc, [points[k] for k in idx],
                                 [scales[k] * grow for k in idx], keep, base, [fn] * len(idx))
        if bad2:
            raise RuntimeError(bad2[0][1] + " (outlier re-run)")
        for j, k in enumerate(idx):
            pts[k] = more[j]
            data.reruns[k] = f"{fn:.0f}x finer step, {scales[k] * grow:.1f}x hold"
        data = _arc_data(spec, corner, arc, slews, loads, points, pts, data.reruns)
    left = [(k, i, j) for k in TABLES for i, j in non_monotonic(data.tables[k])]
    if left:
        k, i, j = left[0]
        raise RuntimeError(f"{spec.name} {arc.pin}->{arc.out} {corner}: {k} not monotonic in load at slew "
                           f"{slews[i]} ns: {data.tables[k][i][j - 1]:.4f} ns at {loads[j - 1]} pF, "
                           f"{data.tables[k][i][j]:.4f} ns at {loads[j]} pF, after finer re-runs")
    return data


def _arc_data(spec, corner, arc, slews, loads, points, pts, reruns=None) -> ArcData:
    v = supply_volts(corner)
    vi, vo = v[spec.pin_supply[arc.pin]], v[spec.pin_supply[arc.out]]
    e1 = "rise" if arc.sense == "positive_unate" else "fall"
    edges = (("rise", e1), ("fall", "fall" if e1 == "rise" else "rise"))
    tabs = {k: [[0.0] * len(loads) for _ in slews] for k in TABLES}
    energy = {s: {k: [[0.0] * len(loads) for _ in slews] for k in ("rise_power", "fall_power")}
              for s in spec.supplies_used}
    cin: dict[str, list[float]] = {"rise": [], "fall": []}
    for k, (sl, cl) in enumerate(points):
        p = pts[k]
        i0, j0 = divmod(k, len(loads))
        win = p["ramp"] + p["hold"]
        for i, (in_edge, out_edge) in enumerate(edges, 1):
            tabs[f"cell_{out_edge}"][i0][j0] = p[f"d{i}"] * 1e9
            tabs[f"{out_edge}_transition"][i0][j0] = p[f"s{i}"] * 1e9
            cin[in_edge].append(abs(p[f"qi{i}"]) / vi * 1e12)
            t_cross = min(win, p["ramp"] / 2 + p[f"d{i}"])
            for s in spec.supplies_used:
                tag = s[-1].lower()
                static = p[f"b{tag}{i}"] * t_cross + p[f"i{tag}{i}"] * (win - t_cross)
                e = -v[s] * (p[f"q{tag}{i}"] - static)                                  # J drawn from the supply
                if out_edge == "rise" and s == spec.pin_supply[arc.out]:
                    # what the load took: C_load * V * (its actual swing over the window; the output ends within
                    # SETTLE_TOL of the rail, and C * V^2 would count charge the supply never delivered)
                    v_from = 0.0 if i == 1 else p["v1"]
                    e -= cl * 1e-12 * vo * (p[f"v{i}"] - v_from)
                energy[s][f"{out_edge}_power"][i0][j0] = e * 1e12               # pJ
    return ArcData(arc, slews, loads, tabs, energy, cin, dict(reruns or {}))


def leakage(spec: CellSpec, spice: str, corner: str) -> list[tuple[dict[str, int], dict[str, float]]]:
    """Static power per supply (nW, what the supply delivers: I * V) for every input state, in one session."""
    v = supply_volts(corner)
    states = [dict(zip(spec.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(spec.inputs))]
    deck = _bench_head(spec, spice, corner, {})
    ctl = [".control", "set num_threads=1"]
    for k, st in enumerate(states):
        for p, b in st.items():
            ctl.append(f"alter Vp_{p.lower()} = {v[spec.pin_supply[p]] * b}")
        ctl += ["op", f"echo LK {k} $&i(VL) $&i(VH)"]
    deck += "\n".join(ctl + [".endc", ".end"]) + "\n"
    text = sim.run_text(deck)
    got = {int(m.group(1)): (float(m.group(2)), float(m.group(3)))
           for m in re.finditer(r"^LK\s+(\d+)\s+(\S+)\s+(\S+)", text, re.M)}
    if len(got) != len(states):
        raise RuntimeError(f"leakage of {spec.name} {corner}: {len(got)} of {len(states)} states measured:\n"
                           + "\n".join(text.splitlines()[-10:]))
    return [(st, {"VDDL": -got[k][0] * v["VDDL"] * 1e9, "VDDH": -got[k][1] * v["VDDH"] * 1e9})
            for k, st in enumerate(states)]


# Input capacitance: ONE method for every pin of every cell, the one reports/level_converters.md uses
# (tide_step.charz.benches.bench / en_bench): a 50 ps edge (benches.SLEW) on the pin, the other inputs at the
# values that let the pin control the output (EN = 1 for A, A = 0 for EN), a load of 4 x drive x Cin(inv_hv_x1)
# on each output, the charge drawn from the pin's source from 0.2 ns before the edge to 1 ns after it / swing.
CIN_BEFORE, CIN_AFTER = 0.2e-9, 1e-9


def _drive_of(spec: CellSpec) -> int:
    m = re.search(r"_x(\d+)$", spec.name)
    return int(m.group(1)) if m else max(1, round(spec.drive))


def pin_caps(spec: CellSpec, spice: str, corner: str) -> dict[str, tuple[float, float]]:
    """{input pin: (rise, fall) capacitance in pF} by the report's method, one transient per pin."""
    from tide_step.charz.benches import CIN_HV_X1, SLEW
    v = supply_volts(corner)
    out = {}
    load = 4 * _drive_of(spec) * CIN_HV_X1
    for pin in spec.inputs:
        side = next((a.side for a in arcs(spec) if a.pin == pin), {q: 0 for q in spec.inputs if q != pin})
        vi = v[spec.pin_supply[pin]]
        head = _bench_head(spec, spice, corner, side)
        dc = f"Vp_{pin.lower()} in_{pin.lower()} 0 {vi * side.get(pin, 0)}\n"
        assert dc in head, dc
        head = head.replace(dc, f"Vp_{pin.lower()} in_{pin.lower()} 0 pwl(0 0 1n 0 {1e-9 + SLEW:.6g} {vi} "
                                f"4n {vi} {4e-9 + SLEW:.6g} 0)\n")
        loads = "\n".join(f"Cl_{o.lower()} out_{o.lower()} 0 {load:.6g}" for o in spec.outputs)
        deck = head + loads + f"""
.options method=gear
.tran 1p 5.5n 0 1p
.control
set num_threads=1
run
meas tran qr integ i(Vp_{pin.lower()}) from={1e-9 - CIN_BEFORE:.6g} to={1e-9 + CIN_AFTER:.6g}
meas tran qf integ i(Vp_{pin.lower()}) from={4e-9 - CIN_BEFORE:.6g} to={4e-9 + CIN_AFTER:.6g}
echo CIN $&qr $&qf
.endc
.end
"""
        m = re.search(r"^CIN\s+(\S+)\s+(\S+)", sim.run_text(deck), re.M)
        if not m:
            raise RuntimeError(f"input capacitance of {spec.name} {pin} {corner}: no result")
        out[pin] = (abs(float(m.group(1))) / vi * 1e12, abs(float(m.group(2))) / vi * 1e12)
    return out


def static(spec: CellSpec, spice: str, corner: str) -> dict:
    """Leakage per input state and supply, and the input capacitance of every pin."""
    return {"leak": leakage(spec, spice, corner), "cin": pin_caps(spec, spice, corner)}
