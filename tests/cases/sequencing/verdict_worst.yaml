# A study result of an isolation cell whose worst figures all meet the targets (good), and each figure just past
# its target (bad, one at a time): the verdict needs every figure.
good:
  iso: true
  worst: {i_half: 0.5e-9, rail: 0.05, func: 0.05, clamp: 0.05, en_current: 0.5e-9, glitch_on: 0.05,
          designed_ratio: 0.9}
bad: {i_half: 1.01e-9, rail: 0.101, func: 0.101, clamp: 0.101, en_current: 1.01e-9, glitch_on: 0.101,
      designed_ratio: 1.01}
