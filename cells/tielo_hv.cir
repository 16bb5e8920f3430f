* tide-step: tie-low on VDDH: a PMOS diode holds the NMOS gate high
.SUBCKT tielo_hv LO VDDL VDDH VSS
*.PININFO LO:O VDDL:P VDDH:P VSS:G
*.TIDE function=LO=0
MP0 NB NB VDDH VDDH sg13_hv_pmos W=0.50u L=0.40u m=1
MN0 LO NB VSS VSS sg13_hv_nmos W=0.74u L=0.45u m=1
.ENDS
