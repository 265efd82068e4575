v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_startup.sym   Start-up circuit symbol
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
L 4 -110 -90 110 -90 {}
L 4 110 -90 110 90 {}
L 4 110 90 -110 90 {}
L 4 -110 90 -110 -90 {}
L 4 -130 -60 -110 -60 {}
T {vdd} -105 -66 0 0 0.2 0.2 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=vdd dir=inout}
L 4 -130 -20 -110 -20 {}
T {vss} -105 -26 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=vss dir=inout}
L 4 -130 20 -110 20 {}
T {pg} -105 14 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=pg dir=in}
L 4 110 -20 130 -20 {}
T {ng} 105 -26 0 1 0.2 0.2 {}
B 5 127.5 -22.5 132.5 -17.5 {name=ng dir=out}
L 4 -130 60 -110 60 {}
T {off} -105 54 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=off dir=in}
L 4 110 20 130 20 {}
T {started} 105 14 0 1 0.2 0.2 {}
B 5 127.5 17.5 132.5 22.5 {name=started dir=out}
T {@symname} -110 -115 0 0 0.3 0.3 {}
T {@name} -110 95 0 0 0.2 0.2 {}
