"""mc: extraction plus ngspice Monte Carlo of one level converter in ONE ngspice session per point.

A point is (cell, corner, VDDL). The deck repeats `reset; tran; meas` once per sample under the kit's
mismatch sections (mos_<corner>_mismatch; `reset` redraws every agauss), seeded with `setseed`.
Conversion criterion (stated in every report): with A stepping 0 -> VDDL at T_RISE and back at T_FALL
(50 ps edges), Y must be beyond 90 % of VDDH (for the level it should reach) and within 10 % of it for
the other level, SETTLE after each edge, and the transient must reach its end."""
from __future__ import annotations

import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from tide_step import supply
from tide_step.charz import sim
from tide_step.errors import UserError
from tide_step.netlist import Subckt, cell_in
from tide_step.signoff import check

T_RISE, T_FALL, T_STOP = 2e-9, 12e-9, 22e-9
SETTLE = 5e-9          # Y must be full swing this long after each input edge
EDGE = 50e-12
# Print step; it also caps ngspice's internal step. 20 ps instead of 5 ps halves the run time and moved the
# spblc_x1 typ mean tPLH by 1 ps of 504 (measured side by side, 20 samples, same seed).
TSTEP = 20e-12
UNSET = 9.99e99       # a meas that fails leaves this; read back as NaN
TRAN_FIELDS = ["tplh", "tphl", "trise", "tfall", "yhi", "ylo", "ihw_low", "ilw_low", "ihw_high", "ilw_high",
               "e_rise", "e_fall", "vx", "tend"]
DC_FIELDS = ["ih_low", "il_low", "ih_high", "il_high", "ydc_low", "ydc_high"]
FIELDS = TRAN_FIELDS[:-1] + DC_FIELDS + ["tend"]
# Static current (ih_*/il_*: from VDDH / VDDL with A held low / high) is the DC operating point of the sample's own
# mismatch draw: `dc Va 0 VDDL VDDL` after the transient, two points, the second continued from the first as a
# slow input would. ydc_* is Y at those points (the state the solver settled in). ihw_*/ilw_* are the transient's
# currents 0.1-2 ns before the next input edge (8 ns after the last one), kept as the settling current: in cells
# with floating nodes (CMLC: M, M2, X, X2) the input edge's coupling kick decays there in subthreshold for
# hundreds of ns, so that window measures a settling tail, not the static current.
CURRENTS = ("ih_low", "il_low", "ih_high", "il_high", "ihw_low", "ilw_low", "ihw_high", "ilw_high")


@dataclass
class Point:
    cell: str
    corner: str
    vddl: float
    vddh: float
    samples: int
    seed: int
    netlist: str            # "extracted" or "schematic"
    process: bool = False   # global process variation (kit *_stat) on top of mismatch
    rows: list[dict] = field(default_factory=list)
    stopped_early: bool = False   # ended on purpose after too many failures (a search step that cannot pass)

    @property
    def converted(self) -> list[bool]:
        return [r["converts"] for r in self.rows]


@dataclass(frozen=True)
class Cell:
    """What the bench needs of a cell: its name, whether Y follows A, whether it has a node VX, pin -> bench net."""
    name: str
    noninverting: bool
    has_vx: bool
    nets: tuple[tuple[str, str], ...]
    drive: int = 1


BENCH_NETS = (("A", "a"), ("EN", "en"), ("Y", "y"), ("VDDL", "vddl"), ("VDDH", "vddh"), ("VSS", "0"))
DEFAULT_RULES, DEFAULT_TEMPLATE = Path("rules/sg13g2.yaml"), Path("tmpl/two_rail.yaml")
KIT_LEVELUP = "sg13g2_LevelUp"  # the kit's shifter (sg13g2_io): pins i o vdd iovdd vss; extracted via kitref


def cell_info(sub: Subckt) -> Cell:
    m = re.search(r"_x(\d+)$", sub.name)
    return Cell(sub.name, polarity(sub), "VX" in ({d.d for d in sub.devices} | {d.s for d in sub.devices}),
                BENCH_NETS, int(m.group(1)) if m else 1)


