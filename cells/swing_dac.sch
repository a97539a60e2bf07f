v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Swing DAC} -520 -620 0 0 0.5 0.5 {}
T {out = (4 + code) x 5 uA, 20 uA at code 0 to 95 uA at code 15; none with en low.
The limiter mirrors it 16 times into a 500 ohm load: about 160 mV
at code 0 and 40 mV more each code.} -520 -560 0 0 0.3 0.3 {}
C {ipin.sym} -500 -240 0 0 {name=p1 lab=code3}
C {ipin.sym} -500 -210 0 0 {name=p2 lab=code2}
C {ipin.sym} -500 -180 0 0 {name=p3 lab=code1}
C {ipin.sym} -500 -150 0 0 {name=p4 lab=code0}
C {ipin.sym} -500 -90 0 0 {name=p10 lab=en}
C {opin.sym} 1400 -220 0 0 {name=p5 lab=out}
C {ipin.sym} -500 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -500 -420 0 1 {name=p7 lab=vdd_lv}
C {iopin.sym} -500 -390 0 1 {name=p8 lab=vcc}
C {iopin.sym} -500 -360 0 1 {name=p9 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 120 0 0 {name=MB l=2u w=8u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
T {100 uA reference
5 uA a unit} -290 210 0 0 0.25 0.25 {}
N -300 90 -300 60 {lab=ibias}
N -300 60 -360 60 {lab=ibias}
N -360 60 -360 120 {lab=ibias}
N -340 120 -360 120 {lab=ibias}
N -360 120 -360 200 {lab=ibias}
N -300 120 -300 150 {lab=vee}
N -300 150 -300 180 {lab=vee}
C {lab_pin.sym} -300 180 0 1 {name=l1 lab=vee}
N -500 200 -360 200 {lab=ibias}
N -360 200 -40 200 {lab=ibias}
N -40 200 260 200 {lab=ibias}
N 260 200 560 200 {lab=ibias}
N 560 200 860 200 {lab=ibias}
N 860 200 1160 200 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 120 0 0 {name=MU l=2u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {4 units
always on} 10 210 0 0 0.25 0.25 {}
N -40 120 -40 200 {lab=ibias}
N 0 120 0 150 {lab=vee}
N 0 150 0 180 {lab=vee}
C {lab_pin.sym} 0 180 0 1 {name=l2 lab=vee}
N 0 90 0 -100 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 120 0 0 {name=MU0 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 unit} 310 210 0 0 0.25 0.25 {}
N 260 120 260 200 {lab=ibias}
N 300 120 300 150 {lab=vee}
N 300 150 300 180 {lab=vee}
C {lab_pin.sym} 300 180 0 1 {name=l3 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 310 -60 0 0 0.25 0.25 {}
N 260 0 220 0 {lab=code0}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=code0}
N 300 0 400 0 {lab=vee}
C {lab_pin.sym} 400 0 0 1 {name=l5 lab=vee}
N 300 30 300 90 {lab=d0}
C {lab_wire.sym} 300 60 0 0 {name=l6 lab=d0}
N 300 -30 300 -100 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 120 0 0 {name=MU1 l=2u w=8u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {2 units} 610 210 0 0 0.25 0.25 {}
N 560 120 560 200 {lab=ibias}
N 600 120 600 150 {lab=vee}
N 600 150 600 180 {lab=vee}
C {lab_pin.sym} 600 180 0 1 {name=l7 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 610 -60 0 0 0.25 0.25 {}
N 560 0 520 0 {lab=code1}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=code1}
N 600 0 700 0 {lab=vee}
C {lab_pin.sym} 700 0 0 1 {name=l9 lab=vee}
N 600 30 600 90 {lab=d1}
C {lab_wire.sym} 600 60 0 0 {name=l10 lab=d1}
N 600 -30 600 -100 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 120 0 0 {name=MU2 l=2u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {4 units} 910 210 0 0 0.25 0.25 {}
N 860 120 860 200 {lab=ibias}
N 900 120 900 150 {lab=vee}
N 900 150 900 180 {lab=vee}
C {lab_pin.sym} 900 180 0 1 {name=l11 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 910 -60 0 0 0.25 0.25 {}
N 860 0 820 0 {lab=code2}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=code2}
N 900 0 1000 0 {lab=vee}
C {lab_pin.sym} 1000 0 0 1 {name=l13 lab=vee}
N 900 30 900 90 {lab=d2}
C {lab_wire.sym} 900 60 0 0 {name=l14 lab=d2}
N 900 -30 900 -100 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 120 0 0 {name=MU3 l=2u w=8u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {8 units} 1210 210 0 0 0.25 0.25 {}
N 1160 120 1160 200 {lab=ibias}
N 1200 120 1200 150 {lab=vee}
N 1200 150 1200 180 {lab=vee}
C {lab_pin.sym} 1200 180 0 1 {name=l15 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=MW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 1210 -60 0 0 0.25 0.25 {}
N 1160 0 1120 0 {lab=code3}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=code3}
N 1200 0 1300 0 {lab=vee}
C {lab_pin.sym} 1300 0 0 1 {name=l17 lab=vee}
N 1200 30 1200 90 {lab=d3}
C {lab_wire.sym} 1200 60 0 0 {name=l18 lab=d3}
N 1200 -30 1200 -100 {lab=sum}
N 0 -100 300 -100 {lab=sum}
N 300 -100 600 -100 {lab=sum}
N 600 -100 750 -100 {lab=sum}
N 750 -100 900 -100 {lab=sum}
N 900 -100 1200 -100 {lab=sum}
C {lab_wire.sym} 60 -100 0 0 {name=l19 lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 730 -180 0 0 {name=MK l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode: the sum stays
near 0.4 V, under the
switches' 1.2 V rating;
en low turns it off} 910 -200 0 0 0.25 0.25 {}
N 750 -150 750 -100 {lab=sum}
N 710 -180 670 -180 {lab=en}
C {lab_pin.sym} 670 -180 0 0 {name=l20 lab=en}
N 750 -180 850 -180 {lab=vee}
C {lab_pin.sym} 850 -180 0 1 {name=l21 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 770 -300 0 1 {name=MPD l=2u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1010 -300 0 0 {name=MPO l=2u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
T {mirror, 1:1} 850 -360 0 0 0.25 0.25 {}
N 750 -270 750 -240 {lab=mirror}
N 750 -240 750 -210 {lab=mirror}
N 750 -240 850 -240 {lab=mirror}
N 850 -240 850 -300 {lab=mirror}
N 790 -300 850 -300 {lab=mirror}
N 850 -300 990 -300 {lab=mirror}
C {lab_wire.sym} 790 -240 0 0 {name=l22 lab=mirror}
N 750 -300 750 -330 {lab=vcc}
N 1030 -300 1030 -330 {lab=vcc}
N 750 -330 750 -400 {lab=vcc}
N 1030 -330 1030 -400 {lab=vcc}
N 670 -400 750 -400 {lab=vcc}
N 750 -400 1030 -400 {lab=vcc}
C {lab_pin.sym} 670 -400 0 0 {name=l23 lab=vcc}
N 1030 -270 1030 -220 {lab=out}
N 1030 -220 1400 -220 {lab=out}
T {estimated wire loads} -320 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 420 0 0 {name=CWIBIAS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -300 370 0 1 {name=l24 lab=ibias}
C {lab_pin.sym} -300 470 0 1 {name=l25 lab=vee}
N -300 390 -300 370 {lab=ibias}
N -300 450 -300 470 {lab=vee}
T {gate line
under the units} -250 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -60 420 0 0 {name=CWSUM model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -60 370 0 1 {name=l26 lab=sum}
C {lab_pin.sym} -60 470 0 1 {name=l27 lab=vee}
N -60 390 -60 370 {lab=sum}
N -60 450 -60 470 {lab=vee}
T {bus of the
four switches} -10 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 180 420 0 0 {name=CWD0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 180 370 0 1 {name=l28 lab=d0}
C {lab_pin.sym} 180 470 0 1 {name=l29 lab=vee}
N 180 390 180 370 {lab=d0}
N 180 450 180 470 {lab=vee}
T {local} 230 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 360 420 0 0 {name=CWD1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l30 lab=d1}
C {lab_pin.sym} 360 470 0 1 {name=l31 lab=vee}
N 360 390 360 370 {lab=d1}
N 360 450 360 470 {lab=vee}
T {local} 410 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 540 420 0 0 {name=CWD2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l32 lab=d2}
C {lab_pin.sym} 540 470 0 1 {name=l33 lab=vee}
N 540 390 540 370 {lab=d2}
N 540 450 540 470 {lab=vee}
T {local} 590 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 720 420 0 0 {name=CWD3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l34 lab=d3}
C {lab_pin.sym} 720 470 0 1 {name=l35 lab=vee}
N 720 390 720 370 {lab=d3}
N 720 450 720 470 {lab=vee}
T {local} 770 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 420 0 0 {name=CWMIRROR model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l36 lab=mirror}
C {lab_pin.sym} 900 470 0 1 {name=l37 lab=vee}
N 900 390 900 370 {lab=mirror}
N 900 450 900 470 {lab=vee}
T {mirror gates} 950 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1140 420 0 0 {name=CWOUT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l38 lab=out}
C {lab_pin.sym} 1140 470 0 1 {name=l39 lab=vee}
N 1140 390 1140 370 {lab=out}
N 1140 450 1140 470 {lab=vee}
T {route to the
limiter's tail} 1190 440 0 0 0.25 0.25 {}
