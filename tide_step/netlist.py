"""CDL reader/writer for SG13G2 MOS netlists (kit style: libs.ref/*/cdl/*.cdl).

Width convention (kit): W is the TOTAL gate width over all ng fingers; one finger is W/ng.
Evidence: PCell nmos_code.py does `w = w/ng` ('ws' = "SingleWidth" = W/ng); the kit CDL has
sg13g2_inv_1 w=740n ng=1 and sg13g2_inv_16 w=11.84u ng=16 (= 16 x 0.74u); the LVS reader
(custom_reader.lvs map_mos_params) sets device W = W*m and ignores ng, and KLayout combines the
extracted parallel fingers by summing W. So effective LVS width is W*m; `w` here is W as written.
Values without unit are SI (metres): W=0.74e-6 == W=0.74u == W=740n.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from tide_step.errors import UserError

MODELS = {"sg13_lv_nmos": ("lv", "n"), "sg13_lv_pmos": ("lv", "p"),
          "sg13_hv_nmos": ("hv", "n"), "sg13_hv_pmos": ("hv", "p")}
DIRS = set("IOBPG")
_SUFFIX = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
_NUM = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt]?)", re.I)
_MAX_UM = 1e4  # anything larger is almost surely a um value written without unit (read as metres)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float  # um, total over ng fingers
    l: float  # um
    m: int = 1
    ng: int = 1
    line: int = field(default=0, compare=False)

    @property
    def domain(self) -> str:
        return MODELS[self.model][0]

    @property
    def polarity(self) -> str:
        return MODELS[self.model][1]


@dataclass
class Instance:
    name: str
    cell: str
    nets: tuple[str, ...]
    line: int = field(default=0, compare=False)


@dataclass
class Subckt:
    name: str
    pins: list[str]
    pin_dirs: dict[str, str]
    devices: list[Device] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    path: Path = field(default=Path(), compare=False)
    line: int = field(default=0, compare=False)
    pininfo: list[str] = field(default_factory=list, compare=False)   # the *.PININFO pins, in their order
    pininfo_line: int = field(default=0, compare=False)

    def nets(self) -> set[str]:
        out = set(self.pins)
        for d in self.devices:
            out |= {d.d, d.g, d.s, d.b}
        for i in self.instances:
            out |= set(i.nets)
        return out


def _num(tok: str) -> Decimal:
    """SPICE number -> Decimal in SI units; raises ValueError."""
    mt = _NUM.fullmatch(tok)
    if not mt:
        raise ValueError(tok)
    try:
        return Decimal(mt[1]).scaleb(_SUFFIX[mt[2].lower()])
    except InvalidOperation:
        raise ValueError(tok) from None


def _lines(path: Path):
    """Yield (line_no, text) logical lines: '+' joined, comments dropped, '*.PININFO' kept."""
    cur, no = None, 0
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise UserError(f"{path}: no such netlist file") from None
    except IsADirectoryError:
        raise UserError(f"{path}: is a directory, not a netlist file") from None
    except OSError as e:
        raise UserError(f"{path}: cannot read: {e.strerror or e}") from None
    except UnicodeDecodeError:
        raise UserError(f"{path}: not a text netlist (CDL)") from None
    for i, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.upper().startswith("*.PININFO"):
            if cur is not None:
                yield no, cur
            cur, no = s, i
            continue
        if not s or s.startswith("*"):
            continue
        s = re.split(r"(?:^|\s)\$", s, maxsplit=1)[0].strip()  # '$' trailing comment
        if s.startswith("+"):
            if cur is None:
                raise UserError(f"{path}:{i}: continuation line '+' with nothing to continue")
            cur += " " + s[1:]
        else:
            if cur is not None:
                yield no, cur
            cur, no = s, i
    if cur is not None:
        yield no, cur


def cell_in(cdl: Path, cell: str, who: str, missing: str = "no netlist") -> Subckt:
    """Subcircuit `cell` of the CDL file `cdl`, or a UserError that names the file and the cells it holds
    (`who` starts the message; `missing` says what a missing file means)."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise UserError(f"{who}: {missing} {cell} (no {cdl})")
    subs = parse_cdl(cdl)
    if cell not in subs:
        raise UserError(f"{who}: {cdl} defines {', '.join(subs) or 'no cell'}, not {cell} "
                        f"(the file must hold .SUBCKT {cell})")
    return subs[cell]


