# Down-shifters 3.3 V -> 1.2 V (dnlc) against sg13g2_LevelDown

Written by `python -m tide_step.studies.downstudy -j 8 --cells dnlc_x1,dnlc_x2,dnlc_x4 --corners typ,slow --samples 200 --search-samples 200 --yield 0.99 --seed 1` in 15.7 min; every figure below is from that run (raw values: reports/down_shifters.json). Issue 14; the size choices behind the cells: benches/dnlc/README.md.

Corners: typ = mos_tt, 25 C, VDDL 1.2 V, VDDH 3.3 V, slow = mos_ss, 125 C, VDDL 1.08 V, VDDH 3.0 V. Load: 4 x Cin(inv_lv_x1) per unit drive (typ: X1 15.0 fF / X2 30.0 fF / X4 60.0 fF, slow: X1 14.2 fF / X2 28.5 fF / X4 56.9 fF); sg13g2_LevelDown is benched at the load of each dnlc cell it is compared with (column 'bench load of'). Extraction convention: extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; schematics with the kit default pre_layout=1. sg13g2_LevelDown is a measurement reference only: schematic from the kit's sg13g2_io.spi, layout cut from sg13g2_io.gds and Magic-extracted by the same recipe as our cells (tide_step.charz.dnlc); its dantenna is replaced by its zero-bias junction capacitance (tide_step.charz.dnlc.tame_dantenna: ngspice stops on it; always reverse biased on these benches). Areas: prBoundary of build/cells/<cell>.gds; sg13g2_LevelDown its bounding box 7.97 x 27.78 um (no prBoundary; it also holds the pad-side ESD resistor and diodes).

## Benches

