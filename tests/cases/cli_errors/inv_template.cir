* @title@
.SUBCKT @name@ A Y VDDH VSS VDDL
*.PININFO A:I Y:O VDDH:P VSS:G VDDL:P
*.TIDE function=Y=!A
MN0 Y A VSS VSS @n@ W=@wn@ L=@ln@
MP0 Y A @sup@ @sup@ @p@ W=1.12u L=@lp@
.ENDS
