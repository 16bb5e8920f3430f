"""Sign-off of synthesized cells with the kit's own decks: one DRC run over all cells placed apart,
LVS per cell (in parallel), and the abutment rows; every cell's diffusion, poly and first metal XORed with
the kit's own cells (xor.py); writes reports/signoff.md."""
from __future__ import annotations

import argparse
import itertools
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tide_step.charz import sim
from tide_step.layout import synth
from tide_step.netlist import parse_cdl
from tide_step.signoff import abut, check, truth, xor


@dataclass
class CellSignoff:
    name: str
    sites: int
    area: float
    synth_s: float
    drc_markers: int = -1
    drc_rules: str = ""
    lvs: bool = False
    truth: str = "n/a"   # truth table on the Magic-extracted netlist at typ
    template: list[str] = field(default_factory=list)   # differences from the row template (abut.py)
    synth_error: str = ""   # why the cell could not be synthesised (it then has no layout to sign off)
    kit_xor: xor.Verdict | None = None   # Activ/GatPoly/Metal1 against every kit cell (equal = a failure)
    gds_sha: str = ""    # what was signed off: `tide-step views` refuses a GDS whose hash is not this one


def gds_sha(gds: Path) -> str:
    """sha256 (16 hex) of a GDS file's bytes (synth writes no time stamps: one layout, one hash)."""
    import hashlib
    return hashlib.sha256(Path(gds).read_bytes()).hexdigest()[:16]


def _load(gds: Path) -> db.Layout:
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def gallery(cells: list[Path], out: Path, top: str, pitch: int = 8000) -> dict[str, db.Box]:
    """All cells in one GDS, placed apart (8 um gap); returns each cell's placed bounding box."""
    ly = db.Layout()
    ly.dbu = 0.001
    topc = ly.create_cell(top)
    boxes = {}
    x = 0
    for gds in cells:
        src = _load(gds)
        c = ly.create_cell(gds.stem)
        c.copy_tree(src.top_cell())
        topc.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        bb = c.bbox()
        boxes[gds.stem] = db.Box(x + bb.left, bb.bottom, x + bb.right, bb.top)
        x += bb.width() + pitch
    ly.write(str(out))
    return boxes


