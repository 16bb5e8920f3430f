# Sign-off of every cell

Written by `make signoff` (`python -m tide_step.signoff --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml`). DRC: the kit's run_drc.py, extra rules on, --no_density, all cells in one GDS (32.0 s). LVS: the kit's run_lvs.py per cell. Row height 11.34 um, site 0.48 um. Truth tables and the inverter comparison: extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; schematics with the kit default pre_layout=1.

Template: every rail, tap strip, the VDDL Metal2 track and the NWell, pSD and ThickGateOx bands of the cell compared with the template geometrically (tide_step/signoff/abut.py: prBoundary, full-width coverage, exact match at the cell edges and outside the row).

| cell | sites | area um^2 | DRC markers | LVS | template | truth table (extracted, typ) | synth s |
|---|---|---|---|---|---|---|---|
| buf_hv_x1 | 5 | 27.22 | 0 | match | ok | pass | 0.230 |
| buf_hv_x2 | 7 | 38.10 | 0 | match | ok | pass | 0.247 |
| buf_hv_x4 | 10 | 54.43 | 0 | match | ok | pass | 0.527 |
| buf_lv_x1 | 5 | 27.22 | 0 | match | ok | pass | 0.145 |
| buf_lv_x2 | 6 | 32.66 | 0 | match | ok | pass | 0.192 |
| buf_lv_x4 | 10 | 54.43 | 0 | match | ok | pass | 0.376 |
| cclc_iso_x1 | 14 | 76.20 | 0 | match | ok | pass | 2.244 |
| cclc_iso_x2 | 26 | 141.52 | 0 | match | ok | pass | 6.382 |
| cclc_iso_x4 | 36 | 195.96 | 0 | match | ok | FAIL: inputs {'EN': 1, 'A': 0}: expected 0, Y at 1.00 of its supply | 277.990 |
| cclc_lv_x1 | 19 | 103.42 | 0 | match | ok | pass | 3.850 |
| cclc_x1 | 14 | 76.20 | 0 | match | ok | pass | 1.988 |
| cclc_x2 | 23 | 125.19 | 0 | match | ok | pass | 6.168 |
| cclc_x4 | 35 | 190.51 | 0 | match | ok | pass | 276.412 |
| cmlc_iso_x1 | - | - | not synthesised | - | - | - | - |
| cmlc_iso_x2 | 42 | 228.61 | 0 | match | ok | pass | 24.996 |
| cmlc_iso_x4 | - | - | not synthesised | - | - | - | - |
| cmlc_lv_x1 | - | - | not synthesised | - | - | - | - |
| cmlc_x1 | - | - | not synthesised | - | - | - | - |
| cmlc_x2 | - | - | not synthesised | - | - | - | - |
| cmlc_x4 | 38 | 206.84 | 0 | match | ok | pass | 14.898 |
| dnlc_x1 | 14 | 76.20 | 0 | match | ok | pass | 6.973 |
| dnlc_x2 | 14 | 76.20 | 0 | match | ok | pass | 3.132 |
| dnlc_x4 | 21 | 114.31 | 0 | match | ok | pass | 3.390 |
| fill_1 | 1 | 5.44 | 0 | match | ok | n/a | 0.002 |
| fill_2 | 2 | 10.89 | 0 | match | ok | n/a | 0.002 |
| fill_4 | 4 | 21.77 | 0 | match | ok | n/a | 0.002 |
| fill_8 | 8 | 43.55 | 0 | match | ok | n/a | 0.002 |
| inv_hv_x1 | 3 | 16.33 | 0 | match | ok | pass | 0.018 |
| inv_hv_x2 | 5 | 27.22 | 0 | match | ok | pass | 0.135 |
| inv_hv_x4 | 8 | 43.55 | 0 | match | ok | pass | 0.480 |
| inv_lv_x1 | 3 | 16.33 | 0 | match | ok | pass | 0.015 |
| inv_lv_x2 | 5 | 27.22 | 0 | match | ok | pass | 0.112 |
| inv_lv_x4 | 8 | 43.55 | 0 | match | ok | pass | 0.351 |
| spblc_iso_x1 | 15 | 81.65 | 0 | match | ok | pass | 0.349 |
| spblc_iso_x2 | 17 | 92.53 | 0 | match | ok | pass | 0.556 |
| spblc_iso_x4 | 25 | 136.08 | 0 | match | ok | pass | 1.657 |
| spblc_lv_x1 | 12 | 65.32 | 0 | match | ok | pass | 0.518 |
| spblc_x1 | 12 | 65.32 | 0 | match | ok | pass | 0.514 |
| spblc_x2 | 18 | 97.98 | 0 | match | ok | pass | 1.598 |
| spblc_x4 | 22 | 119.75 | 0 | match | ok | pass | 3.955 |
| tap | 2 | 10.89 | 0 | match | ok | n/a | 0.002 |
| tgblc_iso_x1 | 17 | 92.53 | 0 | match | ok | pass | 0.587 |
| tgblc_iso_x2 | 19 | 103.42 | 0 | match | ok | pass | 0.786 |
| tgblc_iso_x4 | 27 | 146.97 | 0 | match | ok | pass | 2.780 |
| tgblc_lv_x1 | 14 | 76.20 | 0 | match | ok | pass | 0.942 |
| tgblc_x1 | 14 | 76.20 | 0 | match | ok | pass | 0.887 |
| tgblc_x2 | 18 | 97.98 | 0 | match | ok | pass | 2.939 |
| tgblc_x4 | 24 | 130.64 | 0 | match | ok | pass | 10.418 |
| tgblcg_iso_x1 | 22 | 119.75 | 0 | match | ok | pass | 2.275 |
| tgblcg_iso_x2 | 24 | 130.64 | 0 | match | ok | pass | 2.139 |
| tgblcg_iso_x4 | 32 | 174.18 | 0 | match | ok | pass | 7.574 |
| tgblcg_lv_x1 | 16 | 87.09 | 0 | match | ok | pass | 1.351 |
| tgblcg_x1 | 15 | 81.65 | 0 | match | ok | pass | 1.666 |
| tgblcg_x2 | 20 | 108.86 | 0 | match | ok | pass | 2.674 |
| tgblcg_x4 | 26 | 141.52 | 0 | match | ok | pass | 8.731 |
| tiehi_hv | 3 | 16.33 | 0 | match | ok | pass | 0.017 |
| tiehi_lv | 3 | 16.33 | 0 | match | ok | pass | 0.017 |
| tielo_hv | 3 | 16.33 | 0 | match | ok | pass | 0.016 |
| tielo_lv | 3 | 16.33 | 0 | match | ok | pass | 0.014 |

