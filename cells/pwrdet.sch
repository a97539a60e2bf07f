v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power detector} -1200 -1000 0 0 0.5 0.5 {}
C {ipin.sym} -1200 -700 0 0 {name=p0 lab=inp}
C {ipin.sym} -1200 400 0 0 {name=p1 lab=inn}
C {ipin.sym} -1200 1220 0 0 {name=p2 lab=lf}
C {opin.sym} 3100 -340 0 0 {name=p3 lab=out}
C {ipin.sym} -1200 860 0 0 {name=p4 lab=ibias}
C {iopin.sym} -1200 -920 0 1 {name=p5 lab=vcc}
C {iopin.sym} -1200 -890 0 1 {name=p6 lab=vee}
T {high-pass front end, corner near 1 GHz} -900 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -830 -700 3 0 {name=CHP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 130 -700 3 0 {name=CHN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {96 fF against the eight
bases' 27 fF} -900 -790 0 0 0.25 0.25 {}
T {96 fF} 90 -790 0 0 0.25 0.25 {}
N -1200 -700 -1100 -700 {lab=inp}
N -1100 -700 -860 -700 {lab=inp}
C {sg13g2_pr/rppd.sym} -700 -600 0 0 {name=RHP w=1u l=5.4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 20 -600 0 0 {name=RHN w=1u l=5.4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {1.5 kohm to the bias:
corner near 0.8 GHz} -880 -620 0 0 0.25 0.25 {}
T {1.5 kohm} -100 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -520 -700 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -120 -700 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {rectifier followers, eight
instances each (below)
50 uA a side at rest} -420 -620 0 0 0.25 0.25 {}
N -800 -700 -700 -700 {lab=hp}
N -700 -700 -540 -700 {lab=hp}
N -700 -700 -700 -630 {lab=hp}
N -700 -570 -700 -540 {lab=von}
C {lab_pin.sym} -700 -540 3 0 {name=l1 lab=von}
N -100 -700 20 -700 {lab=hn}
N 20 -700 100 -700 {lab=hn}
N 20 -700 20 -630 {lab=hn}
N 20 -570 20 -540 {lab=von}
C {lab_pin.sym} 20 -540 3 0 {name=l2 lab=von}
N 160 -700 220 -700 {lab=inn}
C {lab_pin.sym} 220 -700 0 1 {name=l3 lab=inn}
N -500 -730 -500 -800 {lab=vcc}
N -500 -800 -320 -800 {lab=vcc}
N -320 -800 -140 -800 {lab=vcc}
N -140 -800 -140 -730 {lab=vcc}
C {lab_pin.sym} -320 -800 3 0 {name=l4 lab=vcc}
N -500 -700 -460 -700 {lab=vee}
C {lab_pin.sym} -460 -700 0 1 {name=l5 lab=vee}
N -140 -700 -180 -700 {lab=vee}
C {lab_pin.sym} -180 -700 0 0 {name=l6 lab=vee}
N -500 -670 -500 -480 {lab=eh}
N -500 -480 -320 -480 {lab=eh}
N -320 -480 -140 -480 {lab=eh}
N -140 -480 -140 -670 {lab=eh}
N -140 -480 300 -480 {lab=eh}
N 300 -480 600 -480 {lab=eh}
C {lab_wire.sym} 300 -480 0 0 {name=l7 lab=eh}
T {low-pass front end, two poles near 200 MHz, gain 7.3} -1200 -350 0 0 0.3 0.3 {}
N -1100 -700 -1100 0 {lab=inp}
C {sg13g2_pr/rppd.sym} -1040 0 3 0 {name=R1P w=0.5u l=7.6u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} -1040 400 3 0 {name=R1N w=0.5u l=7.6u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {4 kohm, keeps the
low-pass off the input} -1180 50 0 0 0.25 0.25 {}
T {4 kohm} -1080 430 0 0 0.25 0.25 {}
N -1100 0 -1070 0 {lab=inp}
N -1200 400 -1070 400 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} -960 200 0 0 {name=C1 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
T {40 fF, first pole with the
gain pair's Miller capacitance} -940 120 0 0 0.25 0.25 {}
N -1010 0 -960 0 {lab=mp}
N -960 0 -880 0 {lab=mp}
N -960 0 -960 170 {lab=mp}
N -1010 400 -960 400 {lab=mn}
N -960 400 -880 400 {lab=mn}
N -960 230 -960 400 {lab=mn}
C {sg13g2_pr/cap_cmim.sym} -850 0 3 0 {name=CCP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -850 400 3 0 {name=CCN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {600 fF coupling
corner 6 MHz} -900 40 0 0 0.25 0.25 {}
T {600 fF} -880 430 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -760 -70 0 0 {name=RBP w=0.5u l=57u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} -760 470 0 0 {name=RBN w=0.5u l=57u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {30 kohm} -880 -100 0 0 0.25 0.25 {}
T {30 kohm} -880 510 0 0 0.25 0.25 {}
N -820 0 -760 0 {lab=gp}
N -760 0 -540 0 {lab=gp}
N -760 0 -760 -40 {lab=gp}
N -760 -100 -760 -130 {lab=vlb}
C {lab_pin.sym} -760 -130 3 0 {name=l8 lab=vlb}
N -820 400 -760 400 {lab=gn}
N -760 400 60 400 {lab=gn}
N 60 400 60 0 {lab=gn}
N 60 0 -100 0 {lab=gn}
N -760 400 -760 440 {lab=gn}
N -760 500 -760 530 {lab=vlb}
C {lab_pin.sym} -760 530 3 0 {name=l9 lab=vlb}
C {sg13g2_pr/npn13G2.sym} -520 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -120 0 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=1}
T {gain pair, four
instances each (below)} -420 40 0 0 0.25 0.25 {}
N -500 0 -460 0 {lab=vee}
C {lab_pin.sym} -460 0 0 1 {name=l10 lab=vee}
N -140 0 -180 0 {lab=vee}
C {lab_pin.sym} -180 0 0 0 {name=l11 lab=vee}
C {sg13g2_pr/rppd.sym} -500 130 0 0 {name=REA w=4u l=4.3u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} -140 130 0 0 {name=REB w=4u l=4.3u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {300 ohm, gain 7.3 with the
loads; 4 um wide to match} -200 250 0 0 0.25 0.25 {}
N -500 30 -500 70 {lab=ea}
N -500 70 -500 100 {lab=ea}
C {lab_wire.sym} -500 70 0 0 {name=l12 lab=ea}
N -140 30 -140 70 {lab=eb}
N -140 70 -140 100 {lab=eb}
C {lab_wire.sym} -140 70 0 0 {name=l13 lab=eb}
N -500 160 -500 210 {lab=tl}
N -500 210 -410 210 {lab=tl}
N -410 210 -320 210 {lab=tl}
N -320 210 -140 210 {lab=tl}
N -140 210 -140 160 {lab=tl}
C {sg13g2_pr/rppd.sym} -320 300 0 0 {name=RT w=2u l=95u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N -320 330 -320 350 {lab=vee}
C {lab_pin.sym} -320 350 0 0 {name=l14 lab=vee}
T {12.3 kohm tail, 100 uA from vlb:
a bias output 4% off moved the lf
output 10 mV through a mirrored tail} -300 340 0 0 0.25 0.25 {}
N -320 210 -320 270 {lab=tl}
C {sg13g2_pr/rppd.sym} -500 -230 0 0 {name=RLN w=2u l=46u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} -140 -230 0 0 {name=RLP w=2u l=46u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {loads, 6 kohm, 300 mV drop, 0.6 V limit; 2 um wide to match} -460 -310 0 0 0.25 0.25 {}
N -500 -30 -500 -120 {lab=ln}
N -500 -120 -500 -200 {lab=ln}
N -140 -30 -140 -120 {lab=lp}
N -140 -120 -140 -200 {lab=lp}
N -500 -260 -500 -290 {lab=vcc}
C {lab_pin.sym} -500 -290 3 0 {name=l16 lab=vcc}
N -140 -260 -140 -290 {lab=vcc}
C {lab_pin.sym} -140 -290 3 0 {name=l17 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} -320 -120 3 0 {name=C2 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {20 fF, second pole with the
twelve devices on each side} -450 -100 0 0 0.25 0.25 {}
N -500 -120 -350 -120 {lab=ln}
N -290 -120 -140 -120 {lab=lp}
C {sg13g2_pr/rppd.sym} -640 -180 0 0 {name=RMN w=0.5u l=95u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=RMP w=0.5u l=95u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {50 kohm: von is
the common mode} -840 -210 0 0 0.25 0.25 {}
T {50 kohm} 30 -290 0 0 0.25 0.25 {}
N -500 -120 -640 -120 {lab=ln}
N -640 -120 -640 -150 {lab=ln}
N -140 -120 0 -120 {lab=lp}
N 0 -120 0 -150 {lab=lp}
C {lab_pin.sym} -640 -120 0 0 {name=l18 lab=ln}
C {lab_pin.sym} 0 -120 0 1 {name=l19 lab=lp}
N -640 -210 -640 -240 {lab=von}
C {lab_pin.sym} -640 -240 3 0 {name=l20 lab=von}
N 0 -210 0 -240 {lab=von}
C {lab_pin.sym} 0 -240 3 0 {name=l21 lab=von}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 -200 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {rectifier followers, eight
instances each (below)
50 uA a side at rest} 1080 -140 0 0 0.25 0.25 {}
N 980 -200 940 -200 {lab=lp}
C {lab_pin.sym} 940 -200 0 0 {name=l22 lab=lp}
N 1320 -200 1360 -200 {lab=ln}
C {lab_pin.sym} 1360 -200 0 1 {name=l23 lab=ln}
N 1020 -230 1020 -300 {lab=vcc}
N 1020 -300 1150 -300 {lab=vcc}
N 1150 -300 1280 -300 {lab=vcc}
N 1280 -300 1280 -230 {lab=vcc}
C {lab_pin.sym} 1150 -300 3 0 {name=l24 lab=vcc}
N 1020 -200 1060 -200 {lab=vee}
C {lab_pin.sym} 1060 -200 0 1 {name=l25 lab=vee}
N 1280 -200 1240 -200 {lab=vee}
C {lab_pin.sym} 1240 -200 0 0 {name=l26 lab=vee}
N 1020 -170 1020 -60 {lab=el}
N 1020 -60 1150 -60 {lab=el}
N 1150 -60 1280 -60 {lab=el}
N 1280 -60 1280 -170 {lab=el}
C {lab_wire.sym} 1150 -60 0 0 {name=l27 lab=el}
N 1020 -60 880 -60 {lab=el}
T {lf steers the 100 uA tail
to the low-pass followers} 520 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 150 0 0 {name=MSH l=0.5u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 1 {name=MSL l=0.5u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
T {switch} 420 80 0 0 0.25 0.25 {}
T {switch} 930 80 0 0 0.25 0.25 {}
N 600 -480 600 120 {lab=eh}
N 880 -60 880 120 {lab=el}
N 560 150 520 150 {lab=lfb}
C {lab_pin.sym} 520 150 0 0 {name=l28 lab=lfb}
N 920 150 960 150 {lab=lfx}
C {lab_pin.sym} 960 150 0 1 {name=l29 lab=lfx}
N 600 150 640 150 {lab=vee}
C {lab_pin.sym} 640 150 0 1 {name=l30 lab=vee}
N 880 150 840 150 {lab=vee}
C {lab_pin.sym} 840 150 0 0 {name=l31 lab=vee}
N 600 180 600 230 {lab=st}
N 600 230 670 230 {lab=st}
N 670 230 740 230 {lab=st}
N 740 230 880 230 {lab=st}
N 880 230 880 180 {lab=st}
C {lab_wire.sym} 670 230 0 0 {name=l32 lab=st}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 320 0 0 {name=MT l=2u w=10u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
N 740 320 740 350 {lab=vee}
N 740 350 740 370 {lab=vee}
C {lab_pin.sym} 740 370 0 0 {name=l33 lab=vee}
N 700 320 670 320 {lab=ibias}
C {lab_pin.sym} 670 320 0 0 {name=l34 lab=ibias}
T {100 uA} 760 360 0 0 0.25 0.25 {}
N 740 230 740 290 {lab=st}
T {low-pass filter, 0.3 us: 100 kohm and 2.8 pF with M4's gate} 1450 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1530 -480 3 0 {name=RFH w=0.5u l=190u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 1530 -60 3 0 {name=RFL w=0.5u l=190u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {100 kohm} 1480 -560 0 0 0.25 0.25 {}
T {100 kohm} 1480 -20 0 0 0.25 0.25 {}
N 600 -480 1500 -480 {lab=eh}
N 1280 -60 1500 -60 {lab=el}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -400 0 0 {name=PH l=0.5u w=10u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -140 0 0 {name=PL l=0.5u w=10u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
T {passes the front end
that carries the tail; 40 um
so that it still conducts at
ss_cold, 1.1 V from its gate} 1700 -360 0 0 0.25 0.25 {}
N 1560 -480 1640 -480 {lab=fh}
N 1640 -480 1640 -430 {lab=fh}
N 1560 -60 1640 -60 {lab=fl}
N 1640 -60 1640 -110 {lab=fl}
N 1600 -400 1560 -400 {lab=lfx}
C {lab_pin.sym} 1560 -400 0 0 {name=l35 lab=lfx}
N 1600 -140 1560 -140 {lab=lfb}
C {lab_pin.sym} 1560 -140 0 0 {name=l36 lab=lfb}
N 1640 -400 1680 -400 {lab=vcc}
C {lab_pin.sym} 1680 -400 0 1 {name=l37 lab=vcc}
N 1640 -140 1680 -140 {lab=vcc}
C {lab_pin.sym} 1680 -140 0 1 {name=l38 lab=vcc}
N 1640 -370 1640 -260 {lab=f}
N 1640 -260 1640 -170 {lab=f}
N 1640 -260 1900 -260 {lab=f}
N 1900 -260 1960 -260 {lab=f}
N 1960 -260 2200 -260 {lab=f}
C {lab_wire.sym} 1900 -260 0 0 {name=l39 lab=f}
C {sg13g2_pr/cap_cmim.sym} 1960 -90 0 0 {name=CF model=cap_cmim w=40.4u l=40.4u m=1 spiceprefix=X}
T {2.45 pF, 1630 um2,
with M4's 0.35 pF gate} 1975 -60 0 0 0.25 0.25 {}
N 1960 -260 1960 -120 {lab=f}
N 1960 -60 1960 -30 {lab=vee}
C {lab_pin.sym} 1960 -30 3 0 {name=l40 lab=vee}
T {reference: eight followers (below) at the
rectifier's density, base at von; 0.5 pF on eref} 1560 20 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1900 150 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
N 1880 150 1840 150 {lab=von}
C {lab_pin.sym} 1840 150 0 0 {name=l41 lab=von}
N 1920 120 1920 80 {lab=vcc}
C {lab_pin.sym} 1920 80 3 0 {name=l42 lab=vcc}
N 1920 150 1960 150 {lab=vee}
C {lab_pin.sym} 1960 150 0 1 {name=l43 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 330 0 0 {name=MR l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 1920 330 1920 360 {lab=vee}
N 1920 360 1920 380 {lab=vee}
C {lab_pin.sym} 1920 380 0 0 {name=l44 lab=vee}
N 1880 330 1850 330 {lab=ibias}
C {lab_pin.sym} 1850 330 0 0 {name=l45 lab=ibias}
T {50 uA} 1940 370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1720 320 0 0 {name=CR model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 1920 180 1920 250 {lab=eref}
N 1920 250 1920 300 {lab=eref}
N 1920 250 1720 250 {lab=eref}
N 1720 250 1720 290 {lab=eref}
N 1720 350 1720 380 {lab=vee}
C {lab_pin.sym} 1720 380 3 0 {name=l46 lab=vee}
N 1920 250 2370 250 {lab=eref}
N 2370 250 2620 250 {lab=eref}
N 2620 250 2620 -260 {lab=eref}
N 2620 -260 2540 -260 {lab=eref}
C {lab_wire.sym} 2370 250 0 0 {name=l47 lab=eref}
T {transconductor, mirror load into the output divider} 1950 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -260 0 0 {name=M4 l=4u w=10u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -260 0 1 {name=M5 l=4u w=10u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
T {320 um2 a side to match
500 ohm sources, 2 um wide} 2300 -200 0 0 0.25 0.25 {}
N 2240 -260 2280 -260 {lab=vee}
C {lab_pin.sym} 2280 -260 0 1 {name=l48 lab=vee}
N 2500 -260 2460 -260 {lab=vee}
C {lab_pin.sym} 2460 -260 0 0 {name=l49 lab=vee}
C {sg13g2_pr/rppd.sym} 2240 -160 0 0 {name=RS4 w=2u l=4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 2500 -160 0 0 {name=RS5 w=2u l=4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 2240 -230 2240 -190 {lab=s4}
N 2500 -230 2500 -190 {lab=s5}
N 2240 -130 2240 -80 {lab=tail}
N 2240 -80 2300 -80 {lab=tail}
N 2300 -80 2370 -80 {lab=tail}
N 2370 -80 2500 -80 {lab=tail}
N 2500 -80 2500 -130 {lab=tail}
C {lab_wire.sym} 2300 -80 0 0 {name=l50 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 0 0 0 {name=MP l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 2370 0 2370 30 {lab=vee}
N 2370 30 2370 50 {lab=vee}
C {lab_pin.sym} 2370 50 0 0 {name=l51 lab=vee}
N 2330 0 2300 0 {lab=ibias}
C {lab_pin.sym} 2300 0 0 0 {name=l52 lab=ibias}
T {50 uA} 2390 40 0 0 0.25 0.25 {}
N 2370 -80 2370 -30 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -420 0 0 {name=PD l=4u w=10u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -420 0 0 {name=PO l=4u w=10u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
T {mirror
160 um2} 1860 -400 0 0 0.25 0.25 {}
N 2240 -290 2240 -340 {lab=d4}
N 2240 -340 2240 -390 {lab=d4}
N 2200 -420 2200 -340 {lab=d4}
N 2200 -340 2240 -340 {lab=d4}
N 2240 -340 2300 -340 {lab=d4}
N 2300 -340 2350 -340 {lab=d4}
N 2350 -340 2350 -420 {lab=d4}
N 2350 -420 2460 -420 {lab=d4}
C {lab_wire.sym} 2300 -340 0 0 {name=l53 lab=d4}
N 2240 -420 2280 -420 {lab=vcc}
C {lab_pin.sym} 2280 -420 0 1 {name=l54 lab=vcc}
N 2500 -420 2540 -420 {lab=vcc}
C {lab_pin.sym} 2540 -420 0 1 {name=l55 lab=vcc}
C {sg13g2_pr/rppd.sym} 2240 -530 0 0 {name=RP4 w=2u l=30u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 2500 -530 0 0 {name=RP5 w=2u l=30u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {4 kohm, 100 mV, 2 um wide
for mirror matching} 2580 -620 0 0 0.25 0.25 {}
N 2240 -500 2240 -450 {lab=ps4}
N 2500 -500 2500 -450 {lab=ps5}
N 2240 -560 2240 -590 {lab=vcc}
C {lab_pin.sym} 2240 -590 3 0 {name=l56 lab=vcc}
N 2500 -560 2500 -590 {lab=vcc}
C {lab_pin.sym} 2500 -590 3 0 {name=l57 lab=vcc}
N 2500 -390 2500 -340 {lab=out}
N 2500 -340 2500 -290 {lab=out}
C {sg13g2_pr/rppd.sym} 2760 -420 0 0 {name=RA w=4u l=304u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 2760 -260 0 0 {name=RB w=4u l=320u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {20 kohm, 4 um wide:
sets the rest} 2600 -420 0 0 0.25 0.25 {}
T {20 kohm: rest near half vcc
10 kohm at the output} 2800 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2960 -280 0 0 {name=CO model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF, holds the
comparator's kick} 3030 -200 0 0 0.25 0.25 {}
N 2500 -340 2760 -340 {lab=out}
N 2760 -340 2960 -340 {lab=out}
N 2960 -340 3100 -340 {lab=out}
N 2760 -390 2760 -340 {lab=out}
N 2760 -340 2760 -290 {lab=out}
N 2960 -340 2960 -310 {lab=out}
N 2760 -450 2760 -480 {lab=vcc}
C {lab_pin.sym} 2760 -480 3 0 {name=l58 lab=vcc}
N 2760 -230 2760 -200 {lab=vee}
C {lab_pin.sym} 2760 -200 3 0 {name=l59 lab=vee}
N 2960 -250 2960 -220 {lab=vee}
C {lab_pin.sym} 2960 -220 3 0 {name=l60 lab=vee}
T {bias and mode} -1200 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 920 0 0 {name=MB l=2u w=10u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
T {100 uA reference; every
source l=2u to match} -920 960 0 0 0.25 0.25 {}
N -1200 860 -1000 860 {lab=ibias}
N -1000 860 -940 860 {lab=ibias}
N -940 860 -940 890 {lab=ibias}
N -980 920 -1000 920 {lab=ibias}
N -1000 920 -1000 860 {lab=ibias}
N -940 920 -940 950 {lab=vee}
N -940 950 -940 980 {lab=vee}
C {lab_pin.sym} -940 980 3 0 {name=l61 lab=vee}
C {sg13g2_pr/rppd.sym} -640 740 0 0 {name=RLB1 w=0.5u l=19u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} -640 840 0 0 {name=RLB2 w=0.5u l=11.4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {16 kohm, 400 mV: the gain
pair's bases below
its collectors} -1000 720 0 0 0.25 0.25 {}
N -640 710 -640 680 {lab=vcc}
C {lab_pin.sym} -640 680 3 0 {name=l62 lab=vcc}
N -640 770 -640 810 {lab=vlt}
N -640 870 -640 900 {lab=vlb}
N -640 900 -640 920 {lab=vlb}
C {sg13g2_pr/rppd.sym} -640 950 0 0 {name=RLB3 w=0.5u l=160u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N -640 980 -640 1000 {lab=vee}
C {lab_pin.sym} -640 1000 0 0 {name=l63 lab=vee}
T {83 kohm: vlb a fixed
fraction of vcc, 25 uA} -620 990 0 0 0.25 0.25 {}
N -640 900 -580 900 {lab=vlb}
C {lab_pin.sym} -580 900 0 1 {name=l65 lab=vlb}
C {sg13g2_pr/rhigh.sym} -940 1060 0 0 {name=RI w=0.5u l=67u model=rhigh body=vee spiceprefix=X b=0 m=1 value=\\}
T {200 kohm
12 uA in lf mode} -1160 1060 0 0 0.25 0.25 {}
N -940 1030 -940 1000 {lab=vcc}
C {lab_pin.sym} -940 1000 3 0 {name=l66 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 1220 0 0 {name=MI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {lf up to 2.5 V} -1080 1290 0 0 0.25 0.25 {}
N -1200 1220 -980 1220 {lab=lf}
N -940 1220 -940 1250 {lab=vee}
N -940 1250 -940 1280 {lab=vee}
C {lab_pin.sym} -940 1280 3 0 {name=l67 lab=vee}
N -940 1090 -940 1170 {lab=lfb}
N -940 1170 -940 1190 {lab=lfb}
N -940 1170 -860 1170 {lab=lfb}
N -860 1170 -780 1170 {lab=lfb}
C {lab_wire.sym} -860 1170 0 0 {name=l68 lab=lfb}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 1120 0 0 {name=MXP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 1220 0 0 {name=MXN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} -560 1210 0 0 0.25 0.25 {}
N -780 1120 -780 1170 {lab=lfb}
N -780 1170 -780 1220 {lab=lfb}
N -780 1120 -680 1120 {lab=lfb}
N -780 1220 -680 1220 {lab=lfb}
N -640 1090 -640 1060 {lab=vcc}
C {lab_pin.sym} -640 1060 3 0 {name=l69 lab=vcc}
N -640 1120 -600 1120 {lab=vcc}
C {lab_pin.sym} -600 1120 0 1 {name=l70 lab=vcc}
N -640 1220 -640 1250 {lab=vee}
N -640 1250 -640 1280 {lab=vee}
C {lab_pin.sym} -640 1280 3 0 {name=l71 lab=vee}
N -640 1150 -640 1170 {lab=lfx}
N -640 1170 -640 1190 {lab=lfx}
N -640 1170 -560 1170 {lab=lfx}
C {lab_pin.sym} -560 1170 0 1 {name=l72 lab=lfx}
C {lab_wire.sym} -700 -700 0 0 {name=l73 lab=hp}
C {lab_wire.sym} 20 -700 0 0 {name=l74 lab=hn}
C {lab_wire.sym} -960 0 0 0 {name=l75 lab=mp}
C {lab_wire.sym} -960 400 0 0 {name=l76 lab=mn}
C {lab_wire.sym} -760 0 0 0 {name=l77 lab=gp}
C {lab_wire.sym} -760 400 0 0 {name=l78 lab=gn}
C {lab_wire.sym} -410 210 0 0 {name=l79 lab=tl}
C {lab_wire.sym} 1640 -480 0 0 {name=l80 lab=fh}
C {lab_wire.sym} 1640 -60 0 0 {name=l81 lab=fl}
C {lab_wire.sym} -640 790 0 0 {name=l82 lab=vlt}
T {estimated wire loads} -300 660 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 780 0 0 {name=CWEH model=cparasitic C=4f spiceprefix=X}
N -300 750 -300 720 {lab=eh}
C {lab_pin.sym} -300 720 3 0 {name=l83 lab=eh}
N -300 810 -300 840 {lab=vee}
C {lab_pin.sym} -300 840 3 0 {name=l84 lab=vee}
C {sg13g2_pr/cap_cpara.sym} -140 780 0 0 {name=CWEL model=cparasitic C=3f spiceprefix=X}
N -140 750 -140 720 {lab=el}
C {lab_pin.sym} -140 720 3 0 {name=l85 lab=el}
N -140 810 -140 840 {lab=vee}
C {lab_pin.sym} -140 840 3 0 {name=l86 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 20 780 0 0 {name=CWHP model=cparasitic C=2f spiceprefix=X}
N 20 750 20 720 {lab=hp}
C {lab_pin.sym} 20 720 3 0 {name=l87 lab=hp}
N 20 810 20 840 {lab=vee}
C {lab_pin.sym} 20 840 3 0 {name=l88 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 180 780 0 0 {name=CWHN model=cparasitic C=2f spiceprefix=X}
N 180 750 180 720 {lab=hn}
C {lab_pin.sym} 180 720 3 0 {name=l89 lab=hn}
N 180 810 180 840 {lab=vee}
C {lab_pin.sym} 180 840 3 0 {name=l90 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 340 780 0 0 {name=CWF model=cparasitic C=3f spiceprefix=X}
N 340 750 340 720 {lab=f}
C {lab_pin.sym} 340 720 3 0 {name=l91 lab=f}
N 340 810 340 840 {lab=vee}
C {lab_pin.sym} 340 840 3 0 {name=l92 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 500 780 0 0 {name=CWOUT model=cparasitic C=5f spiceprefix=X}
N 500 750 500 720 {lab=out}
C {lab_pin.sym} 500 720 3 0 {name=l93 lab=out}
N 500 810 500 840 {lab=vee}
C {lab_pin.sym} 500 840 3 0 {name=l94 lab=vee}
T {parallel instances: the kit draws each instance's area once (10% sigma), so each follower and
gain device is drawn as separate instances that average the draw; Q1 to Q5 are eight each, QA and QB four} -1200 1420 0 0 0.3 0.3 {}
T {Q1, seven more} -1100 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -1100 1600 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1080 1600 0 1 {name=l100 lab=vee}
N -1080 1570 -1080 1550 {lab=vcc}
N -1120 1600 -1120 1680 {lab=hp}
N -1080 1630 -1080 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} -980 1600 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -960 1600 0 1 {name=l101 lab=vee}
N -960 1570 -960 1550 {lab=vcc}
N -1000 1600 -1000 1680 {lab=hp}
N -960 1630 -960 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} -860 1600 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -840 1600 0 1 {name=l102 lab=vee}
N -840 1570 -840 1550 {lab=vcc}
N -880 1600 -880 1680 {lab=hp}
N -840 1630 -840 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} -740 1600 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -720 1600 0 1 {name=l103 lab=vee}
N -720 1570 -720 1550 {lab=vcc}
N -760 1600 -760 1680 {lab=hp}
N -720 1630 -720 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} -620 1600 0 0 {name=Q1F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -600 1600 0 1 {name=l104 lab=vee}
N -600 1570 -600 1550 {lab=vcc}
N -640 1600 -640 1680 {lab=hp}
N -600 1630 -600 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} -500 1600 0 0 {name=Q1G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 1600 0 1 {name=l105 lab=vee}
N -480 1570 -480 1550 {lab=vcc}
N -520 1600 -520 1680 {lab=hp}
N -480 1630 -480 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} -380 1600 0 0 {name=Q1H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -360 1600 0 1 {name=l106 lab=vee}
N -360 1570 -360 1550 {lab=vcc}
N -400 1600 -400 1680 {lab=hp}
N -360 1630 -360 1650 {lab=eh}
N -1080 1550 -360 1550 {lab=vcc}
C {lab_pin.sym} -1080 1550 0 0 {name=l107 lab=vcc}
N -1120 1680 -400 1680 {lab=hp}
C {lab_pin.sym} -1120 1680 0 0 {name=l108 lab=hp}
N -1080 1650 -360 1650 {lab=eh}
C {lab_pin.sym} -360 1650 0 1 {name=l109 lab=eh}
T {Q2, seven more} -100 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -100 1600 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 1600 0 1 {name=l110 lab=vee}
N -80 1570 -80 1550 {lab=vcc}
N -120 1600 -120 1680 {lab=hn}
N -80 1630 -80 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} 20 1600 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 40 1600 0 1 {name=l111 lab=vee}
N 40 1570 40 1550 {lab=vcc}
N 0 1600 0 1680 {lab=hn}
N 40 1630 40 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} 140 1600 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 1600 0 1 {name=l112 lab=vee}
N 160 1570 160 1550 {lab=vcc}
N 120 1600 120 1680 {lab=hn}
N 160 1630 160 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} 260 1600 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1600 0 1 {name=l113 lab=vee}
N 280 1570 280 1550 {lab=vcc}
N 240 1600 240 1680 {lab=hn}
N 280 1630 280 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} 380 1600 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 1600 0 1 {name=l114 lab=vee}
N 400 1570 400 1550 {lab=vcc}
N 360 1600 360 1680 {lab=hn}
N 400 1630 400 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} 500 1600 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1600 0 1 {name=l115 lab=vee}
N 520 1570 520 1550 {lab=vcc}
N 480 1600 480 1680 {lab=hn}
N 520 1630 520 1650 {lab=eh}
C {sg13g2_pr/npn13G2.sym} 620 1600 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 1600 0 1 {name=l116 lab=vee}
N 640 1570 640 1550 {lab=vcc}
N 600 1600 600 1680 {lab=hn}
N 640 1630 640 1650 {lab=eh}
N -80 1550 640 1550 {lab=vcc}
C {lab_pin.sym} -80 1550 0 0 {name=l117 lab=vcc}
N -120 1680 600 1680 {lab=hn}
C {lab_pin.sym} -120 1680 0 0 {name=l118 lab=hn}
N -80 1650 640 1650 {lab=eh}
C {lab_pin.sym} 640 1650 0 1 {name=l119 lab=eh}
T {Q3, seven more} -1100 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -1100 1900 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1080 1900 0 1 {name=l120 lab=vee}
N -1080 1870 -1080 1850 {lab=vcc}
N -1120 1900 -1120 1980 {lab=lp}
N -1080 1930 -1080 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} -980 1900 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -960 1900 0 1 {name=l121 lab=vee}
N -960 1870 -960 1850 {lab=vcc}
N -1000 1900 -1000 1980 {lab=lp}
N -960 1930 -960 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} -860 1900 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -840 1900 0 1 {name=l122 lab=vee}
N -840 1870 -840 1850 {lab=vcc}
N -880 1900 -880 1980 {lab=lp}
N -840 1930 -840 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} -740 1900 0 0 {name=Q3E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -720 1900 0 1 {name=l123 lab=vee}
N -720 1870 -720 1850 {lab=vcc}
N -760 1900 -760 1980 {lab=lp}
N -720 1930 -720 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} -620 1900 0 0 {name=Q3F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -600 1900 0 1 {name=l124 lab=vee}
N -600 1870 -600 1850 {lab=vcc}
N -640 1900 -640 1980 {lab=lp}
N -600 1930 -600 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} -500 1900 0 0 {name=Q3G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 1900 0 1 {name=l125 lab=vee}
N -480 1870 -480 1850 {lab=vcc}
N -520 1900 -520 1980 {lab=lp}
N -480 1930 -480 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} -380 1900 0 0 {name=Q3H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -360 1900 0 1 {name=l126 lab=vee}
N -360 1870 -360 1850 {lab=vcc}
N -400 1900 -400 1980 {lab=lp}
N -360 1930 -360 1950 {lab=el}
N -1080 1850 -360 1850 {lab=vcc}
C {lab_pin.sym} -1080 1850 0 0 {name=l127 lab=vcc}
N -1120 1980 -400 1980 {lab=lp}
C {lab_pin.sym} -1120 1980 0 0 {name=l128 lab=lp}
N -1080 1950 -360 1950 {lab=el}
C {lab_pin.sym} -360 1950 0 1 {name=l129 lab=el}
T {Q4, seven more} -100 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -100 1900 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 1900 0 1 {name=l130 lab=vee}
N -80 1870 -80 1850 {lab=vcc}
N -120 1900 -120 1980 {lab=ln}
N -80 1930 -80 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} 20 1900 0 0 {name=Q4C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 40 1900 0 1 {name=l131 lab=vee}
N 40 1870 40 1850 {lab=vcc}
N 0 1900 0 1980 {lab=ln}
N 40 1930 40 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} 140 1900 0 0 {name=Q4D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 1900 0 1 {name=l132 lab=vee}
N 160 1870 160 1850 {lab=vcc}
N 120 1900 120 1980 {lab=ln}
N 160 1930 160 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} 260 1900 0 0 {name=Q4E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1900 0 1 {name=l133 lab=vee}
N 280 1870 280 1850 {lab=vcc}
N 240 1900 240 1980 {lab=ln}
N 280 1930 280 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} 380 1900 0 0 {name=Q4F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 1900 0 1 {name=l134 lab=vee}
N 400 1870 400 1850 {lab=vcc}
N 360 1900 360 1980 {lab=ln}
N 400 1930 400 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} 500 1900 0 0 {name=Q4G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1900 0 1 {name=l135 lab=vee}
N 520 1870 520 1850 {lab=vcc}
N 480 1900 480 1980 {lab=ln}
N 520 1930 520 1950 {lab=el}
C {sg13g2_pr/npn13G2.sym} 620 1900 0 0 {name=Q4H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 1900 0 1 {name=l136 lab=vee}
N 640 1870 640 1850 {lab=vcc}
N 600 1900 600 1980 {lab=ln}
N 640 1930 640 1950 {lab=el}
N -80 1850 640 1850 {lab=vcc}
C {lab_pin.sym} -80 1850 0 0 {name=l137 lab=vcc}
N -120 1980 600 1980 {lab=ln}
C {lab_pin.sym} -120 1980 0 0 {name=l138 lab=ln}
N -80 1950 640 1950 {lab=el}
C {lab_pin.sym} 640 1950 0 1 {name=l139 lab=el}
T {Q5, seven more} -1100 2080 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -1100 2200 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1080 2200 0 1 {name=l140 lab=vee}
N -1080 2170 -1080 2150 {lab=vcc}
N -1120 2200 -1120 2280 {lab=von}
N -1080 2230 -1080 2250 {lab=eref}
C {sg13g2_pr/npn13G2.sym} -980 2200 0 0 {name=Q5C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -960 2200 0 1 {name=l141 lab=vee}
N -960 2170 -960 2150 {lab=vcc}
N -1000 2200 -1000 2280 {lab=von}
N -960 2230 -960 2250 {lab=eref}
C {sg13g2_pr/npn13G2.sym} -860 2200 0 0 {name=Q5D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -840 2200 0 1 {name=l142 lab=vee}
N -840 2170 -840 2150 {lab=vcc}
N -880 2200 -880 2280 {lab=von}
N -840 2230 -840 2250 {lab=eref}
C {sg13g2_pr/npn13G2.sym} -740 2200 0 0 {name=Q5E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -720 2200 0 1 {name=l143 lab=vee}
N -720 2170 -720 2150 {lab=vcc}
N -760 2200 -760 2280 {lab=von}
N -720 2230 -720 2250 {lab=eref}
C {sg13g2_pr/npn13G2.sym} -620 2200 0 0 {name=Q5F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -600 2200 0 1 {name=l144 lab=vee}
N -600 2170 -600 2150 {lab=vcc}
N -640 2200 -640 2280 {lab=von}
N -600 2230 -600 2250 {lab=eref}
C {sg13g2_pr/npn13G2.sym} -500 2200 0 0 {name=Q5G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 2200 0 1 {name=l145 lab=vee}
N -480 2170 -480 2150 {lab=vcc}
N -520 2200 -520 2280 {lab=von}
N -480 2230 -480 2250 {lab=eref}
C {sg13g2_pr/npn13G2.sym} -380 2200 0 0 {name=Q5H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -360 2200 0 1 {name=l146 lab=vee}
N -360 2170 -360 2150 {lab=vcc}
N -400 2200 -400 2280 {lab=von}
N -360 2230 -360 2250 {lab=eref}
N -1080 2150 -360 2150 {lab=vcc}
C {lab_pin.sym} -1080 2150 0 0 {name=l147 lab=vcc}
N -1120 2280 -400 2280 {lab=von}
C {lab_pin.sym} -1120 2280 0 0 {name=l148 lab=von}
N -1080 2250 -360 2250 {lab=eref}
C {lab_pin.sym} -360 2250 0 1 {name=l149 lab=eref}
T {QA, three more} -100 2080 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -100 2200 0 0 {name=QAB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 2200 0 1 {name=l150 lab=vee}
N -80 2170 -80 2150 {lab=ln}
N -120 2200 -120 2280 {lab=gp}
N -80 2230 -80 2250 {lab=ea}
C {sg13g2_pr/npn13G2.sym} 20 2200 0 0 {name=QAC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 40 2200 0 1 {name=l151 lab=vee}
N 40 2170 40 2150 {lab=ln}
N 0 2200 0 2280 {lab=gp}
N 40 2230 40 2250 {lab=ea}
C {sg13g2_pr/npn13G2.sym} 140 2200 0 0 {name=QAD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 2200 0 1 {name=l152 lab=vee}
N 160 2170 160 2150 {lab=ln}
N 120 2200 120 2280 {lab=gp}
N 160 2230 160 2250 {lab=ea}
N -80 2150 160 2150 {lab=ln}
C {lab_pin.sym} -80 2150 0 0 {name=l153 lab=ln}
N -120 2280 120 2280 {lab=gp}
C {lab_pin.sym} -120 2280 0 0 {name=l154 lab=gp}
N -80 2250 160 2250 {lab=ea}
C {lab_pin.sym} 160 2250 0 1 {name=l155 lab=ea}
T {QB, three more} 400 2080 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 2200 0 0 {name=QBB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2200 0 1 {name=l156 lab=vee}
N 420 2170 420 2150 {lab=lp}
N 380 2200 380 2280 {lab=gn}
N 420 2230 420 2250 {lab=eb}
C {sg13g2_pr/npn13G2.sym} 520 2200 0 0 {name=QBC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 2200 0 1 {name=l157 lab=vee}
N 540 2170 540 2150 {lab=lp}
N 500 2200 500 2280 {lab=gn}
N 540 2230 540 2250 {lab=eb}
C {sg13g2_pr/npn13G2.sym} 640 2200 0 0 {name=QBD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 2200 0 1 {name=l158 lab=vee}
N 660 2170 660 2150 {lab=lp}
N 620 2200 620 2280 {lab=gn}
N 660 2230 660 2250 {lab=eb}
N 420 2150 660 2150 {lab=lp}
C {lab_pin.sym} 420 2150 0 0 {name=l159 lab=lp}
N 380 2280 620 2280 {lab=gn}
C {lab_pin.sym} 380 2280 0 0 {name=l160 lab=gn}
N 420 2250 660 2250 {lab=eb}
C {lab_pin.sym} 660 2250 0 1 {name=l161 lab=eb}
