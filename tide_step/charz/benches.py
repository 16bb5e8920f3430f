"""Benches of the level-up converters 1.2 V (VDDL) -> 3.3 V (VDDH): ngspice with the kit's models on a cell's
SPICE text (schematic from tide_step.circuits.upconv's CDL, or an extraction), and the kit's sg13g2_LevelUp.

Every figure comes from one transient bench (`bench`): A is a 50 ps ramp between 0 and VDDL; a first
cycle preconditions the cell (a ratioed or latching cell may start in either state), the second cycle is
measured. See CRITERION for the conversion criterion. The full run and reports/level_converters.md:
tide_step.studies.converters.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from tide_step.charz import sim
from tide_step.circuits.upconv import CELLS
from tide_step.netlist import parse_cdl
from tide_step.signoff import truth

KIT_IO_SPI = sim.KIT / "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_STD_SPICE = sim.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Timing of the bench (s): A held T per half period (25 MHz), edges 50 ps.
T_HALF = 20e-9
SLEW = 50e-12
T_MAX = 5e-9        # conversion: Y must pass 90 % (rise) / 10 % (fall) of VDDH within T_MAX of A's 50 % edge
CIN_HV_X1 = 4.91e-15  # effective input cap of cells/inv_hv_x1 at typ 3.3 V (sim.inverter_bench); re-measured by
#                       tide_step.studies.converters.main()
CRITERION = (f"A: 0 <-> VDDL square wave, 50 ps edges, {1 / (2 * T_HALF) / 1e6:.0f} MHz (A held {T_HALF * 1e9:.0f} ns "
             f"per state), one preconditioning cycle, second cycle measured. The cell converts if Y passes "
             f"0.9*VDDH within {T_MAX * 1e9:.0f} ns of A's rising 50 % point and 0.1*VDDH within {T_MAX * 1e9:.0f} ns "
             f"of its falling 50 % point, and Y sits above 0.9*VDDH / below 0.1*VDDH over the last 2 ns of each "
             f"state. Load: X1 4*Cin(inv_hv_x1), X2 8*, X4 16*.")


def spice_of_cdl_text(text: str, cell: str) -> str:
    """CDL text -> the kit's X-card subckt (through the project's CDL reader)."""
    with tempfile.TemporaryDirectory() as d:
        f = Path(d) / f"{cell}.cir"
        f.write_text(text)
        return sim.spice_subckt(parse_cdl(f)[cell])


def spice_of_cell(cell: str, folder: Path = CELLS) -> str:
    return sim.spice_subckt(parse_cdl(folder / f"{cell}.cir")[cell])


def truth_steps(cell: str, folder: Path = CELLS, swap: bool = False, corner: str = "typ",
                spice: str | None = None) -> list:
    """tide_step.signoff.truth check of a cell's `*.TIDE function` on its schematic (or on `spice`, e.g. an extraction).
    swap=True instantiates the cell with its A and EN pins exchanged (a layout whose two input pins were swapped):
    for Y = A | !EN the truth table then fails, for the old symmetric Y = A & EN it would not."""
    sub = parse_cdl(folder / f"{cell}.cir")[cell]
    text = spice if spice is not None else sim.spice_subckt(sub)
    if swap:
        core = f"{cell}_pinswap"
        text = re.sub(rf"(?im)^(\.subckt\s+){re.escape(cell)}(?=\s)", rf"\g<1>{core}", text)
        ports = re.search(rf"(?im)^\.subckt\s+{re.escape(core)}\s+(.*)$", text).group(1).split()
        swapped = [{"A": "EN", "EN": "A"}.get(q.upper(), q) for q in ports]
        text += f"\n.subckt {cell} {' '.join(ports)}\nXPS {' '.join(swapped)} {core}\n.ends\n"
    return truth.check(text, sub, corner)


def kit_levelup() -> str:
    """sg13g2_LevelUp (sg13g2_io.spi; pins vdd iovdd vss i o = VDDL VDDH VSS A Y)."""
    return sim.subckt_text(KIT_IO_SPI, "sg13g2_LevelUp")


# ----------------------------------------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------------------------------------

NETS = {"A": "a", "EN": "en", "Y": "y", "VDDL": "vddl", "VDDH": "vddh", "VSS": "0",
        "i": "a", "o": "y", "vdd": "vddl", "iovdd": "vddh", "vss": "0"}


def _deck(spice: str, cell: str, corner: str, load: float, vddl: float | None, body: str, sources: str,
          tstop: float, vddh: float | None = None) -> str:
    _, _, vl, vh = sim.CORNERS[corner]
    vl = vl if vddl is None else vddl
    vh = vh if vddh is None else vddh
    inst = sim.instance(spice, cell, NETS, name="X1")
    return f"""* tide-step converter bench: {cell} {corner}
{sim.model_lines(corner)}
.options method=gear
{spice}
VH vddh 0 {vh}
{sources}
{inst}
Cl y 0 {load:.4g}
.tran 5p {tstop:.4g}
.control
set num_threads=1
run
{body}
.endc
.end
"""


def bench(spice: str, cell: str, corner: str = "typ", load: float = 4 * CIN_HV_X1, vddl: float | None = None,
          iso: bool = False, has_vx: bool = False, t_half: float = T_HALF) -> dict[str, float]:
    """Transient bench of one converter: delays, slews, energies, static currents, VX, Cin, conversion."""
    _, _, vl0, vh = sim.CORNERS[corner]
    vl = vl0 if vddl is None else vddl
    T = t_half
    t1, t2, tend = 1e-9 + 2 * T, 1e-9 + 3 * T, 1e-9 + 4 * T
    src = (f"VL vddl 0 {vl}\nVa a 0 pulse(0 {vl} 1n {SLEW} {SLEW} {T - SLEW:.6g} {2 * T:.6g})\n"
           + (f"Ven en 0 {vl}\n" if iso else ""))
    hi0, lo0 = t2 - 2e-9, tend - 2e-9
    w = f"td={t1 - 0.5e-9:.6g}"
    wf = f"td={t2 - 0.5e-9:.6g}"
    body = f"""
