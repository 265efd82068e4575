* npn13G2 with a 10% area draw, and a longer name that must not match
.subckt npn13G2 c b e bn
.param Nx=1 mm_ok=1
.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn_card m=1 area=qarea
.model npn_card npn is=1e-17
.ends

.subckt npn13G2l c b e bn
.param Nx=1 mm_ok=1
.param qarea='agauss(1, 0.5, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2l c b e s1 t npn_card m=1 area=qarea
.model npn_card npn is=1e-17
.ends
