.subckt x A Y VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 VSS Y 0.2f
C1 Y A 0.1f
.ends
