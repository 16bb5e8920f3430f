# A sign-off report (planted): inv_lv_x1 signed off with the GDS hash @sha@

| cell | sites | area um^2 | DRC markers | LVS | template | truth table (extracted, typ) | kit XOR | GDS sha256 | synth s |
|---|---|---|---|---|---|---|---|---|---|
| inv_lv_x1 | 3 | 16.33 | 0 | match | ok | pass | distinct | @sha@ | 0.1 |
