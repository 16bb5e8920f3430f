* tide-step: fill, 2 site(s): wells, ThickGateOx, pSD bands, rails and the VDDL track only
.SUBCKT fill_2 VDDL VDDH VSS
*.PININFO VDDL:P VDDH:P VSS:G
*.TIDE sites=2 taps=0
.ENDS
