* planted: inv_lv_x1 with A and Y exchanged in the .SUBCKT line and in the *.PININFO line, directions right
* (Y:O A:I): the output comes before the input, against the library's order (inputs, outputs, supplies)
.SUBCKT inv_lv_x1 Y A VDDL VDDH VSS
*.PININFO Y:O A:I VDDL:P VDDH:P VSS:G
*.TIDE function=Y=!A
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP0 Y A VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
.ENDS
