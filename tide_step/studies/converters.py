"""Level-up converters 1.2 V (VDDL) -> 3.3 V (VDDH) against the kit's sg13g2_LevelUp: the benches of
tide_step.charz.benches on every cell of tide_step.circuits.upconv, and reports/level_converters.md.

    python -m tide_step.studies.converters [--corners typ,slow,fast] [-j N] [--report reports/level_converters.md]

The cells themselves: `python -m tide_step.circuits.upconv --write-cells`. The conversion criterion:
tide_step.charz.benches.CRITERION.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tide_step import supply
from tide_step.charz import sim
from tide_step.charz.benches import (CRITERION, UNCLAMPED, bench, clamp_bench, en_bench, inv_hv_x1_cin, kit_inv1_cin,
                                     kit_levelup, lowest_vddl, spice_of_cell, truth_steps)
from tide_step.circuits.upconv import DRIVES, TOPOLOGIES, _fam, cell_names
from tide_step.signoff import truth

ROOT = Path(__file__).resolve().parents[2]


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
    netlist: str = "schematic"   # "extracted": sg13g2_LevelUp cut from the kit GDS and Magic-extracted (kitref)

    @property
    def label(self) -> str:
        return self.cell + (" extracted" if self.netlist == "extracted" else "")


GDS_DIR = ROOT / "build" / "cells"


def kit_levelup_area() -> float | None:
    """sg13g2_LevelUp has no prBoundary in sg13g2_io.gds: its cell bounding box instead."""
    import klayout.db as kdb
    g = sim.KIT / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
    if not g.exists():
        return None
    ly = kdb.Layout()
    ly.read(str(g))
    c = ly.cell("sg13g2_LevelUp")
    if c is None:
        return None
    bb = c.dbbox()
    return bb.width() * bb.height()


def _area(cell: str) -> float | None:
    g = GDS_DIR / f"{cell}.gds"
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


LU_EXT = "sg13g2_LevelUp extracted"


def run_job(j: Job, cin_x1: float) -> Job:
    if j.kit and j.netlist == "extracted":
        from tide_step.charz import kitref
        spice = kitref.extracted(kitref.LEVELUP, ROOT / "build")
    else:
        spice = kit_levelup() if j.kit else spice_of_cell(j.cell)
    load = 4 * j.drive * cin_x1
    r = bench(spice, j.cell, j.corner, load, iso=j.iso, has_vx=j.has_vx)
    if j.iso:
        r.update({f"en_{k}": v for k, v in en_bench(spice, j.cell, j.corner, load).items() if k != "vddh"})
    if j.corner == "typ":
        r["vmin"] = lowest_vddl(spice, j.cell, load, iso=j.iso)
        if j.iso:
            r.update(clamp_bench(spice, j.cell, j.corner, load, UNCLAMPED[_fam(j.cell.split("_")[0])]))
            r["truth_fail"] = len(truth.failures(steps := truth_steps(j.cell, corner=j.corner)))
            r["truth_steps"] = len(steps)
            r["swap_fail"] = len(truth.failures(truth_steps(j.cell, swap=True, corner=j.corner)))
    j.res = r
    return j


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tide_step.studies.converters", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--report", type=Path, default=ROOT / "reports/level_converters.md")
    ap.add_argument("--cells", default="", help="comma-separated subset (default: every cell of circuits.upconv.cell_names() and sg13g2_LevelUp)")
    ap.add_argument("--gds-dir", type=Path, default=GDS_DIR, help="where <cell>.gds are read for the area")
    ap.add_argument("--json", type=Path, default=None, help="also write every measured value here")
    ap.add_argument("--from-json", type=Path, default=None, help="rewrite the report from a --json file, no sims")
    a = ap.parse_args(argv)
    globals()["GDS_DIR"] = a.gds_dir
    corners = [c for c in a.corners.split(",") if c]
    t0 = time.perf_counter()
    cin_x1 = cin_inv1 = 0.0
    if not a.from_json:
        cin_x1 = inv_hv_x1_cin()
        cin_inv1 = kit_inv1_cin()
    names = [n for n in cell_names() if not a.cells or n in a.cells.split(",")]
    jobs = []
    for c in corners:
        for n in names:
            jobs.append(Job(n, c, int(n[-1]), "_iso_" in n, _fam(n.split("_")[0]) == "tg"))
        for d in DRIVES:
            if not a.cells or "sg13g2_LevelUp" in a.cells:
                jobs.append(Job("sg13g2_LevelUp", c, d, False, False, kit=True))
                jobs.append(Job("sg13g2_LevelUp", c, d, False, False, kit=True, netlist="extracted"))
    if a.from_json:
        data = json.loads(a.from_json.read_text())
        cin_x1, cin_inv1 = data["cin_x1"], data["cin_inv1"]
        t0 -= data.get("seconds", 0.0)
        done = [Job(**d) for d in data["jobs"]]
    else:
        with ThreadPoolExecutor(a.j) as ex:
            done = list(ex.map(lambda j: run_job(j, cin_x1), jobs))
        if a.json:
            a.json.parent.mkdir(parents=True, exist_ok=True)
            a.json.write_text(json.dumps({"cin_x1": cin_x1, "cin_inv1": cin_inv1, "seconds": time.perf_counter() - t0,
                                          "jobs": [dataclasses.asdict(j) for j in done]}, indent=1))
    write_report(a.report, done, corners, cin_x1, cin_inv1, time.perf_counter() - t0, a)
    bad = [f"{j.label}@{j.corner}" for j in done if not j.res.get("converts")]
    print(f"converters: {len(done)} benches, {len(bad)} not converting {bad}; report {a.report}")
    return 0


def _f(x, scale=1.0, fmt="{:.3g}"):
    if x is None or x != x:
        return "fail"
    return fmt.format(x * scale)


def _ns(x):
    return _f(x, 1e9, "{:.2f}")


def _cur(x):
    if x is None or x != x:
        return "fail"
    if abs(x) < 5e-14:
        return "0"
    return f"{x * 1e6:.3g} uA" if abs(x) >= 1e-8 else f"{x * 1e12:.3g} pA"


def _fj(x):
    return _f(x, 1e15, "{:.0f}")


EXPLORATION = """## Exploration (what was tried, what decided)

