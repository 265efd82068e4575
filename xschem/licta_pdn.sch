v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_pdn.sch     Licta enable buffers and power-down clamps
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {ports} -300 -230 0 0 0.35 0.35 {layer=4}
T {enable chain} 140 -140 0 0 0.35 0.35 {layer=4}
T {rated L
2x NMOS width
mid-supply trip} 360 -30 0 0 0.20 0.20 {layer=8}
T {rated L} 360 150 0 0 0.20 0.20 {layer=8}
T {rated L
2x NMOS width
mid-supply trip} 840 -30 0 0 0.20 0.20 {layer=8}
T {rated L} 840 150 0 0 0.20 0.20 {layer=8}
T {slow stage} 1320 -20 0 0 0.20 0.20 {layer=8}
T {slow stage} 1320 140 0 0 0.20 0.20 {layer=8}
T {rated L
2x NMOS width
mid-supply trip} 1800 -30 0 0 0.20 0.20 {layer=8}
T {rated L} 1800 150 0 0 0.20 0.20 {layer=8}
T {Long gates slow the third stage on purpose. On disable the clamps
then act about 4 ns after ready falls. With a fast stage the clamps
followed en_b within 0.2 ns and a leg lost 5% before ready was low.} 1120 300 0 0 0.20 0.20 {layer=8}
T {power-down clamps} 2180 -140 0 0 0.35 0.35 {layer=4}
T {pg clamp in power-down} 2400 -20 0 0 0.20 0.20 {layer=8}
T {ng clamp in power-down} 2400 140 0 0 0.20 0.20 {layer=8}
T {Gates see the full 3.6 V supply.
Every device is at the rated hv length or longer.} -300 300 0 0 0.20 0.20 {layer=8}
N 220 -30 220 -50 {lab=vdd}
N 220 0 290 0 {lab=vdd}
N 220 190 220 210 {lab=vss}
N 220 160 290 160 {lab=vss}
N 220 30 220 80 {lab=en_b}
N 220 80 220 130 {lab=en_b}
N 220 80 280 80 {lab=en_b}
N 180 0 180 80 {lab=en}
N 180 80 180 160 {lab=en}
N 140 80 180 80 {lab=en}
N 700 -30 700 -50 {lab=vdd}
N 700 0 770 0 {lab=vdd}
N 700 190 700 210 {lab=vss}
N 700 160 770 160 {lab=vss}
N 700 30 700 80 {lab=en_i}
N 700 80 700 130 {lab=en_i}
N 700 80 760 80 {lab=en_i}
N 660 0 660 80 {lab=en_b}
N 660 80 660 160 {lab=en_b}
N 620 80 660 80 {lab=en_b}
N 1180 -30 1180 -50 {lab=vdd}
N 1180 0 1250 0 {lab=vdd}
N 1180 190 1180 210 {lab=vss}
N 1180 160 1250 160 {lab=vss}
N 1180 30 1180 80 {lab=off}
N 1180 80 1180 130 {lab=off}
N 1180 80 1240 80 {lab=off}
N 1140 0 1140 80 {lab=en_i}
N 1140 80 1140 160 {lab=en_i}
N 1100 80 1140 80 {lab=en_i}
N 1660 -30 1660 -50 {lab=vdd}
N 1660 0 1730 0 {lab=vdd}
N 1660 190 1660 210 {lab=vss}
N 1660 160 1730 160 {lab=vss}
N 1660 30 1660 80 {lab=off_b}
N 1660 80 1660 130 {lab=off_b}
N 1660 80 1720 80 {lab=off_b}
N 1620 0 1620 80 {lab=off}
N 1620 80 1620 160 {lab=off}
N 1580 80 1620 80 {lab=off}
N 2260 -30 2260 -50 {lab=vdd}
N 2260 30 2260 50 {lab=pg}
N 2220 0 2200 0 {lab=off_b}
N 2260 0 2330 0 {lab=vdd}
N 2260 130 2260 110 {lab=ng}
N 2260 190 2260 210 {lab=vss}
N 2220 160 2200 160 {lab=off}
N 2260 160 2330 160 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=P1
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=N1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=P2
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 160 0 0 {name=N2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 0 0 0 {name=P3
w=1u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 160 0 0 {name=N3
w=1u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 0 0 0 {name=P4
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 160 0 0 {name=N4
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=Mcp
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 160 0 0 {name=Mcn
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} -260 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -220 -80 0 0 {name=p3 lab=en}
C {opin.sym} -260 -40 0 0 {name=p4 lab=en_b}
C {opin.sym} -260 0 0 0 {name=p5 lab=en_i}
C {opin.sym} -260 40 0 0 {name=p6 lab=off}
C {opin.sym} -260 80 0 0 {name=p7 lab=off_b}
C {opin.sym} -260 120 0 0 {name=p8 lab=pg}
C {opin.sym} -260 160 0 0 {name=p9 lab=ng}
C {lab_pin.sym} 220 -50 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 290 0 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 210 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 160 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 80 2 0 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 140 80 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 -50 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 0 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 210 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 160 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 80 2 0 {name=l20 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 620 80 0 0 {name=l21 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1180 -50 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 0 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 210 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 160 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 80 2 0 {name=l26 sig_type=std_logic lab=off}
C {lab_pin.sym} 1100 80 0 0 {name=l27 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1660 -50 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1730 0 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 210 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 160 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 80 2 0 {name=l32 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1580 80 0 0 {name=l33 sig_type=std_logic lab=off}
C {lab_pin.sym} 2260 -50 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 50 2 0 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2200 0 0 0 {name=l36 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 2330 0 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 110 2 0 {name=l38 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2260 210 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 160 0 0 {name=l40 sig_type=std_logic lab=off}
C {lab_pin.sym} 2330 160 2 0 {name=l41 sig_type=std_logic lab=vss}
