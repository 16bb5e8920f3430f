"""Planted faults shared by the tests: edits of a signed-off GDS that the kit's decks or our checks must catch.
Each helper fails loudly when the thing it is meant to edit is not in the layout, so a fault can never be
planted as a no-op.

Damage recipes (tests/cases/damages/NAME.yaml) name a cell, the layout edits (helpers of this module, by name,
with their arguments in um) and netlist edits to apply to a COPY of the freshly synthesised cell, and what the
kit's decks must say about the copy:

    cell: inv_lv_x1               # or a list of the cells it applies to
    layout:                       # applied in order; every helper takes (ly, cell, **args)
      - {edit: gate_w_edge, polarity: n, index: 0, side: top, by: 0.005}
    netlist:                      # optional: device parameters changed in the copy of the CDL
      - {device: MN0, dw: 0.005}
    expect: {lvs: mismatch}       # lvs: match | mismatch; drc: clean | [RULE, ...] (the rules that must flag)

`apply(name, gds, cdl, out_dir)` writes out_dir/NAME.gds (top cell keeps the cell's name) and out_dir/NAME.cdl."""
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import yaml

from tide_step.netlist import parse_cdl, write_cdl

DAMAGES = Path(__file__).resolve().parent / "cases/damages"
RULES = Path(__file__).resolve().parents[1] / "rules/sg13g2.yaml"
ACTIV, GATPOLY, CONT, PSD, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (44, 0)

LABELS = ((8, 25), (10, 25))             # Metal1/Metal2 pin texts: the only texts the kit's LVS reads as pins
M1, M1_PIN, M2, M2_PIN, VIA1 = (8, 0), (8, 2), (10, 0), (10, 2), (19, 0)


def _replace(c: kdb.Cell, li: int, reg: kdb.Region) -> None:
    c.shapes(li).clear()
    c.shapes(li).insert(reg)


def shift_vddl_track(gds: Path, out: Path, dy: int, track_y: int, track_w: int) -> Path:
    """Move the VDDL Metal2 track by dy nm, together with its Via1s, its Metal2 pin shape and pin text, and
    Metal1 patches under the moved vias (a copy of the Metal1 inside the track's band, moved by dy; the
    VDDL Metal1 strap itself stays, so the tap contacts keep their Metal1). The rest stays in place."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    w = c.bbox().width() + 10_000
    band = kdb.Region(kdb.Box(-w, track_y - track_w // 2, w, track_y + track_w // 2))
    mv = kdb.Trans(0, dy)
    for lay in (M2, VIA1, M1, M2_PIN):
        li = ly.find_layer(*lay)
        reg = kdb.Region(c.shapes(li)).merged()
        part = reg & band
        if part.is_empty():
            raise AssertionError(f"shift_vddl_track: {gds} has no {lay} in the VDDL track band")
        keep = reg if lay == M1 else reg - band
        _replace(c, li, (keep + part.transformed(mv)).merged())
    li = ly.find_layer(10, 25)
    texts = [s for s in c.shapes(li).each() if s.is_text() and s.text.string == "VDDL"]
    if not texts:
        raise AssertionError(f"shift_vddl_track: {gds} has no VDDL text on 10/25")
    for s in texts:
        s.transform(mv)
    ly.write(str(out))
    return out


# ------------------------------------------------------------------------------------------------ damage recipes
def _nm(um: float) -> int:
    return int(round(um * 1000))


def _region(ly: kdb.Layout, c: kdb.Cell, lay) -> kdb.Region:
    li = ly.find_layer(*lay)
    if li is None:
        return kdb.Region()
    return kdb.Region(c.shapes(li)).merged()


def _set(ly: kdb.Layout, c: kdb.Cell, lay, reg: kdb.Region) -> None:
    li = ly.layer(*lay)
    c.shapes(li).clear()
    c.shapes(li).insert(reg.merged())


def gates(ly: kdb.Layout, c: kdb.Cell, polarity: str, domain: str | None = None) -> list[kdb.Box]:
    """The gate boxes (Activ & GatPoly) of one polarity (PMOS: inside pSD), optionally of one domain (hv: inside
    ThickGateOx), ordered by x, then y."""
    g = _region(ly, c, ACTIV) & _region(ly, c, GATPOLY)
    g = g.inside(_region(ly, c, PSD)) if polarity == "p" else g.outside(_region(ly, c, PSD))
    if domain is not None:
        tgo = _region(ly, c, TGO)
        g = g.inside(tgo) if domain == "hv" else g.outside(tgo)
    return sorted((p.bbox() for p in g.each()), key=lambda b: (b.left, b.bottom))


def _gate(ly, c, polarity, index, domain=None) -> kdb.Box:
    gs = gates(ly, c, polarity, domain)
    if not 0 <= index < len(gs):
        raise AssertionError(f"{c.name} has {len(gs)} {polarity}MOS gates, no gate {index}: the fault would be a no-op")
    return gs[index]


def gate_w_edge(ly, c, polarity: str, index: int, side: str, by: float, domain: str | None = None) -> None:
    """W of one gate changed: the diffusion edge at its `side` (top or bottom) end moved by `by` um (> 0 out,
    < 0 in), next to the gate only (50 nm either side of it, less than any gate-to-gate space), so the gate and
    its source/drain edges change together and the extracted W changes by `by`."""
    g, d = _gate(ly, c, polarity, index, domain), _nm(by)
    if d == 0 or side not in ("top", "bottom"):
        raise AssertionError(f"gate_w_edge: by={by} side={side}: the fault would be a no-op")
    end = g.top if side == "top" else g.bottom
    out = d if side == "top" else -d    # the edge's move in y
    band = kdb.Region(kdb.Box(g.left - 50, min(end, end + out), g.right + 50, max(end, end + out)))
    act = _region(ly, c, ACTIV)
    beyond = kdb.Region(kdb.Box(g.left, end, g.right, end + (1 if side == "top" else -1)))
    if not (beyond & act).is_empty():
        raise AssertionError(f"gate_w_edge: the diffusion of gate {g} goes on past its {side} end")
    _set(ly, c, ACTIV, act + band if d > 0 else act - band)


def gate_l_edge(ly, c, polarity: str, index: int, by: float, domain: str | None = None) -> None:
    """L of one gate changed: its poly's right edge moved by `by` um (> 0 out, < 0 in) over the diffusion (the
    gate's source/drain edges keep their length, so the extracted W stays and L changes by `by`)."""
    g, d = _gate(ly, c, polarity, index, domain), _nm(by)
    if d == 0:
        raise AssertionError(f"gate_l_edge: by={by}: the fault would be a no-op")
    band = kdb.Region(kdb.Box(min(g.right, g.right + d), g.bottom, max(g.right, g.right + d), g.top))
    poly = _region(ly, c, GATPOLY)
    _set(ly, c, GATPOLY, poly + band if d > 0 else poly - band)