All sweeps: `.venv/bin/python benches/explore.py SWEEP` (tables in benches/README.md), X1 load, typ and slow.
Design target common to all topologies: **worst edge <= 2.0 ns at the slow corner for every drive**; within it,
the lowest static current. The slow-corner numbers below are the deciding ones.

- **The physics.** With A = 1.2 V, every PMOS gated by A between VDDH and VX has Vsg = 2.1 V >> |Vth| 0.63 V:
  the TG (TGBLC), the tied-low PMOS (TGBLC-G) and the stacked PMOS (SPBLC) are all *on*. The front stage is a
  ratioed inverter: MN1 (gate 1.2 V) holds AN low against the VX path, and I(VDDH) with A=1 is set by the
  channel length of that path. Measured over every variant: I(VDDH, A=1) x tPHL = 4-7 fC (X1 load, typ): 16 uA /
  0.41 ns (TGBLC L=0.4) ... 4.8 uA / 1.06 ns (L=2) ... 1.0 uA / 4.3 ns (L=10); TGBLC-G at the top (7 fC).
  Nothing in the paper's freedom (length, stack height, gate connection, back-inverter ratio) moves below that
  line; VX with A=1 stays 2.3-3.2 V (typ), never near VDDL. With A=0 these cells are static CMOS (pA).
- **TGBLC**: L(MPT) 0.4/1/2/2.4/2.8/4/10 um -> slow tPHL 0.66/1.05/1.72/2.00/2.29/3.19/7.05 ns, I(A=1) typ
  16.2/8.7/4.76/4.0/3.5/2.45/0.99 uA. Chosen L=2.0 (longest with X4 <= 2.0 ns slow: 1.93 ns).
  MNT (gate AN) never conducts in steady state (VX >= AN) and only adds load: without it tPHL 1.02 vs 1.06 ns,
  with W=1.0 1.12 ns. Kept at minimum size (0.3/0.45) so the cell is the paper's TG. Long MP1 instead of long MPT
  gives the same current (4.47 uA, 1.11 ns) with VX 3.22 V. MN1 1.48 instead of 0.74: tPLH 0.33 vs 0.53 ns but
  tPHL 1.16 vs 1.06 ns; kept 0.74.