def kit_levelup() -> tuple[str, Cell]:
    from tide_step.charz.benches import kit_levelup as text
    nets = (("i", "a"), ("o", "y"), ("vdd", "vddl"), ("iovdd", "vddh"), ("vss", "0"))
    return text(), Cell(KIT_LEVELUP, True, False, nets)


DEFAULT_RULES, DEFAULT_TEMPLATE = Path("rules/sg13g2.yaml"), Path("tmpl/two_rail.yaml")
def kit_levelup_extracted(build: Path) -> tuple[str, Cell]:
    """sg13g2_LevelUp cut from the kit GDS and Magic-extracted (tide_step.charz.kitref), ports A Y VDDL VDDH VSS."""
    from tide_step.charz import kitref
    return kitref.extracted(kitref.LEVELUP, build), Cell(KIT_LEVELUP, True, False, BENCH_NETS)


def load_cell(cell: str, cells_dir: Path, build: Path, extracted: bool, rules_path: Path = DEFAULT_RULES,
              template_path: Path = DEFAULT_TEMPLATE) -> tuple[str, Cell]:
    """(SPICE text, bench info). Extracted netlists follow sim.CONVENTION (kit MOS pre_layout=0)."""
    if cell == KIT_LEVELUP:
        return kit_levelup_extracted(build) if extracted else kit_levelup()
    text, sub = cell_netlist(cell, cells_dir, build, extracted, rules_path, template_path)
    return text, cell_info(sub)


def cell_netlist(cell: str, cells_dir: Path, build: Path, extracted: bool,
                 rules_path: Path = DEFAULT_RULES, template_path: Path = DEFAULT_TEMPLATE) -> tuple[str, Subckt]:
    """SPICE text of the cell: the Magic extraction of build/cells/<cell>.gds (redone whenever it is older
    than the GDS; the GDS is synthesised first, with the given rule table and template, when it is missing
    or older than cells/<cell>.cir), or the schematic from cells/<cell>.cir. The extracted netlist is
    canonicalised (check.canonical_spice): the same layout gives the same deck and the same numbers."""
    cdl = cells_dir / f"{cell}.cir"
    sub = cell_in(cdl, cell, f"cell {cell}", "no netlist for")
    if not extracted:
        return sim.spice_subckt(sub), sub
    gds = build / "cells" / f"{cell}.gds"
    if not gds.exists() or gds.stat().st_mtime_ns < cdl.stat().st_mtime_ns:
        from tide_step.layout import synth
        why = "missing" if not gds.exists() else f"older than {cdl}"
        print(f"mc: {gds} {why}: synthesising {cell} ({rules_path}, {template_path})", file=sys.stderr)
        r, t, geo = synth.load_context(rules_path, template_path)
        synth.synth_all([cdl], r, t, geo, build / "cells", png=False)
    out = build / "mc" / "extract" / cell
    spice = out / f"{cell}.spice"
    if not spice.exists() or spice.stat().st_mtime_ns < gds.stat().st_mtime_ns:
        spice = check.magic_extract(gds, cell, out, mode="sim")
    if spice.stat().st_mtime_ns < gds.stat().st_mtime_ns:
        raise UserError(f"cell {cell}: extraction {spice} is older than {gds}")
    return sim.extracted_netlist(spice.read_text()), sub


def polarity(sub: Subckt) -> bool:
    """True when Y follows A (non-inverting), from the cell's `*.TIDE function=Y=...` line."""
    from tide_step.layout.synth import cell_options
    f = cell_options(sub.path, sub).get("function", "")
    if "=" not in f:
        raise UserError(f"{sub.path}: cell {sub.name} has no `*.TIDE function=Y=...` line")
    expr = f.split("=", 1)[1].replace(" ", "")
    return not expr.startswith("!")


