v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference and current mirrors} -860 -600 0 0 0.6 0.6 {}
C {ipin.sym} -860 170 0 0 {name=p0 lab=en}
C {opin.sym} 3720 0 0 0 {name=p1 lab=ib0}
C {opin.sym} 3940 0 0 0 {name=p2 lab=ib1}
C {opin.sym} 4160 0 0 0 {name=p3 lab=ib2}
C {opin.sym} 4380 0 0 0 {name=p4 lab=ib3}
C {opin.sym} 4600 0 0 0 {name=p5 lab=ib4}
C {opin.sym} 3720 200 0 0 {name=p6 lab=ib5}
C {opin.sym} 3940 200 0 0 {name=p7 lab=ib6}
C {opin.sym} 4160 200 0 0 {name=p8 lab=ib7}
C {opin.sym} 4380 200 0 0 {name=p9 lab=ib8}
C {opin.sym} 4600 200 0 0 {name=p10 lab=ib9}
C {opin.sym} 3720 400 0 0 {name=p11 lab=ib10}
C {opin.sym} 3940 400 0 0 {name=p12 lab=ib11}
C {opin.sym} 4160 400 0 0 {name=p13 lab=ib12}
C {opin.sym} 4380 400 0 0 {name=p14 lab=ib13}
C {opin.sym} 4600 400 0 0 {name=p15 lab=ib14}
C {opin.sym} 3720 600 0 0 {name=p16 lab=ib15}
C {opin.sym} 3940 600 0 0 {name=p17 lab=ib16}
C {opin.sym} 4160 600 0 0 {name=p18 lab=ib17}
C {opin.sym} 4380 600 0 0 {name=p19 lab=ib18}
C {opin.sym} 4600 600 0 0 {name=p20 lab=ib19}
C {opin.sym} 3720 800 0 0 {name=p21 lab=ib20}
C {opin.sym} 3940 800 0 0 {name=p22 lab=ib21}
C {opin.sym} 4160 800 0 0 {name=p23 lab=ib22}
C {opin.sym} 4380 800 0 0 {name=p24 lab=ib23}
C {opin.sym} 4600 800 0 0 {name=p25 lab=ib24}
C {opin.sym} 3720 1000 0 0 {name=p26 lab=ib25}
C {opin.sym} 3940 1000 0 0 {name=p27 lab=ib26}
C {opin.sym} 4160 1000 0 0 {name=p28 lab=ib27}
C {opin.sym} 4380 1000 0 0 {name=p29 lab=ib28}
C {opin.sym} 4600 1000 0 0 {name=p30 lab=ib29}
C {opin.sym} 3720 1200 0 0 {name=p31 lab=ib30}
C {opin.sym} 3940 1200 0 0 {name=p32 lab=ib31}
C {opin.sym} 4160 1200 0 0 {name=p33 lab=ib32}
C {opin.sym} 4380 1200 0 0 {name=p34 lab=ib33}
C {opin.sym} 4600 1200 0 0 {name=p35 lab=ib34}
C {opin.sym} 3720 1400 0 0 {name=p36 lab=ib35}
C {opin.sym} 3940 1400 0 0 {name=p37 lab=ib36}
C {opin.sym} 4160 1400 0 0 {name=p38 lab=ib37}
C {opin.sym} 4380 1400 0 0 {name=p39 lab=ib38}
C {opin.sym} 4600 1400 0 0 {name=p40 lab=ib39}
C {opin.sym} 4800 1720 0 0 {name=p41 lab=vcm}
C {iopin.sym} -720 0 0 1 {name=p42 lab=vdd_lv}
C {iopin.sym} 3360 -460 0 0 {name=p43 lab=vcc}
C {iopin.sym} -720 450 0 1 {name=p44 lab=vee}
T {enable} -860 -100 0 0 0.35 0.35 {}
T {PTAT start-up} 160 -100 0 0 0.35 0.35 {}
T {PTAT loop, beta multiplier} 1080 -100 0 0 0.35 0.35 {}
T {CTAT start-up} 160 520 0 0 0.35 0.35 {}
T {CTAT loop, Vgs over R} 1080 520 0 0 0.35 0.35 {}
T {level shift to vcc} 2700 -110 0 0 0.35 0.35 {}
T {40 cascoded output mirrors, 100 uA each} 3660 -480 0 0 0.35 0.35 {}
T {vcm divider} 4200 1560 0 0 0.35 0.35 {}
N -720 0 -620 0 {lab=vdd_lv}
N -620 0 -180 0 {lab=vdd_lv}
N -180 0 220 0 {lab=vdd_lv}
N 220 0 520 0 {lab=vdd_lv}
N 520 0 1280 0 {lab=vdd_lv}
N 1280 0 1620 0 {lab=vdd_lv}
N 1620 0 2320 0 {lab=vdd_lv}
N 2320 0 2720 0 {lab=vdd_lv}
N 2720 0 2980 0 {lab=vdd_lv}
N -720 450 -620 450 {lab=vee}
N -620 450 -180 450 {lab=vee}
N -180 450 520 450 {lab=vee}
N 520 450 1020 450 {lab=vee}
N 1020 450 1280 450 {lab=vee}
N 1280 450 1540 450 {lab=vee}
N 1540 450 1620 450 {lab=vee}
N 1620 450 2400 450 {lab=vee}
N 2400 450 2720 450 {lab=vee}
N 2720 450 3220 450 {lab=vee}
N 3220 450 3320 450 {lab=vee}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 80 0 0 {name=MPINV l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long gate, soft en edges} -610 116 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 260 0 0 {name=MNINV l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong, enb falls early} -610 296 0 0 0.25 0.25 {}
N -860 170 -700 170 {lab=en}
N -660 80 -700 80 {lab=en}
N -700 80 -700 170 {lab=en}
N -700 170 -700 260 {lab=en}
N -700 260 -660 260 {lab=en}
N -620 50 -620 0 {lab=vdd_lv}
N -620 80 -620 50 {lab=vdd_lv}
N -620 290 -620 450 {lab=vee}
N -620 260 -620 290 {lab=vee}
N -620 110 -620 170 {lab=enb}
N -620 170 -620 230 {lab=enb}
N -620 170 -480 170 {lab=enb}
N -480 170 -240 170 {lab=enb}
N -240 80 -240 170 {lab=enb}
N -240 170 -240 260 {lab=enb}
N -240 260 -240 320 {lab=enb}
N -240 320 -240 360 {lab=enb}
N -240 80 -220 80 {lab=enb}
N -240 260 -220 260 {lab=enb}
C {lab_pin.sym} -240 360 0 0 {name=l0 lab=enb}
C {sg13g2_pr/cap_cmim.sym} -480 200 0 1 {name=CENB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N -480 230 -480 250 {lab=vee}
C {lab_pin.sym} -480 250 0 0 {name=l1 lab=vee}
T {24 fF, damps en coupling} -468 236 0 0 0.25 0.25 {}
N -300 320 -240 320 {lab=enb}
C {sg13g2_pr/cap_cpara.sym} -300 350 0 1 {name=CWENB model=cparasitic C=5f spiceprefix=X}
N -300 380 -300 390 {lab=vee}
C {lab_pin.sym} -300 390 0 0 {name=l2 lab=vee}
T {wire load} -315 374 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 80 0 0 {name=MPINV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -180 50 -180 0 {lab=vdd_lv}
N -180 80 -180 50 {lab=vdd_lv}
T {fast en2 edge} -170 116 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=MNINV2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -180 290 -180 450 {lab=vee}
N -180 260 -180 290 {lab=vee}
T {fast en2 edge} -170 296 0 0 0.25 0.25 {}
N -180 110 -180 170 {lab=en2}
N -180 170 -180 230 {lab=en2}
N -180 170 -60 170 {lab=en2}
N -60 170 100 170 {lab=en2}
C {lab_pin.sym} 100 170 0 1 {name=l54 lab=en2}
C {sg13g2_pr/cap_cpara.sym} -60 200 0 0 {name=CWEN2 model=cparasitic C=5f spiceprefix=X}
N -60 230 -60 250 {lab=vee}
C {lab_pin.sym} -60 250 0 0 {name=l55 lab=vee}
T {wire load} -45 224 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MSREFP l=0.5u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l3 lab=pgate}
N 220 50 220 0 {lab=vdd_lv}
N 220 80 220 50 {lab=vdd_lv}
T {quarter of MP2} 230 116 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 80 0 0 {name=MSPULLP l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l4 lab=vee}
N 520 50 520 0 {lab=vdd_lv}
N 520 80 520 50 {lab=vdd_lv}
T {0.3 uA pull-up, 0.15u/20u} 530 116 0 0 0.25 0.25 {}
N 220 110 220 150 {lab=startp}
N 220 150 520 150 {lab=startp}
N 520 110 520 150 {lab=startp}
N 520 150 520 190 {lab=startp}
N 520 190 520 230 {lab=startp}
N 520 190 680 190 {lab=startp}
N 680 190 760 190 {lab=startp}
C {lab_wire.sym} 400 150 0 0 {name=l5 lab=startp}
C {sg13g2_pr/cap_cpara.sym} 680 220 0 0 {name=CWSTARTP model=cparasitic C=2f spiceprefix=X}
N 680 250 680 260 {lab=vee}
C {lab_pin.sym} 680 260 0 1 {name=l6 lab=vee}
T {wire load} 660 212 0 1 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 330 0 0 {name=CSTARTP model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 300 0 0 {name=l67 lab=vdd_lv}
C {lab_pin.sym} 300 360 0 0 {name=l68 lab=startp}
T {14 fF, start high at power-up} 160 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MSSENSEP l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 260 0 0 {name=l7 lab=ngate}
N 520 260 520 290 {lab=vee}
N 520 290 520 450 {lab=vee}
T {copy of MN1} 530 296 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 190 0 0 {name=MSKICKP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 160 800 130 {lab=pgate}
C {lab_pin.sym} 800 130 0 1 {name=l8 lab=pgate}
N 800 190 860 190 {lab=vee}
C {lab_pin.sym} 860 190 0 1 {name=l9 lab=vee}
T {pgate charge into ngate} 790 90 0 0 0.25 0.25 {}
N 800 220 800 245 {lab=swp}
N 800 245 800 270 {lab=swp}
N 800 245 960 245 {lab=swp}
C {lab_wire.sym} 940 245 0 0 {name=l10 lab=swp}
C {sg13g2_pr/cap_cpara.sym} 960 275 0 0 {name=CWSWP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 305 0 0 {name=l56 lab=vee}
T {wire load} 975 299 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=MSSWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 300 0 0 {name=l57 lab=en2}
N 800 300 860 300 {lab=vee}
C {lab_pin.sym} 860 300 0 1 {name=l58 lab=vee}
N 800 330 800 380 {lab=ngate}
C {lab_pin.sym} 800 380 0 1 {name=l59 lab=ngate}
T {kick only when enabled} 790 396 0 1 0.25 0.25 {}
N 1020 180 1100 180 {lab=ngate}
N 1100 180 1280 180 {lab=ngate}
C {lab_wire.sym} 1240 180 0 0 {name=l11 lab=ngate}
C {sg13g2_pr/cap_cpara.sym} 1100 210 0 0 {name=CWNGATE model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 240 0 0 {name=l12 lab=vee}
T {wire load} 1115 234 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MENG l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 420 0 0 {name=l13 lab=enb}
N 1020 180 1020 390 {lab=ngate}
N 1020 420 1020 450 {lab=vee}
T {disabled: NMOS gates low} 1030 376 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 80 0 1 {name=MP1 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 1280 50 1280 0 {lab=vdd_lv}
N 1280 80 1280 50 {lab=vdd_lv}
T {8 x 0.5u/0.5u, small gates} 1260 116 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 1 {name=MN1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 260 1280 290 {lab=vee}
N 1280 290 1280 450 {lab=vee}
T {2.5u/0.5u, fast ngate} 1260 296 0 1 0.25 0.25 {}
N 1280 110 1280 180 {lab=ngate}
N 1280 180 1280 200 {lab=ngate}
N 1280 200 1280 230 {lab=ngate}
N 1360 260 1360 200 {lab=ngate}
N 1360 200 1280 200 {lab=ngate}
N 1320 260 1360 260 {lab=ngate}
N 1360 260 1580 260 {lab=ngate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 0 0 {name=MP2 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 1620 50 1620 0 {lab=vdd_lv}
N 1620 80 1620 50 {lab=vdd_lv}
T {PTAT diode, 17 uA} 1630 116 0 0 0.25 0.25 {}
N 1320 80 1540 80 {lab=pgate}
N 1540 80 1580 80 {lab=pgate}
N 1540 80 1540 150 {lab=pgate}
N 1540 150 1620 150 {lab=pgate}
N 1620 110 1620 150 {lab=pgate}
N 1620 150 1620 190 {lab=pgate}
N 1620 190 1620 230 {lab=pgate}
N 1620 190 2320 190 {lab=pgate}
C {lab_wire.sym} 2280 190 0 0 {name=l14 lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MN2 l=0.5u w=2.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 1620 260 1720 260 {lab=vee}
C {lab_pin.sym} 1720 260 0 1 {name=l15 lab=vee}
T {16 x MN1, 145 mV delta Vgs} 1630 296 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1620 420 0 0 {name=RPTAT w=1u l=33.6u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {8.7 kohm, 145 mV at 17 uA} 1740 404 0 0 0.25 0.25 {}
N 1620 290 1620 330 {lab=ptat}
N 1620 330 1620 390 {lab=ptat}
N 1540 330 1620 330 {lab=ptat}
C {lab_wire.sym} 1610 330 0 0 {name=l16 lab=ptat}
C {sg13g2_pr/cap_cpara.sym} 1540 360 0 1 {name=CWPTAT model=cparasitic C=2f spiceprefix=X}
N 1540 390 1540 450 {lab=vee}
T {wire load} 1525 380 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 80 0 0 {name=MEPG l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 80 0 0 {name=l17 lab=en2}
N 2320 50 2320 0 {lab=vdd_lv}
N 2320 80 2320 50 {lab=vdd_lv}
N 2320 110 2320 190 {lab=pgate}
T {disabled: PMOS gates high} 2330 116 0 0 0.25 0.25 {}
N 2320 190 2440 190 {lab=pgate}
N 2440 190 2640 190 {lab=pgate}
N 2640 190 2640 80 {lab=pgate}
N 2640 80 2680 80 {lab=pgate}
C {sg13g2_pr/cap_cpara.sym} 2440 220 0 0 {name=CWPGATE model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2440 250 0 0 {name=l18 lab=vee}
T {wire load} 2455 244 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 80 0 0 {name=MP3 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 2720 50 2720 0 {lab=vdd_lv}
N 2720 80 2720 50 {lab=vdd_lv}
T {17 uA PTAT copy} 2730 116 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 80 0 0 {name=MPC3 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 80 0 0 {name=l19 lab=cgate}
N 2980 50 2980 0 {lab=vdd_lv}
N 2980 80 2980 50 {lab=vdd_lv}
T {2 x CTAT, 22 uA} 2990 116 0 0 0.25 0.25 {}
N 2980 110 2980 150 {lab=nmirror}
N 2720 150 2980 150 {lab=nmirror}
N 2720 110 2720 150 {lab=nmirror}
N 2720 150 2720 270 {lab=nmirror}
N 2720 270 2720 300 {lab=nmirror}
N 2720 270 2840 270 {lab=nmirror}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 330 0 0 {name=MNC3 l=0.5u w=8.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 330 0 0 {name=l60 lab=vdd_lv}
N 2720 330 2800 330 {lab=vee}
C {lab_pin.sym} 2800 330 0 1 {name=l61 lab=vee}
T {MN3 drain as sink} 2850 296 0 0 0.25 0.25 {}
N 2720 360 2720 390 {lab=srep}
C {lab_wire.sym} 2720 375 0 1 {name=l66 lab=srep}
C {lab_wire.sym} 2880 150 0 0 {name=l20 lab=nmirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 420 0 1 {name=MN3 l=0.5u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 2720 420 2720 450 {lab=vee}
T {4 x 0.5u/0.5u at 40 uA} 2650 466 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 420 0 0 {name=MN4 l=0.5u w=0.5u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
N 3220 420 3220 450 {lab=vee}
T {10 x MN3, 400 uA sink} 3150 396 0 1 0.25 0.25 {}
N 2760 420 2840 420 {lab=nmirror}
N 2840 420 3180 420 {lab=nmirror}
N 2840 270 2840 420 {lab=nmirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 420 0 1 {name=MENM l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 420 0 1 {name=l21 lab=enb}
N 2400 420 2400 450 {lab=vee}
N 2400 390 2400 300 {lab=nmirror}
N 2400 300 2500 300 {lab=nmirror}
N 2500 300 2720 300 {lab=nmirror}
T {disabled: output sink off} 2380 376 0 1 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2500 330 0 0 {name=CWNMIRROR model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 360 0 0 {name=l22 lab=vee}
T {wire load} 2515 354 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 260 0 0 {name=MNCASC l=0.5u w=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 260 0 0 {name=l23 lab=vdd_lv}
N 3220 260 3320 260 {lab=vee}
C {lab_pin.sym} 3320 260 0 1 {name=l24 lab=vee}
T {100u/0.5u, gate at vdd_lv caps sink} 3230 296 0 0 0.25 0.25 {}
N 3220 290 3220 330 {lab=sink}
N 3220 330 3220 390 {lab=sink}
N 3220 330 3320 330 {lab=sink}
C {lab_wire.sym} 3300 330 0 0 {name=l25 lab=sink}
C {sg13g2_pr/cap_cpara.sym} 3320 360 0 0 {name=CWSINK model=cparasitic C=2f spiceprefix=X}
N 3320 390 3320 450 {lab=vee}
T {wire load} 3335 384 0 0 0.25 0.25 {}
N 3220 230 3220 30 {lab=pcasc}
N 3220 30 3220 -10 {lab=pcasc}
N 3220 -10 3220 -30 {lab=pcasc}
N 3220 -10 3540 -10 {lab=pcasc}
N 3220 30 3300 30 {lab=pcasc}
C {sg13g2_pr/cap_cpara.sym} 3300 60 0 0 {name=CWPCASC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3300 90 0 0 {name=l26 lab=vee}
T {wire load} 3315 84 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3220 -60 0 1 {name=RCASC w=1u l=1.5u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {0.45 kohm, 0.18 V cascode offset} 3090 -66 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -200 0 1 {name=MPREFC l=0.4u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
N 3220 -200 3120 -200 {lab=vcc}
C {lab_pin.sym} 3120 -200 0 0 {name=l27 lab=vcc}
T {4 x output cascode} 3200 -164 0 1 0.25 0.25 {}
N 3220 -170 3220 -130 {lab=pdiode}
N 3220 -130 3220 -90 {lab=pdiode}
N 3220 -130 3340 -130 {lab=pdiode}
N 3340 -130 3480 -130 {lab=pdiode}
N 3480 -130 3480 -380 {lab=pdiode}
C {sg13g2_pr/cap_cpara.sym} 3340 -100 0 0 {name=CWPDIODE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3340 -70 0 0 {name=l28 lab=vee}
T {wire load} 3355 -76 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -380 0 1 {name=MPREF l=0.4u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
N 3220 -380 3220 -410 {lab=vcc}
N 3220 -410 3220 -460 {lab=vcc}
N 3220 -460 3360 -460 {lab=vcc}
T {4 x output, fast pdiode} 3200 -344 0 1 0.25 0.25 {}
N 3220 -350 3220 -320 {lab=pmid}
N 3220 -320 3220 -230 {lab=pmid}
N 3220 -320 3320 -320 {lab=pmid}
C {lab_wire.sym} 3300 -320 0 0 {name=l29 lab=pmid}
C {sg13g2_pr/cap_cpara.sym} 3320 -290 0 0 {name=CWPMID model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3320 -260 0 0 {name=l30 lab=vee}
T {wire load} 3335 -266 0 0 0.25 0.25 {}
N 3260 -380 3480 -380 {lab=pdiode}
N 3480 -380 4720 -380 {lab=pdiode}
C {lab_wire.sym} 3440 -380 0 0 {name=l31 lab=pdiode}
N 3260 -200 3540 -200 {lab=pcasc}
C {lab_wire.sym} 3400 -200 0 0 {name=l32 lab=pcasc}
N 140 620 220 620 {lab=vdd_lv}
N 220 620 520 620 {lab=vdd_lv}
N 520 620 700 620 {lab=vdd_lv}
N 700 620 900 620 {lab=vdd_lv}
N 900 620 1280 620 {lab=vdd_lv}
N 1280 620 1620 620 {lab=vdd_lv}
N 1620 620 1920 620 {lab=vdd_lv}
C {lab_pin.sym} 140 620 0 0 {name=l33 lab=vdd_lv}
N 440 1070 520 1070 {lab=vee}
N 520 1070 700 1070 {lab=vee}
N 700 1070 1020 1070 {lab=vee}
N 1020 1070 1280 1070 {lab=vee}
N 1280 1070 1480 1070 {lab=vee}
N 1480 1070 1620 1070 {lab=vee}
C {lab_pin.sym} 440 1070 0 0 {name=l34 lab=vee}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MSREFC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l35 lab=cgate}
N 220 670 220 620 {lab=vdd_lv}
N 220 700 220 670 {lab=vdd_lv}
T {quarter of MPC2} 230 736 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=MSPULLC l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l36 lab=vee}
N 520 670 520 620 {lab=vdd_lv}
N 520 700 520 670 {lab=vdd_lv}
T {0.3 uA pull-up} 530 736 0 0 0.25 0.25 {}
N 220 730 220 770 {lab=startc}
N 220 770 460 770 {lab=startc}
N 460 770 520 770 {lab=startc}
N 520 730 520 770 {lab=startc}
N 520 770 520 810 {lab=startc}
N 520 810 520 850 {lab=startc}
N 520 810 640 810 {lab=startc}
C {lab_wire.sym} 400 770 0 0 {name=l37 lab=startc}
C {sg13g2_pr/cap_cpara.sym} 460 800 0 1 {name=CWSTARTC model=cparasitic C=2f spiceprefix=X}
N 460 830 460 840 {lab=vee}
C {lab_pin.sym} 460 840 0 1 {name=l38 lab=vee}
T {wire load} 445 824 0 1 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 950 0 0 {name=CSTARTC model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 920 0 0 {name=l69 lab=vdd_lv}
C {lab_pin.sym} 300 980 0 0 {name=l70 lab=startc}
T {14 fF, start high at power-up} 160 1010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 880 0 0 {name=MSSENSEC l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 880 0 0 {name=l39 lab=csource}
N 520 880 520 910 {lab=vee}
N 520 910 520 1070 {lab=vee}
T {copy of MNC1} 530 956 0 0 0.25 0.25 {}
N 640 700 640 810 {lab=startc}
N 640 810 640 880 {lab=startc}
N 640 700 660 700 {lab=startc}
N 640 880 660 880 {lab=startc}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 700 0 0 {name=MSIPC l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 670 700 620 {lab=vdd_lv}
N 700 700 700 670 {lab=vdd_lv}
T {weak, soft release} 710 736 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 880 0 0 {name=MSINC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 910 700 1070 {lab=vee}
N 700 880 700 910 {lab=vee}
T {inverts startc} 710 916 0 0 0.25 0.25 {}
N 700 730 700 760 {lab=kickc}
N 700 760 700 850 {lab=kickc}
N 700 760 820 760 {lab=kickc}
N 820 760 820 700 {lab=kickc}
N 820 700 860 700 {lab=kickc}
C {lab_wire.sym} 760 760 0 0 {name=l40 lab=kickc}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 700 0 0 {name=MSKICKC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 670 900 620 {lab=vdd_lv}
N 900 700 900 670 {lab=vdd_lv}
T {pushes cdrain up} 910 656 0 0 0.25 0.25 {}
N 900 730 900 760 {lab=swc}
C {lab_wire.sym} 900 745 0 1 {name=l42 lab=swc}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 790 0 0 {name=MSSWC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 790 0 0 {name=l63 lab=enb}
N 900 790 960 790 {lab=vdd_lv}
C {lab_pin.sym} 960 790 0 1 {name=l64 lab=vdd_lv}
N 900 820 900 860 {lab=cdrain}
C {lab_pin.sym} 900 860 0 1 {name=l65 lab=cdrain}
T {kick only when enabled} 910 896 0 0 0.25 0.25 {}
N 1020 800 1100 800 {lab=cdrain}
N 1100 800 1280 800 {lab=cdrain}
C {lab_wire.sym} 1240 800 0 0 {name=l43 lab=cdrain}
C {sg13g2_pr/cap_cpara.sym} 1100 830 0 0 {name=CWCDRAIN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 860 0 0 {name=l44 lab=vee}
T {wire load} 1115 854 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1040 0 0 {name=MECD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1040 0 0 {name=l45 lab=enb}
N 1020 800 1020 1010 {lab=cdrain}
N 1020 1040 1020 1070 {lab=vee}
T {disabled: NMOS gates low} 1030 996 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 1 {name=MPC1 l=0.5u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1280 670 1280 620 {lab=vdd_lv}
N 1280 700 1280 670 {lab=vdd_lv}
T {CTAT mirror, small gates} 1260 736 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 1 {name=MNC1 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 1280 880 1280 910 {lab=vee}
N 1280 910 1280 1070 {lab=vee}
T {4 x 2u/0.5u, 0.30 V Vgs} 1260 916 0 1 0.25 0.25 {}
N 1280 730 1280 800 {lab=cdrain}
N 1280 800 1280 820 {lab=cdrain}
N 1280 820 1280 850 {lab=cdrain}
N 1280 820 1560 820 {lab=cdrain}
N 1560 820 1560 880 {lab=cdrain}
N 1560 880 1580 880 {lab=cdrain}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MPC2 l=0.5u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1620 670 1620 620 {lab=vdd_lv}
N 1620 700 1620 670 {lab=vdd_lv}
T {CTAT diode, 11 uA} 1630 736 0 0 0.25 0.25 {}
N 1320 700 1540 700 {lab=cgate}
N 1540 700 1580 700 {lab=cgate}
N 1540 700 1540 770 {lab=cgate}
N 1540 770 1620 770 {lab=cgate}
N 1620 730 1620 770 {lab=cgate}
N 1620 770 1620 810 {lab=cgate}
N 1620 810 1620 850 {lab=cgate}
N 1620 810 1920 810 {lab=cgate}
C {lab_wire.sym} 1880 810 0 0 {name=l46 lab=cgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=MNC2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 880 1720 880 {lab=vee}
C {lab_pin.sym} 1720 880 0 1 {name=l47 lab=vee}
T {small follower, little coupling} 1630 916 0 0 0.25 0.25 {}
N 1620 910 1620 950 {lab=csource}
N 1620 950 1620 1010 {lab=csource}
N 1620 950 1480 950 {lab=csource}
N 1480 950 1360 950 {lab=csource}
N 1360 950 1360 880 {lab=csource}
N 1360 880 1320 880 {lab=csource}
C {lab_wire.sym} 1460 950 0 0 {name=l48 lab=csource}
C {sg13g2_pr/cap_cpara.sym} 1480 980 0 0 {name=CWCSOURCE model=cparasitic C=2f spiceprefix=X}
N 1480 1010 1480 1070 {lab=vee}
T {wire load} 1495 1004 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1620 1040 0 0 {name=RCTAT w=1u l=104.4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {27 kohm, 0.30 V at 11 uA} 1740 1024 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=MECG l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 700 0 0 {name=l49 lab=en}
N 1920 670 1920 620 {lab=vdd_lv}
N 1920 700 1920 670 {lab=vdd_lv}
N 1920 730 1920 810 {lab=cgate}
T {holds cgate through en edge} 1930 736 0 0 0.25 0.25 {}
N 1920 810 2040 810 {lab=cgate}
C {sg13g2_pr/cap_cpara.sym} 2040 840 0 0 {name=CWCGATE model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2040 870 0 0 {name=l50 lab=vee}
T {wire load} 2055 864 0 0 0.25 0.25 {}
N 3540 -200 3540 -10 {lab=pcasc}
N 3540 -10 3540 80 {lab=pcasc}
N 3540 80 3540 280 {lab=pcasc}
N 3540 280 3540 480 {lab=pcasc}
N 3540 480 3540 680 {lab=pcasc}
N 3540 680 3540 880 {lab=pcasc}
N 3540 880 3540 1080 {lab=pcasc}
N 3540 1080 3540 1280 {lab=pcasc}
N 3540 1280 3540 1480 {lab=pcasc}
N 4720 -380 4720 -80 {lab=pdiode}
N 4720 -80 4720 120 {lab=pdiode}
N 4720 120 4720 320 {lab=pdiode}
N 4720 320 4720 520 {lab=pdiode}
N 4720 520 4720 720 {lab=pdiode}
N 4720 720 4720 920 {lab=pdiode}
N 4720 920 4720 1120 {lab=pdiode}
N 4720 1120 4720 1320 {lab=pdiode}
N 3660 -80 3880 -80 {lab=pdiode}
N 3880 -80 4100 -80 {lab=pdiode}
N 4100 -80 4320 -80 {lab=pdiode}
N 4320 -80 4540 -80 {lab=pdiode}
N 4540 -80 4720 -80 {lab=pdiode}
N 3540 80 3660 80 {lab=pcasc}
N 3660 80 3880 80 {lab=pcasc}
N 3880 80 4100 80 {lab=pcasc}
N 4100 80 4320 80 {lab=pcasc}
N 4320 80 4540 80 {lab=pcasc}
C {cells/bias_output.sym} 3660 0 0 0 {name=XOUT0}
N 3660 -80 3660 -60 {lab=pdiode}
N 3660 60 3660 80 {lab=pcasc}
C {lab_pin.sym} 3720 -30 0 1 {name=lv0 lab=vcc}
C {lab_pin.sym} 3720 30 0 1 {name=le0 lab=vee}
C {cells/bias_output.sym} 3880 0 0 0 {name=XOUT1}
N 3880 -80 3880 -60 {lab=pdiode}
N 3880 60 3880 80 {lab=pcasc}
C {lab_pin.sym} 3940 -30 0 1 {name=lv1 lab=vcc}
C {lab_pin.sym} 3940 30 0 1 {name=le1 lab=vee}
C {cells/bias_output.sym} 4100 0 0 0 {name=XOUT2}
N 4100 -80 4100 -60 {lab=pdiode}
N 4100 60 4100 80 {lab=pcasc}
C {lab_pin.sym} 4160 -30 0 1 {name=lv2 lab=vcc}
C {lab_pin.sym} 4160 30 0 1 {name=le2 lab=vee}
C {cells/bias_output.sym} 4320 0 0 0 {name=XOUT3}
N 4320 -80 4320 -60 {lab=pdiode}
N 4320 60 4320 80 {lab=pcasc}
C {lab_pin.sym} 4380 -30 0 1 {name=lv3 lab=vcc}
C {lab_pin.sym} 4380 30 0 1 {name=le3 lab=vee}
C {cells/bias_output.sym} 4540 0 0 0 {name=XOUT4}
N 4540 -80 4540 -60 {lab=pdiode}
N 4540 60 4540 80 {lab=pcasc}
C {lab_pin.sym} 4600 -30 0 1 {name=lv4 lab=vcc}
C {lab_pin.sym} 4600 30 0 1 {name=le4 lab=vee}
N 3660 120 3880 120 {lab=pdiode}
N 3880 120 4100 120 {lab=pdiode}
N 4100 120 4320 120 {lab=pdiode}
N 4320 120 4540 120 {lab=pdiode}
N 4540 120 4720 120 {lab=pdiode}
N 3540 280 3660 280 {lab=pcasc}
N 3660 280 3880 280 {lab=pcasc}
N 3880 280 4100 280 {lab=pcasc}
N 4100 280 4320 280 {lab=pcasc}
N 4320 280 4540 280 {lab=pcasc}
C {cells/bias_output.sym} 3660 200 0 0 {name=XOUT5}
N 3660 120 3660 140 {lab=pdiode}
N 3660 260 3660 280 {lab=pcasc}
C {lab_pin.sym} 3720 170 0 1 {name=lv5 lab=vcc}
C {lab_pin.sym} 3720 230 0 1 {name=le5 lab=vee}
C {cells/bias_output.sym} 3880 200 0 0 {name=XOUT6}
N 3880 120 3880 140 {lab=pdiode}
N 3880 260 3880 280 {lab=pcasc}
C {lab_pin.sym} 3940 170 0 1 {name=lv6 lab=vcc}
C {lab_pin.sym} 3940 230 0 1 {name=le6 lab=vee}
C {cells/bias_output.sym} 4100 200 0 0 {name=XOUT7}
N 4100 120 4100 140 {lab=pdiode}
N 4100 260 4100 280 {lab=pcasc}
C {lab_pin.sym} 4160 170 0 1 {name=lv7 lab=vcc}
C {lab_pin.sym} 4160 230 0 1 {name=le7 lab=vee}
C {cells/bias_output.sym} 4320 200 0 0 {name=XOUT8}
N 4320 120 4320 140 {lab=pdiode}
N 4320 260 4320 280 {lab=pcasc}
C {lab_pin.sym} 4380 170 0 1 {name=lv8 lab=vcc}
C {lab_pin.sym} 4380 230 0 1 {name=le8 lab=vee}
C {cells/bias_output.sym} 4540 200 0 0 {name=XOUT9}
N 4540 120 4540 140 {lab=pdiode}
N 4540 260 4540 280 {lab=pcasc}
C {lab_pin.sym} 4600 170 0 1 {name=lv9 lab=vcc}
C {lab_pin.sym} 4600 230 0 1 {name=le9 lab=vee}
N 3660 320 3880 320 {lab=pdiode}
N 3880 320 4100 320 {lab=pdiode}
N 4100 320 4320 320 {lab=pdiode}
N 4320 320 4540 320 {lab=pdiode}
N 4540 320 4720 320 {lab=pdiode}
N 3540 480 3660 480 {lab=pcasc}
N 3660 480 3880 480 {lab=pcasc}
N 3880 480 4100 480 {lab=pcasc}
N 4100 480 4320 480 {lab=pcasc}
N 4320 480 4540 480 {lab=pcasc}
C {cells/bias_output.sym} 3660 400 0 0 {name=XOUT10}
N 3660 320 3660 340 {lab=pdiode}
N 3660 460 3660 480 {lab=pcasc}
C {lab_pin.sym} 3720 370 0 1 {name=lv10 lab=vcc}
C {lab_pin.sym} 3720 430 0 1 {name=le10 lab=vee}
C {cells/bias_output.sym} 3880 400 0 0 {name=XOUT11}
N 3880 320 3880 340 {lab=pdiode}
N 3880 460 3880 480 {lab=pcasc}
C {lab_pin.sym} 3940 370 0 1 {name=lv11 lab=vcc}
C {lab_pin.sym} 3940 430 0 1 {name=le11 lab=vee}
C {cells/bias_output.sym} 4100 400 0 0 {name=XOUT12}
N 4100 320 4100 340 {lab=pdiode}
N 4100 460 4100 480 {lab=pcasc}
C {lab_pin.sym} 4160 370 0 1 {name=lv12 lab=vcc}
C {lab_pin.sym} 4160 430 0 1 {name=le12 lab=vee}
C {cells/bias_output.sym} 4320 400 0 0 {name=XOUT13}
N 4320 320 4320 340 {lab=pdiode}
N 4320 460 4320 480 {lab=pcasc}
C {lab_pin.sym} 4380 370 0 1 {name=lv13 lab=vcc}
C {lab_pin.sym} 4380 430 0 1 {name=le13 lab=vee}
C {cells/bias_output.sym} 4540 400 0 0 {name=XOUT14}
N 4540 320 4540 340 {lab=pdiode}
N 4540 460 4540 480 {lab=pcasc}
C {lab_pin.sym} 4600 370 0 1 {name=lv14 lab=vcc}
C {lab_pin.sym} 4600 430 0 1 {name=le14 lab=vee}
N 3660 520 3880 520 {lab=pdiode}
N 3880 520 4100 520 {lab=pdiode}
N 4100 520 4320 520 {lab=pdiode}
N 4320 520 4540 520 {lab=pdiode}
N 4540 520 4720 520 {lab=pdiode}
N 3540 680 3660 680 {lab=pcasc}
N 3660 680 3880 680 {lab=pcasc}
N 3880 680 4100 680 {lab=pcasc}
N 4100 680 4320 680 {lab=pcasc}
N 4320 680 4540 680 {lab=pcasc}
C {cells/bias_output.sym} 3660 600 0 0 {name=XOUT15}
N 3660 520 3660 540 {lab=pdiode}
N 3660 660 3660 680 {lab=pcasc}
C {lab_pin.sym} 3720 570 0 1 {name=lv15 lab=vcc}
C {lab_pin.sym} 3720 630 0 1 {name=le15 lab=vee}
C {cells/bias_output.sym} 3880 600 0 0 {name=XOUT16}
N 3880 520 3880 540 {lab=pdiode}
N 3880 660 3880 680 {lab=pcasc}
C {lab_pin.sym} 3940 570 0 1 {name=lv16 lab=vcc}
C {lab_pin.sym} 3940 630 0 1 {name=le16 lab=vee}
C {cells/bias_output.sym} 4100 600 0 0 {name=XOUT17}
N 4100 520 4100 540 {lab=pdiode}
N 4100 660 4100 680 {lab=pcasc}
C {lab_pin.sym} 4160 570 0 1 {name=lv17 lab=vcc}
C {lab_pin.sym} 4160 630 0 1 {name=le17 lab=vee}
C {cells/bias_output.sym} 4320 600 0 0 {name=XOUT18}
N 4320 520 4320 540 {lab=pdiode}
N 4320 660 4320 680 {lab=pcasc}
C {lab_pin.sym} 4380 570 0 1 {name=lv18 lab=vcc}
C {lab_pin.sym} 4380 630 0 1 {name=le18 lab=vee}
C {cells/bias_output.sym} 4540 600 0 0 {name=XOUT19}
N 4540 520 4540 540 {lab=pdiode}
N 4540 660 4540 680 {lab=pcasc}
C {lab_pin.sym} 4600 570 0 1 {name=lv19 lab=vcc}
C {lab_pin.sym} 4600 630 0 1 {name=le19 lab=vee}
N 3660 720 3880 720 {lab=pdiode}
N 3880 720 4100 720 {lab=pdiode}
N 4100 720 4320 720 {lab=pdiode}
N 4320 720 4540 720 {lab=pdiode}
N 4540 720 4720 720 {lab=pdiode}
N 3540 880 3660 880 {lab=pcasc}
N 3660 880 3880 880 {lab=pcasc}
N 3880 880 4100 880 {lab=pcasc}
N 4100 880 4320 880 {lab=pcasc}
N 4320 880 4540 880 {lab=pcasc}
C {cells/bias_output.sym} 3660 800 0 0 {name=XOUT20}
N 3660 720 3660 740 {lab=pdiode}
N 3660 860 3660 880 {lab=pcasc}
C {lab_pin.sym} 3720 770 0 1 {name=lv20 lab=vcc}
C {lab_pin.sym} 3720 830 0 1 {name=le20 lab=vee}
C {cells/bias_output.sym} 3880 800 0 0 {name=XOUT21}
N 3880 720 3880 740 {lab=pdiode}
N 3880 860 3880 880 {lab=pcasc}
C {lab_pin.sym} 3940 770 0 1 {name=lv21 lab=vcc}
C {lab_pin.sym} 3940 830 0 1 {name=le21 lab=vee}
C {cells/bias_output.sym} 4100 800 0 0 {name=XOUT22}
N 4100 720 4100 740 {lab=pdiode}
N 4100 860 4100 880 {lab=pcasc}
C {lab_pin.sym} 4160 770 0 1 {name=lv22 lab=vcc}
C {lab_pin.sym} 4160 830 0 1 {name=le22 lab=vee}
C {cells/bias_output.sym} 4320 800 0 0 {name=XOUT23}
N 4320 720 4320 740 {lab=pdiode}
N 4320 860 4320 880 {lab=pcasc}
C {lab_pin.sym} 4380 770 0 1 {name=lv23 lab=vcc}
C {lab_pin.sym} 4380 830 0 1 {name=le23 lab=vee}
C {cells/bias_output.sym} 4540 800 0 0 {name=XOUT24}
N 4540 720 4540 740 {lab=pdiode}
N 4540 860 4540 880 {lab=pcasc}
C {lab_pin.sym} 4600 770 0 1 {name=lv24 lab=vcc}
C {lab_pin.sym} 4600 830 0 1 {name=le24 lab=vee}
N 3660 920 3880 920 {lab=pdiode}
N 3880 920 4100 920 {lab=pdiode}
N 4100 920 4320 920 {lab=pdiode}
N 4320 920 4540 920 {lab=pdiode}
N 4540 920 4720 920 {lab=pdiode}
N 3540 1080 3660 1080 {lab=pcasc}
N 3660 1080 3880 1080 {lab=pcasc}
N 3880 1080 4100 1080 {lab=pcasc}
N 4100 1080 4320 1080 {lab=pcasc}
N 4320 1080 4540 1080 {lab=pcasc}
C {cells/bias_output.sym} 3660 1000 0 0 {name=XOUT25}
N 3660 920 3660 940 {lab=pdiode}
N 3660 1060 3660 1080 {lab=pcasc}
C {lab_pin.sym} 3720 970 0 1 {name=lv25 lab=vcc}
C {lab_pin.sym} 3720 1030 0 1 {name=le25 lab=vee}
C {cells/bias_output.sym} 3880 1000 0 0 {name=XOUT26}
N 3880 920 3880 940 {lab=pdiode}
N 3880 1060 3880 1080 {lab=pcasc}
C {lab_pin.sym} 3940 970 0 1 {name=lv26 lab=vcc}
C {lab_pin.sym} 3940 1030 0 1 {name=le26 lab=vee}
C {cells/bias_output.sym} 4100 1000 0 0 {name=XOUT27}
N 4100 920 4100 940 {lab=pdiode}
N 4100 1060 4100 1080 {lab=pcasc}
C {lab_pin.sym} 4160 970 0 1 {name=lv27 lab=vcc}
C {lab_pin.sym} 4160 1030 0 1 {name=le27 lab=vee}
C {cells/bias_output.sym} 4320 1000 0 0 {name=XOUT28}
N 4320 920 4320 940 {lab=pdiode}
N 4320 1060 4320 1080 {lab=pcasc}
C {lab_pin.sym} 4380 970 0 1 {name=lv28 lab=vcc}
C {lab_pin.sym} 4380 1030 0 1 {name=le28 lab=vee}
C {cells/bias_output.sym} 4540 1000 0 0 {name=XOUT29}
N 4540 920 4540 940 {lab=pdiode}
N 4540 1060 4540 1080 {lab=pcasc}
C {lab_pin.sym} 4600 970 0 1 {name=lv29 lab=vcc}
C {lab_pin.sym} 4600 1030 0 1 {name=le29 lab=vee}
N 3660 1120 3880 1120 {lab=pdiode}
N 3880 1120 4100 1120 {lab=pdiode}
N 4100 1120 4320 1120 {lab=pdiode}
N 4320 1120 4540 1120 {lab=pdiode}
N 4540 1120 4720 1120 {lab=pdiode}
N 3540 1280 3660 1280 {lab=pcasc}
N 3660 1280 3880 1280 {lab=pcasc}
N 3880 1280 4100 1280 {lab=pcasc}
N 4100 1280 4320 1280 {lab=pcasc}
N 4320 1280 4540 1280 {lab=pcasc}
C {cells/bias_output.sym} 3660 1200 0 0 {name=XOUT30}
N 3660 1120 3660 1140 {lab=pdiode}
N 3660 1260 3660 1280 {lab=pcasc}
C {lab_pin.sym} 3720 1170 0 1 {name=lv30 lab=vcc}
C {lab_pin.sym} 3720 1230 0 1 {name=le30 lab=vee}
C {cells/bias_output.sym} 3880 1200 0 0 {name=XOUT31}
N 3880 1120 3880 1140 {lab=pdiode}
N 3880 1260 3880 1280 {lab=pcasc}
C {lab_pin.sym} 3940 1170 0 1 {name=lv31 lab=vcc}
C {lab_pin.sym} 3940 1230 0 1 {name=le31 lab=vee}
C {cells/bias_output.sym} 4100 1200 0 0 {name=XOUT32}
N 4100 1120 4100 1140 {lab=pdiode}
N 4100 1260 4100 1280 {lab=pcasc}
C {lab_pin.sym} 4160 1170 0 1 {name=lv32 lab=vcc}
C {lab_pin.sym} 4160 1230 0 1 {name=le32 lab=vee}
C {cells/bias_output.sym} 4320 1200 0 0 {name=XOUT33}
N 4320 1120 4320 1140 {lab=pdiode}
N 4320 1260 4320 1280 {lab=pcasc}
C {lab_pin.sym} 4380 1170 0 1 {name=lv33 lab=vcc}
C {lab_pin.sym} 4380 1230 0 1 {name=le33 lab=vee}
C {cells/bias_output.sym} 4540 1200 0 0 {name=XOUT34}
N 4540 1120 4540 1140 {lab=pdiode}
N 4540 1260 4540 1280 {lab=pcasc}
C {lab_pin.sym} 4600 1170 0 1 {name=lv34 lab=vcc}
C {lab_pin.sym} 4600 1230 0 1 {name=le34 lab=vee}
N 3660 1320 3880 1320 {lab=pdiode}
N 3880 1320 4100 1320 {lab=pdiode}
N 4100 1320 4320 1320 {lab=pdiode}
N 4320 1320 4540 1320 {lab=pdiode}
N 4540 1320 4720 1320 {lab=pdiode}
N 3540 1480 3660 1480 {lab=pcasc}
N 3660 1480 3880 1480 {lab=pcasc}
N 3880 1480 4100 1480 {lab=pcasc}
N 4100 1480 4320 1480 {lab=pcasc}
N 4320 1480 4540 1480 {lab=pcasc}
C {cells/bias_output.sym} 3660 1400 0 0 {name=XOUT35}
N 3660 1320 3660 1340 {lab=pdiode}
N 3660 1460 3660 1480 {lab=pcasc}
C {lab_pin.sym} 3720 1370 0 1 {name=lv35 lab=vcc}
C {lab_pin.sym} 3720 1430 0 1 {name=le35 lab=vee}
C {cells/bias_output.sym} 3880 1400 0 0 {name=XOUT36}
N 3880 1320 3880 1340 {lab=pdiode}
N 3880 1460 3880 1480 {lab=pcasc}
C {lab_pin.sym} 3940 1370 0 1 {name=lv36 lab=vcc}
C {lab_pin.sym} 3940 1430 0 1 {name=le36 lab=vee}
C {cells/bias_output.sym} 4100 1400 0 0 {name=XOUT37}
N 4100 1320 4100 1340 {lab=pdiode}
N 4100 1460 4100 1480 {lab=pcasc}
C {lab_pin.sym} 4160 1370 0 1 {name=lv37 lab=vcc}
C {lab_pin.sym} 4160 1430 0 1 {name=le37 lab=vee}
C {cells/bias_output.sym} 4320 1400 0 0 {name=XOUT38}
N 4320 1320 4320 1340 {lab=pdiode}
N 4320 1460 4320 1480 {lab=pcasc}
C {lab_pin.sym} 4380 1370 0 1 {name=lv38 lab=vcc}
C {lab_pin.sym} 4380 1430 0 1 {name=le38 lab=vee}
C {cells/bias_output.sym} 4540 1400 0 0 {name=XOUT39}
N 4540 1320 4540 1340 {lab=pdiode}
N 4540 1460 4540 1480 {lab=pcasc}
C {lab_pin.sym} 4600 1370 0 1 {name=lv39 lab=vcc}
C {lab_pin.sym} 4600 1430 0 1 {name=le39 lab=vee}
C {sg13g2_pr/rppd.sym} 4400 1640 0 0 {name=RVCMTOP w=1u l=15.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 4400 1610 4400 1590 {lab=vcc}
C {lab_pin.sym} 4400 1590 0 1 {name=l51 lab=vcc}
T {4.0 kohm, 0.2 V at 50 uA} 4380 1634 0 1 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4400 1800 0 0 {name=RVCMBOT w=1u l=177.7u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 4400 1830 4400 1850 {lab=vee}
C {lab_pin.sym} 4400 1850 0 0 {name=l52 lab=vee}
T {46 kohm, vcm at 0.92 vcc} 4380 1794 0 1 0.25 0.25 {}
N 4400 1670 4400 1720 {lab=vcm}
N 4400 1720 4400 1770 {lab=vcm}
N 4400 1720 4640 1720 {lab=vcm}
N 4640 1720 4800 1720 {lab=vcm}
C {sg13g2_pr/cap_cpara.sym} 4640 1750 0 0 {name=CWVCM model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4640 1780 0 0 {name=l53 lab=vee}
T {wire load} 4655 1774 0 0 0.25 0.25 {}
