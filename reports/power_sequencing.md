# Power sequencing: every converter with one supply off or ramping

Written by `python -m tide_step.studies.sequencing -j 2` in 65.4 min; every figure below is from that run (raw values: reports/power_sequencing.json). Benches: tide_step.charz.seq on Magic-extracted cells (extracted netlists (Magic ngspice(), all caps) simulate with the kit MOS models' pre_layout=0; schematics with the kit default pre_layout=1); the kit's sg13g2_LevelUp / sg13g2_LevelDown cut from its GDS and extracted the same way (references, never shipped). Corners: typ = mos_tt 25 C, VDDL 1.2 V, VDDH 3.3 V, slow = mos_ss 125 C, VDDL 1.08 V, VDDH 3.0 V, fast = mos_ff -40 C, VDDL 1.32 V, VDDH 3.6 V.

**Benches.** *Holds*: both supplies on, the inputs set a state (Y = 0, Y = 1, and for an isolation cell the clamp, EN = 0), one supply ramps to 0 V in 10 ns, the inputs of the domain that went off go to 0 V or float (released to 1 TOhm), those of a domain still on stay at 0, at their supply or float; 'pwrup': the other supply comes up while this one stays off. Then 1 s of transient, and the DC limit of each state (every node started where the hold ended): leakage moves a floating node over milliseconds at 25 C and far slower at -40 C, so the DC point is what a long enough hold reaches. *Both on*: every input combination from both output states, DC. *Ramps*: each supply ramps 0 <-> nominal in 10 ns and in 10 us, in every order, up and down, A held low, held high and following its supply; isolation cells with EN low throughout and with EN following the documented order (up: EN rises after both supplies; down with a latched clamp: EN falls before the input supply).

**Figures** (worst over the scenarios of the corner). *I half* = largest current from either supply in a half-powered state (DC limit or end of the 1 s hold; target <= 1 nA). *Y rail* = largest distance of Y from its nearest rail in a half-powered steady state / supply (target <= 0.10). *Clamp* (iso) = largest (VDDH - Y) / VDDH while VDDL is off with EN low: after isolating, after power-up with VDDL off, through every ramp from VDDH at half its value (target <= 0.10). *I(EN=1)* (iso) = largest static current with both supplies on and EN = 1 outside the designed state (target <= 1 nA). *Designed* = the TG/SP family's static current in the states whose virtual supply VX has collapsed (the front's input high; stated apart, not a leak). *Static on* = largest static current with both supplies on outside the designed state. *Func* = largest |Y - f(A, EN)| / V once both supplies are up (after 50 ns), every ramp (target <= 0.10). *Ramp glitch* = largest |Y - f(A, EN) x V(out)| / V while the input side is on and the output supply at least half up, through its ramps (50 ns after every change of f; target <= 0.10 for isolation cells, reported for the rest). *t correct* = longest time from both supplies up to Y correct. *Peak* = peak current from VDDL / VDDH during the ramps. *Half glitch* = largest distance of Y from a rail while the output supply is on and the input supply off during the ramps. *Out-first state* = where Y sits when the output supply comes up first.

## CCLC

| cell | corner | I half | where | Y rail | clamp | I(EN=1) | designed | static on | func | ramp glitch | t correct | peak VDDL / VDDH | half glitch | out-first state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cclc_iso_x1 | typ | 177 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.176 | 184 pA | - | 184 pA | 0.006 | 0.013 | 0.0 ns | 180 uA / 325 uA | 0.008 | 1 |
| cclc_iso_x1 | slow | 1.33 nA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.000 | 0.322 | 1.25 nA | - | 1.38 nA | 0.010 | 0.047 | 0.0 ns | 99.6 uA / 167 uA | 0.013 | 1 |
| cclc_iso_x1 | fast | 281 pA | VDDLoff/y0/in=0 (1 s, VDDH) | 0.001 | 0.037 | 319 pA | - | 319 pA | 0.004 | 0.008 | 0.0 ns | 312 uA / 561 uA | 0.006 | 1 |
| cclc_iso_x2 | typ | 177 pA | VDDHoff/y1/in=1 (1 s, VDDL) | 0.000 | 0.413 | 185 pA | - | 185 pA | 0.006 | 0.011 | 0.0 ns | 192 uA / 663 uA | 0.007 | 1 |
| cclc_iso_x2 | slow | 1.33 nA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.000 | 0.439 | 1.29 nA | - | 1.41 nA | 0.011 | 0.018 | 0.5 ns | 107 uA / 301 uA | 0.011 | 1 |
| cclc_iso_x2 | fast | 282 pA | VDDLoff/y0/in=0 (DC, VDDH) | 0.001 | 0.363 | 320 pA | - | 320 pA | 0.004 | 0.007 | 0.0 ns | 333 uA / 1.21 mA | 0.005 | 1 |
| cclc_iso_x4 | typ | 177 pA | VDDHoff/y0/in=1 (1 s, VDDL) | 0.000 | 0.414 | 186 pA | - | 186 pA | 0.006 | 0.010 | 0.0 ns | 197 uA / 1.21 mA | 0.009 | 1 |
| cclc_iso_x4 | slow | 1.33 nA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.000 | 0.438 | 1.34 nA | - | 1.46 nA | 0.008 | 0.017 | 0.4 ns | 110 uA / 532 uA | 0.012 | 1 |
| cclc_iso_x4 | fast | 284 pA | VDDLoff/y0/in=0 (DC, VDDH) | 0.001 | 1.000 | 322 pA | - | 322 pA | 0.005 | 0.007 | 0.0 ns | 344 uA / 2.2 mA | 0.006 | 1 |
| cclc_lv_x1 | typ | 45 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 45.5 pA | 0.006 | 0.012 | 0.0 ns | 6.21 uA / 96.4 uA | 0.008 | 1 |
| cclc_lv_x1 | slow | 436 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 469 pA | 0.010 | 0.623 | 0.4 ns | 4.46 uA / 49.9 uA | 0.013 | 1 |
| cclc_lv_x1 | fast | 276 pA | VDDLoff/y0/in=0 (DC, VDDH) | 0.001 | - | - | - | 50.7 pA | 0.004 | 0.008 | 0.0 ns | 6.84 uA / 178 uA | 0.005 | 1 |
| cclc_x1 | typ | 45 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 45.6 pA | 0.006 | 0.012 | 0.0 ns | 2.84 uA / 297 uA | 0.007 | 0/1 |
| cclc_x1 | slow | 436 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 476 pA | 0.010 | 0.018 | 0.0 ns | 2.35 uA / 146 uA | 0.013 | 0/1 |
| cclc_x1 | fast | 288 pA | VDDLoff/y0/in=0 (1 s, VDDH) | 0.001 | - | - | - | 50.7 pA | 0.004 | 0.008 | 0.0 ns | 3.44 uA / 320 uA | 0.005 | 0/1 |
| cclc_x2 | typ | 45 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 45.9 pA | 0.006 | 0.011 | 0.0 ns | 4.77 uA / 567 uA | 0.006 | 0/1 |
| cclc_x2 | slow | 436 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 505 pA | 0.009 | 0.018 | 0.1 ns | 4.33 uA / 341 uA | 0.011 | 0/1 |
| cclc_x2 | fast | 289 pA | VDDLoff/pwrup/in=0 (DC, VDDH) | 0.001 | - | - | - | 51.8 pA | 0.004 | 0.007 | 0.0 ns | 5.53 uA / 624 uA | 0.004 | 0/1 |
| cclc_x4 | typ | 251 uA | VDDLoff/pwrup/in=float (DC, VDDH) | 0.055 | - | - | - | 46.4 pA | 0.006 | 0.011 | 0.0 ns | 6.85 uA / 1.06 mA | 0.006 | 0/1 |
| cclc_x4 | slow | 436 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 544 pA | 0.009 | 0.017 | 0.3 ns | 5.8 uA / 651 uA | 0.011 | 0/1 |
| cclc_x4 | fast | 291 pA | VDDLoff/pwrup/in=0 (DC, VDDH) | 0.001 | - | - | - | 53.6 pA | 0.004 | 0.007 | 0.0 ns | 8.82 uA / 1.45 mA | 0.004 | 0/1 |

