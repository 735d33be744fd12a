* never loaded at mos_tt or mos_ss
.param spare = 1