meas tran tplh trig v(a) val={vl / 2} {w} rise=1 targ v(y) val={vh / 2} {w} rise=1
meas tran tphl trig v(a) val={vl / 2} {wf} fall=1 targ v(y) val={vh / 2} {wf} fall=1
meas tran t90 trig v(a) val={vl / 2} {w} rise=1 targ v(y) val={0.9 * vh} {w} rise=1
meas tran t10 trig v(a) val={vl / 2} {wf} fall=1 targ v(y) val={0.1 * vh} {wf} fall=1
meas tran trise trig v(y) val={0.1 * vh} {w} rise=1 targ v(y) val={0.9 * vh} {w} rise=1
meas tran tfall trig v(y) val={0.9 * vh} {wf} fall=1 targ v(y) val={0.1 * vh} {wf} fall=1
meas tran yhi avg v(y) from={hi0:.6g} to={t2:.6g}
meas tran ylo avg v(y) from={lo0:.6g} to={tend:.6g}
meas tran ih_hi avg i(VH) from={hi0:.6g} to={t2:.6g}
meas tran ih_lo avg i(VH) from={lo0:.6g} to={tend:.6g}
meas tran il_hi avg i(VL) from={hi0:.6g} to={t2:.6g}
meas tran il_lo avg i(VL) from={lo0:.6g} to={tend:.6g}
meas tran qh_r integ i(VH) from={t1 - 0.2e-9:.6g} to={hi0:.6g}
meas tran qh_f integ i(VH) from={t2 - 0.2e-9:.6g} to={lo0:.6g}
meas tran ql_r integ i(VL) from={t1 - 0.2e-9:.6g} to={hi0:.6g}
meas tran ql_f integ i(VL) from={t2 - 0.2e-9:.6g} to={lo0:.6g}
meas tran qa integ i(Va) from={t1 - 0.2e-9:.6g} to={t1 + 1e-9:.6g}
{f'meas tran vx_hi avg v(x1.vx) from={hi0:.6g} to={t2:.6g}' if has_vx else ''}
{f'meas tran vx_lo avg v(x1.vx) from={lo0:.6g} to={tend:.6g}' if has_vx else ''}
"""
    r = sim.run(_deck(spice, cell, corner, load, vl, body, src, tend))
    win = hi0 - (t1 - 0.2e-9)
    out = {"vddl": vl, "vddh": vh, "load": load}
    for k in ("tplh", "tphl", "t90", "t10", "trise", "tfall", "yhi", "ylo", "vx_hi", "vx_lo"):
        if k in r:
            out[k] = r[k]
    # supply currents: ngspice reports the current into the + node of the source; a sourcing supply is negative
    for k in ("ih_hi", "ih_lo", "il_hi", "il_lo"):
        out[k] = -r.get(k, float("nan"))
    # dynamic energy of each edge: charge over the state minus the static charge of the state after the edge
    out["eh_r"] = vh * (-r.get("qh_r", float("nan")) - out["ih_hi"] * win)
    out["eh_f"] = vh * (-r.get("qh_f", float("nan")) - out["ih_lo"] * win)
    out["el_r"] = vl * (-r.get("ql_r", float("nan")) - out["il_hi"] * win)
    out["el_f"] = vl * (-r.get("ql_f", float("nan")) - out["il_lo"] * win)
    out["cin"] = abs(r.get("qa", float("nan"))) / vl
    out["converts"] = converts(out)
    return out


def converts(m: dict) -> bool:
    vh = m["vddh"]
    try:
        return (m["t90"] <= T_MAX and m["t10"] <= T_MAX and m["yhi"] > 0.9 * vh and m["ylo"] < 0.1 * vh)
    except KeyError:
        return False


def lowest_vddl(spice: str, cell: str, load: float, iso: bool = False, lo: float = 0.2, hi: float = 1.2,
                corner: str = "typ", step: float = 0.01) -> float | None:
    """Lowest VDDL (A swing = EN = VDDL) that still converts at the nominal VDDH of the corner; bisection."""
    if not bench(spice, cell, corner, load, vddl=hi, iso=iso)["converts"]:
        return None
    if bench(spice, cell, corner, load, vddl=lo, iso=iso)["converts"]:
        return lo
    while hi - lo > step:
        mid = round((hi + lo) / 2, 4)
        if bench(spice, cell, corner, load, vddl=mid, iso=iso)["converts"]:
            hi = mid
        else:
            lo = mid
    return hi


# The unclamped state (Y=0: what the cell holds with EN=1, A=0) each clamp DC point starts from. TG family (X1/X2
# chain F -> Z1 -> Y): the front's output F = A | !EN low; "tg_mpk": the earlier hv-NAND2/MPK cells (upconv iso="mpk").
UNCLAMPED = {"cclc": {"b": "vh", "c": 0.0, "y": 0.0}, "cmlc": {"q": "vh", "qc": 0.0, "y": 0.0},
             "tg": {"f": 0.0, "z1": "vh", "y": 0.0}, "tg_mpk": {"z1": 0.0, "z2": "vh", "y": 0.0}}


def clamp_bench(spice: str, cell: str, corner: str = "typ", load: float = 4 * CIN_HV_X1,
                unclamped: dict | None = None) -> dict[str, float]:
    """Isolation cells (Y = A | !EN: EN=1 Y follows A, EN=0 clamps Y=1).
    Transient (ns): 0-10 EN=1 A=1, A->0 at 10 (Y=0: the unclamped state); EN->0 at 20; A=0 to 50, A=1 50-80,
    A=0 80-110 (VDDL on); 110-112 VDDL ramps to 0 and A goes to 0, VDDL/2 or VDDL nominal (a floating A anywhere
    in its old range); end 160. Then the DC limit with VDDL=0, EN=0 (what leakage settles to after any time): an
    operating point started from the unclamped state (`unclamped`: internal node -> V, "vh" = VDDH) tells
    whether the clamp is forced by the circuit or only remembered by a latch."""
    _, _, vl, vh = sim.CORNERS[corner]
    out = {}
    for tag, afin in (("a0", 0.0), ("amid", vl / 2), ("a1", vl)):
        src = (f"VL vddl 0 pwl(0 {vl} 110n {vl} 112n 0)\n"
               f"Ven en 0 pwl(0 {vl} 20n {vl} 20.05n 0)\n"
               f"Va a 0 pwl(0 {vl} 10n {vl} 10.05n 0 50n 0 50.05n {vl} 80n {vl} 80.05n 0 110n 0 112n {afin})\n")
        body = """
