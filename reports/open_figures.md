# Figures not yet met

Written by `python -m tide_step.figures` (`make figures`) from reports/targets.yaml and the measured reports; 124 promised figures, 118 met, 6 open. `make release` refuses while this list has a row. 'not built': the cell does not exist yet; 'not measured': the report or its row does not exist yet.

| issue | what | target | measured | where measured |
|---|---|---|---|---|
| #11 | tgblc_iso_x1 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.22 | reports/layout_quality.md (`make`) |
| #11 | tgblc_iso_x2 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.26 | reports/layout_quality.md (`make`) |
| #11 | tgblc_iso_x4 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.21 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x1 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.29 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x2 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.24 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x4 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.27 | reports/layout_quality.md (`make`) |
