* tide-step: cross-coupled level converter (CCLC): lv input inverter on VDDL, hv latch, hv output inverter; B keeper MKB (gate C, source on the complementary input: VDDL off, static); power-up capacitor MPD on C (VDDH up with VDDL off: Y = 1, the clamp); EN=0 clamps Y=1 (lv ENB = !EN, lv NOR2 DN = !(A|ENB) and inverter D = !DN in front of the latch); drive 4
.SUBCKT cclc_iso_x4 A EN Y VDDL VDDH VSS
*.PININFO A:I EN:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A|!EN enable=EN clamp=1 clamp_hold=latched supply_A=VDDL supply_EN=VDDL
MNEB ENB EN VSS VSS sg13_lv_nmos W=0.420u L=0.130u m=1
MPEB ENB EN VDDL VDDL sg13_lv_pmos W=0.550u L=0.130u m=1
MNI DN A VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MNJ DN ENB VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MPJ1 NP1 ENB VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MPI1 DN A NP1 VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MPJ2 NP2 ENB VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MPI2 DN A NP2 VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MNA D DN VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MPA D DN VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MN1 B D VSS VSS sg13_hv_nmos W=7.200u L=0.450u m=1
MN2 C DN VSS VSS sg13_hv_nmos W=7.200u L=0.450u m=1
MP1 B C VDDH VDDH sg13_hv_pmos W=0.900u L=0.400u m=1
MP2 C B VDDH VDDH sg13_hv_pmos W=0.900u L=0.400u m=1
MPO Y B VDDH VDDH sg13_hv_pmos W=6.000u L=0.400u m=1
MNO Y B VSS VSS sg13_hv_nmos W=2.960u L=0.450u m=1
MKB B C DN VSS sg13_hv_nmos W=0.300u L=0.450u m=1
MPD VDDH C VDDH VDDH sg13_hv_pmos W=6.000u L=0.400u m=1
.ENDS