## TGBLC

| cell | corner | I half | where | Y rail | clamp | I(EN=1) | designed | static on | func | ramp glitch | t correct | peak VDDL / VDDH | half glitch | out-first state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_iso_x1 | typ | 85.6 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.601 | 85.9 pA | 4.35 uA | 85.9 pA | 0.006 | 0.060 | 0.0 ns | 105 uA / 184 uA | 0.006 | 1 |
| tgblc_iso_x1 | slow | 651 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.684 | 676 pA | 2.33 uA | 676 pA | 0.009 | 0.505 | 0.5 ns | 56.6 uA / 133 uA | 0.011 | 1 |
| tgblc_iso_x1 | fast | 132 pA | VDDHoff/pwrup/in=0 (1 s, VDDL) | 0.001 | 0.524 | 81.9 pA | 7.61 uA | 132 pA | 0.004 | 0.007 | 0.0 ns | 188 uA / 420 uA | 0.004 | 1 |
| tgblc_iso_x2 | typ | 85.6 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.597 | 85.9 pA | 4.35 uA | 85.9 pA | 0.006 | 0.444 | 0.0 ns | 105 uA / 367 uA | 0.007 | 1 |
| tgblc_iso_x2 | slow | 651 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.684 | 683 pA | 2.33 uA | 683 pA | 0.008 | 0.500 | 0.7 ns | 56.6 uA / 209 uA | 0.011 | 1 |
| tgblc_iso_x2 | fast | 132 pA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.001 | 0.524 | 81.9 pA | 7.61 uA | 132 pA | 0.004 | 0.017 | 0.0 ns | 188 uA / 776 uA | 0.004 | 1 |
| tgblc_iso_x4 | typ | 85.6 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.650 | 86.4 pA | 4.35 uA | 86.4 pA | 0.006 | 0.526 | 0.0 ns | 105 uA / 832 uA | 0.006 | 1 |
| tgblc_iso_x4 | slow | 651 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.770 | 732 pA | 2.33 uA | 732 pA | 0.009 | 0.642 | 0.6 ns | 56.6 uA / 693 uA | 0.011 | 1 |
| tgblc_iso_x4 | fast | 132 pA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.001 | 0.570 | 82.8 pA | 7.61 uA | 133 pA | 0.004 | 0.041 | 0.0 ns | 188 uA / 1.99 mA | 0.004 | 1 |
| tgblc_lv_x1 | typ | 357 fA | VDDLoff/pwrup/in=float (1 s, VDDH) | 0.000 | - | - | 4.76 uA | 357 fA | 0.006 | 0.014 | 0.0 ns | 105 nA / 151 uA | 0.006 | 0/1 |
| tgblc_lv_x1 | slow | 41 pA | VDDLoff/y1/in=float (1 s, VDDH) | 0.000 | - | - | 2.54 uA | 41 pA | 0.008 | 0.084 | 0.0 ns | 91.8 nA / 106 uA | 0.011 | 0/1 |
| tgblc_lv_x1 | fast | 831 fA | VDDLoff/y1/in=0 (DC, VDDH) | 0.001 | - | - | 8.32 uA | 831 fA | 0.004 | 0.007 | 0.0 ns | 121 nA / 232 uA | 0.004 | 0/1 |
| tgblc_x1 | typ | 304 fA | VDDLoff/pwrup/in=0 (DC, VDDH) | 0.000 | - | - | 4.76 uA | 304 fA | 0.006 | 0.011 | 0.0 ns | 106 nA / 170 uA | 0.006 | 0/1 |
| tgblc_x1 | slow | 37.6 pA | VDDLoff/y0/in=0 (DC, VDDH) | 0.000 | - | - | 2.54 uA | 37.6 pA | 0.009 | 0.080 | 0.5 ns | 89.9 nA / 104 uA | 0.010 | 0/1 |
| tgblc_x1 | fast | 828 fA | VDDLoff/y0/in=0 (1 s, VDDH) | 0.001 | - | - | 8.32 uA | 828 fA | 0.004 | 0.007 | 0.0 ns | 119 nA / 258 uA | 0.004 | 0/1 |
| tgblc_x2 | typ | 815 fA | VDDLoff/pwrup/in=0 (DC, VDDH) | 0.000 | - | - | 4.76 uA | 815 fA | 0.006 | 0.490 | 0.0 ns | 599 nA / 579 uA | 0.007 | 0/1 |
| tgblc_x2 | slow | 105 pA | VDDLoff/y0/in=0 (DC, VDDH) | 0.000 | - | - | 2.54 uA | 105 pA | 0.008 | 0.603 | 0.9 ns | 463 nA / 419 uA | 0.011 | 0/1 |
| tgblc_x2 | fast | 2.47 pA | VDDLoff/pwrup/in=float (DC, VDDH) | 0.001 | - | - | 8.32 uA | 2.47 pA | 0.004 | 0.008 | 0.0 ns | 756 nA / 1.06 mA | 0.004 | 0/1 |
| tgblc_x4 | typ | 1.28 pA | VDDLoff/y1/in=0 (1 s, VDDH) | 0.000 | - | - | 4.76 uA | 1.28 pA | 0.006 | 0.121 | 0.0 ns | 692 nA / 1.1 mA | 0.006 | 0/1 |
| tgblc_x4 | slow | 169 pA | VDDLoff/pwrup/in=0 (1 s, VDDH) | 0.000 | - | - | 2.54 uA | 169 pA | 0.009 | 0.481 | 0.6 ns | 624 nA / 793 uA | 0.011 | 0/1 |
| tgblc_x4 | fast | 4.12 pA | VDDLoff/y1/in=0 (1 s, VDDH) | 0.001 | - | - | 8.32 uA | 4.12 pA | 0.004 | 0.008 | 0.0 ns | 1.06 uA / 1.77 mA | 0.004 | 0/1 |

