v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML one to two demultiplexer} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=dp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=dn}
C {ipin.sym} -200 60 0 0 {name=p2 lab=ckp}
C {ipin.sym} -200 90 0 0 {name=p3 lab=ckn}
C {opin.sym} -200 120 0 0 {name=p4 lab=q0p}
C {opin.sym} -200 150 0 0 {name=p5 lab=q0n}
C {opin.sym} -200 180 0 0 {name=p6 lab=q1p}
C {opin.sym} -200 210 0 0 {name=p7 lab=q1n}
C {ipin.sym} -200 240 0 0 {name=p8 lab=ibias}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vcc}
C {iopin.sym} -200 300 0 0 {name=p10 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=Mbias l=2u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l0_D lab=ibias}
C {lab_pin.sym} -20 40 0 1 {name=l0_G lab=ibias}
C {lab_pin.sym} 20 70 0 0 {name=l0_S lab=vee}
C {lab_pin.sym} 20 40 0 0 {name=l0_B lab=vee}
T {bias diode, 100 uA in} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 40 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 10 0 0 {name=l1_C lab=vcc}
C {lab_pin.sym} 480 40 0 1 {name=l1_B lab=ckp}
C {lab_pin.sym} 520 70 0 0 {name=l1_E lab=clkp}
C {lab_pin.sym} 520 40 0 0 {name=l1_S lab=vee}
T {clock follower} 560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 40 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 10 0 0 {name=l2_C lab=vcc}
C {lab_pin.sym} 980 40 0 1 {name=l2_B lab=ckn}
C {lab_pin.sym} 1020 70 0 0 {name=l2_E lab=clkn}
C {lab_pin.sym} 1020 40 0 0 {name=l2_S lab=vee}
T {clock follower} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 40 0 0 {name=Mfp l=2u w=20u ng=4 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l3_D lab=clkp}
C {lab_pin.sym} 1480 40 0 1 {name=l3_G lab=ibias}
C {lab_pin.sym} 1520 70 0 0 {name=l3_S lab=vee}
C {lab_pin.sym} 1520 40 0 0 {name=l3_B lab=vee}
T {follower, 5 x 50 uA} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Mfn l=2u w=20u ng=4 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l4_D lab=clkn}
C {lab_pin.sym} -20 260 0 1 {name=l4_G lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l4_S lab=vee}
C {lab_pin.sym} 20 260 0 0 {name=l4_B lab=vee}
T {follower, 5 x 50 uA} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 260 0 0 {name=Cfp model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l5_c0 lab=clkp}
C {lab_pin.sym} 500 290 0 0 {name=l5_c1 lab=vee}
T {wire to clock pairs} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 260 0 0 {name=Cfn model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l6_c0 lab=clkn}
C {lab_pin.sym} 1000 290 0 0 {name=l6_c1 lab=vee}
T {wire to clock pairs} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=Rm1p w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 230 0 0 {name=l7_P lab=vcc}
C {lab_pin.sym} 1500 290 0 0 {name=l7_M lab=m1p}
T {load, 400 mV at 330 uA} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=Rm1n w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 450 0 0 {name=l8_P lab=vcc}
C {lab_pin.sym} 0 510 0 0 {name=l8_M lab=m1n}
T {load, 400 mV at 330 uA} 60 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 480 0 0 {name=Qm11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 450 0 0 {name=l9_C lab=m1n}
C {lab_pin.sym} 480 480 0 1 {name=l9_B lab=dp}
C {lab_pin.sym} 520 510 0 0 {name=l9_E lab=m1_track}
C {lab_pin.sym} 520 480 0 0 {name=l9_S lab=vee}
T {track pair} 560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 480 0 0 {name=Qm12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 450 0 0 {name=l10_C lab=m1p}
C {lab_pin.sym} 980 480 0 1 {name=l10_B lab=dn}
C {lab_pin.sym} 1020 510 0 0 {name=l10_E lab=m1_track}
C {lab_pin.sym} 1020 480 0 0 {name=l10_S lab=vee}
T {track pair} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 480 0 0 {name=Qm13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 450 0 0 {name=l11_C lab=m1n}
C {lab_pin.sym} 1480 480 0 1 {name=l11_B lab=m1p}
C {lab_pin.sym} 1520 510 0 0 {name=l11_E lab=m1_hold}
C {lab_pin.sym} 1520 480 0 0 {name=l11_S lab=vee}
T {hold pair} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=Qm14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 0 {name=l12_C lab=m1p}
C {lab_pin.sym} -20 700 0 1 {name=l12_B lab=m1n}
C {lab_pin.sym} 20 730 0 0 {name=l12_E lab=m1_hold}
C {lab_pin.sym} 20 700 0 0 {name=l12_S lab=vee}
T {hold pair} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 700 0 0 {name=Qm15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 670 0 0 {name=l13_C lab=m1_track}
C {lab_pin.sym} 480 700 0 1 {name=l13_B lab=clkp}
C {lab_pin.sym} 520 730 0 0 {name=l13_E lab=m1_tail}
C {lab_pin.sym} 520 700 0 0 {name=l13_S lab=vee}
T {clock pair} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 700 0 0 {name=Qm16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 670 0 0 {name=l14_C lab=m1_hold}
C {lab_pin.sym} 980 700 0 1 {name=l14_B lab=clkn}
C {lab_pin.sym} 1020 730 0 0 {name=l14_E lab=m1_tail}
C {lab_pin.sym} 1020 700 0 0 {name=l14_S lab=vee}
T {clock pair} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=Mm1 l=2u w=20u ng=4 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l15_D lab=m1_tail}
C {lab_pin.sym} 1480 700 0 1 {name=l15_G lab=ibias}
C {lab_pin.sym} 1520 730 0 0 {name=l15_S lab=vee}
C {lab_pin.sym} 1520 700 0 0 {name=l15_B lab=vee}
T {tail, 6 x 50 uA} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 920 0 0 {name=Cm11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l16_c0 lab=m1_track}
C {lab_pin.sym} 0 950 0 0 {name=l16_c1 lab=vee}
T {wire} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 920 0 0 {name=Cm12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 890 0 0 {name=l17_c0 lab=m1_hold}
C {lab_pin.sym} 500 950 0 0 {name=l17_c1 lab=vee}
T {wire} 560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 920 0 0 {name=Cm13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 890 0 0 {name=l18_c0 lab=m1_tail}
C {lab_pin.sym} 1000 950 0 0 {name=l18_c1 lab=vee}
T {wire} 1060 960 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 920 0 0 {name=Rs1p w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 890 0 0 {name=l19_P lab=vcc}
C {lab_pin.sym} 1500 950 0 0 {name=l19_M lab=q1p}
T {load, 400 mV at 330 uA} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1140 0 0 {name=Rs1n w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 1110 0 0 {name=l20_P lab=vcc}
C {lab_pin.sym} 0 1170 0 0 {name=l20_M lab=q1n}
T {load, 400 mV at 330 uA} 60 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1140 0 0 {name=Qs11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1110 0 0 {name=l21_C lab=q1n}
C {lab_pin.sym} 480 1140 0 1 {name=l21_B lab=m1p}
C {lab_pin.sym} 520 1170 0 0 {name=l21_E lab=s1_track}
C {lab_pin.sym} 520 1140 0 0 {name=l21_S lab=vee}
T {track pair} 560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1140 0 0 {name=Qs12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1110 0 0 {name=l22_C lab=q1p}
C {lab_pin.sym} 980 1140 0 1 {name=l22_B lab=m1n}
C {lab_pin.sym} 1020 1170 0 0 {name=l22_E lab=s1_track}
C {lab_pin.sym} 1020 1140 0 0 {name=l22_S lab=vee}
T {track pair} 1060 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 1140 0 0 {name=Qs13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1110 0 0 {name=l23_C lab=q1n}
C {lab_pin.sym} 1480 1140 0 1 {name=l23_B lab=q1p}
C {lab_pin.sym} 1520 1170 0 0 {name=l23_E lab=s1_hold}
C {lab_pin.sym} 1520 1140 0 0 {name=l23_S lab=vee}
T {hold pair} 1560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1360 0 0 {name=Qs14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1330 0 0 {name=l24_C lab=q1p}
C {lab_pin.sym} -20 1360 0 1 {name=l24_B lab=q1n}
C {lab_pin.sym} 20 1390 0 0 {name=l24_E lab=s1_hold}
C {lab_pin.sym} 20 1360 0 0 {name=l24_S lab=vee}
T {hold pair} 60 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1360 0 0 {name=Qs15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1330 0 0 {name=l25_C lab=s1_track}
C {lab_pin.sym} 480 1360 0 1 {name=l25_B lab=clkn}
C {lab_pin.sym} 520 1390 0 0 {name=l25_E lab=s1_tail}
C {lab_pin.sym} 520 1360 0 0 {name=l25_S lab=vee}
T {clock pair} 560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1360 0 0 {name=Qs16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1330 0 0 {name=l26_C lab=s1_hold}
C {lab_pin.sym} 980 1360 0 1 {name=l26_B lab=clkp}
C {lab_pin.sym} 1020 1390 0 0 {name=l26_E lab=s1_tail}
C {lab_pin.sym} 1020 1360 0 0 {name=l26_S lab=vee}
T {clock pair} 1060 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1360 0 0 {name=Ms1 l=2u w=20u ng=4 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 0 {name=l27_D lab=s1_tail}
C {lab_pin.sym} 1480 1360 0 1 {name=l27_G lab=ibias}
C {lab_pin.sym} 1520 1390 0 0 {name=l27_S lab=vee}
C {lab_pin.sym} 1520 1360 0 0 {name=l27_B lab=vee}
T {tail, 6 x 50 uA} 1560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1580 0 0 {name=Cs11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1550 0 0 {name=l28_c0 lab=s1_track}
C {lab_pin.sym} 0 1610 0 0 {name=l28_c1 lab=vee}
T {wire} 60 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1580 0 0 {name=Cs12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 1550 0 0 {name=l29_c0 lab=s1_hold}
C {lab_pin.sym} 500 1610 0 0 {name=l29_c1 lab=vee}
T {wire} 560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1580 0 0 {name=Cs13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1550 0 0 {name=l30_c0 lab=s1_tail}
C {lab_pin.sym} 1000 1610 0 0 {name=l30_c1 lab=vee}
T {wire} 1060 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 1580 0 0 {name=Rm0p w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 1550 0 0 {name=l31_P lab=vcc}
C {lab_pin.sym} 1500 1610 0 0 {name=l31_M lab=m0p}
T {load, 400 mV at 330 uA} 1560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=Rm0n w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 1770 0 0 {name=l32_P lab=vcc}
C {lab_pin.sym} 0 1830 0 0 {name=l32_M lab=m0n}
T {load, 400 mV at 330 uA} 60 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1800 0 0 {name=Qm01 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1770 0 0 {name=l33_C lab=m0n}
C {lab_pin.sym} 480 1800 0 1 {name=l33_B lab=dp}
C {lab_pin.sym} 520 1830 0 0 {name=l33_E lab=m0_track}
C {lab_pin.sym} 520 1800 0 0 {name=l33_S lab=vee}
T {track pair} 560 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1800 0 0 {name=Qm02 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1770 0 0 {name=l34_C lab=m0p}
C {lab_pin.sym} 980 1800 0 1 {name=l34_B lab=dn}
C {lab_pin.sym} 1020 1830 0 0 {name=l34_E lab=m0_track}
C {lab_pin.sym} 1020 1800 0 0 {name=l34_S lab=vee}
T {track pair} 1060 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 1800 0 0 {name=Qm03 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1770 0 0 {name=l35_C lab=m0n}
C {lab_pin.sym} 1480 1800 0 1 {name=l35_B lab=m0p}
C {lab_pin.sym} 1520 1830 0 0 {name=l35_E lab=m0_hold}
C {lab_pin.sym} 1520 1800 0 0 {name=l35_S lab=vee}
T {hold pair} 1560 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 2020 0 0 {name=Qm04 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1990 0 0 {name=l36_C lab=m0p}
C {lab_pin.sym} -20 2020 0 1 {name=l36_B lab=m0n}
C {lab_pin.sym} 20 2050 0 0 {name=l36_E lab=m0_hold}
C {lab_pin.sym} 20 2020 0 0 {name=l36_S lab=vee}
T {hold pair} 60 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 2020 0 0 {name=Qm05 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1990 0 0 {name=l37_C lab=m0_track}
C {lab_pin.sym} 480 2020 0 1 {name=l37_B lab=clkn}
C {lab_pin.sym} 520 2050 0 0 {name=l37_E lab=m0_tail}
C {lab_pin.sym} 520 2020 0 0 {name=l37_S lab=vee}
T {clock pair} 560 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 2020 0 0 {name=Qm06 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1990 0 0 {name=l38_C lab=m0_hold}
C {lab_pin.sym} 980 2020 0 1 {name=l38_B lab=clkp}
C {lab_pin.sym} 1020 2050 0 0 {name=l38_E lab=m0_tail}
C {lab_pin.sym} 1020 2020 0 0 {name=l38_S lab=vee}
T {clock pair} 1060 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2020 0 0 {name=Mm0 l=2u w=20u ng=4 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1990 0 0 {name=l39_D lab=m0_tail}
C {lab_pin.sym} 1480 2020 0 1 {name=l39_G lab=ibias}
C {lab_pin.sym} 1520 2050 0 0 {name=l39_S lab=vee}
C {lab_pin.sym} 1520 2020 0 0 {name=l39_B lab=vee}
T {tail, 6 x 50 uA} 1560 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=Cm01 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l40_c0 lab=m0_track}
C {lab_pin.sym} 0 2270 0 0 {name=l40_c1 lab=vee}
T {wire} 60 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 2240 0 0 {name=Cm02 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 2210 0 0 {name=l41_c0 lab=m0_hold}
C {lab_pin.sym} 500 2270 0 0 {name=l41_c1 lab=vee}
T {wire} 560 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2240 0 0 {name=Cm03 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 2210 0 0 {name=l42_c0 lab=m0_tail}
C {lab_pin.sym} 1000 2270 0 0 {name=l42_c1 lab=vee}
T {wire} 1060 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 2240 0 0 {name=Rs0p w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 2210 0 0 {name=l43_P lab=vcc}
C {lab_pin.sym} 1500 2270 0 0 {name=l43_M lab=s0p}
T {load, 400 mV at 330 uA} 1560 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2460 0 0 {name=Rs0n w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 2430 0 0 {name=l44_P lab=vcc}
C {lab_pin.sym} 0 2490 0 0 {name=l44_M lab=s0n}
T {load, 400 mV at 330 uA} 60 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 2460 0 0 {name=Qs01 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 2430 0 0 {name=l45_C lab=s0n}
C {lab_pin.sym} 480 2460 0 1 {name=l45_B lab=m0p}
C {lab_pin.sym} 520 2490 0 0 {name=l45_E lab=s0_track}
C {lab_pin.sym} 520 2460 0 0 {name=l45_S lab=vee}
T {track pair} 560 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 2460 0 0 {name=Qs02 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 2430 0 0 {name=l46_C lab=s0p}
C {lab_pin.sym} 980 2460 0 1 {name=l46_B lab=m0n}
C {lab_pin.sym} 1020 2490 0 0 {name=l46_E lab=s0_track}
C {lab_pin.sym} 1020 2460 0 0 {name=l46_S lab=vee}
T {track pair} 1060 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 2460 0 0 {name=Qs03 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 2430 0 0 {name=l47_C lab=s0n}
C {lab_pin.sym} 1480 2460 0 1 {name=l47_B lab=s0p}
C {lab_pin.sym} 1520 2490 0 0 {name=l47_E lab=s0_hold}
C {lab_pin.sym} 1520 2460 0 0 {name=l47_S lab=vee}
T {hold pair} 1560 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 2680 0 0 {name=Qs04 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2650 0 0 {name=l48_C lab=s0p}
C {lab_pin.sym} -20 2680 0 1 {name=l48_B lab=s0n}
C {lab_pin.sym} 20 2710 0 0 {name=l48_E lab=s0_hold}
C {lab_pin.sym} 20 2680 0 0 {name=l48_S lab=vee}
T {hold pair} 60 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 2680 0 0 {name=Qs05 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 2650 0 0 {name=l49_C lab=s0_track}
C {lab_pin.sym} 480 2680 0 1 {name=l49_B lab=clkp}
C {lab_pin.sym} 520 2710 0 0 {name=l49_E lab=s0_tail}
C {lab_pin.sym} 520 2680 0 0 {name=l49_S lab=vee}
T {clock pair} 560 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 2680 0 0 {name=Qs06 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 2650 0 0 {name=l50_C lab=s0_hold}
C {lab_pin.sym} 980 2680 0 1 {name=l50_B lab=clkn}
C {lab_pin.sym} 1020 2710 0 0 {name=l50_E lab=s0_tail}
C {lab_pin.sym} 1020 2680 0 0 {name=l50_S lab=vee}
T {clock pair} 1060 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2680 0 0 {name=Ms0 l=2u w=20u ng=4 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2650 0 0 {name=l51_D lab=s0_tail}
C {lab_pin.sym} 1480 2680 0 1 {name=l51_G lab=ibias}
C {lab_pin.sym} 1520 2710 0 0 {name=l51_S lab=vee}
C {lab_pin.sym} 1520 2680 0 0 {name=l51_B lab=vee}
T {tail, 6 x 50 uA} 1560 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2900 0 0 {name=Cs01 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2870 0 0 {name=l52_c0 lab=s0_track}
C {lab_pin.sym} 0 2930 0 0 {name=l52_c1 lab=vee}
T {wire} 60 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 2900 0 0 {name=Cs02 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 2870 0 0 {name=l53_c0 lab=s0_hold}
C {lab_pin.sym} 500 2930 0 0 {name=l53_c1 lab=vee}
T {wire} 560 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2900 0 0 {name=Cs03 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 2870 0 0 {name=l54_c0 lab=s0_tail}
C {lab_pin.sym} 1000 2930 0 0 {name=l54_c1 lab=vee}
T {wire} 1060 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 2900 0 0 {name=Rr0p w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 2870 0 0 {name=l55_P lab=vcc}
C {lab_pin.sym} 1500 2930 0 0 {name=l55_M lab=q0p}
T {load, 400 mV at 330 uA} 1560 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=Rr0n w=1u l=4.35u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 3090 0 0 {name=l56_P lab=vcc}
C {lab_pin.sym} 0 3150 0 0 {name=l56_M lab=q0n}
T {load, 400 mV at 330 uA} 60 3160 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 3120 0 0 {name=Qr01 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 3090 0 0 {name=l57_C lab=q0n}
C {lab_pin.sym} 480 3120 0 1 {name=l57_B lab=s0p}
C {lab_pin.sym} 520 3150 0 0 {name=l57_E lab=r0_track}
C {lab_pin.sym} 520 3120 0 0 {name=l57_S lab=vee}
T {track pair} 560 3160 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 3120 0 0 {name=Qr02 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 3090 0 0 {name=l58_C lab=q0p}
C {lab_pin.sym} 980 3120 0 1 {name=l58_B lab=s0n}
C {lab_pin.sym} 1020 3150 0 0 {name=l58_E lab=r0_track}
C {lab_pin.sym} 1020 3120 0 0 {name=l58_S lab=vee}
T {track pair} 1060 3160 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 3120 0 0 {name=Qr03 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 3090 0 0 {name=l59_C lab=q0n}
C {lab_pin.sym} 1480 3120 0 1 {name=l59_B lab=q0p}
C {lab_pin.sym} 1520 3150 0 0 {name=l59_E lab=r0_hold}
C {lab_pin.sym} 1520 3120 0 0 {name=l59_S lab=vee}
T {hold pair} 1560 3160 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 3340 0 0 {name=Qr04 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3310 0 0 {name=l60_C lab=q0p}
C {lab_pin.sym} -20 3340 0 1 {name=l60_B lab=q0n}
C {lab_pin.sym} 20 3370 0 0 {name=l60_E lab=r0_hold}
C {lab_pin.sym} 20 3340 0 0 {name=l60_S lab=vee}
T {hold pair} 60 3380 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 3340 0 0 {name=Qr05 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 3310 0 0 {name=l61_C lab=r0_track}
C {lab_pin.sym} 480 3340 0 1 {name=l61_B lab=clkn}
C {lab_pin.sym} 520 3370 0 0 {name=l61_E lab=r0_tail}
C {lab_pin.sym} 520 3340 0 0 {name=l61_S lab=vee}
T {clock pair} 560 3380 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 3340 0 0 {name=Qr06 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 3310 0 0 {name=l62_C lab=r0_hold}
C {lab_pin.sym} 980 3340 0 1 {name=l62_B lab=clkp}
C {lab_pin.sym} 1020 3370 0 0 {name=l62_E lab=r0_tail}
C {lab_pin.sym} 1020 3340 0 0 {name=l62_S lab=vee}
T {clock pair} 1060 3380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3340 0 0 {name=Mr0 l=2u w=20u ng=4 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3310 0 0 {name=l63_D lab=r0_tail}
C {lab_pin.sym} 1480 3340 0 1 {name=l63_G lab=ibias}
C {lab_pin.sym} 1520 3370 0 0 {name=l63_S lab=vee}
C {lab_pin.sym} 1520 3340 0 0 {name=l63_B lab=vee}
T {tail, 6 x 50 uA} 1560 3380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 3560 0 0 {name=Cr01 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3530 0 0 {name=l64_c0 lab=r0_track}
C {lab_pin.sym} 0 3590 0 0 {name=l64_c1 lab=vee}
T {wire} 60 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 3560 0 0 {name=Cr02 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 3530 0 0 {name=l65_c0 lab=r0_hold}
C {lab_pin.sym} 500 3590 0 0 {name=l65_c1 lab=vee}
T {wire} 560 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3560 0 0 {name=Cr03 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 3530 0 0 {name=l66_c0 lab=r0_tail}
C {lab_pin.sym} 1000 3590 0 0 {name=l66_c1 lab=vee}
T {wire} 1060 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3560 0 0 {name=Cm1p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 3530 0 0 {name=l67_c0 lab=m1p}
C {lab_pin.sym} 1500 3590 0 0 {name=l67_c1 lab=vee}
T {wire} 1560 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 3780 0 0 {name=Cm1n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3750 0 0 {name=l68_c0 lab=m1n}
C {lab_pin.sym} 0 3810 0 0 {name=l68_c1 lab=vee}
T {wire} 60 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 3780 0 0 {name=Cm0p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 3750 0 0 {name=l69_c0 lab=m0p}
C {lab_pin.sym} 500 3810 0 0 {name=l69_c1 lab=vee}
T {wire} 560 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3780 0 0 {name=Cm0n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 3750 0 0 {name=l70_c0 lab=m0n}
C {lab_pin.sym} 1000 3810 0 0 {name=l70_c1 lab=vee}
T {wire} 1060 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3780 0 0 {name=Cs0p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 3750 0 0 {name=l71_c0 lab=s0p}
C {lab_pin.sym} 1500 3810 0 0 {name=l71_c1 lab=vee}
T {wire} 1560 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=Cs0n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l72_c0 lab=s0n}
C {lab_pin.sym} 0 4030 0 0 {name=l72_c1 lab=vee}
T {wire} 60 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 4000 0 0 {name=Cq0p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 3970 0 0 {name=l73_c0 lab=q0p}
C {lab_pin.sym} 500 4030 0 0 {name=l73_c1 lab=vee}
T {output wire} 560 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4000 0 0 {name=Cq0n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 3970 0 0 {name=l74_c0 lab=q0n}
C {lab_pin.sym} 1000 4030 0 0 {name=l74_c1 lab=vee}
T {output wire} 1060 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 4000 0 0 {name=Cq1p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 3970 0 0 {name=l75_c0 lab=q1p}
C {lab_pin.sym} 1500 4030 0 0 {name=l75_c1 lab=vee}
T {output wire} 1560 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 4220 0 0 {name=Cq1n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 4190 0 0 {name=l76_c0 lab=q1n}
C {lab_pin.sym} 0 4250 0 0 {name=l76_c1 lab=vee}
T {output wire} 60 4260 0 0 0.25 0.25 {}
