* licta_core cut down to R1, one trim segment and its switch
.subckt licta_core vdd vss pg ng off tb0
XN2 pg ng r1t vss sg13_hv_nmos w=8u l=4u ng=1
XRH1 r1t s1 vss rhigh w=1e-6 l=6.45e-6 b=0
XRT0H1 s1 s0_1 vss rhigh w=4e-6 l=1.447e-6 b=0
XRT0P2 s0_1 vss vss rppd w=4e-6 l=2.107e-6 b=0
XST0 s1 tb0 vss vss sg13_hv_nmos w=80u l=0.6u ng=8
.ends
