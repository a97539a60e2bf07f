v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector input selector} -1200 -900 0 0 0.5 0.5 {}
T {cal low: a (obuf) to the signal detector; cal high: b (the limiter).
Both inputs are AC coupled onto one emitter-coupled stage: each side's two
input devices share emitter, degeneration, tail and load, and cal drops
the unused input's base bias by 0.9 V, so gain and bandwidth are common.} -1200 -840 0 0 0.3 0.3 {}
C {ipin.sym} -1200 0 0 0 {name=p0 lab=ap}
C {ipin.sym} -1200 250 0 0 {name=p1 lab=an}
C {ipin.sym} -1200 500 0 0 {name=p2 lab=bp}
C {ipin.sym} -1200 750 0 0 {name=p3 lab=bn}
C {ipin.sym} -1200 1200 0 0 {name=p4 lab=cal}
C {opin.sym} 1100 -200 0 0 {name=p5 lab=outp}
C {opin.sym} 1420 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -1200 1000 0 0 {name=p7 lab=ibias}
C {iopin.sym} -1200 -640 0 1 {name=p8 lab=vcc}
C {iopin.sym} -1200 -610 0 1 {name=p9 lab=vee}
T {AC coupling, corner 4 MHz} -1150 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -1000 0 3 0 {name=CAP model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1000 250 3 0 {name=CAN model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1000 500 3 0 {name=CBP model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1000 750 3 0 {name=CBN model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {0.5 pF, 30 times
the base node} -1080 30 0 0 0.25 0.25 {}
T {0.5 pF} -1040 280 0 0 0.25 0.25 {}
T {0.5 pF} -1040 530 0 0 0.25 0.25 {}
T {0.5 pF} -1040 780 0 0 0.25 0.25 {}
N -1200 0 -1030 0 {lab=ap}
N -970 0 -850 0 {lab=gap}
N -850 0 -800 0 {lab=gap}
N -850 0 -850 40 {lab=gap}
C {lab_pin.sym} -800 0 0 1 {name=l1 lab=gap}
C {sg13g2_pr/rhigh.sym} -850 70 0 0 {name=RAP w=0.5u l=29.4u model=rhigh body=vee spiceprefix=X b=0 m=1 value=\\}
T {80 kohm to
the a bias} -820 60 0 0 0.25 0.25 {}
N -850 100 -850 130 {lab=vba}
C {lab_pin.sym} -850 130 3 0 {name=l2 lab=vba}
N -1200 250 -1030 250 {lab=an}
N -970 250 -850 250 {lab=gan}
N -850 250 -800 250 {lab=gan}
N -850 250 -850 290 {lab=gan}
C {lab_pin.sym} -800 250 0 1 {name=l3 lab=gan}
C {sg13g2_pr/rhigh.sym} -850 320 0 0 {name=RAN w=0.5u l=29.4u model=rhigh body=vee spiceprefix=X b=0 m=1 value=\\}
T {80 kohm} -820 310 0 0 0.25 0.25 {}
N -850 350 -850 380 {lab=vba}
C {lab_pin.sym} -850 380 3 0 {name=l4 lab=vba}
N -1200 500 -1030 500 {lab=bp}
N -970 500 -850 500 {lab=gbp}
N -850 500 -800 500 {lab=gbp}
N -850 500 -850 540 {lab=gbp}
C {lab_pin.sym} -800 500 0 1 {name=l5 lab=gbp}
C {sg13g2_pr/rhigh.sym} -850 570 0 0 {name=RBP w=0.5u l=29.4u model=rhigh body=vee spiceprefix=X b=0 m=1 value=\\}
T {80 kohm to
the b bias} -820 560 0 0 0.25 0.25 {}
N -850 600 -850 630 {lab=vbb}
C {lab_pin.sym} -850 630 3 0 {name=l6 lab=vbb}
N -1200 750 -1030 750 {lab=bn}
N -970 750 -850 750 {lab=gbn}
N -850 750 -800 750 {lab=gbn}
N -850 750 -850 790 {lab=gbn}
C {lab_pin.sym} -800 750 0 1 {name=l7 lab=gbn}
C {sg13g2_pr/rhigh.sym} -850 820 0 0 {name=RBN w=0.5u l=29.4u model=rhigh body=vee spiceprefix=X b=0 m=1 value=\\}
T {80 kohm} -820 810 0 0 0.25 0.25 {}
N -850 850 -850 880 {lab=vbb}
C {lab_pin.sym} -850 880 3 0 {name=l8 lab=vbb}
T {loads, 1.65 kohm: 0.28 V drop} -420 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -330 -400 0 0 {name=RLN w=1u l=6.3u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 330 -400 0 0 {name=RLP w=1u l=6.3u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {1.65 kohm, gain +1.2 dB with the
degeneration, for the followers' loss} -720 -450 0 0 0.25 0.25 {}
T {1.65 kohm} 480 -460 0 0 0.25 0.25 {}
N -330 -430 -330 -470 {lab=vcc}
C {lab_pin.sym} -330 -470 3 0 {name=l9 lab=vcc}
N 330 -430 330 -470 {lab=vcc}
C {lab_pin.sym} 330 -470 3 0 {name=l10 lab=vcc}
N -330 -370 -330 -300 {lab=cn}
N 330 -370 330 -300 {lab=cp}
N -480 -300 -330 -300 {lab=cn}
N -330 -300 -180 -300 {lab=cn}
N 180 -300 330 -300 {lab=cp}
N 330 -300 480 -300 {lab=cp}
N 480 -300 560 -300 {lab=cp}
C {lab_pin.sym} -480 -300 0 0 {name=l11 lab=cn}
C {lab_pin.sym} 560 -300 0 1 {name=l12 lab=cp}
T {input devices: a and b share each side's emitter and collector} -620 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -500 -200 0 0 {name=QAP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -200 -200 0 0 {name=QBP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 1 {name=QBN model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 500 -200 0 1 {name=QAN model=npn13G2 spiceprefix=X Nx=1}
T {a, 170 uA; one instance each:
a second halves the 1 GHz spread
but doubles the off input's emitter
capacitance, which sets the 5 GHz one} -720 -150 0 0 0.25 0.25 {}
T {b, 170 uA
off with its
base 0.9 V low} -330 -160 0 0 0.25 0.25 {}
T {b} 230 -160 0 0 0.25 0.25 {}
T {a} 530 -160 0 0 0.25 0.25 {}
N -520 -200 -560 -200 {lab=gap}
C {lab_pin.sym} -560 -200 0 0 {name=l13 lab=gap}
N -220 -200 -260 -200 {lab=gbp}
C {lab_pin.sym} -260 -200 0 0 {name=l14 lab=gbp}
N 220 -200 260 -200 {lab=gbn}
C {lab_pin.sym} 260 -200 0 1 {name=l15 lab=gbn}
N 520 -200 560 -200 {lab=gan}
C {lab_pin.sym} 560 -200 0 1 {name=l16 lab=gan}
N -480 -200 -440 -200 {lab=vee}
C {lab_pin.sym} -440 -200 0 1 {name=l17 lab=vee}
N -180 -200 -140 -200 {lab=vee}
C {lab_pin.sym} -140 -200 0 1 {name=l18 lab=vee}
N 180 -200 140 -200 {lab=vee}
C {lab_pin.sym} 140 -200 0 0 {name=l19 lab=vee}
N 480 -200 440 -200 {lab=vee}
C {lab_pin.sym} 440 -200 0 0 {name=l20 lab=vee}
N -480 -230 -480 -300 {lab=cn}
N -180 -230 -180 -300 {lab=cn}
N 180 -230 180 -300 {lab=cp}
N 480 -230 480 -300 {lab=cp}
N -480 -170 -480 -100 {lab=ep}
N -180 -170 -180 -100 {lab=ep}
N 180 -170 180 -100 {lab=en}
N 480 -170 480 -100 {lab=en}
N -480 -100 -330 -100 {lab=ep}
N -330 -100 -180 -100 {lab=ep}
N 180 -100 330 -100 {lab=en}
N 330 -100 480 -100 {lab=en}
C {lab_wire.sym} -400 -100 0 0 {name=l21 lab=ep}
C {lab_wire.sym} 400 -100 0 0 {name=l22 lab=en}
C {sg13g2_pr/rppd.sym} -330 -40 0 0 {name=REP w=1u l=4.7u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 330 -40 0 0 {name=REN w=1u l=4.7u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {degeneration 1.3 kohm a side: linear to
0.5 V differential; to a common tail, so the
emitters carry no tail capacitance} -150 -50 0 0 0.25 0.25 {}
T {1.3 kohm} 200 -50 0 0 0.25 0.25 {}
N -330 -100 -330 -70 {lab=ep}
N 330 -100 330 -70 {lab=en}
N -330 -10 -330 60 {lab=tl}
N -330 60 0 60 {lab=tl}
N 0 60 330 60 {lab=tl}
N 330 60 330 -10 {lab=tl}
C {lab_wire.sym} 160 60 0 0 {name=l23 lab=tl}
T {tail, 340 uA} -120 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 150 0 0 {name=MT l=0.5u w=8.5u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
T {3.4 times the reference:
the rest of 0.6 mA goes
to the followers} 30 190 0 0 0.25 0.25 {}
N 0 60 0 120 {lab=tl}
N -40 150 -80 150 {lab=ibias}
C {lab_pin.sym} -80 150 0 0 {name=l24 lab=ibias}
N 0 150 0 180 {lab=vee}
N 0 180 0 210 {lab=vee}
C {lab_pin.sym} 0 210 3 1 {name=l25 lab=vee}
T {output followers: drive the detector's 4 kohm lf input} 880 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 1 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
T {100 uA: 260 ohm out, so the detector's
input (about 3.5 kohm differential at
1 GHz) takes under 1 dB} 1060 -380 0 0 0.25 0.25 {}
N 980 -300 940 -300 {lab=cp}
C {lab_pin.sym} 940 -300 0 0 {name=l80 lab=cp}
N 1320 -300 1360 -300 {lab=cn}
C {lab_pin.sym} 1360 -300 0 1 {name=l81 lab=cn}
N 1020 -300 1060 -300 {lab=vee}
C {lab_pin.sym} 1060 -300 0 1 {name=l82 lab=vee}
N 1280 -300 1240 -300 {lab=vee}
C {lab_pin.sym} 1240 -300 0 0 {name=l83 lab=vee}
N 1020 -330 1020 -420 {lab=cf}
N 1020 -420 1150 -420 {lab=cf}
N 1150 -420 1280 -420 {lab=cf}
N 1280 -420 1280 -330 {lab=cf}
C {lab_wire.sym} 1090 -420 0 0 {name=l84 lab=cf}
C {sg13g2_pr/rppd.sym} 1150 -480 0 0 {name=RC w=1u l=6.7u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {1.75 kohm, 0.35 V: Vce
under 1.4 V at -40 C} 1180 -520 0 0 0.25 0.25 {}
N 1150 -450 1150 -420 {lab=cf}
N 1150 -510 1150 -540 {lab=vcc}
C {lab_pin.sym} 1150 -540 3 0 {name=l85 lab=vcc}
N 1020 -270 1020 -200 {lab=outp}
N 1020 -200 1020 -130 {lab=outp}
N 1020 -200 1100 -200 {lab=outp}
N 1280 -270 1280 -200 {lab=outn}
N 1280 -200 1280 -130 {lab=outn}
N 1280 -200 1420 -200 {lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MFP l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 1 {name=MFN l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {100 uA} 1040 -60 0 0 0.25 0.25 {}
T {100 uA} 1200 -60 0 0 0.25 0.25 {}
N 980 -100 940 -100 {lab=ibias}
C {lab_pin.sym} 940 -100 0 0 {name=l86 lab=ibias}
N 1320 -100 1360 -100 {lab=ibias}
C {lab_pin.sym} 1360 -100 0 1 {name=l87 lab=ibias}
N 1020 -100 1020 -70 {lab=vee}
N 1020 -70 1020 -40 {lab=vee}
C {lab_pin.sym} 1020 -40 3 1 {name=l88 lab=vee}
N 1280 -100 1280 -70 {lab=vee}
N 1280 -70 1280 -40 {lab=vee}
C {lab_pin.sym} 1280 -40 3 1 {name=l89 lab=vee}
T {bias and select} -700 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -980 1060 0 0 {name=MB l=0.5u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
T {100 uA reference} -940 1100 0 0 0.25 0.25 {}
N -1200 1000 -1000 1000 {lab=ibias}
N -1000 1000 -960 1000 {lab=ibias}
N -960 1000 -960 1030 {lab=ibias}
N -1000 1060 -1000 1000 {lab=ibias}
N -960 1060 -960 1090 {lab=vee}
N -960 1090 -960 1120 {lab=vee}
C {lab_pin.sym} -960 1120 3 1 {name=l27 lab=vee}
C {sg13g2_pr/rppd.sym} -300 700 0 0 {name=RX w=0.5u l=38.5u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {20 kohm: bases 0.2 V below vcc,
Vce at rest 0.8 V (tt), 0.95 V (-40 C)} -270 660 0 0 0.25 0.25 {}
N -300 670 -300 640 {lab=vcc}
C {lab_pin.sym} -300 640 3 0 {name=l28 lab=vcc}
N -300 730 -300 800 {lab=vref}
N -450 800 -300 800 {lab=vref}
N -300 800 -150 800 {lab=vref}
C {lab_wire.sym} -380 800 0 0 {name=l29 lab=vref}
C {sg13g2_pr/rppd.sym} -450 870 0 0 {name=RSA w=0.5u l=173u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} -150 870 0 0 {name=RSB w=0.5u l=173u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {90 kohm: 0.9 V
at 10 uA} -600 850 0 0 0.25 0.25 {}
T {90 kohm} -120 850 0 0 0.25 0.25 {}
N -450 800 -450 840 {lab=vref}
N -150 800 -150 840 {lab=vref}
N -450 900 -450 960 {lab=vba}
N -450 960 -450 990 {lab=vba}
C {lab_pin.sym} -450 960 0 0 {name=l30 lab=vba}
N -150 900 -150 960 {lab=vbb}
N -150 960 -150 990 {lab=vbb}
C {lab_pin.sym} -150 960 0 1 {name=l31 lab=vbb}
C {sg13g2_pr/sg13_hv_nmos.sym} -470 1020 0 0 {name=MSA l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -130 1020 0 1 {name=MSB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {steering pair: cal high
turns a off} -650 1060 0 0 0.25 0.25 {}
T {calb high
turns b off} -100 1060 0 0 0.25 0.25 {}
N -490 1020 -530 1020 {lab=cal}
C {lab_pin.sym} -530 1020 0 0 {name=l32 lab=cal}
N -110 1020 -70 1020 {lab=calb}
C {lab_pin.sym} -70 1020 0 1 {name=l33 lab=calb}
N -450 1020 -410 1020 {lab=vee}
C {lab_pin.sym} -410 1020 0 1 {name=l34 lab=vee}
N -150 1020 -190 1020 {lab=vee}
C {lab_pin.sym} -190 1020 0 0 {name=l35 lab=vee}
N -450 1050 -450 1100 {lab=st}
N -450 1100 -300 1100 {lab=st}
N -300 1100 -150 1100 {lab=st}
N -150 1100 -150 1050 {lab=st}
C {lab_wire.sym} -380 1100 0 0 {name=l36 lab=st}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 1160 0 0 {name=MTS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA} -280 1200 0 0 0.25 0.25 {}
N -300 1100 -300 1130 {lab=st}
N -340 1160 -370 1160 {lab=ibias}
C {lab_pin.sym} -370 1160 0 0 {name=l37 lab=ibias}
N -300 1160 -300 1190 {lab=vee}
N -300 1190 -300 1220 {lab=vee}
C {lab_pin.sym} -300 1220 3 1 {name=l38 lab=vee}
N -1200 1200 -1100 1200 {lab=cal}
C {lab_pin.sym} -1100 1200 0 1 {name=l39 lab=cal}
C {sg13g2_pr/rhigh.sym} 220 1080 0 0 {name=RI w=0.5u l=147u model=rhigh body=vee spiceprefix=X b=0 m=1 value=\\}
T {400 kohm, 6 uA
while cal is high} 250 1060 0 0 0.25 0.25 {}
N 220 1050 220 1020 {lab=vcc}
C {lab_pin.sym} 220 1020 3 0 {name=l40 lab=vcc}
N 220 1110 220 1140 {lab=calb}
N 220 1140 220 1170 {lab=calb}
N 220 1140 280 1140 {lab=calb}
C {lab_pin.sym} 280 1140 0 1 {name=l41 lab=calb}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cal from 0 / vdd_lv
to calb from vcc / 0} 250 1220 0 0 0.25 0.25 {}
N 180 1200 140 1200 {lab=cal}
C {lab_pin.sym} 140 1200 0 0 {name=l42 lab=cal}
N 220 1200 260 1200 {lab=vee}
C {lab_pin.sym} 260 1200 0 1 {name=l43 lab=vee}
N 220 1230 220 1260 {lab=vee}
C {lab_pin.sym} 220 1260 3 1 {name=l44 lab=vee}
C {sg13g2_pr/cap_cmim.sym} -650 920 0 0 {name=CVA model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 50 920 0 0 {name=CVB model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {0.2 pF holds
the bias} -780 940 0 0 0.25 0.25 {}
T {0.2 pF} 80 940 0 0 0.25 0.25 {}
N -650 890 -650 860 {lab=vba}
C {lab_pin.sym} -650 860 3 0 {name=l45 lab=vba}
N -650 950 -650 980 {lab=vee}
C {lab_pin.sym} -650 980 3 1 {name=l46 lab=vee}
N 50 890 50 860 {lab=vbb}
C {lab_pin.sym} 50 860 3 0 {name=l47 lab=vbb}
N 50 950 50 980 {lab=vee}
C {lab_pin.sym} 50 980 3 1 {name=l48 lab=vee}
T {estimated wire loads} 200 260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 380 0 0 {name=CWOP model=cparasitic C=8f spiceprefix=X}
T {route to
the detector} 210 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1320 380 0 0 {name=CWCP model=cparasitic C=3f spiceprefix=X}
T {collectors} 1330 420 0 0 0.25 0.25 {}
N 1320 350 1320 320 {lab=cp}
C {lab_pin.sym} 1320 320 3 0 {name=l90 lab=cp}
N 1320 410 1320 440 {lab=vee}
C {lab_pin.sym} 1320 440 3 1 {name=l91 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1460 380 0 0 {name=CWCN model=cparasitic C=3f spiceprefix=X}
N 1460 350 1460 320 {lab=cn}
C {lab_pin.sym} 1460 320 3 0 {name=l92 lab=cn}
N 1460 410 1460 440 {lab=vee}
C {lab_pin.sym} 1460 440 3 1 {name=l93 lab=vee}
N 200 350 200 320 {lab=outp}
C {lab_pin.sym} 200 320 3 0 {name=l49 lab=outp}
N 200 410 200 440 {lab=vee}
C {lab_pin.sym} 200 440 3 1 {name=l50 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 340 380 0 0 {name=CWON model=cparasitic C=8f spiceprefix=X}
N 340 350 340 320 {lab=outn}
C {lab_pin.sym} 340 320 3 0 {name=l51 lab=outn}
N 340 410 340 440 {lab=vee}
C {lab_pin.sym} 340 440 3 1 {name=l52 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 480 380 0 0 {name=CWEP model=cparasitic C=3f spiceprefix=X}
T {emitters} 490 420 0 0 0.25 0.25 {}
N 480 350 480 320 {lab=ep}
C {lab_pin.sym} 480 320 3 0 {name=l53 lab=ep}
N 480 410 480 440 {lab=vee}
C {lab_pin.sym} 480 440 3 1 {name=l54 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 620 380 0 0 {name=CWEN model=cparasitic C=3f spiceprefix=X}
N 620 350 620 320 {lab=en}
C {lab_pin.sym} 620 320 3 0 {name=l55 lab=en}
N 620 410 620 440 {lab=vee}
C {lab_pin.sym} 620 440 3 1 {name=l56 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 760 380 0 0 {name=CWGAP model=cparasitic C=3f spiceprefix=X}
T {bases} 770 420 0 0 0.25 0.25 {}
N 760 350 760 320 {lab=gap}
C {lab_pin.sym} 760 320 3 0 {name=l57 lab=gap}
N 760 410 760 440 {lab=vee}
C {lab_pin.sym} 760 440 3 1 {name=l58 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 900 380 0 0 {name=CWGAN model=cparasitic C=3f spiceprefix=X}
N 900 350 900 320 {lab=gan}
C {lab_pin.sym} 900 320 3 0 {name=l59 lab=gan}
N 900 410 900 440 {lab=vee}
C {lab_pin.sym} 900 440 3 1 {name=l60 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1040 380 0 0 {name=CWGBP model=cparasitic C=3f spiceprefix=X}
N 1040 350 1040 320 {lab=gbp}
C {lab_pin.sym} 1040 320 3 0 {name=l61 lab=gbp}
N 1040 410 1040 440 {lab=vee}
C {lab_pin.sym} 1040 440 3 1 {name=l62 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1180 380 0 0 {name=CWGBN model=cparasitic C=3f spiceprefix=X}
N 1180 350 1180 320 {lab=gbn}
C {lab_pin.sym} 1180 320 3 0 {name=l63 lab=gbn}
N 1180 410 1180 440 {lab=vee}
C {lab_pin.sym} 1180 440 3 1 {name=l64 lab=vee}
