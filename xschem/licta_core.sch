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
T {R1 string, 72.5 kohm at 27 C} 460 80 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/rhigh.sym} 500 170 0 0 {name=RH1
w=1e-6
l=9.5e-6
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
14.2 kohm} 480 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 650 170 0 0 {name=RP1
w=1e-6
l=15e-6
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
3.93 kohm} 630 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 800 170 0 0 {name=RH2
w=1e-6
l=9.5e-6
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
14.2 kohm} 780 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 950 170 0 0 {name=RP2
w=1e-6
l=15e-6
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
3.93 kohm} 930 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 1100 170 0 0 {name=RH3
w=1e-6
l=9.5e-6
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
14.2 kohm} 1080 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 1250 170 0 0 {name=RP3
w=1e-6
l=15e-6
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
3.93 kohm} 1230 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 1400 170 0 0 {name=RH4
w=1e-6
l=9.5e-6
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
14.2 kohm} 1380 250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 1550 170 0 0 {name=RP4
w=1e-6
l=15e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1550 140 1550 120 {lab=rg}
C {lab_pin.sym} 1550 120 0 1 {name=l35 sig_type=std_logic lab=rg}
N 1550 200 1550 220 {lab=vss}
C {lab_pin.sym} 1550 220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {rppd unit
3.93 kohm} 1530 250 0 0 0.3 0.3 {layer=4}
T {interleaved, rhigh first from r1t} 460 310 0 0 0.3 0.3 {layer=4}
T {R1 temperature share} -120 400 0 0 0.45 0.45 {layer=11}
T {VBE of Q1 at 10 uA (tt): 0.804 V at -40 C, 0.727 V at 27 C, 0.605 V at 125 C.
TC as simulated: rhigh -2300 ppm/K and +2.1 ppm/K2, rppd about +150 ppm/K.
I(T) = VBE(T) / R1(T), solved with VBE moving by VT ln(I).
An rhigh share of 0.78 gives the least worst deviation from 27 C over
-40 to 125 C (1.8 %). A share of 0.70 gives 3.6 % and 0.85 gives 2.8 %.
This string has 56.8 of 72.5 kohm in rhigh (0.784).} -120 440 0 0 0.3 0.3 {layer=4}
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
