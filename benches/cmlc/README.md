# CMLC: current-mirror level converter with a transition-only auxiliary pull-down

Ported from the second seed paper (../shared/seeds/001_*.txt) to SG13G2: input domain VDDL (1.2 V, sg13_lv
input inverter), everything else sg13_hv on VDDH (3.3 V). Netlist generator: `tide_step/circuits/upconv.py`
(`_cmlc`, `SIZES["cmlc"]`); cells: `cells/cmlc{,_iso}_x{1,2,4}.cir` (`python -m tide_step.circuits.upconv --write-cells`).

## Circuit (what we built from the paper's principle)

D / DN = in-phase / complement input at VDDL level (plain cell: A and AN = lv inverter of A; iso cell: the
release-1 CCLC iso front, lv ENB = !EN, NOR2 DN = !(A | ENB), inverter D = !DN). Q = !Y, QC = latch partner of Q,
Y = hv inverter of Q.

| devices | role |
|---|---|
| MP1 (diode, node M), MN1 (gate DN), MN4 (gate QC), MP2 (mirror onto Q) | pull-up of Q: current flows only while DN = 1 **and** QC = 1, i.e. while Q has not yet followed; no contention (MN2 off) |
| MN2 (gate D) | pull-down of Q |
| MP4 (gate QC) | keeper of Q = 1 |
| MP5 (gate Q), MN5 (gate DN) | QC = !Q once the edge is done (the paper's MP3/MN3 "OUT compared with the input"; MN4's gate is QC) |
| MP6 (diode, M2), MN7 (gate D), MN6 (gate Q), MP7 (mirror onto QC) | **auxiliary circuit**: only while D = 1 and Q is still 1 it pulls QC up, turning MP4 off, so MN2 (gate at VDDL only) pulls Q down without a fight; stops itself when Q falls |
| MPR1 (M, gate QC), MPR2 (M2, gate Q) | our addition: tie each mirror gate to VDDH once its branch is done |

Choices where the paper is ambiguous or does not work as written in this kit, with the bench behind each:
- **Stack order** (input-gated device on top of each stack, next to the diode): with the state-gated device
  on top, the stack middle node (at 0 V) shares charge with the mirror gate when that device turns on; the
  mirror gate drops to 2.83 V (Vsg 0.47 V) and the mirror leaks ~20 nA 20 ns after the edge (first prototype,
  schematic typ). Input on top: 2.2 nA.
- **Idle resets MPR1/MPR2**: without them the diode nodes settle in subthreshold (log-slow) and the mirrors leak
  18-19 nA into the held node 20 ns after each edge (schematic typ, `I(VDDH)` in both states); with them 2.2 nA.
- **Stack middle-node resets MPX1/MPX2** (X, X2 to VDDH, gated by QC / Q; `xreset=1`): take the schematic
  bench-window current to 0.8/1.2 pA, but the cell then does not route on the template
  (`tide-step synth`: "nets A, AN, M, M2, Q, QC, X, X2, Y cannot be routed ... (hv: 11, lv: 7) (tried 60
  placements)", 8 min). Not used: the cells have 18 devices (X1), 22 (X2/X4), 26/30 iso.
