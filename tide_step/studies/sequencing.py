"""The power-sequencing study: every converter (and the kit's sg13g2_LevelUp / sg13g2_LevelDown as references) on
the benches of tide_step.charz.seq, extracted, at every corner -> reports/power_sequencing.{md,json} and one PNG of
the worst case per family (reports/power_sequencing_<family>.png).

    python -m tide_step.studies.sequencing -j 8 [--cells cclc_x1,dnlc_x1] [--corners typ,slow,fast]

Needs build/cells/<cell>.gds (the sign-off's layouts). Extracted netlists simulate with pre_layout=0 (sim.CONVENTION).
Figures per cell and corner (definitions in tide_step.charz.seq):
  i_half      largest current from either supply in any half-powered state: the DC limit of every hold and the
              current at the end of the 1 s hold (A): target <= 1 nA
  rail        largest distance of Y from its nearest rail in a half-powered steady state (DC limit and end of the
              hold), fraction of the supply: target <= 0.10
  clamp       isolation cells: largest (VDDH - Y) / VDDH while VDDL is off with EN low: the holds after isolating,
              power-up with VDDL off (DC limit and the whole hold) and every ramp: target <= 0.10. A latched clamp
              (`*.TIDE clamp_hold=latched`) is not judged where VDDL goes down with EN following it (enabled, not
              isolated first: it keeps the last value by declaration)
  en_current  isolation cells: largest static current with both supplies on and EN = 1 outside the designed state:
              target <= 1 nA
  designed    TG/SP family: the static current in the states whose virtual supply VX has collapsed (the front's
              input high): the family's designed current, stated apart; iso cells: ratio to the plain cell of the
              same topology and drive at the same corner (target <= 1.0: not grown)
  func        largest |Y - f(A, EN)| / V once both supplies are up and SETTLE has passed, every ramp: target <= 0.10
  t_correct   longest time from both supplies up to Y at its value (reported)
  glitch_on   largest |Y - f(A, EN) x V(out)| / V while the input side is on and the output supply at least half
              up, through its ramps, SETTLE after every change of f: target <= 0.10 for isolation cells, reported for
              the rest
  ramp peaks  peak current from each supply during the ramps (reported); glitch: largest distance of Y from a rail
              while the output supply is on and the input supply off during the ramps (reported; iso: the clamp)
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from tide_step import supply
from tide_step.charz import benches, dnlc, kitref, seq, sim
from tide_step.errors import UserError
from tide_step.netlist import parse_cdl
from tide_step.paths import shown

ROOT = Path(__file__).resolve().parents[2]
UP = ("cclc", "tgblc", "tgblcg", "spblc", "cmlc")
FAMILIES = {"cclc": "CCLC", "tgblc": "TGBLC", "tgblcg": "TGBLC-G", "spblc": "SPBLC", "cmlc": "CMLC", "dnlc": "DNLC",
            "kit": "kit references"}
KIT = (kitref.LEVELUP, kitref.LEVELDOWN)
LIMIT_A = 1e-9
LIMIT_FRAC = seq.RAIL
S_GLITCH = LIMIT_FRAC   # the worst-case plot prefers a ramp that misses a Y target, then the largest current


def family(cell: str) -> str:
    return "kit" if cell in KIT else cell.split("_")[0]


def converters(cells_dir: Path = ROOT / "cells") -> list[str]:
    """Every converter cell in cells/: the up-converters' topologies and the down-shifters, any drive."""
    out = []
    for p in sorted(cells_dir.glob("*.cir")):
        if p.stem.split("_")[0] in UP + ("dnlc",):
            out.append(p.stem)
    return out


def drive_of(cell: str) -> int:
    m = re.search(r"_x(\d+)$", cell)
    return int(m.group(1)) if m else 1


