* planted: inv_lv_x1 with VDDL and VDDH exchanged in the .SUBCKT line and in the *.PININFO line (both P):
* order and directions agree, but the supplies are not in the library's order VDDL VDDH VSS
.SUBCKT inv_lv_x1 A Y VDDH VDDL VSS
*.PININFO A:I Y:O VDDH:P VDDL:P VSS:G
*.TIDE function=Y=!A
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP0 Y A VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
.ENDS