- **Y from an inverter on Q** (as CCLC). X1: one 1.2/1.5 inverter. X2/X4 ("Output chains X2/X4"
  below): 1.2/1.5 on Q, then cmlc_x2 INV2-INV2, cmlc_x4 / cmlc_iso_x4 / cmlc_iso_x2
  INV2-INV4 (`OUT["cmlc"]`, `CMLC_ISO_OUT`). Earlier: X2 INV1-INV1-INV2, X4 one INV4 on Q (the X4 3-stage chain
  INV1-INV2-INV4 did not route within 25 min then; with INV4 on Q the template folded every Q-gated device into
  4 fingers, so MP5/MPR2 were 4 x 0.3 and MN6 4 x 0.3, and X2 was marked `probe=X2` so its fingers are contacted:
  without it, the placer treats X2 as a two-terminal shared diffusion and three MN6 fingers float: LVS failed;
  `probe=X2` is still written whenever the first stage's N is wider than 1.2 um).

## Benches

- `sweep.py` (schematic, the release-1 bench `tide_step.charz.benches.bench` and its criterion, X1 load
  19.6 fF, typ and slow, lowest VDDL without mismatch): `.venv/bin/python benches/cmlc/sweep.py all -j 8`.
  Raw results: `results.json`. **These sweeps ran with MPX1/MPX2 in the netlist** (before the routing
  result above); they set the relative choices, the final numbers are below.
- `extracted.py` (synth + Magic extraction + the same bench, device models pre_layout=0):
  `.venv/bin/python benches/cmlc/extracted.py '{"lp4": 1.5}' ...`.
- `tide-step mc cmlc_x1 --samples 200 --corner typ,slow [--vddl-search]` (extracted, mismatch, the study's bench;
  it simulates the extraction with the models' default pre_layout=1, like the release-1 study).
- No-aux reference: `cdl("cmlc", 1, p={"aux": 0})` drops MP6, MN6, MN7, MP7, MPR2 (sweep `noaux`,
  `tests/test_cmlc.py`).

### Schematic sweeps (typ / slow, X1 load; with MPX)

| sweep | result | chosen |
|---|---|---|
| noaux | lowest VDDL typ/slow **1.11 / 1.11 V without the auxiliary circuit** (slow does not convert at 1.08 V; tPLH typ 1438 ps) against **0.76 / 0.82 V with it** | auxiliary circuit |
| pulldown MN2 0.5/0.74/1.0/1.2 | typ tPLH 997/772/635/565 ps, VDDL min 0.82/0.79/0.76/0.75 | 1.2 (one hv N finger) |
| keeper MP4 0.3/0.4, 0.3/0.8, 0.3/1.5, 0.6/0.4, 1.0/0.4 | typ tPLH 635/604/601/714/786 ps | 0.3/0.8 |
| aux MP7 0.3/0.6/1.2 (MN6/7 1.0) | typ tPLH 686/635/617 ps, VDDL min 0.79/0.76/0.75 | MP7 1.2, MN6/MN7 1.0 |
| input MN1/MN4 0.5/0.74/1.0/1.2 | typ tPHL 905/704/597/548 ps | 1.2 |
| mirror MP2 (MP1 0.3) 0.3/0.6/0.9/1.2/2.0 | typ tPHL 831/597/521/487/460 ps | 1.2 (MP1/MP2 0.6/1.2: 596 ps, ratio matters) |
| qc MN5 0.3/0.5/1.0 | tPHL 593/597/664, A=0 bench current 5.5/3.1/1.3 pA | 0.5 |
| output N/P 0.74/1.5 ... 1.48/3.0 | INV1 fastest in schematic (526/597 ps) | INV1 (but see extracted) |

Chosen (X1) then: lv inverter 0.74/1.12; MN1 = MN4 = 1.2/0.45; MP1 0.3/0.4, MP2 1.2/0.4; MN2 1.2/0.45; MP4 0.3/0.8;
MP5 0.3/0.4; MN5 0.5/0.45; MN6 = MN7 1.0/0.45; MP6 0.3/0.4, MP7 1.2/0.4; MPR1/MPR2 0.3/0.4; output INV1.
**Superseded by the low-VDDL resize below: MN2 2.4, MP2 1.8, X1 output 1.2/1.5, iso MPA 2.24.**

### Extracted (cmlc_x1 layout as signed off, typ, pre_layout=0, X1 load 19.6 fF)

| variant | tPLH/tPHL ps | I(VDDH) A=1/A=0 nA (bench, 20 ns after the edge) | note |
|---|---|---|---|
| chosen | **764/668** | -2.11 / 1.80 | 200 ns after the edge: -0.15 / 0.15 nA; DC operating point: pA |
| chosen, pre_layout=1 | 863/773 | -1.83 / 2.49 | |
| MP4 0.3/1.5 | 656/633 | 1.17 / 2.32 | not yet adopted (found at the end) |
| output 1.0/2.0 | 657/595 | 0.95 / 1.73 | not yet adopted |
| MP2 0.9 | 755/638 | 1.2 / **75.9** | the layout puts M2 next to A: A's fall kicks the floating M2 down, MP7 leaks into QC |
| MP4 0.3/0.4 | 848/667 | | |
| MN1 1.0, MP2 0.9 | synth fails (routing) | | |

E(VDDH) rise/fall 552/420 fJ, E(VDDL) -1/22 fJ, Cin(A) 16.4 fF (pre_layout=0); sg13g2_inv_1: see
reports/level_converters.md.

## Low-VDDL resize

All numbers extracted (our layout, Magic, device models pre_layout=0 as `tide_step.charz.sim.extracted_netlist`),
typ delays and currents on `tide_step.charz.benches.bench` (X1 load 19.6 fF, I = average over 2 ns, 20 ns after
the edge), Monte Carlo on `tide_step.charz.mc` (200 mismatch samples, seed 1, >= 99 % converting, bisection 10 mV).
sg13g2_LevelUp extracted on the same bench: 559/646 ps (X1 load), 612/702 (X2), 696/793 (X4).

**What decides the lowest VDDL.** At every failing VDDL below the limit, every failing sample fails the same way:
Y does not reach 90 % of VDDH 5 ns after A rises (the fixed-VDDL census of `vddl.py --vddl`: old sizing slow
0.80 V 0/60 convert, all "Y high"; new sizing typ 0.70 / slow 0.74 V 0/60, all "Y high"). That edge is Q falling:
MN2 (hv NMOS, gate at VDDL, Vth 0.6 V) discharges Q against the keeper MP4 until Q is low enough for MP5 to lift
QC (and the auxiliary mirror MN7 -> MP6/MP7 lifts QC, also gated at VDDL). The A-falling edge (mirror MN1 ->
MP1/MP2, no contention with MN2 off) never failed. So the deciding pair is MN2 (strength and its Vth
mismatch, sigma 7 mV/sqrt(W L)) against MP4 plus the Q load; strengthening the auxiliary mirror or weakening
the keeper does not move it, widening MN2 does:

Screening (`benches/cmlc/vddl.py VARIANT --vddl slow=0.82 --corners slow --samples 60`; X1; delays typ):

| variant (over the old sizing) | area um^2 | tPLH/tPHL ps | slow 0.82 V converts |
|---|---|---|---|
| old sizing | 141.52 | 663/673 | (0.80 V: 0/60) |
| MP4 L 0.8 -> 1.5 | 152.41 | 617/671 | 31/60 |
| MP4 L 0.8 -> 3.0 | 168.74 | 626/677 | 20/60 |
| aux mirror MP7 1.2 -> 2.4 | 152.41 | 773/640 | 0/60 |
| aux stack MN6/MN7 1.0 -> 2.0 | 185.07 | 738/709 | 0/60 |
| **MN2 1.2 -> 2.4** | 174.18 | 418/700 | **60/60** |
| MN2 2.4, MP4 L 2.0 | 190.51 | 393/693 | 60/60 |
| MN2 3.6 (3 fingers) | - | - | synth: MN7 folds to 0.25 um fingers (< 0.30) |

MN2 2.4 leaves tPHL (A falls, mirror pulls Q up, MNO pulls Y down) above LevelUp's 646 ps. Delay-only
(`--corners ""`), all with MN2 2.4:

| variant | area um^2 | tPLH/tPHL ps |
|---|---|---|
| output 0.74/1.5 -> 1.0/2.0 | 168.74 | 430/740 |
| output -> 1.2/1.5 | 130.64 | 448/642 |
| output -> 1.2/1.2 | 130.64 | 471/634 |
| MP2 1.2 -> 1.8 | 168.74 | 422/605 |
| MP2 1.2 -> 2.4 | - | synth fails (router search limit) |
| MN5 0.5 -> 0.3 | 174.18 | 417/702 |
| **MP2 1.8, output 1.2/1.5** | **130.64** | **454/583** |
| MP2 1.5, output 1.2/1.5 | 130.64 | 451/606 |
| MN2 3.6, MN6/MN7 1.2, MP2 1.8, output 1.2/1.5 | 185.07 | 355/636 |

(The area moves with the placement the template finds, not monotonically with the widths.) Screening the
chosen one with 100 samples: typ 0.76 V 100/100, slow 0.80 V 100/100 (MN2 3.6 variant the same, at +42 % area:
not taken).

**Chosen:** MN2 2.4 (2 x 1.2), MP2 1.8 (mirror ratio 6 to MP1 0.3), X1 output inverter and X2 first chain stage 1.2/1.5 (MNO 0.74 ->
1.2); iso cells also MPA 1.12 -> 2.24 (`wpi_iso`: D drives the 2.4 um MN2 and MN7; iso_x1 was 649/583 ps with
MPA 1.12, 556/631 with 2.24; on the plain cell the same change on MPI gives 453/560 but +5.4 um^2 and 3.6 nA in
the A=1 window, so the plain cells keep 1.12). All else unchanged. `SIZES["cmlc"]`, `OUT["cmlc"]` in
tide_step/circuits/upconv.py; cells rewritten by `python -m tide_step.circuits.upconv --write-cells` (cmlc_lv_x1, the
tide_step.studies.size output, is not touched).

Rejected for X2 (3-stage chain kept, first stage see below): one stage on Q, INV2 (1.48/3.0) 536/734 ps, 2.4/3.0 584/679,
1.8/3.0 554/717 ps, but each draws 76-88 nA from VDDH 20 ns after A falls (A=0): the layout puts the floating
aux-mirror gate M2 next to A, A's fall kicks it down and MP7 leaks into QC (same mechanism as the MP2 0.9 row
above); first stage 1.2/1.5: 640/819 ps.

Results with the chosen sizing (reproduce: `python -m tide_step.studies.study --cells cmlc_x1 --corners typ,slow
--samples 200 --search-samples 200 -j 3 --extracted-only` and `--cells cmlc_x2`; iso cells were not in the study then (they are since f03a730):
`python -m tide_step.cli mc cmlc_iso_x1 --samples 200 --corner typ,slow --vddl-search`):

| cell | area um^2 (was) | lowest VDDL typ / slow, 200 samples (was) | tPLH/tPHL ps typ (was) | LevelUp ext same load | I(VDDH) A=1/A=0 nA, 20 ns window | I(VDDL) A=1/A=0 nA | DRC / LVS |
|---|---|---|---|---|---|---|---|
| cmlc_x1 | **130.64** (141.52) | **0.76 / 0.80 V** (0.835 / 0.897) | **454/583** (663/673) | 559/646 | 0.001/1.93 | 0.045/-0.455 | 0 markers / match |
| cmlc_x2 | 195.96 (179.63) | 200/200 convert at 0.80 typ and at 0.85 V slow (fixed points; search not re-run; with the INV1 first stage the search gave 0.79 / 0.84 V) | 640/819 (558/859) | 612/702 | 2.84/-2.46 | -0.064/-0.389 | 0 markers / match |
| cmlc_iso_x1 | **136.08** (141.52) | **0.771 / 0.811 V** | **556/631** (769/714) | 559/646 | 3.57/1.95 | -0.68/-0.26 | 0 markers / match |
| cmlc_iso_x2 | 195.96 (179.63) | 200/200 convert at 0.80 typ and at 0.85 V slow (fixed points, search not finished; with the INV1 first stage the search gave 0.806 / 0.855 V; old sizing 0.806 / 0.861) | 759/868 (982/894) | 612/702 | 2.86/-2.46 | -0.39/-0.20 | 0 markers / match |
| cmlc_x4 | did not synthesise then (router search limit); synthesises since the net-weighted placer: see "X4" and "Output chains X2/X4" below | - | schematic 598/594 | 696/793 | - | - | - |
| cmlc_iso_x4 | as cmlc_x4 | - | schematic 690/629 | 696/793 | - | - | - |

**The X2 and X4 rows of this table are superseded** by "Output chains X2/X4 (adopted)" at the end (new chains,
iso_x2 core; all four cells measured there on the current generator).

(Was: the committed reports/layout_quality.md and level_converters.md rows, same bench and convention; the old
lowest VDDL of x2/iso_x1 was not measured.) Mismatch-study nominal rows: cmlc_x1 typ 200/200, tPLH 456 +- 7.5,
tPHL 589 +- 9.5 ps; slow 931 +- 20 / 1080 +- 23 ps. cmlc_x2 typ 655 +- 11.5 / 849 +- 11 ps.

Static current: true static (operating point, `benches.dc_point`, schematic typ) I(VDDH) 1.3-2.7 pA in both
states for all six cells. In the bench's window 20 ns after the edge I(VDDH) is 1.9-3.6 nA (the settling tail of
the floating nodes X, X2, M, M2 described below; unchanged by the resize in kind: old cmlc_x1 -1.28/1.76 nA,
in the MC window 8-10 ns after the edge old 4.3 nA, new 4.4 nA for A=0, A=1 old -0.8..-2.1, new 0.00 nA).
The 1 nA target holds for the operating point and for I(VDDL); in the 20 ns bench window it does not for
I(VDDH), as before the resize.

