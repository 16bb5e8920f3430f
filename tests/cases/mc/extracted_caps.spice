.subckt c A Y VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 A Y 0.84612f
C1 Y VSS 0.19123f
C2 A VSS 1.07395f
C3 VSS A 0.5f
.ends
