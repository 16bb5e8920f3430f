"""views: LEF (abstract with our SITE) from the signed-off GDS; further views build on the same cell list."""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tide_step.netlist import Subckt, cell_in
from tide_step.template import Template

PIN_LAYERS = {"Metal1": ((8, 0), (8, 2), (8, 25)), "Metal2": ((10, 0), (10, 2), (10, 25))}
VIA1 = (19, 0)


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".")


def _rects(reg: db.Region) -> list[db.Box]:
    """A merged region as non-overlapping rectangles, in a stable order."""
    return sorted((p.bbox() for p in reg.merged().decompose_trapezoids_to_region().each()),
                  key=lambda b: (b.bottom, b.left, b.top, b.right))


def site_lef(t: Template) -> str:
    return (f"SITE {t.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {_um(t.site_w)} BY {_um(t.height)} ;\n"
            f"END {t.site_name}\n")


ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)


def macro_class(sub: Subckt) -> str:
    """LEF CLASS: a cell without devices and signal pins is fill (CORE SPACER) or, with tap strips
    (`*.TIDE taps=1`, the tap cell), CORE WELLTAP; everything else CORE."""
    if sub.devices or any(p not in ("VDDL", "VDDH", "VSS") for p in sub.pins):
        return "CORE"
    from tide_step.layout.synth import cell_options
    opts = cell_options(sub.path, sub) if getattr(sub, "path", None) and Path(sub.path).is_file() else {}
    return "CORE WELLTAP" if opts.get("taps", "1" if sub.name.startswith("tap") else "0") not in ("0", "") \
        else "CORE SPACER"


