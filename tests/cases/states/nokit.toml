name = "edited"
pdk_root = "nokit"
corner = "mos_tt"
vdd = 1.2
temperature = 25
header = "sg13g2_stdcell_typ_1p20V_25C"
liberty_corner = "tt"
cells = ["sg13g2_inv_8"]
