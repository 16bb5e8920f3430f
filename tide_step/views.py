"""views: LEF (abstract with our SITE) from the signed-off GDS; further views build on the same cell list."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .netlist import Subckt
from .template import Template

PIN_LAYERS = {"Metal1": ((8, 0), (8, 2), (8, 25)), "Metal2": ((10, 0), (10, 2), (10, 25))}


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".")


def _rects(reg: db.Region) -> list[db.Box]:
    """A merged region as non-overlapping rectangles, in a stable order."""
    return sorted((p.bbox() for p in reg.merged().decompose_trapezoids_to_region().each()),
                  key=lambda b: (b.bottom, b.left, b.top, b.right))


def site_lef(t: Template) -> str:
    return (f"SITE {t.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {_um(t.site_w)} BY {_um(t.height)} ;\n"
            f"END {t.site_name}\n")


def macro_lef(gds: Path, sub: Subckt, t: Template, supplies: dict[str, str]) -> str:
    """One MACRO: pins from the pin-purpose shapes named by their purpose-25 labels, OBS for the rest."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    bnd = c.bbox_per_layer(ly.find_layer(189, 4))
    pins: dict[str, list[tuple[str, db.Box]]] = {}
    used: dict[str, db.Region] = {k: db.Region() for k in PIN_LAYERS}
    for lname, (drw, pin, txt) in PIN_LAYERS.items():
        li_pin, li_txt = ly.find_layer(*pin), ly.find_layer(*txt)
        if li_pin is None or li_txt is None:
            continue
        shapes = db.Region(c.begin_shapes_rec(li_pin))
        for s in c.shapes(li_txt).each():
            if not s.is_text():
                continue
            p = s.text.trans.disp
            hit = shapes.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
            for b in _rects(hit):
                pins.setdefault(s.text.string, []).append((lname, b))
            used[lname] += hit
    lines = [f"MACRO {sub.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {sub.name} 0 0 ;",
             f"  SIZE {_um(bnd.width())} BY {_um(bnd.height())} ;", "  SYMMETRY X Y ;", f"  SITE {t.site_name} ;"]
    for name in sub.pins:
        if name not in pins:
            raise ValueError(f"{gds}: pin {name} of {sub.name} has no labelled pin shape")
        d = sub.pin_dirs.get(name, "B")
        if name in supplies:
            direction, use = "INOUT", supplies[name]
        else:
            direction, use = {"I": "INPUT", "O": "OUTPUT"}.get(d, "INOUT"), "SIGNAL"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if name in supplies:
            lines.append("    SHAPE ABUTMENT ;")
        gate_area = sum(dv.w * dv.l * dv.m for dv in sub.devices if dv.g == name)
        if gate_area and name not in supplies:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area:.4f} LAYER Metal1 ;"]
        lines.append("    PORT")
        for lname in PIN_LAYERS:
            rs = [b for ln, b in pins[name] if ln == lname]
            if rs:
                lines.append(f"      LAYER {lname} ;")
                lines += [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in rs]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for lname, (drw, _, _) in PIN_LAYERS.items():
        obs = db.Region(c.begin_shapes_rec(ly.find_layer(*drw))) - used[lname]
        if not obs.is_empty():
            lines.append(f"    LAYER {lname} ;")
            lines += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in _rects(obs)]
    lines += ["  END", f"END {sub.name}", ""]
    return "\n".join(lines)


def write_lef(cells: list[tuple[Path, Subckt]], t: Template, path: Path) -> None:
    supplies = {n: ("GROUND" if n == "VSS" else "POWER") for n in t.rails}
    body = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", site_lef(t)]
    body += [macro_lef(g, s, t, supplies) for g, s in cells]
    body.append("END LIBRARY\n")
    tmp = path.with_suffix(".tmp")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text("\n".join(body))
    tmp.replace(path)
