"""Per-cell layout quality of the level converters, with the kit's sg13g2_LevelUp as reference row.

    python -m tide_step.studies.quality -j N     # -> reports/layout_quality.md and reports/layout_quality.json

For every converter cell in cells/ (cclc, tgblc, tgblcg, spblc, cmlc*; plain and iso; every drive) whose layout
build/cells/<cell>.gds exists, and for sg13g2_LevelUp cut from the kit GDS (tide_step.charz.kitref):
- area: prBoundary (189/4) of our cells; drawn-layer bounding box (Activ, GatPoly, Cont, Metal1, Via1, Metal2)
  for every cell, LevelUp included (it has no prBoundary);
- wire length per net on Metal1 and Metal2: the net's shapes from the kit's own LVS extraction (run_lvs.py's
  .lvsdb; nets named by its cross-reference with the schematic), merged per layer; the length of each merged
  polygon is half its perimeter (a straight wire L x w counts L + w);
- capacitance from the Magic extraction (check.magic_extract, mode sim): the C cards, Magic's internal node names
  mapped to schematic names by matching the extracted transistor graph to the schematic's (`match_nets`);
  the 5 largest couplings between two signal (non-supply) nets, and the total C-card capacitance per signal net;
- delay: benches.bench at typ (tt, 25 C, 1.2 -> 3.3 V, 50 ps edges) into the drive's standard load
  (4 x drive x Cin(inv_hv_x1)), extracted netlist against schematic, and the layout penalty extracted/schematic.
Extraction convention: sim.CONVENTION (extracted MOS pre_layout=0, schematics the kit default).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tide_step.charz import benches, kitref, sim
from tide_step.errors import UserError
from tide_step.netlist import _num, parse_cdl
from tide_step.signoff import check

ROOT = Path(__file__).resolve().parents[2]
CONVERTER = re.compile(r"^(cclc|tgblc|tgblcg|spblc|cmlc\w*?)(_iso)?_x(\d+)$")
SUPPLIES = {"VDDL", "VDDH", "VSS", "0", "GND", "SUB!"}
LEVELUP = kitref.LEVELUP
TARGETS_TEXT = ("cclc_x1 tPLH and tPHL each <= 0.9x sg13g2_LevelUp extracted (same bench, X1 load); cclc_x1 "
                "area <= 66 um^2 (LevelUp's drawn layers, 3.51 x 18.80 um); every converter extracted <= 1.20x its "
                "schematic on both edges")
AREA_LIMIT = 66.0
SPEED_LIMIT = 0.9
PENALTY_LIMIT = 1.20


def converter_cells(cells_dir: Path, gds_dir: Path) -> list[str]:
    return sorted(p.stem for p in Path(cells_dir).glob("*.cir")
                  if CONVERTER.match(p.stem) and (Path(gds_dir) / f"{p.stem}.gds").exists())


def drive_of(cell: str) -> int:
    m = re.search(r"_x(\d+)$", cell)
    return int(m.group(1)) if m else 1


# ------------------------------------------------------------------------------------------------ geometry
def _load(gds: Path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def boundary_area(gds: Path) -> float | None:
    """prBoundary 189/4 bbox area (um^2) or None when the layout has none."""
    ly = _load(gds)
    li = ly.find_layer(189, 4)
    if li is None:
        return None
    bb = ly.top_cell().bbox_per_layer(li)
    return None if bb.empty() else bb.width() * bb.height() * ly.dbu ** 2


def lvsdb_for(cell: str, gds: Path, cdl: Path, work: Path, build: Path) -> Path:
    """The kit LVS database of `cell`: reused from sign-off (build/signoff/lvs_<cell>) when newer than the GDS,
    otherwise the kit's run_lvs.py is run into work/lvs_<cell>."""
    old = build / "signoff" / f"lvs_{cell}" / f"{cell}.lvsdb"
    if old.exists() and old.stat().st_mtime_ns >= gds.stat().st_mtime_ns:
        return old
    run_dir = work / f"lvs_{cell}"
    for f in run_dir.glob("*.lvsdb"):
        f.unlink()
    check.run_lvs(gds, cdl, cell, run_dir)
    db_ = run_dir / f"{cell}.lvsdb"
    if not db_.exists():
        raise RuntimeError(f"kit LVS of {cell} wrote no {db_}")
    return db_