Unmet then (met since, "Output chains X2/X4" below): X2 (and iso_x2) delays: the 3-stage output chain after Q (INV1-INV1-INV2) costs ~200 ps over X1; the
one-stage chains that beat LevelUp leak 76-88 nA (above), tapered 3-stage chains 1.2/1.5-1.2/2.4-1.48/3.0 and
1.2/1.5-1.48/3.0-2.96/6.0 do not route (router search limit). iso_x1 meets tPLH by 3 ps only.
X2 output chain first stage INV1 -> 1.2/1.5 (as X1; `OUT["cmlc"][2]`): with INV1 first, cmlc_iso_x2 missed the
lowest-VDDL figures by 6 mV typ / 5 mV slow (search 0.806 / 0.855 V; typ 0.799 V: 3 of 128 failed before the step
stopped). With 1.2/1.5 first, both X2 cells convert 200/200 at exactly 0.80 V typ and 0.85 V slow
(`benches/cmlc/vddl.py '{"out": [[1.2, 1.5], [0.74, 1.5], [1.48, 3.0]]}' --drive 2 [--iso] --vddl
typ=0.80,slow=0.85`), area 195.96 um^2 (was 201.40 with the INV1 first stage); the full bisection for the X2 cells
was not re-run in the time box: still to do (`tide-step mc cmlc_iso_x2 --samples 200 --corner typ,slow
--vddl-search`, study for cmlc_x2).

