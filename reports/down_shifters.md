# Down-shifters 3.3 V -> 1.2 V (dnlc) against sg13g2_LevelDown

Written by `python -m tide_step.studies.downstudy -j 6 --cells dnlc_x1,dnlc_x2,dnlc_x4 --corners typ,slow --samples 200 --search-samples 200 --yield 0.99 --seed 1` in 56.4 min; every figure below is from that run (raw values: reports/down_shifters.json). The size choices behind the cells: benches/dnlc/README.md.

Corners: typ = mos_tt, 25 C, VDDL 1.2 V, VDDH 3.3 V, slow = mos_ss, 125 C, VDDL 1.08 V, VDDH 3.0 V. Load: 4 x Cin(inv_lv_x1) per unit drive (typ: X1 15.0 fF / X2 30.0 fF / X4 60.0 fF, slow: X1 14.2 fF / X2 28.5 fF / X4 56.9 fF); sg13g2_LevelDown is benched at the load of each dnlc cell it is compared with (column 'bench load of'). Extraction convention: extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; schematics with the kit default pre_layout=1. sg13g2_LevelDown is a measurement reference only: schematic from the kit's sg13g2_io.spi, layout cut from sg13g2_io.gds and Magic-extracted by the same recipe as our cells (tide_step.charz.dnlc); its dantenna is replaced by its zero-bias junction capacitance (tide_step.charz.dnlc.tame_dantenna: ngspice stops on it; always reverse biased on these benches). Areas: prBoundary of build/cells/<cell>.gds; sg13g2_LevelDown its bounding box 7.97 x 27.78 um (no prBoundary; it also holds the pad-side ESD resistor and diodes).

## Benches

