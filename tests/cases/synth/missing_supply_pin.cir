* t
.SUBCKT c1 A Y VDDL VSS
*.PININFO A:I Y:O VDDL:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos W=1u L=0.13u
.ENDS
