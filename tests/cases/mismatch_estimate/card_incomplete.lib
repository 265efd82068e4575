* rhigh whose card lacks its rsh matching coefficient
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0 m=1
+weff=w
+leff=(b+1)*l
NR1 1 bn 2 dt rhigh_card L=leff W=weff m=m
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.model rhigh_card r3_cmc
+rsh=1360
+smm_w=0.01
+smm_l=0.01
.ends rhigh
