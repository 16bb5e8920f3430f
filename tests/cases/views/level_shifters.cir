* constructed level shifters for the views tests (schematic only, no layout)
.SUBCKT lsup_x1 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A
MN0 AN A VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP0 AN A VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
MN1 OB A VSS VSS sg13_hv_nmos W=2.00u L=0.45u m=1
MN2 O AN VSS VSS sg13_hv_nmos W=2.00u L=0.45u m=1
MP1 OB O VDDH VDDH sg13_hv_pmos W=0.30u L=0.40u m=1
MP2 O OB VDDH VDDH sg13_hv_pmos W=0.30u L=0.40u m=1
MN3 Y OB VSS VSS sg13_hv_nmos W=0.74u L=0.45u m=1
MP3 Y OB VDDH VDDH sg13_hv_pmos W=1.50u L=0.40u m=1
.ENDS
.SUBCKT lsupiso_x1 A EN Y VDDL VDDH VSS
*.PININFO A:I EN:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A&!EN
*.TIDE enable=EN clamp=0
MN4 ENB EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP4 ENB EN VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
MN5 DN A N1 VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MN6 N1 ENB VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP5 DN A VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
MP6 DN ENB VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
MN0 D DN VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
MP0 D DN VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
MN1 OB D VSS VSS sg13_hv_nmos W=2.00u L=0.45u m=1
MN2 O DN VSS VSS sg13_hv_nmos W=2.00u L=0.45u m=1
MP1 OB O VDDH VDDH sg13_hv_pmos W=0.30u L=0.40u m=1
MP2 O OB VDDH VDDH sg13_hv_pmos W=0.30u L=0.40u m=1
MN3 Y OB VSS VSS sg13_hv_nmos W=0.74u L=0.45u m=1
MP3 Y OB VDDH VDDH sg13_hv_pmos W=1.50u L=0.40u m=1
.ENDS