def dut(cell: str, corner: str, build: Path, cells_dir: Path = ROOT / "cells", spice: str | None = None) -> seq.Dut:
    """The cell as the benches see it: extracted netlist (`spice`: one extracted before, else extracted now),
    direction, isolation, load at this corner."""
    if cell == kitref.LEVELUP:
        return seq.Dut(cell, spice or kitref.extracted(cell, build), "up", load=4 * benches.CIN_HV_X1)
    if cell == kitref.LEVELDOWN:
        # its secondary protection extracts to an rppd resistor and diodes: their models of this corner ride with
        # the netlist (the benches load the MOS models only)
        text = re.sub(r"(?m)^\* models of the protection.*\n(\.lib cornerRES.*\n)?(\.include diodes.*\n)?", "",
                      spice or kitref.map_ports(dnlc.kit_extracted(build), cell, kitref.PORTS[cell]))
        head = f"* models of the protection\n.lib cornerRES.lib {dnlc.RES[corner]}\n.include diodes.lib\n"
        return seq.Dut(cell, head + text, "down", load=dnlc.load_for(1, corner))
    from tide_step.layout.synth import cell_options
    path = cells_dir / f"{cell}.cir"
    subs = parse_cdl(path)
    if cell not in subs:
        raise UserError(f"{path}: no subckt {cell}")
    opts = cell_options(path, subs[cell])
    down = opts.get("supply_a", "VDDL").upper() == "VDDH"
    gds = build / "cells" / f"{cell}.gds"
    if not gds.is_file():
        raise UserError(f"no layout {gds}: run the sign-off (make signoff) first")
    text = spice or sim.extract(gds, cell, build / "seq" / "extract" / cell)
    iso = "enable" in opts
    load = dnlc.load_for(drive_of(cell), corner) if down else 4 * benches.CIN_HV_X1 * drive_of(cell)
    return seq.Dut(cell, text, "down" if down else "up", iso=iso,
                   latched=iso and opts.get("clamp_hold", "latched") == "latched", load=load)


def fingerprint(d: seq.Dut, corner: str) -> str:
    """What one cell-corner's bench results depend on: the netlist as simulated, the corner, load, kind, and the
    bench code."""
    import hashlib
    h = hashlib.sha256(f"{d}|{corner}".encode())
    h.update(Path(seq.__file__).read_bytes())
    h.update(Path(sim.__file__).read_bytes())
    return h.hexdigest()[:16]


def run_one(job) -> dict:
    """All benches of one cell at one corner (one process; each ngspice session one thread). The raw results are
    kept in build/seq/raw/ under the fingerprint of what they depend on: a later run with the same netlist,
    corner and bench code takes them as they are (a change to the report or the figures re-runs nothing)."""
    cell, corner, build, cells_dir, spice = job
    d = dut(cell, corner, Path(build), Path(cells_dir), spice)
    fp = fingerprint(d, corner)
    cache = Path(build) / "seq" / "raw" / f"{cell}.{corner}.json"
    if cache.is_file():
        old = json.loads(cache.read_text())
        if old.get("fingerprint") == fp:
            old["reused"] = True
            old["summary"] = summarize(old)
            return old
    t0 = time.perf_counter()
    res = {"cell": cell, "corner": corner, "direction": d.direction, "iso": d.iso, "latched": d.latched,
           "load": d.load,
           "holds": seq.holds(d, corner, "VDDL") + seq.holds(d, corner, "VDDH"),
           "on": seq.on_states(d, corner),
           "ramps": [r for tr in seq.RAMPS for r in seq.ramps(d, corner, tr)]}
    res["secs"] = time.perf_counter() - t0
    res["fingerprint"] = fp
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps(res, default=float))
    tmp.replace(cache)
    res["summary"] = summarize(res)
    return res


def _mx(vals):
    vals = [v for v in vals if v is not None and not (isinstance(v, float) and math.isnan(v))]
    return max(vals) if vals else None


def half_current(holds: list[dict]) -> tuple[float, str]:
    """Largest current from either supply in a half-powered state (DC limit or end of the 1 s hold), and where."""
    worst, where = -1.0, ""
    for r in holds:
        for k in ("dc_il", "dc_ih", "il_end", "ih_end"):
            if abs(r[k]) > worst:
                worst = abs(r[k])
                where = f"{r['key']} ({'DC' if k.startswith('dc') else '1 s'}, {'VDDL' if 'il' in k else 'VDDH'})"
    return worst, where


def promised(r: dict, latched: bool) -> bool:
    """Whether a ramp's clamp window is one the cell promises: a forced clamp every one; a latched clamp all but
    its input supply going down with EN following it (enabled, not isolated first: it keeps the last value by
    declaration). Power-up with the output supply first is promised by both."""
    return not (latched and r["way"] == "down" and r.get("emode") == "follow")


def clamp_figure(holds: list[dict], ramps: list[dict], corner: str, sup_in: str = "VDDL",
                 sup_out: str = "VDDH", latched: bool = False) -> tuple[float, str]:
    """Largest (V(out) - Y) / V(out) with the input supply off and EN low: the holds that isolated first and those
    that powered up with the input supply off (DC limit and the whole hold), and every ramp's clamp window that
    the cell promises (promised())."""
    v = dict(zip(("VDDL", "VDDH"), sim.CORNERS[corner][2:]))
    cl = []
    for r in holds:
        if r["off"] == sup_in and r["state"] in ("clamp", "pwrup"):
            cl.append(((v[sup_out] - r["dc_y"]) / v[sup_out], r["key"] + " (DC)"))
            cl.append((1 - r["y_min_frac"], r["key"] + " (hold)"))
    for r in ramps:
        if r.get("clamp_err") is not None and promised(r, latched):
            cl.append((r["clamp_err"], f"{r['key']} ramp {r['tr'] * 1e9:g} ns"))
    return max(cl)


