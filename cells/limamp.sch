v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiting amplifier} -440 -780 0 0 0.5 0.5 {}
C {ipin.sym} -420 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -420 -40 0 0 {name=p2 lab=inn}
C {opin.sym} 2140 -100 0 0 {name=p3 lab=outp}
C {opin.sym} 2140 -60 0 0 {name=p4 lab=outn}
C {ipin.sym} -420 290 0 0 {name=p5 lab=iswing}
C {ipin.sym} -420 240 0 0 {name=p6 lab=ibias}
C {iopin.sym} -420 -680 0 1 {name=p7 lab=vcc}
C {iopin.sym} -420 -650 0 1 {name=p8 lab=vee}
C {lab_pin.sym} -120 -600 0 0 {name=l1 lab=vcc}
N -120 -600 120 -600 {lab=vcc}
N 120 -600 820 -600 {lab=vcc}
N 820 -600 1560 -600 {lab=vcc}
N 1560 -600 1760 -600 {lab=vcc}
N -420 0 -20 0 {lab=inp}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 240 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {input pair} 80 -75 0 0 0.25 0.25 {}
N 20 0 70 0 {lab=vee}
C {lab_pin.sym} 70 0 0 1 {name=l2 lab=vee}
N 220 0 170 0 {lab=vee}
C {lab_pin.sym} 170 0 0 0 {name=l3 lab=vee}
N 260 0 290 0 {lab=inn}
C {lab_pin.sym} 290 0 0 1 {name=l4 lab=inn}
N 20 30 20 60 {lab=e1}
N 20 60 120 60 {lab=e1}
N 120 60 220 60 {lab=e1}
N 220 60 220 30 {lab=e1}
N 120 60 120 80 {lab=e1}
C {lab_wire.sym} 70 60 0 0 {name=l5 lab=e1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 110 0 0 {name=MT1 l=1u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {tail, 400 uA} 130 185 0 0 0.25 0.25 {}
N 120 110 120 140 {lab=vee}
N 120 140 120 170 {lab=vee}
C {lab_pin.sym} 120 170 0 0 {name=l6 lab=vee}
N 80 110 80 240 {lab=ibias}
N 20 -130 20 -100 {lab=o1n}
N 20 -100 20 -30 {lab=o1n}
N 20 -100 -40 -100 {lab=o1n}
C {lab_pin.sym} -40 -100 0 0 {name=l7 lab=o1n}
N 220 -130 220 -70 {lab=o1p}
N 220 -70 220 -30 {lab=o1p}
C {sg13g2_pr/rppd.sym} 20 -160 0 1 {name=RL1N w=1u l=1.77u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 220 -160 0 0 {name=RL1P w=1u l=1.77u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {load, 525 ohm
210 mV swing} -190 -195 0 0 0.25 0.25 {}
N 20 -190 20 -220 {lab=t1}
N 20 -220 120 -220 {lab=t1}
N 120 -220 220 -220 {lab=t1}
N 220 -220 220 -190 {lab=t1}
C {lab_wire.sym} 70 -220 0 0 {name=l8 lab=t1}
C {sg13g2_pr/rppd.sym} 120 -280 0 1 {name=RD1 w=2u l=2.15u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rsil.sym} 120 -400 0 1 {name=RC1 w=1u l=44.6u model=rsil body=vee spiceprefix=X b=0 m=1 value=\\}
N 120 -220 120 -250 {lab=t1}
N 120 -310 120 -370 {lab=c1}
C {lab_wire.sym} 120 -340 0 0 {name=l9 lab=c1}
N 120 -430 120 -600 {lab=vcc}
T {common mode 250 mV keeps
stage 2 out of saturation} 150 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -40 -70 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 -40 0 0 {name=l10 lab=vee}
T {wire load} -130 -80 0 0 0.25 0.25 {}
N 220 -70 420 -70 {lab=o1p}
N 420 -70 520 -70 {lab=o1p}
N 520 -70 520 0 {lab=o1p}
N 520 0 680 0 {lab=o1p}
C {lab_wire.sym} 300 -70 0 0 {name=l11 lab=o1p}
C {sg13g2_pr/cap_cpara.sym} 420 -40 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 -10 0 1 {name=l12 lab=vee}
T {wire load} 335 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 940 0 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {gain pair} 780 -75 0 0 0.25 0.25 {}
N 720 0 770 0 {lab=vee}
C {lab_pin.sym} 770 0 0 1 {name=l13 lab=vee}
N 920 0 870 0 {lab=vee}
C {lab_pin.sym} 870 0 0 0 {name=l14 lab=vee}
N 960 0 990 0 {lab=o1n}
C {lab_pin.sym} 990 0 0 1 {name=l15 lab=o1n}
N 720 30 720 60 {lab=e2}
N 720 60 820 60 {lab=e2}
N 820 60 920 60 {lab=e2}
N 920 60 920 30 {lab=e2}
N 820 60 820 80 {lab=e2}
C {lab_wire.sym} 770 60 0 0 {name=l16 lab=e2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 110 0 0 {name=MT2 l=1u w=4u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
T {tail, 800 uA} 830 185 0 0 0.25 0.25 {}
N 820 110 820 140 {lab=vee}
N 820 140 820 170 {lab=vee}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=vee}
N 780 110 780 240 {lab=ibias}
N 720 -210 720 -100 {lab=o2n}
N 720 -100 720 -30 {lab=o2n}
N 720 -100 660 -100 {lab=o2n}
C {lab_pin.sym} 660 -100 0 0 {name=l18 lab=o2n}
N 920 -210 920 -70 {lab=o2p}
N 920 -70 920 -30 {lab=o2p}
C {sg13g2_pr/rppd.sym} 720 -240 0 1 {name=RL2N w=2u l=2.63u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 920 -240 0 0 {name=RL2P w=2u l=2.63u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {load, 375 ohm
300 mV swing} 510 -275 0 0 0.25 0.25 {}
N 720 -270 720 -300 {lab=t2}
N 720 -300 820 -300 {lab=t2}
N 820 -300 920 -300 {lab=t2}
N 920 -300 920 -270 {lab=t2}
C {lab_wire.sym} 770 -300 0 0 {name=l19 lab=t2}
C {sg13g2_pr/rppd.sym} 820 -360 0 1 {name=RD2 w=4u l=2.45u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rsil.sym} 820 -480 0 1 {name=RC2 w=1u l=25u model=rsil body=vee spiceprefix=X b=0 m=1 value=\\}
N 820 -300 820 -330 {lab=t2}
N 820 -390 820 -450 {lab=c2}
C {lab_wire.sym} 820 -420 0 0 {name=l20 lab=c2}
N 820 -510 820 -600 {lab=vcc}
T {common mode 280 mV holds the
last stage under 1.4 V Vce;
half rsil, which rises as Vbe falls} 850 -455 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 660 -70 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 -40 0 0 {name=l21 lab=vee}
T {wire load} 570 -80 0 0 0.25 0.25 {}
N 920 -70 1120 -70 {lab=o2p}
N 1120 -70 1360 -70 {lab=o2p}
N 1360 -70 1360 0 {lab=o2p}
N 1360 0 1520 0 {lab=o2p}
C {lab_wire.sym} 1000 -70 0 0 {name=l22 lab=o2p}
C {sg13g2_pr/cap_cpara.sym} 1120 -40 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 1 {name=l23 lab=vee}
T {wire load} 1035 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1540 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1780 0 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
T {output pair} 1620 -75 0 0 0.25 0.25 {}
N 1560 0 1610 0 {lab=vee}
C {lab_pin.sym} 1610 0 0 1 {name=l24 lab=vee}
N 1760 0 1710 0 {lab=vee}
C {lab_pin.sym} 1710 0 0 0 {name=l25 lab=vee}
N 1800 0 1830 0 {lab=o2n}
C {lab_pin.sym} 1830 0 0 1 {name=l26 lab=o2n}
N 1560 30 1560 60 {lab=e3}
N 1560 60 1660 60 {lab=e3}
N 1660 60 1760 60 {lab=e3}
N 1760 60 1760 30 {lab=e3}
N 1660 60 1660 80 {lab=e3}
C {lab_wire.sym} 1610 60 0 0 {name=l27 lab=e3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 110 0 0 {name=MT3 l=1u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
T {tail, 16 x iswing
320 uA to 1.5 mA} 1670 185 0 0 0.25 0.25 {}
N 1660 110 1660 140 {lab=vee}
N 1660 140 1660 170 {lab=vee}
C {lab_pin.sym} 1660 170 0 0 {name=l28 lab=vee}
N 1620 110 1620 290 {lab=iswing}
N 1560 -130 1560 -100 {lab=outn}
N 1560 -100 1560 -30 {lab=outn}
N 1560 -100 1500 -100 {lab=outn}
C {lab_pin.sym} 1500 -100 0 0 {name=l29 lab=outn}
N 1760 -130 1760 -100 {lab=outp}
N 1760 -100 1760 -30 {lab=outp}
C {sg13g2_pr/rppd.sym} 1560 -160 0 1 {name=RL3N w=1u l=1.67u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 1760 -160 0 0 {name=RL3P w=1u l=1.67u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {load, 500 ohm
160 to 760 mV} 1340 -300 0 0 0.25 0.25 {}
N 1560 -190 1560 -600 {lab=vcc}
N 1760 -190 1760 -600 {lab=vcc}
N 1760 -100 2140 -100 {lab=outp}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 110 0 0 {name=MB l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {100 uA reference
50 uA a unit} -190 185 0 0 0.25 0.25 {}
N -180 80 -180 60 {lab=ibias}
N -180 60 -240 60 {lab=ibias}
N -240 60 -240 110 {lab=ibias}
N -220 110 -240 110 {lab=ibias}
N -240 110 -240 240 {lab=ibias}
N -180 110 -180 140 {lab=vee}
N -180 140 -180 170 {lab=vee}
C {lab_pin.sym} -180 170 0 0 {name=l30 lab=vee}
N -420 240 -240 240 {lab=ibias}
N -240 240 80 240 {lab=ibias}
N 80 240 780 240 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 110 0 0 {name=MS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {swing reference
1 unit} 1350 185 0 0 0.25 0.25 {}
N 1340 80 1340 60 {lab=iswing}
N 1340 60 1280 60 {lab=iswing}
N 1280 60 1280 110 {lab=iswing}
N 1300 110 1280 110 {lab=iswing}
N 1280 110 1280 290 {lab=iswing}
N 1340 110 1340 140 {lab=vee}
N 1340 140 1340 170 {lab=vee}
C {lab_pin.sym} 1340 170 0 0 {name=l31 lab=vee}
N -420 290 1280 290 {lab=iswing}
N 1280 290 1620 290 {lab=iswing}
