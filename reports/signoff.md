# Sign-off of every cell

Written by `make signoff` (`python -m tide_step.signoff --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml`). DRC: the kit's run_drc.py, extra rules on, --no_density, all cells in one GDS (77.2 s). LVS: the kit's run_lvs.py per cell. Row height 11.34 um, site 0.48 um. Truth tables and the inverter comparison: extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; schematics with the kit default pre_layout=1.

Template: every rail, tap strip, the VDDL Metal2 track and the NWell, pSD and ThickGateOx bands of the cell compared with the template geometrically (tide_step/signoff/abut.py: prBoundary, full-width coverage, exact match at the cell edges and outside the row).

| cell | sites | area um^2 | DRC markers | LVS | template | truth table (extracted, typ) | synth s |
|---|---|---|---|---|---|---|---|
| buf_hv_x1 | 5 | 27.22 | 0 | match | ok | pass | 0.555 |
| buf_hv_x2 | 7 | 38.10 | 0 | match | ok | pass | 0.244 |
| buf_hv_x4 | 10 | 54.43 | 0 | match | ok | pass | 1.839 |
| buf_lv_x1 | 5 | 27.22 | 0 | match | ok | pass | 0.448 |
| buf_lv_x2 | 6 | 32.66 | 0 | match | ok | pass | 0.572 |
| buf_lv_x4 | 10 | 54.43 | 0 | match | ok | pass | 1.314 |
| cclc_iso_x1 | 15 | 81.65 | 0 | match | ok | pass | 4.584 |
| cclc_iso_x2 | 25 | 136.08 | 0 | match | ok | pass | 18.055 |
| cclc_iso_x4 | 35 | 190.51 | 0 | match | ok | pass | 39.645 |
| cclc_lv_x1 | 19 | 103.42 | 0 | match | ok | pass | 4.204 |
| cclc_x1 | 14 | 76.20 | 0 | match | ok | pass | 6.346 |
| cclc_x2 | 23 | 125.19 | 0 | match | ok | pass | 20.991 |
| cclc_x4 | 35 | 190.51 | 0 | match | ok | pass | 22.152 |
| cmlc_iso_x1 | 25 | 136.08 | 0 | match | ok | pass | 20.079 |
| cmlc_iso_x2 | 39 | 212.28 | 0 | match | ok | pass | 36.669 |
| cmlc_iso_x4 | 36 | 195.96 | 0 | match | ok | pass | 49.802 |
| cmlc_lv_x1 | 24 | 130.64 | 0 | match | ok | pass | 14.786 |
| cmlc_x1 | 24 | 130.64 | 0 | match | ok | pass | 18.733 |
| cmlc_x2 | 32 | 174.18 | 0 | match | ok | pass | 34.566 |
| cmlc_x4 | 36 | 195.96 | 0 | match | ok | pass | 44.223 |
| dnlc_x1 | 14 | 76.20 | 0 | match | ok | pass | 22.966 |
| dnlc_x2 | 14 | 76.20 | 0 | match | ok | pass | 9.406 |
| dnlc_x4 | 21 | 114.31 | 0 | match | ok | pass | 12.385 |
| fill_1 | 1 | 5.44 | 0 | match | ok | n/a | 0.007 |
| fill_2 | 2 | 10.89 | 0 | match | ok | n/a | 0.011 |
| fill_4 | 4 | 21.77 | 0 | match | ok | n/a | 0.011 |
| fill_8 | 8 | 43.55 | 0 | match | ok | n/a | 0.011 |
| inv_hv_x1 | 3 | 16.33 | 0 | match | ok | pass | 0.072 |
| inv_hv_x2 | 5 | 27.22 | 0 | match | ok | pass | 0.533 |
| inv_hv_x4 | 8 | 43.55 | 0 | match | ok | pass | 1.995 |
| inv_lv_x1 | 3 | 16.33 | 0 | match | ok | pass | 0.049 |
| inv_lv_x2 | 5 | 27.22 | 0 | match | ok | pass | 0.386 |
| inv_lv_x4 | 8 | 43.55 | 0 | match | ok | pass | 1.299 |
| spblc_iso_x1 | 15 | 81.65 | 0 | match | ok | pass | 0.764 |
| spblc_iso_x2 | 17 | 92.53 | 0 | match | ok | pass | 1.353 |
| spblc_iso_x4 | 25 | 136.08 | 0 | match | ok | pass | 4.887 |
| spblc_lv_x1 | 12 | 65.32 | 0 | match | ok | pass | 1.803 |
| spblc_x1 | 12 | 65.32 | 0 | match | ok | pass | 1.689 |
| spblc_x2 | 18 | 97.98 | 0 | match | ok | pass | 3.062 |
| spblc_x4 | 22 | 119.75 | 0 | match | ok | pass | 11.201 |
| tap | 2 | 10.89 | 0 | match | ok | n/a | 0.011 |
| tgblc_iso_x1 | 17 | 92.53 | 0 | match | ok | pass | 1.837 |
| tgblc_iso_x2 | 19 | 103.42 | 0 | match | ok | pass | 2.535 |
| tgblc_iso_x4 | 27 | 146.97 | 0 | match | ok | pass | 8.175 |
| tgblc_lv_x1 | 14 | 76.20 | 0 | match | ok | pass | 2.996 |
| tgblc_x1 | 14 | 76.20 | 0 | match | ok | pass | 2.674 |
| tgblc_x2 | 18 | 97.98 | 0 | match | ok | pass | 9.949 |
| tgblc_x4 | 24 | 130.64 | 0 | match | ok | pass | 25.453 |
| tgblcg_iso_x1 | 22 | 119.75 | 0 | match | ok | pass | 6.590 |
| tgblcg_iso_x2 | 24 | 130.64 | 0 | match | ok | pass | 7.512 |
| tgblcg_iso_x4 | 32 | 174.18 | 0 | match | ok | pass | 15.620 |
| tgblcg_lv_x1 | 16 | 87.09 | 0 | match | ok | pass | 3.892 |
| tgblcg_x1 | 15 | 81.65 | 0 | match | ok | pass | 3.927 |
| tgblcg_x2 | 20 | 108.86 | 0 | match | ok | pass | 7.233 |
| tgblcg_x4 | 26 | 141.52 | 0 | match | ok | pass | 17.472 |
| tiehi_hv | 3 | 16.33 | 0 | match | ok | pass | 0.050 |
| tiehi_lv | 3 | 16.33 | 0 | match | ok | pass | 0.052 |
| tielo_hv | 3 | 16.33 | 0 | match | ok | pass | 0.018 |
| tielo_lv | 3 | 16.33 | 0 | match | ok | pass | 0.021 |

