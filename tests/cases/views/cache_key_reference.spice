.subckt x A Y VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 A Y 0.1f
C1 Y VSS 0.2f
.ends
