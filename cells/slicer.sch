v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HBT master-slave slicer} -340 -540 0 0 0.5 0.5 {}
T {master latch} 0 -460 0 0 0.4 0.4 {}
T {slave latch} 6920 -460 0 0 0.4 0.4 {}
T {clock followers} 160 160 0 0 0.3 0.3 {}
C {ipin.sym} -900 80 0 0 {name=p0 lab=dp}
C {ipin.sym} -900 40 0 0 {name=p1 lab=dn}
C {ipin.sym} -340 300 0 0 {name=p2 lab=ckp}
C {ipin.sym} -340 220 0 0 {name=p3 lab=ckn}
C {opin.sym} 7880 -200 0 0 {name=p4 lab=qp}
C {opin.sym} 7880 -90 0 0 {name=p5 lab=qn}
C {ipin.sym} -340 340 0 0 {name=p6 lab=ibias}
C {iopin.sym} -340 -440 0 0 {name=p7 lab=vcc}
C {iopin.sym} -340 -400 0 0 {name=p8 lab=vee}

C {sg13g2_pr/sg13_hv_nmos.sym} -100 420 0 0 {name=MB l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -340 340 -80 340 {lab=ibias}
N -80 340 -80 390 {lab=ibias}
N -120 340 -120 420 {lab=ibias}
N -120 420 -120 500 {lab=ibias}
N -120 500 7260 500 {lab=ibias}
N -80 420 -80 470 {lab=vee}
C {lab_pin.sym} -80 470 0 1 {name=l1 lab=vee}
T {100 uA reference diode} -320 400 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 180 300 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
N -340 300 160 300 {lab=ckp}
N 200 270 200 250 {lab=vcc}
C {lab_pin.sym} 200 250 0 1 {name=l2 lab=vcc}
C {lab_pin.sym} 200 300 0 1 {name=l3 lab=vee}
T {clock level shift} 265 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 420 0 0 {name=MFP l=0.5u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
N 200 330 200 390 {lab=ckp_s}
N 160 420 160 500 {lab=ibias}
N 200 420 200 470 {lab=vee}
C {lab_pin.sym} 200 470 0 1 {name=l4 lab=vee}
T {follower 200 uA} 220 480 0 0 0.25 0.25 {}
N 200 360 420 360 {lab=ckp_s}
C {lab_pin.sym} 420 360 0 1 {name=l5 lab=ckp_s}
C {sg13g2_pr/cap_cpara.sym} 280 390 0 0 {name=CWCP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 280 420 0 1 {name=l6 lab=vee}
T {clock to four bases} 330 430 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 560 300 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
N -340 220 540 220 {lab=ckn}
N 540 220 540 300 {lab=ckn}
N 580 270 580 250 {lab=vcc}
C {lab_pin.sym} 580 250 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 580 300 0 1 {name=l8 lab=vee}
T {clock level shift} 645 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 420 0 0 {name=MFN l=0.5u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
N 580 330 580 390 {lab=ckn_s}
N 540 420 540 500 {lab=ibias}
N 580 420 580 470 {lab=vee}
C {lab_pin.sym} 580 470 0 1 {name=l9 lab=vee}
T {follower 200 uA} 600 480 0 0 0.25 0.25 {}
N 580 360 800 360 {lab=ckn_s}
C {lab_pin.sym} 800 360 0 1 {name=l10 lab=ckn_s}
C {sg13g2_pr/cap_cpara.sym} 660 390 0 0 {name=CWCN model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 660 420 0 1 {name=l11 lab=vee}
T {clock to four bases} 710 430 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} 620 -300 0 1 {name=RMN w=4u l=1.28u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 620 -330 620 -350 {lab=vcc}
C {lab_pin.sym} 620 -350 0 1 {name=l12 lab=vcc}
N 620 -270 620 -50 {lab=mn}
T {100 ohm: 320 mV at 3.2 mA; low R recovers
the last decision within the 100 ps of track} 635 -250 0 0 0.25 0.25 {}
N 620 -190 680 -190 {lab=mn}
C {sg13g2_pr/cap_cpara.sym} 680 -160 0 0 {name=CWMN model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 680 -130 0 1 {name=l13 lab=vee}
T {master output wiring} 770 -170 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} 2300 -300 0 1 {name=RMP w=4u l=1.28u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 2300 -330 2300 -350 {lab=vcc}
C {lab_pin.sym} 2300 -350 0 1 {name=l14 lab=vcc}
N 2300 -270 2300 -50 {lab=mp}
T {100 ohm: 320 mV at 3.2 mA; low R recovers
the last decision within the 100 ps of track} 2315 -250 0 0 0.25 0.25 {}
N 2300 -190 2360 -190 {lab=mp}
C {sg13g2_pr/cap_cpara.sym} 2360 -160 0 0 {name=CWMP model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 2360 -130 0 1 {name=l15 lab=vee}
T {master output wiring} 2450 -170 0 0 0.25 0.25 {}

N 20 -50 1660 -50 {lab=mn}
N 1660 -50 1660 -90 {lab=mn}
N 1660 -90 6460 -90 {lab=mn}
C {lab_wire.sym} 1800 -90 0 0 {name=l16 lab=mn}
N 1860 -50 6420 -50 {lab=mp}
C {lab_wire.sym} 3700 -50 0 0 {name=l17 lab=mp}

N -900 40 140 40 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QXN1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=vee}
N 20 -30 20 -50 {lab=mn}
N -20 0 -20 40 {lab=dn}
N 20 30 20 40 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=QXN2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 140 0 0 1 {name=l19 lab=vee}
N 140 -30 140 -50 {lab=mn}
N 100 0 100 40 {lab=dn}
N 140 30 140 40 {lab=dn}
T {neutralisation} -20 100 0 0 0.3 0.3 {}
T {two at Nx=6 a side: twelve emitters against eight
cancel 1.5x Miller; capacitors need no matching} -20 125 0 0 0.25 0.25 {}

N -900 80 1620 80 {lab=dp}
N 820 50 2700 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QIP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vee}
N 820 -30 820 -50 {lab=mn}
N 780 0 780 80 {lab=dp}
N 820 30 820 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 920 0 0 0 {name=QIP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 0 0 1 {name=l25 lab=vee}
N 940 -30 940 -50 {lab=mn}
N 900 0 900 80 {lab=dp}
N 940 30 940 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=QIP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 0 0 1 {name=l26 lab=vee}
N 1060 -30 1060 -50 {lab=mn}
N 1020 0 1020 80 {lab=dp}
N 1060 30 1060 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 1160 0 0 0 {name=QIP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 0 0 1 {name=l27 lab=vee}
N 1180 -30 1180 -50 {lab=mn}
N 1140 0 1140 80 {lab=dp}
N 1180 30 1180 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=QIP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 0 0 1 {name=l74 lab=vee}
N 1300 -30 1300 -50 {lab=mn}
N 1260 0 1260 80 {lab=dp}
N 1300 30 1300 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QIP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 0 0 1 {name=l75 lab=vee}
N 1420 -30 1420 -50 {lab=mn}
N 1380 0 1380 80 {lab=dp}
N 1420 30 1420 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 1520 0 0 0 {name=QIP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1540 0 0 1 {name=l76 lab=vee}
N 1540 -30 1540 -50 {lab=mn}
N 1500 0 1500 80 {lab=dp}
N 1540 30 1540 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 1640 0 0 0 {name=QIP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1660 0 0 1 {name=l77 lab=vee}
N 1660 -30 1660 -50 {lab=mn}
N 1620 0 1620 80 {lab=dp}
N 1660 30 1660 50 {lab=mdata}
T {eight separately drawn instances a side:
offset averages over eight draws} 800 125 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 1880 0 0 1 {name=QIN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1860 0 0 0 {name=l28 lab=vee}
N 1860 -30 1860 -50 {lab=mp}
N 1900 0 1900 80 {lab=dn}
N 1860 30 1860 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 1 {name=QIN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 0 0 0 {name=l29 lab=vee}
N 1980 -30 1980 -50 {lab=mp}
N 2020 0 2020 80 {lab=dn}
N 1980 30 1980 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 2120 0 0 1 {name=QIN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 0 0 0 {name=l30 lab=vee}
N 2100 -30 2100 -50 {lab=mp}
N 2140 0 2140 80 {lab=dn}
N 2100 30 2100 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 1 {name=QIN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 0 0 0 {name=l31 lab=vee}
N 2220 -30 2220 -50 {lab=mp}
N 2260 0 2260 80 {lab=dn}
N 2220 30 2220 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 2360 0 0 1 {name=QIN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2340 0 0 0 {name=l78 lab=vee}
N 2340 -30 2340 -50 {lab=mp}
N 2380 0 2380 80 {lab=dn}
N 2340 30 2340 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 2480 0 0 1 {name=QIN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2460 0 0 0 {name=l79 lab=vee}
N 2460 -30 2460 -50 {lab=mp}
N 2500 0 2500 80 {lab=dn}
N 2460 30 2460 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 1 {name=QIN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2580 0 0 0 {name=l80 lab=vee}
N 2580 -30 2580 -50 {lab=mp}
N 2620 0 2620 80 {lab=dn}
N 2580 30 2580 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 2720 0 0 1 {name=QIN8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2700 0 0 0 {name=l81 lab=vee}
N 2700 -30 2700 -50 {lab=mp}
N 2740 0 2740 80 {lab=dn}
N 2700 30 2700 50 {lab=mdata}
N 1900 80 2800 80 {lab=dn}
C {lab_pin.sym} 2800 80 0 1 {name=l32 lab=dn}
T {eight separately drawn instances a side:
offset averages over eight draws} 1880 125 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 2960 0 0 1 {name=QXP1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2940 0 0 0 {name=l33 lab=vee}
N 2940 -30 2940 -50 {lab=mp}
N 2980 0 2980 40 {lab=dp}
N 2940 30 2940 40 {lab=dp}
C {sg13g2_pr/npn13G2.sym} 3080 0 0 1 {name=QXP2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 3060 0 0 0 {name=l34 lab=vee}
N 3060 -30 3060 -50 {lab=mp}
N 3100 0 3100 40 {lab=dp}
N 3060 30 3060 40 {lab=dp}
N 2940 40 3140 40 {lab=dp}
C {lab_pin.sym} 3140 40 0 1 {name=l39 lab=dp}

N 4500 50 6460 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 4520 0 0 1 {name=QMLN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4500 0 0 0 {name=l40 lab=vee}
N 4500 -30 4500 -50 {lab=mp}
N 4540 0 4540 -90 {lab=mn}
N 4500 30 4500 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 4640 0 0 1 {name=QMLN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4620 0 0 0 {name=l82 lab=vee}
N 4620 -30 4620 -50 {lab=mp}
N 4660 0 4660 -90 {lab=mn}
N 4620 30 4620 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 4760 0 0 1 {name=QMLN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4740 0 0 0 {name=l83 lab=vee}
N 4740 -30 4740 -50 {lab=mp}
N 4780 0 4780 -90 {lab=mn}
N 4740 30 4740 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 4880 0 0 1 {name=QMLN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4860 0 0 0 {name=l84 lab=vee}
N 4860 -30 4860 -50 {lab=mp}
N 4900 0 4900 -90 {lab=mn}
N 4860 30 4860 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 5000 0 0 1 {name=QMLN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4980 0 0 0 {name=l85 lab=vee}
N 4980 -30 4980 -50 {lab=mp}
N 5020 0 5020 -90 {lab=mn}
N 4980 30 4980 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 5120 0 0 1 {name=QMLN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5100 0 0 0 {name=l86 lab=vee}
N 5100 -30 5100 -50 {lab=mp}
N 5140 0 5140 -90 {lab=mn}
N 5100 30 5100 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 5240 0 0 1 {name=QMLN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5220 0 0 0 {name=l87 lab=vee}
N 5220 -30 5220 -50 {lab=mp}
N 5260 0 5260 -90 {lab=mn}
N 5220 30 5220 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 5360 0 0 1 {name=QMLN8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5340 0 0 0 {name=l88 lab=vee}
N 5340 -30 5340 -50 {lab=mp}
N 5380 0 5380 -90 {lab=mn}
N 5340 30 5340 50 {lab=mlatch}

C {sg13g2_pr/npn13G2.sym} 5600 0 0 0 {name=QMLP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 0 0 1 {name=l41 lab=vee}
N 5620 -30 5620 -90 {lab=mn}
N 5580 0 5580 -50 {lab=mp}
N 5620 30 5620 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 5720 0 0 0 {name=QMLP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5740 0 0 1 {name=l89 lab=vee}
N 5740 -30 5740 -90 {lab=mn}
N 5700 0 5700 -50 {lab=mp}
N 5740 30 5740 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 5840 0 0 0 {name=QMLP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5860 0 0 1 {name=l90 lab=vee}
N 5860 -30 5860 -90 {lab=mn}
N 5820 0 5820 -50 {lab=mp}
N 5860 30 5860 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 5960 0 0 0 {name=QMLP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5980 0 0 1 {name=l91 lab=vee}
N 5980 -30 5980 -90 {lab=mn}
N 5940 0 5940 -50 {lab=mp}
N 5980 30 5980 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 6080 0 0 0 {name=QMLP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6100 0 0 1 {name=l92 lab=vee}
N 6100 -30 6100 -90 {lab=mn}
N 6060 0 6060 -50 {lab=mp}
N 6100 30 6100 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 6200 0 0 0 {name=QMLP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6220 0 0 1 {name=l93 lab=vee}
N 6220 -30 6220 -90 {lab=mn}
N 6180 0 6180 -50 {lab=mp}
N 6220 30 6220 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 6320 0 0 0 {name=QMLP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6340 0 0 1 {name=l94 lab=vee}
N 6340 -30 6340 -90 {lab=mn}
N 6300 0 6300 -50 {lab=mp}
N 6340 30 6340 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 6440 0 0 0 {name=QMLP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6460 0 0 1 {name=l95 lab=vee}
N 6460 -30 6460 -90 {lab=mn}
N 6420 0 6420 -50 {lab=mp}
N 6460 30 6460 50 {lab=mlatch}
T {master regeneration: eight separately drawn instances a side,
because the latch pair counts at the input almost in full} 4520 70 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 1750 260 0 0 {name=QMCT model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1770 260 0 1 {name=l42 lab=vee}
N 1770 50 1770 230 {lab=mdata}
C {lab_wire.sym} 1770 120 0 0 {name=l43 lab=mdata}
C {lab_pin.sym} 1730 260 0 0 {name=l44 lab=ckn_s}
N 1770 290 1770 330 {lab=mtail}
T {track while clock low; Nx=2 for 3.2 mA} 1830 250 0 0 0.25 0.25 {}
N 1770 150 1830 150 {lab=mdata}
C {sg13g2_pr/cap_cpara.sym} 1830 180 0 0 {name=CWMD model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1830 210 0 1 {name=l45 lab=vee}
T {emitter node} 1930 165 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 5490 260 0 1 {name=QMCH model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 5470 260 0 0 {name=l46 lab=vee}
N 5470 50 5470 230 {lab=mlatch}
C {lab_wire.sym} 5470 120 0 0 {name=l47 lab=mlatch}
C {lab_pin.sym} 5510 260 0 1 {name=l48 lab=ckp_s}
N 5470 290 5470 330 {lab=mtail}
T {hold while clock high; Nx=2 for 3.2 mA} 5580 255 0 0 0.25 0.25 {}
N 5470 150 5530 150 {lab=mlatch}
C {sg13g2_pr/cap_cpara.sym} 5530 180 0 0 {name=CWML model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 5530 210 0 1 {name=l49 lab=vee}
T {emitter node} 5630 165 0 0 0.25 0.25 {}

N 1770 330 5470 330 {lab=mtail}
C {lab_wire.sym} 1870 330 0 0 {name=l50 lab=mtail}
C {sg13g2_pr/cap_cpara.sym} 2200 360 0 0 {name=CWMT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 390 0 1 {name=l51 lab=vee}
T {tail node} 2300 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 420 0 0 {name=MTM l=0.5u w=20u ng=4 m=32 model=sg13_hv_nmos spiceprefix=X}
N 3020 330 3020 390 {lab=mtail}
N 2980 420 2980 500 {lab=ibias}
N 3020 420 3020 470 {lab=vee}
C {lab_pin.sym} 3020 470 0 1 {name=l52 lab=vee}
T {master tail 3.2 mA: 320 mV in 100 ohm} 3120 415 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} 6940 -300 0 1 {name=RSN w=1.5u l=2.63u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 6940 -330 6940 -350 {lab=vcc}
C {lab_pin.sym} 6940 -350 0 1 {name=l53 lab=vcc}
N 6940 -270 6940 -30 {lab=qn}
T {500 ohm, 300 mV at 0.6 mA} 6955 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 7220 -300 0 0 {name=RSP w=1.5u l=2.63u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 7220 -330 7220 -350 {lab=vcc}
C {lab_pin.sym} 7220 -350 0 1 {name=l54 lab=vcc}
N 7220 -270 7220 -30 {lab=qp}
T {500 ohm, 300 mV at 0.6 mA} 7235 -240 0 0 0.25 0.25 {}
N 6940 -90 7880 -90 {lab=qn}
N 7220 -50 7580 -50 {lab=qp}
N 7220 -200 7880 -200 {lab=qp}

C {sg13g2_pr/npn13G2.sym} 6920 0 0 0 {name=QSDP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6940 0 0 1 {name=l55 lab=vee}
N 6900 0 6860 0 {lab=mp}
C {lab_pin.sym} 6860 0 0 0 {name=l56 lab=mp}
N 6940 30 6940 50 {lab=sdata}
C {sg13g2_pr/npn13G2.sym} 7240 0 0 1 {name=QSDN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7220 0 0 0 {name=l57 lab=vee}
N 7260 0 7300 0 {lab=mn}
C {lab_pin.sym} 7300 0 0 1 {name=l58 lab=mn}
N 7220 30 7220 50 {lab=sdata}
N 6940 50 7220 50 {lab=sdata}
T {full-swing input, one device} 6820 100 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 7440 0 0 1 {name=QSLN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7420 0 0 0 {name=l59 lab=vee}
N 7420 -30 7420 -50 {lab=qp}
N 7460 0 7460 -90 {lab=qn}
N 7420 30 7420 50 {lab=slatch}
C {sg13g2_pr/npn13G2.sym} 7600 0 0 0 {name=QSLP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7620 0 0 1 {name=l60 lab=vee}
N 7620 -30 7620 -90 {lab=qn}
N 7580 0 7580 -50 {lab=qp}
N 7620 30 7620 50 {lab=slatch}
N 7420 50 7620 50 {lab=slatch}
T {slave regeneration} 7640 70 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 7060 260 0 0 {name=QSCT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7080 260 0 1 {name=l61 lab=vee}
N 7080 50 7080 230 {lab=sdata}
C {lab_wire.sym} 7080 120 0 0 {name=l62 lab=sdata}
C {lab_pin.sym} 7040 260 0 0 {name=l63 lab=ckp_s}
N 7080 290 7080 330 {lab=stail}
T {track while clock high} 7140 250 0 0 0.25 0.25 {}
N 7080 150 7140 150 {lab=sdata}
C {sg13g2_pr/cap_cpara.sym} 7140 180 0 0 {name=CWSD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7140 210 0 1 {name=l64 lab=vee}
T {emitter node} 7240 165 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 7540 260 0 1 {name=QSCH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7520 260 0 0 {name=l65 lab=vee}
N 7520 50 7520 230 {lab=slatch}
C {lab_wire.sym} 7520 120 0 0 {name=l66 lab=slatch}
C {lab_pin.sym} 7560 260 0 1 {name=l67 lab=ckn_s}
N 7520 290 7520 330 {lab=stail}
T {hold while clock low} 7625 255 0 0 0.25 0.25 {}
N 7520 150 7580 150 {lab=slatch}
C {sg13g2_pr/cap_cpara.sym} 7580 180 0 0 {name=CWSL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7580 210 0 1 {name=l68 lab=vee}
T {emitter node} 7680 165 0 0 0.25 0.25 {}

N 7080 330 7520 330 {lab=stail}
C {lab_wire.sym} 7480 330 0 0 {name=l69 lab=stail}
C {sg13g2_pr/cap_cpara.sym} 7160 360 0 0 {name=CWST model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7160 390 0 1 {name=l70 lab=vee}
T {tail node} 7150 345 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 420 0 0 {name=MTS l=0.5u w=20u ng=4 m=6 model=sg13_hv_nmos spiceprefix=X}
N 7300 330 7300 390 {lab=stail}
N 7260 420 7260 500 {lab=ibias}
N 7300 420 7300 470 {lab=vee}
C {lab_pin.sym} 7300 470 0 1 {name=l71 lab=vee}
T {slave tail 0.6 mA: it drives only the demux12 input pairs} 7400 415 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cpara.sym} 7720 -170 0 0 {name=CWQP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7720 -140 0 1 {name=l72 lab=vee}
T {output wiring} 7735 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 7720 -60 0 0 {name=CWQN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7720 -30 0 1 {name=l73 lab=vee}
T {output wiring} 7735 -15 0 0 0.25 0.25 {}