meas tran en0_ymin min v(y) from=25n to=110n
meas tran en0_ih_a1 avg i(VH) from=75n to=80n
meas tran en0_ih_a0 avg i(VH) from=105n to=110n
meas tran en0_il_a1 avg i(VL) from=75n to=80n
meas tran en0_il_a0 avg i(VL) from=105n to=110n
meas tran en1_y avg v(y) from=17n to=19.9n
meas tran off_ymin min v(y) from=112n to=160n
meas tran off_ih avg i(VH) from=150n to=160n
"""
        r = sim.run(_deck(spice, cell, corner, load, None, body, src, 160e-9))
        out[f"{tag}_off_ymin"] = r.get("off_ymin", float("nan"))
        out[f"{tag}_off_ih"] = -r.get("off_ih", float("nan"))
        if tag == "a0":
            out["en0_ymin"] = r.get("en0_ymin", float("nan"))
            out["en1_y"] = r.get("en1_y", float("nan"))
            for k in ("en0_ih_a1", "en0_ih_a0", "en0_il_a1", "en0_il_a0"):
                out[k] = -r.get(k, float("nan"))
        if unclamped is not None:
            ns = {n: (vh if v == "vh" else v) for n, v in unclamped.items()}
            out[f"{tag}_dc_y"], out[f"{tag}_dc_ih"] = dc_point(spice, cell, corner, 0.0, 0.0, afin, ns)
    # EN=0 with VDDL on: the static current of the clamped state (DC; the transient above is still settling)
    for tag, a in (("a1", vl), ("a0", 0.0)):
        out[f"en0_dc_y_{tag}"], out[f"en0_dc_ih_{tag}"] = dc_point(spice, cell, corner, vl, 0.0, a, {})
    out["vddh"] = vh
    out["clamps_vddl_on"] = out["en0_ymin"] > 0.9 * vh and out["en1_y"] < 0.1 * vh
    out["clamps_vddl_off"] = all(out[f"{t}_off_ymin"] > 0.9 * vh for t in ("a0", "amid", "a1"))
    if unclamped is not None:
        out["clamp_forced_dc"] = all(out[f"{t}_dc_y"] > 0.9 * vh for t in ("a0", "amid", "a1"))
    return out


def en_bench(spice: str, cell: str, corner: str = "typ", load: float = 4 * CIN_HV_X1) -> dict[str, float]:
    """The enable arcs of an isolation cell (VDDL on). Transient (ns): EN=1 A=1, A->0 at 10 (Y=0);
    EN->0 at 30 (clamp: Y rises, t_clamp = EN 50 % -> Y 50 %), EN->1 at 50 (release: Y falls, t_release);
    A->1 at 70; EN->0 at 90 and ->1 at 110 with A=1 (Y must stay 1: the lowest Y over 75-130 ns); end 130.
    t_clamp90 / t_release10: EN 50 % -> Y past 90 % / 10 %."""
    _, _, vl, vh = sim.CORNERS[corner]
    e = SLEW * 1e9
    src = (f"VL vddl 0 {vl}\n"
           f"Ven en 0 pwl(0 {vl} 30n {vl} {30 + e}n 0 50n 0 {50 + e}n {vl} 90n {vl} {90 + e}n 0 110n 0 "
           f"{110 + e}n {vl})\n"
           f"Va a 0 pwl(0 {vl} 10n {vl} {10 + e}n 0 70n 0 {70 + e}n {vl})\n")
    body = f"""
