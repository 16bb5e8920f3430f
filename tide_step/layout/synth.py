"""synth: CDL netlist + rule table + template -> one GDS (and PNG, CDL) per cell in the output folder."""
from __future__ import annotations

import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tide_step import rules, template
from tide_step.errors import UserError
from tide_step.layout import draw
from tide_step.layout.place import Geo, candidates, fold, internal_nets, net_phases, net_weights, shifted
from tide_step.layout.route import route
from tide_step.netlist import MODELS, Subckt, check_ports, parse_cdl, write_cdl

_TIDE = re.compile(r"^\*\.TIDE\s+(.*)$", re.I)


@dataclass
class CellResult:
    name: str
    gds: Path
    cdl: Path
    width: int   # nm
    sites: int
    seconds: float


def cell_options(path: Path, sub: Subckt) -> dict[str, str]:
    """`*.TIDE key=value ...` comment lines inside a .SUBCKT (e.g. fill/tap cells: sites=2 taps=0)."""
    lines = Path(path).read_text().splitlines()
    opts: dict[str, str] = {}
    for ln in lines[sub.line:]:
        if ln.strip().lower().startswith(".ends"):
            break
        m = _TIDE.match(ln.strip())
        if m:
            for kv in m.group(1).split():
                if "=" not in kv:
                    raise UserError(f"{path}: bad *.TIDE option '{kv}' in cell {sub.name} (want key=value)")
                k, v = kv.split("=", 1)
                opts[k.lower()] = v
    return opts


def wants_taps(opts: dict[str, str]) -> bool:
    """`*.TIDE taps=0` (fill cells) leaves out the tap strips; every other cell has them."""
    return opts.get("taps", "1").lower() not in ("0", "no", "false")


# Gate-length rules per device kind, looked up in the rule table (values never written here). Gat.a is the
# GatPoly minimum for every gate; Gat.a1/a2 (1.2 V N/P) and Gat.a3/a4 (3.3 V N/P, extra deck) per kind.
GATE_RULES = {("lv", "n"): ("Gat.a", "Gat.a1"), ("lv", "p"): ("Gat.a", "Gat.a2"),
              ("hv", "n"): ("Gat.a", "Gat.a3"), ("hv", "p"): ("Gat.a", "Gat.a4")}
WIDTH_RULE = "Act.a"   # Activ width = the gate width of one finger


def check_sizes(sub: Subckt, r: rules.RuleTable, t: template.Template) -> None:
    """Gate length and finger width of every device against the rule table and the template grid; the
    message names the netlist file and line, the device and the rule."""
    grid = t.grid
    for d in sub.devices:
        where = f"{sub.path}:{d.line}: cell {sub.name}: device {d.name} ({d.model})"
        ln = template.nm(d.l)
        if abs(d.l * 1000 - ln) > 1e-6 or ln % grid:
            raise UserError(f"{where}: L={d.l:g}u is off the {grid / 1000:g} um grid (template grid)")
        if ln % (2 * grid):   # route draws the gate centred on its column, gx -/+ L/2: both edges on the grid
            raise UserError(f"{where}: L={d.l:g}u is an odd multiple of the {grid / 1000:g} um grid; the gate is "
                            f"drawn centred on its column, so its edges would be off the grid (kit rule 3.1 Offgrid): "
                            f"L must be a multiple of {2 * grid / 1000:g} um")
        for rule in GATE_RULES[MODELS[d.model]]:
            if rule in r and ln < template.nm(r.value(rule)):
                raise UserError(f"{where}: L={d.l:g}u is below {rule} = {r.value(rule):g} um "
                                f"({r[rule].description}; {r.path})")
        wf = d.w / d.ng
        if wf * 1000 + 1e-6 < template.nm(r.value(WIDTH_RULE)):
            raise UserError(f"{where}: W/ng = {wf:g}u is below {WIDTH_RULE} = {r.value(WIDTH_RULE):g} um "
                            f"({r[WIDTH_RULE].description}; {r.path})")


