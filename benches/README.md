# benches: the measurements behind every sizing of the level-up converters

Everything here is schematic-level ngspice with the kit's models through `tide_step.converters.bench`
(one transient per corner; conversion criterion and definitions in reports/level_converters.md).
Rows: one variant each, X1 load (4 x Cin(inv_hv_x1) = 19.6 fF) unless the label says X2/X4
(8x / 16x). Currents: I(VDDH) A=1 in uA, A=0 in nA. E = dynamic energy per edge from VDDH, rise/fall.

Reproduce: `.venv/bin/python benches/explore.py all -j 6` (about 7 min on 6 cores), or one sweep by name:
`.venv/bin/python benches/explore.py tgblc,iso`. `results.json` is the raw output of the last full
`python -m tide_step.converters --json benches/results.json` run (every measured value of every cell).

**Design target used for every choice**: worst edge (max of tPLH, tPHL) <= 2.0 ns at the slow corner
(ss, 125 C, 1.08 / 3.0 V) for every drive; among the variants meeting it, the lowest static current; for
X2/X4 the option whose slow worst edge is closest to the X1 cell's with <= 14 devices in the iso version.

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
| TG family iso: MN1 = MNE = 1.48 (as 2 x 0.74) | iso | 0.74: slow tPLH 2.43-3.27 ns (fails); 1.48: 1.30-1.39 ns |
| iso VX-path length: TGBLC 1.8, TGBLC-G 2.0, SPBLC 0.9 | isolen | X4 iso slow worst edge 1.99 / 1.92 / 1.91 ns (next step up: > 2.0) |
| CCLC iso without the MPK pull-up | iso (clamp table) | MPK 0.3/10 forces the clamp but costs 1.0 uA at A=EN=1 (0.25 uA at L=40); without: 0.5 pA, clamp held by the latch |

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


### iso

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cclc_iso, no pull-up on B | 12 | yes | 0.521 | 0.554 | 4.76e-07 | 0.000771 | - | 358/135 | yes | 1.21 | 1.18 | 3.42e-05 | 0.0582 | - | 335/137 |
| cclc_iso, MPK 0.3/10.0 | 13 | yes | 0.587 | 0.555 | 0.997 | 0.000771 | - | 367/151 | yes | 1.37 | 1.16 | 0.54 | 0.0582 | - | 346/147 |
| cclc_iso, MPK 0.3/40.0 | 13 | yes | 0.742 | 0.564 | 0.246 | 0.000771 | - | 386/198 | yes | 1.76 | 1.19 | 0.134 | 0.0582 | - | 368/185 |
| tgblc_iso, MN1 = MNE = 0.74 | 8 | yes | 1.11 | 0.982 | 5.55 | 0.000484 | 2.477 | 311/157 | yes | 2.49 | 1.58 | 2.96 | 0.0402 | 2.268 | 297/120 |
| tgblc_iso, MN1 = MNE = 1.48 | 8 | yes | 0.612 | 1.09 | 5.55 | 0.000561 | 2.476 | 266/171 | yes | 1.33 | 1.78 | 2.97 | 0.0445 | 2.267 | 231/131 |
| tgblcg_iso, MN1 = MNE = 0.74 | 10 | yes | 1.25 | 0.914 | 9.51 | 0.000485 | 2.582 | 350/161 | yes | 3.27 | 1.45 | 5.17 | 0.0402 | 2.366 | 405/122 |
| tgblcg_iso, MN1 = MNE = 1.48 | 10 | yes | 0.617 | 1.05 | 9.52 | 0.000561 | 2.581 | 271/176 | yes | 1.39 | 1.71 | 5.18 | 0.0446 | 2.364 | 241/134 |
| spblc_iso, MN1 = MNE = 0.74 | 8 | yes | 1.08 | 0.927 | 5.82 | 0.000481 | 2.486 | 307/148 | yes | 2.43 | 1.51 | 3.09 | 0.0401 | 2.274 | 293/114 |
| spblc_iso, MN1 = MNE = 1.48 | 8 | yes | 0.597 | 1.04 | 5.82 | 0.000557 | 2.485 | 263/162 | yes | 1.3 | 1.7 | 3.09 | 0.0444 | 2.274 | 228/126 |

