* lsup_x1 of level_shifters.cir with hv devices only, its input declared on VDDL (schematic only, no layout)
.SUBCKT lsup_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A supply_A=VDDL
MN0 AN A VSS VSS sg13_hv_nmos W=0.74u L=0.45u m=1
MP0 AN A VDDL VDDL sg13_hv_pmos W=1.50u L=0.40u m=1
MN1 OB A VSS VSS sg13_hv_nmos W=2.00u L=0.45u m=1
MN2 O AN VSS VSS sg13_hv_nmos W=2.00u L=0.45u m=1
MP1 OB O VDDH VDDH sg13_hv_pmos W=0.30u L=0.40u m=1
MP2 O OB VDDH VDDH sg13_hv_pmos W=0.30u L=0.40u m=1
MN3 Y OB VSS VSS sg13_hv_nmos W=0.74u L=0.45u m=1
MP3 Y OB VDDH VDDH sg13_hv_pmos W=1.50u L=0.40u m=1
.ENDS