def validate_cell(sub: Subckt, r: rules.RuleTable, t: template.Template) -> dict[str, str]:
    """Everything about one cell that can be refused before drawing; returns its *.TIDE options."""
    _check_cell(sub, t)
    opts = cell_options(sub.path, sub)
    check_ports(sub, opts.get("function"))
    check_sizes(sub, r, t)
    probes = {n for n in opts.get("probe", "").split(",") if n}
    unknown = probes - sub.nets()
    if unknown:
        raise UserError(f"{sub.path}:{sub.line}: cell {sub.name}: probe net(s) {', '.join(sorted(unknown))} "
                        "not in the netlist")
    if "sites" in opts and not (opts["sites"].isdigit() and int(opts["sites"]) > 0):
        raise UserError(f"{sub.path}:{sub.line}: cell {sub.name}: *.TIDE sites={opts['sites']} must be a "
                        "positive whole number")
    return opts


def collect(netlists: list[Path]) -> list[Subckt]:
    """Every cell of every netlist file, in order; refuses a missing file and a cell defined twice."""
    seen: dict[str, Subckt] = {}
    for path in netlists:
        path = Path(path)
        if not path.is_file():
            raise UserError(f"{path}: no such netlist file" + (" (a directory)" if path.is_dir() else ""))
        subs = parse_cdl(path)
        if not subs:
            raise UserError(f"{path}: no .SUBCKT in the file")
        for name, sub in subs.items():
            if name in seen:
                o = seen[name]
                raise UserError(f"{path}:{sub.line}: cell {name} is also defined at {o.path}:{o.line}")
            seen[name] = sub
    return list(seen.values())


