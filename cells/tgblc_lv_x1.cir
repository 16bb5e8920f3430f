* tide-step: TGBLC sized for low VDDL by tide_step.studies.size (mismatch-aware, >= 99% of 200 extracted samples convert at typ 0.85 V, slow 0.90 V, seed 1); from tgblc_x1
.SUBCKT tgblc_lv_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A supply_A=VDDL probe=VX vddl_min=0.85 vddl_min_slow=0.90
MPT VX A VDDH VDDH sg13_hv_pmos W=0.300u L=2.000u m=1
MNT VDDH AN VX VSS sg13_hv_nmos W=0.300u L=0.450u m=1
MP1 AN A VX VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN1 AN A VSS VSS sg13_hv_nmos W=1.185u L=0.450u m=1
MP2 Y AN VDDH VDDH sg13_hv_pmos W=1.500u L=0.400u m=1
MN2 Y AN VSS VSS sg13_hv_nmos W=0.370u L=0.450u m=1
*.SIZED devices=30821e0082966a55 from=tgblc_x1:c65d9777f97649f0
.ENDS