def markers_by_cell(lyrdb: Path, boxes: dict[str, db.Box]) -> dict[str, dict[str, int]]:
    """Marker counts per gallery cell and rule. The kit's deck runs hierarchically: a marker found inside one
    placed cell is reported in that cell, in its own coordinates, and counts for it by name; a marker reported
    in the top cell counts for the cell whose placed box it meets ('?' when none)."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(lyrdb))
    out: dict[str, dict[str, int]] = {n: {} for n in boxes}
    for item in r.each_item():
        rule = r.category_by_id(item.category_id()).name()
        where = r.cell_by_id(item.cell_id()).name()
        if where in boxes:
            out[where][rule] = out[where].get(rule, 0) + 1
            continue
        bb = None
        for v in item.each_value():
            g = v.box() if v.is_box() else (v.polygon().bbox() if v.is_polygon() else
                                             (v.edge_pair().bbox() if v.is_edge_pair() else
                                              (v.edge().bbox() if v.is_edge() else None)))
            if g is not None:
                bb = g if bb is None else bb + g
        owner = "?"
        if bb is not None:
            dbb = db.Box(int(bb.left * 1000), int(bb.bottom * 1000), int(bb.right * 1000), int(bb.top * 1000))
            for n, b in boxes.items():
                if b.enlarged(1000, 1000).overlaps(dbb) or b.enlarged(1000, 1000).contains(dbb.center()):
                    owner = n
                    break
        out.setdefault(owner, {})
        out[owner][rule] = out[owner].get(rule, 0) + 1
    return out


def abutment_pairs(names: list[str], template_cells: set[str]) -> list[tuple[str, str]]:
    """Every template cell beside every template cell; every other cell beside every template cell (both
    sides) and beside itself."""
    pairs = []
    for a in names:
        for b in names:
            if a in template_cells or b in template_cells or a == b:
                pairs.append((a, b))
    return pairs


def abutment_rows(cells: list[Path], out: Path, top: str, height: int, shift: dict[str, int] | None = None,
                  template_cells: set[str] | None = None, chunk: tuple[int, int] = (0, 1)) -> None:
    """Row 1: the abutment pairs side by side, first in R0, then again in MY (mirrored about the cell's y axis);
    above it the same row flipped (MX) about the shared top edge and shifted along, so that different cells
    meet; below, a third row flipped about y = 0. shift: per-cell y displacement of one cell (planted faults)."""
    ly = db.Layout()
    ly.dbu = 0.001
    topc = ly.create_cell(top)
    idx, width = {}, {}
    for gds in cells:
        src = _load(gds)
        c = ly.create_cell(gds.stem)
        c.copy_tree(src.top_cell())
        idx[gds.stem] = c.cell_index()
        width[gds.stem] = _boundary_w(src)
    names = sorted(idx)
    pairs = abutment_pairs(names, set(names) if template_cells is None else template_cells)
    pairs = pairs[chunk[0]::chunk[1]]  # chunk (i, k): every k-th pair from i, for parallel DRC runs
    seq = [(n, False) for p in pairs for n in p] + [(n, True) for p in pairs for n in p]

    def row(y: int, mirror_x: bool, start: int):
        x = 0
        order = seq[start:] + seq[:start]
        for n, my in order:
            w = width[n]
            dy = (shift or {}).get(n, 0)
            if mirror_x:
                t = db.Trans(2 if my else 0, not my, x + (w if my else 0), y - dy)  # MX, or MX+MY = R180
            else:
                t = db.Trans(2 if my else 0, my, x + (w if my else 0), y + dy)  # R0, or MY
            topc.insert(db.CellInstArray(idx[n], t))
            x += w
    row(0, False, 0)
    row(2 * height, True, 7)       # flipped about y = height: shares the top edge (VDDL side)
    row(0, True, 13)               # flipped about y = 0: shares the bottom edge (VDDH side)
    ly.write(str(out))


def abutment_drc(gds: list[Path], work: Path, height: int, template_cells: set[str], jobs: int) -> check.DrcResult:
    """The abutment rows cut into `jobs` pieces, each checked by the kit's DRC in parallel; markers summed."""
    def one(i: int) -> check.DrcResult:
        f = work / f"abut_{i}.gds"
        abutment_rows(gds, f, f"tide_abut_{i}", height, template_cells=template_cells, chunk=(i, jobs))
        return check.run_drc(f, f"tide_abut_{i}", work / f"drc_abut_{i}")
    with ThreadPoolExecutor(jobs) as ex:
        parts = list(ex.map(one, range(jobs)))
    total: dict[str, int] = {}
    for p in parts:
        for k, v in p.markers.items():
            total[k] = total.get(k, 0) + v
    return check.DrcResult(total, sum(p.seconds for p in parts), work, parts[0].lyrdb)


def _is_converter(sub) -> bool:
    from tide_step.netlist import MODELS
    return len({MODELS[d.model][0] for d in sub.devices}) > 1 or sub.name.split("_")[0] in CONVERTER_FAMILIES


CONVERTER_FAMILIES = {"cclc", "tgblc", "tgblcg", "spblc", "cmlc"}


def _boundary_w(ly: db.Layout) -> int:
    c = ly.top_cell()
    li = ly.find_layer(189, 4)
    return c.bbox_per_layer(li).width()


def main(argv: list[str] | None = None) -> int:
    from tide_step.cli import _Parser, positive_int
    ap = _Parser(prog="tide-step signoff", description=__doc__)
    ap.add_argument("--rules", type=Path, required=True)
    ap.add_argument("--template", type=Path, required=True)
    ap.add_argument("--cells", type=Path, nargs="+", default=sorted(Path("cells").glob("*.cir")))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--report", type=Path, default=Path("reports/signoff.md"))
    ap.add_argument("-j", type=positive_int, default=4)
    a = ap.parse_args(argv)
    r, t, geo = synth.load_context(a.rules, a.template)
    out = a.build / "cells"
    res: dict[str, CellSignoff] = {}
    gds = []
    t0 = time.perf_counter()
    synthesised, failed = synth.synth_each(a.cells, r, t, geo, out, png=True, jobs=a.j)
    synth_wall = time.perf_counter() - t0
    for c in synthesised:
        res[c.name] = CellSignoff(c.name, c.sites, c.width * t.height / 1e6, c.seconds, gds_sha=gds_sha(c.gds))
        gds.append(c.gds)
    for n, why in failed.items():
        print(f"signoff: {n}: not synthesised: {why}", file=sys.stderr)
    srcs = {s.name: s for s in synth.collect(a.cells)}
    for n, c in res.items():   # every rail, tap strip, VDDL track, NWell/pSD/ThickGateOx edge against the template
        c.template = abut.check_gds(out / f"{n}.gds", t, synth.wants_taps(synth.cell_options(srcs[n].path, srcs[n])))
    t0 = time.perf_counter()
    for n, v in xor.check(gds).items():   # no cell may equal a kit cell (diffusion, poly, first metal)
        res[n].kit_xor = v
    xor_s = time.perf_counter() - t0
    sd = a.build / "signoff"
    sd.mkdir(parents=True, exist_ok=True)
    boxes = gallery(gds, sd / "gallery.gds", "tide_gallery")
    t0 = time.perf_counter()
    drc = check.run_drc(sd / "gallery.gds", "tide_gallery", sd / "drc_gallery", mp=a.j)
    drc_s = time.perf_counter() - t0
    per = markers_by_cell(drc.lyrdb, boxes)
    for n, c in res.items():
        c.drc_markers = sum(per.get(n, {}).values())
        c.drc_rules = ", ".join(f"{k}:{v}" for k, v in sorted(per.get(n, {}).items()))
    def lvs(n):
        return n, check.run_lvs(out / f"{n}.gds", out / f"{n}.cdl", n, sd / f"lvs_{n}",
                                ignore_top_ports_mismatch=not parse_cdl(out / f"{n}.cdl")[n].devices).match
    with ThreadPoolExecutor(a.j) as ex:
        for n, ok in ex.map(lvs, sorted(res)):
            res[n].lvs = ok

    def func(n):
        sub = parse_cdl(out / f"{n}.cdl")[n]
        src = parse_cdl(next(p for p in a.cells if n in parse_cdl(p)))[n]  # the CDL with its *.TIDE lines
        if not sub.devices or "function" not in synth.cell_options(src.path, src):
            return n, "n/a"
        text = sim.extract(out / f"{n}.gds", n, sd / f"extract_{n}")
        bad = truth.failures(truth.check(text, src))
        return n, "pass" if not bad else "FAIL: " + bad[0]
    with ThreadPoolExecutor(a.j) as ex:
        for n, verdict in ex.map(func, sorted(res)):
            res[n].truth = verdict
    tmpl_cells = {g.stem for g in gds if not _is_converter(parse_cdl(out / f"{g.stem}.cdl")[g.stem])}
    t1 = time.perf_counter()
    ab = abutment_drc(gds, sd, t.height, tmpl_cells, a.j)
    ab_s = time.perf_counter() - t1
    cmp_rows = compare_with_kit_inverter(out / "inv_lv_x1.gds", Path("cells/inv_lv_x1.cir"), sd / "cmp")
    for n, why in failed.items():
        res[n] = CellSignoff(n, 0, 0.0, 0.0, synth_error=why)
    write_report(a.report, res, drc, drc_s, ab, ab_s, t, cmp_rows, synth_wall, a.j, xor_s)
    bad = [n for n, c in res.items() if c.drc_markers or not c.lvs or c.truth.startswith("FAIL") or c.template
           or (c.kit_xor and c.kit_xor.equal)] \
        + (["abutment"] if not ab.clean else [])
    for c in res.values():
        for d in c.template:
            print(f"signoff: template: {d}", file=sys.stderr)
    print(f"signoff: {len(res)} cells, DRC markers {drc.total}, LVS fails "
          f"{sum(not c.lvs for c in res.values())}, template differences {sum(len(c.template) for c in res.values())}, "
          f"abutment markers {ab.total}, equal to a kit cell "
          f"{sum(bool(c.kit_xor and c.kit_xor.equal) for c in res.values())}; report {a.report}")
    return 1 if bad else 0


KIT_STD = check.kit_root() / "libs.ref/sg13g2_stdcell"


def compare_with_kit_inverter(our_gds: Path, our_cdl: Path, work: Path) -> list[tuple]:
    """inv_lv_x1 against sg13g2_inv_1 at typ: area, effective input cap, delay into 4x its own input cap;
    schematic level and after Magic extraction (both layouts extracted the same way)."""
    ours_sch = sim.spice_subckt(parse_cdl(our_cdl)["inv_lv_x1"])
    kit_sch = sim.subckt_text(KIT_STD / "spice/sg13g2_stdcell.spice", "sg13g2_inv_1")
    kit_gds = work / "sg13g2_inv_1.gds"
    work.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    src.read(str(KIT_STD / "gds/sg13g2_stdcell.gds"))
    src.cell("sg13g2_inv_1").write(str(kit_gds))  # a scratch copy outside the repo, for extraction only
    nets = {"A": "a", "Y": "y", "VDD": "vdd", "VDDL": "vdd", "VDDH": "vdd", "VSS": "0"}
    rows = []
    for level in ("schematic", "extracted"):
        for cell, gds, sch in (("inv_lv_x1", our_gds, ours_sch), ("sg13g2_inv_1", kit_gds, kit_sch)):
            text = sch if level == "schematic" else sim.extract(gds, cell, work / cell)
            inst = sim.instance(text, cell, nets)
            cin = sim.inverter_bench(text, inst, 1.2, "typ", None)["cin"]
            m = sim.inverter_bench(text, inst, 1.2, "typ", 4 * cin)
            ly = db.Layout()
            ly.read(str(gds))
            bb = ly.top_cell().bbox_per_layer(ly.find_layer(189, 4))
            rows.append((level, cell, bb.width() * bb.height() / 1e6, cin * 1e15, m["tpd_rise"] * 1e12,
                         m["tpd_fall"] * 1e12))
    return rows


def kit_xor_line(res: dict[str, CellSignoff], secs: float | None = None) -> str:
    """The report's verdict on copies of kit cells: 'no cell equal to a kit cell (N kit cells compared)', or
    the cells that are."""
    vs = [c.kit_xor for c in res.values() if c.kit_xor is not None]
    if not vs:
        return "Kit cells: no cell compared."
    n_kit = vs[0].compared
    eq = [v for v in vs if v.equal]
    how = (f"Activ, GatPoly and Metal1 of each of the {len(vs)} cells XORed with every cell of the kit's "
           f"standard-cell library and the level shifters and logic cells of its IO library, flattened, under all "
           f"8 orientations (tide_step/signoff/xor.py{f'; {secs:.1f} s' if secs is not None else ''})")
    if eq:
        return (f"Kit cells: FAIL: {len(eq)} cell(s) equal to a kit cell ({n_kit} kit cells compared): "
                + "; ".join(f"{v.cell} = {', '.join(f'{k} ({o})' for k, o in v.equal)}" for v in eq) + f". {how}.")
    return f"Kit cells: no cell equal to a kit cell ({n_kit} kit cells compared). {how}."


def write_report(path: Path, res, drc, drc_s, ab, ab_s, t, cmp_rows=(), synth_wall=None, jobs=1,
                 xor_s=None) -> None:
    lines = ["# Sign-off of every cell", "",
             "Written by `make signoff` (`python -m tide_step.signoff --rules rules/sg13g2.yaml "
             "--template tmpl/two_rail.yaml`). DRC: the kit's run_drc.py, extra rules on, --no_density, all cells "
             f"in one GDS ({drc_s:.1f} s). LVS: the kit's run_lvs.py per cell. Row height {t.height / 1000:.2f} um, "
             f"site {t.site_w / 1000:.2f} um. Truth tables and the inverter comparison: {sim.CONVENTION}.", "",
             "Template: every rail, tap strip, the VDDL Metal2 track and the NWell, pSD and ThickGateOx bands of the "
             "cell compared with the template geometrically (tide_step/signoff/abut.py: prBoundary, full-width coverage, "
             "exact match at the cell edges and outside the row).", "",
             kit_xor_line(res, xor_s), "",
             "| cell | sites | area um^2 | DRC markers | LVS | template | truth table (extracted, typ) | "
             "kit XOR | GDS sha256 | synth s |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for n in sorted(res):
        c = res[n]
        if c.synth_error:
            lines.append(f"| {n} | - | - | not synthesised | - | - | - | - | - | - |")
            continue
        tm = "ok" if not c.template else f"FAIL: {len(c.template)} differences ({c.template[0].split(': ', 1)[1]})"
        kx = "-" if c.kit_xor is None else c.kit_xor.text
        lines.append(f"| {n} | {c.sites} | {c.area:.2f} | {c.drc_markers}{' (' + c.drc_rules + ')' if c.drc_rules else ''} "
                     f"| {'match' if c.lvs else 'MISMATCH'} | {tm} | {c.truth} | {kx} | {c.gds_sha or '-'} "
                     f"| {c.synth_s:.3f} |")
    fails = [c for c in res.values() if c.synth_error]
    if fails:
        lines += ["", "Not synthesised (the cell has no layout, so no gate can pass): "
                  + "; ".join(f"{c.name}: {c.synth_error}" for c in fails)]
    syn = sum(c.synth_s for c in res.values())
    lines += ["", f"Abutment rows (every template cell beside every template cell, every converter beside every "
              f"template cell on both sides and beside itself; R0 and MY; the row flipped above and below): {ab.total} DRC markers{' ' + str(ab.markers) if ab.markers else ''} ({ab_s:.1f} s).", "",
              f"Synth of all {len(res)} cells: {synth_wall if synth_wall is not None else syn:.1f} s wall time in "
              f"{jobs} processes ({syn:.1f} s summed over the cells) against {drc_s:.1f} s for one kit DRC run over "
              f"them with {jobs} threads (ratio {drc_s / max(synth_wall or syn, 1e-9):.1f}x, measured in this run).", ""]
    if cmp_rows:
        lines += ["## inv_lv_x1 against the kit's sg13g2_inv_1 (typ: tt, 25 C, 1.2 V)", "",
                  "Same W/L (0.74/1.12 um over 0.13 um). Input: 50 ps ramp; input cap = charge drawn on the rising "
                  "edge / VDD (no load); delay = 50 % to 50 % into 4x the cell's own input cap. Extracted: Magic "
                  "`extract style ngspice()` with all coupling caps, both layouts alike. Our cell carries the whole "
                  "two-rail row (11.34 um high) and its own taps.", "",
                  "| level | cell | area um^2 | Cin fF | tpd A rise->Y fall ps | tpd A fall->Y rise ps |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {lv} | {c} | {a:.2f} | {ci:.3f} | {tr:.1f} | {tf:.1f} |" for lv, c, a, ci, tr, tf in cmp_rows]
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(path)


if __name__ == "__main__":
    from tide_step.cli import guard
    sys.exit(guard(main))
