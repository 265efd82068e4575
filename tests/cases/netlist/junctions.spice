* a stack node, a resistor-only node, a floating strip and a pin
.subckt licta vdd vss en
X1 a en vss vss sg13_hv_nmos w=1u l=0.6u
X2 b en a vss sg13_hv_nmos w=1u l=0.6u
X3 b rmid vss rhigh w=0.5u l=10u
X4 rmid vdd vss rhigh w=0.5u l=10u
C1 net_420_m5 a 0.1f
R1 net_420_m5 0 1e15
X5 vdd qb qb vss npn13G2
.ends