- **TGBLC-G** (MPT gate on an internal tie-low, 2 extra devices): the PMOS sees Vsg = VDDH in both states, so
  for the same A=1 current it is slower than TGBLC; L 2.0/2.5/3.0/4.0 -> slow tPHL 1.50/1.76/2.00/2.47 ns,
  I(A=1) typ 8.1/6.86/5.96/4.73 uA. Chosen L=2.5 (X4 1.97 ns slow). Costs ~45 % more static current than TGBLC
  at equal delay.
- **SPBLC**: the paper's text does not state the stack gate connections (Fig. 4a not in the text); tried: both
  gates A (chosen), (tie-low, A), (A, tie-low), (A, diode), both diodes, and 3 stacked. L(each) 0.4/1.0/1.2/1.4/2/5
  -> slow tPHL 0.87/1.64/1.90/2.18/3.03/8.25 ns, I(A=1) 10.8/4.95/4.17/3.60/2.53/1.01 uA. Chosen L=1.0 (X4 1.85 ns
  slow). Diode-connected stack devices make VX too low to turn MP2 off with A=0: 70 uA (both diodes, does not
  convert) or 1.06 uA plus 3 ns tPHL (A, diode); tie-low gates are just a shorter channel. A 3-stack of L=1.0
  = 3.46 uA / 1.40 ns, same line as a 2-stack of longer devices.
- **CCLC**: MN1/MN2 0.74/1.0/1.9 x MP1/MP2 L 0.4/0.8/2.0 (W 0.3). MN 0.74 with L(P)=0.4 does not convert;
  chosen MN 1.9, MP 0.3/0.4: slow 1.03/1.11 ns (fastest), VDDL min 0.97 V; L(P)=0.8 gives VDDL min 0.88 V but
  slow tPHL 1.28 ns. The paper's Fig. 1 (output taken from the latch node, MP2 sized to drive the load) does not
  convert: the wide MP2 cannot be overpowered by MN2. Output buffered by an hv inverter instead (as sg13g2_LevelUp).
  The layout-aware resize later moved MN1/MN2 to 2.4 and the output inverter to N/P 1.0/1.3 (benches/README.md
  "Layout-aware resize of CCLC").
- **CCLC with VDDL off**: both input NMOS are off and nothing held the latch's low node B, which drifted up and
  opened the output NMOS (a static current from VDDH). The keeper MKB (hv NMOS, drain B, gate C, source on the
  complementary input AN, or DN in the iso cells: 0 V with VDDL off) holds B while C = 1 and is off while C = 0;
  sourced on AN rather than VSS it helps the A-fall edge (AN rises first) and does not raise the lowest VDDL, where
  a VSS-sourced keeper gated by C did. In the iso cells MPD, a gate-only hv PMOS (gate C, drain = source = VDDH),
  couples C up on a VDDH ramp with VDDL off, so the latch powers up at B = 0, Y = 1 (the clamp value) instead of
  Y = 0; gated by C (which comes up with VDDH) rather than Y (which waits for B), MKB pulls B down during the ramp
  itself. The plain cells have no MPD (with MKB alone they come up at a rail, and MPD's load on C cost X2/X4
  20-28 % of delay). Sizes per drive and what decided them: the comment above SIZES["cclc"] in
  tide_step/circuits/upconv.py; extracted, at every corner: reports/power_sequencing.md.
- **Drives**: TG family: a wider front stage does not help (the VX path limits); one X4 inverter on AN makes
  tPHL 4.5 ns slow (fails). X2/X4 therefore use a 3-stage tapered output (INV1-INV1-INV2 / INV1-INV2-INV4) with the
  X1 front: same static current, slow worst edge 1.84/1.93 ns (TGBLC). CCLC: the latch scales (x2 for X2, x3 for
  X4, MN and MP together): slow worst edge 1.16 / 1.34 ns against X1's 1.11 ns.