def summarize(res: dict) -> dict:
    """The figures of one cell at one corner from its bench results (see the module docstring)."""
    v = dict(zip(("VDDL", "VDDH"), sim.CORNERS[res["corner"]][2:]))
    sup_in = "VDDL" if res["direction"] == "up" else "VDDH"
    sup_out = "VDDH" if sup_in == "VDDL" else "VDDL"
    s = {}
    s["i_half"], s["i_half_where"] = half_current(res["holds"])
    rails = []
    for r in res["holds"]:
        rails.append((r["dc_rail_dist"], r["key"] + " (DC)"))
        if r["off"] != sup_out:
            vo = v[sup_out]
            rails.append((min(abs(r["y_end"]), abs(vo - r["y_end"])) / vo, r["key"] + " (1 s)"))
        else:
            rails.append((abs(r["y_end"]) / v[sup_out], r["key"] + " (1 s)"))
    s["rail"], s["rail_where"] = max(rails)
    if res["iso"]:
        s["clamp"], s["clamp_where"] = clamp_figure(res["holds"], res["ramps"], res["corner"], sup_in, sup_out,
                                                    res.get("latched", False))
        en1 = [r["il"] + r["ih"] for r in res["on"] if r["en"] == 1 and not r.get("designed")]
        s["en_current"] = max(en1)
        s["clamp_class"] = clamp_class(res["holds"], res["corner"], sup_in, sup_out)
    des = [r["il"] + r["ih"] for r in res["on"] if r.get("designed")]
    s["designed"] = max(des) if des else None
    s["designed_states"] = sorted({f"A={r['a']}" + (f" EN={r['en']}" if res["iso"] else "")
                                   for r in res["on"] if r.get("designed")})
    s["static_on"] = max(r["il"] + r["ih"] for r in res["on"] if not r.get("designed"))
    s["on_correct"] = all(r["correct"] for r in res["on"])
    s["func"] = _mx([r.get("func_err") for r in res["ramps"]])
    s["t_correct"] = _mx([r.get("t_correct") for r in res["ramps"]])
    s["ramp_ipk_l"] = _mx([r["ipk_l"] for r in res["ramps"]])
    s["ramp_ipk_h"] = _mx([r["ipk_h"] for r in res["ramps"]])
    s["glitch"] = _mx([r.get("half_rail_dist") for r in res["ramps"]])
    s["glitch_on"] = _mx([r.get("glitch_on") for r in res["ramps"]])
    g = [(r["glitch_on"], f"{r['key']} ramp {r['tr'] * 1e9:g} ns") for r in res["ramps"] if r.get("glitch_on") is not None]
    s["glitch_on_where"] = max(g)[1] if g else ""
    first = [r for r in res["ramps"] if r["way"] == "up" and r["first"] == sup_out and "half_y" in r]
    s["out_first_state"] = sorted({("1" if r["half_y"] > 0.9 else "0" if r["half_y"] < 0.1 else "mid")
                                   for r in first})
    return s


def clamp_class(holds: list[dict], corner: str, sup_in: str = "VDDL", sup_out: str = "VDDH") -> str:
    """What the holds show of an isolation cell's clamp with the input supply off (DC limits): 'forced' (Y at the
    clamp from every state, also one set with EN = 1, and after power-up), 'latched' (kept when EN went low first;
    other states kept as they were), 'latched+pwrup' (that, and the clamp after power-up with the input supply
    off), 'lost' (not kept after isolating)."""
    vo = dict(zip(("VDDL", "VDDH"), sim.CORNERS[corner][2:]))[sup_out]
    held = {}
    for r in holds:
        if r["off"] == sup_in:
            ok = r["dc_y"] >= 0.9 * vo and r["y_min_frac"] >= 0.9
            held[r["state"]] = held.get(r["state"], True) and ok
    if not held.get("clamp"):
        return "lost"
    if held.get("y0") and held.get("pwrup"):
        return "forced"
    return "latched+pwrup" if held.get("pwrup") else "latched"


CLAMP_CLASSES = ["lost", "latched", "latched+pwrup", "forced"]   # weakest first


def weakest_clamp_class(classes) -> str:
    """The weakest of clamp_class's classes (the one the cell promises over all corners)."""
    return min(classes, key=CLAMP_CLASSES.index)


