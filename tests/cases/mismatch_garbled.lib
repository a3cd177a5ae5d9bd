* mismatch_garbled.lib
* Kit mismatch parameters with a value that is no number
.param sg13g2_lv_nmos_delvto_mm  = 0.00three9
.param sg13g2_lv_nmos_factuo_mm  = 0.005
