"""Liberty views of our cells: what a cell is, and the Liberty text of what tide_step.charz.tables measured.

Per cell: what it is (CellSpec: pins, supplies, function from `*.TIDE function=OUT=EXPR`, level shifter /
isolation cell from its device models and `*.TIDE enable=EN clamp=0 clamp_hold=forced|latched`); the
measurements (one ngspice session per timing arc, one per cell for leakage and input capacitance) live in
tide_step.charz.tables; here the Liberty text (domain-safe: every cell dont_use, footprints, main rail, leakage per
supply, isolation and level-shifter attributes) and the readers of our own Liberty.

Conventions (stated again in every .lib header):
  time ns, capacitance pF, voltage V, leakage nW, internal energy pJ (= pF * V^2), current mA.
  Delay: 50 % of the input swing to 50 % of the output swing. Transition: 20 %-80 % (slew_derate 1), the
  table index_1 is the 20-80 % input transition; the input is a linear ramp of 0-100 % time = slew / 0.6.
  Internal energy per output edge: supply energy drawn over the edge window minus the static current before
  the edge (to the output's 50 % crossing) and after it (to the window end), minus C_load * V_out * (output
  swing) on the output supply for a rising output; one internal_power group per supply the devices use.
  Input capacitance: the one method of reports/level_converters.md (charz.tables.pin_caps).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from tide_step.charz import sim
from tide_step.errors import UserError
from tide_step.netlist import Subckt

DELAY_TH, SLEW_LO, SLEW_HI = 0.5, 0.2, 0.8
SUPPLY_OF_DOMAIN = {"lv": "VDDL", "hv": "VDDH"}
GROUND = "VSS"
SUPPLY_NETS = ("VDDL", "VDDH", "VSS")


# ----------------------------------------------------------------------------------------------------------
# Liberty boolean expressions: ! and postfix ', & * and juxtaposition (AND), | + (OR), ^ (XOR), 0 1, ( )
# ----------------------------------------------------------------------------------------------------------
_TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def parse_expr(text: str):
    """Expression -> AST: ('var', n) | ('const', 0/1) | ('not', x) | ('and'|'or'|'xor', a, b)."""
    toks = []
    for m in _TOK.finditer(text.strip()):
        if m.group(1):
            toks.append(("id", m.group(1)))
        elif m.group(2):
            toks.append(("c", int(m.group(2))))
        elif m.group(3) and not m.group(3).isspace():
            toks.append(("op", m.group(3)))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        a = p_xor()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            a = ("or", a, p_xor())
        return a

    def p_xor():
        a = p_and()
        while peek() == ("op", "^"):
            take()
            a = ("xor", a, p_and())
        return a

    def p_and():
        a = p_not()
        while True:
            k, v = peek()
            if (k, v) in (("op", "&"), ("op", "*")):
                take()
                a = ("and", a, p_not())
            elif k in ("id", "c") or (k, v) in (("op", "("), ("op", "!")):  # juxtaposition = AND
                a = ("and", a, p_not())
            else:
                return a

    def p_not():
        if peek() == ("op", "!"):
            take()
            return ("not", p_not())
        a = p_atom()
        while peek() == ("op", "'"):
            take()
            a = ("not", a)
        return a

    def p_atom():
        k, v = take() if pos < len(toks) else (None, None)
        if k == "id":
            return ("var", v)
        if k == "c":
            return ("const", v)
        if (k, v) == ("op", "("):
            a = p_or()
            if take() != ("op", ")"):
                raise ValueError("missing )")
            return a
        raise ValueError(f"unexpected {v!r}")

    try:
        ast = p_or()
        if pos != len(toks):
            raise ValueError(f"unexpected {toks[pos][1]!r}")
    except (ValueError, IndexError) as e:
        raise UserError(f"bad function expression {text!r}: {e}") from None
    return ast


def expr_vars(ast) -> set[str]:
    if ast[0] == "var":
        return {ast[1]}
    if ast[0] == "const":
        return set()
    return set().union(*(expr_vars(a) for a in ast[1:]))


def expr_eval(ast, env: dict[str, int]) -> int:
    k = ast[0]
    if k == "var":
        return env[ast[1]]
    if k == "const":
        return ast[1]
    if k == "not":
        return 1 - expr_eval(ast[1], env)
    a, b = expr_eval(ast[1], env), expr_eval(ast[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def expr_text(ast, verilog: bool = False) -> str:
    """Fully bracketed Liberty (`!A`, `&`, `|`, `^`) or Verilog (`~A`, 1'b1) text."""
    k = ast[0]
    if k == "var":
        return ast[1]
    if k == "const":
        return f"1'b{ast[1]}" if verilog else str(ast[1])
    if k == "not":
        inner = expr_text(ast[1], verilog)
        inner = inner if ast[1][0] in ("var", "const") else f"({inner})"
        return ("~" if verilog else "!") + inner
    op = {"and": "&", "or": "|", "xor": "^"}[k]
    parts = []
    for a in ast[1:]:
        t = expr_text(a, verilog)
        parts.append(t if a[0] in ("var", "const", "not") else f"({t})")
    return f"{parts[0]} {op} {parts[1]}"


# ----------------------------------------------------------------------------------------------------------
# What a cell is
# ----------------------------------------------------------------------------------------------------------
@dataclass
class CellSpec:
    name: str
    sub: Subckt
    area: float                                   # um^2
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, tuple]                   # output -> AST
    pin_supply: dict[str, str]                    # signal pin -> VDDL/VDDH
    supplies_used: list[str]                      # supplies the devices draw from
    kind: str                                     # logic | tie | fill | tap
    level_shifter: str | None = None              # LH / HL
    enable: str | None = None                     # isolation enable pin
    clamp: int | None = None
    enable_active: int | None = None              # EN value that isolates
    opts: dict[str, str] = field(default_factory=dict)

    @property
    def drive(self) -> float:
        """Output drive relative to a 0.74 um NMOS (sets the load index range)."""
        ws = [d.w * d.m for d in self.sub.devices if d.polarity == "n" and self.outputs
              and self.outputs[0] in (d.d, d.s)]
        return max(1.0, sum(ws) / 0.74) if ws else 1.0


