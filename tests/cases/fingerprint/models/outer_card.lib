* never loaded at mos_tt or mos_ss
.param outer_card = 1
