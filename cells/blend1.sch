v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alpha blend, first stage} -300 -640 0 0 0.5 0.5 {}
C {ipin.sym} -300 -100 0 0 {name=p0 lab=dirp}
C {ipin.sym} -300 180 0 0 {name=p1 lab=dirn}
C {ipin.sym} -300 460 0 0 {name=p2 lab=bstp}
C {ipin.sym} -300 740 0 0 {name=p3 lab=bstn}
C {ipin.sym} -300 -420 0 0 {name=p4 lab=ctlp}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=ctln}
C {opin.sym} 2900 -110 0 0 {name=p6 lab=outp}
C {opin.sym} 2900 -300 0 0 {name=p7 lab=outn}
C {ipin.sym} -300 1000 0 0 {name=p8 lab=ibias}
C {iopin.sym} -300 -560 0 1 {name=p9 lab=vcc}
C {iopin.sym} -300 -530 0 1 {name=p10 lab=vee}
T {control inputs} -250 -470 0 0 0.25 0.25 {}
N -300 -420 100 -420 {lab=ctlp}
C {sg13g2_pr/cap_cmim.sym} 100 -450 2 0 {name=CCP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -480 1 0 {name=l_ccp lab=vcc}
N -300 -300 300 -300 {lab=ctln}
C {sg13g2_pr/cap_cmim.sym} 300 -330 2 0 {name=CCN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -360 1 0 {name=l_ccn lab=vcc}
T {1000 fF, AC ground
for quad bases} 130 -510 0 0 0.25 0.25 {}
T {1000 fF, AC ground
for quad bases} 330 -390 0 0 0.25 0.25 {}
N -300 -100 -40 -100 {lab=dirp}
C {sg13g2_pr/npn13G2.sym} -20 -100 0 0 {name=QFDIRP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 0 -130 1 0 {name=l_qfdirp_c lab=vcc}
N 0 -100 70 -100 {lab=vee}
C {lab_pin.sym} 70 -100 0 1 {name=l_qfdirp_s lab=vee}
N 0 -70 0 -10 {lab=fdp}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 20 0 0 {name=MFDIRP l=0.5u w=6u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 20 0 0 {name=l_mfdirp_g lab=ibias}
N 0 20 0 50 {lab=vee}
C {lab_pin.sym} 0 50 3 0 {name=l_mfdirp_s lab=vee}
N 0 -40 260 -40 {lab=fdp}
C {lab_pin.sym} 260 -40 0 1 {name=l_fdp lab=fdp}
C {sg13g2_pr/cap_cpara.sym} 160 -10 0 0 {name=CFDIRP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 20 3 0 {name=l_cfdirp lab=vee}
T {level shift follower} -250 -125 0 0 0.25 0.25 {}
T {0.15 mA follower} -50 40 0 1 0.25 0.25 {}
T {wire load} 180 25 0 0 0.25 0.25 {}
N -300 180 -40 180 {lab=dirn}
C {sg13g2_pr/npn13G2.sym} -20 180 0 0 {name=QFDIRN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 0 150 1 0 {name=l_qfdirn_c lab=vcc}
N 0 180 70 180 {lab=vee}
C {lab_pin.sym} 70 180 0 1 {name=l_qfdirn_s lab=vee}
N 0 210 0 270 {lab=fdn}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 300 0 0 {name=MFDIRN l=0.5u w=6u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 300 0 0 {name=l_mfdirn_g lab=ibias}
N 0 300 0 330 {lab=vee}
C {lab_pin.sym} 0 330 3 0 {name=l_mfdirn_s lab=vee}
N 0 240 260 240 {lab=fdn}
C {lab_pin.sym} 260 240 0 1 {name=l_fdn lab=fdn}
C {sg13g2_pr/cap_cpara.sym} 160 270 0 0 {name=CFDIRN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 300 3 0 {name=l_cfdirn lab=vee}
T {level shift follower} -250 155 0 0 0.25 0.25 {}
T {0.15 mA follower} -50 320 0 1 0.25 0.25 {}
T {wire load} 180 305 0 0 0.25 0.25 {}
N -300 460 -40 460 {lab=bstp}
C {sg13g2_pr/npn13G2.sym} -20 460 0 0 {name=QFBSTP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 0 430 1 0 {name=l_qfbstp_c lab=vcc}
N 0 460 70 460 {lab=vee}
C {lab_pin.sym} 70 460 0 1 {name=l_qfbstp_s lab=vee}
N 0 490 0 550 {lab=fbp}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 580 0 0 {name=MFBSTP l=0.5u w=6u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 580 0 0 {name=l_mfbstp_g lab=ibias}
N 0 580 0 610 {lab=vee}
C {lab_pin.sym} 0 610 3 0 {name=l_mfbstp_s lab=vee}
N 0 520 260 520 {lab=fbp}
C {lab_pin.sym} 260 520 0 1 {name=l_fbp lab=fbp}
C {sg13g2_pr/cap_cpara.sym} 160 550 0 0 {name=CFBSTP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 580 3 0 {name=l_cfbstp lab=vee}
T {level shift follower} -250 435 0 0 0.25 0.25 {}
T {0.15 mA follower} -50 600 0 1 0.25 0.25 {}
T {wire load} 180 585 0 0 0.25 0.25 {}
N -300 740 -40 740 {lab=bstn}
C {sg13g2_pr/npn13G2.sym} -20 740 0 0 {name=QFBSTN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 0 710 1 0 {name=l_qfbstn_c lab=vcc}
N 0 740 70 740 {lab=vee}
C {lab_pin.sym} 70 740 0 1 {name=l_qfbstn_s lab=vee}
N 0 770 0 830 {lab=fbn}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 860 0 0 {name=MFBSTN l=0.5u w=6u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 860 0 0 {name=l_mfbstn_g lab=ibias}
N 0 860 0 890 {lab=vee}
C {lab_pin.sym} 0 890 3 0 {name=l_mfbstn_s lab=vee}
N 0 800 260 800 {lab=fbn}
C {lab_pin.sym} 260 800 0 1 {name=l_fbn lab=fbn}
C {sg13g2_pr/cap_cpara.sym} 160 830 0 0 {name=CFBSTN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 860 3 0 {name=l_cfbstn lab=vee}
T {level shift follower} -250 715 0 0 0.25 0.25 {}
T {0.15 mA follower} -50 880 0 1 0.25 0.25 {}
T {wire load} 180 865 0 0 0.25 0.25 {}
N -300 1000 0 1000 {lab=ibias}
N 0 1000 0 1030 {lab=ibias}
N -60 1000 -60 1060 {lab=ibias}
N -60 1060 -40 1060 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1060 0 0 {name=MB l=0.5u w=6u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
N 0 1060 0 1090 {lab=vee}
C {lab_pin.sym} 0 1090 3 0 {name=l_mb lab=vee}
T {100 uA reference} 40 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1660 -380 0 0 {name=RLN w=4u l=4.66u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1660 -410 1 0 {name=l_rln lab=vcc}
N 1660 -350 1660 -300 {lab=outn}
C {sg13g2_pr/rppd.sym} 1660 -190 0 0 {name=RLP w=4u l=4.66u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1660 -220 1 0 {name=l_rlp lab=vcc}
N 1660 -160 1660 -110 {lab=outp}
T {load, 320 ohm
240 mV at any alpha} 1470 -410 0 0 0.25 0.25 {}
T {load, 320 ohm
240 mV at any alpha} 1470 -220 0 0 0.25 0.25 {}
N 940 -300 2900 -300 {lab=outn}
C {lab_wire.sym} 1100 -300 0 0 {name=l_outn lab=outn}
N 1140 -110 2180 -110 {lab=outp}
C {lab_wire.sym} 1300 -110 0 0 {name=l_outp lab=outp}
N 2820 -110 2900 -110 {lab=outp}
C {lab_pin.sym} 2820 -110 0 0 {name=l_outp2 lab=outp}
C {sg13g2_pr/cap_cpara.sym} 2760 -270 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2760 -240 3 0 {name=l_cp2 lab=vee}
T {wire load} 2780 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 -80 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 -50 3 0 {name=l_cp1 lab=vee}
T {wire load} 1580 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 680 0 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 -30 1 0 {name=l_qs2_c lab=vcc}
C {lab_pin.sym} 660 0 0 0 {name=l_qs2_b lab=ctlp}
N 700 0 770 0 {lab=vee}
C {lab_pin.sym} 770 0 0 1 {name=l_qs2_s lab=vee}
T {direct dump} 715 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 1 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
N 940 -30 940 -300 {lab=outn}
N 870 0 940 0 {lab=vee}
C {lab_pin.sym} 870 0 0 0 {name=l_qs1_s lab=vee}
T {direct share
1-alpha} 955 -85 0 0 0.25 0.25 {}
N 980 0 1100 0 {lab=ctln}
C {lab_wire.sym} 1060 0 0 0 {name=l_ctln1 lab=ctln}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
N 1140 -30 1140 -110 {lab=outp}
N 1140 0 1210 0 {lab=vee}
C {lab_pin.sym} 1210 0 0 1 {name=l_qs3_s lab=vee}
T {direct share
1-alpha} 1155 -85 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 1 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1380 -30 1 0 {name=l_qs4_c lab=vcc}
C {lab_pin.sym} 1420 0 0 1 {name=l_qs4_b lab=ctlp}
N 1310 0 1380 0 {lab=vee}
C {lab_pin.sym} 1310 0 0 0 {name=l_qs4_s lab=vee}
T {direct dump} 1395 -75 0 0 0.25 0.25 {}
N 700 30 700 70 {lab=dc1}
N 940 30 940 70 {lab=dc1}
N 700 70 940 70 {lab=dc1}
N 820 70 820 230 {lab=dc1}
C {lab_wire.sym} 780 70 0 0 {name=l_dc1 lab=dc1}
N 1140 30 1140 70 {lab=dc2}
N 1380 30 1380 70 {lab=dc2}
N 1140 70 1380 70 {lab=dc2}
N 1260 70 1260 230 {lab=dc2}
C {lab_wire.sym} 1340 70 0 0 {name=l_dc2 lab=dc2}
N 820 130 900 130 {lab=dc1}
C {sg13g2_pr/cap_cpara.sym} 900 160 0 0 {name=CD1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 190 3 0 {name=l_cd1 lab=vee}
T {wire load} 920 195 0 0 0.25 0.25 {}
N 1180 130 1260 130 {lab=dc2}
C {sg13g2_pr/cap_cpara.sym} 1180 160 0 1 {name=CD2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1180 190 3 0 {name=l_cd2 lab=vee}
T {wire load} 1160 195 0 1 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 800 260 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 260 0 0 {name=l_qd1_b lab=fdp}
N 820 260 890 260 {lab=vee}
C {lab_pin.sym} 890 260 0 1 {name=l_qd1_s lab=vee}
T {direct pair} 775 275 0 1 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1280 260 0 1 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 260 0 1 {name=l_qd2_b lab=fdn}
N 1190 260 1260 260 {lab=vee}
C {lab_pin.sym} 1190 260 0 0 {name=l_qd2_s lab=vee}
T {direct pair} 1305 275 0 0 0.25 0.25 {}
N 820 290 820 450 {lab=de1}
N 1260 290 1260 450 {lab=de2}
N 820 360 1010 360 {lab=de1}
C {lab_wire.sym} 870 360 0 0 {name=l_de1 lab=de1}
C {sg13g2_pr/rppd.sym} 1040 360 3 1 {name=RD w=2u l=8.22u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 1070 360 1260 360 {lab=de2}
C {lab_wire.sym} 1230 360 0 0 {name=l_de2 lab=de2}
T {1100 ohm
direct gain} 880 375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MTD1 l=0.5u w=6u ng=2 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l_mtd1_g lab=ibias}
N 820 480 820 510 {lab=vee}
C {lab_pin.sym} 820 510 3 0 {name=l_mtd1_s lab=vee}
T {0.75 mA
constant} 840 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 1 {name=MTD2 l=0.5u w=6u ng=2 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 480 0 1 {name=l_mtd2_g lab=ibias}
N 1260 480 1260 510 {lab=vee}
C {lab_pin.sym} 1260 510 3 0 {name=l_mtd2_s lab=vee}
T {0.75 mA
constant} 1240 525 0 1 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=QS8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 -30 1 0 {name=l_qs8_c lab=vcc}
C {lab_pin.sym} 1900 0 0 0 {name=l_qs8_b lab=ctln}
N 1940 0 2010 0 {lab=vee}
C {lab_pin.sym} 2010 0 0 1 {name=l_qs8_s lab=vee}
T {boosted dump} 1955 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 1 {name=QS7 model=npn13G2 spiceprefix=X Nx=1}
N 2180 -30 2180 -110 {lab=outp}
N 2110 0 2180 0 {lab=vee}
C {lab_pin.sym} 2110 0 0 0 {name=l_qs7_s lab=vee}
T {boosted share
alpha} 2195 -85 0 0 0.25 0.25 {}
N 2220 0 2340 0 {lab=ctlp}
C {lab_wire.sym} 2300 0 0 0 {name=l_ctlp1 lab=ctlp}
C {sg13g2_pr/npn13G2.sym} 2360 0 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
N 2380 -30 2380 -300 {lab=outn}
N 2380 0 2450 0 {lab=vee}
C {lab_pin.sym} 2450 0 0 1 {name=l_qs5_s lab=vee}
T {boosted share
alpha} 2395 -85 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2640 0 0 1 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -30 1 0 {name=l_qs6_c lab=vcc}
C {lab_pin.sym} 2660 0 0 1 {name=l_qs6_b lab=ctln}
N 2550 0 2620 0 {lab=vee}
C {lab_pin.sym} 2550 0 0 0 {name=l_qs6_s lab=vee}
T {boosted dump} 2635 -75 0 0 0.25 0.25 {}
N 1940 30 1940 70 {lab=bc2}
N 2180 30 2180 70 {lab=bc2}
N 1940 70 2180 70 {lab=bc2}
N 2060 70 2060 230 {lab=bc2}
C {lab_wire.sym} 2020 70 0 0 {name=l_bc2 lab=bc2}
N 2380 30 2380 70 {lab=bc1}
N 2620 30 2620 70 {lab=bc1}
N 2380 70 2620 70 {lab=bc1}
N 2500 70 2500 230 {lab=bc1}
C {lab_wire.sym} 2580 70 0 0 {name=l_bc1 lab=bc1}
N 2060 130 2140 130 {lab=bc2}
C {sg13g2_pr/cap_cpara.sym} 2140 160 0 0 {name=CB2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2140 190 3 0 {name=l_cb2 lab=vee}
T {wire load} 2160 195 0 0 0.25 0.25 {}
N 2420 130 2500 130 {lab=bc1}
C {sg13g2_pr/cap_cpara.sym} 2420 160 0 1 {name=CB1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2420 190 3 0 {name=l_cb1 lab=vee}
T {wire load} 2400 195 0 1 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2040 260 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 260 0 0 {name=l_qb2_b lab=fbn}
N 2060 260 2130 260 {lab=vee}
C {lab_pin.sym} 2130 260 0 1 {name=l_qb2_s lab=vee}
T {boosted pair} 2015 275 0 1 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2520 260 0 1 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 260 0 1 {name=l_qb1_b lab=fbp}
N 2430 260 2500 260 {lab=vee}
C {lab_pin.sym} 2430 260 0 0 {name=l_qb1_s lab=vee}
T {boosted pair} 2545 275 0 0 0.25 0.25 {}
N 2060 290 2060 450 {lab=be2}
N 2500 290 2500 450 {lab=be1}
N 2060 360 2250 360 {lab=be2}
C {lab_wire.sym} 2110 360 0 0 {name=l_be2 lab=be2}
C {sg13g2_pr/rppd.sym} 2280 360 1 0 {name=RB w=2u l=3.39u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 2310 360 2500 360 {lab=be1}
C {lab_wire.sym} 2470 360 0 0 {name=l_be1 lab=be1}
T {475 ohm
boosted gain} 2320 375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 480 0 0 {name=MTB2 l=0.5u w=6u ng=2 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 480 0 0 {name=l_mtb2_g lab=ibias}
N 2060 480 2060 510 {lab=vee}
C {lab_pin.sym} 2060 510 3 0 {name=l_mtb2_s lab=vee}
T {0.75 mA
constant} 2080 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 480 0 1 {name=MTB1 l=0.5u w=6u ng=2 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 480 0 1 {name=l_mtb1_g lab=ibias}
N 2500 480 2500 510 {lab=vee}
C {lab_pin.sym} 2500 510 3 0 {name=l_mtb1_s lab=vee}
T {0.75 mA
constant} 2480 525 0 1 0.25 0.25 {}
