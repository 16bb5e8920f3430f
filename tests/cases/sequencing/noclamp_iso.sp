.subckt noclamp_iso A EN Y VDDL VDDH VSS
XC A Y VDDL VDDH VSS tgblc_x1
.ends
