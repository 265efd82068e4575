* licta blocks, M2 without a length
.subckt licta_core vdd vss pg ng off
XP1 ng pg vdd vdd sg13_hv_pmos w=10u l=4u ng=1
XP2 pg pg vdd vdd sg13_hv_pmos w=10u l=4u ng=1
XN1 ng ng qb vss sg13_hv_nmos w=8u l=4u ng=1
XN2 pg ng r1t vss sg13_hv_nmos w=8u l=4u ng=1
XQ1 qb qb vss vss npn13G2 Nx=1 selft=0
XRH1 r1t ra vss rhigh w=1e-6 l=16e-6 b=0
XRP1 ra rb vss rppd w=1e-6 l=16e-6 b=0
XRH2 rb rc vss rhigh w=1e-6 l=16e-6 b=0
XRP2 rc vss vss rppd w=1e-6 l=16e-6 b=0
XNq qb off vss vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends
.subckt licta_mirror vdd vss pg off off_b pc iout0 iout1 iout2 iout3
XM0 x0 pg vdd vdd sg13_hv_pmos w=10u l=4u ng=1
XC0 iout0 pc x0 vdd sg13_hv_pmos w=4u l=1u ng=1
XM1 x1 pg vdd vdd sg13_hv_pmos w=10u l=4u ng=1
XC1 iout1 pc x1 vdd sg13_hv_pmos w=4u l=1u ng=1
XM2 x2 pg vdd vdd sg13_hv_pmos w=10u ng=1
XC2 iout2 pc x2 vdd sg13_hv_pmos w=4u l=1u ng=1
XM3 x3 pg vdd vdd sg13_hv_pmos w=10u l=4u ng=1
XC3 iout3 pc x3 vdd sg13_hv_pmos w=4u l=1u ng=1
.ends
.subckt licta vdd vss en ready iout0 iout1 iout2 iout3
Xcore   vdd vss pg ng off licta_core
Xmirror vdd vss pg off off_b pc iout0 iout1 iout2 iout3 licta_mirror
.ends licta
