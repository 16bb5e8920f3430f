"""Planted faults shared by the tests: edits of a signed-off GDS that the kit's decks or our checks must catch,
and the small layouts the tests draw from scratch.

What is planted is a recipe in tests/cases/<topic>/*.yaml (which cell, which layer or shape, what change); this
module holds the changes a recipe may name (`change:`) and `plant()`, which applies one. Each change fails loudly
when the thing it is meant to edit is not in the layout, so a fault can never be planted as a no-op."""
from pathlib import Path

import klayout.db as kdb

from conftest import case_yaml

# layer names of the recipes -> GDS layer/datatype (the kit's layer table)
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
         "Metal1.text": (8, 25), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via1": (19, 0),
         "NWell": (31, 0), "ThickGateOx": (44, 0), "prBoundary": (189, 4)}
LABELS = ((8, 25), (10, 25))             # Metal1/Metal2 pin texts: the only texts the kit's LVS reads as pins
M1, M1_PIN, M2, M2_PIN, VIA1 = (8, 0), (8, 2), (10, 0), (10, 2), (19, 0)


def _ld(name) -> tuple[int, int]:
    return LAYER[name] if isinstance(name, str) else tuple(name)


def recipe(rel_or_dict) -> dict:
    return case_yaml(rel_or_dict) if isinstance(rel_or_dict, str) else rel_or_dict


def _params(r: dict, overrides: dict) -> dict:
    """A recipe's parameters for its change: everything but its description."""
    p = {k: v for k, v in r.items() if k not in ("what", "cell", "change", "variants", "expect", "cells")}
    p.update(overrides)
    return p


def plant(rel_or_dict, gds: Path, out: Path, **overrides) -> Path:
    """Apply the recipe (a tests/cases path or its loaded dict) to `gds`, write the result to `out`.
    `overrides` are parameters the test supplies (one variant's shift, a width read from the schematic, ...)."""
    r = recipe(rel_or_dict)
    return CHANGES[r["change"]](gds, out, **_params(r, overrides))


def edit(rel_or_dict, ly: kdb.Layout, c: kdb.Cell, **overrides) -> None:
    """Apply an in-memory recipe change (one of IN_MEMORY) to the layout `ly`, cell `c`."""
    r = recipe(rel_or_dict)
    IN_MEMORY[r["change"]](ly, c, **_params(r, overrides))


# ------------------------------------------------------------------------------------------------ GDS edits
def swap_pin_labels(gds: Path, out: Path, layers=LABELS, names=("A", "EN")) -> Path:
    """Swap the two pin names on the given text layers (e.g. A <-> EN of an isolation cell)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    a, b = names
    seen = {a: 0, b: 0}
    layers = [_ld(x) for x in layers]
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
        raise AssertionError(f"swap_pin_labels: {gds} has no text {[n for n, k in seen.items() if not k]} "
                             f"on {layers}: the fault would be a no-op")
    ly.write(str(out))
    return out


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


def cut_under_label(gds: Path, out: Path, label: str, label_layer, layers, half_width_nm: int,
                    y_span_nm) -> Path:
    """Remove `layers` in a vertical band 2 x half_width_nm wide around the x of the text `label` on
    `label_layer` (e.g. the diffusion and contacts under the VX label: VX splits in two)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    lab = [s.text.trans.disp for s in c.shapes(ly.find_layer(*_ld(label_layer))).each()
           if s.is_text() and s.text.string == label]
    if not lab:
        raise AssertionError(f"cut_under_label: {gds} has no text {label} on {label_layer}")
    x = lab[0].x
    cut = kdb.Region(kdb.Box(x - half_width_nm, y_span_nm[0], x + half_width_nm, y_span_nm[1]))
    for name in layers:
        li = ly.find_layer(*_ld(name))
        r = kdb.Region(c.shapes(li))
        if (r & cut).is_empty():
            raise AssertionError(f"cut_under_label: nothing of {name} under {label}")
        _replace(c, li, r - cut)
    ly.write(str(out))
    return out


def cut_one_gate_diffusion(gds: Path, out: Path, height_um: float, below_um: float, layers, margin_nm: int,
                           gate_gap_nm: int, cuts: int, device: str = "") -> Path:
    """Open a device: among the Activ pieces `height_um` high lying below `below_um` (a band of the row) and
    crossed by exactly one gate, the diffusion left of that gate (up to gate_gap_nm from it, margin_nm beyond the
    piece) is removed on `layers`; exactly `cuts` such pieces must be found. `device` names the device the
    recipe means (its W is `height_um`)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    act, poly = ly.find_layer(*LAYER["Activ"]), ly.find_layer(*LAYER["GatPoly"])
    dbu = ly.dbu
    h = round(height_um / dbu)
    gates = kdb.Region(c.begin_shapes_rec(poly)).merged()
    found = kdb.Region()
    for piece in kdb.Region(c.begin_shapes_rec(act)).merged().each():
        b = piece.bbox()
        if b.height() != h or b.bottom > round(below_um / dbu):
            continue
        over = [g.bbox() for g in (gates & kdb.Region(b)).each()]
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
    ly.write(str(out))
    return out


def metal2_stub(gds: Path, out: Path, l2n_db: Path, cell: str, net: str, length_um: float, width_nm: int,
                clearance_nm: int) -> Path:
    """A Metal2 stub of `length_um` attached to `net`'s Metal2 (by a full width x width overlap), in a direction
    where it stays clearance_nm from every other Metal2 shape; `l2n_db` is the kit LVS database of `gds`."""
    from tide_step.studies import quality
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(l2n_db))
    metal_layers = quality._metal_layers(l2n, gds)
    circ = l2n.netlist().circuit_by_name(cell)
    mine = next(n for n in circ.each_net() if n.expanded_name() == net)
    ours = l2n.shapes_of_net(mine, metal_layers["Metal2"], True).merged()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    m2 = ly.find_layer(*LAYER["Metal2"])
    others = (kdb.Region(top.begin_shapes_rec(m2)) - ours).sized(clearance_nm)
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
                top.shapes(m2).insert(stub)
                ly.write(str(out))
                return out
    raise AssertionError(f"metal2_stub: no free direction for a stub on {net}")


# ------------------------------------------------------------------------------------------ in-memory edits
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


# ------------------------------------------------------------------------------------------ drawn layouts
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


CHANGES = {f.__name__: f for f in (swap_pin_labels, shift_vddl_track, cut_under_label, cut_one_gate_diffusion,
                                    metal2_stub)}
IN_MEMORY = {f.__name__: f for f in (move_band, boundary_height)}