def cell_spec(sub: Subckt, opts: dict[str, str], area: float) -> CellSpec:
    """Classify a cell from its pins, devices and `*.TIDE` options (opts as synth.cell_options returns them)."""
    inputs = [p for p in sub.pins if sub.pin_dirs.get(p) == "I"]
    outputs = [p for p in sub.pins if sub.pin_dirs.get(p) == "O"]
    functions: dict[str, tuple] = {}
    for item in filter(None, opts.get("function", "").split(",")):
        if "=" not in item:
            raise UserError(f"{sub.path}: cell {sub.name}: *.TIDE function={item} (want function=OUT=EXPR)")
        out, ex = item.split("=", 1)
        if out not in outputs:
            raise UserError(f"{sub.path}: cell {sub.name}: function for {out}, which is not an output pin (O)")
        ast = parse_expr(ex)
        bad = expr_vars(ast) - set(inputs)
        if bad:
            raise UserError(f"{sub.path}: cell {sub.name}: function of {out} uses {', '.join(sorted(bad))}, "
                            "not input pins (I)")
        functions[out] = ast
    domains = {d.domain for d in sub.devices}
    used = [SUPPLY_OF_DOMAIN[d] for d in ("lv", "hv") if d in domains]
    pin_supply: dict[str, str] = {}
    for p in inputs + outputs:
        key = f"supply_{p.lower()}"
        if key in opts:                      # explicit override: *.TIDE supply_EN=VDDH
            if opts[key] not in ("VDDL", "VDDH"):
                raise UserError(f"{sub.path}: cell {sub.name}: *.TIDE {key}={opts[key]} (want VDDL or VDDH)")
            pin_supply[p] = opts[key]
            continue
        if p in inputs:   # the input swings to the supply of the lowest-voltage gate it drives
            doms = {d.domain for d in sub.devices if d.g == p}
            pin_supply[p] = "VDDL" if "lv" in doms or not doms and "lv" in domains else "VDDH"
        else:             # the output swings to the supply of the devices that pull it up
            doms = {d.domain for d in sub.devices if d.polarity == "p" and p in (d.d, d.s)}
            doms = doms or {d.domain for d in sub.devices if p in (d.d, d.s)}
            pin_supply[p] = "VDDH" if "hv" in doms else "VDDL"
    if not inputs and not outputs:
        kind = "tap" if opts.get("taps", "0") not in ("0", "") else "fill"
    elif not inputs:
        kind = "tie"
    else:
        kind = "logic"
    missing = [o for o in outputs if o not in functions]
    if missing:
        raise UserError(f"{sub.path}: cell {sub.name}: no *.TIDE function=OUT=EXPR for {', '.join(missing)}")
    spec = CellSpec(sub.name, sub, area, inputs, outputs, functions, pin_supply, used, kind, opts=opts)
    # A level shifter: its data inputs swing to one supply and its outputs to the other. Pin supplies come
    # from the devices (an lv gate on the input: VDDL) or from *.TIDE supply_<PIN>=, so single-domain
    # converters (hv devices only, input declared supply_A=VDDL) count as well as lv+hv ones.
    if kind == "logic":
        ins = {pin_supply[p] for p in inputs if p != opts.get("enable")}
        outs = {pin_supply[p] for p in outputs}
        if ins == {"VDDL"} and outs == {"VDDH"}:
            spec.level_shifter = "LH"
        elif ins == {"VDDH"} and outs == {"VDDL"}:
            spec.level_shifter = "HL"
    if "enable" in opts:
        en = opts["enable"]
        if en not in inputs:
            raise UserError(f"{sub.path}: cell {sub.name}: *.TIDE enable={en} is not an input pin")
        if opts.get("clamp") not in ("0", "1"):
            raise UserError(f"{sub.path}: cell {sub.name}: *.TIDE enable= needs clamp=0 or clamp=1")
        clamp = int(opts["clamp"])
        active = None
        for v in (0, 1):  # the EN value that forces every output to the clamp value for all data inputs
            others = [p for p in inputs if p != en]
            if all(expr_eval(functions[o], {**dict(zip(others, bits)), en: v}) == clamp
                   for o in outputs for bits in itertools.product((0, 1), repeat=len(others))):
                active = v
        if active is None:
            raise UserError(f"{sub.path}: cell {sub.name}: no value of {en} clamps the output to {clamp} "
                            f"in its function")
        if opts.get("clamp_hold", "latched") not in ("forced", "latched", "none"):
            raise UserError(f"{sub.path}: cell {sub.name}: *.TIDE clamp_hold={opts['clamp_hold']} "
                            "(want forced, latched or none)")
        if opts.get("clamp_powerup", "0") not in ("0", "1"):
            raise UserError(f"{sub.path}: cell {sub.name}: *.TIDE clamp_powerup={opts['clamp_powerup']} (want 0 or 1)")
        if opts.get("clamp_powerup") == "1" and opts.get("clamp_hold", "latched") != "latched":
            raise UserError(f"{sub.path}: cell {sub.name}: *.TIDE clamp_powerup=1 is for a latched clamp "
                            "(a forced clamp holds at power-up anyway)")
        spec.enable, spec.clamp, spec.enable_active = en, clamp, active
    return spec


