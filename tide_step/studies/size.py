"""size: mismatch-aware sizing of a level converter until its Monte Carlo yield holds at a target VDDL.

    tide-step size cclc_x1 --vddl 0.85,0.90 --corner typ,slow --yield 0.99 --samples 200 [--seed 1]
    python -m tide_step.studies.size --report reports/sizing.md [--cells cclc_x1,spblc_x1] [--samples 50 --confirm 200]

Each iteration: write the netlist (cells/CELL.cir with the sizes so far) -> tide_step.layout.synth -> Magic extraction
(sim.extract, kit MOS pre_layout=0) -> the kit-mismatch Monte Carlo of tide_step.charz.mc (same bench, same
conversion criterion, same seed) at the target VDDL of every corner. It stops when every corner converts
>= --yield of the samples, or when no legal step is predicted to help / the measured margin stopped
improving; the message names the limiting device (and the rule or limit that holds it).

## Method (why the step is mismatch-aware)

A sample fails at VDDL = V when its own lowest converting VDDL, Vmin, is above V. A sample converts when both
edges of A do, so Vmin = max(Vmin_rise, Vmin_fall), and the two edges are usually limited by different devices
(in a cross-coupled latch the A-rise edge is MN1 pulling B down against MP1, the A-fall edge MN2 against MP2).
On the extracted netlist of the current sizes, with the kit's NOMINAL models of the corner, `vmin()` bisects
(1 mV, one ngspice session) for each edge's Vmin0 under the Monte Carlo's criterion restricted to that edge
(vmin_deck: for the A-fall edge VDDL is high until the A-rise edge has settled), and again with one device
perturbed at a time:

* threshold: a DC source in series with the device's gate (all its extracted fingers) makes it weaker by
  delta = max(2 sigma_i, 10 mV), the same effect as a delvto draw; g_i = dVmin/d|Vth_i|;
* strength: its width x1.25 and, separately, its length x1.25 (extracted fingers scaled):
  h_i = dVmin/d ln W_i, hl_i = dVmin/d ln L_i. A change below 2.5 mV (twice the bisection's resolution) counts
  as no effect.

sigma_i is the kit's own mismatch sigma of that device, read from the kit's mismatch libraries
(`sg13g2_{lv,hv}_{n,p}mos_delvto_mm` / sqrt(W L m), W and L in um: Pelgrom). To first order
Vmin = Vmin0 + sum_i g_i dVth_i, so sigma(Vmin) = sqrt(sum_i (g_i sigma_i)^2) and the share
(g_i sigma_i)^2 / sum says which device's mismatch draw decides failure (the "deciding device" of the report;
all of this per edge, g, h, hl and sigma(Vmin) being the edge's own).
The failing samples of the Monte Carlo calibrate this model: when a fraction p in (0, 1) of the samples converts
at VDDL_t, the measured spread is (VDDL_t - Vmin0) / Phi^-1(p); the linear sigma is scaled to it (factor k_c
clamped to [0.5, 3]; it carries the kit's factuo/dW/dL terms and the non-linearity the gate-source model misses).
An iteration's Monte Carlo stops at its first failure beyond the allowed count; its p is then the upper bound
(samples - failures) / samples, which bounds the spread from below, so it can only raise k above 1. (Measured on
cclc_x1: Vmin0 0.831 V against 0.85 V predicted the target met with 5 mV to spare at k = 1, while the 7th
sample failed: without this the pass stopped there with no step.)
The predicted yield quantile per corner, for a step that scales device i's width by sw_i and length by sl_i, is

    q_c = max_e [Vmin0_ce + sum_i (h_ice ln sw_i + hl_ice ln sl_i) + z k_c sqrt(sum_i (g_ice sigma_i)^2 / (sw_i sl_i))],
    z = Phi^-1(yield), e in {A rise, A fall}.

Why per edge: a first-order model of the max of the two edges is wrong wherever they are close, and a latch that was
sized once sits there. Measured on cclc_x1 (extracted, typ): Vmin0 rise 0.915 V / fall 0.923 V; MN2 W dVmin/dlnW =
-188 mV on the fall edge, 0 on the rise edge, so the old single-Vmin model saw -29 mV (the max moved only until the
rise edge took over) and predicted -24 mV for MN2 W x2; the re-synthesised cell then measured 0.928 V (the rise
edge, now limiting). A longer MP1 helps the rise edge (-154 mV per ln L) and hurts the fall edge (+58), MP2 the
mirror image (-164 fall, +63 rise): on each edge one PMOS fights the pulling NMOS and the other has to lift the
opposite node, which the input edge kicks below 0 V through the NMOS gate-drain capacitance (C at -0.4 V after A
rises at VDDL 0.9 V, in the waveforms). So one-device L steps were measured as harmful on the single Vmin although
MP1 and MP2 L x2.5 together take typ Vmin0 from 0.923 to 0.832 V (measured on synthesised layouts). (Before, no L
move of MP1/MP2 was even considered: the contacted minimum width was 0.30000000000000004 um in floats, so a device
at 0.3 um failed the legality test for every move; legal_limits now rounds it.)

Moves: W x r, L x r (weaker, less mismatch), W and L x r (the pure Pelgrom move: ratio kept, sigma / r) and W / r, r
in {1.1, 1.25, 1.6, 2}, applied to one device or to any two devices together (the same move and ratio on both: a
matched pair such as MP1/MP2 or MN1/MN2, whose two halves each help one edge and hurt the other). The step is chosen
greedily: the move with the best predicted reduction of max_c (q_c - VDDL_t,c) per added footprint (fingers x (L +
contact column) x diffusion band, plus gate area: size.footprint), repeated until the prediction meets the target
with 5 mV to spare or the predicted gain reaches the trust region (80 mV; no device changes by more than x2 per
iteration). When the next iteration's measured prediction is not better, the step is rejected: back to the last
accepted sizes with half the trust region (a smaller step from the same model); below 5 mV the pass stops. Sizes are
snapped to the template grid (gate lengths to twice it: the gate is drawn centred on its column, and an L of 0.755
um gave off-grid poly and an extracted L of 0.75 um) and kept at or above the rule table's Gat.a1-a4 (gate length)
and the contacted finger width (a narrow device that shares its gate net with a widened one is widened to it, see
fit_fingers); a step the synthesiser refuses ends the pass with its rule named. So the step is sized by what the
failing samples need and by where the mismatch comes from, not by a blind search. `--method sweep` is the plain
comparison: every width x1.25 per iteration, same loop, same Monte Carlo.

The A-rise edge's bisection starts from the state A = 0 leaves at a converting VDDL (vmin_deck): solved at a low
VDDL, the latch's operating point could be its metastable middle, and the bisection then reported that the edge
converted far below where it does from a held state (cclc_x1 with its keeper MKB: MP1 L x1.25 measured 0.580 V
instead of 0.891 V, the steps built on it gained 5-7 mV per iteration where -64 mV was predicted, and eight
iterations ended at 0 % yield).

Output: the variant (cells/<topo>_lv_x<n>.cir) is written only when the confirming Monte Carlo, run on exactly its
devices, meets the yield at every corner; its header states that claim and a `*.SIZED` record of what it was
measured on (digest of its device cards and of the source cell's). A run that does not meet it removes an earlier
variant instead (publish). claim_problems finds a variant whose devices, or whose source cell's, were edited after
the run: its claim is then no run's measurement.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from tide_step import supply
from tide_step.charz import mc, sim
from tide_step.errors import UserError
from tide_step.netlist import MODELS, Device, Subckt, cell_in, parse_cdl

SEQUENCING_DEVICES = ("MKB", "MPD", "MNK")   # keepers and the power-up capacitor (tide_step.circuits.upconv SIZES)
TOPOLOGIES = {"tgblc_x1": "TGBLC", "spblc_x1": "SPBLC", "tgblcg_x1": "TGBLC-G", "cmlc_x1": "CMLC", "cclc_x1": "CCLC"}
DEFAULT_TARGETS = {"typ": 0.85, "slow": 0.90}
W_STEP = 1.25          # strength perturbation for h_i
MARGIN = 0.005         # V: the greedy step aims this far below the target
MAX_ITER = 10
GRID = 0.005           # um (template grid; checked again by synth)
LGRID = 2 * GRID       # um: gate lengths; the gate is drawn centred on its column (L/2 each side on the grid)
MAX_L = 4.0            # um: a gate longer than this is not a sizing step any more (stated limit, not a kit rule)
MAX_W = 20.0           # um total per device
NOISE = 0.0025         # V: a Vmin change this small is within the 1.1 mV bisection resolution (twice)
MAX_FACTOR = 2.0       # trust region: no device changes W, L or W*L by more than this in one iteration


# ------------------------------------------------------------------------------------------------ the kit's sigma
def pelgrom_coefficients() -> dict[str, float]:
    """delvto sigma coefficient (V um) per model, read from the kit's mismatch parameter files."""
    out = {}
    base = sim.KIT / "libs.tech/ngspice/models"
    for kind in ("lv", "hv"):
        text = (base / f"sg13g2_mos{kind}_mismatch.lib").read_text()
        for pol in ("n", "p"):
            m = re.search(rf"(?im)^\.param\s+sg13g2_{kind}_{pol}mos_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
            if not m:
                raise UserError(f"{base}/sg13g2_mos{kind}_mismatch.lib: no sg13g2_{kind}_{pol}mos_delvto_mm")
            out[f"sg13_{kind}_{pol}mos"] = float(m.group(1))
    return out


def sigma_vth(d: Device, coef: dict[str, float]) -> float:
    return coef[d.model] / math.sqrt(d.w * d.l * d.m)


# ------------------------------------------------------------------------------------------------ netlist edits
_XLINE = re.compile(r"(?i)^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\b(.*)$")


def device_lines(text: str, d: Device, nets: set[str] | None = None) -> list[int]:
    """Line numbers of the (extracted or schematic) X cards that are device d: same model, gate and
    {drain, source} nets (every finger). A schematic net that the extraction left unnamed (an unlabelled
    shared diffusion, e.g. a_447_460#) matches any extracted net that is not a schematic net."""
    lines = text.splitlines()
    parsed = [(k, _XLINE.match(ln.strip())) for k, ln in enumerate(lines)]
    parsed = [(k, m) for k, m in parsed if m]
    ext = {m.group(i) for _, m in parsed for i in (2, 3, 4)}
    sch = nets if nets is not None else {d.d, d.g, d.s}

    def same(n: str, e: str) -> bool:
        return n == e or (n not in ext and e not in sch)

    out = []
    for k, m in parsed:
        a, b = m.group(2), m.group(4)
        if m.group(6).lower() == d.model and m.group(3) == d.g and \
                ((same(d.d, a) and same(d.s, b)) or (same(d.d, b) and same(d.s, a))):
            out.append(k)
    return out


def perturbed(text: str, d: Device, dvth: float = 0.0, wscale: float = 1.0, nets: set[str] | None = None,
              lscale: float = 1.0) -> str:
    """The netlist with device d weaker by dvth (V, a gate-series source: NMOS gate lowered, PMOS gate raised)
    and/or its extracted width scaled."""
    lines = text.splitlines()
    idx = device_lines(text, d, nets)
    if not idx:
        raise RuntimeError(f"device {d.name} ({d.model} g={d.g} d/s={d.d}/{d.s}) not found in the netlist")
    extra = []
    for k in idx:
        m = _XLINE.match(lines[k].strip())
        name, dd, g, s, b, model, rest = m.groups()
        if dvth:
            gp = f"{g}__sz_{d.name}"
            sign = -1 if d.polarity == "n" else 1
            if not extra:
                extra.append(f"Vsz_{d.name} {gp} {g} dc {sign * dvth:.6g}")
            g = gp
        if wscale != 1.0:
            rest = re.sub(r"(?i)\bw=([0-9.eE+-]+)(u?)", lambda mm: f"w={float(mm.group(1)) * wscale:.6g}{mm.group(2)}",
                          rest)
        if lscale != 1.0:
            rest = re.sub(r"(?i)\bl=([0-9.eE+-]+)(u?)", lambda mm: f"l={float(mm.group(1)) * lscale:.6g}{mm.group(2)}",
                          rest)
        lines[k] = f"{name} {dd} {g} {s} {b} {model}{rest}"
    ends = max(i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
    return "\n".join(lines[:ends] + extra + lines[ends:]) + "\n"


# ------------------------------------------------------------------------------------------------ nominal Vmin
EDGES = ("rise", "fall")   # the two edges of A in the bench (T_RISE, then T_FALL)
T_PRE_RAMP = (0.2e-9, 1.2e-9)   # s: VDDL ramps from `hi` to the bisected level here, before A rises (vmin_deck)


def vmin_deck(text: str, cell: mc.Cell, corner: str, load: float, lo: float = 0.35, hi: float = 1.45,
              steps: int = 10, edge: str | None = None) -> str:
    """Bisection for the lowest converting VDDL with the corner's nominal models, inside one ngspice session;
    the criterion is mc.judge's (levels 90 %/10 % of VDDH SETTLE after each edge, both delays in (0, SETTLE),
    transient complete). A is a unit PWL times VDDL, so only the VDDL level changes between steps.

    edge None: both edges of A at the bisected VDDL (mc.judge's criterion as is). edge "rise": only the A-rise
    edge's level and delay are judged. edge "fall": only the A-fall edge's; VDDL is `hi` (where the cell
    converts, checked by TOP) until the A-rise edge has settled, then ramps to the bisected level 1 ns later, so
    the A-fall edge starts from the state a converting A-rise edge leaves (the latch holds it on VDDH). A sample
    converts when both edges do, so Vmin = max(Vmin_rise, Vmin_fall).

    The A-rise edge (edge None or "rise") starts from the state A = 0 leaves at `hi`: the operating point is solved
    with VDDL = hi, which then ramps to the bisected level (T_PRE_RAMP) before A rises. Solved at the bisected level
    itself, a latch's operating point with A = 0 is whichever solution the solver lands on, and at low VDDL that
    can be the metastable middle: cclc_x1 extracted, typ, VDDL 0.70 V: B 1.85 V, C 1.88 V, AN 0.74 V (MKB, gate C,
    ties B to AN), so the A-rise edge only tips a balanced latch and "converts" far below where it converts from
    B = VDDH. Pass/fail was then not monotonic in VDDL and the bisection ran down into that region: MP1 L x1.2
    gave an A-rise Vmin of 0.582 V against 0.904 V at x1.15 (both from the committed cclc_x1), a sensitivity the
    re-synthesised cell never showed."""
    if edge not in (None, *EDGES):
        raise ValueError(f"vmin_deck: edge {edge!r}")
    sec, temp, _, vddh = sim.CORNERS[corner]
    inst = sim.instance(text, cell.name, dict(cell.nets))
    ni = cell.noninverting
    t_hi, t_lo = (mc.T_RISE, mc.T_FALL) if ni else (mc.T_FALL, mc.T_RISE)
    r, f = ("rise", "fall") if ni else ("fall", "rise")
    ok_hi = f"(yhi gt {0.9 * vddh}) & (tplh gt 0) & (tplh lt {mc.SETTLE})"
    ok_lo = f"(ylo lt {0.1 * vddh}) & (tphl gt 0) & (tphl lt {mc.SETTLE})"
    first, second = (ok_hi, ok_lo) if ni else (ok_lo, ok_hi)
    crit = {None: f"{first} & {second}", "rise": first, "fall": second}[edge]
    if edge == "fall":
        t0 = mc.T_RISE + mc.SETTLE
        ramp = f"pwl(0 1 {t0} 1 {t0 + 1e-9} 0)"
    else:   # A-rise edge from the state A = 0 leaves at hi (docstring)
        t0, t1 = T_PRE_RAMP
        ramp = f"pwl(0 1 {t0} 1 {t1} 0)"
    supply = (f"Vl vlset 0 1.0\nVw vlw 0 {ramp}\n"
              f"Bl vddl 0 v=v(vlset)+({hi}-v(vlset))*v(vlw)")
    return f"""* tide-step size: nominal Vmin of {cell.name} {corner}
.lib cornerMOSlv.lib {sec}
.lib cornerMOShv.lib {sec}
.temp {temp}
{text}
Vh vddh 0 {vddh}
{supply}
Vain ain 0 pwl(0 0 {mc.T_RISE} 0 {mc.T_RISE + mc.EDGE} 1 {mc.T_FALL} 1 {mc.T_FALL + mc.EDGE} 0)
Ba a 0 v=v(ain)*v(vddl)
Ben en 0 v=v(vddl)
{inst}
Cl y 0 {load}
.options reltol=1e-3
.control
set num_threads=1
let lo = {lo}
let hi = {hi}
let k = 0
while k lt {steps + 1}
  if k eq 0
    let mid = hi
  else
    let mid = (lo + hi) / 2
  end
  alter vl = $&mid
  tran {mc.TSTEP} {mc.T_STOP}
  let tend = time[length(time) - 1]
  let tplh = -1
  let tphl = -1
  let yhi = 0
  let ylo = {vddh}
  meas tran tplh trig v(ain) val=0.5 {r}=1 targ v(y) val={vddh / 2} rise=1
  meas tran tphl trig v(ain) val=0.5 {f}=1 targ v(y) val={vddh / 2} fall=1
  meas tran yhi find v(y) at={t_hi + mc.SETTLE}
  meas tran ylo find v(y) at={t_lo + mc.SETTLE}
  let ok = (tend ge {mc.T_STOP * 0.999}) & {crit}
  if k eq 0
    echo "TOP $&ok"
  end
  if k gt 0
    let hi = ok * mid + (1 - ok) * hi
    let lo = ok * lo + (1 - ok) * mid
  end
  let k = k + 1
  destroy all
end
echo "VMIN $&hi"
quit
.endc
.end
"""


def vmin(text: str, cell: mc.Cell, corner: str, load: float, edge: str | None = None) -> float:
    """Nominal lowest converting VDDL (V, ~1 mV) for both edges of A or one (vmin_deck); inf when it does not
    convert even at 1.45 V."""
    out = sim.run_text(vmin_deck(text, cell, corner, load, edge=edge), timeout=900)
    top = re.search(r"^TOP (\S+)", out, re.M)
    v = re.search(r"^VMIN (\S+)", out, re.M)
    if not top or not v:
        raise RuntimeError(f"vmin bisection gave no result for {cell.name} {corner}:\n{out[-1500:]}")
    return float(v.group(1)) if float(top.group(1)) > 0.5 else math.inf


@dataclass
class Sens:
    corner: str
    vmin0: float
    g: dict[str, float]       # dVmin / d|Vth| per device (V/V)
    h: dict[str, float]       # dVmin / d ln W per device (V)
    sigma: dict[str, float]   # kit Pelgrom sigma of each device's Vth (V)
    hl: dict[str, float] = field(default_factory=dict)   # dVmin / d ln L per device (V)
    edge: str = ""            # the edge of A these numbers are of ("" = both edges judged together)
    edges: dict[str, "Sens"] = field(default_factory=dict)   # per edge of A (this object is the worst one)

    def share(self) -> dict[str, float]:
        c = {n: (self.g[n] * self.sigma[n]) ** 2 for n in self.g}
        tot = sum(c.values()) or 1.0
        return {n: v / tot for n, v in sorted(c.items(), key=lambda kv: -kv[1])}

    def sigma_vmin(self) -> float:
        return math.sqrt(sum((self.g[n] * self.sigma[n]) ** 2 for n in self.g))


def sensitivities(text: str, cell: mc.Cell, devices: list[Device], corner: str, load: float, jobs: int,
                  coef: dict[str, float] | None = None, strength: bool = True,
                  edges: tuple[str | None, ...] = EDGES) -> Sens:
    """Vmin0 and, per device, dVmin/d|Vth| (gate-series source of max(2 sigma, 10 mV)), dVmin/d ln W and
    dVmin/d ln L, for each edge of A in `edges` (vmin_deck). Returns the Sens of the edge with the highest
    Vmin0 with every edge's Sens in .edges (edges=(None,): one Sens of both edges judged together)."""
    coef = coef or pelgrom_coefficients()
    sig = {d.name: sigma_vth(d, coef) for d in devices}
    delta = {d.name: max(2 * sig[d.name], 0.010) for d in devices}
    nets = {n for d in devices for n in (d.d, d.g, d.s, d.b)}
    texts = [("0", text)]
    for d in devices:
        texts.append((f"v:{d.name}", perturbed(text, d, dvth=delta[d.name], nets=nets)))
        if strength:
            texts.append((f"w:{d.name}", perturbed(text, d, wscale=W_STEP, nets=nets)))
            if d.l * W_STEP <= MAX_L:
                texts.append((f"l:{d.name}", perturbed(text, d, lscale=W_STEP, nets=nets)))
    tasks = [(e, k, t) for e in edges for k, t in texts]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        vals = list(ex.map(lambda ekt: vmin(ekt[2], cell, corner, load, ekt[0]), tasks))
    out = {}
    big = 1.0   # a perturbation that stops conversion altogether: a steep, finite stand-in
    for e in edges:
        res = {k: v for (ee, k, _), v in zip(tasks, vals) if ee == e}
        v0 = res["0"]

        def dv(k: str) -> float:
            v = res[k]
            if not (math.isfinite(v) and math.isfinite(v0)):
                return big
            return 0.0 if abs(v - v0) <= NOISE else v - v0   # within the bisection's resolution: no measured effect
        g = {d.name: dv(f"v:{d.name}") / delta[d.name] for d in devices}
        h = {d.name: dv(f"w:{d.name}") / math.log(W_STEP) for d in devices} if strength else \
            {d.name: 0.0 for d in devices}
        hl = {d.name: dv(f"l:{d.name}") / math.log(W_STEP) if f"l:{d.name}" in res else 0.0 for d in devices}
        out[e or ""] = Sens(corner, v0, g, h, sig, hl, e or "")
    return replace(highest_vmin(out.values()), edges=out if len(out) > 1 else {})


def highest_vmin(edges) -> "Sens":
    """The edge of A that limits conversion: the one with the highest nominal Vmin (a sample converts when
    both edges do)."""
    return max(edges, key=lambda x: x.vmin0)


# ------------------------------------------------------------------------------------------------ the step
MOVES = {  # name: (W factor exponent, L factor exponent) for a ratio r
    "W": (1, 0), "L": (0, 1), "WL": (1, 1), "W-": (-1, 0),
}


def _phi_inv(p: float) -> float:
    from scipy.stats import norm
    return float(norm.ppf(p))


@dataclass
class Model:
    sens: dict[str, Sens]          # per corner
    k: dict[str, float]            # calibration of sigma per corner (measured / linear)
    targets: dict[str, float]
    z: float

    def q(self, corner: str, sc: dict[str, tuple[float, float]]) -> float:
        """Predicted yield quantile of Vmin: the worst edge of A's (a sample converts when both edges do)."""
        s = self.sens[corner]
        return max(self.q_edge(e, corner, sc) for e in (s.edges.values() or [s]))

    def q_edge(self, s: Sens, corner: str, sc: dict[str, tuple[float, float]]) -> float:
        shift = sum(s.h[n] * math.log(sw) + s.hl.get(n, 0.0) * math.log(sl) for n, (sw, sl) in sc.items())
        var = sum((s.g[n] * s.sigma[n]) ** 2 / (sc.get(n, (1, 1))[0] * sc.get(n, (1, 1))[1]) for n in s.g)
        return s.vmin0 + shift + self.z * self.k[corner] * math.sqrt(var)

    def f(self, sc) -> float:
        return max(self.q(c, sc) - self.targets[c] for c in self.sens)

    def worst_corner(self, sc=None) -> str:
        """The corner whose predicted quantile is furthest above (least below) its target: the one f() is of."""
        return max(self.sens, key=lambda c: self.q(c, sc or {}) - self.targets[c])

    def worst_edge(self, corner: str, sc=None) -> "Sens":
        """The edge of A whose predicted quantile at `corner` is the highest: the one q() is of."""
        s = self.sens[corner]
        return max(s.edges.values() or [s], key=lambda x: self.q_edge(x, corner, sc or {}))


def snap(x: float, lo: float, grid: float = GRID) -> float:
    return max(lo, round(round(x / grid) * grid, 4))


def legal_limits(rules_path: Path) -> dict[str, float]:
    """Minimum gate length per model (Gat.a + Gat.a1..a4 of the rule table) and the contacted finger width."""
    from tide_step import rules as rules_mod
    from tide_step.layout.synth import GATE_RULES, WIDTH_RULE
    r = rules_mod.load(rules_path)
    out = {}
    for model, kind in MODELS.items():
        out[f"L:{model}"] = max(r.value(x) for x in GATE_RULES[kind] if x in r)
    out["W"] = r.value(WIDTH_RULE)
    # rounded to the database unit: 0.16 + 2 * 0.07 is 0.30000000000000004 in floats, which made every device at
    # the contacted minimum width (0.3 um) fail the `w / ng < Wc` test, so no move (not even an L move) was legal
    out["Wc"] = round(r.value("Cnt.a") + 2 * r.value("Cnt.c"), 6)
    return out


PITCH_OVER_L = 0.62    # um: a finger's column width beyond its gate length (contact column + spaces, rough)
MIN_GAIN = 0.001       # V: a move predicted to gain less is not worth its area


def footprint(d: Device, sw: float, sl: float, band: dict[str, float]) -> float:
    """Rough layout cost of a device (um of row width x band, um^2): its fingers' columns plus its gate area.
    Used only to rank moves (the report gives the real synthesised cell area)."""
    w, l_ = d.w * sw, d.l * sl
    nf = max(d.ng, math.ceil(w / band[d.name] - 1e-9))
    return nf * (l_ + PITCH_OVER_L) * band[d.name] + w * l_


def bands(devices: list[Device], t) -> dict[str, float]:
    out = {}
    for d in devices:
        dom = t.domain_of_model(d.model)
        b = dom.nmos_band if d.polarity == "n" else dom.pmos_band
        out[d.name] = (b[1] - b[0]) / 1000
    return out


def choose_step(model: Model, devices: list[Device], lim: dict[str, float], frozen: set[str],
                trust: float = 0.08, band: dict[str, float] | None = None) -> tuple[dict, list[str]]:
    """Greedy: the move with the best predicted reduction of max_c(q_c - target_c) per added footprint, repeated
    until the prediction has MARGIN to spare or the predicted change reaches `trust` (V: the linear model's
    trust region, halved after a step that made things worse); each device at most x MAX_FACTOR per
    iteration. Returns ({device: (sw, sl)}, description lines)."""
    by = {d.name: d for d in devices}
    band = band or {d.name: 2.0 for d in devices}
    fmax = 1 + (MAX_FACTOR - 1) * min(1.0, trust / 0.08)
    sc: dict[str, tuple[float, float]] = {}
    notes = []
    f = model.f(sc)
    f_start = f
    live = [d for d in devices if d.name not in frozen]
    groups = [(d,) for d in live] + [(a, b) for i, a in enumerate(live) for b in live[i + 1:]]
    for _ in range(40):
        if f <= -MARGIN or f_start - f >= trust:
            break
        best = None
        for grp in groups:
            for mv, (ew, el) in MOVES.items():
                for r in (1.1, 1.25, 1.6, 2.0):
                    trial = dict(sc)
                    da = 0.0
                    for d in grp:
                        sw0, sl0 = sc.get(d.name, (1.0, 1.0))
                        sw, sl = sw0 * r ** ew, sl0 * r ** el
                        if max(sw, sl, sw * sl) > fmax + 1e-9 or min(sw, sl) < 1 / fmax - 1e-9:
                            break
                        w, l_ = d.w * sw, d.l * sl
                        if w / d.ng < lim["Wc"] - 1e-9 or l_ < lim[f"L:{d.model}"] - 1e-9 or l_ > MAX_L + 1e-9 \
                                or w > MAX_W + 1e-9:
                            break
                        trial[d.name] = (sw, sl)
                        da += footprint(d, sw, sl, band) - footprint(d, sw0, sl0, band)
                    else:
                        df = model.f(trial) - f
                        score = df / (max(da, 0.0) + 0.05)
                        if -trust <= df < -MIN_GAIN and (best is None or score < best[0]):
                            best = (score, grp, trial, df, mv, r)
        if best is None:
            break
        _, grp, sc, df, mv, r = best
        f += df
        notes.append(f"{' + '.join(d.name for d in grp)} {mv} x{r:g} (predicted {df * 1e3:+.1f} mV)")
    del by
    return sc, notes


def apply(devices: list[Device], sc: dict[str, tuple[float, float]], lim: dict[str, float]) -> list[Device]:
    out = []
    for d in devices:
        if d.name in sc:
            sw, sl = sc[d.name]
            d = replace(d, w=snap(d.w * sw, max(lim["Wc"], lim["W"]) * d.ng), l=snap(d.l * sl, lim[f"L:{d.model}"], LGRID))
        out.append(d)
    return out


def fit_fingers(devices: list[Device], t, lim: dict[str, float]) -> list[Device]:
    """The placer gives every device on one gate net (per domain) the same finger count, set by the widest one
    and the template's diffusion band (place.fold); a narrow device sharing that gate is widened to the contacted
    minimum per finger (Cnt.a + 2 Cnt.c), so that a step never asks for an unbuildable finger."""
    band = bands(devices, t)
    need: dict[tuple, int] = {}
    for d in devices:
        key = (t.domain_of_model(d.model).name, d.g)
        need[key] = max(need.get(key, 1), d.ng, math.ceil(d.w / band[d.name] - 1e-9))
    out = []
    for d in devices:
        nf = need[(t.domain_of_model(d.model).name, d.g)]
        wmin = max(lim["Wc"], lim["W"]) * nf
        w = max(d.w, wmin)
        step = nf * GRID   # place.fold splits W into nf equal fingers on the grid: W must be a multiple of nf grids
        w = max(round(w / step), math.ceil(wmin / step - 1e-9)) * step
        out.append(replace(d, w=round(w, 4)) if abs(w - d.w) > 1e-9 else d)
    return out


def sweep_step(devices: list[Device]) -> list[Device]:
    """The plain comparison: every width x W_STEP (nothing else changes)."""
    return [replace(d, w=snap(d.w * W_STEP, d.w)) for d in devices]


# ------------------------------------------------------------------------------------------------ cells
def cdl_text(src: Subckt, name: str, devices: list[Device], opts: dict[str, str], note: str) -> str:
    out = [f"* tide-step: {note}", f".SUBCKT {name} {' '.join(src.pins)}",
           "*.PININFO " + " ".join(f"{p}:{src.pin_dirs.get(p, 'B')}" for p in src.pins),
           "*.TIDE " + " ".join(f"{k}={v}" for k, v in opts.items())]
    for d in devices:
        extra = f" ng={d.ng}" if d.ng != 1 else ""
        out.append(f"M{d.name[1:] if d.name.upper().startswith('M') else d.name} {d.d} {d.g} {d.s} {d.b} {d.model} "
                   f"W={d.w:.3f}u L={d.l:.3f}u m={d.m}{extra}")
    out += [".ENDS", ""]
    return "\n".join(out)


def variant_name(cell: str) -> str:
    m = re.fullmatch(r"(.+)_x(\d+)", cell)
    if not m:
        raise UserError(f"size: cell name {cell} does not end in _x<drive>")
    return f"{m.group(1)}_lv_x{m.group(2)}"


@dataclass
class Built:
    devices: list[Device]
    text: str
    cell: mc.Cell
    area: float      # um^2 (sites x site width x row height)
    sites: int


def build(src: Subckt, name: str, devices: list[Device], opts: dict[str, str], work: Path, rules_path: Path,
          template_path: Path, ctx) -> Built:
    from tide_step.layout import synth
    work.mkdir(parents=True, exist_ok=True)
    cdl = work / f"{name}.cir"
    cdl.write_text(cdl_text(src, name, devices, opts, "sizing candidate"))
    r, t, geo = ctx
    res = synth.synth_all([cdl], r, t, geo, work / "cells", png=False)[0]
    text = sim.extract(res.gds, name, work / "extract")
    sub = parse_cdl(cdl)[name]
    return Built(devices, text, mc.cell_info(sub), res.width * t.height / 1e6, res.sites)


def run_mc(b: Built, corner: str, vddl: float, samples: int, seed: int, load: float,
           max_failures: int | None = None) -> dict:
    _, _, _, vh = sim.CORNERS[corner]
    pt = mc.run_point(mc.Point(b.cell.name, corner, round(vddl, 3), vh, samples, seed, "extracted"), b.text, b.cell,
                      load, max_failures=max_failures)
    s = mc.summary(pt)
    s["stopped_early"] = pt.stopped_early
    s["simulated"] = len(pt.rows)
    if pt.stopped_early:   # the unsimulated samples count as unknown: report the upper bound
        s["fraction"] = (pt.samples - (len(pt.rows) - sum(pt.converted))) / pt.samples
    return s


# ------------------------------------------------------------------------------------------------ the loop
@dataclass
class Result:
    cell: str
    variant: str
    method: str
    targets: dict[str, float]
    target_yield: float
    samples: int
    seed: int
    iterations: list[dict] = field(default_factory=list)
    met: bool = False
    reason: str = ""
    seconds: float = 0.0
    devices: list[Device] = field(default_factory=list)
    before: dict = field(default_factory=dict)
    after: dict = field(default_factory=dict)


def size_cell(cell: str, targets: dict[str, float], target_yield: float, samples: int, seed: int, jobs: int,
              cells_dir: Path, work_root: Path, rules_path: Path, template_path: Path, method: str = "mismatch",
              max_iter: int = MAX_ITER, log=print) -> Result:
    from tide_step.layout import synth
    t0 = time.perf_counter()
    cdl = cells_dir / f"{cell}.cir"
    src = cell_in(cdl, cell, "size", "unknown cell")
    if not src.devices:
        raise UserError(f"size: cell {cell} has no devices")
    opts = synth.cell_options(cdl, src)
    if "supply_A" not in opts and "supply_a" not in opts or "function" not in opts:
        raise UserError(f"size: {cell} is not an up-converter (needs *.TIDE function=... supply_A=VDDL)")
    name = variant_name(cell)
    ctx = synth.load_context(rules_path, template_path)
    lim = legal_limits(rules_path)
    coef = pelgrom_coefficients()
    z = _phi_inv(target_yield) if target_yield < 1 else 3.5
    allowed = math.floor((1 - target_yield) * samples + 1e-9)
    res = Result(cell, name, method, targets, target_yield, samples, seed)
    devices = list(src.devices)
    load = None
    accepted: dict | None = None
    trust = 0.08
    # the power-sequencing devices keep their sizes: they are sized for the half-powered states
    # (reports/power_sequencing.md), which this Monte Carlo with both supplies on does not see
    frozen: set[str] = {d.name for d in devices if d.name in SEQUENCING_DEVICES}
    work = work_root / f"{cell}_{method}"
    shutil.rmtree(work, ignore_errors=True)
    for it in range(max_iter + 1):
        ti = time.perf_counter()
        try:
            b = build(src, name, devices, {**opts}, work / f"it{it}", rules_path, template_path, ctx)
        except UserError as e:
            res.reason = f"the synthesiser refused the step of iteration {it}: {e}"
            log(f"{cell} [{method}] it {it}: {res.reason}")
            break
        if load is None:
            load = mc.default_load(b.cell)
        rec = {"it": it, "area": b.area, "sites": b.sites, "devices": [(d.name, d.w, d.l, d.ng) for d in devices]}
        mcs = {}
        with ThreadPoolExecutor(min(jobs, len(targets))) as ex:
            futs = {c: ex.submit(run_mc, b, c, v, samples, seed, load, None if it == 0 else allowed)
                    for c, v in targets.items()}
            mcs = {c: f.result() for c, f in futs.items()}
        rec["mc"] = {c: {"fraction": s["fraction"], "converts": s["converts"], "simulated": s["simulated"],
                         "stopped_early": s["stopped_early"]} for c, s in mcs.items()}
        if it == 0:
            res.before = {"area": b.area, "mc": mcs}
        ok = all(s["fraction"] >= target_yield and not s["stopped_early"] for s in mcs.values())
        ystr = "  ".join(f"{c} {s['fraction']:.0%}" if not s["stopped_early"] else
                         f"{c} stopped ({s['simulated'] - s['converts']} failed of the first {s['simulated']})"
                         for c, s in mcs.items())
        if ok:
            rec["seconds"] = time.perf_counter() - ti
            res.iterations.append(rec)
            res.met, res.reason = True, "target yield met on every corner"
            res.after = {"area": b.area, "mc": mcs}
            log(f"{cell} [{method}] it {it}: yield {ystr}  area {b.area:.1f} um^2 -> met")
            break
        if it == max_iter:
            res.iterations.append(rec)
            res.reason = f"stopped after {max_iter} iterations"
            break
        if method == "sweep":
            new = sweep_step(devices)
            if any(d.w > MAX_W for d in new):
                res.iterations.append(rec)
                res.reason = f"width sweep reached the {MAX_W:g} um limit"
                break
            new = fit_fingers(new, ctx[1], lim)
            rec["step"] = [f"all W x{W_STEP}"]
            rec["seconds"] = time.perf_counter() - ti
            res.iterations.append(rec)
            log(f"{cell} [{method}] it {it}: yield {ystr}  area {b.area:.1f} um^2 -> all W x{W_STEP}")
            devices = new
            continue
        sens = {c: sensitivities(b.text, b.cell, devices, c, load, jobs, coef) for c in targets}
        k = {}
        for c, s in sens.items():
            p = mcs[c]["fraction"]
            k[c] = 1.0
            sl = s.sigma_vmin()
            if 0 < p < 1 and sl > 0 and math.isfinite(s.vmin0) and targets[c] > s.vmin0:
                kc = (targets[c] - s.vmin0) / _phi_inv(p) / sl
                if mcs[c]["stopped_early"]:   # p is an upper bound (run_mc): the spread is at least this wide
                    kc = max(1.0, kc)
                k[c] = min(3.0, max(0.5, kc))
        model = Model(sens, k, targets, z)
        f_now = model.f({})
        rec["sens"] = {c: {"vmin0": s.vmin0, "sigma_vmin": s.sigma_vmin(), "k": k[c], "share": s.share(),
                           "edge": s.edge, "g": s.g, "h": s.h, "hl": s.hl,
                           "edges": {e: {"vmin0": x.vmin0, "sigma_vmin": x.sigma_vmin(), "share": x.share(),
                                         "g": x.g, "h": x.h, "hl": x.hl} for e, x in s.edges.items()}}
                       for c, s in sens.items()}
        rec["predicted_margin"] = f_now
        worst = model.worst_corner()
        wedge = model.worst_edge(worst)
        decide = f"{next(iter(wedge.share()))}" + (f", A-{wedge.edge} edge" if wedge.edge else "")
        head = (f"{cell} [{method}] it {it}: yield {ystr}  area {b.area:.1f} um^2  Vmin0 "
                + " ".join(f"{c} " + "/".join(f"{x.edge}{' ' if x.edge else ''}{x.vmin0:.3f}"
                                              for x in (s.edges.values() or [s])) for c, s in sens.items())
                + f"  predicted q-target {f_now * 1e3:+.0f} mV (deciding mismatch: {decide})")
        if accepted is not None and not f_now < accepted["f"] - 0.001:
            # the step made the prediction worse (the linear model was trusted too far): back to the last
            # accepted sizes, half the trust region, choose again from that point's model
            trust /= 2
            rec["rejected"] = True
            devices, model, f_now, worst, decide = (accepted["devices"], accepted["model"], accepted["f"],
                                                    accepted["worst"], accepted["decide"])
            sens = model.sens
            head += f" -> worse than iteration {accepted['it']}: step rejected, trust region {trust * 1e3:.0f} mV"
        else:
            accepted = {"it": it, "devices": devices, "model": model, "f": f_now, "worst": worst, "decide": decide}
        sc, notes = choose_step(model, devices, lim, frozen, trust, bands(devices, ctx[1])) if trust >= 0.005 else ({}, [])
        rec["step"] = notes
        rec["seconds"] = time.perf_counter() - ti
        res.iterations.append(rec)
        log(head + " -> " + ("; ".join(notes) or "no step"))
        if not sc:
            lims = limiting(devices, sens, lim)
            if f_now <= -MARGIN:
                res.reason = (f"the model predicts the {worst} target met ({f_now * 1e3:+.0f} mV, spread calibration "
                              f"k {model.k[worst]:.2f}) but the Monte Carlo fails it; deciding device {decide}; {lims}")
            else:
                res.reason = (f"no legal step is predicted to improve the {worst} margin ({f_now * 1e3:+.0f} mV"
                              f"{', trust region exhausted' if trust < 0.005 else ''}); deciding device {decide}; {lims}")
            break
        devices = fit_fingers(apply(devices, sc, lim), ctx[1], lim)
    res.devices = devices
    if not res.after and res.iterations:
        last = res.iterations[-1]
        res.after = {"area": last["area"], "mc": last["mc"]}
    res.seconds = time.perf_counter() - t0
    return res


def limiting(devices: list[Device], sens: dict[str, Sens], lim: dict[str, float]) -> str:
    out = []
    for d in devices:
        if d.l >= MAX_L - 1e-9:
            out.append(f"{d.name} L at the {MAX_L:g} um sizing limit")
        if d.w / d.ng <= lim["Wc"] + 1e-9:
            out.append(f"{d.name} at the contacted minimum width (Cnt.a + 2 Cnt.c = {lim['Wc']:g} um)")
        if d.w >= MAX_W - 1e-9:
            out.append(f"{d.name} W at the {MAX_W:g} um sizing limit")
    return "; ".join(out) or "no device at a size limit (the linear model has no step left)"


def confirm(cell: str, devices: list[Device], src_dir: Path, targets: dict[str, float], samples: int, seed: int,
            jobs: int, work: Path, rules_path: Path, template_path: Path, vddl_before: bool = False) -> dict:
    """Full (no early stop) Monte Carlo of a sizing at each target, with delay/current/energy statistics."""
    from tide_step.layout import synth
    cdl = src_dir / f"{cell}.cir"
    src = parse_cdl(cdl)[cell]
    opts = synth.cell_options(cdl, src)
    ctx = synth.load_context(rules_path, template_path)
    b = build(src, cell if vddl_before else variant_name(cell), devices, opts, work, rules_path, template_path, ctx)
    load = mc.default_load(b.cell)
    with ThreadPoolExecutor(min(jobs, len(targets))) as ex:
        futs = {c: ex.submit(run_mc, b, c, v, samples, seed, load) for c, v in targets.items()}
        return {"area": b.area, "sites": b.sites, "mc": {c: f.result() for c, f in futs.items()}}


def _vtext(v) -> str:
    """A target VDDL of the report: as given, never rounded down (supply.least_text)."""
    return "nan V" if v is None or not math.isfinite(v) else f"{supply.least_text(v)} V"


def rated_vddl_min(rated: dict[str, float]) -> float:
    """The cell's plain vddl_min from the VDDL each corner is rated at: typ's; without typ the highest (the one
    every rated corner converts at)."""
    return rated["typ"] if "typ" in rated else max(rated.values())


CLAIM = "sized for low VDDL by tide_step.studies.size"   # the header words of a variant that claims a yield
_SIZED = re.compile(r"(?im)^\*\.SIZED\s+(.*)$")


def devices_digest(devices: list[Device]) -> str:
    """A short digest of a cell's device cards (name, nets, model, W, L, m, fingers): what a yield was measured on."""
    import hashlib
    rows = sorted(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} {d.w:.3f} {d.l:.3f} {d.m} {d.ng}" for d in devices)
    return hashlib.sha256("\n".join(rows).encode()).hexdigest()[:16]


def claim_problems(cells_dir: Path) -> list[str]:
    """Every cell file in cells_dir whose header claims the sizing's yield must carry the `*.SIZED` record the
    sizing pass writes with it (write_variant), and that record must still describe the file: the digest of the
    devices the confirming Monte Carlo measured equals the digest of its device cards, and the cell it was sized
    from still has the devices it had then. One line per file that fails (a device edited, added or removed after
    the run, in the variant or in its source cell, makes the claim one that no run measured)."""
    out = []
    for path in sorted(Path(cells_dir).glob("*.cir")):
        text = path.read_text()
        if CLAIM not in text:
            continue
        m = _SIZED.search(text)
        if not m:
            out.append(f"{path}: claims a sizing yield but has no *.SIZED record (not written by the sizing pass)")
            continue
        rec = dict(kv.split("=", 1) for kv in m.group(1).split() if "=" in kv)
        try:
            subs = parse_cdl(path)
        except UserError as e:
            out.append(f"{path}: {e}")
            continue
        name = path.stem
        if name not in subs:
            out.append(f"{path}: no subckt {name}")
            continue
        if rec.get("devices") != devices_digest(list(subs[name].devices)):
            out.append(f"{path}: the device cards differ from the ones the sizing measured (*.SIZED devices=)")
        src_name, _, src_digest = rec.get("from", "").partition(":")
        src_path = path.parent / f"{src_name}.cir"
        if not src_name or not src_path.is_file():
            out.append(f"{path}: the cell it was sized from ({src_name or '?'}) is not in {path.parent}")
        elif src_digest != devices_digest(list(parse_cdl(src_path)[src_name].devices)):
            out.append(f"{path}: {src_name} has changed since the sizing ran (*.SIZED from=): size it again")
    return out


def remove_variant(cell: str, cells_dir: Path) -> Path | None:
    """A run that did not meet (or confirm) the target leaves no variant claiming it: an earlier run's
    cells/<variant>.cir with the sizing's claim is removed. Returns the removed path."""
    out = cells_dir / f"{variant_name(cell)}.cir"
    if out.is_file() and CLAIM in out.read_text():
        out.unlink()
        return out
    return None


def publish(cell: str, res: Result, after: dict, cells_dir: Path, rated: dict[str, float], confirmed: int,
            log=print) -> bool:
    """Write the variant when the confirming Monte Carlo `after` (measured on res.devices) meets res.target_yield
    at every corner; otherwise remove an earlier variant. Returns whether it was written."""
    fr = {c: s["converts"] / s["samples"] for c, s in after["mc"].items()}
    if after["mc"] and all(f >= res.target_yield - 1e-12 for f in fr.values()) and \
            all(s["samples"] == confirmed for s in after["mc"].values()):
        write_variant(cell, res, cells_dir, rated, confirmed)
        return True
    gone = remove_variant(cell, cells_dir)
    if gone:
        log(f"{cell}: not confirmed ({', '.join(f'{c} {f:.3f}' for c, f in fr.items())}): removed {gone}")
    return False


def write_variant(cell: str, res: Result, cells_dir: Path, rated: dict[str, float], confirmed: int | None = None) -> Path:
    from tide_step.layout import synth
    cdl = cells_dir / f"{cell}.cir"
    src = parse_cdl(cdl)[cell]
    opts = synth.cell_options(cdl, src)
    opts = {("supply_A" if k == "supply_a" else k): v for k, v in opts.items()}
    opts["vddl_min"] = supply.least_text(rated_vddl_min(rated))
    for c, v in rated.items():
        if c != "typ":
            opts[f"vddl_min_{c}"] = supply.least_text(v)
    name = variant_name(cell)
    text = cdl_text(src, name, res.devices, opts,
                    f"{TOPOLOGIES.get(cell, cell)} {CLAIM} (mismatch-aware, "
                    f">= {res.target_yield:.0%} of {confirmed or res.samples} extracted samples convert at "
                    + ", ".join(f"{c} {supply.least_text(v)} V" for c, v in rated.items()) + f", seed {res.seed}); from {cell}")
    kept = [d.name for d in res.devices if d.name in SEQUENCING_DEVICES]
    if kept:   # the names size_cell does not move (SEQUENCING_DEVICES), measured with the rest
        text = text.replace("\n", f". Kept at the sizes of {cell}: {', '.join(kept)}\n", 1)
    # what the claim was measured on: this file's devices and the source cell's devices at the time of the run
    # (claim_problems checks both)
    text = text.replace("\n.ENDS", f"\n*.SIZED devices={devices_digest(res.devices)} "
                                    f"from={cell}:{devices_digest(list(src.devices))}\n.ENDS", 1)
    out = cells_dir / f"{name}.cir"
    tmp = out.with_suffix(".cir.part")
    tmp.write_text(text)
    tmp.replace(out)
    return out


# ------------------------------------------------------------------------------------------------ CLI
TARGET_LO, TARGET_HI = 0.3, 1.1   # the target VDDL window: 0.3 V .. 1.1 x the corner's nominal VDDL


def parse_targets(vddl: str, corners: str) -> dict[str, float]:
    cs = [c.strip() for c in corners.split(",") if c.strip()]
    if not cs:
        raise UserError("size: --corner is empty")
    for c in cs:
        if c not in sim.CORNERS:
            raise UserError(f"size: unknown corner '{c}' (known: {', '.join(sim.CORNERS)})")
    try:
        vs = [supply.volts("--vddl", v) for v in vddl.split(",")]
    except UserError as e:
        raise UserError(f"size: {e} (one value or a comma list, one per corner)") from None
    if len(vs) == 1:
        vs = vs * len(cs)
    if len(vs) != len(cs):
        raise UserError(f"size: --vddl gives {len(vs)} values for {len(cs)} corners")
    for c, v in zip(cs, vs):
        try:   # the supply ranges first (the thin-oxide rating, below VDDH), then the sizing's own window
            supply.check(v, sim.CORNERS[c][3], "up", {"VDDL": "--vddl"}, where=f" for {c}")
        except UserError as e:
            raise UserError(f"size: {e}") from None
        lo, hi = TARGET_LO, round(sim.CORNERS[c][2] * TARGET_HI, 3)
        if not (lo <= v <= hi):
            raise UserError(f"size: --vddl {v:g} V for {c} is out of range: allowed {lo:g} .. {hi:g} V (the sizing "
                            f"targets {lo:g} V to {TARGET_HI:g} x the corner's nominal VDDL)")
    return dict(zip(cs, vs))


def check_args(target_yield: float, samples: int, jobs: int) -> None:
    if not (0 < target_yield < 1):
        raise UserError(f"size: --yield {target_yield} is out of range (a fraction in (0, 1))")
    if samples < 1:
        raise UserError(f"size: --samples {samples} must be > 0")
    if jobs < 1:
        raise UserError(f"size: --jobs {jobs} must be > 0")


def main_size(cell: str, vddl: str, corners: str, target_yield: float, samples: int, seed: int, jobs: int,
              cells_dir: Path, build_dir: Path, rules_path: Path, template_path: Path, method: str,
              write: bool, max_iter: int = MAX_ITER) -> int:
    check_args(target_yield, samples, jobs)
    targets = parse_targets(vddl, corners)
    if not (cells_dir / f"{cell}.cir").is_file():
        raise UserError(f"size: unknown cell {cell} (no {cells_dir / (cell + '.cir')})")
    res = size_cell(cell, targets, target_yield, samples, seed, jobs, cells_dir, build_dir / "size", rules_path,
                    template_path, method, max_iter, log=lambda s: print(s, file=sys.stderr, flush=True))
    out = build_dir / "size" / f"{cell}_{method}.json"
    _write_json(out, result_json(res))
    print(f"{cell} [{method}]: {'met' if res.met else 'NOT met'} after {len(res.iterations) - 1} steps, "
          f"area {res.before.get('area', 0):.1f} -> {res.after.get('area', 0):.1f} um^2, {res.seconds:.0f} s: "
          f"{res.reason} -> {out}")
    if write and res.met:
        p = write_variant(cell, res, cells_dir, targets)
        print(f"wrote {p}")
    elif write:
        gone = remove_variant(cell, cells_dir)
        if gone:
            print(f"removed {gone} (an earlier run's variant: this run did not meet the target)")
    return 0 if res.met else 1


def result_json(res: Result) -> dict:
    def clean(mcs):
        return {c: {k: v for k, v in s.items() if k in ("fraction", "converts", "samples", "simulated",
                                                         "stopped_early", "stats", "vddl")} for c, s in mcs.items()}
    return {"cell": res.cell, "variant": res.variant, "method": res.method, "targets": res.targets,
            "yield": res.target_yield, "samples": res.samples, "seed": res.seed, "met": res.met,
            "reason": res.reason, "seconds": res.seconds, "steps": len(res.iterations) - 1,
            "devices": [(d.name, d.w, d.l, d.ng) for d in res.devices],
            "before": {"area": res.before.get("area"), "mc": clean(res.before.get("mc", {}))},
            "after": {"area": res.after.get("area"), "mc": clean(res.after.get("mc", {}))},
            "iterations": res.iterations}


def _write_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.part")
    tmp.write_text(json.dumps(data, indent=1, default=str))
    tmp.replace(path)


# ------------------------------------------------------------------------------------------------ report
def _pct(s: dict | None) -> str:
    if not s:
        return "n/a"
    return f"{s['fraction']:.3f} ({s['converts']}/{s['samples']})"


def _stat(s: dict | None, k: str, scale: float, fmt: str = ".0f") -> str:
    st = (s or {}).get("stats", {}).get(k)
    return "n/a" if not st else f"{st['mean'] * scale:{fmt}}"


def render(rows: list[dict], sweeps: list[dict], args_line: str, minutes: float) -> str:
    out = ["# Mismatch-aware sizing of the level converters", "",
           f"Written by `{args_line}` in {minutes:.1f} min (every figure below is from that run).", "",
           "Method: tide_step/studies/size.py (module docstring): per iteration the cell is re-synthesised and Magic-extracted "
           "(kit MOS pre_layout=0), its nominal lowest converting VDDL and the sensitivity of it to each device's "
           "threshold and width are measured, the kit's Pelgrom sigma (delvto_mm / sqrt(W L)) weights them, the "
           "failing fraction of the Monte Carlo calibrates the spread, and the step is the greedy set of size "
           "changes with the best predicted gain per added footprint (rejected and halved when the next iteration "
           "measures worse). Bench and conversion criterion: "
           "tide_step/charz/mc.py (kit mismatch sections, A 0 -> VDDL with 50 ps edges, Y within 10 % of the rails "
           "5 ns after each edge, both delays < 5 ns). Yield is the fraction of the extracted samples that convert "
           "(converting/samples). 'before' is the nominal cell, 'after' the sized variant, both re-run with the "
           "confirming sample count and the same seed; the sizing iterations ran with the sample count named "
           "in the table. Static current: DC operating point of each sample with A held low / high (tide_step.charz.mc), "
           "typ, at the target VDDL; energy per output transition (both supplies) at the target VDDL, typ.", "",
           "## Per topology", "",
           "| topology | cell | variant | target VDDL typ | target VDDL slow | yield before typ | yield before slow "
           "| yield after typ | yield after slow | area before um^2 | area after um^2 | tPLH/tPHL before ps | "
           "tPLH/tPHL after ps | I(VDDH) A=1 before nA | I(VDDH) A=1 after nA | I(VDDH) A=0 before nA | "
           "I(VDDH) A=0 after nA | energy rise+fall after fJ | iterations | samples/iteration | time s | met |",
           "|" + "---|" * 22]
    for r in rows:
        b, a = r["before"]["mc"], r["after"]["mc"]
        def dl(m):
            return f"{_stat(m.get('typ'), 'tplh', 1e12)}/{_stat(m.get('typ'), 'tphl', 1e12)}"
        e = "n/a"
        if a.get("typ", {}).get("stats", {}).get("e_rise") and a["typ"]["stats"].get("e_fall"):
            e = f"{(a['typ']['stats']['e_rise']['mean'] + a['typ']['stats']['e_fall']['mean']) * 1e15:.1f}"
        out.append(" | ".join(["", r["topology"], r["cell"], r["variant"] if r["written"] else f"{r['variant']} (not written)",
                               _vtext(r['targets'].get('typ')), _vtext(r['targets'].get('slow')),
                               _pct(b.get("typ")), _pct(b.get("slow")), _pct(a.get("typ")), _pct(a.get("slow")),
                               f"{r['before']['area']:.1f}", f"{r['after']['area']:.1f}", dl(b), dl(a),
                               _stat(b.get("typ"), "ih_high", 1e9, ".3g"), _stat(a.get("typ"), "ih_high", 1e9, ".3g"),
                               _stat(b.get("typ"), "ih_low", 1e9, ".3g"), _stat(a.get("typ"), "ih_low", 1e9, ".3g"),
                               e, str(r["steps"]), str(r["samples"]), f"{r['seconds']:.0f}",
                               "yes" if r["met"] else "no", ""]).strip())
    out += ["", "## How each run ended and the sizes it chose", ""]
    for r in rows:
        out.append(f"- **{r['cell']}** -> {r['variant']}: {r['reason']}. Final sizes (W/L um): "
                   + ", ".join(f"{n} {w:g}/{l:g}" for n, w, l, _ in r["devices"]) + ".")
        for it in r["iterations"]:
            sens = it.get("sens", {})
            def edges(s):
                return "".join(f" (A-{e} edge {x['vmin0']:.3f} V, deciding {next(iter(x['share']))})"
                               for e, x in s.get("edges", {}).items())
            dec = "; ".join(f"{c}: Vmin0 {s['vmin0']:.3f} V, sigma(Vmin) {s['sigma_vmin'] * 1e3:.1f} mV x {s['k']:.2f}, "
                            f"deciding {next(iter(s['share']))} ({next(iter(s['share'].values())):.0%})" + edges(s)
                            for c, s in sens.items())
            ys = ", ".join(f"{c} {m['fraction']:.2f}" if not m["stopped_early"] else
                           f"{c} stopped early ({m['simulated'] - m['converts']} failed of the first {m['simulated']})"
                           for c, m in it["mc"].items())
            out.append(f"  - it {it['it']}: area {it['area']:.1f} um^2, yield {ys}"
                       + (f"; {dec}" if dec else "") + (f"; step: {'; '.join(it['step'])}" if it.get("step") else ""))
    if sweeps:
        out += ["", "## Against a plain width sweep", "",
                "The same loop with `--method sweep` (every width x1.25 per iteration, nothing else) on the same cell, "
                "targets, samples and seed.", "",
                "| cell | method | met | iterations | area after um^2 | time s | yield after (iteration samples) |",
                "|---|---|---|---|---|---|---|"]
        for sw in sweeps:
            for m in (sw["mismatch"], sw["sweep"]):
                ys = ", ".join(f"{c} {v['fraction']:.2f}" if not v.get("stopped_early") else
                               f"{c} stopped early ({v['simulated'] - v['converts']} failed of the first {v['simulated']})"
                               for c, v in m["after"]["mc"].items())
                out.append(f"| {m['cell']} | {m['method']} | {'yes' if m['met'] else 'no'} | {m['steps']} | "
                           f"{m['after']['area']:.1f} | {m['seconds']:.0f} | {ys} |")
        out.append("")
        for sw in sweeps:
            mm, ss = sw["mismatch"], sw["sweep"]
            def said(m):
                return (f"met the target in {m['steps']} iteration(s) at {m['after']['area']:.1f} um^2" if m["met"] else
                        f"had not met it after {m['steps']} iteration(s) ({m['reason']}), at {m['after']['area']:.1f} um^2")
            out.append(f"- {mm['cell']}: the mismatch-aware pass {said(mm)}; the plain width sweep {said(ss)}.")
    return "\n".join(out) + "\n"


def report_main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.studies.size",
                                 description="size every up-converter topology and write reports/sizing.md")
    ap.add_argument("--report", type=Path, default=Path("reports/sizing.md"))
    ap.add_argument("--cells", default=",".join(TOPOLOGIES), help="comma list of cells to size")
    ap.add_argument("--sweep", default="tgblc_x1", help="comma list of cells also sized by the plain width sweep")
    ap.add_argument("--vddl", default="0.85,0.90")
    ap.add_argument("--corner", default="typ,slow")
    ap.add_argument("--yield", dest="target", type=float, default=0.99)
    ap.add_argument("--samples", type=int, default=50, help="samples per sizing iteration")
    ap.add_argument("--confirm", type=int, default=200, help="samples of the before/after confirmation")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--cells-dir", type=Path, default=Path("cells"))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--rules", type=Path, default=Path("rules/sg13g2.yaml"))
    ap.add_argument("--template", type=Path, default=Path("tmpl/two_rail.yaml"))
    ap.add_argument("--max-iter", type=int, default=MAX_ITER)
    ap.add_argument("--render-only", action="store_true",
                    help="re-write the report from build/size/sizing.json (the last run's measurements; no simulation)")
    a = ap.parse_args(argv)
    from tide_step.cli import guard
    return guard(lambda: _report(a, argv))


