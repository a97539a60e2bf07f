v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector trim DAC} -1200 -900 0 0 0.5 0.5 {}
T {Signed 8-bit code c (two's complement, code7 the sign) into the reference detector's output:
out gains c x Iu, from -128 Iu to +127 Iu. The sink DAC carries (c + 128) units (the sign bit
inverted), the PMOS mirror sources them into out, and a fixed sink takes 128 units back out.
Iu = ibias / 2112, about 47 nA (binary, sizes not final): the detector's output resistance (10 kohm)
times the bias current (Vgs and delta-Vgs over rppd) gives 0.94 to 1.03 V.} -1200 -840 0 0 0.3 0.3 {}
C {ipin.sym} -1200 370 0 0 {name=p12 lab=code7}
C {ipin.sym} -1200 400 0 0 {name=p0 lab=code6}
C {ipin.sym} -1200 430 0 0 {name=p1 lab=code5}
C {ipin.sym} -1200 460 0 0 {name=p2 lab=code4}
C {ipin.sym} -1200 490 0 0 {name=p3 lab=code3}
C {ipin.sym} -1200 520 0 0 {name=p4 lab=code2}
C {ipin.sym} -1200 550 0 0 {name=p5 lab=code1}
C {ipin.sym} -1200 580 0 0 {name=p6 lab=code0}
C {opin.sym} 1800 -250 0 0 {name=p7 lab=out}
C {ipin.sym} -1200 190 0 0 {name=p8 lab=ibias}
C {iopin.sym} -1200 -640 0 1 {name=p9 lab=vdd_lv}
C {iopin.sym} -1200 -610 0 1 {name=p10 lab=vcc}
C {iopin.sym} -1200 -580 0 1 {name=p11 lab=vee}
N -1200 400 -1120 400 {lab=code6}
C {lab_pin.sym} -1120 400 0 1 {name=l0 lab=code6}
N -1200 430 -1120 430 {lab=code5}
C {lab_pin.sym} -1120 430 0 1 {name=l1 lab=code5}
N -1200 460 -1120 460 {lab=code4}
C {lab_pin.sym} -1120 460 0 1 {name=l2 lab=code4}
N -1200 490 -1120 490 {lab=code3}
C {lab_pin.sym} -1120 490 0 1 {name=l3 lab=code3}
N -1200 520 -1120 520 {lab=code2}
C {lab_pin.sym} -1120 520 0 1 {name=l4 lab=code2}
N -1200 550 -1120 550 {lab=code1}
C {lab_pin.sym} -1120 550 0 1 {name=l5 lab=code1}
N -1200 580 -1120 580 {lab=code0}
C {lab_pin.sym} -1120 580 0 1 {name=l6 lab=code0}
T {reference: ibias / 16 into the unit diode} -1200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 250 0 0 {name=MB l=2u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
T {100 uA,
16 copies of MR} -1160 290 0 0 0.25 0.25 {}
N -1200 190 -1040 190 {lab=ibias}
N -1040 190 -980 190 {lab=ibias}
N -980 190 -980 220 {lab=ibias}
N -1020 250 -1040 250 {lab=ibias}
N -1040 250 -1040 190 {lab=ibias}
N -980 250 -980 280 {lab=vee}
N -980 280 -980 310 {lab=vee}
C {lab_pin.sym} -980 310 3 1 {name=l7 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 250 0 0 {name=MR l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6.25 uA} -760 290 0 0 0.25 0.25 {}
N -820 250 -860 250 {lab=ibias}
C {lab_pin.sym} -860 250 0 0 {name=l8 lab=ibias}
N -780 250 -780 280 {lab=vee}
N -780 280 -780 310 {lab=vee}
C {lab_pin.sym} -780 310 3 1 {name=l9 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 -400 0 1 {name=MPR l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -400 0 0 {name=MPS l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, 1:1} -720 -500 0 0 0.25 0.25 {}
N -780 -430 -780 -470 {lab=vcc}
C {lab_pin.sym} -780 -470 3 0 {name=l10 lab=vcc}
N -560 -430 -560 -470 {lab=vcc}
C {lab_pin.sym} -560 -470 3 0 {name=l11 lab=vcc}
N -780 -400 -820 -400 {lab=vcc}
C {lab_pin.sym} -820 -400 0 0 {name=l12 lab=vcc}
N -560 -400 -520 -400 {lab=vcc}
C {lab_pin.sym} -520 -400 0 1 {name=l13 lab=vcc}
N -740 -400 -670 -400 {lab=pr}
N -670 -400 -600 -400 {lab=pr}
N -670 -400 -670 -300 {lab=pr}
N -670 -300 -780 -300 {lab=pr}
N -780 -370 -780 -300 {lab=pr}
N -780 -300 -780 220 {lab=pr}
C {lab_wire.sym} -720 -300 0 0 {name=l14 lab=pr}
N -560 -370 -560 60 {lab=vu}
N -560 60 -560 120 {lab=vu}
N -600 150 -640 150 {lab=vu}
N -640 150 -640 60 {lab=vu}
N -640 60 -560 60 {lab=vu}
C {lab_wire.sym} -600 60 0 0 {name=l15 lab=vu}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 150 0 0 {name=MUD l=20u w=0.5u ng=1 m=132 model=sg13_hv_nmos spiceprefix=X}
T {unit diode, 66 units:
Iu = 6.25 uA / 66} -520 170 0 0 0.25 0.25 {}
N -560 150 -560 180 {lab=vee}
N -560 180 -560 210 {lab=vee}
C {lab_pin.sym} -560 210 3 1 {name=l16 lab=vee}
T {sign inverter} -420 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code7 low: the 128 units
of bit 7 on} -220 540 0 0 0.25 0.25 {}
N -280 470 -280 440 {lab=vdd_lv}
C {lab_pin.sym} -280 440 3 0 {name=l17 lab=vdd_lv}
N -280 500 -240 500 {lab=vdd_lv}
C {lab_pin.sym} -240 500 0 1 {name=l18 lab=vdd_lv}
N -280 530 -280 560 {lab=code7b}
N -280 560 -280 590 {lab=code7b}
N -280 560 -200 560 {lab=code7b}
C {lab_pin.sym} -200 560 0 1 {name=l19 lab=code7b}
N -320 500 -360 500 {lab=code7}
N -360 500 -360 560 {lab=code7}
N -360 560 -360 620 {lab=code7}
N -360 620 -320 620 {lab=code7}
N -360 560 -420 560 {lab=code7}
C {lab_pin.sym} -420 560 0 0 {name=l20 lab=code7}
N -280 620 -240 620 {lab=vee}
C {lab_pin.sym} -240 620 0 1 {name=l21 lab=vee}
N -280 650 -280 680 {lab=vee}
C {lab_pin.sym} -280 680 3 1 {name=l22 lab=vee}
T {sink DAC: binary units (l = 20u for matching) under sg13_lv switches} 100 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MW4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MW5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MW6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 130 -60 0 0 0.25 0.25 {}
T {switch} 330 -60 0 0 0.25 0.25 {}
T {switch} 530 -60 0 0 0.25 0.25 {}
T {switch} 730 -60 0 0 0.25 0.25 {}
T {switch} 930 -60 0 0 0.25 0.25 {}
T {switch} 1130 -60 0 0 0.25 0.25 {}
T {switch} 1330 -60 0 0 0.25 0.25 {}
N 80 0 60 0 {lab=code0}
C {lab_pin.sym} 60 0 0 0 {name=l23 lab=code0}
N 280 0 260 0 {lab=code1}
C {lab_pin.sym} 260 0 0 0 {name=l24 lab=code1}
N 480 0 460 0 {lab=code2}
C {lab_pin.sym} 460 0 0 0 {name=l25 lab=code2}
N 680 0 660 0 {lab=code3}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=code3}
N 880 0 860 0 {lab=code4}
C {lab_pin.sym} 860 0 0 0 {name=l27 lab=code4}
N 1080 0 1060 0 {lab=code5}
C {lab_pin.sym} 1060 0 0 0 {name=l28 lab=code5}
N 1280 0 1260 0 {lab=code6}
C {lab_pin.sym} 1260 0 0 0 {name=l29 lab=code6}
N 120 0 140 0 {lab=vee}
C {lab_pin.sym} 140 0 0 1 {name=l30 lab=vee}
N 320 0 340 0 {lab=vee}
C {lab_pin.sym} 340 0 0 1 {name=l31 lab=vee}
N 520 0 540 0 {lab=vee}
C {lab_pin.sym} 540 0 0 1 {name=l32 lab=vee}
N 720 0 740 0 {lab=vee}
C {lab_pin.sym} 740 0 0 1 {name=l33 lab=vee}
N 920 0 940 0 {lab=vee}
C {lab_pin.sym} 940 0 0 1 {name=l34 lab=vee}
N 1120 0 1140 0 {lab=vee}
C {lab_pin.sym} 1140 0 0 1 {name=l35 lab=vee}
N 1320 0 1340 0 {lab=vee}
C {lab_pin.sym} 1340 0 0 1 {name=l36 lab=vee}
N 120 -30 120 -100 {lab=sum}
N 320 -30 320 -100 {lab=sum}
N 520 -30 520 -100 {lab=sum}
N 720 -30 720 -100 {lab=sum}
N 920 -30 920 -100 {lab=sum}
N 1120 -30 1120 -100 {lab=sum}
N 1320 -30 1320 -100 {lab=sum}
N 120 -100 320 -100 {lab=sum}
N 320 -100 520 -100 {lab=sum}
N 520 -100 720 -100 {lab=sum}
N 720 -100 920 -100 {lab=sum}
N 920 -100 1120 -100 {lab=sum}
N 1120 -100 1320 -100 {lab=sum}
N 1320 -100 1520 -100 {lab=sum}
C {lab_wire.sym} 420 -100 0 0 {name=l37 lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=MU0 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MU1 l=20u w=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=MU2 l=20u w=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=MU3 l=20u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MU4 l=20u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 150 0 0 {name=MU5 l=20u w=0.5u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=MU6 l=20u w=0.5u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
T {1 unit} 130 200 0 0 0.25 0.25 {}
T {2 units} 330 200 0 0 0.25 0.25 {}
T {4 units} 530 200 0 0 0.25 0.25 {}
T {8 units} 730 200 0 0 0.25 0.25 {}
T {16 units} 930 200 0 0 0.25 0.25 {}
T {32 units} 1130 200 0 0 0.25 0.25 {}
T {64 units} 1330 200 0 0 0.25 0.25 {}
N 120 30 120 120 {lab=d0}
N 320 30 320 120 {lab=d1}
N 520 30 520 120 {lab=d2}
N 720 30 720 120 {lab=d3}
N 920 30 920 120 {lab=d4}
N 1120 30 1120 120 {lab=d5}
N 1320 30 1320 120 {lab=d6}
C {lab_wire.sym} 120 75 0 0 {name=l38 lab=d0}
C {lab_wire.sym} 320 75 0 0 {name=l39 lab=d1}
C {lab_wire.sym} 520 75 0 0 {name=l40 lab=d2}
C {lab_wire.sym} 720 75 0 0 {name=l41 lab=d3}
C {lab_wire.sym} 920 75 0 0 {name=l42 lab=d4}
C {lab_wire.sym} 1120 75 0 0 {name=l43 lab=d5}
C {lab_wire.sym} 1320 75 0 0 {name=l44 lab=d6}
N 80 150 40 150 {lab=vu}
C {lab_pin.sym} 40 150 0 0 {name=l45 lab=vu}
N 280 150 240 150 {lab=vu}
C {lab_pin.sym} 240 150 0 0 {name=l46 lab=vu}
N 480 150 440 150 {lab=vu}
C {lab_pin.sym} 440 150 0 0 {name=l47 lab=vu}
N 680 150 640 150 {lab=vu}
C {lab_pin.sym} 640 150 0 0 {name=l48 lab=vu}
N 880 150 840 150 {lab=vu}
C {lab_pin.sym} 840 150 0 0 {name=l49 lab=vu}
N 1080 150 1040 150 {lab=vu}
C {lab_pin.sym} 1040 150 0 0 {name=l50 lab=vu}
N 1280 150 1240 150 {lab=vu}
C {lab_pin.sym} 1240 150 0 0 {name=l51 lab=vu}
N 120 150 120 180 {lab=vee}
N 120 180 120 210 {lab=vee}
C {lab_pin.sym} 120 210 3 1 {name=l52 lab=vee}
N 320 150 320 180 {lab=vee}
N 320 180 320 210 {lab=vee}
C {lab_pin.sym} 320 210 3 1 {name=l53 lab=vee}
N 520 150 520 180 {lab=vee}
N 520 180 520 210 {lab=vee}
C {lab_pin.sym} 520 210 3 1 {name=l54 lab=vee}
N 720 150 720 180 {lab=vee}
N 720 180 720 210 {lab=vee}
C {lab_pin.sym} 720 210 3 1 {name=l55 lab=vee}
N 920 150 920 180 {lab=vee}
N 920 180 920 210 {lab=vee}
C {lab_pin.sym} 920 210 3 1 {name=l56 lab=vee}
N 1120 150 1120 180 {lab=vee}
N 1120 180 1120 210 {lab=vee}
C {lab_pin.sym} 1120 210 3 1 {name=l57 lab=vee}
N 1320 150 1320 180 {lab=vee}
N 1320 180 1320 210 {lab=vee}
C {lab_pin.sym} 1320 210 3 1 {name=l58 lab=vee}
T {cascode into the 2.5 V side} 480 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -130 0 0 {name=MK l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate at vdd_lv: sum stays
one Vgs under 1.26 V, and
falls with vdd_lv} 760 -200 0 0 0.25 0.25 {}
N 680 -130 640 -130 {lab=vdd_lv}
C {lab_pin.sym} 640 -130 0 0 {name=l59 lab=vdd_lv}
N 720 -130 760 -130 {lab=vee}
C {lab_pin.sym} 760 -130 0 1 {name=l60 lab=vee}
N 720 -160 720 -300 {lab=dp}
N 720 -300 720 -370 {lab=dp}
T {source mirror, 1:1, 80 um2 a side} 620 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -400 0 1 {name=MPD l=10u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -400 0 0 {name=MPO l=10u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
T {long: the mirror's
error scales the step} 980 -380 0 0 0.25 0.25 {}
N 720 -430 720 -470 {lab=vcc}
C {lab_pin.sym} 720 -470 3 0 {name=l61 lab=vcc}
N 940 -430 940 -470 {lab=vcc}
C {lab_pin.sym} 940 -470 3 0 {name=l62 lab=vcc}
N 720 -400 680 -400 {lab=vcc}
C {lab_pin.sym} 680 -400 0 0 {name=l63 lab=vcc}
N 940 -400 980 -400 {lab=vcc}
C {lab_pin.sym} 980 -400 0 1 {name=l64 lab=vcc}
N 760 -400 830 -400 {lab=dp}
N 830 -400 900 -400 {lab=dp}
N 830 -400 830 -300 {lab=dp}
N 830 -300 720 -300 {lab=dp}
C {lab_wire.sym} 780 -300 0 0 {name=l65 lab=dp}
N 940 -370 940 -250 {lab=out}
N 940 -250 1700 -250 {lab=out}
N 1700 -250 1800 -250 {lab=out}
T {fixed sink, 128 units} 1560 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -130 0 0 {name=MKF l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode like MK:
Vds like the DAC units'} 1740 -200 0 0 0.25 0.25 {}
N 1660 -130 1620 -130 {lab=vdd_lv}
C {lab_pin.sym} 1620 -130 0 0 {name=l66 lab=vdd_lv}
N 1700 -130 1740 -130 {lab=vee}
C {lab_pin.sym} 1740 -130 0 1 {name=l67 lab=vee}
N 1700 -160 1700 -250 {lab=out}
N 1700 -100 1700 120 {lab=df}
C {lab_wire.sym} 1700 10 0 0 {name=l68 lab=df}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 150 0 0 {name=MUF l=20u w=0.5u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
T {128 units, always on} 1730 200 0 0 0.25 0.25 {}
N 1660 150 1620 150 {lab=vu}
C {lab_pin.sym} 1620 150 0 0 {name=l69 lab=vu}
N 1700 150 1700 180 {lab=vee}
N 1700 180 1700 210 {lab=vee}
C {lab_pin.sym} 1700 210 3 1 {name=l70 lab=vee}
T {estimated wire loads} 200 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 540 0 0 {name=CWOUT model=cparasitic C=10f spiceprefix=X}
T {route to the
detector's output} 210 580 0 0 0.25 0.25 {}
N 200 510 200 480 {lab=out}
C {lab_pin.sym} 200 480 3 0 {name=l71 lab=out}
N 200 570 200 600 {lab=vee}
C {lab_pin.sym} 200 600 3 1 {name=l72 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 400 540 0 0 {name=CWSUM model=cparasitic C=5f spiceprefix=X}
T {bus of the
seven switches} 410 580 0 0 0.25 0.25 {}
N 400 510 400 480 {lab=sum}
C {lab_pin.sym} 400 480 3 0 {name=l73 lab=sum}
N 400 570 400 600 {lab=vee}
C {lab_pin.sym} 400 600 3 1 {name=l74 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 600 540 0 0 {name=CWVU model=cparasitic C=10f spiceprefix=X}
T {gate line
under the units} 610 580 0 0 0.25 0.25 {}
N 600 510 600 480 {lab=vu}
C {lab_pin.sym} 600 480 3 0 {name=l75 lab=vu}
N 600 570 600 600 {lab=vee}
C {lab_pin.sym} 600 600 3 1 {name=l76 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 800 540 0 0 {name=CWDP model=cparasitic C=3f spiceprefix=X}
T {mirror gates} 810 580 0 0 0.25 0.25 {}
N 800 510 800 480 {lab=dp}
C {lab_pin.sym} 800 480 3 0 {name=l77 lab=dp}
N 800 570 800 600 {lab=vee}
C {lab_pin.sym} 800 600 3 1 {name=l78 lab=vee}
N -1200 370 -1120 370 {lab=code7}
C {lab_pin.sym} -1120 370 0 1 {name=l79 lab=code7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MW7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 1530 -60 0 0 0.25 0.25 {}
N 1480 0 1460 0 {lab=code7b}
C {lab_pin.sym} 1460 0 0 0 {name=l80 lab=code7b}
N 1520 0 1540 0 {lab=vee}
C {lab_pin.sym} 1540 0 0 1 {name=l81 lab=vee}
N 1520 -30 1520 -100 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MU7 l=20u w=0.5u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
T {128 units} 1530 200 0 0 0.25 0.25 {}
N 1520 30 1520 120 {lab=d7}
C {lab_wire.sym} 1520 75 0 0 {name=l82 lab=d7}
N 1480 150 1440 150 {lab=vu}
C {lab_pin.sym} 1440 150 0 0 {name=l83 lab=vu}
N 1520 150 1520 180 {lab=vee}
N 1520 180 1520 210 {lab=vee}
C {lab_pin.sym} 1520 210 3 1 {name=l84 lab=vee}
