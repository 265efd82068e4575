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
T {ports} -400 -230 0 0 0.35 0.35 {layer=4}
C {iopin.sym} -360 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -320 -80 0 0 {name=p3 lab=pg}
C {opin.sym} -360 -40 0 0 {name=p4 lab=pc}
C {ipin.sym} -320 0 0 0 {name=p5 lab=off}
C {ipin.sym} -320 40 0 0 {name=p6 lab=off_b}
C {opin.sym} -360 80 0 0 {name=p7 lab=iout0}
C {opin.sym} -360 120 0 0 {name=p8 lab=iout1}
C {opin.sym} -360 160 0 0 {name=p9 lab=iout2}
C {opin.sym} -360 200 0 0 {name=p10 lab=iout3}
T {Every hv device is at the rated length or longer because gates see the full 3.6 V supply.} -400 700 0 0 0.20 0.20 {layer=8}
T {Rb is rppd (+170 ppm/K). Each mirror then keeps vds = I x Rb, which grows with the current and
slightly when hot, so vds - vdsat stays above 0.15 V at every corner. An rhigh Rb lost a third
of its drop at 125 C and left M0 to M3 in triode at fast_hot.} -400 760 0 0 0.20 0.20 {layer=8}
T {leg 0} -40 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M0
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
C {lab_pin.sym} 20 -70 2 0 {name=l4 sig_type=std_logic lab=x0}
T {40 um2, 1.5% 3-sigma pair,
same unit as core P2} 90 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=C0
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 70 2 0 {name=l6 sig_type=std_logic lab=x0}
C {lab_pin.sym} 20 100 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 130 2 0 {name=l8 sig_type=std_logic lab=iout0}
T {low VSG keeps headroom
to vdd - 1.4 V} 90 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=H0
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
C {lab_pin.sym} 20 330 2 0 {name=l12 sig_type=std_logic lab=x0}
T {holds x0 at vdd in power-down} 90 280 0 0 0.20 0.20 {layer=8}
T {leg 1} 480 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 0 {name=M1
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -100 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 -130 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -100 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -70 2 0 {name=l16 sig_type=std_logic lab=x1}
T {copy of leg 0} 610 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=C1
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 100 0 0 {name=l17 sig_type=std_logic lab=pc}
C {lab_pin.sym} 540 70 2 0 {name=l18 sig_type=std_logic lab=x1}
C {lab_pin.sym} 540 100 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 130 2 0 {name=l20 sig_type=std_logic lab=iout1}
T {copy of leg 0} 610 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 300 0 0 {name=H1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 300 0 0 {name=l21 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 540 270 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 300 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 330 2 0 {name=l24 sig_type=std_logic lab=x1}
T {holds x1 at vdd in power-down} 610 280 0 0 0.20 0.20 {layer=8}
T {leg 2} 1000 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -100 0 0 {name=M2
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -100 0 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 -130 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -100 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -70 2 0 {name=l28 sig_type=std_logic lab=x2}
T {copy of leg 0} 1130 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 100 0 0 {name=C2
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 100 0 0 {name=l29 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1060 70 2 0 {name=l30 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 100 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 130 2 0 {name=l32 sig_type=std_logic lab=iout2}
T {copy of leg 0} 1130 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 300 0 0 {name=H2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 300 0 0 {name=l33 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1060 270 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 300 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 330 2 0 {name=l36 sig_type=std_logic lab=x2}
T {holds x2 at vdd in power-down} 1130 280 0 0 0.20 0.20 {layer=8}
T {leg 3} 1520 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -100 0 0 {name=M3
w=10u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -100 0 0 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 -130 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -100 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -70 2 0 {name=l40 sig_type=std_logic lab=x3}
T {copy of leg 0} 1650 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 100 0 0 {name=C3
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 100 0 0 {name=l41 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 70 2 0 {name=l42 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1580 100 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 130 2 0 {name=l44 sig_type=std_logic lab=iout3}
T {copy of leg 0} 1650 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 300 0 0 {name=H3
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 300 0 0 {name=l45 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1580 270 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 300 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 330 2 0 {name=l48 sig_type=std_logic lab=x3}
T {holds x3 at vdd in power-down} 1650 280 0 0 0.20 0.20 {layer=8}
T {cascode bias} 2040 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -200 0 0 {name=MfA
w=5u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -200 0 0 {name=l49 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2100 -230 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -200 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -170 2 0 {name=l52 sig_type=std_logic lab=fm}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -100 0 0 {name=MfB
w=5u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -100 0 0 {name=l49b sig_type=std_logic lab=pg}
C {lab_pin.sym} 2100 -130 2 0 {name=l50b sig_type=std_logic lab=fm}
C {lab_pin.sym} 2100 -100 2 0 {name=l51b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -70 2 0 {name=l52b sig_type=std_logic lab=f}
T {two P2 units in series, one each way,
a quarter of a leg (2.5 uA)} 2170 -160 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -400 0 0 {name=Hf
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -400 0 0 {name=lhfg sig_type=std_logic lab=off_b}
C {lab_pin.sym} 2100 -430 2 0 {name=lhfs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -400 2 0 {name=lhfb sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -370 2 0 {name=lhfd sig_type=std_logic lab=fm}
T {holds fm at vdd in power-down} 2170 -420 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 100 0 0 {name=Nd
w=1u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 100 0 0 {name=l53 sig_type=std_logic lab=f}
C {lab_pin.sym} 2100 70 2 0 {name=l54 sig_type=std_logic lab=f}
C {lab_pin.sym} 2100 130 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 100 2 0 {name=l56 sig_type=std_logic lab=vss}
T {diode at 2.5 uA, matches Nk} 2170 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 300 0 0 {name=Nk
w=1u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 300 0 0 {name=l57 sig_type=std_logic lab=f}
C {lab_pin.sym} 2100 270 2 0 {name=l58 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2100 330 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 300 2 0 {name=l60 sig_type=std_logic lab=vss}
T {1:1 sink of the pg copy} 2170 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 500 0 0 {name=Mpc
w=1u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 500 0 0 {name=l61 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2100 470 2 0 {name=l62 sig_type=std_logic lab=a}
C {lab_pin.sym} 2100 500 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 530 2 0 {name=l64 sig_type=std_logic lab=pc}
T {leg cascode replica at a quarter
of its width and current, x = vdd - I Rb} 2170 480 0 0 0.20 0.20 {layer=8}
T {Rb, about 350 kohm at 2.5 uA: each mirror PMOS keeps
about 0.9 V, near P2, which moved the legs from -0.4% to
-0.2% of the core arm} 2560 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/rppd.sym} 2600 -100 0 0 {name=Rb1
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 -130 2 0 {name=lrb0t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 -70 2 0 {name=lrb0b sig_type=std_logic lab=rb1}
T {rppd unit} 2690 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 2600 100 0 0 {name=Rb2
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 70 2 0 {name=lrb1t sig_type=std_logic lab=rb1}
C {lab_pin.sym} 2600 130 2 0 {name=lrb1b sig_type=std_logic lab=rb2}
T {rppd unit} 2690 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 2600 300 0 0 {name=Rb3
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 270 2 0 {name=lrb2t sig_type=std_logic lab=rb2}
C {lab_pin.sym} 2600 330 2 0 {name=lrb2b sig_type=std_logic lab=rb3}
T {rppd unit} 2690 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 2600 500 0 0 {name=Rb4
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 470 2 0 {name=lrb3t sig_type=std_logic lab=rb3}
C {lab_pin.sym} 2600 530 2 0 {name=lrb3b sig_type=std_logic lab=rb4}
T {rppd unit} 2690 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 2800 -100 0 0 {name=Rb5
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 -130 2 0 {name=lrb4t sig_type=std_logic lab=rb4}
C {lab_pin.sym} 2800 -70 2 0 {name=lrb4b sig_type=std_logic lab=rb5}
T {rppd unit} 2890 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 2800 100 0 0 {name=Rb6
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 70 2 0 {name=lrb5t sig_type=std_logic lab=rb5}
C {lab_pin.sym} 2800 130 2 0 {name=lrb5b sig_type=std_logic lab=rb6}
T {rppd unit} 2890 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 2800 300 0 0 {name=Rb7
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 270 2 0 {name=lrb6t sig_type=std_logic lab=rb6}
C {lab_pin.sym} 2800 330 2 0 {name=lrb6b sig_type=std_logic lab=rb7}
T {rppd unit} 2890 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 2800 500 0 0 {name=Rb8
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 470 2 0 {name=lrb7t sig_type=std_logic lab=rb7}
C {lab_pin.sym} 2800 530 2 0 {name=lrb7b sig_type=std_logic lab=rb8}
T {rppd unit} 2890 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3000 -100 0 0 {name=Rb9
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 -130 2 0 {name=lrb8t sig_type=std_logic lab=rb8}
C {lab_pin.sym} 3000 -70 2 0 {name=lrb8b sig_type=std_logic lab=rb9}
T {rppd unit} 3090 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3000 100 0 0 {name=Rb10
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 70 2 0 {name=lrb9t sig_type=std_logic lab=rb9}
C {lab_pin.sym} 3000 130 2 0 {name=lrb9b sig_type=std_logic lab=rb10}
T {rppd unit} 3090 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3000 300 0 0 {name=Rb11
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 270 2 0 {name=lrb10t sig_type=std_logic lab=rb10}
C {lab_pin.sym} 3000 330 2 0 {name=lrb10b sig_type=std_logic lab=rb11}
T {rppd unit} 3090 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3000 500 0 0 {name=Rb12
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 470 2 0 {name=lrb11t sig_type=std_logic lab=rb11}
C {lab_pin.sym} 3000 530 2 0 {name=lrb11b sig_type=std_logic lab=rb12}
T {rppd unit} 3090 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3200 -100 0 0 {name=Rb13
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3200 -130 2 0 {name=lrb12t sig_type=std_logic lab=rb12}
C {lab_pin.sym} 3200 -70 2 0 {name=lrb12b sig_type=std_logic lab=rb13}
T {rppd unit} 3290 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3200 100 0 0 {name=Rb14
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3200 70 2 0 {name=lrb13t sig_type=std_logic lab=rb13}
C {lab_pin.sym} 3200 130 2 0 {name=lrb13b sig_type=std_logic lab=rb14}
T {rppd unit} 3290 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3200 300 0 0 {name=Rb15
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3200 270 2 0 {name=lrb14t sig_type=std_logic lab=rb14}
C {lab_pin.sym} 3200 330 2 0 {name=lrb14b sig_type=std_logic lab=rb15}
T {rppd unit} 3290 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3200 500 0 0 {name=Rb16
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3200 470 2 0 {name=lrb15t sig_type=std_logic lab=rb15}
C {lab_pin.sym} 3200 530 2 0 {name=lrb15b sig_type=std_logic lab=rb16}
T {rppd unit} 3290 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3400 -100 0 0 {name=Rb17
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 -130 2 0 {name=lrb16t sig_type=std_logic lab=rb16}
C {lab_pin.sym} 3400 -70 2 0 {name=lrb16b sig_type=std_logic lab=rb17}
T {rppd unit} 3490 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3400 100 0 0 {name=Rb18
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 70 2 0 {name=lrb17t sig_type=std_logic lab=rb17}
C {lab_pin.sym} 3400 130 2 0 {name=lrb17b sig_type=std_logic lab=rb18}
T {rppd unit} 3490 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3400 300 0 0 {name=Rb19
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 270 2 0 {name=lrb18t sig_type=std_logic lab=rb18}
C {lab_pin.sym} 3400 330 2 0 {name=lrb18b sig_type=std_logic lab=rb19}
T {rppd unit} 3490 280 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3400 500 0 0 {name=Rb20
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 470 2 0 {name=lrb19t sig_type=std_logic lab=rb19}
C {lab_pin.sym} 3400 530 2 0 {name=lrb19b sig_type=std_logic lab=rb20}
T {rppd unit} 3490 480 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3600 -100 0 0 {name=Rb21
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3600 -130 2 0 {name=lrb20t sig_type=std_logic lab=rb20}
C {lab_pin.sym} 3600 -70 2 0 {name=lrb20b sig_type=std_logic lab=rb21}
T {rppd unit} 3690 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3600 100 0 0 {name=Rb22
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3600 70 2 0 {name=lrb21t sig_type=std_logic lab=rb21}
C {lab_pin.sym} 3600 130 2 0 {name=lrb21b sig_type=std_logic lab=rb22}
T {rppd unit} 3690 80 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/rppd.sym} 3600 300 0 0 {name=Rb23
w=0.5e-6
l=29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3600 270 2 0 {name=lrb22t sig_type=std_logic lab=rb22}
C {lab_pin.sym} 3600 330 2 0 {name=lrb22b sig_type=std_logic lab=a}
T {rppd unit} 3690 280 0 0 0.20 0.20 {layer=8}
T {power-down} 3480 -230 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -100 0 0 {name=Mcl
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3500 -100 0 0 {name=l73 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 3540 -130 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 -100 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 -70 2 0 {name=l76 sig_type=std_logic lab=pc}
T {pc to vdd in power-down} 3610 -120 0 0 0.20 0.20 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 100 0 0 {name=Ncl
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3500 100 0 0 {name=l77 sig_type=std_logic lab=off}
C {lab_pin.sym} 3540 70 2 0 {name=l78 sig_type=std_logic lab=f}
C {lab_pin.sym} 3540 130 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 100 2 0 {name=l80 sig_type=std_logic lab=vss}
T {holds f low in power-down} 3610 80 0 0 0.20 0.20 {layer=8}