Decks benches/dnlc/tran.sp, ramp.sp, off.sp (definitions in benches/dnlc/README.md). tPLH/tPHL: A at VDDH/2 -> Y at VDDL/2, A 0 <-> VDDH with 50 ps edges, 10 ns per state, the second cycle measured; tr/tf 10-90 % of Y; E/cycle: energy from VDDL + VDDH over one A cycle (A's driver not counted); static currents I(VDDL)/I(VDDH): delivered by the supply, averaged over the last 2 ns of each state; Cin: charge of A's rising edge / VDDH. VIL / VIH: A where Y passes 10 % / 90 % of VDDL while A ramps up over 1 us; hysteresis: 50 % point up minus down. VDDL off / VDDH off: that supply held at 0 V by a source, A toggling 0 <-> VDDH for 4 cycles then held high and low 1 us each; 'settled' = the end of each hold; positive current = from the cell into the VDDL net; I(A) = drawn from A's driver.

| corner | netlist | cell | bench load of | load fF | area um^2 | tPLH ps | tPHL ps | tr/tf ps | E/cycle fJ | Cin fF | I(VDDL) A=1 pA | I(VDDL) A=0 pA | I(VDDH) A=1 pA | I(VDDH) A=0 pA | VIL V | VIH V | hysteresis mV | VDDL off: I into VDDL settled A=1/A=0 pA | VDDL off: mean while toggling pA | VDDH off: I(A) A=1 settled nA | VDDH off: Y settled A=1/A=0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | schematic | dnlc_x1 | dnlc_x1 | 15.0 | 76.2 | 54 | 141 | 50/83 | 110.1 | 10.7 | 266.7 | 248.3 | 0.4 | 0.1 | 1.28 | 1.30 | 59 | -61.7/461.4 | 94895 | -0.00 | 1.20/1.20 |
| typ | schematic | sg13g2_LevelDown | dnlc_x1 | 15.0 | 221.4 | 65 | 412 | 40/112 | 73.0 | 18.6 | 169.9 | 250.7 | -0.0 | 9.9 | 0.62 | 0.64 | 91 | 180.6/236.6 | -79769 | 77622.25 | 1.20/0.00 |
| typ | schematic | dnlc_x2 | dnlc_x2 | 30.0 | 76.2 | 67 | 156 | 67/90 | 144.9 | 10.7 | 345.5 | 335.8 | 0.4 | 0.1 | 1.30 | 1.32 | 57 | -64.7/569.0 | 37576 | 0.00 | 1.20/1.20 |
| typ | schematic | sg13g2_LevelDown | dnlc_x2 | 30.0 | 221.4 | 76 | 433 | 60/129 | 94.5 | 18.6 | 169.9 | 250.7 | -0.0 | 9.9 | 0.62 | 0.64 | 91 | 92.2/237.1 | -80870 | 77622.25 | 1.20/0.00 |
| typ | schematic | dnlc_x4 | dnlc_x4 | 60.0 | 114.3 | 79 | 212 | 72/121 | 225.4 | 10.7 | 585.6 | 579.6 | 0.4 | 0.1 | 1.31 | 1.33 | 59 | -46.0/493.2 | 23422 | 0.00 | 1.20/1.20 |
| typ | schematic | sg13g2_LevelDown | dnlc_x4 | 60.0 | 221.4 | 98 | 464 | 102/158 | 138.1 | 18.6 | 169.9 | 250.7 | -0.0 | 9.9 | 0.62 | 0.64 | 92 | 43.0/238.2 | -81935 | 77622.25 | 1.20/0.00 |
| typ | extracted | dnlc_x1 | dnlc_x1 | 15.0 | 76.2 | 60 | 168 | 54/103 | 132.6 | 11.3 | 236.6 | 250.1 | 0.3 | 0.1 | 1.29 | 1.31 | 69 | -77.9/572.5 | 26709 | 0.00 | 1.20/1.20 |
| typ | extracted | sg13g2_LevelDown | dnlc_x1 | 15.0 | 221.4 | 60 | 344 | 39/97 | 64.8 | 20.7 | 164.4 | 255.7 | 0.0 | 9.9 | 0.62 | 0.63 | 81 | 116.1/205.3 | -62834 | 77622.27 | 1.20/0.00 |
| typ | extracted | dnlc_x2 | dnlc_x2 | 30.0 | 76.2 | 68 | 168 | 67/101 | 157.4 | 12.0 | 296.0 | 345.6 | 0.3 | 0.1 | 1.29 | 1.32 | 66 | -52.5/535.4 | 28331 | 0.00 | 1.20/1.20 |
| typ | extracted | sg13g2_LevelDown | dnlc_x2 | 30.0 | 221.4 | 71 | 363 | 59/113 | 86.4 | 20.7 | 164.4 | 255.7 | 0.0 | 9.9 | 0.62 | 0.63 | 82 | 61.9/205.7 | -63684 | 77622.27 | 1.20/0.00 |
| typ | extracted | dnlc_x4 | dnlc_x4 | 60.0 | 114.3 | 81 | 232 | 72/140 | 243.4 | 11.4 | 414.8 | 607.3 | 0.3 | 0.1 | 1.31 | 1.33 | 69 | -46.0/276.0 | 20228 | 0.00 | 1.20/1.20 |
| typ | extracted | sg13g2_LevelDown | dnlc_x4 | 60.0 | 221.4 | 92 | 391 | 101/141 | 129.9 | 20.7 | 164.4 | 255.7 | 0.0 | 9.9 | 0.62 | 0.63 | 82 | 30.7/206.6 | -64257 | 77622.27 | 1.20/0.00 |
| slow | schematic | dnlc_x1 | dnlc_x1 | 14.2 | 76.2 | 78 | 215 | 73/126 | 87.0 | 10.2 | 370.3 | 2058.4 | 30.8 | 6.8 | 1.27 | 1.30 | 39 | -236.4/322.1 | 55235 | -0.00 | 1.08/1.08 |
| slow | schematic | sg13g2_LevelDown | dnlc_x1 | 14.2 | 221.4 | 93 | 640 | 59/175 | 58.2 | 18.1 | 726.0 | 1791.7 | 0.0 | 9.1 | 0.61 | 0.62 | 111 | 247.7/281.6 | -66765 | 70579.40 | 1.08/0.00 |
| slow | schematic | dnlc_x2 | dnlc_x2 | 28.5 | 76.2 | 98 | 234 | 99/135 | 114.2 | 10.2 | 837.5 | 2473.0 | 30.8 | 6.8 | 1.29 | 1.32 | 37 | -210.8/428.0 | 29556 | 0.00 | 1.08/1.08 |
| slow | schematic | sg13g2_LevelDown | dnlc_x2 | 28.5 | 221.4 | 111 | 672 | 90/201 | 74.9 | 18.1 | 726.0 | 1791.7 | 0.0 | 9.1 | 0.61 | 0.62 | 112 | 275.9/282.9 | -68130 | 70579.40 | 1.08/0.00 |
| slow | schematic | dnlc_x4 | dnlc_x4 | 56.9 | 114.3 | 117 | 309 | 109/178 | 176.3 | 10.2 | 2102.4 | 4098.4 | 30.8 | 6.8 | 1.30 | 1.33 | 38 | -113.3/433.3 | 24054 | -0.00 | 1.08/1.08 |
| slow | schematic | sg13g2_LevelDown | dnlc_x4 | 56.9 | 221.4 | 143 | 720 | 152/244 | 108.5 | 18.1 | 726.0 | 1791.7 | 0.0 | 9.1 | 0.61 | 0.62 | 112 | 217.9/285.5 | -69288 | 70579.40 | 1.08/0.00 |
| slow | extracted | dnlc_x1 | dnlc_x1 | 14.2 | 76.2 | 88 | 266 | 80/162 | 106.6 | 10.9 | 241.0 | 2101.3 | 34.9 | 9.3 | 1.27 | 1.30 | 50 | -161.8/415.2 | 30455 | -0.00 | 1.08/1.08 |
| slow | extracted | sg13g2_LevelDown | dnlc_x1 | 14.2 | 221.4 | 86 | 537 | 57/153 | 52.1 | 20.2 | 727.2 | 1797.9 | 0.0 | 9.1 | 0.60 | 0.61 | 101 | 197.8/245.6 | -53947 | 70579.42 | 1.08/0.00 |
| slow | extracted | dnlc_x2 | dnlc_x2 | 28.5 | 76.2 | 99 | 258 | 99/154 | 125.4 | 11.5 | 544.3 | 2546.6 | 34.7 | 9.2 | 1.28 | 1.31 | 45 | -147.9/364.8 | 33711 | 0.00 | 1.08/1.08 |
| slow | extracted | sg13g2_LevelDown | dnlc_x2 | 28.5 | 221.4 | 103 | 566 | 88/177 | 68.8 | 20.2 | 727.2 | 1797.9 | 0.0 | 9.1 | 0.60 | 0.62 | 101 | 212.4/246.7 | -54801 | 70579.42 | 1.08/0.00 |
| slow | extracted | dnlc_x4 | dnlc_x4 | 56.9 | 114.3 | 120 | 351 | 109/214 | 192.9 | 11.0 | 1022.0 | 4306.1 | 34.9 | 9.3 | 1.29 | 1.32 | 48 | -98.7/317.3 | 32059 | -0.00 | 1.08/1.08 |
| slow | extracted | sg13g2_LevelDown | dnlc_x4 | 56.9 | 221.4 | 135 | 611 | 150/220 | 102.2 | 20.2 | 727.2 | 1797.9 | 0.0 | 9.1 | 0.60 | 0.62 | 102 | 167.3/248.9 | -55511 | 70579.42 | 1.08/0.00 |

## Monte Carlo

200 mismatch samples per point (kit sections mos_<corner>_mismatch, MOS only; the kit cell's rppd and diodes keep their nominal models), seed 1, one ngspice session per point (tide_step.charz.mc_down), extracted netlists, nominal supplies, each dnlc at its drive's load and sg13g2_LevelDown at the X1 load. Criterion: A 0 -> VDDH at 2 ns and back at 12 ns (50 ps edges); converts if Y > 0.9 VDDL and < 0.1 VDDL 5 ns after the edges, with both 50 % delays inside that time. Thresholds: A ramps 0 -> VDDH -> 0 over 50 ns each way; VT+ / VT- = A where Y passes VDDL/2. 'fraction' = converting / samples; 'converts' with the 95 % Clopper-Pearson interval; delays and thresholds: mean ± sigma (min-max) over the converting samples. Lowest VDDL: bisection to 0.01 V between 0.3 V and nominal at the corner's nominal VDDH, the same 200 samples (same seed) at each step, >= 99% converting; a step stops once more samples failed than that allows; the threshold ramp is left out of the search decks. Static current I(VDDL): each sample's DC operating point (its own mismatch draw) with A held at VDDH (A=1) and at 0 (A=0).

| corner | netlist | cell | bench load of | load fF | converts (95 % CI) | fraction | tPLH ps | tPHL ps | VT+ mV | VT- mV | I(VDDL) A=1 pA | I(VDDL) A=0 pA | lowest VDDL |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | extracted | dnlc_x1 | dnlc_x1 | 15.0 | 200/200 (0.982-1.000) | 1.000 | 61.4 ± 0.6 (60-63) | 167.1 ± 2.7 (161-175) | 1349 ± 10 (1326-1377) | 1196 ± 11 (1169-1229) | 246 ± 10 (222-283) | 256 ± 23 (207-333) | 0.560 V |
| typ | extracted | dnlc_x2 | dnlc_x2 | 30.0 | 200/200 (0.982-1.000) | 1.000 | 69.1 ± 0.5 (68-70) | 166.7 ± 2.4 (161-174) | 1356 ± 11 (1328-1390) | 1202 ± 12 (1170-1241) | 299 ± 13 (270-348) | 352 ± 25 (303-430) | 0.546 V |
| typ | extracted | dnlc_x4 | dnlc_x4 | 60.0 | 200/200 (0.982-1.000) | 1.000 | 82.4 ± 0.5 (81-84) | 231.5 ± 3.3 (223-241) | 1377 ± 9 (1348-1400) | 1207 ± 11 (1171-1233) | 427 ± 18 (387-482) | 619 ± 31 (550-720) | 0.560 V |
| typ | extracted | sg13g2_LevelDown | dnlc_x1 | 15.0 | 200/200 (0.982-1.000) | 1.000 | 60.2 ± 0.6 (59-62) | 347.4 ± 4.0 (336-357) | 747 ± 7 (729-766) | 387 ± 3 (379-397) | 167 ± 16 (125-228) | 259 ± 19 (212-321) | 0.715 V |
| slow | extracted | dnlc_x1 | dnlc_x1 | 14.2 | 200/200 (0.982-1.000) | 1.000 | 89.9 ± 0.8 (88-92) | 265.1 ± 4.6 (255-278) | 1341 ± 8 (1325-1367) | 1187 ± 10 (1162-1218) | 270 ± 42 (184-439) | 2137 ± 167 (1801-2669) | 0.550 V |
| slow | extracted | dnlc_x2 | dnlc_x2 | 28.5 | 200/200 (0.982-1.000) | 1.000 | 100.6 ± 0.8 (99-102) | 257.5 ± 3.5 (248-268) | 1352 ± 8 (1331-1375) | 1200 ± 10 (1177-1230) | 565 ± 77 (414-848) | 2575 ± 180 (2202-3230) | 0.526 V |
| slow | extracted | dnlc_x4 | dnlc_x4 | 56.9 | 200/200 (0.982-1.000) | 1.000 | 120.8 ± 0.8 (119-124) | 351.0 ± 4.2 (340-362) | 1368 ± 7 (1347-1383) | 1200 ± 9 (1176-1221) | 1070 ± 99 (853-1366) | 4361 ± 208 (3928-5053) | 0.538 V |
| slow | extracted | sg13g2_LevelDown | dnlc_x1 | 14.2 | 200/200 (0.982-1.000) | 1.000 | 86.3 ± 0.8 (84-89) | 542.2 ± 7.2 (522-561) | 757 ± 7 (740-776) | 328 ± 3 (320-337) | 744 ± 116 (467-1145) | 1819 ± 89 (1602-2085) | 0.671 V |
