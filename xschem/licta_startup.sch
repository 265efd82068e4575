v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* licta_startup.sch   Start-up kick and release detector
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
C {ipin.sym} -480 -360 0 0 {name=p3
lab=pg}
C {opin.sym} -480 -330 0 0 {name=p4
lab=ng}
C {ipin.sym} -480 -300 0 0 {name=p5
lab=off}
C {opin.sym} -480 -270 0 0 {name=p6
lab=started}
T {Kick} -120 -420 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=Msw
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 20 -310 20 -330 {lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 -280 -40 -280 {lab=off}
C {lab_pin.sym} -40 -280 0 0 {name=l2 sig_type=std_logic lab=off}
N 20 -280 110 -280 {lab=vdd}
C {lab_pin.sym} 110 -280 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {kick switch
open in power-down} 170 -310 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=Mk
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 20 -70 20 -50 {lab=ng}
C {lab_pin.sym} 20 -50 0 1 {name=l4 sig_type=std_logic lab=ng}
N -20 -100 -40 -100 {lab=k}
C {lab_pin.sym} -40 -100 0 0 {name=l5 sig_type=std_logic lab=k}
N 20 -100 110 -100 {lab=vdd}
C {lab_pin.sym} 110 -100 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 20 -250 20 -190 {lab=ks}
N 20 -190 20 -130 {lab=ks}
N 20 -190 60 -190 {lab=ks}
C {lab_pin.sym} 60 -190 0 1 {name=l7 sig_type=std_logic lab=ks}
T {weak kick} 170 -130 0 0 0.3 0.3 {layer=4}
T {Narrow and long to limit the kick. A scratch transient of the schematic at
every corner, 3.0/3.6 V and -40/125 C, gave a kick peak of 1.2 to 3.4 times the core
current (highest at slow_cold, 3.6 V, -40 C), a leg overshoot of up to
13% and a release 0.16 to 0.27 us after enable.} -120 -20 0 0 0.3 0.3 {layer=4}
T {Release delay} 440 -420 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -280 0 0 {name=Ms
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 580 -310 580 -330 {lab=vdd}
C {lab_pin.sym} 580 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 540 -280 520 -280 {lab=pg}
C {lab_pin.sym} 520 -280 0 0 {name=l9 sig_type=std_logic lab=pg}
N 580 -280 670 -280 {lab=vdd}
C {lab_pin.sym} 670 -280 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {senses core, P2 unit
charges Ck with core current} 730 -310 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 580 -100 0 0 {name=Ck
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
N 580 -70 580 -50 {lab=vss}
C {lab_pin.sym} 580 -50 0 1 {name=l11 sig_type=std_logic lab=vss}
N 580 -250 580 -190 {lab=k}
N 580 -190 580 -130 {lab=k}
N 580 -190 620 -190 {lab=k}
C {lab_pin.sym} 620 -190 0 1 {name=l12 sig_type=std_logic lab=k}
T {release delay} 690 -110 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=Mr
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 920 -130 920 -150 {lab=k}
C {lab_pin.sym} 920 -150 0 1 {name=l13 sig_type=std_logic lab=k}
N 920 -70 920 -50 {lab=vss}
C {lab_pin.sym} 920 -50 0 1 {name=l14 sig_type=std_logic lab=vss}
N 880 -100 860 -100 {lab=off}
C {lab_pin.sym} 860 -100 0 0 {name=l15 sig_type=std_logic lab=off}
N 920 -100 1010 -100 {lab=vss}
C {lab_pin.sym} 1010 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {clears k in power-down} 1070 -130 0 0 0.3 0.3 {layer=4}
T {Release about 0.2 us after the core runs
(Ck x 2.5 V / 10 uA = 0.12 us plus the triode tail).} 440 10 0 0 0.3 0.3 {layer=4}
T {Schmitt trigger} -120 180 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=SP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 20 270 20 250 {lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 20 300 110 300 {lab=vdd}
C {lab_pin.sym} 110 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {input stack} 170 270 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=SP2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 20 420 110 420 {lab=vdd}
C {lab_pin.sym} 110 420 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {input stack} 170 390 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=SN2
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 20 540 110 540 {lab=vss}
C {lab_pin.sym} 110 540 0 1 {name=l22 sig_type=std_logic lab=vss}
T {input stack} 170 510 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=SN1
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 20 690 20 710 {lab=vss}
C {lab_pin.sym} 20 710 0 1 {name=l23 sig_type=std_logic lab=vss}
N 20 660 110 660 {lab=vss}
C {lab_pin.sym} 110 660 0 1 {name=l24 sig_type=std_logic lab=vss}
T {input stack} 170 630 0 0 0.3 0.3 {layer=4}
N 20 330 20 360 {lab=sp}
N 20 360 20 390 {lab=sp}
N 20 360 60 360 {lab=sp}
C {lab_pin.sym} 60 360 0 1 {name=l25 sig_type=std_logic lab=sp}
N 20 450 20 480 {lab=kb}
N 20 480 20 510 {lab=kb}
N 20 480 60 480 {lab=kb}
C {lab_pin.sym} 60 480 0 1 {name=l26 sig_type=std_logic lab=kb}
N 20 570 20 600 {lab=sn}
N 20 600 20 630 {lab=sn}
N 20 600 60 600 {lab=sn}
C {lab_pin.sym} 60 600 0 1 {name=l27 sig_type=std_logic lab=sn}
N -20 300 -40 300 {lab=k}
N -20 420 -40 420 {lab=k}
N -20 540 -40 540 {lab=k}
N -20 660 -40 660 {lab=k}
N -40 300 -40 420 {lab=k}
N -40 420 -40 540 {lab=k}
N -40 540 -40 660 {lab=k}
C {lab_pin.sym} -40 300 0 0 {name=l28 sig_type=std_logic lab=k}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 330 0 0 {name=SP3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 420 300 420 280 {lab=sp}
C {lab_pin.sym} 420 280 0 1 {name=l29 sig_type=std_logic lab=sp}
N 420 360 420 380 {lab=vss}
C {lab_pin.sym} 420 380 0 1 {name=l30 sig_type=std_logic lab=vss}
N 380 330 360 330 {lab=kb}
C {lab_pin.sym} 360 330 0 0 {name=l31 sig_type=std_logic lab=kb}
N 420 330 510 330 {lab=vdd}
C {lab_pin.sym} 510 330 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {hysteresis feedback} 570 300 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 630 0 0 {name=SN3
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 420 600 420 580 {lab=vdd}
C {lab_pin.sym} 420 580 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 420 660 420 680 {lab=sn}
C {lab_pin.sym} 420 680 0 1 {name=l34 sig_type=std_logic lab=sn}
N 380 630 360 630 {lab=kb}
C {lab_pin.sym} 360 630 0 0 {name=l35 sig_type=std_logic lab=kb}
N 420 630 510 630 {lab=vss}
C {lab_pin.sym} 510 630 0 1 {name=l36 sig_type=std_logic lab=vss}
T {hysteresis feedback} 570 600 0 0 0.3 0.3 {layer=4}
T {Hysteresis gives one clean edge on the slow ramp of k.} -120 740 0 0 0.3 0.3 {layer=4}
T {Output inverter} 760 180 0 0 0.45 0.45 {layer=11}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 420 0 0 {name=IP
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 840 390 840 370 {lab=vdd}
C {lab_pin.sym} 840 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 840 420 930 420 {lab=vdd}
C {lab_pin.sym} 930 420 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {PMOS 2x NMOS width
mid-supply trip} 990 390 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 540 0 0 {name=IN
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 840 570 840 590 {lab=vss}
C {lab_pin.sym} 840 590 0 1 {name=l39 sig_type=std_logic lab=vss}
N 840 540 930 540 {lab=vss}
C {lab_pin.sym} 930 540 0 1 {name=l40 sig_type=std_logic lab=vss}
T {rated length} 990 510 0 0 0.3 0.3 {layer=4}
N 840 450 840 480 {lab=started}
N 840 480 840 510 {lab=started}
N 840 480 880 480 {lab=started}
C {lab_pin.sym} 880 480 0 1 {name=l41 sig_type=std_logic lab=started}
N 800 420 780 420 {lab=kb}
N 800 540 780 540 {lab=kb}
N 780 420 780 480 {lab=kb}
N 780 480 780 540 {lab=kb}
N 780 480 750 480 {lab=kb}
C {lab_pin.sym} 750 480 0 0 {name=l42 sig_type=std_logic lab=kb}
T {Gates here see the full 3.6 V supply, so every hv device is at the
rated length or longer (0.6u NMOS, 0.5u PMOS).} -120 820 0 0 0.3 0.3 {layer=4}