Abutment rows (every template cell beside every template cell, every converter beside every template cell on both sides and beside itself; R0 and MY; the row flipped above and below): 0 DRC markers (383.7 s).

Synth of all 59 cells: 77.5 s wall time in 8 processes (529.7 s summed over the cells) against 77.2 s for one kit DRC run over them with 8 threads (ratio 1.0x, measured in this run).

## inv_lv_x1 against the kit's sg13g2_inv_1 (typ: tt, 25 C, 1.2 V)

Same W/L (0.74/1.12 um over 0.13 um). Input: 50 ps ramp; input cap = charge drawn on the rising edge / VDD (no load); delay = 50 % to 50 % into 4x the cell's own input cap. Extracted: Magic `extract style ngspice()` with all coupling caps, both layouts alike. Our cell carries the whole two-rail row (11.34 um high) and its own taps.

| level | cell | area um^2 | Cin fF | tpd A rise->Y fall ps | tpd A fall->Y rise ps |
|---|---|---|---|---|---|
| schematic | inv_lv_x1 | 16.33 | 3.749 | 55.0 | 64.1 |
| schematic | sg13g2_inv_1 | 5.44 | 3.749 | 55.0 | 64.1 |
| extracted | inv_lv_x1 | 16.33 | 3.234 | 50.5 | 58.7 |
| extracted | sg13g2_inv_1 | 5.44 | 3.095 | 48.5 | 56.2 |