def macro_lef(gds: Path, sub: Subckt, t: Template, supplies: dict[str, str], cls: str | None = None) -> str:
    """One MACRO: each pin is the metal connected to its labelled pin shape, OBS is the rest (Via1 included).
    Output pins carry ANTENNADIFFAREA: the source/drain diffusion (Activ outside GatPoly) that the pin's
    Metal1 contacts."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    bnd = c.bbox_per_layer(ly.find_layer(189, 4))
    metal = {ln: db.Region(c.begin_shapes_rec(ly.find_layer(*drw))).merged() if ly.find_layer(*drw) is not None
             else db.Region() for ln, (drw, _, _) in PIN_LAYERS.items()}
    li_via = ly.find_layer(*VIA1)
    vias = db.Region(c.begin_shapes_rec(li_via)) if li_via is not None else db.Region()
    seeds: dict[str, dict[str, db.Region]] = {}
    for lname, (drw, pin, txt) in PIN_LAYERS.items():
        li_pin, li_txt = ly.find_layer(*pin), ly.find_layer(*txt)
        if li_pin is None or li_txt is None:
            continue
        shapes = db.Region(c.begin_shapes_rec(li_pin))
        for s in c.shapes(li_txt).each():
            if s.is_text():
                p = s.text.trans.disp
                hit = shapes.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                seeds.setdefault(s.text.string, {}).setdefault(lname, db.Region()).insert(hit)
    # A pin's PORT is all of its net's metal on Metal1/Metal2 (and the Via1 between them), found by growing
    # from the labelled pin shape through touching metal and Via1; only what belongs to no pin is OBS.
    pins: dict[str, dict[str, db.Region]] = {}
    for name, sd in seeds.items():
        net = {ln: metal[ln] & sd.get(ln, db.Region()) for ln in PIN_LAYERS}
        net = {ln: metal[ln].interacting(r) if not r.is_empty() else db.Region() for ln, r in net.items()}
        cut = db.Region()
        while True:
            cut2 = (vias.interacting(net["Metal1"]) + vias.interacting(net["Metal2"])).merged()
            grown = {ln: net[ln] + metal[ln].interacting(cut2) for ln in PIN_LAYERS}
            grown = {ln: r.merged() for ln, r in grown.items()}
            if all(grown[ln].area() == net[ln].area() for ln in PIN_LAYERS) and cut2.area() == cut.area():
                break
            net, cut = grown, cut2
        pins[name] = {**net, "Via1": cut}
    li_act, li_poly, li_cont = (ly.find_layer(*x) for x in (ACTIV, GATPOLY, CONT))
    diff = db.Region()
    if li_act is not None:
        diff = db.Region(c.begin_shapes_rec(li_act))
        if li_poly is not None:
            diff -= db.Region(c.begin_shapes_rec(li_poly))
    conts = db.Region(c.begin_shapes_rec(li_cont)) if li_cont is not None else db.Region()
    lines = [f"MACRO {sub.name}", f"  CLASS {cls or macro_class(sub)} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {sub.name} 0 0 ;",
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
        if d == "O" and name not in supplies:
            touched = diff.interacting(conts.interacting(pins[name]["Metal1"]))
            dfa = touched.merged().area() * ly.dbu * ly.dbu
            if dfa > 0:
                lines.append(f"    ANTENNADIFFAREA {dfa:.4f} LAYER Metal1 ;")
        lines.append("    PORT")
        for lname in (*PIN_LAYERS, "Via1"):
            rs = _rects(pins[name][lname])
            if rs:
                lines.append(f"      LAYER {lname} ;")
                lines += [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in rs]
        lines += ["    END", f"  END {name}"]
    obs_lines = []
    for lname, whole in (*metal.items(), ("Via1", vias)):
        used = db.Region()
        for name in sub.pins:
            used += pins[name][lname]
        obs = whole - used
        if not obs.is_empty():
            obs_lines.append(f"    LAYER {lname} ;")
            obs_lines += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"
                          for b in _rects(obs)]
    if obs_lines:
        lines += ["  OBS", *obs_lines, "  END"]
    lines += [f"END {sub.name}", ""]
    return "\n".join(lines)


@dataclass
class LefMacro:
    rects: dict[tuple[str, str], list[tuple[float, ...]]]   # (pin name or 'OBS', layer) -> rects in um
    use: dict[str, str]                                      # pin -> USE (SIGNAL, POWER, GROUND)


def read_lef(text: str) -> dict[str, LefMacro]:
    """The macros of a LEF written by write_lef, as their pin/OBS rectangles and pin USE."""
    out: dict[str, LefMacro] = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M):
        mac = LefMacro({}, {})
        owner = layer = None
        for ln in m.group(2).splitlines():
            w = ln.split()
            if w[:1] == ["PIN"]:
                owner = w[1]
                mac.use.setdefault(owner, "")
            elif w[:1] == ["OBS"]:
                owner = "OBS"
            elif w[:1] == ["USE"] and owner:
                mac.use[owner] = w[1]
            elif w[:1] == ["LAYER"] and owner:
                layer = w[1]
            elif w[:1] == ["RECT"]:
                mac.rects.setdefault((owner, layer), []).append(tuple(float(x) for x in w[1:5]))
        out[m.group(1)] = mac
    return out


def write_lef(cells: list[tuple[Path, Subckt]], t: Template, path: Path) -> None:
    supplies = {n: ("GROUND" if n == "VSS" else "POWER") for n in t.rails}
    body = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", site_lef(t)]
    body += [macro_lef(g, s, t, supplies) for g, s in cells]
    body.append("END LIBRARY\n")
    tmp = path.with_suffix(".tmp")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text("\n".join(body))
    tmp.replace(path)


# ----------------------------------------------------------------------------------------------------------
# `tide-step views`: LEF, Liberty per corner (own ngspice characterisation), Verilog
# ----------------------------------------------------------------------------------------------------------
def table_rows(report: Path, lower: bool = True):
    """Every row of every Markdown table of a report (figures.md_tables), as {column header: cell}, headers
    lower-cased unless `lower` is False; nothing when the file does not exist."""
    from tide_step.figures import md_tables
    for t in md_tables(Path(report).read_text(), None) if Path(report).is_file() else []:
        for row in t:
            yield {k.lower(): v for k, v in row.items()} if lower else row


def signed_off_layouts(report: Path) -> dict[str, str]:
    """cell -> the sha256 (16 hex) of the GDS the sign-off report signed off (its 'GDS sha256' column; empty when
    the report has none)."""
    return {row["cell"]: row["gds sha256"] for row in table_rows(report)
            if "cell" in row and re.fullmatch(r"[0-9a-f]{16}", row.get("gds sha256", ""))}


def signed_off(report: Path) -> dict[str, bool] | None:
    """cell -> signed off, from the sign-off report's table (signoff.row_signed_off). None if no report."""
    from tide_step.signoff import row_signed_off
    if not report.is_file():
        return None
    return {row["cell"]: row_signed_off(row) for row in table_rows(report) if "cell" in row and "lvs" in row}


