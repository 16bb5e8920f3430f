# Planted power-sequencing figures of an isolation TG cell (reports/power_sequencing.json "worst"): every one just
# inside its target (good) and just past it (bad); the test puts one bad value at a time among the good ones.
good: {i_half_na: 0.99, rail: 0.099, func: 0.099, clamp: 0.099, en_current_na: 0.99, glitch_on: 0.099,
       designed_ratio: 0.99}
bad: {i_half_na: 1.01, rail: 0.101, func: 0.101, clamp: 0.101, en_current_na: 1.01, glitch_on: 0.101,
      designed_ratio: 1.01}