def _metal_layers(l2n, gds: Path) -> dict[str, object]:
    """The lvsdb's internal layers holding Metal1 (8/0) and Metal2 (10/0): of the layers that lie inside the GDS
    layer, the one that covers most of it. The database keeps the shapes of the nets it kept: the deck purges
    nets without devices (e.g. a VDDL strap in a cell with no VDDL device), so its layer may cover less than the
    GDS layer; a foreign shape never qualifies."""
    import klayout.db as db
    ly = _load(gds)
    top = ly.top_cell()
    out = {}
    for name, ld in (("Metal1", (8, 0)), ("Metal2", (10, 0))):
        li = ly.find_layer(*ld)
        ref = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        if ref.is_empty():
            continue
        best, cover = None, 0.0
        for n in l2n.layer_names():
            reg = l2n.layer_by_name(n).merged()
            if reg.is_empty() or not (reg - ref).is_empty():
                continue
            c = reg.area() / ref.area()
            if c > cover:
                best, cover = l2n.layer_by_name(n), c
        if best is None:
            raise RuntimeError(f"{gds}: no layer of the LVS database matches {name} {ld} (best cover {cover:.2f})")
        out[name] = best
    return out


def wire_lengths(lvsdb: Path, gds: Path, cell: str, rename: dict[str, str] | None = None,
                 spelling: set[str] | None = None) -> dict[str, dict]:
    """{net: {"Metal1": um, "Metal2": um}} from the kit LVS database; nets by their schematic names (xref; KLayout
    upper-cases them: `spelling` gives the schematic's own spelling back), `rename` maps schematic names further
    (the kit's port names to ours)."""
    import klayout.db as db
    l2n = db.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    layers = _metal_layers(l2n, gds)
    names = {}
    xref = l2n.xref()
    for cp in xref.each_circuit_pair():
        for npair in xref.each_net_pair(cp):
            a, b = npair.first(), npair.second()
            if a is not None and b is not None and b.name:
                names[a.expanded_name()] = b.name
    circ = l2n.netlist().circuit_by_name(cell)
    if circ is None:
        raise RuntimeError(f"{lvsdb}: no circuit {cell}")
    rename = {k.upper(): v for k, v in (rename or {}).items()}
    spell = {n.upper(): n for n in (spelling or ())}
    out: dict[str, dict] = {}
    for net in circ.each_net():
        n = names.get(net.expanded_name(), net.expanded_name())
        n = rename.get(n.upper(), spell.get(n.upper(), n))
        row = out.setdefault(n, {"Metal1": 0.0, "Metal2": 0.0})
        for lname, reg in layers.items():
            shapes = l2n.shapes_of_net(net, reg, True).merged()
            row[lname] += sum(p.perimeter() for p in shapes.each()) / 2 * l2n.internal_layout().dbu
    return out


# ------------------------------------------------------------------------------------------ net matching
def _parse_spice(text: str, cell: str):
    """(ports, MOS devices [(model, g, (d, s))], caps [(a, b, F)]) of one subckt."""
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text)
    if not m:
        raise UserError(f"subckt {cell} not found")
    ports = m.group(1).split()
    devs, caps = [], []
    for ln in m.group(2).splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0][0] in "XxMm" and len(w) >= 6 and re.match(r"sg13_(lv|hv)_(n|p)mos$", w[5], re.I):
            devs.append((w[5].lower(), w[2], (w[1], w[3])))
        elif w[0][0] in "Cc" and len(w) >= 4:
            caps.append((w[1], w[2], float(_num(w[3]))))
    return ports, devs, caps


def _h(x) -> str:
    return hashlib.sha1(repr(x).encode()).hexdigest()[:16]


