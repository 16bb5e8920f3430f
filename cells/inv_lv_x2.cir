* tide-step: inverter on VDDL (lv devices), drive 2
.SUBCKT inv_lv_x2 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=!A
MN0 Y A VSS VSS sg13_lv_nmos W=1.48u L=0.13u m=1
MP0 Y A VDDL VDDL sg13_lv_pmos W=2.24u L=0.13u m=1
.ENDS
