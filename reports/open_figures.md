# Figures not yet met

Written by `python -m tide_step.figures` (`make figures`) from reports/targets.yaml and the measured reports; 292 promised figures, 118 met, 174 open. `make release` refuses while this list has a row. 'not built': the cell does not exist yet; 'not measured': the report or its row does not exist yet.

| issue | what | target | measured | where measured |
|---|---|---|---|---|
| #11 | tgblc_iso_x1 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.22 | reports/layout_quality.md (`make`) |
| #11 | tgblc_iso_x2 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.26 | reports/layout_quality.md (`make`) |
| #11 | tgblc_iso_x4 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.21 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x1 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.29 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x2 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.24 | reports/layout_quality.md (`make`) |
| #11 | tgblcg_iso_x4 extracted (pre_layout=0) / schematic delay, worse of tPLH and tPHL, typ | <= 1.20 on both edges (LevelUp 0.98 / 0.97) | 1.27 | reports/layout_quality.md (`make`) |
| #29 | cclc_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_lv_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_lv_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_lv_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_lv_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_lv_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x1 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x2 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x4 largest current from either supply in any half-powered DC state (one supply at 0 V; inputs 0, at their supply or floating; every state; DC limit and after a 1 s hold), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_lv_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_lv_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_lv_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_lv_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_lv_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x1 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x2 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x4 Y in every half-powered steady state: largest distance from its nearest rail / supply, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_lv_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_lv_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_lv_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_lv_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_lv_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x1 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x2 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | dnlc_x4 Y correct once both supplies are up, every order, ramp (10 ns, 10 us) and input: largest \|Y - f(A, EN)\| / V after 50 ns, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x1 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x2 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x4 clamp kept while VDDL is off with EN low (after isolating, after VDDH comes up first, through every ramp): largest (VDDH - Y) / VDDH, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x1 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x2 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x4 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x1 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x2 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x4 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x1 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x2 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x4 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x1 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x2 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x4 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x1 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x2 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x4 static current caused by the enable when enabled (both supplies on, EN = 1, outside the family's designed state), worst of typ/slow/fast, extracted | <= 1 nA | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x1 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x2 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cclc_iso_x4 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x1 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x2 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | cmlc_iso_x4 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x1 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x2 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x4 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x1 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x2 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x4 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x1 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x2 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x4 glitch on Y during supply ramps with the input side on: largest \|Y - f(A, EN) x V(VDDH)\| / VDDH from VDDH at half its value, worst of typ/slow/fast, extracted | <= 0.10 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x1 designed static current (TG/SP front's virtual supply collapsed) over the plain cell's of the same topology and drive, same corner: not grown, worst of typ/slow/fast, extracted | <= 1.0 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x2 designed static current (TG/SP front's virtual supply collapsed) over the plain cell's of the same topology and drive, same corner: not grown, worst of typ/slow/fast, extracted | <= 1.0 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblc_iso_x4 designed static current (TG/SP front's virtual supply collapsed) over the plain cell's of the same topology and drive, same corner: not grown, worst of typ/slow/fast, extracted | <= 1.0 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x1 designed static current (TG/SP front's virtual supply collapsed) over the plain cell's of the same topology and drive, same corner: not grown, worst of typ/slow/fast, extracted | <= 1.0 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x2 designed static current (TG/SP front's virtual supply collapsed) over the plain cell's of the same topology and drive, same corner: not grown, worst of typ/slow/fast, extracted | <= 1.0 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | tgblcg_iso_x4 designed static current (TG/SP front's virtual supply collapsed) over the plain cell's of the same topology and drive, same corner: not grown, worst of typ/slow/fast, extracted | <= 1.0 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x1 designed static current (TG/SP front's virtual supply collapsed) over the plain cell's of the same topology and drive, same corner: not grown, worst of typ/slow/fast, extracted | <= 1.0 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x2 designed static current (TG/SP front's virtual supply collapsed) over the plain cell's of the same topology and drive, same corner: not grown, worst of typ/slow/fast, extracted | <= 1.0 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
| #29 | spblc_iso_x4 designed static current (TG/SP front's virtual supply collapsed) over the plain cell's of the same topology and drive, same corner: not grown, worst of typ/slow/fast, extracted | <= 1.0 | not measured (reports/power_sequencing.json not written) | reports/power_sequencing.json (`make sequencing`) |