def gds_area(gds: Path) -> float:
    from tide_step.errors import UserError
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise UserError(f"{gds}: not a readable GDS: {str(e).splitlines()[0]}") from None
    b = ly.top_cell().bbox_per_layer(ly.find_layer(189, 4))
    return b.width() * b.height() * ly.dbu * ly.dbu


def find_source(name: str, netlists: list[Path], _cache: dict = {}):  # noqa: B006 (parse each file once)
    """(path, Subckt) of the source CDL that defines `name` (it carries the *.TIDE lines)."""
    from tide_step.netlist import parse_cdl
    for p in netlists:
        key = (str(p), p.stat().st_mtime_ns)
        if key not in _cache:
            _cache[key] = parse_cdl(p)
        if name in _cache[key]:
            return p, _cache[key][name]
    return None, None


def load_specs(cells_dir: Path, netlists: list[Path], report: Path | None, log=print, template: Template | None = None):
    """Signed-off cells with a GDS in cells_dir: [(gds, build Subckt, CellSpec)]. With `template`, every
    cell's layout is compared with it (abut.check_gds) and a cell that differs is refused."""
    from tide_step.errors import UserError
    from tide_step.layout import synth
    from tide_step.signoff import abut
    from tide_step.views import liberty
    from tide_step.signoff.run import gds_sha
    ok = signed_off(report) if report else None
    if report and ok is None:
        log(f"views: warning: no sign-off report {report}; taking every GDS in {cells_dir}")
    hashes = signed_off_layouts(report) if report else {}
    out, newer = [], []
    for gds in sorted(Path(cells_dir).glob("*.gds")):
        name = gds.stem
        if ok is not None and not ok.get(name, False):
            log(f"views: skipping {name}: {'not signed off' if name in ok else 'not in'} {report}")
            continue
        if name in hashes and gds_sha(gds) != hashes[name]:
            # a layout written after the sign-off (another synthesis, another process) is not what was signed off
            raise UserError(f"{gds}: not the layout {report} signed off (GDS sha256 {gds_sha(gds)}, signed off "
                            f"{hashes[name]}): run the sign-off again")
        if report and report.is_file() and gds.stat().st_mtime > report.stat().st_mtime:
            newer.append(name)
        cdl = gds.with_suffix(".cdl")
        sub = cell_in(cdl, name, "views", "no layout netlist (synth writes it beside the GDS) for")
        src, ssub = find_source(name, netlists)
        opts = synth.cell_options(src, ssub) if src else {}
        if ssub is not None and ssub.pins != sub.pins:
            raise UserError(f"{src}: cell {name} has pins {ssub.pins}, {cdl} has {sub.pins}: re-run synth/sign-off")
        by_name = lambda devs: sorted(devs, key=lambda d: d.name)  # noqa: E731 (Device == ignores line numbers)
        if ssub is not None and by_name(ssub.devices) != by_name(sub.devices):
            log(f"views: skipping {name}: {src} has changed since the layout was built ({cdl} differs): "
                "re-run synth and sign-off")
            continue
        if src is None:
            log(f"views: warning: {name}: no source netlist with *.TIDE lines; using {cdl}")
        if template is not None:
            diffs = abut.check_gds(gds, template, synth.wants_taps(opts))
            if diffs:
                raise UserError(f"{diffs[0]}" + (f" (and {len(diffs) - 1} more differences)" if len(diffs) > 1 else ""))
        out.append((gds, sub, liberty.cell_spec(ssub or sub, opts, gds_area(gds))))
    if newer:
        log(f"views: warning: {len(newer)} GDS newer than {report} (signed off after the last synth?): "
            + ", ".join(newer))
    if not out:
        raise UserError(f"no signed-off cells with a GDS in {cells_dir}")
    return out