## TGBLC-G

| cell | corner | I half | where | Y rail | clamp | I(EN=1) | designed | static on | func | ramp glitch | t correct | peak VDDL / VDDH | half glitch | out-first state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tgblcg_iso_x1 | typ | 85.6 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.658 | 85.9 pA | 5.39 uA | 85.9 pA | 0.006 | 0.623 | 0.0 ns | 102 uA / 176 uA | 0.007 | 1 |
| tgblcg_iso_x1 | slow | 651 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.769 | 676 pA | 2.96 uA | 676 pA | 0.009 | 0.698 | 0.6 ns | 54.7 uA / 135 uA | 0.010 | 1 |
| tgblcg_iso_x1 | fast | 132 pA | VDDHoff/clamp/in=0 (DC, VDDL) | 0.001 | 0.527 | 81.9 pA | 8.98 uA | 132 pA | 0.004 | 0.536 | 0.0 ns | 182 uA / 281 uA | 0.005 | 1 |
| tgblcg_iso_x2 | typ | 85.6 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.584 | 85.9 pA | 5.39 uA | 85.9 pA | 0.006 | 0.556 | 0.0 ns | 102 uA / 286 uA | 0.007 | 1 |
| tgblcg_iso_x2 | slow | 651 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.666 | 683 pA | 2.96 uA | 683 pA | 0.008 | 0.624 | 0.8 ns | 54.8 uA / 177 uA | 0.010 | 1 |
| tgblcg_iso_x2 | fast | 132 pA | VDDHoff/y0/in=0 (DC, VDDL) | 0.001 | 0.435 | 81.9 pA | 8.98 uA | 132 pA | 0.004 | 0.392 | 0.0 ns | 183 uA / 698 uA | 0.004 | 1 |
| tgblcg_iso_x4 | typ | 85.6 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.710 | 86.4 pA | 5.39 uA | 86.4 pA | 0.006 | 0.704 | 0.0 ns | 104 uA / 1.24 mA | 0.007 | 1 |
| tgblcg_iso_x4 | slow | 651 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.852 | 732 pA | 2.96 uA | 732 pA | 0.009 | 0.843 | 1.0 ns | 55.9 uA / 710 uA | 0.181 | 1 |
| tgblcg_iso_x4 | fast | 132 pA | VDDHoff/y1/in=0 (1 s, VDDL) | 0.001 | 0.615 | 82.8 pA | 8.98 uA | 133 pA | 0.004 | 0.603 | 0.0 ns | 185 uA / 1.83 mA | 0.005 | 1 |
| tgblcg_lv_x1 | typ | 357 fA | VDDLoff/y1/in=float (DC, VDDH) | 0.000 | - | - | 6.86 uA | 357 fA | 0.006 | 0.197 | 0.0 ns | 181 nA / 178 uA | 0.007 | 0/1 |
| tgblcg_lv_x1 | slow | 41 pA | VDDLoff/y1/in=0 (DC, VDDH) | 0.000 | - | - | 3.75 uA | 41 pA | 0.009 | 0.291 | 0.0 ns | 147 nA / 107 uA | 0.011 | 0/1 |
| tgblcg_lv_x1 | fast | 831 fA | VDDLoff/y1/in=0 (1 s, VDDH) | 0.001 | - | - | 11.5 uA | 831 fA | 0.004 | 0.073 | 0.0 ns | 232 nA / 273 uA | 0.005 | 0/1 |
| tgblcg_x1 | typ | 304 fA | VDDLoff/y1/in=0 (DC, VDDH) | 0.000 | - | - | 6.86 uA | 304 fA | 0.006 | 0.250 | 0.0 ns | 165 nA / 173 uA | 0.007 | 0/1 |
| tgblcg_x1 | slow | 37.6 pA | VDDLoff/y1/in=0 (DC, VDDH) | 0.000 | - | - | 3.74 uA | 37.6 pA | 0.009 | 0.344 | 0.9 ns | 119 nA / 101 uA | 0.012 | 0/1 |
| tgblcg_x1 | fast | 828 fA | VDDLoff/pwrup/in=0 (1 s, VDDH) | 0.001 | - | - | 11.5 uA | 828 fA | 0.004 | 0.139 | 0.0 ns | 205 nA / 261 uA | 0.005 | 0/1 |
| tgblcg_x2 | typ | 815 fA | VDDLoff/y1/in=0 (1 s, VDDH) | 0.000 | - | - | 6.86 uA | 815 fA | 0.006 | 0.613 | 0.0 ns | 540 nA / 707 uA | 0.007 | 0/1 |
| tgblcg_x2 | slow | 105 pA | VDDLoff/y0/in=float (DC, VDDH) | 0.000 | - | - | 3.74 uA | 105 pA | 0.009 | 0.747 | 1.0 ns | 458 nA / 416 uA | 0.011 | 0/1 |
| tgblcg_x2 | fast | 2.47 pA | VDDLoff/y0/in=float (DC, VDDH) | 0.001 | - | - | 11.5 uA | 2.47 pA | 0.004 | 0.529 | 0.0 ns | 804 nA / 1.17 mA | 0.004 | 0/1 |
| tgblcg_x4 | typ | 1.28 pA | VDDLoff/pwrup/in=0 (1 s, VDDH) | 0.000 | - | - | 6.86 uA | 1.28 pA | 0.006 | 0.580 | 0.0 ns | 885 nA / 1.22 mA | 0.007 | 0/1 |
| tgblcg_x4 | slow | 169 pA | VDDLoff/y1/in=float (1 s, VDDH) | 0.000 | - | - | 3.74 uA | 169 pA | 0.009 | 0.682 | 0.9 ns | 633 nA / 738 uA | 0.011 | 0/1 |
| tgblcg_x4 | fast | 4.12 pA | VDDLoff/y1/in=float (1 s, VDDH) | 0.001 | - | - | 11.5 uA | 4.12 pA | 0.004 | 0.289 | 0.0 ns | 1.17 uA / 2.15 mA | 0.004 | 0/1 |