@dataclass
class Arc:
    pin: str
    out: str
    sense: str                  # positive_unate / negative_unate
    side: dict[str, int]        # the other inputs, held so that `pin` controls `out`


def arcs(spec: CellSpec) -> list[Arc]:
    out = []
    for o in spec.outputs:
        f = spec.functions[o]
        for p in spec.inputs:
            if p not in expr_vars(f):
                continue
            others = [q for q in spec.inputs if q != p]
            for bits in itertools.product((1, 0), repeat=len(others)):
                env = dict(zip(others, bits))
                lo, hi = expr_eval(f, {**env, p: 0}), expr_eval(f, {**env, p: 1})
                if lo != hi:
                    out.append(Arc(p, o, "positive_unate" if hi else "negative_unate", env))
                    break
    return out


# ----------------------------------------------------------------------------------------------------------
# Characterisation data (measured by tide_step.charz.tables)
# ----------------------------------------------------------------------------------------------------------
def supply_volts(corner: str) -> dict[str, float]:
    _, _, vl, vh = sim.corner(corner)
    return {"VDDL": vl, "VDDH": vh, "VSS": 0.0}


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

LEAK_RESOLUTION = 1e-3   # nW: below this a supply's static power is ngspice's op noise (reltol/abstol), not a leak


@dataclass
class ArcData:
    arc: Arc
    slews: list[float]                         # ns (20-80 %)
    loads: list[float]                         # pF
    tables: dict[str, list[list[float]]]       # cell_rise, cell_fall, rise_transition, fall_transition (ns)
    energy: dict[str, dict[str, list[list[float]]]]   # supply -> {rise_power, fall_power} pJ (output edge)
    cin: dict[str, list[float]]                # rise/fall (input edge) -> pF per point
    reruns: dict = field(default_factory=dict)    # point index -> how it was re-run (outliers in load)


@dataclass
class CellChar:
    spec: CellSpec
    corner: str
    arcs: list[ArcData]
    leak: list[tuple[dict[str, int], dict[str, float]]]      # input state -> nW per supply
    cin: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> (rise, fall) pF
    seconds: float = 0.0
    source: str = ""      # fingerprint of what was characterised (views.build.source_fingerprint), "" if nothing


def content_fingerprint(group_lines: list[str]) -> str:
    """sha256 (16 hex) of a cell group's text without its source line: a number changed by hand after the
    characterisation no longer matches the group's recorded fingerprint."""
    import hashlib
    body = "\n".join(ln for ln in group_lines if not ln.lstrip().startswith(SOURCE_TAG))
    return hashlib.sha256(body.encode()).hexdigest()[:16]


SOURCE_TAG = "/* source:"


# ----------------------------------------------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------------------------------------------
LIB_DIGITS = 4   # significant digits of every table value written (tables.non_monotonic reads them back with it)


