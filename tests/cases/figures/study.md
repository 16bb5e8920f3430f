# Study

## typ

| cell | netlist | lowest VDDL | tPLH ps |
|---|---|---|---|
| a_x1 | extracted | 0.79 V | 500 ± 20 |
| b_x1 | extracted | 0.95 V | 700 ± 20 |
| ref | extracted | 0.99 V | 600 ± 10 |

## slow

| cell | netlist | lowest VDDL | tPLH ps |
|---|---|---|---|
| a_x1 | extracted | 0.90 V | 900 |