def parse_cdl(path: Path) -> dict[str, Subckt]:
    """Parse a CDL file; returns subcircuits by name in file order. Raises UserError."""
    path = Path(path)
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    names: set[str] = set()

    def err(no, msg):
        raise UserError(f"{path}:{no}: {msg}")

    for no, text in _lines(path):
        toks = text.split()
        head = toks[0].upper()
        if head == "*.PININFO":
            if cur is None:
                continue  # stray comment outside a subckt
            cur.pininfo_line = cur.pininfo_line or no
            for t in toks[1:]:
                pin, _, d = t.rpartition(":")
                if not pin or d.upper() not in DIRS:
                    err(no, f"malformed PININFO entry '{t}' in {cur.name} (want pin:I|O|B|P|G)")
                if pin not in cur.pin_dirs:
                    err(no, f"PININFO pin '{pin}' is not in the .SUBCKT {cur.name} header")
                cur.pin_dirs[pin] = d.upper()
                cur.pininfo.append(pin)
        elif head == ".SUBCKT":
            if cur is not None:
                err(no, f"nested .SUBCKT inside {cur.name} (line {cur.line}); missing .ENDS?")
            if len(toks) < 2:
                err(no, ".SUBCKT without a name")
            name, pins = toks[1], toks[2:]
            if any("=" in p for p in pins):
                err(no, f".SUBCKT {name}: parameters in the header are not supported")
            dup = {p for p in pins if pins.count(p) > 1}
            if dup:
                err(no, f".SUBCKT {name}: duplicate pin(s) {sorted(dup)}")
            if name in subs:
                err(no, f"subckt {name} already defined at line {subs[name].line}")
            cur = Subckt(name, pins, {p: "B" for p in pins}, path=path, line=no)
            names = set()
        elif head == ".ENDS":
            if cur is None:
                err(no, ".ENDS without .SUBCKT")
            subs[cur.name], cur = cur, None
        elif head == ".END":
            break
        elif head.startswith("."):
            err(no, f"unsupported control card {toks[0]}")
        elif cur is None:
            err(no, f"element {toks[0]} outside .SUBCKT")
        else:
            if head in names:
                err(no, f"duplicate device name {toks[0]} in {cur.name}")
            names.add(head)
            if head[0] == "M":
                cur.devices.append(_device(toks, no, cur.name, err))
            elif head[0] == "X":
                pos = [t for t in toks[1:] if "=" not in t]
                if "/" in pos:
                    k = pos.index("/")
                    nets, cell = pos[:k], (pos[k + 1:] or [""])[0]
                else:
                    nets, cell = pos[:-1], (pos[-1:] or [""])[0]
                if not cell:
                    err(no, f"instance {toks[0]} has no cell name")
                cur.instances.append(Instance(toks[0], cell, tuple(nets), no))
            else:
                err(no, f"unsupported element {toks[0]} in {cur.name} (only M and X cards)")
    if cur is not None:
        raise UserError(f"{path}:{cur.line}: .SUBCKT {cur.name} has no .ENDS")
    for s in subs.values():  # X cards may reference cells defined later in the file
        for i in s.instances:
            if i.cell not in subs:
                err(i.line, f"instance {i.name} in {s.name}: unknown subckt {i.cell} (not defined in file)")
            if len(i.nets) != len(subs[i.cell].pins):
                err(i.line, f"instance {i.name} in {s.name}: {len(i.nets)} nets, "
                            f"{i.cell} has {len(subs[i.cell].pins)} pins")
    return subs


# The library's port convention (every cell of cells/*.cir): the inputs, then the outputs, then the supplies in
# this order with these *.PININFO directions.
SUPPLIES = {"VDDL": "P", "VDDH": "P", "VSS": "G"}
_NAME = re.compile(r"[A-Za-z_]\w*")


def function_pins(function: str) -> tuple[str, list[str]]:
    """`OUT=EXPR` of a `*.TIDE function=` option -> (the output, the inputs EXPR names, in order of first use)."""
    out, _, expr = function.partition("=")
    return out.strip(), list(dict.fromkeys(_NAME.findall(expr)))