def _colours(devs, fixed: dict[str, str], rounds: int = 12) -> dict[str, str]:
    """Weisfeiler-Lehman colours of the nets of a MOS graph (bulk ignored; parallel devices merged), ports
    fixed by name: nets in the same place of two equal circuits get the same colour."""
    merged = sorted({(mo, g, tuple(sorted(sd))) for mo, g, sd in devs})
    nets = {n for _, g, sd in merged for n in (g, *sd)} | set(fixed)
    col = {n: _h(("port", fixed[n])) if n in fixed else _h("net") for n in nets}
    for _ in range(rounds):
        dcol = [_h((mo, col[g], tuple(sorted(col[x] for x in sd)))) for mo, g, sd in merged]
        inc: dict[str, list] = {n: [] for n in nets}
        for (mo, g, sd), dc in zip(merged, dcol):
            inc[g].append(("g", dc))
            for x in sd:
                inc[x].append(("sd", dc))
        new = {n: col[n] if n in fixed else _h((col[n], tuple(sorted(inc[n])))) for n in nets}
        if len(set(new.values())) == len(set(col.values())):
            col = new
            break
        col = new
    return col


def match_nets(extracted: str, cell: str, schematic: str, sch_cell: str, port_map: dict[str, str] | None = None
               ) -> dict[str, str]:
    """Extracted net name -> schematic net name. Ports by name (case-insensitive, `port_map` renames the
    schematic's); internal nets where their graph colour is unique in both netlists. Unmatched nets keep
    their extracted names (the caller sees them as such)."""
    pm = {k.upper(): v for k, v in (port_map or {}).items()}
    eports, edevs, _ = _parse_spice(extracted, cell)
    sports, sdevs, _ = _parse_spice(schematic, sch_cell)
    ren = lambda n: pm.get(n.upper(), n)  # noqa: E731
    sdevs = [(mo, ren(g), tuple(ren(x) for x in sd)) for mo, g, sd in sdevs]
    sports = [ren(p) for p in sports]
    up = {p.upper(): p for p in sports}
    efix = {p: up[p.upper()] for p in eports if p.upper() in up}   # net -> the name it is fixed to
    sfix = {p: p for p in sports}
    # colour refinement; a class of several equal nets on both sides (e.g. the two series PMOS midpoints of a
    # folded NOR) is interchangeable: pair one of each (individualise) and refine again
    for _ in range(64):
        ec, sc = _colours(edevs, efix), _colours(sdevs, sfix)
        by_e: dict[str, list] = {}
        by_s: dict[str, list] = {}
        for n, c in ec.items():
            by_e.setdefault(c, []).append(n)
        for n, c in sc.items():
            by_s.setdefault(c, []).append(n)
        tie = next((c for c, ens in sorted(by_e.items()) if len(ens) > 1 and len(by_s.get(c, [])) == len(ens)
                    and not set(ens) & set(efix)), None)
        if tie is None:
            break
        e, sn = sorted(by_e[tie])[0], sorted(by_s[tie])[0]
        efix[e], sfix[sn] = f"#{sn}", f"#{sn}"
    out = {p: n.lstrip("#") for p, n in efix.items()}
    for c, ens in by_e.items():
        if len(ens) == 1 and len(by_s.get(c, [])) == 1 and ens[0] not in out:
            out[ens[0]] = by_s[c][0]
    return out


def caps(extracted: str, cell: str, names: dict[str, str]) -> tuple[list[tuple[str, str, float]], dict[str, float]]:
    """(couplings between two signal nets, largest first; total C-card cap per signal net), F."""
    _, _, cc = _parse_spice(extracted, cell)
    pair: dict[tuple[str, str], float] = {}
    total: dict[str, float] = {}
    for a, b, c in cc:
        a, b = names.get(a, a), names.get(b, b)
        if a == b:
            continue
        for n in (a, b):
            if n.upper() not in SUPPLIES:
                total[n] = total.get(n, 0.0) + c
        if a.upper() not in SUPPLIES and b.upper() not in SUPPLIES:
            k = tuple(sorted((a, b)))
            pair[k] = pair.get(k, 0.0) + c
    coup = sorted(((a, b, c) for (a, b), c in pair.items()), key=lambda t: -t[2])
    return coup, dict(sorted(total.items(), key=lambda t: -t[1]))


