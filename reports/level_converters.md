# Level-up converters 1.2 V -> 3.3 V (CCLC, TGBLC, TGBLC-G, SPBLC, CMLC) against sg13g2_LevelUp

Written by `python -m tide_step.studies.converters --corners typ,slow,fast -j 2` (915 s of simulation). Schematic-level ngspice with the kit's models (tide_step.charz.sim), except the rows *sg13g2_LevelUp extracted*: the kit's layout cut from sg13g2_io.gds and Magic-extracted by our own recipe (tide_step.charz.kitref; a measurement reference, never shipped). Extraction convention: extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; schematics with the kit default pre_layout=1. Our cells extracted against their schematics: reports/layout_quality.md. Corners: typ = mos_tt, 25 C, VDDL 1.2 V, VDDH 3.3 V, slow = mos_ss, 125 C, VDDL 1.08 V, VDDH 3.0 V, fast = mos_ff, -40 C, VDDL 1.32 V, VDDH 3.6 V.

**Conversion criterion.** A: 0 <-> VDDL square wave, 50 ps edges, 25 MHz (A held 20 ns per state), one preconditioning cycle, second cycle measured. The cell converts if Y passes 0.9*VDDH within 5 ns of A's rising 50 % point and 0.1*VDDH within 5 ns of its falling 50 % point, and Y sits above 0.9*VDDH / below 0.1*VDDH over the last 2 ns of each state. Load: X1 4*Cin(inv_hv_x1), X2 8*, X4 16*.

Cin(inv_hv_x1) = 4.91 fF (typ, 3.3 V), so loads are X1 19.6 fF, X2 39.3 fF, X4 78.6 fF; sg13g2_LevelUp is benched at each of them. Cin of A = charge drawn from the A source over its rising edge / VDDL; sg13g2_inv_1 for reference: 3.75 fF.

Definitions: tPLH/tPHL A 50 % -> Y 50 %; tr/tf 10-90 % of Y; E = energy per edge drawn from the supply over the following 20 ns state minus that state's static current (static shown apart; a rising Y's E(VDDH) includes the load's C*VDDH^2, 214 fJ at X1; a small negative E(VDDL) is charge pushed back into VDDL through gate-drain coupling); I = static supply current averaged over the last 2 ns of the state; VX = virtual supply of the front inverter; VDDL min = lowest VDDL (A swing = VDDL, VDDH 3.3 V, typ, no mismatch) that still meets the criterion, bisection to 10 mV. Area from build/cells/<cell>.gds (prBoundary 189/4; `tide-step synth`), n/a if not built; sg13g2_LevelUp: its cell bounding box in sg13g2_io.gds (it has no prBoundary), 4.75 x 20.04 um.

sg13g2_LevelUp pins (sg13g2_io.spi): `vdd iovdd vss i o` = VDDL VDDH VSS A Y; a cross-coupled shifter with a 2.75/4.75 lv input inverter, MN 1.9/0.45, MP 0.3/0.45 and a 1.9/3.9 output inverter.

Down-shifters 3.3 V -> 1.2 V (dnlc_x1/x2/x4) against sg13g2_LevelDown: reports/down_shifters.md (`make downstudy`).

## Typical corner (tt, 25 C, 1.2 / 3.3 V)

### CCLC

| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ | I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cclc_x1 | 76.20 | yes/yes/yes | 0.36 | 0.42 | 0.27/0.20 | 364/93 | -1/24 | 0.569 pA | 0.793 pA | 45.1 pA/33.9 pA | - | 0.911 | 10.18 |
| cclc_x2 | 125.19 | yes/yes/yes | 0.35 | 0.53 | 0.26/0.23 | 707/180 | -1/39 | 0.787 pA | 1.34 pA | 45.1 pA/33.9 pA | - | 0.935 | 16.51 |
| cclc_x4 | 190.51 | yes/yes/yes | 0.40 | 0.65 | 0.27/0.25 | 1343/362 | -1/56 | 1.16 pA | 2.21 pA | 45.1 pA/33.9 pA | - | 0.943 | 22.83 |
| cclc_iso_x1 | 81.65 | yes/yes/yes | 0.47 | 0.52 | 0.28/0.20 | 381/121 | 12/38 | 0.569 pA | 0.793 pA | 185 pA/195 pA | - | 0.919 | 5.81 |
| cclc_iso_x2 | 136.08 | yes/yes/yes | 0.51 | 0.68 | 0.28/0.24 | 759/267 | 21/59 | 0.787 pA | 1.34 pA | 185 pA/195 pA | - | 0.943 | 5.82 |
| cclc_iso_x4 | 190.51 | yes/yes/yes | 0.62 | 0.86 | 0.30/0.25 | 1461/541 | 31/80 | 1.16 pA | 2.21 pA | 185 pA/195 pA | - | 0.95 | 5.82 |
| sg13g2_LevelUp @X1 load | 95.19 | yes/yes/yes | 0.57 | 0.66 | 0.22/0.24 | 532/317 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X1 load | 95.19 | yes/yes/yes | 0.56 | 0.65 | 0.23/0.22 | 539/295 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.02 |
| sg13g2_LevelUp @X2 load | 95.19 | yes/yes/yes | 0.62 | 0.72 | 0.29/0.31 | 729/294 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X2 load | 95.19 | yes/yes/yes | 0.61 | 0.70 | 0.30/0.28 | 736/276 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.01 |
| sg13g2_LevelUp @X4 load | 95.19 | yes/yes/yes | 0.71 | 0.81 | 0.44/0.42 | 1138/272 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.84 |
| sg13g2_LevelUp extracted @X4 load | 95.19 | yes/yes/yes | 0.70 | 0.79 | 0.44/0.40 | 1145/259 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.00 |

### TGBLC

| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ | I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_x1 | 76.20 | yes/yes/yes | 0.53 | 1.06 | 0.29/0.52 | 260/164 | 0/0 | 4.76 uA | 0.476 pA | 0/0 | 2.58 | 0.857 | 6.91 |
| tgblc_x2 | 97.98 | yes/yes/yes | 0.64 | 1.15 | 0.22/0.18 | 612/325 | 0/0 | 4.76 uA | 1.29 pA | 0/0 | 2.58 | 0.849 | 6.91 |
| tgblc_x4 | 130.64 | yes/yes/yes | 0.68 | 1.22 | 0.23/0.18 | 1161/452 | 0/0 | 4.76 uA | 2.05 pA | 0/0 | 2.58 | 0.849 | 6.91 |
| tgblc_iso_x1 | 92.53 | yes/yes/yes | 0.74 | 0.63 | 0.24/0.21 | 319/44 | -1/16 | 0.338 pA | 4.35 uA | 88 pA/93.1 pA | 3.30 | 0.833 | 3.73 |
| tgblc_iso_x2 | 103.42 | yes/yes/yes | 0.85 | 0.76 | 0.27/0.26 | 585/104 | -1/16 | 0.427 pA | 4.35 uA | 88 pA/93.1 pA | 3.30 | 0.841 | 3.73 |
| tgblc_iso_x4 | 146.97 | yes/yes/yes | 0.92 | 0.76 | 0.24/0.20 | 1151/232 | -1/16 | 1.05 pA | 4.35 uA | 88 pA/93.1 pA | 3.30 | 0.833 | 3.73 |
| sg13g2_LevelUp @X1 load | 95.19 | yes/yes/yes | 0.57 | 0.66 | 0.22/0.24 | 532/317 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X1 load | 95.19 | yes/yes/yes | 0.56 | 0.65 | 0.23/0.22 | 539/295 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.02 |
| sg13g2_LevelUp @X2 load | 95.19 | yes/yes/yes | 0.62 | 0.72 | 0.29/0.31 | 729/294 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X2 load | 95.19 | yes/yes/yes | 0.61 | 0.70 | 0.30/0.28 | 736/276 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.01 |
| sg13g2_LevelUp @X4 load | 95.19 | yes/yes/yes | 0.71 | 0.81 | 0.44/0.42 | 1138/272 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.84 |
| sg13g2_LevelUp extracted @X4 load | 95.19 | yes/yes/yes | 0.70 | 0.79 | 0.44/0.40 | 1145/259 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.00 |

### TGBLC-G

| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ | I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblcg_x1 | 81.65 | yes/yes/yes | 0.51 | 1.08 | 0.30/0.60 | 266/185 | 0/0 | 6.86 uA | 0.476 pA | 0/0 | 2.67 | 0.88 | 3.18 |
| tgblcg_x2 | 108.86 | yes/yes/yes | 0.63 | 1.17 | 0.22/0.19 | 620/352 | 0/0 | 6.86 uA | 1.29 pA | 0/0 | 2.67 | 0.872 | 3.18 |
| tgblcg_x4 | 141.52 | yes/yes/yes | 0.67 | 1.24 | 0.23/0.18 | 1169/483 | 0/0 | 6.86 uA | 2.05 pA | 0/0 | 2.67 | 0.872 | 3.18 |
| tgblcg_iso_x1 | 119.75 | yes/yes/yes | 0.70 | 0.57 | 0.25/0.21 | 321/51 | -1/10 | 0.338 pA | 5.39 uA | 88 pA/93.1 pA | 3.30 | 0.833 | 3.71 |
| tgblcg_iso_x2 | 130.64 | yes/yes/yes | 0.82 | 0.69 | 0.28/0.26 | 592/112 | -1/10 | 0.427 pA | 5.39 uA | 88 pA/93.1 pA | 3.30 | 0.833 | 3.71 |
| tgblcg_iso_x4 | 174.18 | yes/yes/yes | 0.87 | 0.69 | 0.24/0.20 | 1152/239 | -1/10 | 1.05 pA | 5.39 uA | 88 pA/93.1 pA | 3.30 | 0.833 | 3.71 |
| sg13g2_LevelUp @X1 load | 95.19 | yes/yes/yes | 0.57 | 0.66 | 0.22/0.24 | 532/317 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X1 load | 95.19 | yes/yes/yes | 0.56 | 0.65 | 0.23/0.22 | 539/295 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.02 |
| sg13g2_LevelUp @X2 load | 95.19 | yes/yes/yes | 0.62 | 0.72 | 0.29/0.31 | 729/294 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X2 load | 95.19 | yes/yes/yes | 0.61 | 0.70 | 0.30/0.28 | 736/276 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.01 |
| sg13g2_LevelUp @X4 load | 95.19 | yes/yes/yes | 0.71 | 0.81 | 0.44/0.42 | 1138/272 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.84 |
| sg13g2_LevelUp extracted @X4 load | 95.19 | yes/yes/yes | 0.70 | 0.79 | 0.44/0.40 | 1145/259 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.00 |

### SPBLC

| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ | I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| spblc_x1 | 65.32 | yes/yes/yes | 0.51 | 1.00 | 0.29/0.50 | 258/154 | 0/0 | 4.95 uA | 0.472 pA | 0/0 | 2.59 | 0.864 | 7.00 |
| spblc_x2 | 97.98 | yes/yes/yes | 0.63 | 1.10 | 0.22/0.18 | 610/314 | 0/0 | 4.95 uA | 1.28 pA | 0/0 | 2.59 | 0.849 | 7.00 |
| spblc_x4 | 119.75 | yes/yes/yes | 0.67 | 1.16 | 0.23/0.18 | 1158/440 | 0/0 | 4.95 uA | 2.05 pA | 0/0 | 2.59 | 0.857 | 7.00 |
| spblc_iso_x1 | 81.65 | yes/yes/yes | 0.73 | 0.62 | 0.24/0.21 | 317/42 | -1/16 | 0.334 pA | 4.17 uA | 88 pA/93.1 pA | 3.30 | 0.833 | 3.73 |
| spblc_iso_x2 | 92.53 | yes/yes/yes | 0.83 | 0.74 | 0.27/0.26 | 583/103 | -1/16 | 0.424 pA | 4.17 uA | 88 pA/93.1 pA | 3.30 | 0.833 | 3.73 |
| spblc_iso_x4 | 136.08 | yes/yes/yes | 0.91 | 0.74 | 0.24/0.20 | 1150/230 | -1/16 | 1.05 pA | 4.17 uA | 88 pA/93.1 pA | 3.30 | 0.825 | 3.73 |
| sg13g2_LevelUp @X1 load | 95.19 | yes/yes/yes | 0.57 | 0.66 | 0.22/0.24 | 532/317 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X1 load | 95.19 | yes/yes/yes | 0.56 | 0.65 | 0.23/0.22 | 539/295 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.02 |
| sg13g2_LevelUp @X2 load | 95.19 | yes/yes/yes | 0.62 | 0.72 | 0.29/0.31 | 729/294 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X2 load | 95.19 | yes/yes/yes | 0.61 | 0.70 | 0.30/0.28 | 736/276 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.01 |
| sg13g2_LevelUp @X4 load | 95.19 | yes/yes/yes | 0.71 | 0.81 | 0.44/0.42 | 1138/272 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.84 |
| sg13g2_LevelUp extracted @X4 load | 95.19 | yes/yes/yes | 0.70 | 0.79 | 0.44/0.40 | 1145/259 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.00 |

