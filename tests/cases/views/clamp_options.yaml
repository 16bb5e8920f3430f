# *.TIDE options added to lsupiso_x1's enable line (tests/cases/views/level_shifters.cir), each an edit of it.
refused:     # a value the views do not know, or a power-up promise on a forced clamp: the error names it
  - {replace: "clamp=0", with: "clamp=0 clamp_hold=sometimes", error: "clamp_hold=sometimes (want forced, latched or none)"}
  - {replace: "clamp=0", with: "clamp=0 clamp_powerup=2", error: "clamp_powerup=2 (want 0 or 1)"}
  - {replace: "clamp=0", with: "clamp=0 clamp_hold=forced clamp_powerup=1", error: "clamp_powerup=1 is for a latched clamp"}
accepted:    # each declared hold, read back as declared
  - {replace: "clamp=0", with: "clamp=0 clamp_hold=latched", hold: latched}
  - {replace: "clamp=0", with: "clamp=0 clamp_hold=none", hold: none}
  - {replace: "clamp=0", with: "clamp=0 clamp_hold=forced", hold: forced}
