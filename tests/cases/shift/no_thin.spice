* hv devices only
.subckt licta vdd vss
X5 a b vss vss sg13_hv_nmos w=2u l=0.6u
.ends