def worst(summaries: dict[str, dict]) -> dict:
    """Worst over corners of each figure (None where no corner has it)."""
    out = {}
    for k in ("i_half", "rail", "clamp", "en_current", "func", "t_correct", "static_on", "designed", "ramp_ipk_l",
              "ramp_ipk_h", "glitch", "glitch_on"):
        vals = {c: s.get(k) for c, s in summaries.items() if s.get(k) is not None}
        if vals:
            c = max(vals, key=vals.get)
            out[k], out[k + "_corner"] = vals[c], c
            if k + "_where" in summaries[c]:
                out[k + "_where"] = summaries[c][k + "_where"]
    out["i_half_na"] = out["i_half"] * 1e9
    classes = {s["clamp_class"] for s in summaries.values() if "clamp_class" in s}
    if classes:   # the weakest class over the corners
        out["clamp_class"] = weakest_clamp_class(classes)
    if "en_current" in out:
        out["en_current_na"] = out["en_current"] * 1e9
    return out


def designed_ratios(results: dict) -> None:
    """Iso TG/SP cells: their designed current over the plain cell's (same topology, drive, corner)."""
    for cell, r in results.items():
        if not r.get("iso") or family(cell) not in ("tgblc", "tgblcg", "spblc"):
            continue
        plain = cell.replace("_iso", "")
        if plain not in results:
            continue
        ratios = []
        for c, s in r["corners"].items():
            p = results[plain]["corners"].get(c, {}).get("designed")
            if s.get("designed") is not None and p:
                ratios.append(s["designed"] / p)
        if ratios:
            r["worst"]["designed_ratio"] = max(ratios)


# ------------------------------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------------------------------

def _a(x) -> str:
    if x is None:
        return "-"
    ax = abs(x)
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if ax >= scale:
            return f"{x / scale:.3g} {unit}"
    return f"{x * 1e15:.3g} fA"


def _f(x, nd=3) -> str:
    return "-" if x is None else f"{x:.{nd}f}"


def _least(x) -> str:
    """A lowest VDDL: never written below the step that passed (supply.least_text)."""
    return "-" if x is None else supply.least_text(x)


def _t(x) -> str:
    return "-" if x is None else f"{x * 1e9:.1f} ns"


