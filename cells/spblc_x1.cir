* tide-step: stacked-PMOS buffer level converter (SPBLC): MPS2 VDDH->S (gate A), MPS1 S->VX (gate A); drive 1
.SUBCKT spblc_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A supply_A=VDDL probe=VX
MPS2 S1 A VDDH VDDH sg13_hv_pmos W=0.300u L=1.000u m=1
MPS1 VX A S1 VDDH sg13_hv_pmos W=0.300u L=1.000u m=1
MP1 AN A VX VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN1 AN A VSS VSS sg13_hv_nmos W=0.740u L=0.450u m=1
MP2 Y AN VDDH VDDH sg13_hv_pmos W=1.500u L=0.400u m=1
MN2 Y AN VSS VSS sg13_hv_nmos W=0.740u L=0.450u m=1
.ENDS
