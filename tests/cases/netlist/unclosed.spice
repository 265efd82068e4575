* a subcircuit cut off before its end
.subckt licta vdd vss en
X0 a b vdd vdd sg13_hv_pmos w=1u l=1u