def mc_lowest_vddl(report: Path, corner: str = "typ") -> dict[str, float]:
    """cell -> lowest VDDL at which the Monte Carlo (reports/mc_study.md, extracted rows of the corner's table)
    still converts at its yield target; the one source of the converters' input_voltage_range."""
    out: dict[str, float] = {}
    if not Path(report).is_file():
        return out
    section = None
    for ln in Path(report).read_text().splitlines():
        if ln.startswith("## "):
            section = ln[3:].strip()
            continue
        if section != corner or not ln.startswith("|"):
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) > 3 and cells[1] == "extracted":
            m = re.match(r"([0-9.]+) V", cells[3])
            if m:
                out[cells[0]] = float(m.group(1))
    return out


def sizing_confirmed_vddl(report: Path, corner: str = "typ") -> dict[str, float]:
    """cell -> the target VDDL of the corner at which the sizing pass (reports/sizing.md) confirmed its yield on the
    cell it wrote (rows with 'met' yes and the cell written): the measured low end of a *_lv_x1 cell."""
    out: dict[str, float] = {}
    for row in table_rows(report, lower=False):
        m = re.match(r"([0-9.]+) V$", row.get(f"target VDDL {corner}", ""))
        if m and row.get("met") == "yes" and re.fullmatch(r"\w+", row.get("variant", "")):
            out[row["variant"]] = float(m.group(1))
    return out


def input_ranges(mc: dict[str, dict[str, float]], corner: str, corners: dict[str, tuple] | None = None,
                 sized: dict[str, dict[str, float]] | None = None) -> dict[str, tuple]:
    """Level shifter -> (low, high, why) of its input_voltage_range: the low end is the Monte Carlo's lowest VDDL
    of the corner (slow: the slow study; typ, fast and the VDDL sweep: the typ study); for a cell the study does not
    run, the VDDL at which the sizing pass confirmed its yield on it (`sized`, the same corners); the high end the
    highest VDDL of the characterised corners (the fast corner's; `corners` as liberty.supply_ranges). A level
    shifter measured by neither gets the characterised corners (liberty.cell_text says so)."""
    from tide_step.views import liberty
    src = "slow" if corner == "slow" else "typ"
    hi = liberty.supply_ranges(corners)["VDDL"][1]
    out = {cell: (v, hi, f"low end = VDDL at which the {src} sizing confirmation (reports/sizing.md, extracted, "
                         f"99 % of 200 mismatch samples) converts; high end = the fast corner's VDDL")
           for cell, v in (sized or {}).get(src, {}).items()}
    out.update({cell: (v, hi, f"low end = lowest VDDL at which the {src} Monte Carlo (reports/mc_study.md, extracted, "
                              f"99 % of 200 mismatch samples) converts; high end = the fast corner's VDDL")
                for cell, v in mc.get(src, {}).items()})
    return out


def sweep_cells(items, report: Path) -> dict[str, list]:
    """VDDL-sweep corner -> the level-up converters (items) that the typ Monte Carlo shows converting there."""
    from tide_step.charz import sim
    low = mc_lowest_vddl(report, "typ")
    out = {}
    for name, (_, _, vl, _) in sim.SWEEP_CORNERS.items():
        out[name] = [it for it in items if it[2].level_shifter == "LH" and it[2].name in low
                     and low[it[2].name] <= vl + 1e-9]
    return out


