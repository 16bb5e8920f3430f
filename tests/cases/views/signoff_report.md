# x

| cell | sites | area um^2 | DRC markers | LVS | truth table (extracted, typ) | synth s |
|---|---|---|---|---|---|---|
| a | 3 | 1.0 | 0 | match | pass | 0.1 |
| b | 3 | 1.0 | 2 (M1.b:2) | match | pass | 0.1 |
| c | 3 | 1.0 | 0 | MISMATCH | pass | 0.1 |
| d | 3 | 1.0 | 0 | match | FAIL (A=1) | 0.1 |
| e | 3 | 1.0 | 0 | match | - | 0.1 |

| level | cell | area um^2 |
|---|---|---|
| schematic | inv | 1 |
