# Level-up converters 1.2 V -> 3.3 V (CCLC, TGBLC, TGBLC-G, SPBLC) against sg13g2_LevelUp

Written by `python -m tide_step.converters --corners typ,slow,fast -j 6 --gds-dir /tmp/lcgds` (276 s of simulation). Schematic-level ngspice with the kit's models (tide_step.sim); corners: typ = mos_tt, 25 C, VDDL 1.2 V, VDDH 3.3 V, slow = mos_ss, 125 C, VDDL 1.08 V, VDDH 3.0 V, fast = mos_ff, -40 C, VDDL 1.32 V, VDDH 3.6 V.

**Conversion criterion.** A: 0 <-> VDDL square wave, 50 ps edges, 25 MHz (A held 20 ns per state), one preconditioning cycle, second cycle measured. The cell converts if Y passes 0.9*VDDH within 5 ns of A's rising 50 % point and 0.1*VDDH within 5 ns of its falling 50 % point, and Y sits above 0.9*VDDH / below 0.1*VDDH over the last 2 ns of each state. Load: X1 4*Cin(inv_hv_x1), X2 8*, X4 16*.

Cin(inv_hv_x1) = 4.91 fF (typ, 3.3 V), so loads are X1 19.6 fF, X2 39.3 fF, X4 78.6 fF; sg13g2_LevelUp is benched at each of them. Cin of A = charge drawn from the A source over its rising edge / VDDL; sg13g2_inv_1 for reference: 3.75 fF.

Definitions: tPLH/tPHL A 50 % -> Y 50 %; tr/tf 10-90 % of Y; E = energy per edge drawn from the supply over the following 20 ns state minus that state's static current (static shown apart; a rising Y's E(VDDH) includes the load's C*VDDH^2, 214 fJ at X1; a small negative E(VDDL) is charge pushed back into VDDL through gate-drain coupling); I = static supply current averaged over the last 2 ns of the state; VX = virtual supply of the front inverter; VDDL min = lowest VDDL (A swing = VDDL, VDDH 3.3 V, typ, no mismatch) that still meets the criterion, bisection to 10 mV. Area from /tmp/lcgds/<cell>.gds (prBoundary 189/4; `tide-step synth`), n/a if not built; sg13g2_LevelUp: its cell bounding box in sg13g2_io.gds (it has no prBoundary), 4.75 x 20.04 um.

sg13g2_LevelUp pins (sg13g2_io.spi): `vdd iovdd vss i o` = VDDL VDDH VSS A Y; a cross-coupled shifter with a 2.75/4.75 lv input inverter, MN 1.9/0.45, MP 0.3/0.45 and a 1.9/3.9 output inverter.

## Typical corner (tt, 25 C, 1.2 / 3.3 V)

### CCLC

| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ | I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cclc_x1 | 92.53 | yes/yes/yes | 0.41 | 0.51 | 0.26/0.23 | 357/132 | -1/12 | 0.476 pA | 0.771 pA | 45.1 pA/33.9 pA | - | 0.97 | 8.84 |
| cclc_x2 | 146.97 | yes/yes/yes | 0.41 | 0.55 | 0.26/0.23 | 707/266 | -1/19 | 0.742 pA | 1.29 pA | 45.1 pA/33.9 pA | - | 0.97 | 13.87 |
| cclc_x4 | 195.96 | yes/yes/yes | 0.49 | 0.65 | 0.28/0.25 | 1372/490 | -1/26 | 1.08 pA | 2.12 pA | 45.1 pA/33.9 pA | - | 0.99 | 18.88 |
| cclc_iso_x1 | 92.53 | yes/yes/yes | 0.52 | 0.55 | 0.26/0.23 | 358/135 | 11/19 | 0.476 pA | 0.771 pA | 124 pA/2.21e+03 pA | - | 0.97 | 3.64 |
| cclc_iso_x2 | 146.97 | yes/yes/yes | 0.58 | 0.59 | 0.26/0.23 | 715/268 | 19/26 | 0.742 pA | 1.29 pA | 124 pA/2.21e+03 pA | - | 0.97 | 3.64 |
| cclc_iso_x4 | 195.96 | yes/yes/yes | 0.71 | 0.69 | 0.28/0.25 | 1394/489 | 26/33 | 1.08 pA | 2.12 pA | 124 pA/2.22e+03 pA | - | 0.98 | 3.64 |
| sg13g2_LevelUp @X1 load | 95.19 | yes/yes/yes | 0.57 | 0.66 | 0.22/0.24 | 532/317 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.89 |
| sg13g2_LevelUp @X2 load | 95.19 | yes/yes/yes | 0.62 | 0.72 | 0.29/0.31 | 729/294 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.89 |
| sg13g2_LevelUp @X4 load | 95.19 | yes/yes/yes | 0.71 | 0.81 | 0.44/0.42 | 1138/272 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.84 |