CACHE_VERSION = 6   # bump when the benches or the measurements change


def source_fingerprint(spice: str) -> str:
    """What a cell's Liberty numbers depend on besides the corner: the extracted netlist as simulated (sim.extract,
    capacitors in canonical order) and the characterisation's version (CACHE_VERSION); sha256, 16 hex."""
    import hashlib
    return f"v{CACHE_VERSION}-" + hashlib.sha256(_canonical(spice).encode()).hexdigest()[:16]


def _canonical(spice: str) -> str:
    """Magic writes the coupling capacitors in a different order (and numbering) on each run: the key uses
    them as a sorted list of (nodes, value), the rest of the netlist as it is."""
    caps, rest = [], []
    for ln in spice.splitlines():
        w = ln.split()
        if len(w) == 4 and w[0][:1] in "Cc":
            caps.append(" ".join(sorted(w[1:3]) + [w[3]]))
        else:
            rest.append(ln)
    return "\n".join(rest + sorted(caps))


def _cache_key(spice: str, task) -> str:
    """Everything a result depends on: the extracted netlist, corner, arc, indices, pin supplies."""
    import hashlib
    corner, spec, a, sl, ld = task
    from tide_step.charz.sim import corner as corner_of
    what = [CACHE_VERSION, _canonical(spice), corner_of(corner), spec.name, spec.pin_supply, spec.supplies_used, spec.inputs,
            spec.outputs, spec.drive, a and [a.pin, a.out, a.sense, a.side], sl, ld]
    return hashlib.sha256(json.dumps(what, sort_keys=True, default=str).encode()).hexdigest()[:24]


def _to_json(r):
    from dataclasses import asdict
    if isinstance(r, dict):   # static: leakage per state and supply, input capacitances
        return {"leak": [[st, x] for st, x in r["leak"]], "cin": r["cin"]}
    d = asdict(r)
    d.pop("arc")
    return d


def _from_json(d, arc):
    from tide_step.views.liberty import ArcData
    if "leak" in d:
        return {"leak": [(st, x) for st, x in d["leak"]], "cin": {p: tuple(c) for p, c in d["cin"].items()}}
    return ArcData(arc, d["slews"], d["loads"], d["tables"], d["energy"], d["cin"],
                   {int(k): v for k, v in d.get("reruns", {}).items()})


