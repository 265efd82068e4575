* rhigh with a narrower body than drawn and width and length draws
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0 m=1 kappa=1.85 ps=0.18e-6
+weff=w-0.04e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
NR1 1 bn 2 dt rhigh_card L=leff W=weff m=m
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.model rhigh_card r3_cmc
+rsh=1360
+smm_rsh=5
+smm_w=0.01
+smm_l=0.01
.ends rhigh