### TGBLC

| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ | I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_x1 | 70.76 | yes/yes/yes | 0.53 | 1.06 | 0.29/0.52 | 260/164 | 0/0 | 4.76 uA | 0.476 pA | 0/0 | 2.58 | 0.86 | 6.91 |
| tgblc_x2 | 97.98 | yes/yes/yes | 0.64 | 1.15 | 0.22/0.18 | 612/325 | 0/0 | 4.76 uA | 1.29 pA | 0/0 | 2.58 | 0.85 | 6.91 |
| tgblc_x4 | 130.64 | yes/yes/yes | 0.68 | 1.22 | 0.23/0.18 | 1161/452 | 0/0 | 4.76 uA | 2.05 pA | 0/0 | 2.58 | 0.85 | 6.91 |
| tgblc_iso_x1 | 92.53 | yes/yes/yes | 0.61 | 1.09 | 0.31/0.51 | 266/171 | 0/0 | 5.55 uA | 0.561 pA | 0/0 | 2.48 | 0.90 | 8.60 |
| tgblc_iso_x2 | 119.75 | yes/yes/yes | 0.73 | 1.18 | 0.22/0.18 | 620/331 | 0/0 | 5.55 uA | 1.37 pA | 0/0 | 2.48 | 0.90 | 8.61 |
| tgblc_iso_x4 | 146.97 | yes/yes/yes | 0.77 | 1.25 | 0.23/0.18 | 1169/458 | 0/0 | 5.55 uA | 2.14 pA | 0/0 | 2.48 | 0.90 | 8.61 |
| sg13g2_LevelUp @X1 load | 95.19 | yes/yes/yes | 0.57 | 0.66 | 0.22/0.24 | 532/317 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.89 |
| sg13g2_LevelUp @X2 load | 95.19 | yes/yes/yes | 0.62 | 0.72 | 0.29/0.31 | 729/294 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.89 |
| sg13g2_LevelUp @X4 load | 95.19 | yes/yes/yes | 0.71 | 0.81 | 0.44/0.42 | 1138/272 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.84 |

### TGBLC-G

| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ | I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblcg_x1 | 97.98 | yes/yes/yes | 0.51 | 1.08 | 0.30/0.60 | 266/185 | 0/0 | 6.86 uA | 0.476 pA | 0/0 | 2.67 | 0.88 | 3.18 |
| tgblcg_x2 | 130.64 | yes/yes/yes | 0.63 | 1.17 | 0.22/0.19 | 620/352 | 0/0 | 6.86 uA | 1.29 pA | 0/0 | 2.67 | 0.87 | 3.18 |
| tgblcg_x4 | 157.85 | yes/yes/yes | 0.67 | 1.24 | 0.23/0.18 | 1169/483 | 0/0 | 6.86 uA | 2.05 pA | 0/0 | 2.67 | 0.87 | 3.18 |
| tgblcg_iso_x1 | 119.75 | yes/yes/yes | 0.62 | 1.05 | 0.32/0.55 | 271/176 | 0/0 | 9.52 uA | 0.561 pA | 0/0 | 2.58 | 0.94 | 5.11 |
| tgblcg_iso_x2 | 146.97 | yes/yes/yes | 0.73 | 1.14 | 0.22/0.18 | 628/339 | 0/0 | 9.52 uA | 1.37 pA | 0/0 | 2.58 | 0.93 | 5.13 |
| tgblcg_iso_x4 | 179.63 | yes/yes/yes | 0.77 | 1.21 | 0.23/0.18 | 1177/468 | 0/0 | 9.52 uA | 2.14 pA | 0/0 | 2.58 | 0.93 | 5.13 |
| sg13g2_LevelUp @X1 load | 95.19 | yes/yes/yes | 0.57 | 0.66 | 0.22/0.24 | 532/317 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.89 |
| sg13g2_LevelUp @X2 load | 95.19 | yes/yes/yes | 0.62 | 0.72 | 0.29/0.31 | 729/294 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.89 |
| sg13g2_LevelUp @X4 load | 95.19 | yes/yes/yes | 0.71 | 0.81 | 0.44/0.42 | 1138/272 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.84 |

### SPBLC

| cell | area um^2 | converts typ/slow/fast | tPLH ns | tPHL ns | tr/tf ns | E(VDDH) r/f fJ | E(VDDL) r/f fJ | I(VDDH) A=1 | I(VDDH) A=0 | I(VDDL) A=1/A=0 | VX A=1 V | VDDL min V | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| spblc_x1 | 59.88 | yes/yes/yes | 0.51 | 1.00 | 0.29/0.50 | 258/154 | 0/0 | 4.95 uA | 0.472 pA | 0/0 | 2.59 | 0.86 | 7.00 |
| spblc_x2 | 92.53 | yes/yes/yes | 0.63 | 1.10 | 0.22/0.18 | 610/314 | 0/0 | 4.95 uA | 1.28 pA | 0/0 | 2.59 | 0.85 | 7.00 |
| spblc_x4 | 119.75 | yes/yes/yes | 0.67 | 1.16 | 0.23/0.18 | 1158/440 | 0/0 | 4.95 uA | 2.05 pA | 0/0 | 2.59 | 0.86 | 7.00 |
| spblc_iso_x1 | 76.20 | yes/yes/yes | 0.60 | 1.04 | 0.30/0.50 | 263/162 | 0/0 | 5.82 uA | 0.557 pA | 0/0 | 2.48 | 0.90 | 8.69 |
| spblc_iso_x2 | 108.86 | yes/yes/yes | 0.71 | 1.13 | 0.22/0.18 | 617/321 | 0/0 | 5.82 uA | 1.37 pA | 0/0 | 2.48 | 0.90 | 8.70 |
| spblc_iso_x4 | 136.08 | yes/yes/yes | 0.75 | 1.19 | 0.23/0.18 | 1166/447 | 0/0 | 5.82 uA | 2.14 pA | 0/0 | 2.48 | 0.90 | 8.70 |
| sg13g2_LevelUp @X1 load | 95.19 | yes/yes/yes | 0.57 | 0.66 | 0.22/0.24 | 532/317 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.89 |
| sg13g2_LevelUp @X2 load | 95.19 | yes/yes/yes | 0.62 | 0.72 | 0.29/0.31 | 729/294 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.89 |
| sg13g2_LevelUp @X4 load | 95.19 | yes/yes/yes | 0.71 | 0.81 | 0.44/0.42 | 1138/272 | -6/24 | 0.575 pA | 1.19 pA | 154 pA/170 pA | - | 0.96 | 19.84 |

## Other corners

