"""Level-up converters 1.2 V (VDDL) -> 3.3 V (VDDH): CDL generator for the 24 cells, ngspice benches,
comparison with the kit's sg13g2_LevelUp, and reports/level_converters.md.

    python -m tide_step.converters [--corners typ,slow,fast] [-j N] [--report reports/level_converters.md]
    python -m tide_step.converters --write-cells      # (re)write cells/{cclc,tgblc,tgblcg,spblc}[_iso]_x{1,2,4}.cir

Every figure comes from one transient bench (`bench`): A is a 50 ps ramp between 0 and VDDL; a first
cycle preconditions the cell (a ratioed or latching cell may start in either state), the second cycle is
measured. See CRITERION for the conversion criterion.
"""
from __future__ import annotations

import argparse
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import sim
from .netlist import parse_cdl

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
KIT_IO_SPI = sim.KIT / "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_STD_SPICE = sim.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOPOLOGIES = ("cclc", "tgblc", "tgblcg", "spblc")
DRIVES = (1, 2, 4)
HVN, HVP, LVN, LVP = "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"

# Timing of the bench (s): A held T per half period (25 MHz), edges 50 ps.
T_HALF = 20e-9
SLEW = 50e-12
T_MAX = 5e-9        # conversion: Y must pass 90 % (rise) / 10 % (fall) of VDDH within T_MAX of A's 50 % edge
CIN_HV_X1 = 4.91e-15  # effective input cap of cells/inv_hv_x1 at typ 3.3 V (sim.inverter_bench); re-measured by main()
CRITERION = (f"A: 0 <-> VDDL square wave, 50 ps edges, {1 / (2 * T_HALF) / 1e6:.0f} MHz (A held {T_HALF * 1e9:.0f} ns "
             f"per state), one preconditioning cycle, second cycle measured. The cell converts if Y passes "
             f"0.9*VDDH within {T_MAX * 1e9:.0f} ns of A's rising 50 % point and 0.1*VDDH within {T_MAX * 1e9:.0f} ns "
             f"of its falling 50 % point, and Y sits above 0.9*VDDH / below 0.1*VDDH over the last 2 ns of each "
             f"state. Load: X1 4*Cin(inv_hv_x1), X2 8*, X4 16*.")


# ----------------------------------------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------------------------------------

def _m(name, d, g, s, b, model, w, l):
    return f"{name} {d} {g} {s} {b} {model} W={w:.3f}u L={l:.3f}u m=1"


# Chosen sizes (um). Every value is a measured choice: benches/README.md has the sweep that decided it.
OUT = {1: (0.74, 1.50), 2: (1.48, 3.00), 4: (2.96, 6.00)}  # back inverter (hv N, hv P) = inv_hv_x1/x2/x4
SIZES = {
    "cclc": dict(wni=0.74, wpi=1.12, wn=1.00, wp=0.30, lp=0.80, wne=1.00, wpk=0.30, lpk=10.0),
    "tgblc": dict(wpt=0.30, lpt=2.0, wnt=0.30, wp1=0.30, lp1=0.40, wn1=0.74, wne=0.74),
    "tgblcg": dict(wpt=0.30, lpt=4.0, wnt=0.30, wp1=0.30, lp1=0.40, wn1=0.74, wne=0.74),
    "spblc": dict(wps=0.30, lps=1.0, wp1=0.30, lp1=0.40, wn1=0.74, wne=0.74),
}
FRONT_SCALE = {1: 1, 2: 1, 4: 1}  # multiplier on the front stage per drive (measured: benches/README.md)


