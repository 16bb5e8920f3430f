* test
.SUBCKT c1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos W=1u L=0.45u
MP0 Y A VDDH VDDL sg13_hv_pmos W=1u L=0.4u
.ENDS
