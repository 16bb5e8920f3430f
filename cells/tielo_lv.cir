* tide-step: tie-low on VDDL: a PMOS diode holds the NMOS gate high
.SUBCKT tielo_lv LO VDDL VDDH VSS
*.PININFO LO:O VDDL:P VDDH:P VSS:G
*.TIDE function=LO=0
MP0 NB NB VDDL VDDL sg13_lv_pmos W=0.50u L=0.13u m=1
MN0 LO NB VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=1
.ENDS
