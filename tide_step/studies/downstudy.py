"""The down-shifter study: dnlc_x1/x2/x4 against the kit's sg13g2_LevelDown, written to
reports/down_shifters.md and reports/down_shifters.json.

    python -m tide_step.studies.downstudy -j 3 [--cells dnlc_x1,dnlc_x2,dnlc_x4] [--corners typ,slow] [--samples 200]

1. Benches (tide_step.charz.dnlc: benches/dnlc/tran.sp, ramp.sp, off.sp): every cell as schematic and extracted at its
   drive's load, sg13g2_LevelDown (schematic and extracted from the kit GDS) at the same load beside each of them:
   area, tPLH/tPHL, energy per cycle, static current from VDDL and VDDH in both states, VIL/VIH, and what flows
   with VDDL off and with VDDH off.
2. Monte Carlo (tide_step.charz.mc_down): mismatch samples on the extracted netlists at nominal supplies (fraction
   converting, delay and threshold spread) and the lowest VDDL at which >= --yield still convert at nominal VDDH;
   sg13g2_LevelDown at the X1 load.

Needs build/cells/<cell>.gds (`tide-step synth cells/dnlc_x1.cir ... -o build/cells`, or --build DIR with
DIR/cells). Extracted netlists simulate with pre_layout=0, schematics with the kit default (tide_step.charz.dnlc).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tide_step.charz import dnlc, mc_down, sim
from tide_step.charz.mc import Point
from tide_step.errors import UserError
from tide_step.paths import shown

CELLS = ("dnlc_x1", "dnlc_x2", "dnlc_x4")
KINDS = ("schematic", "extracted")


def drive_of(cell: str) -> int:
    m = re.search(r"_x(\d+)$", cell)
    if not m:
        raise UserError(f"{cell}: not a down-shifter cell name (dnlc_xN)")
    return int(m.group(1))


def bench(text: str, cell: str, load: float, corner: str, kind: str, what: str) -> dict:
    if what == "tran":
        return dnlc.tran(text, cell, load, corner, netlist=kind)
    if what == "ramp":
        return dnlc.ramp(text, cell, load, corner, netlist=kind)
    return dnlc.off(text, cell, load, what, corner, netlist=kind)   # "VDDL" / "VDDH": that supply at 0 V


def _f(x, scale: float, nd: int = 0) -> str:
    return "n/a" if x is None or x != x else f"{x * scale:.{nd}f}"


def _stat(s: dict, key: str, scale: float, nd: int = 1) -> str:
    st = s["stats"].get(key)
    if not st:
        return "n/a"
    return (f"{st['mean'] * scale:.{nd}f} ± {st['sigma'] * scale:.{nd}f} "
            f"({st['min'] * scale:.0f}-{st['max'] * scale:.0f})")


def bench_table(rows: list[dict]) -> list[str]:
    L = ["| corner | netlist | cell | bench load of | load fF | area um^2 | tPLH ps | tPHL ps | tr/tf ps | "
         "E/cycle fJ | Cin fF | I(VDDL) A=1 pA | I(VDDL) A=0 pA | I(VDDH) A=1 pA | I(VDDH) A=0 pA | VIL V | VIH V | "
         "hysteresis mV | VDDL off: I into VDDL settled A=1/A=0 pA | VDDL off: mean while toggling pA | "
         "VDDH off: I(A) A=1 settled nA | VDDH off: Y settled A=1/A=0 V |",
         "|" + "---|" * 22]
    for r in rows:
        t, p, lo, ho = r["tran"], r["ramp"], r["vddl_off"], r["vddh_off"]
        L.append(f"| {r['corner']} | {r['netlist']} | {r['cell']} | {r['pair']} | {r['load'] * 1e15:.1f} | "
                 f"{r['area']:.1f} | {_f(t['tplh'], 1e12)} | {_f(t['tphl'], 1e12)} | "
                 f"{_f(t['trise'], 1e12)}/{_f(t['tfall'], 1e12)} | {_f(t['e'], 1e15, 1)} | {_f(t['cin'], 1e15, 1)} | "
                 f"{_f(t['il_hi'], 1e12, 1)} | {_f(t['il_lo'], 1e12, 1)} | {_f(t['ih_hi'], 1e12, 1)} | "
                 f"{_f(t['ih_lo'], 1e12, 1)} | {_f(p['a10_up'], 1, 2)} | {_f(p['a90_up'], 1, 2)} | "
                 f"{_f(p['hyst'], 1e3)} | {_f(lo['il_dc_ahi'], 1e12, 1)}/{_f(lo['il_dc_alo'], 1e12, 1)} | "
                 f"{_f(lo['il_avg'], 1e12)} | {_f(ho['ia_dc_ahi'], 1e9, 2)} | "
                 f"{_f(ho['y_dc_ahi'], 1, 2)}/{_f(ho['y_dc_alo'], 1, 2)} |")
    return L


def mc_table(rows: list[dict]) -> list[str]:
    L = ["| corner | netlist | cell | bench load of | load fF | converts (95 % CI) | fraction | tPLH ps | tPHL ps | "
         "VT+ mV | VT- mV | I(VDDL) A=1 pA | I(VDDL) A=0 pA | lowest VDDL |", "|" + "---|" * 14]
    for r in rows:
        s = r["nominal"]
        low = "none up to nominal" if r["lowest_vddl"] is None else f"{r['lowest_vddl']:.3f} V"
        L.append(f"| {r['corner']} | {r['netlist']} | {r['cell']} | {r['pair']} | {r['load'] * 1e15:.1f} | "
                 f"{s['converts']}/{s['samples']} ({s['ci95'][0]:.3f}-{s['ci95'][1]:.3f}) | {s['fraction']:.3f} | "
                 f"{_stat(s, 'tplh', 1e12)} | {_stat(s, 'tphl', 1e12)} | {_stat(s, 'vt_up', 1e3, 0)} | "
                 f"{_stat(s, 'vt_dn', 1e3, 0)} | {_stat(s, 'il_hi', 1e12, 0)} | {_stat(s, 'il_lo', 1e12, 0)} | {low} |")
    return L


def command(a) -> str:
    cmd = f"python -m tide_step.studies.downstudy -j {a.j} --cells {','.join(a.cells)} --corners {','.join(a.corners)} " \
          f"--samples {a.samples} --search-samples {a.search_samples} --yield {a.target} --seed {a.seed}"
    if a.build != dnlc.BUILD:
        cmd += f" --build {shown(a.build)}"
    return cmd


def write_report(a, bench_rows: list[dict], mc_rows: list[dict], areas: dict, loads: dict, secs: float) -> str:
    corners = ", ".join(f"{c} = {sim.CORNERS[c][0]}, {sim.CORNERS[c][1]} C, VDDL {sim.CORNERS[c][2]} V, VDDH "
                        f"{sim.CORNERS[c][3]} V" for c in a.corners)
    kw, kh = areas["_kit_bbox"]
    L = ["# Down-shifters 3.3 V -> 1.2 V (dnlc) against sg13g2_LevelDown", "",
         f"Written by `{command(a)}` in {secs / 60:.1f} min; every figure below is from that run (raw values: "
         f"{shown(a.json)}). The size choices behind the cells: benches/dnlc/README.md.", "",
         f"Corners: {corners}. Load: 4 x Cin(inv_lv_x1) per unit drive ("
         + ", ".join(f"{c}: " + " / ".join(f"X{d} {loads[c][d] * 1e15:.1f} fF" for d in sorted(loads[c]))
                     for c in a.corners)
         + "); sg13g2_LevelDown is benched at the load of each dnlc cell it is compared with (column 'bench load "
         "of'). Extraction convention: " + sim.CONVENTION + ". sg13g2_LevelDown is a measurement reference only: "
         "schematic from the kit's sg13g2_io.spi, layout cut from sg13g2_io.gds and Magic-extracted by the same "
         "recipe as our cells (tide_step.charz.dnlc); its dantenna is replaced by its zero-bias junction capacitance "
         "(tide_step.charz.dnlc.tame_dantenna: ngspice stops on it; always reverse biased on these benches). Areas: "
         f"prBoundary of {shown(a.build)}/cells/<cell>.gds; sg13g2_LevelDown its bounding box "
         f"{kw:.2f} x {kh:.2f} um (no prBoundary; it also holds the pad-side ESD resistor and diodes).", "",
         "## Benches", "",
         "Decks benches/dnlc/tran.sp, ramp.sp, off.sp (definitions in benches/dnlc/README.md). tPLH/tPHL: A at "
         "VDDH/2 -> Y at VDDL/2, A 0 <-> VDDH with 50 ps edges, 10 ns per state, the second cycle measured; tr/tf "
         "10-90 % of Y; E/cycle: energy from VDDL + VDDH over one A cycle (A's driver not counted); static "
         "currents I(VDDL)/I(VDDH): delivered by the supply, averaged over the last 2 ns of each state; Cin: "
         "charge of A's rising edge / VDDH. VIL / VIH: A where Y passes 10 % / 90 % of VDDL while A ramps up over "
         "1 us; hysteresis: 50 % point up minus down. VDDL off / VDDH off: that supply held at 0 V by a source, A "
         "toggling 0 <-> VDDH for 4 cycles then held high and low 1 us each; 'settled' = the end of each hold; "
         "positive current = from the cell into the VDDL net; I(A) = drawn from A's driver.", ""]
    L += bench_table(bench_rows)
    L += ["", "## Monte Carlo", "",
          f"{a.samples} mismatch samples per point (kit sections mos_<corner>_mismatch, MOS only; the kit cell's "
          f"rppd and diodes keep their nominal models), seed {a.seed}, one ngspice session per point "
          "(tide_step.charz.mc_down), extracted netlists, nominal supplies, each dnlc at its drive's load and "
          "sg13g2_LevelDown at the X1 load. Criterion: " + mc_down.CRITERION + " 'fraction' = converting / "
          "samples; 'converts' with the 95 % Clopper-Pearson interval; delays and thresholds: mean ± sigma "
          "(min-max) over the converting samples. Lowest VDDL: bisection to 0.01 V between 0.3 V and nominal at the "
          f"corner's nominal VDDH, the same {a.search_samples} samples (same seed) at each step, >= "
          f"{a.target:.0%} converting; a step stops once more samples failed than that allows; the threshold ramp "
          "is left out of the search decks. Static current I(VDDL): each sample's DC operating point (its own "
          "mismatch draw) with A held at VDDH (A=1) and at 0 (A=0).", ""]
    L += mc_table(mc_rows)
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    from tide_step.cli import _Parser
    ap = _Parser(prog="python -m tide_step.studies.downstudy", description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=3)
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--samples", type=int, default=200, help="Monte Carlo samples at nominal supplies")
    ap.add_argument("--search-samples", type=int, default=None, help="samples per VDDL search step (default --samples)")
    ap.add_argument("--yield", dest="target", type=float, default=0.99)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--build", type=Path, default=dnlc.BUILD, help="folder with cells/<cell>.gds; extractions go here")
    ap.add_argument("--report", type=Path, default=dnlc.ROOT / "reports/down_shifters.md")
    ap.add_argument("--json", type=Path, default=None, help="default: the report with .json")
    a = ap.parse_args(argv)
    a.cells = a.cells.split(",")
    a.corners = a.corners.split(",")
    a.search_samples = a.search_samples or a.samples
    a.json = a.json or a.report.with_suffix(".json")
    a.build = a.build.resolve()
    if a.samples < 1 or a.search_samples < 1:
        raise UserError("--samples and --search-samples must be at least 1")
    if a.j < 1:
        raise UserError("-j must be at least 1")
    for c in a.corners:
        if c not in sim.CORNERS:
            raise UserError(f"unknown corner {c} (one of {', '.join(sim.CORNERS)})")
    drives = {c: drive_of(c) for c in a.cells}
    for c in a.cells:
        if not (dnlc.ROOT / "cells" / f"{c}.cir").is_file():
            raise UserError(f"cells/{c}.cir: no such cell")

    t0 = time.perf_counter()
    # netlists, loads and areas first (in this thread: extraction and the Cin bench are cached by dnlc)
    texts = {(c, k): dnlc.netlist(c, k, a.build) for c in list(a.cells) + [dnlc.KIT_LD] for k in KINDS}
    loads = {corner: {d: dnlc.load_for(d, corner) for d in sorted(set(drives.values()))} for corner in a.corners}
    kw, kh = dnlc.kit_area()
    areas = {c: dnlc.cell_area(c, a.build) for c in a.cells}
    areas[dnlc.KIT_LD] = kw * kh
    areas["_kit_bbox"] = (kw, kh)

    # one job per simulation, longest first: VDDL searches, MC points, then the benches
    mc_cells = [(c, c) for c in a.cells] + [(dnlc.KIT_LD, min(a.cells, key=lambda c: drives[c]))]
    jobs = []
    for corner in a.corners:
        for cell, pair in mc_cells:
            jobs.append(("search", corner, cell, pair, "extracted", None))
            jobs.append(("mc", corner, cell, pair, "extracted", None))
    for corner in a.corners:
        for kind in KINDS:
            for pair in a.cells:
                for cell in (pair, dnlc.KIT_LD):
                    for what in ("tran", "ramp", "VDDL", "VDDH"):
                        jobs.append(("bench", corner, cell, pair, kind, what))

    def one(job):
        group, corner, cell, pair, kind, what = job
        text, load = texts[(cell, kind)], loads[corner][drives[pair]]
        if group == "bench":
            return bench(text, cell, load, corner, kind, what)
        _, _, vl, vh = sim.CORNERS[corner]
        if group == "mc":
            pt = mc_down.run_point(Point(cell, corner, vl, vh, a.samples, a.seed, kind), text, load)
            return mc_down.summary(pt)
        low, trail = mc_down.vddl_search(text, cell, corner, a.search_samples, a.seed, kind, load, a.target)
        return {"lowest_vddl": low, "steps": trail}

    with ThreadPoolExecutor(a.j) as ex:
        futs = [ex.submit(one, j) for j in jobs]
        res = {}
        for k, (j, f) in enumerate(zip(jobs, futs)):
            res[j] = f.result()
            print(f"\r[{k + 1}/{len(jobs)}] {' '.join(str(x) for x in j if x)}", end=" " * 10, file=sys.stderr,
                  flush=True)
    print(file=sys.stderr)
    secs = time.perf_counter() - t0

    bench_rows = []
    for corner in a.corners:
        for kind in KINDS:
            for pair in a.cells:
                for cell in (pair, dnlc.KIT_LD):
                    r = {"corner": corner, "netlist": kind, "cell": cell, "pair": pair,
                         "load": loads[corner][drives[pair]], "area": areas[cell]}
                    for key, what in (("tran", "tran"), ("ramp", "ramp"), ("vddl_off", "VDDL"), ("vddh_off", "VDDH")):
                        r[key] = res[("bench", corner, cell, pair, kind, what)]
                    bench_rows.append(r)
    mc_rows = []
    for corner in a.corners:
        for cell, pair in mc_cells:
            s = res[("search", corner, cell, pair, "extracted", None)]
            mc_rows.append({"corner": corner, "netlist": "extracted", "cell": cell, "pair": pair,
                            "load": loads[corner][drives[pair]], "nominal": res[("mc", corner, cell, pair, "extracted",
                                                                                    None)],
                            "lowest_vddl": s["lowest_vddl"], "search": s["steps"]})

    text = write_report(a, bench_rows, mc_rows, areas, loads, secs)
    data = {"command": command(a), "minutes": round(secs / 60, 2), "convention": sim.CONVENTION,
            "criterion": mc_down.CRITERION, "areas_um2": {k: v for k, v in areas.items() if not k.startswith("_")},
            "kit_bbox_um": list(areas["_kit_bbox"]), "loads_F": loads, "bench": bench_rows, "monte_carlo": mc_rows}
    for path, body in ((a.json, json.dumps(data, indent=1, default=_nan_safe)), (a.report, text)):
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(path.name + ".tmp")
        tmp.write_text(body)
        tmp.replace(path)
    print(f"downstudy: {len(bench_rows)} bench rows, {len(mc_rows)} Monte Carlo rows in {secs / 60:.1f} min -> "
          f"{shown(a.report)}, {shown(a.json)}")
    return 0


def _nan_safe(x):
    return None if isinstance(x, float) and math.isnan(x) else str(x)


if __name__ == "__main__":
    from tide_step.cli import guard
    sys.exit(guard(main))
