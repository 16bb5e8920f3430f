"""Monte Carlo of the down-shifters (3.3 V A -> 1.2 V Y) in one ngspice session per point, like tide_step.charz.mc
(which is built for up-converters: A swings to VDDL, Y to VDDH).

    python -m tide_step.charz.mc_down dnlc_x1 [--samples 200] [--corner typ,slow] [--schematic] [--vddl-search]
    python -m tide_step.charz.mc_down sg13g2_LevelDown ...          # the kit's cell, extracted from the kit GDS

Per sample: A steps 0 -> VDDH at T_RISE and back at T_FALL (50 ps edges), then ramps 0 -> VDDH -> 0 over
2 x T_RAMP (input thresholds: A where Y passes VDDL/2 on the way up and down). Conversion criterion: Y beyond
90 % of VDDL / within 10 % of it SETTLE after the two steps, both delays measured inside SETTLE, and the
transient reaches its end. Mismatch: the kit's mos_<corner>_mismatch sections (MOS only; the kit cell's
rppd and diodes keep their nominal models). Extracted netlists use pre_layout=0 (tide_step.charz.dnlc).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from tide_step import supply
from tide_step.charz import dnlc, sim
from tide_step.charz.mc import Point, clopper_pearson, control, read_samples
from tide_step.errors import UserError

T_RISE, T_FALL, T_RAMP0, T_RAMP = 2e-9, 12e-9, 22e-9, 50e-9
T_STOP = T_RAMP0 + 2 * T_RAMP + 1e-9
SETTLE = 5e-9
EDGE = 50e-12
TSTEP = 20e-12
UNSET = 9.99e99
TRAN_FIELDS = ["tplh", "tphl", "yhi", "ylo", "vt_up", "vt_dn", "ilw_hi", "ilw_lo", "tend"]
DC_FIELDS = ["il_hi", "il_lo", "ih_hi", "ih_lo"]
# il_*/ih_*: static current from VDDL / VDDH, the DC operating point of the sample's own mismatch draw with A held
# at VDDH (hi) and 0 (lo), as tide_step.charz.mc; ilw_*: the transient's average 0.1-2 ns before the next edge.
FIELDS = TRAN_FIELDS[:-1] + DC_FIELDS + ["tend"]
CRITERION = (f"A 0 -> VDDH at {T_RISE * 1e9:.0f} ns and back at {T_FALL * 1e9:.0f} ns (50 ps edges); converts if Y "
             f"> 0.9 VDDL and < 0.1 VDDL {SETTLE * 1e9:.0f} ns after the edges, with both 50 % delays inside that "
             f"time. Thresholds: A ramps 0 -> VDDH -> 0 over {T_RAMP * 1e9:.0f} ns each way; VT+ / VT- = A where Y "
             "passes VDDL/2.")


def deck(text: str, cell: str, corner: str, vddl: float, vddh: float, samples: int, seed: int, load: float,
         ramp: bool = True) -> str:
    """ramp=False (the VDDL search) stops after the two steps: no thresholds, a fifth of the time."""
    sec, temp, _, _ = sim.CORNERS[corner]
    t_stop = T_STOP if ramp else T_RAMP0
    inst = dnlc._inst(text, cell, None)
    r0, r1 = T_RAMP0, T_RAMP0 + T_RAMP
    blocks = []
    for k in range(samples):
        blocks.append(f"""reset
tran {TSTEP} {t_stop}
let tend = time[length(time) - 1]
{chr(10).join(f'let {f} = {UNSET}' for f in TRAN_FIELDS if f != 'tend')}
meas tran tplh trig v(a) val={vddh / 2} rise=1 targ v(y) val={vddl / 2} rise=1
meas tran tphl trig v(a) val={vddh / 2} fall=1 targ v(y) val={vddl / 2} fall=1
meas tran yhi find v(y) at={T_RISE + SETTLE}
meas tran ylo find v(y) at={T_FALL + SETTLE}
meas tran vt_up find v(a) when v(y)={vddl / 2} rise=2
meas tran vt_dn find v(a) when v(y)={vddl / 2} fall=2
meas tran ilw_hi avg i(vl) from={T_FALL - 2e-9} to={T_FALL - 0.1e-9}
meas tran ilw_lo avg i(vl) from={r0 - 2e-9} to={r0 - 0.1e-9}
echo "SAMPLE {k} {' '.join('$&' + f for f in TRAN_FIELDS)}"
dc va 0 {vddh} {vddh}
{chr(10).join(f'let {f} = {UNSET}' for f in DC_FIELDS)}
meas dc il_lo find i(vl) at=0
meas dc ih_lo find i(vh) at=0
meas dc il_hi find i(vl) at={vddh}
meas dc ih_hi find i(vh) at={vddh}
echo "DCPOINT {k} {' '.join('$&' + f for f in DC_FIELDS)}"
destroy all""")
    return f"""* tide-step mc_down: {cell} {corner} VDDL={vddl} VDDH={vddh} samples={samples} seed={seed}
