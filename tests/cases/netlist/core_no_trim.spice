* licta_core without trim switches
.subckt licta_core vdd vss pg ng off
XN2 pg ng r1t vss sg13_hv_nmos w=8u l=4u ng=1
XRH1 r1t vss vss rhigh w=1e-6 l=6.45e-6 b=0
.ends