| variant | EN=0 Ymax V (VDDL on) | I(VDDH) EN=0 A=1/A=0 nA | VDDL off: Ymax A=0/mid/1 V | VDDL off I(VDDH) nA | DC limit from unclamped state, Y A=0/mid/1 V, I(VDDH) uA | enabled I(VDDH) A=1 uA |
|---|---|---|---|---|---|---|
| cclc_iso, no pull-up on B | 0.000 | 0.000771/0.00077 | 0.00/0.00/0.00 | -4.19e-05 | 3.14/3.14/3.14, 38.1 | 4.76e-07 |
| cclc_iso, MPK 0.3/10.0 | 0.000 | 0.000771/0.000771 | 0.00/0.00/0.00 | -0.000126 | 0.00/0.00/0.00, 6.86e-07 | 0.997 |
| cclc_iso, MPK 0.3/40.0 | 0.000 | 0.000771/0.000771 | 0.00/0.00/0.00 | -0.000291 | 0.00/0.00/0.00, 6.86e-07 | 0.246 |
| tgblc_iso, MN1 = MNE = 0.74 | 0.009 | 0.000418/0.000405 | 0.00/0.00/0.00 | 0.000394 | 0.00/0.00/0.00, 4.05e-07 | 5.55 |
| tgblc_iso, MN1 = MNE = 1.48 | 0.010 | 0.000442/0.000418 | 0.00/0.00/0.00 | 0.000396 | 0.00/0.00/0.00, 4.18e-07 | 5.55 |
| tgblcg_iso, MN1 = MNE = 0.74 | 0.004 | 0.000418/0.000405 | 0.00/0.00/0.00 | 0.000394 | 0.00/0.00/0.00, 4.05e-07 | 9.51 |
| tgblcg_iso, MN1 = MNE = 1.48 | 0.005 | 0.000442/0.000418 | 0.00/0.00/0.00 | 0.000396 | 0.00/0.00/0.00, 4.18e-07 | 9.52 |
| spblc_iso, MN1 = MNE = 0.74 | 0.008 | 0.000414/0.000401 | 0.00/0.00/0.00 | 0.000391 | 0.00/0.00/0.00, 4.01e-07 | 5.82 |
| spblc_iso, MN1 = MNE = 1.48 | 0.009 | 0.000438/0.000415 | 0.00/0.00/0.00 | 0.000392 | 0.00/0.00/0.00, 4.15e-07 | 5.82 |
### isolen

| variant | dev | typ conv | typ tPLH ns | typ tPHL ns | typ I(VDDH) A=1 uA | typ I(VDDH) A=0 nA | typ VX A=1 V | typ E(VDDH) r/f fJ | slow conv | slow tPLH ns | slow tPHL ns | slow I(VDDH) A=1 uA | slow I(VDDH) A=0 nA | slow VX A=1 V | slow E(VDDH) r/f fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_iso X4 lpt=1.6 | 12 | yes | 0.768 | 1.15 | 6.22 | 0.00214 | 2.496 | 1169/440 | yes | 1.56 | 1.83 | 3.32 | 0.166 | 2.285 | 978/342 |
| tgblc_iso X4 lpt=1.8 | 12 | yes | 0.769 | 1.25 | 5.55 | 0.00214 | 2.476 | 1169/458 | yes | 1.55 | 1.99 | 2.97 | 0.166 | 2.267 | 976/356 |
| tgblcg_iso X4 lpt=2.0 | 14 | yes | 0.773 | 1.21 | 9.52 | 0.00214 | 2.581 | 1177/468 | yes | 1.62 | 1.92 | 5.18 | 0.166 | 2.364 | 992/361 |
| tgblcg_iso X4 lpt=2.2 | 14 | yes | 0.769 | 1.28 | 8.8 | 0.00214 | 2.564 | 1176/485 | yes | 1.6 | 2.04 | 4.8 | 0.166 | 2.349 | 990/374 |
| spblc_iso X4 lps=0.8 | 12 | yes | 0.753 | 1.1 | 6.54 | 0.00214 | 2.505 | 1166/430 | yes | 1.52 | 1.77 | 3.47 | 0.166 | 2.292 | 975/336 |
| spblc_iso X4 lps=0.9 | 12 | yes | 0.754 | 1.19 | 5.82 | 0.00214 | 2.485 | 1166/447 | yes | 1.52 | 1.91 | 3.09 | 0.166 | 2.274 | 973/349 |

