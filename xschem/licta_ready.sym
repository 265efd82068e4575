v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_ready.sym   Ready flag symbol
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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pg dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=en_b dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=en_i dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=off dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=started dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ready dir=out}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {pg} -75 -66 0 0 0.2 0.2 {}
T {en_b} -75 -36 0 0 0.2 0.2 {}
T {en_i} -75 -6 0 0 0.2 0.2 {}
T {off} -75 24 0 0 0.2 0.2 {}
T {started} -75 54 0 0 0.2 0.2 {}
T {ready} 75 -6 0 1 0.2 0.2 {}
T {@symname} -75 -130 0 0 0.25 0.25 {}
T {@name} 85 -130 0 0 0.25 0.25 {}