| cell | slow tPLH/tPHL ns | slow I(VDDH) A=1 | fast tPLH/tPHL ns | fast I(VDDH) A=1 |
|---|---|---|---|---|
| cclc_x1 | 1.03/1.11 | 34.2 pA | 0.21/0.33 | 0.559 pA |
| cclc_x2 | 1.01/1.16 | 55.8 pA | 0.22/0.35 | 1.1 pA |
| cclc_x4 | 1.17/1.34 | 82.3 pA | 0.26/0.41 | 1.64 pA |
| tgblc_x1 | 1.05/1.72 | 2.54 uA | 0.31/0.73 | 8.32 uA |
| tgblc_x2 | 1.21/1.84 | 2.54 uA | 0.40/0.81 | 8.32 uA |
| tgblc_x4 | 1.28/1.93 | 2.54 uA | 0.43/0.86 | 8.32 uA |
| tgblcg_x1 | 1.04/1.76 | 3.74 uA | 0.30/0.76 | 11.5 uA |
| tgblcg_x2 | 1.19/1.88 | 3.74 uA | 0.39/0.83 | 11.5 uA |
| tgblcg_x4 | 1.26/1.97 | 3.74 uA | 0.42/0.88 | 11.5 uA |
| spblc_x1 | 1.02/1.64 | 2.63 uA | 0.30/0.68 | 8.76 uA |
| spblc_x2 | 1.18/1.77 | 2.63 uA | 0.39/0.76 | 8.76 uA |
| spblc_x4 | 1.25/1.85 | 2.63 uA | 0.42/0.81 | 8.76 uA |
| cclc_iso_x1 | 1.21/1.18 | 34.2 pA | 0.29/0.35 | 0.559 pA |
| cclc_iso_x2 | 1.27/1.21 | 55.8 pA | 0.33/0.37 | 1.1 pA |
| cclc_iso_x4 | 1.51/1.39 | 82.3 pA | 0.41/0.43 | 1.64 pA |
| tgblc_iso_x1 | 1.33/1.78 | 2.97 uA | 0.33/0.75 | 9.71 uA |
| tgblc_iso_x2 | 1.48/1.90 | 2.97 uA | 0.42/0.83 | 9.71 uA |
| tgblc_iso_x4 | 1.55/1.99 | 2.97 uA | 0.45/0.87 | 9.71 uA |
| tgblcg_iso_x1 | 1.39/1.71 | 5.18 uA | 0.32/0.73 | 16 uA |
| tgblcg_iso_x2 | 1.53/1.82 | 5.18 uA | 0.41/0.80 | 16 uA |
| tgblcg_iso_x4 | 1.62/1.92 | 5.18 uA | 0.44/0.85 | 16 uA |
| spblc_iso_x1 | 1.30/1.70 | 3.09 uA | 0.32/0.70 | 10.3 uA |
| spblc_iso_x2 | 1.44/1.82 | 3.09 uA | 0.41/0.78 | 10.3 uA |
| spblc_iso_x4 | 1.52/1.91 | 3.09 uA | 0.44/0.82 | 10.3 uA |
| sg13g2_LevelUp @X1 | 1.38/1.30 | 41.2 pA | 0.30/0.44 | 0.565 pA |
| sg13g2_LevelUp @X2 | 1.47/1.39 | 41.2 pA | 0.33/0.48 | 0.565 pA |
| sg13g2_LevelUp @X4 | 1.61/1.53 | 41.2 pA | 0.39/0.55 | 0.565 pA |

## Isolation cells: clamp

Function: **Y = A AND EN** (non-inverting). **EN = 1: Y follows A; EN = 0: Y is clamped to 0 (VSS)** whatever A is. EN and A are VDDL-domain inputs (0 / 1.2 V). Liberty: `is_isolation_cell : true`, `isolation_cell_enable_pin : true` on EN, `isolation_cell_data_pin : true` on A, function "A&EN", clamp value 0 (clamp_0 / AND-type isolation), Y related_power_pin VDDH, A and EN related_power_pin VDDL, VDDL `std_cell_main_rail` false (switchable), VDDH always on.

Bench (`clamp_bench`, typ): EN=1 A=1 (Y=1), then EN->0 with VDDL on and A toggling, then VDDL ramps to 0 V with A left at 0, VDDL/2 or 1.2 V (a floating A anywhere in its old range); and the DC limit with VDDL = 0, EN = 0 solved from the *unclamped* state (Y=1 internal nodes), which says whether the circuit forces the clamp or only remembers it.

