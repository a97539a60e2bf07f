v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HBT master-slave slicer} -340 -540 0 0 0.5 0.5 {}
T {master latch} 0 -460 0 0 0.4 0.4 {}
T {slave latch} 3400 -460 0 0 0.4 0.4 {}
T {clock followers} 160 160 0 0 0.3 0.3 {}
C {ipin.sym} -340 80 0 0 {name=p0 lab=dp}
C {ipin.sym} -340 40 0 0 {name=p1 lab=dn}
C {ipin.sym} -340 300 0 0 {name=p2 lab=ckp}
C {ipin.sym} -340 220 0 0 {name=p3 lab=ckn}
C {opin.sym} 4360 -200 0 0 {name=p4 lab=qp}
C {opin.sym} 4360 -90 0 0 {name=p5 lab=qn}
C {ipin.sym} -340 340 0 0 {name=p6 lab=ibias}
C {iopin.sym} -340 -440 0 0 {name=p7 lab=vcc}
C {iopin.sym} -340 -400 0 0 {name=p8 lab=vee}

C {sg13g2_pr/sg13_hv_nmos.sym} -100 420 0 0 {name=MB l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -340 340 -80 340 {lab=ibias}
N -80 340 -80 390 {lab=ibias}
N -120 340 -120 420 {lab=ibias}
N -120 420 -120 500 {lab=ibias}
N -120 500 3740 500 {lab=ibias}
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

C {sg13g2_pr/rppd.sym} 620 -300 0 1 {name=RMN w=3u l=3.06u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 620 -330 620 -350 {lab=vcc}
C {lab_pin.sym} 620 -350 0 1 {name=l12 lab=vcc}
N 620 -270 620 -50 {lab=mn}
T {288 ohm, large area halves mismatch} 635 -250 0 0 0.25 0.25 {}
N 620 -190 680 -190 {lab=mn}
C {sg13g2_pr/cap_cpara.sym} 680 -160 0 0 {name=CWMN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 680 -130 0 1 {name=l13 lab=vee}
T {master output wiring} 770 -170 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} 1940 -300 0 1 {name=RMP w=3u l=3.06u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 1940 -330 1940 -350 {lab=vcc}
C {lab_pin.sym} 1940 -350 0 1 {name=l14 lab=vcc}
N 1940 -270 1940 -50 {lab=mp}
T {288 ohm, large area halves mismatch} 1955 -250 0 0 0.25 0.25 {}
N 1940 -190 2000 -190 {lab=mp}
C {sg13g2_pr/cap_cpara.sym} 2000 -160 0 0 {name=CWMP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 1 {name=l15 lab=vee}
T {master output wiring} 2090 -170 0 0 0.25 0.25 {}

N 20 -50 1180 -50 {lab=mn}
N 1180 -50 1180 -90 {lab=mn}
N 1180 -90 3000 -90 {lab=mn}
C {lab_wire.sym} 1320 -90 0 0 {name=l16 lab=mn}
N 1360 -50 2960 -50 {lab=mp}
C {lab_wire.sym} 2700 -50 0 0 {name=l17 lab=mp}

N -340 40 620 40 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QXN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=vee}
N 20 -30 20 -50 {lab=mn}
N -20 0 -20 40 {lab=dn}
N 20 30 20 40 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=QXN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 0 0 1 {name=l19 lab=vee}
N 140 -30 140 -50 {lab=mn}
N 100 0 100 40 {lab=dn}
N 140 30 140 40 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QXN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 0 0 1 {name=l20 lab=vee}
N 260 -30 260 -50 {lab=mn}
N 220 0 220 40 {lab=dn}
N 260 30 260 40 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QXN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 0 0 1 {name=l21 lab=vee}
N 380 -30 380 -50 {lab=mn}
N 340 0 340 40 {lab=dn}
N 380 30 380 40 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QXN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 0 0 1 {name=l22 lab=vee}
N 500 -30 500 -50 {lab=mn}
N 460 0 460 40 {lab=dn}
N 500 30 500 40 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QXN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=vee}
N 620 -30 620 -50 {lab=mn}
N 580 0 580 40 {lab=dn}
N 620 30 620 40 {lab=dn}
T {neutralisation} 80 100 0 0 0.3 0.3 {}
T {six against four cancel 1.5x Miller} 80 125 0 0 0.25 0.25 {}

N -340 80 1140 80 {lab=dp}
N 820 50 1720 50 {lab=mdata}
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
T {separate instances average mismatch} 800 125 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 1380 0 0 1 {name=QIN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 0 0 0 {name=l28 lab=vee}
N 1360 -30 1360 -50 {lab=mp}
N 1400 0 1400 80 {lab=dn}
N 1360 30 1360 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 1 {name=QIN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 0 0 0 {name=l29 lab=vee}
N 1480 -30 1480 -50 {lab=mp}
N 1520 0 1520 80 {lab=dn}
N 1480 30 1480 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 1620 0 0 1 {name=QIN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1600 0 0 0 {name=l30 lab=vee}
N 1600 -30 1600 -50 {lab=mp}
N 1640 0 1640 80 {lab=dn}
N 1600 30 1600 50 {lab=mdata}
C {sg13g2_pr/npn13G2.sym} 1740 0 0 1 {name=QIN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 0 0 0 {name=l31 lab=vee}
N 1720 -30 1720 -50 {lab=mp}
N 1760 0 1760 80 {lab=dn}
N 1720 30 1720 50 {lab=mdata}
N 1400 80 1800 80 {lab=dn}
C {lab_pin.sym} 1800 80 0 1 {name=l32 lab=dn}
T {separate instances average mismatch} 1380 125 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 1960 0 0 1 {name=QXP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 0 0 0 {name=l33 lab=vee}
N 1940 -30 1940 -50 {lab=mp}
N 1980 0 1980 40 {lab=dp}
N 1940 30 1940 40 {lab=dp}
C {sg13g2_pr/npn13G2.sym} 2080 0 0 1 {name=QXP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2060 0 0 0 {name=l34 lab=vee}
N 2060 -30 2060 -50 {lab=mp}
N 2100 0 2100 40 {lab=dp}
N 2060 30 2060 40 {lab=dp}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 1 {name=QXP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 0 0 0 {name=l35 lab=vee}
N 2180 -30 2180 -50 {lab=mp}
N 2220 0 2220 40 {lab=dp}
N 2180 30 2180 40 {lab=dp}
C {sg13g2_pr/npn13G2.sym} 2320 0 0 1 {name=QXP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2300 0 0 0 {name=l36 lab=vee}
N 2300 -30 2300 -50 {lab=mp}
N 2340 0 2340 40 {lab=dp}
N 2300 30 2300 40 {lab=dp}
C {sg13g2_pr/npn13G2.sym} 2440 0 0 1 {name=QXP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 0 0 0 {name=l37 lab=vee}
N 2420 -30 2420 -50 {lab=mp}
N 2460 0 2460 40 {lab=dp}
N 2420 30 2420 40 {lab=dp}
C {sg13g2_pr/npn13G2.sym} 2560 0 0 1 {name=QXP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 0 0 0 {name=l38 lab=vee}
N 2540 -30 2540 -50 {lab=mp}
N 2580 0 2580 40 {lab=dp}
N 2540 30 2540 40 {lab=dp}
N 1940 40 2620 40 {lab=dp}
C {lab_pin.sym} 2620 40 0 1 {name=l39 lab=dp}
T {neutralisation} 2040 100 0 0 0.3 0.3 {}
T {six against four cancel 1.5x Miller} 2040 125 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 2820 0 0 1 {name=QMLN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2800 0 0 0 {name=l40 lab=vee}
N 2800 -30 2800 -50 {lab=mp}
N 2840 0 2840 -90 {lab=mn}
N 2800 30 2800 50 {lab=mlatch}
C {sg13g2_pr/npn13G2.sym} 2980 0 0 0 {name=QMLP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3000 0 0 1 {name=l41 lab=vee}
N 3000 -30 3000 -90 {lab=mn}
N 2960 0 2960 -50 {lab=mp}
N 3000 30 3000 50 {lab=mlatch}
N 2800 50 3000 50 {lab=mlatch}
T {master regeneration} 3020 70 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 1250 260 0 0 {name=QMCT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1270 260 0 1 {name=l42 lab=vee}
N 1270 50 1270 230 {lab=mdata}
C {lab_wire.sym} 1270 120 0 0 {name=l43 lab=mdata}
C {lab_pin.sym} 1230 260 0 0 {name=l44 lab=ckn_s}
N 1270 290 1270 330 {lab=mtail}
T {track while clock low} 1330 250 0 0 0.25 0.25 {}
N 1270 150 1330 150 {lab=mdata}
C {sg13g2_pr/cap_cpara.sym} 1330 180 0 0 {name=CWMD model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1330 210 0 1 {name=l45 lab=vee}
T {emitter node} 1430 165 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 2920 260 0 1 {name=QMCH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2900 260 0 0 {name=l46 lab=vee}
N 2900 50 2900 230 {lab=mlatch}
C {lab_wire.sym} 2900 120 0 0 {name=l47 lab=mlatch}
C {lab_pin.sym} 2940 260 0 1 {name=l48 lab=ckp_s}
N 2900 290 2900 330 {lab=mtail}
T {hold while clock high} 3010 255 0 0 0.25 0.25 {}
N 2900 150 2960 150 {lab=mlatch}
C {sg13g2_pr/cap_cpara.sym} 2960 180 0 0 {name=CWML model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2960 210 0 1 {name=l49 lab=vee}
T {emitter node} 3060 165 0 0 0.25 0.25 {}

N 1270 330 2900 330 {lab=mtail}
C {lab_wire.sym} 1370 330 0 0 {name=l50 lab=mtail}
C {sg13g2_pr/cap_cpara.sym} 1600 360 0 0 {name=CWMT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 390 0 1 {name=l51 lab=vee}
T {tail node} 1700 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 420 0 0 {name=MTM l=0.5u w=20u ng=4 m=11 model=sg13_hv_nmos spiceprefix=X}
N 2080 330 2080 390 {lab=mtail}
N 2040 420 2040 500 {lab=ibias}
N 2080 420 2080 470 {lab=vee}
C {lab_pin.sym} 2080 470 0 1 {name=l52 lab=vee}
T {master tail 1.1 mA} 2180 415 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} 3420 -300 0 1 {name=RSN w=1.5u l=1.4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 3420 -330 3420 -350 {lab=vcc}
C {lab_pin.sym} 3420 -350 0 1 {name=l53 lab=vcc}
N 3420 -270 3420 -30 {lab=qn}
T {288 ohm, 320 mV at 1.1 mA} 3435 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3700 -300 0 0 {name=RSP w=1.5u l=1.4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 3700 -330 3700 -350 {lab=vcc}
C {lab_pin.sym} 3700 -350 0 1 {name=l54 lab=vcc}
N 3700 -270 3700 -30 {lab=qp}
T {288 ohm, 320 mV at 1.1 mA} 3715 -240 0 0 0.25 0.25 {}
N 3420 -90 4360 -90 {lab=qn}
N 3700 -50 4060 -50 {lab=qp}
N 3700 -200 4360 -200 {lab=qp}

C {sg13g2_pr/npn13G2.sym} 3400 0 0 0 {name=QSDP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 0 0 1 {name=l55 lab=vee}
N 3380 0 3340 0 {lab=mp}
C {lab_pin.sym} 3340 0 0 0 {name=l56 lab=mp}
N 3420 30 3420 50 {lab=sdata}
C {sg13g2_pr/npn13G2.sym} 3720 0 0 1 {name=QSDN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3700 0 0 0 {name=l57 lab=vee}
N 3740 0 3780 0 {lab=mn}
C {lab_pin.sym} 3780 0 0 1 {name=l58 lab=mn}
N 3700 30 3700 50 {lab=sdata}
N 3420 50 3700 50 {lab=sdata}
T {full-swing input, one device} 3300 100 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 3920 0 0 1 {name=QSLN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3900 0 0 0 {name=l59 lab=vee}
N 3900 -30 3900 -50 {lab=qp}
N 3940 0 3940 -90 {lab=qn}
N 3900 30 3900 50 {lab=slatch}
C {sg13g2_pr/npn13G2.sym} 4080 0 0 0 {name=QSLP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4100 0 0 1 {name=l60 lab=vee}
N 4100 -30 4100 -90 {lab=qn}
N 4060 0 4060 -50 {lab=qp}
N 4100 30 4100 50 {lab=slatch}
N 3900 50 4100 50 {lab=slatch}
T {slave regeneration} 4120 70 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 3540 260 0 0 {name=QSCT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3560 260 0 1 {name=l61 lab=vee}
N 3560 50 3560 230 {lab=sdata}
C {lab_wire.sym} 3560 120 0 0 {name=l62 lab=sdata}
C {lab_pin.sym} 3520 260 0 0 {name=l63 lab=ckp_s}
N 3560 290 3560 330 {lab=stail}
T {track while clock high} 3620 250 0 0 0.25 0.25 {}
N 3560 150 3620 150 {lab=sdata}
C {sg13g2_pr/cap_cpara.sym} 3620 180 0 0 {name=CWSD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3620 210 0 1 {name=l64 lab=vee}
T {emitter node} 3720 165 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 4020 260 0 1 {name=QSCH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4000 260 0 0 {name=l65 lab=vee}
N 4000 50 4000 230 {lab=slatch}
C {lab_wire.sym} 4000 120 0 0 {name=l66 lab=slatch}
C {lab_pin.sym} 4040 260 0 1 {name=l67 lab=ckn_s}
N 4000 290 4000 330 {lab=stail}
T {hold while clock low} 4105 255 0 0 0.25 0.25 {}
N 4000 150 4060 150 {lab=slatch}
C {sg13g2_pr/cap_cpara.sym} 4060 180 0 0 {name=CWSL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4060 210 0 1 {name=l68 lab=vee}
T {emitter node} 4160 165 0 0 0.25 0.25 {}

N 3560 330 4000 330 {lab=stail}
C {lab_wire.sym} 3960 330 0 0 {name=l69 lab=stail}
C {sg13g2_pr/cap_cpara.sym} 3640 360 0 0 {name=CWST model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3640 390 0 1 {name=l70 lab=vee}
T {tail node} 3630 345 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 420 0 0 {name=MTS l=0.5u w=20u ng=4 m=11 model=sg13_hv_nmos spiceprefix=X}
N 3780 330 3780 390 {lab=stail}
N 3740 420 3740 500 {lab=ibias}
N 3780 420 3780 470 {lab=vee}
C {lab_pin.sym} 3780 470 0 1 {name=l71 lab=vee}
T {slave tail 1.1 mA} 3880 415 0 0 0.25 0.25 {}

C {sg13g2_pr/cap_cpara.sym} 4200 -170 0 0 {name=CWQP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4200 -140 0 1 {name=l72 lab=vee}
T {output wiring} 4215 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4200 -60 0 0 {name=CWQN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 1 {name=l73 lab=vee}
T {output wiring} 4215 -15 0 0 0.25 0.25 {}
