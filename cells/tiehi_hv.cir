* tide-step: tie-high on VDDH: an NMOS diode holds the PMOS gate low; HI never drives a gate directly from the rail
.SUBCKT tiehi_hv HI VDDL VDDH VSS
*.PININFO HI:O VDDL:P VDDH:P VSS:G
*.TIDE function=HI=1
MN0 NB NB VSS VSS sg13_hv_nmos W=0.50u L=0.45u m=1
MP0 HI NB VDDH VDDH sg13_hv_pmos W=0.74u L=0.40u m=1
.ENDS
