* tide-step: down-shifter (DNLC) 3.3 V -> 1.2 V: hv inverter on VDDH (AN), hv NMOS push-pull on VDDL (MNU gate AN pulls B
* up from VH, MND gate A pulls it down; both gates swing 3.3 V), VH held at VDDL by an always-on lv PMOS (tie inside the
* cell), lv output inverter; drive 1. Every gate A touches is thick-oxide. Sizes: benches/dnlc/README.md
* Node B keeper (h30): MNK, a weak lv NMOS B->VSS gated by Y (half latch), holds B at 0 (Y = 1) whenever MNU and MND
* are both off, i.e. with VDDH off (A = AN = 0): without it B floated to 0.65-0.74 V on the output inverter's gate
* leakage (26 uA typ / 99 nA slow / 72 uA fast from VDDL, schematic). Long L (0.8 um) keeps it weak (about 50 uA at Vgs = Vds = 1.2 V, typ) so MNU
* (widened 0.9 -> 1.5 um) overpowers it on A's falling edge; MND (gate A, 3.3 V) only ever pulls B the same way.
* Measured: /work/explore/dnlc, benches/dnlc/README.md section 5.
.SUBCKT dnlc_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A supply_A=VDDH
MNI AN A VSS VSS sg13_hv_nmos W=0.74u L=0.450u m=1
MPI AN A VDDH VDDH sg13_hv_pmos W=1.50u L=0.400u m=1
MNU B AN VH VSS sg13_hv_nmos W=1.50u L=0.450u m=1
MND B A VSS VSS sg13_hv_nmos W=2.40u L=0.450u m=1
MNT NB NB VSS VSS sg13_lv_nmos W=0.500u L=0.130u m=1
MPT VH NB VDDL VDDL sg13_lv_pmos W=1.12u L=0.130u m=1
MNO Y B VSS VSS sg13_lv_nmos W=1.48u L=0.130u m=1
MNK B Y VSS VSS sg13_lv_nmos W=0.300u L=0.800u m=1
MPO Y B VDDL VDDL sg13_lv_pmos W=3.36u L=0.130u m=1
.ENDS
