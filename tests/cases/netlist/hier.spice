* two-level netlist with a known flat form
.subckt leaf vdd vss a y
XM1 y a vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XM2 y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XR1 y mid vss rhigh w=0.5e-6 l=10e-6 b=0
XC1 mid vss cparasitic C=2f
.ends
.subckt top vdd vss in out
Xone vdd vss in n1 leaf
Xtwo vdd vss n1 out leaf
C9 out in 0.5f
.ends