### CMLC

| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ | I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cmlc_x1 | 130.64 | yes/yes/yes | 0.36 | 0.40 | 0.24/0.14 | 389/263 | -1/8 | 2.05e+03 pA | 2.54e+03 pA | 45.1 pA/-718 pA | - | 0.708 | 11.09 |
| cmlc_x2 | 174.18 | yes/yes/yes | 0.49 | 0.54 | 0.22/0.17 | 772/426 | -1/8 | 2.05e+03 pA | 2.54e+03 pA | 45.1 pA/-718 pA | - | 0.70 | 11.09 |
| cmlc_x4 | 195.96 | yes/yes/yes | 0.52 | 0.59 | 0.23/0.18 | 1280/512 | -1/8 | 2.05e+03 pA | 2.54e+03 pA | 45.1 pA/-718 pA | - | 0.70 | 11.09 |
| cmlc_iso_x1 | 136.08 | yes/yes/yes | 0.44 | 0.45 | 0.24/0.14 | 390/263 | 16/18 | 2.06e+03 pA | 2.54e+03 pA | -404 pA/-524 pA | - | 0.716 | 5.81 |
| cmlc_iso_x2 | 212.28 | yes/yes/yes | 0.51 | 0.58 | 0.13/0.11 | 848/522 | 21/18 | 2.46e+03 pA | 2.55e+03 pA | -526 pA/-524 pA | - | 0.693 | 5.81 |
| cmlc_iso_x4 | 195.96 | yes/yes/yes | 0.60 | 0.63 | 0.23/0.18 | 1281/512 | 16/18 | 2.06e+03 pA | 2.55e+03 pA | -404 pA/-524 pA | - | 0.708 | 5.81 |
| sg13g2_LevelUp @X1 load | 95.19 | yes/yes/yes | 0.57 | 0.66 | 0.22/0.24 | 532/317 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X1 load | 95.19 | yes/yes/yes | 0.56 | 0.65 | 0.23/0.22 | 539/295 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.02 |
| sg13g2_LevelUp @X2 load | 95.19 | yes/yes/yes | 0.62 | 0.72 | 0.29/0.31 | 729/294 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.89 |
| sg13g2_LevelUp extracted @X2 load | 95.19 | yes/yes/yes | 0.61 | 0.70 | 0.30/0.28 | 736/276 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.01 |
| sg13g2_LevelUp @X4 load | 95.19 | yes/yes/yes | 0.71 | 0.81 | 0.44/0.42 | 1138/272 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.958 | 19.84 |
| sg13g2_LevelUp extracted @X4 load | 95.19 | yes/yes/yes | 0.70 | 0.79 | 0.44/0.40 | 1145/259 | -4/24 | 0.541 pA | 0.706 pA | 154 pA/158 pA | - | 0.958 | 19.00 |

## Other corners