def check_ports(sub: Subckt, function: str | None = None) -> None:
    """The port list of a library cell, refused with the file and line when (in this order): the *.PININFO line
    is missing or does not list the .SUBCKT ports in the .SUBCKT order; a direction disagrees with the
    cell's function (its left-hand side an output O, the pins its right-hand side names inputs I) or a supply
    is not VDDL:P VDDH:P VSS:G; the order is not the library's: inputs, outputs, then VDDL VDDH VSS.
    The kit's LVS pairs the pins of layout and netlist by name, so a port order that does not say what the
    pins are passes it: this check is what catches two ports exchanged in the .SUBCKT line."""
    where = f"{sub.path}:{sub.line}: cell {sub.name}"
    if not sub.pininfo:
        raise UserError(f"{where}: no *.PININFO line (the library gives every port its direction)")
    if sub.pininfo != sub.pins:
        raise UserError(f"{where}: .SUBCKT port order {' '.join(sub.pins)} differs from the *.PININFO order "
                        f"{' '.join(sub.pininfo)} (line {sub.pininfo_line})")
    want = dict(SUPPLIES)
    if function:
        out, ins = function_pins(function)
        want.update({p: "I" for p in ins})
        want[out] = "O"
    for p in sub.pins:
        if p in want and sub.pin_dirs[p] != want[p]:
            why = ("the library's supply" if p in SUPPLIES else
                   f"the function {function} makes it an {'output' if want[p] == 'O' else 'input'}")
            raise UserError(f"{sub.path}:{sub.pininfo_line}: cell {sub.name}: *.PININFO gives {p}:{sub.pin_dirs[p]}, "
                            f"but {why} ({p}:{want[p]})")
    rank = {"I": 0, "O": 1, "B": 2}
    sup = [p for p in sub.pins if p in SUPPLIES]
    sig = sorted((p for p in sub.pins if p not in SUPPLIES), key=lambda p: rank.get(sub.pin_dirs[p], 3))
    order = sig + list(SUPPLIES)
    if sub.pins != order or sup != list(SUPPLIES):
        missing = [p for p in SUPPLIES if p not in sub.pins]
        raise UserError(f"{where}: .SUBCKT port order {' '.join(sub.pins)} is not the library's (inputs, outputs, "
                        f"then VDDL VDDH VSS): " + (f"no supply port {', '.join(missing)}" if missing else
                                                    f"want {' '.join(order)}"))


def _device(toks, no, cell, err) -> Device:
    name = toks[0]
    pos = [t for t in toks[1:] if "=" not in t]
    prm = {}
    for t in toks[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            prm[k.lower()] = v
    model = pos[-1].lower() if pos else ""
    if model not in MODELS:
        err(no, f"device {name} in {cell}: unknown model '{pos[-1] if pos else ''}' "
                f"(known: {', '.join(MODELS)})")
    if len(pos) != 5:
        err(no, f"device {name} in {cell}: {len(pos) - 1} terminals, MOSFET needs 4 (d g s b)")

    def get(key, default=None):
        if key not in prm:
            if default is None:
                err(no, f"device {name} in {cell}: missing {key.upper()}")
            return default
        try:
            v = _num(prm[key])
        except ValueError:
            err(no, f"device {name} in {cell}: malformed number {key}={prm[key]}")
        if v <= 0:
            err(no, f"device {name} in {cell}: {key}={prm[key]} must be positive")
        return v

    w, l = (get(k).scaleb(6) for k in ("w", "l"))
    for k, v in (("w", w), ("l", l)):
        if v > _MAX_UM:
            err(no, f"device {name} in {cell}: {k}={prm[k]} is {v} um; unit missing? (bare numbers are metres)")
    m, ng = get("m", Decimal(1)), get("ng", Decimal(1))
    for k, v in (("m", m), ("ng", ng)):
        if v != int(v):
            err(no, f"device {name} in {cell}: {k}={prm[k]} must be an integer")
    return Device(name, model, *pos[:4], float(w), float(l), int(m), int(ng), no)


def _um(x: float) -> str:
    return f"{x!r}u"  # repr round-trips the float exactly


def write_cdl(sub: Subckt, path: Path) -> None:
    """Write one subckt as canonical CDL (title comment first: netgen/SPICE skip line 1).
    X instances are written as 'X.. nets cell' (plain SPICE); their cells are not written."""
    out = [f"* {sub.name} -- written by tide_step", f".SUBCKT {sub.name} {' '.join(sub.pins)}".rstrip(),
           "*.PININFO " + " ".join(f"{p}:{sub.pin_dirs.get(p, 'B')}" for p in sub.pins)]
    out += [f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} W={_um(d.w)} L={_um(d.l)} m={d.m} ng={d.ng}"
            for d in sub.devices]
    out += [f"{i.name} {' '.join(i.nets)} {i.cell}" for i in sub.instances]
    out += [".ENDS", ""]
    Path(path).write_text("\n".join(out))
