v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML one to two demultiplexer for 1.25 GHz, half current} -100 -340 0 0 0.5 0.5 {}
T {half the tail current of demux12 into double loads: the same swing, twice the RC, ample for 800 ps} -100 -290 0 0 0.25 0.25 {}
C {ipin.sym} -100 560 0 0 {name=p0 lab=dp}
C {ipin.sym} -100 590 0 0 {name=p1 lab=dn}
C {ipin.sym} -100 1420 0 0 {name=p2 lab=ckp}
C {ipin.sym} -100 1340 0 0 {name=p3 lab=ckn}
C {opin.sym} 3340 70 0 0 {name=p4 lab=q0p}
C {opin.sym} 3340 100 0 0 {name=p5 lab=q0n}
C {opin.sym} 3340 820 0 0 {name=p6 lab=q1p}
C {opin.sym} 3340 850 0 0 {name=p7 lab=q1n}
C {ipin.sym} -100 1520 0 0 {name=p8 lab=ibias}
C {iopin.sym} -100 -250 0 0 {name=p9 lab=vcc}
C {iopin.sym} -100 -220 0 0 {name=p10 lab=vee}
T {master latch m0} 100 -170 0 0 0.3 0.3 {}
T {loads, 400 mV at 165 uA} 300 -15 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -80 0 0 {name=Rm0n w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 100 -110 0 0 {name=lm0_1 lab=vcc}
C {sg13g2_pr/rppd.sym} 800 0 0 1 {name=Rm0p w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 800 -30 0 1 {name=lm0_2 lab=vcc}
N 100 -50 100 100 {lab=m0n}
N 100 100 100 150 {lab=m0n}
N 100 100 460 100 {lab=m0n}
N 460 100 460 150 {lab=m0n}
N 460 100 600 100 {lab=m0n}
N 600 100 600 180 {lab=m0n}
N 600 100 860 100 {lab=m0n}
N 800 30 800 70 {lab=m0p}
N 240 70 500 70 {lab=m0p}
N 500 70 640 70 {lab=m0p}
N 640 70 800 70 {lab=m0p}
N 240 70 240 150 {lab=m0p}
N 500 70 500 180 {lab=m0p}
N 640 70 640 150 {lab=m0p}
N 800 70 1000 70 {lab=m0p}
C {sg13g2_pr/npn13G2.sym} 80 180 0 0 {name=Qm01 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 180 0 0 {name=lm0_3 lab=dp}
C {lab_pin.sym} 100 180 0 1 {name=lm0_4 lab=vee}
C {sg13g2_pr/npn13G2.sym} 260 180 0 1 {name=Qm02 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 180 0 1 {name=lm0_5 lab=dn}
C {lab_pin.sym} 240 180 0 0 {name=lm0_6 lab=vee}
C {sg13g2_pr/npn13G2.sym} 480 180 0 1 {name=Qm03 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 180 0 0 {name=lm0_7 lab=vee}
C {sg13g2_pr/npn13G2.sym} 620 180 0 0 {name=Qm04 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 180 0 1 {name=lm0_8 lab=vee}
N 100 210 170 210 {lab=m0_track}
N 170 210 240 210 {lab=m0_track}
N 240 210 340 210 {lab=m0_track}
N 170 210 170 290 {lab=m0_track}
N 460 210 550 210 {lab=m0_hold}
N 550 210 640 210 {lab=m0_hold}
N 640 210 740 210 {lab=m0_hold}
N 550 210 550 290 {lab=m0_hold}
C {lab_wire.sym} 250 210 2 0 {name=lm0_9 lab=m0_track}
C {lab_wire.sym} 650 210 2 0 {name=lm0_10 lab=m0_hold}
T {track pair} 60 225 0 0 0.25 0.25 {}
T {hold pair} 560 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 340 240 0 0 {name=Cm01 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=lm0_11 lab=vee}
T {wire} 390 243 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 740 240 0 0 {name=Cm02 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=lm0_12 lab=vee}
T {wire} 790 243 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 150 320 0 0 {name=Qm05 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 130 320 0 0 {name=lm0_13 lab=clkn}
C {lab_pin.sym} 170 320 0 1 {name=lm0_14 lab=vee}
C {sg13g2_pr/npn13G2.sym} 570 320 0 1 {name=Qm06 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 590 320 0 1 {name=lm0_15 lab=clkp}
C {lab_pin.sym} 550 320 0 0 {name=lm0_16 lab=vee}
N 170 350 350 350 {lab=m0_tail}
N 350 350 460 350 {lab=m0_tail}
N 460 350 550 350 {lab=m0_tail}
N 350 350 350 410 {lab=m0_tail}
C {lab_wire.sym} 440 350 0 0 {name=lm0_17 lab=m0_tail}
T {clock pair} 190 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 440 0 0 {name=Mm0 l=0.5u w=5u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 350 440 350 470 {lab=vee}
C {lab_pin.sym} 310 440 0 0 {name=lm0_18 lab=ibias}
C {lab_pin.sym} 350 470 0 0 {name=lm0_19 lab=vee}
T {tail, 6 x 25 uA} 250 490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 460 380 0 0 {name=Cm03 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 410 0 0 {name=lm0_20 lab=vee}
T {wire} 510 383 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 130 0 0 {name=Cm0n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 860 160 0 0 {name=lm0_21 lab=vee}
T {wire} 910 133 0 0 0.25 0.25 {}
C {lab_wire.sym} 840 100 0 0 {name=lm0_22 lab=m0n}
C {sg13g2_pr/cap_cpara.sym} 1000 100 0 0 {name=Cm0p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 130 0 0 {name=lm0_23 lab=vee}
T {wire} 1050 103 0 0 0.25 0.25 {}
C {lab_wire.sym} 980 70 0 0 {name=lm0_24 lab=m0p}
T {slave latch s0} 1200 -170 0 0 0.3 0.3 {}
T {loads, 400 mV at 165 uA} 1400 -15 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 -80 0 0 {name=Rs0n w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1200 -110 0 0 {name=ls0_1 lab=vcc}
C {sg13g2_pr/rppd.sym} 1900 0 0 1 {name=Rs0p w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1900 -30 0 1 {name=ls0_2 lab=vcc}
N 1200 -50 1200 100 {lab=s0n}
N 1200 100 1200 150 {lab=s0n}
N 1200 100 1560 100 {lab=s0n}
N 1560 100 1560 150 {lab=s0n}
N 1560 100 1700 100 {lab=s0n}
N 1700 100 1700 180 {lab=s0n}
N 1700 100 1960 100 {lab=s0n}
N 1900 30 1900 70 {lab=s0p}
N 1340 70 1600 70 {lab=s0p}
N 1600 70 1740 70 {lab=s0p}
N 1740 70 1900 70 {lab=s0p}
N 1340 70 1340 150 {lab=s0p}
N 1600 70 1600 180 {lab=s0p}
N 1740 70 1740 150 {lab=s0p}
N 1900 70 2100 70 {lab=s0p}
C {sg13g2_pr/npn13G2.sym} 1180 180 0 0 {name=Qs01 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1160 180 0 0 {name=ls0_3 lab=m0p}
C {lab_pin.sym} 1200 180 0 1 {name=ls0_4 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1360 180 0 1 {name=Qs02 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1380 180 0 1 {name=ls0_5 lab=m0n}
C {lab_pin.sym} 1340 180 0 0 {name=ls0_6 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1580 180 0 1 {name=Qs03 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560 180 0 0 {name=ls0_7 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1720 180 0 0 {name=Qs04 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1740 180 0 1 {name=ls0_8 lab=vee}
N 1200 210 1270 210 {lab=s0_track}
N 1270 210 1340 210 {lab=s0_track}
N 1340 210 1440 210 {lab=s0_track}
N 1270 210 1270 290 {lab=s0_track}
N 1560 210 1650 210 {lab=s0_hold}
N 1650 210 1740 210 {lab=s0_hold}
N 1740 210 1840 210 {lab=s0_hold}
N 1650 210 1650 290 {lab=s0_hold}
C {lab_wire.sym} 1350 210 2 0 {name=ls0_9 lab=s0_track}
C {lab_wire.sym} 1750 210 2 0 {name=ls0_10 lab=s0_hold}
T {track pair} 1160 225 0 0 0.25 0.25 {}
T {hold pair} 1660 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1440 240 0 0 {name=Cs01 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 270 0 0 {name=ls0_11 lab=vee}
T {wire} 1490 243 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1840 240 0 0 {name=Cs02 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1840 270 0 0 {name=ls0_12 lab=vee}
T {wire} 1890 243 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1250 320 0 0 {name=Qs05 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1230 320 0 0 {name=ls0_13 lab=clkp}
C {lab_pin.sym} 1270 320 0 1 {name=ls0_14 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1670 320 0 1 {name=Qs06 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1690 320 0 1 {name=ls0_15 lab=clkn}
C {lab_pin.sym} 1650 320 0 0 {name=ls0_16 lab=vee}
N 1270 350 1450 350 {lab=s0_tail}
N 1450 350 1560 350 {lab=s0_tail}
N 1560 350 1650 350 {lab=s0_tail}
N 1450 350 1450 410 {lab=s0_tail}
C {lab_wire.sym} 1540 350 0 0 {name=ls0_17 lab=s0_tail}
T {clock pair} 1290 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 440 0 0 {name=Ms0 l=0.5u w=5u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 1450 440 1450 470 {lab=vee}
C {lab_pin.sym} 1410 440 0 0 {name=ls0_18 lab=ibias}
C {lab_pin.sym} 1450 470 0 0 {name=ls0_19 lab=vee}
T {tail, 6 x 25 uA} 1350 490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 380 0 0 {name=Cs03 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 410 0 0 {name=ls0_20 lab=vee}
T {wire} 1610 383 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1960 130 0 0 {name=Cs0n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1960 160 0 0 {name=ls0_21 lab=vee}
T {wire} 2010 133 0 0 0.25 0.25 {}
C {lab_wire.sym} 1940 100 0 0 {name=ls0_22 lab=s0n}
C {sg13g2_pr/cap_cpara.sym} 2100 100 0 0 {name=Cs0p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 130 0 0 {name=ls0_23 lab=vee}
T {wire} 2150 103 0 0 0.25 0.25 {}
C {lab_wire.sym} 2080 70 0 0 {name=ls0_24 lab=s0p}
T {master latch r0, aligns q0 with q1} 2300 -170 0 0 0.3 0.3 {}
T {loads, 400 mV at 165 uA} 2500 -15 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2300 -80 0 0 {name=Rr0n w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 2300 -110 0 0 {name=lr0_1 lab=vcc}
C {sg13g2_pr/rppd.sym} 3000 0 0 1 {name=Rr0p w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 3000 -30 0 1 {name=lr0_2 lab=vcc}
N 2300 -50 2300 100 {lab=q0n}
N 2300 100 2300 150 {lab=q0n}
N 2300 100 2660 100 {lab=q0n}
N 2660 100 2660 150 {lab=q0n}
N 2660 100 2800 100 {lab=q0n}
N 2800 100 2800 180 {lab=q0n}
N 2800 100 3060 100 {lab=q0n}
N 3060 100 3340 100 {lab=q0n}
N 3000 30 3000 70 {lab=q0p}
N 2440 70 2700 70 {lab=q0p}
N 2700 70 2840 70 {lab=q0p}
N 2840 70 3000 70 {lab=q0p}
N 2440 70 2440 150 {lab=q0p}
N 2700 70 2700 180 {lab=q0p}
N 2840 70 2840 150 {lab=q0p}
N 3000 70 3240 70 {lab=q0p}
N 3240 70 3340 70 {lab=q0p}
N 3240 70 3240 140 {lab=q0p}
C {sg13g2_pr/npn13G2.sym} 2280 180 0 0 {name=Qr01 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 180 0 0 {name=lr0_3 lab=s0p}
C {lab_pin.sym} 2300 180 0 1 {name=lr0_4 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2460 180 0 1 {name=Qr02 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2480 180 0 1 {name=lr0_5 lab=s0n}
C {lab_pin.sym} 2440 180 0 0 {name=lr0_6 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2680 180 0 1 {name=Qr03 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2660 180 0 0 {name=lr0_7 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2820 180 0 0 {name=Qr04 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2840 180 0 1 {name=lr0_8 lab=vee}
N 2300 210 2370 210 {lab=r0_track}
N 2370 210 2440 210 {lab=r0_track}
N 2440 210 2540 210 {lab=r0_track}
N 2370 210 2370 290 {lab=r0_track}
N 2660 210 2750 210 {lab=r0_hold}
N 2750 210 2840 210 {lab=r0_hold}
N 2840 210 2940 210 {lab=r0_hold}
N 2750 210 2750 290 {lab=r0_hold}
C {lab_wire.sym} 2450 210 2 0 {name=lr0_9 lab=r0_track}
C {lab_wire.sym} 2850 210 2 0 {name=lr0_10 lab=r0_hold}
T {track pair} 2260 225 0 0 0.25 0.25 {}
T {hold pair} 2760 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2540 240 0 0 {name=Cr01 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2540 270 0 0 {name=lr0_11 lab=vee}
T {wire} 2590 243 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2940 240 0 0 {name=Cr02 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2940 270 0 0 {name=lr0_12 lab=vee}
T {wire} 2990 243 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2350 320 0 0 {name=Qr05 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2330 320 0 0 {name=lr0_13 lab=clkn}
C {lab_pin.sym} 2370 320 0 1 {name=lr0_14 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2770 320 0 1 {name=Qr06 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2790 320 0 1 {name=lr0_15 lab=clkp}
C {lab_pin.sym} 2750 320 0 0 {name=lr0_16 lab=vee}
N 2370 350 2550 350 {lab=r0_tail}
N 2550 350 2660 350 {lab=r0_tail}
N 2660 350 2750 350 {lab=r0_tail}
N 2550 350 2550 410 {lab=r0_tail}
C {lab_wire.sym} 2640 350 0 0 {name=lr0_17 lab=r0_tail}
T {clock pair} 2390 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2530 440 0 0 {name=Mr0 l=0.5u w=5u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 2550 440 2550 470 {lab=vee}
C {lab_pin.sym} 2510 440 0 0 {name=lr0_18 lab=ibias}
C {lab_pin.sym} 2550 470 0 0 {name=lr0_19 lab=vee}
T {tail, 6 x 25 uA} 2450 490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2660 380 0 0 {name=Cr03 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2660 410 0 0 {name=lr0_20 lab=vee}
T {wire} 2710 383 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3060 130 0 0 {name=Cq0n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3060 160 0 0 {name=lr0_21 lab=vee}
T {output wire} 3125 133 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3240 170 0 0 {name=Cq0p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3240 200 0 0 {name=lr0_22 lab=vee}
T {output wire} 3305 173 0 0 0.25 0.25 {}
T {master latch m1} 100 580 0 0 0.3 0.3 {}
T {loads, 400 mV at 165 uA} 300 735 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 670 0 0 {name=Rm1n w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 100 640 0 0 {name=lm1_1 lab=vcc}
C {sg13g2_pr/rppd.sym} 800 750 0 1 {name=Rm1p w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 800 720 0 1 {name=lm1_2 lab=vcc}
N 100 700 100 850 {lab=m1n}
N 100 850 100 900 {lab=m1n}
N 100 850 460 850 {lab=m1n}
N 460 850 460 900 {lab=m1n}
N 460 850 600 850 {lab=m1n}
N 600 850 600 930 {lab=m1n}
N 600 850 860 850 {lab=m1n}
N 800 780 800 820 {lab=m1p}
N 240 820 500 820 {lab=m1p}
N 500 820 640 820 {lab=m1p}
N 640 820 800 820 {lab=m1p}
N 240 820 240 900 {lab=m1p}
N 500 820 500 930 {lab=m1p}
N 640 820 640 900 {lab=m1p}
N 800 820 1000 820 {lab=m1p}
C {sg13g2_pr/npn13G2.sym} 80 930 0 0 {name=Qm11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 930 0 0 {name=lm1_3 lab=dp}
C {lab_pin.sym} 100 930 0 1 {name=lm1_4 lab=vee}
C {sg13g2_pr/npn13G2.sym} 260 930 0 1 {name=Qm12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 930 0 1 {name=lm1_5 lab=dn}
C {lab_pin.sym} 240 930 0 0 {name=lm1_6 lab=vee}
C {sg13g2_pr/npn13G2.sym} 480 930 0 1 {name=Qm13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 930 0 0 {name=lm1_7 lab=vee}
C {sg13g2_pr/npn13G2.sym} 620 930 0 0 {name=Qm14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 930 0 1 {name=lm1_8 lab=vee}
N 100 960 170 960 {lab=m1_track}
N 170 960 240 960 {lab=m1_track}
N 240 960 340 960 {lab=m1_track}
N 170 960 170 1040 {lab=m1_track}
N 460 960 550 960 {lab=m1_hold}
N 550 960 640 960 {lab=m1_hold}
N 640 960 740 960 {lab=m1_hold}
N 550 960 550 1040 {lab=m1_hold}
C {lab_wire.sym} 250 960 2 0 {name=lm1_9 lab=m1_track}
C {lab_wire.sym} 650 960 2 0 {name=lm1_10 lab=m1_hold}
T {track pair} 60 975 0 0 0.25 0.25 {}
T {hold pair} 560 980 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 340 990 0 0 {name=Cm11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 340 1020 0 0 {name=lm1_11 lab=vee}
T {wire} 390 993 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 740 990 0 0 {name=Cm12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 740 1020 0 0 {name=lm1_12 lab=vee}
T {wire} 790 993 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 150 1070 0 0 {name=Qm15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 130 1070 0 0 {name=lm1_13 lab=clkp}
C {lab_pin.sym} 170 1070 0 1 {name=lm1_14 lab=vee}
C {sg13g2_pr/npn13G2.sym} 570 1070 0 1 {name=Qm16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 590 1070 0 1 {name=lm1_15 lab=clkn}
C {lab_pin.sym} 550 1070 0 0 {name=lm1_16 lab=vee}
N 170 1100 350 1100 {lab=m1_tail}
N 350 1100 460 1100 {lab=m1_tail}
N 460 1100 550 1100 {lab=m1_tail}
N 350 1100 350 1160 {lab=m1_tail}
C {lab_wire.sym} 440 1100 0 0 {name=lm1_17 lab=m1_tail}
T {clock pair} 190 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 1190 0 0 {name=Mm1 l=0.5u w=5u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 350 1190 350 1220 {lab=vee}
C {lab_pin.sym} 310 1190 0 0 {name=lm1_18 lab=ibias}
C {lab_pin.sym} 350 1220 0 0 {name=lm1_19 lab=vee}
T {tail, 6 x 25 uA} 250 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 460 1130 0 0 {name=Cm13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 1160 0 0 {name=lm1_20 lab=vee}
T {wire} 510 1133 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 880 0 0 {name=Cm1n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 860 910 0 0 {name=lm1_21 lab=vee}
T {wire} 910 883 0 0 0.25 0.25 {}
C {lab_wire.sym} 840 850 0 0 {name=lm1_22 lab=m1n}
C {sg13g2_pr/cap_cpara.sym} 1000 850 0 0 {name=Cm1p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 880 0 0 {name=lm1_23 lab=vee}
T {wire} 1050 853 0 0 0.25 0.25 {}
C {lab_wire.sym} 980 820 0 0 {name=lm1_24 lab=m1p}
T {slave latch s1} 1200 580 0 0 0.3 0.3 {}
T {loads, 400 mV at 165 uA} 1400 735 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 670 0 0 {name=Rs1n w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1200 640 0 0 {name=ls1_1 lab=vcc}
C {sg13g2_pr/rppd.sym} 1900 750 0 1 {name=Rs1p w=1u l=9u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1900 720 0 1 {name=ls1_2 lab=vcc}
N 1200 700 1200 850 {lab=q1n}
N 1200 850 1200 900 {lab=q1n}
N 1200 850 1560 850 {lab=q1n}
N 1560 850 1560 900 {lab=q1n}
N 1560 850 1700 850 {lab=q1n}
N 1700 850 1700 930 {lab=q1n}
N 1700 850 3060 850 {lab=q1n}
N 3060 850 3340 850 {lab=q1n}
N 1900 780 1900 820 {lab=q1p}
N 1340 820 1600 820 {lab=q1p}
N 1600 820 1740 820 {lab=q1p}
N 1740 820 1900 820 {lab=q1p}
N 1340 820 1340 900 {lab=q1p}
N 1600 820 1600 930 {lab=q1p}
N 1740 820 1740 900 {lab=q1p}
N 1900 820 3240 820 {lab=q1p}
N 3240 820 3340 820 {lab=q1p}
N 3240 820 3240 890 {lab=q1p}
C {sg13g2_pr/npn13G2.sym} 1180 930 0 0 {name=Qs11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1160 930 0 0 {name=ls1_3 lab=m1p}
C {lab_pin.sym} 1200 930 0 1 {name=ls1_4 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1360 930 0 1 {name=Qs12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1380 930 0 1 {name=ls1_5 lab=m1n}
C {lab_pin.sym} 1340 930 0 0 {name=ls1_6 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1580 930 0 1 {name=Qs13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560 930 0 0 {name=ls1_7 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1720 930 0 0 {name=Qs14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1740 930 0 1 {name=ls1_8 lab=vee}
N 1200 960 1270 960 {lab=s1_track}
N 1270 960 1340 960 {lab=s1_track}
N 1340 960 1440 960 {lab=s1_track}
N 1270 960 1270 1040 {lab=s1_track}
N 1560 960 1650 960 {lab=s1_hold}
N 1650 960 1740 960 {lab=s1_hold}
N 1740 960 1840 960 {lab=s1_hold}
N 1650 960 1650 1040 {lab=s1_hold}
C {lab_wire.sym} 1350 960 2 0 {name=ls1_9 lab=s1_track}
C {lab_wire.sym} 1750 960 2 0 {name=ls1_10 lab=s1_hold}
T {track pair} 1160 975 0 0 0.25 0.25 {}
T {hold pair} 1660 980 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1440 990 0 0 {name=Cs11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 1020 0 0 {name=ls1_11 lab=vee}
T {wire} 1490 993 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1840 990 0 0 {name=Cs12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1840 1020 0 0 {name=ls1_12 lab=vee}
T {wire} 1890 993 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1250 1070 0 0 {name=Qs15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1230 1070 0 0 {name=ls1_13 lab=clkn}
C {lab_pin.sym} 1270 1070 0 1 {name=ls1_14 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1670 1070 0 1 {name=Qs16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1690 1070 0 1 {name=ls1_15 lab=clkp}
C {lab_pin.sym} 1650 1070 0 0 {name=ls1_16 lab=vee}
N 1270 1100 1450 1100 {lab=s1_tail}
N 1450 1100 1560 1100 {lab=s1_tail}
N 1560 1100 1650 1100 {lab=s1_tail}
N 1450 1100 1450 1160 {lab=s1_tail}
C {lab_wire.sym} 1540 1100 0 0 {name=ls1_17 lab=s1_tail}
T {clock pair} 1290 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 1190 0 0 {name=Ms1 l=0.5u w=5u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 1450 1190 1450 1220 {lab=vee}
C {lab_pin.sym} 1410 1190 0 0 {name=ls1_18 lab=ibias}
C {lab_pin.sym} 1450 1220 0 0 {name=ls1_19 lab=vee}
T {tail, 6 x 25 uA} 1350 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1130 0 0 {name=Cs13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 1160 0 0 {name=ls1_20 lab=vee}
T {wire} 1610 1133 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3060 880 0 0 {name=Cq1n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3060 910 0 0 {name=ls1_21 lab=vee}
T {output wire} 3125 883 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3240 920 0 0 {name=Cq1p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3240 950 0 0 {name=ls1_22 lab=vee}
T {output wire} 3305 923 0 0 0.25 0.25 {}
T {clock followers and bias} 100 1280 0 0 0.3 0.3 {}
N -100 1340 840 1340 {lab=ckn}
N 840 1340 840 1420 {lab=ckn}
N 840 1420 880 1420 {lab=ckn}
N -100 1420 380 1420 {lab=ckp}
N -100 1520 40 1520 {lab=ibias}
N 40 1520 100 1520 {lab=ibias}
N 100 1520 100 1550 {lab=ibias}
N 40 1520 40 1580 {lab=ibias}
N 40 1580 60 1580 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1580 0 0 {name=Mbias l=0.5u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
N 100 1580 100 1610 {lab=vee}
C {lab_pin.sym} 100 1610 0 0 {name=lck_1 lab=vee}
T {bias diode, 100 uA in 4 units: each mirror unit gets 25 uA, half of demux12's;} 0 1630 0 0 0.25 0.25 {}
T {0.5 um units keep the gates small, so the bias charges them within ns of start} 0 1655 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 1420 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
N 420 1390 420 1360 {lab=vcc}
C {lab_pin.sym} 420 1360 0 1 {name=lck_2 lab=vcc}
C {lab_pin.sym} 420 1420 0 1 {name=lck_3 lab=vee}
T {clock follower} 480 1400 0 0 0.25 0.25 {}
N 420 1450 420 1480 {lab=clkp}
N 420 1480 420 1510 {lab=clkp}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1540 0 0 {name=Mfp l=0.5u w=5u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
N 420 1540 420 1570 {lab=vee}
C {lab_pin.sym} 380 1540 0 0 {name=lck_4 lab=ibias}
C {lab_pin.sym} 420 1570 0 0 {name=lck_5 lab=vee}
T {follower, 5 x 25 uA} 300 1590 0 0 0.25 0.25 {}
N 420 1480 560 1480 {lab=clkp}
N 560 1480 660 1480 {lab=clkp}
C {sg13g2_pr/cap_cpara.sym} 560 1510 0 0 {name=Cfp model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 560 1540 0 0 {name=lck_6 lab=vee}
T {wire to clock pairs} 610 1513 0 0 0.25 0.25 {}
C {lab_pin.sym} 660 1480 0 1 {name=lck_7 lab=clkp}
C {sg13g2_pr/npn13G2.sym} 900 1420 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
N 920 1390 920 1360 {lab=vcc}
C {lab_pin.sym} 920 1360 0 1 {name=lck_8 lab=vcc}
C {lab_pin.sym} 920 1420 0 1 {name=lck_9 lab=vee}
T {clock follower} 980 1400 0 0 0.25 0.25 {}
N 920 1450 920 1480 {lab=clkn}
N 920 1480 920 1510 {lab=clkn}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1540 0 0 {name=Mfn l=0.5u w=5u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
N 920 1540 920 1570 {lab=vee}
C {lab_pin.sym} 880 1540 0 0 {name=lck_10 lab=ibias}
C {lab_pin.sym} 920 1570 0 0 {name=lck_11 lab=vee}
T {follower, 5 x 25 uA} 800 1590 0 0 0.25 0.25 {}
N 920 1480 1060 1480 {lab=clkn}
N 1060 1480 1160 1480 {lab=clkn}
C {sg13g2_pr/cap_cpara.sym} 1060 1510 0 0 {name=Cfn model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1060 1540 0 0 {name=lck_12 lab=vee}
T {wire to clock pairs} 1110 1513 0 0 0.25 0.25 {}
C {lab_pin.sym} 1160 1480 0 1 {name=lck_13 lab=clkn}
