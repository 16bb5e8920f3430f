* test
.SUBCKT c1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos W=1000u L=0.13u
MP0 Y A VDDL VDDL sg13_lv_pmos W=1u L=0.13u
.ENDS
