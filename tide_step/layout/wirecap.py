"""wirecap: a quick estimate of the delay cost of a cell's routed wiring, to rank routable placements of one
width against each other (synth picks the cheapest). Not an extraction: the coefficients follow the shape of
Magic's extraction model for the kit (area and fringe cap to substrate, sidewall coupling ~ length /
(separation + offset) between facing wires of one layer, overlap cap where Metal2 crosses Metal1), with the
values of libs.tech/magic/ihp-sg13g2-extract.tech written below in aF/um^2 and aF/um. They only rank
layouts; the quality report measures the real thing.

cost = sum over signal nets of weight(net) x (its cap to substrate and to the supplies)
     + sum over pairs of signal nets of (weight(a) + weight(b)) x their coupling cap
with weight from place.net_weights (how much a fF on the net costs in delay)."""
from __future__ import annotations

# aF/um^2, aF/um (fringe), (aF/um, um) sidewall c / (s + offset), from the kit's Magic extract tech (style ngspice)
AREA = {"m1": 35.015, "m2": 18.180}
FRINGE = {"m1": 39.585, "m2": 34.798}
SIDEWALL = {"m1": (28.735, -0.057), "m2": (40.981, -0.033)}
M1_M2 = 67.225
HALO = 1500        # nm: facing wires further apart are left out (shielded by what lies between, mostly)

Rect = tuple[int, int, int, int]


def _couple(a: Rect, b: Rect, layer: str) -> float:
    """Sidewall coupling (aF) between two rectangles of one layer that face each other across a gap."""
    c, off = SIDEWALL[layer]
    # gap in x with overlapping y, or gap in y with overlapping x
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    if oy > 0 and ox < 0 and -ox <= HALO:
        return c * (oy / 1000) / (-ox / 1000 + off)
    if ox > 0 and oy < 0 and -oy <= HALO:
        return c * (ox / 1000) / (-oy / 1000 + off)
    return 0.0


def estimate(m1: list[tuple[str, Rect]], m2: list[tuple[str, Rect]], weights: dict[str, float],
             supplies: set[str], phases: dict[str, int] | None = None) -> float:
    """Weighted wiring cap (aF) of one cell's Metal1 and Metal2 (net, rect) lists; lower is better. With
    `phases` (place.net_phases), a coupling cap between two nets known to move in opposite directions counts
    twice (the Miller effect: each net sees the other's full swing across it)."""
    w = lambda n: 0.0 if n in supplies else weights.get(n, 1.0)   # noqa: E731
    ph = phases or {}
    m = lambda a, b: 2.0 if a in ph and b in ph and ph[a] != ph[b] else 1.0   # noqa: E731
    cost = 0.0
    layers = {"m1": m1, "m2": m2}
    for lay, rects in layers.items():
        for n, (x0, y0, x1, y1) in rects:
            if n in supplies:
                continue
            a = (x1 - x0) * (y1 - y0) / 1e6
            p = 2 * ((x1 - x0) + (y1 - y0)) / 1000
            cost += w(n) * (AREA[lay] * a + FRINGE[lay] * p)
        for i, (na, ra) in enumerate(rects):
            for nb, rb in rects[i + 1:]:
                if na == nb or (na in supplies and nb in supplies):
                    continue
                c = _couple(ra, rb, lay)
                if c:
                    cost += (w(na) + w(nb)) * c * m(na, nb)
    for na, a in m2:
        for nb, b in m1:
            if na == nb or (na in supplies and nb in supplies):
                continue
            ox = min(a[2], b[2]) - max(a[0], b[0])
            oy = min(a[3], b[3]) - max(a[1], b[1])
            if ox > 0 and oy > 0:
                cost += (w(na) + w(nb)) * M1_M2 * ox * oy / 1e6 * m(na, nb)
    return cost
