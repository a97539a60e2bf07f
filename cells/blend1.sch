v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alpha blend, first stage} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=dirp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=dirn}
C {ipin.sym} -200 60 0 0 {name=p2 lab=bstp}
C {ipin.sym} -200 90 0 0 {name=p3 lab=bstn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=ctlp}
C {ipin.sym} -200 150 0 0 {name=p5 lab=ctln}
C {opin.sym} -200 180 0 0 {name=p6 lab=outp}
C {opin.sym} -200 210 0 0 {name=p7 lab=outn}
C {ipin.sym} -200 240 0 0 {name=p8 lab=ibias}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vcc}
C {iopin.sym} -200 300 0 0 {name=p10 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MB l=0.5u w=6u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l0_D lab=ibias}
C {lab_pin.sym} -20 40 0 1 {name=l0_G lab=ibias}
C {lab_pin.sym} 20 70 0 0 {name=l0_S lab=vee}
C {lab_pin.sym} 20 40 0 0 {name=l0_B lab=vee}
T {100 uA reference} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 40 0 0 {name=QFDIRP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 520 10 0 0 {name=l1_C lab=vcc}
C {lab_pin.sym} 480 40 0 1 {name=l1_B lab=dirp}
C {lab_pin.sym} 520 70 0 0 {name=l1_E lab=fdp}
C {lab_pin.sym} 520 40 0 0 {name=l1_S lab=vee}
T {level shift follower} 560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MFDIRP l=0.5u w=6u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 0 {name=l2_D lab=fdp}
C {lab_pin.sym} 980 40 0 1 {name=l2_G lab=ibias}
C {lab_pin.sym} 1020 70 0 0 {name=l2_S lab=vee}
C {lab_pin.sym} 1020 40 0 0 {name=l2_B lab=vee}
T {0.15 mA follower} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 40 0 0 {name=CFDIRP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 10 0 0 {name=l3_c0 lab=fdp}
C {lab_pin.sym} 1500 70 0 0 {name=l3_c1 lab=vee}
T {wire load} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QFDIRN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 230 0 0 {name=l4_C lab=vcc}
C {lab_pin.sym} -20 260 0 1 {name=l4_B lab=dirn}
C {lab_pin.sym} 20 290 0 0 {name=l4_E lab=fdn}
C {lab_pin.sym} 20 260 0 0 {name=l4_S lab=vee}
T {level shift follower} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=MFDIRN l=0.5u w=6u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l5_D lab=fdn}
C {lab_pin.sym} 480 260 0 1 {name=l5_G lab=ibias}
C {lab_pin.sym} 520 290 0 0 {name=l5_S lab=vee}
C {lab_pin.sym} 520 260 0 0 {name=l5_B lab=vee}
T {0.15 mA follower} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 260 0 0 {name=CFDIRN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l6_c0 lab=fdn}
C {lab_pin.sym} 1000 290 0 0 {name=l6_c1 lab=vee}
T {wire load} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=QFBSTP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 230 0 0 {name=l7_C lab=vcc}
C {lab_pin.sym} 1480 260 0 1 {name=l7_B lab=bstp}
C {lab_pin.sym} 1520 290 0 0 {name=l7_E lab=fbp}
C {lab_pin.sym} 1520 260 0 0 {name=l7_S lab=vee}
T {level shift follower} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MFBSTP l=0.5u w=6u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l8_D lab=fbp}
C {lab_pin.sym} -20 480 0 1 {name=l8_G lab=ibias}
C {lab_pin.sym} 20 510 0 0 {name=l8_S lab=vee}
C {lab_pin.sym} 20 480 0 0 {name=l8_B lab=vee}
T {0.15 mA follower} 60 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 480 0 0 {name=CFBSTP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 450 0 0 {name=l9_c0 lab=fbp}
C {lab_pin.sym} 500 510 0 0 {name=l9_c1 lab=vee}
T {wire load} 560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 480 0 0 {name=QFBSTN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1020 450 0 0 {name=l10_C lab=vcc}
C {lab_pin.sym} 980 480 0 1 {name=l10_B lab=bstn}
C {lab_pin.sym} 1020 510 0 0 {name=l10_E lab=fbn}
C {lab_pin.sym} 1020 480 0 0 {name=l10_S lab=vee}
T {level shift follower} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=MFBSTN l=0.5u w=6u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l11_D lab=fbn}
C {lab_pin.sym} 1480 480 0 1 {name=l11_G lab=ibias}
C {lab_pin.sym} 1520 510 0 0 {name=l11_S lab=vee}
C {lab_pin.sym} 1520 480 0 0 {name=l11_B lab=vee}
T {0.15 mA follower} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CFBSTN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l12_c0 lab=fbn}
C {lab_pin.sym} 0 730 0 0 {name=l12_c1 lab=vee}
T {wire load} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 700 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 670 0 0 {name=l13_C lab=dc1}
C {lab_pin.sym} 480 700 0 1 {name=l13_B lab=fdp}
C {lab_pin.sym} 520 730 0 0 {name=l13_E lab=de1}
C {lab_pin.sym} 520 700 0 0 {name=l13_S lab=vee}
T {direct pair} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 700 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 670 0 0 {name=l14_C lab=dc2}
C {lab_pin.sym} 980 700 0 1 {name=l14_B lab=fdn}
C {lab_pin.sym} 1020 730 0 0 {name=l14_E lab=de2}
C {lab_pin.sym} 1020 700 0 0 {name=l14_S lab=vee}
T {direct pair} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=MTD1 l=0.5u w=6u ng=2 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l15_D lab=de1}
C {lab_pin.sym} 1480 700 0 1 {name=l15_G lab=ibias}
C {lab_pin.sym} 1520 730 0 0 {name=l15_S lab=vee}
C {lab_pin.sym} 1520 700 0 0 {name=l15_B lab=vee}
T {0.75 mA, constant} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 920 0 0 {name=MTD2 l=0.5u w=6u ng=2 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l16_D lab=de2}
C {lab_pin.sym} -20 920 0 1 {name=l16_G lab=ibias}
C {lab_pin.sym} 20 950 0 0 {name=l16_S lab=vee}
C {lab_pin.sym} 20 920 0 0 {name=l16_B lab=vee}
T {0.75 mA, constant} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 920 0 0 {name=RD w=2u l=8.22u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 500 890 0 0 {name=l17_P lab=de1}
C {lab_pin.sym} 500 950 0 0 {name=l17_M lab=de2}
T {1100 ohm, direct gain} 560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 920 0 0 {name=CD1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 890 0 0 {name=l18_c0 lab=dc1}
C {lab_pin.sym} 1000 950 0 0 {name=l18_c1 lab=vee}
T {wire load} 1060 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 920 0 0 {name=CD2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 890 0 0 {name=l19_c0 lab=dc2}
C {lab_pin.sym} 1500 950 0 0 {name=l19_c1 lab=vee}
T {wire load} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1140 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1110 0 0 {name=l20_C lab=bc1}
C {lab_pin.sym} -20 1140 0 1 {name=l20_B lab=fbp}
C {lab_pin.sym} 20 1170 0 0 {name=l20_E lab=be1}
C {lab_pin.sym} 20 1140 0 0 {name=l20_S lab=vee}
T {boosted pair} 60 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1140 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1110 0 0 {name=l21_C lab=bc2}
C {lab_pin.sym} 480 1140 0 1 {name=l21_B lab=fbn}
C {lab_pin.sym} 520 1170 0 0 {name=l21_E lab=be2}
C {lab_pin.sym} 520 1140 0 0 {name=l21_S lab=vee}
T {boosted pair} 560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1140 0 0 {name=MTB1 l=0.5u w=6u ng=2 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 0 {name=l22_D lab=be1}
C {lab_pin.sym} 980 1140 0 1 {name=l22_G lab=ibias}
C {lab_pin.sym} 1020 1170 0 0 {name=l22_S lab=vee}
C {lab_pin.sym} 1020 1140 0 0 {name=l22_B lab=vee}
T {0.75 mA, constant} 1060 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1140 0 0 {name=MTB2 l=0.5u w=6u ng=2 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 0 {name=l23_D lab=be2}
C {lab_pin.sym} 1480 1140 0 1 {name=l23_G lab=ibias}
C {lab_pin.sym} 1520 1170 0 0 {name=l23_S lab=vee}
C {lab_pin.sym} 1520 1140 0 0 {name=l23_B lab=vee}
T {0.75 mA, constant} 1560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=RB w=2u l=3.39u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 1330 0 0 {name=l24_P lab=be1}
C {lab_pin.sym} 0 1390 0 0 {name=l24_M lab=be2}
T {475 ohm, boosted gain} 60 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1360 0 0 {name=CB1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 1330 0 0 {name=l25_c0 lab=bc1}
C {lab_pin.sym} 500 1390 0 0 {name=l25_c1 lab=vee}
T {wire load} 560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1360 0 0 {name=CB2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 1330 0 0 {name=l26_c0 lab=bc2}
C {lab_pin.sym} 1000 1390 0 0 {name=l26_c1 lab=vee}
T {wire load} 1060 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 1360 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1330 0 0 {name=l27_C lab=outn}
C {lab_pin.sym} 1480 1360 0 1 {name=l27_B lab=ctln}
C {lab_pin.sym} 1520 1390 0 0 {name=l27_E lab=dc1}
C {lab_pin.sym} 1520 1360 0 0 {name=l27_S lab=vee}
T {direct share 1-alpha} 1560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1580 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1550 0 0 {name=l28_C lab=vcc}
C {lab_pin.sym} -20 1580 0 1 {name=l28_B lab=ctlp}
C {lab_pin.sym} 20 1610 0 0 {name=l28_E lab=dc1}
C {lab_pin.sym} 20 1580 0 0 {name=l28_S lab=vee}
T {direct dump} 60 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1580 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1550 0 0 {name=l29_C lab=outp}
C {lab_pin.sym} 480 1580 0 1 {name=l29_B lab=ctln}
C {lab_pin.sym} 520 1610 0 0 {name=l29_E lab=dc2}
C {lab_pin.sym} 520 1580 0 0 {name=l29_S lab=vee}
T {direct share 1-alpha} 560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1580 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1550 0 0 {name=l30_C lab=vcc}
C {lab_pin.sym} 980 1580 0 1 {name=l30_B lab=ctlp}
C {lab_pin.sym} 1020 1610 0 0 {name=l30_E lab=dc2}
C {lab_pin.sym} 1020 1580 0 0 {name=l30_S lab=vee}
T {direct dump} 1060 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 1580 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1550 0 0 {name=l31_C lab=outn}
C {lab_pin.sym} 1480 1580 0 1 {name=l31_B lab=ctlp}
C {lab_pin.sym} 1520 1610 0 0 {name=l31_E lab=bc1}
C {lab_pin.sym} 1520 1580 0 0 {name=l31_S lab=vee}
T {boosted share alpha} 1560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1770 0 0 {name=l32_C lab=vcc}
C {lab_pin.sym} -20 1800 0 1 {name=l32_B lab=ctln}
C {lab_pin.sym} 20 1830 0 0 {name=l32_E lab=bc1}
C {lab_pin.sym} 20 1800 0 0 {name=l32_S lab=vee}
T {boosted dump} 60 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1800 0 0 {name=QS7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1770 0 0 {name=l33_C lab=outp}
C {lab_pin.sym} 480 1800 0 1 {name=l33_B lab=ctlp}
C {lab_pin.sym} 520 1830 0 0 {name=l33_E lab=bc2}
C {lab_pin.sym} 520 1800 0 0 {name=l33_S lab=vee}
T {boosted share alpha} 560 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1800 0 0 {name=QS8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1770 0 0 {name=l34_C lab=vcc}
C {lab_pin.sym} 980 1800 0 1 {name=l34_B lab=ctln}
C {lab_pin.sym} 1020 1830 0 0 {name=l34_E lab=bc2}
C {lab_pin.sym} 1020 1800 0 0 {name=l34_S lab=vee}
T {boosted dump} 1060 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RLP w=4u l=4.66u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 1770 0 0 {name=l35_P lab=vcc}
C {lab_pin.sym} 1500 1830 0 0 {name=l35_M lab=outp}
T {320 ohm, 240 mV at any alpha} 1560 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2020 0 0 {name=RLN w=4u l=4.66u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 1990 0 0 {name=l36_P lab=vcc}
C {lab_pin.sym} 0 2050 0 0 {name=l36_M lab=outn}
T {320 ohm, 240 mV at any alpha} 60 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 2020 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1990 0 0 {name=l37_c0 lab=outp}
C {lab_pin.sym} 500 2050 0 0 {name=l37_c1 lab=vee}
T {wire load} 560 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2020 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1990 0 0 {name=l38_c0 lab=outn}
C {lab_pin.sym} 1000 2050 0 0 {name=l38_c1 lab=vee}
T {wire load} 1060 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2020 0 0 {name=CCP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1990 0 0 {name=l39_c0 lab=ctlp}
C {lab_pin.sym} 1500 2050 0 0 {name=l39_c1 lab=vcc}
T {1000 fF, AC ground for quad bases} 1560 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2240 0 0 {name=CCN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l40_c0 lab=ctln}
C {lab_pin.sym} 0 2270 0 0 {name=l40_c1 lab=vcc}
T {1000 fF, AC ground for quad bases} 60 2280 0 0 0.25 0.25 {}
