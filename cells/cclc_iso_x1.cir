* tide-step: cross-coupled level converter (CCLC): lv input inverter on VDDL, hv latch, hv output inverter; EN=0 clamps Y=0 (lv NAND2 + inverter in front of the latch); drive 1
.SUBCKT cclc_iso_x1 A EN Y VDDL VDDH VSS
*.PININFO A:I EN:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A&EN enable=EN clamp=0 supply_A=VDDL supply_EN=VDDL
MNI NI A VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MNJ AN EN NI VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MPI AN A VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MPJ AN EN VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MNA AE AN VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MPA AE AN VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MN1 B AE VSS VSS sg13_hv_nmos W=1.900u L=0.450u m=1
MN2 C AN VSS VSS sg13_hv_nmos W=1.900u L=0.450u m=1
MP1 B C VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MP2 C B VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MPO Y B VDDH VDDH sg13_hv_pmos W=1.500u L=0.400u m=1
MNO Y B VSS VSS sg13_hv_nmos W=0.740u L=0.450u m=1
.ENDS
