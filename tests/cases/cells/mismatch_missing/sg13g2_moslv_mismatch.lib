* mismatch parameters without the pmos line
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