def _pin_shape(ly, c, net: str, lay=M1) -> kdb.Polygon:
    """The Metal1 polygon that carries the pin (8/25) or label (8/0) text `net`."""
    reg = _region(ly, c, lay)
    for tl in ((8, 25), (8, 0)):
        li = ly.find_layer(*tl)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text() and s.text.string == net:
                p = s.text.trans.disp
                hit = reg.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                if hit.count() == 1:
                    return next(iter(hit.each()))
    raise AssertionError(f"{c.name} has no Metal1 shape labelled {net}: the fault would be a no-op")


def remove_only_contact(ly, c, net: str, below: str = "GatPoly") -> None:
    """The only contact between the Metal1 of `net` and the layer below (GatPoly: a gate contact; Activ: a
    source/drain contact) removed. Refused when there is more than one: the node would stay connected."""
    lay = {"GatPoly": GATPOLY, "Activ": ACTIV}[below]
    m1 = kdb.Region(_pin_shape(ly, c, net))
    li = ly.find_layer(*CONT)
    under = _region(ly, c, lay)
    hits = [s for s in c.shapes(li).each() if not kdb.Region(s.polygon).interacting(m1).is_empty()
            and not kdb.Region(s.polygon).interacting(under).is_empty()]
    if len(hits) != 1:
        raise AssertionError(f"{c.name}: {net} has {len(hits)} contacts to {below}, not exactly one")
    c.shapes(li).erase(hits[0])


def rule_value(name: str) -> float:
    """A rule's value in um, from the project's rule table (rules/sg13g2.yaml, read from the kit's decks)."""
    return next(r["value"] for r in yaml.safe_load(RULES.read_text())["rules"] if r["name"] == name)


def metal1_space(ly, c, net: str, side: str, rule: str = "M1.b", offset: float = 0.0) -> None:
    """The Metal1 shape of `net` grown at its `side` (top, bottom, left, right), its full width, until the space
    from its new face to the Metal1 it faces is exactly the rule value (read from the rule table) plus `offset`
    um (-0.005: one grid step below the rule). Everything else stays: the growth keeps every contact and via
    enclosure, and the growth runs no closer than the rule beside other shapes (else refused)."""
    limit = _nm(rule_value(rule))
    target = limit + _nm(offset)
    p = _pin_shape(ly, c, net)
    m1 = _region(ly, c, M1)
    others = m1 - kdb.Region(p)
    b = p.bbox()
    if not kdb.Region(p).is_box():
        raise AssertionError(f"metal1_space: the Metal1 of {net} is not a rectangle")

    def grown(d):   # the shape grown by d at `side`, and its face (the edge that moved)
        x0, y0, x1, y1 = b.left, b.bottom, b.right, b.top
        x0, y0, x1, y1 = {"top": (x0, y0, x1, y1 + d), "bottom": (x0, y0 - d, x1, y1), "left": (x0 - d, y0, x1, y1),
                          "right": (x0, y0, x1 + d, y1)}[side]
        box = kdb.Box(x0, y0, x1, y1)
        face = [e for e in kdb.Region(box).edges().each()
                if {"top": e.y1 == e.y2 == y1, "bottom": e.y1 == e.y2 == y0, "left": e.x1 == e.x2 == x0,
                    "right": e.x1 == e.x2 == x1}[side]]
        return box, kdb.Edges(face)

    def facing(d):   # the space from the face to the Metal1 straight ahead of it
        ep = grown(d)[1].separation_check(others.edges(), 100 * target, False, kdb.Edges.Projection)
        return min((e.distance() for e in ep.each()), default=None)
    s0 = facing(0)
    if s0 is None or s0 <= target:
        raise AssertionError(f"metal1_space: {net} faces Metal1 at {s0} nm to the {side}, not beyond {target} nm")
    d = s0 - target
    box, _ = grown(d)
    if facing(d) != target:
        raise AssertionError(f"metal1_space: growing {net} by {d} nm to the {side} does not give a space of "
                             f"{target} nm")
    beside = kdb.Region(box).separation_check(others, min(target, limit))
    if not beside.is_empty():
        raise AssertionError(f"metal1_space: growing {net} to the {side} passes other Metal1 closer than the rule")
    _set(ly, c, M1, m1 + kdb.Region(box))


