# Mismatch-aware sizing of the level converters

Written by `python -m tide_step.studies.size --report reports/sizing.md --samples 50 --confirm 200 --max-iter 8 -j 3` in 32.1 min (every figure below is from that run).

Method: tide_step/studies/size.py (module docstring): per iteration the cell is re-synthesised and Magic-extracted (kit MOS pre_layout=0), its nominal lowest converting VDDL and the sensitivity of it to each device's threshold and width are measured, the kit's Pelgrom sigma (delvto_mm / sqrt(W L)) weights them, the failing fraction of the Monte Carlo calibrates the spread, and the step is the greedy set of size changes with the best predicted gain per added footprint (rejected and halved when the next iteration measures worse). Bench and conversion criterion: tide_step/charz/mc.py (kit mismatch sections, A 0 -> VDDL with 50 ps edges, Y within 10 % of the rails 5 ns after each edge, both delays < 5 ns). Yield is the fraction of the extracted samples that convert (converting/samples). 'before' is the nominal cell, 'after' the sized variant, both re-run with the confirming sample count and the same seed; the sizing iterations ran with the sample count named in the table. Static current: DC operating point of each sample with A held low / high (tide_step.charz.mc), typ, at the target VDDL; energy per output transition (both supplies) at the target VDDL, typ.

## Per topology

| topology | cell | variant | target VDDL typ | target VDDL slow | yield before typ | yield before slow | yield after typ | yield after slow | area before um^2 | area after um^2 | tPLH/tPHL before ps | tPLH/tPHL after ps | I(VDDH) A=1 before nA | I(VDDH) A=1 after nA | I(VDDH) A=0 before nA | I(VDDH) A=0 after nA | energy rise+fall after fJ | iterations | samples/iteration | time s | met |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| TGBLC | tgblc_x1 | tgblc_lv_x1 | 0.85 V | 0.90 V | 0.395 (79/200) | 1.000 (200/200) | 1.000 (200/200) | 1.000 (200/200) | 76.2 | 76.2 | 3399/819 | 1366/1118 | 1.96e+04 | 7.05e+03 | 0.000308 | 0.000361 | 565.5 | 1 | 50 | 107 | yes |
| SPBLC | spblc_x1 | spblc_lv_x1 | 0.85 V | 0.90 V | 0.345 (69/200) | 1.000 (200/200) | 1.000 (200/200) | 1.000 (200/200) | 65.3 | 65.3 | 3231/742 | 1276/1021 | 2.63e+04 | 7.29e+03 | 0.000306 | 0.000359 | 554.0 | 1 | 50 | 99 | yes |
| TGBLC-G | tgblcg_x1 | tgblcg_lv_x1 | 0.85 V | 0.90 V | 0.025 (5/200) | 0.945 (189/200) | 1.000 (200/200) | 1.000 (200/200) | 81.6 | 87.1 | 3581/858 | 1940/1085 | 5.92e+04 | 8.47e+03 | 0.000314 | 0.000362 | 868.9 | 1 | 50 | 151 | yes |
| CMLC | cmlc_x1 | cmlc_lv_x1 | 0.85 V | 0.90 V | 1.000 (200/200) | 1.000 (200/200) | 1.000 (200/200) | 1.000 (200/200) | 130.6 | 130.6 | 1945/1241 | 1945/1241 | 0.00113 | 0.00113 | 0.00131 | 0.00131 | 1101.2 | 0 | 50 | 53 | yes |
| CCLC | cclc_x1 | cclc_lv_x1 | 0.85 V | 0.90 V | 0.000 (0/200) | 0.000 (0/200) | 1.000 (200/200) | 1.000 (200/200) | 76.2 | 87.1 | n/a/n/a | 2561/2058 | 0.000547 | 0.000432 | 6.19e+04 | 0.000533 | 1051.7 | 2 | 50 | 426 | yes |

## How each run ended and the sizes it chose

- **tgblc_x1** -> tgblc_lv_x1: target yield met on every corner. Final sizes (W/L um): MPT 0.3/2, MNT 0.3/0.45, MP1 0.3/0.4, MN1 1.185/0.45, MP2 1.5/0.4, MN2 0.37/0.45.
  - it 0: area 76.2 um^2, yield typ 0.42, slow 1.00; typ: Vmin0 0.854 V, sigma(Vmin) 11.3 mV x 1.00, deciding MN1 (100%) (A-rise edge 0.854 V, deciding MN1) (A-fall edge 0.798 V, deciding MN1); slow: Vmin0 0.856 V, sigma(Vmin) 10.7 mV x 1.00, deciding MN1 (100%) (A-rise edge 0.856 V, deciding MN1) (A-fall edge 0.730 V, deciding MN1); step: MN2 W- x2 (predicted -16.7 mV); MN1 W x1.6 (predicted -66.6 mV)
  - it 1: area 76.2 um^2, yield typ 1.00, slow 1.00
