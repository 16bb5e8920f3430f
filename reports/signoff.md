# Sign-off of every cell

Written by `make signoff` (`python -m tide_step.signoff --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml`). DRC: the kit's run_drc.py, extra rules on, --no_density, all cells in one GDS (77.8 s). LVS: the kit's run_lvs.py per cell. Row height 11.34 um, site 0.48 um. Truth tables and the inverter comparison: extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; schematics with the kit default pre_layout=1.

Template: every rail, tap strip, the VDDL Metal2 track and the NWell, pSD and ThickGateOx bands of the cell compared with the template geometrically (tide_step/signoff/abut.py: prBoundary, full-width coverage, exact match at the cell edges and outside the row).

Kit cells: no cell equal to a kit cell (92 kit cells compared). Activ, GatPoly and Metal1 of each of the 59 cells XORed with every cell of the kit's standard-cell library and the level shifters and logic cells of its IO library, flattened, under all 8 orientations (tide_step/signoff/xor.py; 3.8 s).

| cell | sites | area um^2 | DRC markers | LVS | template | truth table (extracted, typ) | kit XOR | GDS sha256 | synth s |
|---|---|---|---|---|---|---|---|---|---|
| buf_hv_x1 | 5 | 27.22 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R0, XOR 16.17 um^2) | 28608e133522dc0a | 0.561 |
| buf_hv_x2 | 7 | 38.10 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R0, XOR 22.85 um^2) | 7dcd03e409919c19 | 0.554 |
| buf_hv_x4 | 10 | 54.43 | 0 | match | ok | pass | distinct (closest sg13g2_xor2_1 MY, XOR 33.42 um^2) | 1d08067cd2828cf7 | 1.323 |
| buf_lv_x1 | 5 | 27.22 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 11.75 um^2) | aca043634a5bfcc4 | 0.545 |
| buf_lv_x2 | 6 | 32.66 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R180, XOR 15.26 um^2) | da0fa4bf539c5153 | 0.722 |
| buf_lv_x4 | 10 | 54.43 | 0 | match | ok | pass | distinct (closest sg13g2_tiehi R90, XOR 23.59 um^2) | 54e96fc7481e5e0c | 1.381 |
| cclc_iso_x1 | 15 | 81.65 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 55.20 um^2) | ac5b47948059a51a | 5.531 |
| cclc_iso_x2 | 25 | 136.08 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 86.87 um^2) | 58971703429bb1a9 | 16.212 |
| cclc_iso_x4 | 35 | 190.51 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 124.97 um^2) | 1a85b8f9e7a8f334 | 34.447 |
| cclc_lv_x1 | 16 | 87.09 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 44.26 um^2) | f4830b39a90c9585 | 3.851 |
| cclc_x1 | 14 | 76.20 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 40.17 um^2) | 8c39f6d4be0ca431 | 5.480 |
| cclc_x2 | 23 | 125.19 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 66.70 um^2) | 982ed2ef1abdaaee | 18.203 |
| cclc_x4 | 35 | 190.51 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 102.82 um^2) | f9160995d943a96b | 17.821 |
| cmlc_iso_x1 | 25 | 136.08 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 84.43 um^2) | 31c8ca1b412e29e2 | 16.857 |
| cmlc_iso_x2 | 39 | 212.28 | 0 | match | ok | pass | distinct (closest sg13g2_nor2b_1 R0, XOR 133.57 um^2) | 28e2f88ffc6eae70 | 41.597 |
| cmlc_iso_x4 | 36 | 195.96 | 0 | match | ok | pass | distinct (closest sg13g2_nor2b_1 R0, XOR 123.67 um^2) | 70c53ecda92a4e1e | 38.965 |
| cmlc_lv_x1 | 24 | 130.64 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 70.97 um^2) | d4814324bd5af0da | 17.408 |
| cmlc_x1 | 24 | 130.64 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 70.97 um^2) | 6cc11b054aef0cca | 18.886 |
| cmlc_x2 | 32 | 174.18 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 98.98 um^2) | fc8f1e90cf9099e9 | 30.700 |
| cmlc_x4 | 36 | 195.96 | 0 | match | ok | pass | distinct (closest sg13g2_nor2b_1 R0, XOR 110.75 um^2) | 7cd4fa3cecb4c55b | 40.137 |
| dnlc_x1 | 14 | 76.20 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 45.94 um^2) | f5d2a24e7cf8b8ac | 16.992 |
| dnlc_x2 | 14 | 76.20 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 48.93 um^2) | fb33eae48b61864c | 7.136 |
| dnlc_x4 | 21 | 114.31 | 0 | match | ok | pass | distinct (closest sg13g2_tiehi R90, XOR 66.11 um^2) | d422372aab56535c | 9.428 |
| fill_1 | 1 | 5.44 | 0 | match | ok | n/a | distinct (closest sg13g2_fill_1 R0, XOR 1.23 um^2) | e698b1eba667df6c | 0.007 |
| fill_2 | 2 | 10.89 | 0 | match | ok | n/a | distinct (closest sg13g2_fill_1 R0, XOR 1.79 um^2) | a0b0b56c5041e81c | 0.004 |
| fill_4 | 4 | 21.77 | 0 | match | ok | n/a | distinct (closest sg13g2_fill_1 R0, XOR 2.90 um^2) | 2b2e51929b4e541b | 0.004 |
| fill_8 | 8 | 43.55 | 0 | match | ok | n/a | distinct (closest sg13g2_fill_1 R270, XOR 5.11 um^2) | b4f01938950cabcc | 0.014 |
| inv_hv_x1 | 3 | 16.33 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MY, XOR 9.45 um^2) | d5c632845d9e43a6 | 0.033 |
| inv_hv_x2 | 5 | 27.22 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 16.20 um^2) | 9e97832c8d28a3d1 | 0.594 |
| inv_hv_x4 | 8 | 43.55 | 0 | match | ok | pass | distinct (closest sg13g2_nor2b_1 MY, XOR 26.78 um^2) | f248f425b1b0b3c9 | 1.784 |
| inv_lv_x1 | 3 | 16.33 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MX, XOR 6.98 um^2) | 3f0fe3fafbd4f41a | 0.031 |
| inv_lv_x2 | 5 | 27.22 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MX, XOR 11.60 um^2) | 76f25dd2a4db0364 | 0.129 |
| inv_lv_x4 | 8 | 43.55 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MX, XOR 19.84 um^2) | 3885c8d23499844e | 0.480 |
| spblc_iso_x1 | 15 | 81.65 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 42.28 um^2) | c8e0e304d2f44001 | 0.777 |
| spblc_iso_x2 | 17 | 92.53 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 48.95 um^2) | f3a91cca3d96c571 | 1.029 |
| spblc_iso_x4 | 25 | 136.08 | 0 | match | ok | pass | distinct (closest sg13g2_nor2b_1 R0, XOR 74.95 um^2) | e1b6ec156b2bbf30 | 4.651 |
| spblc_lv_x1 | 12 | 65.32 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 26.51 um^2) | 2fde1488c2cdfefc | 1.328 |
| spblc_x1 | 12 | 65.32 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 26.39 um^2) | 825dda805a1daa98 | 0.846 |
| spblc_x2 | 18 | 97.98 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 48.11 um^2) | c876bc967c6b7e8c | 2.895 |
| spblc_x4 | 22 | 119.75 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 64.16 um^2) | b076ecc620f09702 | 12.094 |
| tap | 2 | 10.89 | 0 | match | ok | n/a | distinct (closest sg13g2_fill_1 R270, XOR 2.32 um^2) | 6f9c61cbc89b8a20 | 0.009 |
| tgblc_iso_x1 | 17 | 92.53 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 46.33 um^2) | 486fa798472d55dc | 1.365 |
| tgblc_iso_x2 | 19 | 103.42 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 53.01 um^2) | 2e773a0ca3270717 | 2.079 |
| tgblc_iso_x4 | 27 | 146.97 | 0 | match | ok | pass | distinct (closest sg13g2_nor2b_1 R0, XOR 79.01 um^2) | 66f5420a18b49785 | 4.804 |
| tgblc_lv_x1 | 14 | 76.20 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 31.04 um^2) | 51840e1d4b888299 | 1.900 |
| tgblc_x1 | 14 | 76.20 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 30.92 um^2) | 13c65bc8bfeaff57 | 1.751 |
| tgblc_x2 | 18 | 97.98 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 49.73 um^2) | 8dd4bed5cb149b11 | 10.566 |
| tgblc_x4 | 24 | 130.64 | 0 | match | ok | pass | distinct (closest sg13g2_nor2b_1 R0, XOR 68.98 um^2) | 431d1a2398161970 | 19.920 |
| tgblcg_iso_x1 | 22 | 119.75 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 58.19 um^2) | 7739d1f985440d66 | 3.525 |
| tgblcg_iso_x2 | 24 | 130.64 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 65.36 um^2) | 120e4cc398e24fed | 4.200 |
| tgblcg_iso_x4 | 32 | 174.18 | 0 | match | ok | pass | distinct (closest sg13g2_nor2b_1 R0, XOR 92.07 um^2) | d57f7dc409545b6d | 16.575 |
| tgblcg_lv_x1 | 16 | 87.09 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 37.67 um^2) | 8b5b187f4ecfb71a | 2.981 |
| tgblcg_x1 | 15 | 81.65 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 35.29 um^2) | 78306a06029164ab | 3.005 |
| tgblcg_x2 | 20 | 108.86 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 55.44 um^2) | 662456296940917a | 5.805 |
| tgblcg_x4 | 26 | 141.52 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 75.72 um^2) | 64291c040f34107d | 16.046 |
| tiehi_hv | 3 | 16.33 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 7.47 um^2) | cdbdbbfbf407dcd1 | 0.057 |
| tiehi_lv | 3 | 16.33 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 6.03 um^2) | 615cfd62fb169a4c | 0.043 |
| tielo_hv | 3 | 16.33 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 MXR90, XOR 7.48 um^2) | 5a625e9a7639e5de | 0.062 |
| tielo_lv | 3 | 16.33 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R270, XOR 6.03 um^2) | 7c9285648417f4eb | 0.029 |