def output_dir(out: Path) -> Path:
    """The output folder, created if needed; refused when it is a file or cannot be written."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise UserError(f"{out}: output is not a directory")
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise UserError(f"{out}: cannot create the output folder: {e.strerror or e}") from None
    if not os.access(out, os.W_OK | os.X_OK):
        raise UserError(f"{out}: output folder is not writable")
    return out


def _check_cell(sub: Subckt, t: template.Template) -> None:
    missing = [n for n in t.rails if n not in sub.pins]
    if missing:
        raise UserError(f"{sub.path}:{sub.line}: cell {sub.name} must list the supply pins {', '.join(missing)} "
                        f"(the template draws all of {', '.join(t.rails)})")
    if sub.instances:
        raise UserError(f"{sub.path}:{sub.instances[0].line}: cell {sub.name}: X instances are not synthesised; "
                        "flatten the cell to M devices")
    for d in sub.devices:
        dom = t.domain_of_model(d.model)
        pol = MODELS[d.model][1]
        want = "VSS" if pol == "n" else dom.supply
        if d.b != want:
            raise UserError(f"{sub.path}:{d.line}: cell {sub.name}: device {d.name} bulk is {d.b}; the template ties "
                            f"{d.model} bulk to {want}")


def _private_extent(cv: draw.Canvas, t: template.Template) -> tuple[int, int]:
    lo, hi = None, None
    for layer, keep in t.keepout.items():
        for x0, _, x1, _ in cv.shapes[layer]:
            lo = x0 - keep if lo is None else min(lo, x0 - keep)
            hi = x1 + keep if hi is None else max(hi, x1 + keep)
    return lo or 0, hi or 0


def _net_xs(pl) -> dict[str, list[int]]:
    from tide_step.layout.place import net_positions
    return net_positions(pl)


def _alignments(pls, grid: int, keep: int = 6):
    """The placements with the narrower domain moved along the wider one (never widening the cell), best
    first: the shift that gives the nets shared by both domains the shortest x span (their vertical Metal2
    then drops straight between the two halves)."""
    if len(pls) != 2:
        return [pls]
    big, small = sorted(range(2), key=lambda i: -pls[i].width)
    room = pls[big].width - pls[small].width
    xb, xs = _net_xs(pls[big]), _net_xs(pls[small])
    shared = [n for n in xb if n in xs and n not in ("VSS", "VDDH", "VDDL")]
    if not shared or room <= 0:
        return [pls]
    cands = {0, room - room % grid}
    for n in shared:
        for a in xb[n]:
            for b in xs[n]:
                d = a - b
                cands.add(min(max(0, d - d % grid), room - room % grid))

    def cost(dx):
        return sum(max(xb[n] + [x + dx for x in xs[n]]) - min(xb[n] + [x + dx for x in xs[n]]) for n in shared)
    out = []
    for dx in sorted(cands, key=lambda d: (cost(d), d))[:keep]:
        pp = list(pls)
        pp[small] = shifted(pls[small], dx)
        out.append(pp)
    return out


def _drawn_sites(pls, rt, t) -> int:
    """Sites of the cell drawn from these placements and this wiring (as _synth measures it)."""
    cv = draw.Canvas()
    for pl in pls:
        draw.devices(cv, pl)
    draw.wiring(cv, rt)
    lo, hi = _private_extent(cv, t)
    return max(1, -(-(hi - lo) // t.site_w))


def _cheapest(combos, per_dom, s_, first, t, geo, cell, pins, quick, weights, pick: int = 12,
              extra: int = 15000, phases: dict[str, int] | None = None):
    """The first routed placement of the narrowest width (`first`) against up to `pick` more placements of
    the same width in the search's order and `pick` of the short-wire ones, taking turns (each lined up as
    _alignments ranks it, small search budget `quick`), until `extra` router search nodes are spent (a count: the result does not depend on the machine): the one with
    the least drawn sites x wirecap.estimate (weak nets short and away from each other: an area-delay product)
    wins, never more than one site wider than the narrowest drawn wiring; ties keep the earlier one."""
    if weights is None:
        return first
    import itertools
    from tide_step.layout import route as _route
    from tide_step.layout.wirecap import estimate
    sup = set(t.rails)

    def cost(pls, rt):
        """(sites the drawn cell takes, wiring estimate)."""
        return (_drawn_sites(pls, rt, t), estimate(rt.m1, rt.m2, weights, sup, phases))

    def better(c, b) -> bool:
        """Area times wiring (sites x estimate, an area-delay product: the estimate is the weak nets' wire
        cap) decides, and a wiring may buy at most one site more than the narrowest drawn cell; on a tie in
        that product the narrower cell wins."""
        if c[0] > narrow + 1:
            return False
        pc, pb = c[0] * c[1], b[0] * b[1]
        return pc < pb - 1e-6 * pb or (abs(pc - pb) <= 1e-6 * pb and c[0] < b[0])
    best, best_c = first, cost(*first)
    narrow = best_c[0]
    start, n = _route.nodes(), 0
    def short(ix):
        return any(per_dom[k][i].stats.get("short") for k, i in enumerate(ix))
    wsum = lambda ix: sum(per_dom[k][i].stats.get("weighted", 0) for k, i in enumerate(ix))   # noqa: E731
    # placements of the first's width, up to the sites the first one draws (a wider placement may draw
    # narrower than it); the short-wire ones (place.candidates), lightest weighted wire first, taking turns
    # with the search's own order
    lo, hi = s_, best_c[0] + 1
    same = [ix for ix in combos
            if lo <= -(-max(per_dom[k][i].width for k, i in enumerate(ix)) // t.site_w) <= hi]
    rest = [ix for ix in same if not short(ix)][:pick]
    light = sorted((ix for ix in same if short(ix)), key=wsum)[:pick]
    tries = [ix for pair in itertools.zip_longest(light, rest) for ix in pair if ix is not None]
    for ix in tries:
        if n >= 2 * pick or _route.nodes() - start > extra:
            break
        for pls in _alignments([per_dom[k][i] for k, i in enumerate(ix)], t.grid, keep=2):
            if n >= 2 * pick or _route.nodes() - start > extra:
                break
            if [id(p) for p in pls] == [id(p) for p in first[0]]:
                continue
            n += 1
            try:
                rt = route(pls, t, geo, cell, pins, budget=quick, weights=weights)
            except UserError:
                continue
            c = cost(pls, rt)
            if better(c, best_c):
                best, best_c = (pls, rt), c
    return best


def _has_step(pl) -> bool:
    """A placement with a stepped Activ: two fingers of different widths sharing one diffusion."""
    ends = {(p, x1): w for p, x0, x1, w in pl.activ}
    return any(ends.get((p, x0), w) != w for p, x0, x1, w in pl.activ)


def _ends_inward(pl, geo, internal, sup, outside, moves: bool = False):
    """Variants of a one-domain placement in which a finger of the first or the last column is turned round
    so that its signal source/drain faces the rest of the row and its supply side the row's end (a long
    device at the end then no longer takes its signal net across its own gate and out to the edge), each
    end alone and both; with `moves`, also each end column moved to every inner position in each
    orientation of its fingers (a long device at the row's end pulls its signal net across the row: in
    tgblc_iso_x1, Z1 to the clamp MPK). Re-placed as place.place_order draws any order (stepped sharing on,
    `internal`: the domain's unshared-contact nets, place.internal_nets); orders the channel router cannot
    wire with one track per net (place.wireable; `outside`: nets with terminals outside the domain) are left
    out."""
    from tide_step.layout.place import Column, _variants, place_order, wireable
    cols = pl.columns
    if len(cols) < 2:
        return []

    def turned(c: Column, outer: str) -> Column | None:
        fs = {}
        for pol in ("n", "p"):
            f = getattr(c, pol)
            out_net = f and (f.left if outer == "l" else f.right)
            in_net = f and (f.right if outer == "l" else f.left)
            fs[pol] = f.flipped() if f and out_net not in sup and in_net in sup else f
        if fs["n"] is c.n and fs["p"] is c.p:
            return None
        return Column(c.gate, fs["n"], fs["p"])
    first, last = turned(cols[0], "l"), turned(cols[-1], "r")
    seqs = []
    if moves:   # an end column moved into the row, in each orientation of its fingers
        for k in (0, len(cols) - 1):
            rest = cols[:k] + cols[k + 1:]
            for i in range(1, len(rest)):
                for v in _variants(cols[k]):
                    seqs.append(rest[:i] + [v] + rest[i:])
    if first:
        seqs.append([first] + cols[1:])
    if last:
        seqs.append(cols[:-1] + [last])
    if first and last:
        seqs.append([first] + cols[1:-1] + [last])
    out = []
    for seq in seqs:
        q = place_order(pl.domain, seq, geo, internal, 0, True)
        if wireable(q, sup, outside) is not None:
            q.stats.update(pl.stats)
            out.append(q)
    return out


def _stepped(sub, t, geo, probes, weights, pins, pls, rt, pick: int = 12, extra: int = 15000,
             phases: dict[str, int] | None = None):
    """A one-domain cell (the other half of the row is empty): the picked placement (pls, rt) against
    placements in which neighbouring fingers of different widths share their contacted diffusion (a
    stepped Activ, place._shares), searched afresh for short weighted wire: such a row is narrower than
    the same order with a break, so an order with shorter weak nets may fit in the sites the pick draws.
    Up to `pick` of them (lightest weighted wire first), routed with a small budget until `extra` router
    search nodes are spent (a count: the result does not depend on the machine); one replaces the pick
    only when it draws no more sites and its wiring estimate (wirecap.estimate) is lower. Then _lighter
    on the winner's sites. Two-domain cells keep the pick: their placement search is the expensive one,
    and a second one would double it."""
    from tide_step.layout.wirecap import estimate
    if len(pls) != 1:
        return pls, rt
    sup = set(t.rails)
    cap = _drawn_sites(pls, rt, t)
    best, best_e = (pls, rt), estimate(rt.m1, rt.m2, weights, sup, phases)
    dom = pls[0].domain
    devs = [d for d in sub.devices if t.domain_of_model(d.model) is dom]
    every = candidates(sub, dom, devs, geo, probes=probes, site=t.site_w, weights=weights, stepped=True,
                       tracks=(dom.channel[1] - dom.channel[0] - geo.m2_w) // t.m2_pitch + 1)
    cands = [pl for pl in every if _has_step(pl) and -(-pl.width // t.site_w) <= cap]
    cands.sort(key=lambda pl: pl.stats.get("weighted", 0))
    best, best_e = _lightest(cands[:pick], sub, t, geo, pins, weights, phases, cap, best, best_e, extra)
    return _lighter(sub, t, geo, probes, weights, pins, best, best_e, every, devs, phases)


def _lighter(sub, t, geo, probes, weights, pins, best, best_e, every, devs, phases, pick: int = 40,
             extra: int = 120000):
    """Second pass of _stepped, within the sites `best` draws (so never wider): every placement of the
    stepped search (with a step or without: the first pass takes only stepped rows, which leaves out orders
    such as a NAND's series pair beside its parallel pair when no widths differ there), lightest weighted
    wire first, and each of these and `best` with its end columns turned so that their signal side faces
    the row (_ends_inward; `best` and the two lightest also with an end column moved into the row); up to
    `pick` of the search's placements, routed with a small budget until
    `extra` router search nodes are spent (a count: the result does not depend on the machine). One
    replaces `best` only when it draws no more sites and its wiring estimate is lower."""
    pls = best[0]
    cap = _drawn_sites(pls, best[1], t)
    dom = pls[0].domain
    dsup = {"VSS", dom.supply}
    folded = fold(devs, dom, geo, sub.name)     # the domain's nets as place.candidates sees them
    internal = internal_nets(sub, probes, {fs[0].dev: len(fs) for fs in folded if fs})
    outside = {n for d in sub.devices if d not in devs for n in (d.d, d.g, d.s)} | set(sub.pins)
    cands = sorted((pl for pl in every if -(-pl.width // t.site_w) <= cap), key=lambda pl: pl.stats.get("weighted", 0))
    tries = list(_ends_inward(pls[0], geo, internal, dsup, outside, moves=True))
    for i, pl in enumerate(cands[:pick]):
        tries += [pl] + _ends_inward(pl, geo, internal, dsup, outside, moves=i < 2)
    return _lightest(tries, sub, t, geo, pins, weights, phases, cap, best, best_e, extra, skip=pls[0])[0]


def _lightest(tries, sub, t, geo, pins, weights, phases, cap: int, best, best_e: float, extra: int, skip=None):
    """The placements `tries` in turn, each routed with a small budget until `extra` router search nodes are
    spent (a count: the result does not depend on the machine); one replaces (best, best_e) when it draws no
    more than `cap` sites and its wiring estimate (wirecap.estimate) is lower."""
    from tide_step.layout import route as _route
    from tide_step.layout.wirecap import estimate
    sup = set(t.rails)
    start = _route.nodes()
    for pl in tries:
        if _route.nodes() - start > extra:
            break
        if -(-pl.width // t.site_w) > cap or pl is skip:
            continue
        try:
            r2 = route([pl], t, geo, sub.name, pins, budget=3000, weights=weights)
        except UserError:
            continue
        if _drawn_sites([pl], r2, t) > cap:
            continue
        e = estimate(r2.m1, r2.m2, weights, sup, phases)
        if e < best_e - 1e-6 * best_e:
            best, best_e = ([pl], r2), e
    return best, best_e


def _first_routable(per_dom, t, geo, cell: str, pins: tuple[str, ...], per_width: int = 6, quick: int = 3000,
                    tries: int = 60, plain_per_width: int = 3, early: int = 60000,
                    total: int = 400000, weights: dict[str, float] | None = None,
                    phases: dict[str, int] | None = None):
    """Site count by site count, fewest first: the placements of that width (a crowded one, whose channel
    density exceeds its tracks, after the others), each with the narrower domain lined up under the nets it
    shares with the wider one, at most `per_width` attempts with a small search budget (`quick`); then the
    straight-gate placements of that width in the placer's own rank with the full budget. The first the
    router can wire wins, so no cell is wider than the straight-gate row alone would make it. These early
    passes stop after `early` router search nodes (a count, so the result does not depend on the machine).
    A wiring that draws wider than its placement's sites (Metal2 stretched past the last lane) does not end
    the search of that width: it is kept and taken only when no placement of that width draws within it.
    Last resort: the straight-gate placements narrowest first, every order of the cross nets beside the cell,
    until `total` search nodes are spent: then the cell is refused with the router's reason."""
    import itertools
    def sites(ix):
        return -(-max(per_dom[k][i].width for k, i in enumerate(ix)) // t.site_w)
    combos = sorted(itertools.product(*[range(len(c)) for c in per_dom]),
                    key=lambda ix: (sites(ix), sum(per_dom[k][i].stats.get("crowded", False) for k, i in enumerate(ix)),
                                    sum(ix), ix))
    plain = [ix for ix in combos if all(per_dom[k][i].stats.get("plain") for k, i in enumerate(ix))]
    plain.sort(key=lambda ix: (sites(ix), sum(per_dom[k][i].stats["rank"] for k, i in enumerate(ix)), ix))
    from tide_step.layout import route as _route
    start = _route.nodes()
    err, tried, full = None, 0, 0
    spill = None   # (drawn sites, placement sites, (pls, rt)): the first wiring that drew wider than its placement

    def found(s_, pls, rt):
        """A routed placement of s_ sites: the pick of its width when it draws within s_, else kept aside."""
        nonlocal spill
        d = _drawn_sites(pls, rt, t)
        if d <= s_:
            return _cheapest(combos, per_dom, s_, (pls, rt), t, geo, cell, pins, quick, weights, phases=phases)
        if spill is None or d < spill[0]:
            spill = (d, s_, (pls, rt))
        return None
    for s_ in sorted({sites(ix) for ix in combos}):
        if spill is not None and spill[0] <= s_:
            break   # nothing narrower drew within its sites: the kept one is the narrowest
        if _route.nodes() - start > early:
            break   # the early passes have had their share of the search: go to the last resort
        n = 0
        for ix in combos:
            if sites(ix) != s_ or n >= per_width:
                continue
            for pls in _alignments([per_dom[k][i] for k, i in enumerate(ix)], t.grid, keep=3):
                if _route.nodes() - start > early:
                    break
                n += 1
                tried += 1
                try:
                    rt = route(pls, t, geo, cell, pins, budget=quick, weights=weights)
                except UserError as e:
                    err = e
                    continue
                got = found(s_, pls, rt)
                if got:
                    return got
        for ix in [ix for ix in plain if sites(ix) == s_][:plain_per_width]:
            if full >= tries or _route.nodes() - start > early:
                break
            full += 1
            tried += 1
            try:
                pls = _alignments([per_dom[k][i] for k, i in enumerate(ix)], t.grid, keep=1)[0]
                rt = route(pls, t, geo, cell, pins, weights=weights)
            except UserError as e:
                err = e
                continue
            got = found(s_, pls, rt)
            if got:
                return got
    if spill is not None:
        return _cheapest(combos, per_dom, spill[1], spill[2], t, geo, cell, pins, quick, weights, phases=phases)
    # last resort: the straight-gate placements narrowest first, every order of the cross nets beside the cell
    # (domains not lined up: both start at the cell's left edge)
    for ix in sorted(plain, key=lambda ix: (max(per_dom[k][i].width for k, i in enumerate(ix)),
                                            tuple(per_dom[k][i].stats["rank"] for k, i in enumerate(ix)))):
        if full >= 2 * tries or _route.nodes() - start > total:
            break
        full += 1
        tried += 1
        try:
            pls = [per_dom[k][i] for k, i in enumerate(ix)]
            return pls, route(pls, t, geo, cell, pins, budget=None, all_orders=True, weights=weights)
        except UserError as e:
            err = e
    raise UserError(f"{err} (tried {tried} placements, {_route.nodes() - start} router search nodes; "
                    f"the search stops after {total})")


def synth_cell(sub: Subckt, r: rules.RuleTable, t: template.Template, geo: Geo, out: Path, png: bool) -> CellResult:
    t0 = time.perf_counter()
    opts = validate_cell(sub, r, t)
    probes = {n for n in opts.get("probe", "").split(",") if n}
    try:
        return _synth(sub, r, t, geo, out, png, opts, probes, t0)
    except UserError as e:
        msg = str(e)
        raise UserError(msg if msg.startswith(str(sub.path)) else f"{sub.path}:{sub.line}: {msg}") from None


def _synth(sub, r, t, geo, out, png, opts, probes, t0) -> CellResult:
    weights = net_weights(sub, set(t.rails))
    # which way each net moves when the data inputs switch (enable inputs held): opposite-moving neighbours
    # cost twice in the wiring estimate
    phases = net_phases(sub, set(t.rails), {n for n in opts.get("enable", "").split(",") if n})
    per_dom = [candidates(sub, dom, [d for d in sub.devices if t.domain_of_model(d.model) is dom], geo,
                          probes=probes, site=t.site_w, weights=weights,
                          tracks=(dom.channel[1] - dom.channel[0] - geo.m2_w) // t.m2_pitch + 1)
               for dom in t.domains.values() if any(t.domain_of_model(d.model) is dom for d in sub.devices)]
    cv = draw.Canvas()
    routed_m1: list[tuple[str, tuple]] = []
    access: dict[str, tuple] = {}
    pls, rt = [], None
    if per_dom:
        signal_pins = tuple(p for p in sub.pins if p not in t.rails)
        pls, rt = _first_routable(per_dom, t, geo, sub.name, signal_pins, weights=weights, phases=phases)
        pls, rt = _stepped(sub, t, geo, probes, weights, signal_pins, pls, rt, phases=phases)
        for pl in pls:
            draw.devices(cv, pl)
        draw.wiring(cv, rt)
        lo, _ = _private_extent(cv, t)
        cv = cv.shifted(-lo)
        routed_m1 = [(n, (x0 - lo, y0, x1 - lo, y1)) for n, (x0, y0, x1, y1) in rt.m1]
        access = {n: (x0 - lo, y0, x1 - lo, y1) for n, (x0, y0, x1, y1) in rt.pins.items()}
    width = _private_extent(cv, t)[1] if pls else 1
    if "sites" in opts:
        sites = int(opts["sites"])
        if sites * t.site_w < width:
            raise UserError(f"{sub.path}: cell {sub.name}: *.TIDE sites={sites} is narrower than its devices need")
    else:
        sites = max(1, -(-width // t.site_w))
    width = sites * t.site_w
    for net in sub.pins:
        if net in t.rails:
            continue
        cand = [r_ for n, r_ in routed_m1 if n == net]
        if not cand:
            raise UserError(f"{sub.path}: cell {sub.name}: pin {net} touches no device")
        if net in access:  # the lane piece that holds the Via1 access point found by the router
            ax, ay = (access[net][0] + access[net][2]) // 2, (access[net][1] + access[net][3]) // 2
            best = next(b for b in cand if b[0] <= ax <= b[2] and b[1] <= ay <= b[3])
        else:
            best = max(cand, key=lambda b: ((b[3] - b[1]) * (b[2] - b[0]), -b[0]))
        cv.pin("Metal1", net, best)
    for net in sorted({n for n, _ in routed_m1} - set(sub.pins)):
        best = max((r_ for n, r_ in routed_m1 if n == net), key=lambda b: ((b[3] - b[1]) * (b[2] - b[0]), -b[0]))
        cv.label(net, best)
    draw.row_layers(cv, t, geo, width, taps=wants_taps(opts))
    ly = draw.to_layout(sub.name, cv, t, width)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{sub.name}.gds"
    draw.write_gds(ly, gds)
    cdl = out / f"{sub.name}.cdl"
    write_cdl(sub, cdl)
    secs = time.perf_counter() - t0
    if png:
        draw.write_png(gds, sub.name, out / f"{sub.name}.png")
    return CellResult(sub.name, gds, cdl, width, sites, secs)


def load_context(rules_path: Path, template_path: Path):
    r = rules.load(rules_path)
    t = template.load(template_path)
    template.check(t, r)
    return r, t, Geo.from_rules(r, t)


def synth_all(netlists: list[Path], r, t, geo, out: Path, png: bool = True, log=None, jobs: int = 1) -> list[CellResult]:
    """Every cell of every file, all or nothing: inputs are validated first, the cells are drawn into a
    scratch folder inside `out`, and only when all of them are done are their files renamed into `out`
    (a failed run leaves no GDS that looks valid, and no old GDS is replaced by half a run). Cells are
    independent: `jobs` > 1 draws them in that many processes."""
    import shutil
    import tempfile
    subs = collect(netlists)
    for sub in subs:
        validate_cell(sub, r, t)
    out = output_dir(out)
    tmp = Path(tempfile.mkdtemp(prefix=".synth_", dir=out))
    try:
        done = _map_cells(synth_cell, subs, (r, t, geo, tmp, png), jobs)
        res = []
        for c in done:
            for f in (c.gds, c.cdl, c.gds.with_suffix(".png")):
                if f.exists():
                    os.replace(f, out / f.name)
            res.append(CellResult(c.name, out / c.gds.name, out / c.cdl.name, c.width, c.sites, c.seconds))
            if log:
                log(res[-1])
        return res
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def _map_cells(fn, subs: list[Subckt], args: tuple, jobs: int) -> list:
    """fn(sub, *args) for every cell, in `jobs` processes when there is more than one cell (cells are
    independent; results come back in the order of subs)."""
    if jobs > 1 and len(subs) > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(min(jobs, len(subs))) as ex:
            return list(ex.map(fn, subs, *[[x] * len(subs) for x in args]))
    return [fn(sub, *args) for sub in subs]


def _try_cell(sub, r, t, geo, out, png):
    try:
        return synth_cell(sub, r, t, geo, out, png), None
    except UserError as e:
        return None, str(e)


def synth_each(netlists: list[Path], r, t, geo, out: Path, png: bool = True,
               jobs: int = 1) -> tuple[list[CellResult], dict[str, str]]:
    """Every cell of every file on its own (sign-off: one cell the router cannot wire must not hide the
    verdict on the others): inputs are validated first (bad input still stops the run), each cell's files
    are written to temporary names and renamed when complete; returns the results and, per cell that could
    not be synthesised, the reason. Stale files of a failed cell are removed."""
    subs = collect(netlists)
    for sub in subs:
        validate_cell(sub, r, t)
    out = output_dir(out)
    got = _map_cells(_try_cell, subs, (r, t, geo, out, png), jobs)
    done, failed = [], {}
    for sub, (c, err) in zip(subs, got):
        if c is None:
            failed[sub.name] = err
            for ext in (".gds", ".cdl", ".png"):
                (out / f"{sub.name}{ext}").unlink(missing_ok=True)
        else:
            done.append(c)
    return done, failed


def main(netlists: list[Path], rules_path: Path, template_path: Path, out: Path, png: bool = True) -> int:
    r, t, geo = load_context(rules_path, template_path)
    synth_all(netlists, r, t, geo, out, png, log=lambda res: print(
        f"{res.name}: {res.sites} sites ({res.width / 1000:.2f} x {t.height / 1000:.2f} um), "
        f"{res.seconds:.2f} s -> {res.gds}", file=sys.stdout))
    return 0
