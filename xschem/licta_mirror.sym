v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_mirror.sym  Licta four-leg cascoded output mirror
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
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 7 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
L 7 0 100 0 120 {}
T {vss} 5 80 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
T {pg} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {off} -95 -26 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {off_b} -95 14 0 0 0.2 0.2 {}
L 7 100 -60 120 -60 {}
T {iout0} 95 -66 0 1 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {iout1} 95 -26 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {iout2} 95 14 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
T {iout3} 95 54 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=pg dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=off dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=off_b dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=iout0 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=iout1 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=iout2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=iout3 dir=out}
T {@symname} -100 130 0 0 0.3 0.3 {}
T {@name} 80 -130 0 0 0.2 0.2 {}
