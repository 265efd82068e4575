* Threshold, gain-factor and size draws of the hv PMOS
.param sg13g2_hv_pmos_delvto_mm = 0.0045
.param sg13g2_hv_pmos_factuo_mm = 0.004
.param sg13g2_hv_pmos_dw_mm     = 3e-9
.param sg13g2_hv_pmos_dl_mm     = 3e-9
