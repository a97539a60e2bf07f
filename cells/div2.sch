v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divide by two} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=ckp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=ckn}
C {ipin.sym} -200 60 0 0 {name=p2 lab=rst}
C {opin.sym} -200 90 0 0 {name=p3 lab=qip}
C {opin.sym} -200 120 0 0 {name=p4 lab=qin}
C {opin.sym} -200 150 0 0 {name=p5 lab=qqp}
C {opin.sym} -200 180 0 0 {name=p6 lab=qqn}
C {ipin.sym} -200 210 0 0 {name=p7 lab=ibias}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vcc}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vdd_lv}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 40 0 0 {name=Mfp l=2u w=20u ng=4 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l3_D lab=clkp}
C {lab_pin.sym} 1480 40 0 1 {name=l3_G lab=ibias}
C {lab_pin.sym} 1520 70 0 0 {name=l3_S lab=vee}
C {lab_pin.sym} 1520 40 0 0 {name=l3_B lab=vee}
T {follower, 6 x 50 uA} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Mfn l=2u w=20u ng=4 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l4_D lab=clkn}
C {lab_pin.sym} -20 260 0 1 {name=l4_G lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l4_S lab=vee}
C {lab_pin.sym} 20 260 0 0 {name=l4_B lab=vee}
T {follower, 6 x 50 uA} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 260 0 0 {name=Cfp model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l5_c0 lab=clkp}
C {lab_pin.sym} 500 290 0 0 {name=l5_c1 lab=vee}
T {wire to clock pairs} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 260 0 0 {name=Cfn model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l6_c0 lab=clkn}
C {lab_pin.sym} 1000 290 0 0 {name=l6_c1 lab=vee}
T {wire to clock pairs} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=Rap w=1u l=3.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 230 0 0 {name=l7_P lab=vcc}
C {lab_pin.sym} 1500 290 0 0 {name=l7_M lab=qip}
T {load, 360 mV at 400 uA} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=Ran w=1u l=3.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 450 0 0 {name=l8_P lab=vcc}
C {lab_pin.sym} 0 510 0 0 {name=l8_M lab=qin}
T {load, 360 mV at 400 uA} 60 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 480 0 0 {name=Qa1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 450 0 0 {name=l9_C lab=qin}
C {lab_pin.sym} 480 480 0 1 {name=l9_B lab=qqn}
C {lab_pin.sym} 520 510 0 0 {name=l9_E lab=a_track}
C {lab_pin.sym} 520 480 0 0 {name=l9_S lab=vee}
T {track pair} 560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 480 0 0 {name=Qa2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 450 0 0 {name=l10_C lab=qip}
C {lab_pin.sym} 980 480 0 1 {name=l10_B lab=qqp}
C {lab_pin.sym} 1020 510 0 0 {name=l10_E lab=a_track}
C {lab_pin.sym} 1020 480 0 0 {name=l10_S lab=vee}
T {track pair} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 480 0 0 {name=Qa3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 450 0 0 {name=l11_C lab=qin}
C {lab_pin.sym} 1480 480 0 1 {name=l11_B lab=qip}
C {lab_pin.sym} 1520 510 0 0 {name=l11_E lab=a_hold}
C {lab_pin.sym} 1520 480 0 0 {name=l11_S lab=vee}
T {hold pair} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=Qa4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 0 {name=l12_C lab=qip}
C {lab_pin.sym} -20 700 0 1 {name=l12_B lab=qin}
C {lab_pin.sym} 20 730 0 0 {name=l12_E lab=a_hold}
C {lab_pin.sym} 20 700 0 0 {name=l12_S lab=vee}
T {hold pair} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 700 0 0 {name=Qa5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 670 0 0 {name=l13_C lab=a_track}
C {lab_pin.sym} 480 700 0 1 {name=l13_B lab=clkp}
C {lab_pin.sym} 520 730 0 0 {name=l13_E lab=a_tail}
C {lab_pin.sym} 520 700 0 0 {name=l13_S lab=vee}
T {clock pair} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 700 0 0 {name=Qa6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 670 0 0 {name=l14_C lab=a_hold}
C {lab_pin.sym} 980 700 0 1 {name=l14_B lab=clkn}
C {lab_pin.sym} 1020 730 0 0 {name=l14_E lab=a_tail}
C {lab_pin.sym} 1020 700 0 0 {name=l14_S lab=vee}
T {clock pair} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=Ma l=2u w=20u ng=4 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l15_D lab=a_tail}
C {lab_pin.sym} 1480 700 0 1 {name=l15_G lab=ibias}
C {lab_pin.sym} 1520 730 0 0 {name=l15_S lab=vee}
C {lab_pin.sym} 1520 700 0 0 {name=l15_B lab=vee}
T {tail, 8 x 50 uA} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 920 0 0 {name=Ca1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l16_c0 lab=a_track}
C {lab_pin.sym} 0 950 0 0 {name=l16_c1 lab=vee}
T {wire} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 920 0 0 {name=Ca2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 890 0 0 {name=l17_c0 lab=a_hold}
C {lab_pin.sym} 500 950 0 0 {name=l17_c1 lab=vee}
T {wire} 560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 920 0 0 {name=Ca3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 890 0 0 {name=l18_c0 lab=a_tail}
C {lab_pin.sym} 1000 950 0 0 {name=l18_c1 lab=vee}
T {wire} 1060 960 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 920 0 0 {name=Rbp w=1u l=3.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 890 0 0 {name=l19_P lab=vcc}
C {lab_pin.sym} 1500 950 0 0 {name=l19_M lab=qqp}
T {load, 360 mV at 400 uA} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1140 0 0 {name=Rbn w=1u l=3.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 1110 0 0 {name=l20_P lab=vcc}
C {lab_pin.sym} 0 1170 0 0 {name=l20_M lab=qqn}
T {load, 360 mV at 400 uA} 60 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1140 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1110 0 0 {name=l21_C lab=qqn}
C {lab_pin.sym} 480 1140 0 1 {name=l21_B lab=qip}
C {lab_pin.sym} 520 1170 0 0 {name=l21_E lab=b_track}
C {lab_pin.sym} 520 1140 0 0 {name=l21_S lab=vee}
T {track pair} 560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1140 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1110 0 0 {name=l22_C lab=qqp}
C {lab_pin.sym} 980 1140 0 1 {name=l22_B lab=qin}
C {lab_pin.sym} 1020 1170 0 0 {name=l22_E lab=b_track}
C {lab_pin.sym} 1020 1140 0 0 {name=l22_S lab=vee}
T {track pair} 1060 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 1140 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1110 0 0 {name=l23_C lab=qqn}
C {lab_pin.sym} 1480 1140 0 1 {name=l23_B lab=qqp}
C {lab_pin.sym} 1520 1170 0 0 {name=l23_E lab=b_hold}
C {lab_pin.sym} 1520 1140 0 0 {name=l23_S lab=vee}
T {hold pair} 1560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1360 0 0 {name=Qb4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1330 0 0 {name=l24_C lab=qqp}
C {lab_pin.sym} -20 1360 0 1 {name=l24_B lab=qqn}
C {lab_pin.sym} 20 1390 0 0 {name=l24_E lab=b_hold}
C {lab_pin.sym} 20 1360 0 0 {name=l24_S lab=vee}
T {hold pair} 60 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 1360 0 0 {name=Qb5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1330 0 0 {name=l25_C lab=b_track}
C {lab_pin.sym} 480 1360 0 1 {name=l25_B lab=clkn}
C {lab_pin.sym} 520 1390 0 0 {name=l25_E lab=b_tail}
C {lab_pin.sym} 520 1360 0 0 {name=l25_S lab=vee}
T {clock pair} 560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1360 0 0 {name=Qb6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1330 0 0 {name=l26_C lab=b_hold}
C {lab_pin.sym} 980 1360 0 1 {name=l26_B lab=clkp}
C {lab_pin.sym} 1020 1390 0 0 {name=l26_E lab=b_tail}
C {lab_pin.sym} 1020 1360 0 0 {name=l26_S lab=vee}
T {clock pair} 1060 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1360 0 0 {name=Mb l=2u w=20u ng=4 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 0 {name=l27_D lab=b_tail}
C {lab_pin.sym} 1480 1360 0 1 {name=l27_G lab=ibias}
C {lab_pin.sym} 1520 1390 0 0 {name=l27_S lab=vee}
C {lab_pin.sym} 1520 1360 0 0 {name=l27_B lab=vee}
T {tail, 8 x 50 uA} 1560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1580 0 0 {name=Cb1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1550 0 0 {name=l28_c0 lab=b_track}
C {lab_pin.sym} 0 1610 0 0 {name=l28_c1 lab=vee}
T {wire} 60 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1580 0 0 {name=Cb2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 1550 0 0 {name=l29_c0 lab=b_hold}
C {lab_pin.sym} 500 1610 0 0 {name=l29_c1 lab=vee}
T {wire} 560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1580 0 0 {name=Cb3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1550 0 0 {name=l30_c0 lab=b_tail}
C {lab_pin.sym} 1000 1610 0 0 {name=l30_c1 lab=vee}
T {wire} 1060 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 1580 0 0 {name=Rrst w=1u l=10u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 1550 0 0 {name=l31_P lab=qip}
C {lab_pin.sym} 1500 1610 0 0 {name=l31_M lab=reset}
T {2.7 kohm, pulls more than one tail} 1560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=Mrst l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l32_D lab=reset}
C {lab_pin.sym} -20 1800 0 1 {name=l32_G lab=rst}
C {lab_pin.sym} 20 1830 0 0 {name=l32_S lab=vee}
C {lab_pin.sym} 20 1800 0 0 {name=l32_B lab=vee}
T {reset switch, 200 ohm on} 60 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1800 0 0 {name=Crst model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l33_c0 lab=reset}
C {lab_pin.sym} 500 1830 0 0 {name=l33_c1 lab=vee}
T {wire} 560 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1800 0 0 {name=Cqip model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l34_c0 lab=qip}
C {lab_pin.sym} 1000 1830 0 0 {name=l34_c1 lab=vee}
T {output wire} 1060 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=Cqin model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l35_c0 lab=qin}
C {lab_pin.sym} 1500 1830 0 0 {name=l35_c1 lab=vee}
T {output wire} 1560 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2020 0 0 {name=Cqqp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1990 0 0 {name=l36_c0 lab=qqp}
C {lab_pin.sym} 0 2050 0 0 {name=l36_c1 lab=vee}
T {output wire} 60 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 2020 0 0 {name=Cqqn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1990 0 0 {name=l37_c0 lab=qqn}
C {lab_pin.sym} 500 2050 0 0 {name=l37_c1 lab=vee}
T {output wire} 560 2060 0 0 0.25 0.25 {}
