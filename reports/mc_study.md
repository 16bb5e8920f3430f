# Monte Carlo study of the release-1 level converters

Written by `python -m tide_step.study --samples 50 --search-samples 10 --yield 0.99 --seed 1 --corners typ,slow` in 20.3 min (every figure below is from that run).

Bench (tide_step/mc.py): the kit's mismatch sections (mos_<corner>_mismatch, per-device agauss), all samples of a point in one ngspice session, seeded. A steps 0 -> VDDL at 2 ns and back at 12 ns (50 ps edges); EN at VDDL. A sample converts if Y is beyond 90 % / within 10 % of VDDH 5 ns after each edge, both 50 % delays are under 5 ns and the transient completes. Load: 4x the input cap of our inv_hv_x1 per unit drive. Corners: typ = tt, 25 C, VDDL 1.2 V, VDDH 3.3 V; slow = ss, 125 C, 1.08 V / 3.0 V. Static current = average supply current over the last 2 ns of each input state. Lowest VDDL: bisection to 10 mV between 0.3 V and nominal, the same 10 samples (same seed) at each step, target 99% converting. 'converts' gives the 95 % Clopper-Pearson interval. sg13g2_LevelUp runs through the same bench as a schematic (it has no standard-cell layout). Input loads against sg13g2_inv_1: see reports/level_converters.md.

## typ

| cell | netlist | converts (95 % CI) | lowest VDDL | tPLH ps | tPHL ps | I(VDDH) A=1 nA | I(VDDH) A=0 nA | I(VDDL) A=1 nA | VX V |
|---|---|---|---|---|---|---|---|---|---|
| cclc_x1 | extracted | 50/50 (0.929-1.000) | 1.01 V | 620 ± 27.9 | 845 ± 15.2 | 0.000495 ± 5.49e-05 | 0.000777 ± 7.47e-05 | 0.0467 ± 0.00841 | n/a |
| cclc_x1 | schematic | 50/50 (0.929-1.000) | 0.97 V | 409 ± 12.7 | 513 ± 8.61 | 0.000496 ± 6.37e-05 | 0.000785 ± 5.79e-05 | 0.047 ± 0.00844 | n/a |
| cclc_x2 | extracted | 50/50 (0.929-1.000) | 1.00 V | 568 ± 13.2 | 896 ± 13.1 | 0.000846 ± 7.78e-05 | 0.00157 ± 9.48e-05 | 0.0447 ± 0.00669 | n/a |
| cclc_x4 | extracted | 50/50 (0.929-1.000) | 1.00 V | 595 ± 10.1 | 1.01e+03 ± 12.7 | 0.00133 ± 0.000109 | 0.00268 ± 0.000102 | 0.0458 ± 0.00778 | n/a |
| tgblc_x1 | extracted | 50/50 (0.929-1.000) | 0.89 V | 720 ± 21.6 | 1.5e+03 ± 11.8 | 4.75e+03 ± 51.5 | 0.678 ± 0.0592 | -1.06e-10 ± 1.39e-11 | 2.58 ± 0.0106 |
| tgblc_x1 | schematic | 50/50 (0.929-1.000) | 0.88 V | 522 ± 16.7 | 1.06e+03 ± 9.64 | 4.75e+03 ± 51.5 | 0.00263 ± 0.000304 | 0 ± 0 | 2.58 ± 0.00842 |
| tgblc_x2 | extracted | 50/50 (0.929-1.000) | 0.91 V | 983 ± 30.6 | 1.9e+03 ± 17 | 4.76e+03 ± 60.3 | 4.76 ± 0.425 | -2.54e-10 ± 2.97e-11 | 2.58 ± 0.0108 |
| tgblc_x4 | extracted | 50/50 (0.929-1.000) | 0.91 V | 1.09e+03 ± 35.4 | 2.01e+03 ± 16.6 | 4.75e+03 ± 48.5 | 22.5 ± 1.45 | -1.19e-10 ± 1.16e-11 | 2.58 ± 0.0088 |
| tgblcg_x1 | extracted | 50/50 (0.929-1.000) | 0.91 V | 675 ± 23.3 | 1.4e+03 ± 13.9 | 6.86e+03 ± 97.5 | 4.94 ± 0.422 | 3.03e-08 ± 6.98e-09 | 2.67 ± 0.00861 |
| tgblcg_x1 | schematic | 50/50 (0.929-1.000) | 0.90 V | 513 ± 16.8 | 1.08e+03 ± 11.8 | 6.88e+03 ± 91.4 | 0.0613 ± 0.00728 | 0 ± 0 | 2.67 ± 0.00827 |
| tgblcg_x2 | extracted | 50/50 (0.929-1.000) | 0.89 V | 837 ± 23.2 | 1.54e+03 ± 15.1 | 6.87e+03 ± 97.7 | 5.45 ± 0.384 | -1.86e-08 ± 4.74e-09 | 2.66 ± 0.00863 |
| tgblcg_x4 | extracted | 50/50 (0.929-1.000) | 0.91 V | 991 ± 26.4 | 1.91e+03 ± 13.9 | 6.84e+03 ± 70.1 | 25.6 ± 1.42 | 3.07e-08 ± 7.43e-09 | 2.67 ± 0.00866 |
| spblc_x1 | extracted | 50/50 (0.929-1.000) | 0.88 V | 650 ± 19.2 | 1.35e+03 ± 10.1 | 4.95e+03 ± 40.5 | 0.0893 ± 0.00691 | -2.98e-08 ± 2.4e-10 | 2.59 ± 0.0104 |
| spblc_x1 | schematic | 50/50 (0.929-1.000) | 0.88 V | 506 ± 16.1 | 1e+03 ± 7.93 | 4.96e+03 ± 50.3 | 0.00133 ± 0.000115 | 0 ± 0 | 2.59 ± 0.0087 |
| spblc_x2 | extracted | 50/50 (0.929-1.000) | 0.89 V | 851 ± 22.3 | 1.6e+03 ± 10.5 | 4.96e+03 ± 53.4 | 0.234 ± 0.0176 | -2.72e-08 ± 7.66e-10 | 2.59 ± 0.00954 |
| spblc_x4 | extracted | 50/50 (0.929-1.000) | 0.88 V | 929 ± 22.9 | 1.74e+03 ± 13.8 | 4.95e+03 ± 57.3 | 0.767 ± 0.0687 | -2.09e-08 ± 5.15e-10 | 2.59 ± 0.01 |
| sg13g2_LevelUp | schematic | 50/50 (0.929-1.000) | 0.97 V | 570 ± 18.3 | 664 ± 9.21 | 0.000592 ± 7.29e-05 | 0.0012 ± 4.69e-05 | 0.156 ± 0.0178 | n/a |

