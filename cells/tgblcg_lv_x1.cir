* tide-step: TGBLC-G sized for low VDDL by tide_step.studies.size (mismatch-aware, >= 99% of 200 extracted samples convert at typ 0.85 V, slow 0.90 V, seed 1); from tgblcg_x1. Kept at the sizes of tgblcg_x1: MPD
.SUBCKT tgblcg_lv_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A supply_A=VDDL probe=VX vddl_min=0.85 vddl_min_slow=0.90
MPD NB NB VDDH VDDH sg13_hv_pmos W=0.500u L=0.400u m=1
MNL TL NB VSS VSS sg13_hv_nmos W=0.500u L=0.450u m=1
MPT VX TL VDDH VDDH sg13_hv_pmos W=0.300u L=2.500u m=1
MNT VDDH AN VX VSS sg13_hv_nmos W=0.300u L=0.450u m=1
MP1 AN A VX VDDH sg13_hv_pmos W=0.300u L=0.400u m=1
MN1 AN A VSS VSS sg13_hv_nmos W=1.185u L=0.450u m=1
MP2 Y AN VDDH VDDH sg13_hv_pmos W=1.500u L=0.400u m=1
MN2 Y AN VSS VSS sg13_hv_nmos W=0.740u L=0.450u m=1
*.SIZED devices=2c62db662b786f9a from=tgblcg_x1:c5d8ced350c76e03
.ENDS
