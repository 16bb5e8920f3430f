# benches/dnlc: the measurements behind the down-shifters dnlc_x1 / x2 / x4 (3.3 V A -> 1.2 V Y)

The down-shifters of the specification. A is in the VDDH domain (0 / 3.3 V): every gate it touches is a thick-oxide sg13_hv device. Y is in
the VDDL domain (0 / 1.2 V). Reference: the kit's sg13g2_LevelDown (libs.ref/sg13g2_io), benched as a
measurement reference only, as schematic (sg13g2_io.spi) and as extracted from the kit GDS.

## How to reproduce

    tide-step synth cells/dnlc_x1.cir cells/dnlc_x2.cir cells/dnlc_x4.cir --rules rules/sg13g2.yaml \
        --template tmpl/two_rail.yaml -o build/cells
    .venv/bin/python benches/dnlc/run.py -j 8          # candidates + cells vs LevelDown, typ and slow -> results.json
    .venv/bin/python benches/dnlc/sweep.py --drive 1   # size sweep on extracted layouts (also --drive 2, 4)
    .venv/bin/python -m tide_step.charz.mc_down dnlc_x1 --corner typ,slow [--vddl-search]   # Monte Carlo

Files: `options.sp` (the input-stage candidates, schematic subckts with their sizes as parameters), `tran.sp`,
`ramp.sp`, `off.sp` (the three bench decks; `$name` placeholders filled by `tide_step/charz/dnlc.py`), `run.py` (driver,
writes `results.json`: every measured value), `sweep.py` (extracted size sweep). Code: `tide_step/charz/dnlc.py`
(benches, the kit cell's netlists), `tide_step/charz/mc_down.py` (Monte Carlo).

## Benches (definitions)

- **Corners**: typ = tt, 25 C, VDDL 1.2 V, VDDH 3.3 V; slow = ss, 125 C, 1.08 / 3.0 V (tide_step.charz.sim.CORNERS).
- **Load**: 4 x Cin(inv_lv_x1) per unit drive (Cin measured at typ, 1.2 V: 3.75 fF -> X1 15.0 fF, X2 30.0, X4 60.0;
  slow 14.2 / 28.5 / 56.9 fF). The kit cell gets exactly the same load as the dnlc it is compared with.
- **tran.sp**: A 0 <-> VDDH, 50 ps edges, 10 ns per state; one preconditioning cycle, the second measured.
  tPLH / tPHL: A at VDDH/2 -> Y at VDDL/2. tr/tf: Y 10-90 %. E/cycle: energy drawn from VDDL + VDDH over the
  measured cycle (A's driver not counted). Static currents: average over the last 2 ns of each state. Cin: charge
  drawn from A's source on the rising edge / VDDH.
- **ramp.sp**: A 0 -> VDDH -> 0, 1 us each way. VIL / VIH = A where Y passes 10 % / 90 % of VDDL on the way up;
  hysteresis = difference of the 50 % points up and down.
- **off.sp**: one supply held at 0 V by a 0 V source (so every current into the net is measured), A toggling
  0 <-> 3.3 V (4 cycles), then held at 3.3 V for 1 us and at 0 V for 1 us. "settled" = average over the last
  50 ns of each hold (a DC path from A or VDDH into VDDL shows there); "mean toggling" = net charge into VDDL over
  the 4 cycles / 80 ns (capacitive coupling of A's and AN's edges; its peaks integrate to about zero). Positive =
  current flowing from the cell into the VDDL net.
- **Netlists**: schematics with the kit models' default (pre_layout=1); extracted = Magic `extract style
  ngspice()`, all coupling caps (`ext2spice cthresh 0`), MOS with **pre_layout=0** (tide_step.views.liberty.prepare_netlist),
  for ours and for the kit cell alike.
- **The kit cell**: sg13g2_LevelDown = sg13g2_SecondaryProtection (rppd 2 x 1 um, 587 ohm, a dantenna to iovss
  and a dpantenna to iovdd on the pad node) + an hv inverter on **vdd (1.2 V)** (N 2.65 / P 4.65 um, L 0.45) + an
  lv inverter (N 2.75 / P 4.75). Pins pad = A, core = Y, vdd = VDDL, iovdd = VDDH, vss = iovss = VSS. Cut out of
  sg13g2_io.gds with klayout.db **with its sub-cell kept** (`tide_step.charz.dnlc.kit_gds`): flattening it puts the
  sub-cell's pin label "core" on the pad-side node and Magic then merges it with the output net. Its bounding box
  is 7.97 x 27.78 um = 221.4 um^2 (no prBoundary). **dantenna**: ngspice-45 stops every transient of the kit cell
  about 0.7 ns after A falls ("Timestep too small ... trouble with node ...xdn.d1#internal"), with trap or gear,
  trtol 20/50, reltol up to 1e-2, gmin, abstol/vntol, chgtol, KLU, edges 30-100 ps, and with the rppd replaced by a
  plain resistor; without that one diode it runs, and the diode alone behind 587 ohm runs (kit issue
  IHP-Open-PDK#921 reports the same class of failure). On these benches it is always reverse biased (pad 0..VDDH),
  so `tide_step.charz.dnlc.tame_dantenna` replaces it, in the schematic and in the extraction alike, by its zero-bias
  junction capacitance read from the kit's diodes.lib (darea cj0 x A + dperim cj x P = 2.0 fF), an upper bound of
  its reverse-bias capacitance. The rppd and the dpantenna keep the kit models.

## 1. Input stage: candidates (schematic, typ, X1 sizes, X1 load 15.0 fF)

| option | netlist | tPLH ps | tPHL ps | E/cycle fJ | I(VDDL) A=1/A=0 pA | I(VDDH) A=1/A=0 pA | VIL / VIH V (A up) | hysteresis V | VDDL off: I into VDDL settled A=1/A=0 pA, mean while toggling pA | VDDH off: I(A) A=1 settled nA, Y A=1/A=0 settled V |
|---|---|---|---|---|---|---|---|---|---|---|
| hvinv_l | schematic | 91 | 364 | 35.6 | 34/66 | -0/-0 | 0.63 / 0.64 | 0.08 | 12.7/61.6, -24008 | 0.00, 1.20/0.00 |
| hvinv_h | schematic | n/a | n/a | 0.7 | 34/22127 | 0/-4340 | 0.60 / 0.61 | 0.61 | 12.9/47.4, -1511 | 0.00, 1.20/0.00 |
| dcvs | schematic | 108 | 225 | 94.1 | 51/83 | 0/0 | 1.36 / 1.38 | 0.01 | 15.2/50.7, -1721 | 0.00, 1.20/1.20 |
| dcvs_st | schematic | 106 | 297 | 172.6 | 51/83 | 3113/2950 | 1.36 / 1.39 | 0.01 | 9.6/50.4, -1257 | 0.01, 1.20/1.20 |
| nnpp | schematic | 84 | 101 | 68.8 | 34/66 | 0/0 | 1.52 / 1.53 | 0.01 | 0.0/0.0, 112530 | 0.00, 1.20/1.20 |
| nnpp_t | schematic | 83 | 108 | 68.3 | 48/81 | 0/0 | 1.51 / 1.52 | 0.01 | -37.3/205.3, 78575 | 0.00, 1.20/1.20 |

- **hvinv_l** (hv inverter on VDDL, its PMOS in a VDDL NWell; the kit cell's core): works, but its threshold is
  set by a 1.2 V inverter (0.63 V, below the 0.8 V VIL of a 3.3 V LVCMOS input) and the hv PMOS at |Vgs| 1.2 V
  makes tPHL slow (364 ps). Our template puts every hv PMOS in the VDDH NWell, so this stage cannot be drawn.
- **hvinv_h** (the same with the PMOS in the VDDH NWell, as the template draws it): the 2.1 V reverse body bias
  leaves the PMOS too weak, **it does not convert** (Y never falls; 22 nA from VDDL with A=0). With VDDH off this
  PMOS's source junction would also forward-bias VDDL into the dead VDDH NWell. Rejected.
- **dcvs** (hv inverter on VDDH, hv NMOS pull-downs from A and AN into a cross-coupled lv PMOS pair on VDDL):
  thresholds near VDDH/2 and no static path, but tPHL waits for the inverter, the pull-down, then the weak latch
  PMOS (225 ps; sweeping the latch N 0.74-2.0 and P 0.3-1.2 um never got it below 198 ps).
- **dcvs_st** (dcvs with a Schmitt-trigger hv input stage): the hysteresis on AN does not reach Y (MN1 is still
  gated by A: 0.01 V), +70 ps tPHL, +80 fJ, and 3 nA static from VDDH. Hysteresis rejected: the input stage that
  sets the threshold must be the only gate on A to get any, which costs a second stage of delay; a 3.3 V CMOS
  source with 50 ps edges does not need it.
- **nnpp** (hv inverter on VDDH, then an NMOS-only push-pull on VDDL: MNU gate AN pulls B up to VDDL, MND gate A
  pulls it down, both with 3.3 V of gate drive, so B reaches VDDL fully; lv output inverter): fastest (84 / 101 ps),
  thresholds at VDDH/2 (1.52 V), no static path, no current from A with VDDH off. **Not generable**: tide-step
  synth refuses an hv device on VDDL (`cell dnlc_t4: VDDL reaches only the P strip of domain hv; no lane there runs
  to its rail (tried 60 placements)`; tide_step/layout/route.py, not ours to change).
- **nnpp_t = chosen**: nnpp as the generator can build it: MNU's drain is a node VH held at VDDL by an always-on
  lv PMOS MPT whose gate NB sits on an lv NMOS diode (the tie-high structure of cells/tiehi_lv.cir, inside the
  cell). 83 / 108 ps, same thresholds, no static path, VDDL-off settled currents at leakage level (pA).

With VDDH off, nnpp_t/dnlc hold Y = 1 whatever A does (A high pulls B down; A low cannot pull B up because AN
has no supply) and draw nothing from A; the kit cell's dpantenna conducts from a high pad into the dead iovdd
through the 587 ohm resistor (77.6 uA at 3.3 V) - its protection doing its job - and its Y follows A.

## 2. Sizes (extracted sweep, `sweep.py`; netgen LVS on every variant)

X1 at 15.0 fF; extracted sg13g2_LevelDown on the same bench: typ 60 / 344 ps, slow 86 / 537 ps. MNI/MPI =
0.74/1.50 (inv_hv_x1), MPT 1.12 (1.12 vs 2.0 in nnpp_t moved tPHL by 3 ps), MNT 0.50.

| MND | MNU | MPT | MNO/MPO | sites | area um^2 | netgen LVS | typ tPLH/tPHL ps | typ E fJ | slow tPLH/tPHL ps |
|---|---|---|---|---|---|---|---|---|---|
| 2.4 | 0.74 | 1.12 | 1.48/2.24 | 14 | 76.2 | match | 58/139 | 99 | 84/224 |
| 2.4 | 0.74 | 1.12 | 1.48/3.36 | 14 | 76.2 | match | 56/167 | 109 | 81/272 |
| 2.4 | 0.9 | 1.12 | 1.48/2.24 | 14 | 76.2 | match | 58/131 | 102 | 85/210 |
| **2.4** | **0.9** | **1.12** | **1.48/3.36** | 14 | 76.2 | match | **56/157** | 111 | **82/255** |
| 2.4 | 1.2 | 1.12 | 1.48/2.24 | 13 | 70.8 | match | 62/128 | 112 | 90/205 |
| 2.4 | 1.2 | 1.12 | 1.48/3.36 | 13 | 70.8 | match | 59/152 | 122 | 86/244 |

X2 (30.0 fF; LevelDown typ 71 / 363, slow 103 / 566) and X4 (60.0 fF; LevelDown typ 92 / 391, slow 135 / 611):

| drive | MND | MNU | MNO/MPO | sites | area um^2 | netgen LVS | typ tPLH/tPHL ps | typ E fJ | slow tPLH/tPHL ps |
|---|---|---|---|---|---|---|---|---|---|
| X2 | 2.4 | 0.74 | 2.96/4.48 | 14 | 76.2 | match | 65/175 | 138 | 95/279 |
| **X2** | **2.4** | **0.9** | **2.96/4.48** | 14 | 76.2 | match | **65/164** | 140 | **95/260** |
| X2 | 2.4 | 1.2 | 2.96/4.48 | 13 | 70.8 | match | 68/158 | 151 | 100/250 |
| X4 | 2.4 | 0.74 | 5.92/8.96 | 19 | 103.4 | match | 77/243 | 216 | 115/380 |
| **X4** | **2.4** | **0.9** | **5.92/8.96** | 19 | 103.4 | match | **78/226** | 218 | **115/353** |
| X4 | 2.4 | 1.2 | 5.92/8.96 | 19 | 103.4 | match | 81/215 | 229 | 120/333 |

Choice: MNU 0.9 everywhere; X1 output 1.48/3.36. The target is the tighter edge, tPLH, against the kit cell (whose
lv output inverter, P 4.75 um, is an X4-class driver; its tPHL is 2-3x ours): MNU 0.9 keeps the A-rise contention
small (MND 2.4 against MNU while AN is still high) at a few ps of tPHL. MND above 2.4 (3.6) cannot be generated:
the template folds every device on a gate net into one finger count and MNI 0.74 would become 0.185 um fingers
(`device MNI: finger width 0.185 um is below the contacted minimum 0.30 um`).

**Generator defect found on the way** (tide_step/layout/place.py / route.py, being rewritten by another engineer; not
changed here): several variants come out of synth without error but **split the cross net VH**: the MNU drain
in the hv half and the MPT drain in the lv half are two nets in the layout (netgen: `Net: VH | Net: a_558_1880#
(no matching net)`; the kit LVS: "Netlists don't match"). Seen for MPT 2.24 (MNT 0.60) with MNU 1.2, for MNU 2.4
with any MPT, and for the first X4 (MNI 1.48 / MPI 3.00 / MNU 2.40 / MND 3.60). The chosen cells all match (kit LVS).

## 3. The cells against sg13g2_LevelDown (same bench, same load)

Areas: dnlc_x1 76.2 um^2 (14 sites x 0.48 x 11.34), dnlc_x2 76.2, dnlc_x4 103.4; sg13g2_LevelDown 221.4 um^2
(bbox 7.97 x 27.78; it also contains the pad-side ESD resistor and diodes, which our cells do not).

| corner | netlist | drive (load fF) | cell | area um^2 | tPLH ps | tPHL ps | tr/tf ps | E/cycle fJ | Cin fF | I(VDDL) A=1/A=0 pA | VIL / VIH V | VDDL off: I into VDDL settled A=1/A=0 pA, mean toggling pA | VDDH off: I(A) A=1 settled nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | schematic | X1 (15.0) | dnlc_x1 | 76.2 | 51 | 132 | 43/72 | 89.6 | 10.7 | 110/177 | 1.19 / 1.24 | -34.5/319.9, 6913 | 0.00 |
| typ | schematic | X1 (15.0) | sg13g2_LevelDown | 221.4 | 65 | 412 | 40/112 | 73.0 | 18.6 | 170/251 | 0.62 / 0.64 | 180.6/236.6, -79769 | 77622.25 |
| typ | schematic | X2 (30.0) | dnlc_x2 | 76.2 | 64 | 152 | 62/83 | 124.3 | 10.7 | 189/264 | 1.21 / 1.26 | -31.2/165.3, 8450 | -0.00 |
| typ | schematic | X2 (30.0) | sg13g2_LevelDown | 221.4 | 76 | 433 | 60/129 | 94.5 | 18.6 | 170/251 | 0.62 / 0.64 | 92.2/237.1, -80870 | 77622.25 |
| typ | schematic | X4 (60.0) | dnlc_x4 | 103.4 | 78 | 214 | 70/118 | 203.7 | 10.7 | 429/508 | 1.22 / 1.27 | -30.8/21.5, 8287 | -0.00 |
| typ | schematic | X4 (60.0) | sg13g2_LevelDown | 221.4 | 98 | 464 | 102/158 | 138.1 | 18.6 | 170/251 | 0.62 / 0.64 | 43.0/238.2, -81935 | 77622.25 |
| typ | extracted | X1 (15.0) | dnlc_x1 | 76.2 | 56 | 157 | 45/90 | 111.5 | 11.8 | 83/179 | 1.19 / 1.24 | -53.6/463.8, 21224 | 0.00 |
| typ | extracted | X1 (15.0) | sg13g2_LevelDown | 221.4 | 60 | 344 | 39/97 | 64.8 | 20.7 | 164/256 | 0.62 / 0.63 | 116.1/205.3, -62834 | 77622.27 |
| typ | extracted | X2 (30.0) | dnlc_x2 | 76.2 | 65 | 164 | 60/92 | 140.2 | 11.8 | 133/274 | 1.21 / 1.26 | -41.7/486.3, 14478 | -0.00 |
| typ | extracted | X2 (30.0) | sg13g2_LevelDown | 221.4 | 71 | 363 | 59/113 | 86.4 | 20.7 | 164/256 | 0.62 / 0.63 | 61.9/205.7, -63684 | 77622.27 |
| typ | extracted | X4 (60.0) | dnlc_x4 | 103.4 | 78 | 226 | 67/131 | 217.9 | 11.8 | 258/536 | 1.21 / 1.26 | -34.7/148.9, 12364 | 0.00 |
| typ | extracted | X4 (60.0) | sg13g2_LevelDown | 221.4 | 92 | 391 | 101/141 | 129.9 | 20.7 | 164/256 | 0.62 / 0.63 | 30.7/206.6, -64257 | 77622.27 |
| slow | schematic | X1 (14.2) | dnlc_x1 | 76.2 | 73 | 205 | 64/114 | 71.8 | 10.2 | 326/1286 | 1.18 / 1.23 | -15.1/316.8, 11755 | 0.00 |
| slow | schematic | X1 (14.2) | sg13g2_LevelDown | 221.4 | 93 | 640 | 59/175 | 58.2 | 18.1 | 726/1792 | 0.61 / 0.62 | 247.7/281.6, -66765 | 70579.40 |
| slow | schematic | X2 (28.5) | dnlc_x2 | 76.2 | 94 | 234 | 93/130 | 98.9 | 10.2 | 794/1701 | 1.20 / 1.25 | -40.0/210.9, 12034 | -0.00 |
| slow | schematic | X2 (28.5) | sg13g2_LevelDown | 221.4 | 111 | 672 | 90/201 | 74.9 | 18.1 | 726/1792 | 0.61 / 0.62 | 275.9/282.9, -68130 | 70579.40 |
| slow | schematic | X4 (56.9) | dnlc_x4 | 103.4 | 116 | 321 | 105/182 | 160.6 | 10.2 | 2058/3326 | 1.21 / 1.26 | -47.6/31.6, 14196 | -0.00 |
| slow | schematic | X4 (56.9) | sg13g2_LevelDown | 221.4 | 143 | 720 | 152/244 | 108.5 | 18.1 | 726/1792 | 0.61 / 0.62 | 217.9/285.5, -69288 | 70579.40 |
| slow | extracted | X1 (14.2) | dnlc_x1 | 76.2 | 82 | 255 | 67/147 | 90.8 | 11.3 | 203/1329 | 1.18 / 1.22 | -147.2/492.3, 24886 | 0.00 |
| slow | extracted | X1 (14.2) | sg13g2_LevelDown | 221.4 | 86 | 537 | 57/153 | 52.1 | 20.2 | 727/1798 | 0.60 / 0.61 | 197.8/245.6, -53947 | 70579.42 |
| slow | extracted | X2 (28.5) | dnlc_x2 | 76.2 | 95 | 260 | 89/146 | 113.1 | 11.3 | 489/1774 | 1.20 / 1.25 | -147.0/523.6, 21338 | 0.00 |
| slow | extracted | X2 (28.5) | sg13g2_LevelDown | 221.4 | 103 | 566 | 88/177 | 68.8 | 20.2 | 727/1798 | 0.60 / 0.62 | 212.4/246.7, -54801 | 70579.42 |
| slow | extracted | X4 (56.9) | dnlc_x4 | 103.4 | 115 | 353 | 101/207 | 174.0 | 11.3 | 977/3534 | 1.20 / 1.25 | -153.1/303.1, 24562 | 0.00 |
| slow | extracted | X4 (56.9) | sg13g2_LevelDown | 221.4 | 135 | 611 | 150/220 | 102.2 | 20.2 | 727/1798 | 0.60 / 0.62 | 167.3/248.9, -55511 | 70579.42 |

Static current from VDDH (extracted): ours 0.3 / 0.1 pA (A=1 / A=0) at typ, 35 / 9 pA at slow; the kit cell 0.0 /
9.9 pA and 0.0 / 9.1 pA. Hysteresis (1 us ramp): ours 6-13 mV (none by design), the kit cell 81-102 mV.

**Reading**: on the same bench and load every dnlc beats extracted sg13g2_LevelDown on both edges at typ and slow
(X1 tPLH by the smallest margin: 56 vs 60 ps typ, 82 vs 86 ps slow; tPHL by 2.2x / 2.1x) and on area (2.9x /
2.9x / 2.1x smaller). Input thresholds sit at 1.18-1.27 V: at least 0.38 V above a 0.8 V LVCMOS33 VIL and 0.73 V below
its 2.0 V VIH; the kit cell switches at 0.62 V (designed around its 1.2 V inverter), below the LVCMOS33 VIL.
**Not met**: energy per cycle is 1.6-1.7x the kit cell's (hv inverter on VDDH swinging AN over 3.3 V, the A-rise
contention of MND against MNU, and our larger output stage at X1); Cin is 0.57x the kit cell's, so A's driver
spends less. No DC current into an unpowered VDDL (settled within +-0.5 nA, leakage; the kit cell +-0.2 nA).

## 4. Monte Carlo (200 mismatch samples, extracted, `python -m tide_step.charz.mc_down`)

Kit mismatch sections mos_tt_mismatch / mos_ss_mismatch (MOS only; the kit cell's rppd and dpantenna keep
their nominal models), seed 1, one ngspice session per point, extracted netlists with pre_layout=0, the bench
load of the drive (the kit cell at the X1 load). Criterion: A steps 0 -> VDDH at 2 ns and back at 12 ns (50 ps
edges); a sample converts if Y > 0.9 VDDL and < 0.1 VDDL 5 ns after the edges with both 50 % delays inside that
time. Thresholds VT+ / VT-: A where Y passes VDDL/2 while A ramps 0 -> VDDH -> 0 over 50 ns each way (66 mV/ns
at typ; a dynamic threshold - the kit cell's slow hv inverter on 1.2 V lags by ~0.1-0.15 V at this rate compared
with the 1 us ramp of section 3; use these for the spread, section 3 for the DC value). Lowest VDDL: bisection to
0.01 V at the corner's nominal VDDH (3.3 / 3.0 V), the same 200 samples (same seed) at every step, a step stopped as
soon as more than 2 samples failed; the threshold ramp is left out of the search decks.

| corner | cell | load fF | converts | tPLH mean +- sigma (min-max) ps | tPHL mean +- sigma (min-max) ps | VT+ mV | VT- mV | lowest VDDL (>= 99 %) |
|---|---|---|---|---|---|---|---|---|
| typ | dnlc_x1 | 15.0 | 200/200 | 57.0 +- 0.5 (56-58) | 156.0 +- 2.0 (151-163) | 1253 +- 9 | 1181 +- 9 | **0.497 V** |
| typ | dnlc_x2 | 30.0 | 200/200 | 66.2 +- 0.6 (64-68) | 162.6 +- 1.6 (159-167) | 1273 +- 9 | 1197 +- 9 | **0.490 V** |
| typ | dnlc_x4 | 60.0 | 200/200 | 78.8 +- 0.5 (78-80) | 224.7 +- 2.2 (217-233) | 1282 +- 8 | 1190 +- 8 | **0.511 V** |
| typ | sg13g2_LevelDown | 15.0 | 200/200 | 60.2 +- 0.6 (59-62) | 347.4 +- 4.0 (336-357) | 747 +- 7 | 388 +- 3 | 0.715 V |
| slow | dnlc_x1 | 14.2 | 200/200 | 83.3 +- 0.7 (82-85) | 254.4 +- 3.6 (245-265) | 1248 +- 8 | 1151 +- 8 | **0.508 V** |
| slow | dnlc_x2 | 28.5 | 200/200 | 95.9 +- 0.8 (94-98) | 259.5 +- 2.7 (253-268) | 1268 +- 7 | 1169 +- 8 | **0.489 V** |
| slow | dnlc_x4 | 56.9 | 200/200 | 115.4 +- 0.7 (114-118) | 352.0 +- 3.3 (339-362) | 1278 +- 7 | 1161 +- 7 | **0.508 V** |
| slow | sg13g2_LevelDown | 14.2 | 200/200 | 86.3 +- 0.8 (84-89) | 542.2 +- 7.2 (522-561) | 757 +- 7 | 328 +- 3 | 0.671 V |

All 200 samples convert at nominal supplies for every cell and corner (95 % Clopper-Pearson lower bound 0.982).
The slowest of 200 dnlc_x1 samples (typ tPLH 58 ps) is still faster than the kit cell's fastest (59 ps); at slow,
85 vs 84 ps overlap by one sample-pair, the means are 83.3 vs 86.3 ps. The dnlc keep converting down to a VDDL of
0.49-0.51 V (0.2 V lower than the kit cell); which stage gives out first below that was not analysed. Raw files: build/mc_down/*.json (not committed).

## 5. Node B keeper: the cells with VDDH off (h30)

**Defect**: with VDDH off and VDDL on, A = AN = 0, so MNU and MND are both off and node B floated on the lv output
inverter's gate leakage (MPO's from VDDL against MNO's to VSS; net pull-up into B at B = 0: 58 pA typ, 23 pA slow,
168 pA fast) to 0.68 V typ / 0.25 V slow / 0.74 V fast: 26.1 uA typ, 99.5 nA slow, 71.9 uA fast from VDDL, Y at
0.066 / 1.08 / 0.124 V (dnlc_x1 schematic, one DC operating point whatever state it is seeded in).

**Fix** (all three drives): `MNK B Y VSS VSS sg13_lv_nmos W=0.300u L=0.800u`, a half latch that pulls B to VSS
while Y is high, and MNU widened 0.90 -> 1.50 um so that it overpowers MNK on A's falling edge. With VDDH off the
cell now has exactly one DC state, B = 0 / Y = 1 (the state the cell was always meant to hold with its input domain
off); with VDDH on, MND (A high) pulls B the same way as MNK, and MNU (A low) overpowers it, so no state needs an
input edge once both supplies are up (DC with both on, seeded in the wrong state: always Y = A).
Rejected on the way (measured in /work/explore/dnlc): an hv NMOS keeper (W 0.30 L 0.45) is weak enough for delay
but too weak at Y ~ 0.1-0.3 V to leave the floating state (typ 34 uA, fast 83 uA remain) and costs 15 sites /
is not generable in X4 (Y must cross into the hv domain); lv keepers with L <= 0.5 um or W 0.15 um cost 15-45 %
tPHL or are not generable (finger below the contacted 0.30 um); a PMOS keeper (B held high) leaves a B ~ 0.25 V
state at slow.

Independent decks: /work/explore/dnlc (dn.py, measure.py; schematic, kit models, pre_layout=1 default, X1 load
15.0 / 14.2 / 15.8 fF typ / slow / fast). Half-powered DC: VDDH off with A = 0 or floating, VDDL off with A = 0,
VDDH or floating, each seeded (.nodeset) in B = 0, B = VDDL, B = mid, VH/NB forced:

| dnlc_x1, worst half-powered state | typ before / after | slow before / after | fast before / after |
|---|---|---|---|
| VDDH off: I(VDDL), Y | 26.1 uA, 0.066 V / 267 pA, 1.200 V | 99.5 nA, 1.080 V / 370 pA, 1.080 V | 71.9 uA, 0.124 V / 774 pA, 1.320 V |
| VDDL off: I(VDDH), I into VDDL, Y | 0.38 pA, < 1 fA, 0 / same | 30.8 pA, < 1 fA, 0 / same | 2.6 pA, < 1 fA, 0 / same |
| X2 / X4 after, VDDH off, I(VDDL) | 345 pA / 586 pA | 838 pA / **2.10 nA** | 847 pA / **1.12 nA** |

X4 above 1 nA at slow/fast is its output stage's own leakage in the Y = 1 state (MNO 5.92 um; the same cell with
both supplies on and A = 1 draws 2.06 nA at slow), not a float: B sits at 0.000 V.

Supply ramps (dnlc_x1, linear 0 -> nominal, starting from the half-powered DC state; Y max during and after):

| ramp | typ before / after | slow before / after | fast before / after |
|---|---|---|---|
| VDDH 10 ns or 10 us, VDDL on, A = 0 (after: Y 1 -> 0 as VDDH comes up; before it sat at the float value) | Y end 0 / 0, peak I(VDDL) 26 / 65 uA | 14-17 / 31 uA | 72 / 130 uA |
| VDDH 10 ns or 10 us, A = VDDH or A following VDDH | Y stays at VDDL (after; before, A following VDDH took Y from 0.07 to VDDL, peak I(VDDL) 90 uA) | same (0.40 uA peak after) | same |
| **VDDL 10 ns, VDDH on, A = 0** (Y should stay 0) | **0.570 / 1.134 V** | **0.493 / 1.051 V** | **0.574 / 1.126 V** |
| **VDDL 10 us, VDDH on, A = 0** | **0.140 / 0.770 V** | **0.088 / 0.603 V** | **0.176 / 0.818 V** |
| VDDL 10 ns / 10 us, VDDH off, A = 0 | ends 0.855 / 0.832 V, now ends at VDDL | 0.811 / 0.927 V, now VDDL | 0.910 / 0.831 V, now VDDL |

**Cost**: the VDDL-ramp glitch with VDDH on and A = 0 gets worse: while VDDL is below the lv threshold VH (MPT) lags,
Y follows VDDL up, MNK turns on and holds B low against MNU until MPT conducts; Y always returns to 0 (no wrong state
left), but the glitch is 64-94 % of VDDL (10 us / 10 ns ramps) instead of 7-48 %, with up to 90 uA of crowbar.

Delays and energy (tide_step.charz.dnlc.tran bench, schematic; before / after):

| cell | corner | tPLH ps | tPHL ps | E/cycle fJ | converts |
|---|---|---|---|---|---|
| dnlc_x1 | typ | 50.6 / 54.2 (+7.1 %) | 131.8 / 141.3 (+7.2 %) | 89.6 / 110.1 | yes / yes |
| dnlc_x1 | slow | 73.3 / 78.2 (+6.7 %) | 204.7 / 215.3 (+5.2 %) | 71.8 / 87.0 | yes / yes |
| dnlc_x1 | fast | 36.3 / 39.6 (+9.1 %) | 91.6 / 98.1 (+7.1 %) | 113.4 / 140.7 | yes / yes |
| dnlc_x2 | typ | 64.3 / 66.9 | 152.4 / 155.9 | 124.3 / 144.9 | yes / yes |
| dnlc_x2 | slow | 94.3 / 97.8 | 233.6 / 233.7 | 98.9 / 114.2 | yes / yes |
| dnlc_x2 | fast | 46.1 / 48.6 | 106.3 / 108.9 | 156.9 / 184.5 | yes / yes |
| dnlc_x4 | typ | 78.2 / 79.3 | 213.6 / 211.8 | 203.7 / 225.4 | yes / yes |
| dnlc_x4 | slow | 115.8 / 117.2 | 320.9 / 308.5 | 160.6 / 176.3 | yes / yes |
| dnlc_x4 | fast | 56.5 / 57.8 | 150.2 / 149.6 | 260.9 / 290.2 | yes / yes |

Lowest VDDL (nominal, no mismatch, schematic, the mc_down criterion, bisection to 2.5 mV): dnlc_x1 typ 0.464 ->
0.479 V, slow 0.458 -> 0.487 V, fast 0.447 -> 0.390 V. Area (synth): X1 12 -> 14 sites, X2 12 -> 14, X4 17 -> 21
(+16.7 / +16.7 / +23.5 %, above the 10 % budget: the stated reason is the long-L keeper, the only generable weak
device found on B; see the rejected options above).

Sign-off (`python -m tide_step.signoff ... --cells cells/dnlc_x1.cir cells/dnlc_x2.cir cells/dnlc_x4.cir
cells/inv_lv_x1.cir -j 2`; the run needs inv_lv_x1 in the list for its kit-inverter comparison): DRC 0 markers, LVS
match, template ok, abutment 0, extracted truth table pass for all three; dnlc_x1 / x2 / x4 14 / 14 / 21 sites,
76.20 / 76.20 / 114.31 um^2 (reports/signoff.md before: 12 / 12 / 17 sites, 65.32 / 65.32 / 92.53 um^2).
