# Layout quality of the level converters against sg13g2_LevelUp

Written by `python -m tide_step.studies.quality -j 8` in 214 s; every figure is from that run (machine-readable: reports/layout_quality.json).

**Extraction convention:** extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; schematics with the kit default pre_layout=1. Extraction: Magic `extract style ngspice()`, all coupling caps (tide_step.signoff.check.magic_extract, mode sim). sg13g2_LevelUp: cut from the kit's libs.ref/sg13g2_io/gds/sg13g2_io.gds and extracted by the same recipe (tide_step.charz.kitref); a measurement reference only, never shipped.

**Bench:** tide_step.charz.benches.bench at typ (tt, 25 C, VDDL 1.2 V, VDDH 3.3 V), A a 50 ps ramp, EN at VDDL for iso cells, load 4 x drive x Cin(inv_hv_x1) = 19.6 fF per unit drive (LevelUp at the X1 load in its own row; the 'ext / LevelUp ext' column compares each cell with LevelUp extracted on the same bench at the cell's own load: LevelUp extracted X2 612 / 702 ps, X4 697 / 793 ps). tPLH / tPHL: A 50 % -> Y 50 %. Penalty = extracted / schematic.

**Area:** prBoundary (189/4) of our cells; *drawn* = bounding box of Activ, GatPoly, Cont, Metal1, Via1, Metal2 (LevelUp has no prBoundary: its drawn box is the area the targets compare with).

**Wire length:** per net, Metal1 and Metal2 shapes of the net from the kit's LVS extraction (run_lvs.py .lvsdb, nets named by its schematic cross-reference), merged; each merged polygon counts half its perimeter (a straight wire L x w counts L + w). **Caps:** C cards of the Magic extraction (wiring and overlap; device junction and gate caps are in the models), Magic's node names mapped to schematic names by matching the transistor graphs; *coupling* = a C card between two signal nets (not VDDL, VDDH, VSS), *total* = every C card on the net, supplies included.

**Targets:** cclc_x1 tPLH and tPHL each <= 0.9x sg13g2_LevelUp extracted (same bench, X1 load); cclc_x1 area <= 66 um^2 (LevelUp's drawn layers, 3.51 x 18.80 um); every converter extracted <= 1.20x its schematic on both edges.

## Summary

| cell | area um^2 | drawn um (w x h = um^2) | tPLH sch / ext ps | tPHL sch / ext ps | penalty tPLH / tPHL | worst extracted/schematic delay | ext / LevelUp ext tPLH / tPHL | largest signal coupling fF |
|---|---|---|---|---|---|---|---|---|
| sg13g2_LevelUp | - | 3.51 x 18.80 = 66.0 | 570 / 559 | 663 / 646 | 0.98 / 0.97 | 0.98 | 1.00 / 1.00 | A-net2 1.06 |
| cclc_iso_x1 | 81.65 | 7.20 x 11.41 = 82.2 | 467 / 558 | 522 / 606 | 1.20 / 1.16 | 1.20 | 1.00 / 0.94 | C-DN 0.81 |
| cclc_iso_x2 | 136.08 | 12.00 x 11.41 = 136.9 | 509 / 571 | 684 / 804 | 1.12 / 1.18 | 1.18 | 0.93 / 1.14 | B-C 2.25 |
| cclc_iso_x4 | 190.51 | 16.80 x 11.41 = 191.7 | 619 / 696 | 858 / 993 | 1.13 / 1.16 | 1.16 | 1.00 / 1.25 | B-C 3.37 |
| cclc_x1 | 76.20 | 6.72 x 11.41 = 76.7 | 364 / 417 | 419 / 500 | 1.15 / 1.19 | 1.19 | 0.75 / 0.77 | B-C 0.77 |
| cclc_x2 | 125.19 | 11.04 x 11.41 = 126.0 | 349 / 356 | 526 / 603 | 1.02 / 1.15 | 1.15 | 0.58 / 0.86 | AN-C 1.49 |
| cclc_x4 | 190.51 | 16.80 x 11.41 = 191.7 | 399 / 394 | 648 / 768 | 0.99 / 1.18 | 1.18 | 0.57 / 0.97 | B-C 2.61 |
| cmlc_iso_x1 | 136.08 | 12.00 x 11.41 = 136.9 | 440 / 556 | 452 / 582 | **1.27** / **1.29** | 1.29 | 0.99 / 0.90 | M2-Q 1.90 |
| cmlc_iso_x2 | 212.28 | 18.72 x 11.41 = 213.6 | 506 / 551 | 584 / 640 | 1.09 / 1.10 | 1.10 | 0.90 / 0.91 | M-Q 0.91 |
| cmlc_iso_x4 | 195.96 | 17.28 x 11.41 = 197.2 | 598 / 675 | 634 / 750 | 1.13 / 1.18 | 1.18 | 0.97 / 0.94 | M2-Q 1.07 |
| cmlc_lv_x1 | 130.64 | 11.52 x 11.41 = 131.4 | 363 / 459 | 405 / 540 | **1.26** / **1.33** | 1.33 | 0.82 / 0.84 | M2-Q 1.90 |
| cmlc_x1 | 130.64 | 11.52 x 11.41 = 131.4 | 363 / 459 | 405 / 540 | **1.26** / **1.33** | 1.33 | 0.82 / 0.84 | M2-Q 1.90 |
| cmlc_x2 | 174.18 | 15.36 x 11.41 = 175.3 | 494 / 577 | 538 / 631 | 1.17 / 1.17 | 1.17 | 0.94 / 0.90 | Q-Z1 1.69 |
| cmlc_x4 | 195.96 | 17.28 x 11.41 = 197.2 | 521 / 585 | 587 / 703 | 1.12 / 1.20 | 1.20 | 0.84 / 0.89 | M2-Q 1.07 |
| spblc_iso_x1 | 81.65 | 7.20 x 11.41 = 82.2 | 728 / 831 | 618 / 670 | 1.14 / 1.09 | 1.14 | 1.49 / 1.04 | Y-Z1 0.47 |
| spblc_iso_x2 | 92.53 | 8.16 x 11.41 = 93.1 | 832 / 912 | 744 / 767 | 1.10 / 1.03 | 1.10 | 1.49 / 1.09 | Y-Z1 0.38 |
| spblc_iso_x4 | 136.08 | 12.00 x 11.41 = 136.9 | 909 / 1022 | 741 / 810 | 1.12 / 1.09 | 1.12 | 1.47 / 1.02 | Y-Z3 0.77 |
| spblc_x1 | 65.32 | 5.76 x 11.41 = 65.7 | 509 / 492 | 1001 / 945 | 0.97 / 0.94 | 0.97 | 0.88 / 1.46 | AN-Y 0.24 |
| spblc_x2 | 97.98 | 8.64 x 11.41 = 98.6 | 626 / 610 | 1097 / 1049 | 0.97 / 0.96 | 0.97 | 1.00 / 1.49 | Z1-Z2 0.93 |
| spblc_x4 | 119.75 | 10.56 x 11.41 = 120.5 | 668 / 671 | 1157 / 1185 | 1.01 / 1.02 | 1.02 | 0.96 / 1.49 | Y-Z2 0.78 |
| tgblc_iso_x1 | 92.53 | 8.16 x 11.41 = 93.1 | 741 / 891 | 633 / 728 | **1.20** / 1.15 | 1.20 | 1.59 / 1.13 | Y-Z1 0.47 |
| tgblc_iso_x2 | 103.42 | 9.12 x 11.41 = 104.1 | 845 / 977 | 759 / 825 | 1.16 / 1.09 | 1.16 | 1.60 / 1.17 | Y-Z1 0.38 |
| tgblc_iso_x4 | 146.97 | 12.96 x 11.41 = 147.9 | 921 / 1080 | 757 / 867 | 1.17 / 1.15 | 1.17 | 1.55 / 1.09 | Y-Z3 0.77 |
| tgblc_x1 | 76.20 | 6.72 x 11.41 = 76.7 | 526 / 530 | 1061 / 1033 | 1.01 / 0.97 | 1.01 | 0.95 / 1.60 | AN-VX 0.48 |
| tgblc_x2 | 97.98 | 8.64 x 11.41 = 98.6 | 641 / 694 | 1155 / 1243 | 1.08 / 1.08 | 1.08 | 1.13 / 1.77 | Z1-Z2 0.59 |
| tgblc_x4 | 130.64 | 11.52 x 11.41 = 131.4 | 684 / 682 | 1216 / 1203 | 1.00 / 0.99 | 1.00 | 0.98 / 1.52 | Y-Z2 0.77 |
| tgblcg_iso_x1 | 119.75 | 10.56 x 11.41 = 120.5 | 700 / 1043 | 566 / 704 | **1.49** / **1.24** | 1.49 | 1.87 / 1.09 | F-VX 0.69 |
| tgblcg_iso_x2 | 130.64 | 11.52 x 11.41 = 131.4 | 822 / 1208 | 692 / 835 | **1.47** / **1.21** | 1.47 | 1.97 / 1.19 | F-VX 0.57 |
| tgblcg_iso_x4 | 174.18 | 15.36 x 11.41 = 175.3 | 870 / 1377 | 689 / 951 | **1.58** / **1.38** | 1.58 | 1.98 / 1.20 | Y-Z3 1.85 |
| tgblcg_x1 | 81.65 | 7.20 x 11.41 = 82.2 | 512 / 568 | 1084 / 1157 | 1.11 / 1.07 | 1.11 | 1.02 / 1.79 | TL-Y 0.53 |
| tgblcg_x2 | 108.86 | 9.60 x 11.41 = 109.5 | 626 / 685 | 1175 / 1259 | 1.09 / 1.07 | 1.09 | 1.12 / 1.79 | TL-Z1 0.81 |
| tgblcg_x4 | 141.52 | 12.48 x 11.41 = 142.4 | 669 / 706 | 1241 / 1254 | 1.06 / 1.01 | 1.06 | 1.01 / 1.58 | Y-Z2 0.78 |

## Targets: 51 of 65 met

| target | cell | value | limit | met |
|---|---|---|---|---|
| tplh extracted <= 0.9x sg13g2_LevelUp extracted | cclc_x1 | 417 ps | 503 ps | yes |
| tphl extracted <= 0.9x sg13g2_LevelUp extracted | cclc_x1 | 500 ps | 581 ps | yes |
| area <= 66 um^2 | cclc_x1 | 76.2 um^2 | 66.0 um^2 | **no** |
| tplh extracted/schematic <= 1.20 | cmlc_iso_x1 | 1.27 | 1.20 | **no** |
| tphl extracted/schematic <= 1.20 | cmlc_iso_x1 | 1.29 | 1.20 | **no** |
| tplh extracted/schematic <= 1.20 | cmlc_lv_x1 | 1.26 | 1.20 | **no** |
| tphl extracted/schematic <= 1.20 | cmlc_lv_x1 | 1.33 | 1.20 | **no** |
| tplh extracted/schematic <= 1.20 | cmlc_x1 | 1.26 | 1.20 | **no** |
| tphl extracted/schematic <= 1.20 | cmlc_x1 | 1.33 | 1.20 | **no** |
| tplh extracted/schematic <= 1.20 | tgblc_iso_x1 | 1.20 | 1.20 | **no** |
| tplh extracted/schematic <= 1.20 | tgblcg_iso_x1 | 1.49 | 1.20 | **no** |
| tphl extracted/schematic <= 1.20 | tgblcg_iso_x1 | 1.24 | 1.20 | **no** |
| tplh extracted/schematic <= 1.20 | tgblcg_iso_x2 | 1.47 | 1.20 | **no** |
| tphl extracted/schematic <= 1.20 | tgblcg_iso_x2 | 1.21 | 1.20 | **no** |
| tplh extracted/schematic <= 1.20 | tgblcg_iso_x4 | 1.58 | 1.20 | **no** |
| tphl extracted/schematic <= 1.20 | tgblcg_iso_x4 | 1.38 | 1.20 | **no** |

The 1.20x penalty rows are listed above only where missed; converters that meet it on both edges: cclc_iso_x1, cclc_iso_x2, cclc_iso_x4, cclc_x1, cclc_x2, cclc_x4, cmlc_iso_x2, cmlc_iso_x4, cmlc_x2, cmlc_x4, spblc_iso_x1, spblc_iso_x2, spblc_iso_x4, spblc_x1, spblc_x2, spblc_x4, tgblc_iso_x2, tgblc_iso_x4, tgblc_x1, tgblc_x2, tgblc_x4, tgblcg_x1, tgblcg_x2, tgblcg_x4.

## Per cell

### sg13g2_LevelUp

Wire length um (Metal1 / Metal2): A 10.4 / 13.0, net2 9.8 / 13.4, Y 7.0 / 6.6, VSS 11.7 / 0.0, VDDH 10.8 / 0.0, VDDL 8.9 / 0.0, net4 7.3 / 0.0, net3 6.5 / 0.0, SUB! 0.0 / 0.0.

Largest signal couplings fF: A-net2 1.056, net3-net4 0.377, Y-net4 0.241, net2-net3 0.170, A-net4 0.155.

Total C-card cap per signal net fF: A 3.74, net2 3.24, net4 2.24, Y 1.35, net3 1.17.

Kit LVS of the cut cell against its CDL: mismatch (the ptap1 substrate-tie resistor: SG13G2 kit notes, "The kit's level shifters as measurement references"); the nets pair by name, which is all the wire lengths use.

### cclc_iso_x1

Wire length um (Metal1 / Metal2): VDDH 19.3 / 0.0, VDDL 11.7 / 7.5, DN 9.4 / 9.5, VSS 18.0 / 0.0, B 9.4 / 4.1, D 4.8 / 7.6, C 6.1 / 4.0, ENB 4.1 / 3.4, Y 4.8 / 1.0, A 3.3 / 1.3, EN 0.8 / 0.0, NP1 0.0 / 0.0, NP2 0.0 / 0.0.

Largest signal couplings fF: C-DN 0.810, A-DN 0.767, B-Y 0.706, D-DN 0.586, B-D 0.579.

Total C-card cap per signal net fF: DN 4.43, B 2.88, C 2.30, D 2.26, A 1.64, ENB 1.63, Y 1.15, EN 0.40, NP2 0.06, NP1 0.03.

### cclc_iso_x2

Wire length um (Metal1 / Metal2): VDDH 30.9 / 0.0, VDDL 16.5 / 12.3, VSS 27.9 / 0.0, C 15.2 / 11.2, DN 10.5 / 13.0, B 15.5 / 6.6, D 8.4 / 6.6, Y 4.9 / 4.0, ENB 4.1 / 3.4, A 3.3 / 1.3, EN 0.8 / 0.0, NP1 0.0 / 0.0, NP2 0.0 / 0.0.

Largest signal couplings fF: B-C 2.253, C-DN 1.334, B-D 0.982, A-DN 0.767, C-Y 0.620.

Total C-card cap per signal net fF: C 6.25, B 5.74, DN 5.27, D 3.25, Y 2.03, A 1.64, ENB 1.63, EN 0.40, NP1 0.06, NP2 0.03.

### cclc_iso_x4

Wire length um (Metal1 / Metal2): VDDH 43.2 / 0.0, VDDL 21.3 / 17.1, C 20.2 / 16.2, VSS 36.1 / 0.0, DN 12.9 / 20.1, B 20.8 / 11.7, D 14.8 / 13.8, Y 11.7 / 5.7, ENB 4.1 / 3.4, A 3.3 / 1.3, EN 0.8 / 0.0, NP1 0.0 / 0.0, NP2 0.0 / 0.0.

Largest signal couplings fF: B-C 3.371, C-DN 1.972, B-D 1.888, B-Y 1.019, C-Y 0.954.

Total C-card cap per signal net fF: B 9.30, C 9.05, DN 7.63, D 6.47, Y 3.80, A 1.64, ENB 1.63, EN 0.40, NP2 0.06, NP1 0.03.

### cclc_x1

Wire length um (Metal1 / Metal2): VDDL 8.4 / 7.0, VSS 15.2 / 0.0, VDDH 14.1 / 0.0, B 8.1 / 5.2, AN 7.5 / 4.9, A 2.3 / 6.8, C 4.7 / 3.2, Y 4.8 / 2.3.

Largest signal couplings fF: B-C 0.770, AN-C 0.654, C-Y 0.463, A-AN 0.410, A-B 0.394.

Total C-card cap per signal net fF: B 2.73, AN 2.54, C 2.38, A 2.02, Y 1.30.

### cclc_x2

Wire length um (Metal1 / Metal2): VSS 24.5 / 0.0, VDDL 12.7 / 11.3, AN 13.4 / 9.4, B 13.6 / 9.0, VDDH 20.6 / 0.0, C 9.2 / 6.1, A 3.6 / 8.5, Y 4.8 / 2.7.

Largest signal couplings fF: AN-C 1.489, B-C 1.153, B-Y 0.961, A-B 0.757, A-AN 0.383.

Total C-card cap per signal net fF: B 4.99, AN 4.63, C 3.64, A 2.84, Y 1.56.

### cclc_x4

Wire length um (Metal1 / Metal2): B 20.3 / 16.6, VDDL 18.5 / 17.1, VSS 33.7 / 0.0, VDDH 31.3 / 0.0, AN 15.1 / 12.5, C 13.4 / 10.7, A 7.2 / 10.2, Y 11.6 / 5.7.

Largest signal couplings fF: B-C 2.605, AN-C 2.156, A-B 1.548, C-Y 1.020, B-Y 0.877.

Total C-card cap per signal net fF: B 8.54, C 6.84, AN 5.94, A 4.06, Y 3.24.

### cmlc_iso_x1

Wire length um (Metal1 / Metal2): VDDL 17.9 / 12.3, D 6.1 / 23.8, VDDH 28.7 / 0.0, VSS 27.0 / 0.0, Q 11.7 / 10.5, M2 9.0 / 11.4, DN 7.6 / 11.2, M 8.8 / 8.4, Y 5.2 / 10.5, QC 6.4 / 3.9, X2 4.1 / 5.0, ENB 4.6 / 4.2, A 2.5 / 1.3, EN 0.8 / 0.0, X 0.0 / 0.0, NP1 0.0 / 0.0, NP2 0.0 / 0.0.

Largest signal couplings fF: M2-Q 1.903, M2-Y 1.676, D-Y 1.444, D-DN 1.034, Q-QC 0.870.

Total C-card cap per signal net fF: Q 6.17, D 6.12, M2 5.09, DN 4.38, Y 4.06, M 2.85, QC 2.76, ENB 1.74, X2 1.41, A 1.20, EN 0.41, NP2 0.06, X 0.05, NP1 0.03.

### cmlc_iso_x2

Wire length um (Metal1 / Metal2): VDDH 44.6 / 0.0, VDDL 24.6 / 19.0, VSS 40.5 / 0.0, D 14.7 / 11.3, Q 14.3 / 10.4, DN 6.3 / 17.6, QC 10.9 / 8.9, Z1 7.3 / 6.9, M2 7.9 / 6.1, Y 9.7 / 2.1, Z2 6.9 / 4.2, M 6.2 / 4.0, ENB 5.2 / 3.4, X2 2.6 / 2.7, A 2.5 / 1.3, EN 1.0 / 0.0, X 0.0 / 0.0, NP1 0.0 / 0.0, NP2 0.0 / 0.0.

Largest signal couplings fF: M-Q 0.912, Q-QC 0.831, Y-Z2 0.774, D-Q 0.717, Z1-Z2 0.682.

Total C-card cap per signal net fF: Q 5.54, D 5.17, DN 3.91, QC 3.81, Z1 3.53, Z2 3.44, M2 2.63, M 2.26, ENB 1.78, Y 1.67, A 1.23, X2 1.07, EN 0.46, NP2 0.06, X 0.04, NP1 0.03.

### cmlc_iso_x4

Wire length um (Metal1 / Metal2): VDDH 43.2 / 0.0, VDDL 23.1 / 17.6, VSS 39.2 / 0.0, Q 9.2 / 9.2, D 10.3 / 7.5, DN 7.6 / 8.7, Z1 7.3 / 7.9, M2 8.0 / 7.1, X2 2.5 / 9.7, M 6.8 / 5.4, Y 9.7 / 2.1, Z2 6.9 / 4.2, QC 6.4 / 4.4, ENB 4.1 / 3.4, A 3.3 / 1.3, EN 0.8 / 0.0, X 0.0 / 0.0, NP1 0.0 / 0.0, NP2 0.0 / 0.0.

Largest signal couplings fF: M2-Q 1.068, Q-Z1 0.959, X2-Z1 0.892, A-DN 0.778, Y-Z2 0.774.

Total C-card cap per signal net fF: Q 4.98, Z1 4.47, DN 3.86, D 3.68, Z2 3.44, M2 3.02, QC 2.69, X2 2.45, M 2.38, ENB 1.71, Y 1.67, A 1.64, EN 0.40, NP2 0.06, X 0.05, NP1 0.03.

### cmlc_lv_x1

Wire length um (Metal1 / Metal2): VDDH 28.2 / 0.0, VDDL 13.2 / 11.8, Q 11.7 / 10.5, VSS 21.6 / 0.0, M2 9.0 / 11.4, A 5.9 / 13.8, M 8.8 / 8.4, Y 5.2 / 10.5, AN 6.8 / 6.5, QC 6.4 / 3.9, X2 2.5 / 5.0, X 0.0 / 0.0.

Largest signal couplings fF: M2-Q 1.903, M2-Y 1.676, A-X2 0.963, A-AN 0.944, Q-QC 0.869.

Total C-card cap per signal net fF: Q 6.25, M2 5.09, A 4.86, Y 3.69, M 2.90, AN 2.77, QC 2.77, X2 2.13, X 0.05.

### cmlc_x1

Wire length um (Metal1 / Metal2): VDDH 28.2 / 0.0, VDDL 13.2 / 11.8, Q 11.7 / 10.5, VSS 21.6 / 0.0, M2 9.0 / 11.4, A 5.9 / 13.8, M 8.8 / 8.4, Y 5.2 / 10.5, AN 6.8 / 6.5, QC 6.4 / 3.9, X2 2.5 / 5.0, X 0.0 / 0.0.

Largest signal couplings fF: M2-Q 1.903, M2-Y 1.676, A-X2 0.963, A-AN 0.944, Q-QC 0.869.

Total C-card cap per signal net fF: Q 6.25, M2 5.09, A 4.86, Y 3.69, M 2.90, AN 2.77, QC 2.77, X2 2.13, X 0.05.

### cmlc_x2

Wire length um (Metal1 / Metal2): VDDH 38.9 / 0.0, VDDL 17.1 / 15.7, VSS 30.7 / 0.0, Q 11.7 / 9.2, Z1 7.3 / 11.0, A 7.9 / 9.8, AN 5.8 / 11.1, QC 8.9 / 7.9, X2 2.5 / 10.5, M2 6.3 / 4.1, M 5.6 / 4.4, Z2 5.6 / 2.6, Y 4.4 / 0.0, X 0.0 / 0.0.

Largest signal couplings fF: Q-Z1 1.688, X2-Z1 1.297, AN-X2 1.001, A-AN 0.953, Z1-Z2 0.701.

Total C-card cap per signal net fF: Q 5.56, Z1 5.45, A 4.21, AN 3.64, X2 3.27, QC 3.26, Z2 2.29, M2 1.97, M 1.89, Y 0.71, X 0.05.

### cmlc_x4

Wire length um (Metal1 / Metal2): VDDH 43.2 / 0.0, VDDL 19.0 / 17.6, VSS 34.3 / 0.0, Q 9.2 / 9.2, A 7.9 / 9.4, Z1 7.3 / 7.9, M2 8.0 / 7.1, X2 2.5 / 9.7, M 6.8 / 5.4, Y 9.7 / 2.1, Z2 6.9 / 4.2, QC 6.4 / 4.4, AN 5.8 / 4.4, X 0.0 / 0.0.

Largest signal couplings fF: M2-Q 1.068, Q-Z1 0.959, X2-Z1 0.892, Y-Z2 0.774, Z1-Z2 0.682.

Total C-card cap per signal net fF: Q 4.98, Z1 4.47, A 3.63, Z2 3.44, M2 3.02, QC 2.69, X2 2.45, M 2.38, AN 1.98, Y 1.67, X 0.05.

### spblc_iso_x1

Wire length um (Metal1 / Metal2): VDDL 10.2 / 7.5, VSS 16.5 / 0.0, DN 5.6 / 9.0, VDDH 14.6 / 0.0, F 4.0 / 1.4, ENB 3.2 / 2.2, Z1 3.4 / 1.4, Y 4.4 / 0.0, A 1.0 / 0.0, EN 0.8 / 0.0, VX 0.6 / 0.0, S1 0.0 / 0.0, NP 0.0 / 0.0.

Largest signal couplings fF: Y-Z1 0.473, A-DN 0.273, F-Z1 0.235, DN-F 0.201, EN-ENB 0.175.

Total C-card cap per signal net fF: DN 2.64, Z1 1.35, F 1.12, ENB 0.87, Y 0.77, A 0.55, EN 0.40, VX 0.07, NP 0.06, S1 0.00.

### spblc_iso_x2

Wire length um (Metal1 / Metal2): VDDL 11.2 / 8.5, VSS 19.2 / 0.0, VDDH 17.9 / 0.0, DN 5.6 / 9.0, Z1 4.1 / 2.2, F 4.0 / 1.4, ENB 3.2 / 2.2, Y 4.4 / 0.0, A 1.0 / 0.0, EN 0.8 / 0.0, VX 0.6 / 0.0, S1 0.0 / 0.0, NP 0.0 / 0.0.

Largest signal couplings fF: Y-Z1 0.377, A-DN 0.273, F-Z1 0.236, DN-F 0.201, EN-ENB 0.175.

Total C-card cap per signal net fF: DN 2.64, Z1 1.73, F 1.11, ENB 0.87, Y 0.72, A 0.55, EN 0.40, VX 0.07, NP 0.06, S1 0.00.

### spblc_iso_x4

Wire length um (Metal1 / Metal2): VDDL 15.0 / 12.3, VSS 26.4 / 0.0, VDDH 26.4 / 0.0, DN 5.6 / 9.0, Y 9.7 / 2.1, Z3 6.9 / 4.2, Z2 4.4 / 2.2, F 4.0 / 1.4, ENB 3.2 / 2.2, Z1 3.4 / 1.4, A 1.0 / 0.0, EN 0.8 / 0.0, VX 0.6 / 0.0, S1 0.0 / 0.0, NP 0.0 / 0.0.

Largest signal couplings fF: Y-Z3 0.765, Z1-Z2 0.522, Z2-Z3 0.481, A-DN 0.273, F-Z1 0.236.

Total C-card cap per signal net fF: Z3 3.36, DN 2.64, Z2 1.68, Y 1.67, Z1 1.31, F 1.12, ENB 0.87, A 0.55, EN 0.40, VX 0.07, NP 0.06, S1 0.00.

### spblc_x1

Wire length um (Metal1 / Metal2): VDDH 10.8 / 0.0, VSS 9.7 / 0.0, AN 4.0 / 1.4, A 2.3 / 2.8, Y 4.4 / 0.0, VX 0.6 / 0.0, S1 0.0 / 0.0.

Largest signal couplings fF: AN-Y 0.237, A-AN 0.181, A-VX 0.025, AN-VX 0.019, A-Y 0.000.

Total C-card cap per signal net fF: A 1.40, AN 1.20, Y 0.57, VX 0.07, S1 0.00.

### spblc_x2

Wire length um (Metal1 / Metal2): VDDH 18.2 / 0.0, VSS 16.0 / 0.0, Z2 5.6 / 2.6, Z1 5.7 / 1.4, AN 4.0 / 1.4, A 2.3 / 2.8, Y 4.4 / 0.0, VX 0.6 / 0.0, S1 0.0 / 0.0.

Largest signal couplings fF: Z1-Z2 0.931, Y-Z2 0.348, AN-Z1 0.268, A-AN 0.183, Y-Z1 0.032.

Total C-card cap per signal net fF: Z2 2.38, Z1 1.87, A 1.40, AN 1.21, Y 0.72, VX 0.07, S1 0.00.

### spblc_x4

Wire length um (Metal1 / Metal2): VDDH 20.3 / 0.0, VSS 19.7 / 0.0, Y 9.7 / 2.1, Z2 6.9 / 4.2, Z1 6.0 / 2.6, AN 4.2 / 1.4, A 2.3 / 2.8, VX 0.6 / 0.0, S1 0.0 / 0.0.

Largest signal couplings fF: Y-Z2 0.775, AN-Z1 0.741, Z1-Z2 0.638, A-AN 0.230, AN-Z2 0.026.

Total C-card cap per signal net fF: Z2 3.36, Z1 2.45, Y 1.62, AN 1.59, A 1.45, VX 0.07, S1 0.00.

### tgblc_iso_x1

Wire length um (Metal1 / Metal2): VDDH 20.1 / 5.2, VDDL 11.2 / 8.5, VSS 17.5 / 0.0, DN 5.0 / 8.1, F 4.9 / 2.8, ENB 3.2 / 2.2, VX 3.3 / 1.8, Z1 3.4 / 1.4, Y 4.4 / 0.0, A 1.0 / 0.0, EN 0.8 / 0.0, NP 0.0 / 0.0.

Largest signal couplings fF: Y-Z1 0.473, DN-VX 0.362, A-DN 0.274, F-VX 0.261, F-Z1 0.199.

Total C-card cap per signal net fF: DN 2.78, F 1.71, Z1 1.35, ENB 0.87, VX 0.84, Y 0.77, A 0.55, EN 0.40, NP 0.06.

### tgblc_iso_x2

Wire length um (Metal1 / Metal2): VDDH 23.4 / 5.2, VDDL 12.2 / 9.4, VSS 20.2 / 0.0, DN 5.0 / 8.1, F 4.9 / 2.8, Z1 4.1 / 2.2, ENB 3.2 / 2.2, VX 3.3 / 1.8, Y 4.4 / 0.0, A 1.0 / 0.0, EN 0.8 / 0.0, NP 0.0 / 0.0.

Largest signal couplings fF: Y-Z1 0.377, DN-VX 0.362, A-DN 0.274, F-VX 0.261, F-Z1 0.200.

Total C-card cap per signal net fF: DN 2.78, Z1 1.73, F 1.70, ENB 0.87, VX 0.84, Y 0.72, A 0.55, EN 0.40, NP 0.06.

### tgblc_iso_x4

Wire length um (Metal1 / Metal2): VDDH 31.9 / 5.2, VDDL 16.0 / 13.3, VSS 27.4 / 0.0, DN 5.0 / 8.1, Y 9.7 / 2.1, Z3 6.9 / 4.2, F 4.9 / 2.8, Z2 4.4 / 2.2, ENB 3.2 / 2.2, VX 3.3 / 1.8, Z1 3.4 / 1.4, A 1.0 / 0.0, EN 0.8 / 0.0, NP 0.0 / 0.0.

Largest signal couplings fF: Y-Z3 0.765, Z1-Z2 0.522, Z2-Z3 0.481, DN-VX 0.362, A-DN 0.274.

Total C-card cap per signal net fF: Z3 3.35, DN 2.78, F 1.71, Z2 1.68, Y 1.67, Z1 1.31, ENB 0.87, VX 0.84, A 0.55, EN 0.40, NP 0.06.

### tgblc_x1

Wire length um (Metal1 / Metal2): VDDH 16.5 / 5.0, VSS 10.6 / 0.0, AN 4.5 / 2.8, VX 3.3 / 1.8, Y 4.4 / 0.0, A 2.3 / 2.1.

Largest signal couplings fF: AN-VX 0.484, A-AN 0.247, AN-Y 0.158, A-VX 0.074, VX-Y 0.025.

Total C-card cap per signal net fF: AN 1.86, A 1.52, VX 0.78, Y 0.53.

### tgblc_x2

Wire length um (Metal1 / Metal2): VDDH 19.5 / 1.3, VSS 14.3 / 0.0, AN 5.3 / 5.5, Z1 6.2 / 3.4, Z2 5.6 / 2.6, A 4.8 / 2.1, VX 3.3 / 2.9, Y 4.4 / 0.0.

Largest signal couplings fF: Z1-Z2 0.589, A-VX 0.420, A-AN 0.365, AN-VX 0.356, Y-Z2 0.344.

Total C-card cap per signal net fF: AN 2.38, Z1 2.22, Z2 2.14, A 1.96, VX 0.99, Y 0.74.

### tgblc_x4

Wire length um (Metal1 / Metal2): VDDH 28.3 / 5.0, VSS 20.6 / 0.0, Y 9.7 / 2.1, Z2 6.9 / 4.2, Z1 7.0 / 2.6, AN 4.5 / 2.8, VX 3.3 / 1.8, A 2.3 / 2.1.

Largest signal couplings fF: Y-Z2 0.765, Z1-Z2 0.729, AN-VX 0.479, AN-Z1 0.355, A-AN 0.247.

Total C-card cap per signal net fF: Z2 3.44, Z1 2.35, AN 1.97, Y 1.67, A 1.52, VX 0.79.

### tgblcg_iso_x1

Wire length um (Metal1 / Metal2): VDDH 24.8 / 6.4, VDDL 13.6 / 10.9, VSS 21.5 / 0.0, TL 3.0 / 8.6, DN 4.3 / 6.4, F 5.9 / 2.8, Z1 3.9 / 2.2, VX 3.8 / 1.8, ENB 3.2 / 2.2, Y 4.4 / 0.0, NB 2.2 / 0.9, A 1.0 / 0.0, EN 0.8 / 0.0, NP 0.0 / 0.0.

Largest signal couplings fF: F-VX 0.693, F-TL 0.464, NB-TL 0.327, F-Z1 0.309, Y-Z1 0.274.

Total C-card cap per signal net fF: F 2.75, TL 2.62, DN 1.82, Z1 1.68, VX 1.07, NB 0.89, ENB 0.87, Y 0.84, A 0.55, EN 0.40, NP 0.06.

### tgblcg_iso_x2

Wire length um (Metal1 / Metal2): VDDH 26.3 / 5.1, VDDL 14.6 / 11.8, VSS 24.2 / 0.0, F 10.2 / 7.1, TL 2.9 / 8.1, DN 4.3 / 6.4, VX 3.5 / 6.7, Z1 4.1 / 2.2, ENB 3.2 / 1.4, Y 4.3 / 0.0, NB 2.5 / 0.9, A 1.0 / 0.0, EN 0.8 / 0.0, NP 0.0 / 0.0.

Largest signal couplings fF: F-VX 0.570, Y-Z1 0.367, F-Z1 0.346, A-DN 0.273, DN-F 0.171.

Total C-card cap per signal net fF: F 3.05, TL 2.25, Z1 1.98, DN 1.78, VX 1.38, ENB 0.83, NB 0.77, Y 0.75, A 0.55, EN 0.40, NP 0.06.

### tgblcg_iso_x4

Wire length um (Metal1 / Metal2): VDDH 34.8 / 1.3, VDDL 18.4 / 15.7, VSS 31.5 / 0.0, Z3 14.4 / 12.5, Y 10.7 / 14.0, DN 5.8 / 13.3, TL 3.0 / 9.9, F 5.9 / 2.8, Z1 5.7 / 2.8, Z2 3.9 / 2.2, ENB 3.7 / 1.4, VX 3.3 / 1.8, NB 2.2 / 0.9, A 1.0 / 0.0, EN 1.0 / 0.0, NP 0.0 / 0.0.

Largest signal couplings fF: Y-Z3 1.848, DN-Y 0.720, TL-Y 0.623, F-Z1 0.512, DN-Z3 0.472.

Total C-card cap per signal net fF: Z3 6.20, Y 4.57, DN 3.73, TL 2.82, F 2.66, Z1 2.04, Z2 1.82, VX 1.15, ENB 1.07, NB 0.78, A 0.55, EN 0.47, NP 0.06.

### tgblcg_x1

Wire length um (Metal1 / Metal2): VDDH 15.3 / 1.0, VSS 11.1 / 0.0, AN 6.6 / 3.7, Y 4.8 / 4.7, TL 3.0 / 5.4, VX 3.3 / 1.8, NB 2.2 / 0.9, A 1.4 / 0.0.

Largest signal couplings fF: TL-Y 0.531, AN-VX 0.412, TL-VX 0.314, A-AN 0.309, A-VX 0.262.

Total C-card cap per signal net fF: AN 2.28, TL 1.95, Y 1.34, VX 1.14, A 0.99, NB 0.74.

### tgblcg_x2

Wire length um (Metal1 / Metal2): VDDH 21.6 / 0.0, VSS 15.2 / 0.0, Z1 5.7 / 6.5, TL 3.0 / 7.9, AN 6.6 / 3.7, Z2 7.4 / 2.6, VX 3.3 / 1.8, Y 4.4 / 0.0, NB 2.2 / 0.9, A 1.4 / 0.0.

Largest signal couplings fF: TL-Z1 0.812, Y-Z2 0.662, AN-VX 0.412, Z1-Z2 0.320, TL-VX 0.314.

Total C-card cap per signal net fF: Z2 2.83, Z1 2.47, TL 2.45, AN 2.29, VX 1.14, Y 0.99, A 0.98, NB 0.73.

### tgblcg_x4

Wire length um (Metal1 / Metal2): VDDH 27.3 / 1.3, VSS 23.2 / 0.0, Z1 6.5 / 6.5, Y 9.7 / 2.1, Z2 6.9 / 4.2, AN 6.6 / 3.8, VX 5.5 / 3.2, TL 3.0 / 2.4, NB 2.5 / 0.9, A 0.8 / 0.0.

Largest signal couplings fF: Y-Z2 0.775, Z1-Z2 0.619, TL-Z1 0.604, AN-VX 0.500, NB-Z1 0.203.

Total C-card cap per signal net fF: Z2 3.36, Z1 3.09, AN 2.33, Y 1.62, VX 1.53, TL 1.45, NB 0.87, A 0.73.

## Reproduce

- `python -m tide_step.studies.quality -j 8` (needs build/cells from `make signoff`; reuses its LVS databases when newer than the GDS); `make quality` does the same.
- tests: `.venv/bin/pytest -q tests/test_quality.py`.