Decks benches/dnlc/tran.sp, ramp.sp, off.sp (definitions in benches/dnlc/README.md). tPLH/tPHL: A at VDDH/2 -> Y at VDDL/2, A 0 <-> VDDH with 50 ps edges, 10 ns per state, the second cycle measured; tr/tf 10-90 % of Y; E/cycle: energy from VDDL + VDDH over one A cycle (A's driver not counted); static currents I(VDDL)/I(VDDH): delivered by the supply, averaged over the last 2 ns of each state; Cin: charge of A's rising edge / VDDH. VIL / VIH: A where Y passes 10 % / 90 % of VDDL while A ramps up over 1 us; hysteresis: 50 % point up minus down. VDDL off / VDDH off: that supply held at 0 V by a source, A toggling 0 <-> VDDH for 4 cycles then held high and low 1 us each; 'settled' = the end of each hold; positive current = from the cell into the VDDL net; I(A) = drawn from A's driver.

| corner | netlist | cell | bench load of | load fF | area um^2 | tPLH ps | tPHL ps | tr/tf ps | E/cycle fJ | Cin fF | I(VDDL) A=1 pA | I(VDDL) A=0 pA | I(VDDH) A=1 pA | I(VDDH) A=0 pA | VIL V | VIH V | hysteresis mV | VDDL off: I into VDDL settled A=1/A=0 pA | VDDL off: mean while toggling pA | VDDH off: I(A) A=1 settled nA | VDDH off: Y settled A=1/A=0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | schematic | dnlc_x1 | dnlc_x1 | 15.0 | 65.3 | 51 | 132 | 43/72 | 89.6 | 10.7 | 110.0 | 176.9 | 0.4 | 0.1 | 1.19 | 1.24 | 5 | -34.5/319.9 | 6913 | 0.00 | 1.20/1.20 |
| typ | schematic | sg13g2_LevelDown | dnlc_x1 | 15.0 | 221.4 | 65 | 412 | 40/112 | 73.0 | 18.6 | 169.9 | 250.7 | -0.0 | 9.9 | 0.62 | 0.64 | 91 | 180.6/236.6 | -79769 | 77622.25 | 1.20/0.00 |
| typ | schematic | dnlc_x2 | dnlc_x2 | 30.0 | 65.3 | 64 | 152 | 62/83 | 124.3 | 10.7 | 188.8 | 264.4 | 0.4 | 0.1 | 1.21 | 1.26 | 6 | -31.2/165.3 | 8450 | -0.00 | 1.20/1.20 |
| typ | schematic | sg13g2_LevelDown | dnlc_x2 | 30.0 | 221.4 | 76 | 433 | 60/129 | 94.5 | 18.6 | 169.9 | 250.7 | -0.0 | 9.9 | 0.62 | 0.64 | 91 | 92.2/237.1 | -80870 | 77622.25 | 1.20/0.00 |
| typ | schematic | dnlc_x4 | dnlc_x4 | 60.0 | 92.5 | 78 | 214 | 70/118 | 203.7 | 10.7 | 428.9 | 508.2 | 0.4 | 0.1 | 1.22 | 1.27 | 7 | -30.8/21.5 | 8287 | -0.00 | 1.20/1.20 |
| typ | schematic | sg13g2_LevelDown | dnlc_x4 | 60.0 | 221.4 | 98 | 464 | 102/158 | 138.1 | 18.6 | 169.9 | 250.7 | -0.0 | 9.9 | 0.62 | 0.64 | 92 | 43.0/238.2 | -81935 | 77622.25 | 1.20/0.00 |
| typ | extracted | dnlc_x1 | dnlc_x1 | 15.0 | 65.3 | 51 | 136 | 44/82 | 94.5 | 11.0 | 83.7 | 178.8 | 0.3 | 0.1 | 1.19 | 1.24 | 6 | -22.8/197.4 | 5700 | 0.00 | 1.20/1.20 |
| typ | extracted | sg13g2_LevelDown | dnlc_x1 | 15.0 | 221.4 | 60 | 344 | 39/97 | 64.8 | 20.7 | 164.4 | 255.7 | 0.0 | 9.9 | 0.62 | 0.63 | 81 | 116.1/205.3 | -62834 | 77622.27 | 1.20/0.00 |
| typ | extracted | dnlc_x2 | dnlc_x2 | 30.0 | 65.3 | 62 | 151 | 61/89 | 126.1 | 11.0 | 136.8 | 274.3 | 0.3 | 0.1 | 1.21 | 1.26 | 7 | -22.7/88.3 | 7080 | 0.00 | 1.20/1.20 |
| typ | extracted | sg13g2_LevelDown | dnlc_x2 | 30.0 | 221.4 | 71 | 363 | 59/113 | 86.4 | 20.7 | 164.4 | 255.7 | 0.0 | 9.9 | 0.62 | 0.63 | 82 | 61.9/205.7 | -63684 | 77622.27 | 1.20/0.00 |
| typ | extracted | dnlc_x4 | dnlc_x4 | 60.0 | 92.5 | 75 | 213 | 68/127 | 202.9 | 11.0 | 261.6 | 536.0 | 0.3 | 0.1 | 1.21 | 1.26 | 9 | -27.4/13.4 | 7725 | 0.00 | 1.20/1.20 |
| typ | extracted | sg13g2_LevelDown | dnlc_x4 | 60.0 | 221.4 | 92 | 391 | 101/141 | 129.9 | 20.7 | 164.4 | 255.7 | 0.0 | 9.9 | 0.62 | 0.63 | 82 | 30.7/206.6 | -64257 | 77622.27 | 1.20/0.00 |
| slow | schematic | dnlc_x1 | dnlc_x1 | 14.2 | 65.3 | 73 | 205 | 64/114 | 71.8 | 10.2 | 326.3 | 1286.0 | 30.8 | 6.8 | 1.18 | 1.23 | 7 | -15.1/316.8 | 11755 | 0.00 | 1.08/1.08 |
| slow | schematic | sg13g2_LevelDown | dnlc_x1 | 14.2 | 221.4 | 93 | 640 | 59/175 | 58.2 | 18.1 | 726.0 | 1791.7 | 0.0 | 9.1 | 0.61 | 0.62 | 111 | 247.7/281.6 | -66765 | 70579.40 | 1.08/0.00 |
| slow | schematic | dnlc_x2 | dnlc_x2 | 28.5 | 65.3 | 94 | 234 | 93/130 | 98.9 | 10.2 | 793.5 | 1700.6 | 30.8 | 6.8 | 1.20 | 1.25 | 8 | -40.0/210.9 | 12034 | -0.00 | 1.08/1.08 |
| slow | schematic | sg13g2_LevelDown | dnlc_x2 | 28.5 | 221.4 | 111 | 672 | 90/201 | 74.9 | 18.1 | 726.0 | 1791.7 | 0.0 | 9.1 | 0.61 | 0.62 | 112 | 275.9/282.9 | -68130 | 70579.40 | 1.08/0.00 |
| slow | schematic | dnlc_x4 | dnlc_x4 | 56.9 | 92.5 | 116 | 321 | 105/182 | 160.6 | 10.2 | 2058.4 | 3325.9 | 30.8 | 6.8 | 1.21 | 1.26 | 9 | -47.6/31.6 | 14196 | -0.00 | 1.08/1.08 |
| slow | schematic | sg13g2_LevelDown | dnlc_x4 | 56.9 | 221.4 | 143 | 720 | 152/244 | 108.5 | 18.1 | 726.0 | 1791.7 | 0.0 | 9.1 | 0.61 | 0.62 | 112 | 217.9/285.5 | -69288 | 70579.40 | 1.08/0.00 |
| slow | extracted | dnlc_x1 | dnlc_x1 | 14.2 | 65.3 | 74 | 217 | 66/132 | 76.0 | 10.6 | 203.3 | 1328.9 | 34.7 | 9.2 | 1.18 | 1.23 | 9 | -65.6/230.3 | 11851 | 0.00 | 1.08/1.08 |
| slow | extracted | sg13g2_LevelDown | dnlc_x1 | 14.2 | 221.4 | 86 | 537 | 57/153 | 52.1 | 20.2 | 727.2 | 1797.9 | 0.0 | 9.1 | 0.60 | 0.61 | 101 | 197.8/245.6 | -53947 | 70579.42 | 1.08/0.00 |
| slow | extracted | dnlc_x2 | dnlc_x2 | 28.5 | 65.3 | 91 | 236 | 90/141 | 100.7 | 10.6 | 495.8 | 1774.2 | 34.7 | 9.2 | 1.20 | 1.25 | 9 | -75.5/139.4 | 10555 | 0.00 | 1.08/1.08 |
| slow | extracted | sg13g2_LevelDown | dnlc_x2 | 28.5 | 221.4 | 103 | 566 | 88/177 | 68.8 | 20.2 | 727.2 | 1797.9 | 0.0 | 9.1 | 0.60 | 0.62 | 101 | 212.4/246.7 | -54801 | 70579.42 | 1.08/0.00 |
| slow | extracted | dnlc_x4 | dnlc_x4 | 56.9 | 92.5 | 111 | 329 | 102/202 | 160.8 | 10.6 | 983.8 | 3533.5 | 34.7 | 9.2 | 1.20 | 1.25 | 11 | -89.3/-10.3 | 10288 | -0.00 | 1.08/1.08 |
| slow | extracted | sg13g2_LevelDown | dnlc_x4 | 56.9 | 221.4 | 135 | 611 | 150/220 | 102.2 | 20.2 | 727.2 | 1797.9 | 0.0 | 9.1 | 0.60 | 0.62 | 102 | 167.3/248.9 | -55511 | 70579.42 | 1.08/0.00 |

## Monte Carlo

200 mismatch samples per point (kit sections mos_<corner>_mismatch, MOS only; the kit cell's rppd and diodes keep their nominal models), seed 1, one ngspice session per point (tide_step.charz.mc_down), extracted netlists, nominal supplies, each dnlc at its drive's load and sg13g2_LevelDown at the X1 load. Criterion: A 0 -> VDDH at 2 ns and back at 12 ns (50 ps edges); converts if Y > 0.9 VDDL and < 0.1 VDDL 5 ns after the edges, with both 50 % delays inside that time. Thresholds: A ramps 0 -> VDDH -> 0 over 50 ns each way; VT+ / VT- = A where Y passes VDDL/2. 'fraction' = converting / samples; 'converts' with the 95 % Clopper-Pearson interval; delays and thresholds: mean ± sigma (min-max) over the converting samples. Lowest VDDL: bisection to 0.01 V between 0.3 V and nominal at the corner's nominal VDDH, the same 200 samples (same seed) at each step, >= 99% converting; a step stops once more samples failed than that allows; the threshold ramp is left out of the search decks. Static current I(VDDL): each sample's DC operating point (its own mismatch draw) with A held at VDDH (A=1) and at 0 (A=0).

| corner | netlist | cell | bench load of | load fF | converts (95 % CI) | fraction | tPLH ps | tPHL ps | VT+ mV | VT- mV | I(VDDL) A=1 pA | I(VDDL) A=0 pA | lowest VDDL |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | extracted | dnlc_x1 | dnlc_x1 | 15.0 | 200/200 (0.982-1.000) | 1.000 | 51.2 ± 0.6 (50-53) | 133.5 ± 1.9 (129-139) | 1252 ± 9 (1226-1273) | 1185 ± 9 (1160-1206) | 88 ± 7 (73-119) | 181 ± 14 (148-228) | 0.497 V |
| typ | extracted | dnlc_x2 | dnlc_x2 | 30.0 | 200/200 (0.982-1.000) | 1.000 | 62.8 ± 0.5 (62-65) | 148.6 ± 1.6 (145-152) | 1273 ± 8 (1256-1299) | 1198 ± 8 (1180-1222) | 143 ± 12 (113-189) | 278 ± 16 (239-334) | 0.497 V |
| typ | extracted | dnlc_x4 | dnlc_x4 | 60.0 | 200/200 (0.982-1.000) | 1.000 | 76.3 ± 0.5 (75-78) | 210.5 ± 2.1 (205-216) | 1282 ± 8 (1256-1301) | 1190 ± 8 (1163-1211) | 273 ± 16 (230-339) | 542 ± 21 (488-606) | 0.511 V |
| typ | extracted | sg13g2_LevelDown | dnlc_x1 | 15.0 | 200/200 (0.982-1.000) | 1.000 | 60.2 ± 0.6 (59-62) | 347.4 ± 4.0 (336-357) | 747 ± 7 (729-766) | 387 ± 3 (379-397) | 167 ± 16 (125-228) | 259 ± 19 (212-321) | 0.715 V |
| slow | extracted | dnlc_x1 | dnlc_x1 | 14.2 | 200/200 (0.982-1.000) | 1.000 | 75.8 ± 0.8 (73-78) | 217.5 ± 3.4 (210-227) | 1246 ± 8 (1223-1263) | 1155 ± 8 (1132-1174) | 222 ± 42 (127-375) | 1338 ± 69 (1171-1568) | 0.502 V |
| slow | extracted | dnlc_x2 | dnlc_x2 | 28.5 | 200/200 (0.982-1.000) | 1.000 | 92.5 ± 0.7 (91-95) | 236.3 ± 2.7 (229-244) | 1268 ± 7 (1253-1290) | 1171 ± 8 (1153-1193) | 529 ± 76 (329-768) | 1786 ± 82 (1582-2054) | 0.489 V |
| slow | extracted | dnlc_x4 | dnlc_x4 | 56.9 | 200/200 (0.982-1.000) | 1.000 | 111.9 ± 0.7 (110-114) | 328.2 ± 3.1 (320-337) | 1278 ± 7 (1256-1294) | 1162 ± 8 (1140-1181) | 1043 ± 98 (789-1453) | 3547 ± 102 (3295-3830) | 0.508 V |
| slow | extracted | sg13g2_LevelDown | dnlc_x1 | 14.2 | 200/200 (0.982-1.000) | 1.000 | 86.3 ± 0.8 (84-89) | 542.2 ± 7.2 (522-561) | 757 ± 7 (740-776) | 328 ± 3 (320-337) | 744 ± 116 (467-1145) | 1819 ± 89 (1602-2085) | 0.671 V |
