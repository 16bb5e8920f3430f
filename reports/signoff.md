# Sign-off of the template cells

Written by `make signoff` (`python -m tide_step.signoff --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml`). DRC: the kit's run_drc.py, extra rules on, --no_density, all cells in one GDS (114.2 s). LVS: the kit's run_lvs.py per cell. Row height 11.34 um, site 0.48 um.

| cell | sites | area um^2 | DRC markers | LVS | synth s |
|---|---|---|---|---|---|
| buf_hv_x1 | 5 | 27.22 | 0 | match | 0.177 |
| buf_hv_x2 | 7 | 38.10 | 0 | match | 0.011 |
| buf_hv_x4 | 10 | 54.43 | 0 | match | 0.138 |
| buf_lv_x1 | 5 | 27.22 | 0 | match | 0.012 |
| buf_lv_x2 | 6 | 32.66 | 0 | match | 0.015 |
| buf_lv_x4 | 10 | 54.43 | 0 | match | 0.122 |
| cclc_iso_x1 | 17 | 92.53 | 0 | match | 0.323 |
| cclc_iso_x2 | 27 | 146.97 | 0 | match | 1.481 |
| cclc_iso_x4 | 36 | 195.96 | 0 | match | 2.825 |
| cclc_x1 | 17 | 92.53 | 0 | match | 0.310 |
| cclc_x2 | 27 | 146.97 | 0 | match | 1.507 |
| cclc_x4 | 36 | 195.96 | 0 | match | 2.913 |
| fill_1 | 1 | 5.44 | 0 | match | 0.003 |
| fill_2 | 2 | 10.89 | 0 | match | 0.010 |
| fill_4 | 4 | 21.77 | 0 | match | 0.010 |
| fill_8 | 8 | 43.55 | 0 | match | 0.010 |
| inv_hv_x1 | 3 | 16.33 | 0 | match | 0.010 |
| inv_hv_x2 | 5 | 27.22 | 0 | match | 0.011 |
| inv_hv_x4 | 8 | 43.55 | 0 | match | 0.048 |
| inv_lv_x1 | 3 | 16.33 | 0 | match | 0.004 |
| inv_lv_x2 | 5 | 27.22 | 0 | match | 0.006 |
| inv_lv_x4 | 8 | 43.55 | 0 | match | 0.038 |
| spblc_iso_x1 | 14 | 76.20 | 0 | match | 0.315 |
| spblc_iso_x2 | 20 | 108.86 | 0 | match | 1.019 |
| spblc_iso_x4 | 25 | 136.08 | 0 | match | 2.077 |
| spblc_x1 | 11 | 59.88 | 0 | match | 0.038 |
| spblc_x2 | 17 | 92.53 | 0 | match | 0.479 |
| spblc_x4 | 22 | 119.75 | 0 | match | 0.945 |
| tap | 2 | 10.89 | 0 | match | 0.006 |
| tgblc_iso_x1 | 17 | 92.53 | 0 | match | 0.390 |
| tgblc_iso_x2 | 22 | 119.75 | 0 | match | 0.960 |
| tgblc_iso_x4 | 27 | 146.97 | 0 | match | 2.872 |
| tgblc_x1 | 13 | 70.76 | 0 | match | 0.043 |
| tgblc_x2 | 18 | 97.98 | 0 | match | 0.534 |
| tgblc_x4 | 24 | 130.64 | 0 | match | 1.026 |
| tgblcg_iso_x1 | 22 | 119.75 | 0 | match | 0.507 |
| tgblcg_iso_x2 | 27 | 146.97 | 0 | match | 1.459 |
| tgblcg_iso_x4 | 33 | 179.63 | 0 | match | 2.316 |
| tgblcg_x1 | 18 | 97.98 | 0 | match | 0.090 |
| tgblcg_x2 | 24 | 130.64 | 0 | match | 0.628 |
| tgblcg_x4 | 29 | 157.85 | 0 | match | 1.571 |
| tiehi_hv | 3 | 16.33 | 0 | match | 0.014 |
| tiehi_lv | 3 | 16.33 | 0 | match | 0.011 |
| tielo_hv | 3 | 16.33 | 0 | match | 0.004 |
| tielo_lv | 3 | 16.33 | 0 | match | 0.010 |

Abutment rows (every template cell beside every template cell, every converter beside every template cell on both sides and beside itself; R0 and MY; the row flipped above and below): 0 DRC markers (422.8 s).

Synth of all 45 cells: 27.30 s against 114.2 s for one kit DRC run over them (ratio 4x, measured in this run).

## inv_lv_x1 against the kit's sg13g2_inv_1 (typ: tt, 25 C, 1.2 V)

Same W/L (0.74/1.12 um over 0.13 um). Input: 50 ps ramp; input cap = charge drawn on the rising edge / VDD (no load); delay = 50 % to 50 % into 4x the cell's own input cap. Extracted: Magic `extract style ngspice()` with all coupling caps, both layouts alike. Our cell carries the whole two-rail row (11.34 um high) and its own taps.

| level | cell | area um^2 | Cin fF | tpd A rise->Y fall ps | tpd A fall->Y rise ps |
|---|---|---|---|---|---|
| schematic | inv_lv_x1 | 16.33 | 3.749 | 55.0 | 64.1 |
| schematic | sg13g2_inv_1 | 5.44 | 3.749 | 55.0 | 64.1 |
| extracted | inv_lv_x1 | 16.33 | 4.249 | 61.3 | 71.9 |
| extracted | sg13g2_inv_1 | 5.44 | 4.181 | 60.1 | 70.5 |
