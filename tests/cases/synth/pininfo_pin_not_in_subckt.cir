* t
.SUBCKT c1 A VDDL VDDH VSS
*.PININFO A:I Q:O VDDL:P VDDH:P VSS:G
MN0 A A VSS VSS sg13_lv_nmos W=1u L=0.13u
.ENDS