## SPBLC

| cell | corner | I half | where | Y rail | clamp | I(EN=1) | designed | static on | func | ramp glitch | t correct | peak VDDL / VDDH | half glitch | out-first state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| spblc_iso_x1 | typ | 85.6 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.543 | 85.9 pA | 4.17 uA | 85.9 pA | 0.006 | 0.054 | 0.0 ns | 104 uA / 146 uA | 0.006 | 1 |
| spblc_iso_x1 | slow | 651 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.621 | 676 pA | 2.22 uA | 676 pA | 0.009 | 0.413 | 0.4 ns | 56.3 uA / 137 uA | 0.011 | 1 |
| spblc_iso_x1 | fast | 132 pA | VDDHoff/clamp/in=0 (1 s, VDDL) | 0.001 | 0.491 | 81.9 pA | 7.35 uA | 132 pA | 0.004 | 0.007 | 0.0 ns | 187 uA / 418 uA | 0.004 | 1 |
| spblc_iso_x2 | typ | 85.6 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.539 | 85.9 pA | 4.17 uA | 85.9 pA | 0.006 | 0.119 | 0.0 ns | 104 uA / 251 uA | 0.006 | 1 |
| spblc_iso_x2 | slow | 651 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.623 | 682 pA | 2.22 uA | 682 pA | 0.008 | 0.457 | 0.3 ns | 56.4 uA / 245 uA | 0.011 | 1 |
| spblc_iso_x2 | fast | 132 pA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.001 | 0.492 | 81.9 pA | 7.35 uA | 132 pA | 0.004 | 0.007 | 0.0 ns | 187 uA / 784 uA | 0.004 | 1 |
| spblc_iso_x4 | typ | 85.6 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.619 | 86.4 pA | 4.17 uA | 86.4 pA | 0.006 | 0.159 | 0.0 ns | 104 uA / 764 uA | 0.006 | 1 |
| spblc_iso_x4 | slow | 651 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | 0.717 | 732 pA | 2.22 uA | 732 pA | 0.009 | 0.460 | 0.3 ns | 56.4 uA / 682 uA | 0.011 | 1 |
| spblc_iso_x4 | fast | 132 pA | VDDHoff/clamp/in=0 (1 s, VDDL) | 0.001 | 0.542 | 82.8 pA | 7.35 uA | 133 pA | 0.004 | 0.008 | 0.0 ns | 187 uA / 1.93 mA | 0.004 | 1 |
| spblc_lv_x1 | typ | 353 fA | VDDLoff/y1/in=0 (1 s, VDDH) | 0.000 | - | - | 4.96 uA | 353 fA | 0.006 | 0.010 | 0.0 ns | 93.9 nA / 158 uA | 0.006 | 0/1 |
| spblc_lv_x1 | slow | 40.9 pA | VDDLoff/y1/in=float (1 s, VDDH) | 0.000 | - | - | 2.63 uA | 40.9 pA | 0.009 | 0.043 | 0.0 ns | 80.2 nA / 97.5 uA | 0.010 | 0/1 |
| spblc_lv_x1 | fast | 831 fA | VDDLoff/pwrup/in=float (DC, VDDH) | 0.001 | - | - | 8.76 uA | 831 fA | 0.004 | 0.007 | 0.0 ns | 114 nA / 236 uA | 0.004 | 0/1 |
| spblc_x1 | typ | 300 fA | VDDLoff/y1/in=float (1 s, VDDH) | 0.000 | - | - | 4.95 uA | 300 fA | 0.006 | 0.010 | 0.0 ns | 92.2 nA / 157 uA | 0.006 | 0/1 |
| spblc_x1 | slow | 37.5 pA | VDDLoff/y1/in=float (1 s, VDDH) | 0.000 | - | - | 2.63 uA | 37.5 pA | 0.009 | 0.030 | 0.5 ns | 77.9 nA / 102 uA | 0.010 | 0/1 |
| spblc_x1 | fast | 827 fA | VDDLoff/y0/in=0 (1 s, VDDH) | 0.001 | - | - | 8.76 uA | 827 fA | 0.004 | 0.007 | 0.0 ns | 108 nA / 260 uA | 0.004 | 0/1 |
| spblc_x2 | typ | 811 fA | VDDLoff/y0/in=float (1 s, VDDH) | 0.000 | - | - | 4.95 uA | 811 fA | 0.006 | 0.011 | 0.0 ns | 489 nA / 610 uA | 0.007 | 0/1 |
| spblc_x2 | slow | 105 pA | VDDLoff/y0/in=float (1 s, VDDH) | 0.000 | - | - | 2.63 uA | 105 pA | 0.008 | 0.080 | 0.4 ns | 378 nA / 418 uA | 0.010 | 0/1 |
| spblc_x2 | fast | 2.47 pA | VDDLoff/y1/in=float (1 s, VDDH) | 0.001 | - | - | 8.76 uA | 2.47 pA | 0.004 | 0.007 | 0.0 ns | 575 nA / 902 uA | 0.004 | 0/1 |
| spblc_x4 | typ | 1.27 pA | VDDLoff/y0/in=float (1 s, VDDH) | 0.000 | - | - | 4.95 uA | 1.27 pA | 0.006 | 0.012 | 0.0 ns | 816 nA / 1.37 mA | 0.006 | 0/1 |
| spblc_x4 | slow | 169 pA | VDDLoff/y1/in=float (1 s, VDDH) | 0.000 | - | - | 2.63 uA | 169 pA | 0.009 | 0.088 | 0.6 ns | 642 nA / 821 uA | 0.010 | 0/1 |
| spblc_x4 | fast | 4.12 pA | VDDLoff/y1/in=float (1 s, VDDH) | 0.001 | - | - | 8.76 uA | 4.12 pA | 0.004 | 0.008 | 0.0 ns | 1.04 uA / 1.84 mA | 0.004 | 0/1 |

## CMLC