- **Isolation (Y = A | !EN, clamp 1)**: the function is asymmetric so that a layout with A and EN swapped
  fails the truth-table check (Y = A & EN, the earlier cells, is symmetric). Sweeps `isocclc`, `isonand`,
  `isochain`, `isolpk`, `isolen` and the section "TG isolation from the VDDL side" in benches/README.md; the same
  2.0 ns slow target now also covers the two enable edges (EN fall -> Y rise = clamp entry, EN rise -> Y fall =
  release, A = 0).
  CCLC: lv ENB inverter + lv NOR2 (DN = !(A | ENB)) + lv inverter (D) in front of the unchanged latch, 16 devices,
  18 with the keeper MKB and MPD above; the NOR2 pull-up is written as two one-finger series stacks, as the
  template lays a folded stack out (with one 2.24 um stack the layout had two middle nodes and LVS failed).
  NOR2 series PMOS 2.24 (2 x 1.12) instead of 1.12: slow tPHL 1.19 vs 1.30 ns (X1), 1.41 vs 1.65 ns (X4); ENB
  inverter 0.42/0.55 instead of 0.74/1.12: enable edges 0.02-0.04 ns slower, Cin(EN) smaller. Forced variant
  (hv inverter of EN with weak pull-up MPK, NMOS MNF on B, 19 devices): forced clamp, but 1.0 uA (MPK 0.3/10) or
  0.25 uA (0.3/40, release 3.1 ns slow) whenever EN = 1; not used.
  TG family: the clamp is computed on the VDDL side (upconv TG_ISO, iso="lv"): an lv ENB = !EN and an lv NOR2
  DN = !(A | ENB) = !A & EN drive the unchanged TG/SP front in place of A, so the front's output is F = A | !EN,
  and an even inverter chain (ISO_OUT) takes F to Y: 14 devices, 18 at X4 (TGBLC-G 16 / 20 with its two tie
  devices). No hv device sees EN. With VDDL off every lv node is at 0 V, so the front's input is a hard 0 and
  Y = VDDH from any state, A and EN anywhere in their range. The NOR2's series PMOS is one 1.12 um stack (2.24 is
  a little faster on tPHL for two more lv devices). The VX paths (TGBLC 2.2, TGBLC-G 3.4, SPBLC 1.2 um) and the
  chains (X1 S-INV1, X2 S-INV2, X4 S-(0.5/0.6)-INV1-INV4, S = 0.3/0.3 keeping the load on the slow-rising F small)
  are those sized for the earlier design (`isolen`, `isochain`); the front's slow edge now lands on Y rising and
  every drive meets the target with margin. The earlier design took the clamp from the hv side, as the pull-up MPK
  (gate EN) of an hv NAND2 Z1 = !(AN & EN) after the front (`isonand`, `isolpk`; still available as
  iso="mpk"): MPK conducts also at EN = 1 (Vsg = VDDH - VDDL), so those cells drew 3.7 uA typ whenever enabled
  with A = 0 on top of the front's current with A = 1, and a 10 ns VDDH ramp with A = 0, EN = 1 threw Y up. The
  VDDL-side clamp removes both.
"""


VERDICT = """## What converts, what leaks (read this first)

- Every cell converts at typ, slow and fast by the criterion above (the *converts* column); so does sg13g2_LevelUp.
- **The buffer-based converters (TGBLC, TGBLC-G, SPBLC) draw a static current from VDDH whenever A = 1**, the
  same for every drive: 4.8 / 6.9 / 5.0 uA (typ; slow 2.5-3.7 uA, fast 8.3-11.5 uA), i.e. 16-23 uW per cell at
  3.3 V typ, against a few pA for CCLC and sg13g2_LevelUp. VX with A = 1 sits at 2.5-2.7 V
  (typ), never near VDDL: the TG / stacked PMOS gated by a 1.2 V signal does not turn off (Vsg = 2.1 V). This is
  not a sizing defect: over every variant tried, static current x tPHL = 4-7 fC (X1), so less current means a
  proportionally slower falling output. With A = 0 the plain cells are static CMOS (pA).
- **Their isolation versions draw the front's current with A = 0 (EN = 1) instead of A = 1**, and nothing with
  A = 1 or while clamped: the clamp is computed on the VDDL side, the lv NOR2 output DN = !A & EN drives the front
  in place of A, so the front's ratioed state (its input high) is EN = 1, A = 0, with the same magnitude as the
  plain cell's A = 1 current (the I(VDDH) A=0 column above). No hv device sees EN; the clamp is forced (Y = VDDH
  with VDDL off, from any state) at no static cost.