def characterise(items, corners: list[str], work: Path, jobs: int = 4, table: int | None = None,
                 indices: dict[str, tuple[list[float], list[float]]] | None = None, progress: bool = True):
    """{corner: [CellChar]}: Magic extraction once per cell, then one ngspice session per (cell, corner, arc)
    and per (cell, corner) for leakage, run `jobs` at a time."""
    import sys
    import time
    from concurrent.futures import ThreadPoolExecutor, as_completed

    import subprocess

    from tide_step.charz import sim
    from tide_step.charz import tables as charz
    from tide_step.errors import UserError
    from tide_step.views import liberty
    t0 = time.monotonic()
    def extract(item):
        gds, _, spec = item
        return spec.name, sim.extract(gds, spec.name, work / spec.name)
    with ThreadPoolExecutor(max(1, jobs)) as ex:     # one Magic process per cell, `jobs` at a time
        spice = dict(ex.map(extract, [i for i in items if i[2].kind in ("logic", "tie")]))
    tasks = []
    for corner in corners:
        for _, _, spec in items:
            if spec.name not in spice:
                continue
            sl, ld = (indices or {}).get(spec.name) or charz.default_indices(spec, table or charz.table_points(corner))
            for a in liberty.arcs(spec):
                tasks.append((corner, spec, a, sl, ld))
            tasks.append((corner, spec, None, None, None))
    results: dict = {}

    cache = work / "cache"
    cache.mkdir(parents=True, exist_ok=True)

    def run(t):
        corner, spec, a, sl, ld = t
        t1 = time.monotonic()
        f = cache / f"{_cache_key(spice[spec.name], t)}.json"
        if f.is_file():
            return t, _from_json(json.loads(f.read_text()), a), 0.0
        if a is None:
            r = charz.static(spec, spice[spec.name], corner)
        else:
            r = charz.characterise_arc(spec, spice[spec.name], corner, a, sl, ld)
        tmp = f.with_suffix(".tmp")
        tmp.write_text(json.dumps(_to_json(r)))
        tmp.replace(f)
        return t, r, time.monotonic() - t1

    tty = progress and sys.stderr.isatty()
    done = cached = 0
    secs: dict = {}
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = {ex.submit(run, t): t for t in tasks}
        failed = []
        for f in as_completed(futs):
            try:
                t, r, s = f.result()
            except (RuntimeError, subprocess.TimeoutExpired) as e:
                # the other runs go on (their results are cached); every failure is reported at the end
                c, sp, a = futs[f][:3]
                failed.append(f"characterisation of {sp.name} {c} {a.pin + '->' + a.out if a else 'leakage'} "
                              f"failed: {e}")
                continue
            corner, spec, a = t[:3]
            results[(corner, spec.name, a.pin + ">" + a.out if a else "leak")] = r
            secs[(corner, spec.name)] = secs.get((corner, spec.name), 0.0) + s
            cached += s == 0.0
            done += 1
            if tty:
                what = f"{spec.name} {corner} {a.pin + '->' + a.out if a else 'leakage'}"
                sys.stderr.write(f"\rviews: {done}/{len(tasks)} ngspice runs, {time.monotonic() - t0:5.1f} s  "
                                 f"{what:<40}")
                sys.stderr.flush()
    if tty:
        sys.stderr.write("\n")
    if failed:
        raise UserError(failed[0] + (f" (and {len(failed) - 1} more: " + "; ".join(failed[1:]) + ")"
                                     if len(failed) > 1 else ""))
    out = {}
    for corner in corners:
        chars = []
        for _, _, spec in items:
            if spec.name in spice:
                ads = [results[(corner, spec.name, a.pin + ">" + a.out)] for a in liberty.arcs(spec)]
                st = results[(corner, spec.name, "leak")]
                chars.append(liberty.CellChar(spec, corner, ads, st["leak"], st["cin"],
                                              secs.get((corner, spec.name), 0.0), source_fingerprint(spice[spec.name])))
            else:
                chars.append(liberty.CellChar(spec, corner, [], []))
        out[corner] = chars
    return out, time.monotonic() - t0, (cached, len(tasks))


