v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_pdn.sch     Licta enable buffers, clamp delay and power-down clamps
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -230 0 0 0.35 0.35 {layer=4}
C {iopin.sym} -360 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -320 -80 0 0 {name=p3 lab=en}
C {opin.sym} -360 -40 0 0 {name=p4 lab=en_b}
C {opin.sym} -360 0 0 0 {name=p5 lab=en_i}
C {opin.sym} -360 40 0 0 {name=p6 lab=off}
C {opin.sym} -360 80 0 0 {name=p7 lab=off_b}
C {opin.sym} -360 120 0 0 {name=p8 lab=pg}
C {opin.sym} -360 160 0 0 {name=p9 lab=ng}
T {Gates see the full 3.6 V supply, so every device is at the rated hv length or longer.} -400 700 0 0 0.20 0.20 {layer=8}
T {The clamps must act well after ready falls. dl rises through Rdl into Cdl (about 120 ns at 27 C,
65 ns at fast_hot), so off and off_b switch 40 ns or more after en_b on the disable edge,
while N3 pulls dl down at once on the enable edge. A long-gate third inverter used before
coupled en_i into off and pulled it 0.5 V below vss.} -400 760 0 0 0.20 0.20 {layer=8}
T {enable buffers} -40 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=P1
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -130 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 2 0 {name=l4 sig_type=std_logic lab=en_b}
T {2x NMOS width, mid-supply trip} 90 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=N1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 70 2 0 {name=l6 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 130 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {rated L} 90 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=P2
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 270 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 2 0 {name=l12 sig_type=std_logic lab=en_i}
T {2x NMOS width, mid-supply trip} 90 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=N2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 500 0 0 {name=l13 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 470 2 0 {name=l14 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 530 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 2 0 {name=l16 sig_type=std_logic lab=vss}
T {rated L} 90 480 0 0 0.20 0.20 {layer=8}
T {clamp delay} 480 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 0 {name=P3
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -100 0 0 {name=l17 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 540 -130 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -100 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -70 2 0 {name=l20 sig_type=std_logic lab=dp}
T {charges Cdl through Rdl; narrow, as its turn-off\ncharge lifts dp, and small beside Rdl} 610 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 520 100 0 0 {name=Rdl1
w=0.5e-6
l=28.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 70 2 0 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} 520 130 2 0 {name=l22 sig_type=std_logic lab=dm1}
T {four units of 74 kohm,
straight bars} 610 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 520 300 0 0 {name=Rdl2
w=0.5e-6
l=28.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 270 2 0 {name=l23 sig_type=std_logic lab=dm1}
C {lab_pin.sym} 520 330 2 0 {name=l24 sig_type=std_logic lab=dm2}
T {delay unit} 610 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 520 500 0 0 {name=Rdl3
w=0.5e-6
l=28.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 470 2 0 {name=l25 sig_type=std_logic lab=dm2}
C {lab_pin.sym} 520 530 2 0 {name=l26 sig_type=std_logic lab=dm3}
T {delay unit} 610 480 0 0 0.20 0.20 {layer=8}
T {} 1000 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/rhigh.sym} 1040 -100 0 0 {name=Rdl4
w=0.5e-6
l=28.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 -130 2 0 {name=l27 sig_type=std_logic lab=dm3}
C {lab_pin.sym} 1040 -70 2 0 {name=l28 sig_type=std_logic lab=dl}
T {delay unit} 1130 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 100 0 0 {name=N3
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 100 0 0 {name=l29 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1060 70 2 0 {name=l30 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1060 130 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 100 2 0 {name=l32 sig_type=std_logic lab=vss}
T {fast discharge on enable} 1130 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 300 0 0 {name=Cdl
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 270 2 0 {name=l33 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1040 330 2 0 {name=l34 sig_type=std_logic lab=vss}
T {0.38 pF, swamps the
gate coupling into dl} 1130 280 0 0 0.20 0.20 {layer=8}
T {clamp drivers} 1520 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -100 0 0 {name=P4
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -100 0 0 {name=l35 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1580 -130 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -100 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -70 2 0 {name=l38 sig_type=std_logic lab=off_b}
T {squares the slow dl edge} 1650 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 100 0 0 {name=N4
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 100 0 0 {name=l39 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1580 70 2 0 {name=l40 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1580 130 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 100 2 0 {name=l42 sig_type=std_logic lab=vss}
T {rated L} 1650 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 300 0 0 {name=P5
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 300 0 0 {name=l43 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1580 270 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 300 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 330 2 0 {name=l46 sig_type=std_logic lab=off}
T {2x NMOS width} 1650 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 500 0 0 {name=N5
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 500 0 0 {name=l47 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1580 470 2 0 {name=l48 sig_type=std_logic lab=off}
C {lab_pin.sym} 1580 530 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 500 2 0 {name=l50 sig_type=std_logic lab=vss}
T {rated L} 1650 480 0 0 0.20 0.20 {layer=8}
T {power-down clamps} 2040 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -100 0 0 {name=Mcp
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -100 0 0 {name=l51 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 2100 -130 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -100 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -70 2 0 {name=l54 sig_type=std_logic lab=pg}
T {pg to vdd in power-down} 2170 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 100 0 0 {name=Mcn
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 100 0 0 {name=l55 sig_type=std_logic lab=off}
C {lab_pin.sym} 2100 70 2 0 {name=l56 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2100 130 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 100 2 0 {name=l58 sig_type=std_logic lab=vss}
T {ng to vss in power-down} 2170 80 0 0 0.20 0.20 {layer=8}
