* tide-step: transmission-gate buffer level converter (TGBLC): TG MPT(gate A)/MNT(gate AN) VDDH->VX; EN=0 clamps Y=0 (front NAND2: MNE in series, MPE VX->AN); drive 1
.SUBCKT tgblc_iso_x1 A EN Y VDDL VDDH VSS
*.PININFO A:I EN:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A&EN enable=EN clamp=0 supply_A=VDDL supply_EN=VDDL probe=VX
MPT VX A VDDH VDDH sg13_hv_pmos W=0.300u L=1.800u m=1
MNT VDDH AN VX VSS sg13_hv_nmos W=0.300u L=0.450u m=1
MP1 AN A VX VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MPE AN EN VX VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN1 AN A NE VSS sg13_hv_nmos W=0.740u L=0.450u m=2
MNE NE EN VSS VSS sg13_hv_nmos W=0.740u L=0.450u m=2
MP2 Y AN VDDH VDDH sg13_hv_pmos W=1.500u L=0.400u m=1
MN2 Y AN VSS VSS sg13_hv_nmos W=0.740u L=0.450u m=1
.ENDS