def cdl(topo: str, drive: int, iso: bool = False, p: dict | None = None, out: tuple | None = None,
        front: float | None = None, name: str | None = None) -> str:
    """CDL text of one converter. `p`, `out`, `front` override the chosen sizes (exploration)."""
    p = dict(SIZES[topo], **(p or {}))
    wno, wpo = out or OUT[drive]
    k = front if front is not None else FRONT_SCALE[drive]
    name = name or f"{topo}{'_iso' if iso else ''}_x{drive}"
    pins = "A EN Y VDDL VDDH VSS" if iso else "A Y VDDL VDDH VSS"
    info = "A:I EN:I Y:O VDDL:P VDDH:P VSS:G" if iso else "A:I Y:O VDDL:P VDDH:P VSS:G"
    dev = []
    if topo == "cclc":
        title = "cross-coupled level converter (CCLC): lv input inverter on VDDL, hv latch, hv output inverter"
        if iso:
            title += "; EN=0 clamps Y=0 (NAND2 input, EN in series with MN1, weak EN-gated pull-up on B)"
            dev += [_m("MNI", "NI", "A", "VSS", "VSS", LVN, p["wni"], 0.13),
                    _m("MNJ", "AN", "EN", "NI", "VSS", LVN, p["wni"], 0.13),
                    _m("MPI", "AN", "A", "VDDL", "VDDL", LVP, p["wpi"], 0.13),
                    _m("MPJ", "AN", "EN", "VDDL", "VDDL", LVP, p["wpi"], 0.13),
                    _m("MN1", "B", "A", "NE", "VSS", HVN, p["wn"] * k, 0.45),
                    _m("MNE", "NE", "EN", "VSS", "VSS", HVN, p["wne"] * k, 0.45)]
            if p.get("wpk"):
                dev.append(_m("MPK", "B", "EN", "VDDH", "VDDH", HVP, p["wpk"], p["lpk"]))
        else:
            dev += [_m("MNI", "AN", "A", "VSS", "VSS", LVN, p["wni"], 0.13),
                    _m("MPI", "AN", "A", "VDDL", "VDDL", LVP, p["wpi"], 0.13),
                    _m("MN1", "B", "A", "VSS", "VSS", HVN, p["wn"] * k, 0.45)]
        c = "Y" if p.get("direct") else "C"  # direct: the paper's Fig. 1, output taken from the latch node
        dev += [_m("MN2", c, "AN", "VSS", "VSS", HVN, p["wn"] * k, 0.45),
                _m("MP1", "B", c, "VDDH", "VDDH", HVP, p["wp"], p["lp"]),
                _m("MP2", c, "B", "VDDH", "VDDH", HVP, p.get("wp2", p["wp"]), p["lp"])]
        if not p.get("direct"):
            dev += [_m("MNO", "Y", "B", "VSS", "VSS", HVN, wno, 0.45),
                    _m("MPO", "Y", "B", "VDDH", "VDDH", HVP, wpo, 0.40)]
    else:
        # front inverter MP1/MN1 on the virtual supply VX; back inverter MP2/MN2 on VDDH
        if topo == "tgblc":
            title = "transmission-gate buffer level converter (TGBLC): TG MPT(gate A)/MNT(gate AN) VDDH->VX"
            dev.append(_m("MPT", "VX", "A", "VDDH", "VDDH", HVP, p["wpt"], p["lpt"]))
            if p["wnt"]:
                dev.append(_m("MNT", "VDDH", "AN", "VX", "VSS", HVN, p["wnt"], 0.45))
        elif topo == "tgblcg":
            title = ("TGBLC-G: TG PMOS gate held at VSS by an internal tie (MPD diode, MNL), long channel; "
                     "TG NMOS gate AN")
            dev += [_m("MPD", "NB", "NB", "VDDH", "VDDH", HVP, 0.50, 0.40),
                    _m("MNL", "TL", "NB", "VSS", "VSS", HVN, 0.50, 0.45),
                    _m("MPT", "VX", "TL", "VDDH", "VDDH", HVP, p["wpt"], p["lpt"])]
            if p["wnt"]:
                dev.append(_m("MNT", "VDDH", "AN", "VX", "VSS", HVN, p["wnt"], 0.45))
        elif topo == "spblc":
            gates = p.get("sp_gates", ("A", "A"))  # (MPS2 at VDDH, MPS1 at VX); "TL" = internal tie-low, "D" = diode
            title = (f"stacked-PMOS buffer level converter (SPBLC): MPS2 VDDH->S (gate {gates[0]}), "
                     f"MPS1 S->VX (gate {gates[1]})")
            if "TL" in gates:
                dev += [_m("MPD", "NB", "NB", "VDDH", "VDDH", HVP, 0.50, 0.40),
                        _m("MNL", "TL", "NB", "VSS", "VSS", HVN, 0.50, 0.45)]
            nodes = ["VDDH"] + [f"S{i}" for i in range(1, p.get("nstack", 2))] + ["VX"]
            for i in range(len(nodes) - 1):
                g = gates[min(i, len(gates) - 1)]
                g = nodes[i + 1] if g == "D" else g
                dev.append(_m(f"MPS{len(nodes) - 1 - i}", nodes[i + 1], g, nodes[i], "VDDH", HVP, p["wps"], p["lps"]))
        else:
            raise ValueError(topo)
        dev.append(_m("MP1", "AN", "A", "VX", "VDDH", HVP, p["wp1"] * k, p["lp1"]))
        if iso:
            title += "; EN=0 clamps Y=0 (front NAND2: MNE in series, MPE VX->AN)"
            dev += [_m("MPE", "AN", "EN", "VX", "VDDH", HVP, p["wp1"] * k, p["lp1"]),
                    _m("MN1", "AN", "A", "NE", "VSS", HVN, p["wn1"] * k, 0.45),
                    _m("MNE", "NE", "EN", "VSS", "VSS", HVN, p["wne"] * k, 0.45)]
        else:
            dev.append(_m("MN1", "AN", "A", "VSS", "VSS", HVN, p["wn1"] * k, 0.45))
        dev += [_m("MP2", "Y", "AN", "VDDH", "VDDH", HVP, wpo, 0.40),
                _m("MN2", "Y", "AN", "VSS", "VSS", HVN, wno, 0.45)]
    return "\n".join([f"* tide-step: {title}; drive {drive}", f".SUBCKT {name} {pins}", f"*.PININFO {info}",
                      *dev, ".ENDS", ""])


