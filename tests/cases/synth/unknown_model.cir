* test
.SUBCKT c1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
MN0 Y A VSS VSS nfet_03v3 W=1u L=0.13u
.ENDS
