v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_shift.sym     Trim level shifter and latch symbol
* ==========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -140 110 -140 {}
L 4 110 -140 110 140 {}
L 4 110 140 -110 140 {}
L 4 -110 140 -110 -140 {}
L 4 -130 -120 -110 -120 {}
T {vdd} -105 -126 0 0 0.2 0.2 {}
B 5 -132.5 -122.5 -127.5 -117.5 {name=vdd dir=inout}
L 4 -130 -100 -110 -100 {}
T {vss} -105 -106 0 0 0.2 0.2 {}
B 5 -132.5 -102.5 -127.5 -97.5 {name=vss dir=inout}
L 4 -130 -80 -110 -80 {}
T {vdd12} -105 -86 0 0 0.2 0.2 {}
B 5 -132.5 -82.5 -127.5 -77.5 {name=vdd12 dir=inout}
L 4 -130 -60 -110 -60 {}
T {en_b} -105 -66 0 0 0.2 0.2 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=en_b dir=in}
L 4 -130 -40 -110 -40 {}
T {en_i} -105 -46 0 0 0.2 0.2 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=en_i dir=in}
L 4 -130 -20 -110 -20 {}
T {started} -105 -26 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=started dir=in}
L 4 -130 0 -110 0 {}
T {trim0} -105 -6 0 0 0.2 0.2 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=trim0 dir=in}
L 4 -130 20 -110 20 {}
T {trim1} -105 14 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=trim1 dir=in}
L 4 -130 40 -110 40 {}
T {trim2} -105 34 0 0 0.2 0.2 {}
B 5 -132.5 37.5 -127.5 42.5 {name=trim2 dir=in}
L 4 -130 60 -110 60 {}
T {trim3} -105 54 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=trim3 dir=in}
L 4 -130 80 -110 80 {}
T {trim4} -105 74 0 0 0.2 0.2 {}
B 5 -132.5 77.5 -127.5 82.5 {name=trim4 dir=in}
L 4 -130 100 -110 100 {}
T {trim5} -105 94 0 0 0.2 0.2 {}
B 5 -132.5 97.5 -127.5 102.5 {name=trim5 dir=in}
L 4 110 -60 130 -60 {}
T {tb0} 105 -66 0 1 0.2 0.2 {}
B 5 127.5 -62.5 132.5 -57.5 {name=tb0 dir=out}
L 4 110 -40 130 -40 {}
T {tb1} 105 -46 0 1 0.2 0.2 {}
B 5 127.5 -42.5 132.5 -37.5 {name=tb1 dir=out}
L 4 110 -20 130 -20 {}
T {tb2} 105 -26 0 1 0.2 0.2 {}
B 5 127.5 -22.5 132.5 -17.5 {name=tb2 dir=out}
L 4 110 0 130 0 {}
T {tb3} 105 -6 0 1 0.2 0.2 {}
B 5 127.5 -2.5 132.5 2.5 {name=tb3 dir=out}
L 4 110 20 130 20 {}
T {tb4} 105 14 0 1 0.2 0.2 {}
B 5 127.5 17.5 132.5 22.5 {name=tb4 dir=out}
L 4 110 40 130 40 {}
T {tb5} 105 34 0 1 0.2 0.2 {}
B 5 127.5 37.5 132.5 42.5 {name=tb5 dir=out}
T {@symname} -110 -165 0 0 0.3 0.3 {}
T {@name} -110 145 0 0 0.2 0.2 {}