.lib cornerMOSlv.lib {sec}_mismatch
.lib cornerMOShv.lib {sec}_mismatch
.lib cornerRES.lib {dnlc.RES[corner]}
.include diodes.lib
.temp {temp}
{text}
Vh vddh 0 {vddh}
Vl vddl 0 {vddl}
Va a 0 pwl(0 0 {T_RISE} 0 {T_RISE + EDGE} {vddh} {T_FALL} {vddh} {T_FALL + EDGE} 0 {r0} 0 {r1} {vddh} {r1 + T_RAMP} 0)
{inst}
Cl y 0 {load}
{control(seed, blocks)}"""


def judge(r: dict, vddl: float, t_stop: float = T_STOP) -> dict:
    reasons = []
    if not r["tend"] >= t_stop * 0.999:
        reasons.append("transient did not converge")
    if not r["yhi"] > 0.9 * vddl:
        reasons.append(f"Y high only {r['yhi']:.3f} V")
    if not r["ylo"] < 0.1 * vddl:
        reasons.append(f"Y low {r['ylo']:.3f} V")
    for k in ("tplh", "tphl"):
        if not (0 < r[k] < SETTLE):
            reasons.append(f"no {k}")
    r["converts"] = not reasons
    r["reason"] = "; ".join(reasons)
    return r


def run_point(pt: Point, text: str, load: float, max_failures: int | None = None, ramp: bool = True) -> Point:
    """All samples in one ngspice session; with max_failures the session stops once more have failed. Supplies
    outside supply.check's ranges (a down-shifter: input VDDH, output VDDL below it) are refused first."""
    supply.check(pt.vddl, pt.vddh, "down", where=f" for {pt.cell} {pt.corner}")
    wd = Path(tempfile.mkdtemp(prefix="tide_mcd_"))
    try:
        shutil.copy(sim.KIT / "libs.tech/ngspice/.spiceinit", wd / ".spiceinit")
        (wd / "mc.sp").write_text(deck(text, pt.cell, pt.corner, pt.vddl, pt.vddh, pt.samples, pt.seed, load, ramp))
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(sim.KIT.parent), OMP_NUM_THREADS="1")
        p = subprocess.Popen(["ngspice", "-b", "mc.sp"], cwd=wd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, env=env)
        failures, tail = 0, []
        for r in read_samples(p.stdout, TRAN_FIELDS, DC_FIELDS, ("il_hi", "il_lo", "ih_hi", "ih_lo", "ilw_hi", "ilw_lo"),
                              tail):
            pt.rows.append(judge(r, pt.vddl, T_STOP if ramp else T_RAMP0))
            failures += not pt.rows[-1]["converts"]
            if max_failures is not None and failures > max_failures:
                p.kill()
                pt.stopped_early = True
                break
        p.wait()
        if not pt.stopped_early and len(pt.rows) != pt.samples:
            raise RuntimeError(f"ngspice ended after {len(pt.rows)} of {pt.samples} samples:\n{''.join(tail)}")
        return pt
    finally:
        shutil.rmtree(wd, ignore_errors=True)


def summary(pt: Point) -> dict:
    import numpy as np
    k, n = sum(pt.converted), len(pt.rows)
    lo, hi = clopper_pearson(k, n)
    out = {"cell": pt.cell, "corner": pt.corner, "vddl": pt.vddl, "vddh": pt.vddh, "samples": n, "seed": pt.seed,
           "netlist": pt.netlist, "converts": k, "fraction": k / n if n else math.nan, "ci95": [lo, hi], "stats": {}}
    ok = [r for r in pt.rows if r["converts"]]
    for f in FIELDS[:-1]:
        v = np.array([r[f] for r in (ok if f not in ("il_hi", "il_lo", "ih_hi", "ih_lo", "ilw_hi", "ilw_lo") else pt.rows) if not math.isnan(r[f])])
        if v.size:
            out["stats"][f] = {"mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if v.size > 1 else 0.0,
                               "min": float(v.min()), "max": float(v.max()), "n": int(v.size)}
    out["failures"] = sorted({r["reason"] for r in pt.rows if not r["converts"]})[:5]
    return out


