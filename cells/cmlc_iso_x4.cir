* tide-step: current-mirror level converter (CMLC): lv input inverter on VDDL, hv mirror pull-up of Q gated by QC, transition-only auxiliary mirror pulling QC up, hv output inverter; EN=0 clamps Y=1 (lv ENB = !EN, lv NOR2 DN = !(A|ENB) and inverter D = !DN in front of the core); drive 4
.SUBCKT cmlc_iso_x4 A EN Y VDDL VDDH VSS
*.PININFO A:I EN:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A|!EN enable=EN clamp=1 clamp_hold=none supply_A=VDDL supply_EN=VDDL
MNEB ENB EN VSS VSS sg13_lv_nmos W=0.420u L=0.130u m=1
MPEB ENB EN VDDL VDDL sg13_lv_pmos W=0.550u L=0.130u m=1
MNI DN A VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MNJ DN ENB VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MPJ1 NP1 ENB VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MPI1 DN A NP1 VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MPJ2 NP2 ENB VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MPI2 DN A NP2 VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MNA D DN VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MPA D DN VDDL VDDL sg13_lv_pmos W=2.240u L=0.130u m=1
MP1 M M VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN1 M DN X VSS sg13_hv_nmos W=1.200u L=0.450u m=1
MN4 X QC VSS VSS sg13_hv_nmos W=1.200u L=0.450u m=1
MP2 Q M VDDH VDDH sg13_hv_pmos W=1.200u L=0.400u m=1
MN2 Q D VSS VSS sg13_hv_nmos W=2.400u L=0.450u m=1
MP4 Q QC VDDH VDDH sg13_hv_pmos W=0.300u L=0.800u m=1
MP5 QC Q VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN5 QC DN VSS VSS sg13_hv_nmos W=0.500u L=0.450u m=1
MPR1 M QC VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MP6 M2 M2 VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN7 M2 D X2 VSS sg13_hv_nmos W=1.000u L=0.450u m=1
MN6 X2 Q VSS VSS sg13_hv_nmos W=1.000u L=0.450u m=1
MP7 QC M2 VDDH VDDH sg13_hv_pmos W=1.200u L=0.400u m=1
MPR2 M2 Q VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MPB1 Z1 Q VDDH VDDH sg13_hv_pmos W=1.500u L=0.400u m=1
MNB1 Z1 Q VSS VSS sg13_hv_nmos W=1.200u L=0.450u m=1
MPB2 Z2 Z1 VDDH VDDH sg13_hv_pmos W=3.000u L=0.400u m=1
MNB2 Z2 Z1 VSS VSS sg13_hv_nmos W=1.480u L=0.450u m=1
MPO Y Z2 VDDH VDDH sg13_hv_pmos W=6.000u L=0.400u m=1
MNO Y Z2 VSS VSS sg13_hv_nmos W=2.960u L=0.450u m=1
.ENDS
