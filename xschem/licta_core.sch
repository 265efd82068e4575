v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_core.sch      Self-biased VBE/R1 reference core
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 -420 0 0 {name=p1
lab=vdd}
C {iopin.sym} -480 -390 0 0 {name=p2
lab=vss}
C {opin.sym} -480 -360 0 0 {name=p3
lab=pg}
C {opin.sym} -480 -330 0 0 {name=p4
lab=ng}
C {ipin.sym} -480 -300 0 0 {name=p5
lab=off}
C {ipin.sym} -480 -270 0 0 {name=p6
lab=tb0}
C {ipin.sym} -480 -240 0 0 {name=p7
lab=tb1}
C {ipin.sym} -480 -210 0 0 {name=p8
lab=tb2}
C {ipin.sym} -480 -180 0 0 {name=p9
lab=tb3}
C {ipin.sym} -480 -150 0 0 {name=p10
lab=tb4}
C {ipin.sym} -480 -120 0 0 {name=p11
lab=tb5}
T {PMOS mirror, legs 1:1} -120 -420 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=P1
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 20 -310 20 -330 {lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -250 20 -230 {lab=ng}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=ng}
N -20 -280 -40 -280 {lab=pg}
C {lab_pin.sym} -40 -280 0 0 {name=l3 sig_type=std_logic lab=pg}
N 20 -280 110 -280 {lab=vdd}
C {lab_pin.sym} 110 -280 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirrors into N1 arm
40 um2 pg unit} 170 -310 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -280 0 0 {name=P2
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 500 -310 500 -330 {lab=vdd}
C {lab_pin.sym} 500 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 500 -250 500 -230 {lab=pg}
C {lab_pin.sym} 500 -230 0 1 {name=l6 sig_type=std_logic lab=pg}
N 460 -280 440 -280 {lab=pg}
C {lab_pin.sym} 440 -280 0 0 {name=l7 sig_type=std_logic lab=pg}
N 500 -280 590 -280 {lab=vdd}
C {lab_pin.sym} 590 -280 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {P2 diode
40 um2 pg unit} 650 -310 0 0 0.3 0.3 {layer=4}
T {NMOS pair, common centroid} -120 -190 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=N1
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 20 -110 20 -130 {lab=ng}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=ng}
N 20 -50 20 -30 {lab=qb}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=qb}
N -20 -80 -40 -80 {lab=ng}
C {lab_pin.sym} -40 -80 0 0 {name=l11 sig_type=std_logic lab=ng}
N 20 -80 110 -80 {lab=vss}
C {lab_pin.sym} 110 -80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {N1 diode, matched to N2
L 4u for matching and rout} 170 -110 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -80 0 0 {name=N2
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 500 -110 500 -130 {lab=pg}
C {lab_pin.sym} 500 -130 0 1 {name=l13 sig_type=std_logic lab=pg}
N 500 -50 500 -30 {lab=r1t}
C {lab_pin.sym} 500 -30 0 1 {name=l14 sig_type=std_logic lab=r1t}
N 460 -80 440 -80 {lab=ng}
C {lab_pin.sym} 440 -80 0 0 {name=l15 sig_type=std_logic lab=ng}
N 500 -80 590 -80 {lab=vss}
C {lab_pin.sym} 590 -80 0 1 {name=l16 sig_type=std_logic lab=vss}
T {forces VBE across R1
1 + (gm + gmb) R1 near 6, loop gain near 0.2} 650 -110 0 0 0.3 0.3 {layer=4}
T {W 8u holds VGS near 1.25 V with body effect, so the
N1 arm (VGS + VBE) still fits 3.0 V at slow cold.} -120 0 0 0 0.3 0.3 {layer=4}
T {VBE source} -120 80 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/npn13G2.sym} 0 170 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 20 140 20 120 {lab=qb}
C {lab_pin.sym} 20 120 0 1 {name=l17 sig_type=std_logic lab=qb}
N -20 170 -40 170 {lab=qb}
C {lab_pin.sym} -40 170 0 0 {name=l18 sig_type=std_logic lab=qb}
N 20 200 20 220 {lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l19 sig_type=std_logic lab=vss}
N 20 170 110 170 {lab=vss}
C {lab_pin.sym} 110 170 0 1 {name=l20 sig_type=std_logic lab=vss}
T {diode connected
one emitter ample at 10 uA} 170 150 0 0 0.3 0.3 {layer=4}
T {Self-heating is off (selft=0). At 7 uW the kit's
thermal resistance gives 0.08 K, and its thermal node
stalls the solver while Q1 carries no current.} -120 250 0 0 0.3 0.3 {layer=8}
T {R1 fixed part, 49.8 kohm at 27 C} 460 80 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/rhigh.sym} 500 170 0 0 {name=RH1
w=1e-6
l=6.145e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 500 140 500 120 {lab=r1t}
C {lab_pin.sym} 500 120 0 1 {name=l21 sig_type=std_logic lab=r1t}
N 500 200 500 220 {lab=ra}
C {lab_pin.sym} 500 220 0 1 {name=l22 sig_type=std_logic lab=ra}
T {rhigh unit
9.24 kohm} 480 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 650 170 0 0 {name=RP1
w=1e-6
l=12.215e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 650 140 650 120 {lab=ra}
C {lab_pin.sym} 650 120 0 1 {name=l23 sig_type=std_logic lab=ra}
N 650 200 650 220 {lab=rb}
C {lab_pin.sym} 650 220 0 1 {name=l24 sig_type=std_logic lab=rb}
T {rppd unit
3.21 kohm} 630 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 800 170 0 0 {name=RH2
w=1e-6
l=6.145e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 800 140 800 120 {lab=rb}
C {lab_pin.sym} 800 120 0 1 {name=l25 sig_type=std_logic lab=rb}
N 800 200 800 220 {lab=rc}
C {lab_pin.sym} 800 220 0 1 {name=l26 sig_type=std_logic lab=rc}
T {rhigh unit
9.24 kohm} 780 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 950 170 0 0 {name=RP2
w=1e-6
l=12.215e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 950 140 950 120 {lab=rc}
C {lab_pin.sym} 950 120 0 1 {name=l27 sig_type=std_logic lab=rc}
N 950 200 950 220 {lab=rd}
C {lab_pin.sym} 950 220 0 1 {name=l28 sig_type=std_logic lab=rd}
T {rppd unit
3.21 kohm} 930 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 1100 170 0 0 {name=RH3
w=1e-6
l=6.145e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1100 140 1100 120 {lab=rd}
C {lab_pin.sym} 1100 120 0 1 {name=l29 sig_type=std_logic lab=rd}
N 1100 200 1100 220 {lab=re}
C {lab_pin.sym} 1100 220 0 1 {name=l30 sig_type=std_logic lab=re}
T {rhigh unit
9.24 kohm} 1080 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 1250 170 0 0 {name=RP3
w=1e-6
l=12.215e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1250 140 1250 120 {lab=re}
C {lab_pin.sym} 1250 120 0 1 {name=l31 sig_type=std_logic lab=re}
N 1250 200 1250 220 {lab=rf}
C {lab_pin.sym} 1250 220 0 1 {name=l32 sig_type=std_logic lab=rf}
T {rppd unit
3.21 kohm} 1230 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 1400 170 0 0 {name=RH4
w=1e-6
l=6.145e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1400 140 1400 120 {lab=rf}
C {lab_pin.sym} 1400 120 0 1 {name=l33 sig_type=std_logic lab=rf}
N 1400 200 1400 220 {lab=rg}
C {lab_pin.sym} 1400 220 0 1 {name=l34 sig_type=std_logic lab=rg}
T {rhigh unit
9.24 kohm} 1380 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 1550 170 0 0 {name=RP4
w=1e-6
l=12.215e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1550 140 1550 120 {lab=rg}
C {lab_pin.sym} 1550 120 0 1 {name=l35 sig_type=std_logic lab=rg}
N 1550 200 1550 220 {lab=s6}
C {lab_pin.sym} 1550 220 0 1 {name=l36 sig_type=std_logic lab=s6}
T {rppd unit
3.21 kohm} 1530 250 0 0 0.3 0.3 {layer=4}
T {interleaved, rhigh first from r1t} 460 310 0 0 0.3 0.3 {layer=4}
T {R1 temperature share} -120 400 0 0 0.45 0.45 {layer=11}
T {VBE of Q1 at 10 uA (tt): 0.804 V at -40 C, 0.727 V at 27 C, 0.605 V at 125 C.
TC as simulated: rhigh -2300 ppm/K and +2.1 ppm/K2, rppd about +150 ppm/K.
I(T) = VBE(T) / R1(T), solved with VBE moving by VT ln(I).
An rhigh share of 0.78 gives the least worst deviation from 27 C over
-40 to 125 C (1.8 %). A share of 0.70 gives 3.6 % and 0.85 gives 2.8 %.
R1 at code 0 (72.1 kohm with 32 steps in) keeps 0.78: the fixed part has
37.0 of 49.8 kohm in rhigh (0.74) and every trim segment 0.86. The trim moves
the current by up to 28%, and VBE's slope with it by VT ln 1.28 over 300 K,
so R1's coefficient must follow the code: with the segments at the fixed
part's share the trimmed drift was 0.50% worse than untrimmed at fast_hot
(code +28), at 0.86 it is within 0.06% of it at every corner.} -120 440 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 170 0 0 {name=Nq
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -280 140 -280 120 {lab=qb}
C {lab_pin.sym} -280 120 0 1 {name=l40 sig_type=std_logic lab=qb}
N -320 170 -340 170 {lab=off}
C {lab_pin.sym} -340 170 0 0 {name=l41 sig_type=std_logic lab=off}
N -280 200 -280 220 {lab=vss}
C {lab_pin.sym} -280 220 0 1 {name=l42 sig_type=std_logic lab=vss}
N -280 170 -250 170 {lab=vss}
C {lab_pin.sym} -250 170 0 1 {name=l43 sig_type=std_logic lab=vss}
T {qb reset, rated length
only discharges qb} -420 90 0 0 0.3 0.3 {layer=4}
T {Holds qb at vss in power-down. Without it the ng
clamp drags qb to -0.24 V through N1's gate, which
reverse-biases Q1 and leaves a different start each cycle.} -560 260 0 0 0.3 0.3 {layer=8}
T {Trim segments, 2^k steps of 0.70 kohm (1% of R1 at c = 0), 4 um wide
because rhigh matches at 5% um: at 2 um the carry into c = 0 had a
sigma of 0.28 step, at 4 um about 0.13. RT3 to RT5 repeat one rhigh
unit (13.685 um) and RT4 and RT5 one rppd unit (23.78 um), with RT0 to RT3
sized to the same rhigh share of 0.86.} 460 570 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/rhigh.sym} 500 700 0 0 {name=RT5H1
w=4e-6
l=13.685e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 500 670 500 650 {lab=s6}
C {lab_pin.sym} 500 650 0 1 {name=l_RT5H1_t sig_type=std_logic lab=s6}
N 500 730 500 750 {lab=s5_1}
C {lab_pin.sym} 500 750 0 1 {name=l_RT5H1_b sig_type=std_logic lab=s5_1}
T {4.79 kohm typ at 27 C} 480 780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 650 700 0 0 {name=RT5H2
w=4e-6
l=13.685e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 650 670 650 650 {lab=s5_1}
C {lab_pin.sym} 650 650 0 1 {name=l_RT5H2_t sig_type=std_logic lab=s5_1}
N 650 730 650 750 {lab=s5_2}
C {lab_pin.sym} 650 750 0 1 {name=l_RT5H2_b sig_type=std_logic lab=s5_2}
T {4.79 kohm typ at 27 C} 630 780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 800 700 0 0 {name=RT5H3
w=4e-6
l=13.685e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 800 670 800 650 {lab=s5_2}
C {lab_pin.sym} 800 650 0 1 {name=l_RT5H3_t sig_type=std_logic lab=s5_2}
N 800 730 800 750 {lab=s5_3}
C {lab_pin.sym} 800 750 0 1 {name=l_RT5H3_b sig_type=std_logic lab=s5_3}
T {4.79 kohm typ at 27 C} 780 780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 950 700 0 0 {name=RT5H4
w=4e-6
l=13.685e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 950 670 950 650 {lab=s5_3}
C {lab_pin.sym} 950 650 0 1 {name=l_RT5H4_t sig_type=std_logic lab=s5_3}
N 950 730 950 750 {lab=s5_4}
C {lab_pin.sym} 950 750 0 1 {name=l_RT5H4_b sig_type=std_logic lab=s5_4}
T {4.79 kohm typ at 27 C} 930 780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 1100 700 0 0 {name=RT5P5
w=4e-6
l=23.78e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1100 670 1100 650 {lab=s5_4}
C {lab_pin.sym} 1100 650 0 1 {name=l_RT5P5_t sig_type=std_logic lab=s5_4}
N 1100 730 1100 750 {lab=s5_5}
C {lab_pin.sym} 1100 750 0 1 {name=l_RT5P5_b sig_type=std_logic lab=s5_5}
T {1.56 kohm typ at 27 C} 1080 780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 1250 700 0 0 {name=RT5P6
w=4e-6
l=23.78e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1250 670 1250 650 {lab=s5_5}
C {lab_pin.sym} 1250 650 0 1 {name=l_RT5P6_t sig_type=std_logic lab=s5_5}
N 1250 730 1250 750 {lab=s5}
C {lab_pin.sym} 1250 750 0 1 {name=l_RT5P6_b sig_type=std_logic lab=s5}
T {1.56 kohm typ at 27 C} 1230 780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=ST5
l=0.6u
w=24u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1520 670 1520 650 {lab=s6}
C {lab_pin.sym} 1520 650 0 1 {name=l_ST5_d sig_type=std_logic lab=s6}
N 1480 700 1460 700 {lab=tb5}
C {lab_pin.sym} 1460 700 0 0 {name=l_ST5_g sig_type=std_logic lab=tb5}
N 1520 730 1520 750 {lab=s5}
C {lab_pin.sym} 1520 750 0 1 {name=l_ST5_s sig_type=std_logic lab=s5}
N 1520 700 1550 700 {lab=vss}
C {lab_pin.sym} 1550 700 0 1 {name=l_ST5_b sig_type=std_logic lab=vss}
T {Ron near 4 of the others, so the
carry at c = -1 to 0 stays flat} 1440 780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 500 950 0 0 {name=RT4H1
w=4e-6
l=13.685e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 500 920 500 900 {lab=s5}
C {lab_pin.sym} 500 900 0 1 {name=l_RT4H1_t sig_type=std_logic lab=s5}
N 500 980 500 1000 {lab=s4_1}
C {lab_pin.sym} 500 1000 0 1 {name=l_RT4H1_b sig_type=std_logic lab=s4_1}
T {4.79 kohm typ at 27 C} 480 1030 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 650 950 0 0 {name=RT4H2
w=4e-6
l=13.685e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 650 920 650 900 {lab=s4_1}
C {lab_pin.sym} 650 900 0 1 {name=l_RT4H2_t sig_type=std_logic lab=s4_1}
N 650 980 650 1000 {lab=s4_2}
C {lab_pin.sym} 650 1000 0 1 {name=l_RT4H2_b sig_type=std_logic lab=s4_2}
T {4.79 kohm typ at 27 C} 630 1030 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 800 950 0 0 {name=RT4P3
w=4e-6
l=23.78e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 800 920 800 900 {lab=s4_2}
C {lab_pin.sym} 800 900 0 1 {name=l_RT4P3_t sig_type=std_logic lab=s4_2}
N 800 980 800 1000 {lab=s4}
C {lab_pin.sym} 800 1000 0 1 {name=l_RT4P3_b sig_type=std_logic lab=s4}
T {1.56 kohm typ at 27 C} 780 1030 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 950 0 0 {name=ST4
l=0.6u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1070 920 1070 900 {lab=s5}
C {lab_pin.sym} 1070 900 0 1 {name=l_ST4_d sig_type=std_logic lab=s5}
N 1030 950 1010 950 {lab=tb4}
C {lab_pin.sym} 1010 950 0 0 {name=l_ST4_g sig_type=std_logic lab=tb4}
N 1070 980 1070 1000 {lab=s4}
C {lab_pin.sym} 1070 1000 0 1 {name=l_ST4_s sig_type=std_logic lab=s4}
N 1070 950 1100 950 {lab=vss}
C {lab_pin.sym} 1100 950 0 1 {name=l_ST4_b sig_type=std_logic lab=vss}
T {Ron 25 to 38 ohm, 0.5% budget
with all six on} 990 1030 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 500 1200 0 0 {name=RT3H1
w=4e-6
l=13.685e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 500 1170 500 1150 {lab=s4}
C {lab_pin.sym} 500 1150 0 1 {name=l_RT3H1_t sig_type=std_logic lab=s4}
N 500 1230 500 1250 {lab=s3_1}
C {lab_pin.sym} 500 1250 0 1 {name=l_RT3H1_b sig_type=std_logic lab=s3_1}
T {4.79 kohm typ at 27 C} 480 1280 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 650 1200 0 0 {name=RT3P2
w=4e-6
l=11.755e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 650 1170 650 1150 {lab=s3_1}
C {lab_pin.sym} 650 1150 0 1 {name=l_RT3P2_t sig_type=std_logic lab=s3_1}
N 650 1230 650 1250 {lab=s3}
C {lab_pin.sym} 650 1250 0 1 {name=l_RT3P2_b sig_type=std_logic lab=s3}
T {0.78 kohm typ at 27 C} 630 1280 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=ST3
l=0.6u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 920 1170 920 1150 {lab=s4}
C {lab_pin.sym} 920 1150 0 1 {name=l_ST3_d sig_type=std_logic lab=s4}
N 880 1200 860 1200 {lab=tb3}
C {lab_pin.sym} 860 1200 0 0 {name=l_ST3_g sig_type=std_logic lab=tb3}
N 920 1230 920 1250 {lab=s3}
C {lab_pin.sym} 920 1250 0 1 {name=l_ST3_s sig_type=std_logic lab=s3}
N 920 1200 950 1200 {lab=vss}
C {lab_pin.sym} 950 1200 0 1 {name=l_ST3_b sig_type=std_logic lab=vss}
T {Ron 25 to 38 ohm, 0.5% budget
with all six on} 840 1280 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 500 1450 0 0 {name=RT2H1
w=4e-6
l=6.785e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 500 1420 500 1400 {lab=s3}
C {lab_pin.sym} 500 1400 0 1 {name=l_RT2H1_t sig_type=std_logic lab=s3}
N 500 1480 500 1500 {lab=s2_1}
C {lab_pin.sym} 500 1500 0 1 {name=l_RT2H1_b sig_type=std_logic lab=s2_1}
T {2.39 kohm typ at 27 C} 480 1530 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 650 1450 0 0 {name=RT2P2
w=4e-6
l=5.745e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 650 1420 650 1400 {lab=s2_1}
C {lab_pin.sym} 650 1400 0 1 {name=l_RT2P2_t sig_type=std_logic lab=s2_1}
N 650 1480 650 1500 {lab=s2}
C {lab_pin.sym} 650 1500 0 1 {name=l_RT2P2_b sig_type=std_logic lab=s2}
T {0.39 kohm typ at 27 C} 630 1530 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1450 0 0 {name=ST2
l=0.6u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 920 1420 920 1400 {lab=s3}
C {lab_pin.sym} 920 1400 0 1 {name=l_ST2_d sig_type=std_logic lab=s3}
N 880 1450 860 1450 {lab=tb2}
C {lab_pin.sym} 860 1450 0 0 {name=l_ST2_g sig_type=std_logic lab=tb2}
N 920 1480 920 1500 {lab=s2}
C {lab_pin.sym} 920 1500 0 1 {name=l_ST2_s sig_type=std_logic lab=s2}
N 920 1450 950 1450 {lab=vss}
C {lab_pin.sym} 950 1450 0 1 {name=l_ST2_b sig_type=std_logic lab=vss}
T {Ron 25 to 38 ohm, 0.5% budget
with all six on} 840 1530 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 500 1700 0 0 {name=RT1H1
w=4e-6
l=3.335e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 500 1670 500 1650 {lab=s2}
C {lab_pin.sym} 500 1650 0 1 {name=l_RT1H1_t sig_type=std_logic lab=s2}
N 500 1730 500 1750 {lab=s1_1}
C {lab_pin.sym} 500 1750 0 1 {name=l_RT1H1_b sig_type=std_logic lab=s1_1}
T {1.20 kohm typ at 27 C} 480 1780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 650 1700 0 0 {name=RT1P2
w=4e-6
l=2.735e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 650 1670 650 1650 {lab=s1_1}
C {lab_pin.sym} 650 1650 0 1 {name=l_RT1P2_t sig_type=std_logic lab=s1_1}
N 650 1730 650 1750 {lab=s1}
C {lab_pin.sym} 650 1750 0 1 {name=l_RT1P2_b sig_type=std_logic lab=s1}
T {0.19 kohm typ at 27 C} 630 1780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1700 0 0 {name=ST1
l=0.6u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 920 1670 920 1650 {lab=s2}
C {lab_pin.sym} 920 1650 0 1 {name=l_ST1_d sig_type=std_logic lab=s2}
N 880 1700 860 1700 {lab=tb1}
C {lab_pin.sym} 860 1700 0 0 {name=l_ST1_g sig_type=std_logic lab=tb1}
N 920 1730 920 1750 {lab=s1}
C {lab_pin.sym} 920 1750 0 1 {name=l_ST1_s sig_type=std_logic lab=s1}
N 920 1700 950 1700 {lab=vss}
C {lab_pin.sym} 950 1700 0 1 {name=l_ST1_b sig_type=std_logic lab=vss}
T {Ron 25 to 38 ohm, 0.5% budget
with all six on} 840 1780 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 500 1950 0 0 {name=RT0H1
w=4e-6
l=1.61e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 500 1920 500 1900 {lab=s1}
C {lab_pin.sym} 500 1900 0 1 {name=l_RT0H1_t sig_type=std_logic lab=s1}
N 500 1980 500 2000 {lab=s0_1}
C {lab_pin.sym} 500 2000 0 1 {name=l_RT0H1_b sig_type=std_logic lab=s0_1}
T {0.60 kohm typ at 27 C} 480 2030 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 650 1950 0 0 {name=RT0P2
w=4e-6
l=1.235e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 650 1920 650 1900 {lab=s0_1}
C {lab_pin.sym} 650 1900 0 1 {name=l_RT0P2_t sig_type=std_logic lab=s0_1}
N 650 1980 650 2000 {lab=vss}
C {lab_pin.sym} 650 2000 0 1 {name=l_RT0P2_b sig_type=std_logic lab=vss}
T {0.10 kohm typ at 27 C} 630 2030 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1950 0 0 {name=ST0
l=0.6u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 920 1920 920 1900 {lab=s1}
C {lab_pin.sym} 920 1900 0 1 {name=l_ST0_d sig_type=std_logic lab=s1}
N 880 1950 860 1950 {lab=tb0}
C {lab_pin.sym} 860 1950 0 0 {name=l_ST0_g sig_type=std_logic lab=tb0}
N 920 1980 920 2000 {lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l_ST0_s sig_type=std_logic lab=vss}
N 920 1950 950 1950 {lab=vss}
C {lab_pin.sym} 950 1950 0 1 {name=l_ST0_b sig_type=std_logic lab=vss}
T {Ron 25 to 38 ohm, 0.5% budget
with all six on} 840 2030 0 0 0.3 0.3 {layer=4}
