"""Planted faults shared by the tests: edits of a signed-off GDS that the kit's decks or our checks must catch,
and the small layouts the tests draw from scratch. Each edit fails loudly when the thing it is meant to change is
not in the layout, so a fault can never be planted as a no-op.

What is planted is a recipe, a YAML file in tests/cases: the damages of tests/cases/damages (named by their file
stem) and the faults of one test topic (named by their path under tests/cases, e.g. signoff/NAME.yaml). A recipe
names the cell(s) it applies to, the layout edits (the edits of this module, by name, with their arguments; um
unless the argument's name says nm), optional netlist edits and, for a damage, what the kit's decks must say:

    cell: inv_lv_x1               # or a list of the cells it applies to
    layout:                       # applied in order; every edit takes (ly, cell, **args)
      - {edit: gate_w_edge, polarity: n, index: 0, side: top, by: 0.005}
    netlist:                      # optional: device parameters changed in the copy of the CDL
      - {device: MN0, dw: 0.005}
    expect: {lvs: mismatch}       # lvs: match | mismatch; drc: clean | [RULE, ...] (the rules that must flag)

Other keys (`what`, `variants`, ...) are the test's own. Arguments a test supplies at run time (one variant's
shift, a width read from the schematic, the template) are passed as overrides to a recipe of a single layout edit.

`apply(name, gds, cdl, out_dir)` writes out_dir/NAME.gds (top cell keeps the cell's name) and out_dir/NAME.cdl;
`plant(name, gds, out)` writes the edited layout only; `edit(name, ly, cell)` edits a layout in memory;
`draw(name, out)` writes a layout drawn from scratch."""
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import yaml

from conftest import CASES, case_yaml
from tide_step.netlist import parse_cdl, write_cdl

DAMAGES = CASES / "damages"
RULES = Path(__file__).resolve().parents[1] / "rules/sg13g2.yaml"
# layer names of the recipes -> GDS layer/datatype (the kit's layer table)
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
         "Metal1.text": (8, 25), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via1": (19, 0),
         "NWell": (31, 0), "ThickGateOx": (44, 0), "prBoundary": (189, 4)}
ACTIV, GATPOLY, CONT, PSD, TGO = (LAYER[n] for n in ("Activ", "GatPoly", "Cont", "pSD", "ThickGateOx"))
# Metal1/Metal2 pin texts: the only texts the kit's LVS reads as pins
LABELS = (LAYER["Metal1.text"], LAYER["Metal2.text"])
M1, M1_PIN, M2, M2_PIN, VIA1 = (LAYER[n] for n in ("Metal1", "Metal1.pin", "Metal2", "Metal2.pin", "Via1"))


def _ld(name) -> tuple[int, int]:
    return LAYER[name] if isinstance(name, str) else tuple(name)


def _replace(c: kdb.Cell, li: int, reg: kdb.Region) -> None:
    c.shapes(li).clear()
    c.shapes(li).insert(reg)


# ------------------------------------------------------------------------------------------------ layout edits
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