def _f(x: float) -> str:
    return f"{x:.{LIB_DIGITS}g}"


def _idx(xs) -> str:
    return '"' + ", ".join(_f(x) for x in xs) + '"'


def _table(name: str, tmpl: str, vals, ind: str) -> list[str]:
    """A table on its template's indices (index_1/index_2 are not repeated: they are the template's)."""
    rows = ['  "' + ", ".join(_f(x) for x in r) + '"' for r in vals]
    return [f"{ind}{name} ({tmpl}) {{", f"{ind}  values ( \\"] + \
           [r + (", \\" if i < len(rows) - 1 else " \\") for i, r in enumerate(rows)] + [f"{ind}  );", f"{ind}}}"]


POWER_POINTS = 3   # internal power tables: first, middle and last delay index on each axis (size; power
                   # needs less resolution than delay)


def _power_rows(n: int) -> list[int]:
    return list(range(n)) if n <= POWER_POINTS else [0, n // 2, n - 1]


def _when(state: dict[str, int]) -> str:
    return "&".join(p if b else f"!{p}" for p, b in state.items())


def supply_ranges(corners: dict[str, tuple] | None = None) -> dict[str, tuple[float, float]]:
    """(lowest, highest) VDDL and VDDH over the characterised corners (sim.CORNERS: typ, slow, fast; or
    `corners`, name -> (section, temperature, VDDL, VDDH))."""
    cs = (sim.CORNERS if corners is None else corners).values()
    vl = [c[2] for c in cs]
    vh = [c[3] for c in cs]
    return {"VDDL": (min(vl), max(vl)), "VDDH": (min(vh), max(vh))}


def index_limit(arcs: list, index: str) -> float:
    """max_transition (index "slews") / max_capacitance ("loads") of a pin from the arcs characterised on it:
    the largest index value every one of them covers (beyond it some table would be extrapolated)."""
    return min(max(getattr(a, index)) for a in arcs)


def clamp_hold(s: CellSpec) -> str:
    """`forced`: the circuit drives the clamp value from the output side whatever state it starts in, VDDL on or
    off (TG family); `latched`: EN drives the clamp through the input-side (VDDL) logic into a latch, which then
    keeps it when VDDL goes off, so the clamp holds only if EN went to its isolating value while VDDL was
    still on (CCLC); `none`: the clamp holds only while the input supply is on (with it off the output is not
    held: CMLC, whose Q leaks away). `*.TIDE clamp_hold=forced|latched|none`; an isolation cell without it counts
    as latched
    (the weaker promise)."""
    return s.opts.get("clamp_hold", "latched")


def clamp_powerup(s: CellSpec) -> bool:
    """A latched clamp whose latch comes up at the clamp value when the output supply powers up with the input
    supply off (`*.TIDE clamp_powerup=1`): no enable sequence is needed at power-up."""
    return clamp_hold(s) == "latched" and s.opts.get("clamp_powerup") == "1"


def power_down(s: CellSpec, out: str) -> str:
    """The output is undefined when its own supply is off, or any input's supply, or VSS is not 0. An isolation
    cell's output depends on its own supply only: the clamp holds it with the input side off (for a latched
    clamp: after the isolate-then-power-down sequence written beside the cell)."""
    need = {s.pin_supply[out]}
    if not s.enable or clamp_hold(s) == "none":
        need |= {s.pin_supply[p] for p in s.inputs}
    return " + ".join([f"!{n}" for n in sorted(need, key=SUPPLY_NETS.index)] + [GROUND])


def footprint(s: CellSpec) -> str:
    """Cells that differ only in drive share a footprint (cclc_x1/x2/x4: cclc), so a resizer that is allowed to
    touch them swaps only within the family; every other cell has its own."""
    return re.sub(r"_x\d+$", "", s.name)


ENERGY_RESOLUTION = 1e-4   # pJ (0.1 fJ): below this an energy is integration noise of the window


def negative_energy_reason(supply: str, lowest: float, bound: float) -> str | None:
    """Why an internal_power table of `supply` may hold a negative value, or None if nothing explains it.
    The input edge pushes charge into a supply through the gate-source and gate-drain overlap capacitance of
    the transistors it drives (their sources sit on that supply): the input driver pays it, the supply gets it
    back, and on the edge where the cell itself draws little (output falling: the pull-down works, the supply
    only loses its short-circuit current) the net is negative. That charge is at most the input's own charge,
    so |E| <= V(supply) * Cin * V(input) = `bound` (pJ)."""
    if lowest > -ENERGY_RESOLUTION:
        return f"within the {ENERGY_RESOLUTION * 1e3:g} fJ integration resolution of the edge window (zero)"
    if -lowest <= bound:
        return (f"charge the input edge pushes into {supply} through the gate-source/overlap capacitance of the "
                f"transistors it drives, returned to {supply} (the input driver pays it); "
                f"{-lowest * 1e3:.2f} fJ <= V({supply}) x Cin x V(input) = {bound * 1e3:.2f} fJ")
    return None


def lowest_energy(tables: dict[str, list[list[float]]]) -> float:
    """The lowest value of an internal_power group's tables (pJ), the one negative_energy_reason must explain."""
    return min(x for rows in tables.values() for r in rows for x in r)


def input_charge_bound(v_supply: float, cin: tuple[float, float], v_input: float) -> float:
    """negative_energy_reason's bound (pJ): V(supply) x Cin x V(input), Cin the larger of the pin's rise and fall
    capacitance (pF): the input's own charge on either edge is at most that."""
    return v_supply * max(cin) * v_input


def _leak_value(x: float) -> float:
    return 0.0 if abs(x) < LEAK_RESOLUTION else x


def state_leakage(per_supply: dict[str, float]) -> float:
    """One input state's leakage (nW): the sum over the supplies of what tables.leakage measured, each below
    LEAK_RESOLUTION counted as 0 (the cell_leakage_power of our Liberty and the kit reference of kitchar)."""
    return sum(_leak_value(x) for x in per_supply.values())


USAGE = """Every cell is dont_use: no synthesis, buffering, resizing or repair step may pick one by itself (each
   sits on two supplies, and a buffer of one domain on the other's net is a silent failure). To use a cell,
   instantiate it in the netlist (Verilog: views/tide_step.v; it stays, dont_use only stops a tool from
   inserting it), keep it with set_dont_touch, and connect VDDL/VDDH/VSS explicitly (UPF or global connects).
   For an isolation strategy (UPF set_isolation) or a tool that must insert one of these cells, lift dont_use
   on that cell only, e.g. OpenROAD `unset_dont_use tgblc_iso_x1` before read_upf; set_isolation ..."""


def cell_text(ch: CellChar, tmpl_names: dict[tuple, str], vin: dict[str, tuple] | None = None) -> list[str]:
    """One cell group. `vin`: cell -> (low, high, source) of the level shifter's input_voltage_range."""
    s, I = ch.spec, "    "
    L = [f"  cell ({s.name}) {{", f"{I}area : {s.area:.4f};", f"{I}dont_use : true;",
         f'{I}cell_footprint : "{footprint(s)}";']
    if s.kind == "fill":
        L += [f"{I}is_filler_cell : true;", f"{I}dont_touch : true;"]
    if s.kind == "tap":
        L += [f'{I}/* well tap: VDDH/VDDL ntap and VSS ptap strips, no devices (LEF CLASS CORE WELLTAP) */',
              f"{I}dont_touch : true;"]
    if s.kind == "tie":
        L += [f"{I}dont_touch : true;"]
    if s.level_shifter:
        rng = supply_ranges()
        src, dst = ("VDDL", "VDDH") if s.level_shifter == "LH" else ("VDDH", "VDDL")
        # the study's lowest VDDL is the input supply of an LH cell only (of an HL cell it is its output supply)
        lo, hi, why = ((vin or {}).get(s.name) if s.level_shifter == "LH" else None) or \
            (*rng[src], "the characterised corners (neither the Monte Carlo study nor the sizing pass measures this cell)")
        L += [f"{I}is_level_shifter : true;", f"{I}level_shifter_type : {s.level_shifter};",
              f"{I}/* input_voltage_range: {why} */",
              f"{I}input_voltage_range ({lo}, {hi});",
              f"{I}output_voltage_range ({rng[dst][0]}, {rng[dst][1]});"]
    if s.enable:
        hold = clamp_hold(s)
        L += [f"{I}is_isolation_cell : true;"]
        if hold == "forced":
            L.append(f"{I}/* clamp forced: {s.outputs[0]} = {s.clamp} whenever {s.enable} = {s.enable_active} "
                     f"(0 V), from any state, with the input supply on or off, in any power-down order */")
        elif hold == "none":
            L.append(f"{I}/* clamp none with {s.pin_supply[s.enable]} off: {s.enable} = {s.enable_active} sets "
                     f"{s.outputs[0]} = {s.clamp} only while {s.pin_supply[s.enable]} is on; with it off "
                     f"{s.outputs[0]} is not held (power_down_function): not for isolating a domain that is "
                     f"switched off */")
        else:
            L.append(f"{I}/* clamp latched, not forced: {s.enable} = {s.enable_active} sets {s.outputs[0]} = "
                     f"{s.clamp} through the {s.pin_supply[s.enable]} logic into a latch on "
                     f"{s.pin_supply[s.outputs[0]]}; the latch keeps it when {s.pin_supply[s.enable]} goes off. "
                     f"Required sequence: {s.enable} = {s.enable_active} while {s.pin_supply[s.enable]} is on, "
                     f"then {s.pin_supply[s.enable]} off; "
                     + (f"{s.pin_supply[s.outputs[0]]} powering up with {s.pin_supply[s.enable]} off comes up at "
                        f"{s.outputs[0]} = {s.clamp}; at power-up keep {s.enable} = {s.enable_active} until "
                        if clamp_powerup(s) else
                        f"at power-up keep {s.enable} = {s.enable_active} until ")
                     + f"{s.pin_supply[s.enable]} is stable. {s.pin_supply[s.enable]} lost with "
                     f"{s.enable} = {1 - s.enable_active} keeps the last output. */")
    main = s.pin_supply[s.outputs[0]] if s.outputs else None
    for n in SUPPLY_NETS:
        if n in s.sub.pins:
            L += [f"{I}pg_pin ({n}) {{", f"{I}  voltage_name : {n};",
                  f"{I}  pg_type : {'primary_ground' if n == GROUND else 'primary_power'};"]
            if n == main:
                L.append(f"{I}  std_cell_main_rail : true;")
            L.append(f"{I}}}")
    if ch.leak:
        total = [state_leakage(d) for _, d in ch.leak]
        L.append(f"{I}cell_leakage_power : {_f(sum(total) / len(total))};")
        for st, d in ch.leak:
            for sp in ("VDDL", "VDDH"):
                if sp not in s.supplies_used and abs(d.get(sp, 0.0)) < LEAK_RESOLUTION:
                    continue
                x = d.get(sp, 0.0)
                L += [f"{I}leakage_power () {{"]
                if st:
                    L.append(f'{I}  when : "{_when(st)}";')
                L += [f"{I}  related_pg_pin : {sp};", f"{I}  value : {_f(_leak_value(x))};", f"{I}}}"]
    for p in s.inputs:
        my = [a for a in ch.arcs if a.arc.pin == p]
        L += [f"{I}pin ({p}) {{", f"{I}  direction : input;", f"{I}  related_power_pin : {s.pin_supply[p]};",
              f"{I}  related_ground_pin : {GROUND};"]
        if s.level_shifter:
            L.append(f"{I}  input_signal_level : {s.pin_supply[p]};")
            if p != s.enable:
                L.append(f"{I}  level_shifter_data_pin : true;")
        if s.enable:
            L.append(f"{I}  isolation_cell_{'enable' if p == s.enable else 'data'}_pin : true;")
        if p in ch.cin:
            r, f = ch.cin[p]
            L += [f"{I}  capacitance : {_f(r)};", f"{I}  rise_capacitance : {_f(r)};",
                  f"{I}  fall_capacitance : {_f(f)};"]
        if my:
            L.append(f"{I}  max_transition : {_f(index_limit(my, 'slews'))};")
        L.append(f"{I}}}")
    for o in s.outputs:
        sup = s.pin_supply[o]
        my = [a for a in ch.arcs if a.arc.out == o]
        L += [f"{I}pin ({o}) {{", f"{I}  direction : output;", f'{I}  function : "{expr_text(s.functions[o])}";',
              f"{I}  related_power_pin : {sup};", f"{I}  related_ground_pin : {GROUND};",
              f'{I}  power_down_function : "{power_down(s, o)}";']
        if s.enable:
            L.append(f"{I}  /* isolation: {o} = {s.clamp} while {s.enable} = {s.enable_active} */")
        if my:
            L.append(f"{I}  max_capacitance : {_f(index_limit(my, 'loads'))};")
        for a in my:
            key = (tuple(a.slews), tuple(a.loads))
            t = tmpl_names[key]
            L += [f"{I}  timing () {{", f'{I}    related_pin : "{a.arc.pin}";',
                  f"{I}    timing_sense : {a.arc.sense};", f"{I}    timing_type : combinational;"]
            if a.reruns:
                L.append(f"{I}    /* {len(a.reruns)} points re-run as outliers in load (finer step, longer window) */")
            for k in TABLES:
                L += _table(k, f"delay_{t}", a.tables[k], I + "    ")
            L.append(f"{I}  }}")
            for sp, tabs in a.energy.items():
                L += [f"{I}  internal_power () {{", f'{I}    related_pin : "{a.arc.pin}";',
                      f"{I}    related_pg_pin : {sp};"]
                ri, ci = _power_rows(len(a.slews)), _power_rows(len(a.loads))
                sub = {k: [[tabs[k][i][j] for j in ci] for i in ri] for k in ("rise_power", "fall_power")}
                lowest = lowest_energy(sub)
                if lowest < 0:
                    vv = supply_volts(ch.corner)
                    bound = input_charge_bound(vv[sp], ch.cin.get(a.arc.pin, (0.0, 0.0)), vv[s.pin_supply[a.arc.pin]])
                    why = negative_energy_reason(sp, lowest, bound)
                    if why is None:
                        raise ValueError(f"{s.name} {a.arc.pin}->{o} {ch.corner}: internal energy on {sp} down to "
                                         f"{lowest * 1e3:.2f} fJ, negative with no known reason")
                    L.append(f"{I}    /* negative_energy_reason: {why} */")
                for k in ("rise_power", "fall_power"):
                    L += _table(k, f"energy_{t}", sub[k], I + "    ")
                L.append(f"{I}  }}")
        L.append(f"{I}}}")
    L.append("  }")
    # what the numbers were measured on and the group's own text: tests/test_library.py recomputes both
    # (the netlist from a fresh synthesis and extraction of the cell's source, the text from the file)
    L.insert(1, f"{I}{SOURCE_TAG} netlist {ch.source or 'none (no devices)'}; content {content_fingerprint(L)} */")
    return L


def library_text(chars: list[CellChar], corner: str, lib_name: str = "tide_step",
                 vin: dict[str, tuple] | None = None, note: str = "") -> str:
    """The Liberty of one corner. `vin`: level shifter -> (low, high, source) of its input_voltage_range."""
    sec, temp, vl, vh = sim.corner(corner)
    keys: dict[tuple, str] = {}
    for ch in chars:
        for a in ch.arcs:
            k = (tuple(a.slews), tuple(a.loads))
            keys.setdefault(k, f"{len(a.slews)}x{len(a.loads)}_{len(keys) + 1}")
    L = [f"/* tide-step Liberty, corner {corner}: {sec} (cornerMOSlv/hv.lib), {temp} C, VDDL {vl} V, "
         f"VDDH {vh} V, VSS 0 V.{(' ' + note) if note else ''}",
         "   Characterised with ngspice and the kit's models on Magic-extracted netlists (extract style ngspice(),",
         "   all coupling caps, device pre_layout=0 = sim.PRE_LAYOUT_EXTRACTED), one session per timing arc looping over the table points.",
         "   Units: time ns, capacitance pF, voltage V, current mA, leakage power nW, internal power pJ",
         "   (energy per output transition = pF * V^2).",
         "   Delay: 50 % input swing -> 50 % output swing. Transition: 20 %-80 % (slew_derate_from_library 1).",
         "   index_1 = input transition (20-80 %, linear ramp), index_2 = total output load.",
         "   Input swing = the pin's related_power_pin voltage; output swing = its related_power_pin voltage.",
         "   Self-checked: every window lasts until the output and the cell's internal nodes have settled: the",
         "   output within 3 % of its rail (else the point is re-run with a longer window), and per arc and corner,",
         "   at the table's first point (the shortest window), each input edge that follows a window measures the",
         "   delay and transition (within 1 % or 0.5 ps) it measures after a window twice as long (else every",
         "   window of the arc is lengthened); every delay and transition table grows with the load (outliers",
         "   are re-run with a finer time step and a longer window; a table that stays out of order is an error).",
         "   Internal power: supply energy per output edge minus the static current of the state before the edge",
         "   (up to the output's 50 % crossing) and of the state after it (to the window end), minus",
         "   C_load * V^2 of a rising output on its own supply; one internal_power per supply used, on the",
         "   first, middle and last delay index of each axis. A group that holds a negative value says why",
         "   (negative_energy_reason); any other negative is refused when the file is written.",
         f"   Leakage: per input state and supply (related_pg_pin); |P| < {LEAK_RESOLUTION:g} nW is below the",
         "   operating point's resolution and written as 0 (no DC path, e.g. a tie cell's diode-held gate).",
         "   Input capacitance: one method for every pin, the one of reports/level_converters.md: a 50 ps edge, the",
         "   other inputs where the pin controls the output, 4 x drive x Cin(inv_hv_x1) on the output, input charge",
         "   from 0.2 ns before to 1 ns after the edge / swing (rise_capacitance: rising edge = capacitance;",
         "   fall_capacitance: falling edge). Here on the extracted netlist; the report's values are the schematic's,",
         "   the difference is the layout's input-net capacitance (reports/layout_quality.json net_cap).",
         "   " + USAGE + " */",
         f"library ({lib_name}_{corner}) {{", "  technology (cmos);", "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
         "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {temp};",
         f"  nom_voltage : {vl};", "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.005;", "  default_input_pin_cap : 0.005;", "  default_output_pin_cap : 0;",
         "  default_max_transition : 1.5;", "  default_leakage_power_density : 0;",
         f"  operating_conditions ({corner}) {{", "    process : 1;", f"    temperature : {temp};",
         f"    voltage : {vl};", "    tree_type : balanced_tree;", "  }",
         f"  default_operating_conditions : {corner};",
         f"  voltage_map (VDDH, {vh});", f"  voltage_map (VDDL, {vl});", "  voltage_map (VSS, 0);"]
    for (sl, ld), name in keys.items():
        for kind in ("lu_table_template", "power_lut_template"):
            pre = "delay" if kind == "lu_table_template" else "energy"
            var1 = "input_net_transition" if pre == "delay" else "input_transition_time"
            i1, i2 = (sl, ld) if pre == "delay" else ([sl[i] for i in _power_rows(len(sl))],
                                                       [ld[j] for j in _power_rows(len(ld))])
            L += [f"  {kind} ({pre}_{name}) {{", f"    variable_1 : {var1};",
                  "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_idx(i1)});",
                  f"    index_2 ({_idx(i2)});", "  }"]
    for ch in sorted(chars, key=lambda c: c.spec.name):
        L += cell_text(ch, keys, vin)
    L += ["}", ""]
    return "\n".join(L)


# ----------------------------------------------------------------------------------------------------------
# Reading our own Liberty back (tables for the Verilog specify blocks and the interpolation check)
# ----------------------------------------------------------------------------------------------------------
def _nums(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", s)]


def read_tables(path: Path) -> dict[str, dict[tuple[str, str], dict[str, tuple]]]:
    """{cell: {(related_pin, out): {table: (index_1, index_2, rows)}}} from a Liberty written here."""
    text = Path(path).read_text()
    tmpl = {m.group(1): (_nums(m.group(2)), _nums(m.group(3))) for m in re.finditer(
        r"(?:lu_table_template|power_lut_template) \((\w+)\) \{[^}]*?index_1 \(\"([^\"]*)\"\);\s*"
        r"index_2 \(\"([^\"]*)\"\);", text)}
    out: dict = {}
    for cm in re.finditer(r"^  cell \((\w+)\) \{$(.*?)^  \}$", text, re.M | re.S):
        cell, body = cm.group(1), cm.group(2)
        arcs_: dict = {}
        for pm in re.finditer(r"^    pin \((\w+)\) \{$(.*?)^    \}$", body, re.M | re.S):
            pin, pbody = pm.group(1), pm.group(2)
            for tm in re.finditer(r"^      timing \(\) \{$(.*?)^      \}$", pbody, re.M | re.S):
                tb = tm.group(1)
                rel = re.search(r'related_pin : "(\w+)"', tb).group(1)
                d = {}
                for xm in re.finditer(r"(\w+) \((\w+)\) \{\s*(?:index_1 \(\"([^\"]*)\"\);\s*"
                                      r"index_2 \(\"([^\"]*)\"\);)?\s*values \((.*?)\);", tb, re.S):
                    i1, i2 = ((_nums(xm.group(3)), _nums(xm.group(4))) if xm.group(3) is not None
                              else tmpl[xm.group(2)])
                    flat = _nums(xm.group(5).replace("\\", " "))
                    d[xm.group(1)] = (i1, i2, [flat[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))])
                arcs_[(rel, pin)] = d
        out[cell] = arcs_
    return out


def interpolate(table: tuple, x: float, y: float) -> float:
    """Bilinear interpolation (and linear extrapolation) in a Liberty table, as STA tools do."""
    i1, i2, v = table

    def seg(idx, z):
        k = max(0, min(len(idx) - 2, next((n for n in range(len(idx) - 1) if z <= idx[n + 1]), len(idx) - 2)))
        return k, (z - idx[k]) / (idx[k + 1] - idx[k])
    if len(i1) == 1 or len(i2) == 1:
        raise ValueError("table needs at least 2x2 points")
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    return ((1 - fa) * (1 - fb) * v[a][b] + fa * (1 - fb) * v[a + 1][b] + (1 - fa) * fb * v[a][b + 1]
            + fa * fb * v[a + 1][b + 1])


def mid_delays(path: Path) -> dict[str, dict[tuple[str, str], tuple[float, float]]]:
    """(rise, fall) delay per arc at the middle slew and load index of each table (ns)."""
    out = {}
    for cell, arcs_ in read_tables(path).items():
        out[cell] = {}
        for k, d in arcs_.items():
            if "cell_rise" in d and "cell_fall" in d:
                vals = []
                for t in ("cell_rise", "cell_fall"):
                    i1, i2, v = d[t]
                    vals.append(v[len(i1) // 2][len(i2) // 2])
                out[cell][k] = (vals[0], vals[1])
    return out


def __getattr__(name):
    """The characterisation (ngspice) moved to tide_step.charz.tables; liberty.characterise_arc etc. still resolve."""
    from tide_step.charz import tables as charz
    try:
        return getattr(charz, name)
    except AttributeError:
        raise AttributeError(f"module 'tide_step.views.liberty' has no attribute {name!r}") from None
