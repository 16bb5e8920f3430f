* tide-step: CCLC sized for low VDDL by tide_step.studies.size (mismatch-aware, >= 99% of 200 extracted samples convert at typ 0.85 V, slow 0.90 V, seed 1); from cclc_x1. Kept at the sizes of cclc_x1: MKB
.SUBCKT cclc_lv_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A supply_A=VDDL vddl_min=0.85 vddl_min_slow=0.90
MNI AN A VSS VSS sg13_lv_nmos W=0.740u L=0.130u m=1
MPI AN A VDDL VDDL sg13_lv_pmos W=1.120u L=0.130u m=1
MN1 B A VSS VSS sg13_hv_nmos W=2.400u L=0.450u m=1
MN2 C AN VSS VSS sg13_hv_nmos W=2.400u L=0.450u m=1
MP1 B C VDDH VDDH sg13_hv_pmos W=0.300u L=1.040u m=1
MP2 C B VDDH VDDH sg13_hv_pmos W=0.300u L=0.690u m=1
MPO Y B VDDH VDDH sg13_hv_pmos W=1.300u L=0.400u m=1
MNO Y B VSS VSS sg13_hv_nmos W=1.000u L=0.450u m=1
MKB B C AN VSS sg13_hv_nmos W=0.300u L=0.450u m=1
*.SIZED devices=ad206bdeb82348dc from=cclc_x1:3ade883be10e9b84
.ENDS