| cell | slow tPLH/tPHL ns | slow I(VDDH) A=1 | slow I(VDDH) A=0 | fast tPLH/tPHL ns | fast I(VDDH) A=1 | fast I(VDDH) A=0 |
|---|---|---|---|---|---|---|
| cclc_x1 | 0.84/0.72 | 40.2 pA | 58.7 pA | 0.20/0.28 | 0.564 pA | 2.85 pA |
| cclc_x2 | 0.79/0.89 | 60.8 pA | 105 pA | 0.20/0.35 | 1.1 pA | 6.37 pA |
| cclc_x4 | 0.89/1.10 | 90.4 pA | 175 pA | 0.22/0.42 | 1.64 pA | 12.2 pA |
| tgblc_x1 | 1.05/1.72 | 2.54 uA | 37.7 pA | 0.31/0.73 | 8.32 uA | 2.65 pA |
| tgblc_x2 | 1.21/1.84 | 2.54 uA | 102 pA | 0.40/0.81 | 8.32 uA | 7.94 pA |
| tgblc_x4 | 1.28/1.93 | 2.54 uA | 159 pA | 0.43/0.86 | 8.32 uA | 13.2 pA |
| tgblcg_x1 | 1.04/1.76 | 3.74 uA | 38 pA | 0.30/0.76 | 11.5 uA | 2.65 pA |
| tgblcg_x2 | 1.19/1.88 | 3.74 uA | 102 pA | 0.39/0.83 | 11.5 uA | 7.94 pA |
| tgblcg_x4 | 1.26/1.97 | 3.74 uA | 159 pA | 0.42/0.88 | 11.5 uA | 13.2 pA |
| spblc_x1 | 1.02/1.64 | 2.63 uA | 37.6 pA | 0.30/0.68 | 8.76 uA | 2.65 pA |
| spblc_x2 | 1.18/1.77 | 2.63 uA | 101 pA | 0.39/0.76 | 8.76 uA | 7.94 pA |
| spblc_x4 | 1.25/1.85 | 2.63 uA | 159 pA | 0.42/0.81 | 8.76 uA | 13.2 pA |
| cmlc_x1 | 0.71/0.72 | 2.97e+03 pA | 3.88e+03 pA | 0.22/0.26 | 1.56e+03 pA | 1.9e+03 pA |
| cmlc_x2 | 0.90/0.91 | 3.04e+03 pA | 3.95e+03 pA | 0.31/0.36 | 1.57e+03 pA | 1.91e+03 pA |
| cmlc_x4 | 0.94/1.00 | 3.02e+03 pA | 4.03e+03 pA | 0.34/0.39 | 1.57e+03 pA | 1.91e+03 pA |
| cclc_iso_x1 | 1.04/0.90 | 40.2 pA | 58.7 pA | 0.27/0.34 | 0.564 pA | 2.85 pA |
| cclc_iso_x2 | 1.08/1.17 | 60.8 pA | 105 pA | 0.29/0.44 | 1.1 pA | 6.37 pA |
| cclc_iso_x4 | 1.30/1.47 | 90.4 pA | 175 pA | 0.36/0.54 | 1.64 pA | 12.2 pA |
| tgblc_iso_x1 | 1.18/1.14 | 25.1 pA | 2.33 uA | 0.51/0.40 | 0.551 pA | 7.61 uA |
| tgblc_iso_x2 | 1.33/1.34 | 30.9 pA | 2.33 uA | 0.59/0.50 | 0.556 pA | 7.61 uA |
| tgblc_iso_x4 | 1.44/1.32 | 78.9 pA | 2.33 uA | 0.65/0.49 | 3.22 pA | 7.61 uA |
| tgblcg_iso_x1 | 1.12/1.04 | 25.2 pA | 2.96 uA | 0.49/0.36 | 0.551 pA | 8.98 uA |
| tgblcg_iso_x2 | 1.30/1.24 | 31 pA | 2.96 uA | 0.58/0.46 | 0.556 pA | 8.98 uA |
| tgblcg_iso_x4 | 1.37/1.21 | 79 pA | 2.96 uA | 0.62/0.45 | 3.22 pA | 8.98 uA |
| spblc_iso_x1 | 1.16/1.11 | 25 pA | 2.22 uA | 0.50/0.39 | 0.551 pA | 7.35 uA |
| spblc_iso_x2 | 1.32/1.31 | 30.8 pA | 2.22 uA | 0.58/0.49 | 0.556 pA | 7.35 uA |
| spblc_iso_x4 | 1.43/1.29 | 78.8 pA | 2.22 uA | 0.64/0.48 | 3.22 pA | 7.35 uA |
| cmlc_iso_x1 | 0.84/0.80 | 2.99e+03 pA | 3.89e+03 pA | 0.27/0.28 | 1.57e+03 pA | 1.91e+03 pA |
| cmlc_iso_x2 | 0.89/1.00 | 3.64e+03 pA | 4.02e+03 pA | 0.33/0.38 | 1.88e+03 pA | 1.92e+03 pA |
| cmlc_iso_x4 | 1.06/1.07 | 3.04e+03 pA | 4.05e+03 pA | 0.39/0.42 | 1.57e+03 pA | 1.92e+03 pA |
| sg13g2_LevelUp @X1 | 1.38/1.30 | 41.2 pA | 91.8 pA | 0.30/0.44 | 0.565 pA | 7.41 pA |
| sg13g2_LevelUp @X2 | 1.47/1.39 | 41.2 pA | 91.8 pA | 0.33/0.48 | 0.565 pA | 7.41 pA |
| sg13g2_LevelUp @X4 | 1.61/1.53 | 41.2 pA | 91.8 pA | 0.39/0.55 | 0.565 pA | 7.41 pA |
| sg13g2_LevelUp extracted @X1 | 1.40/1.33 | 41.2 pA | 91.4 pA | 0.29/0.41 | 0.2 pA | 2.31 pA |
| sg13g2_LevelUp extracted @X2 | 1.50/1.41 | 41.2 pA | 91.4 pA | 0.32/0.45 | 0.2 pA | 2.31 pA |
| sg13g2_LevelUp extracted @X4 | 1.64/1.55 | 41.2 pA | 91.4 pA | 0.38/0.52 | 0.2 pA | 2.31 pA |