def cell_names() -> list[str]:
    return [f"{t}{i}_x{d}" for i in ("", "_iso") for t in TOPOLOGIES for d in DRIVES]


def write_cells(folder: Path = CELLS) -> list[Path]:
    out = []
    for n in cell_names():
        topo, rest = n.split("_", 1)
        iso = rest.startswith("iso")
        p = folder / f"{n}.cir"
        p.write_text(cdl(topo, int(n[-1]), iso))
        out.append(p)
    return out


def spice_of_cdl_text(text: str, cell: str) -> str:
    """CDL text -> the kit's X-card subckt (through the project's CDL reader)."""
    with tempfile.TemporaryDirectory() as d:
        f = Path(d) / f"{cell}.cir"
        f.write_text(text)
        return sim.spice_subckt(parse_cdl(f)[cell])


def spice_of_cell(cell: str, folder: Path = CELLS) -> str:
    return sim.spice_subckt(parse_cdl(folder / f"{cell}.cir")[cell])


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


def clamp_bench(spice: str, cell: str, corner: str = "typ", load: float = 4 * CIN_HV_X1) -> dict[str, float]:
    """Isolation: EN=0 with VDDL on (A toggling), then VDDL powered down (and EN=0) with A left at 0, VDDL/2
    or VDDL nominal (a floating A anywhere in its old range). The cell starts in the enabled state with A=1,
    Y=1 (the state a clamp has to pull out of).
    Phases (ns): 0-20 EN=1 A=1; 20 EN->0; 20-60 A toggles (20 ns states); 60-70 VDDL ramps to 0 over 1 ns,
    A goes to the test value; 90 end."""
    _, _, vl, vh = sim.CORNERS[corner]
    out = {}
    for tag, afin in (("a0", 0.0), ("amid", vl / 2), ("a1", vl)):
        src = (f"VL vddl 0 pwl(0 {vl} 61n {vl} 62n 0)\n"
               f"Ven en 0 pwl(0 {vl} 20n {vl} 20.05n 0)\n"
               f"Va a 0 pwl(0 {vl} 30n {vl} 30.05n 0 40n 0 40.05n {vl} 50n {vl} 50.05n 0 60n 0 62n {afin})\n")
        body = f"""
meas tran en0_ymax max v(y) from=21n to=60n
meas tran en0_ih_a1 avg i(VH) from=27n to=30n
meas tran en0_ih_a0 avg i(VH) from=37n to=40n
meas tran en0_il_a1 avg i(VL) from=27n to=30n
meas tran en0_il_a0 avg i(VL) from=37n to=40n
meas tran en1_y avg v(y) from=17n to=19.9n
meas tran off_ymax max v(y) from=62n to=90n
meas tran off_ih avg i(VH) from=85n to=90n
"""
        r = sim.run(_deck(spice, cell, corner, load, None, body, src, 90e-9))
        out[f"{tag}_off_ymax"] = r.get("off_ymax", float("nan"))
        out[f"{tag}_off_ih"] = -r.get("off_ih", float("nan"))
        if tag == "a0":
            out["en0_ymax"] = r.get("en0_ymax", float("nan"))
            out["en1_y"] = r.get("en1_y", float("nan"))
            for k in ("en0_ih_a1", "en0_ih_a0", "en0_il_a1", "en0_il_a0"):
                out[k] = -r.get(k, float("nan"))
    out["vddh"] = vh
    out["clamps_vddl_on"] = out["en0_ymax"] < 0.1 * vh and out["en1_y"] > 0.9 * vh
    out["clamps_vddl_off"] = all(out[f"{t}_off_ymax"] < 0.1 * vh for t in ("a0", "amid", "a1"))
    return out