def process_sections(corner: str) -> str:
    """Global process variation plus mismatch: the kit's mos_tt_stat sections (their *_norm parameters and
    the *_stat.lib gauss draws) with the mismatch model files in place of the plain ones, read from the
    kit's corner files at run time. The kit has *_stat sections for tt only."""
    sec = sim.CORNERS[corner][0]
    models = sim.KIT / "libs.tech/ngspice/models"
    out = []
    for kind in ("lv", "hv"):
        path = models / f"cornerMOS{kind}.lib"
        text = path.read_text()
        start = text.find(f".LIB {sec}_stat")
        if start < 0:
            raise UserError(f"--process: {path} has no section {sec}_stat (the kit varies the process at tt only; "
                            "use --corner typ)")
        body = text[start:text.index(f".ENDL {sec}_stat", start)].splitlines()[1:]
        for ln in body:
            w = ln.split()
            if w[:1] == [".include"]:
                name = w[1].replace("_mod.lib", "_mod_mismatch.lib")
                if name.startswith(f"sg13g2_mos{kind}_mod"):
                    out.append(f".include {models / f'sg13g2_mos{kind}_mismatch.lib'}")
                out.append(f".include {models / name}")
            else:
                out.append(ln)
    return "\n".join(out)


def deck(text: str, cell: Cell, corner: str, vddl: float, vddh: float, samples: int, seed: int,
         load: float, mismatch: bool = True, process: bool = False) -> str:
    sec, temp, _, _ = sim.CORNERS[corner]
    lib = f"{sec}_mismatch" if mismatch else sec
    models = (process_sections(corner) if process else
              f".lib cornerMOSlv.lib {lib}\n.lib cornerMOShv.lib {lib}")
    inst = sim.instance(text, cell.name, dict(cell.nets))
    noninv = cell.noninverting
    rise_out, fall_out = ("rise", "fall") if noninv else ("fall", "rise")
    t_hi, t_lo = (T_RISE, T_FALL) if noninv else (T_FALL, T_RISE)  # input edge that makes Y rise / fall
    has_vx = cell.has_vx
    blocks = []
    for k in range(samples):
        blocks.append(f"""reset
tran {TSTEP} {T_STOP}
let tend = time[length(time) - 1]
{chr(10).join(f'let {f} = {UNSET}' for f in TRAN_FIELDS if f != 'tend')}
meas tran tplh trig v(a) val={vddl / 2} {'rise' if noninv else 'fall'}=1 targ v(y) val={vddh / 2} rise=1
meas tran tphl trig v(a) val={vddl / 2} {'fall' if noninv else 'rise'}=1 targ v(y) val={vddh / 2} fall=1
meas tran trise trig v(y) val={0.1 * vddh} rise=1 targ v(y) val={0.9 * vddh} rise=1
meas tran tfall trig v(y) val={0.9 * vddh} fall=1 targ v(y) val={0.1 * vddh} fall=1
meas tran yhi find v(y) at={t_hi + SETTLE}
meas tran ylo find v(y) at={t_lo + SETTLE}
meas tran ihw_high avg i(vh) from={T_FALL - 2e-9} to={T_FALL - 0.1e-9}
meas tran ilw_high avg i(vl) from={T_FALL - 2e-9} to={T_FALL - 0.1e-9}
meas tran ihw_low avg i(vh) from={T_STOP - 2e-9} to={T_STOP - 0.1e-9}
meas tran ilw_low avg i(vl) from={T_STOP - 2e-9} to={T_STOP - 0.1e-9}
let pw = -({vddh} * i(vh) + {vddl} * i(vl))
meas tran e_rise integ pw from={T_RISE - 0.1e-9} to={T_RISE + SETTLE}
meas tran e_fall integ pw from={T_FALL - 0.1e-9} to={T_FALL + SETTLE}
{'meas tran vx find v(x1.vx) at=' + repr(T_FALL - 0.2e-9) if has_vx else ''}
echo "SAMPLE {k} {' '.join('$&' + f for f in TRAN_FIELDS)}"
dc va 0 {vddl} {vddl}
{chr(10).join(f'let {f} = {UNSET}' for f in DC_FIELDS)}
meas dc ih_low find i(vh) at=0
meas dc il_low find i(vl) at=0
meas dc ydc_low find v(y) at=0
meas dc ih_high find i(vh) at={vddl}
meas dc il_high find i(vl) at={vddl}
meas dc ydc_high find v(y) at={vddl}
echo "DCPOINT {k} {' '.join('$&' + f for f in DC_FIELDS)}"
destroy all""")
    del rise_out, fall_out
    return f"""* tide-step mc: {cell.name} {corner} VDDL={vddl} VDDH={vddh} samples={samples} seed={seed}
{models}
.temp {temp}
{text}
Vh vddh 0 {vddh}
Vl vddl 0 {vddl}
Va a 0 pwl(0 0 {T_RISE} 0 {T_RISE + EDGE} {vddl} {T_FALL} {vddl} {T_FALL + EDGE} 0)
Ven en 0 {vddl}
{inst}
Cl y 0 {load}
{control(seed, blocks)}"""


