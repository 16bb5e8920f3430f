"""Level-up converters 1.2 V (VDDL) -> 3.3 V (VDDH): the CDL generator of the 24 cells, from the chosen sizes
(SIZES, OUT, FRONT, ISO_OUT; benches/README.md and benches/cmlc/README.md have the sweeps behind every value).

    python -m tide_step.circuits.upconv --write-cells      # (re)write cells/{cclc,tgblc,tgblcg,spblc}[_iso]_x{1,2,4}.cir

Their benches: tide_step.charz.benches; the comparison with the kit's sg13g2_LevelUp and
reports/level_converters.md: tide_step.studies.converters.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
TOPOLOGIES = ("cclc", "tgblc", "tgblcg", "spblc", "cmlc")
DRIVES = (1, 2, 4)
HVN, HVP, LVN, LVP = "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"


# ----------------------------------------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------------------------------------

def _m(name, d, g, s, b, model, w, l, m=1):
    """One M card; W is per instance (total over its fingers), m parallel instances."""
    return f"{name} {d} {g} {s} {b} {model} W={w:.3f}u L={l:.3f}u m={m}"


# Chosen sizes (um). Every value is a measured choice: benches/README.md has the sweep that decided it.
# Output stages (hv N W, hv P W) from the internal node to Y: one inverter, or three tapered ones.
# Front-stage multiplier per drive (CCLC: MN1/MN2). Chosen in benches/README.md ("drive"): the option whose
# slow-corner worst edge is closest to the X1 cell's.
INV1, INV2, INV4 = (0.74, 1.50), (1.48, 3.00), (2.96, 6.00)  # = inv_hv_x1 / x2 / x4
OUT = {
    "cclc": {1: [(1.00, 1.30)], 2: [INV2], 4: [INV4]},   # x1: benches/README.md "layout-aware resize"
    # cmlc X2/X4: Q sees the X1 output inverter, then INV2-INV2 / INV2-INV4 (benches/cmlc/README.md "Output
    # chains X2/X4"); cmlc_iso_x2 has its own chain (CMLC_ISO_OUT)
    "cmlc": {1: [(1.20, 1.50)], 2: [(1.20, 1.50), INV2, INV2], 4: [(1.20, 1.50), INV2, INV4]},
    "tg": {1: [INV1], 2: [INV1, INV1, INV2], 4: [INV1, INV2, INV4]},
}
# CMLC isolation cells whose chain differs from OUT["cmlc"]: iso_x2 with 1.2/1.5-INV2-INV2 places at 649/811 ps,
# with the X4 chain at 551/640 (benches/cmlc/README.md)
CMLC_ISO_OUT = {2: [(1.20, 1.50), INV2, INV4]}
FRONT = {"cclc": {1: 1, 2: 2, 4: 3}, "cmlc": {1: 1, 2: 1, 4: 1}, "tg": {1: 1, 2: 1, 4: 1}}  # CCLC: the whole latch (MN1/2 and MP1/2) scales
# Isolation cells (Y = A | !EN, clamp 1):
#   CCLC: lv ENB = !EN, lv NOR2 DN = !(A | ENB), lv inverter D = !DN in front of the unchanged latch (MN1 gate D,
#         MN2 gate DN). wpn = each series PMOS of the NOR2 (as parallel stacks of <= 1.12). wpk > 0 adds the
#         forced-clamp option (exploration only): an hv inverter of EN with a weak pull-up MPK (W wpk, L lpk) whose output E pulls B low through MNF.
#   TG family (TG_ISO below): iso="lv" (chosen): lv ENB + lv NOR2 DN = !A & EN into the unchanged front, F = A | !EN,
#         then the even chain ISO_OUT to Y. iso="mpk" (the earlier cells): the plain front (AN = !A on VX) and an hv NAND2
#         Z1 = !(AN & EN) as the first stage of the output chain: MPB1 (gate AN), MNB1 (gate AN) in series with MNE
#         (gate EN), and the clamp pull-up MPK (gate EN, W wpk, L lpk) VDDH -> Z1. wnn = each series NMOS of the
#         NAND2 (2 x wnn/2 above 1.2 um).
INV_MIN = (0.30, 0.30)
# TG-family isolation sizes. iso="lv" (chosen): the clamp is computed in the VDDL domain, DN = !A & EN
#   (lv ENB inverter MNEB/MPEB wnb/wpb, lv NOR2 DN = !(A | ENB): MNI/MNJ wlni each, series MPJ/MPI wlpn each) and
#   DN drives the unchanged TG/SP front in place of A, so the front's output F = !DN = A | !EN and an even
#   inverter chain (ISO_OUT) drives Y. No hv device sees EN: with VDDL off every lv node is 0 V, the front's input
#   is a hard 0 and Y = VDDH is forced from any state; enabled, no current flows from VDDH but the front's
#   designed TG/SP current while its input (DN) is high (EN = 1, A = 0), the same magnitude as the plain cell's
#   with A = 1. iso="mpk" (the earlier cells, kept for exploration): hv NAND2 Z1 = !(AN & EN) with the clamp
#   pull-up MPK (gate EN, wpk/lpk), whose gate at EN = 1.2 V with its source at 3.3 V draws 3.7 uA typ from VDDH
#   whenever enabled with A = 0, and a 10 ns VDDH ramp with A = 0, EN = 1 throws Y to 53-59 % of VDDH
#   (benches/README.md "TG isolation from the VDDL side"). wnn/wpn: the NAND2's series NMOS / PMOS of that option.
TG_ISO = dict(iso="lv", wnb=0.42, wpb=0.55, wlni=0.74, wlpn=1.12, wnn=0.74, wpn=0.30, wpk=0.30, lpk=2.8)
# the TG family's isolation chains, even: iso="lv" from the front's output F, iso="mpk" after the NAND2 (benches/README.md
# "isochain"). iso="lv" keeps them: the minimum inverter keeps the load on the slow-rising F small (tPLH / clamp entry);
# a weak first pull-up (0.3/1.0, 0.3/2.0 PMOS) makes Y follow a 10 ns VDDH ramp from 1.96 / 1.77 V instead of 2.16 V
# (typ) but costs typ tPHL 0.63 -> 0.90 / 1.48 ns (benches/README.md "TG isolation from the VDDL side")
ISO_OUT = {1: [INV_MIN, INV1], 2: [INV_MIN, INV2], 4: [INV_MIN, (0.50, 0.60), INV1, INV4]}
SIZES = {
    # wk/lk/kgate: the B keeper MKB (B -> AN, or DN in the iso cells; gate C). With VDDL off both input NMOS are off
    #   and nothing held the latch's low node B: it drifted up to ~0.9 V (typ, 30-90 ms) and opened the output NMOS
    #   (18 uA typ / 7.7 uA slow / 129 uA fast from VDDH, schematic DC); MKB holds B at AN/DN (= 0 V with VDDL off)
    #   while C = 1 and is off while C = 0. Its source on the complementary input (not VSS) turns the A-fall edge's
    #   fight into help: AN rises first and charges B towards VDDL through MKB (schematic typ: tPHL 465 -> 421 ps,
    #   lowest VDDL 0.915 -> 0.907 V; a VSS-sourced keeper gated by C cost 0.915 -> 0.99 V, and 0.933 -> 1.066 V
    #   beside MKB).
    #   kgate "C" (was "Y"): on a VDDH ramp with VDDL off C comes up with VDDH (MPD) while Y waits for B to fall, so
    #   the Y-gated keeper let B ride up with VDDH (~0.45 VDDH, extracted: B 1.4 V and Y 0.7 V at the end of a 10 ns
    #   ramp, Y = 0 for a while on the 10 us ramp at fast, Y 0.2 VDDH in the fast power-up hold with A floating).
    #   Gated by C it pulls B down as soon as C passes its threshold. Extracted (tide_step.studies.sequencing), 10 ns
    #   ramp bench figure typ/slow/fast: iso_x1 0.82/0.74/0.85 -> 0.18/0.32/0.04, iso_x2 0.73/0.66/0.75 ->
    #   0.41/0.44/0.36, iso_x4 0.71/0.64/0.73 -> 0.41/0.44/0.36; fast 10 us ramp iso_x2 1.00 -> 0.00, iso_x4 0.56 ->
    #   0.00, iso_x1 power-up hold with A floating Y 0.20 -> 1.00 VDDH, iso_x2 0 -> 1.00 VDDH (latched+pwrup at every
    #   corner for x1/x2). Open: iso_x4 (and cclc_x4) at fast still power up with A floating into Y = 0, as before:
    #   A floats up with DN, the lv PMOS no longer clamps DN, and C (1.8 fF to DN in the layout) and B (through MKB)
    #   lift DN to ~0.7 V, which opens the 7.2 um MN2 against C. What remains on the 10 ns ramp (the bench samples
    #   it at its own time step: a 0.05 ns step gives iso_x1 slow 0.36 instead of 0.32) is the first volt of VDDH,
    #   where no device conducts and B sits at its capacitive share of VDDH (B/VDDH ~0.3-0.45): the output PMOS
    #   needs its gate near 0 V from
    #   VDDH ~0.5 V to keep Y within 10 % from the ramp's midpoint (schematic with the MPO gate tied to VSS: 0.04
    #   slow). Tried without gain at X1 (extracted, 10 ns, slow): MPD 2.0/3.0, MP2 0.45, MKB 0.6, MNO 0.74, MPO 2.0;
    #   an inverter Z = !C driving a second output PMOS (and, with it, a series NMOS cutting the output's pull-down:
    #   0.08 slow) took 24-25 sites instead of 15. Schematic cclc_x1 lowest VDDL typ 0.933 -> 0.940 V.
    # wpd: MPD (iso cells only), a gate-only hv PMOS (gate C, drain = source = VDDH): coupling capacitance from C to VDDH so that a
    #   VDDH ramp with VDDL off lifts C before B (the output PMOS's gate couples B up): the latch powers up into
    #   B = 0, C = 1, Y = 1 (the iso cells' clamp value) instead of Y = 0 / B mid-rail (before: iso powered up to
    #   Y = 0 at every corner). Per drive (the output PMOS on B grows with the drive): x1 wpd 1.0, x2 wpd 3.0,
    #   x4 wpd 6.0 (chosen with the Y-gated keeper; MPD 2.0 / MP2 0.6 changed nothing measurable at x1).
    #   wk stays 0.30 at every drive: with the Y-gated keeper a 1.2 um X4 MKB held B near VDDL in the extracted layout
    #   (Y stuck at 1 on A falling).
    #   The plain cells have no MPD: with MKB alone a VDDH power-up with VDDL off comes up at a rail (Y = 0 or
    #   VDDH, pA from VDDH, schematic, typ/slow/fast), which is all a plain cell promises; MPD on C cost X2/X4
    #   20-28 % of tPLH / tPHL (extracted) for nothing there.
    "cclc": dict(wni=0.74, wpi=1.12, wn=2.40, wp=0.30, lp=0.40, wpn=2.24, wnb=0.42, wpb=0.55, wpk=0, lpk=10.0,
                 wk=0.30, lk=0.45, kgate="C", wpd=1.00, wpd_x2=3.00, wpd_x4=6.00),
    "tgblc": dict(wpt=0.30, lpt=2.0, lpt_iso=2.2, wnt=0.30, wp1=0.30, lp1=0.40, wn1=0.74, **TG_ISO),
    "tgblcg": dict(wpt=0.30, lpt=2.5, lpt_iso=3.4, wnt=0.30, wp1=0.30, lp1=0.40, wn1=0.74, **TG_ISO),
    # CMLC: benches/cmlc/README.md has the sweeps behind every value
    # wpi_iso: the iso front's lv inverter MPA (D = !DN, gate of MN2/MN7), 2 fingers: iso tPLH (benches/cmlc/README.md)
    # wp2_x4: the X4 cells keep the mirror MP2 at 1.2 (with 1.8 no placement of cmlc_x4/cmlc_iso_x4 routes)
    # wk/lk: the keeper MNK of Q = 0 (gate QC, source DN/AN; _keeper): without it Q is held only by MN2 (gate D, 0
    #   with VDDL off), so cmlc_iso_x1 left its clamp 9-14 ms (typ) after VDDL dropped and came up with Q mid-rail
    #   (1.8-2.2 V, Y 0.01-0.2 V, 4-136 uA from VDDH) when VDDH rose first; cmlc_x1 at fast held Q at 3.19 V by
    #   leakage only (1.8 nA through MPO). With MNK 0.3/0.45: Y = VDDH after both VDDH ramps at typ/slow/fast
    #   (VDDL off), every half-powered DC state <= pA-level, schematic delays within -3/+2 %, lowest VDDL
    #   unchanged or lower (benches/cmlc/README.md "Half-powered states"). Not in the cells (wk = 0): with MNK's
    #   source on AN/DN no placement of cmlc_x1, cmlc_x2, cmlc_iso_x1/x4 or cmlc_lv_x1 routes on the template
    #   (cmlc_x1: 175 placements, 1.09 M router search nodes); a VSS-sourced keeper routes (cmlc_x1 27 sites) but
    #   fights the mirror on the A-falling edge at low VDDL.
    # *_iso_x2: cmlc_iso_x2 needs a stronger core than cmlc_x2 to meet LevelUp's delays at the X2 load (its iso
    #   front costs ~80 ps on tPLH): MN2 3.6 (3 fingers; MN7/MN6 1.2 so the D-gated MN7 folds into 0.4 um
    #   fingers), mirror MP2 2.4
    "cmlc": dict(wni=0.74, wpi=1.12, wpi_iso=2.24, wn1=1.2, wp1=0.30, wp2=1.80, wp2_x4=1.20, wn2=2.4, wp4=0.30, lp4=0.80, wp5=0.30,
                 wn5=0.50, wa=1.0, wp6=0.30, wp7=1.20, wr=0.30, lp=0.40, aux=1, xreset=0, wk=0, lk=0.45,
                 wn2_iso_x2=3.6, wa_iso_x2=1.2, wp2_iso_x2=2.4,
                 wpn=2.24, wnb=0.42, wpb=0.55),
    "spblc": dict(wps=0.30, lps=1.0, lps_iso=1.2, wp1=0.30, lp1=0.40, wn1=0.74, **TG_ISO),
}


def _fam(topo: str) -> str:
    return topo if topo in ("cclc", "cmlc") else "tg"


def _chain(inp: str, stages, nname: str, pname: str) -> list[str]:
    """Inverter chain on VDDH from `inp` to Y; the last stage is named nname/pname, earlier ones MNBi/MPBi."""
    out, node = [], inp
    for i, (wn, wp) in enumerate(stages):
        last = i == len(stages) - 1
        nxt = "Y" if last else f"Z{i + 1}"
        nn, pn = (nname, pname) if last else (f"MNB{i + 1}", f"MPB{i + 1}")
        out += [_m(pn, nxt, node, "VDDH", "VDDH", HVP, wp, 0.40), _m(nn, nxt, node, "VSS", "VSS", HVN, wn, 0.45)]
        node = nxt
    return out


def _nand_chain(inp: str, en: str, p: dict, stages) -> list[str]:
    """Isolation output chain of the TG family: hv NAND2 Z1 = !(inp & en) with the clamp pull-up MPK (gate en),
    then the inverters `stages` (an even number) from Z1 to Y."""
    if len(stages) % 2:
        raise ValueError("the inverters after the NAND2 must not invert: an even number of stages")
    # above the 1.2 um hv N finger: m=2 halves (the template folds every device on a gate net into the same
    # number of fingers, and a 1.48 um single device would split the 0.3 um MNT on AN / MPK on EN into 0.15 um)
    z = "Z1" if stages else "Y"  # no inverters (exploration only): the NAND2 drives Y
    dev = [_m("MPB1", z, inp, "VDDH", "VDDH", HVP, p["wpn"], 0.40),
           _m("MPK", z, en, "VDDH", "VDDH", HVP, p["wpk"], p["lpk"]),
           *([_m("MNB1", z, inp, "NE", "VSS", HVN, p["wnn"] / 2, 0.45, m=2),
              _m("MNE", "NE", en, "VSS", "VSS", HVN, p["wnn"] / 2, 0.45, m=2)] if p["wnn"] > 1.2 else
             [_m("MNB1", z, inp, "NE", "VSS", HVN, p["wnn"], 0.45),
              _m("MNE", "NE", en, "VSS", "VSS", HVN, p["wnn"], 0.45)])]
    if p.get("wpf"):  # exploration: regenerative pull-up on Z1 from Z2 (half keeper), speeds the clamp entry
        dev.append(_m("MPF", "Z1", "Z2", "VDDH", "VDDH", HVP, p["wpf"], p.get("lpf", 0.40)))
    node = "Z1"
    for i, (wn, wp) in enumerate(stages):
        last = i == len(stages) - 1
        nxt = "Y" if last else f"Z{i + 2}"
        nn, pn = ("MN2", "MP2") if last else (f"MNB{i + 2}", f"MPB{i + 2}")
        dev += [_m(pn, nxt, node, "VDDH", "VDDH", HVP, wp, 0.40), _m(nn, nxt, node, "VSS", "VSS", HVN, wn, 0.45)]
        node = nxt
    return dev


def _tg_lv_gate(p: dict) -> list[str]:
    """TG-family isolation (iso="lv"): lv ENB = !EN and lv NOR2 DN = !(A | ENB) = !A & EN, the front's input.
    Every device on VDDL: with VDDL off, DN = 0 V whatever A and EN do (floating included)."""
    return [_m("MNEB", "ENB", "EN", "VSS", "VSS", LVN, p["wnb"], 0.13),
            _m("MPEB", "ENB", "EN", "VDDL", "VDDL", LVP, p["wpb"], 0.13),
            _m("MNI", "DN", "A", "VSS", "VSS", LVN, p["wlni"], 0.13),
            _m("MNJ", "DN", "ENB", "VSS", "VSS", LVN, p["wlni"], 0.13),
            _m("MPJ", "NP", "ENB", "VDDL", "VDDL", LVP, p["wlpn"], 0.13),
            _m("MPI", "DN", "A", "NP", "VDDL", LVP, p["wlpn"], 0.13)]


def _even_chain(inp: str, stages) -> list[str]:
    """The non-inverting chain of an iso="lv" TG-family cell from the front's output F to Y (stages (wn, wp) or
    (wn, wp, L of the PMOS)): inverters MPBi/MNBi
    onto Zi, the last one MP2/MN2 onto Y."""
    if not stages or len(stages) % 2:
        raise ValueError("the inverters after the front of an iso TG cell must not invert: an even number")
    dev, node = [], inp
    for i, (wn, wp, *lp) in enumerate(stages):
        last = i == len(stages) - 1
        nxt = "Y" if last else f"Z{i + 1}"
        nn, pn = ("MN2", "MP2") if last else (f"MNB{i + 1}", f"MPB{i + 1}")
        dev += [_m(pn, nxt, node, "VDDH", "VDDH", HVP, wp, lp[0] if lp else 0.40),
                _m(nn, nxt, node, "VSS", "VSS", HVN, wn, 0.45)]
        node = nxt
    return dev


def _iso_front(p: dict) -> list[str]:
    """The release-1 isolation front (CCLC iso): lv ENB = !EN, lv NOR2 DN = !(A | ENB), lv inverter D = !DN.
    The NOR2's series PMOS pair wider than one lv P finger (1.12) is written as parallel one-finger stacks, as
    the template lays them out (a folded stack gets one middle node per finger)."""
    dev = [_m("MNEB", "ENB", "EN", "VSS", "VSS", LVN, p["wnb"], 0.13),
           _m("MPEB", "ENB", "EN", "VDDL", "VDDL", LVP, p["wpb"], 0.13),
           _m("MNI", "DN", "A", "VSS", "VSS", LVN, p["wni"], 0.13),
           _m("MNJ", "DN", "ENB", "VSS", "VSS", LVN, p["wni"], 0.13)]
    ns = math.ceil(round(p["wpn"] / 1.12, 6))
    for i in range(1, ns + 1):
        sfx = str(i) if ns > 1 else ""
        dev += [_m(f"MPJ{sfx}", f"NP{sfx}", "ENB", "VDDL", "VDDL", LVP, p["wpn"] / ns, 0.13),
                _m(f"MPI{sfx}", "DN", "A", f"NP{sfx}", "VDDL", LVP, p["wpn"] / ns, 0.13)]
    return dev + [_m("MNA", "D", "DN", "VSS", "VSS", LVN, p["wni"], 0.13),
                  _m("MPA", "D", "DN", "VDDL", "VDDL", LVP, p["wpi"], 0.13)]


def _keeper(p: dict, dn: str) -> list[str]:
    """MNK, the NMOS keeper of Q = 0 (power sequencing, benches/cmlc/README.md "Half-powered states"): gate QC,
    source DN (the lv complement input, plain AN). It makes Q/QC a full latch that needs no lv input: with VDDL
    off (D = DN = 0) QC has only pull-ups, so QC = 1 and MNK holds Q = 0 (Y = 1) for as long as VDDL stays off,
    and a VDDH power-up with VDDL off resolves to Q = 0. Its source on DN instead of VSS keeps it out of the
    conversion: when A falls DN rises to VDDL first, so MNK pulls Q up to DN instead of fighting the mirror,
    and above DN it fights with Vgs = QC - VDDL only (to VSS, 0.3/0.45 stalls Q at 0.88 V at typ VDDL 0.75 V and
    even 0.3/2.0 fails there). Exploration switches: p["wk"] = 0 drops it; p["ksrc"] = "VSS", p["kgate"] = "Y"
    are the measured alternatives."""
    if not p.get("wk"):
        return []
    src = "VSS" if p.get("ksrc") == "VSS" else dn
    return [_m("MNK", "Q", p.get("kgate", "QC"), src, "VSS", HVN, p["wk"], p["lk"])]


def _cmlc(p: dict, k: float, iso: bool, stages) -> tuple[str, list[str]]:
    """Current-mirror level converter with the transition-only auxiliary pull-down (second seed paper,
    ported to SG13G2, benches/cmlc/README.md). In-phase input D (plain: A) and its complement DN (plain: AN, lv
    inverter), both VDDL-level; everything else hv on VDDH. Q = !Y is the converter node, QC = !Q its latch
    partner, Y = inverter(Q).
      main branch  MP1 diode (M) <- MN1 (gate DN) <- X <- MN4 (gate QC) <- VSS; MP2 mirrors it onto Q. Current
                   flows only while DN = 1 and QC = 1, i.e. while Q has not yet followed DN up.
      Q            pull-down MN2 (gate D), keeper MP4 (gate QC) holds Q = 1.
      QC           MP5 (gate Q) holds QC = 1 while Q = 0; MN5 (gate DN) pulls QC down once DN = 1 (the paper's
                   MP3/MN3 comparison of OUT with the input: MN4's gate is QC).
      auxiliary    MP6 diode (M2) <- MN7 (gate D) <- X2 <- MN6 (gate Q) <- VSS; MP7 mirrors it onto QC: only
                   while D = 1 and Q is still 1 it pulls QC up, which turns the keeper MP4 off so that MN2 pulls
                   Q down without a fight (and MN4 on, ready for the next edge).
      idle resets  MPR1 (M, gate QC) and MPR2 (M2, gate Q) tie each mirror gate to VDDH once its branch is
                   done, so the mirror outputs do not leak while the diode nodes settle (without them I(VDDH)
                   20 ns after an edge is ~20 nA). Each stack has its input-gated device on top so that the
                   middle node never shares charge with the mirror gate. p["xreset"] = 1 (exploration only) also
                   resets the stack middle nodes X, X2 (MPX1, MPX2): removes the subthreshold settling tail of
                   X/X2 but the cell no longer routes on the template (benches/cmlc/README.md).
    p["aux"] = 0 drops the auxiliary circuit (MP6, MN6, MN7, MP7, MPR2, MPX2): the no-aux reference bench."""
    d, dn = ("D", "DN") if iso else ("A", "AN")
    title = ("current-mirror level converter (CMLC): lv input inverter on VDDL, hv mirror pull-up of Q gated by "
             "QC, transition-only auxiliary mirror pulling QC up, hv output inverter")
    dev = []
    if iso:
        title += "; EN=0 clamps Y=1 (lv ENB = !EN, lv NOR2 DN = !(A|ENB) and inverter D = !DN in front of the core)"
        dev += _iso_front(p)
    else:
        dev += [_m("MNI", "AN", "A", "VSS", "VSS", LVN, p["wni"], 0.13),
                _m("MPI", "AN", "A", "VDDL", "VDDL", LVP, p["wpi"], 0.13)]
    lp = p["lp"]
    # the template folds every device on one gate net into the same number of fingers: the small devices on Q
    # (MP5, MPR2) get one 0.3 um finger per finger of the output inverter
    def fingers(w: float, band: float) -> int:  # as tide_step.layout.place.fold: equal fingers on the 5 nm grid
        n, t = math.ceil(round(w / band, 6)), round(w * 1000)
        while t % n or (t // n) % 5:
            n += 1
        return n
    nf = max(fingers(stages[0][0], 1.2), fingers(stages[0][1], 2.0))
    dev += [_m("MP1", "M", "M", "VDDH", "VDDH", HVP, p["wp1"] * k, lp),
            _m("MN1", "M", dn, "X", "VSS", HVN, p["wn1"] * k, 0.45),
            _m("MN4", "X", "QC", "VSS", "VSS", HVN, p["wn1"] * k, 0.45),
            _m("MP2", "Q", "M", "VDDH", "VDDH", HVP, p["wp2"] * k, lp),
            _m("MN2", "Q", d, "VSS", "VSS", HVN, p["wn2"] * k, 0.45),
            _m("MP4", "Q", "QC", "VDDH", "VDDH", HVP, p["wp4"], p["lp4"]),
            *_keeper(p, dn),
            _m("MP5", "QC", "Q", "VDDH", "VDDH", HVP, p["wp5"] * nf, lp),
            _m("MN5", "QC", dn, "VSS", "VSS", HVN, p["wn5"], 0.45),
            _m("MPR1", "M", "QC", "VDDH", "VDDH", HVP, p["wr"], lp)]
    if p.get("xreset"):
        dev.append(_m("MPX1", "X", "QC", "VDDH", "VDDH", HVP, p["wr"], lp))
    if p.get("aux", 1):
        dev += [_m("MP6", "M2", "M2", "VDDH", "VDDH", HVP, p["wp6"] * k, lp),
                _m("MN7", "M2", d, "X2", "VSS", HVN, p["wa"] * k, 0.45),
                _m("MN6", "X2", "Q", "VSS", "VSS", HVN, max(p["wa"] * k, 0.30 * nf), 0.45),
                _m("MP7", "QC", "M2", "VDDH", "VDDH", HVP, p["wp7"] * k, lp),
                _m("MPR2", "M2", "Q", "VDDH", "VDDH", HVP, p["wr"] * nf, lp)]
        if p.get("xreset"):
            dev.append(_m("MPX2", "X2", "Q", "VDDH", "VDDH", HVP, p["wr"] * nf, lp))
    else:
        title += " (NO auxiliary circuit: reference only)"
    dev += _chain("Q", stages, "MNO", "MPO")
    return title, dev


def cdl(topo: str, drive: int, iso: bool = False, p: dict | None = None, out: tuple | None = None,
        front: float | None = None, name: str | None = None) -> str:
    """CDL text of one converter. `p`, `out`, `front` override the chosen sizes (exploration); for the TG-family
    isolation cells `out` is the list of inverters after the NAND2 (ISO_OUT)."""
    given = p or {}
    p = dict(SIZES[topo], **given)
    if iso:  # the isolation versions may have their own VX-path length
        for key in ("lpt", "lps", "wpi"):
            if f"{key}_iso" in p and key not in given:
                p[key] = p[f"{key}_iso"]
    # a drive's own value (wp2_x4: where the larger size does not route at that drive), then an isolation cell's
    # own value at a drive (wn2_iso_x2: where the iso front's delay needs a stronger core)
    for sfx in (f"_x{drive}", *((f"_iso_x{drive}",) if iso else ())):
        for key in list(p):
            base = key[:-len(sfx)]
            if key.endswith(sfx) and not (sfx == f"_x{drive}" and base.endswith("_iso")) and base not in given:
                p[base] = p[key]
    if iso and _fam(topo) == "tg":
        stages = list(ISO_OUT[drive] if out is None else out)
    else:
        own = CMLC_ISO_OUT.get(drive) if iso and topo == "cmlc" else None
        stages = list(out or own or OUT[_fam(topo)][drive])
        if len(stages) % 2 == 0:
            raise ValueError("the output chain must invert: an odd number of stages")
    k = front if front is not None else FRONT[_fam(topo)][drive]
    name = name or f"{topo}{'_iso' if iso else ''}_x{drive}"
    pins = "A EN Y VDDL VDDH VSS" if iso else "A Y VDDL VDDH VSS"
    info = "A:I EN:I Y:O VDDL:P VDDH:P VSS:G" if iso else "A:I Y:O VDDL:P VDDH:P VSS:G"
    dev = []
    if topo == "cmlc":
        title, dev = _cmlc(p, k, iso, stages)
    elif topo == "cclc":
        title = "cross-coupled level converter (CCLC): lv input inverter on VDDL, hv latch, hv output inverter"
        if p.get("wk") and not p.get("direct"):
            title += f"; B keeper MKB (gate {p.get('kgate', 'C')}, source on the complementary input: VDDL off, static)"
            if iso and p.get("wpd"):
                title += "; power-up capacitor MPD on C (VDDH up with VDDL off: Y = 1, the clamp)"
        if iso:
            title += ("; EN=0 clamps Y=1 (lv ENB = !EN, lv NOR2 DN = !(A|ENB) and inverter D = !DN in front of "
                      "the latch")
            title += ", forced by an hv EN inverter with weak pull-up MPK and MNF on B)" if p.get("wpk") else ")"
            dev += [_m("MNEB", "ENB", "EN", "VSS", "VSS", LVN, p["wnb"], 0.13),
                    _m("MPEB", "ENB", "EN", "VDDL", "VDDL", LVP, p["wpb"], 0.13),
                    _m("MNI", "DN", "A", "VSS", "VSS", LVN, p["wni"], 0.13),
                    _m("MNJ", "DN", "ENB", "VSS", "VSS", LVN, p["wni"], 0.13)]
            # the NOR2's series PMOS pair: wider than one lv P finger (1.12) it is written as parallel stacks of
            # one finger each, as the template lays them out (a folded stack gets one middle node per finger)
            ns = math.ceil(round(p["wpn"] / 1.12, 6))
            for i in range(1, ns + 1):
                sfx = str(i) if ns > 1 else ""
                dev += [_m(f"MPJ{sfx}", f"NP{sfx}", "ENB", "VDDL", "VDDL", LVP, p["wpn"] / ns, 0.13),
                        _m(f"MPI{sfx}", "DN", "A", f"NP{sfx}", "VDDL", LVP, p["wpn"] / ns, 0.13)]
            dev += [
                    _m("MNA", "D", "DN", "VSS", "VSS", LVN, p["wni"], 0.13),
                    _m("MPA", "D", "DN", "VDDL", "VDDL", LVP, p["wpi"], 0.13),
                    _m("MN1", "B", "D", "VSS", "VSS", HVN, p["wn"] * k, 0.45)]
            if p.get("wpk"):
                dev += [_m("MPK", "E", "EN", "VDDH", "VDDH", HVP, p["wpk"], p["lpk"]),
                        _m("MNK", "E", "EN", "VSS", "VSS", HVN, 0.30, 0.45),
                        _m("MNF", "B", "E", "VSS", "VSS", HVN, 0.30, 0.45)]
            an = "DN"
        else:
            dev += [_m("MNI", "AN", "A", "VSS", "VSS", LVN, p["wni"], 0.13),
                    _m("MPI", "AN", "A", "VDDL", "VDDL", LVP, p["wpi"], 0.13),
                    _m("MN1", "B", "A", "VSS", "VSS", HVN, p["wn"] * k, 0.45)]
            an = "AN"
        c = "Y" if p.get("direct") else "C"  # direct: the paper's Fig. 1, output taken from the latch node
        dev += [_m("MN2", c, an, "VSS", "VSS", HVN, p["wn"] * k, 0.45),
                _m("MP1", "B", c, "VDDH", "VDDH", HVP, p["wp"] * k, p["lp"]),
                _m("MP2", c, "B", "VDDH", "VDDH", HVP, p.get("wp2", p["wp"]) * k, p["lp"])]
        if not p.get("direct"):
            dev += _chain("B", stages, "MNO", "MPO")
            # power sequencing (SIZES["cclc"] wk, kgate, wpd): keeper of B gated by C (or Y), sourced on the
            # complementary input; the power-up capacitor MPD on C
            if p.get("wk"):
                kg = {"C": c, "Y": "Y"}[p.get("kgate", "C")]
                dev.append(_m("MKB", "B", kg, an, "VSS", HVN, p["wk"], p["lk"]))
            if p.get("wpd") and iso:   # only the clamp needs a power-up state: a plain cell may come up at either rail
                dev.append(_m("MPD", "VDDH", c, "VDDH", "VDDH", HVP, p["wpd"], p["lp"]))
    else:
        # front inverter MP1/MN1 on the virtual supply VX; back inverter MP2/MN2 on VDDH. An iso="lv" cell feeds
        # the front with the lv DN = !A & EN instead of A; its output is then F = A | !EN (else AN = !A)
        lvi = iso and p["iso"] == "lv"
        a, an = ("DN", "F") if lvi else ("A", "AN")
        if lvi:
            dev += _tg_lv_gate(p)
        if topo == "tgblc":
            title = f"transmission-gate buffer level converter (TGBLC): TG MPT(gate {a})/MNT(gate {an}) VDDH->VX"
            dev.append(_m("MPT", "VX", a, "VDDH", "VDDH", HVP, p["wpt"], p["lpt"]))
            if p["wnt"]:
                dev.append(_m("MNT", "VDDH", an, "VX", "VSS", HVN, p["wnt"], 0.45))
        elif topo == "tgblcg":
            title = ("TGBLC-G: TG PMOS gate held at VSS by an internal tie (MPD diode, MNL), long channel; "
                     f"TG NMOS gate {an}")
            dev += [_m("MPD", "NB", "NB", "VDDH", "VDDH", HVP, 0.50, 0.40),
                    _m("MNL", "TL", "NB", "VSS", "VSS", HVN, 0.50, 0.45),
                    _m("MPT", "VX", "TL", "VDDH", "VDDH", HVP, p["wpt"], p["lpt"])]
            if p["wnt"]:
                dev.append(_m("MNT", "VDDH", an, "VX", "VSS", HVN, p["wnt"], 0.45))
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
                g = nodes[i + 1] if g == "D" else a if g == "A" else g
                dev.append(_m(f"MPS{len(nodes) - 1 - i}", nodes[i + 1], g, nodes[i], "VDDH", HVP, p["wps"], p["lps"]))
        else:
            raise ValueError(topo)
        dev += [_m("MP1", an, a, "VX", "VDDH", HVP, p["wp1"] * k, p["lp1"]),
                _m("MN1", an, a, "VSS", "VSS", HVN, p["wn1"] * k, 0.45)]
        if lvi:
            title += ("; EN=0 clamps Y=1 from the VDDL side: lv ENB = !EN and lv NOR2 DN = !(A|ENB) feed the front "
                      "in place of A (F = A|!EN), then an even inverter chain; no hv device sees EN")
            dev += _even_chain("F", stages)
        elif iso:
            title += ("; EN=0 clamps Y=1 (hv NAND2 Z1 = !(AN&EN): MNE in series, clamp pull-up MPK (gate EN) "
                      "VDDH->Z1; then an even inverter chain)")
            dev += _nand_chain("AN", "EN", p, stages)
            if p.get("lvc"):  # exploration: fast clamp entry with VDDL on (lv ENB pulls AN low), MPK only for VDDL off
                dev += [_m("MNEB", "ENB", "EN", "VSS", "VSS", LVN, 0.42, 0.13),
                        _m("MPEB", "ENB", "EN", "VDDL", "VDDL", LVP, 0.55, 0.13),
                        _m("MNC", "AN", "ENB", "VSS", "VSS", HVN, p["lvc"], 0.45)]
        else:
            dev += _chain("AN", stages, "MN2", "MP2")
    # Liberty (tide_step.views.liberty): A and EN are VDDL-domain inputs even where they only drive hv gates
    if iso:
        # clamp_hold (tide_step.views.liberty.clamp_hold): the TG family's clamp is forced: with VDDL off its lv
        # NOR2 output DN is 0 V, a hard 0 into the front, so Y = VDDH from any state (iso="mpk": MPK forced it from
        # the hv side); the CCLC/CMLC iso front sets a latch through lv logic (clamp_bench, reports/level_converters.md)
        # clamp_powerup=1: the latch comes up at the clamp value when VDDH powers up with VDDL off (CCLC: MPD on C,
        # CMLC: the keeper MNK; reports/power_sequencing.md measures it, extracted, at every corner)
        # (CMLC without its keeper MNK: its Q leaks away with VDDL off, the clamp holds only while VDDL is on: none)
        hold = "forced" if _fam(topo) == "tg" else "none" if topo == "cmlc" and not p.get("wk") else "latched"
        tide = f"*.TIDE function=Y=A|!EN enable=EN clamp=1 clamp_hold={hold} supply_A=VDDL supply_EN=VDDL"
        # X4 does not declare it: at fast with A floating its latch still comes up at Y = 0 (DN, lifted by its
        # coupling to C and by MKB, opens the 7.2 um MN2; reports/power_sequencing.md)
        if hold == "latched" and (p.get("wpd") if topo == "cclc" else p.get("wk")) and drive != 4:
            tide += " clamp_powerup=1"
    else:
        tide = "*.TIDE function=Y=A supply_A=VDDL"
    if _fam(topo) == "tg":
        tide += " probe=VX"
    if topo == "cmlc" and stages[0][0] > 1.2:
        # the output stage folds Q's devices into several fingers: MN6's fingers must all reach X2, so X2 gets
        # contacts (the placer treats a net of two terminals as shared diffusion without contact)
        tide += " probe=X2"
    return "\n".join([f"* tide-step: {title}; drive {drive}", f".SUBCKT {name} {pins}", f"*.PININFO {info}", tide,
                      *dev, ".ENDS", ""])


def cell_names() -> list[str]:
    return [f"{t}{i}_x{d}" for i in ("", "_iso") for t in TOPOLOGIES for d in DRIVES]


def write_cells(folder: Path = CELLS) -> list[Path]:
    out = []
    for n in cell_names():
        topo, rest = n.split("_", 1)
        iso = rest.startswith("iso")
        p = folder / f"{n}.cir"
        text = cdl(topo, int(n[-1]), iso)
        if not p.is_file() or p.read_text() != text:   # an unchanged cell keeps its time stamp (no re-synthesis)
            p.write_text(text)
        out.append(p)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.circuits.upconv", description=__doc__.splitlines()[0])
    ap.add_argument("--write-cells", action="store_true", help="write cells/*.cir from SIZES and exit")
    a = ap.parse_args(argv)
    if not a.write_cells:
        ap.error("nothing to do: --write-cells writes cells/*.cir")
    for p in write_cells():
        print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