- **spblc_x1** -> spblc_lv_x1: target yield met on every corner. Final sizes (W/L um): MPS2 0.3/1, MPS1 0.3/1, MP1 0.3/0.4, MN1 1.185/0.45, MP2 1.5/0.4, MN2 0.37/0.45.
  - it 0: area 65.3 um^2, yield typ 0.38, slow 1.00; typ: Vmin0 0.855 V, sigma(Vmin) 11.3 mV x 1.00, deciding MN1 (100%) (A-rise edge 0.855 V, deciding MN1) (A-fall edge 0.807 V, deciding MN1); slow: Vmin0 0.854 V, sigma(Vmin) 10.7 mV x 1.00, deciding MN1 (100%) (A-rise edge 0.854 V, deciding MN1) (A-fall edge 0.743 V, deciding MN1); step: MN2 W- x2 (predicted -16.7 mV); MN1 W x1.6 (predicted -64.3 mV)
  - it 1: area 65.3 um^2, yield typ 1.00, slow 1.00
- **tgblcg_x1** -> tgblcg_lv_x1: target yield met on every corner. Final sizes (W/L um): MPD 0.5/0.4, MNL 0.5/0.45, MPT 0.3/2.5, MNT 0.3/0.45, MP1 0.3/0.4, MN1 1.185/0.45, MP2 1.5/0.4, MN2 0.74/0.45.
  - it 0: area 81.6 um^2, yield typ 0.02, slow 0.98; typ: Vmin0 0.876 V, sigma(Vmin) 11.3 mV x 1.00, deciding MN1 (100%) (A-rise edge 0.876 V, deciding MN1) (A-fall edge 0.818 V, deciding MN1); slow: Vmin0 0.882 V, sigma(Vmin) 11.3 mV x 0.79, deciding MN1 (100%) (A-rise edge 0.882 V, deciding MN1) (A-fall edge 0.758 V, deciding MN1); step: MN1 W x1.6 (predicted -73.4 mV)
  - it 1: area 87.1 um^2, yield typ 1.00, slow 1.00
- **cmlc_x1** -> cmlc_lv_x1: target yield met on every corner. Final sizes (W/L um): MNI 0.74/0.13, MPI 1.12/0.13, MP1 0.3/0.4, MN1 1.2/0.45, MN4 1.2/0.45, MP2 1.8/0.4, MN2 2.4/0.45, MP4 0.3/0.8, MP5 0.3/0.4, MN5 0.5/0.45, MPR1 0.3/0.4, MP6 0.3/0.4, MN7 1/0.45, MN6 1/0.45, MP7 1.2/0.4, MPR2 0.3/0.4, MPO 1.5/0.4, MNO 1.2/0.45.
  - it 0: area 130.6 um^2, yield typ 1.00, slow 1.00
- **cclc_x1** -> cclc_lv_x1: target yield met on every corner. Final sizes (W/L um): MNI 0.74/0.13, MPI 1.12/0.13, MN1 2.4/0.45, MN2 2.4/0.45, MP1 0.3/1.04, MP2 0.3/0.69, MPO 1.3/0.4, MNO 1/0.45, MKB 0.3/0.45.
  - it 0: area 76.2 um^2, yield typ 0.00, slow 0.00; typ: Vmin0 0.928 V, sigma(Vmin) 6.8 mV x 1.00, deciding MN1 (90%) (A-rise edge 0.928 V, deciding MN1) (A-fall edge 0.863 V, deciding MN2); slow: Vmin0 0.938 V, sigma(Vmin) 6.8 mV x 1.00, deciding MN1 (90%) (A-rise edge 0.938 V, deciding MN1) (A-fall edge 0.853 V, deciding MN2); step: MP1 L x1.25 (predicted -36.5 mV); MP1 L x1.1 (predicted -15.6 mV); MP1 + MP2 L x1.25 (predicted -23.8 mV); MP1 + MP2 L x1.1 (predicted -10.2 mV)
  - it 1: area 81.6 um^2, yield typ stopped early (1 failed of the first 1), slow 1.00; typ: Vmin0 0.851 V, sigma(Vmin) 7.2 mV x 1.00, deciding MN1 (95%) (A-rise edge 0.851 V, deciding MN1) (A-fall edge 0.834 V, deciding MN2); slow: Vmin0 0.863 V, sigma(Vmin) 7.2 mV x 1.00, deciding MN1 (95%) (A-rise edge 0.863 V, deciding MN1) (A-fall edge 0.825 V, deciding MN2); step: MP1 L x1.1 (predicted -11.9 mV); MP1 + MP2 L x1.25 (predicted -18.3 mV)
  - it 2: area 87.1 um^2, yield typ 1.00, slow 1.00

## Against a plain width sweep

The same loop with `--method sweep` (every width x1.25 per iteration, nothing else) on the same cell, targets, samples and seed.

| cell | method | met | iterations | area after um^2 | time s | yield after (iteration samples) |
|---|---|---|---|---|---|---|
| tgblc_x1 | mismatch | yes | 1 | 76.2 | 107 | typ 1.00, slow 1.00 |
| tgblc_x1 | sweep | no | 8 | 255.8 | 267 | typ stopped early (1 failed of the first 8), slow 1.00 |

- tgblc_x1: the mismatch-aware pass met the target in 1 iteration(s) at 76.2 um^2; the plain width sweep had not met it after 8 iteration(s) (stopped after 8 iterations), at 255.8 um^2.
