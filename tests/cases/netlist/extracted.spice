* flat netlist in the form of an extraction
.subckt licta vdd vss en ready iout0 iout1 iout2 iout3
X0 xmirror_x0 pg vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=4u
+ pre_layout=0
X1 vdd off_b xmirror_x0 vdd sg13_hv_pmos w=1u l=0.5u
X2 xready_cmp xready_nr vss vss sg13_hv_nmos w=2u l=4u
X3 vss off xready_cmp vss sg13_hv_nmos w=1u l=0.6u
X4 xcore_ra xcore_r1t vss rhigh l=9.5u w=1u b=0
C0 pg en_b 0.25f
C1 off pg 120a
C2 pg vss 50f
C3 ng en_b 1f
C4 pg ready 0.3f
.ends licta