### X4: the mirror stays at 1.2 um (after the merge with the net-weighted placer)

With one INV4 on Q (the X4 chain then), MN2 2.4 and MP2 1.8, no placement of cmlc_x4 or cmlc_iso_x4 routed (99
placements tried, 480k router nodes with the budget raised to 2M: every one exhausted, not cut off). Measured on
that generator: MN2 2.4 with MP2 1.2 synthesised both at 43 sites; MN2 1.2 with MP2 1.8 at 36 sites. MN2 decides
the lowest VDDL (above), MP2 only the mirror's tPHL, so the X4 cells keep MN2 2.4 and MP2 1.2 (`wp2_x4` in
tide_step/circuits/upconv.py SIZES). With the 3-stage chain adopted since ("Output chains X2/X4") they synthesise
at 36 sites; MP2 1.8 at X4 was not re-tried with that chain (the X4 cells meet their delay targets with 1.2).

## Measured against the specification's targets (cmlc_x1, before the low-VDDL resize)

| target | measured | met? |
|---|---|---|
| >= 99 % of 200 mismatch samples convert down to VDDL <= 0.80 V typ (extracted) | **0.835 V** (`tide-step mc cmlc_x1 --samples 200 --corner typ,slow --vddl-search`, seed 1); schematic without mismatch 0.74 V | **no** |
| ... <= 0.85 V slow (extracted) | **0.897 V**; schematic without mismatch 0.79 V | **no** |
| at nominal, 200/200 convert | typ 200/200 (tPLH 861 +- 20, tPHL 773 +- 14 ps), slow 200/200 (1.81 ns / 1.41 ns) | yes |
| static current <= 1 nA from VDDH and VDDL, both states, typ | DC: pA (tests/test_cmlc.py). Bench window (20 ns after the edge): I(VDDH) 1.8-2.1 nA in magnitude, I(VDDL) 0.05/0.43 nA; 200 ns: 0.15 nA. MC window (8-10 ns): I(VDDH) A=1 -3.7 +- 0.3 nA | DC yes; within the bench's 20 ns window **no** for VDDH |
| tPLH/tPHL <= sg13g2_LevelUp extracted 559/646 ps (pre_layout=0) | 764/668 ps | **no** (tPLH +37 %, tPHL +3 %) |
| the auxiliary circuit matters | no-aux schematic: VDDL min 1.11 V typ, fails at 0.85 V where the real one converts | yes |

