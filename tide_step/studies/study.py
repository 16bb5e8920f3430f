"""The release-1 Monte Carlo study: per topology and drive, at typ and slow, the spread of tPLH, tPHL
and static current at nominal supplies, VX, and the lowest VDDL at which the target fraction still converts;
sg13g2_LevelUp through the very same bench (schematic, and extracted from the kit GDS by tide_step.charz.kitref),
X1 cells schematic and extracted side by side. Extracted netlists: kit MOS pre_layout=0 (sim.CONVENTION).
Writes reports/mc_study.md and small PNG plots.

    python -m tide_step.studies.study --samples 200 --search-samples 200 -j 8
"""
from __future__ import annotations

import argparse
import json
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tide_step import supply
from tide_step.charz import mc, sim
from tide_step.paths import shown

TOPOLOGIES = ("cclc", "tgblc", "tgblcg", "spblc", "cmlc")
ISO_TOPOLOGIES = ("cmlc",)         # their isolation cells too (the CMLC iso cells in the study)
DRIVES = (1, 2, 4)
DOWN = "dnlc"                      # the 3.3 V -> 1.2 V down-shifters: tide_step.charz.mc_down's bench
KIT_LEVELDOWN = "sg13g2_LevelDown"


def is_down(cell: str) -> bool:
    return cell.startswith(DOWN + "_") or cell == KIT_LEVELDOWN


def jobs(corners: list[str]) -> list[tuple[str, str, str]]:
    out = []
    for c in corners:
        for t in TOPOLOGIES:
            for d in DRIVES:
                out.append((f"{t}_x{d}", c, "extracted"))
                if d == 1:
                    out.append((f"{t}_x{d}", c, "schematic"))
        for t in ISO_TOPOLOGIES:
            for d in DRIVES:
                out.append((f"{t}_iso_x{d}", c, "extracted"))
        out.append((mc.KIT_LEVELUP, c, "extracted"))
        out.append((mc.KIT_LEVELUP, c, "schematic"))
        for d in DRIVES:
            out.append((f"{DOWN}_x{d}", c, "extracted"))
            if d == 1:
                out.append((f"{DOWN}_x{d}", c, "schematic"))
        out.append((KIT_LEVELDOWN, c, "extracted"))
        out.append((KIT_LEVELDOWN, c, "schematic"))
    return out


def _delays_ps(rows: list[dict]) -> tuple[list[float], list[float]]:
    """tPLH / tPHL of every converting sample, ps to 0.1 ps (the histograms of the datasheets)."""
    ok = [r for r in rows if r["converts"]]
    return [round(r["tplh"] * 1e12, 1) for r in ok], [round(r["tphl"] * 1e12, 1) for r in ok]


def nominal_point(cell: str, corner: str, netlist: str, samples: int, seed: int, build: Path,
                  process: bool = False, rows: list | None = None):
    """One point at the corner's nominal supplies with the release-1 load, written to build/mc:
    (cell text, cell info, load, summary); `rows`, when given, receives every sample's measurements."""
    text, info = mc.load_cell(cell, Path("cells"), build, extracted=netlist == "extracted")
    load = mc.default_load(info)
    _, _, vl, vh = sim.CORNERS[corner]
    pt = mc.run_point(mc.Point(cell, corner, vl, vh, samples, seed, netlist, process), text, info, load)
    mc.write_point(pt, build / "mc")
    if rows is not None:
        rows.extend(pt.rows)
    return text, info, load, mc.summary(pt)


def _down_load(cell: str, corner: str) -> float:
    """A down-shifter's bench load: that of its drive (_xN), sg13g2_LevelDown at the X1 load."""
    import re

    from tide_step.charz import dnlc
    m = re.search(r"_x(\d+)$", cell)
    return dnlc.load_for(int(m.group(1)) if m else 1, corner)


def run_down(job, samples, search_samples, target, seed) -> dict:
    """A down-shifter (or sg13g2_LevelDown, at the X1 load) through tide_step.charz.mc_down: nominal point and the
    lowest VDDL (of the output supply) at which `target` still convert."""
    from tide_step.charz import dnlc, mc_down
    cell, corner, netlist = job
    text, load = dnlc.netlist(cell, netlist), _down_load(cell, corner)
    _, _, vl, vh = sim.CORNERS[corner]
    pt = mc_down.run_point(mc.Point(cell, corner, vl, vh, samples, seed, netlist), text, load)
    low, trail = mc_down.vddl_search(text, cell, corner, search_samples, seed, netlist, load, target)
    tplh, tphl = _delays_ps(pt.rows)
    return {"cell": cell, "corner": corner, "netlist": netlist, "load": load, "nominal": mc_down.summary(pt),
            "lowest_vddl": low, "bench": "mc_down",
            "search": [{"vddl": s["vddl"], "converts": s["converts"], "samples": search_samples,
                        "simulated": s["simulated"], "stopped_early": s["stopped_early"]} for s in trail],
            "tplh_ps": tplh, "tphl_ps": tphl}