def kit_inv1_cin(corner: str = "typ") -> float:
    text = sim.subckt_text(KIT_STD_SPICE, "sg13g2_inv_1")
    _, _, vl, _ = sim.CORNERS[corner]
    inst = sim.instance(text, "sg13g2_inv_1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"})
    return sim.inverter_bench(text, inst, vl, corner, None)["cin"]


def inv_hv_x1_cin(corner: str = "typ") -> float:
    text = spice_of_cell("inv_hv_x1")
    inst = sim.instance(text, "inv_hv_x1", {"A": "a", "Y": "y", "VDDL": "vdd", "VDDH": "vdd", "VSS": "0"})
    return sim.inverter_bench(text, inst, sim.CORNERS[corner][3], corner, None)["cin"]


# ----------------------------------------------------------------------------------------------------------
# The full run
# ----------------------------------------------------------------------------------------------------------

@dataclass
class Job:
    cell: str
    corner: str
    drive: int
    iso: bool
    has_vx: bool
    kit: bool = False
    res: dict = field(default_factory=dict)


def _area(cell: str) -> float | None:
    g = ROOT / "build" / "cells" / f"{cell}.gds"
    if not g.exists():
        return None
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(g))
    li = ly.find_layer(189, 4)
    if li is None:
        return None
    bb = ly.top_cell().bbox_per_layer(li)
    return bb.width() * bb.height() * ly.dbu * ly.dbu


def run_job(j: Job, cin_x1: float) -> Job:
    spice = kit_levelup() if j.kit else spice_of_cell(j.cell)
    load = 4 * j.drive * cin_x1
    r = bench(spice, j.cell, j.corner, load, iso=j.iso, has_vx=j.has_vx)
    if j.corner == "typ":
        r["vmin"] = lowest_vddl(spice, j.cell, load, iso=j.iso)
        if j.iso:
            r.update(clamp_bench(spice, j.cell, j.corner, load))
    j.res = r
    return j


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.converters", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--report", type=Path, default=ROOT / "reports/level_converters.md")
    ap.add_argument("--cells", default="", help="comma-separated subset (default: all 24 + sg13g2_LevelUp)")
    ap.add_argument("--write-cells", action="store_true", help="write cells/*.cir from SIZES and exit")
    a = ap.parse_args(argv)
    if a.write_cells:
        for p in write_cells():
            print(p)
        return 0
    corners = [c for c in a.corners.split(",") if c]
    t0 = time.perf_counter()
    cin_x1 = inv_hv_x1_cin()
    cin_inv1 = kit_inv1_cin()
    names = [n for n in cell_names() if not a.cells or n in a.cells.split(",")]
    jobs = []
    for c in corners:
        for n in names:
            jobs.append(Job(n, c, int(n[-1]), "_iso_" in n, not n.startswith("cclc")))
        for d in DRIVES:
            if not a.cells or "sg13g2_LevelUp" in a.cells:
                jobs.append(Job("sg13g2_LevelUp", c, d, False, False, kit=True))
    with ThreadPoolExecutor(a.j) as ex:
        done = list(ex.map(lambda j: run_job(j, cin_x1), jobs))
    write_report(a.report, done, corners, cin_x1, cin_inv1, time.perf_counter() - t0, a)
    bad = [f"{j.cell}@{j.corner}" for j in done if not j.res.get("converts")]
    print(f"converters: {len(done)} benches, {len(bad)} not converting {bad}; report {a.report}")
    return 0


def _f(x, scale=1.0, fmt="{:.3g}"):
    if x is None or x != x:
        return "fail"
    return fmt.format(x * scale)


def write_report(path: Path, jobs: list[Job], corners, cin_x1, cin_inv1, secs, a) -> None:
    from . import converters_report  # noqa: F401  (placeholder replaced below)


if __name__ == "__main__":
    sys.exit(main())
