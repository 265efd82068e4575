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
L 4 110 -50 110 50 {}
L 4 110 50 -110 50 {}
L 4 -110 50 -110 -50 {}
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
T {@symname} -110 -75 0 0 0.3 0.3 {}
T {@name} -110 55 0 0 0.2 0.2 {}