- They buy little back at VDDH = 3.3 V: their tPHL (1.0-1.25 ns typ) is 1.5-2x that of CCLC and sg13g2_LevelUp,
  tPLH is similar, energy per edge is similar. Their advantages: a lower VDDL min than CCLC and sg13g2_LevelUp (the
  VDDL min column), no lv devices in the plain cells, and an iso clamp (Y = 1) that holds without sequencing.
- TGBLC-G is the worst of the three (highest current at equal delay, 2 extra tie devices).
- The library recommends **cclc_x*/cclc_iso_x*** (no static path, faster than sg13g2_LevelUp at each load; Cin(A)
  in the Cin column against the kit LevelUp's); cclc_iso's clamp holds with VDDL off only if EN went low first,
  and a VDDH power-up with VDDL off comes up clamped (see the clamp section). The TG family is worth shipping only
  where a VDDL near 0.9 V must be converted and a few uA per converter are acceptable, and must be characterised
  in Liberty with the state-dependent leakage (plain: uA with A = 1; iso: uA with A = 0 while enabled, pA with
  A = 1 or EN = 0) so power analysis sees it.
- The half-powered behaviour (one supply off or ramping: static current, Y, clamp, power-up state) is measured on
  the extracted cells at every corner in reports/power_sequencing.md (`make sequencing`).
- Not converting in the exploration (not shipped): CCLC with MN 0.74 against MP 0.3/0.4 (typ), MN 1.0 (slow);
  the paper's CCLC with the output on the latch node; TG family with a single X4 output inverter (slow tPHL
  4.5 ns); TGBLC L(MPT)=10 (slow), TGBLC-G L=10 (slow) and 20 (typ), SPBLC L=5 (typ); diode-connected SPBLC
  stacks (VX too low with A = 0: 70 uA and Y stuck; with one diode 1.06 uA in the A=0 state as well).
