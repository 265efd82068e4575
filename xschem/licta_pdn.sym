v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_pdn.sym     Licta enable buffers and power-down clamps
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
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 7 0 -160 0 -140 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
L 7 0 140 0 160 {}
T {vss} 5 120 0 0 0.2 0.2 {}
L 7 -120 -100 -100 -100 {}
T {en} -95 -106 0 0 0.2 0.2 {}
L 7 100 -100 120 -100 {}
T {en_b} 95 -106 0 1 0.2 0.2 {}
L 7 100 -60 120 -60 {}
T {en_i} 95 -66 0 1 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {off} 95 -26 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {off_b} 95 14 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
T {pg} 95 54 0 1 0.2 0.2 {}
L 7 100 100 120 100 {}
T {ng} 95 94 0 1 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=en dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=en_b dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=en_i dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=off dir=out}
B 5 117.5 17.5 122.5 22.5 {name=off_b dir=out}
B 5 117.5 57.5 122.5 62.5 {name=pg dir=out}
B 5 117.5 97.5 122.5 102.5 {name=ng dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 105 -160 0 0 0.2 0.2 {}
