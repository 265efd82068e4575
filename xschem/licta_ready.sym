v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_ready.sym   Licta ready detector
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
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 7 0 -200 0 -180 {}
T {vdd} 5 -175 0 0 0.2 0.2 {}
L 7 0 180 0 200 {}
T {vss} 5 160 0 0 0.2 0.2 {}
L 7 -120 -140 -100 -140 {}
T {pg} -95 -146 0 0 0.2 0.2 {}
L 7 -120 -100 -100 -100 {}
T {pc} -95 -106 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
T {ng} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {en_b} -95 -26 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {en_i} -95 14 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
T {off} -95 54 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
T {off_b} -95 94 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
T {started} -95 134 0 0 0.2 0.2 {}
L 7 100 -140 120 -140 {}
T {ready} 95 -146 0 1 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=pg dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=pc dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ng dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=en_b dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=en_i dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=off dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=off_b dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=started dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=ready dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 105 -200 0 0 0.2 0.2 {}
