+ w=1u l=1u
.subckt licta vdd vss
.ends