| cell | corner | I half | where | Y rail | clamp | I(EN=1) | designed | static on | func | ramp glitch | t correct | peak VDDL / VDDH | half glitch | out-first state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cmlc_iso_x1 | typ | 189 pA | VDDHoff/clamp/in=1 (1 s, VDDL) | 0.000 | 1.000 | 225 pA | - | 225 pA | 0.006 | 0.009 | 0.0 ns | 156 uA / 221 uA | 0.020 | 0 |
| cmlc_iso_x1 | slow | 1.31 nA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.000 | 1.000 | 1.46 nA | - | 1.46 nA | 0.009 | 0.034 | 0.0 ns | 84.6 uA / 111 uA | 0.022 | 0 |
| cmlc_iso_x1 | fast | 64.2 uA | VDDLoff/y1/in=0 (1 s, VDDH) | 0.021 | 1.000 | 316 pA | - | 316 pA | 0.004 | 0.008 | 0.0 ns | 268 uA / 374 uA | 0.023 | 0 |
| cmlc_iso_x2 | typ | 189 pA | VDDHoff/clamp/in=1 (1 s, VDDL) | 0.000 | 1.002 | 227 pA | - | 227 pA | 0.003 | 0.006 | 0.0 ns | 161 uA / 1.11 mA | 0.003 | 0 |
| cmlc_iso_x2 | slow | 1.31 nA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.000 | 1.002 | 1.62 nA | - | 1.62 nA | 0.005 | 0.013 | 0.0 ns | 87.5 uA / 713 uA | 0.005 | 0 |
| cmlc_iso_x2 | fast | 35.7 uA | VDDLoff/clamp/in=float (1 s, VDDH) | 0.000 | 1.001 | 319 pA | - | 319 pA | 0.002 | 0.004 | 0.0 ns | 277 uA / 1.56 mA | 0.002 | 0 |
| cmlc_iso_x4 | typ | 189 pA | VDDHoff/y0/in=1 (1 s, VDDL) | 0.000 | 1.002 | 226 pA | - | 226 pA | 0.006 | 0.011 | 0.0 ns | 158 uA / 1.4 mA | 0.006 | 0 |
| cmlc_iso_x4 | slow | 1.31 nA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.000 | 1.003 | 1.59 nA | - | 1.59 nA | 0.009 | 0.032 | 0.0 ns | 86.2 uA / 817 uA | 0.009 | 0 |
| cmlc_iso_x4 | fast | 91.7 uA | VDDLoff/clamp/in=float (1 s, VDDH) | 0.001 | 1.002 | 319 pA | - | 319 pA | 0.004 | 0.007 | 0.0 ns | 271 uA / 2.22 mA | 0.004 | 0 |
| cmlc_lv_x1 | typ | 45 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 46.1 pA | 0.006 | 0.011 | 0.0 ns | 2.88 uA / 172 uA | 0.021 | 0/1 |
| cmlc_lv_x1 | slow | 436 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 535 pA | 0.009 | 0.017 | 0.0 ns | 2.12 uA / 107 uA | 0.022 | 0/1 |
| cmlc_lv_x1 | fast | 65 uA | VDDLoff/pwrup/in=float (1 s, VDDH) | 0.022 | - | - | - | 51.4 pA | 0.004 | 0.007 | 0.0 ns | 3.3 uA / 272 uA | 0.024 | 0/1 |
| cmlc_x1 | typ | 45 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 46.1 pA | 0.006 | 0.011 | 0.0 ns | 2.88 uA / 172 uA | 0.021 | 0/1 |
| cmlc_x1 | slow | 436 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 535 pA | 0.009 | 0.017 | 0.0 ns | 2.12 uA / 107 uA | 0.022 | 0/1 |
| cmlc_x1 | fast | 65 uA | VDDLoff/pwrup/in=float (1 s, VDDH) | 0.022 | - | - | - | 51.4 pA | 0.004 | 0.007 | 0.0 ns | 3.3 uA / 272 uA | 0.024 | 0/1 |
| cmlc_x2 | typ | 45 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 46.7 pA | 0.006 | 0.011 | 0.0 ns | 3.4 uA / 814 uA | 0.007 | 0/1 |
| cmlc_x2 | slow | 436 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 610 pA | 0.009 | 0.016 | 0.0 ns | 2.75 uA / 472 uA | 0.011 | 0/1 |
| cmlc_x2 | fast | 74.6 uA | VDDLoff/pwrup/in=float (1 s, VDDH) | 0.001 | - | - | - | 53.1 pA | 0.004 | 0.007 | 0.0 ns | 3.84 uA / 1.23 mA | 0.004 | 0/1 |
| cmlc_x4 | typ | 58.3 pA | VDDLoff/pwrup/in=0 (1 s, VDDH) | 0.000 | - | - | - | 46.7 pA | 0.006 | 0.010 | 0.0 ns | 2.66 uA / 1.37 mA | 0.006 | 0/1 |
| cmlc_x4 | slow | 436 pA | VDDHoff/y0/in=1 (DC, VDDL) | 0.000 | - | - | - | 604 pA | 0.009 | 0.025 | 0.0 ns | 2.18 uA / 674 uA | 0.011 | 0/1 |
| cmlc_x4 | fast | 91.7 uA | VDDLoff/pwrup/in=float (1 s, VDDH) | 0.001 | - | - | - | 54.7 pA | 0.004 | 0.007 | 0.0 ns | 3.16 uA / 1.98 mA | 0.004 | 0/1 |

## DNLC

| cell | corner | I half | where | Y rail | clamp | I(EN=1) | designed | static on | func | ramp glitch | t correct | peak VDDL / VDDH | half glitch | out-first state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dnlc_x1 | typ | 241 pA | VDDHoff/y0/in=0 (DC, VDDL) | 0.000 | - | - | - | 250 pA | 0.001 | 0.606 | 0.0 ns | 62.9 uA / 3.86 uA | 0.011 | 1 |
| dnlc_x1 | slow | 249 pA | VDDHoff/y0/in=0 (DC, VDDL) | 0.000 | - | - | - | 2.11 nA | 0.002 | 0.577 | 0.0 ns | 30.2 uA / 3.32 uA | 0.002 | 1 |
| dnlc_x1 | fast | 736 pA | VDDHoff/y0/in=0 (1 s, VDDL) | 0.000 | - | - | - | 737 pA | 0.001 | 0.070 | 0.0 ns | 110 uA / 4.42 uA | 0.001 | 1 |
| dnlc_x2 | typ | 294 pA | VDDHoff/y0/in=float (1 s, VDDL) | 0.000 | - | - | - | 346 pA | 0.002 | 0.505 | 0.0 ns | 77.2 uA / 4.26 uA | 0.005 | 1 |
| dnlc_x2 | slow | 541 pA | VDDHoff/y0/in=0 (DC, VDDL) | 0.000 | - | - | - | 2.56 nA | 0.002 | 0.512 | 0.0 ns | 37.3 uA / 3.47 uA | 0.045 | 1 |
| dnlc_x2 | fast | 791 pA | VDDHoff/y0/in=0 (DC, VDDL) | 0.000 | - | - | - | 792 pA | 0.001 | 0.042 | 0.0 ns | 153 uA / 4.63 uA | 0.008 | 1 |
| dnlc_x4 | typ | 419 pA | VDDHoff/y0/in=0 (DC, VDDL) | 0.000 | - | - | - | 607 pA | 0.002 | 0.641 | 0.0 ns | 121 uA / 4.68 uA | 0.002 | 1 |
| dnlc_x4 | slow | 1.03 nA | VDDHoff/y0/in=0 (DC, VDDL) | 0.000 | - | - | - | 4.32 nA | 0.002 | 0.561 | 0.0 ns | 60.9 uA / 3.52 uA | 0.009 | 1 |
| dnlc_x4 | fast | 990 pA | VDDHoff/y0/in=0 (DC, VDDL) | 0.000 | - | - | - | 991 pA | 0.001 | 0.021 | 0.0 ns | 274 uA / 4.39 uA | 0.006 | 1 |