# --------------------------------------------------------------------------------------------- one cell
def levelup_at(lu: dict | None, cell: str) -> dict | None:
    """LevelUp's extracted delays at the load of `cell`'s drive (the X1 load for X1 and for non-drive names)."""
    if not lu:
        return None
    m = re.search(r"_x(\d+)$", cell)
    d = m.group(1) if m else "1"
    return lu["extracted"] if d == "1" else lu.get("extracted_at_load", {}).get(d)


def _delays(spice: str, cell: str, load: float, iso: bool) -> dict[str, float]:
    r = benches.bench(spice, cell, "typ", load, iso=iso)
    if not r.get("converts"):
        raise RuntimeError(f"{cell}: does not convert on the bench ({ {k: r.get(k) for k in ('tplh', 'tphl')} })")
    return {"tplh": r["tplh"], "tphl": r["tphl"]}


def measure_cell(cell: str, cells_dir: Path, build: Path, work: Path, cin_x1: float) -> dict:
    gds = build / "cells" / f"{cell}.gds"
    cdl = build / "cells" / f"{cell}.cdl"
    if not cdl.exists():
        cdl = cells_dir / f"{cell}.cir"
    sch = sim.spice_subckt(parse_cdl(cells_dir / f"{cell}.cir")[cell])  # kit default pre_layout
    ext = sim.extract(gds, cell, work / f"extract_{cell}")
    names = match_nets(ext, cell, sch, cell)
    coup, total = caps(ext, cell, names)
    sub = parse_cdl(cells_dir / f"{cell}.cir")[cell]
    lengths = wire_lengths(lvsdb_for(cell, gds, cdl, work, build), gds, cell, spelling=sub.nets())
    w, h = kitref.drawn_bbox(gds, cell)
    load = 4 * drive_of(cell) * cin_x1
    iso = "_iso_" in cell
    return {"cell": cell, "kind": "converter", "area": boundary_area(gds), "drawn_w": w, "drawn_h": h,
            "drawn_area": w * h, "load": load, "wire": lengths, "couplings": coup[:5], "net_cap": total,
            "unmatched": sorted(n for n in {x for a, b, _ in _parse_spice(ext, cell)[2] for x in (a, b)}
                                if n not in names),
            "schematic": _delays(sch, cell, load, iso), "extracted": _delays(ext, cell, load, iso)}


def measure_levelup(build: Path, work: Path, cin_x1: float) -> dict:
    ports = kitref.PORTS[LEVELUP]
    ext = kitref.extracted(LEVELUP, build)
    kit_cdl = check.kit_root() / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
    sub = re.search(rf"(?ims)^\.subckt\s+{LEVELUP}\s.*?^\.ends", kit_cdl.read_text()).group(0)
    cdl = build / "kit" / f"{LEVELUP}.cdl"   # that one subckt of the kit CDL, for the kit LVS (build/ only)
    cdl.write_text(f"* {LEVELUP} from {kit_cdl}\n{sub}\n")
    gds = build / "kit" / f"{LEVELUP}.gds"
    # the kit CDL's net names (net2..net4), as the kit LVS cross-reference has them (its M cards; ptap1 ignored)
    kports, kdevs, _ = _parse_spice(cdl.read_text(), LEVELUP)
    knets = set(kports) | {n for _, g, sd in kdevs for n in (g, *sd)}
    names = match_nets(ext, LEVELUP, cdl.read_text(), LEVELUP, ports)
    coup, total = caps(ext, LEVELUP, names)
    run_dir = work / f"lvs_{LEVELUP}"
    for f in run_dir.glob("*.lvsdb"):
        f.unlink()
    lvs = check.run_lvs(gds, cdl, LEVELUP, run_dir)   # mismatches on the ptap1 substrate tie (the kit notes' level-shifter section); nets pair
    lengths = wire_lengths(run_dir / f"{LEVELUP}.lvsdb", gds, LEVELUP, ports, knets)
    w, h = kitref.drawn_bbox(gds, LEVELUP)
    load = 4 * cin_x1
    return {"cell": LEVELUP, "kind": "reference", "area": None, "drawn_w": w, "drawn_h": h, "drawn_area": w * h,
            "load": load, "wire": lengths, "couplings": coup[:5], "net_cap": total, "kit_lvs_match": lvs.match,
            "unmatched": sorted(n for n in {x for a, b, _ in _parse_spice(ext, LEVELUP)[2] for x in (a, b)}
                                if n not in names),
            "schematic": _delays(benches.kit_levelup(), LEVELUP, load, False),
            "extracted": _delays(ext, LEVELUP, load, False),
            # the same bench into the X2 and X4 loads: the reference for our X2/X4 cells at their own load
            "extracted_at_load": {str(d): _delays(ext, LEVELUP, d * load, False) for d in (2, 4)}}