What limits them:
- **Delay / low VDDL (extracted vs schematic).** Schematic typ 513/438 ps (with the chosen sizes, no MPX);
  extracted +250 ps: the template routes every net of the 16 hv devices on full-width Metal2 tracks of a
  13.4 um wide cell; Q couples to A (1.75 fF) and to M2 (1.67 fF), QC to A (1.37 fF) (Magic extraction). The
  critical edge (tPLH) is MN2, gated at VDDL only, discharging Q against that capacitance and the keeper until
  the auxiliary mirror has lifted QC. The extracted delay moves by 100 ps between placements of the same
  netlist; MP4 0.3/1.5 (656/633 ps) is the next step. The hv input devices (Vth 0.6 V at tt) gated at VDDL set
  the low-VDDL limit: lv devices cannot take the 3.3 V on their drains, and a cascode would add two nets to a
  cell that already barely routes.
- **Bench-window static current.** Topology: the mirror-gate nodes M, M2 and the stack middle nodes X, X2 float
  when their branch is idle. Their resets must be off during the branch's active phase, and the active and
  idle phases differ only in the VDDL-level input, which no hv PMOS can use (Vsg = VDDH - VDDL = 2.1 V: always
  on). The coupling kick of the input edge onto the floating nodes then settles in subthreshold (1/t tail).
  MPX1/MPX2 fix X/X2 but do not route; nothing fixes the kick on M/M2.

