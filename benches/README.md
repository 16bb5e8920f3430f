# benches: the measurements behind every sizing of the level-up converters

Everything here is schematic-level ngspice with the kit's models through `tide_step.charz.benches.bench`
(one transient per corner; conversion criterion and definitions in reports/level_converters.md).
Rows: one variant each, X1 load (4 x Cin(inv_hv_x1) = 19.6 fF) unless the label says X2/X4
(8x / 16x). Currents: I(VDDH) A=1 in uA, A=0 in nA. E = dynamic energy per edge from VDDH, rise/fall.

Reproduce: `.venv/bin/python benches/explore.py all -j 8` (about 15 min on 8 cores), or one sweep by name:
`.venv/bin/python benches/explore.py tgblc,isolpk`. `results.json` is the raw output of the last full
`python -m tide_step.studies.converters --json benches/results.json` run (every measured value of every cell).

**Design target used for every choice**: worst edge (max of tPLH, tPHL) <= 2.0 ns at the slow corner
(ss, 125 C, 1.08 / 3.0 V) for every drive; among the variants meeting it, the lowest static current; for
X2/X4 the option whose slow worst edge is closest to the X1 cell's. **Isolation cells** (Y = A | !EN, EN=0 clamps
Y=1; sweeps `iso*`): the same target on *every* edge, i.e. also the two enable edges measured with A = 0 by
`tide_step.charz.benches.en_bench` (clamp entry = EN falls -> Y rises, release = EN rises -> Y falls, 50 % -> 50 %);
among the variants meeting it, the lowest static current summed over A = 0 and A = 1 (EN = 1); device count
<= 16 (TGBLC-G X4: 18, its two tie devices on top of TGBLC's 16; CCLC 16). In the `iso*` tables both currents are in uA.

| choice | deciding rows (below) | deciding number |
|---|---|---|
| CCLC MN1/MN2 1.9/0.45, MP1/MP2 0.3/0.4 | cclc | slow 1.03/1.11 ns (fastest; MN 0.74 fails, MN 1.0 slow 10.4 ns) |
| CCLC output from an inverter, not the latch node | cclc "paper Fig.1" | the latch-node output does not convert |
| CCLC lv input inverter 0.74/1.12 | cclc last row | 0.42/0.55 is 0.03-0.07 ns slower, same Vmin |
| CCLC X2: latch x2; X4: latch x3, one output inverter | drive, drive2 | slow worst edge 1.16 / 1.34 ns vs X1 1.11 ns (8 devices; the 3-stage X4, 1.33 ns, needs 12 and 16 in iso) |
| TGBLC L(MPT) = 2.0 | tgblc, fine, drive | slow X1 1.72, X4 1.93 ns; 2.4 gives X1 2.00 and X4 > 2.0 |
| TGBLC MNT kept at 0.3/0.45 | tgblc | MNT never helps (1.02 ns without, 1.06 with, 1.12 with W=1.0); kept minimal so the cell is a TG |
| TGBLC-G L(MPT) = 2.5 | tgblcg, fine, drive | slow X1 1.76, X4 1.97 ns; 3.0 gives X1 2.00 |
| SPBLC both stack gates on A, L = 1.0 each | spblc, fine, drive | slow X1 1.64, X4 1.85 ns; 1.2 gives X1 1.90, X4 > 2.0; other gate connections: diode(s) leak with A=0 or fail, tie-low = shorter channel |
| TG family X1 back inverter = inv_hv_x1 (0.74/1.5) | skew | skewing to N 1.1-1.48 changes tPHL by < 0.02 ns and slows tPLH |
| TG family X2 / X4: 3-stage output INV1-INV1-INV2 / INV1-INV2-INV4 | drive, drive2 | one X4 inverter on AN: slow tPHL 4.5 ns (fails); 3-stage 1.84-1.97 ns; a 2x front does not help |
| CCLC iso: lv ENB inverter + lv NOR2 (DN = !(A\|ENB)) + lv inverter (D), latch unchanged | isocclc | 16 devices; typ tPLH/tPHL 0.49/0.56 ns (AND version 0.52/0.55), slow worst 1.19 ns |
| CCLC iso NOR2 series PMOS 2.24, as two parallel one-finger stacks (MPJ1/MPI1, MPJ2/MPI2) | isocclc | slow tPHL X1 1.19 / X4 1.41 ns; 1.12: 1.30 / 1.65 ns. Written as one 2.24 stack, the template folds it into two stacks with separate middle nodes and LVS fails |
| CCLC iso ENB inverter 0.42/0.55 | isocclc | enable edges 0.02-0.04 ns slower than 0.74/1.12 (slow 1.28 ns), smaller EN load |
| CCLC iso clamp latched, not forced | isocclc, isoclamp | forced variant (hv EN inverter with MPK 0.3/10 or 0.3/40, MNK, MNF on B; 19 devices) costs 1.0 / 0.25 uA whenever EN=1; chosen: 0.5 pA |
| TG family iso (chosen): lv ENB + lv NOR2 DN = !A & EN feed the unchanged front in place of A (F = A \| !EN), then the even chains below; no hv device sees EN (upconv iso="lv") | TG isolation from the VDDL side | enabled: I(VDDH) A=1 0.34 pA, A=0 4.35 uA typ = the front's designed current (was 4.35 uA at A=1 plus 3.7 uA MPK at A=0); VDDL off: Y = VDDH from every state, A/EN held anywhere 0-1.2 V included (was Y = 0, 24 uA typ with EN held >= 0.8 V); 10 ns VDDH ramp A=0 EN=1: Y <= 0.04 V (was 1.66-1.80 V); slow worst edge X1/X2/X4 1.24/1.41/1.51 ns (was 1.74/1.95/1.98) |
| TG isolation: NOR2 series PMOS 1.12 (one stack), no A inverter in the data path (NOR2 on A and ENB) | TG isolation from the VDDL side | 2.24: slow tPHL 1.07 vs 1.15 ns, tPLH unchanged, 2 more lv devices |
| TG isolation: chains kept (S first), X4 4 stages | TG isolation from the VDDL side | S 0.3/1.0 or 0.3/2.0 PMOS (Y follows a 10 ns VDDH ramp from 1.96 / 1.77 V instead of 2.16 V typ): typ tPHL 0.90 / 1.48 ns vs 0.63; X4 (0.5/0.6)-INV4: slow 1.74 ns vs 1.51, INV1-INV4 2.19 ns |
| TG family iso (release 2, iso="mpk"): clamp = pull-up MPK (gate EN) of an hv NAND2 Z1 = !(AN&EN) after the unchanged front | isonand | only a PMOS gated by EN sees EN = 0 on the hv side with VDDL off; it conducts at EN = 1 too (static current with A = 0) |
| TG iso NAND2 N 0.74 (each, in series) / P 0.3 | isonand | slow tPHL 1.65, clamp 2.44 ns (MPK 0.3/4); N 1.48 / P 1.5: 2.55 / 3.61 ns; N 0.5: tPHL 1.83, release 1.41 ns |
| TG iso: minimum inverter 0.3/0.3 right after the NAND2 | isonand | clamp 2.44 ns slow; 0.5/0.6: 2.78; INV1: 3.79 (MPK 0.3/4) |
| TG iso chains: X1 S-INV1, X2 S-INV2, X4 S-(0.5/0.6)-INV1-INV4 (S = 0.3/0.3) | isochain | X4: every 2-inverter chain fails (slow tPHL 2.00-2.24 or clamp 3.0-4.6 ns at MPK 0.3/4); S-(0.5/0.6)-INV1-INV4 tPHL 1.81, clamp 2.67 |
| TG iso MPK 0.3/2.8 | isolpk | slow clamp X1 / X2 / X4 1.74 / 1.93 / 1.98 ns; 3.0 gives X2 2.05, X4 2.09; I(VDDH) A=0 3.7 uA typ (clamp time x current ~ 4 fC: 0.3/10 = 1.0 uA but 5.8-6.2 ns) |
| TG iso VX path: TGBLC 2.2, TGBLC-G 3.4, SPBLC 1.2 | isolen | X2 slow tPHL 1.95 / 1.96 / 1.94 ns; next step 2.4 / 3.6 / 1.3: 2.03 / 2.00 / 2.02 ns |
| TG iso: no lv ENB path, no regenerative pull-up, no NAND2 on Y | isonand | lv ENB + NMOS on AN (MPK 0.3/40): slow tPHL 2.55, release 2.95 ns, 15 devices; MPF on Z1: fails to convert at slow; NAND2 on Y: clamp 9.9 ns slow |

## Sweeps
### cclc

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ | VDDL min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| MP1/2 0.30/0.4, MN1/2 0.74/0.45 | 8 | NO | 5.16 | 7.51 | 3.34e-07 | 0.00063 | - | 1005/1130 | NO | fail | fail | 18.5 | 0.0491 | - | -16/17 | none |
| MP1/2 0.30/0.4, MN1/2 1.0/0.45 | 8 | yes | 1.27 | 1.34 | 3.65e-07 | 0.00066 | - | 490/268 | NO | 6.44 | 10.4 | 2.7e-05 | 0.051 | - | 686/785 | 1.12 |
| MP1/2 0.30/0.4, MN1/2 1.9/0.45 | 8 | yes | 0.408 | 0.513 | 4.76e-07 | 0.000771 | - | 357/132 | yes | 1.03 | 1.11 | 3.42e-05 | 0.0582 | - | 336/135 | 0.97 |
| MP1/2 0.30/0.8, MN1/2 0.74/0.45 | 8 | yes | 1.3 | 1.19 | 2.44e-07 | 0.000539 | - | 496/184 | yes | 4.46 | 4.6 | 1.86e-05 | 0.0426 | - | 529/269 | 1.08 |
| MP1/2 0.30/0.8, MN1/2 1.0/0.45 | 8 | yes | 0.749 | 0.835 | 2.75e-07 | 0.00057 | - | 413/148 | yes | 2.07 | 2 | 2.06e-05 | 0.0446 | - | 409/151 | 1.00 |
| MP1/2 0.30/0.8, MN1/2 1.9/0.45 | 8 | yes | 0.347 | 0.721 | 3.85e-07 | 0.000681 | - | 342/144 | yes | 0.751 | 1.28 | 2.77e-05 | 0.0518 | - | 301/121 | 0.88 |
| MP1/2 0.30/2.0, MN1/2 0.74/0.45 | 8 | yes | 0.765 | 1.78 | 2.34e-07 | 0.000529 | - | 425/253 | yes | 1.84 | 3.28 | 1.65e-05 | 0.0405 | - | 419/205 | 0.96 |
| MP1/2 0.30/2.0, MN1/2 1.0/0.45 | 8 | yes | 0.549 | 1.69 | 2.64e-07 | 0.000559 | - | 381/253 | yes | 1.21 | 2.96 | 1.84e-05 | 0.0424 | - | 345/201 | 0.90 |
| MP1/2 0.30/2.0, MN1/2 1.9/0.45 | 8 | yes | 0.329 | 1.68 | 3.75e-07 | 0.00067 | - | 353/265 | yes | 0.655 | 2.83 | 2.56e-05 | 0.0496 | - | 299/208 | 0.81 |
| paper Fig.1: Y = latch node (MP2 1.5/0.4, MN2 wide) | 6 | NO | fail | fail | 3.87e-07 | 1.2e+05 | - | 125/-131 | NO | fail | fail | 2.74e-05 | 4.9e+04 | - | 54/-58 | none |
| lv input inverter 0.42/0.55 (smaller) | 8 | yes | 0.406 | 0.548 | 4.76e-07 | 0.000771 | - | 356/136 | yes | 1.03 | 1.18 | 3.42e-05 | 0.0582 | - | 335/138 | 0.97 |

### tgblc

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ | VDDL min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpt=0.4 | 6 | yes | 0.579 | 0.414 | 16.2 | 0.000476 | 2.948 | 263/81 | yes | 1.29 | 0.66 | 8.7 | 0.0377 | 2.685 | 242/61 | 1.01 |
| lpt=1.0 | 6 | yes | 0.523 | 0.644 | 8.69 | 0.000476 | 2.732 | 261/105 | yes | 1.07 | 1.05 | 4.62 | 0.0377 | 2.493 | 226/80 | 0.93 |
| lpt=2.0 | 6 | yes | 0.526 | 1.06 | 4.76 | 0.000476 | 2.580 | 260/164 | yes | 1.05 | 1.72 | 2.54 | 0.0377 | 2.360 | 221/125 | 0.86 |
| lpt=4.0 | 6 | yes | 0.569 | 1.97 | 2.45 | 0.00233 | 2.456 | 257/311 | yes | 1.13 | 3.19 | 1.32 | 0.738 | 2.249 | 217/234 | 0.81 |
| lpt=10.0 | 6 | yes | 0.7 | 4.3 | 0.987 | 141 | 2.336 | 245/831 | NO | 1.31 | 7.05 | 0.535 | 420 | 2.139 | 207/598 | 0.79 |
| lpt=2.0, no MNT (PMOS only) | 5 | yes | 0.506 | 1.02 | 4.76 | 0.000472 | 2.580 | 258/156 | yes | 1.01 | 1.65 | 2.54 | 0.0376 | 2.360 | 219/118 | 0.86 |
| lpt=2.0, MNT 1.0/0.45 | 6 | yes | 0.555 | 1.12 | 4.76 | 0.000479 | 2.580 | 265/174 | yes | 1.12 | 1.82 | 2.54 | 0.0378 | 2.360 | 226/133 | 0.86 |
| lpt=0.4, MP1 0.3/2.0 | 6 | yes | 0.516 | 1.11 | 4.47 | 0.000476 | 3.218 | 260/165 | yes | 1.03 | 1.83 | 2.39 | 0.0377 | 2.926 | 221/127 | 0.86 |
| lpt=2.0, MN1 1.48 | 6 | yes | 0.329 | 1.16 | 4.76 | 0.000565 | 2.579 | 250/178 | yes | 0.638 | 1.9 | 2.54 | 0.0435 | 2.360 | 209/137 | 0.78 |

### tgblcg

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ | VDDL min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpt=0.4 | 8 | yes | 0.624 | 0.4 | 20 | 0.000476 | 3.039 | 268/81 | yes | 1.47 | 0.634 | 10.5 | 0.0377 | 2.757 | 263/59 | 1.04 |
| lpt=1.0 | 8 | yes | 0.543 | 0.602 | 12.8 | 0.000476 | 2.858 | 264/101 | yes | 1.16 | 0.973 | 6.87 | 0.0377 | 2.606 | 234/76 | 0.97 |
| lpt=2.0 | 8 | yes | 0.515 | 0.929 | 8.1 | 0.000476 | 2.712 | 266/154 | yes | 1.05 | 1.5 | 4.4 | 0.0377 | 2.481 | 229/116 | 0.90 |
| lpt=4.0 | 8 | yes | 0.514 | 1.52 | 4.73 | 0.00174 | 2.578 | 268/289 | yes | 1.03 | 2.47 | 2.6 | 0.506 | 2.364 | 228/217 | 0.84 |
| lpt=10.0 | 8 | yes | 0.536 | 2.87 | 2.15 | 99.6 | 2.435 | 274/782 | NO | 1.01 | 4.7 | 1.19 | 297 | 2.235 | 232/569 | 0.79 |
| lpt=20.0 | 8 | NO | 0.426 | 3.96 | 1.14 | 867 | 2.352 | 270/1697 | NO | 0.657 | 6.67 | 0.637 | 5.26e+03 | 2.158 | 226/957 | none |

### spblc

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ | VDDL min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lps=0.4 | 6 | yes | 0.513 | 0.536 | 10.8 | 0.000472 | 2.800 | 258/90 | yes | 1.07 | 0.874 | 5.78 | 0.0376 | 2.554 | 225/69 | 0.95 |
| lps=1.0 | 6 | yes | 0.509 | 1 | 4.95 | 0.000472 | 2.589 | 258/154 | yes | 1.02 | 1.64 | 2.63 | 0.0376 | 2.367 | 219/119 | 0.86 |
| lps=2.0 | 6 | yes | 0.542 | 1.87 | 2.53 | 0.00161 | 2.461 | 256/294 | yes | 1.09 | 3.03 | 1.36 | 0.603 | 2.253 | 217/223 | 0.81 |
| lps=5.0 | 6 | NO | 0.572 | 5.15 | 1.01 | 179 | 2.338 | 242/800 | NO | 1.05 | 8.25 | 0.545 | 497 | 2.141 | 206/571 | none |
| lps=1.0, gates (TL, A) | 8 | yes | 0.501 | 0.96 | 5.91 | 0.000472 | 2.629 | 261/148 | yes | 1.01 | 1.57 | 3.14 | 0.0376 | 2.403 | 222/114 | 0.87 |
| lps=1.0, gates (A, TL) | 8 | yes | 0.499 | 0.919 | 6.57 | 0.000472 | 2.656 | 260/149 | yes | 1.01 | 1.5 | 3.5 | 0.0376 | 2.427 | 222/115 | 0.88 |
| lps=0.4, both diode-connected | 6 | NO | 0.228 | 14.4 | 0.0122 | 7.04e+04 | 2.097 | 294/-1569 | NO | fail | fail | 0.014 | 3.31e+04 | 1.921 | 75/-1450 | none |
| lps=1.0, gates (A, diode) | 6 | yes | 0.371 | 2.99 | 0.65 | 1.06e+03 | 2.294 | 260/751 | NO | 0.684 | 5.27 | 0.345 | 1.51e+03 | 2.099 | 218/553 | 0.74 |
| lps=1.0, stack of 3 (gates A) | 7 | yes | 0.527 | 1.4 | 3.46 | 0.000473 | 2.515 | 257/219 | yes | 1.06 | 2.3 | 1.84 | 0.0478 | 2.301 | 218/169 | 0.83 |

### fine

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc lpt=2.0 | 6 | yes | 0.526 | 1.06 | 4.76 | 0.000476 | 2.580 | 260/164 | yes | 1.05 | 1.72 | 2.54 | 0.0377 | 2.360 | 221/125 |
| tgblc lpt=2.4 | 6 | yes | 0.533 | 1.24 | 4.01 | 0.000476 | 2.544 | 260/191 | yes | 1.06 | 2 | 2.15 | 0.0379 | 2.328 | 220/145 |
| tgblc lpt=2.8 | 6 | yes | 0.541 | 1.41 | 3.47 | 0.000476 | 2.516 | 259/219 | yes | 1.08 | 2.29 | 1.86 | 0.0406 | 2.303 | 220/166 |
| tgblcg lpt=2.0 | 8 | yes | 0.515 | 0.929 | 8.1 | 0.000476 | 2.712 | 266/154 | yes | 1.05 | 1.5 | 4.4 | 0.0377 | 2.481 | 229/116 |
| tgblcg lpt=2.5 | 8 | yes | 0.512 | 1.08 | 6.86 | 0.000476 | 2.667 | 266/185 | yes | 1.04 | 1.76 | 3.74 | 0.038 | 2.442 | 228/139 |
| tgblcg lpt=3.0 | 8 | yes | 0.511 | 1.23 | 5.96 | 0.000477 | 2.631 | 267/218 | yes | 1.03 | 2 | 3.26 | 0.0447 | 2.411 | 228/164 |
| spblc lps=1.0 | 6 | yes | 0.509 | 1 | 4.95 | 0.000472 | 2.589 | 258/154 | yes | 1.02 | 1.64 | 2.63 | 0.0376 | 2.367 | 219/119 |
| spblc lps=1.2 | 6 | yes | 0.516 | 1.17 | 4.17 | 0.000472 | 2.552 | 258/180 | yes | 1.03 | 1.9 | 2.22 | 0.0377 | 2.334 | 219/138 |
| spblc lps=1.4 | 6 | yes | 0.523 | 1.34 | 3.6 | 0.000472 | 2.523 | 257/207 | yes | 1.04 | 2.18 | 1.92 | 0.0396 | 2.308 | 218/158 |

### skew

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc X1 back inverter N 0.74 / P 1.5 | 6 | yes | 0.526 | 1.06 | 4.76 | 0.000476 | 2.580 | 260/164 | yes | 1.05 | 1.72 | 2.54 | 0.0377 | 2.360 | 221/125 |
| tgblc X1 back inverter N 1.1 / P 1.5 | 6 | yes | 0.59 | 1.04 | 4.76 | 0.000476 | 2.580 | 275/222 | yes | 1.19 | 1.71 | 2.54 | 0.0378 | 2.360 | 237/168 |
| tgblc X1 back inverter N 1.48 / P 1.5 | 6 | yes | 0.66 | 1.05 | 4.76 | 0.000476 | 2.580 | 292/286 | yes | 1.34 | 1.73 | 2.54 | 0.0382 | 2.360 | 255/216 |
| tgblc X1 back inverter N 1.48 / P 3.0 | 6 | yes | 0.697 | 1.55 | 4.76 | 0.000815 | 2.580 | 390/549 | yes | 1.42 | 2.51 | 2.54 | 0.0754 | 2.360 | 360/416 |
| spblc X1 back inverter N 0.74 / P 1.5 | 6 | yes | 0.509 | 1 | 4.95 | 0.000472 | 2.589 | 258/154 | yes | 1.02 | 1.64 | 2.63 | 0.0376 | 2.367 | 219/119 |
| spblc X1 back inverter N 1.1 / P 1.5 | 6 | yes | 0.574 | 0.988 | 4.95 | 0.000472 | 2.589 | 272/210 | yes | 1.16 | 1.63 | 2.63 | 0.0377 | 2.367 | 235/161 |
| spblc X1 back inverter N 1.48 / P 1.5 | 6 | yes | 0.644 | 0.998 | 4.95 | 0.000472 | 2.589 | 289/272 | yes | 1.3 | 1.66 | 2.63 | 0.038 | 2.367 | 252/208 |
| spblc X1 back inverter N 1.48 / P 3.0 | 6 | yes | 0.683 | 1.48 | 4.95 | 0.000811 | 2.589 | 386/527 | yes | 1.4 | 2.43 | 2.63 | 0.0729 | 2.367 | 355/404 |
| cclc X1 back inverter N 0.74 / P 1.5 | 8 | yes | 0.408 | 0.513 | 4.76e-07 | 0.000771 | - | 357/132 | yes | 1.03 | 1.11 | 3.42e-05 | 0.0582 | - | 336/135 |
| cclc X1 back inverter N 1.1 / P 1.5 | 8 | yes | 0.447 | 0.491 | 5.19e-07 | 0.000771 | - | 373/149 | yes | 1.12 | 1.09 | 3.69e-05 | 0.0582 | - | 352/149 |
| cclc X1 back inverter N 1.48 / P 1.5 | 8 | yes | 0.486 | 0.483 | 5.65e-07 | 0.000771 | - | 388/169 | yes | 1.21 | 1.08 | 3.99e-05 | 0.0582 | - | 367/164 |
| cclc X1 back inverter N 1.48 / P 3.0 | 8 | yes | 0.497 | 0.581 | 5.65e-07 | 0.00111 | - | 463/227 | yes | 1.26 | 1.26 | 3.99e-05 | 0.0844 | - | 446/211 |

### drive

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cclc X2 front x1, one output inverter | 8 | yes | 0.549 | 0.641 | 5.65e-07 | 0.00111 | - | 664/215 | yes | 1.35 | 1.35 | 3.99e-05 | 0.0844 | - | 609/202 |
| cclc X2 front x2, one output inverter | 8 | yes | 0.314 | 0.65 | 7.11e-07 | 0.00126 | - | 618/235 | yes | 0.646 | 1.09 | 5.21e-05 | 0.0966 | - | 533/193 |
| cclc X2 front x1, 3-stage output [(0.74, 1.5), (1.48, 3.0), (1.48, 3.0)] | 12 | yes | 0.54 | 0.634 | 1.38e-06 | 0.00167 | - | 744/301 | yes | 1.23 | 1.29 | 0.000104 | 0.128 | - | 654/269 |
| cclc X4 front x1, one output inverter | 8 | yes | 0.795 | 0.886 | 7.46e-07 | 0.00179 | - | 1321/478 | yes | 1.9 | 1.79 | 5.18e-05 | 0.136 | - | 1197/406 |
| cclc X4 front x2, one output inverter | 8 | yes | 0.435 | 0.887 | 8.92e-07 | 0.00193 | - | 1190/503 | yes | 0.909 | 1.47 | 6.41e-05 | 0.149 | - | 1033/393 |
| cclc X4 front x1, 3-stage output [(0.74, 1.5), (1.48, 3.0), (2.96, 6.0)] | 12 | yes | 0.572 | 0.665 | 1.56e-06 | 0.00235 | - | 1254/379 | yes | 1.28 | 1.33 | 0.000116 | 0.18 | - | 1073/330 |
| tgblc X2 front x1, one output inverter | 6 | yes | 0.767 | 1.65 | 4.76 | 0.000815 | 2.580 | 576/501 | yes | 1.55 | 2.67 | 2.54 | 0.0756 | 2.360 | 505/378 |
| tgblc X2 front x2, one output inverter | 6 | yes | 0.472 | 1.7 | 4.96 | 0.000909 | 2.485 | 525/515 | yes | 0.933 | 2.76 | 2.66 | 0.103 | 2.264 | 443/390 |
| tgblc X2 front x1, 3-stage output [(0.74, 1.5), (1.48, 3.0), (1.48, 3.0)] | 10 | yes | 0.65 | 1.18 | 4.76 | 0.00138 | 2.580 | 651/378 | yes | 1.23 | 1.88 | 2.54 | 0.107 | 2.360 | 544/291 |
| tgblc X4 front x1, one output inverter | 6 | yes | 1.23 | 2.79 | 4.76 | 0.0554 | 2.580 | 1421/1856 | NO | 2.51 | 4.52 | 2.54 | 10.9 | 2.360 | 1317/1399 |
| tgblc X4 front x2, one output inverter | 6 | yes | 0.699 | 2.78 | 4.96 | 0.0695 | 2.485 | 1138/1812 | NO | 1.4 | 4.52 | 2.66 | 12.2 | 2.264 | 984/1363 |
| tgblc X4 front x1, 3-stage output [(0.74, 1.5), (1.48, 3.0), (2.96, 6.0)] | 10 | yes | 0.683 | 1.22 | 4.76 | 0.00205 | 2.580 | 1161/452 | yes | 1.28 | 1.93 | 2.54 | 0.159 | 2.360 | 962/350 |
| tgblcg X2 front x1, one output inverter | 8 | yes | 0.763 | 1.79 | 6.86 | 0.000946 | 2.667 | 588/604 | yes | 1.57 | 2.89 | 3.74 | 0.254 | 2.442 | 523/454 |
| tgblcg X2 front x2, one output inverter | 8 | yes | 0.465 | 1.88 | 7.72 | 0.00156 | 2.565 | 530/629 | yes | 0.927 | 3.05 | 4.27 | 0.578 | 2.340 | 449/473 |
| tgblcg X2 front x1, 3-stage output [(0.74, 1.5), (1.48, 3.0), (1.48, 3.0)] | 12 | yes | 0.636 | 1.21 | 6.86 | 0.00138 | 2.667 | 659/409 | yes | 1.22 | 1.92 | 3.74 | 0.107 | 2.442 | 554/313 |
| tgblcg X4 front x1, one output inverter | 8 | yes | 1.24 | 3.16 | 6.86 | 0.781 | 2.667 | 1463/2280 | NO | 2.58 | 5.11 | 3.74 | 47.4 | 2.442 | 1383/1710 |
| tgblcg X4 front x2, one output inverter | 8 | yes | 0.698 | 3.2 | 7.72 | 1.1 | 2.565 | 1148/2257 | NO | 1.41 | 5.19 | 4.27 | 57.9 | 2.340 | 1000/1690 |
| tgblcg X4 front x1, 3-stage output [(0.74, 1.5), (1.48, 3.0), (2.96, 6.0)] | 12 | yes | 0.669 | 1.24 | 6.86 | 0.00205 | 2.667 | 1168/483 | yes | 1.26 | 1.97 | 3.74 | 0.159 | 2.442 | 971/371 |
| spblc X2 front x1, one output inverter | 6 | yes | 0.753 | 1.58 | 4.95 | 0.000811 | 2.589 | 573/478 | yes | 1.52 | 2.59 | 2.63 | 0.0731 | 2.367 | 501/367 |
| spblc X2 front x2, one output inverter | 6 | yes | 0.464 | 1.63 | 5.19 | 0.000902 | 2.492 | 523/491 | yes | 0.917 | 2.67 | 2.77 | 0.0981 | 2.270 | 441/377 |
| spblc X2 front x1, 3-stage output [(0.74, 1.5), (1.48, 3.0), (1.48, 3.0)] | 10 | yes | 0.635 | 1.12 | 4.95 | 0.00137 | 2.589 | 648/365 | yes | 1.2 | 1.8 | 2.63 | 0.107 | 2.367 | 541/284 |
| spblc X4 front x1, one output inverter | 6 | yes | 1.22 | 2.7 | 4.95 | 0.0376 | 2.589 | 1415/1795 | NO | 2.49 | 4.43 | 2.63 | 10 | 2.367 | 1311/1375 |
| spblc X4 front x2, one output inverter | 6 | yes | 0.693 | 2.68 | 5.19 | 0.0476 | 2.492 | 1135/1746 | NO | 1.39 | 4.41 | 2.77 | 11.3 | 2.270 | 981/1335 |
| spblc X4 front x1, 3-stage output [(0.74, 1.5), (1.48, 3.0), (2.96, 6.0)] | 10 | yes | 0.668 | 1.16 | 4.95 | 0.00205 | 2.589 | 1158/440 | yes | 1.25 | 1.85 | 2.63 | 0.159 | 2.367 | 960/342 |

### drive2

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cclc X4 front x2 (MN1/2 only), one output inverter | 8 | yes | 0.435 | 0.887 | 8.92e-07 | 0.00193 | - | 1190/503 | yes | 0.909 | 1.47 | 6.41e-05 | 0.149 | - | 1033/393 |
| cclc X4 front x3 (MN1/2 only), one output inverter | 8 | yes | 0.341 | 0.944 | 9.85e-07 | 0.00203 | - | 1169/541 | yes | 0.669 | 1.54 | 7.37e-05 | 0.158 | - | 992/422 |
| cclc X4 front x4 (MN1/2 only), one output inverter | 8 | yes | 0.294 | 1 | 1.09e-06 | 0.00214 | - | 1172/581 | yes | 0.556 | 1.63 | 8.39e-05 | 0.168 | - | 984/454 |
| cclc X4 latch x2 (MN1/2 3.80, MP1/2 0.60), one output inverter | 8 | yes | 0.556 | 0.686 | 9.23e-07 | 0.00196 | - | 1321/435 | yes | 1.33 | 1.4 | 6.77e-05 | 0.152 | - | 1204/402 |
| cclc X4 latch x3 (MN1/2 5.70, MP1/2 0.90), one output inverter | 8 | yes | 0.485 | 0.651 | 1.08e-06 | 0.00212 | - | 1372/490 | yes | 1.17 | 1.34 | 8.23e-05 | 0.167 | - | 1263/480 |
| cclc X2 latch x2 (MN1/2 3.8, MP1/2 0.6), one output inverter | 8 | yes | 0.412 | 0.554 | 7.42e-07 | 0.00129 | - | 707/266 | yes | 1.01 | 1.16 | 5.58e-05 | 0.1 | - | 659/267 |
| tgblc X2 front x1, 3-stage output [INV1, INV1, INV2] | 10 | yes | 0.641 | 1.15 | 4.76 | 0.00129 | 2.580 | 612/325 | yes | 1.21 | 1.84 | 2.54 | 0.102 | 2.360 | 514/251 |
| spblc X2 front x1, 3-stage output [INV1, INV1, INV2] | 10 | yes | 0.626 | 1.1 | 4.95 | 0.00128 | 2.589 | 609/314 | yes | 1.18 | 1.77 | 2.63 | 0.101 | 2.367 | 511/244 |


### isocclc

| variant | dev | typ conv | typ tPLH/tPHL ns | typ clamp/release ns | typ I(VDDH) A=1/A=0 uA | typ worst edge ns | slow conv | slow tPLH/tPHL ns | slow clamp/release ns | slow I(VDDH) A=1/A=0 uA | slow worst edge ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cclc_iso X1, NOR2 series P 1.12, ENB inverter 0.74/1.12 | 14 | yes | 0.488/0.628 | 0.522/0.66 | 4.76e-07/7.71e-07 | 0.66 | yes | 1.16/1.3 | 1.21/1.35 | 3.42e-05/5.82e-05 | 1.35 |
| cclc_iso X1, NOR2 series P 1.12, ENB inverter 0.42/0.55 | 14 | yes | 0.488/0.629 | 0.539/0.668 | 4.76e-07/7.71e-07 | 0.67 | yes | 1.16/1.3 | 1.23/1.37 | 3.42e-05/5.82e-05 | 1.37 |
| cclc_iso X1, NOR2 series P 2.24, ENB inverter 0.74/1.12 | 16 | yes | 0.493/0.558 | 0.542/0.595 | 4.76e-07/7.71e-07 | 0.60 | yes | 1.17/1.19 | 1.24/1.24 | 3.42e-05/5.82e-05 | 1.24 |
| cclc_iso X1, NOR2 series P 2.24, ENB inverter 0.42/0.55 | 16 | yes | 0.493/0.559 | 0.568/0.609 | 4.76e-07/7.71e-07 | 0.61 | yes | 1.17/1.19 | 1.27/1.27 | 3.42e-05/5.82e-05 | 1.27 |
| cclc_iso X4, NOR2 series P 1.12, ENB inverter 0.74/1.12 | 14 | yes | 0.653/0.828 | 0.687/0.859 | 1.08e-06/2.12e-06 | 0.86 | yes | 1.43/1.65 | 1.48/1.7 | 8.23e-05/0.000167 | 1.70 |
| cclc_iso X4, NOR2 series P 1.12, ENB inverter 0.42/0.55 | 14 | yes | 0.653/0.828 | 0.705/0.867 | 1.08e-06/2.12e-06 | 0.87 | yes | 1.43/1.65 | 1.51/1.71 | 8.23e-05/0.000167 | 1.71 |
| cclc_iso X4, NOR2 series P 2.24, ENB inverter 0.74/1.12 | 16 | yes | 0.658/0.689 | 0.708/0.726 | 1.08e-06/2.12e-06 | 0.73 | yes | 1.44/1.4 | 1.52/1.46 | 8.23e-05/0.000167 | 1.52 |
| cclc_iso X4, NOR2 series P 2.24, ENB inverter 0.42/0.55 | 16 | yes | 0.658/0.69 | 0.735/0.739 | 1.08e-06/2.12e-06 | 0.74 | yes | 1.44/1.4 | 1.55/1.48 | 8.23e-05/0.000167 | 1.55 |
| cclc_iso X1 forced: MPK 0.3/10.0 + MNK, MNF on B | 19 | yes | 0.499/0.565 | 0.576/0.999 | 0.997/0.997 | 1.00 | yes | 1.18/1.2 | 1.25/1.93 | 0.54/0.54 | 1.93 |
| cclc_iso X1 forced: MPK 0.3/40.0 + MNK, MNF on B | 19 | yes | 0.499/0.565 | 0.553/1.77 | 0.246/0.246 | 1.77 | yes | 1.18/1.2 | 1.01/3.08 | 0.134/0.134 | 3.08 |
| cclc_iso X1 chosen (latched clamp) | 16 | yes | 0.493/0.559 | 0.568/0.609 | 4.76e-07/7.71e-07 | 0.61 | yes | 1.17/1.19 | 1.27/1.27 | 3.42e-05/5.82e-05 | 1.27 |

| variant | EN=0 Ymin V (VDDL on) | I(VDDH) EN=0 A=1/A=0 nA | VDDL off: Ymin A=0/mid/1 V | VDDL off I(VDDH) nA | DC limit from unclamped state (Y=0), Y A=0/mid/1 V, I(VDDH) uA | forced? |
|---|---|---|---|---|---|---|
| cclc_iso X1 forced: MPK 0.3/10.0 + MNK, MNF on B | 3.300 | 0.000522/0.000522 | 3.30/3.30/3.30 | -0.195 | 3.30/3.30/3.30, 5.22e-07 | yes |
| cclc_iso X1 forced: MPK 0.3/40.0 + MNK, MNF on B | 3.300 | 0.000522/0.000522 | 3.30/3.30/3.30 | 31.7 | 3.30/3.30/3.30, 5.22e-07 | yes |
| cclc_iso X1 chosen (latched clamp) | 3.300 | 0.000476/0.000476 | 3.30/3.30/3.30 | 0.0121 | 0.00/0.00/0.00, 6.86e-07 | no (latch memory) |

### isonand

| variant | dev | typ conv | typ tPLH/tPHL ns | typ clamp/release ns | typ I(VDDH) A=1/A=0 uA | typ worst edge ns | slow conv | slow tPLH/tPHL ns | slow clamp/release ns | slow I(VDDH) A=1/A=0 uA | slow worst edge ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| NAND2 N 1.48 (each) / P 1.5, then (0.3, 0.3), INV1 | 12 | yes | 0.735/1.48 | 2.16/0.51 | 4.76/2.55 | 2.16 | yes | 1.4/2.55 | 3.61/0.932 | 2.54/1.38 | 3.61 |
| NAND2 N 1.48 (each) / P 0.75, then (0.3, 0.3), INV1 | 12 | yes | 0.725/1.14 | 2.11/0.5 | 4.76/2.55 | 2.11 | yes | 1.39/1.97 | 3.51/0.907 | 2.54/1.38 | 3.51 |
| NAND2 N 1.48 (each) / P 0.5, then (0.3, 0.3), INV1 | 12 | yes | 0.73/1.02 | 2.09/0.496 | 4.76/2.55 | 2.09 | yes | 1.4/1.76 | 3.48/0.899 | 2.54/1.38 | 3.48 |
| NAND2 N 0.74 (each) / P 0.5, then (0.3, 0.3), INV1 | 12 | yes | 0.578/1.04 | 1.5/0.623 | 4.76/2.55 | 1.50 | yes | 1.08/1.84 | 2.47/1.18 | 2.54/1.38 | 2.47 |
| NAND2 N 0.74 (each) / P 0.3, then (0.3, 0.3), INV1 | 12 | yes | 0.592/0.934 | 1.49/0.618 | 4.76/2.55 | 1.49 | yes | 1.1/1.65 | 2.44/1.17 | 2.54/1.38 | 2.44 |
| NAND2 N 0.5 (each) / P 0.3, then (0.3, 0.3), INV1 | 12 | yes | 0.541/1.01 | 1.29/0.736 | 4.76/2.55 | 1.29 | yes | 0.998/1.83 | 2.1/1.41 | 2.54/1.38 | 2.10 |
| NAND2 N 0.74 / P 0.3, then (0.74, 1.5), INV1 | 12 | yes | 0.648/0.966 | 2.32/0.655 | 4.76/2.55 | 2.32 | yes | 1.2/1.75 | 3.79/1.27 | 2.54/1.38 | 3.79 |
| NAND2 N 0.74 / P 0.3, then (0.5, 0.6), INV1 | 12 | yes | 0.596/0.922 | 1.69/0.61 | 4.76/2.55 | 1.69 | yes | 1.12/1.65 | 2.78/1.17 | 2.54/1.38 | 2.78 |
| NAND2 N 0.74 / P 0.3, then (0.74, 0.3), INV1 | 12 | yes | 0.568/1.03 | 1.44/0.719 | 4.76/2.55 | 1.44 | yes | 1.07/1.86 | 2.4/1.38 | 2.54/1.38 | 2.40 |
| NAND2 N 1.48 / P 1.5 drives Y directly (8 devices) | 8 | EN: NO | 0.654/1.48 | 5.99/0.564 | 4.76/2.55 | 5.99 | EN: NO | 1.32/2.75 | 9.89/1.03 | 2.54/1.38 | 9.89 |
| NAND2 N 0.74 / P 0.3, (0.3, 0.3), INV1 + regenerative MPF 0.3/0.4 (gate Z2) on Z1 | 13 | NO | fail/fail | fail/fail | 4.76/41.4 | fail | NO | fail/fail | fail/fail | 2.54/16.7 | fail |
| NAND2 N 0.74 / P 0.3, (0.3, 0.3), INV1 + regenerative MPF 0.3/1.0 (gate Z2) on Z1 | 13 | yes | 0.62/1.52 | 1.56/1.11 | 4.76/2.55 | 1.56 | NO | fail/fail | fail/fail | 2.54/25 | fail |
| NAND2 N 0.74 / P 0.3, S1, INV1, MPK 0.3/40 + lv ENB inverter and MNC 0.74 (gate ENB) on AN | 15 | yes | 0.633/1.34 | 0.793/1.53 | 4.76/0.246 | 1.53 | yes | 1.19/2.55 | 1.55/2.95 | 2.54/0.134 | 2.95 |

### isochain

| variant | dev | typ conv | typ tPLH/tPHL ns | typ clamp/release ns | typ I(VDDH) A=1/A=0 uA | typ worst edge ns | slow conv | slow tPLH/tPHL ns | slow clamp/release ns | slow I(VDDH) A=1/A=0 uA | slow worst edge ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_iso X2: NAND2, (0.3, 0.3), (1.48, 3.0) | 12 | yes | 0.661/1.06 | 1.63/0.746 | 4.76/2.55 | 1.63 | yes | 1.2/1.86 | 2.66/1.37 | 2.54/1.38 | 2.66 |
| tgblc_iso X2: NAND2, (0.5, 0.6), (1.48, 3.0) | 12 | yes | 0.646/0.999 | 1.8/0.684 | 4.76/2.55 | 1.80 | yes | 1.19/1.78 | 2.95/1.29 | 2.54/1.38 | 2.95 |
| tgblc_iso X2: NAND2, (0.74, 1.5), (1.48, 3.0) | 12 | yes | 0.686/1.01 | 2.41/0.697 | 4.76/2.55 | 2.41 | yes | 1.26/1.83 | 3.92/1.35 | 2.54/1.38 | 3.92 |
| tgblc_iso X2: NAND2, (0.3, 0.3), (0.74, 1.5), (0.74, 1.5), (1.48, 3.0) | 16 | yes | 0.72/1.05 | 1.61/0.739 | 4.76/2.55 | 1.61 | yes | 1.29/1.83 | 2.62/1.34 | 2.54/1.38 | 2.62 |
| tgblc_iso X4: NAND2, (0.3, 0.3), (2.96, 6.0) | 12 | yes | 0.786/1.3 | 1.86/0.984 | 4.76/2.55 | 1.86 | yes | 1.38/2.24 | 3/1.74 | 2.54/1.38 | 3.00 |
| tgblc_iso X4: NAND2, (0.5, 0.6), (2.96, 6.0) | 12 | yes | 0.733/1.13 | 1.98/0.816 | 4.76/2.55 | 1.98 | yes | 1.31/2 | 3.21/1.51 | 2.54/1.38 | 3.21 |
| tgblc_iso X4: NAND2, (1.0, 2.0), (2.96, 6.0) | 12 | yes | 0.761/1.13 | 2.85/0.82 | 4.76/2.55 | 2.85 | yes | 1.37/2.07 | 4.61/1.59 | 2.54/1.38 | 4.61 |
| tgblc_iso X4: NAND2, (0.74, 1.5), (2.96, 6.0) | 12 | yes | 0.751/1.08 | 2.55/0.769 | 4.76/2.55 | 2.55 | yes | 1.35/1.95 | 4.12/1.47 | 2.54/1.38 | 4.12 |
| tgblc_iso X4: NAND2, (0.3, 0.3), (0.74, 1.5), (1.48, 3.0), (2.96, 6.0) | 16 | yes | 0.753/1.09 | 1.65/0.773 | 4.76/2.55 | 1.65 | yes | 1.34/1.88 | 2.68/1.39 | 2.54/1.38 | 2.68 |
| tgblc_iso X4: NAND2, (0.3, 0.3), (0.5, 0.6), (0.74, 1.5), (2.96, 6.0) | 16 | yes | 0.794/1.05 | 1.64/0.738 | 4.76/2.55 | 1.64 | yes | 1.4/1.81 | 2.67/1.33 | 2.54/1.38 | 2.67 |

### isolpk

| variant | dev | typ conv | typ tPLH/tPHL ns | typ clamp/release ns | typ I(VDDH) A=1/A=0 uA | typ worst edge ns | slow conv | slow tPLH/tPHL ns | slow clamp/release ns | slow I(VDDH) A=1/A=0 uA | slow worst edge ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_iso X1 MPK 0.3/2.0 | 12 | yes | 0.584/0.938 | 0.793/0.571 | 4.76/5.28 | 0.94 | yes | 1.09/1.67 | 1.29/1.08 | 2.54/2.83 | 1.67 |
| tgblc_iso X1 MPK 0.3/2.5 | 12 | yes | 0.587/0.933 | 0.959/0.581 | 4.76/4.17 | 0.96 | yes | 1.09/1.66 | 1.57/1.09 | 2.54/2.24 | 1.66 |
| tgblc_iso X1 MPK 0.3/2.8 | 12 | yes | 0.589/0.932 | 1.06/0.588 | 4.76/3.7 | 1.06 | yes | 1.1/1.65 | 1.74/1.11 | 2.54/1.99 | 1.74 |
| tgblc_iso X1 MPK 0.3/3.0 | 12 | yes | 0.589/0.931 | 1.13/0.592 | 4.76/3.44 | 1.13 | yes | 1.1/1.65 | 1.85/1.11 | 2.54/1.85 | 1.85 |
| tgblc_iso X1 MPK 0.3/3.2 | 12 | yes | 0.59/0.932 | 1.2/0.597 | 4.76/3.22 | 1.20 | yes | 1.1/1.65 | 1.97/1.12 | 2.54/1.73 | 1.97 |
| tgblc_iso X1 MPK 0.3/3.5 | 12 | yes | 0.591/0.932 | 1.31/0.605 | 4.76/2.93 | 1.31 | yes | 1.1/1.65 | 2.15/1.14 | 2.54/1.58 | 2.15 |
| tgblc_iso X1 MPK 0.3/4.0 | 12 | yes | 0.592/0.934 | 1.49/0.618 | 4.76/2.55 | 1.49 | yes | 1.1/1.65 | 2.44/1.17 | 2.54/1.38 | 2.44 |
| tgblc_iso X1 MPK 0.3/6.0 | 12 | yes | 0.595/0.946 | 2.21/0.674 | 4.76/1.68 | 2.21 | yes | 1.11/1.68 | 3.66/1.27 | 2.54/0.908 | 3.66 |
| tgblc_iso X1 MPK 0.3/10.0 | 12 | yes | 0.598/0.981 | 3.56/0.783 | 4.76/0.997 | 3.56 | EN: NO | 1.12/1.76 | 5.83/1.47 | 2.54/0.54 | 5.83 |
| tgblc_iso X1 MPK 0.3/40.0 | 12 | EN: NO | 0.605/1.29 | 10.8/0.947 | 4.76/0.246 | 10.80 | EN: NO | 1.13/2.45 | 17.7/1.58 | 2.54/0.134 | 17.68 |
| tgblc_iso X2 MPK 0.3/2.0 | 12 | yes | 0.652/1.07 | 0.903/0.7 | 4.76/5.28 | 1.07 | yes | 1.18/1.89 | 1.46/1.29 | 2.54/2.83 | 1.89 |
| tgblc_iso X2 MPK 0.3/2.5 | 12 | yes | 0.655/1.06 | 1.08/0.709 | 4.76/4.17 | 1.08 | yes | 1.19/1.87 | 1.75/1.3 | 2.54/2.24 | 1.87 |
| tgblc_iso X2 MPK 0.3/2.8 | 12 | yes | 0.657/1.06 | 1.19/0.716 | 4.76/3.7 | 1.19 | yes | 1.19/1.87 | 1.93/1.31 | 2.54/1.99 | 1.93 |
| tgblc_iso X2 MPK 0.3/3.0 | 12 | yes | 0.658/1.06 | 1.26/0.721 | 4.76/3.44 | 1.26 | yes | 1.2/1.86 | 2.05/1.32 | 2.54/1.85 | 2.05 |
| tgblc_iso X2 MPK 0.3/3.2 | 12 | yes | 0.658/1.06 | 1.33/0.725 | 4.76/3.22 | 1.33 | yes | 1.2/1.86 | 2.17/1.33 | 2.54/1.73 | 2.17 |
| tgblc_iso X2 MPK 0.3/3.5 | 12 | yes | 0.659/1.06 | 1.44/0.733 | 4.76/2.93 | 1.44 | yes | 1.2/1.86 | 2.35/1.35 | 2.54/1.58 | 2.35 |
| tgblc_iso X2 MPK 0.3/4.0 | 12 | yes | 0.661/1.06 | 1.63/0.746 | 4.76/2.55 | 1.63 | yes | 1.2/1.86 | 2.66/1.37 | 2.54/1.38 | 2.66 |
| tgblc_iso X2 MPK 0.3/6.0 | 12 | yes | 0.666/1.08 | 2.38/0.801 | 4.76/1.68 | 2.38 | yes | 1.21/1.89 | 3.92/1.48 | 2.54/0.908 | 3.92 |
| tgblc_iso X2 MPK 0.3/10.0 | 12 | yes | 0.671/1.11 | 3.77/0.91 | 4.76/0.997 | 3.77 | EN: NO | 1.22/1.96 | 6.15/1.68 | 2.54/0.54 | 6.15 |
| tgblc_iso X2 MPK 0.3/40.0 | 12 | EN: NO | 0.687/1.42 | 11.2/1.07 | 4.76/0.246 | 11.17 | EN: NO | 1.25/2.66 | 18.2/1.78 | 2.54/0.134 | 18.24 |
| tgblc_iso X4 MPK 0.3/2.0 | 16 | yes | 0.788/1.05 | 0.968/0.689 | 4.76/5.28 | 1.05 | yes | 1.39/1.83 | 1.55/1.24 | 2.54/2.83 | 1.83 |
| tgblc_iso X4 MPK 0.3/2.5 | 16 | yes | 0.79/1.05 | 1.13/0.7 | 4.76/4.17 | 1.13 | yes | 1.39/1.81 | 1.82/1.25 | 2.54/2.24 | 1.82 |
| tgblc_iso X4 MPK 0.3/2.8 | 16 | yes | 0.791/1.05 | 1.23/0.707 | 4.76/3.7 | 1.23 | yes | 1.4/1.81 | 1.98/1.27 | 2.54/1.99 | 1.98 |
| tgblc_iso X4 MPK 0.3/3.0 | 16 | yes | 0.792/1.05 | 1.3/0.712 | 4.76/3.44 | 1.30 | yes | 1.4/1.81 | 2.09/1.28 | 2.54/1.85 | 2.09 |
| tgblc_iso X4 MPK 0.3/3.2 | 16 | yes | 0.793/1.05 | 1.36/0.717 | 4.76/3.22 | 1.36 | yes | 1.4/1.81 | 2.21/1.29 | 2.54/1.73 | 2.21 |
| tgblc_iso X4 MPK 0.3/3.5 | 16 | yes | 0.793/1.05 | 1.47/0.725 | 4.76/2.93 | 1.47 | yes | 1.4/1.81 | 2.38/1.3 | 2.54/1.58 | 2.38 |
| tgblc_iso X4 MPK 0.3/4.0 | 16 | yes | 0.794/1.05 | 1.64/0.738 | 4.76/2.55 | 1.64 | yes | 1.4/1.81 | 2.67/1.33 | 2.54/1.38 | 2.67 |
| tgblc_iso X4 MPK 0.3/6.0 | 16 | yes | 0.796/1.06 | 2.35/0.794 | 4.76/1.68 | 2.35 | yes | 1.41/1.84 | 3.87/1.44 | 2.54/0.908 | 3.87 |
| tgblc_iso X4 MPK 0.3/10.0 | 16 | yes | 0.798/1.1 | 3.68/0.904 | 4.76/0.997 | 3.68 | EN: NO | 1.41/1.92 | 6.01/1.64 | 2.54/0.541 | 6.01 |
| tgblc_iso X4 MPK 0.3/40.0 | 16 | EN: NO | 0.802/1.41 | 10.9/1.07 | 4.76/0.246 | 10.91 | EN: NO | 1.42/2.62 | 17.8/1.74 | 2.54/0.134 | 17.84 |

### isolen

| variant | dev | typ conv | typ tPLH/tPHL ns | typ clamp/release ns | typ I(VDDH) A=1/A=0 uA | typ worst edge ns | slow conv | slow tPLH/tPHL ns | slow clamp/release ns | slow I(VDDH) A=1/A=0 uA | slow worst edge ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_iso X1 lpt=1.8 | 12 | yes | 0.585/0.884 | 1.06/0.588 | 5.24/3.7 | 1.06 | yes | 1.09/1.57 | 1.74/1.11 | 2.8/1.99 | 1.74 |
| tgblc_iso X2 lpt=1.8 | 12 | yes | 0.653/1.02 | 1.19/0.716 | 5.24/3.7 | 1.19 | yes | 1.19/1.79 | 1.93/1.31 | 2.8/1.99 | 1.93 |
| tgblc_iso X4 lpt=1.8 | 16 | yes | 0.788/1 | 1.23/0.707 | 5.24/3.7 | 1.23 | yes | 1.39/1.73 | 1.98/1.27 | 2.8/1.99 | 1.98 |
| tgblc_iso X1 lpt=2.0 | 12 | yes | 0.589/0.932 | 1.06/0.588 | 4.76/3.7 | 1.06 | yes | 1.1/1.65 | 1.74/1.11 | 2.54/1.99 | 1.74 |
| tgblc_iso X2 lpt=2.0 | 12 | yes | 0.657/1.06 | 1.19/0.716 | 4.76/3.7 | 1.19 | yes | 1.19/1.87 | 1.93/1.31 | 2.54/1.99 | 1.93 |
| tgblc_iso X4 lpt=2.0 | 16 | yes | 0.791/1.05 | 1.23/0.707 | 4.76/3.7 | 1.23 | yes | 1.4/1.81 | 1.98/1.27 | 2.54/1.99 | 1.98 |
| tgblc_iso X1 lpt=2.2 | 12 | yes | 0.593/0.981 | 1.06/0.587 | 4.35/3.7 | 1.06 | yes | 1.1/1.74 | 1.74/1.11 | 2.33/1.99 | 1.74 |
| tgblc_iso X2 lpt=2.2 | 12 | yes | 0.661/1.11 | 1.19/0.716 | 4.35/3.7 | 1.19 | yes | 1.2/1.95 | 1.92/1.31 | 2.33/1.99 | 1.95 |
| tgblc_iso X4 lpt=2.2 | 16 | yes | 0.795/1.1 | 1.23/0.707 | 4.35/3.7 | 1.23 | yes | 1.4/1.89 | 1.98/1.27 | 2.33/1.99 | 1.98 |
| tgblc_iso X1 lpt=2.4 | 12 | yes | 0.597/1.03 | 1.06/0.587 | 4.01/3.7 | 1.06 | yes | 1.11/1.82 | 1.73/1.11 | 2.15/1.99 | 1.82 |
| tgblc_iso X2 lpt=2.4 | 12 | yes | 0.665/1.16 | 1.18/0.715 | 4.01/3.7 | 1.18 | yes | 1.21/2.03 | 1.92/1.31 | 2.15/1.99 | 2.03 |
| tgblc_iso X4 lpt=2.4 | 16 | yes | 0.8/1.15 | 1.22/0.706 | 4.01/3.7 | 1.22 | yes | 1.41/1.98 | 1.98/1.27 | 2.15/1.99 | 1.98 |
| tgblcg_iso X1 lpt=2.5 | 14 | yes | 0.571/0.867 | 1.06/0.587 | 6.86/3.7 | 1.06 | yes | 1.07/1.56 | 1.73/1.1 | 3.74/1.99 | 1.73 |
| tgblcg_iso X2 lpt=2.5 | 14 | yes | 0.639/0.999 | 1.18/0.715 | 6.86/3.7 | 1.18 | yes | 1.17/1.77 | 1.92/1.31 | 3.74/1.99 | 1.92 |
| tgblcg_iso X4 lpt=2.5 | 18 | yes | 0.774/0.982 | 1.22/0.706 | 6.86/3.7 | 1.22 | yes | 1.37/1.72 | 1.98/1.27 | 3.74/1.99 | 1.98 |
| tgblcg_iso X1 lpt=3.0 | 14 | yes | 0.572/0.925 | 1.05/0.587 | 5.96/3.7 | 1.05 | yes | 1.07/1.67 | 1.73/1.1 | 3.26/1.99 | 1.73 |
| tgblcg_iso X2 lpt=3.0 | 14 | yes | 0.64/1.06 | 1.18/0.715 | 5.96/3.7 | 1.18 | yes | 1.17/1.88 | 1.92/1.31 | 3.26/1.99 | 1.92 |
| tgblcg_iso X4 lpt=3.0 | 18 | yes | 0.774/1.04 | 1.22/0.707 | 5.96/3.7 | 1.22 | yes | 1.37/1.82 | 1.97/1.27 | 3.26/1.99 | 1.97 |
| tgblcg_iso X1 lpt=3.2 | 14 | yes | 0.572/0.946 | 1.05/0.587 | 5.66/3.7 | 1.05 | yes | 1.07/1.71 | 1.73/1.1 | 3.1/1.99 | 1.73 |
| tgblcg_iso X2 lpt=3.2 | 14 | yes | 0.64/1.08 | 1.18/0.715 | 5.66/3.7 | 1.18 | yes | 1.17/1.92 | 1.91/1.31 | 3.1/1.99 | 1.92 |
| tgblcg_iso X4 lpt=3.2 | 18 | yes | 0.775/1.06 | 1.22/0.707 | 5.66/3.7 | 1.22 | yes | 1.37/1.86 | 1.97/1.27 | 3.1/1.99 | 1.97 |
| tgblcg_iso X1 lpt=3.4 | 14 | yes | 0.573/0.968 | 1.05/0.587 | 5.39/3.7 | 1.05 | yes | 1.07/1.75 | 1.73/1.11 | 2.96/1.99 | 1.75 |
| tgblcg_iso X2 lpt=3.4 | 14 | yes | 0.641/1.1 | 1.18/0.715 | 5.39/3.7 | 1.18 | yes | 1.17/1.96 | 1.91/1.31 | 2.96/1.99 | 1.96 |
| tgblcg_iso X4 lpt=3.4 | 18 | yes | 0.776/1.08 | 1.22/0.707 | 5.39/3.7 | 1.22 | yes | 1.37/1.9 | 1.97/1.27 | 2.96/1.99 | 1.97 |
| tgblcg_iso X1 lpt=3.6 | 14 | yes | 0.574/0.988 | 1.05/0.588 | 5.15/3.7 | 1.05 | yes | 1.08/1.79 | 1.73/1.11 | 2.83/1.99 | 1.79 |
| tgblcg_iso X2 lpt=3.6 | 14 | yes | 0.642/1.12 | 1.18/0.716 | 5.15/3.7 | 1.18 | yes | 1.17/2 | 1.91/1.31 | 2.83/1.99 | 2.00 |
| tgblcg_iso X4 lpt=3.6 | 18 | yes | 0.777/1.1 | 1.22/0.707 | 5.15/3.7 | 1.22 | yes | 1.37/1.94 | 1.97/1.27 | 2.83/1.99 | 1.97 |
| spblc_iso X1 lps=1.0 | 12 | yes | 0.57/0.883 | 1.06/0.587 | 4.95/3.7 | 1.06 | yes | 1.06/1.57 | 1.74/1.1 | 2.63/1.99 | 1.74 |
| spblc_iso X2 lps=1.0 | 12 | yes | 0.638/1.01 | 1.19/0.715 | 4.95/3.7 | 1.19 | yes | 1.16/1.79 | 1.92/1.31 | 2.63/1.99 | 1.92 |
| spblc_iso X4 lps=1.0 | 16 | yes | 0.773/0.999 | 1.23/0.706 | 4.95/3.7 | 1.23 | yes | 1.36/1.73 | 1.98/1.27 | 2.63/1.99 | 1.98 |
| spblc_iso X1 lps=1.1 | 12 | yes | 0.573/0.927 | 1.06/0.586 | 4.53/3.7 | 1.06 | yes | 1.07/1.65 | 1.73/1.1 | 2.41/1.99 | 1.73 |
| spblc_iso X2 lps=1.1 | 12 | yes | 0.641/1.06 | 1.18/0.715 | 4.53/3.7 | 1.18 | yes | 1.16/1.86 | 1.92/1.31 | 2.41/1.99 | 1.92 |
| spblc_iso X4 lps=1.1 | 16 | yes | 0.776/1.04 | 1.22/0.706 | 4.53/3.7 | 1.22 | yes | 1.37/1.81 | 1.98/1.27 | 2.41/1.99 | 1.98 |
| spblc_iso X1 lps=1.2 | 12 | yes | 0.577/0.974 | 1.06/0.586 | 4.17/3.7 | 1.06 | yes | 1.07/1.73 | 1.73/1.1 | 2.22/1.99 | 1.73 |
| spblc_iso X2 lps=1.2 | 12 | yes | 0.645/1.11 | 1.18/0.715 | 4.17/3.7 | 1.18 | yes | 1.17/1.94 | 1.92/1.31 | 2.22/1.99 | 1.94 |
| spblc_iso X4 lps=1.2 | 16 | yes | 0.78/1.09 | 1.22/0.705 | 4.17/3.7 | 1.22 | yes | 1.37/1.88 | 1.97/1.27 | 2.22/1.99 | 1.97 |
| spblc_iso X1 lps=1.3 | 12 | yes | 0.58/1.02 | 1.06/0.586 | 3.86/3.7 | 1.06 | yes | 1.08/1.81 | 1.73/1.1 | 2.06/1.99 | 1.81 |
| spblc_iso X2 lps=1.3 | 12 | yes | 0.648/1.15 | 1.18/0.715 | 3.86/3.7 | 1.18 | yes | 1.18/2.02 | 1.92/1.31 | 2.06/1.99 | 2.02 |
| spblc_iso X4 lps=1.3 | 16 | yes | 0.783/1.14 | 1.22/0.705 | 3.86/3.7 | 1.22 | yes | 1.38/1.96 | 1.97/1.27 | 2.06/1.99 | 1.97 |

### isoclamp

| variant | EN=0 Ymin V (VDDL on) | I(VDDH) EN=0 A=1/A=0 nA | VDDL off: Ymin A=0/mid/1 V | VDDL off I(VDDH) nA | DC limit from unclamped state (Y=0), Y A=0/mid/1 V, I(VDDH) uA | forced? |
|---|---|---|---|---|---|---|
| cclc_iso X1 (chosen) | 3.300 | 0.000476/0.000476 | 3.30/3.30/3.30 | 0.0121 | 0.00/0.00/0.00, 6.86e-07 | no (latch memory) |
| tgblc_iso X1 (chosen) | 3.300 | 4.35e+03/0.000407 | 3.30/3.30/3.30 | 0.131 | 3.30/3.30/3.30, 4.07e-07 | yes |
| tgblcg_iso X1 (chosen) | 3.300 | 5.39e+03/0.000407 | 3.30/3.30/3.30 | 0.135 | 3.30/3.30/3.30, 4.07e-07 | yes |
| spblc_iso X1 (chosen) | 3.300 | 4.17e+03/0.000403 | 3.30/3.30/3.30 | 0.136 | 3.30/3.30/3.30, 4.03e-07 | yes |

### previous isolation cells (Y = A & EN, clamp 0) against the new ones (Y = A | !EN, clamp 1)

From the last full run of each design (`results_and_clamp0.json`: the AND cells, kept for this table; `results.json`: now; areas from `tide-step synth` as in reports/level_converters.md at commit 91ac9ec / now).
Typ unless stated; I(VDDH) with EN = 1. The AND cells had no enable-edge bench.

| cell | devices AND/new | area um^2 AND/new | typ tPLH ns AND/new | typ tPHL ns AND/new | slow worst A edge ns AND/new | I(VDDH) A=1 AND/new | I(VDDH) A=0 AND/new | Cin(A) fF AND/new | VDDL min V AND/new | new: slow clamp/release ns |
|---|---|---|---|---|---|---|---|---|---|---|
| cclc_iso_x1 | 12/16 | 92.5/92.5 | 0.52/0.49 | 0.55/0.56 | 1.21/1.19 | 0.48 pA/0.48 pA | 0.77 pA/0.77 pA | 3.64/5.81 | 0.97/0.97 | 1.28/1.27 |
| cclc_iso_x2 | 12/16 | 147.0/147.0 | 0.58/0.54 | 0.59/0.60 | 1.27/1.22 | 0.74 pA/0.74 pA | 1.3 pA/1.3 pA | 3.64/5.82 | 0.97/0.97 | 1.33/1.30 |
| cclc_iso_x4 | 12/16 | 196.0/190.5 | 0.71/0.66 | 0.69/0.69 | 1.51/1.44 | 1.1 pA/1.1 pA | 2.1 pA/2.1 pA | 3.64/5.82 | 0.98/0.98 | 1.55/1.48 |
| tgblc_iso_x1 | 8/12 | 92.5/141.5 | 0.61/0.59 | 1.09/0.98 | 1.78/1.74 | 5.55 uA/4.35 uA | 0.56 pA/3.7 uA | 8.60/7.29 | 0.90/0.83 | 1.74/1.11 |
| tgblc_iso_x2 | 12/12 | 119.8/152.4 | 0.73/0.66 | 1.18/1.11 | 1.90/1.95 | 5.55 uA/4.35 uA | 1.4 pA/3.7 uA | 8.61/7.29 | 0.90/0.83 | 1.92/1.31 |
| tgblc_iso_x4 | 12/16 | 147.0/196.0 | 0.77/0.80 | 1.25/1.10 | 1.99/1.89 | 5.55 uA/4.35 uA | 2.1 pA/3.7 uA | 8.61/7.29 | 0.90/0.82 | 1.98/1.27 |
| tgblcg_iso_x1 | 10/14 | 119.8/179.6 | 0.62/0.57 | 1.05/0.97 | 1.71/1.75 | 9.52 uA/5.39 uA | 0.56 pA/3.7 uA | 5.11/3.20 | 0.94/0.83 | 1.73/1.11 |
| tgblcg_iso_x2 | 14/14 | 147.0/190.5 | 0.73/0.64 | 1.14/1.10 | 1.82/1.96 | 9.52 uA/5.39 uA | 1.4 pA/3.7 uA | 5.13/3.20 | 0.93/0.83 | 1.91/1.31 |
| tgblcg_iso_x4 | 14/18 | 179.6/234.1 | 0.77/0.78 | 1.21/1.08 | 1.92/1.90 | 9.52 uA/5.39 uA | 2.1 pA/3.7 uA | 5.13/3.20 | 0.93/0.82 | 1.97/1.27 |
| spblc_iso_x1 | 8/12 | 76.2/141.5 | 0.60/0.58 | 1.04/0.97 | 1.70/1.73 | 5.82 uA/4.17 uA | 0.56 pA/3.7 uA | 8.69/7.76 | 0.90/0.83 | 1.73/1.10 |
| spblc_iso_x2 | 12/12 | 108.9/141.5 | 0.71/0.64 | 1.13/1.11 | 1.82/1.94 | 5.82 uA/4.17 uA | 1.4 pA/3.7 uA | 8.70/7.76 | 0.90/0.83 | 1.92/1.31 |
| spblc_iso_x4 | 12/16 | 136.1/196.0 | 0.75/0.78 | 1.19/1.09 | 1.91/1.88 | 5.82 uA/4.17 uA | 2.1 pA/3.7 uA | 8.70/7.76 | 0.90/0.82 | 1.97/1.27 |

## Layout-aware resize of CCLC

With the net-aware placer (split-gate columns, straight cross-domain Metal2) cclc_x1 shrank from 17 to 11
sites, and its extracted delay, no longer dominated by wire, became the sizing question. Measured on the
converters bench (typ, 19.6 fF, 50 ps edges; schematic with the kit default pre_layout, extracted with
pre_layout=0), each variant synthesised and Magic-extracted (all 11 sites):

| MN1/MN2 W | MP1/MP2 W | output N/P W | schematic tPLH/tPHL ps | extracted tPLH/tPHL ps |
|---|---|---|---|---|
| 1.90 | 0.30 | 0.74 / 1.50 (old) | 408 / 513 | 491 / 652 |
| 1.90 | 0.40 | 0.74 / 1.50 | 511 / 559 | 642 / 736 |
| 2.40 | 0.40 | 0.74 / 1.50 | 379 / 492 | 438 / 594 |
| 2.40 | 0.30 | 0.74 / 1.50 | 325 / 497 | 365 / 588 |
| 2.40 | 0.40 | 0.90 / 1.50 | 394 / 479 | 454 / 579 |
| 2.40 | 0.30 | 0.90 / 1.50 | 338 / 484 | 378 / 573 |
| **2.40** | **0.30** | **1.00 / 1.30** | 353 / 465 | **397 / 557** |

Chosen: MN1/MN2 2.40 um (two 1.2 um fingers each), MP1/MP2 0.30 um, output inverter 1.00/1.30 um. The slow
edge (tPHL) is B rising through MP1; a wider MN2 pulls C down harder and turns MP1 on sooner, and a smaller
output PMOS takes load off B. The wider NMOS against the same PMOS (8:1 instead of 6.3:1) also helps the
lowest VDDL. The kit's sg13g2_LevelUp extracted on the same bench: 559/646 ps. (Reproduce: write the variant
with `upconv.cdl("cclc", 1, p=dict(wn=..., wp=...), out=[(n, p)], name=...)`, `tide-step synth`,
`sim.extract`, `benches.bench`.)

