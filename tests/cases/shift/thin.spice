* two thin-oxide inverters and an hv device, as a flat extraction names them
.subckt licta vdd vss vdd12 trim0 trim1
X1 xshift_tkb0 trim0 vdd12 vdd12 sg13_lv_pmos w=1u l=0.5u
X2 xshift_tkb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
X3 xshift_tkb1 trim1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.5u
X4 xshift_tkb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
X5 xshift_sb0 trim0 vss vss sg13_hv_nmos w=2u l=0.6u
C1 xshift_tkb0 trim1 1f
.ends