BENCH_CODE = ("charz/mc.py", "charz/mc_down.py", "charz/sim.py", "studies/study.py")


def fingerprint(job, samples: int, search_samples: int, target: float, seed: int, build: Path) -> str:
    """What a point's result depends on: the deck of its nominal point (netlist as simulated, extracted or
    schematic; models, corner, supplies, load, bench), the search settings and the bench code. A point of an
    earlier run (--reuse) is taken only when its fingerprint is this one."""
    import hashlib
    cell, corner, netlist = job
    _, _, vl, vh = sim.CORNERS[corner]
    if is_down(cell):
        from tide_step.charz import dnlc, mc_down
        deck = mc_down.deck(dnlc.netlist(cell, netlist), cell, corner, vl, vh, samples, seed, _down_load(cell, corner))
    else:
        text, info = mc.load_cell(cell, Path("cells"), build, extracted=netlist == "extracted")
        deck = mc.deck(text, info, corner, vl, vh, samples, seed, mc.default_load(info))
    h = hashlib.sha256(deck.encode())
    h.update(f"{search_samples} {target}".encode())
    root = Path(__file__).resolve().parents[1]
    for f in BENCH_CODE:
        h.update((root / f).read_bytes())
    return h.hexdigest()[:16]


def run(job, samples, search_samples, target, seed, build: Path) -> dict:
    res = _run(job, samples, search_samples, target, seed, build)
    res["fingerprint"] = fingerprint(job, samples, search_samples, target, seed, build)
    return res


def _run(job, samples, search_samples, target, seed, build: Path) -> dict:
    cell, corner, netlist = job
    if is_down(cell):
        return run_down(job, samples, search_samples, target, seed)
    rows: list[dict] = []
    text, info, load, nominal = nominal_point(cell, corner, netlist, samples, seed, build, rows=rows)
    tplh, tphl = _delays_ps(rows)
    res = {"cell": cell, "corner": corner, "netlist": netlist, "load": load, "nominal": nominal,
           "bench": "mc", "tplh_ps": tplh, "tphl_ps": tphl}
    low, trail = mc.vddl_search(text, info, corner, search_samples, seed, target, netlist, load, False,
                                nominal=res["nominal"])
    res.update(lowest_vddl=low, search=[{"vddl": s["vddl"], "converts": s["converts"], "samples": s["samples"],
                                         "simulated": s.get("simulated", s["samples"]),
                                         "stopped_early": s.get("stopped_early", False)} for s in trail])
    return res


def _down_criterion() -> str:
    from tide_step.charz.mc_down import CRITERION
    return CRITERION


def write_json(path: Path, results: list[dict], a) -> None:
    """reports/mc_study.json: what the datasheets plot (tide_step.views.datasheet_data.read_mc), small enough to commit."""
    cmd = (f"python -m tide_step.studies.study --samples {a.samples} --search-samples {a.search_samples} --yield {a.target} "
           f"--seed {a.seed} --corners {','.join(a.corners)}" + (f" --cells {a.cells}" if a.cells else "") + (" --extracted-only" if a.extracted_only else ""))
    keep = ("cell", "corner", "netlist", "vddl", "vddh", "samples", "seed", "pre_layout", "variation", "converts",
            "fraction", "ci95", "stats")
    pts = [{"cell": r["cell"], "corner": r["corner"], "netlist": r["netlist"], "bench": r.get("bench", "mc"),
            "load": r["load"], "lowest_vddl": r["lowest_vddl"],
            "nominal": {k: r["nominal"][k] for k in keep if k in r["nominal"]},
            "search": [{k: s[k] for k in ("vddl", "converts", "samples", "simulated", "stopped_early") if k in s}
                       for s in r["search"]],
            "tplh_ps": r["tplh_ps"], "tphl_ps": r["tphl_ps"]} for r in results]
    doc = {"command": cmd, "target": a.target, "samples": a.samples, "search_samples": a.search_samples,
           "seed": a.seed, "corners": a.corners, "convention": sim.CONVENTION,
           "about": "Monte Carlo study (reports/mc_study.md): per point the nominal summary (tide_step.charz.mc.summary; "
                    "mc_down.summary for the down-shifters), the VDDL search steps (a step stopped_early ended "
                    "once more samples failed than the target allows) and the tPLH/tPHL of every converting "
                    "sample at nominal supplies, ps.",
           "points": pts}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".part")
    tmp.write_text(json.dumps(doc, separators=(",", ":")))
    tmp.replace(path)