def control(seed: int, blocks: list[str]) -> str:
    """The control section of a Monte Carlo deck: one ngspice thread, the seed, one block per sample."""
    return f""".options reltol=1e-3
.control
set num_threads=1
setseed {seed}
{chr(10).join(blocks)}
quit
.endc
.end
"""


def read_samples(stream, tran_fields: list[str], dc_fields: list[str], currents, tail: list[str]):
    """One dict per sample from a deck's `SAMPLE k <transient figures>` and `DCPOINT k <DC figures>` lines (a
    meas that failed, printed as its UNSET value or as text, reads NaN); the named supply currents are turned
    into the current the supply delivers (positive). `tail` keeps ngspice's last 20 lines for error messages."""
    part: dict = {}
    for line in stream:
        tail[:] = (tail + [line])[-20:]
        m = re.match(r"^(SAMPLE|DCPOINT) (\d+) (.*)$", line.strip())
        if not m:
            continue
        vals = [float(v) if _num(v) and float(v) < UNSET / 2 else math.nan for v in m.group(3).split()]
        if m.group(1) == "SAMPLE":   # the transient's figures; the sample is complete with its DC point
            part = {"k": int(m.group(2)), **dict(zip(tran_fields, vals))}
            continue
        if part.pop("k", None) != int(m.group(2)):
            raise RuntimeError(f"ngspice: DC point {m.group(2)} without its transient:\n{''.join(tail)}")
        r = {**part, **dict(zip(dc_fields, vals))}
        for f in currents:
            r[f] = -r[f]
        yield r


def run_point(pt: Point, text: str, sub: Cell, load: float, progress: bool = False,
              max_failures: int | None = None) -> Point:
    """All samples of one point in one ngspice session, read as they arrive. With `max_failures`, the session
    is stopped as soon as more samples than that have failed (the point can no longer reach its target);
    such a point is marked `stopped_early` and never written as a result. Supplies outside supply.check's
    ranges are refused before anything runs."""
    import shutil
    import tempfile
    supply.check(pt.vddl, pt.vddh, "up", where=f" for {pt.cell} {pt.corner}")
    wd = Path(tempfile.mkdtemp(prefix="tide_mc_"))
    try:
        shutil.copy(sim.KIT / "libs.tech/ngspice/.spiceinit", wd / ".spiceinit")
        (wd / "mc.sp").write_text(deck(text, sub, pt.corner, pt.vddl, pt.vddh, pt.samples, pt.seed, load,
                                                 process=pt.process))
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(sim.KIT.parent), OMP_NUM_THREADS="1")
        p = subprocess.Popen(["ngspice", "-b", "mc.sp"], cwd=wd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, env=env)
        t0 = time.perf_counter()
        failures = 0
        tail: list[str] = []
        for r in read_samples(p.stdout, TRAN_FIELDS, DC_FIELDS, CURRENTS, tail):
            pt.rows.append(judge(r, pt))
            failures += not pt.rows[-1]["converts"]
            if max_failures is not None and failures > max_failures:
                p.kill()
                pt.stopped_early = True
                break
            if progress:
                n = len(pt.rows)
                rate = n / max(time.perf_counter() - t0, 1e-9)
                bar = "#" * int(30 * n / pt.samples)
                print(f"\r{pt.cell} {pt.corner} VDDL={pt.vddl:.3f} [{bar:<30}] {n}/{pt.samples} {rate:.1f}/s",
                      end="", file=sys.stderr, flush=True)
        p.wait()
        if progress:
            print(file=sys.stderr)
        if pt.stopped_early:
            return pt
        if len(pt.rows) != pt.samples:
            text_tail = "".join(tail)
            if "could not find" in text_tail.lower() or "unknown subckt" in text_tail.lower():
                raise UserError(f"ngspice: missing model or subckt for {pt.cell}:\n{text_tail}")
            raise RuntimeError(f"ngspice ended after {len(pt.rows)} of {pt.samples} samples "
                               f"(exit {p.returncode}):\n{text_tail}")
        return pt
    finally:
        shutil.rmtree(wd, ignore_errors=True)


