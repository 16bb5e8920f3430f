* tide-step: tap cell: VDDH ntap, VSS ptap and VDDL ntap strips with contacts, no devices
.SUBCKT tap VDDL VDDH VSS
*.PININFO VDDL:P VDDH:P VSS:G
*.TIDE sites=2 taps=1
.ENDS
