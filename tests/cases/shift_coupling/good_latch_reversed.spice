* coupling onto the good latch's nodes and the bit 5 NOR's middle node
.subckt licta vdd vss
XM1 xshift_mgd xshift_mgb vdd vdd sg13_hv_pmos w=1u l=0.5u
Cg9 xshift_w xshift_mg 1e-16
Cg8 xshift_mgd xshift_w 5e-15
Cg7 xshift_op5 tb5 2.8e-16
Cg6 xshift_hpg xshift_w 1.2e-17
Cg5 xshift_op5 vdd 4e-15
Cg4 xshift_good xshift_rgb 1.9e-16
Cg3 xshift_mg xshift_mgb 1.3e-15
Cg2 xshift_wb xshift_mg 1e-16
Cg1 xshift_mg xshift_wb 2e-16
.ends