def _num(v: str) -> bool:
    try:
        float(v)
        return True
    except ValueError:
        return False


def judge(r: dict, pt: Point) -> dict:
    reasons = []
    if not r["tend"] >= T_STOP * 0.999:
        reasons.append("transient did not converge")
    if not r["yhi"] > 0.9 * pt.vddh:
        reasons.append(f"Y high only {r['yhi']:.3f} V")
    if not r["ylo"] < 0.1 * pt.vddh:
        reasons.append(f"Y low {r['ylo']:.3f} V")
    for k in ("tplh", "tphl"):
        if not (0 < r[k] < SETTLE):
            reasons.append(f"no {k}")
    r["converts"] = not reasons
    r["reason"] = "; ".join(reasons)
    return r


def clopper_pearson(k: int, n: int, conf: float = 0.95) -> tuple[float, float]:
    from scipy.stats import beta
    a = 1 - conf
    lo = 0.0 if k == 0 else float(beta.ppf(a / 2, k, n - k + 1))
    hi = 1.0 if k == n else float(beta.ppf(1 - a / 2, k + 1, n - k))
    return lo, hi


def summary(pt: Point) -> dict:
    import numpy as np
    k = sum(pt.converted)
    n = len(pt.rows)
    lo, hi = clopper_pearson(k, n)
    out = {"cell": pt.cell, "corner": pt.corner, "vddl": pt.vddl, "vddh": pt.vddh, "samples": n, "seed": pt.seed,
           "netlist": pt.netlist, "pre_layout": _pre_layout(pt.netlist), "variation": "process+mismatch" if pt.process else "mismatch", "converts": k, "fraction": k / n if n else math.nan, "ci95": [lo, hi], "stats": {}}
    ok = [r for r in pt.rows if r["converts"]]
    for f in FIELDS[:-1]:
        v = np.array([r[f] for r in (ok if f not in (*CURRENTS, "vx", "ydc_low", "ydc_high") else pt.rows)
                      if not math.isnan(r[f])])
        if v.size:
            out["stats"][f] = {"mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if v.size > 1 else 0.0,
                               "min": float(v.min()), "max": float(v.max()), "n": int(v.size)}
    out["failures"] = sorted({r["reason"] for r in pt.rows if not r["converts"]})[:5]
    out["dc_state_ok"] = sum(dc_state_ok(r, pt.vddh) for r in pt.rows)   # samples whose DC points hold Y at the rails
    return out


def dc_state_ok(r: dict, vddh: float) -> bool:
    """The two DC points of a sample settle in opposite full-swing states of Y (their currents are static ones)."""
    lo, hi = r.get("ydc_low", math.nan), r.get("ydc_high", math.nan)
    return bool((lo < 0.1 * vddh and hi > 0.9 * vddh) or (lo > 0.9 * vddh and hi < 0.1 * vddh))


