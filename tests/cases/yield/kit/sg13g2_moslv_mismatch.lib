* Test input in the layout of the kit's nmos mismatch coefficients, planted
.param sg13g2_lv_nmos_delvto_mm  = 0.0061
.param sg13g2_lv_nmos_factuo_mm  = 0.0072
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 3e-9
