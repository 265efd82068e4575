* coupling onto shifter nodes of bits 1 and 2, and between trim pins
.subckt licta vdd vss trim1 trim2 trim3
Cw1 xshift_sb1 xshift_w 4e-17
Cw2 xshift_w xshift_sb1 1e-17
Cw3 xshift_sb1 vss 1e-15
Cw4 trim3 xshift_tkb2 2.3e-15
Cw5 xshift_tkb2 trim2 3e-15
Cw6 trim1 trim2 3.7e-15
Cw7 trim2 trim3 1.2e-15
R1 xshift_sb1 xshift_sb1_1 12.5
XM1 xshift_sb1 xshift_s1 vdd vdd sg13_hv_pmos w=0.3u l=2u
.ends
