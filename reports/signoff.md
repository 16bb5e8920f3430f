# Sign-off of the template cells

Written by `make signoff` (`python -m tide_step.signoff --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml`). DRC: the kit's run_drc.py, extra rules on, --no_density, all cells in one GDS (22.3 s). LVS: the kit's run_lvs.py per cell. Row height 11.34 um, site 0.48 um.

| cell | sites | area um^2 | DRC markers | LVS | synth s |
|---|---|---|---|---|---|
| buf_hv_x1 | 5 | 27.22 | 0 | match | 0.007 |
| buf_hv_x2 | 7 | 38.10 | 0 | match | 0.013 |
| buf_hv_x4 | 10 | 54.43 | 0 | match | 0.089 |
| buf_lv_x1 | 5 | 27.22 | 0 | match | 0.004 |
| buf_lv_x2 | 6 | 32.66 | 0 | match | 0.011 |
| buf_lv_x4 | 10 | 54.43 | 0 | match | 0.104 |
| fill_1 | 1 | 5.44 | 0 | match | 0.002 |
| fill_2 | 2 | 10.89 | 0 | match | 0.002 |
| fill_4 | 4 | 21.77 | 0 | match | 0.002 |
| fill_8 | 8 | 43.55 | 0 | match | 0.003 |
| inv_hv_x1 | 3 | 16.33 | 0 | match | 0.003 |
| inv_hv_x2 | 5 | 27.22 | 0 | match | 0.004 |
| inv_hv_x4 | 9 | 48.99 | 0 | match | 0.033 |
| inv_lv_x1 | 3 | 16.33 | 0 | match | 0.003 |
| inv_lv_x2 | 5 | 27.22 | 0 | match | 0.004 |
| inv_lv_x4 | 8 | 43.55 | 0 | match | 0.034 |
| tap | 2 | 10.89 | 0 | match | 0.003 |
| tiehi_hv | 3 | 16.33 | 0 | match | 0.003 |
| tiehi_lv | 3 | 16.33 | 0 | match | 0.004 |
| tielo_hv | 3 | 16.33 | 0 | match | 0.004 |
| tielo_lv | 3 | 16.33 | 0 | match | 0.004 |

Abutment rows (every cell beside every cell and itself, R0 and MY, with the row flipped above and below): 0 DRC markers (62.2 s).

Synth of all 21 cells: 0.33 s against 22.3 s for one kit DRC run over them (ratio 67x, measured in this run).
