"""Routing inside a cell: every contact column and gate is a vertical Metal1 lane; a net that touches more
than one lane gets one horizontal Metal2 track with Via1 down to its lanes. Supply columns run to their rail.
Tracks are chosen by backtracking so that Metal1 pieces of different nets on one lane keep M1.b apart and
Metal2 pieces on one track keep M2.b apart. Output: rectangles per layer plus pin rectangles (plain data)."""
from __future__ import annotations

import itertools
import threading
from dataclasses import dataclass, field

from tide_step.errors import UserError
from tide_step.layout.place import Geo, Placed
from tide_step.template import Template

Rect = tuple[int, int, int, int]  # x0, y0, x1, y1 in nm


@dataclass
class Seg:
    net: str
    x: int
    y0: int
    y1: int
    fixed: bool = False   # a rail: never moved, wider spacing applies


@dataclass
class Routed:
    m1: list[tuple[str, Rect]] = field(default_factory=list)
    via1: list[Rect] = field(default_factory=list)
    m2: list[tuple[str, Rect]] = field(default_factory=list)
    cont: list[Rect] = field(default_factory=list)
    poly: list[Rect] = field(default_factory=list)
    pins: dict[str, Rect] = field(default_factory=dict)
    tracks: dict[str, int] = field(default_factory=dict)


def strip_y(pl: Placed, pol: str, w: int) -> tuple[int, int]:
    """y range of a finger of width w on strip pol: fingers hang from the channel side of their band."""
    d = pl.domain
    lo, hi = d.pmos_band if pol == "p" else d.nmos_band
    toward_channel_is_top = hi <= d.channel[0]
    return (hi - w, hi) if toward_channel_is_top else (lo, lo + w)


def _activ_w(pl: Placed, pol: str, x: int, reach: int = 0) -> int:
    """Width of the Activ under a contact column at x: the narrowest piece within `reach` of x (a stepped
    Activ's step may pass beside the column: its contacts keep to the narrower part)."""
    ws = [w for p, x0, x1, w in pl.activ if p == pol and x0 <= x + reach and x - reach <= x1]
    if not ws:
        raise AssertionError(f"no {pol} Activ under contact column at x={x}")
    return min(ws)


