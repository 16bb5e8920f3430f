what: >-
  cmlc_x1 with its auxiliary pull-down stack MN7 (gate A) - X2 - MN6 (gate Q) cut open: the diffusion of MN6 on
  one side of its gate (either side opens the stack) removed with its contacts
cell: cmlc_x1
layout:                 # the test adds height_um: MN6's W, read from the schematic
  - edit: cut_one_gate_diffusion
    # MN6 is the only hv NMOS Activ piece as high as its W that one gate crosses: MN2 is 2 x 1.2 um, MN7 on A is
    # folded into 2 x 0.5 um fingers on their own diffusions
    device: MN6
    below_um: 6.62      # the hv NMOS band lies below the VSS rail
    layers: [Activ, Cont]
    margin_nm: 50       # the cut reaches this far past the piece
    gate_gap_nm: 20     # and stops this short of the gate
    cuts: 1
