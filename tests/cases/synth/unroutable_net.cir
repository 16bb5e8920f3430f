* t
.SUBCKT c1 VDDL VDDH VSS
*.PININFO VDDL:P VDDH:P VSS:G
MN0 n0 g0 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP0 n1 g0 VDDL VDDL sg13_lv_pmos W=0.4u L=0.13u
MN1 n1 g1 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP1 n2 g1 VDDL VDDL sg13_lv_pmos W=0.4u L=0.13u
MN2 n2 g2 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP2 n3 g2 VDDL VDDL sg13_lv_pmos W=0.4u L=0.13u
MN3 n3 g3 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP3 n4 g3 VDDL VDDL sg13_lv_pmos W=0.4u L=0.13u
MN4 n4 g4 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP4 n5 g4 VDDL VDDL sg13_lv_pmos W=0.4u L=0.13u
MN5 n5 g5 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP5 n6 g5 VDDL VDDL sg13_lv_pmos W=0.4u L=0.13u
MN6 n6 g6 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP6 n7 g6 VDDL VDDL sg13_lv_pmos W=0.4u L=0.13u
MN7 n7 g7 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP7 n8 g7 VDDL VDDL sg13_lv_pmos W=0.4u L=0.13u
MN8 n8 g8 VSS VSS sg13_lv_nmos W=0.4u L=0.13u
MP8 n0 g8 VDDL VDDL sg13_lv_pmos W=0.4u L=0.13u
.ENDS
