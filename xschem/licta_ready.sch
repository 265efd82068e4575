v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_ready.sch   Licta ready detector, supply monitor and output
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
C {ipin.sym} -320 -80 0 0 {name=p3 lab=pg}
C {ipin.sym} -320 -40 0 0 {name=p4 lab=pc}
C {ipin.sym} -320 0 0 0 {name=p5 lab=ng}
C {ipin.sym} -320 40 0 0 {name=p6 lab=en_b}
C {ipin.sym} -320 80 0 0 {name=p7 lab=en_i}
C {ipin.sym} -320 120 0 0 {name=p8 lab=off}
C {ipin.sym} -320 160 0 0 {name=p9 lab=off_b}
C {ipin.sym} -320 200 0 0 {name=p10 lab=started}
C {opin.sym} -360 240 0 0 {name=p11 lab=ready}
T {Gates see the full 3.6 V supply, so every device is at the rated hv length or longer.} -400 900 0 0 0.20 0.20 {layer=8}
T {cmp reaches the NAND only through two inverters. Without the buffer the NAND's output edge
kicked cmp by 45 mV on disable, which reached pg through the copies and moved a leg before
ready fell.} -400 960 0 0 0.20 0.20 {layer=8}
T {The supply monitor compares vdd - ng, the headroom of core P1, with the threshold of Mv. It
releases at 2.3 V (fast_hot) to 2.86 V (slow_cold), above the 2.0 to 2.13 V at which the
legs are 5% low, and below 3.0 V at every corner.} -400 1040 0 0 0.20 0.20 {layer=8}
T {core copies, cascoded} -40 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=Mc1
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -130 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 2 0 {name=l4 sig_type=std_logic lab=y1}
T {same unit as P2} 90 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=Kc1
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 70 2 0 {name=l6 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 100 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 130 2 0 {name=l8 sig_type=std_logic lab=cmp}
T {leg cascode, biased from pc,
so cmp sees the leg path} 90 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Hc1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 20 270 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 2 0 {name=l12 sig_type=std_logic lab=y1}
T {holds y1 at vdd in power-down} 90 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=Mc2
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 500 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 470 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 530 2 0 {name=l16 sig_type=std_logic lab=y2}
T {second copy, 2:1 against the sink} 90 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=Kc2
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 700 0 0 {name=l17 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 670 2 0 {name=l18 sig_type=std_logic lab=y2}
C {lab_pin.sym} 20 700 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 730 2 0 {name=l20 sig_type=std_logic lab=cmp}
T {leg cascode} 90 680 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=Hc2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 900 0 0 {name=l21 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 20 870 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 930 2 0 {name=l24 sig_type=std_logic lab=y2}
T {holds y2 at vdd in power-down} 90 880 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=Dc1
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1100 0 0 {name=lDc1g sig_type=std_logic lab=off}
C {lab_pin.sym} 20 1070 2 0 {name=lDc1d sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 1100 2 0 {name=lDc1b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1130 2 0 {name=lDc1s sig_type=std_logic lab=y1}
T {half of Hc1, shorted; takes back\nHc1's channel charge as off falls} 90 1080 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=Dc2
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1300 0 0 {name=lDc2g sig_type=std_logic lab=off}
C {lab_pin.sym} 20 1270 2 0 {name=lDc2d sig_type=std_logic lab=y2}
C {lab_pin.sym} 20 1300 2 0 {name=lDc2b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1330 2 0 {name=lDc2s sig_type=std_logic lab=y2}
T {half of Hc2, shorted} 90 1280 0 0 0.20 0.20 {layer=8}
T {half-nominal sink} 480 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 0 {name=Ns
w=2u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -100 0 0 {name=l25 sig_type=std_logic lab=nr}
C {lab_pin.sym} 540 -130 2 0 {name=l26 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 540 -70 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -100 2 0 {name=l28 sig_type=std_logic lab=vss}
T {mirrors Rs current, 5 uA at 3.3 V} 610 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=Nr
w=2u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 100 0 0 {name=l29 sig_type=std_logic lab=nr}
C {lab_pin.sym} 540 70 2 0 {name=l30 sig_type=std_logic lab=nr}
C {lab_pin.sym} 540 130 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 100 2 0 {name=l32 sig_type=std_logic lab=vss}
T {sink diode} 610 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 300 0 0 {name=Msw
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 300 0 0 {name=l33 sig_type=std_logic lab=off}
C {lab_pin.sym} 540 270 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 300 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 330 2 0 {name=l36 sig_type=std_logic lab=rt}
T {opens Rs in power-down} 610 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 500 0 0 {name=Ncm
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 500 0 0 {name=l37 sig_type=std_logic lab=off}
C {lab_pin.sym} 540 470 2 0 {name=l38 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 540 530 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 500 2 0 {name=l40 sig_type=std_logic lab=vss}
T {holds cmp low in power-down} 610 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 520 700 0 0 {name=Rs1
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 670 2 0 {name=l41 sig_type=std_logic lab=rt}
C {lab_pin.sym} 520 730 2 0 {name=l42 sig_type=std_logic lab=rs1}
T {Rs, six units, 324 um in all} 610 680 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 520 900 0 0 {name=Rs2
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 870 2 0 {name=l43 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 520 930 2 0 {name=l44 sig_type=std_logic lab=rs2}
T {Rs unit} 610 880 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 520 1100 0 0 {name=Rs3
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1070 2 0 {name=l45 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 520 1130 2 0 {name=l46 sig_type=std_logic lab=rs3}
T {Rs unit} 610 1080 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 520 1300 0 0 {name=Rs4
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1270 2 0 {name=l47 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 520 1330 2 0 {name=l48 sig_type=std_logic lab=rs4}
T {Rs unit} 610 1280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 520 1500 0 0 {name=Rs5
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1470 2 0 {name=l49 sig_type=std_logic lab=rs4}
C {lab_pin.sym} 520 1530 2 0 {name=l50 sig_type=std_logic lab=rs5}
T {Rs unit} 610 1480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 520 1700 0 0 {name=Rs6
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1670 2 0 {name=l51 sig_type=std_logic lab=rs5}
C {lab_pin.sym} 520 1730 2 0 {name=l52 sig_type=std_logic lab=nr}
T {Rs unit} 610 1680 0 0 0.20 0.20 {layer=8}
T {cmp buffer} 1000 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -100 0 0 {name=BP1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -100 0 0 {name=l53 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1060 -130 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -100 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -70 2 0 {name=l56 sig_type=std_logic lab=cb}
T {small gate on cmp} 1130 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 100 0 0 {name=BN1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 100 0 0 {name=l57 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1060 70 2 0 {name=l58 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 130 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 100 2 0 {name=l60 sig_type=std_logic lab=vss}
T {rated L} 1130 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 300 0 0 {name=BP2
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 300 0 0 {name=l61 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 270 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 300 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 330 2 0 {name=l64 sig_type=std_logic lab=cq}
T {second stage drives the NAND} 1130 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 500 0 0 {name=BN2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 500 0 0 {name=l65 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 470 2 0 {name=l66 sig_type=std_logic lab=cq}
C {lab_pin.sym} 1060 530 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 500 2 0 {name=l68 sig_type=std_logic lab=vss}
T {rated L} 1130 480 0 0 0.20 0.20 {layer=8}
T {supply monitor} 1520 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -100 0 0 {name=Vsw
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -100 0 0 {name=l69 sig_type=std_logic lab=off}
C {lab_pin.sym} 1580 -130 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -100 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -70 2 0 {name=l72 sig_type=std_logic lab=vs}
T {opens the monitor in power-down} 1650 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 100 0 0 {name=Mv
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 100 0 0 {name=l73 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1580 70 2 0 {name=l74 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1580 100 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 130 2 0 {name=l76 sig_type=std_logic lab=sv}
T {on once vdd - ng exceeds its threshold} 1650 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 300 0 0 {name=Nv
w=1u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 300 0 0 {name=l77 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1580 270 2 0 {name=l78 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1580 330 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 300 2 0 {name=l80 sig_type=std_logic lab=vss}
T {sink of about 2.5 uA from nr} 1650 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 500 0 0 {name=Nvh
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 500 0 0 {name=l81 sig_type=std_logic lab=off}
C {lab_pin.sym} 1580 470 2 0 {name=l82 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1580 530 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 500 2 0 {name=l84 sig_type=std_logic lab=vss}
T {holds sv low in power-down; a floating
sv left the inverters at mid-rail} 1650 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 700 0 0 {name=VP1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 700 0 0 {name=l85 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1580 670 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 700 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 730 2 0 {name=l88 sig_type=std_logic lab=sl}
T {sl high while the supply is low} 1650 680 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 900 0 0 {name=VN1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 900 0 0 {name=l89 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1580 870 2 0 {name=l90 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1580 930 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 900 2 0 {name=l92 sig_type=std_logic lab=vss}
T {rated L} 1650 880 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1100 0 0 {name=VP2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 1100 0 0 {name=l93 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1580 1070 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1100 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1130 2 0 {name=l96 sig_type=std_logic lab=so}
T {so high once the supply is good} 1650 1080 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1300 0 0 {name=VN2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 1300 0 0 {name=l97 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1580 1270 2 0 {name=l98 sig_type=std_logic lab=so}
C {lab_pin.sym} 1580 1330 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1300 2 0 {name=l100 sig_type=std_logic lab=vss}
T {rated L} 1650 1280 0 0 0.20 0.20 {layer=8}
T {delay driver} 2040 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -100 0 0 {name=AP1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -100 0 0 {name=l101 sig_type=std_logic lab=cq}
C {lab_pin.sym} 2100 -130 2 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -100 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -70 2 0 {name=l104 sig_type=std_logic lab=nd}
T {NAND4 of cq, started, en_i, so} 2170 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 100 0 0 {name=AP2
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 100 0 0 {name=l105 sig_type=std_logic lab=started}
C {lab_pin.sym} 2100 70 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 100 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 130 2 0 {name=l108 sig_type=std_logic lab=nd}
T {NAND4 pull-up, started; 2u, as it alone\nholds nd when cq rises first} 2170 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 300 0 0 {name=AP3
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 300 0 0 {name=l109 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 2100 270 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 300 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 330 2 0 {name=l112 sig_type=std_logic lab=nd}
T {NAND4 pull-up, en_i} 2170 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 500 0 0 {name=AP4
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 500 0 0 {name=l113 sig_type=std_logic lab=so}
C {lab_pin.sym} 2100 470 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 500 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 530 2 0 {name=l116 sig_type=std_logic lab=nd}
T {NAND4 pull-up, so} 2170 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 700 0 0 {name=AN1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 700 0 0 {name=l117 sig_type=std_logic lab=cq}
C {lab_pin.sym} 2100 670 2 0 {name=l118 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2100 730 2 0 {name=l119 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2100 700 2 0 {name=l120 sig_type=std_logic lab=vss}
T {series stack} 2170 680 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 900 0 0 {name=AN2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 900 0 0 {name=l121 sig_type=std_logic lab=started}
C {lab_pin.sym} 2100 870 2 0 {name=l122 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2100 930 2 0 {name=l123 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2100 900 2 0 {name=l124 sig_type=std_logic lab=vss}
T {series stack, rated L} 2170 880 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1100 0 0 {name=AN3
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1100 0 0 {name=l125 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 2100 1070 2 0 {name=l126 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2100 1130 2 0 {name=l127 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2100 1100 2 0 {name=l128 sig_type=std_logic lab=vss}
T {series stack, rated L} 2170 1080 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1300 0 0 {name=AN4
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1300 0 0 {name=l129 sig_type=std_logic lab=so}
C {lab_pin.sym} 2100 1270 2 0 {name=l130 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2100 1330 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1300 2 0 {name=l132 sig_type=std_logic lab=vss}
T {series stack, rated L} 2170 1280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1900 0 0 {name=Ha3
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1900 0 0 {name=lHa3g sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2100 1870 2 0 {name=lHa3d sig_type=std_logic lab=a3}
C {lab_pin.sym} 2100 1930 2 0 {name=lHa3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1900 2 0 {name=lHa3b sig_type=std_logic lab=vss}
T {holds a3 at vss while disabled, on\nbefore en_i falls; rated L} 2170 1880 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1500 0 0 {name=DP
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1500 0 0 {name=l133 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2100 1470 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1500 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1530 2 0 {name=l136 sig_type=std_logic lab=drv}
T {drives Rd, at vss in power-down} 2170 1480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1700 0 0 {name=DN
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1700 0 0 {name=l137 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2100 1670 2 0 {name=l138 sig_type=std_logic lab=drv}
C {lab_pin.sym} 2100 1730 2 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1700 2 0 {name=l140 sig_type=std_logic lab=vss}
T {rated L} 2170 1680 0 0 0.20 0.20 {layer=8}
T {ready delay} 2560 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/rhigh.sym} 2600 -100 0 0 {name=Rd1
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 -130 2 0 {name=l141 sig_type=std_logic lab=drv}
C {lab_pin.sym} 2600 -70 2 0 {name=l142 sig_type=std_logic lab=rd1}
T {Rd, five units, 135 um in all} 2690 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 2600 100 0 0 {name=Rd2
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 70 2 0 {name=l143 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 2600 130 2 0 {name=l144 sig_type=std_logic lab=rd2}
T {Rd unit} 2690 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 2600 300 0 0 {name=Rd3
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 270 2 0 {name=l145 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 2600 330 2 0 {name=l146 sig_type=std_logic lab=rd3}
T {Rd unit} 2690 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 2600 500 0 0 {name=Rd4
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 470 2 0 {name=l147 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 2600 530 2 0 {name=l148 sig_type=std_logic lab=rd4}
T {Rd unit} 2690 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rhigh.sym} 2600 700 0 0 {name=Rd5
w=0.5e-6
l=27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 670 2 0 {name=l149 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 2600 730 2 0 {name=l150 sig_type=std_logic lab=cd}
T {Rd unit} 2690 680 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2600 900 0 0 {name=Cd
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2600 870 2 0 {name=l151 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2600 930 2 0 {name=l152 sig_type=std_logic lab=vss}
T {0.94 pF, Rd x Cd about 0.4 us} 2690 880 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1100 0 0 {name=Ncd
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1100 0 0 {name=l153 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2620 1070 2 0 {name=l154 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2620 1130 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1100 2 0 {name=l156 sig_type=std_logic lab=vss}
T {clears Cd on disable} 2690 1080 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1300 0 0 {name=Ncs
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1300 0 0 {name=lNcsg sig_type=std_logic lab=sl}
C {lab_pin.sym} 2620 1270 2 0 {name=lNcsd sig_type=std_logic lab=cd}
C {lab_pin.sym} 2620 1300 2 0 {name=lNcsb sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1330 2 0 {name=lNcss sig_type=std_logic lab=vss}
T {empties Cd on any supply\ntrip, 1 pF in under 20 ns} 2690 1280 0 0 0.20 0.20 {layer=8}
T {Schmitt trigger} 3080 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -100 0 0 {name=SP1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3100 -100 0 0 {name=l157 sig_type=std_logic lab=cd}
C {lab_pin.sym} 3140 -130 2 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 -100 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 -70 2 0 {name=l160 sig_type=std_logic lab=sp}
T {input stack} 3210 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 100 0 0 {name=SP2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3100 100 0 0 {name=l161 sig_type=std_logic lab=cd}
C {lab_pin.sym} 3140 70 2 0 {name=l162 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3140 100 2 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 130 2 0 {name=l164 sig_type=std_logic lab=sd}
T {input stack} 3210 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 300 0 0 {name=SP3
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3100 300 0 0 {name=l165 sig_type=std_logic lab=sd}
C {lab_pin.sym} 3140 270 2 0 {name=l166 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3140 300 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 330 2 0 {name=l168 sig_type=std_logic lab=vss}
T {hysteresis feedback} 3210 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 500 0 0 {name=SN1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3100 500 0 0 {name=l169 sig_type=std_logic lab=cd}
C {lab_pin.sym} 3140 470 2 0 {name=l170 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3140 530 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 500 2 0 {name=l172 sig_type=std_logic lab=vss}
T {input stack} 3210 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 700 0 0 {name=SN2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3100 700 0 0 {name=l173 sig_type=std_logic lab=cd}
C {lab_pin.sym} 3140 670 2 0 {name=l174 sig_type=std_logic lab=sd}
C {lab_pin.sym} 3140 730 2 0 {name=l175 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3140 700 2 0 {name=l176 sig_type=std_logic lab=vss}
T {input stack} 3210 680 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 900 0 0 {name=SN3
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3100 900 0 0 {name=l177 sig_type=std_logic lab=sd}
C {lab_pin.sym} 3140 870 2 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 930 2 0 {name=l179 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3140 900 2 0 {name=l180 sig_type=std_logic lab=vss}
T {hysteresis feedback} 3210 880 0 0 0.20 0.20 {layer=8}
T {ready output} 3600 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -100 0 0 {name=OP1
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -100 0 0 {name=l181 sig_type=std_logic lab=sd}
C {lab_pin.sym} 3660 -130 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3660 -100 2 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3660 -70 2 0 {name=l184 sig_type=std_logic lab=o1}
T {NOR3 of sd, sl, en_b} 3730 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 100 0 0 {name=OP2
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 100 0 0 {name=l185 sig_type=std_logic lab=sl}
C {lab_pin.sym} 3660 70 2 0 {name=l186 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3660 100 2 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3660 130 2 0 {name=l188 sig_type=std_logic lab=o2}
T {series stack, 4x width} 3730 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 300 0 0 {name=OP3
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 300 0 0 {name=l189 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3660 270 2 0 {name=l190 sig_type=std_logic lab=o2}
C {lab_pin.sym} 3660 300 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3660 330 2 0 {name=l192 sig_type=std_logic lab=ready}
T {en_b nearest the output} 3730 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 -100 0 0 {name=Ho1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4140 -100 0 0 {name=lHo1g sig_type=std_logic lab=en_i}
C {lab_pin.sym} 4180 -130 2 0 {name=lHo1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -100 2 0 {name=lHo1b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -70 2 0 {name=lHo1s sig_type=std_logic lab=o1}
T {holds o1 at vdd when disabled; 1u, as its\nturn-off charge lifts o1 on enable} 4250 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 100 0 0 {name=Ho2
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4140 100 0 0 {name=lHo2g sig_type=std_logic lab=en_i}
C {lab_pin.sym} 4180 70 2 0 {name=lHo2d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 100 2 0 {name=lHo2b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 130 2 0 {name=lHo2s sig_type=std_logic lab=o2}
T {holds o2 at vdd when disabled,\nas wide as OP2, whose gate kicks it} 4250 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 500 0 0 {name=ON1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 500 0 0 {name=l193 sig_type=std_logic lab=sd}
C {lab_pin.sym} 3660 470 2 0 {name=l194 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3660 530 2 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 500 2 0 {name=l196 sig_type=std_logic lab=vss}
T {rated L} 3730 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 700 0 0 {name=ON2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 700 0 0 {name=l197 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3660 670 2 0 {name=l198 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3660 730 2 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 700 2 0 {name=l200 sig_type=std_logic lab=vss}
T {ready falls with en_b} 3730 680 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 900 0 0 {name=ON3
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 900 0 0 {name=l201 sig_type=std_logic lab=sl}
C {lab_pin.sym} 3660 870 2 0 {name=l202 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3660 930 2 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 900 2 0 {name=l204 sig_type=std_logic lab=vss}
T {ready low while the supply is low} 3730 880 0 0 0.20 0.20 {layer=8}
