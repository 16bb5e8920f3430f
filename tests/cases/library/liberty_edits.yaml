# Edits of a copy of views/tide_step_typ.lib after the characterisation wrote it; each must be caught in that
# cell alone by its content fingerprint.
- {cell: spblc_x1, related: A, table: cell_rise, factor: 0.5}                   # a delay table halved
- {cell: inv_lv_x1, related: A, table: cell_fall, factor: 1.01, entries: first}  # one number 1 % off
