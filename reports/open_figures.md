# Figures not yet met

Written by `python -m tide_step.figures` (`make figures`) from reports/targets.yaml and the measured reports; 124 promised figures, 88 met, 36 open. `make release` refuses while this list has a row. 'not built': the cell does not exist yet; 'not measured': the report or its row does not exist yet.

| issue | what | target | measured | where measured |
|---|---|---|---|---|
| #11 | tgblc_iso_x1 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.27 | reports/layout_quality.md (`make`) |
| #11 | tgblc_iso_x2 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.44 | reports/layout_quality.md (`make`) |
| #11 | tgblc_iso_x4 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.25 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x1 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.50 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x2 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.49 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x4 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.37 | reports/layout_quality.md (`make`) |
| #11 | spblc_iso_x1 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.23 | reports/layout_quality.md (`make`) |
| #11 | spblc_iso_x2 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.27 | reports/layout_quality.md (`make`) |
| #11 | spblc_iso_x4 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.21 | reports/layout_quality.md (`make`) |
| #13 | cmlc_x4 lowest VDDL, >= 99 % of 200 mismatch samples convert, extracted, typ | <= 0.80 V | 0.81 V | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x4 lowest VDDL, >= 99 % of 200 mismatch samples convert, extracted, typ | <= 0.80 V | 0.81 V | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x4 lowest VDDL, >= 99 % of 200 mismatch samples convert, extracted, slow | <= 0.85 V | 0.87 V | reports/mc_study.md (`make study`) |
| #13 | cmlc_x2 static current from VDDH, A=1, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | 6.48 ± 0.0176 | reports/mc_study.md (`make study`) |
| #13 | cmlc_x4 static current from VDDH, A=1, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | -1.29 ± 0.299 | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x1 static current from VDDH, A=1, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | 8.06 ± 0.0226 | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x2 static current from VDDH, A=1, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | 6.56 ± 0.0183 | reports/mc_study.md (`make study`) |
| #13 | cmlc_x1 static current from VDDH, A=0, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | 4.39 ± 0.048 | reports/mc_study.md (`make study`) |
| #13 | cmlc_x2 static current from VDDH, A=0, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | 3.62 ± 0.281 | reports/mc_study.md (`make study`) |
| #13 | cmlc_x4 static current from VDDH, A=0, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | 2.82 ± 0.191 | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x1 static current from VDDH, A=0, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | 4.41 ± 0.0485 | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x2 static current from VDDH, A=0, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | 3.68 ± 0.269 | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x4 static current from VDDH, A=0, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | 4.65 ± 0.045 | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x1 static current from VDDL, A=1, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | -1.75 ± 0.0143 | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x2 static current from VDDL, A=1, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | -1.13 ± 0.0134 | reports/mc_study.md (`make study`) |
| #13 | cmlc_x1 static current from VDDL, A=0, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | -1.13 ± 0.0098 | reports/mc_study.md (`make study`) |
| #13 | cmlc_x2 static current from VDDL, A=0, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | -1.17 ± 0.0148 | reports/mc_study.md (`make study`) |
| #13 | cmlc_iso_x4 static current from VDDL, A=0, extracted, typ (DC operating point, mean of 200 mismatch samples) | <= 1 nA each | -1.01 ± 0.0187 | reports/mc_study.md (`make study`) |
| #13 | cmlc_x2 extracted tPLH at nominal supplies vs sg13g2_LevelUp extracted on the same bench and load (typ; X2 load 8 x Cin(inv_hv_x1)) | no worse than LevelUp extracted at the same load | 6.423897e-10 (reference 6.120909e-10 in reports/layout_quality.json: limit 6.121e-10) | reports/layout_quality.json (`make quality`) |
| #13 | cmlc_iso_x2 extracted tPLH at nominal supplies vs sg13g2_LevelUp extracted on the same bench and load (typ; X2 load 8 x Cin(inv_hv_x1)) | no worse than LevelUp extracted at the same load | 7.617257e-10 (reference 6.120909e-10 in reports/layout_quality.json: limit 6.121e-10) | reports/layout_quality.json (`make quality`) |
| #13 | cmlc_iso_x4 extracted tPLH at nominal supplies vs sg13g2_LevelUp extracted on the same bench and load (typ; X4 load 16 x Cin(inv_hv_x1)) | no worse than LevelUp extracted at the same load | 8.104086e-10 (reference 6.96538e-10 in reports/layout_quality.json: limit 6.965e-10) | reports/layout_quality.json (`make quality`) |
| #13 | cmlc_x2 extracted tPHL at nominal supplies vs sg13g2_LevelUp extracted on the same bench and load (typ; X2 load 8 x Cin(inv_hv_x1)) | no worse than LevelUp extracted at the same load | 7.807037e-10 (reference 7.022638e-10 in reports/layout_quality.json: limit 7.023e-10) | reports/layout_quality.json (`make quality`) |
| #13 | cmlc_iso_x2 extracted tPHL at nominal supplies vs sg13g2_LevelUp extracted on the same bench and load (typ; X2 load 8 x Cin(inv_hv_x1)) | no worse than LevelUp extracted at the same load | 8.297813e-10 (reference 7.022638e-10 in reports/layout_quality.json: limit 7.023e-10) | reports/layout_quality.json (`make quality`) |
| #13 | cmlc_x4 extracted tPHL at nominal supplies vs sg13g2_LevelUp extracted on the same bench and load (typ; X4 load 16 x Cin(inv_hv_x1)) | no worse than LevelUp extracted at the same load | 9.745568e-10 (reference 7.934809e-10 in reports/layout_quality.json: limit 7.935e-10) | reports/layout_quality.json (`make quality`) |
| #13 | cmlc_iso_x4 extracted tPHL at nominal supplies vs sg13g2_LevelUp extracted on the same bench and load (typ; X4 load 16 x Cin(inv_hv_x1)) | no worse than LevelUp extracted at the same load | 9.997195e-10 (reference 7.934809e-10 in reports/layout_quality.json: limit 7.935e-10) | reports/layout_quality.json (`make quality`) |
| #15 | sized variant of cclc_x1 (<topo>_lv_x1): fraction of 200 extracted samples converting at VDDL = 0.85 V, typ | >= 0.99 | 0.000 (0/200) | reports/sizing.md (`make sizing`) |
| #15 | sized variant of cclc_x1 (<topo>_lv_x1): fraction of 200 extracted samples converting at VDDL = 0.90 V, slow | >= 0.99 | 0.000 (0/200) | reports/sizing.md (`make sizing`) |
