* tide-step: inverter on VDDH (hv thick-oxide devices), drive 1
.SUBCKT inv_hv_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=!A
MN0 Y A VSS VSS sg13_hv_nmos W=0.74u L=0.45u m=1
MP0 Y A VDDH VDDH sg13_hv_pmos W=1.50u L=0.40u m=1
.ENDS
