* @title@
.SUBCKT @name@ A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=!A
MN0 Y A VSS VSS @n@ W=@wn@ L=@ln@
MP0 Y A @sup@ @sup@ @p@ W=1.12u L=@lp@
.ENDS