def vddl_search(text: str, cell: str, corner: str, samples: int, seed: int, netlist: str, load: float,
                target: float = 0.99, lo: float = 0.3, step: float = 0.01) -> tuple[float | None, list[dict]]:
    """Lowest VDDL (to `step`) with >= target converting at the corner's nominal VDDH; same seed each step."""
    _, _, vnom, vh = sim.CORNERS[corner]
    allowed = math.floor((1 - target) * samples + 1e-9)
    trail = []

    def ok(v: float) -> bool:
        pt = run_point(Point(cell, corner, round(v, 3), vh, samples, seed, netlist), text, load, allowed, ramp=False)
        s = {"vddl": pt.vddl, "simulated": len(pt.rows), "converts": sum(pt.converted), "stopped_early": pt.stopped_early}
        trail.append(s)
        return not pt.stopped_early and sum(pt.converted) >= target * samples

    if not ok(vnom):
        return None, trail
    a, b = lo, vnom
    if ok(a):
        return a, trail
    while b - a > step + 1e-9:
        mid = round((a + b) / 2, 3)
        if ok(mid):
            b = mid
        else:
            a = mid
    return b, trail


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.charz.mc_down", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("--vddl-search", action="store_true")
    ap.add_argument("--target", type=float, default=0.99)
    ap.add_argument("--drive", type=int, default=None, help="bench load drive (default: the cell's _xN)")
    ap.add_argument("--out", type=Path, default=dnlc.BUILD / "mc_down")
    a = ap.parse_args(argv)
    from tide_step.cli import guard
    return guard(lambda: _main(a))


def _main(a) -> int:
    for corner in a.corner.split(","):   # before any extraction or output
        if corner not in sim.CORNERS:
            raise UserError(f"mc_down: unknown corner {corner!r} (known: {', '.join(sim.CORNERS)})")
        _, _, vl, vh = sim.CORNERS[corner]
        supply.check(vl, vh, "down", where=f" at {corner}")
    kind = "schematic" if a.schematic else "extracted"
    text = dnlc.netlist(a.cell, kind)
    m = re.search(r"_x(\d+)$", a.cell)
    drive = a.drive or (int(m.group(1)) if m else 1)
    a.out.mkdir(parents=True, exist_ok=True)
    for corner in a.corner.split(","):
        load = dnlc.load_for(drive, corner)
        _, _, vl, vh = sim.CORNERS[corner]
        stem = f"{a.cell}_{corner}_{kind}_n{a.samples}_s{a.seed}"
        if a.vddl_search:
            v, trail = vddl_search(text, a.cell, corner, a.samples, a.seed, kind, load, a.target)
            res = {"cell": a.cell, "corner": corner, "netlist": kind, "samples": a.samples, "seed": a.seed,
                   "target": a.target, "load": load, "lowest_vddl": v, "steps": trail, "criterion": CRITERION}
            (a.out / f"{stem}_search.json").write_text(json.dumps(res, indent=1))
            print(f"{a.cell} {corner} ({kind}, load {load * 1e15:.1f} fF): lowest VDDL with >= {a.target:.0%} "
                  f"converting at VDDH={vh}: {'none up to nominal' if v is None else f'{v:.3f} V'}")
            continue
        pt = run_point(Point(a.cell, corner, vl, vh, a.samples, a.seed, kind), text, load)
        s = summary(pt)
        s["load"], s["criterion"] = load, CRITERION
        (a.out / f"{stem}.json").write_text(json.dumps(s, indent=1))
        st = s["stats"]
        f = lambda k, sc, u, nd=0: (f"{st[k]['mean'] * sc:.{nd}f} +- {st[k]['sigma'] * sc:.{nd}f} {u}"  # noqa: E731
                                    if k in st else "n/a")
        print(f"{a.cell} {corner} ({kind}, load {load * 1e15:.1f} fF): converts {s['converts']}/{s['samples']} "
              f"(95 % CI {s['ci95'][0]:.3f}-{s['ci95'][1]:.3f}); tPLH {f('tplh', 1e12, 'ps')}, tPHL "
              f"{f('tphl', 1e12, 'ps')}; VT+ {f('vt_up', 1e3, 'mV')}, VT- {f('vt_dn', 1e3, 'mV')}; "
              f"I(VDDL) A=1 {f('il_hi', 1e12, 'pA')}, A=0 {f('il_lo', 1e12, 'pA')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
