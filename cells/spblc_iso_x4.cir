* tide-step: stacked-PMOS buffer level converter (SPBLC): MPS2 VDDH->S (gate A), MPS1 S->VX (gate A); EN=0 clamps Y=1 from the VDDL side: lv ENB = !EN and lv NOR2 DN = !(A|ENB) feed the front in place of A (F = A|!EN), then an even inverter chain; no hv device sees EN; drive 4
.SUBCKT spblc_iso_x4 A EN Y VDDL VDDH VSS
*.PININFO A:I EN:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A|!EN enable=EN clamp=1 clamp_hold=forced supply_A=VDDL supply_EN=VDDL probe=VX
MNEB ENB EN VSS VSS sg13_lv_nmos W=0.420u L=0.130u m=1
MPEB ENB EN VDDL VDDL sg13_lv_pmos W=0.550u L=0.130u m=1
MNI DN A VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MNJ DN ENB VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MPJ NP ENB VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MPI DN A NP VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MPS2 S1 DN VDDH VDDH sg13_hv_pmos W=0.300u L=1.200u m=1
MPS1 VX DN S1 VDDH sg13_hv_pmos W=0.300u L=1.200u m=1
MP1 F DN VX VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN1 F DN VSS VSS sg13_hv_nmos W=0.740u L=0.450u m=1
MPB1 Z1 F VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MNB1 Z1 F VSS VSS sg13_hv_nmos W=0.300u L=0.450u m=1
MPB2 Z2 Z1 VDDH VDDH sg13_hv_pmos W=0.600u L=0.400u m=1
MNB2 Z2 Z1 VSS VSS sg13_hv_nmos W=0.500u L=0.450u m=1
MPB3 Z3 Z2 VDDH VDDH sg13_hv_pmos W=1.500u L=0.400u m=1
MNB3 Z3 Z2 VSS VSS sg13_hv_nmos W=0.740u L=0.450u m=1
MP2 Y Z3 VDDH VDDH sg13_hv_pmos W=6.000u L=0.400u m=1
MN2 Y Z3 VSS VSS sg13_hv_nmos W=2.960u L=0.450u m=1
.ENDS
