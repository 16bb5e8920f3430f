| cell | sites | area um^2 | DRC markers | LVS | template | truth table (extracted, typ) | kit XOR | synth s |
|---|---|---|---|---|---|---|---|---|
| a | 3 | 1.0 | 0 | match | ok | pass | EQUAL to sg13g2_inv_1 (R0) | 0.1 |
| b | 3 | 1.0 | 0 | match | ok | pass | distinct (closest sg13g2_fill_1 R0, XOR 6.98 um^2) | 0.1 |