## Sign-off (build/cells, kit DRC with extra rules, kit LVS, extracted truth table)

At the low-VDDL resize, all six (cmlc_x1/x2/x4, cmlc_iso_x1/x2/x4): kit DRC (extra rules on, one gallery run)
0 markers, kit LVS match, extracted truth table pass. Current widths: X1 24 sites (130.64 um^2), iso_x1 25
(136.08); X2/X4 and iso: "Output chains X2/X4" below (signed off with `python -m tide_step.signoff`, abutment
rows included).

## Output chains X2/X4 (adopted)

The X4 cells used to drive Y from the latch node Q through one INV4 (2.96/6.0): Q, pulled up only by the mirror,
carried the whole INV4 gate. The X2 cells had 1.2/1.5-INV1-INV2 and missed LevelUp at the X2 load (642/781,
iso 762/830 ps). Now (`OUT["cmlc"]`, `CMLC_ISO_OUT`, `SIZES["cmlc"]` keys `*_iso_x2` in
tide_step/circuits/upconv.py; X1 cells unchanged):

| cell | output chain after Q | core (differs from X1) |
|---|---|---|
| cmlc_x2 | 1.2/1.5 - INV2 - INV2 | - |
| cmlc_iso_x2 | 1.2/1.5 - INV2 - INV4 (`CMLC_ISO_OUT[2]`) | MN2 3.6 (3 fingers), MN6/MN7 1.2 (MN7 folds with MN2 into 0.4 um fingers), MP2 2.4 |
| cmlc_x4, cmlc_iso_x4 | 1.2/1.5 - INV2 - INV4 | MP2 1.2 (`wp2_x4`, as before) |

Screening (`benches/cmlc/vddl.py VARIANT --drive 2 [--iso] --corners ""`: synth, Magic extraction, pre_layout=0,
typ, X2 load 8 x Cin(inv_hv_x1); I(VDDH) in the bench window 20 ns after the edge):

| cell | variant | area um^2 | tPLH/tPHL ps | I(VDDH) A=1/A=0 nA |
|---|---|---|---|---|
| cmlc_x2 | 1.2/1.5-INV1-INV2 (was) | 195.96 | 642/781 | 2.87/1.03 |
| cmlc_x2 | 1.2/1.5-INV2-INV4 | 201.40 | 581/612 | 2.83/1.75 |
| cmlc_x2 | **1.2/1.5-INV2-INV2** | **174.18** | **577/631** | 0.00/1.76 |
| cmlc_x2 | 1.2/1.5-1.0/2.0-INV2, 1.2/1.5-INV2-2.22/4.5, 1.2/1.5-INV1-INV4 | - | synth fails (router search limit) | - |
| cmlc_x2 | one stage INV2 (1.48/3.0) | 195.96 | 536/**728** | 0.03/1.81 |
| cmlc_x2 | one stage 2.4/3.0 | 190.51 | 582/690 | -0.02/1.85 |
| cmlc_iso_x2 | 1.2/1.5-INV2-INV4 | 195.96 | **660**/680 | 1.90/1.26 |
| cmlc_iso_x2 | same, wni 1.12 / wpi_iso 3.36 / wpn 3.36 | 201.40 | 671/681, 669/666, 685/637 | |
| cmlc_iso_x2 | same, first stage INV1 | 201.40 | 631/677 | 3.22/1.73 |
| cmlc_iso_x2 | same, MN2 3.6, MN6/MN7 1.2 | 212.28 | 586/698 | 3.75/1.77 |
| cmlc_iso_x2 | same, first stage INV1, MN2 3.6, MN6/MN7 1.2 | 212.28 | 557/750 | 2.99/1.27 |
| cmlc_iso_x2 | **1.2/1.5-INV2-INV4, MN2 3.6, MN6/MN7 1.2, MP2 2.4** | **212.28** | **551/640** | 0.84/1.79 |
| cmlc_iso_x2 | 1.2/1.5-INV2-INV2, MN2 3.6, MN6/MN7 1.2, MP2 2.4 | 206.84 | 649/811 | 0.00/5.27 |

