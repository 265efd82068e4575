* no coupling capacitor at all
.subckt licta vdd vss
R1 a b 10
.ends
