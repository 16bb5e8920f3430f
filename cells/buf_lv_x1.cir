* tide-step: buffer (two inverters) on VDDL
.SUBCKT buf_lv_x1 A X VDDL VDDH VSS
*.PININFO A:I X:O VDDL:P VDDH:P VSS:G
*.TIDE function=X=A
MN0 AN A VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP0 AN A VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
MN1 X AN VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP1 X AN VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
.ENDS
