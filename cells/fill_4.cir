* tide-step: fill, 4 site(s): wells, ThickGateOx, pSD bands, rails and the VDDL track only
.SUBCKT fill_4 VDDL VDDH VSS
*.PININFO VDDL:P VDDH:P VSS:G
*.TIDE sites=4 taps=0
.ENDS
