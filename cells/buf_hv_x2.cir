* tide-step: buffer (two inverters) on VDDH
.SUBCKT buf_hv_x2 A X VDDL VDDH VSS
*.PININFO A:I X:O VDDL:P VDDH:P VSS:G
*.TIDE function=X=A
MN0 AN A VSS VSS sg13_hv_nmos W=0.74u L=0.45u m=1
MP0 AN A VDDH VDDH sg13_hv_pmos W=1.50u L=0.40u m=1
MN1 X AN VSS VSS sg13_hv_nmos W=1.48u L=0.45u m=1
MP1 X AN VDDH VDDH sg13_hv_pmos W=3.00u L=0.40u m=1
.ENDS