def _pre_layout(netlist: str) -> str:
    """The MOS model pre_layout a netlist kind is simulated with (sim.CONVENTION)."""
    return f"{sim.PRE_LAYOUT_EXTRACTED}" if netlist == "extracted" else "kit default (1)"


def write_point(pt: Point, out: Path) -> Path:
    """CSV of every sample plus a JSON summary; written to temporary names and renamed, so an
    interrupted run leaves nothing that looks complete."""
    out.mkdir(parents=True, exist_ok=True)
    stem = (f"{pt.cell}_{pt.corner}_{pt.netlist}{'_process' if pt.process else ''}_vddl{pt.vddl:.3f}"
            f"_n{pt.samples}_s{pt.seed}")
    csv_tmp, js_tmp = out / (stem + ".csv.part"), out / (stem + ".json.part")
    with csv_tmp.open("w", newline="") as f:
        w = csv.DictWriter(f, ["sample", *FIELDS, "converts", "reason"])
        w.writeheader()
        for i, r in enumerate(pt.rows):
            w.writerow({"sample": i, **r})
    js_tmp.write_text(json.dumps(summary(pt), indent=1))
    csv_tmp.replace(out / (stem + ".csv"))
    js_tmp.replace(out / (stem + ".json"))
    return out / (stem + ".json")


_CIN_HV_X1: dict[str, float] = {}


def default_load(cell: Cell) -> float:
    """The release-1 bench load: 4x the input cap of our inv_hv_x1 (measured at typ in this run) per unit drive."""
    if "typ" not in _CIN_HV_X1:
        from tide_step.charz.benches import inv_hv_x1_cin
        _CIN_HV_X1["typ"] = inv_hv_x1_cin("typ")
    return 4 * _CIN_HV_X1["typ"] * cell.drive


def vddl_search(cell_text: str, sub: Cell, corner: str, samples: int, seed: int, target: float, netlist: str,
                load: float, progress: bool, lo: float = 0.3, step: float = 0.01,
                nominal: dict | None = None, process: bool = False) -> tuple[float | None, list[dict]]:
    """Lowest VDDL (to `step`) at which at least `target` of the samples convert; same seed at each step.
    `nominal` is the summary of this very point (same samples, seed, netlist) at nominal VDDL when the
    caller already has it, so it is not simulated twice."""
    _, _, vddl_nom, vddh = sim.CORNERS[corner]
    trail = []

    allowed = math.floor((1 - target) * samples + 1e-9)   # failures a passing step may have

    def frac(v: float) -> float:
        pt = run_point(Point(sub.name, corner, round(v, 3), vddh, samples, seed, netlist, process), cell_text, sub, load,
                       progress, max_failures=allowed)
        if pt.stopped_early:   # more than `allowed` failed: cannot reach the target whatever the rest do
            trail.append({"vddl": pt.vddl, "converts": sum(pt.converted), "samples": pt.samples,
                          "simulated": len(pt.rows), "fraction": 0.0, "stopped_early": True})
            return 0.0
        s = summary(pt)
        s["simulated"] = len(pt.rows)
        trail.append(s)
        return s["fraction"]

    if nominal is not None and (nominal["samples"], nominal["seed"], nominal["vddl"], nominal.get("variation")) == \
            (samples, seed, vddl_nom, "process+mismatch" if process else "mismatch"):
        trail.append(nominal)
        ok_nom = nominal["fraction"] >= target
    else:
        ok_nom = frac(vddl_nom) >= target
    if not ok_nom:
        return None, trail
    a, b = lo, vddl_nom           # a fails (assumed), b passes
    if frac(a) >= target:
        return a, trail
    while b - a > step + 1e-9:
        mid = round((a + b) / 2, 3)
        if frac(mid) >= target:
            b = mid
        else:
            a = mid
    return b, trail


