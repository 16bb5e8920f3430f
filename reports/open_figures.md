# Figures not yet met

Written by `python -m tide_step.figures` (`make figures`) from reports/targets.yaml and the measured reports; 292 promised figures, 243 met, 49 open. `make release` refuses while this list has a row. 'not built': the cell does not exist yet; 'not measured': the report or its row does not exist yet.

| issue | what | target | measured | where measured |
|---|---|---|---|---|
| #11 | cclc_x1 area (prBoundary) | <= 66 um^2 (sg13g2_LevelUp drawn layers 3.51 x 18.80) | 76.20 | reports/signoff.md (`make signoff`) |
| #11 | tgblcg_iso_x1 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.49 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x2 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.47 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x4 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.58 | reports/layout_quality.md (`make`) |
| #14 | dnlc_x1 extracted tPLH vs sg13g2_LevelDown extracted, same bench and load (typ) | faster than LevelDown extracted | 60 (reference 60 in reports/down_shifters.md: limit 60) | reports/down_shifters.md (`make downstudy`) |
| #14 | dnlc_x1 extracted tPLH vs sg13g2_LevelDown extracted, same bench and load (slow) | faster than LevelDown extracted | 88 (reference 86 in reports/down_shifters.md: limit 86) | reports/down_shifters.md (`make downstudy`) |
| #11 | synth of all cells (wall time) below one kit DRC run over them, same -j (sentence under the sign-off table) | synth wall time < DRC run time | 126.6 / 77.8 = 1.63 | reports/signoff.md (`make signoff`) |
| #29 | cclc_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 250584.37999999998 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 1.3346365 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 1.3346365 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 1.3346365 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 65031.72 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 74593.533 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 91708.781 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 64219.045999999995 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 35721.604 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 91650.23400000001 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_lv_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 65031.72 | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | 1.0294798 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.32194784666666665 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.43904851666666667 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 1.0000000083161187 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 1.0000004184019167 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 1.001843417060606 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 1.002788593 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.6841250756666666 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.6838237743333333 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.7698799400333334 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.768988577 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.6659373466666666 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.8521308958999999 | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.6208253143333333 | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.6234157133333333 | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | 0.7172712894000001 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x1 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | 1.254190535 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x2 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | 1.290960408 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x4 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | 1.3364194699999998 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x1 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | 1.46287882 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x2 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | 1.6193936500000001 | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x4 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | 1.59411164 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x1 glitch on Y during supply ramps with the input side on: largest abs(Y - f(A, EN) x V(VDDH)) / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | 0.5051566946666667 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x2 glitch on Y during supply ramps with the input side on: largest abs(Y - f(A, EN) x V(VDDH)) / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | 0.50016447 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x4 glitch on Y during supply ramps with the input side on: largest abs(Y - f(A, EN) x V(VDDH)) / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | 0.6416645776666666 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x1 glitch on Y during supply ramps with the input side on: largest abs(Y - f(A, EN) x V(VDDH)) / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | 0.6982319 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x2 glitch on Y during supply ramps with the input side on: largest abs(Y - f(A, EN) x V(VDDH)) / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | 0.6236141500000001 | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x4 glitch on Y during supply ramps with the input side on: largest abs(Y - f(A, EN) x V(VDDH)) / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | 0.8431516424 | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x1 glitch on Y during supply ramps with the input side on: largest abs(Y - f(A, EN) x V(VDDH)) / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | 0.4125185566666667 | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x2 glitch on Y during supply ramps with the input side on: largest abs(Y - f(A, EN) x V(VDDH)) / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | 0.4567358366666667 | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x4 glitch on Y during supply ramps with the input side on: largest abs(Y - f(A, EN) x V(VDDH)) / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | 0.46041024666666663 | reports/power_sequencing.json (`make sequencing`) |