The one-stage chains no longer show the 76-88 nA tail of the older layout (above): on the current placer their
bench-window I(VDDH) is 1.8 nA like the 3-stage chains; they are not taken because INV2 misses tPHL and 2.4/3.0
is larger than the INV2-INV2 chain. The iso front costs cmlc_iso_x2 ~80 ps of tPLH over cmlc_x2 with the same
chain (A -> NOR2 -> inverter -> D, against A directly on MN2); the front sizes do not move it (placement noise
+- 15 ps), MN2 3.6 does (as at X1, "Low-VDDL resize"), and MP2 2.4 pays back the tPHL that the larger Q
costs.

**Measured on the adopted cells** (all extracted, Magic, pre_layout=0, typ; delays by
`python -m tide_step.studies.quality --cells cmlc_x2,cmlc_iso_x2,cmlc_x4,cmlc_iso_x4` on the build of
`python -m tide_step.signoff ... --cells cells/cmlc_x2.cir cells/cmlc_iso_x2.cir cells/cmlc_x4.cir
cells/cmlc_iso_x4.cir cells/inv_lv_x1.cir`; lowest VDDL by `python -m tide_step.studies.study --cells CELLS
--corners typ,slow --samples 200 --search-samples 200 --extracted-only`, >= 99 % of 200 mismatch samples, seed 1,
10 mV; sg13g2_LevelUp extracted on the same bench at the same load):

| cell | sites / area um^2 (was) | tPLH/tPHL ps (was) | LevelUp same load | ext/sch worse edge (was) | lowest VDDL typ / slow (was) | sign-off |
|---|---|---|---|---|---|---|
| cmlc_x2 | 32 / 174.18 (36 / 195.96) | **577/631** (642/781) | 612/702 | 1.17 (1.43) | **0.75 / 0.79 V** | DRC 0, LVS match, truth pass |
| cmlc_iso_x2 | 39 / 212.28 (36 / 195.96) | **551/640** (762/830) | 612/702 | 1.10 (1.40) | **0.73 / 0.76 V** | DRC 0, LVS match, truth pass |
| cmlc_x4 | 36 / 195.96 (43 / 234.06) | **581/706** (685/975) | 697/793 | 1.20 (1.46) | **0.74 / 0.79 V** (0.81 typ) | DRC 0, LVS match, truth pass |
| cmlc_iso_x4 | 36 / 195.96 (43 / 234.06) | **675/750** (810/1000) | 697/793 | 1.18 (1.40) | **0.75 / 0.79 V** (0.81 / 0.87) | DRC 0, LVS match, truth pass |

Template check ok and abutment rows 0 DRC markers for all four (with inv_lv_x1 in the rows). Study nominal rows
(200 samples, typ): cmlc_x2 575 +- 8 / 632 +- 8 ps, cmlc_iso_x2 552 +- 5 / 642 +- 8, cmlc_x4 576 +- 7 /
707 +- 9, cmlc_iso_x4 672 +- 7 / 751 +- 9; slow: 1.09/1.10, 1.01/1.12, 1.08/1.25, 1.24/1.32 ns.

Static current. Operating point (`benches.dc_point` deck with I(VDDL) added, typ, both states, iso EN = 1):
I(VDDH) 1.7-2.5 pA extracted (2.2-3.3 pA schematic) for all four; I(VDDL) 31-45 pA (plain) and 189-224 pA (iso:
the lv NOR2/inverters) extracted: far below 1 nA (tests/test_cmlc.py `test_static_current_dc_both_states`
covers X1, X2, X4, iso X2/X4).

