v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_core.sym      Reference core symbol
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
L 4 -110 -50 110 -50 {}
L 4 110 -50 110 170 {}
L 4 110 170 -110 170 {}
L 4 -110 170 -110 -50 {}
L 4 -130 -20 -110 -20 {}
T {vdd} -105 -26 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=vdd dir=inout}
L 4 -130 20 -110 20 {}
T {vss} -105 14 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=vss dir=inout}
L 4 110 -20 130 -20 {}
T {pg} 105 -26 0 1 0.2 0.2 {}
B 5 127.5 -22.5 132.5 -17.5 {name=pg dir=out}
L 4 110 20 130 20 {}
T {ng} 105 14 0 1 0.2 0.2 {}
B 5 127.5 17.5 132.5 22.5 {name=ng dir=out}
L 4 -130 40 -110 40 {}
T {off} -105 34 0 0 0.2 0.2 {}
B 5 -132.5 37.5 -127.5 42.5 {name=off dir=in}
L 4 -130 60 -110 60 {}
T {tb0} -105 54 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=tb0 dir=in}
L 4 -130 80 -110 80 {}
T {tb1} -105 74 0 0 0.2 0.2 {}
B 5 -132.5 77.5 -127.5 82.5 {name=tb1 dir=in}
L 4 -130 100 -110 100 {}
T {tb2} -105 94 0 0 0.2 0.2 {}
B 5 -132.5 97.5 -127.5 102.5 {name=tb2 dir=in}
L 4 -130 120 -110 120 {}
T {tb3} -105 114 0 0 0.2 0.2 {}
B 5 -132.5 117.5 -127.5 122.5 {name=tb3 dir=in}
L 4 -130 140 -110 140 {}
T {tb4} -105 134 0 0 0.2 0.2 {}
B 5 -132.5 137.5 -127.5 142.5 {name=tb4 dir=in}
L 4 -130 160 -110 160 {}
T {tb5} -105 154 0 0 0.2 0.2 {}
B 5 -132.5 157.5 -127.5 162.5 {name=tb5 dir=in}
T {@symname} -110 -75 0 0 0.3 0.3 {}
T {@name} -110 175 0 0 0.2 0.2 {}