Not synthesised (the cell has no layout, so no gate can pass): cmlc_iso_x1: cells/cmlc_iso_x1.cir:2: cell cmlc_iso_x1: nets A, D, DN, ENB, M, M2, Q, QC, X2, Y cannot be routed on Metal1 lanes and Metal2 tracks (hv: 11, lv: 7) (tried 95 placements, 400500 router search nodes; the search stops after 400000); cmlc_iso_x4: cells/cmlc_iso_x4.cir:2: cell cmlc_iso_x4: nets A, D, DN, ENB, M, M2, Q, QC, X2, Y, Z1, Z2 cannot be routed on Metal1 lanes and Metal2 tracks (hv: 11, lv: 7) (tried 74 placements, 400946 router search nodes; the search stops after 400000); cmlc_lv_x1: cells/cmlc_lv_x1.cir:2: cell cmlc_lv_x1: nets A, AN, M, M2, Q, QC, X2, Y cannot be routed on Metal1 lanes and Metal2 tracks (hv: 11, lv: 7) (tried 74 placements, 402924 router search nodes; the search stops after 400000); cmlc_x1: cells/cmlc_x1.cir:2: cell cmlc_x1: nets A, AN, M, M2, Q, QC, X2, Y cannot be routed on Metal1 lanes and Metal2 tracks (hv: 11, lv: 7) (tried 74 placements, 402924 router search nodes; the search stops after 400000); cmlc_x2: cells/cmlc_x2.cir:2: cell cmlc_x2: nets A, AN, M, M2, Q, QC, X, X2, Z1, Z2 cannot be routed on Metal1 lanes and Metal2 tracks (hv: 11, lv: 7) (tried 49 placements, 116235 router search nodes; the search stops after 400000)

Abutment rows (every template cell beside every template cell, every converter beside every template cell on both sides and beside itself; R0 and MY; the row flipped above and below): 0 DRC markers (205.7 s).

Synth of all 59 cells: 278.4 s wall time in 8 processes (686.2 s summed over the cells) against 32.0 s for one kit DRC run over them with 8 threads (ratio 0.1x, measured in this run).

## inv_lv_x1 against the kit's sg13g2_inv_1 (typ: tt, 25 C, 1.2 V)

Same W/L (0.74/1.12 um over 0.13 um). Input: 50 ps ramp; input cap = charge drawn on the rising edge / VDD (no load); delay = 50 % to 50 % into 4x the cell's own input cap. Extracted: Magic `extract style ngspice()` with all coupling caps, both layouts alike. Our cell carries the whole two-rail row (11.34 um high) and its own taps.

| level | cell | area um^2 | Cin fF | tpd A rise->Y fall ps | tpd A fall->Y rise ps |
|---|---|---|---|---|---|
| schematic | inv_lv_x1 | 16.33 | 3.749 | 55.0 | 64.1 |
| schematic | sg13g2_inv_1 | 5.44 | 3.749 | 55.0 | 64.1 |
| extracted | inv_lv_x1 | 16.33 | 3.234 | 50.5 | 58.7 |
| extracted | sg13g2_inv_1 | 5.44 | 3.095 | 48.5 | 56.2 |
