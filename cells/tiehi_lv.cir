* tide-step: tie-high on VDDL: an NMOS diode holds the PMOS gate low; HI never drives a gate directly from the rail
.SUBCKT tiehi_lv HI VDDL VDDH VSS
*.PININFO HI:O VDDL:P VDDH:P VSS:G
*.TIDE function=HI=1
MN0 NB NB VSS VSS sg13_lv_nmos W=0.50u L=0.13u m=1
MP0 HI NB VDDL VDDL sg13_lv_pmos W=0.74u L=0.13u m=1
.ENDS