def write_report(path: Path, results: dict, corners: list[str], secs: float, cmd: str, plots: list[str],
                 before: dict | None = None, reports: Path | None = None) -> None:
    L = ["# Power sequencing: every converter with one supply off or ramping", "",
         f"Written by `{cmd}` in {secs / 60:.1f} min; every figure below is from that run (raw values: "
         f"{shown(path.with_suffix('.json'))}). Benches: tide_step.charz.seq on Magic-extracted cells "
         f"({sim.CONVENTION}); the kit's sg13g2_LevelUp / sg13g2_LevelDown cut from its GDS and extracted the "
         "same way (references, never shipped). Corners: "
         + ", ".join(f"{c} = {sim.CORNERS[c][0]} {sim.CORNERS[c][1]} C, VDDL {sim.CORNERS[c][2]} V, VDDH "
                     f"{sim.CORNERS[c][3]} V" for c in corners) + ".", "",
         "**Benches.** *Holds*: both supplies on, the inputs set a state (Y = 0, Y = 1, and for an isolation cell "
         "the clamp, EN = 0), one supply ramps to 0 V in 10 ns, the inputs of the domain that went off go to 0 V or "
         "float (released to 1 TOhm), those of a domain still on stay at 0, at their supply or float; 'pwrup': the "
         "other supply comes up while this one stays off. Then 1 s of transient, and the DC limit of each state "
         "(every node started where the hold ended): leakage moves a floating node over milliseconds at 25 C and "
         "far slower at -40 C, so the DC point is what a long enough hold reaches. *Both on*: every input "
         "combination from both output states, DC. *Ramps*: each supply ramps 0 <-> nominal in 10 ns and in 10 us, "
         "in every order, up and down, A held low, held high and following its supply; isolation cells with EN "
         "low throughout and with EN following the documented order (up: EN rises after both supplies; down with "
         "a latched clamp: EN falls before the input supply).", "",
         "**Figures** (worst over the scenarios of the corner). *I half* = largest current from either supply in a "
         "half-powered state (DC limit or end of the 1 s hold; target <= 1 nA). *Y rail* = largest distance of Y "
         "from its nearest rail in a half-powered steady state / supply (target <= 0.10). *Clamp* (iso) = largest "
         "(VDDH - Y) / VDDH while VDDL is off with EN low: after isolating, after power-up with VDDL off, through "
         "every ramp from VDDH at half its value (target <= 0.10). *I(EN=1)* (iso) = largest static current with "
         "both supplies on and EN = 1 outside the designed state (target <= 1 nA). *Designed* = the TG/SP "
         "family's static current in the states whose virtual supply VX has collapsed (the front's input high; "
         "stated apart, not a leak). *Static on* = largest static current with both supplies on outside the "
         "designed state. *Func* = largest |Y - f(A, EN)| / V once both supplies are up (after 50 ns), every "
         "ramp (target <= 0.10). *Ramp glitch* = largest |Y - f(A, EN) x V(out)| / V while the input side is on "
         "and the output supply at least half up, through its ramps (50 ns after every change of f; target <= "
         "0.10 for isolation cells, reported for the rest). *t correct* = longest time from both supplies up to Y "
         "correct. *Peak* = peak current from VDDL / VDDH during the ramps. *Half glitch* = largest distance of Y from a rail while the output "
         "supply is on and the input supply off during the ramps. *Out-first state* = where Y sits when the output "
         "supply comes up first.", ""]
    fams = {}
    for cell in results:
        fams.setdefault(family(cell), []).append(cell)
    for fam in list(FAMILIES):
        cells = fams.get(fam)
        if not cells:
            continue
        L += [f"## {FAMILIES[fam]}", ""]
        L += ["| cell | corner | I half | where | Y rail | clamp | I(EN=1) | designed | static on | func | "
              "ramp glitch | t correct | peak VDDL / VDDH | half glitch | out-first state |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell in cells:
            for c in corners:
                s = results[cell]["corners"].get(c)
                if not s:
                    continue
                L.append(f"| {cell} | {c} | {_a(s['i_half'])} | {s['i_half_where']} | {_f(s['rail'])} | "
                         f"{_f(s.get('clamp'))} | {_a(s.get('en_current'))} | {_a(s.get('designed'))} | "
                         f"{_a(s['static_on'])} | {_f(s['func'])} | {_f(s['glitch_on'])} | {_t(s['t_correct'])} | "
                         f"{_a(s['ramp_ipk_l'])} / {_a(s['ramp_ipk_h'])} | {_f(s['glitch'])} | "
                         f"{'/'.join(s['out_first_state']) or '-'} |")
        L.append("")
    L += ["## Worst over corners", "",
          "One row per cell: the worst corner of each figure (the figures of reports/targets.yaml). 'met' when "
          "every target of the cell holds (I half <= 1 nA, Y rail <= 0.10, func <= 0.10; iso: clamp <= 0.10, "
          "I(EN=1) <= 1 nA, ramp glitch <= 0.10, designed <= the plain cell's); the kit's cells are references, held to the same.", "",
          "| cell | I half nA | Y rail | clamp | I(EN=1) nA | designed / plain | func | ramp glitch | verdict |",
          "|---|---|---|---|---|---|---|---|---|"]
    for cell, r in results.items():
        w = r["worst"]
        en = "-" if "en_current_na" not in w else f"{w['en_current_na']:.4g}"
        L.append(f"| {cell} | {w['i_half_na']:.4g} | {_f(w['rail'])} | {_f(w.get('clamp'))} | {en} | "
                 f"{_f(w.get('designed_ratio'), 2)} | {_f(w.get('func'))} | {_f(w.get('glitch_on'))} | "
                 f"{'met' if verdict(r) else 'NOT met'} |")
    L.append("")
    if before:
        L += before_after(before, results, costs(reports or path.parent))
    if plots:
        L += ["## Waveforms of the worst case of each family", ""]
        L += [f"![{p}]({p})" for p in plots]
        L.append("")
    tmp = path.with_suffix(".md.tmp")
    tmp.write_text("\n".join(L))
    tmp.replace(path)


def costs(reports: Path) -> dict[str, dict]:
    """What each converter costs, from the other reports of the same tree (typ, extracted): area um^2, tPLH / tPHL
    (s) and energy per A cycle (J, rise + fall, both supplies) at its bench load, lowest VDDL (V, >= 99 % of 200
    mismatch samples). Up-converters: reports/layout_quality.json (area, delays) and reports/mc_study.json
    (energy: nominal sample, lowest VDDL); down-shifters: reports/down_shifters.json. Missing files give nothing."""
    out: dict[str, dict] = {}

    def load(name):
        f = reports / name
        return json.loads(f.read_text()) if f.is_file() else {}
    q = load("layout_quality.json").get("cells", {})
    for cell, r in q.items():
        ex = r.get("extracted") or {}
        out.setdefault(cell, {}).update(area=r.get("area"), tplh=ex.get("tplh"), tphl=ex.get("tphl"))
    for pt in load("mc_study.json").get("points", []):
        if pt.get("corner") == "typ" and pt.get("netlist") == "extracted":
            st = (pt.get("nominal") or {}).get("stats", {})
            e = [(st.get(k) or {}).get("mean") for k in ("e_rise", "e_fall")]
            c = out.setdefault(pt["cell"], {})
            c["vddl_min"] = pt.get("lowest_vddl")
            if None not in e:
                c["energy"] = e[0] + e[1]
    d = load("down_shifters.json")
    for cell, a in (d.get("areas_um2") or {}).items():
        out.setdefault(cell, {})["area"] = a
    for b in d.get("bench", []):
        if b.get("corner") == "typ" and b.get("netlist") == "extracted" and b.get("cell") == b.get("pair"):
            tr = b.get("tran") or {}
            out.setdefault(b["cell"], {}).update(tplh=tr.get("tplh"), tphl=tr.get("tphl"), energy=tr.get("e"))
    for m in d.get("monte_carlo", []):
        if m.get("corner") == "typ" and m.get("netlist") == "extracted":
            out.setdefault(m["cell"], {})["vddl_min"] = m.get("lowest_vddl")
    return out


# why a cell changed by more than 10 % in area or delay with the power-safety circuits (per family)
WHY = {
    "cclc": "the keeper MKB of the latch node B (0.30 / 0.45 um hv NMOS, gate C): its source on the complementary "
            "input puts one more diffusion net in the hv row (two sites); the iso cells also carry MPD, a gate-only "
            "PMOS whose gate area is the capacitance that brings the latch up clamped (1.0 / 3.0 / 6.0 um at X1 / "
            "X2 / X4), and its load on C slows the latch",
    "dnlc": "the half latch MNK (0.30 / 0.80 lv NMOS, B to VSS gated by Y) that holds node B with VDDH off, and "
            "the input pull-up MNU widened 0.9 -> 1.5 um so that it still overrides MNK on A's rising edge: "
            "one more device column, and a little more load on B",
    "tgblc": "the clamp moved from an hv NAND2 with the 2.8 um pull-up MPK to lv logic in front of the TG front "
             "(DN = !A & EN): smaller; the front now sees DN one lv NOR2 later than A, so A's rising edge "
             "(Y rising) is one lv gate slower",
}
WHY["tgblcg"] = WHY["spblc"] = WHY["tgblc"]


def _ps(x) -> str:
    return "-" if x is None else f"{x * 1e12:.0f}"


def _ba(b, a, fmt) -> str:
    if b is None and a is None:
        return "-"
    return f"{fmt(b)} -> {fmt(a)}"


def _chg(b, a) -> float | None:
    return None if not b or a is None else a / b - 1


def before_after(before: dict, results: dict, cost_now: dict) -> list[str]:
    """The section comparing the cells before the power-safety circuits (`before`: the same benches run on the
    earlier cells, with their costs) with this run, family by family, next to the kit's cells."""
    L = ["## Before and after the power-safety circuits", "",
         f"Before: {before.get('about', 'the earlier cells')} (`{before.get('command', '')}`). After: this run, "
         "and the costs from this tree's reports/layout_quality.json, reports/mc_study.json and "
         "reports/down_shifters.json (typ, extracted; energy per A cycle from both supplies at the bench load). "
         "Figures: worst over the corners, as in the table above. Changes of more than 10 % in area or delay "
         "are marked and the family's reason follows its table.", ""]
    bc = before.get("cells", {})
    for fam in FAMILIES:
        cells = [c for c in bc if family(c) == fam]
        if not cells:
            continue
        ref = kitref.LEVELDOWN if fam == "dnlc" else kitref.LEVELUP
        L += [f"### {FAMILIES[fam]}", "",
              "| cell | I half nA | Y rail | clamp | I(EN=1) nA | ramp glitch | area um^2 | tPLH ps | tPHL ps | "
              "E fJ | lowest VDDL V |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        big = False
        for cell in sorted(cells) + [ref]:
            wb = (bc.get(cell) or {}).get("worst", {})
            wa = (results.get(cell) or {}).get("worst", {})
            cb = (bc.get(cell) or {}).get("cost", {})
            ca = cost_now.get(cell, {})
            marks = []
            for k in ("area", "tplh", "tphl"):
                ch = _chg(cb.get(k), ca.get(k))
                marks.append(" **(%+.0f %%)**" % (100 * ch) if ch is not None and abs(ch) > 0.10 else "")
                big = big or bool(marks[-1])

            def en(w):
                return None if "en_current" not in w else w["en_current"]
            if cell == ref:
                L.append(f"| {cell} (kit) | {_f(wa.get('i_half_na'), 3)} | {_f(wa.get('rail'))} | - | - | - | "
                         f"{_f(ca.get('area'), 1)} | {_ps(ca.get('tplh'))} | {_ps(ca.get('tphl'))} | "
                         f"{_f(None if ca.get('energy') is None else ca['energy'] * 1e15, 1)} | "
                         f"{_least(ca.get('vddl_min'))} |")
                continue
            L.append(
                f"| {cell} | {_ba(wb.get('i_half_na'), wa.get('i_half_na'), lambda x: _f(x, 3))} | "
                f"{_ba(wb.get('rail'), wa.get('rail'), _f)} | {_ba(wb.get('clamp'), wa.get('clamp'), _f)} | "
                f"{_ba(None if en(wb) is None else en(wb) * 1e9, None if en(wa) is None else en(wa) * 1e9, lambda x: _f(x, 3))} | "
                f"{_ba(wb.get('glitch_on'), wa.get('glitch_on'), _f)} | "
                f"{_ba(cb.get('area'), ca.get('area'), lambda x: _f(x, 1))}{marks[0]} | "
                f"{_ba(cb.get('tplh'), ca.get('tplh'), _ps)}{marks[1]} | {_ba(cb.get('tphl'), ca.get('tphl'), _ps)}{marks[2]} | "
                f"{_ba(cb.get('energy'), ca.get('energy'), lambda x: _f(None if x is None else x * 1e15, 1))} | "
                f"{_ba(cb.get('vddl_min'), ca.get('vddl_min'), _least)} |")
        L.append("")
        if big and fam in WHY:
            L += [f"Why: {WHY[fam]}.", ""]
    return L


def verdict(r: dict) -> bool:
    w = r["worst"]
    ok = w["i_half"] <= LIMIT_A and w["rail"] <= LIMIT_FRAC and (w.get("func") or 0) <= LIMIT_FRAC
    if r.get("iso"):
        ok = ok and w.get("clamp", 1) <= LIMIT_FRAC and w.get("en_current", 1) <= LIMIT_A
        ok = ok and (w.get("glitch_on") or 0) <= LIMIT_FRAC
        ok = ok and w.get("designed_ratio", 0) <= 1.0
    return bool(ok)


# ------------------------------------------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------------------------------------------

def plot_worst(results: dict, raw: dict, out_dir: Path, build: Path, cells_dir: Path) -> list[str]:
    """Per family: the hold with the largest half-powered current (log time) and the ramp with the largest clamp
    error (iso) or half-powered peak current, re-run with their waveforms."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    files = []
    fams = {}
    for cell in results:
        fams.setdefault(family(cell), []).append(cell)
    for fam, cells in fams.items():
        hold_pick = max(((raw[(c, k)], h) for c in cells for k in results[c]["corners"] for h in raw[(c, k)]["holds"]),
                        key=lambda x: max(abs(x[1]["dc_il"]), abs(x[1]["dc_ih"]), abs(x[1]["il_end"]),
                                          abs(x[1]["ih_end"])))
        def ramp_key(x):
            r = x[1]
            return (max(r.get("clamp_err") or 0, r.get("glitch_on") or 0) > S_GLITCH,
                    max(r.get("half_ipk_l", 0), r.get("half_ipk_h", 0)), r.get("clamp_err") or 0, r.get("glitch_on") or 0)
        ramp_pick = max(((raw[(c, k)], r) for c in cells for k in results[c]["corners"] for r in raw[(c, k)]["ramps"]),
                        key=ramp_key)
        fig, axes = plt.subplots(2, 2, figsize=(9, 5), sharex="col")
        for col, (res, sc) in enumerate((hold_pick, ramp_pick)):
            d = dut(res["cell"], res["corner"], build, cells_dir)
            if col == 0:
                rs = seq.holds(d, res["corner"], sc["off"], waves=True)
            else:
                rs = seq.ramps(d, res["corner"], sc["tr"], waves=True)
            w = next(r for r in rs if r["key"] == sc["key"])["wave"]
            t = w["t"]
            ax, axi = axes[0][col], axes[1][col]
            for name, y in (("VDDL", w["vl"]), ("VDDH", w["vh"]), ("A", w["a"]), ("EN", w["en"]), ("Y", w["y"])):
                if y is not None:
                    ax.plot(t if col else t[1:], y if col else y[1:], label=name, lw=1.6 if name == "Y" else 0.9)
            axi.plot(t if col else t[1:], (w["il"] if col else w["il"][1:]) * 1e6, label="I(VDDL)")
            axi.plot(t if col else t[1:], (w["ih"] if col else w["ih"][1:]) * 1e6, label="I(VDDH)")
            if col == 0:
                ax.set_xscale("log")
                axi.set_xscale("log")
            ax.set_title(f"{res['cell']} {res['corner']}: {sc['key']}" + ("" if col == 0 else
                                                                          f" ({sc['tr'] * 1e9:g} ns)"), fontsize=8)
            ax.set_ylabel("V")
            axi.set_ylabel("uA")
            axi.set_xlabel("s")
            ax.legend(fontsize=6, loc="best")
            axi.legend(fontsize=6, loc="best")
        fig.tight_layout()
        name = f"power_sequencing_{fam.replace('-', '')}.png"
        fig.savefig(out_dir / name, dpi=80)
        plt.close(fig)
        files.append(name)
    return files


def main(argv: list[str] | None = None) -> int:
    from tide_step.cli import _Parser
    ap = _Parser(prog="python -m tide_step.studies.sequencing", description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=4, help="cell-corner jobs in parallel (one ngspice thread each)")
    ap.add_argument("--cells", default=None, help="comma list (default: every converter in cells/ and the kit's)")
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    ap.add_argument("--report", type=Path, default=ROOT / "reports/power_sequencing.md")
    ap.add_argument("--no-plots", action="store_true")
    ap.add_argument("--before", type=Path, default=ROOT / "reports/power_sequencing_before.json",
                    help="the earlier cells on the same benches, with their costs, for the before/after section "
                         "('none': no such section; default %(default)s when it exists)")
    a = ap.parse_args(argv)
    before = None
    if str(a.before) != "none" and a.before.is_file():
        try:
            before = json.loads(a.before.read_text())
        except json.JSONDecodeError as e:
            raise UserError(f"{a.before}: not JSON ({e.msg}, line {e.lineno})") from None
    if a.j < 1:
        raise UserError("-j must be at least 1")
    corners = a.corners.split(",")
    for c in corners:
        if c not in sim.CORNERS:
            raise UserError(f"unknown corner {c} (one of {', '.join(sim.CORNERS)})")
    cells = a.cells.split(",") if a.cells else converters(a.cells_dir) + list(KIT)
    for c in cells:
        if c not in KIT and not (a.cells_dir / f"{c}.cir").is_file():
            raise UserError(f"{a.cells_dir / c}.cir: no such cell")
        if c not in KIT and family(c) not in FAMILIES:
            raise UserError(f"{c}: not a converter (one of the families {', '.join(f for f in FAMILIES if f != 'kit')})")
    build = a.build.resolve()
    t0 = time.perf_counter()
    # extractions first, in this process, once per cell: the jobs of a cell's corners share the netlist (two
    # extractions of one cell into its folder at once would read each other's half-written files)
    spice = {c: dut(c, corners[0], build, a.cells_dir).spice for c in cells}
    jobs = [(c, k, str(build), str(a.cells_dir), spice[c]) for c in cells for k in corners]
    raw = {}
    with ProcessPoolExecutor(a.j) as ex:
        for job, res in zip(jobs, ex.map(run_one, jobs)):
            raw[(job[0], job[1])] = res
            print(f"sequencing: {job[0]} {job[1]} " + ("taken from an earlier run (same fingerprint)"
                  if res.get("reused") else f"{res['secs']:.0f} s"), flush=True)
    results = {}
    for c in cells:
        per = {k: raw[(c, k)]["summary"] for k in corners}
        results[c] = {"family": family(c), "direction": raw[(c, corners[0])]["direction"],
                      "iso": raw[(c, corners[0])]["iso"], "latched": raw[(c, corners[0])]["latched"],
                      "corners": per, "worst": worst(per)}
    designed_ratios(results)
    for r in results.values():
        r["verdict"] = "met" if verdict(r) else "not met"
    secs = time.perf_counter() - t0
    cmd = "python -m tide_step.studies.sequencing " + " ".join(argv if argv is not None else sys.argv[1:])
    plots = [] if a.no_plots else plot_worst(results, raw, a.report.parent, build, a.cells_dir)
    # the summaries are committed (reports/); every scenario's figures go to the build folder
    js = {"command": cmd.strip(), "corners": corners, "convention": sim.CONVENTION, "cells": results}
    scen = {f"{c}/{k}": {kk: raw[(c, k)][kk] for kk in ("holds", "on", "ramps")} for c in cells for k in corners}
    sp = build / "seq" / (a.report.stem + "_scenarios.json")
    sp.parent.mkdir(parents=True, exist_ok=True)
    sp.write_text(json.dumps(scen, indent=1, default=float))
    jp = a.report.with_suffix(".json")
    tmp = jp.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(js, indent=1, default=float))
    tmp.replace(jp)
    write_report(a.report, results, corners, secs, cmd.strip(), plots, before=before, reports=ROOT / "reports")
    n_bad = sum(r["verdict"] != "met" for c, r in results.items() if c not in KIT)
    print(f"sequencing: {len(results)} cells x {len(corners)} corners, {n_bad} of ours not meeting every target "
          f"-> {shown(a.report)}")
    return 0


if __name__ == "__main__":
    from tide_step.cli import guard
    sys.exit(guard(main))