def shift_vddl_track(ly, c, dy: int, track_y: int, track_w: int) -> None:
    """Move the VDDL Metal2 track by dy nm, together with its Via1s, its Metal2 pin shape and pin text, and
    Metal1 patches under the moved vias (a copy of the Metal1 inside the track's band, moved by dy; the
    VDDL Metal1 strap itself stays, so the tap contacts keep their Metal1). The rest stays in place."""
    w = c.bbox().width() + 10_000
    band = kdb.Region(kdb.Box(-w, track_y - track_w // 2, w, track_y + track_w // 2))
    mv = kdb.Trans(0, dy)
    for lay in (M2, VIA1, M1, M2_PIN):
        li = ly.find_layer(*lay)
        reg = kdb.Region(c.shapes(li)).merged()
        part = reg & band
        if part.is_empty():
            raise AssertionError(f"shift_vddl_track: {c.name} has no {lay} in the VDDL track band")
        keep = reg if lay == M1 else reg - band
        _replace(c, li, (keep + part.transformed(mv)).merged())
    li = ly.find_layer(10, 25)
    texts = [s for s in c.shapes(li).each() if s.is_text() and s.text.string == "VDDL"]
    if not texts:
        raise AssertionError(f"shift_vddl_track: {c.name} has no VDDL text on 10/25")
    for s in texts:
        s.transform(mv)


def cut_one_gate_diffusion(ly, c, height_um: float, below_um: float, layers, margin_nm: int, gate_gap_nm: int,
                           cuts: int, device: str = "") -> None:
    """Open a device: among the Activ pieces `height_um` high lying below `below_um` (a band of the row) and
    crossed by exactly one gate, the diffusion left of that gate (up to gate_gap_nm from it, margin_nm beyond the
    piece) is removed on `layers`; exactly `cuts` such pieces must be found. `device` names the device the
    recipe means (its W is `height_um`)."""
    act, poly = ly.find_layer(*LAYER["Activ"]), ly.find_layer(*LAYER["GatPoly"])
    dbu = ly.dbu
    h = round(height_um / dbu)
    gs = kdb.Region(c.begin_shapes_rec(poly)).merged()
    found = kdb.Region()
    for piece in kdb.Region(c.begin_shapes_rec(act)).merged().each():
        b = piece.bbox()
        if b.height() != h or b.bottom > round(below_um / dbu):
            continue
        over = [g.bbox() for g in (gs & kdb.Region(b)).each()]
        if len(over) != 1:
            continue
        found.insert(kdb.Box(b.left - margin_nm, b.bottom - margin_nm, over[0].left - gate_gap_nm,
                             b.top + margin_nm))
    if found.count() != cuts:
        raise AssertionError(f"cut_one_gate_diffusion: expected {cuts} {height_um} um one-gate device(s) "
                             f"({device}), found {found.count()}")
    for name in layers:
        li = ly.find_layer(*_ld(name))
        _replace(c, li, kdb.Region(c.shapes(li)) - found)


def metal2_stub(ly, c, l2n_db: Path, db_gds: Path, net: str, length_um: float, width_nm: int,
                clearance_nm: int) -> None:
    """A Metal2 stub of `length_um` attached to `net`'s Metal2 (by a full width x width overlap), in a direction
    where it stays clearance_nm from every other Metal2 shape; `l2n_db` is the kit LVS database of `db_gds`, the
    GDS the layout `ly` was read from."""
    from tide_step.studies import quality
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(l2n_db))
    metal_layers = quality._metal_layers(l2n, db_gds)
    circ = l2n.netlist().circuit_by_name(c.name)
    mine = next(n for n in circ.each_net() if n.expanded_name() == net)
    ours = l2n.shapes_of_net(mine, metal_layers["Metal2"], True).merged()
    m2 = ly.find_layer(*LAYER["Metal2"])
    others = (kdb.Region(c.begin_shapes_rec(m2)) - ours).sized(clearance_nm)
    L, w = int(length_um / ly.dbu), width_nm
    for piece in ours.decompose_convex_to_region().each():  # the net's Metal2 as rectangles
        b = piece.bbox()
        cx, cy = b.center().x, b.center().y
        for stub in (kdb.Box(b.right - w, cy - w // 2, b.right + L, cy + w // 2),
                     kdb.Box(b.left - L, cy - w // 2, b.left + w, cy + w // 2),
                     kdb.Box(cx - w // 2, b.top - w, cx + w // 2, b.top + L),
                     kdb.Box(cx - w // 2, b.bottom - L, cx + w // 2, b.bottom + w)):
            inside = ours & kdb.Region(stub)
            if (others & kdb.Region(stub)).is_empty() and inside.area() == w * w:
                c.shapes(m2).insert(stub)
                return
    raise AssertionError(f"metal2_stub: no free direction for a stub on {net}")


def _template_band(t, band: dict) -> tuple[int, int]:
    """A band (y0, y1) of the row template: {rail: NET} (the rail's Metal1), {tap: NET} (its tap strip),
    {domain: D, field: nwell|thickgateox}."""
    if "rail" in band:
        r = t.rails[band["rail"]]
        return r.y - r.width // 2, r.y + r.width // 2
    if "tap" in band:
        return t.rails[band["tap"]].tap_y
    return getattr(t.domains[band["domain"]], band["field"])


def move_band(ly: kdb.Layout, c: kdb.Cell, layer: str, band: dict, grid_steps: int, template) -> None:
    """Move what `layer` holds inside a template band by grid_steps grid steps up (the rest stays)."""
    li = ly.find_layer(*_ld(layer))
    y0, y1 = _template_band(template, band)
    reg = kdb.Region(c.shapes(li)).merged()
    sel = kdb.Region(kdb.Box(-5000, y0, 50000, y1))
    if (reg & sel).is_empty():
        raise AssertionError(f"move_band: no {layer} in {band}")
    _replace(c, li, (reg - sel) + (reg & sel).moved(0, grid_steps * template.grid))


def boundary_height(ly: kdb.Layout, c: kdb.Cell, extra_nm: int, template) -> None:
    """Redraw the prBoundary as one box over the cell's Activ extent, extra_nm taller than the template row."""
    li = ly.find_layer(*LAYER["prBoundary"])
    if c.shapes(li).is_empty():
        raise AssertionError("boundary_height: the cell has no prBoundary")
    c.shapes(li).clear()
    c.shapes(li).insert(kdb.Box(0, 0, c.bbox_per_layer(ly.find_layer(*LAYER["Activ"])).right,
                                template.height + extra_nm))



EDITS = {f.__name__: f for f in (gate_w_edge, gate_l_edge, remove_only_contact, metal1_space, cut_diffusion,
                                 swap_labels, shift_vddl_track, cut_one_gate_diffusion, metal2_stub, move_band,
                                 boundary_height)}


# ------------------------------------------------------------------------------------------------ recipes
def _path(name: str) -> str:
    """tests/cases path of a recipe: a damage by its stem, any other by its path under tests/cases."""
    return name if name.endswith(".yaml") else f"damages/{name}.yaml"


def recipe(name) -> dict:
    """The recipe `name` (a damage's stem, a path under tests/cases, or an already loaded recipe), checked: every
    layout edit is known, and it has at least one edit."""
    if isinstance(name, dict):
        return name
    r = case_yaml(_path(name))
    for e in r.get("layout", []):
        if e["edit"] not in EDITS:
            raise AssertionError(f"{name}: unknown layout edit {e['edit']} (known: {', '.join(EDITS)})")
    if "cells" not in r and not r.get("layout") and not r.get("netlist"):
        raise AssertionError(f"{name}: a recipe without edits")
    return r


def recipes() -> list[str]:
    """The damages (tests/cases/damages), by name."""
    return sorted(p.stem for p in DAMAGES.glob("*.yaml"))


def _cells(r: dict) -> list[str]:
    return [r["cell"]] if isinstance(r["cell"], str) else r["cell"]


def edit(name, ly: kdb.Layout, c: kdb.Cell, **overrides) -> None:
    """The recipe's layout edits applied to cell `c` of `ly`, in memory. `overrides` (arguments the test supplies)
    need a recipe of a single layout edit. An edit that changes no shape fails (a label swap changes texts)."""
    r = recipe(name)
    name = name if isinstance(name, str) else f"the recipe of {r['cell']}"
    if c.name not in _cells(r):
        raise AssertionError(f"{name} is a fault of {', '.join(_cells(r))}, not of {c.name}")
    steps = r.get("layout", [])
    if overrides and len(steps) != 1:
        raise AssertionError(f"{name}: run-time arguments need a recipe of one layout edit, it has {len(steps)}")
    before = {li: kdb.Region(c.shapes(li)) for li in ly.layer_indexes()}
    for e in steps:
        EDITS[e["edit"]](ly, c, **{**{k: v for k, v in e.items() if k != "edit"}, **overrides})
    if steps and all((kdb.Region(c.shapes(li)) ^ before[li]).is_empty() for li in before) \
            and not any(e["edit"] == "swap_labels" for e in steps):
        raise AssertionError(f"{name}: the layout edits changed no shape")


def _edited_layout(name, gds: Path, **overrides) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    edit(name, ly, c, **overrides)
    return ly, c


def plant(name, gds: Path, out: Path, **overrides) -> Path:
    """The recipe's layout edits on a copy of `gds`, written to `out` (same top cell)."""
    ly, _ = _edited_layout(name, gds, **overrides)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def apply(name: str, gds: Path, cdl: Path, out_dir: Path) -> tuple[Path, Path]:
    """The recipe's edits on copies of gds and cdl: out_dir/NAME.gds (same top cell) and out_dir/NAME.cdl."""
    r = recipe(name)
    ly, c = _edited_layout(name, gds)
    out_dir.mkdir(parents=True, exist_ok=True)
    stem = Path(_path(name)).stem
    out_gds, out_cdl = out_dir / f"{stem}.gds", out_dir / f"{stem}.cdl"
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


# ------------------------------------------------------------------------------------------------ drawn layouts
def draw(rel_or_dict, out: Path) -> Path:
    """A layout drawn from scratch: the recipe's `cells`, each {layer: NAME, boxes: [[x0, y0, x1, y1], ...]} in um."""
    r = recipe(rel_or_dict)
    ly = kdb.Layout()
    ly.dbu = r["dbu"]
    for name, spec in r["cells"].items():
        c = ly.create_cell(name)
        li = ly.layer(*_ld(spec["layer"]))
        for box in spec["boxes"]:
            c.shapes(li).insert(kdb.DBox(*box))
    ly.write(str(out))
    return out


