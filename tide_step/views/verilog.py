"""Behavioural Verilog for the cells: the `*.TIDE function` as a continuous assignment, supply ports under
`ifdef USE_POWER_PINS` (outputs go X when their supply or VSS is not 1/0), and specify blocks whose delays
are the typ Liberty's cell_rise/cell_fall at the middle index of slew and load."""
from __future__ import annotations

import itertools
from pathlib import Path

from tide_step.views.liberty import GROUND, CellSpec, arcs, clamp_hold, clamp_powerup, expr_eval, expr_text

SUPPLIES = ("VDDL", "VDDH", "VSS")


def _ports(spec: CellSpec) -> list[str]:
    sig = [p for p in spec.sub.pins if p not in SUPPLIES]
    sup = [p for p in spec.sub.pins if p in SUPPLIES]
    decl = [("input " if p in spec.inputs else "output " if p in spec.outputs else "inout ") + p for p in sig]
    lines = [f"module {spec.name} ("]
    if decl:
        lines.append("    " + ",\n    ".join(decl))
    if sup:
        lines += ["`ifdef USE_POWER_PINS", ("    , " if decl else "    ") + ", ".join(f"inout {p}" for p in sup),
                  "`endif"]
    lines.append(");")
    return lines


def module_text(spec: CellSpec, delays: dict[tuple[str, str], tuple[float, float]] | None = None) -> str:
    fn = {o: expr_text(a, verilog=True) for o, a in spec.functions.items()}
    head = [f"// {spec.name}: {spec.kind}"
            + (f", level shifter {spec.level_shifter}" if spec.level_shifter else "")
            + (f", isolation ({spec.enable}={spec.enable_active} clamps to {spec.clamp}, clamp {clamp_hold(spec)}"
               + (", powers up clamped)" if clamp_powerup(spec) else ")")
               if spec.enable else "")
            + "".join(f"; {o} = {expr_text(a)}" for o, a in spec.functions.items())]
    L = head + ["`celldefine"] + _ports(spec)
    used = sorted({spec.pin_supply[p] for p in spec.inputs + spec.outputs})
    if used:
        L.append("`ifdef USE_POWER_PINS")
        L += [f"    wire pwr_{s} = ({s} === 1'b1) && ({GROUND} === 1'b0);" for s in used]
        L.append("`else")
        L += [f"    wire pwr_{s} = 1'b1;" for s in used]
        L.append("`endif")
    for o in spec.outputs:
        in_ok = " && ".join(sorted({f"pwr_{spec.pin_supply[p]}" for p in spec.inputs})) or "1'b1"
        all_ok = " && ".join(sorted({f"pwr_{spec.pin_supply[p]}" for p in spec.inputs + [o]}))
        val = f"{all_ok} ? ({fn[o]}) : 1'bx"
        if spec.enable and clamp_hold(spec) == "forced":
            # the clamp is driven from the output side: EN at its isolating value, or the enable's supply off
            # (EN then sits at 0 V), clamps whatever the data side does and whatever came before
            en_sup = f"pwr_{spec.pin_supply[spec.enable]}"
            off_en = f"!{en_sup} || " if spec.enable_active == 0 else ""
            val = (f"!pwr_{spec.pin_supply[o]} ? 1'bx : ({off_en}{spec.enable} === 1'b{spec.enable_active}) ? "
                   f"1'b{spec.clamp} : ({in_ok}) ? ({fn[o]}) : 1'bx")
        elif spec.enable and clamp_hold(spec) == "none":
            pass   # the clamp holds only while the input supply is on: the function with every supply on, else x
        elif spec.enable:
            # latched clamp: with the enable's supply on the cell computes its function (EN = active clamps);
            # with it off the latch on the output supply keeps the last value (clamped only if EN was at its
            # isolating value before the input supply went off: the isolate-then-power-down sequence)
            en_sup = f"pwr_{spec.pin_supply[spec.enable]}"
            if clamp_powerup(spec):
                # the latch comes up at the clamp value when its supply powers up with the input supply off
                L += [f"    reg {o}_q, {o}_pu;",
                      f"    always @* begin",
                      f"        if (!pwr_{spec.pin_supply[o]}) begin {o}_q = 1'bx; {o}_pu = 1'b1; end",
                      f"        else if ({en_sup} && {spec.enable} === 1'b{spec.enable_active}) begin "
                      f"{o}_q = 1'b{spec.clamp}; {o}_pu = 1'b0; end",
                      f"        else if ({in_ok}) begin {o}_q = {fn[o]}; {o}_pu = 1'b0; end",
                      # x: no input supply seen on since the simulation started, as after a power-up
                      f"        else if ({o}_pu !== 1'b0) {o}_q = 1'b{spec.clamp};",
                      f"        // else: the input supply went off after it was on: the latch keeps {o}_q",
                      f"    end"]
            else:
                L += [f"    reg {o}_q;",
                      f"    always @* begin",
                      f"        if (!pwr_{spec.pin_supply[o]}) {o}_q = 1'bx;",
                      f"        else if ({en_sup} && {spec.enable} === 1'b{spec.enable_active}) {o}_q = 1'b{spec.clamp};",
                      f"        else if ({in_ok}) {o}_q = {fn[o]};",
                      f"        // else: the input supply is off: the latch keeps {o}_q",
                      f"    end"]
            val = f"{o}_q"
        L.append(f"    assign {o} = {val};")
    paths = [(a.pin, a.out, (delays or {}).get((a.pin, a.out))) for a in arcs(spec)]
    paths = [p for p in paths if p[2]]
    if paths:
        L.append("    specify")
        L += [f"        ({i} => {o}) = ({r:.3f}, {f:.3f});" for i, o, (r, f) in paths]
        L.append("    endspecify")
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def library_text(specs: list[CellSpec], delays: dict[str, dict] | None = None, source: str = "") -> str:
    L = ["// tide-step behavioural models (generated; do not edit).",
         "// Define USE_POWER_PINS for the VDDL/VDDH/VSS ports; outputs are X unless their supply is 1 and VSS 0.",
         f"// specify delays (ns): cell_rise, cell_fall at the middle slew/load index of {source or 'the typ Liberty'}.",
         "`timescale 1ns/1ps", ""]
    for s in sorted(specs, key=lambda s: s.name):
        L.append(module_text(s, (delays or {}).get(s.name)))
    return "\n".join(L)


