# A sizing report's table (planted): which rows give a cell's measured low end

| topology | cell | variant | target VDDL typ | target VDDL slow | yield after typ | yield after slow | met |
|---|---|---|---|---|---|---|---|
| TGBLC | tgblc_x1 | tgblc_lv_x1 | 0.85 V | 0.90 V | 1.000 (200/200) | 1.000 (200/200) | yes |
| SPBLC | spblc_x1 | spblc_lv_x1 (not written) | 0.85 V | 0.90 V | 0.000 (0/200) | 0.000 (0/200) | no |
| CMLC | cmlc_x1 | cmlc_lv_x1 | 0.86 V | 0.91 V | 0.985 (197/200) | 1.000 (200/200) | no |
