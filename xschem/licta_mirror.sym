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
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 7 0 -140 0 -120 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
L 7 0 120 0 140 {}
T {vss} 5 100 0 0 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
T {pg} -95 -86 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
T {off} -95 -46 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {off_b} -95 -6 0 0 0.2 0.2 {}
L 7 100 -80 120 -80 {}
T {pc} 95 -86 0 1 0.2 0.2 {}
L 7 100 -40 120 -40 {}
T {iout0} 95 -46 0 1 0.2 0.2 {}
L 7 100 0 120 0 {}
T {iout1} 95 -6 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
T {iout2} 95 34 0 1 0.2 0.2 {}
L 7 100 80 120 80 {}
T {iout3} 95 74 0 1 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=pg dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=off dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=off_b dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=pc dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=iout0 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=iout1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=iout2 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=iout3 dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
