"""Placement: fold devices into fingers, pair N/P fingers on a shared straight gate, order the gate
columns of each domain so that neighbouring fingers share source/drain, and give every gate and
source/drain contact column its x position. Output: one Strip layout per domain (plain data)."""
from __future__ import annotations

import math

import networkx as nx
from dataclasses import dataclass, field

from tide_step.errors import UserError
from tide_step.netlist import MODELS, Device, Subckt
from tide_step.rules import RuleTable
from tide_step.template import Domain, Template, nm


@dataclass(frozen=True)
class Geo:
    """Derived spacings (nm), each from the rule table."""
    cont: int          # Cnt.a
    cont_pitch: int    # Cnt.a + Cnt.b
    act_enc: int       # Cnt.c
    poly_enc: int      # Cnt.d
    cont_gate: int     # Cnt.f
    cont_act_gate: int  # Cnt.e (a gate contact to the Activ)
    endcap: int        # Gat.c
    act_space: int     # Act.b
    lane_w: int        # Metal1 width of a contact/via column: max(Cnt.a + 2 M1.c, V1.a + 2 V1.c)
    lane_pitch: int    # centre distance of two Metal1 columns: lane_w + M1.b (vias closer than V1.b are bridged)
    via_space: int     # V1.b
    m1_space: int      # M1.b
    m1_wide: int       # M1.e (next to the wide rails)
    m1_endcap: int     # max(M1.c1, V1.c1)
    via: int           # V1.a
    m2_w: int          # M2.a
    m2_space: int      # M2.b
    m2_endcap: int     # M2.c1
    m1_area: int       # M1.d in nm^2
    m2_area: int       # M2.d in nm^2
    gate_space: dict   # domain -> Gat.b (lv) / max(Gat.b, Gat.b1) (hv)
    grid: int
    act_ext: int = 0   # Act.c: Activ extension beyond a gate (source/drain), up to a stepped Activ's step
    gate_act: int = 0  # Gat.d: GatPoly space to Activ (a narrower finger's gate end cap to the step)

    @staticmethod
    def from_rules(r: RuleTable, t: Template) -> "Geo":
        v = lambda n: nm(r.value(n))  # noqa: E731
        lane_w = max(v("Cnt.a") + 2 * v("M1.c"), v("V1.a") + 2 * v("V1.c"))
        return Geo(v("Cnt.a"), v("Cnt.a") + v("Cnt.b"), v("Cnt.c"), v("Cnt.d"), v("Cnt.f"), v("Cnt.e"), v("Gat.c"), v("Act.b"),
                   lane_w, lane_w + v("M1.b"), v("V1.b"), v("M1.b"), v("M1.e"), max(v("M1.c1"), v("V1.c1")),
                   v("V1.a"), v("M2.a"), v("M2.b"), v("M2.c1"), int(round(r.value("M1.d") * 1e6)),
                   int(round(r.value("M2.d") * 1e6)), {"lv": v("Gat.b"), "hv": max(v("Gat.b"), v("Gat.b1"))}, t.grid,
                   v("Act.c"), v("Gat.d"))

    def up(self, x: int) -> int:
        return -(-x // self.grid) * self.grid

    def d_gs(self, l: int) -> int:
        """Gate centre to contact-column centre."""
        return self.up(max(l // 2 + self.cont_gate + self.cont // 2, self.lane_pitch))

    @property
    def end_ext(self) -> int:
        """Contact-column centre to the end of its Activ."""
        return self.cont // 2 + self.act_enc


@dataclass
class Finger:
    dev: str
    pol: str           # "n" or "p"
    gate: str
    left: str          # source/drain net on the left after orientation
    right: str
    w: int             # nm
    l: int             # nm

    def flipped(self) -> "Finger":
        return Finger(self.dev, self.pol, self.gate, self.right, self.left, self.w, self.l)


@dataclass
class Column:
    """One gate position: an N finger and/or a P finger. Fingers on the same gate net share one straight
    poly and one contact (gate is that net); a split column (gate None) stacks an N and a P finger of
    different gates at one x, each with its own poly and its own contact near its strip."""
    gate: str | None
    n: Finger | None
    p: Finger | None

    @property
    def l(self) -> int:
        return max(f.l for f in (self.n, self.p) if f)

    @property
    def split(self) -> bool:
        return self.gate is None

    @property
    def gates(self) -> tuple[str, ...]:
        if self.gate is not None:
            return (self.gate,)
        return tuple(f.gate for f in (self.n, self.p) if f)


@dataclass
class Lane:
    """A vertical Metal1 column at x: the source/drain contact nets on each strip (None: nothing here)."""
    x: int
    n: str | None = None
    p: str | None = None


@dataclass
class Placed:
    domain: Domain
    columns: list[Column]
    gate_x: list[int]
    lanes: list[Lane]
    activ: list[tuple[str, int, int, int]]  # (pol, x0, x1, w) pieces; y from the band's channel edge
    width: int                               # right-most extent used (nm), before snapping to sites
    stats: dict = field(default_factory=dict)


def fold(devs: list[Device], dom: Domain, geo: Geo, cell: str) -> list[list[Finger]]:
    """Fingers per device; N and P devices on the same gate net get the same finger count where each finger
    stays at least contacted-minimum wide, else their own (the spare fingers go to split columns)."""
    band = {"n": dom.nmos_band[1] - dom.nmos_band[0], "p": dom.pmos_band[1] - dom.pmos_band[0]}
    min_w = geo.cont + 2 * geo.act_enc
    need: dict[str, int] = {}
    for d in devs:
        pol = MODELS[d.model][1]
        need[d.g] = max(need.get(d.g, 1), d.ng, math.ceil(nm(d.w) / band[pol]))
    out = []
    for d in devs:
        pol = MODELS[d.model][1]
        total = nm(d.w)
        nf = need[d.g]
        if total // nf < min_w:  # too narrow to follow its gate's count: its own count (split columns pair the rest)
            nf = max(d.ng, math.ceil(total / band[pol]))
        while nf <= 64 and (total % nf or (total // nf) % geo.grid):
            nf += 1
        if nf > 64 or total // nf > band[pol]:
            raise UserError(f"cell {cell}: device {d.name} W={d.w}u cannot fold into the {band[pol] / 1000:.2f} um "
                            f"{pol}MOS band of domain {dom.name} on the {geo.grid} nm grid")
        if total // nf < min_w:
            raise UserError(f"cell {cell}: device {d.name}: finger width {total / nf / 1000:.3f} um is below the "
                            f"contacted minimum {min_w / 1000:.2f} um (Cnt.a + 2*Cnt.c)")
        fs = []
        for k in range(nf * d.m):
            f = Finger(d.name, pol, d.g, d.s, d.d, total // nf, nm(d.l))
            fs.append(f if k % 2 == 0 else f.flipped())
        out.append(fs)
    return out


def pair(fingers: list[list[Finger]], match: bool = False, quiet: frozenset[str] = frozenset()) -> list[Column]:
    """Put an N and a P finger with the same gate net on one straight gate column. match=True: where a gate
    has more fingers on one strip than it can pair, the N and P fingers that share a source/drain net go
    together (a NAND's pull-up beside the pull-down it shares its output with), not the first ones listed; nets in
    `quiet` (the supplies, which go to their rails anyway) do not count as shared."""
    by_gate: dict[str, dict[str, list[Finger]]] = {}
    for fs in fingers:
        for f in fs:
            by_gate.setdefault(f.gate, {"n": [], "p": []})[f.pol].append(f)
    cols = []
    for g, d in by_gate.items():
        ns, ps = list(d["n"]), list(d["p"])
        if match and ns and ps and len(ns) != len(ps):
            pairs = []
            while ns and ps:   # greedy: the pair sharing most nets first, devices in netlist order on ties
                i, j = max(((i, j) for i in range(len(ns)) for j in range(len(ps))),
                           key=lambda ij: (len({ns[ij[0]].left, ns[ij[0]].right} & {ps[ij[1]].left, ps[ij[1]].right}
                                               - {None} - quiet), -ij[0], -ij[1]))
                pairs.append(Column(g, ns.pop(i), ps.pop(j)))
            cols += pairs + [Column(g, f, None) for f in ns] + [Column(g, None, f) for f in ps]
            continue
        for i in range(max(len(ns), len(ps))):
            cols.append(Column(g, ns[i] if i < len(ns) else None, ps[i] if i < len(ps) else None))
    return cols


PERMS = 200000   # lone-finger matchings ranked per pairing (pairings)


def pairings(fingers: list[list[Finger]], limit: int = 6, quiet: frozenset[str] = frozenset()) -> list[list[Column]]:
    """Column sets to try: the straight-gate pairing, then variants in which the fingers left alone on one
    strip (N without a P of the same gate, and the reverse) share a split column with a lone finger of the
    other strip, so that no column leaves a strip empty when the other strip has a finger waiting.
    Lone fingers are matched by the source/drain nets they share (those can then share a contact lane or sit
    next to each other), then by the order they come in; at most `limit` sets."""
    base = pair(fingers)
    matched = pair(fingers, match=True, quiet=quiet)
    extra = [matched] if sorted(_key(matched)) != sorted(_key(base)) else []
    lone_n = [c for c in base if c.p is None]
    lone_p = [c for c in base if c.n is None]
    if not lone_n or not lone_p:
        return [base] + extra
    full = [c for c in base if c.n is not None and c.p is not None]
    out, seen = [base], set()

    def nets(f: Finger) -> set[str]:
        return {f.left, f.right}

    import itertools
    k = min(len(lone_n), len(lone_p))
    # distinct gate sequences only: fingers of one device are interchangeable. At most PERMS of them are ranked
    # (a count): a cell with many lone fingers on both strips (a wide gate-only capacitor) has billions
    pn = list(dict.fromkeys(itertools.islice(itertools.permutations(range(len(lone_n)), k), PERMS)))
    for perm in sorted(pn, key=lambda pm: (-sum(len(nets(lone_n[i].n) & nets(lone_p[j].p)) for j, i in enumerate(pm)),
                                          pm))[:200]:
        key = tuple((lone_n[i].n.gate, lone_p[j].p.gate) for j, i in enumerate(perm))
        if key in seen:
            continue
        seen.add(key)
        merged = [Column(None, lone_n[i].n, lone_p[j].p) if lone_n[i].n.gate != lone_p[j].p.gate
                  else Column(lone_n[i].n.gate, lone_n[i].n, lone_p[j].p) for j, i in enumerate(perm)]
        rest = [c for i, c in enumerate(lone_n) if i not in perm] + lone_p[k:]
        out.append(full + merged + rest)
        if len(out) > limit:
            break
    return out + extra


def _shares(fl: Finger, fr: Finger, internal: set[str], stepped: bool = False) -> bool:
    """Neighbouring fingers on one strip share their diffusion when they meet on the same net with the same
    width; with `stepped`, fingers of different widths share it too when the net is contacted there (a
    stepped Activ, _step_x; the contacts fit the narrower finger)."""
    return fl.right == fr.left and (fl.w == fr.w or (stepped and fl.right not in internal))


def _step_x(geo: Geo, xl: int, fl: Finger, xr: int, fr: Finger) -> int:
    """x of the step of a stepped Activ between fingers fl (gate centre xl) and fr (xr): Act.c from the wider
    finger's gate, whose drain/source it ends; the narrower finger's gate end cap then stays Gat.d from it
    (checked: a contacted junction leaves at least 2 (Cnt.f + Cnt.a / 2) between the gates)."""
    x = xr - fr.l // 2 - geo.act_ext if fr.w > fl.w else xl + fl.l // 2 + geo.act_ext
    near = (x - xl - fl.l // 2) if fr.w > fl.w else (xr - fr.l // 2 - x)
    if near < geo.gate_act:
        raise AssertionError(f"stepped Activ between {fl.dev} and {fr.dev}: {near} nm from a gate end cap")
    return x


def _junction(geo: Geo, dom: str, a: Column | None, b: Column | None, internal: set[str],
              stepped: bool = False) -> tuple[int, list[dict]]:
    """Distance between the gate centres of a and b, and the lanes between them as offsets from a's centre.
    Each lane: {"dx": offset, "n": net|None, "p": net|None}."""
    kinds = {}
    for pol in ("n", "p"):
        fl = getattr(a, pol) if a else None
        fr = getattr(b, pol) if b else None
        if fl and fr and _shares(fl, fr, internal, stepped):
            kinds[pol] = ("shared", fl.right, fl.right not in internal)
        else:
            kinds[pol] = ("break", fl.right if fl else None, fr.left if fr else None)
    la = a.l if a else 0
    lb = b.l if b else 0
    if a is None or b is None:  # cell end: one lane at d_gs from the gate
        lanes = [{"dx": 0, "n": kinds["n"][2 if a is None else 1], "p": kinds["p"][2 if a is None else 1]}]
        return geo.d_gs(lb if a is None else la), lanes
    breaks = [p for p in ("n", "p") if kinds[p][0] == "break" and (kinds[p][1] or kinds[p][2])]
    if breaks:
        two = any(kinds[p][1] and kinds[p][2] for p in breaks)
        sep = geo.end_ext * 2 + geo.act_space if two else 0
        left = {"n": None, "p": None}
        right = {"n": None, "p": None}
        for p in ("n", "p"):
            k = kinds[p]
            if k[0] == "shared":
                left[p] = k[1] if k[2] else None
            else:
                left[p], right[p] = k[1], k[2]
        if not two:  # only one side has a finger on the breaking strip: one lane suffices
            merged = {p: left[p] or right[p] for p in ("n", "p")}
            d = geo.d_gs(la) + geo.d_gs(lb)
            return d, [{"dx": geo.d_gs(la), **merged}]
        sep = max(sep, geo.lane_pitch)
        d = geo.d_gs(la) + sep + geo.d_gs(lb)
        return d, [{"dx": geo.d_gs(la), **left}, {"dx": geo.d_gs(la) + sep, **right}]
    contacted = {p: kinds[p][1] for p in ("n", "p") if kinds[p][2]}
    if contacted:
        d = geo.d_gs(la) + geo.d_gs(lb)
        return d, [{"dx": geo.d_gs(la), "n": contacted.get("n"), "p": contacted.get("p")}]
    pad = lambda l: max(l, geo.cont + 2 * geo.poly_enc)  # noqa: E731  (poly contact pads must clear each other)
    d = geo.up(max((la + lb) // 2 + geo.gate_space[dom], geo.lane_pitch, (pad(la) + pad(lb)) // 2 + geo.gate_space[dom]))
    return d, []


def _cost(geo, dom, cols, internal) -> int:
    return sum(_junction(geo, dom, a, b, internal)[0] for a, b in zip([None] + cols, cols + [None]))


def _variants(c: Column) -> list[Column]:
    out = []
    for fn in ([c.n, c.n.flipped()] if c.n else [None]):
        for fp in ([c.p, c.p.flipped()] if c.p else [None]):
            out.append(Column(c.gate, fn, fp))
    return out


def order(geo: Geo, dom: str, cols: list[Column], internal: set[str], beam: int = 400, keep: int = 40,
          quiet: frozenset[str] = frozenset(), wl_weight: float = 0.5,
          weights: dict[str, float] | None = None, lookahead: bool = False,
          stepped: bool = False) -> list[list[Column]]:
    """Beam search over column order and finger orientation. Cost: the row's width (diffusion sharing) plus
    wl_weight times the x span of every signal net so far (nets in `quiet`, the supplies, are left out), each
    net's span scaled by its weight (net_weights; 1 when not given), so that among equally narrow orders the
    one whose nets cluster wins, a device sits next to the devices it drives, and weak nets shortest first. Returns up to `keep` distinct orders, cheapest first; the router takes the first it can wire."""
    var = [_variants(c) for c in cols]
    wt = weights or {}
    jcache: dict[tuple, int] = {}
    vnets = [[tuple(sorted({n for f in (v.n, v.p) if f for n in (f.gate, f.left, f.right)} - quiet)) for v in vs]
             for vs in var]   # sorted: float weights must add up in one order on every run

    def junction(prev, i, vi) -> int:
        k = (prev, i, vi)
        if k not in jcache:
            a = var[prev[0]][prev[1]] if prev else None
            jcache[k] = _junction(geo, dom, a, var[i][vi], internal, stepped)[0]
        return jcache[k]

    def grow(spans, x, nets) -> int:
        """Growth of the summed net spans if these nets get a terminal at x."""
        g = 0
        for n in nets:
            ab = spans.get(n)
            if ab is not None:
                g += wt.get(n, 1.0) * (max(0, ab[0] - x) + max(0, x - ab[1]))
        return g

    # columns per net (a column's nets do not depend on its orientation)
    total: dict[str, int] = {}
    for i in range(len(cols)):
        for n in vnets[i][0]:
            total[n] = total.get(n, 0) + 1

    def pending(spans, used, i, x) -> float:
        """Wire a partial order already owes: a net with terminals placed and others still to come reaches at
        least the present x (without this the beam favours orders that open many nets early)."""
        if not wl_weight or not lookahead:
            return 0
        here = set(vnets[i][0])
        g = 0.0
        for n, ab in spans.items():
            if n in here:
                continue
            placed = sum(1 for j in used if n in vnets[j][0])
            if placed < total[n]:
                g += wt.get(n, 1.0) * (x - ab[1])
        return g

    kinds = [(c.gates, c.n and (c.n.dev, c.n.left, c.n.right), c.p and (c.p.dev, c.p.left, c.p.right)) for c in cols]
    # state: (beam cost, x of the last gate, path of (column, variant), used, net spans, summed spans)
    vkeys = [[_key([v])[0] for v in vs] for vs in var]
    states = [(0, 0, (), frozenset(), {}, 0, ())]
    for _ in range(len(cols)):
        nxt = []
        for _c, x, path, used, spans, wl, key in states:
            tried = set()
            prev = path[-1] if path else None
            for i in range(len(cols)):
                if i in used or kinds[i] in tried:
                    continue
                tried.add(kinds[i])
                for vi in range(len(var[i])):
                    nx_ = x + junction(prev, i, vi)
                    w2 = wl + grow(spans, nx_, vnets[i][vi])
                    nxt.append((nx_ + wl_weight * (w2 + pending(spans, used, i, nx_)), nx_, path + ((i, vi),), used,
                                spans, w2, key + (vkeys[i][vi],)))
        nxt.sort(key=lambda s: (s[0], s[6]))
        states = []
        for c_, x, path, used, spans, w2, key in nxt[:beam]:
            i, vi = path[-1]
            sp = dict(spans)
            for n in vnets[i][vi]:
                ab = sp.get(n)
                sp[n] = (x, x) if ab is None else (min(ab[0], x), max(ab[1], x))
            states.append((c_, x, path, used | {i}, sp, w2, key))
    final = []
    for _c, x, path, _u, sp, w2, key in states:
        seq = [var[i][vi] for i, vi in path]
        w = x + _junction(geo, dom, seq[-1], None, internal, stepped)[0]
        final.append((w + wl_weight * w2, key, seq))
    final.sort(key=lambda s: (s[0], s[1]))
    out, seen = [], set()
    for _, _p, seq in final:
        k = tuple(_key(seq))
        if k not in seen:
            seen.add(k)
            out.append(seq)
        if len(out) == keep:
            break
    return out


def _key(seq: list[Column]) -> list[tuple]:
    return [(c.gates, c.n.dev if c.n else "", c.n.left if c.n else "", c.p.dev if c.p else "", c.p.left if c.p else "")
            for c in seq]


# Relative drive per unit W/L of a channel (hole against electron mobility, roughly, for both oxides): a
# choice of this placer's cost, not a kit value; it only ranks nets against each other.
P_DRIVE = 0.4
MAX_WEIGHT = 8.0


def net_weights(sub: Subckt, supplies: set[str]) -> dict[str, float]:
    """How much a fF of wire on each signal net costs in delay, relative to a net driven like a minimum hv
    NMOS (0.74/0.45): the net's weaker pull (sum of W/L of the devices whose source or drain is on the net,
    PMOS counted at P_DRIVE, the pull-up and pull-down side each on their own; a net with one side only, e.g.
    a series node, takes that side) against the reference, between 1 and MAX_WEIGHT. Nets no device drives
    (inputs) and the supplies weigh 1 and 0. Weak internal nodes (a TG's output behind W=0.3 um long-L
    devices) weigh the most: the placer keeps their terminals together and the router their tracks short."""
    ref = 0.74 / 0.45
    g: dict[str, dict[str, float]] = {}
    for d in sub.devices:
        pol = MODELS[d.model][1]
        k = d.w * d.m / d.l * (P_DRIVE if pol == "p" else 1.0)
        for n in {d.d, d.s}:
            g.setdefault(n, {}).setdefault(pol, 0.0)
            g[n][pol] += k
    out: dict[str, float] = {}
    for n in sub.nets():
        if n in supplies:
            out[n] = 0.0
        elif n in g:
            out[n] = min(MAX_WEIGHT, max(1.0, ref / min(g[n].values())))
        else:
            out[n] = 1.0
    return out


def net_phases(sub: Subckt, supplies: set[str], static: set[str] = frozenset()) -> dict[str, int]:
    """The direction each signal net moves when the cell's switching inputs (input pins other than the
    supplies and `static`, e.g. an enable held during a transition) all rise: 0 with them, 1 against them.
    A device inverts: its source and drain nets take the opposite of its gate's phase (walked breadth first
    from the inputs). Nets reached with both phases, and nets no input reaches (ties, nets behind a static
    input only), are left out (unknown)."""
    inputs = sorted(p for p, d in sub.pin_dirs.items() if d.upper().startswith("I")
                    and p not in supplies and p not in static)
    phase: dict[str, int | None] = {p: 0 for p in inputs}
    todo = list(inputs)
    while todo:
        g = todo.pop(0)
        if phase[g] is None:
            continue
        for d in sub.devices:
            if d.g != g:
                continue
            for n in (d.d, d.s):
                if n in supplies or n in inputs or n == g or phase[g] is None:
                    continue
                want = 1 - phase[g]
                if n not in phase:
                    phase[n] = want
                    todo.append(n)
                elif phase[n] is not None and phase[n] != want:
                    phase[n] = None
                    todo.append(n)
    return {n: v for n, v in phase.items() if v is not None}


def internal_nets(sub: Subckt, probes: set[str] = frozenset(), fingers: dict[str, int] | None = None) -> set[str]:
    """Nets that join exactly two source/drain terminals and nothing else: shared diffusion needs no contact.
    A device folded into fingers has one terminal per finger (`fingers`: device -> finger count, from fold;
    the netlist's m * ng otherwise), so a net on a folded device is never internal.
    Probe nets (`*.TIDE probe=VX`) always get a contact, so extraction names them and a bench can read them."""
    count: dict[str, int] = {}
    for d in sub.devices:
        k = (fingers or {}).get(d.name, d.m * max(1, d.ng))
        for n in (d.d, d.s):
            count[n] = count.get(n, 0) + k
        count[d.g] = count.get(d.g, 0) + 100
        count[d.b] = count.get(d.b, 0) + 100
    return {n for n, k in count.items() if k == 2 and n not in sub.pins and n not in probes}


def candidates(sub: Subckt, dom: Domain, devs: list[Device], geo: Geo, keep: int = 40,
               probes: set[str] = frozenset(), site: int = 480, tracks: int = 4,
               weights: dict[str, float] | None = None, stepped: bool = False) -> list[Placed]:
    """Placements of one domain whose columns can be wired with one track per net: fewest sites first, then
    the shortest wires (a few nm of width that do not change the site count never beat a shorter net).
    Placements whose channel density exceeds `tracks` (the Metal2 tracks in the domain's channel) come last:
    they rarely route. Orders are searched twice, for width and for short wires. `stepped`: fingers of
    different widths share a contacted diffusion (_shares)."""
    folded = fold(devs, dom, geo, sub.name)
    internal = internal_nets(sub, probes, {fs[0].dev: len(fs) for fs in folded if fs})
    supplies = {"VSS", dom.supply}
    others = {n for d in sub.devices if d not in devs for n in (d.d, d.g, d.s)}
    found: list[tuple[int, int, int, Placed]] = []
    seen = set()
    for k, cols0 in enumerate(pairings(folded, quiet=frozenset(supplies))):
        base = (order(geo, dom.name, cols0, internal, keep=keep, beam=400 if k == 0 else 100,
                      quiet=frozenset(supplies), wl_weight=0.0 if k == 0 else 0.5, stepped=stepped)
                + order(geo, dom.name, cols0, internal, keep=keep // 2, beam=100,
                        quiet=frozenset(supplies), wl_weight=3.0, stepped=stepped))   # unweighted: the width search's own list
        # short weak nets: the wire-length search that charges a partial order for its open nets
        short = order(geo, dom.name, cols0, internal, keep=keep // 2, beam=100, quiet=frozenset(supplies),
                      wl_weight=3.0, weights=weights, lookahead=True, stepped=stepped)
        for j, cols in enumerate(base + short):
            sig = tuple(_key(cols))
            if sig in seen:
                continue
            seen.add(sig)
            pl = place_order(dom, cols, geo, internal, 0, stepped)
            routed = wireable(pl, supplies, others | set(sub.pins))
            if routed is not None:
                pl.stats.update(density=density(pl, routed), wirelength=wirelength(pl), weighted=wirelength(pl, weights))
                pl.stats["crowded"] = pl.stats["density"] > tracks
                pl.stats["short"] = j >= len(base)
                found.append((-(-pl.width // site), pl.stats["crowded"], pl.stats["density"],
                              pl.stats["wirelength"], k * 1000 + j, pl))
    found.sort(key=lambda f: f[:5])
    # the straight-gate pairing's narrowest orders stay in the list whatever comes first: they are the
    # placements of the plain row, the fallback when split columns crowd the channel
    plain = sorted((f for f in found if f[4] < 1000 and not f[5].stats["short"]), key=lambda f: f[4])[:keep]
    for f in plain:                                                                  # order()'s own rank
        f[5].stats.update(plain=True, rank=f[4])
    out = [f[5] for f in found if not f[5].stats["short"]][:keep]
    out += [f[5] for f in plain if f[5] not in out]
    # then the short-wire orders (narrowest, then lightest weighted wire first): synth weighs them against the
    # others of the width it settles on
    short = sorted((f for f in found if f[5].stats["short"]), key=lambda f: (f[0], f[5].stats["weighted"], f[4]))
    return out + [f[5] for f in short[:keep // 2]]


def density(pl: Placed, routed: set[str]) -> int:
    """Channel density: the most routed nets whose x spans overlap at one x (a lower bound on the Metal2
    tracks the domain needs)."""
    pos = net_positions(pl)
    spans = [(min(xs), max(xs)) for n, xs in pos.items() if n in routed and max(xs) > min(xs)]
    return max((sum(1 for a, b in spans if a <= x <= b) for x in {a for a, _ in spans}), default=0)


def wireable(pl: Placed, supplies: set[str], outside: set[str]) -> set[str] | None:
    """The nets `pl` routes on Metal2 (_routed_nets) when one track per net can wire it (no cycle in
    stack_edges), else None."""
    routed = _routed_nets(pl, supplies, outside)
    return routed if nx.is_directed_acyclic_graph(nx.DiGraph(stack_edges(pl, routed))) else None


def _routed_nets(pl: Placed, supplies: set[str], outside: set[str]) -> set[str]:
    """Nets that need a Metal2 track in this domain: more than one terminal here, or a terminal elsewhere."""
    count: dict[str, int] = {}
    for c in pl.columns:
        for g in c.gates:
            count[g] = count.get(g, 0) + 1
    for ln in pl.lanes:
        for n in {ln.n, ln.p} - {None}:
            count[n] = count.get(n, 0) + 1
    return {n for n, k in count.items() if n not in supplies and (k > 1 or n in outside)}


def stack_edges(pl: Placed, routed: set[str]) -> list[tuple[str, str]]:
    """(a, b): net a must take a track below net b, because one Metal1 column carries a's terminal below
    b's (a contact lane with a on the lower strip and b on the upper, or a split gate column). One track per
    net cannot wire a placement whose edges form a cycle (the vertical constraint graph of channel routing)."""
    low, high = ("p", "n") if pl.domain.p_low else ("n", "p")
    home = {"p": pl.domain.supply, "n": "VSS"}   # a supply on its own strip runs to its rail, not to a track
    edges = []
    for ln in pl.lanes:
        a, b = getattr(ln, low), getattr(ln, high)
        if a and b and a != b and a in routed and b in routed and a != home[low] and b != home[high]:
            edges.append((a, b))
    for c in pl.columns:
        if c.split:
            a, b = getattr(c, low).gate, getattr(c, high).gate
            if a != b and a in routed and b in routed:
                edges.append((a, b))
    return edges


def net_positions(pl: Placed) -> dict[str, list[int]]:
    """net -> x of every gate and contact lane of the net in this placement (nm)."""
    pos: dict[str, list[int]] = {}
    for c, gx in zip(pl.columns, pl.gate_x):
        for g in c.gates:
            pos.setdefault(g, []).append(gx)
    for ln in pl.lanes:
        for net in (ln.n, ln.p):
            if net:
                pos.setdefault(net, []).append(ln.x)
    return pos


def wirelength(pl: Placed, weights: dict[str, float] | None = None) -> int:
    """Sum over nets of the x span of their gates and contact lanes in this domain (nm), each scaled by the
    net's weight (net_weights; 1 when not given): the horizontal wire a net needs at least. Supplies are
    left out (their lanes run straight to a rail)."""
    pos = net_positions(pl)
    sup = {"VSS", pl.domain.supply}
    w = weights or {}
    return int(round(sum(w.get(n, 1.0) * (max(xs) - min(xs)) for n, xs in pos.items() if n not in sup)))


def shifted(pl: Placed, dx: int) -> Placed:
    """The same placement moved right by dx (to line a domain up with the other one)."""
    return Placed(pl.domain, pl.columns, [x + dx for x in pl.gate_x], [Lane(ln.x + dx, ln.n, ln.p) for ln in pl.lanes],
                  [(p, a + dx, b + dx, w) for p, a, b, w in pl.activ], pl.width + dx, dict(pl.stats))


def place_domain(sub: Subckt, dom: Domain, devs: list[Device], geo: Geo, x0: int) -> Placed:
    return candidates(sub, dom, devs, geo, keep=1)[0]


def place_order(dom: Domain, cols: list[Column], geo: Geo, internal: set[str], x0: int,
                stepped: bool = False) -> Placed:
    gate_x, lanes, activ = [], [], []
    x = x0
    seq = [None] + cols + [None]
    for i, (a, b) in enumerate(zip(seq, seq[1:])):
        d, ls = _junction(geo, dom.name, a, b, internal, stepped)
        if a is None:
            lanes.append(Lane(x, ls[0]["n"], ls[0]["p"]))
            x += d
            gate_x.append(x)
            continue
        for ln in ls:
            lanes.append(Lane(x + ln["dx"], ln["n"], ln["p"]))
        if b is not None:
            x += d
            gate_x.append(x)
        else:
            lanes[-1:] = [Lane(x + d, ls[0]["n"], ls[0]["p"])]
            x += d
    # Activ: each finger spans from its left Activ edge to its right one; shared junctions touch and merge.
    for i, c in enumerate(cols):
        for pol in ("n", "p"):
            f = getattr(c, pol)
            if not f:
                continue
            gx = gate_x[i]
            left = _edge(geo, dom.name, cols, gate_x, i, pol, -1, internal, stepped)
            right = _edge(geo, dom.name, cols, gate_x, i, pol, +1, internal, stepped)
            activ.append((pol, left, right, f.w))
            del gx
    return Placed(dom, cols, gate_x, lanes, activ, x, {"columns": len(cols)})


def _edge(geo, dom, cols, gate_x, i, pol, side, internal, stepped: bool = False) -> int:
    """x of the Activ edge of finger i on side -1 (left) / +1 (right)."""
    c = cols[i]
    j = i + side
    nb = cols[j] if 0 <= j < len(cols) else None
    a, b = (nb, c) if side < 0 else (c, nb)
    fl, fr = (getattr(a, pol) if a else None), (getattr(b, pol) if b else None)
    if fl and fr and _shares(fl, fr, internal, stepped):
        if fl.w != fr.w:   # stepped Activ
            lo = min(i, j)
            return _step_x(geo, gate_x[lo], fl, gate_x[lo + 1], fr)
        return (gate_x[i] + gate_x[j]) // 2  # shared diffusion: meet the neighbour half-way
    return gate_x[i] + side * (geo.d_gs(c.l) + geo.end_ext)
