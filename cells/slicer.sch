v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HBT master-slave slicer} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=dp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=dn}
C {ipin.sym} -200 60 0 0 {name=p2 lab=ckp}
C {ipin.sym} -200 90 0 0 {name=p3 lab=ckn}
C {opin.sym} -200 120 0 0 {name=p4 lab=qp}
C {opin.sym} -200 150 0 0 {name=p5 lab=qn}
C {ipin.sym} -200 180 0 0 {name=p6 lab=ibias}
C {iopin.sym} -200 210 0 0 {name=p7 lab=vcc}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MB l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l0_D lab=ibias}
C {lab_pin.sym} -20 40 0 1 {name=l0_G lab=ibias}
C {lab_pin.sym} 20 70 0 0 {name=l0_S lab=vee}
C {lab_pin.sym} 20 40 0 0 {name=l0_B lab=vee}
T {100 uA reference diode} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 40 0 0 {name=MTM l=0.5u w=20u ng=4 m=11 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 0 {name=l1_D lab=mtail}
C {lab_pin.sym} 480 40 0 1 {name=l1_G lab=ibias}
C {lab_pin.sym} 520 70 0 0 {name=l1_S lab=vee}
C {lab_pin.sym} 520 40 0 0 {name=l1_B lab=vee}
T {master tail 1.1 mA} 560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MTS l=0.5u w=20u ng=4 m=11 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 0 {name=l2_D lab=stail}
C {lab_pin.sym} 980 40 0 1 {name=l2_G lab=ibias}
C {lab_pin.sym} 1020 70 0 0 {name=l2_S lab=vee}
C {lab_pin.sym} 1020 40 0 0 {name=l2_B lab=vee}
T {slave tail 1.1 mA} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 40 0 0 {name=MFP l=0.5u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l3_D lab=ckp_s}
C {lab_pin.sym} 1480 40 0 1 {name=l3_G lab=ibias}
C {lab_pin.sym} 1520 70 0 0 {name=l3_S lab=vee}
C {lab_pin.sym} 1520 40 0 0 {name=l3_B lab=vee}
T {follower 200 uA} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MFN l=0.5u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l4_D lab=ckn_s}
C {lab_pin.sym} -20 260 0 1 {name=l4_G lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l4_S lab=vee}
C {lab_pin.sym} 20 260 0 0 {name=l4_B lab=vee}
T {follower 200 uA} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 260 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 230 0 0 {name=l5_C lab=vcc}
C {lab_pin.sym} 480 260 0 1 {name=l5_B lab=ckp}
C {lab_pin.sym} 520 290 0 0 {name=l5_E lab=ckp_s}
C {lab_pin.sym} 520 260 0 0 {name=l5_S lab=vee}
T {clock level shift} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 260 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 230 0 0 {name=l6_C lab=vcc}
C {lab_pin.sym} 980 260 0 1 {name=l6_B lab=ckn}
C {lab_pin.sym} 1020 290 0 0 {name=l6_E lab=ckn_s}
C {lab_pin.sym} 1020 260 0 0 {name=l6_S lab=vee}
T {clock level shift} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=RMP w=3u l=3.06u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 230 0 0 {name=l7_P lab=vcc}
C {lab_pin.sym} 1500 290 0 0 {name=l7_M lab=mp}
T {288 ohm, large area halves its mismatch} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RMN w=3u l=3.06u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 450 0 0 {name=l8_P lab=vcc}
C {lab_pin.sym} 0 510 0 0 {name=l8_M lab=mn}
T {288 ohm, large area halves its mismatch} 60 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 480 0 0 {name=QIP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 450 0 0 {name=l9_C lab=mn}
C {lab_pin.sym} 480 480 0 1 {name=l9_B lab=dp}
C {lab_pin.sym} 520 510 0 0 {name=l9_E lab=mdata}
C {lab_pin.sym} 520 480 0 0 {name=l9_S lab=vee}
T {separate instance averages area mismatch} 560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 480 0 0 {name=QIP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 450 0 0 {name=l10_C lab=mn}
C {lab_pin.sym} 980 480 0 1 {name=l10_B lab=dp}
C {lab_pin.sym} 1020 510 0 0 {name=l10_E lab=mdata}
C {lab_pin.sym} 1020 480 0 0 {name=l10_S lab=vee}
T {separate instance averages area mismatch} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 480 0 0 {name=QIP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 450 0 0 {name=l11_C lab=mn}
C {lab_pin.sym} 1480 480 0 1 {name=l11_B lab=dp}
C {lab_pin.sym} 1520 510 0 0 {name=l11_E lab=mdata}
C {lab_pin.sym} 1520 480 0 0 {name=l11_S lab=vee}
T {separate instance averages area mismatch} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=QIP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 0 {name=l12_C lab=mn}
C {lab_pin.sym} -20 700 0 1 {name=l12_B lab=dp}
C {lab_pin.sym} 20 730 0 0 {name=l12_E lab=mdata}
C {lab_pin.sym} 20 700 0 0 {name=l12_S lab=vee}
T {separate instance averages area mismatch} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 700 0 0 {name=QIN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 670 0 0 {name=l13_C lab=mp}
C {lab_pin.sym} 480 700 0 1 {name=l13_B lab=dn}
C {lab_pin.sym} 520 730 0 0 {name=l13_E lab=mdata}
C {lab_pin.sym} 520 700 0 0 {name=l13_S lab=vee}
T {separate instance averages area mismatch} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 700 0 0 {name=QIN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 670 0 0 {name=l14_C lab=mp}
C {lab_pin.sym} 980 700 0 1 {name=l14_B lab=dn}
C {lab_pin.sym} 1020 730 0 0 {name=l14_E lab=mdata}
C {lab_pin.sym} 1020 700 0 0 {name=l14_S lab=vee}
T {separate instance averages area mismatch} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 700 0 0 {name=QIN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 670 0 0 {name=l15_C lab=mp}
C {lab_pin.sym} 1480 700 0 1 {name=l15_B lab=dn}
C {lab_pin.sym} 1520 730 0 0 {name=l15_E lab=mdata}
C {lab_pin.sym} 1520 700 0 0 {name=l15_S lab=vee}
T {separate instance averages area mismatch} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 920 0 0 {name=QIN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 890 0 0 {name=l16_C lab=mp}
C {lab_pin.sym} -20 920 0 1 {name=l16_B lab=dn}
C {lab_pin.sym} 20 950 0 0 {name=l16_E lab=mdata}
C {lab_pin.sym} 20 920 0 0 {name=l16_S lab=vee}
T {separate instance averages area mismatch} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 920 0 0 {name=QXP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 890 0 0 {name=l17_C lab=mp}
C {lab_pin.sym} 480 920 0 1 {name=l17_B lab=dp}
C {lab_pin.sym} 520 950 0 0 {name=l17_E lab=dp}
C {lab_pin.sym} 520 920 0 0 {name=l17_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 920 0 0 {name=QXP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 890 0 0 {name=l18_C lab=mp}
C {lab_pin.sym} 980 920 0 1 {name=l18_B lab=dp}
C {lab_pin.sym} 1020 950 0 0 {name=l18_E lab=dp}
C {lab_pin.sym} 1020 920 0 0 {name=l18_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 1060 960 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 920 0 0 {name=QXP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 890 0 0 {name=l19_C lab=mp}
C {lab_pin.sym} 1480 920 0 1 {name=l19_B lab=dp}
C {lab_pin.sym} 1520 950 0 0 {name=l19_E lab=dp}
C {lab_pin.sym} 1520 920 0 0 {name=l19_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1140 0 0 {name=QXP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1110 0 0 {name=l20_C lab=mp}
C {lab_pin.sym} -20 1140 0 1 {name=l20_B lab=dp}
C {lab_pin.sym} 20 1170 0 0 {name=l20_E lab=dp}
C {lab_pin.sym} 20 1140 0 0 {name=l20_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 60 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1140 0 0 {name=QXP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1110 0 0 {name=l21_C lab=mp}
C {lab_pin.sym} 480 1140 0 1 {name=l21_B lab=dp}
C {lab_pin.sym} 520 1170 0 0 {name=l21_E lab=dp}
C {lab_pin.sym} 520 1140 0 0 {name=l21_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1140 0 0 {name=QXP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1110 0 0 {name=l22_C lab=mp}
C {lab_pin.sym} 980 1140 0 1 {name=l22_B lab=dp}
C {lab_pin.sym} 1020 1170 0 0 {name=l22_E lab=dp}
C {lab_pin.sym} 1020 1140 0 0 {name=l22_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 1060 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 1140 0 0 {name=QXN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1110 0 0 {name=l23_C lab=mn}
C {lab_pin.sym} 1480 1140 0 1 {name=l23_B lab=dn}
C {lab_pin.sym} 1520 1170 0 0 {name=l23_E lab=dn}
C {lab_pin.sym} 1520 1140 0 0 {name=l23_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 1560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1360 0 0 {name=QXN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1330 0 0 {name=l24_C lab=mn}
C {lab_pin.sym} -20 1360 0 1 {name=l24_B lab=dn}
C {lab_pin.sym} 20 1390 0 0 {name=l24_E lab=dn}
C {lab_pin.sym} 20 1360 0 0 {name=l24_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 60 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1360 0 0 {name=QXN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1330 0 0 {name=l25_C lab=mn}
C {lab_pin.sym} 480 1360 0 1 {name=l25_B lab=dn}
C {lab_pin.sym} 520 1390 0 0 {name=l25_E lab=dn}
C {lab_pin.sym} 520 1360 0 0 {name=l25_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1360 0 0 {name=QXN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1330 0 0 {name=l26_C lab=mn}
C {lab_pin.sym} 980 1360 0 1 {name=l26_B lab=dn}
C {lab_pin.sym} 1020 1390 0 0 {name=l26_E lab=dn}
C {lab_pin.sym} 1020 1360 0 0 {name=l26_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 1060 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 1360 0 0 {name=QXN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1330 0 0 {name=l27_C lab=mn}
C {lab_pin.sym} 1480 1360 0 1 {name=l27_B lab=dn}
C {lab_pin.sym} 1520 1390 0 0 {name=l27_E lab=dn}
C {lab_pin.sym} 1520 1360 0 0 {name=l27_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 1560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1580 0 0 {name=QXN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1550 0 0 {name=l28_C lab=mn}
C {lab_pin.sym} -20 1580 0 1 {name=l28_B lab=dn}
C {lab_pin.sym} 20 1610 0 0 {name=l28_E lab=dn}
C {lab_pin.sym} 20 1580 0 0 {name=l28_S lab=vee}
T {six against four cancel 1.5x the Miller charge} 60 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1580 0 0 {name=QMLP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1550 0 0 {name=l29_C lab=mn}
C {lab_pin.sym} 480 1580 0 1 {name=l29_B lab=mp}
C {lab_pin.sym} 520 1610 0 0 {name=l29_E lab=mlatch}
C {lab_pin.sym} 520 1580 0 0 {name=l29_S lab=vee}
T {master regeneration} 560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1580 0 0 {name=QMLN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1550 0 0 {name=l30_C lab=mp}
C {lab_pin.sym} 980 1580 0 1 {name=l30_B lab=mn}
C {lab_pin.sym} 1020 1610 0 0 {name=l30_E lab=mlatch}
C {lab_pin.sym} 1020 1580 0 0 {name=l30_S lab=vee}
T {master regeneration} 1060 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 1580 0 0 {name=QMCT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1550 0 0 {name=l31_C lab=mdata}
C {lab_pin.sym} 1480 1580 0 1 {name=l31_B lab=ckn_s}
C {lab_pin.sym} 1520 1610 0 0 {name=l31_E lab=mtail}
C {lab_pin.sym} 1520 1580 0 0 {name=l31_S lab=vee}
T {track while clock low} 1560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=QMCH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1770 0 0 {name=l32_C lab=mlatch}
C {lab_pin.sym} -20 1800 0 1 {name=l32_B lab=ckp_s}
C {lab_pin.sym} 20 1830 0 0 {name=l32_E lab=mtail}
C {lab_pin.sym} 20 1800 0 0 {name=l32_S lab=vee}
T {hold while clock high} 60 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 1800 0 0 {name=RSP w=1.5u l=1.4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 500 1770 0 0 {name=l33_P lab=vcc}
C {lab_pin.sym} 500 1830 0 0 {name=l33_M lab=qp}
T {288 ohm, 320 mV at 1.1 mA} 560 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RSN w=1.5u l=1.4u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1000 1770 0 0 {name=l34_P lab=vcc}
C {lab_pin.sym} 1000 1830 0 0 {name=l34_M lab=qn}
T {288 ohm, 320 mV at 1.1 mA} 1060 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 1800 0 0 {name=QSDP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1770 0 0 {name=l35_C lab=qn}
C {lab_pin.sym} 1480 1800 0 1 {name=l35_B lab=mp}
C {lab_pin.sym} 1520 1830 0 0 {name=l35_E lab=sdata}
C {lab_pin.sym} 1520 1800 0 0 {name=l35_S lab=vee}
T {full-swing input, one device} 1560 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 2020 0 0 {name=QSDN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1990 0 0 {name=l36_C lab=qp}
C {lab_pin.sym} -20 2020 0 1 {name=l36_B lab=mn}
C {lab_pin.sym} 20 2050 0 0 {name=l36_E lab=sdata}
C {lab_pin.sym} 20 2020 0 0 {name=l36_S lab=vee}
T {full-swing input, one device} 60 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 2020 0 0 {name=QSLP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1990 0 0 {name=l37_C lab=qn}
C {lab_pin.sym} 480 2020 0 1 {name=l37_B lab=qp}
C {lab_pin.sym} 520 2050 0 0 {name=l37_E lab=slatch}
C {lab_pin.sym} 520 2020 0 0 {name=l37_S lab=vee}
T {slave regeneration} 560 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 2020 0 0 {name=QSLN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1990 0 0 {name=l38_C lab=qp}
C {lab_pin.sym} 980 2020 0 1 {name=l38_B lab=qn}
C {lab_pin.sym} 1020 2050 0 0 {name=l38_E lab=slatch}
C {lab_pin.sym} 1020 2020 0 0 {name=l38_S lab=vee}
T {slave regeneration} 1060 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 2020 0 0 {name=QSCT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1990 0 0 {name=l39_C lab=sdata}
C {lab_pin.sym} 1480 2020 0 1 {name=l39_B lab=ckp_s}
C {lab_pin.sym} 1520 2050 0 0 {name=l39_E lab=stail}
C {lab_pin.sym} 1520 2020 0 0 {name=l39_S lab=vee}
T {track while clock high} 1560 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 2240 0 0 {name=QSCH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2210 0 0 {name=l40_C lab=slatch}
C {lab_pin.sym} -20 2240 0 1 {name=l40_B lab=ckn_s}
C {lab_pin.sym} 20 2270 0 0 {name=l40_E lab=stail}
C {lab_pin.sym} 20 2240 0 0 {name=l40_S lab=vee}
T {hold while clock low} 60 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 2240 0 0 {name=CWMP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 2210 0 0 {name=l41_c0 lab=mp}
C {lab_pin.sym} 500 2270 0 0 {name=l41_c1 lab=vee}
T {master output wiring} 560 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2240 0 0 {name=CWMN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1000 2210 0 0 {name=l42_c0 lab=mn}
C {lab_pin.sym} 1000 2270 0 0 {name=l42_c1 lab=vee}
T {master output wiring} 1060 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2240 0 0 {name=CWQP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 2210 0 0 {name=l43_c0 lab=qp}
C {lab_pin.sym} 1500 2270 0 0 {name=l43_c1 lab=vee}
T {output wiring} 1560 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2460 0 0 {name=CWQN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2430 0 0 {name=l44_c0 lab=qn}
C {lab_pin.sym} 0 2490 0 0 {name=l44_c1 lab=vee}
T {output wiring} 60 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 2460 0 0 {name=CWCP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 500 2430 0 0 {name=l45_c0 lab=ckp_s}
C {lab_pin.sym} 500 2490 0 0 {name=l45_c1 lab=vee}
T {clock to four bases} 560 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2460 0 0 {name=CWCN model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1000 2430 0 0 {name=l46_c0 lab=ckn_s}
C {lab_pin.sym} 1000 2490 0 0 {name=l46_c1 lab=vee}
T {clock to four bases} 1060 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2460 0 0 {name=CWMD model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 2430 0 0 {name=l47_c0 lab=mdata}
C {lab_pin.sym} 1500 2490 0 0 {name=l47_c1 lab=vee}
T {emitter node} 1560 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2680 0 0 {name=CWML model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2650 0 0 {name=l48_c0 lab=mlatch}
C {lab_pin.sym} 0 2710 0 0 {name=l48_c1 lab=vee}
T {emitter node} 60 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 2680 0 0 {name=CWSD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 2650 0 0 {name=l49_c0 lab=sdata}
C {lab_pin.sym} 500 2710 0 0 {name=l49_c1 lab=vee}
T {emitter node} 560 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2680 0 0 {name=CWSL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2650 0 0 {name=l50_c0 lab=slatch}
C {lab_pin.sym} 1000 2710 0 0 {name=l50_c1 lab=vee}
T {emitter node} 1060 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2680 0 0 {name=CWMT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2650 0 0 {name=l51_c0 lab=mtail}
C {lab_pin.sym} 1500 2710 0 0 {name=l51_c1 lab=vee}
T {tail node} 1560 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2900 0 0 {name=CWST model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2870 0 0 {name=l52_c0 lab=stail}
C {lab_pin.sym} 0 2930 0 0 {name=l52_c1 lab=vee}
T {tail node} 60 2940 0 0 0.25 0.25 {}