# ------------------------------------------------------------------------------------------------ targets
def penalty(r: dict) -> tuple[float, float]:
    return (r["extracted"]["tplh"] / r["schematic"]["tplh"], r["extracted"]["tphl"] / r["schematic"]["tphl"])


def worst_penalty(r: dict) -> float:
    """The report's worst extracted/schematic delay: the worse (larger) of the tPLH and tPHL penalties."""
    return max(penalty(r))


def targets(rows: dict[str, dict]) -> list[dict]:
    """Every figure with a limit of the layout-quality targets: name, cell, value, limit, met."""
    out = []
    lu = rows.get(LEVELUP)
    c1 = rows.get("cclc_x1")
    if lu and c1:
        for e in ("tplh", "tphl"):
            v, lim = c1["extracted"][e], SPEED_LIMIT * lu["extracted"][e]
            out.append({"name": f"{e} extracted <= 0.9x sg13g2_LevelUp extracted", "cell": "cclc_x1",
                        "value": v, "limit": lim, "unit": "s", "met": v <= lim})
    if c1:
        v = c1["area"] if c1["area"] is not None else c1["drawn_area"]
        out.append({"name": "area <= 66 um^2", "cell": "cclc_x1", "value": v, "limit": AREA_LIMIT, "unit": "um^2",
                    "met": v <= AREA_LIMIT})
    for n, r in rows.items():
        if r["kind"] != "converter":
            continue
        for e, p in zip(("tplh", "tphl"), penalty(r)):
            out.append({"name": f"{e} extracted/schematic <= 1.20", "cell": n, "value": p, "limit": PENALTY_LIMIT,
                        "unit": "ratio", "met": p <= PENALTY_LIMIT})
    return out


# ------------------------------------------------------------------------------------------------ report
def _ps(x: float) -> str:
    return f"{x * 1e12:.0f}"