def main(cell: str, samples: int, corners: list[str], seed: int, schematic: bool, vddl: float | None,
         search: bool, target: float, jobs: int, load: float | None, cells_dir: Path, build: Path,
         process: bool = False, rules_path: Path = DEFAULT_RULES, template_path: Path = DEFAULT_TEMPLATE) -> int:
    for c in corners:
        if c not in sim.CORNERS:
            raise UserError(f"unknown corner '{c}' (known: {', '.join(sim.CORNERS)})")
    for what, v, ok in (("--samples", samples, samples > 0), ("--jobs", jobs, jobs > 0),
                        ("--load", load, load is None or (load > 0 and math.isfinite(load))),
                        ("--yield", target, 0 < target <= 1)):
        if not ok:
            raise UserError(f"mc: {what} {v} is out of range (must be > 0{' and <= 1' if what == '--yield' else ''})")
    if vddl is not None:   # before anything is synthesised, extracted or written (supply.check: the ranges)
        for c in corners:
            try:
                supply.check(vddl, sim.CORNERS[c][3], "up", {"VDDL": "--vddl"}, where=f" at {c}")
            except UserError as e:
                raise UserError(f"mc: {e}") from None
    if vddl is not None and search:
        raise UserError("mc: --vddl and --vddl-search exclude each other (the search sets VDDL)")
    text, sub = load_cell(cell, cells_dir, build, extracted=not schematic, rules_path=rules_path,
                          template_path=template_path)
    netlist = "schematic" if schematic else "extracted"
    print(f"mc: {sim.CONVENTION}", file=sys.stderr)
    ld = load if load is not None else default_load(sub)
    out = build / "mc"
    progress = sys.stderr.isatty() and jobs <= 1

    def one(corner: str) -> str:
        if search:
            v, trail = vddl_search(text, sub, corner, samples, seed, target, netlist, ld, progress, process=process)
            res = {"cell": cell, "corner": corner, "netlist": netlist, "samples": samples, "seed": seed,
                   "target": target, "pre_layout": _pre_layout(netlist), "lowest_vddl": v, "steps": trail, "load": ld}
            path = out / f"{cell}_{corner}_{netlist}{'_process' if process else ''}_search_n{samples}_s{seed}.json"
            out.mkdir(parents=True, exist_ok=True)
            tmp = path.with_suffix(".part")
            tmp.write_text(json.dumps(res, indent=1))
            tmp.replace(path)
            return (f"{cell} {corner} ({netlist}): lowest VDDL with >= {target:.0%} of {samples} converting: "
                    f"{'none up to nominal' if v is None else f'{v:.3f} V'} -> {path}")
        _, _, vl, vh = sim.CORNERS[corner]
        pt = run_point(Point(cell, corner, vddl if vddl is not None else vl, vh, samples, seed, netlist, process), text,
                       sub, ld, progress)
        path = write_point(pt, out)
        s = summary(pt)
        st = s["stats"]
        fmt = lambda k, sc, u: (f"{st[k]['mean'] * sc:.3g} +- {st[k]['sigma'] * sc:.2g} {u}" if k in st else "n/a")  # noqa: E731
        return (f"{cell} {corner} ({netlist}, VDDL={pt.vddl:.3f} V, load {ld * 1e15:.0f} fF): converts "
                f"{s['converts']}/{s['samples']} (95 % CI {s['ci95'][0]:.3f}-{s['ci95'][1]:.3f}); tPLH "
                f"{fmt('tplh', 1e12, 'ps')}, tPHL {fmt('tphl', 1e12, 'ps')}, I(VDDH) A high {fmt('ih_high', 1e9, 'nA')}"
                f", VX {fmt('vx', 1, 'V')} -> {path}")

    if jobs > 1 and len(corners) > 1:
        from concurrent.futures import ThreadPoolExecutor  # each point is its own ngspice process
        with ThreadPoolExecutor(jobs) as ex:
            lines = list(ex.map(one, corners))
    else:
        lines = [one(c) for c in corners]
    print("\n".join(lines))
    return 0