## Isolation cells: function, enable arcs, clamp

Function: **Y = A | !EN** (non-inverting in A). **EN = 1: Y follows A; EN = 0: Y is clamped to 1 (VDDH)** whatever A is (an isolation-high cell, clamp value 1). EN is active-high enable; A and EN are VDDL-domain inputs (0 / 1.2 V). The function is deliberately asymmetric in A and EN: a layout with the A and EN pins swapped computes Y = EN | !A and fails the truth-table check (column *swapped A/EN* below), which the earlier Y = A & EN (symmetric) could not detect. `*.TIDE function=Y=A|!EN enable=EN clamp=1`: Liberty `is_isolation_cell : true`, `isolation_cell_enable_pin` on EN, `isolation_cell_data_pin` on A, function "A | !EN", clamp 1 while EN = 0, Y related_power_pin VDDH, A and EN related_power_pin VDDL (switchable), VDDH always on.

Structure. CCLC: lv ENB = !EN, lv NOR2 DN = !(A | ENB) and an lv inverter D = !DN drive the unchanged latch (MN1 gate D, MN2 gate DN); with VDDL on, EN = 0 sets the latch to Y = 1. As in the plain CCLC the latch carries the B keeper MKB (hv NMOS, drain B, gate C, source DN) and MPD (a gate-only hv PMOS, gate C, drain = source = VDDH): with VDDL off DN is 0 V and MKB holds the latch's low node B there while C = 1, and a VDDH power-up with VDDL off comes up at B = 0, Y = 1, the clamp value (`*.TIDE clamp_powerup=1`). TG family: the clamp is computed on the VDDL side: lv ENB = !EN and an lv NOR2 DN = !(A | ENB) = !A & EN drive the unchanged TG/SP front in place of A, so the front's output is F = A | !EN, and an even inverter chain takes F to Y. No hv device sees EN. Enabled, the front's ratioed state (its input DN high) is A = 0: the TG-family iso cells draw the front's designed current with A = 0 (the I(VDDH) A=0 column above) and are static CMOS with A = 1 and while clamped.

Enable arcs (`en_bench`, A = 0 unless stated, VDDL on): *clamp* = EN falls -> Y rises (50 % -> 50 %), *release* = EN rises -> Y falls; *A=1 Ymin* = lowest Y while EN toggles with A = 1 (no glitch expected: Y = 1 either way). Cin(EN) = charge from the EN source over its rising edge / VDDL. Truth table: `tide_step.signoff.truth.check` of the `*.TIDE function` on the schematic (every input toggled under every state of the other); *swapped A/EN*: the same check with the cell instantiated with its A and EN pins exchanged (steps that fail; a non-zero count means a pin swap is caught).

