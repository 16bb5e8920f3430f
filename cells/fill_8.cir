* tide-step: fill, 8 site(s): wells, ThickGateOx, pSD bands, rails and the VDDL track only
.SUBCKT fill_8 VDDL VDDH VSS
*.PININFO VDDL:P VDDH:P VSS:G
*.TIDE sites=8 taps=0
.ENDS
