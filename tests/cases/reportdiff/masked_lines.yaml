# Report lines for reportdiff.masked: `a` and `b` differ in run times only, `c` also in a figure (tPLH).
a: "DRC run (24.1 s), synth 3.2 s, 23 min; tPLH 491 ps"
b: "DRC run (51.0 s), synth 9.9 s, 40 min; tPLH 491 ps"
c: "DRC run (51.0 s), synth 9.9 s, 40 min; tPLH 492 ps"