## kit references

| cell | corner | I half | where | Y rail | clamp | I(EN=1) | designed | static on | func | ramp glitch | t correct | peak VDDL / VDDH | half glitch | out-first state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_LevelUp | typ | 5.9 uA | VDDLoff/y1/in=float (DC, VDDH) | 0.003 | - | - | - | 159 pA | 0.003 | 0.006 | 0.0 ns | 4.48 uA / 320 uA | 0.003 | 0/1 |
| sg13g2_LevelUp | slow | 32.2 uA | VDDLoff/pwrup/in=0 (1 s, VDDH) | 0.031 | - | - | - | 1.8 nA | 0.005 | 0.008 | 0.0 ns | 3.54 uA / 145 uA | 0.020 | 0/1 |
| sg13g2_LevelUp | fast | 344 uA | VDDLoff/y1/in=0 (DC, VDDH) | 0.363 | - | - | - | 231 pA | 0.002 | 0.004 | 0.0 ns | 5.45 uA / 502 uA | 0.002 | 0/1 |
| sg13g2_LevelDown | typ | 256 pA | VDDHoff/pwrup/in=0 (1 s, VDDL) | 0.000 | - | - | - | 266 pA | 0.001 | 0.105 | 0.0 ns | 124 uA / 2.22 uA | 0.284 | 0/1 |
| sg13g2_LevelDown | slow | 1.8 nA | VDDHoff/y1/in=float (DC, VDDL) | 0.000 | - | - | - | 1.81 nA | 0.001 | 0.117 | 0.0 ns | 67.1 uA / 2.15 uA | 0.390 | 0/1 |
| sg13g2_LevelDown | fast | 503 pA | VDDHoff/pwrup/in=0 (1 s, VDDL) | 0.000 | - | - | - | 514 pA | 0.001 | 0.100 | 0.0 ns | 174 uA / 2.44 uA | 0.013 | 0/1 |

## Worst over corners

