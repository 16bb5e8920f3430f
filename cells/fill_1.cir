* tide-step: fill, 1 site(s): wells, ThickGateOx, pSD bands, rails and the VDDL track only
.SUBCKT fill_1 VDDL VDDH VSS
*.PININFO VDDL:P VDDH:P VSS:G
*.TIDE sites=1 taps=0
.ENDS