def cut_diffusion(ly, c, net: str, half_width: float) -> None:
    """The diffusion (and its contacts) under the Metal1 label `net` cut across the whole row: the node splits."""
    lab = [s.text.trans.disp for s in c.shapes(ly.find_layer(*M1)).each() if s.is_text() and s.text.string == net]
    if not lab:
        raise AssertionError(f"{c.name}: {net} is not labelled in the layout: the fault would be a no-op")
    x, h = lab[0].x, _nm(half_width)
    cut = kdb.Region(kdb.Box(x - h, c.bbox().bottom, x + h, c.bbox().top))
    for lay in (ACTIV, CONT):
        li = ly.find_layer(*lay)
        r = kdb.Region(c.shapes(li))
        if (r & cut).is_empty():
            raise AssertionError(f"{c.name}: no {lay} under {net}: the fault would be a no-op")
        c.shapes(li).clear()
        c.shapes(li).insert(r - cut)


def swap_labels(ly, c, names: list[str], layers=LABELS) -> None:
    """Two pin names exchanged on the pin text layers (e.g. A <-> EN of an isolation cell)."""
    a, b = names
    seen = {a: 0, b: 0}
    for lay in layers:
        li = ly.find_layer(*lay)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text() and s.text.string in names:
                t = s.text
                seen[t.string] += 1
                t.string = b if t.string == a else a
                s.text = t
    if not all(seen.values()):
        raise AssertionError(f"swap_labels: {c.name} has no text {[n for n, k in seen.items() if not k]} "
                             f"on {layers}: the fault would be a no-op")


EDITS = {f.__name__: f for f in (gate_w_edge, gate_l_edge, remove_only_contact, metal1_space, cut_diffusion,
                                 swap_labels)}


def recipe(name: str) -> dict:
    r = yaml.safe_load((DAMAGES / f"{name}.yaml").read_text())
    for e in r.get("layout", []):
        if e["edit"] not in EDITS:
            raise AssertionError(f"{name}: unknown layout edit {e['edit']} (known: {', '.join(EDITS)})")
    if not r.get("layout") and not r.get("netlist"):
        raise AssertionError(f"{name}: a recipe without edits")
    return r


def recipes() -> list[str]:
    return sorted(p.stem for p in DAMAGES.glob("*.yaml"))


def apply(name: str, gds: Path, cdl: Path, out_dir: Path) -> tuple[Path, Path]:
    """The recipe's edits on copies of gds and cdl: out_dir/NAME.gds (same top cell) and out_dir/NAME.cdl."""
    r = recipe(name)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    cells = [r["cell"]] if isinstance(r["cell"], str) else r["cell"]
    if c.name not in cells:
        raise AssertionError(f"{name} is a damage of {', '.join(cells)}, not of {c.name}")
    before = {li: kdb.Region(c.shapes(li)) for li in ly.layer_indexes()}
    for e in r.get("layout", []):
        EDITS[e["edit"]](ly, c, **{k: v for k, v in e.items() if k != "edit"})
    if r.get("layout") and all((kdb.Region(c.shapes(li)) ^ before[li]).is_empty() for li in before) \
            and not any(e["edit"] == "swap_labels" for e in r["layout"]):
        raise AssertionError(f"{name}: the layout edits changed no shape")
    out_gds, out_cdl = out_dir / f"{name}.gds", out_dir / f"{name}.cdl"
    ly.write(str(out_gds))
    sub = parse_cdl(cdl)[c.name]
    for e in r.get("netlist", []):
        i = next((i for i, d in enumerate(sub.devices) if d.name == e["device"]), None)
        if i is None:
            raise AssertionError(f"{name}: {c.name} has no device {e['device']}")
        d = sub.devices[i]
        sub.devices[i] = replace(d, w=round(d.w + e.get("dw", 0), 6), l=round(d.l + e.get("dl", 0), 6))
        if sub.devices[i] == d:
            raise AssertionError(f"{name}: the netlist edit of {d.name} changes nothing")
    write_cdl(sub, out_cdl)
    return out_gds, out_cdl
