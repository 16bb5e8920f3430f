what: the logs of a clean run_drc.py --mp run, the extra-rules deck's log without its completion line (the deck died)
log: _sg13g2_maximal.log        # the log of that deck ends so
edits:
  - {drop_lines: "completed in"}
