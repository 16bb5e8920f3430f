# The before/after section's inputs: an earlier report (power_sequencing_before.json) where cclc_x1 drew 20 uA
# half-powered, the figures of now (cclc_x1 and the kit's LevelUp alike) and cclc_x1's cost now; the test scales
# the cost's tPLH by a growth just past / just inside 10 %.
before:
  about: x
  command: y
  cells:
    cclc_x1:
      worst: {i_half_na: 20000.0, rail: 0.01, func: 0.0, i_half: 0.5e-9}
      cost: {area: 100.0, tplh: 4.0e-10, tphl: 5.0e-10}
worst_now: {i_half_na: 0.5, rail: 0.01, func: 0.0, i_half: 0.5e-9}
cost_now: {area: 100.0, tplh: 4.0e-10, tphl: 5.0e-10}
