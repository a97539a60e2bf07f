v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector comparator} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 40 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 440 0 0 {name=p1 lab=inn}
C {ipin.sym} -400 760 0 0 {name=p2 lab=swap}
C {opin.sym} 3820 310 0 0 {name=p3 lab=out}
C {ipin.sym} -400 1060 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd_lv}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vee}
T {input chopper: straight with swap low, crossed with swap high
sg13_hv transmission gates pass 1.0 to 1.9 V; the pair's gates draw no current} -260 -60 0 0 0.3 0.3 {}
C {lab_wire.sym} 760 240 0 0 {name=l1 lab=gn}
C {lab_wire.sym} 860 200 0 0 {name=l2 lab=gp}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 120 0 0 {name=msw1n l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 120 0 1 {name=l3 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 120 0 0 {name=msw1p l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 120 0 1 {name=l4 lab=vcc}
C {lab_pin.sym} -270 120 0 0 {name=l5 lab=shb}
C {lab_pin.sym} -30 120 0 0 {name=l6 lab=sh}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 360 0 0 {name=msw2n l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 360 0 1 {name=l7 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 360 0 0 {name=msw2p l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 360 0 1 {name=l8 lab=vcc}
C {lab_pin.sym} -270 360 0 0 {name=l9 lab=shb}
C {lab_pin.sym} -30 360 0 0 {name=l10 lab=sh}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=msw3n l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 120 0 1 {name=l11 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 120 0 0 {name=msw3p l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l12 lab=vcc}
C {lab_pin.sym} 250 120 0 0 {name=l13 lab=sh}
C {lab_pin.sym} 490 120 0 0 {name=l14 lab=shb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 360 0 0 {name=msw4n l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 360 0 1 {name=l15 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 360 0 0 {name=msw4p l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 360 0 1 {name=l16 lab=vcc}
C {lab_pin.sym} 350 360 0 0 {name=l17 lab=sh}
C {lab_pin.sym} 590 360 0 0 {name=l18 lab=shb}
T {2 / 0.5 um and 4 / 0.5 um: a few kohm on, so the pair's gates settle within ns} -260 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 690 0 0 {name=minvp l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 690 0 1 {name=l19 lab=vdd_lv}
C {lab_pin.sym} -180 630 0 1 {name=l20 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 830 0 0 {name=minvn l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 830 0 1 {name=l21 lab=vee}
C {lab_pin.sym} -180 890 0 1 {name=l22 lab=vee}
C {lab_pin.sym} -60 760 0 1 {name=l23 lab=swapb}
T {swap inverse, minimum size} -300 900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 740 0 1 {name=mlsp1 l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 740 0 0 {name=l24 lab=vcc}
C {lab_pin.sym} 160 680 0 1 {name=l25 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 740 0 0 {name=mlsp2 l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 740 0 1 {name=l26 lab=vcc}
C {lab_pin.sym} 440 680 0 1 {name=l27 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 940 0 0 {name=mlsn1 l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 940 0 1 {name=l28 lab=vee}
C {lab_pin.sym} 160 1000 0 1 {name=l29 lab=vee}
C {lab_pin.sym} 90 940 0 0 {name=l30 lab=swap}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 940 0 1 {name=mlsn2 l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 940 0 0 {name=l31 lab=vee}
C {lab_pin.sym} 440 1000 0 1 {name=l32 lab=vee}
C {lab_pin.sym} 510 940 0 1 {name=l33 lab=swapb}
C {lab_wire.sym} 60 800 0 0 {name=l34 lab=shb}
C {lab_wire.sym} 540 840 0 0 {name=l35 lab=sh}
T {level shifter to 0 / vcc for the chopper gates
long, weak latch: the pull-downs win from 1.14 V} 40 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 1 {name=m5 l=4e-6 w=10e-6 ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -100 0 0 {name=l36 lab=vcc}
C {lab_pin.sym} 1080 -160 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 1080 -20 0 0 {name=l38 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -100 0 0 {name=m3 l=4e-6 w=10e-6 ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -100 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} 1260 -160 0 1 {name=l40 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -100 0 1 {name=m4 l=4e-6 w=10e-6 ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -100 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1540 -160 0 1 {name=l42 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -100 0 0 {name=m6 l=4e-6 w=10e-6 ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -100 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 1720 -160 0 1 {name=l44 lab=vcc}
T {loads 80 um2, mirror halves 40 um2
strong inversion: 4.5 mV um Vth sigma weighs little} 1030 -260 0 0 0.25 0.25 {}
C {lab_wire.sym} 1260 80 0 0 {name=l45 lab=d1}
C {lab_wire.sym} 1540 80 0 0 {name=l46 lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 200 0 0 {name=m1 l=1e-6 w=20e-6 ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 200 0 1 {name=l47 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 1 {name=m2 l=1e-6 w=20e-6 ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 200 0 0 {name=l48 lab=vee}
C {lab_pin.sym} 1610 200 0 1 {name=l49 lab=gn}
C {lab_wire.sym} 1330 280 0 0 {name=l50 lab=tail}
T {input pair, 25 uA each
200 um2: 0.5 mV Vth sigma} 1290 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 380 0 1 {name=mb l=1e-6 w=10e-6 ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 380 0 0 {name=l51 lab=vee}
C {lab_pin.sym} 1120 440 0 1 {name=l52 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 380 0 0 {name=mt l=1e-6 w=10e-6 ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 380 0 1 {name=l53 lab=vee}
C {lab_pin.sym} 1400 440 0 1 {name=l54 lab=vee}
C {lab_pin.sym} 1120 290 0 0 {name=l55 lab=ibias}
T {100 uA reference diode} 940 480 0 0 0.25 0.25 {}
T {50 uA tail
0.23 V left at 1.0 V input, ss_cold} 1500 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 300 0 1 {name=m9 l=4e-6 w=5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 300 0 0 {name=l56 lab=vee}
C {lab_pin.sym} 1880 360 0 1 {name=l57 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 300 0 0 {name=m10 l=4e-6 w=5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 300 0 1 {name=l58 lab=vee}
C {lab_pin.sym} 2080 360 0 1 {name=l59 lab=vee}
C {lab_wire.sym} 1800 160 0 0 {name=l60 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 1 {name=m11 l=2e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 0 0 0 {name=l61 lab=vdd_lv}
C {lab_pin.sym} 2080 -60 0 1 {name=l62 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 0 0 0 {name=m12 l=2e-6 w=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 0 0 1 {name=l63 lab=vdd_lv}
C {lab_pin.sym} 2500 -60 0 1 {name=l64 lab=vdd_lv}
C {lab_wire.sym} 2080 180 0 0 {name=l65 lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 300 0 1 {name=m7 l=4e-6 w=5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 300 0 0 {name=l66 lab=vee}
C {lab_pin.sym} 2300 360 0 1 {name=l67 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 300 0 0 {name=m8 l=4e-6 w=5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 300 0 1 {name=l68 lab=vee}
C {lab_pin.sym} 2500 360 0 1 {name=l69 lab=vee}
C {lab_pin.sym} 2300 180 0 0 {name=l70 lab=n1}
C {lab_wire.sym} 2570 150 0 0 {name=l71 lab=z}
T {sg13_hv mirrors 5 / 4 um, 12.5 uA
z compares the two halves} 1880 420 0 0 0.25 0.25 {}
T {sg13_lv mirror 10 / 2 um
pb near the inverter threshold,
so both sides see equal drain voltages} 2060 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 80 0 0 {name=minvap l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 80 0 1 {name=l72 lab=vdd_lv}
C {lab_pin.sym} 2700 20 0 1 {name=l73 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 220 0 0 {name=minvan l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 220 0 1 {name=l74 lab=vee}
C {lab_pin.sym} 2700 280 0 1 {name=l75 lab=vee}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 80 0 0 {name=minvbp l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 80 0 1 {name=l76 lab=vdd_lv}
C {lab_pin.sym} 2960 20 0 1 {name=l77 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 220 0 0 {name=minvbn l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 220 0 1 {name=l78 lab=vee}
C {lab_pin.sym} 2960 280 0 1 {name=l79 lab=vee}
C {lab_wire.sym} 2760 150 0 0 {name=l80 lab=a}
C {lab_wire.sym} 3070 150 0 0 {name=l81 lab=b}
T {minimum inverters after z,
which moves about 0.25 V per mV of input at tt} 2620 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 230 0 0 {name=mmuxbn l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l82 lab=vee}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 230 0 0 {name=mmuxbp l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 230 0 1 {name=l83 lab=vdd_lv}
C {lab_pin.sym} 3110 230 0 0 {name=l84 lab=swapb}
C {lab_pin.sym} 3350 230 0 0 {name=l85 lab=swap}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 390 0 0 {name=mmuxan l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 390 0 1 {name=l86 lab=vee}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 390 0 0 {name=mmuxap l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 390 0 1 {name=l87 lab=vdd_lv}
C {lab_pin.sym} 3110 390 0 0 {name=l88 lab=swap}
C {lab_pin.sym} 3350 390 0 0 {name=l89 lab=swapb}
C {lab_wire.sym} 3510 310 0 0 {name=l90 lab=m}
T {swap back: b with swap low, a with swap high,
so out always means inp above inn; minimum size} 3120 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 240 0 0 {name=moutp l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 240 0 1 {name=l91 lab=vdd_lv}
C {lab_pin.sym} 3660 180 0 1 {name=l92 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 380 0 0 {name=moutn l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 380 0 1 {name=l93 lab=vee}
C {lab_pin.sym} 3660 440 0 1 {name=l94 lab=vee}
T {output 1 / 2 um, drives a flip-flop input} 3700 480 0 0 0.25 0.25 {}
C {lab_pin.sym} -300 1060 0 1 {name=l95 lab=ibias}
T {estimated wire loads} -400 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 1260 0 0 {name=cwgp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -400 1210 0 1 {name=l96 lab=gp}
C {lab_pin.sym} -400 1310 0 1 {name=l97 lab=vee}
T {chopper to pair} -350 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -220 1260 0 0 {name=cwgn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -220 1210 0 1 {name=l98 lab=gn}
C {lab_pin.sym} -220 1310 0 1 {name=l99 lab=vee}
T {chopper to pair} -170 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -40 1260 0 0 {name=cwsh model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 1210 0 1 {name=l100 lab=sh}
C {lab_pin.sym} -40 1310 0 1 {name=l101 lab=vee}
T {eight gates} 10 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 140 1260 0 0 {name=cwshb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 140 1210 0 1 {name=l102 lab=shb}
C {lab_pin.sym} 140 1310 0 1 {name=l103 lab=vee}
T {eight gates} 190 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 320 1260 0 0 {name=cwn1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 1210 0 1 {name=l104 lab=n1}
C {lab_pin.sym} 320 1310 0 1 {name=l105 lab=vee}
T {across the pair} 370 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1260 0 0 {name=cwn2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1210 0 1 {name=l106 lab=n2}
C {lab_pin.sym} 500 1310 0 1 {name=l107 lab=vee}
T {local} 550 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 680 1260 0 0 {name=cwz model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 680 1210 0 1 {name=l108 lab=z}
C {lab_pin.sym} 680 1310 0 1 {name=l109 lab=vee}
T {local} 730 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 1260 0 0 {name=cwout model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 860 1210 0 1 {name=l110 lab=out}
C {lab_pin.sym} 860 1310 0 1 {name=l111 lab=vee}
T {output} 910 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1260 0 0 {name=cwibias model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1210 0 1 {name=l112 lab=ibias}
C {lab_pin.sym} 1040 1310 0 1 {name=l113 lab=vee}
T {bias wire} 1090 1305 0 0 0.25 0.25 {}
N -400 40 -200 40 {lab=inp}
N -200 40 40 40 {lab=inp}
N 40 40 320 40 {lab=inp}
N 320 40 560 40 {lab=inp}
N -400 440 -200 440 {lab=inn}
N -200 440 40 440 {lab=inn}
N 40 440 420 440 {lab=inn}
N 420 440 660 440 {lab=inn}
N -200 200 40 200 {lab=gp}
N 40 200 420 200 {lab=gp}
N 420 200 660 200 {lab=gp}
N -200 240 40 240 {lab=gn}
N 40 240 320 240 {lab=gn}
N 320 240 560 240 {lab=gn}
N 560 240 760 240 {lab=gn}
N -200 120 -160 120 {lab=vee}
N 40 120 80 120 {lab=vcc}
N -240 120 -270 120 {lab=shb}
N 0 120 -30 120 {lab=sh}
N -200 90 -200 40 {lab=}
N -200 150 -200 200 {lab=}
N 40 90 40 40 {lab=}
N 40 150 40 200 {lab=}
N -200 360 -160 360 {lab=vee}
N 40 360 80 360 {lab=vcc}
N -240 360 -270 360 {lab=shb}
N 0 360 -30 360 {lab=sh}
N -200 330 -200 240 {lab=}
N -200 390 -200 440 {lab=}
N 40 330 40 240 {lab=}
N 40 390 40 440 {lab=}
N 320 120 360 120 {lab=vee}
N 560 120 600 120 {lab=vcc}
N 280 120 250 120 {lab=sh}
N 520 120 490 120 {lab=shb}
N 320 90 320 40 {lab=}
N 320 150 320 240 {lab=}
N 560 90 560 40 {lab=}
N 560 150 560 240 {lab=}
N 420 360 460 360 {lab=vee}
N 660 360 700 360 {lab=vcc}
N 380 360 350 360 {lab=sh}
N 620 360 590 360 {lab=shb}
N 420 330 420 200 {lab=}
N 420 390 420 440 {lab=}
N 660 330 660 200 {lab=}
N 660 390 660 440 {lab=}
N -180 690 -140 690 {lab=vdd_lv}
N -180 660 -180 630 {lab=vdd_lv}
N -180 830 -140 830 {lab=vee}
N -180 860 -180 890 {lab=vee}
N -220 690 -240 690 {lab=swap}
N -240 690 -240 760 {lab=swap}
N -240 760 -240 830 {lab=swap}
N -240 830 -220 830 {lab=swap}
N -400 760 -300 760 {lab=swap}
N -300 760 -240 760 {lab=swap}
N -180 720 -180 760 {lab=swapb}
N -180 760 -180 800 {lab=swapb}
N -180 760 -60 760 {lab=swapb}
N 160 740 120 740 {lab=vcc}
N 160 710 160 680 {lab=vcc}
N 440 740 480 740 {lab=vcc}
N 440 710 440 680 {lab=vcc}
N 160 940 200 940 {lab=vee}
N 160 970 160 1000 {lab=vee}
N 120 940 90 940 {lab=swap}
N 440 940 400 940 {lab=vee}
N 440 970 440 1000 {lab=vee}
N 480 940 510 940 {lab=swapb}
N 160 770 160 800 {lab=shb}
N 160 800 160 910 {lab=shb}
N 440 770 440 840 {lab=sh}
N 440 840 440 910 {lab=sh}
N 440 840 240 840 {lab=sh}
N 240 840 240 740 {lab=sh}
N 240 740 200 740 {lab=sh}
N 160 800 360 800 {lab=shb}
N 360 800 360 740 {lab=shb}
N 360 740 400 740 {lab=shb}
N 60 800 160 800 {lab=shb}
N 440 840 540 840 {lab=sh}
N 1080 -100 1040 -100 {lab=vcc}
N 1080 -130 1080 -160 {lab=vcc}
N 1080 -70 1080 -20 {lab=n1}
N 1260 -100 1300 -100 {lab=vcc}
N 1260 -130 1260 -160 {lab=vcc}
N 1120 -100 1170 -100 {lab=d1}
N 1170 -100 1220 -100 {lab=d1}
N 1170 -100 1170 -40 {lab=d1}
N 1170 -40 1260 -40 {lab=d1}
N 1260 -70 1260 -40 {lab=d1}
N 1540 -100 1500 -100 {lab=vcc}
N 1540 -130 1540 -160 {lab=vcc}
N 1720 -100 1760 -100 {lab=vcc}
N 1720 -130 1720 -160 {lab=vcc}
N 1580 -100 1630 -100 {lab=d2}
N 1630 -100 1680 -100 {lab=d2}
N 1630 -100 1630 -40 {lab=d2}
N 1630 -40 1540 -40 {lab=d2}
N 1540 -70 1540 -40 {lab=d2}
N 1260 200 1300 200 {lab=vee}
N 1540 200 1500 200 {lab=vee}
N 1580 200 1610 200 {lab=gn}
N 1260 230 1260 280 {lab=tail}
N 1540 230 1540 280 {lab=tail}
N 1540 280 1400 280 {lab=tail}
N 1400 280 1400 350 {lab=tail}
N 1120 380 1080 380 {lab=vee}
N 1120 410 1120 440 {lab=vee}
N 1400 380 1440 380 {lab=vee}
N 1400 410 1400 440 {lab=vee}
N 1160 380 1240 380 {lab=ibias}
N 1240 380 1360 380 {lab=ibias}
N 1240 380 1240 320 {lab=ibias}
N 1240 320 1120 320 {lab=ibias}
N 1120 350 1120 320 {lab=ibias}
N 1120 320 1120 290 {lab=ibias}
N 1880 300 1840 300 {lab=vee}
N 1880 330 1880 360 {lab=vee}
N 2080 300 2120 300 {lab=vee}
N 2080 330 2080 360 {lab=vee}
N 1720 -70 1720 160 {lab=n2}
N 1880 160 1880 240 {lab=n2}
N 1880 240 1880 270 {lab=n2}
N 1920 300 1980 300 {lab=n2}
N 1980 300 2040 300 {lab=n2}
N 1980 300 1980 240 {lab=n2}
N 1980 240 1880 240 {lab=n2}
N 2080 0 2040 0 {lab=vdd_lv}
N 2080 -30 2080 -60 {lab=vdd_lv}
N 2500 0 2540 0 {lab=vdd_lv}
N 2500 -30 2500 -60 {lab=vdd_lv}
N 2120 0 2160 0 {lab=pb}
N 2160 0 2460 0 {lab=pb}
N 2160 0 2160 60 {lab=pb}
N 2160 60 2080 60 {lab=pb}
N 2080 30 2080 60 {lab=pb}
N 2300 300 2260 300 {lab=vee}
N 2300 330 2300 360 {lab=vee}
N 2500 300 2540 300 {lab=vee}
N 2500 330 2500 360 {lab=vee}
N 2340 300 2400 300 {lab=n1}
N 2400 300 2460 300 {lab=n1}
N 2400 300 2400 240 {lab=n1}
N 2400 240 2300 240 {lab=n1}
N 2300 270 2300 240 {lab=n1}
N 2300 240 2300 180 {lab=n1}
N 2500 30 2500 150 {lab=z}
N 2500 150 2500 270 {lab=z}
N 2700 80 2740 80 {lab=vdd_lv}
N 2700 50 2700 20 {lab=vdd_lv}
N 2700 220 2740 220 {lab=vee}
N 2700 250 2700 280 {lab=vee}
N 2660 80 2640 80 {lab=z}
N 2640 80 2640 150 {lab=z}
N 2640 150 2640 220 {lab=z}
N 2640 220 2660 220 {lab=z}
N 2700 110 2700 150 {lab=a}
N 2700 150 2700 190 {lab=a}
N 2960 80 3000 80 {lab=vdd_lv}
N 2960 50 2960 20 {lab=vdd_lv}
N 2960 220 3000 220 {lab=vee}
N 2960 250 2960 280 {lab=vee}
N 2920 80 2900 80 {lab=a}
N 2900 80 2900 150 {lab=a}
N 2900 150 2900 220 {lab=a}
N 2900 220 2920 220 {lab=a}
N 2960 110 2960 150 {lab=b}
N 2960 150 2960 190 {lab=b}
N 2820 150 2900 150 {lab=a}
N 2820 150 2820 470 {lab=a}
N 2820 470 3180 470 {lab=a}
N 3180 150 3420 150 {lab=b}
N 3180 230 3220 230 {lab=vee}
N 3420 230 3460 230 {lab=vdd_lv}
N 3140 230 3110 230 {lab=swapb}
N 3380 230 3350 230 {lab=swap}
N 3180 200 3180 150 {lab=}
N 3180 260 3180 310 {lab=}
N 3420 200 3420 150 {lab=}
N 3420 260 3420 310 {lab=}
N 3180 390 3220 390 {lab=vee}
N 3420 390 3460 390 {lab=vdd_lv}
N 3140 390 3110 390 {lab=swap}
N 3380 390 3350 390 {lab=swapb}
N 3180 360 3180 310 {lab=}
N 3180 420 3180 470 {lab=}
N 3420 360 3420 310 {lab=}
N 3420 420 3420 470 {lab=}
N 3180 470 3420 470 {lab=a}
N 3180 310 3420 310 {lab=m}
N 3660 240 3700 240 {lab=vdd_lv}
N 3660 210 3660 180 {lab=vdd_lv}
N 3660 380 3700 380 {lab=vee}
N 3660 410 3660 440 {lab=vee}
N 3620 240 3600 240 {lab=m}
N 3600 240 3600 310 {lab=m}
N 3600 310 3600 380 {lab=m}
N 3600 380 3620 380 {lab=m}
N 3660 270 3660 310 {lab=out}
N 3660 310 3660 350 {lab=out}
N 3660 310 3820 310 {lab=out}
N -400 1060 -300 1060 {lab=ibias}
N -400 1230 -400 1210 {lab=gp}
N -400 1290 -400 1310 {lab=vee}
N -220 1230 -220 1210 {lab=gn}
N -220 1290 -220 1310 {lab=vee}
N -40 1230 -40 1210 {lab=sh}
N -40 1290 -40 1310 {lab=vee}
N 140 1230 140 1210 {lab=shb}
N 140 1290 140 1310 {lab=vee}
N 320 1230 320 1210 {lab=n1}
N 320 1290 320 1310 {lab=vee}
N 500 1230 500 1210 {lab=n2}
N 500 1290 500 1310 {lab=vee}
N 680 1230 680 1210 {lab=z}
N 680 1290 680 1310 {lab=vee}
N 860 1230 860 1210 {lab=out}
N 860 1290 860 1310 {lab=vee}
N 1040 1230 1040 1210 {lab=ibias}
N 1040 1290 1040 1310 {lab=vee}
N 660 200 860 200 {lab=gp}
N 860 200 1220 200 {lab=gp}
N 1260 -40 1260 80 {lab=d1}
N 1260 80 1260 170 {lab=d1}
N 1540 -40 1540 80 {lab=d2}
N 1540 80 1540 170 {lab=d2}
N 1260 280 1330 280 {lab=tail}
N 1330 280 1400 280 {lab=tail}
N 1720 160 1800 160 {lab=n2}
N 1800 160 1880 160 {lab=n2}
N 2080 60 2080 180 {lab=pb}
N 2080 180 2080 270 {lab=pb}
N 2500 150 2570 150 {lab=z}
N 2570 150 2640 150 {lab=z}
N 2700 150 2760 150 {lab=a}
N 2760 150 2820 150 {lab=a}
N 2960 150 3070 150 {lab=b}
N 3070 150 3180 150 {lab=b}
N 3420 310 3510 310 {lab=m}
N 3510 310 3600 310 {lab=m}
