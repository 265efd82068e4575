v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_mirror.sch  Licta four-leg cascoded output mirror
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {ports} -380 -150 0 0 0.35 0.35 {layer=4}
T {Every hv device is at the rated length or longer
because gates see the full 3.6 V supply.} -380 340 0 0 0.20 0.20 {layer=8}
T {output legs} -40 -140 0 0 0.35 0.35 {layer=4}
T {40 um2, 1.5% 3-sigma pair
same unit as core P2} 160 -30 0 0 0.20 0.20 {layer=8}
T {low VSG, keeps headroom
to vdd - 1.4 V} 160 330 0 0 0.20 0.20 {layer=8}
T {copy of leg 0} 560 -20 0 0 0.20 0.20 {layer=8}
T {copy of leg 0} 560 340 0 0 0.20 0.20 {layer=8}
T {copy of leg 0} 960 -20 0 0 0.20 0.20 {layer=8}
T {copy of leg 0} 960 340 0 0 0.20 0.20 {layer=8}
T {copy of leg 0} 1360 -20 0 0 0.20 0.20 {layer=8}
T {copy of leg 0} 1360 340 0 0 0.20 0.20 {layer=8}
T {pc clamp} 1580 -140 0 0 0.35 0.35 {layer=4}
T {pc to vdd in
power-down} 1780 -30 0 0 0.20 0.20 {layer=8}
T {cascode bias} 2040 -140 0 0 0.35 0.35 {layer=4}
T {pg copy for the bias} 2240 -20 0 0 0.20 0.20 {layer=8}
T {diode, matches Nk} 2060 560 0 0 0.20 0.20 {layer=8}
T {holds f low
in power-down} 2380 560 0 0 0.20 0.20 {layer=8}
T {1:1 sink of
the pg copy} 2700 560 0 0 0.20 0.20 {layer=8}
T {Rb, four rhigh units
about 57 kohm} 2840 90 0 0 0.20 0.20 {layer=8}
T {leg cascode replica
same I and well
x = vdd - I*Rb} 3180 330 0 0 0.20 0.20 {layer=8}
T {pc runs to
four legs} 3280 480 0 0 0.20 0.20 {layer=8}
N 20 -30 20 -50 {lab=vdd}
N -20 0 -40 0 {lab=pg}
N 20 0 90 0 {lab=vdd}
N 20 390 20 410 {lab=iout0}
N -20 360 -40 360 {lab=pc}
N 20 360 90 360 {lab=vdd}
N 20 30 20 180 {lab=x0}
N 20 180 20 330 {lab=x0}
N 420 -30 420 -50 {lab=vdd}
N 380 0 360 0 {lab=pg}
N 420 0 490 0 {lab=vdd}
N 420 390 420 410 {lab=iout1}
N 380 360 360 360 {lab=pc}
N 420 360 490 360 {lab=vdd}
N 420 30 420 180 {lab=x1}
N 420 180 420 330 {lab=x1}
N 820 -30 820 -50 {lab=vdd}
N 780 0 760 0 {lab=pg}
N 820 0 890 0 {lab=vdd}
N 820 390 820 410 {lab=iout2}
N 780 360 760 360 {lab=pc}
N 820 360 890 360 {lab=vdd}
N 820 30 820 180 {lab=x2}
N 820 180 820 330 {lab=x2}
N 1220 -30 1220 -50 {lab=vdd}
N 1180 0 1160 0 {lab=pg}
N 1220 0 1290 0 {lab=vdd}
N 1220 390 1220 410 {lab=iout3}
N 1180 360 1160 360 {lab=pc}
N 1220 360 1290 360 {lab=vdd}
N 1220 30 1220 180 {lab=x3}
N 1220 180 1220 330 {lab=x3}
N 1640 -30 1640 -50 {lab=vdd}
N 1640 30 1640 50 {lab=pc}
N 1600 0 1580 0 {lab=off_b}
N 1640 0 1710 0 {lab=vdd}
N 2100 -30 2100 -50 {lab=vdd}
N 2060 0 2040 0 {lab=pg}
N 2100 0 2170 0 {lab=vdd}
N 2100 510 2100 530 {lab=vss}
N 2100 480 2170 480 {lab=vss}
N 2420 510 2420 530 {lab=vss}
N 2380 480 2360 480 {lab=off}
N 2420 480 2490 480 {lab=vss}
N 2740 510 2740 530 {lab=vss}
N 2740 480 2810 480 {lab=vss}
N 2100 30 2100 200 {lab=f}
N 2100 200 2100 400 {lab=f}
N 2100 400 2100 450 {lab=f}
N 2060 480 2060 400 {lab=f}
N 2060 400 2100 400 {lab=f}
N 2100 400 2420 400 {lab=f}
N 2420 400 2700 400 {lab=f}
N 2420 400 2420 450 {lab=f}
N 2700 400 2700 480 {lab=f}
N 3040 10 3040 40 {lab=rb1}
N 3040 100 3040 130 {lab=rb2}
N 3040 190 3040 220 {lab=rb3}
N 3040 360 3110 360 {lab=vdd}
N 3040 250 3040 330 {lab=a}
N 3040 390 3040 420 {lab=pc}
N 3000 360 2980 360 {lab=pc}
N 2980 360 2980 420 {lab=pc}
N 2740 450 2740 420 {lab=pc}
N 2740 420 2980 420 {lab=pc}
N 2980 420 3040 420 {lab=pc}
N 3040 420 3200 420 {lab=pc}
N 3200 420 3200 450 {lab=pc}
N 3200 420 3260 420 {lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M0
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=C0
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 360 0 0 {name=C1
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M2
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 360 0 0 {name=C2
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M3
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 360 0 0 {name=C3
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=Mf
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 480 0 0 {name=Nd
w=4u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 480 0 0 {name=Nk
w=4u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 3040 -20 0 0 {name=Rb1
w=1e-6
l=9.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 3040 70 0 0 {name=Rb2
w=1e-6
l=9.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 3040 160 0 0 {name=Rb3
w=1e-6
l=9.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 3040 250 0 0 {name=Rb4
w=1e-6
l=9.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 360 0 0 {name=Mpc
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 0 0 0 {name=Mcl
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 480 0 0 {name=Ncl
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 3200 480 0 0 {name=Cw model=cparasitic C=20f spiceprefix=X}
C {iopin.sym} -340 -80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p3 lab=pg}
C {ipin.sym} -300 40 0 0 {name=p4 lab=off}
C {ipin.sym} -300 80 0 0 {name=p5 lab=off_b}
C {opin.sym} -340 120 0 0 {name=p6 lab=iout0}
C {opin.sym} -340 160 0 0 {name=p7 lab=iout1}
C {opin.sym} -340 200 0 0 {name=p8 lab=iout2}
C {opin.sym} -340 240 0 0 {name=p9 lab=iout3}
C {lab_pin.sym} 20 -50 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 90 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 410 2 0 {name=l13 sig_type=std_logic lab=iout0}
C {lab_pin.sym} -40 360 0 0 {name=l14 sig_type=std_logic lab=pc}
C {lab_pin.sym} 90 360 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 2 0 {name=l16 sig_type=std_logic lab=x0}
C {lab_pin.sym} 420 -50 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 490 0 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 410 2 0 {name=l20 sig_type=std_logic lab=iout1}
C {lab_pin.sym} 360 360 0 0 {name=l21 sig_type=std_logic lab=pc}
C {lab_pin.sym} 490 360 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 180 2 0 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 820 -50 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 890 0 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 410 2 0 {name=l27 sig_type=std_logic lab=iout2}
C {lab_pin.sym} 760 360 0 0 {name=l28 sig_type=std_logic lab=pc}
C {lab_pin.sym} 890 360 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 180 2 0 {name=l30 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 -50 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 0 0 0 {name=l32 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1290 0 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 410 2 0 {name=l34 sig_type=std_logic lab=iout3}
C {lab_pin.sym} 1160 360 0 0 {name=l35 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1290 360 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 180 2 0 {name=l37 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1640 -50 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 50 2 0 {name=l39 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 0 0 0 {name=l40 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1710 0 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -50 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 0 0 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2170 0 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 530 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2170 480 2 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 530 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 480 0 0 {name=l48 sig_type=std_logic lab=off}
C {lab_pin.sym} 2490 480 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 530 2 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2810 480 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 200 2 0 {name=l52 sig_type=std_logic lab=f}
C {lab_pin.sym} 3040 -50 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3040 10 0 0 {name=l54 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 3040 100 0 0 {name=l55 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 3040 190 0 0 {name=l56 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 3040 280 0 0 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 3110 360 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 420 2 0 {name=l59 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3200 510 0 0 {name=l60 sig_type=std_logic lab=vss}