Abutment rows (every template cell beside every template cell, every converter beside every template cell on both sides and beside itself; R0 and MY; the row flipped above and below): 0 DRC markers (361.2 s).

Synth of all 59 cells: 126.6 s wall time in 4 processes (466.2 s summed over the cells) against 77.8 s for one kit DRC run over them with 4 threads (ratio 0.6x, measured in this run).

## inv_lv_x1 against the kit's sg13g2_inv_1 (typ: tt, 25 C, 1.2 V)

Same W/L (0.74/1.12 um over 0.13 um). Input: 50 ps ramp; input cap = charge drawn on the rising edge / VDD (no load); delay = 50 % to 50 % into 4x the cell's own input cap. Extracted: Magic `extract style ngspice()` with all coupling caps, both layouts alike. Our cell carries the whole two-rail row (11.34 um high) and its own taps.

| level | cell | area um^2 | Cin fF | tpd A rise->Y fall ps | tpd A fall->Y rise ps |
|---|---|---|---|---|---|
| schematic | inv_lv_x1 | 16.33 | 3.749 | 55.0 | 64.1 |
| schematic | sg13g2_inv_1 | 5.44 | 3.749 | 55.0 | 64.1 |
| extracted | inv_lv_x1 | 16.33 | 3.234 | 50.5 | 58.7 |
| extracted | sg13g2_inv_1 | 5.44 | 3.095 | 48.5 | 56.2 |
