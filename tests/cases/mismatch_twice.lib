* mismatch_twice.lib
* Kit mismatch parameters that give the threshold twice
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_delvto_mm  = 0.0078
