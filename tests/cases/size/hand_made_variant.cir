* hand-made (a file without the sizing pass's claim)
.SUBCKT cclc_lv_x1 A Y VDDL VDDH VSS
.ENDS
