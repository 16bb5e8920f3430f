what: cells BAD and GOOD, two Metal1 bars 0.5 x 2 um each, spaced 0.10 um (below M1.b 0.18) and 1.0 um
dbu: 0.001
cells:
  BAD:
    layer: Metal1
    boxes: [[0, 0, 0.5, 2], [0.6, 0, 1.1, 2]]
  GOOD:
    layer: Metal1
    boxes: [[0, 0, 0.5, 2], [1.5, 0, 2.0, 2]]
