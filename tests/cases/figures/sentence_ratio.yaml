# A figure read from a sentence: synth wall time against the kit DRC run time under the sign-off table, and
# the sign-off report text it is read from (met: 22.3 / 58.5; unmet: 70 / 58.5; absent: no such sentence).
entry:
  issue: 11
  what: synth below DRC
  target: "<"
  limit: {op: "<", value: 1.0}
  measure:
    file: reports/signoff.md
    pattern: 'Synth of all \d+ cells: ([0-9.]+) s wall time.*? against ([0-9.]+) s for one kit DRC run'
met: "Synth of all 59 cells: 22.3 s wall time in 8 processes (140.8 s summed) against 58.5 s for one kit DRC run over them.\n"
unmet: "Synth of all 59 cells: 70 s wall time against 58.5 s for one kit DRC run"
absent: "no such sentence"
