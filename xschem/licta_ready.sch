v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_ready.sch   Ready flag after the bias settles
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=Mc1
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=Mc2
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=Ns
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=Nr
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Msw
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 20 -20 0 0 {name=Rs
w=0.5e-6
l=162e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=Ncm
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=AP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -300 0 0 {name=AP2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -300 0 0 {name=AP3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 200 0 0 {name=AN1
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 400 0 0 {name=AN2
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 600 0 0 {name=AN3
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=DP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=DN
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2300 -20 0 0 {name=Rd
w=0.5e-6
l=135e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 2300 200 0 0 {name=Cd
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 200 0 0 {name=Ncd
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=SP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -300 0 0 {name=SP2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 -300 0 0 {name=SP3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 200 0 0 {name=SN1
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 200 0 0 {name=SN2
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 200 0 0 {name=SN3
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -300 0 0 {name=OP1
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -100 0 0 {name=OP2
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 400 0 0 {name=ON1
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 400 0 0 {name=ON2
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 820 200 0 0 {name=Cw1
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2800 200 0 0 {name=Cw2
model=cparasitic
C=10f
spiceprefix=X
}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -220 0 0 {name=p3 lab=pg}
C {ipin.sym} -360 -180 0 0 {name=p4 lab=en_b}
C {ipin.sym} -360 -140 0 0 {name=p5 lab=en_i}
C {ipin.sym} -360 -100 0 0 {name=p6 lab=off}
C {ipin.sym} -360 -60 0 0 {name=p7 lab=started}
C {opin.sym} -300 -20 0 0 {name=p8 lab=ready}
T {trip comparator} -40 -520 0 0 0.5 0.5 {layer=4}
T {Two core copies against a half-nominal sink trip cmp near 25 % of the final current.} -40 -460 0 0 0.3 0.3 {layer=8}
N -20 -300 -60 -300 {lab=off}
C {lab_pin.sym} -60 -300 0 0 {name=l1 sig_type=std_logic lab=off}
N 20 -330 20 -360 {lab=vdd}
C {lab_pin.sym} 20 -360 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 -270 20 -240 {lab=rt}
C {lab_pin.sym} 20 -240 0 1 {name=l3 sig_type=std_logic lab=rt}
N 20 -300 100 -300 {lab=vdd}
C {lab_pin.sym} 100 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {opens Rs in power-down} -60 -220 0 0 0.25 0.25 {layer=8}
N 280 -300 240 -300 {lab=pg}
C {lab_pin.sym} 240 -300 0 0 {name=l5 sig_type=std_logic lab=pg}
N 320 -330 320 -360 {lab=vdd}
C {lab_pin.sym} 320 -360 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 320 -270 320 -240 {lab=cmp}
C {lab_pin.sym} 320 -240 0 1 {name=l7 sig_type=std_logic lab=cmp}
N 320 -300 400 -300 {lab=vdd}
C {lab_pin.sym} 400 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {core copy 1 of 2} 240 -220 0 0 0.25 0.25 {layer=8}
N 540 -300 500 -300 {lab=pg}
C {lab_pin.sym} 500 -300 0 0 {name=l9 sig_type=std_logic lab=pg}
N 580 -330 580 -360 {lab=vdd}
C {lab_pin.sym} 580 -360 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 580 -270 580 -240 {lab=cmp}
C {lab_pin.sym} 580 -240 0 1 {name=l11 sig_type=std_logic lab=cmp}
N 580 -300 660 -300 {lab=vdd}
C {lab_pin.sym} 660 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {core copy 2 of 2} 500 -220 0 0 0.25 0.25 {layer=8}
N 20 -50 20 -80 {lab=rt}
C {lab_pin.sym} 20 -80 0 1 {name=l13 sig_type=std_logic lab=rt}
N 20 10 20 40 {lab=nr}
C {lab_pin.sym} 20 40 0 1 {name=l14 sig_type=std_logic lab=nr}
T {480 kohm, about 5 uA at 3.3 V} -40 60 0 0 0.25 0.25 {layer=8}
N -20 200 -60 200 {lab=nr}
C {lab_pin.sym} -60 200 0 0 {name=l15 sig_type=std_logic lab=nr}
N 20 170 20 140 {lab=nr}
C {lab_pin.sym} 20 140 0 1 {name=l16 sig_type=std_logic lab=nr}
N 20 230 20 260 {lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l17 sig_type=std_logic lab=vss}
N 20 200 100 200 {lab=vss}
C {lab_pin.sym} 100 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Rs mirror diode 1:1} -60 280 0 0 0.25 0.25 {layer=8}
N 280 200 240 200 {lab=nr}
C {lab_pin.sym} 240 200 0 0 {name=l19 sig_type=std_logic lab=nr}
N 320 170 320 140 {lab=cmp}
C {lab_pin.sym} 320 140 0 1 {name=l20 sig_type=std_logic lab=cmp}
N 320 230 320 260 {lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l21 sig_type=std_logic lab=vss}
N 320 200 400 200 {lab=vss}
C {lab_pin.sym} 400 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {half-nominal sink} 240 280 0 0 0.25 0.25 {layer=8}
N 540 200 500 200 {lab=off}
C {lab_pin.sym} 500 200 0 0 {name=l23 sig_type=std_logic lab=off}
N 580 170 580 140 {lab=cmp}
C {lab_pin.sym} 580 140 0 1 {name=l24 sig_type=std_logic lab=cmp}
N 580 230 580 260 {lab=vss}
C {lab_pin.sym} 580 260 0 1 {name=l25 sig_type=std_logic lab=vss}
N 580 200 660 200 {lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {holds cmp low when off} 500 280 0 0 0.25 0.25 {layer=8}
T {Ncm and Msw switch on off rather than en_b, because an en_b edge
coupled into pg through the Cgd of Mc1 and Mc2 and moved a leg
before ready fell.} 500 320 0 0 0.25 0.25 {layer=8}
N 820 170 820 140 {lab=cmp}
C {lab_pin.sym} 820 140 0 1 {name=l27 sig_type=std_logic lab=cmp}
N 820 230 820 260 {lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cmp wire load} 760 280 0 0 0.25 0.25 {layer=8}
T {delay enable} 1060 -520 0 0 0.5 0.5 {layer=4}
T {drv stays at vss in power-down and before the trip.
The delay therefore starts once the kick is released.} 1060 -460 0 0 0.3 0.3 {layer=8}
N 1080 -300 1040 -300 {lab=cmp}
C {lab_pin.sym} 1040 -300 0 0 {name=l29 sig_type=std_logic lab=cmp}
N 1120 -330 1120 -360 {lab=vdd}
C {lab_pin.sym} 1120 -360 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 1120 -270 1120 -240 {lab=nd}
C {lab_pin.sym} 1120 -240 0 1 {name=l31 sig_type=std_logic lab=nd}
N 1120 -300 1200 -300 {lab=vdd}
C {lab_pin.sym} 1200 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {NAND3 pull-up} 1040 -220 0 0 0.25 0.25 {layer=8}
N 1340 -300 1300 -300 {lab=started}
C {lab_pin.sym} 1300 -300 0 0 {name=l33 sig_type=std_logic lab=started}
N 1380 -330 1380 -360 {lab=vdd}
C {lab_pin.sym} 1380 -360 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1380 -270 1380 -240 {lab=nd}
C {lab_pin.sym} 1380 -240 0 1 {name=l35 sig_type=std_logic lab=nd}
N 1380 -300 1460 -300 {lab=vdd}
C {lab_pin.sym} 1460 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {NAND3 pull-up} 1300 -220 0 0 0.25 0.25 {layer=8}
N 1600 -300 1560 -300 {lab=en_i}
C {lab_pin.sym} 1560 -300 0 0 {name=l37 sig_type=std_logic lab=en_i}
N 1640 -330 1640 -360 {lab=vdd}
C {lab_pin.sym} 1640 -360 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 1640 -270 1640 -240 {lab=nd}
C {lab_pin.sym} 1640 -240 0 1 {name=l39 sig_type=std_logic lab=nd}
N 1640 -300 1720 -300 {lab=vdd}
C {lab_pin.sym} 1720 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {NAND3 pull-up} 1560 -220 0 0 0.25 0.25 {layer=8}
N 1340 200 1300 200 {lab=cmp}
C {lab_pin.sym} 1300 200 0 0 {name=l41 sig_type=std_logic lab=cmp}
N 1380 170 1380 140 {lab=nd}
C {lab_pin.sym} 1380 140 0 1 {name=l42 sig_type=std_logic lab=nd}
N 1380 230 1380 260 {lab=a1}
C {lab_pin.sym} 1380 260 0 1 {name=l43 sig_type=std_logic lab=a1}
N 1380 200 1460 200 {lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cmp on top} 1300 280 0 0 0.25 0.25 {layer=8}
N 1340 400 1300 400 {lab=started}
C {lab_pin.sym} 1300 400 0 0 {name=l45 sig_type=std_logic lab=started}
N 1380 370 1380 340 {lab=a1}
C {lab_pin.sym} 1380 340 0 1 {name=l46 sig_type=std_logic lab=a1}
N 1380 430 1380 460 {lab=a2}
C {lab_pin.sym} 1380 460 0 1 {name=l47 sig_type=std_logic lab=a2}
N 1380 400 1460 400 {lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {NAND3 stack} 1300 480 0 0 0.25 0.25 {layer=8}
N 1340 600 1300 600 {lab=en_i}
C {lab_pin.sym} 1300 600 0 0 {name=l49 sig_type=std_logic lab=en_i}
N 1380 570 1380 540 {lab=a2}
C {lab_pin.sym} 1380 540 0 1 {name=l50 sig_type=std_logic lab=a2}
N 1380 630 1380 660 {lab=vss}
C {lab_pin.sym} 1380 660 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1380 600 1460 600 {lab=vss}
C {lab_pin.sym} 1460 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {en_i at the foot} 1300 680 0 0 0.25 0.25 {layer=8}
N 1880 -300 1840 -300 {lab=nd}
C {lab_pin.sym} 1840 -300 0 0 {name=l53 sig_type=std_logic lab=nd}
N 1920 -330 1920 -360 {lab=vdd}
C {lab_pin.sym} 1920 -360 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1920 -270 1920 -240 {lab=drv}
C {lab_pin.sym} 1920 -240 0 1 {name=l55 sig_type=std_logic lab=drv}
N 1920 -300 2000 -300 {lab=vdd}
C {lab_pin.sym} 2000 -300 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {drv inverter} 1840 -220 0 0 0.25 0.25 {layer=8}
N 1880 200 1840 200 {lab=nd}
C {lab_pin.sym} 1840 200 0 0 {name=l57 sig_type=std_logic lab=nd}
N 1920 170 1920 140 {lab=drv}
C {lab_pin.sym} 1920 140 0 1 {name=l58 sig_type=std_logic lab=drv}
N 1920 230 1920 260 {lab=vss}
C {lab_pin.sym} 1920 260 0 1 {name=l59 sig_type=std_logic lab=vss}
N 1920 200 2000 200 {lab=vss}
C {lab_pin.sym} 2000 200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {drv inverter} 1840 280 0 0 0.25 0.25 {layer=8}
T {RC delay} 2260 -520 0 0 0.5 0.5 {layer=4}
T {Rd x Cd is about 0.4 us at typical.} 2260 -460 0 0 0.3 0.3 {layer=8}
N 2300 -50 2300 -80 {lab=drv}
C {lab_pin.sym} 2300 -80 0 1 {name=l61 sig_type=std_logic lab=drv}
N 2300 10 2300 40 {lab=cd}
C {lab_pin.sym} 2300 40 0 1 {name=l62 sig_type=std_logic lab=cd}
T {400 kohm} 2240 60 0 0 0.25 0.25 {layer=8}
N 2300 170 2300 140 {lab=cd}
C {lab_pin.sym} 2300 140 0 1 {name=l63 sig_type=std_logic lab=cd}
N 2300 230 2300 260 {lab=vss}
C {lab_pin.sym} 2300 260 0 1 {name=l64 sig_type=std_logic lab=vss}
T {0.94 pF MIM} 2240 280 0 0 0.25 0.25 {layer=8}
N 2520 200 2480 200 {lab=en_b}
C {lab_pin.sym} 2480 200 0 0 {name=l65 sig_type=std_logic lab=en_b}
N 2560 170 2560 140 {lab=cd}
C {lab_pin.sym} 2560 140 0 1 {name=l66 sig_type=std_logic lab=cd}
N 2560 230 2560 260 {lab=vss}
C {lab_pin.sym} 2560 260 0 1 {name=l67 sig_type=std_logic lab=vss}
N 2560 200 2640 200 {lab=vss}
C {lab_pin.sym} 2640 200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {clears Cd in power-down} 2480 280 0 0 0.25 0.25 {layer=8}
N 2800 170 2800 140 {lab=cd}
C {lab_pin.sym} 2800 140 0 1 {name=l69 sig_type=std_logic lab=cd}
N 2800 230 2800 260 {lab=vss}
C {lab_pin.sym} 2800 260 0 1 {name=l70 sig_type=std_logic lab=vss}
T {cd wire load} 2740 280 0 0 0.25 0.25 {layer=8}
T {Schmitt trigger} 3160 -520 0 0 0.5 0.5 {layer=4}
T {One clean edge from the slow RC ramp} 3160 -460 0 0 0.3 0.3 {layer=8}
N 3180 -300 3140 -300 {lab=cd}
C {lab_pin.sym} 3140 -300 0 0 {name=l71 sig_type=std_logic lab=cd}
N 3220 -330 3220 -360 {lab=vdd}
C {lab_pin.sym} 3220 -360 0 1 {name=l72 sig_type=std_logic lab=vdd}
N 3220 -270 3220 -240 {lab=sp}
C {lab_pin.sym} 3220 -240 0 1 {name=l73 sig_type=std_logic lab=sp}
N 3220 -300 3300 -300 {lab=vdd}
C {lab_pin.sym} 3300 -300 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {Schmitt pull-up} 3140 -220 0 0 0.25 0.25 {layer=8}
N 3440 -300 3400 -300 {lab=cd}
C {lab_pin.sym} 3400 -300 0 0 {name=l75 sig_type=std_logic lab=cd}
N 3480 -330 3480 -360 {lab=sp}
C {lab_pin.sym} 3480 -360 0 1 {name=l76 sig_type=std_logic lab=sp}
N 3480 -270 3480 -240 {lab=sd}
C {lab_pin.sym} 3480 -240 0 1 {name=l77 sig_type=std_logic lab=sd}
N 3480 -300 3560 -300 {lab=vdd}
C {lab_pin.sym} 3560 -300 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {Schmitt pull-up} 3400 -220 0 0 0.25 0.25 {layer=8}
N 3700 -300 3660 -300 {lab=sd}
C {lab_pin.sym} 3660 -300 0 0 {name=l79 sig_type=std_logic lab=sd}
N 3740 -330 3740 -360 {lab=sp}
C {lab_pin.sym} 3740 -360 0 1 {name=l80 sig_type=std_logic lab=sp}
N 3740 -270 3740 -240 {lab=vss}
C {lab_pin.sym} 3740 -240 0 1 {name=l81 sig_type=std_logic lab=vss}
N 3740 -300 3820 -300 {lab=vdd}
C {lab_pin.sym} 3820 -300 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {feedback} 3660 -220 0 0 0.25 0.25 {layer=8}
N 3180 200 3140 200 {lab=cd}
C {lab_pin.sym} 3140 200 0 0 {name=l83 sig_type=std_logic lab=cd}
N 3220 170 3220 140 {lab=sn}
C {lab_pin.sym} 3220 140 0 1 {name=l84 sig_type=std_logic lab=sn}
N 3220 230 3220 260 {lab=vss}
C {lab_pin.sym} 3220 260 0 1 {name=l85 sig_type=std_logic lab=vss}
N 3220 200 3300 200 {lab=vss}
C {lab_pin.sym} 3300 200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Schmitt pull-down} 3140 280 0 0 0.25 0.25 {layer=8}
N 3440 200 3400 200 {lab=cd}
C {lab_pin.sym} 3400 200 0 0 {name=l87 sig_type=std_logic lab=cd}
N 3480 170 3480 140 {lab=sd}
C {lab_pin.sym} 3480 140 0 1 {name=l88 sig_type=std_logic lab=sd}
N 3480 230 3480 260 {lab=sn}
C {lab_pin.sym} 3480 260 0 1 {name=l89 sig_type=std_logic lab=sn}
N 3480 200 3560 200 {lab=vss}
C {lab_pin.sym} 3560 200 0 1 {name=l90 sig_type=std_logic lab=vss}
T {Schmitt pull-down} 3400 280 0 0 0.25 0.25 {layer=8}
N 3700 200 3660 200 {lab=sd}
C {lab_pin.sym} 3660 200 0 0 {name=l91 sig_type=std_logic lab=sd}
N 3740 170 3740 140 {lab=vdd}
C {lab_pin.sym} 3740 140 0 1 {name=l92 sig_type=std_logic lab=vdd}
N 3740 230 3740 260 {lab=sn}
C {lab_pin.sym} 3740 260 0 1 {name=l93 sig_type=std_logic lab=sn}
N 3740 200 3820 200 {lab=vss}
C {lab_pin.sym} 3820 200 0 1 {name=l94 sig_type=std_logic lab=vss}
T {feedback} 3660 280 0 0 0.25 0.25 {layer=8}
T {ready output} 4060 -520 0 0 0.5 0.5 {layer=4}
T {NOR of sd and en_b. ready falls one gate after en_b.} 4060 -460 0 0 0.3 0.3 {layer=8}
N 4080 -300 4040 -300 {lab=sd}
C {lab_pin.sym} 4040 -300 0 0 {name=l95 sig_type=std_logic lab=sd}
N 4120 -330 4120 -360 {lab=vdd}
C {lab_pin.sym} 4120 -360 0 1 {name=l96 sig_type=std_logic lab=vdd}
N 4120 -270 4120 -240 {lab=o1}
C {lab_pin.sym} 4120 -240 0 1 {name=l97 sig_type=std_logic lab=o1}
N 4120 -300 4200 -300 {lab=vdd}
C {lab_pin.sym} 4200 -300 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {wide series pull-up} 4040 -220 0 0 0.25 0.25 {layer=8}
N 4080 -100 4040 -100 {lab=en_b}
C {lab_pin.sym} 4040 -100 0 0 {name=l99 sig_type=std_logic lab=en_b}
N 4120 -130 4120 -160 {lab=o1}
C {lab_pin.sym} 4120 -160 0 1 {name=l100 sig_type=std_logic lab=o1}
N 4120 -70 4120 -40 {lab=ready}
C {lab_pin.sym} 4120 -40 0 1 {name=l101 sig_type=std_logic lab=ready}
N 4120 -100 4200 -100 {lab=vdd}
C {lab_pin.sym} 4200 -100 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {wide series pull-up} 4040 -20 0 0 0.25 0.25 {layer=8}
N 4080 400 4040 400 {lab=sd}
C {lab_pin.sym} 4040 400 0 0 {name=l103 sig_type=std_logic lab=sd}
N 4120 370 4120 340 {lab=ready}
C {lab_pin.sym} 4120 340 0 1 {name=l104 sig_type=std_logic lab=ready}
N 4120 430 4120 460 {lab=vss}
C {lab_pin.sym} 4120 460 0 1 {name=l105 sig_type=std_logic lab=vss}
N 4120 400 4200 400 {lab=vss}
C {lab_pin.sym} 4200 400 0 1 {name=l106 sig_type=std_logic lab=vss}
T {NOR pull-down} 4040 480 0 0 0.25 0.25 {layer=8}
N 4340 400 4300 400 {lab=en_b}
C {lab_pin.sym} 4300 400 0 0 {name=l107 sig_type=std_logic lab=en_b}
N 4380 370 4380 340 {lab=ready}
C {lab_pin.sym} 4380 340 0 1 {name=l108 sig_type=std_logic lab=ready}
N 4380 430 4380 460 {lab=vss}
C {lab_pin.sym} 4380 460 0 1 {name=l109 sig_type=std_logic lab=vss}
N 4380 400 4460 400 {lab=vss}
C {lab_pin.sym} 4460 400 0 1 {name=l110 sig_type=std_logic lab=vss}
T {NOR pull-down} 4300 480 0 0 0.25 0.25 {layer=8}
T {OP1 and OP2 are wide to drive the pin inverter plus 50 fF.} 4060 520 0 0 0.25 0.25 {layer=8}
T {Every hv device is at the rated length or longer (0.6 um NMOS, 0.5 um PMOS)
because its gate sees the full 3.6 V supply.} -40 900 0 0 0.3 0.3 {layer=8}
