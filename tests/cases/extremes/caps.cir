* C cards of an extracted cell, the same cards in two orders (tide_step.studies.quality.caps: largest first)
.subckt fwd A Y VDDH VSS
C0 A Y 0.2f
C1 n1 Y 0.7f
C2 Y VDDH 5f
C3 A n1 0.1f
C4 Y A 0.15f
.ends
.subckt rev A Y VDDH VSS
C4 Y A 0.15f
C3 A n1 0.1f
C2 Y VDDH 5f
C1 n1 Y 0.7f
C0 A Y 0.2f
.ends