def _render_only(a) -> int:
    js = a.build / "size" / "sizing.json"
    if not js.is_file():
        raise UserError(f"size: --render-only needs {js} (run the sizing first)")
    data = json.loads(js.read_text())
    if "args" not in data and a.report.is_file():   # a run before the header was stored: keep its header line
        m = re.search(r"Written by `(.*?)` in ([0-9.]+) min", a.report.read_text())
        data["args"], data["minutes"] = (m.group(1), float(m.group(2))) if m else ("?", math.nan)
    text = render(data["rows"], data["sweeps"], data["args"], data["minutes"])
    tmp = a.report.with_suffix(".md.part")
    tmp.write_text(text)
    tmp.replace(a.report)
    print(f"wrote {a.report} (from {js})")
    return 0


def _report(a, argv) -> int:
    if a.render_only:
        return _render_only(a)
    check_args(a.target, a.samples, a.jobs)
    check_args(a.target, a.confirm, a.jobs)
    targets = parse_targets(a.vddl, a.corner)
    t0 = time.perf_counter()
    cells = [c for c in a.cells.split(",") if c]
    for c in cells:
        if not (a.cells_dir / f"{c}.cir").is_file():
            raise UserError(f"size: unknown cell {c} (no {a.cells_dir / (c + '.cir')})")
    log = lambda s: print(s, file=sys.stderr, flush=True)  # noqa: E731
    rows, sweeps = [], []
    for c in cells:
        res = size_cell(c, targets, a.target, a.samples, a.seed, a.jobs, a.cells_dir, a.build / "size", a.rules,
                        a.template, "mismatch", a.max_iter, log)
        rj = result_json(res)
        _write_json(a.build / "size" / f"{c}_mismatch.json", rj)
        src = parse_cdl(a.cells_dir / f"{c}.cir")[c]
        before = confirm(c, list(src.devices), a.cells_dir, targets, a.confirm, a.seed, a.jobs,
                         a.build / "size" / f"{c}_before", a.rules, a.template, vddl_before=True)
        after = confirm(c, res.devices, a.cells_dir, targets, a.confirm, a.seed, a.jobs,
                        a.build / "size" / f"{c}_after", a.rules, a.template)
        written = publish(c, res, after, a.cells_dir, targets, a.confirm, log)
        met = written
        reason = res.reason if met or not res.met else \
            f"met with {a.samples} samples per iteration but not confirmed with {a.confirm}"
        log(f"{c}: confirmed with {a.confirm}: " + ", ".join(f"{k} {v['fraction']:.3f}" for k, v in after["mc"].items()))
        rows.append({"topology": TOPOLOGIES.get(c, c), "cell": c, "variant": res.variant, "written": written,
                     "targets": targets, "before": before, "after": after, "steps": rj["steps"],
                     "samples": a.samples, "seconds": res.seconds, "met": met, "reason": reason,
                     "devices": rj["devices"], "iterations": rj["iterations"]})
        if c in a.sweep.split(","):
            sw = size_cell(c, targets, a.target, a.samples, a.seed, a.jobs, a.cells_dir, a.build / "size", a.rules,
                           a.template, "sweep", a.max_iter, log)
            swj = result_json(sw)
            _write_json(a.build / "size" / f"{c}_sweep.json", swj)
            sweeps.append({"mismatch": rj, "sweep": swj})
        done = len(rows) == len(cells)
        args_line = "python -m tide_step.studies.size " + " ".join(argv if argv is not None else sys.argv[1:])
        _write_json(a.build / "size" / "sizing.json", {"rows": rows, "sweeps": sweeps, "args": args_line.strip(),
                                                       "minutes": (time.perf_counter() - t0) / 60})
        text = render(rows, sweeps, args_line.strip(), (time.perf_counter() - t0) / 60)
        if not done:   # written after every cell, so an interrupted run still shows what it measured
            text = text.replace("\n\n", f"\n\n**Partial: {len(rows)} of {len(cells)} cells done.**\n\n", 1)
        a.report.parent.mkdir(parents=True, exist_ok=True)
        tmp = a.report.with_suffix(".md.part")
        tmp.write_text(text)
        tmp.replace(a.report)
    for msg in claim_problems(a.cells_dir):   # variants this run did not size (other --cells) but that claim a yield
        log(f"warning: {msg}")
    print(f"wrote {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(report_main())