### TG isolation from the VDDL side

The TG-family isolation clamp moved to the VDDL domain (upconv TG_ISO iso="lv"): lv ENB = !EN, lv NOR2 DN = !(A | ENB) = !A & EN drives the unchanged TG/SP front in place of A, whose output F = A | !EN feeds the even chain ISO_OUT. Independent decks, schematic (kit default pre_layout=1), BEFORE = the earlier iso="mpk" cells (own decks: DC with .nodeset from every front/output state, VDDH / VDDL ramps of 10 ns and 10 us; benches.bench / en_bench / clamp_bench / lowest_vddl). Currents in uA unless stated.

Delays (benches.bench at the cell's load, en_bench; worst edge = max of tPLH, tPHL, clamp, release). The TG front's slow edge (F rising through MPT) now lands on Y rising: tPLH and release are slower, tPHL and the clamp entry much faster, the worst edge 25-29 % faster at every corner and drive; Cin(A) 3.7 fF (was 7.3), Cin(EN) 1.95 fF (was 7.3).

| cell | ver | corner | converts | tPLH ns | tPHL ns | clamp ns | release ns | worst edge ns | I(VDDH) EN=1 A=1 / A=0 uA | Cin A fF | Cin EN fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_iso_x1 | before | typ | yes | 0.593 | 0.981 | 1.059 | 0.587 | 1.059 | 4.35 / 3.7 | 7.29 | 7.27 |
| tgblc_iso_x1 | after | typ | yes | 0.741 | 0.633 | 0.782 | 0.673 | 0.782 | 3.38e-07 / 4.35 | 3.73 | 1.95 |
| tgblc_iso_x1 | before | slow | yes | 1.104 | 1.736 | 1.736 | 1.105 | 1.736 | 2.33 / 1.99 | 6.90 | 6.84 |
| tgblc_iso_x1 | after | slow | yes | 1.180 | 1.145 | 1.244 | 1.207 | 1.244 | 2.51e-05 / 2.33 | 3.54 | 1.86 |
| tgblc_iso_x1 | before | fast | yes | 0.373 | 0.641 | 0.713 | 0.374 | 0.713 | 7.61 / 6.43 | 7.70 | 7.71 |
| tgblc_iso_x1 | after | fast | yes | 0.513 | 0.403 | 0.541 | 0.431 | 0.541 | 5.51e-07 / 7.61 | 3.91 | 2.06 |
| spblc_iso_x1 | before | typ | yes | 0.577 | 0.974 | 1.057 | 0.586 | 1.057 | 4.17 / 3.7 | 7.76 | 7.27 |
| spblc_iso_x1 | after | typ | yes | 0.728 | 0.618 | 0.770 | 0.657 | 0.770 | 3.34e-07 / 4.17 | 3.73 | 1.95 |
| spblc_iso_x1 | before | slow | yes | 1.073 | 1.726 | 1.731 | 1.103 | 1.731 | 2.22 / 1.99 | 7.34 | 6.84 |
| spblc_iso_x1 | after | slow | yes | 1.162 | 1.112 | 1.226 | 1.175 | 1.226 | 2.5e-05 / 2.22 | 3.54 | 1.86 |
| spblc_iso_x1 | before | fast | yes | 0.364 | 0.635 | 0.711 | 0.373 | 0.711 | 7.35 / 6.43 | 8.20 | 7.70 |
| spblc_iso_x1 | after | fast | yes | 0.501 | 0.394 | 0.530 | 0.421 | 0.530 | 5.51e-07 / 7.35 | 3.91 | 2.06 |
| tgblcg_iso_x1 | before | typ | yes | 0.573 | 0.968 | 1.053 | 0.587 | 1.053 | 5.39 / 3.7 | 3.20 | 7.27 |
| tgblcg_iso_x1 | after | typ | yes | 0.700 | 0.566 | 0.739 | 0.606 | 0.739 | 3.38e-07 / 5.39 | 3.71 | 1.95 |
| tgblcg_iso_x1 | before | slow | yes | 1.074 | 1.746 | 1.726 | 1.105 | 1.746 | 2.96 / 1.99 | 3.00 | 6.84 |
| tgblcg_iso_x1 | after | slow | yes | 1.120 | 1.038 | 1.177 | 1.101 | 1.177 | 2.52e-05 / 2.96 | 3.54 | 1.86 |
| tgblcg_iso_x1 | before | fast | yes | 0.360 | 0.627 | 0.709 | 0.374 | 0.709 | 8.98 / 6.43 | 3.41 | 7.71 |
| tgblcg_iso_x1 | after | fast | yes | 0.487 | 0.362 | 0.515 | 0.390 | 0.515 | 5.51e-07 / 8.98 | 3.89 | 2.06 |
| tgblc_iso_x2 | before | typ | yes | 0.661 | 1.112 | 1.185 | 0.716 | 1.185 | 4.35 / 3.7 | 7.29 | 7.27 |
| tgblc_iso_x2 | after | typ | yes | 0.845 | 0.759 | 0.887 | 0.799 | 0.887 | 4.27e-07 / 4.35 | 3.73 | 1.95 |
| tgblc_iso_x2 | before | slow | yes | 1.201 | 1.948 | 1.923 | 1.313 | 1.948 | 2.33 / 1.99 | 6.89 | 6.85 |
| tgblc_iso_x2 | after | slow | yes | 1.335 | 1.343 | 1.398 | 1.405 | 1.405 | 3.09e-05 / 2.33 | 3.54 | 1.86 |
| tgblc_iso_x2 | before | fast | yes | 0.425 | 0.738 | 0.806 | 0.468 | 0.806 | 7.61 / 6.43 | 7.70 | 7.71 |
| tgblc_iso_x2 | after | fast | yes | 0.590 | 0.497 | 0.618 | 0.525 | 0.618 | 5.56e-07 / 7.61 | 3.91 | 2.06 |
| spblc_iso_x2 | before | typ | yes | 0.645 | 1.105 | 1.182 | 0.715 | 1.182 | 4.17 / 3.7 | 7.76 | 7.27 |
| spblc_iso_x2 | after | typ | yes | 0.832 | 0.744 | 0.873 | 0.783 | 0.873 | 4.24e-07 / 4.17 | 3.73 | 1.95 |
| spblc_iso_x2 | before | slow | yes | 1.170 | 1.939 | 1.918 | 1.311 | 1.939 | 2.22 / 1.99 | 7.34 | 6.85 |
| spblc_iso_x2 | after | slow | yes | 1.316 | 1.310 | 1.380 | 1.373 | 1.380 | 3.08e-05 / 2.22 | 3.54 | 1.86 |
| spblc_iso_x2 | before | fast | yes | 0.416 | 0.732 | 0.804 | 0.468 | 0.804 | 7.35 / 6.43 | 8.20 | 7.70 |
| spblc_iso_x2 | after | fast | yes | 0.578 | 0.487 | 0.607 | 0.515 | 0.607 | 5.56e-07 / 7.35 | 3.91 | 2.06 |
| tgblcg_iso_x2 | before | typ | yes | 0.641 | 1.101 | 1.178 | 0.715 | 1.178 | 5.39 / 3.7 | 3.20 | 7.27 |
| tgblcg_iso_x2 | after | typ | yes | 0.822 | 0.692 | 0.861 | 0.732 | 0.861 | 4.27e-07 / 5.39 | 3.71 | 1.95 |
| tgblcg_iso_x2 | before | slow | yes | 1.171 | 1.962 | 1.913 | 1.312 | 1.962 | 2.96 / 1.99 | 3.00 | 6.86 |
| tgblcg_iso_x2 | after | slow | yes | 1.301 | 1.237 | 1.359 | 1.300 | 1.359 | 3.1e-05 / 2.96 | 3.54 | 1.86 |
| tgblcg_iso_x2 | before | fast | yes | 0.412 | 0.726 | 0.801 | 0.468 | 0.801 | 8.98 / 6.43 | 3.41 | 7.71 |
| tgblcg_iso_x2 | after | fast | yes | 0.578 | 0.456 | 0.606 | 0.484 | 0.606 | 5.56e-07 / 8.98 | 3.89 | 2.06 |
| tgblc_iso_x4 | before | typ | yes | 0.795 | 1.097 | 1.226 | 0.707 | 1.226 | 4.35 / 3.7 | 7.29 | 7.27 |
| tgblc_iso_x4 | after | typ | yes | 0.921 | 0.757 | 0.962 | 0.797 | 0.962 | 1.05e-06 / 4.35 | 3.73 | 1.95 |
| tgblc_iso_x4 | before | slow | yes | 1.404 | 1.894 | 1.978 | 1.267 | 1.978 | 2.33 / 1.99 | 6.89 | 6.83 |
| tgblc_iso_x4 | after | slow | yes | 1.444 | 1.320 | 1.507 | 1.383 | 1.507 | 7.89e-05 / 2.33 | 3.54 | 1.86 |
| tgblc_iso_x4 | before | fast | yes | 0.526 | 0.729 | 0.840 | 0.463 | 0.840 | 7.61 / 6.43 | 7.70 | 7.71 |
| tgblc_iso_x4 | after | fast | yes | 0.649 | 0.495 | 0.678 | 0.522 | 0.678 | 3.22e-06 / 7.61 | 3.91 | 2.06 |
| spblc_iso_x4 | before | typ | yes | 0.780 | 1.089 | 1.223 | 0.705 | 1.223 | 4.17 / 3.7 | 7.76 | 7.27 |
| spblc_iso_x4 | after | typ | yes | 0.909 | 0.741 | 0.951 | 0.781 | 0.951 | 1.05e-06 / 4.17 | 3.73 | 1.95 |
| spblc_iso_x4 | before | slow | yes | 1.372 | 1.884 | 1.973 | 1.266 | 1.973 | 2.22 / 1.99 | 7.34 | 6.83 |
| spblc_iso_x4 | after | slow | yes | 1.427 | 1.290 | 1.490 | 1.353 | 1.490 | 7.88e-05 / 2.22 | 3.54 | 1.86 |
| spblc_iso_x4 | before | fast | yes | 0.517 | 0.722 | 0.838 | 0.463 | 0.838 | 7.35 / 6.43 | 8.20 | 7.70 |
| spblc_iso_x4 | after | fast | yes | 0.639 | 0.485 | 0.667 | 0.513 | 0.667 | 3.22e-06 / 7.35 | 3.91 | 2.06 |
| tgblcg_iso_x4 | before | typ | yes | 0.776 | 1.082 | 1.220 | 0.707 | 1.220 | 5.39 / 3.7 | 3.20 | 7.27 |
| tgblcg_iso_x4 | after | typ | yes | 0.870 | 0.689 | 0.909 | 0.729 | 0.909 | 1.05e-06 / 5.39 | 3.71 | 1.95 |
| tgblcg_iso_x4 | before | slow | yes | 1.373 | 1.903 | 1.970 | 1.267 | 1.970 | 2.96 / 1.99 | 2.99 | 6.83 |
| tgblcg_iso_x4 | after | slow | yes | 1.368 | 1.212 | 1.425 | 1.276 | 1.425 | 7.9e-05 / 2.96 | 3.54 | 1.86 |
| tgblcg_iso_x4 | before | fast | yes | 0.513 | 0.714 | 0.836 | 0.464 | 0.836 | 8.98 / 6.43 | 3.41 | 7.71 |
| tgblcg_iso_x4 | after | fast | yes | 0.616 | 0.453 | 0.644 | 0.481 | 0.644 | 3.22e-06 / 8.98 | 3.89 | 2.06 |

DC states (X1; VDDL = 0 rows: A, EN at 0 or held at 0.4 / 0.8 / 1.2 V, every start state):

| cell | ver | corner | EN=1 A=0 I(VDDH) | EN=1 A=1 I(VDDH) | EN=0 A=0 / A=1 I(VDDH) | EN=1 I(VDDL) max | VDDL=0, inputs 0: I(VDDH) max, Y min | VDDL=0, EN=0, A held 0.4-1.2 V: I(VDDH) max, Y min | VDDL=0, EN held 0.4-1.2 V, A 0-1.2: I(VDDH) max, Y min | VDDH=0, VDDL on: I(VDDL) max, I(VDDH) max, Y max | forced: all VDDL=0 states Y>0.9VH, EN=0 / any EN |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_iso_x1 | before | typ | 3.7 uA (Y 7.7e-10) | 4.35 uA | 4.07e-07 / 4.35 uA | 0 nA | 0.000407 nA, 3.300 | 6.44e+03 nA, 3.300 | 2.39e+04 nA, 0.000 (worst at A=0.4, EN=0.8) | 0 nA, 0 nA, 0.000 | yes / NO |
| tgblc_iso_x1 | before | slow | 1.99 uA (Y 9.7e-08) | 2.33 uA | 3.07e-05 / 2.33 uA | 0 nA | 0.0307 nA, 3.000 | 3.29e+03 nA, 3.000 | 1.52e+04 nA, 0.000 (worst at A=0.8, EN=1.2) | 0 nA, 0 nA, 0.000 | yes / NO |
| tgblc_iso_x1 | before | fast | 6.43 uA (Y 3.8e-09) | 7.61 uA | 5.57e-07 / 7.61 uA | 0 nA | 0.000557 nA, 3.600 | 1.21e+04 nA, 3.600 | 5.4e+04 nA, 0.000 (worst at A=0.8, EN=1.2) | 0 nA, 0 nA, 0.000 | yes / NO |
| tgblc_iso_x1 | after | typ | 4.35 uA (Y 7.7e-10) | 3.38e-07 uA | 3.38e-07 / 3.38e-07 uA | 0.0931 nA | 0.000338 nA, 3.300 | 0.000338 nA, 3.300 | 0.000338 nA, 3.300 (worst at A=0.0, EN=0.8) | 0.0931 nA, 0 nA, 0.000 | yes / yes |
| tgblc_iso_x1 | after | slow | 2.33 uA (Y 9.7e-08) | 2.51e-05 uA | 2.51e-05 / 2.51e-05 uA | 0.652 nA | 0.0251 nA, 3.000 | 0.0251 nA, 3.000 | 0.0251 nA, 3.000 (worst at A=0.0, EN=0.4) | 0.652 nA, 0 nA, 0.000 | yes / yes |
| tgblc_iso_x1 | after | fast | 7.61 uA (Y 3.8e-09) | 5.51e-07 uA | 5.51e-07 / 5.51e-07 uA | 0.13 nA | 0.000551 nA, 3.600 | 0.000551 nA, 3.600 | 0.000551 nA, 3.600 (worst at A=1.2, EN=0.4) | 0.137 nA, 0 nA, 0.000 | yes / yes |
| spblc_iso_x1 | before | typ | 3.7 uA (Y 7.7e-10) | 4.17 uA | 4.03e-07 / 4.17 uA | 0 nA | 0.000403 nA, 3.300 | 6.25e+03 nA, 3.300 | 2.39e+04 nA, 0.000 (worst at A=0.4, EN=0.8) | 0 nA, 0 nA, 0.000 | yes / NO |
| spblc_iso_x1 | before | slow | 1.99 uA (Y 9.7e-08) | 2.22 uA | 3.06e-05 / 2.22 uA | 0 nA | 0.0306 nA, 3.000 | 3.13e+03 nA, 3.000 | 9.48e+03 nA, 0.000 (worst at A=0.8, EN=1.2) | 0 nA, 0 nA, 0.000 | yes / NO |
| spblc_iso_x1 | before | fast | 6.43 uA (Y 3.8e-09) | 7.35 uA | 5.57e-07 / 7.35 uA | 0 nA | 0.000557 nA, 3.600 | 1.17e+04 nA, 3.600 | 9.94e+04 nA, 0.000 (worst at A=0.8, EN=1.2) | 0 nA, 0 nA, 0.000 | yes / NO |
| spblc_iso_x1 | after | typ | 4.17 uA (Y 7.7e-10) | 3.34e-07 uA | 3.34e-07 / 3.34e-07 uA | 0.0931 nA | 0.000334 nA, 3.300 | 0.000334 nA, 3.300 | 0.000334 nA, 3.300 (worst at A=0.4, EN=0.4) | 0.0931 nA, 0 nA, 0.000 | yes / yes |
| spblc_iso_x1 | after | slow | 2.22 uA (Y 9.7e-08) | 2.5e-05 uA | 2.5e-05 / 2.5e-05 uA | 0.652 nA | 0.025 nA, 3.000 | 0.025 nA, 3.000 | 0.025 nA, 3.000 (worst at A=0.0, EN=0.4) | 0.652 nA, 0 nA, 0.000 | yes / yes |
| spblc_iso_x1 | after | fast | 7.35 uA (Y 3.8e-09) | 5.51e-07 uA | 5.51e-07 / 5.51e-07 uA | 0.13 nA | 0.000551 nA, 3.600 | 0.000551 nA, 3.600 | 0.000551 nA, 3.600 (worst at A=0.4, EN=0.4) | 0.137 nA, 0 nA, 0.000 | yes / yes |
| tgblcg_iso_x1 | before | typ | 3.7 uA (Y 7.7e-10) | 5.39 uA | 4.07e-07 / 5.39 uA | 0 nA | 0.000407 nA, 3.300 | 6.34e+03 nA, 3.300 | 2.39e+04 nA, 0.000 (worst at A=0.4, EN=0.8) | 0 nA, 0 nA, 0.000 | yes / NO |
| tgblcg_iso_x1 | before | slow | 1.99 uA (Y 9.7e-08) | 2.96 uA | 3.07e-05 / 2.96 uA | 0 nA | 0.0307 nA, 3.000 | 3.45e+03 nA, 3.000 | 1.63e+04 nA, 0.000 (worst at A=0.8, EN=1.2) | 0 nA, 0 nA, 0.000 | yes / NO |
| tgblcg_iso_x1 | before | fast | 6.43 uA (Y 3.8e-09) | 8.98 uA | 5.57e-07 / 8.98 uA | 0 nA | 0.000557 nA, 3.600 | 1.13e+04 nA, 3.600 | 5.5e+04 nA, 0.000 (worst at A=0.8, EN=1.2) | 0 nA, 0 nA, 0.000 | yes / NO |
| tgblcg_iso_x1 | after | typ | 5.39 uA (Y 7.7e-10) | 3.38e-07 uA | 3.38e-07 / 3.38e-07 uA | 0.0931 nA | 0.000338 nA, 3.300 | 0.000338 nA, 3.300 | 0.000338 nA, 3.300 (worst at A=0.8, EN=0.4) | 0.0931 nA, 0 nA, 0.000 | yes / yes |
| tgblcg_iso_x1 | after | slow | 2.96 uA (Y 9.7e-08) | 2.51e-05 uA | 2.51e-05 / 2.51e-05 uA | 0.652 nA | 0.0251 nA, 3.000 | 0.0251 nA, 3.000 | 0.0251 nA, 3.000 (worst at A=0.0, EN=0.4) | 0.652 nA, 0 nA, 0.000 | yes / yes |
| tgblcg_iso_x1 | after | fast | 8.98 uA (Y 3.8e-09) | 5.51e-07 uA | 5.51e-07 / 5.51e-07 uA | 0.13 nA | 0.000551 nA, 3.600 | 0.000551 nA, 3.600 | 0.000551 nA, 3.600 (worst at A=1.2, EN=0.8) | 0.137 nA, 0 nA, 0.000 | yes / yes |

Supply ramps (X1): VDDH 0 -> nominal with VDDL off (A = EN = 0, or held at 0.6 V) and with VDDL on (4 input states); VDDL up / down with VDDH on (A, EN at 0 or tied to VDDL). Every run ends in the right state. The false 1 on a 10 ns VDDH ramp with A = 0, EN = 1 (VDDL on) is gone (max Y 0.034-0.041 V, was 1.49-2.29 V). Y expected 1 while VDDH rises (VDDL off, or A = 1 / EN = 0): the VDDH level from which Y stays above 0.9 VDDH(t) is 1.98-2.41 V on 10 ns ramps (was 1.49-1.67 V) and 0.57-0.91 V on 10 us ramps (was 0.50-0.63 V; TGBLC-G with inputs held at 0.6 V 1.58-1.71 V): F charges through the long MPT while the first chain inverter's PMOS pulls Z1 up; a weak first pull-up (0.3/1.0, 0.3/2.0) lowers it to 1.96 / 1.77 V typ but costs typ tPHL 0.63 -> 0.90 / 1.48 ns (not taken).

| cell | ver | corner | ramp | VDDH up, VDDL off (A=EN=0 / held 0.6 V): max VDDH-Y, VDDH-Y once VDDH>1V | VDDH up, VDDL on: worst exp-0 glitch (max Y) / worst exp-1 VDDH-Y once >1V | VDDL up/down: worst exp-1 VDDH-Y / transitions (crossings) | all ends ok |
|---|---|---|---|---|---|---|---|
| tgblc_iso_x1 | before | typ | 10 ns | 1.240 / 1.102, 1.240 | 1.658 / 1.240 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | before | typ | 10 us | 0.559 / 0.486, 0.000 | 0.025 / 0.000 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | before | slow | 10 ns | 1.236 / 1.083, 1.236 | 1.796 / 1.236 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | before | slow | 10 us | 0.407 / 0.375, 0.000 | 0.045 / 0.000 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | before | fast | 10 ns | 1.178 / 0.985, 1.178 | 1.516 / 1.178 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | before | fast | 10 us | 0.594 / 0.499, 0.000 | 0.024 / 0.000 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | after | typ | 10 ns | 1.930 / 1.591, 1.930 | 0.038 / 1.585 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | after | typ | 10 us | 0.731 / 0.577, 0.000 | 0.020 / 0.000 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | after | slow | 10 ns | 1.998 / 1.677, 1.998 | 0.041 / 1.669 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | after | slow | 10 us | 0.534 / 0.456, 0.000 | 0.020 / 0.000 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | after | fast | 10 ns | 1.821 / 1.487, 1.821 | 0.034 / 1.484 | 0.000 / [1, 1] | yes |
| tgblc_iso_x1 | after | fast | 10 us | 0.786 / 0.601, 0.000 | 0.020 / 0.000 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | before | typ | 10 ns | 1.237 / 1.084, 1.237 | 1.610 / 1.237 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | before | typ | 10 us | 0.557 / 0.486, 0.000 | 0.024 / 0.000 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | before | slow | 10 ns | 1.241 / 1.072, 1.241 | 1.742 / 1.241 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | before | slow | 10 us | 0.410 / 0.375, 0.000 | 0.039 / 0.000 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | before | fast | 10 ns | 1.173 / 0.981, 1.173 | 1.486 / 1.173 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | before | fast | 10 us | 0.586 / 0.499, 0.000 | 0.024 / 0.000 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | after | typ | 10 ns | 1.859 / 1.544, 1.859 | 0.038 / 1.536 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | after | typ | 10 us | 0.708 / 0.566, 0.000 | 0.020 / 0.000 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | after | slow | 10 ns | 1.897 / 1.609, 1.897 | 0.041 / 1.602 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | after | slow | 10 us | 0.507 / 0.434, 0.000 | 0.020 / 0.000 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | after | fast | 10 ns | 1.765 / 1.450, 1.765 | 0.034 / 1.448 | 0.000 / [1, 1] | yes |
| spblc_iso_x1 | after | fast | 10 us | 0.776 / 0.585, 0.000 | 0.020 / 0.000 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | before | typ | 10 ns | 1.244 / 1.104, 1.244 | 2.120 / 1.244 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | before | typ | 10 us | 0.557 / 1.584, 1.584 | 0.868 / 0.000 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | before | slow | 10 ns | 1.244 / 1.084, 1.244 | 2.288 / 1.244 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | before | slow | 10 us | 0.399 / 1.644, 1.644 | 0.654 / 0.000 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | before | fast | 10 ns | 1.186 / 0.985, 1.186 | 1.942 / 1.186 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | before | fast | 10 us | 0.587 / 1.708, 1.708 | 0.908 / 0.000 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | after | typ | 10 ns | 2.077 / 2.063, 2.077 | 0.038 / 2.063 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | after | typ | 10 us | 0.871 / 0.870, 0.000 | 0.020 / 0.000 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | after | slow | 10 ns | 2.196 / 2.173, 2.196 | 0.041 / 2.173 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | after | slow | 10 us | 0.655 / 0.654, 0.000 | 0.020 / 0.000 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | after | fast | 10 ns | 1.926 / 1.907, 1.926 | 0.034 / 1.907 | 0.000 / [1, 1] | yes |
| tgblcg_iso_x1 | after | fast | 10 us | 0.905 / 0.905, 0.000 | 0.020 / 0.000 | 0.000 / [1, 1] | yes |

Clamp bench and lowest VDDL (nominal, no mismatch; bisection to 0.01 V):

| cell | ver | corner | clamps VDDL on | clamps VDDL off (A 0/mid/1) | forced DC from Y=0 | off_ymin a0/amid/a1 V | I(VDDH) VDDL off nA | EN=0 DC I(VDDH) A=1/A=0 uA | lowest VDDL V |
|---|---|---|---|---|---|---|---|---|---|
| tgblc_iso_x1 | before | typ | True | True | True | 3.300/3.300/3.300 | 4.35e+03 | 4.35 / 4.07e-07 | 0.8328 |
| tgblc_iso_x1 | after | typ | True | True | True | 3.300/3.300/3.300 | 0.000308 | 3.38e-07 / 3.38e-07 | 0.8328 |
| tgblc_iso_x1 | before | slow | True | True | True | 3.000/3.000/3.000 | 2.33e+03 | 2.33 / 3.07e-05 | 0.8328 |
| tgblc_iso_x1 | after | slow | True | True | True | 3.000/3.000/3.000 | 0.0251 | 2.51e-05 / 2.51e-05 | 0.8328 |
| tgblc_iso_x1 | before | fast | True | True | True | 3.600/3.600/3.600 | 7.61e+03 | 7.61 / 5.57e-07 | - |
| tgblc_iso_x1 | after | fast | True | True | True | 3.600/3.600/3.600 | 0.000528 | 5.51e-07 / 5.51e-07 | - |
| spblc_iso_x1 | before | typ | True | True | True | 3.300/3.300/3.300 | 4.17e+03 | 4.17 / 4.03e-07 | 0.8328 |
| spblc_iso_x1 | after | typ | True | True | True | 3.300/3.300/3.300 | 0.000301 | 3.34e-07 / 3.34e-07 | 0.8328 |
| spblc_iso_x1 | before | slow | True | True | True | 3.000/3.000/3.000 | 2.22e+03 | 2.22 / 3.06e-05 | 0.8328 |
| spblc_iso_x1 | after | slow | True | True | True | 3.000/3.000/3.000 | 0.025 | 2.5e-05 / 2.5e-05 | 0.825 |
| spblc_iso_x1 | before | fast | True | True | True | 3.600/3.600/3.600 | 7.35e+03 | 7.35 / 5.57e-07 | - |
| spblc_iso_x1 | after | fast | True | True | True | 3.600/3.600/3.600 | 0.000526 | 5.51e-07 / 5.51e-07 | - |
| tgblcg_iso_x1 | before | typ | True | True | True | 3.300/3.300/3.300 | 5.39e+03 | 5.39 / 4.07e-07 | 0.8328 |
| tgblcg_iso_x1 | after | typ | True | True | True | 3.300/3.300/3.300 | 0.000332 | 3.38e-07 / 3.38e-07 | 0.8328 |
| tgblcg_iso_x1 | before | slow | True | True | True | 3.000/3.000/3.000 | 2.96e+03 | 2.96 / 3.07e-05 | 0.8406 |
| tgblcg_iso_x1 | after | slow | True | True | True | 3.000/3.000/3.000 | 0.0251 | 2.51e-05 / 2.51e-05 | 0.8328 |
| tgblcg_iso_x1 | before | fast | True | True | True | 3.600/3.600/3.600 | 8.98e+03 | 8.98 / 5.57e-07 | - |
| tgblcg_iso_x1 | after | fast | True | True | True | 3.600/3.600/3.600 | 0.000546 | 5.51e-07 / 5.51e-07 | - |

Layout (tide_step.signoff on the 9 cells): DRC 0, LVS match, template ok, truth table pass (extracted, typ) for all; sites BEFORE -> AFTER (area um^2): tgblc_iso x1 25 -> 17 (136.08 -> 92.53), x2 26 -> 19 (141.52 -> 103.42), x4 35 -> 27 (190.51 -> 146.97); tgblcg_iso 31 -> 22 (168.74 -> 119.75), 31 -> 24 (168.74 -> 130.64), 40 -> 32 (217.73 -> 174.18); spblc_iso 24 -> 15 (130.64 -> 81.65), 24 -> 17 (130.64 -> 92.53), 33 -> 25 (179.63 -> 136.08): the six lv devices sit in the row's otherwise empty lv half and the 2.8 um MPK is gone.