| cell | Y max EN=0, VDDL on V | I(VDDH) EN=0 A=1/A=0 (DC) | Y max VDDL off (A 0/mid/1.2) V | I(VDDH) VDDL off | DC from unclamped: Y (A 0/mid/1.2) V, I(VDDH) | forced? |
|---|---|---|---|---|---|---|
| cclc_iso_x1 | 0.000 | 0.771 pA / 0.77 pA | 0.000/0.000/0.000 | 0 | 3.14/3.14/3.14, 38.1 uA | **no** (latch memory) |
| cclc_iso_x2 | 0.000 | 1.29 pA / 1.29 pA | 0.000/0.000/0.000 | 34.8 pA | 3.30/3.30/3.30, 1.63 uA | **no** (latch memory) |
| cclc_iso_x4 | 0.000 | 2.12 pA / 2.12 pA | 0.000/0.000/0.000 | 85.8 pA | 3.30/3.30/3.30, 2.09 uA | **no** (latch memory) |
| tgblc_iso_x1 | 0.010 | 0.442 pA / 0.418 pA | 0.000/0.000/0.000 | 0.396 pA | 0.00/0.00/0.00, 0.418 pA | yes |
| tgblc_iso_x2 | 0.000 | 1.25 pA / 1.23 pA | 0.000/0.000/0.000 | 1.21 pA | 0.00/0.00/0.00, 1.23 pA | yes |
| tgblc_iso_x4 | 0.000 | 2.02 pA / 2 pA | 0.000/0.000/0.000 | 1.97 pA | 0.00/0.00/0.00, 2 pA | yes |
| tgblcg_iso_x1 | 0.005 | 0.442 pA / 0.418 pA | 0.000/0.000/0.000 | 0.396 pA | 0.00/0.00/0.00, 0.418 pA | yes |
| tgblcg_iso_x2 | 0.000 | 1.25 pA / 1.23 pA | 0.000/0.000/0.000 | 1.21 pA | 0.00/0.00/0.00, 1.23 pA | yes |
| tgblcg_iso_x4 | 0.000 | 2.02 pA / 2 pA | 0.000/0.000/0.000 | 1.97 pA | 0.00/0.00/0.00, 2 pA | yes |
| spblc_iso_x1 | 0.009 | 0.438 pA / 0.415 pA | 0.000/0.000/0.000 | 0.392 pA | 0.00/0.00/0.00, 0.415 pA | yes |
| spblc_iso_x2 | 0.000 | 1.25 pA / 1.22 pA | 0.000/0.000/0.000 | 1.2 pA | 0.00/0.00/0.00, 1.22 pA | yes |
| spblc_iso_x4 | 0.000 | 2.02 pA / 1.99 pA | 0.000/0.000/0.000 | 1.97 pA | 0.00/0.00/0.00, 1.99 pA | yes |

Reading: the TG-family clamp is forced by the circuit (with EN=0 there is no pull-down on AN at all, and MPE/MPT pull AN to VDDH for any A <= VDDL), so it holds with VDDL off and A floating, in any power-down order, provided EN is at 0 V. The CCLC clamp is held by its latch: it holds with VDDL off and A floating *if EN went to 0 while VDDL was still on* (isolate before power-down, as a UPF isolation strategy sequences it); if VDDL is lost with EN=1 and A=1 the DC state is not clamped (Y and I(VDDH) in the table). A forced CCLC clamp costs a weak EN-gated pull-up: 1.0 uA with A=EN=1 (see exploration); rejected for release 1 because zero static current is the reason to pick the CCLC.

## What converts, what leaks (read this first)