## slow

| cell | netlist | converts (95 % CI) | lowest VDDL | tPLH ps | tPHL ps | I(VDDH) A=1 nA | I(VDDH) A=0 nA | I(VDDL) A=1 nA | VX V |
|---|---|---|---|---|---|---|---|---|---|
| cclc_x1 | extracted | 50/50 (0.929-1.000) | 1.01 V | 1.7e+03 ± 147 | 1.97e+03 ± 103 | 0.036 ± 0.0031 | 0.0592 ± 0.00468 | 0.443 ± 0.0454 | n/a |
| cclc_x1 | schematic | 50/50 (0.929-1.000) | 0.98 V | 1.04e+03 ± 58.8 | 1.12e+03 ± 61.4 | 0.0352 ± 0.00339 | 0.059 ± 0.00377 | 0.45 ± 0.0447 | n/a |
| cclc_x2 | extracted | 50/50 (0.929-1.000) | 1.01 V | 1.48e+03 ± 62.1 | 1.99e+03 ± 79.9 | 0.0634 ± 0.00435 | 0.119 ± 0.00636 | 0.435 ± 0.0355 | n/a |
| cclc_x4 | extracted | 50/50 (0.929-1.000) | 1.01 V | 1.54e+03 ± 44.7 | 2.19e+03 ± 75.3 | 0.0987 ± 0.00568 | 0.203 ± 0.00639 | 0.437 ± 0.0409 | n/a |
| tgblc_x1 | extracted | 50/50 (0.929-1.000) | 0.90 V | 1.47e+03 ± 61 | 2.48e+03 ± 21.6 | 2.54e+03 ± 30.3 | 48.5 ± 2.71 | -2.18e-10 ± 1.62e-11 | 2.36 ± 0.0103 |
| tgblc_x1 | schematic | 50/50 (0.929-1.000) | 0.87 V | 1.04e+03 ± 44.9 | 1.72e+03 ± 17.4 | 2.54e+03 ± 30.2 | 1.21 ± 0.108 | 0 ± 0 | 2.36 ± 0.00812 |
| tgblc_x2 | extracted | 50/50 (0.929-1.000) | 0.93 V | 1.95e+03 ± 89.1 | 3.11e+03 ± 30.9 | 2.55e+03 ± 35.1 | 173 ± 9.74 | -2.2e-10 ± 1.62e-11 | 2.36 ± 0.0103 |
| tgblc_x4 | extracted | 50/50 (0.929-1.000) | 0.93 V | 2.16e+03 ± 99.9 | 3.28e+03 ± 30.2 | 2.54e+03 ± 28.2 | 427 ± 16.7 | -9.87e-08 ± 2.49e-07 | 2.36 ± 0.00848 |
| tgblcg_x1 | extracted | 50/50 (0.929-1.000) | 0.92 V | 1.4e+03 ± 68.6 | 2.3e+03 ± 25.4 | 3.74e+03 ± 58.1 | 115 ± 6.38 | 3.88e-06 ± 6.21e-07 | 2.44 ± 0.00827 |
| tgblcg_x1 | schematic | 50/50 (0.929-1.000) | 0.90 V | 1.04e+03 ± 49.1 | 1.75e+03 ± 21.2 | 3.75e+03 ± 54.1 | 7.21 ± 0.572 | 0 ± 0 | 2.44 ± 0.008 |
| tgblcg_x2 | extracted | 50/50 (0.929-1.000) | 0.91 V | 1.64e+03 ± 69.6 | 2.49e+03 ± 27.4 | 3.75e+03 ± 58.1 | 107 ± 4.93 | -1.95e-06 ± 3.51e-07 | 2.44 ± 0.00826 |
| tgblcg_x4 | extracted | 50/50 (0.929-1.000) | 0.93 V | 1.96e+03 ± 78.4 | 3.09e+03 ± 25.4 | 3.73e+03 ± 41.7 | 355 ± 12.2 | 3.87e-06 ± 6.51e-07 | 2.44 ± 0.00838 |
| spblc_x1 | extracted | 50/50 (0.929-1.000) | 0.89 V | 1.32e+03 ± 53.6 | 2.24e+03 ± 18.7 | 2.63e+03 ± 23.6 | 15.8 ± 0.751 | -2.47e-08 ± 1.95e-10 | 2.37 ± 0.01 |
| spblc_x1 | schematic | 50/50 (0.929-1.000) | 0.87 V | 1.01e+03 ± 43.3 | 1.64e+03 ± 14.2 | 2.63e+03 ± 29 | 0.858 ± 0.0668 | 0 ± 0 | 2.37 ± 0.0084 |
| spblc_x2 | extracted | 50/50 (0.929-1.000) | 0.90 V | 1.65e+03 ± 64.8 | 2.63e+03 ± 18.8 | 2.63e+03 ± 30.7 | 25.5 ± 1.2 | -2.37e-08 ± 1.6e-10 | 2.37 ± 0.00912 |
| spblc_x4 | extracted | 50/50 (0.929-1.000) | 0.90 V | 1.8e+03 ± 64.5 | 2.86e+03 ± 24.8 | 2.63e+03 ± 32.9 | 58.5 ± 3.19 | -1.83e-08 ± 1.18e-10 | 2.37 ± 0.0097 |
| sg13g2_LevelUp | schematic | 50/50 (0.929-1.000) | 0.98 V | 1.38e+03 ± 67.6 | 1.31e+03 ± 50.1 | 0.042 ± 0.00365 | 0.0927 ± 0.00359 | 1.78 ± 0.0869 | n/a |

![mc_lowest_vddl_slow.png](mc_lowest_vddl_slow.png)
![mc_lowest_vddl_typ.png](mc_lowest_vddl_typ.png)
