* tide-step: SPBLC sized for low VDDL by tide_step.studies.size (mismatch-aware, >= 99% of 200 extracted samples convert at typ 0.85 V, slow 0.90 V, seed 1); from spblc_x1
.SUBCKT spblc_lv_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A supply_A=VDDL probe=VX vddl_min=0.85 vddl_min_slow=0.90
MPS2 S1 A VDDH VDDH sg13_hv_pmos W=0.300u L=1.000u m=1
MPS1 VX A S1 VDDH sg13_hv_pmos W=0.300u L=1.000u m=1
MP1 AN A VX VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN1 AN A VSS VSS sg13_hv_nmos W=1.185u L=0.450u m=1
MP2 Y AN VDDH VDDH sg13_hv_pmos W=1.500u L=0.400u m=1
MN2 Y AN VSS VSS sg13_hv_nmos W=0.370u L=0.450u m=1
*.SIZED devices=56c20917099c8f4a from=spblc_x1:cda521f5a09064fe
.ENDS