"""


def write_report(path: Path, jobs: list[Job], corners, cin_x1, cin_inv1, secs, a) -> None:
    from tide_step.paths import shown
    by = {(j.label, j.corner, j.drive): j.res for j in jobs}
    L = ["# Level-up converters 1.2 V -> 3.3 V (CCLC, TGBLC, TGBLC-G, SPBLC, CMLC) against sg13g2_LevelUp", "",
         f"Written by `python -m tide_step.studies.converters --corners {','.join(corners)} -j {a.j}"
         f"{' --gds-dir ' + shown(a.gds_dir) if a.gds_dir != ROOT / 'build' / 'cells' else ''}` "
         f"({secs:.0f} s of simulation). "
         "Schematic-level ngspice with the kit's models (tide_step.charz.sim), except the rows *sg13g2_LevelUp extracted*: "
         "the kit's layout cut from sg13g2_io.gds and Magic-extracted by our own recipe (tide_step.charz.kitref; a "
         f"measurement reference, never shipped). Extraction convention: {sim.CONVENTION}. Our cells extracted "
         "against their schematics: reports/layout_quality.md. Corners: "
         + ", ".join(f"{c} = {v[0]}, {v[1]} C, VDDL {v[2]} V, VDDH {v[3]} V" for c, v in sim.CORNERS.items()) + ".",
         "", "**Conversion criterion.** " + CRITERION, "",
         f"Cin(inv_hv_x1) = {cin_x1 * 1e15:.2f} fF (typ, 3.3 V), so loads are X1 {4 * cin_x1 * 1e15:.1f} fF, "
         f"X2 {8 * cin_x1 * 1e15:.1f} fF, X4 {16 * cin_x1 * 1e15:.1f} fF; sg13g2_LevelUp is benched at each of them. "
         f"Cin of A = charge drawn from the A source over its rising edge / VDDL; sg13g2_inv_1 "
         f"for reference: {cin_inv1 * 1e15:.2f} fF.", "",
         "Definitions: tPLH/tPHL A 50 % -> Y 50 %; tr/tf 10-90 % of Y; E = energy per edge drawn from the supply "
         "over the following 20 ns state minus that state's static current (static shown apart; a rising Y's E(VDDH) "
         "includes the load's C*VDDH^2, 214 fJ at X1; a small negative E(VDDL) is charge pushed back into VDDL "
         "through gate-drain coupling); I = static "
         "supply current averaged over the last 2 ns of the state; VX = virtual supply of the front inverter; "
         "VDDL min = lowest VDDL (A swing = VDDL, VDDH 3.3 V, typ, no mismatch) that still meets the criterion, "
         f"bisection to 10 mV. Area from {shown(a.gds_dir)}/<cell>.gds (prBoundary 189/4; `tide-step synth`), n/a if "
         "not built; sg13g2_LevelUp: its cell bounding box in sg13g2_io.gds (it has no prBoundary), 4.75 x 20.04 um.",
         "", "sg13g2_LevelUp pins (sg13g2_io.spi): `vdd iovdd vss i o` = VDDL VDDH VSS A Y; a cross-coupled "
         "shifter with a 2.75/4.75 lv input inverter, MN 1.9/0.45, MP 0.3/0.45 and a 1.9/3.9 output inverter.", ""]
    L += ["Down-shifters 3.3 V -> 1.2 V (dnlc_x1/x2/x4) against sg13g2_LevelDown: reports/down_shifters.md "
          "(`make downstudy`).", ""]
    L += ["## Typical corner (tt, 25 C, 1.2 / 3.3 V)", ""]
    hdr = ("| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ "
           "| I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |")
    for topo in TOPOLOGIES:
        L += [f"### {topo.upper() if topo != 'tgblcg' else 'TGBLC-G'}", "", hdr, "|" + "---|" * 14]
        rows = [(f"{topo}_x{d}", d) for d in DRIVES] + [(f"{topo}_iso_x{d}", d) for d in DRIVES]
        rows += [(lu, d) for d in DRIVES for lu in ("sg13g2_LevelUp", LU_EXT)]
        for n, d in rows:
            r = by.get((n, "typ", d))
            if not r:
                continue
            conv = "/".join(("yes" if by[(n, c, d)].get("converts") else "**NO**") if (n, c, d) in by else "-"
                            for c in ("typ", "slow", "fast"))
            area = _area(n) if not n.startswith("sg13g2_LevelUp") else kit_levelup_area()
            label = n if not n.startswith("sg13g2_LevelUp") else f"{n} @X{d} load"
            cur = _cur
            cells = [label, "n/a" if area is None else f"{area:.2f}", conv, _ns(r.get("tplh")), _ns(r.get("tphl")),
                     f"{_ns(r.get('trise'))}/{_ns(r.get('tfall'))}", f"{_fj(r['eh_r'])}/{_fj(r['eh_f'])}",
                     f"{_fj(r['el_r'])}/{_fj(r['el_f'])}", cur(r["ih_hi"]), cur(r["ih_lo"]),
                     f"{cur(r['il_hi'])}/{cur(r['il_lo'])}", f"{r['vx_hi']:.2f}" if "vx_hi" in r else "-",
                     "none" if r.get("vmin") is None else supply.least_text(r["vmin"]), f"{r['cin'] * 1e15:.2f}"]
            L.append("| " + " | ".join(cells) + " |")
        L.append("")
    others = [c for c in corners if c != "typ"]
    if others:
        L += ["## Other corners", "", "| cell | " + " | ".join(f"{c} tPLH/tPHL ns | {c} I(VDDH) A=1 | {c} I(VDDH) A=0"
                                                          for c in others)
              + " |", "|---|" + "---|---|---|" * len(others)]
        for n in cell_names() + ["sg13g2_LevelUp", LU_EXT]:
            for d in (DRIVES if n.startswith("sg13g2_LevelUp") else (int(n[-1]),)):
                if (n, others[0], d) not in by:
                    continue
                cells = []
                for c in others:
                    r = by[(n, c, d)]
                    flag = "" if r.get("converts") else " **NO**"
                    cells += [f"{_ns(r.get('tplh'))}/{_ns(r.get('tphl'))}{flag}", _cur(r["ih_hi"]), _cur(r["ih_lo"])]
                lab = n if not n.startswith("sg13g2_LevelUp") else f"{n} @X{d}"
                L.append(f"| {lab} | " + " | ".join(cells) + " |")
        L.append("")
    iso = [(j.cell, j.res) for j in jobs if j.iso and j.corner == "typ" and "en0_ymin" in j.res]
    if iso:
        L += ["## Isolation cells: function, enable arcs, clamp", "",
              "Function: **Y = A | !EN** (non-inverting in A). **EN = 1: Y follows A; EN = 0: Y is clamped to 1 "
              "(VDDH)** whatever A is (an isolation-high cell, clamp value 1). EN is active-high enable; A and EN are "
              "VDDL-domain inputs (0 / 1.2 V). The function is deliberately asymmetric in A and EN: a layout with the "
              "A and EN pins swapped computes Y = EN | !A and fails the truth-table check (column *swapped A/EN* "
              "below), which the earlier Y = A & EN (symmetric) could not detect. `*.TIDE function=Y=A|!EN enable=EN "
              "clamp=1`: Liberty `is_isolation_cell : true`, `isolation_cell_enable_pin` on EN, "
              "`isolation_cell_data_pin` on A, function \"A | !EN\", clamp 1 while EN = 0, Y related_power_pin VDDH, "
              "A and EN related_power_pin VDDL (switchable), VDDH always on.", "",
              "Structure. CCLC: lv ENB = !EN, lv NOR2 DN = !(A | ENB) and an lv inverter D = !DN drive the unchanged "
              "latch (MN1 gate D, MN2 gate DN); with VDDL on, EN = 0 sets the latch to Y = 1. As in the plain CCLC "
              "the latch carries the B keeper MKB (hv NMOS, drain B, gate C, source DN) and MPD (a gate-only hv PMOS, "
              "gate C, drain = source = VDDH): with VDDL off DN is 0 V and MKB holds the latch's low node B there "
              "while C = 1, and a VDDH power-up with VDDL off comes up at B = 0, Y = 1, the clamp value "
              "(`*.TIDE clamp_powerup=1`). TG family: the clamp is computed on the VDDL side: lv ENB = !EN and an lv "
              "NOR2 DN = !(A | ENB) = !A & EN drive the unchanged TG/SP front in place of A, so the front's output is "
              "F = A | !EN, and an even inverter chain takes F to Y. No hv device sees EN. Enabled, the front's "
              "ratioed state (its input DN high) is A = 0: the TG-family iso cells draw the front's designed "
              "current with A = 0 (the I(VDDH) A=0 column above) and are static CMOS with A = 1 and while clamped.",
              "",
              "Enable arcs (`en_bench`, A = 0 unless stated, VDDL on): *clamp* = EN falls -> Y rises (50 % -> 50 %), "
              "*release* = EN rises -> Y falls; *A=1 Ymin* = lowest Y while EN toggles with A = 1 (no glitch "
              "expected: Y = 1 either way). Cin(EN) = charge from the EN source over its rising edge / VDDL. "
              "Truth table: `tide_step.signoff.truth.check` of the `*.TIDE function` on the schematic (every input toggled "
              "under every state of the other); *swapped A/EN*: the same check with the cell instantiated with its A "
              "and EN pins exchanged (steps that fail; a non-zero count means a pin swap is caught).", "",
              "| cell | clamp/release typ ns | slow ns | fast ns | A=1 Ymin typ V | Cin(EN) fF | truth table | "
              "swapped A/EN |", "|---|---|---|---|---|---|---|---|"]
        for n, c in iso:
            arcs = []
            for corner in ("typ", "slow", "fast"):
                r = by.get((n, corner, int(n[-1])))
                arcs.append("-" if not r or "en_t_clamp" not in r else
                            f"{_ns(r['en_t_clamp'])}/{_ns(r['en_t_release'])}"
                            + ("" if r.get("en_en_ok") else " **NO**"))
            tt = (f"{c['truth_steps'] - c['truth_fail']}/{c['truth_steps']} pass" if "truth_steps" in c else "-")
            sw = (f"{c['swap_fail']}/{c['truth_steps']} fail" if "swap_fail" in c else "-")
            L.append(f"| {n} | {' | '.join(arcs)} | {c['en_a1_ymin']:.2f} | {c['en_cin_en'] * 1e15:.2f} | {tt} | {sw} |")
        L += ["", "Clamp (`clamp_bench`, typ): EN=1, A->0 (Y=0, the unclamped state), then EN->0 with VDDL on and A "
              "toggling 0/1/0, then VDDL ramps to 0 V with A left at 0, VDDL/2 or 1.2 V (a floating A anywhere in "
              "its old range); and the DC limit with VDDL = 0, EN = 0 solved from the *unclamped* state (Y = 0 "
              "internal nodes), which says whether the circuit forces the clamp or only remembers it.", "",
              "| cell | Y min EN=0, VDDL on V | I(VDDH) EN=0 A=1/A=0 (DC) | Y min VDDL off (A 0/mid/1.2) V | "
              "I(VDDH) VDDL off | DC from unclamped: Y (A 0/mid/1.2) V, I(VDDH) | forced? |", "|---|---|---|---|---|---|---|"]
        for n, c in iso:
            L.append(f"| {n} | {c['en0_ymin']:.3f} | {_cur(c['en0_dc_ih_a1'])} / {_cur(c['en0_dc_ih_a0'])} | "
                     f"{c['a0_off_ymin']:.3f}/{c['amid_off_ymin']:.3f}/{c['a1_off_ymin']:.3f} | "
                     f"{_cur(c['a0_off_ih'])} | {c['a0_dc_y']:.2f}/{c['amid_dc_y']:.2f}/{c['a1_dc_y']:.2f}, "
                     f"{_cur(c['a0_dc_ih'])} | {'yes' if c.get('clamp_forced_dc') else '**no** (latch memory)'} |")
        L += ["", "Reading: **TG family: the clamp is forced, from the VDDL side.** With EN = 0 the lv ENB is high, "
              "DN = 0 and the front's input is low, so Y = 1 by static CMOS. With VDDL off every lv node is at 0 V, "
              "so DN is a hard 0 into the front whatever A and EN do, and Y = VDDH with VDDL on or off, A at any "
              "level, in any power-down order and from any previous state (DC column); no hv device sees EN, so "
              "the clamp costs no static current. The earlier cells took the clamp from the hv side, as the pull-up "
              "MPK (gate EN) of an hv NAND2 after the front: MPK conducts also at EN = 1 (Vsg = VDDH - VDDL), so "
              "they drew 3.7 uA typ whenever enabled with A = 0 on top of the front's current with A = 1, and a "
              "10 ns VDDH ramp with A = 0, EN = 1 threw Y up (benches/README.md, \"TG isolation from the VDDL "
              "side\"). "
              "**CCLC: the clamp is latched, not forced.** With VDDL on, EN = 0 drives the latch to Y = 1 through "
              "the lv ENB/NOR2 path (fast, no static current). When VDDL then goes off the latch keeps Y = 1 "
              "(VDDL-off columns) for A floating anywhere, *if EN went to 0 while VDDL was still on* (isolate "
              "before power-down, as a UPF isolation strategy sequences it): the keeper MKB holds B at DN = 0 V, "
              "so the held clamp is static (without it B drifted up and the output NMOS drew current from VDDH). "
              "A VDDH power-up with VDDL off also comes up clamped (MPD). If VDDL is lost with EN = 1 and A = 0 "
              "the latch keeps Y = 0 (DC column): nothing on the hv side can see EN = 0 without a PMOS gated by "
              "EN, and such a PMOS conducts also at EN = 1. The forced CCLC variant measured in "
              "benches/README.md (`isocclc`: an hv inverter of EN with a weak pull-up MPK driving an NMOS on B, "
              "3 devices) holds Y = 1 from any state but draws 0.25-1.0 uA whenever EN = 1; not used, "
              "because zero static current is the reason to pick the CCLC.", ""]
    L += [VERDICT, EXPLORATION]
    L += ["## Reproduce", "", "- every figure: `python -m tide_step.studies.converters --corners typ,slow,fast -j 4` "
          "(`--cells cclc_x1,sg13g2_LevelUp` for a subset; `--json F` keeps every value, `--from-json F` rewrites "
          "the report without simulating);",
          "- areas: `tide-step synth cells/{cclc,tgblc,spblc}*.cir --rules rules/sg13g2.yaml --template "
          "tmpl/two_rail.yaml -o DIR --no-png`, then `--gds-dir DIR` (default build/cells);",
          "- the exploration tables: `.venv/bin/python benches/explore.py all -j 4` (see benches/README.md);",
          "- the cells: `python -m tide_step.circuits.upconv --write-cells` writes cells/*.cir from SIZES/OUT/FRONT;",
          "- tests: `.venv/bin/pytest -q tests/test_converters.py`.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))


if __name__ == "__main__":
    sys.exit(main())
