# Monte Carlo with global process variation (typ)

Written by `python -m tide_step.studies.study --process-only --samples 200 --seed 1` in 2.7 min. Same bench and criterion as reports/mc_study.md, typ (tt, 25 C, 1.2 V / 3.3 V). 'mismatch': the kit's mos_tt_mismatch sections; 'process+mismatch': the kit's mos_tt_stat sections (global gauss draws of sg13g2_mos*_stat.lib) with the mismatch model files (`tide-step mc --process`). The kit has statistical sections for tt only, so there is no slow process run. Extraction convention: extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; schematics with the kit default pre_layout=1; sg13g2_LevelUp extracted from the kit GDS (tide_step.charz.kitref).

| cell | netlist | variation | converts (95 % CI) | tPLH ps | tPHL ps | I(VDDH) A=1 nA | VX V |
|---|---|---|---|---|---|---|---|
| cclc_x1 | extracted | mismatch | 200/200 (0.982-1.000) | 417 ± 11 | 498 ± 5.17 | 0.000548 ± 7.66e-05 | n/a |
| cclc_x1 | extracted | process+mismatch | 200/200 (0.982-1.000) | 418 ± 35.8 | 499 ± 16.9 | 0.000655 ± 0.000345 | n/a |
| tgblc_x1 | extracted | mismatch | 200/200 (0.982-1.000) | 529 ± 15.6 | 1.03e+03 ± 8.88 | 4.76e+03 ± 52.8 | 2.58 ± 0.01 |
| tgblc_x1 | extracted | process+mismatch | 200/200 (0.982-1.000) | 533 ± 33.7 | 1.03e+03 ± 17.3 | 4.77e+03 ± 153 | 2.58 ± 0.0134 |
| tgblcg_x1 | extracted | mismatch | 200/200 (0.982-1.000) | 566 ± 19.4 | 1.16e+03 ± 11.8 | 6.85e+03 ± 82 | 2.67 ± 0.00829 |
| tgblcg_x1 | extracted | process+mismatch | 200/200 (0.982-1.000) | 569 ± 32.9 | 1.16e+03 ± 18.9 | 6.86e+03 ± 185 | 2.67 ± 0.0113 |
| spblc_x1 | extracted | mismatch | 200/200 (0.982-1.000) | 491 ± 15.1 | 944 ± 7.58 | 4.96e+03 ± 51 | 2.59 ± 0.00936 |
| spblc_x1 | extracted | process+mismatch | 200/200 (0.982-1.000) | 494 ± 32.3 | 946 ± 20.5 | 4.96e+03 ± 158 | 2.59 ± 0.0138 |
| cmlc_x1 | extracted | mismatch | 200/200 (0.982-1.000) | 461 ± 7.82 | 543 ± 8.55 | 0.00113 ± 0.000312 | n/a |
| cmlc_x1 | extracted | process+mismatch | 200/200 (0.982-1.000) | 462 ± 24.2 | 544 ± 19.5 | 0.00137 ± 0.000789 | n/a |
| sg13g2_LevelUp | extracted | mismatch | 200/200 (0.982-1.000) | 558 ± 20.3 | 645 ± 10.3 | 0.000549 ± 7.5e-05 | n/a |
| sg13g2_LevelUp | extracted | process+mismatch | 200/200 (0.982-1.000) | 557 ± 60.9 | 650 ± 26.1 | 0.000647 ± 0.000344 | n/a |
| sg13g2_LevelUp | schematic | mismatch | 200/200 (0.982-1.000) | 568 ± 19.3 | 663 ± 10.1 | 0.000569 ± 7.06e-05 | n/a |
| sg13g2_LevelUp | schematic | process+mismatch | 200/200 (0.982-1.000) | 569 ± 56 | 669 ± 24.3 | 0.000707 ± 0.000374 | n/a |