- All 24 cells convert at typ, slow and fast by the criterion above; so does sg13g2_LevelUp.
- **The buffer-based converters (TGBLC, TGBLC-G, SPBLC and their iso versions) draw a static current from VDDH
  whenever A = 1**, the same for every drive: 4.8 / 6.9 / 5.0 uA (typ; slow 2.5-3.7 uA, fast 8.3-11.5 uA);
  iso versions 5.5 / 9.5 / 5.8 uA (slow up to 5.2, fast up to 16 uA), i.e. 16-31 uW per cell at 3.3 V typ,
  against 0.5-1 pA for CCLC and sg13g2_LevelUp. VX with A = 1 sits at 2.5-2.7 V
  (typ), never near VDDL: the TG / stacked PMOS gated by a 1.2 V signal does not turn off (Vsg = 2.1 V). This is
  not a sizing defect: over every variant tried, static current x tPHL = 4-7 fC (X1), so less current means a
  proportionally slower falling output. With A = 0 they are static CMOS (pA).
- They buy little back at VDDH = 3.3 V: their tPHL (1.0-1.25 ns typ) is 1.5-2x that of CCLC and sg13g2_LevelUp,
  tPLH is similar, energy per edge is similar. Their advantages: a lower VDDL min (0.85-0.94 V against
  0.96-0.99 V), no lv devices, and an iso clamp that holds without sequencing.
- TGBLC-G is the worst of the three (highest current at equal delay, 2 extra tie devices).
- Recommended for release 1: **cclc_x*/cclc_iso_x*** (zero static current, fastest, Cin 3.6-18.9 fF against the
  kit LevelUp's 19.9 fF). The TG family is worth shipping only where a VDDL near 0.9 V must be converted and a
  few uA per converter are acceptable, and must be characterised in Liberty with the state-dependent leakage
  (A=1: uA) so power analysis sees it.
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
- **Drives**: TG family: a wider front stage does not help (the VX path limits); one X4 inverter on AN makes
  tPHL 4.5 ns slow (fails). X2/X4 therefore use a 3-stage tapered output (INV1-INV1-INV2 / INV1-INV2-INV4) with the
  X1 front: same static current, slow worst edge 1.84/1.93 ns (TGBLC). CCLC: the latch scales (x2 for X2, x3 for
  X4, MN and MP together): slow worst edge 1.16 / 1.34 ns against X1's 1.11 ns.
- **Isolation**: TG family: NAND2 front (MNE in series with MN1, MPE from VX to AN, both gate EN); series pull-down
  MN1 = MNE = 1.48 (written as 2 x 0.74 so the 0.3 um PMOS on the same gate is not split into 0.15 um fingers);
  0.74 gives slow tPLH 2.43-3.27 ns (fails the target), 1.48 gives 1.30-1.39 ns. The extra load on AN needs a
  shorter VX path: TGBLC 1.8, TGBLC-G 2.0, SPBLC 0.9 um (X4 iso slow worst edge 1.99 / 1.92 / 1.91 ns), so the iso
  cells draw 15-40 % more static current than their plain versions. CCLC: lv NAND2 + lv inverter in front of an
  unchanged latch. A weak EN-gated PMOS pull-up on B (MPK 0.3/10) makes the CCLC clamp forced (DC from the
  unclamped state: Y = 0) at 1.0 uA (typ) from VDDH with A=EN=1 (0.25 uA with L=40 um, tPLH 0.74 ns); not used,
  see the clamp section.

## Reproduce

- every figure: `python -m tide_step.converters --corners typ,slow,fast -j 4` (`--cells cclc_x1,sg13g2_LevelUp` for a subset; `--json F` keeps every value, `--from-json F` rewrites the report without simulating);
- areas: `tide-step synth cells/{cclc,tgblc,spblc}*.cir --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml -o DIR --no-png`, then `--gds-dir DIR` (default build/cells);
- the exploration tables: `.venv/bin/python benches/explore.py all -j 4` (see benches/README.md);
- the cells: `python -m tide_step.converters --write-cells` writes cells/*.cir from SIZES/OUT/FRONT;
- tests: `.venv/bin/pytest -q tests/test_converters.py`.