One row per cell: the worst corner of each figure (the figures of reports/targets.yaml). 'met' when every target of the cell holds (I half <= 1 nA, Y rail <= 0.10, func <= 0.10; iso: clamp <= 0.10, I(EN=1) <= 1 nA, ramp glitch <= 0.10, designed <= the plain cell's); the kit's cells are references, held to the same.

| cell | I half nA | Y rail | clamp | I(EN=1) nA | designed / plain | func | ramp glitch | verdict |
|---|---|---|---|---|---|---|---|---|
| cclc_iso_x1 | 1.335 | 0.001 | 0.322 | 1.254 | - | 0.010 | 0.047 | NOT met |
| cclc_iso_x2 | 1.335 | 0.001 | 0.439 | 1.291 | - | 0.011 | 0.018 | NOT met |
| cclc_iso_x4 | 1.335 | 0.001 | 1.000 | 1.336 | - | 0.008 | 0.017 | NOT met |
| cclc_lv_x1 | 0.4358 | 0.001 | - | - | - | 0.010 | 0.623 | met |
| cclc_x1 | 0.4358 | 0.001 | - | - | - | 0.010 | 0.018 | met |
| cclc_x2 | 0.4358 | 0.001 | - | - | - | 0.009 | 0.018 | met |
| cclc_x4 | 2.506e+05 | 0.055 | - | - | - | 0.009 | 0.017 | NOT met |
| cmlc_iso_x1 | 6.422e+04 | 0.021 | 1.000 | 1.463 | - | 0.009 | 0.034 | NOT met |
| cmlc_iso_x2 | 3.572e+04 | 0.000 | 1.002 | 1.619 | - | 0.005 | 0.013 | NOT met |
| cmlc_iso_x4 | 9.165e+04 | 0.001 | 1.003 | 1.594 | - | 0.009 | 0.032 | NOT met |
| cmlc_lv_x1 | 6.503e+04 | 0.022 | - | - | - | 0.009 | 0.017 | NOT met |
| cmlc_x1 | 6.503e+04 | 0.022 | - | - | - | 0.009 | 0.017 | NOT met |
| cmlc_x2 | 7.459e+04 | 0.001 | - | - | - | 0.009 | 0.016 | NOT met |
| cmlc_x4 | 9.171e+04 | 0.001 | - | - | - | 0.009 | 0.025 | NOT met |
| dnlc_x1 | 0.7359 | 0.000 | - | - | - | 0.002 | 0.606 | met |
| dnlc_x2 | 0.7913 | 0.000 | - | - | - | 0.002 | 0.512 | met |
| dnlc_x4 | 1.029 | 0.000 | - | - | - | 0.002 | 0.641 | NOT met |
| spblc_iso_x1 | 0.6507 | 0.001 | 0.621 | 0.6757 | 0.84 | 0.009 | 0.413 | NOT met |
| spblc_iso_x2 | 0.6507 | 0.001 | 0.623 | 0.6824 | 0.84 | 0.008 | 0.457 | NOT met |
| spblc_iso_x4 | 0.6507 | 0.001 | 0.717 | 0.7319 | 0.84 | 0.009 | 0.460 | NOT met |
| spblc_lv_x1 | 0.04086 | 0.001 | - | - | - | 0.009 | 0.043 | met |
| spblc_x1 | 0.03749 | 0.001 | - | - | - | 0.009 | 0.030 | met |
| spblc_x2 | 0.1052 | 0.001 | - | - | - | 0.008 | 0.080 | met |
| spblc_x4 | 0.1688 | 0.001 | - | - | - | 0.009 | 0.088 | met |
| tgblc_iso_x1 | 0.6507 | 0.001 | 0.684 | 0.6758 | 0.92 | 0.009 | 0.505 | NOT met |
| tgblc_iso_x2 | 0.6507 | 0.001 | 0.684 | 0.6825 | 0.92 | 0.008 | 0.500 | NOT met |
| tgblc_iso_x4 | 0.6507 | 0.001 | 0.770 | 0.732 | 0.92 | 0.009 | 0.642 | NOT met |
| tgblc_lv_x1 | 0.04097 | 0.001 | - | - | - | 0.008 | 0.084 | met |
| tgblc_x1 | 0.03759 | 0.001 | - | - | - | 0.009 | 0.080 | met |
| tgblc_x2 | 0.1053 | 0.001 | - | - | - | 0.008 | 0.603 | met |
| tgblc_x4 | 0.1689 | 0.001 | - | - | - | 0.009 | 0.481 | met |
| tgblcg_iso_x1 | 0.6507 | 0.001 | 0.769 | 0.6758 | 0.79 | 0.009 | 0.698 | NOT met |
| tgblcg_iso_x2 | 0.6507 | 0.001 | 0.666 | 0.6825 | 0.79 | 0.008 | 0.624 | NOT met |
| tgblcg_iso_x4 | 0.6507 | 0.001 | 0.852 | 0.7323 | 0.79 | 0.009 | 0.843 | NOT met |
| tgblcg_lv_x1 | 0.04097 | 0.001 | - | - | - | 0.009 | 0.291 | met |
| tgblcg_x1 | 0.03759 | 0.001 | - | - | - | 0.009 | 0.344 | met |
| tgblcg_x2 | 0.1053 | 0.001 | - | - | - | 0.009 | 0.747 | met |
| tgblcg_x4 | 0.1689 | 0.001 | - | - | - | 0.009 | 0.682 | met |
| sg13g2_LevelUp | 3.445e+05 | 0.363 | - | - | - | 0.005 | 0.008 | NOT met |
| sg13g2_LevelDown | 1.798 | 0.000 | - | - | - | 0.001 | 0.117 | NOT met |

## Before and after the power-safety circuits

Before: the cells of revision 13dc993, synthesised and extracted the same way, on the same benches (corners typ, slow, fast) (`python benches/sequencing_before.py 13dc993 --run DIR (DIR: python -m tide_step.studies.sequencing -j 2 --cells cclc_iso_x1,cclc_iso_x2,cclc_iso_x4,cclc_lv_x1,cclc_x1,cclc_x2,cclc_x4,dnlc_x1,dnlc_x2,dnlc_x4,spblc_iso_x1,spblc_iso_x2,spblc_iso_x4,tgblc_iso_x1,tgblc_iso_x2,tgblc_iso_x4,tgblcg_iso_x1,tgblcg_iso_x2,tgblcg_iso_x4 --build /work/runs/before/build --cells-dir /work/runs/before/cells --report /work/runs/before/rep/power_sequencing.md --no-plots --before none)`). After: this run, and the costs from this tree's reports/layout_quality.json, reports/mc_study.json and reports/down_shifters.json (typ, extracted; energy per A cycle from both supplies at the bench load). Figures: worst over the corners, as in the table above. Changes of more than 10 % in area or delay are marked and the family's reason follows its table.

### CCLC

| cell | I half nA | Y rail | clamp | I(EN=1) nA | ramp glitch | area um^2 | tPLH ps | tPHL ps | E fJ | lowest VDDL V |
|---|---|---|---|---|---|---|---|---|---|---|
| cclc_iso_x1 | 155128.450 -> 1.335 | 0.218 -> 0.001 | 1.000 -> 0.322 | 1.254 -> 1.254 | 0.148 -> 0.047 | 65.3 -> 81.6 **(+25 %)** | 501 -> 558 **(+12 %)** | 572 -> 606 | - | - |
| cclc_iso_x2 | 217076.120 -> 1.335 | 0.107 -> 0.001 | 1.000 -> 0.439 | 1.283 -> 1.291 | 0.018 -> 0.018 | 108.9 -> 136.1 **(+25 %)** | 497 -> 571 **(+15 %)** | 611 -> 804 **(+32 %)** | - | - |
| cclc_iso_x4 | 379817.870 -> 1.335 | 0.087 -> 0.001 | 1.001 -> 1.000 | 1.322 -> 1.336 | 0.633 -> 0.017 | 168.7 -> 190.5 **(+13 %)** | 601 -> 696 **(+16 %)** | 741 -> 993 **(+34 %)** | - | - |
| cclc_lv_x1 | 127295.810 -> 0.436 | 0.154 -> 0.001 | - | - | 0.019 -> 0.623 | - | - | - | - | - |
| cclc_x1 | 159044.200 -> 0.436 | 0.423 -> 0.001 | - | - | 0.019 -> 0.018 | 65.3 -> 76.2 **(+17 %)** | 395 -> 417 | 513 -> 500 | 545.2 -> 554.3 | 0.94 -> 0.947 |
| cclc_x2 | 216980.660 -> 0.436 | 0.107 -> 0.001 | - | - | 0.018 -> 0.018 | 108.9 -> 125.2 **(+15 %)** | 329 -> 356 | 577 -> 603 | 1011.6 -> 1021.3 | 0.947 -> 0.919 |
| cclc_x4 | 379640.050 -> 250584.380 | 0.087 -> 0.055 | - | - | 0.025 -> 0.017 | 168.7 -> 190.5 **(+13 %)** | 377 -> 394 | 717 -> 768 | 1985.4 -> 1966.1 | 0.947 -> 0.919 |
| sg13g2_LevelUp (kit) | 344450.890 | 0.363 | - | - | - | - | 559 | 646 | 855.2 | 0.982 |

Why: the keeper MKB of the latch node B (0.30 / 0.45 um hv NMOS, gate C): its source on the complementary input puts one more diffusion net in the hv row (two sites); the iso cells also carry MPD, a gate-only PMOS whose gate area is the capacitance that brings the latch up clamped (1.0 / 3.0 / 6.0 um at X1 / X2 / X4), and its load on C slows the latch.

### TGBLC

| cell | I half nA | Y rail | clamp | I(EN=1) nA | ramp glitch | area um^2 | tPLH ps | tPHL ps | E fJ | lowest VDDL V |
|---|---|---|---|---|---|---|---|---|---|---|
| tgblc_iso_x1 | 0.031 -> 0.651 | 0.001 -> 0.001 | 0.182 -> 0.684 | 6430.896 -> 0.676 | 0.605 -> 0.505 | 136.1 -> 92.5 **(-32 %)** | 695 -> 891 **(+28 %)** | 1196 -> 728 **(-39 %)** | - | - |
| tgblc_iso_x2 | 0.037 -> 0.651 | 0.001 -> 0.001 | 0.455 -> 0.684 | 6430.897 -> 0.683 | 0.440 -> 0.500 | 141.5 -> 103.4 **(-27 %)** | 797 -> 977 **(+23 %)** | 1397 -> 825 **(-41 %)** | - | - |
| tgblc_iso_x4 | 0.087 -> 0.651 | 0.001 -> 0.001 | 0.351 -> 0.770 | 6430.899 -> 0.732 | 0.643 -> 0.642 | 190.5 -> 147.0 **(-23 %)** | 897 -> 1080 **(+20 %)** | 1326 -> 867 **(-35 %)** | - | - |
| sg13g2_LevelUp (kit) | 344450.890 | 0.363 | - | - | - | - | 559 | 646 | 855.2 | 0.982 |

Why: the clamp moved from an hv NAND2 with the 2.8 um pull-up MPK to lv logic in front of the TG front (DN = !A & EN): smaller; the front now sees DN one lv NOR2 later than A, so A's rising edge (Y rising) is one lv gate slower.

### TGBLC-G

| cell | I half nA | Y rail | clamp | I(EN=1) nA | ramp glitch | area um^2 | tPLH ps | tPHL ps | E fJ | lowest VDDL V |
|---|---|---|---|---|---|---|---|---|---|---|
| tgblcg_iso_x1 | 0.031 -> 0.651 | 0.001 -> 0.001 | 1.000 -> 0.769 | 6430.896 -> 0.676 | 0.788 -> 0.698 | 168.7 -> 119.8 **(-29 %)** | 681 -> 1043 **(+53 %)** | 1244 -> 704 **(-43 %)** | - | - |
| tgblcg_iso_x2 | 0.037 -> 0.651 | 0.001 -> 0.001 | 1.000 -> 0.666 | 6430.897 -> 0.683 | 0.803 -> 0.624 | 168.7 -> 130.6 **(-23 %)** | 740 -> 1208 **(+63 %)** | 1361 -> 835 **(-39 %)** | - | - |
| tgblcg_iso_x4 | 0.087 -> 0.651 | 0.001 -> 0.001 | 1.000 -> 0.852 | 6430.899 -> 0.732 | 0.807 -> 0.843 | 217.7 -> 174.2 **(-20 %)** | 883 -> 1377 **(+56 %)** | 1372 -> 951 **(-31 %)** | - | - |
| sg13g2_LevelUp (kit) | 344450.890 | 0.363 | - | - | - | - | 559 | 646 | 855.2 | 0.982 |

Why: the clamp moved from an hv NAND2 with the 2.8 um pull-up MPK to lv logic in front of the TG front (DN = !A & EN): smaller; the front now sees DN one lv NOR2 later than A, so A's rising edge (Y rising) is one lv gate slower.

### SPBLC

| cell | I half nA | Y rail | clamp | I(EN=1) nA | ramp glitch | area um^2 | tPLH ps | tPHL ps | E fJ | lowest VDDL V |
|---|---|---|---|---|---|---|---|---|---|---|
| spblc_iso_x1 | 0.031 -> 0.651 | 0.001 -> 0.001 | 0.364 -> 0.621 | 6430.896 -> 0.676 | 0.344 -> 0.413 | 130.6 -> 81.6 **(-38 %)** | 651 -> 831 **(+28 %)** | 1152 -> 670 **(-42 %)** | - | - |
| spblc_iso_x2 | 0.037 -> 0.651 | 0.001 -> 0.001 | 0.402 -> 0.623 | 6430.897 -> 0.682 | 0.418 -> 0.457 | 130.6 -> 92.5 **(-29 %)** | 716 -> 912 **(+27 %)** | 1280 -> 767 **(-40 %)** | - | - |
| spblc_iso_x4 | 0.087 -> 0.651 | 0.001 -> 0.001 | 0.348 -> 0.717 | 6430.899 -> 0.732 | 0.639 -> 0.460 | 179.6 -> 136.1 **(-24 %)** | 860 -> 1022 **(+19 %)** | 1288 -> 810 **(-37 %)** | - | - |
| sg13g2_LevelUp (kit) | 344450.890 | 0.363 | - | - | - | - | 559 | 646 | 855.2 | 0.982 |

Why: the clamp moved from an hv NAND2 with the 2.8 um pull-up MPK to lv logic in front of the TG front (DN = !A & EN): smaller; the front now sees DN one lv NOR2 later than A, so A's rising edge (Y rising) is one lv gate slower.

### DNLC

| cell | I half nA | Y rail | clamp | I(EN=1) nA | ramp glitch | area um^2 | tPLH ps | tPHL ps | E fJ | lowest VDDL V |
|---|---|---|---|---|---|---|---|---|---|---|
| dnlc_x1 | 56658.558 -> 0.736 | 0.065 -> 0.000 | - | - | 0.114 -> 0.606 | 65.3 -> 76.2 **(+17 %)** | 51 -> 60 **(+18 %)** | 136 -> 168 **(+24 %)** | 94.5 -> 132.6 | 0.497 -> 0.56 |
| dnlc_x2 | 113031.980 -> 0.791 | 0.094 -> 0.000 | - | - | 0.078 -> 0.512 | 65.3 -> 76.2 **(+17 %)** | 62 -> 68 | 151 -> 168 **(+11 %)** | 126.1 -> 157.4 | 0.497 -> 0.546 |
| dnlc_x4 | 226050.550 -> 1.029 | 0.094 -> 0.000 | - | - | 0.083 -> 0.641 | 92.5 -> 114.3 **(+24 %)** | 75 -> 81 | 213 -> 232 | 202.9 -> 243.4 | 0.511 -> 0.56 |
| sg13g2_LevelDown (kit) | 1.798 | 0.000 | - | - | - | 221.4 | - | - | - | 0.715 |

Why: the half latch MNK (0.30 / 0.80 lv NMOS, B to VSS gated by Y) that holds node B with VDDH off, and the input pull-up MNU widened 0.9 -> 1.5 um so that it still overrides MNK on A's rising edge: one more device column, and a little more load on B.

## Waveforms of the worst case of each family

![power_sequencing_cclc.png](power_sequencing_cclc.png)
![power_sequencing_cmlc.png](power_sequencing_cmlc.png)
![power_sequencing_dnlc.png](power_sequencing_dnlc.png)
![power_sequencing_spblc.png](power_sequencing_spblc.png)
![power_sequencing_tgblc.png](power_sequencing_tgblc.png)
![power_sequencing_tgblcg.png](power_sequencing_tgblcg.png)
![power_sequencing_kit.png](power_sequencing_kit.png)
