read_lef {@platform@/lef/sg13g2_tech.lef}
read_lef {@platform@/lef/sg13g2_stdcell.lef}
read_lef {@views@/tide_step.lef}
read_liberty {@platform@/lib/sg13g2_stdcell_typ_1p20V_25C.lib}
read_liberty {@views@/tide_step_typ.lib}