| cell | clamp/release typ ns | slow ns | fast ns | A=1 Ymin typ V | Cin(EN) fF | truth table | swapped A/EN |
|---|---|---|---|---|---|---|---|
| cclc_iso_x1 | 0.54/0.57 | 1.15/0.98 | 0.32/0.38 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| cclc_iso_x2 | 0.58/0.73 | 1.20/1.25 | 0.34/0.47 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| cclc_iso_x4 | 0.70/0.91 | 1.41/1.55 | 0.41/0.57 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| tgblc_iso_x1 | 0.78/0.67 | 1.24/1.21 | 0.54/0.43 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| tgblc_iso_x2 | 0.89/0.80 | 1.40/1.41 | 0.62/0.52 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| tgblc_iso_x4 | 0.96/0.80 | 1.51/1.38 | 0.68/0.52 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| tgblcg_iso_x1 | 0.74/0.61 | 1.18/1.10 | 0.51/0.39 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| tgblcg_iso_x2 | 0.86/0.73 | 1.36/1.30 | 0.61/0.48 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| tgblcg_iso_x4 | 0.91/0.73 | 1.43/1.28 | 0.64/0.48 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| spblc_iso_x1 | 0.77/0.66 | 1.23/1.18 | 0.53/0.42 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| spblc_iso_x2 | 0.87/0.78 | 1.38/1.37 | 0.61/0.52 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| spblc_iso_x4 | 0.95/0.78 | 1.49/1.35 | 0.67/0.51 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| cmlc_iso_x1 | 0.52/0.50 | 0.96/0.88 | 0.32/0.32 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| cmlc_iso_x2 | 0.58/0.63 | 1.01/1.08 | 0.38/0.42 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |
| cmlc_iso_x4 | 0.68/0.68 | 1.18/1.15 | 0.44/0.45 | 3.30 | 1.95 | 12/12 pass | 6/12 fail |

Clamp (`clamp_bench`, typ): EN=1, A->0 (Y=0, the unclamped state), then EN->0 with VDDL on and A toggling 0/1/0, then VDDL ramps to 0 V with A left at 0, VDDL/2 or 1.2 V (a floating A anywhere in its old range); and the DC limit with VDDL = 0, EN = 0 solved from the *unclamped* state (Y = 0 internal nodes), which says whether the circuit forces the clamp or only remembers it.

| cell | Y min EN=0, VDDL on V | I(VDDH) EN=0 A=1/A=0 (DC) | Y min VDDL off (A 0/mid/1.2) V | I(VDDH) VDDL off | DC from unclamped: Y (A 0/mid/1.2) V, I(VDDH) | forced? |
|---|---|---|---|---|---|---|
| cclc_iso_x1 | 3.300 | 0.569 pA / 0.569 pA | 3.300/3.300/3.300 | -1.19e+03 pA | 0.00/3.30/3.30, 27.9 pA | **no** (latch memory) |
| cclc_iso_x2 | 3.300 | 0.787 pA / 0.787 pA | 3.300/3.300/3.300 | -1.28e+03 pA | 0.00/0.00/0.00, 16.6 pA | **no** (latch memory) |
| cclc_iso_x4 | 3.300 | 1.16 pA / 1.16 pA | 3.300/3.300/3.300 | -744 pA | 0.00/0.00/0.00, 16.2 pA | **no** (latch memory) |
| tgblc_iso_x1 | 3.300 | 0.338 pA / 0.338 pA | 3.300/3.300/3.300 | -223 pA | 3.30/3.30/3.30, 0.285 pA | yes |
| tgblc_iso_x2 | 3.300 | 0.427 pA / 0.427 pA | 3.300/3.300/3.300 | -223 pA | 3.30/3.30/3.30, 0.375 pA | yes |
| tgblc_iso_x4 | 3.300 | 1.05 pA / 1.05 pA | 3.300/3.300/3.300 | -222 pA | 3.30/3.30/3.30, 1 pA | yes |
| tgblcg_iso_x1 | 3.300 | 0.338 pA / 0.338 pA | 3.300/3.300/3.300 | -109 pA | 3.30/3.30/3.30, 0.338 pA | yes |
| tgblcg_iso_x2 | 3.300 | 0.427 pA / 0.427 pA | 3.300/3.300/3.300 | -108 pA | 3.30/3.30/3.30, 0.427 pA | yes |
| tgblcg_iso_x4 | 3.300 | 1.05 pA / 1.05 pA | 3.300/3.300/3.300 | -108 pA | 3.30/3.30/3.30, 0.99 pA | yes |
| spblc_iso_x1 | 3.300 | 0.334 pA / 0.334 pA | 3.300/3.300/3.300 | -217 pA | 3.30/3.30/3.30, 0.334 pA | yes |
| spblc_iso_x2 | 3.300 | 0.424 pA / 0.424 pA | 3.300/3.300/3.300 | -217 pA | 3.30/3.30/3.30, 0.424 pA | yes |
| spblc_iso_x4 | 3.300 | 1.05 pA / 1.05 pA | 3.300/3.300/3.300 | -216 pA | 3.30/3.30/3.30, 1.05 pA | yes |
| cmlc_iso_x1 | 3.300 | 1.3 pA / 1.3 pA | 3.300/3.300/3.300 | 182 pA | 0.00/0.00/0.00, 1.4 pA | **no** (latch memory) |
| cmlc_iso_x2 | 3.300 | 2.61 pA / 2.61 pA | 3.300/3.300/3.300 | 269 pA | 0.00/0.00/0.00, 3.01 pA | **no** (latch memory) |
| cmlc_iso_x4 | 3.300 | 2.15 pA / 2.15 pA | 3.300/3.300/3.300 | 185 pA | 0.00/0.00/0.00, 156 pA | **no** (latch memory) |

