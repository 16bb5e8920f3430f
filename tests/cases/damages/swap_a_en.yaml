# Two inputs of an asymmetric cell swapped: the A and EN pin labels (Metal1/Metal2 pin text) of an isolation
# cell (Y = A | !EN) exchanged. The kit's LVS pairs pins by name; the truth table on the extracted layout fails.
cell: [spblc_iso_x1, cclc_iso_x1, tgblc_iso_x1]
layout:
  - {edit: swap_labels, names: [A, EN]}
expect: {lvs: mismatch}
