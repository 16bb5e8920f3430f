# One figure of a targets list (format: tide_step/figures.py): lowest VDDL at typ of each cell, read from
# tests/cases/figures/study.md (written to reports/study.md of a scratch root); the tests override single keys.
issue: 1
what: "{cell} lowest VDDL typ"
target: "<= 0.80 V"
measure:
  file: reports/study.md
  section: "## typ"
  row: {cell: "{cell}", netlist: extracted}
  column: lowest VDDL
limit: {op: "<=", value: 0.80}
command: make study