The Monte Carlo study now measures static current the same way, per sample: after each sample's transient a
two-point DC sweep of A (0, then VDDL) on that sample's own mismatch draw (tide_step/charz/mc.py); the CMLC
rows of reports/open_figures.md read these. reports/mc_study.md (`make study`, 200 samples, typ, extracted, mean):
I(VDDH) 1.1-2.6 pA and I(VDDL) 32-46 pA (plain) / 193-230 pA (iso) for all six cells in both states, with every
sample's two DC points at opposite rails ('DC state' 200/200): all 24 rows met. The transient's average 0.1-2 ns
before the next edge, which these rows used to read, is kept there as 'settling current': I(VDDH) A=0 is still
3.8-4.4 nA for every CMLC cell 8 ns after A falls, and I(VDDH) A=1 8.1 nA for cmlc_iso_x1 (the subthreshold tail of the floating nodes described in the
bench-window section above); it is a settling figure, not a static one. (A helper's earlier run of this section on
an older layout measured 9.8 nA for cmlc_x4 A=1 in that window; on the signed-off cell of the main job it is
-0.15 nA.)

## Half-powered states: the keeper MNK of Q = 0

Without a keeper, Q = 0 is held only by MN2 (gate D), which is off whenever VDDL is off: cmlc_iso_x1 left its
clamp (Y = 1) 9-14 ms (typ) / 46-118 us (slow) after VDDL dropped, and with VDDH coming up while VDDL stayed off Q
settled mid-rail (1.8-2.2 V; Y 0.01-0.2 V; 4-136 uA from VDDH). MNK (hv NMOS 0.30/0.45, drain Q, gate QC, source
DN in the iso cells, AN in the plain ones; `_keeper` in tide_step/circuits/upconv.py) makes Q/QC a full latch that
needs no lv input: with VDDL off QC has only pull-ups, so QC = 1 and MNK holds Q = 0, and a VDDH power-up with
VDDL off resolves to Q = 0 (Y = 1, the clamp value). Its source on the lv complement input instead of VSS keeps
it out of the conversion: when A falls, DN rises to VDDL first and MNK pulls Q up towards it instead of fighting
the mirror (a VSS-sourced 0.30/0.45 keeper stalls Q at 0.88 V at typ with VDDL 0.75 V; even 0.30/2.0 fails
there). Schematic, kit models, typ/slow/fast: Y = VDDH after both VDDH ramps with VDDL off, every half-powered
DC state at pA level, delays within -3/+2 %, lowest VDDL unchanged or lower.

**Not in the cells.** No keeper tried so far routes in all seven CMLC cells and also keeps their delays and the
power-up clamp. Schematic, kit models (cmlc_x1 / cmlc_iso_x1; sites x1 / x2 / x4 / iso_x1 / iso_x2 / iso_x4, F = no
placement routes; committed 24 / 32 / 36 / 25 / 39 / 36; lowest VDDL without mismatch, typ, committed 0.706 V):

| keeper MNK (drain Q) | sites | lowest VDDL typ | cmlc_iso_x1 with VDDL off (typ / slow / fast) |
|---|---|---|---|
| gate QC, source DN/AN, 0.30/0.45 | F / F / 38 / F / 42 / F | 0.663 V | clamp latched / latched+pwrup / latched; 1.4 / 16 / 13 nA in the Y = 0 state (QC drifts up, MNK fights MP4) |
| gate QC, source DN/AN, 1.20/0.45 (shares MN2's Q diffusion) | 26 / 34 / 38 / 26 / 42 / F | 0.700 V | iso tPHL +30-40 % (iso_x2 584 -> 820 ps): DN rises one lv inverter before D falls and MNK loads it |
| gate Y, source DN/AN, 0.30/0.45 | 26 / 35 / F / 28 / F / F | - | pA; clamp latched at every corner, power-up to Y = 0 at typ and slow |
| gate QC, source VSS, 0.30/L | L 0.45: 27 / 35 / 38 / 28 / F / 38; L >= 2: cmlc_x1 F | L 0.45 / 2 / 4 / 10: 0.99 / 0.79 / 0.73 / 0.68 V | fights the mirror on the A-falling edge unless L >= 3-4 um |

Without a keeper (the cells as they are): 1.4 pA / 86 pA / 18 uA from VDDH in the worst half-powered state
(fast: Q held by leakage only), clamp lost at every corner, power-up with VDDL off to Y = 0. What a fix needs: an
iso front that turns MN2 off no later than DN rises (MN2 gated from A and ENB directly), a power-up bias that works
with DN floating (VDDL never on), and a keeper that shares MN2's diffusion. reports/power_sequencing.md
(`make sequencing`) measures the cells extracted; the CMLC rows of reports/open_figures.md stay until then.