def _stat(s: dict, key: str, scale: float, fmt: str = "{:.3g}") -> str:
    st = s["stats"].get(key)
    if not st:
        return "n/a"
    return f"{fmt.format(st['mean'] * scale)} ± {fmt.format(st['sigma'] * scale)}"


def _dc_state(s: dict) -> str:
    return f"{s['dc_state_ok']}/{s['samples']}" if "dc_state_ok" in s else "n/a"


def write_report(path: Path, results: list[dict], a, secs: float, plots: list[str]) -> None:
    lines = ["# Monte Carlo study of the release-1 level converters", "",
             f"Written by `python -m tide_step.studies.study --samples {a.samples} --search-samples {a.search_samples} "
             f"--yield {a.target} --seed {a.seed} --corners {','.join(a.corners)}` in {secs / 60:.1f} min "
             "(every figure below is from that run" + (
                 f"; {a.reused} of {len(results)} points were taken from {', '.join(shown(f) for f in a.reuse)}, the "
                 "results of an earlier run whose deck (netlist as simulated, models, supplies, load), search settings and bench code "
                 "were the very same (study.fingerprint), and the others run now" if getattr(a, "reused", 0) else "")
             + ").", "",
             "Bench (tide_step/charz/mc.py): the kit's mismatch sections (mos_<corner>_mismatch, per-device agauss), all "
             "samples of a point in one ngspice session, seeded. A steps 0 -> VDDL at 2 ns and back at 12 ns "
             "(50 ps edges); EN at VDDL. A sample converts if Y is beyond 90 % / within 10 % of VDDH 5 ns after each "
             "edge, both 50 % delays are under 5 ns and the transient completes. Load: 4x the input cap of our "
             "inv_hv_x1 per unit drive. Corners: typ = tt, 25 C, VDDL 1.2 V, VDDH 3.3 V; slow = ss, 125 C, "
             "1.08 V / 3.0 V. Static current = the DC operating point of each sample, on its own mismatch draw: after the "
             "transient a two-point DC sweep holds A at 0 and then at VDDL ('DC state': samples whose two points "
             "settle with Y at opposite rails). Settling current = the transient's average supply current 0.1-2 ns "
             "before the next input edge, 8 ns after the last one (cells with floating nodes, such as the CMLC's "
             "mirror gates, are still settling there). "
             f"Lowest VDDL: bisection to 10 mV between 0.3 V and nominal, the same {a.search_samples} samples "
             f"(same seed) at each step, target {a.target:.0%} converting; a step stops as soon as more samples have "
             "failed than the target allows (it cannot pass any more). 'converts' gives the 95 % "
             "Clopper-Pearson interval. sg13g2_LevelUp runs through the same bench twice: its schematic (the kit's "
             "sg13g2_io.spi) and its layout cut from the kit's sg13g2_io.gds and Magic-extracted by the same recipe "
             "as our cells (tide_step.charz.kitref; a measurement reference, never shipped). Input loads against "
             "sg13g2_inv_1: see reports/level_converters.md.", "",
             f"Extraction convention: {sim.CONVENTION}.", "",
             "Down-shifters (dnlc_*, 3.3 V -> 1.2 V) and the kit's sg13g2_LevelDown: the bench of "
             f"tide_step.charz.mc_down ({_down_criterion()}); load: that of benches/dnlc (LevelDown at the X1 load); "
             "their lowest VDDL is the output supply's at nominal VDDH; I(VDDL) A=1 is their static current.", ""]
    sim_n = sum(st.get("simulated", st["samples"]) for r in results for st in r["search"][1:])
    all_n = sum(st["samples"] for r in results for st in r["search"][1:])
    lines += ["Down-shifters 3.3 V -> 1.2 V (dnlc_x1/x2/x4, 200 samples, typ and slow) against sg13g2_LevelDown: "
              "reports/down_shifters.md (`make downstudy`).", ""]
    lines += [f"Search cost: {sim_n} samples simulated below nominal VDDL, against {all_n} without the early stop.", ""]
    for corner in a.corners:
        lines += [f"## {corner}", "",
                  "| cell | netlist | converts (95 % CI) | lowest VDDL | tPLH ps | tPHL ps | I(VDDH) A=1 nA | "
                  "I(VDDH) A=0 nA | I(VDDL) A=1 nA | I(VDDL) A=0 nA | DC state | settling I(VDDH) A=1 nA | "
                  "settling I(VDDH) A=0 nA | VX V |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in results:
            if r["corner"] != corner:
                continue
            s = r["nominal"]
            low = "none" if r["lowest_vddl"] is None else f"{supply.least_text(r['lowest_vddl'])} V"
            lines.append(f"| {r['cell']} | {r['netlist']} | {s['converts']}/{s['samples']} "
                         f"({s['ci95'][0]:.3f}-{s['ci95'][1]:.3f}) | {low} | {_stat(s, 'tplh', 1e12)} | "
                         f"{_stat(s, 'tphl', 1e12)} | {_stat(s, 'ih_high', 1e9)} | {_stat(s, 'ih_low', 1e9)} | "
                         f"{_stat(s, 'il_high' if 'il_high' in s['stats'] else 'il_hi', 1e9)} | "
                         f"{_stat(s, 'il_low' if 'il_low' in s['stats'] else 'il_lo', 1e9)} | {_dc_state(s)} | "
                         f"{_stat(s, 'ihw_high', 1e9)} | {_stat(s, 'ihw_low', 1e9)} | {_stat(s, 'vx', 1)} |")
        lines.append("")
    for p in plots:
        lines.append(f"![{p}]({p})")
    lines.append("")
    path.write_text("\n".join(lines))


def plot(results: list[dict], out: Path) -> list[str]:
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return []
    names = []
    for corner in sorted({r["corner"] for r in results}):
        rs = [r for r in results if r["corner"] == corner and r["netlist"] == "extracted"] + \
             [r for r in results if r["corner"] == corner and r["cell"] == mc.KIT_LEVELUP and r["netlist"] == "schematic"]
        fig, ax = plt.subplots(figsize=(7, 3))
        ax.bar(range(len(rs)), [r["lowest_vddl"] or 0 for r in rs], color="#4878a8")
        ax.set_xticks(range(len(rs)), [r["cell"].replace("sg13g2_", "") + (" (sch)" if r["netlist"] == "schematic" else "") for r in rs], rotation=60, fontsize=7)
        ax.set_ylabel("lowest VDDL (V)")
        ax.set_title(f"lowest VDDL that converts, {corner}")
        fig.tight_layout()
        name = f"mc_lowest_vddl_{corner}.png"
        fig.savefig(out / name, dpi=80)
        plt.close(fig)
        names.append(name)
    return names


def process_study(samples: int, seed: int, n_jobs: int, build: Path, report: Path) -> None:
    """Global process variation on top of mismatch (the kit has it at tt only): each topology's X1 cell
    (extracted) and sg13g2_LevelUp at typ, nominal supplies, mismatch alone and process+mismatch side by side,
    same seed. Writes `report`."""
    cells = [(f"{t}_x1", "extracted") for t in TOPOLOGIES] + [(mc.KIT_LEVELUP, "extracted"),
                                                               (mc.KIT_LEVELUP, "schematic")]

    def one(job):
        (cell, netlist), proc = job
        return cell, netlist, proc, nominal_point(cell, "typ", netlist, samples, seed, build, proc)[3]
    t0 = time.perf_counter()
    with ThreadPoolExecutor(n_jobs) as ex:
        res = list(ex.map(one, [(c, p) for c in cells for p in (False, True)]))
    secs = time.perf_counter() - t0
    L = ["# Monte Carlo with global process variation (typ)", "",
         f"Written by `python -m tide_step.studies.study --process-only --samples {samples} --seed {seed}` in "
         f"{secs / 60:.1f} min. Same bench and criterion as reports/mc_study.md, typ (tt, 25 C, 1.2 V / 3.3 V). "
         "'mismatch': the kit's mos_tt_mismatch sections; 'process+mismatch': the kit's mos_tt_stat "
         "sections (global gauss draws of sg13g2_mos*_stat.lib) with the mismatch model files "
         "(`tide-step mc --process`). The kit has statistical sections for tt only, so there is no slow "
         f"process run. Extraction convention: {sim.CONVENTION}; sg13g2_LevelUp extracted from the kit GDS "
         "(tide_step.charz.kitref).", "",
         "| cell | netlist | variation | converts (95 % CI) | tPLH ps | tPHL ps | I(VDDH) A=1 nA | VX V |",
         "|---|---|---|---|---|---|---|---|"]
    for cell, netlist, proc, s in res:
        L.append(f"| {cell} | {netlist} | {'process+mismatch' if proc else 'mismatch'} | "
                 f"{s['converts']}/{s['samples']} ({s['ci95'][0]:.3f}-{s['ci95'][1]:.3f}) | {_stat(s, 'tplh', 1e12)} | "
                 f"{_stat(s, 'tphl', 1e12)} | {_stat(s, 'ih_high', 1e9)} | {_stat(s, 'vx', 1)} |")
    report.write_text("\n".join(L) + "\n")
    print(f"study: process variation -> {report}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.studies.study", description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--search-samples", type=int, default=200)
    ap.add_argument("--yield", dest="target", type=float, default=0.99)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--report", type=Path, default=Path("reports/mc_study.md"))
    ap.add_argument("--json", type=Path, default=Path("reports/mc_study.json"),
                    help="the small committed results the datasheets draw: per-step conversion fractions of the "
                         "VDDL search and per-sample delays at nominal supplies")
    ap.add_argument("--cells", default=None,
                    help="comma-separated subset of the study's cells (default: all of them)")
    ap.add_argument("--extracted-only", action="store_true", help="leave out the schematic rows")
    ap.add_argument("--reuse", type=Path, nargs="+", default=[],
                    help="results of earlier runs (build/mc/study.json, or build/mc/study.partial.json of a run that "
                         "did not finish): a point whose deck, search settings and bench code are the very same "
                         "(study.fingerprint) is taken as it is, only the others run")
    ap.add_argument("--process-only", action="store_true",
                    help="only the global-process table (X1 cells and sg13g2_LevelUp at typ) -> reports/mc_process.md")
    a = ap.parse_args(argv)
    if a.process_only:
        process_study(a.samples, a.seed, a.j, a.build, a.report.parent / "mc_process.md")
        return 0
    a.corners = a.corners.split(",")
    todo = jobs(a.corners)
    if a.cells:
        want = set(a.cells.split(","))
        unknown = want - {c for c, _, _ in todo}
        if unknown:
            print(f"study: unknown cell(s) {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        todo = [j for j in todo if j[0] in want]
    if a.extracted_only:
        todo = [j for j in todo if j[2] == "extracted"]
    t0 = time.perf_counter()
    old = {}
    for f in a.reuse:
        if not f.is_file():
            print(f"study: --reuse {f}: no such file", file=sys.stderr)
            return 2
        for r in json.loads(f.read_text()):
            if r.get("fingerprint"):
                old[(r["cell"], r["corner"], r["netlist"])] = r
    if old:
        # a point is taken over only when its deck, search settings and bench code are the very same
        with ThreadPoolExecutor(a.j) as ex:
            now = dict(zip(map(tuple, todo), ex.map(
                lambda j: fingerprint(j, a.samples, a.search_samples, a.target, a.seed, a.build)
                if tuple(j) in old else None, todo)))
        old = {k: r for k, r in old.items() if now.get(k) == r["fingerprint"]}
    a.reused = sum(1 for j in todo if tuple(j) in old)
    results = []
    (a.build / "mc").mkdir(parents=True, exist_ok=True)
    partial = a.build / "mc" / "study.partial.json"   # every point as it completes: a run cut short keeps them
    done: list[dict] = []

    lock = threading.Lock()

    def checkpoint(r: dict) -> None:
        with lock:   # the callbacks run in the worker threads
            done.append(r)
            tmp = partial.with_suffix(".part")
            tmp.write_text(json.dumps(done))
            tmp.replace(partial)
    with ThreadPoolExecutor(a.j) as ex:
        futs = [None if tuple(j) in old else ex.submit(run, j, a.samples, a.search_samples, a.target, a.seed, a.build)
                for j in todo]
        for f in futs:
            if f is not None:
                f.add_done_callback(lambda f: f.exception() is None and checkpoint(f.result()))
        for k, (j, f) in enumerate(zip(todo, futs)):
            results.append(old[tuple(j)] if f is None else f.result())
            print(f"\r[{k + 1}/{len(todo)}] {results[-1]['cell']} {results[-1]['corner']} "
                  f"{results[-1]['netlist']}", end="", file=sys.stderr, flush=True)
    print(file=sys.stderr)
    secs = time.perf_counter() - t0
    (a.build / "mc" / "study.json").write_text(json.dumps(results, indent=1))
    partial.unlink(missing_ok=True)
    write_json(a.json, results, a)
    plots = plot(results, a.report.parent)
    write_report(a.report, results, a, secs, plots)
    print(f"study: {len(results)} points -> {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
