# A leak from VDDH to a node the input side holds (A: driven to 0 V, or floating with its domain off), planted
# inside tgblc_x1 (which alone leaks fA): 3.3 V / 3.0 GOhm = 1.1 nA must fail the 1 nA target, 3.6 GOhm (0.92 nA)
# must pass.
card: "RLEAK VDDH A @ohm@"
cases:
  - {ohm: 3.0e+9, fails: true}
  - {ohm: 3.6e+9, fails: false}