meas tran t_clamp trig v(en) val={vl / 2} td=29n fall=1 targ v(y) val={vh / 2} td=29n rise=1
meas tran t_clamp90 trig v(en) val={vl / 2} td=29n fall=1 targ v(y) val={0.9 * vh} td=29n rise=1
meas tran t_release trig v(en) val={vl / 2} td=49n rise=1 targ v(y) val={vh / 2} td=49n fall=1
meas tran t_release10 trig v(en) val={vl / 2} td=49n rise=1 targ v(y) val={0.1 * vh} td=49n fall=1
meas tran y_unclamped avg v(y) from=27n to=29.9n
meas tran y_clamped avg v(y) from=47n to=49.9n
meas tran a1_ymin min v(y) from=75n to=130n
meas tran qen integ i(Ven) from=49.8n to=51n
"""
    r = sim.run(_deck(spice, cell, corner, load, vl, body, src, 130e-9))
    out = {k: r.get(k, float("nan")) for k in ("t_clamp", "t_clamp90", "t_release", "t_release10", "y_unclamped",
                                                "y_clamped", "a1_ymin")}
    out["cin_en"] = abs(r.get("qen", float("nan"))) / vl
    out["vddh"] = vh
    out["en_ok"] = (out["y_unclamped"] < 0.1 * vh and out["y_clamped"] > 0.9 * vh and out["a1_ymin"] > 0.9 * vh
                    and out["t_clamp90"] <= T_MAX and out["t_release10"] <= T_MAX)
    return out


def dc_point(spice: str, cell: str, corner: str, vddl: float, en: float, a: float,
             nodeset: dict[str, float]) -> tuple[float, float]:
    """Operating point (Y, I from VDDH) with fixed VDDL, EN, A; nodeset: internal node (or "y") -> V, the
    state the solver starts from."""
    _, _, _, vh = sim.CORNERS[corner]
    ns = " ".join(f"v({'y' if n == 'y' else 'x1.' + n})={v}" for n, v in nodeset.items())
    deck = f"""* DC point {cell}
{sim.model_lines(corner)}
{spice}
VH vddh 0 {vh}
VL vddl 0 {vddl}
Ven en 0 {en}
Va a 0 {a}
{sim.instance(spice, cell, NETS, name="X1")}
{'.nodeset ' + ns if ns else ''}
.control
op
let ydc = v(y)
let ihdc = -i(VH)
print ydc ihdc
.endc
.end
"""
    r = sim.run(deck)
    return r.get("ydc", float("nan")), r.get("ihdc", float("nan"))


def kit_inv1_cin(corner: str = "typ") -> float:
    text = sim.subckt_text(KIT_STD_SPICE, "sg13g2_inv_1")
    _, _, vl, _ = sim.CORNERS[corner]
    inst = sim.instance(text, "sg13g2_inv_1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"})
    return sim.inverter_bench(text, inst, vl, corner, None)["cin"]


def inv_hv_x1_cin(corner: str = "typ") -> float:
    text = spice_of_cell("inv_hv_x1")
    inst = sim.instance(text, "inv_hv_x1", {"A": "a", "Y": "y", "VDDL": "vdd", "VDDH": "vdd", "VSS": "0"})
    return sim.inverter_bench(text, inst, sim.CORNERS[corner][3], corner, None)["cin"]

