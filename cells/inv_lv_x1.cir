* tide-step: inverter on VDDL (lv devices), drive 1
.SUBCKT inv_lv_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=!A
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP0 Y A VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
.ENDS