Reading: **TG family: the clamp is forced, from the VDDL side.** With EN = 0 the lv ENB is high, DN = 0 and the front's input is low, so Y = 1 by static CMOS. With VDDL off every lv node is at 0 V, so DN is a hard 0 into the front whatever A and EN do, and Y = VDDH with VDDL on or off, A at any level, in any power-down order and from any previous state (DC column); no hv device sees EN, so the clamp costs no static current. The earlier cells took the clamp from the hv side, as the pull-up MPK (gate EN) of an hv NAND2 after the front: MPK conducts also at EN = 1 (Vsg = VDDH - VDDL), so they drew 3.7 uA typ whenever enabled with A = 0 on top of the front's current with A = 1, and a 10 ns VDDH ramp with A = 0, EN = 1 threw Y up (benches/README.md, "TG isolation from the VDDL side"). **CCLC: the clamp is latched, not forced.** With VDDL on, EN = 0 drives the latch to Y = 1 through the lv ENB/NOR2 path (fast, no static current). When VDDL then goes off the latch keeps Y = 1 (VDDL-off columns) for A floating anywhere, *if EN went to 0 while VDDL was still on* (isolate before power-down, as a UPF isolation strategy sequences it): the keeper MKB holds B at DN = 0 V, so the held clamp is static (without it B drifted up and the output NMOS drew current from VDDH). A VDDH power-up with VDDL off also comes up clamped (MPD). If VDDL is lost with EN = 1 and A = 0 the latch keeps Y = 0 (DC column): nothing on the hv side can see EN = 0 without a PMOS gated by EN, and such a PMOS conducts also at EN = 1. The forced CCLC variant measured in benches/README.md (`isocclc`: an hv inverter of EN with a weak pull-up MPK driving an NMOS on B, 3 devices) holds Y = 1 from any state but draws 0.25-1.0 uA whenever EN = 1; not used, because zero static current is the reason to pick the CCLC.

## What converts, what leaks (read this first)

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

## Exploration (what was tried, what decided)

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

## Reproduce

- every figure: `python -m tide_step.studies.converters --corners typ,slow,fast -j 4` (`--cells cclc_x1,sg13g2_LevelUp` for a subset; `--json F` keeps every value, `--from-json F` rewrites the report without simulating);
- areas: `tide-step synth cells/{cclc,tgblc,spblc}*.cir --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml -o DIR --no-png`, then `--gds-dir DIR` (default build/cells);
- the exploration tables: `.venv/bin/python benches/explore.py all -j 4` (see benches/README.md);
- the cells: `python -m tide_step.circuits.upconv --write-cells` writes cells/*.cir from SIZES/OUT/FRONT;
- tests: `.venv/bin/pytest -q tests/test_converters.py`.
