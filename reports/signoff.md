# Sign-off of the template cells

Written by `make signoff` (`python -m tide_step.signoff --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml`). DRC: the kit's run_drc.py, extra rules on, --no_density, all cells in one GDS (18.7 s). LVS: the kit's run_lvs.py per cell. Row height 11.34 um, site 0.48 um.

| cell | sites | area um^2 | DRC markers | LVS | synth s |
|---|---|---|---|---|---|
| buf_hv_x1 | 5 | 27.22 | 0 | match | 0.003 |
| buf_hv_x2 | 7 | 38.10 | 0 | match | 0.013 |
| buf_hv_x4 | 10 | 54.43 | 0 | match | 0.061 |
| buf_lv_x1 | 5 | 27.22 | 0 | match | 0.003 |
| buf_lv_x2 | 6 | 32.66 | 0 | match | 0.013 |
| buf_lv_x4 | 10 | 54.43 | 0 | match | 0.043 |
| fill_1 | 1 | 5.44 | 0 | match | 0.002 |
| fill_2 | 2 | 10.89 | 0 | match | 0.001 |
| fill_4 | 4 | 21.77 | 0 | match | 0.002 |
| fill_8 | 8 | 43.55 | 0 | match | 0.002 |
| inv_hv_x1 | 3 | 16.33 | 0 | match | 0.004 |
| inv_hv_x2 | 5 | 27.22 | 0 | match | 0.003 |
| inv_hv_x4 | 9 | 48.99 | 0 | match | 0.020 |
| inv_lv_x1 | 3 | 16.33 | 0 | match | 0.002 |
| inv_lv_x2 | 5 | 27.22 | 0 | match | 0.003 |
| inv_lv_x4 | 8 | 43.55 | 0 | match | 0.021 |
| tap | 2 | 10.89 | 0 | match | 0.002 |
| tiehi_hv | 3 | 16.33 | 0 | match | 0.003 |
| tiehi_lv | 3 | 16.33 | 0 | match | 0.002 |
| tielo_hv | 3 | 16.33 | 0 | match | 0.002 |
| tielo_lv | 3 | 16.33 | 0 | match | 0.002 |

Abutment rows (every cell beside every cell and itself, R0 and MY, with the row flipped above and below): 0 DRC markers (60.7 s).

Synth of all 21 cells: 0.21 s against 18.7 s for one kit DRC run over them (ratio 90x, measured in this run).

## inv_lv_x1 against the kit's sg13g2_inv_1 (typ: tt, 25 C, 1.2 V)

Same W/L (0.74/1.12 um over 0.13 um). Input: 50 ps ramp; input cap = charge drawn on the rising edge / VDD (no load); delay = 50 % to 50 % into 4x the cell's own input cap. Extracted: Magic `extract style ngspice()` with all coupling caps, both layouts alike. Our cell carries the whole two-rail row (11.34 um high) and its own taps.

| level | cell | area um^2 | Cin fF | tpd A rise->Y fall ps | tpd A fall->Y rise ps |
|---|---|---|---|---|---|
| schematic | inv_lv_x1 | 16.33 | 3.749 | 55.0 | 64.1 |
| schematic | sg13g2_inv_1 | 5.44 | 3.749 | 55.0 | 64.1 |
| extracted | inv_lv_x1 | 16.33 | 4.249 | 61.3 | 71.9 |
| extracted | sg13g2_inv_1 | 5.44 | 4.181 | 60.1 | 70.5 |
