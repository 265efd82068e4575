* Threshold draws only, so that the threshold terms have a closed form
.param sg13g2_hv_nmos_delvto_mm = 0.007
.param sg13g2_hv_nmos_factuo_mm = 0
.param sg13g2_hv_nmos_dw_mm     = 0
.param sg13g2_hv_nmos_dl_mm     = 0

.param sg13g2_hv_pmos_delvto_mm = 0.0045
.param sg13g2_hv_pmos_factuo_mm = 0
.param sg13g2_hv_pmos_dw_mm     = 0
.param sg13g2_hv_pmos_dl_mm     = 0