def testbench_text(specs: list[CellSpec], step: float = 5.0) -> str:
    """A self-checking testbench: every cell with signal pins, every input combination, expected outputs
    from the Liberty function (evaluated here, not by the model); prints PASS <n> or FAIL lines."""
    L = ["`timescale 1ns/1ps", "module tb;", "`ifdef USE_POWER_PINS", "    supply1 VDDL, VDDH;", "    supply0 VSS;",
         "`endif", "    integer errors = 0, checks = 0;"]
    body = []
    for s in sorted(specs, key=lambda s: s.name):
        if not s.outputs:
            sup = ", ".join(f".{p}({p})" for p in s.sub.pins if p in SUPPLIES)
            L.append(f"    {s.name} u_{s.name} (\n`ifdef USE_POWER_PINS\n        {sup}\n`endif\n    );")
            continue
        for p in s.inputs:
            L.append(f"    reg {s.name}_{p};")
        for o in s.outputs:
            L.append(f"    wire {s.name}_{o};")
        conns = [f".{p}({s.name}_{p})" for p in s.inputs + s.outputs]
        sup = ", ".join(f".{p}({p})" for p in s.sub.pins if p in SUPPLIES)
        L.append(f"    {s.name} u_{s.name} ({', '.join(conns)}\n`ifdef USE_POWER_PINS\n        , {sup}\n`endif\n    );")
        for bits in itertools.product((0, 1), repeat=len(s.inputs)):
            env = dict(zip(s.inputs, bits))
            body += [f"        {s.name}_{p} = 1'b{b};" for p, b in env.items()]
            body.append(f"        #{step};")
            for o in s.outputs:
                want = expr_eval(s.functions[o], env)
                cond = " ".join(f"{p}={b}" for p, b in env.items()) or "-"
                body += [f"        checks = checks + 1;",
                         f"        if ({s.name}_{o} !== 1'b{want}) begin errors = errors + 1; "
                         f"$display(\"FAIL {s.name} {cond}: {o}=%b want {want}\", {s.name}_{o}); end"]
    L += ["    initial begin"] + body + [
        "        if (errors == 0) $display(\"PASS %0d\", checks); else $display(\"FAILED %0d of %0d\", errors, checks);",
        "        $finish;", "    end", "endmodule", ""]
    return "\n".join(L)


def write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