def write(rows: dict[str, dict], tg: list[dict], md: Path, js: Path, cmd: str, secs: float, cin_x1: float) -> None:
    js.parent.mkdir(parents=True, exist_ok=True)
    js.write_text(json.dumps({"command": cmd, "seconds": secs, "convention": sim.CONVENTION,
                              "pre_layout_extracted": sim.PRE_LAYOUT_EXTRACTED, "cin_inv_hv_x1": cin_x1,
                              "cells": rows, "targets": tg,
                              "unmet": [t for t in tg if not t["met"]]}, indent=1))
    order = [LEVELUP] + [n for n in rows if n != LEVELUP]
    lu = rows.get(LEVELUP)
    L = ["# Layout quality of the level converters against sg13g2_LevelUp", "",
         f"Written by `{cmd}` in {secs:.0f} s; every figure is from that run (machine-readable: "
         f"reports/{js.name}).", "",
         f"**Extraction convention:** {sim.CONVENTION}. Extraction: Magic `extract style ngspice()`, all coupling "
         "caps (tide_step.signoff.check.magic_extract, mode sim). sg13g2_LevelUp: cut from the kit's "
         "libs.ref/sg13g2_io/gds/sg13g2_io.gds and extracted by the same recipe (tide_step.charz.kitref); a measurement "
         "reference only, never shipped.", "",
         "**Bench:** tide_step.charz.benches.bench at typ (tt, 25 C, VDDL 1.2 V, VDDH 3.3 V), A a 50 ps ramp, EN at "
         f"VDDL for iso cells, load 4 x drive x Cin(inv_hv_x1) = {4 * cin_x1 * 1e15:.1f} fF per unit drive "
         "(LevelUp at the X1 load in its own row; the 'ext / LevelUp ext' column compares each cell with LevelUp "
         "extracted on the same bench at the cell's own load" + (
             ": LevelUp extracted " + ", ".join(f"X{d} {lu['extracted_at_load'][d]['tplh'] * 1e12:.0f} / "
                                                f"{lu['extracted_at_load'][d]['tphl'] * 1e12:.0f} ps"
                                                for d in sorted(lu.get("extracted_at_load", {})))
             if lu and lu.get("extracted_at_load") else "") + "). tPLH / tPHL: A 50 % -> Y 50 %. "
         "Penalty = extracted / schematic.", "",
         "**Area:** prBoundary (189/4) of our cells; *drawn* = bounding box of Activ, GatPoly, Cont, Metal1, Via1, "
         "Metal2 (LevelUp has no prBoundary: its drawn box is the area the targets compare with).", "",
         "**Wire length:** per net, Metal1 and Metal2 shapes of the net from the kit's LVS extraction (run_lvs.py "
         ".lvsdb, nets named by its schematic cross-reference), merged; each merged polygon counts half its "
         "perimeter (a straight wire L x w counts L + w). **Caps:** C cards of the Magic extraction (wiring and "
         "overlap; device junction and gate caps are in the models), Magic's node names mapped to schematic names "
         "by matching the transistor graphs; *coupling* = a C card between two signal nets (not VDDL, VDDH, VSS), "
         "*total* = every C card on the net, supplies included.", "",
         f"**Targets:** {TARGETS_TEXT}.", "",
         "## Summary", "",
         "| cell | area um^2 | drawn um (w x h = um^2) | tPLH sch / ext ps | tPHL sch / ext ps | penalty tPLH / tPHL "
         "| worst extracted/schematic delay | ext / LevelUp ext tPLH / tPHL | largest signal coupling fF |",
         "|---|---|---|---|---|---|---|---|---|"]
    for n in order:
        r = rows[n]
        p = penalty(r)
        flag = lambda x: f"**{x:.2f}**" if (r["kind"] == "converter" and x > PENALTY_LIMIT) else f"{x:.2f}"  # noqa: E731
        ref = levelup_at(lu, n)
        rel = (f"{r['extracted']['tplh'] / ref['tplh']:.2f} / "
               f"{r['extracted']['tphl'] / ref['tphl']:.2f}") if ref else "-"
        top = r["couplings"][0] if r["couplings"] else None
        area = "-" if r["area"] is None else f"{r['area']:.2f}"
        L.append(f"| {n} | {area} | {r['drawn_w']:.2f} x "
                 f"{r['drawn_h']:.2f} = {r['drawn_area']:.1f} | {_ps(r['schematic']['tplh'])} / "
                 f"{_ps(r['extracted']['tplh'])} | {_ps(r['schematic']['tphl'])} / {_ps(r['extracted']['tphl'])} | "
                 f"{flag(p[0])} / {flag(p[1])} | {worst_penalty(r):.2f} | {rel} | "
                 f"{f'{top[0]}-{top[1]} {top[2] * 1e15:.2f}' if top else '-'} |")
    met = sum(t["met"] for t in tg)
    L += ["", f"## Targets: {met} of {len(tg)} met", "", "| target | cell | value | limit | met |", "|---|---|---|---|---|"]
    for t in tg:
        sc, fmt = {"s": (1e12, "{:.0f} ps"), "um^2": (1, "{:.1f} um^2"), "ratio": (1, "{:.2f}")}[t["unit"]]
        if t["unit"] == "ratio" and t["met"]:
            continue
        L.append(f"| {t['name']} | {t['cell']} | {fmt.format(t['value'] * sc)} | {fmt.format(t['limit'] * sc)} | "
                 f"{'yes' if t['met'] else '**no**'} |")
    ok = [t["cell"] for t in tg if t["unit"] == "ratio" and t["met"]]
    L += ["", "The 1.20x penalty rows are listed above only where missed; converters that meet it on both edges: "
          f"{', '.join(sorted(set(c for c in ok if ok.count(c) == 2))) or 'none'}.", ""]
    L += ["## Per cell", ""]
    for n in order:
        r = rows[n]
        L += [f"### {n}", ""]
        wl = sorted(r["wire"].items(), key=lambda kv: -(kv[1]["Metal1"] + kv[1]["Metal2"]))
        L.append("Wire length um (Metal1 / Metal2): " + ", ".join(
            f"{k} {v['Metal1']:.1f} / {v['Metal2']:.1f}" for k, v in wl) + ".")
        L.append("")
        L.append("Largest signal couplings fF: " + (", ".join(f"{a}-{b} {c * 1e15:.3f}" for a, b, c in r["couplings"])
                                                   or "none") + ".")
        L.append("")
        L.append("Total C-card cap per signal net fF: " + (", ".join(f"{k} {v * 1e15:.2f}" for k, v in r["net_cap"].items())
                                                          or "none") + ".")
        if r["unmatched"]:
            L += ["", "Extracted nodes not matched to a schematic net (kept by Magic's name): "
                  + ", ".join(r["unmatched"]) + "."]
        if "kit_lvs_match" in r:
            L += ["", f"Kit LVS of the cut cell against its CDL: {'match' if r['kit_lvs_match'] else 'mismatch'} "
                  "(the ptap1 substrate-tie resistor: SG13G2 kit notes, \"The kit's level shifters as measurement "
                  "references\"); the nets pair by name, which is all the wire lengths use."]
        L.append("")
    L += ["## Reproduce", "", f"- `{cmd}` (needs build/cells from `make signoff`; reuses its LVS databases when "
          "newer than the GDS); `make quality` does the same.", "- tests: `.venv/bin/pytest -q tests/test_quality.py`.", ""]
    md.write_text("\n".join(L))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.studies.quality", description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    ap.add_argument("--cells", default="", help="comma-separated subset of the converters (default: all built)")
    ap.add_argument("--report", type=Path, default=ROOT / "reports/layout_quality.md")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    names = converter_cells(a.cells_dir, a.build / "cells")
    if a.cells:
        names = [n for n in names if n in a.cells.split(",")]
    if not names:
        raise UserError(f"no converter layouts in {a.build / 'cells'}: run `make signoff` first")
    work = a.build / "quality"
    work.mkdir(parents=True, exist_ok=True)
    cin_x1 = benches.inv_hv_x1_cin()
    kitref.extracted(LEVELUP, a.build)   # cut + extract once before the threads

    def one(n):
        if n == LEVELUP:
            return measure_levelup(a.build, work, cin_x1)
        return measure_cell(n, a.cells_dir, a.build, work, cin_x1)
    with ThreadPoolExecutor(max(1, a.j)) as ex:
        res = list(ex.map(one, [LEVELUP] + names))
    rows = {r["cell"]: r for r in res}
    tg = targets(rows)
    cmd = f"python -m tide_step.studies.quality -j {a.j}" + (f" --cells {a.cells}" if a.cells else "")
    write(rows, tg, a.report, a.report.with_suffix(".json"), cmd, time.perf_counter() - t0, cin_x1)
    bad = [f"{t['cell']}: {t['name']}" for t in tg if not t["met"]]
    print(f"quality: {len(rows)} cells, {len(tg) - len(bad)}/{len(tg)} targets met; report {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
