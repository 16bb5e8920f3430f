* x
.SUBCKT c a b VDD VSS
MN0 a b VSS VSS sg13_lv_nmos W=1u L=1u
