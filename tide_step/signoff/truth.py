"""Functional check: a transient bench proves a cell's truth table (from its `*.TIDE function=` line) on a
netlist, usually the Magic extraction of its layout. Every input is toggled up and down under every
state of the others; Y is sampled at the end of each step and must sit beyond 90 % / within 10 % of its
supply. An input swings to VDDL if it drives an lv gate (or drives no gate and the cell has lv devices),
otherwise to VDDH (a down-shifter's A); Y's supply is that of the devices that pull it up (PMOS on Y)."""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from tide_step.charz import sim
from tide_step.errors import UserError
from tide_step.netlist import MODELS, Subckt, function_pins

STEP = 5e-9
EDGE = 50e-12
TMAX = 100e-12     # the largest time step: the check reads settled levels 4.8 ns after each 50 ps edge


@dataclass
class Step:
    inputs: dict[str, int]
    expect: int
    got: float


def parse_function(sub: Subckt) -> tuple[str, str, list[str]]:
    from tide_step.layout.synth import cell_options
    f = cell_options(sub.path, sub).get("function", "")
    if "=" not in f:
        raise UserError(f"{sub.path}: cell {sub.name} has no `*.TIDE function=OUT=EXPR` line")
    out, names = function_pins(f)
    expr = f.split("=", 1)[1].strip()
    names = sorted(names)
    for n in names + [out]:
        if n not in sub.pins:
            raise UserError(f"{sub.path}: function of {sub.name} names {n}, which is not a pin")
    return out, expr, names


def input_supply(sub: Subckt, pin: str) -> str:
    """VDDL when the pin drives an lv gate (or no gate, in a cell with lv devices), else VDDH."""
    doms = {MODELS[d.model][0] for d in sub.devices if d.g == pin}
    lv = any(MODELS[d.model][0] == "lv" for d in sub.devices)
    return "VDDL" if "lv" in doms or (not doms and lv) else "VDDH"


def output_supply(sub: Subckt, pin: str) -> str:
    """The domain of the PMOS devices on the pin (of any device on it when none), VDDH if any is hv."""
    on = [d for d in sub.devices if pin in (d.d, d.s)]
    doms = {MODELS[d.model][0] for d in on if MODELS[d.model][1] == "p"} or {MODELS[d.model][0] for d in on}
    if not doms:  # no device on the output: the old rule (VDDH when the cell has any hv device)
        doms = {MODELS[d.model][0] for d in sub.devices}
    return "VDDH" if "hv" in doms else "VDDL"


def evaluate(expr: str, env: dict[str, int]) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}}, dict(env))))  # noqa: S307 (only pin names and operators)


def sequence(names: list[str]) -> list[dict[str, int]]:
    seq = []
    for i, n in enumerate(names):
        others = [m for m in names if m != n]
        for vals in itertools.product((0, 1), repeat=len(others)):
            base = dict(zip(others, vals))
            seq += [{**base, n: 0}, {**base, n: 1}, {**base, n: 0}]
    return seq or [{}]


def check(text: str, sub: Subckt, corner: str = "typ", load: float = 10e-15) -> list[Step]:
    """Returns every step (the caller asserts none fails); raises on a simulator failure."""
    out, expr, names = parse_function(sub)
    _, _, vddl, vddh = sim.CORNERS[corner]
    vin = {n: vddl if input_supply(sub, n) == "VDDL" else vddh for n in names}
    vout = vddl if output_supply(sub, out) == "VDDL" else vddh
    seq = sequence(names)
    src = []
    for n in names:
        v = vin[n]
        pts = ["0", f"{v * seq[0][n]}"]
        for k, st in enumerate(seq[1:], start=1):
            t = k * STEP
            pts += [f"{t:.4g}", f"{v * seq[k - 1][n]}", f"{t + EDGE:.4g}", f"{v * st[n]}"]
        src.append(f"V{n} {n.lower()} 0 pwl({' '.join(pts)})")
    nets = {n: n.lower() for n in names} | {out: "y", "VDDL": "vddl", "VDDH": "vddh", "VSS": "0"}
    meas = "\n".join(f"meas tran s{k} find v(y) at={(k + 1) * STEP - 0.2e-9:.4g}" for k in range(len(seq)))
    deck = f"""* tide-step truth table: {sub.name}
{sim.model_lines(corner)}
{text}
Vh vddh 0 {vddh}
Vl vddl 0 {vddl}
{chr(10).join(src)}
{sim.instance(text, sub.name, nets)}
Cl y 0 {load}
.tran 10p {len(seq) * STEP:.4g} 0 {TMAX:.3g}
.control
run
{meas}
.endc
.end
"""
    vals = sim.run(deck)
    steps = []
    for k, st in enumerate(seq):
        if f"s{k}" not in vals:
            raise RuntimeError(f"{sub.name}: step {k} not measured (simulation incomplete)")
        steps.append(Step(st, evaluate(expr, st), vals[f"s{k}"] / vout))
    return steps


def failures(steps: list[Step]) -> list[str]:
    bad = []
    for s in steps:
        ok = s.got > 0.9 if s.expect else s.got < 0.1
        if not ok:
            bad.append(f"inputs {s.inputs}: expected {s.expect}, Y at {s.got:.2f} of its supply")
    return bad