def main_views(corners: list[str], cells_dir: Path, out: Path, jobs: int, template_path: Path,
               netlists: list[Path], report: Path | None, work: Path, table: int | None = None,
               datasheets: Path | None = None, study: Path | None = None,
               rules_path: Path = Path("rules/sg13g2.yaml"), mc_report: Path = Path("reports/mc_study.md"),
               sizing_report: Path = Path("reports/sizing.md")) -> int:
    """All views or none: the template is checked against the rule table and every cell's layout against the
    template first; LEF, Liberty and Verilog are written into a scratch folder inside `out` and renamed into
    place only when all of them are done, so a failed run leaves the previous views (or nothing), never a
    LEF without its Liberty."""
    import os
    import shutil
    import tempfile
    import time

    from tide_step import rules
    from tide_step import template as tmpl_mod
    from tide_step.charz import sim
    from tide_step.charz import tables as charz
    from tide_step.errors import UserError
    from tide_step.layout.synth import output_dir
    from tide_step.views import liberty, verilog
    bad = [c for c in corners if c not in sim.CORNERS]
    if bad or not corners:
        raise UserError(f"unknown corner(s) {', '.join(bad) or '(none given)'}; known: {', '.join(sim.CORNERS)}")
    if table is not None and table < 2:
        raise UserError("--table needs at least 2 points per axis")
    if jobs < 1:
        raise UserError("--jobs must be at least 1")
    t = tmpl_mod.load(template_path)
    tmpl_mod.check(t, rules.load(rules_path))
    if report is not None and str(report).lower() == "none":   # --signoff none: take every GDS
        report = None
    if report is not None and not report.is_file():
        raise UserError(f"{report}: no sign-off report (run `make signoff`, or pass --signoff none to take "
                        "every GDS unchecked)")
    if not Path(cells_dir).is_dir():
        raise UserError(f"{cells_dir}: no such folder of cells (--cells)")
    items = load_specs(cells_dir, netlists, report, template=t)
    out = output_dir(out)
    stage = Path(tempfile.mkdtemp(prefix=".views_", dir=out))
    try:
        lef = stage / "tide_step.lef"
        write_lef([(g, s) for g, s, _ in items], t, lef)
        print(f"views: {lef.name} ({len(items)} macros, {lef.stat().st_size / 1024:.0f} KB)")
        chars, secs, (cached, n_runs) = characterise(items, corners, work, jobs, table)
        mc = {c: mc_lowest_vddl(mc_report, c) for c in ("typ", "slow")}
        sized = {c: sizing_confirmed_vddl(sizing_report, c) for c in ("typ", "slow")}
        for corner, cs in chars.items():
            p = stage / f"tide_step_{corner}.lib"
            verilog.write(p, liberty.library_text(cs, corner, vin=input_ranges(mc, corner, sized=sized)))
            n_arcs = sum(len(c.arcs) for c in cs)
            n = table or charz.table_points(corner)
            print(f"views: {p.name} ({len(cs)} cells, {n_arcs} arcs, {n}x{n} tables, "
                  f"{p.stat().st_size / 1024:.0f} KB)")
        if "typ" in corners:   # the level-up converters across VDDL at typ, where the Monte Carlo converts
            for corner, its in sweep_cells(items, mc_report).items():
                if not its:
                    continue
                sc, s2, (c2, n2) = characterise(its, [corner], work, jobs, table)
                secs, cached, n_runs = secs + s2, cached + c2, n_runs + n2
                p = stage / f"tide_step_{corner}.lib"
                note = (f"VDDL sweep: only the level-up converters that the typ Monte Carlo (reports/mc_study.md) "
                        f"shows converting at VDDL {sim.corner(corner)[2]} V.")
                verilog.write(p, liberty.library_text(sc[corner], corner, vin=input_ranges(mc, "typ", sized=sized), note=note))
                print(f"views: {p.name} ({len(its)} cells)")
        typ = stage / "tide_step_typ.lib"
        src = typ if typ.is_file() else (out / "tide_step_typ.lib" if (out / "tide_step_typ.lib").is_file()
                                         else stage / f"tide_step_{corners[0]}.lib")
        v = stage / "tide_step.v"
        verilog.write(v, verilog.library_text([s for _, _, s in items], liberty.mid_delays(src), src.name))
        for f in sorted(stage.iterdir()):
            os.replace(f, out / f.name)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    print(f"views: written to {out}; Verilog delays from {src.name}; characterisation {secs:.1f} s with -j {jobs} "
          f"({n_runs - cached} ngspice sessions, {cached} results reused from {work / 'cache'})")
    if datasheets is not None:
        from tide_step.views import datasheet
        study = study if study and study.is_file() else Path("build/mc/study.json")
        pages = datasheet.write_all([s.name for _, _, s in items], out, corners, cells_dir, study, datasheets)
        print(f"views: {len(pages) - 1} datasheets + summary in {datasheets}"
              + ("" if study.is_file() else " (no Monte Carlo study found: Monte Carlo panels left empty)"))
    return 0
