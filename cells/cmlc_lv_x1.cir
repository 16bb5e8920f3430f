* tide-step: CMLC sized for low VDDL by tide_step.studies.size (mismatch-aware, >= 99% of 200 extracted samples convert at typ 0.85 V, slow 0.90 V, seed 1); from cmlc_x1
.SUBCKT cmlc_lv_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A supply_A=VDDL vddl_min=0.85 vddl_min_slow=0.90
MNI AN A VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MPI AN A VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MP1 M M VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN1 M AN X VSS sg13_hv_nmos W=1.200u L=0.450u m=1
MN4 X QC VSS VSS sg13_hv_nmos W=1.200u L=0.450u m=1
MP2 Q M VDDH VDDH sg13_hv_pmos W=1.800u L=0.400u m=1
MN2 Q A VSS VSS sg13_hv_nmos W=2.400u L=0.450u m=1
MP4 Q QC VDDH VDDH sg13_hv_pmos W=0.300u L=0.800u m=1
MP5 QC Q VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN5 QC AN VSS VSS sg13_hv_nmos W=0.500u L=0.450u m=1
MPR1 M QC VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MP6 M2 M2 VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN7 M2 A X2 VSS sg13_hv_nmos W=1.000u L=0.450u m=1
MN6 X2 Q VSS VSS sg13_hv_nmos W=1.000u L=0.450u m=1
MP7 QC M2 VDDH VDDH sg13_hv_pmos W=1.200u L=0.400u m=1
MPR2 M2 Q VDDH VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MPO Y Q VDDH VDDH sg13_hv_pmos W=1.500u L=0.400u m=1
MNO Y Q VSS VSS sg13_hv_nmos W=1.200u L=0.450u m=1
*.SIZED devices=1f4759d0dbfda09d from=cmlc_x1:1f4759d0dbfda09d
.ENDS
