.subckt c A Y
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y A q r rppd w=1u
C0 A Y 1f
.ends
