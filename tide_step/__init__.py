"""tide-step: CDL + kit rule table -> DRC/LVS-clean SG13G2 level-converter layout."""
