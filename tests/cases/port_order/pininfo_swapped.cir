* planted: inv_lv_x1 with A and Y exchanged in the .SUBCKT line and in the *.PININFO line with the directions
* kept in place (Y:I A:O): order and PININFO agree, but the function says Y is the output
.SUBCKT inv_lv_x1 Y A VDDL VDDH VSS
*.PININFO Y:I A:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=!A
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP0 Y A VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
.ENDS