def contact_column(geo: Geo, x: int, y0: int, y1: int) -> list[Rect]:
    """As many Cont as fit in [y0, y1] with Cnt.c enclosure, centred."""
    span = y1 - y0 - 2 * geo.act_enc
    n = max(1, (span - geo.cont) // geo.cont_pitch + 1)
    used = geo.cont + (n - 1) * geo.cont_pitch
    c0 = y0 + (y1 - y0 - used) // 2
    c0 -= c0 % 5
    h = geo.cont // 2
    return [(x - h, c0 + k * geo.cont_pitch, x + h, c0 + k * geo.cont_pitch + geo.cont) for k in range(n)]


def _terminals(pl: Placed, t: Template, geo: Geo, supplies: dict[str, str], cell: str, out: Routed):
    """Contacts, gates and the Metal1 piece of every terminal of one domain; returns (segments, net -> lane x's)."""
    dom = pl.domain
    segs: list[Seg] = []
    terms: dict[str, set[int]] = {}
    for ln in pl.lanes:
        for pol in ("n", "p"):
            net = getattr(ln, pol)
            if net is None:
                continue
            y0, y1 = strip_y(pl, pol, _activ_w(pl, pol, ln.x, geo.cont // 2 + geo.act_enc))
            cs = contact_column(geo, ln.x, y0, y1)
            out.cont += cs
            s0, s1 = cs[0][1] - geo.m1_endcap, cs[-1][3] + geo.m1_endcap
            if net == supplies[pol]:
                r = t.rails[net]
                s0, s1 = min(s0, r.y), max(s1, r.y)
            else:
                terms.setdefault(net, set()).add(ln.x)
            segs.append(Seg(net, ln.x, s0, s1))
    # gates: straight poly from end cap to end cap through the channel, contact in the channel's middle; a
    # split column has two polys, each with its contact near its own strip (Cnt.e from the Activ)
    y_pc = (dom.channel[0] + dom.channel[1]) // 2
    y_pc -= y_pc % t.grid
    pad = geo.cont + 2 * geo.poly_enc
    e = geo.cont // 2 + geo.m1_endcap
    for c, gx in zip(pl.columns, pl.gate_x):
        for g in c.gates:
            if g in t.rails:
                raise UserError(f"cell {cell}: gate of {(c.n or c.p).dev} tied to supply {g}: use a tie structure")
        if c.split:
            for pol in ("n", "p"):
                f = getattr(c, pol)
                a, b = strip_y(pl, pol, f.w)
                inner = b if b <= dom.channel[0] + 1 else a        # the strip's edge toward the channel
                sgn = 1 if inner == b else -1                        # from that edge into the channel
                yc = inner + sgn * (geo.cont_act_gate + geo.cont // 2)
                yc = geo.up(yc) if sgn > 0 else yc - yc % t.grid
                out.poly.append((gx - f.l // 2, a - geo.endcap, gx + f.l // 2, b + geo.endcap))
                lo, hi = (b, yc + pad // 2) if sgn > 0 else (yc - pad // 2, a)
                out.poly.append((gx - f.l // 2, min(lo, hi), gx + f.l // 2, max(lo, hi)))
                pw = max(f.l, pad)
                out.poly.append((gx - pw // 2, yc - pad // 2, gx + pw // 2, yc + pad // 2))
                out.cont.append((gx - geo.cont // 2, yc - geo.cont // 2, gx + geo.cont // 2, yc + geo.cont // 2))
                segs.append(Seg(f.gate, gx, yc - e, yc + e))
                terms.setdefault(f.gate, set()).add(gx)
            continue
        ys = [y_pc - pad // 2, y_pc + pad // 2]
        ls = []
        for pol in ("n", "p"):
            f = getattr(c, pol)
            if f:  # each finger keeps its own drawn L over its Activ (hv N and P differ: Gat.a3/Gat.a4)
                a, b = strip_y(pl, pol, f.w)
                out.poly.append((gx - f.l // 2, a - geo.endcap, gx + f.l // 2, b + geo.endcap))
                ys += [a, b]
                ls.append(f.l)
        lc = min(ls)  # the straight run through the channel joins the fingers and the contact pad
        out.poly.append((gx - lc // 2, min(ys), gx + lc // 2, max(ys)))
        pw = max(c.l, pad)
        out.poly.append((gx - pw // 2, y_pc - pad // 2, gx + pw // 2, y_pc + pad // 2))
        out.cont.append((gx - geo.cont // 2, y_pc - geo.cont // 2, gx + geo.cont // 2, y_pc + geo.cont // 2))
        segs.append(Seg(c.gate, gx, y_pc - e, y_pc + e))
        terms.setdefault(c.gate, set()).add(gx)
    # A supply on the other strip (e.g. a TG NMOS drain on VDDH) is routed like a signal to a lane that
    # already runs to that supply's rail.
    home = {supplies["p"]: "p", supplies["n"]: "n"}
    for net in [n for n in terms if n in t.rails]:
        tied = [ln.x for ln in pl.lanes if net in home and getattr(ln, home[net]) == net]
        if not tied:
            raise UserError(f"cell {cell}: {net} reaches only the {'N' if home.get(net) == 'p' else 'P'} strip of "
                            f"domain {dom.name}; no lane there runs to its rail")
        # one such lane is enough: prefer one whose other strip is free, then the nearest
        other = "n" if home[net] == "p" else "p"
        free = {ln.x: getattr(ln, other) in (None, net) for ln in pl.lanes}
        cx = sum(terms[net]) / len(terms[net])
        terms[net].add(min(tied, key=lambda x: (not free[x], abs(x - cx))))
    for net, r in t.rails.items():  # rails are fixed Metal1 on every lane
        for x in {s.x for s in segs}:
            segs.append(Seg(net, x, r.y - r.width // 2, r.y + r.width // 2, fixed=True))
    return segs, terms


def route(pls: list[Placed], t: Template, geo: Geo, cell: str, pins: tuple[str, ...] = (),
          budget: int | None = None, all_orders: bool = False, weights: dict[str, float] | None = None) -> Routed:
    """Route all domains of a cell together. A net with lanes in both halves (a cross net) gets a track in
    each half, joined by a vertical Metal2 to the right of every lane; cross nets further out use tracks
    further from the middle so that no Metal2 crosses another. With `weights` (place.net_weights) the
    search's assignment is then polished (_polish): weak nets move to tracks where their Metal2 runs beside
    less of the other nets' Metal2, when that costs less than the longer Metal1 lanes it takes."""
    out = Routed()
    segs: dict[str, list[Seg]] = {}
    terms: dict[tuple[str, str], set[int]] = {}
    for pl in pls:
        s, tm = _terminals(pl, t, geo, {"n": "VSS", "p": pl.domain.supply}, cell, out)
        segs[pl.domain.name] = s
        for net, xs in tm.items():
            terms[(pl.domain.name, net)] = xs
    doms = {pl.domain.name: pl for pl in pls}
    by_net: dict[str, list[str]] = {}
    for d, n in terms:
        by_net.setdefault(n, []).append(d)
    cross = sorted(n for n, ds in by_net.items() if len(ds) > 1)
    need = [k for k, xs in terms.items() if len(xs) > 1 or k[1] in cross]
    need.sort(key=lambda k: (k[1] not in cross, -(max(terms[k]) - min(terms[k])), k))
    tracks = {d: _track_candidates(pl, t, geo) for d, pl in doms.items()}
    assign, xv = None, {}
    memo: dict = {}
    if _acyclic(pls, terms, need):
        for xv, b in _cross_columns(cross, by_net, terms, geo, perms=24 if all_orders else 6):
            ctx = _Ctx(terms, segs, tracks, geo, xv, doms, min(b, budget or b), memo)
            try:
                assign = ctx.search(need, {})
            except _Budget:
                assign = None
            if assign is not None:
                break
    if assign is None:
        raise UserError(f"cell {cell}: nets {', '.join(sorted({n for _, n in need}))} cannot be routed on "
                        f"Metal1 lanes and Metal2 tracks ({', '.join(f'{d}: {len(v)}' for d, v in tracks.items())})")
    base = Routed(cont=list(out.cont), poly=list(out.poly))
    if weights is not None:
        better = _polish(ctx, need, assign, weights, geo)
        if better != assign:
            try:
                return _draw(Routed(cont=list(base.cont), poly=list(base.poly)), better, segs, terms, cross,
                             by_net, xv, pls, t, geo, cell, pins)
            except UserError:
                pass   # the polished tracks leave a pin without access: keep the search's own assignment
    return _draw(base, assign, segs, terms, cross, by_net, xv, pls, t, geo, cell, pins)


def _draw(out: Routed, assign, segs, terms, cross, by_net, xv, pls, t: Template, geo: Geo, cell: str,
          pins: tuple[str, ...]) -> Routed:
    """Metal1, Via1, Metal2 and pin access of a track assignment (out holds the contacts and gates)."""
    out.tracks = {f"{d}:{n}": y for (d, n), y in assign.items()}
    hw = geo.lane_w // 2
    for d, ss in segs.items():
        final = _extend(ss, {n: xs for (dd, n), xs in terms.items() if dd == d},
                        {n: y for (dd, n), y in assign.items() if dd == d}, geo)
        for s in _merged(final):
            out.m1.append((s.net, (s.x - hw, s.y0, s.x + hw, s.y1)))
    vh = geo.via // 2
    e = vh + geo.m2_endcap
    spans: dict[tuple[str, str], list[int]] = {}
    for (d, net), y in sorted(assign.items()):
        # Neighbouring lanes of one net closer than V1.a + V1.b share one via and a Metal1 bridge at the track.
        xs = sorted(terms[(d, net)])
        vias = [xs[0]]
        for x in xs[1:]:
            if x - vias[-1] < geo.via + geo.via_space:
                out.m1.append((net, (vias[-1], y - vh - geo.m1_endcap, x, y + vh + geo.m1_endcap)))
            else:
                vias.append(x)
        if len(vias) < 2 and net not in cross:
            continue  # the bridge alone joins the net: no Metal2
        for x in vias:
            out.via1.append((x - vh, y - vh, x + vh, y + vh))
        lo, hi = vias[0] - e, vias[-1] + e
        if net in xv:  # the piece reaches the cross net's vertical
            lo, hi = min(lo, xv[net] - geo.m2_w // 2), max(hi, xv[net] + geo.m2_w // 2)
        spans[(d, net)] = [lo, hi]
    # vertical Metal2 of the cross nets: one straight drop per net, inside the net's own x span
    for net in cross:
        ys = [assign[(d, net)] for d in by_net[net]]
        x = xv[net]
        out.m2.append((net, (x - geo.m2_w // 2, min(ys) - geo.m2_w // 2, x + geo.m2_w // 2, max(ys) + geo.m2_w // 2)))
    for (d, net), (a, b) in spans.items():
        y = assign[(d, net)]
        short = -(-geo.m2_area // geo.m2_w) - (b - a)
        if short > 0 and net not in xv:  # (a cross net's piece is joined to its vertical: area is no issue)  # M2.d: stretch short pieces (room was kept by the track search)
            a -= (short + 9) // 10 * 5
            b += (short + 9) // 10 * 5
        out.m2.append((net, (a, y - geo.m2_w // 2, b, y + geo.m2_w // 2)))
    # Metal1 minimum area: lengthen short lane pieces symmetrically, then check every lane again
    fixed_m1 = []
    for net, (x0, y0, x1, y1) in out.m1:
        if x1 - x0 != geo.lane_w:  # bridges are joined to lanes: no area of their own
            fixed_m1.append((net, (x0, y0, x1, y1)))
            continue
        short = -(-geo.m1_area // (x1 - x0)) - (y1 - y0)
        if short > 0:
            y0 -= (short + 9) // 10 * 5
            y1 += (short + 9) // 10 * 5
        fixed_m1.append((net, (x0, y0, x1, y1)))
    out.m1 = fixed_m1
    for net in pins:
        _pin_access(out, net, pls, t, geo, cell)
    _verify_lanes(out.m1, geo, cell)
    return out


def _pin_access(out: Routed, net: str, pls: list[Placed], t: Template, geo: Geo, cell: str) -> None:
    """Make sure a block router can land a Via1 on the pin: find a point on one of the net's Metal1 lanes with
    no Metal2 within M2.b of a via pad and no other Metal1 within M1.b of a landing, stretch the lane's piece
    over it and record it in out.pins (the pin shape is that piece). Gate lanes are tried first."""
    land = geo.via // 2 + geo.m1_endcap          # Metal1 landing half-height
    pad = geo.via // 2 + geo.m2_endcap           # Metal2 pad half-size a router would draw
    hw = geo.lane_w // 2
    mine = [(i, r) for i, (n, r) in enumerate(out.m1) if n == net and r[2] - r[0] == geo.lane_w]
    if not mine:
        raise UserError(f"cell {cell}: pin {net} has no Metal1 lane")
    lo = min(min(pl.domain.nmos_band[0], pl.domain.pmos_band[0]) for pl in pls)
    hi = max(max(pl.domain.nmos_band[1], pl.domain.pmos_band[1]) for pl in pls)
    best = None
    for i, (x0, y0, x1, y1) in sorted(mine, key=lambda ir: (-(ir[1][3] - ir[1][1]), ir[1][0])):
        x = (x0 + x1) // 2
        m2_blocked, m1_blocked = [], []
        for n, (a0, b0, a1, b1) in out.m2:
            if a0 < x + pad + geo.m2_space and a1 > x - pad - geo.m2_space:
                m2_blocked.append((b0 - geo.m2_space - pad, b1 + geo.m2_space + pad))
        for n, (a0, b0, a1, b1) in out.m1:
            if n != net and a0 < x1 + geo.m1_space and a1 > x0 - geo.m1_space:
                m1_blocked.append((b0 - geo.m1_space, b1 + geo.m1_space))
        for r in t.rails.values():
            m1_blocked.append((r.y - r.width // 2 - geo.m1_wide, r.y + r.width // 2 + geo.m1_wide))
        for y in sorted(range(lo + land, hi - land + 1, 10), key=lambda y: (max(0, y0 - y, y - y1), y)):
            s0, s1 = min(y0, y - land), max(y1, y + land)  # the piece after stretching
            if all(not (b0 < y < b1) for b0, b1 in m2_blocked) and all(s1 <= b0 or s0 >= b1 for b0, b1 in m1_blocked):
                cost = max(0, y0 + land - y, y + land - y1)
                if best is None or cost < best[0]:
                    best = (cost, i, x, y)
                break
        if best is not None and best[0] == 0:
            break
    if best is None:
        raise UserError(f"cell {cell}: pin {net} offers no Via1 access free of Metal2")
    _, i, x, y = best
    n, (x0, y0, x1, y1) = out.m1[i]
    out.m1[i] = (n, (x0, min(y0, y - land), x1, max(y1, y + land)))
    out.pins[net] = (x - hw, y - land, x + hw, y + land)


def _acyclic(pls: list[Placed], terms, need) -> bool:
    """One track per net cannot wire a placement whose Metal1 columns ask net a below net b and, elsewhere,
    b below a (the vertical constraint graph of channel routing must be acyclic)."""
    import networkx as nx
    from tide_step.layout.place import stack_edges
    for pl in pls:
        d = pl.domain.name
        routed = {n for dd, n in need if dd == d}
        if not nx.is_directed_acyclic_graph(nx.DiGraph(stack_edges(pl, routed))):
            return False
    return True


class _Budget(Exception):
    pass


class _Nodes(threading.local):
    count = 0


_NODES = _Nodes()


def nodes() -> int:
    """Search nodes spent so far by the calling thread (the placement search caps its passes with the difference
    of two readings). Per thread: a cell synthesised in one thread while others route (mc synthesises a stale
    layout inside the study's thread pool) must see only its own nodes, or its caps run out early by however far
    the other threads got, and the layout depends on the scheduling."""
    return _NODES.count


class _Ctx:
    """Backtracking track assignment over (domain, net) keys, with a bound on the work. xv: the x of each
    cross net's vertical Metal2 (fixed before the search).

    The checks are incremental: a node only tests the key it adds against what is already assigned (its
    Metal2 piece against the pieces on its track and the cross nets' verticals, and the Metal1 lanes where
    the net has terminals). The parent node passed every check, so this accepts exactly the assignments a
    full re-check would."""

    def __init__(self, terms, segs, tracks, geo, xv, doms, budget: int = 1500, memo: dict | None = None):
        self.terms, self.segs, self.tracks, self.geo = terms, segs, tracks, geo
        self.memo = {} if memo is None else memo   # lane verdicts; they do not depend on xv, so route() shares them
        self.xv = xv
        self.doms = doms
        self.budget = budget
        self._piece: dict = {}
        # Metal1 lanes: domain -> x -> segments on that lane (rails included)
        self.lanes: dict[str, dict[int, list[Seg]]] = {}
        for d, ss in segs.items():
            lx = self.lanes.setdefault(d, {})
            for s_ in ss:
                lx.setdefault(s_.x, []).append(s_)
        self.tm = {d: {} for d in segs}
        for (d, n), xs in terms.items():
            self.tm.setdefault(d, {})[n] = xs
        # nets whose Metal1 on a lane reaches for their track (a terminal of theirs at that x)
        self.movers = {(d, x): sorted({s_.net for s_ in ss if not s_.fixed and x in self.tm[d].get(s_.net, ())})
                       for d, lx in self.lanes.items() for x, ss in lx.items()}
        self.on_track: dict[tuple[str, int], list[tuple[int, int]]] = {}
        self.ys: dict[str, list[int]] = {}   # cross net -> its assigned tracks
        self.bad = {(d, x) for d, lx in self.lanes.items() for x in lx if not self._lane(d, x, {})}

    def piece(self, d, net) -> tuple[int, int]:
        """x extent of the Metal2 piece of (d, net) on its track, with room for the M2.d stretch."""
        k = (d, net)
        if k in self._piece:
            return self._piece[k]
        geo = self.geo
        e = geo.via // 2 + geo.m2_endcap
        xs = set(self.terms[(d, net)])
        if net in self.xv:
            xs.add(self.xv[net])
            r = (min(xs) - e, max(xs) + e)
        else:
            a, b = min(xs) - e, max(xs) + e
            short = max(0, -(-geo.m2_area // geo.m2_w) - (b - a))
            r = (a - short // 2 - 10, b + short // 2 + 10)
        self._piece[k] = r
        return r

    def _lane(self, d, x, ad) -> bool:
        """The Metal1 lane at x of domain d with the tracks `ad` (net -> y) of that domain (as _lane_ok)."""
        k = (d, x, tuple(ad.get(n) for n in self.movers[(d, x)]))
        v = self.memo.get(k)
        if v is None:
            v = self.memo[k] = self._lane_check(d, x, ad)
        return v

    def _lane_check(self, d, x, ad) -> bool:
        geo = self.geo
        land = geo.via // 2 + geo.m1_endcap
        tm = self.tm.get(d, {})
        spans: dict[str, list[int]] = {}
        items = []
        for s in self.lanes[d][x]:
            if s.fixed:
                items.append((s.y0, s.y1, s.net, geo.m1_wide))
                continue
            y0, y1 = s.y0, s.y1
            if s.net in ad and x in tm.get(s.net, ()):
                y = ad[s.net]
                y0, y1 = min(y0, y - land), max(y1, y + land)
            a = spans.get(s.net)
            if a is None:
                spans[s.net] = [y0, y1]
            else:
                a[0], a[1] = min(a[0], y0), max(a[1], y1)
        items += [(y0, y1, net, geo.m1_space) for net, (y0, y1) in spans.items()]
        items.sort()
        for (a0, a1, an, asp), (b0, b1, bn, bsp) in zip(items, items[1:]):
            if an != bn and (b0 - a1 < max(asp, bsp) or a1 > b0):
                return False
        return True

    def _m2_conflict(self, key, y, assign) -> set | None:
        """None when the Metal2 piece of key on track y clears the pieces and verticals already there, else
        the assigned keys it collides with (one collision: the one whose latest key comes first)."""
        geo = self.geo
        d, net = key
        p = self.piece(d, net)
        found = []
        for q, qk in self.on_track.get((d, y), ()):
            a, b = (p, q) if p <= q else (q, p)
            if b[0] - a[1] < geo.m2_space:
                found.append({qk})
        half = geo.m2_w // 2 + geo.m2_space
        # the new piece against the verticals of the other cross nets
        for c, cys in self.ys.items():
            if c != net and len(cys) >= 2 and min(cys) < y < max(cys):
                x = self.xv[c]
                if p[0] < x + half and p[1] > x - half:
                    found.append({k for k in assign if k[1] == c})
        # the new piece's own vertical (when it is a cross net) against every other piece it passes
        if net in self.xv:
            ys = self.ys.get(net, []) + [y]
            if len(ys) >= 2:
                y0, y1 = min(ys), max(ys)
                x = self.xv[net]
                mine = {k for k in assign if k[1] == net}
                for (dd, n), yy in assign.items():
                    if n != net and y0 < yy < y1:
                        a, b = self.piece(dd, n)
                        if a < x + half and b > x - half:
                            found.append(mine | {(dd, n)})
        return self._earliest(found)

    def _earliest(self, found: list[set]) -> set | None:
        if not found:
            return None
        return min(found, key=lambda c: (max((self.depth[k] for k in c), default=-1), len(c)))

    def search(self, need, assign):
        """The first assignment in the order of `need` and of each domain's tracks (as chronological
        backtracking would find it), or None. Conflict-directed backjumping: a key whose every track fails
        for reasons that do not involve the key above it returns to the latest key that is involved, skipping
        the keys in between (their other tracks cannot help)."""
        self.depth = {k: i for i, k in enumerate(need)}
        return self._cbj(need, 0, assign)[0]

    def _cbj(self, need, i, assign):
        _NODES.count += 1
        self.budget -= 1
        if self.budget < 0:
            raise _Budget
        if i == len(need):
            return dict(assign), set()
        key = need[i]
        d, net = key
        xs = self.tm[d][net]
        ad = {n: y for (dd, n), y in assign.items() if dd == d}
        before = {x: (d, x) in self.bad for x in xs}
        p = self.piece(d, net)
        conf: set = set()
        for y in self.tracks[d]:
            c = self._m2_conflict(key, y, assign)
            if c is not None:
                conf |= c
                continue
            ad[net] = y
            failed = []
            for x in xs:
                if self._lane(d, x, ad):
                    self.bad.discard((d, x))
                else:
                    self.bad.add((d, x))
                    failed.append({(d, n) for n in self.movers[(d, x)] if n != net and n in ad})
            if self.bad:
                conf |= self._earliest(failed) or set()
                continue
            assign[key] = y
            self.on_track.setdefault((d, y), []).append((p, key))
            if net in self.xv:
                self.ys.setdefault(net, []).append(y)
            r, cs = self._cbj(need, i + 1, assign)
            if r is not None:
                return r, cs
            del assign[key]
            self.on_track[(d, y)].pop()
            if net in self.xv:
                self.ys[net].pop()
            if key not in cs:   # the failure below does not depend on this key: jump over it
                conf = cs
                break
            conf |= cs - {key}
        for x, b in before.items():
            if b:
                self.bad.add((d, x))
            else:
                self.bad.discard((d, x))
        return None, conf


# Polish costs (aF per um), after the kit's Magic extract tech (tide_step.layout.wirecap): Metal2 sidewall coupling
# c / (s + offset) between pieces on nearby tracks, and the cap a Metal1 lane gains per um it is stretched
# toward a far track (area + fringe + a sidewall to the neighbouring lanes). Only ranks tracks.
_M2_SIDE = (40.981, -0.033)
_LANE_PER_UM = 400.0
_M2_PER_UM = 80.0
_POLISH_HALO = 1000   # nm: pieces further apart are left out


def _polish(ctx: "_Ctx", need, assign, weights: dict[str, float], geo: Geo, rounds: int = 3) -> dict:
    """Local improvement of a legal track assignment: key by key (heaviest net first, then the search's order),
    move the key to the legal track where its weighted cost (Metal2 coupling to the pieces on nearby tracks of
    its domain, weighted by both nets; Metal1 stretch of its lanes, weighted by the net) is lowest, if that
    beats its present track; a few rounds, until nothing moves. Legal means the search's own checks
    (_m2_conflict and the Metal1 lanes of the net). Deterministic: fixed orders, strict improvement only."""
    w = lambda n: weights.get(n, 1.0)   # noqa: E731
    assign = dict(assign)
    c, off = _M2_SIDE

    def local(key, y) -> float:
        d, net = key
        p = ctx.piece(d, net)
        cost = 0.0
        for x in ctx.tm[d][net]:
            ss = [s_ for s_ in ctx.lanes[d][x] if s_.net == net and not s_.fixed]
            y0, y1 = min(s_.y0 for s_ in ss), max(s_.y1 for s_ in ss)
            cost += w(net) * _LANE_PER_UM * max(0, y0 - y, y - y1) / 1000
        if net in ctx.xv:   # a cross net's vertical Metal2 runs from this track to its other tracks
            ys = [y2 for (d2, n2), y2 in assign.items() if n2 == net and d2 != d]
            if ys:
                cost += w(net) * _M2_PER_UM * (max(ys + [y]) - min(ys + [y])) / 1000
        for k2, y2 in assign.items():
            if k2 == key or k2[0] != d or y2 == y:
                continue
            gap = abs(y2 - y) - geo.m2_w
            if gap > _POLISH_HALO:
                continue
            q = ctx.piece(*k2)
            ov = min(p[1], q[1]) - max(p[0], q[0])
            if ov > 0:
                cost += (w(net) + w(k2[1])) * c / (gap / 1000 + off) * ov / 1000
        return cost

    def take(key, y):
        d, net = key
        ctx.on_track[(d, y)] = [e for e in ctx.on_track.get((d, y), []) if e[1] != key]
        if net in ctx.xv:
            ys = ctx.ys.get(net, [])
            ys.remove(y)

    def put(key, y):
        d, net = key
        ctx.on_track.setdefault((d, y), []).append((ctx.piece(d, net), key))
        if net in ctx.xv:
            ctx.ys.setdefault(net, []).append(y)

    order = sorted(need, key=lambda k: -w(k[1]))
    for _ in range(rounds):
        moved = False
        for key in order:
            d, net = key
            cur = assign.pop(key)
            take(key, cur)
            best, best_c = cur, local(key, cur) - 1e-6
            ad = {n: y for (dd, n), y in assign.items() if dd == d}
            for y in ctx.tracks[d]:
                if y == cur:
                    continue
                cy = local(key, y)
                if cy >= best_c or ctx._m2_conflict(key, y, assign) is not None:
                    continue
                ad[net] = y
                if all(ctx._lane(d, x, ad) for x in ctx.tm[d][net]):
                    best, best_c = y, cy
            assign[key] = best
            put(key, best)
            moved |= best != cur
        if not moved:
            break
    return assign


def _cross_columns(cross: list[str], by_net, terms, geo: Geo, per_net: int = 4, limit: int = 6,
                   perms: int | None = 6):
    """Choices of the x of each cross net's vertical Metal2, cheapest first: candidate x's are the net's own
    gate and lane positions and those of every other net (any lane x is on the Metal1 grid of the cell); the
    cost of an x is the Metal2 the net then needs on its tracks (sum over its domains of the x span of its
    terminals and the vertical). Verticals of two nets keep M2.a + M2.b apart."""
    if not cross:
        yield {}, 20000
        return
    all_x = sorted({x for xs in terms.values() for x in xs})

    def cost(net, x):
        return sum(max(max(terms[(d, net)]), x) - min(min(terms[(d, net)]), x) for d in by_net[net])

    pitch = geo.m2_w + geo.m2_space
    # beside the cell's right-most terminal: the drop that crosses no other net's piece (the last resort)
    right = [max(all_x) + geo.via // 2 + geo.m2_endcap + geo.m2_space + geo.m2_w // 2 + k * pitch
             for k in range(len(cross))]
    cands = {n: sorted(all_x, key=lambda x: (cost(n, x), x))[:per_net] + right for n in cross}
    combos = []
    for xs in itertools.product(*[cands[n] for n in cross]):
        if all(abs(a - b) >= pitch for a, b in itertools.combinations(xs, 2)):
            combos.append((sum(cost(n, x) for n, x in zip(cross, xs)), xs))
    combos.sort()
    for _, xs in combos[:limit]:
        yield dict(zip(cross, xs)), 1500
    for perm in itertools.islice(itertools.permutations(range(len(cross))), perms):  # all beside the cell
        yield {n: right[k] for n, k in zip(cross, perm)}, 20000


def _track_candidates(pl: Placed, t: Template, geo: Geo) -> list[int]:
    d = pl.domain
    lo = min(d.nmos_band[0], d.pmos_band[0]) + geo.m2_w // 2
    hi = max(d.nmos_band[1], d.pmos_band[1]) - geo.m2_w // 2
    keep = []
    y = lo
    while y <= hi:
        ok = True
        for r in t.rails.values():
            if r.m2_track and abs(y - r.m2_track[0]) < (r.m2_track[1] + geo.m2_w) // 2 + geo.m2_space:
                ok = False
        if ok:
            keep.append(y)
        y += t.m2_pitch
    # middle tracks first: they reach both strips through the shortest Metal1
    mid = (d.channel[0] + d.channel[1]) // 2
    return sorted(keep, key=lambda y: abs(y - mid))


def _extend(segs: list[Seg], terms, assign, geo: Geo) -> list[Seg]:
    land = geo.via // 2 + geo.m1_endcap
    out = [Seg(s.net, s.x, s.y0, s.y1, s.fixed) for s in segs]
    for s in out:
        if s.net in assign and not s.fixed and s.x in terms.get(s.net, ()):
            y = assign[s.net]
            s.y0, s.y1 = min(s.y0, y - land), max(s.y1, y + land)
    return out


def _merged(segs: list[Seg]) -> list[Seg]:
    """Per lane and net, join the pieces into one span (a lane is one Metal1 column)."""
    spans: dict[tuple[int, str, bool], Seg] = {}
    for s in segs:
        k = (s.x, s.net, s.fixed)
        if k in spans:
            spans[k].y0, spans[k].y1 = min(spans[k].y0, s.y0), max(spans[k].y1, s.y1)
        else:
            spans[k] = Seg(s.net, s.x, s.y0, s.y1, s.fixed)
    return [s for s in spans.values() if not s.fixed]


def _lane_ok(segs: list[Seg], geo: Geo) -> bool:
    spans: dict[tuple[int, str], list[int]] = {}
    fixed = []
    for s in segs:
        if s.fixed:
            fixed.append(s)
            continue
        k = (s.x, s.net)
        a = spans.setdefault(k, [s.y0, s.y1])
        a[0], a[1] = min(a[0], s.y0), max(a[1], s.y1)
    lanes: dict[int, list[tuple[int, int, str, int]]] = {}
    for (x, net), (y0, y1) in spans.items():
        lanes.setdefault(x, []).append((y0, y1, net, geo.m1_space))
    for s in fixed:
        lanes.setdefault(s.x, []).append((s.y0, s.y1, s.net, geo.m1_wide))  # rails are wide: M1.e
    for x, items in lanes.items():
        items.sort()
        for (a0, a1, an, asp), (b0, b1, bn, bsp) in zip(items, items[1:]):
            if an != bn and b0 - a1 < max(asp, bsp):
                return False
        # spans of one net must not straddle another net's span on the same lane
        for (a0, a1, an, _), (b0, b1, bn, _) in zip(items, items[1:]):
            if an != bn and a1 > b0:
                return False
    return True


def _verify_lanes(m1: list[tuple[str, Rect]], geo: Geo, cell: str) -> None:
    """Final guard after the area stretch: Metal1 of different nets on one lane keeps M1.b."""
    by_x: dict[int, list[tuple[int, int, str]]] = {}
    for net, (x0, y0, x1, y1) in m1:
        if x1 - x0 != geo.lane_w:
            continue
        by_x.setdefault(x0, []).append((y0, y1, net))
    for x, items in by_x.items():
        items.sort()
        for a, b in zip(items, items[1:]):
            if a[2] != b[2] and b[0] - a[1] < geo.m1_space:
                raise UserError(f"cell {cell}: Metal1 of nets {a[2]} and {b[2]} too close at x={x / 1000:.3f} um")
