* NMOS whose two branches give different threshold draws
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 rfmode=0
.if (rfmode == 0)
    Nsg13_hv_nmos d g s b nmos_card
      + w='agauss(w, sg13g2_hv_nmos_dw_mm, 1)' l='agauss(l, sg13g2_hv_nmos_dl_mm, 1)'
      + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)'
      + factuo='agauss(1, sg13g2_hv_nmos_factuo_mm/sqrt(m*l*w*1e12), 1)'
.else
    Nsg13_hv_nmos d g s b nmos_card_rf
      + w='agauss(w, sg13g2_hv_nmos_dw_mm, 1)' l='agauss(l, sg13g2_hv_nmos_dl_mm, 1)'
      + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(l*w*1e12), 1)'
      + factuo='agauss(1, sg13g2_hv_nmos_factuo_mm/sqrt(m*l*w*1e12), 1)'
.endif
.ends
