v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alpha DAC} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=code4}
C {ipin.sym} -200 30 0 0 {name=p1 lab=code3}
C {ipin.sym} -200 60 0 0 {name=p2 lab=code2}
C {ipin.sym} -200 90 0 0 {name=p3 lab=code1}
C {ipin.sym} -200 120 0 0 {name=p4 lab=code0}
C {opin.sym} -200 150 0 0 {name=p5 lab=outp}
C {opin.sym} -200 180 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 210 0 0 {name=p7 lab=ibias}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vdd_lv}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vcc}
C {iopin.sym} -200 300 0 0 {name=p10 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MB l=2u w=2u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l0_D lab=ibias}
C {lab_pin.sym} -20 40 0 1 {name=l0_G lab=ibias}
C {lab_pin.sym} 20 70 0 0 {name=l0_S lab=vee}
C {lab_pin.sym} 20 40 0 0 {name=l0_B lab=vee}
T {100 uA reference, 3.12 uA unit} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 40 0 0 {name=MS0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 0 {name=l1_D lab=s0}
C {lab_pin.sym} 480 40 0 1 {name=l1_G lab=ibias}
C {lab_pin.sym} 520 70 0 0 {name=l1_S lab=vee}
C {lab_pin.sym} 520 40 0 0 {name=l1_B lab=vee}
T {1 unit} 560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 0 {name=l2_D lab=cn}
C {lab_pin.sym} 980 40 0 1 {name=l2_G lab=code0}
C {lab_pin.sym} 1020 70 0 0 {name=l2_S lab=s0}
C {lab_pin.sym} 1020 40 0 0 {name=l2_B lab=vee}
T {code high raises alpha} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l3_D lab=cp}
C {lab_pin.sym} 1480 40 0 1 {name=l3_G lab=codeb0}
C {lab_pin.sym} 1520 70 0 0 {name=l3_S lab=s0}
C {lab_pin.sym} 1520 40 0 0 {name=l3_B lab=vee}
T {switch} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l4_D lab=codeb0}
C {lab_pin.sym} -20 260 0 1 {name=l4_G lab=code0}
C {lab_pin.sym} 20 230 0 0 {name=l4_S lab=vdd_lv}
C {lab_pin.sym} 20 260 0 0 {name=l4_B lab=vdd_lv}
T {inverter} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l5_D lab=codeb0}
C {lab_pin.sym} 480 260 0 1 {name=l5_G lab=code0}
C {lab_pin.sym} 520 290 0 0 {name=l5_S lab=vee}
C {lab_pin.sym} 520 260 0 0 {name=l5_B lab=vee}
T {inverter} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=MS1 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l6_D lab=s1}
C {lab_pin.sym} 980 260 0 1 {name=l6_G lab=ibias}
C {lab_pin.sym} 1020 290 0 0 {name=l6_S lab=vee}
C {lab_pin.sym} 1020 260 0 0 {name=l6_B lab=vee}
T {2 units} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l7_D lab=cn}
C {lab_pin.sym} 1480 260 0 1 {name=l7_G lab=code1}
C {lab_pin.sym} 1520 290 0 0 {name=l7_S lab=s1}
C {lab_pin.sym} 1520 260 0 0 {name=l7_B lab=vee}
T {code high raises alpha} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l8_D lab=cp}
C {lab_pin.sym} -20 480 0 1 {name=l8_G lab=codeb1}
C {lab_pin.sym} 20 510 0 0 {name=l8_S lab=s1}
C {lab_pin.sym} 20 480 0 0 {name=l8_B lab=vee}
T {switch} 60 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 510 0 0 {name=l9_D lab=codeb1}
C {lab_pin.sym} 480 480 0 1 {name=l9_G lab=code1}
C {lab_pin.sym} 520 450 0 0 {name=l9_S lab=vdd_lv}
C {lab_pin.sym} 520 480 0 0 {name=l9_B lab=vdd_lv}
T {inverter} 560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l10_D lab=codeb1}
C {lab_pin.sym} 980 480 0 1 {name=l10_G lab=code1}
C {lab_pin.sym} 1020 510 0 0 {name=l10_S lab=vee}
C {lab_pin.sym} 1020 480 0 0 {name=l10_B lab=vee}
T {inverter} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=MS2 l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l11_D lab=s2}
C {lab_pin.sym} 1480 480 0 1 {name=l11_G lab=ibias}
C {lab_pin.sym} 1520 510 0 0 {name=l11_S lab=vee}
C {lab_pin.sym} 1520 480 0 0 {name=l11_B lab=vee}
T {4 units} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l12_D lab=cn}
C {lab_pin.sym} -20 700 0 1 {name=l12_G lab=code2}
C {lab_pin.sym} 20 730 0 0 {name=l12_S lab=s2}
C {lab_pin.sym} 20 700 0 0 {name=l12_B lab=vee}
T {code high raises alpha} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l13_D lab=cp}
C {lab_pin.sym} 480 700 0 1 {name=l13_G lab=codeb2}
C {lab_pin.sym} 520 730 0 0 {name=l13_S lab=s2}
C {lab_pin.sym} 520 700 0 0 {name=l13_B lab=vee}
T {switch} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l14_D lab=codeb2}
C {lab_pin.sym} 980 700 0 1 {name=l14_G lab=code2}
C {lab_pin.sym} 1020 670 0 0 {name=l14_S lab=vdd_lv}
C {lab_pin.sym} 1020 700 0 0 {name=l14_B lab=vdd_lv}
T {inverter} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l15_D lab=codeb2}
C {lab_pin.sym} 1480 700 0 1 {name=l15_G lab=code2}
C {lab_pin.sym} 1520 730 0 0 {name=l15_S lab=vee}
C {lab_pin.sym} 1520 700 0 0 {name=l15_B lab=vee}
T {inverter} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 920 0 0 {name=MS3 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l16_D lab=s3}
C {lab_pin.sym} -20 920 0 1 {name=l16_G lab=ibias}
C {lab_pin.sym} 20 950 0 0 {name=l16_S lab=vee}
C {lab_pin.sym} 20 920 0 0 {name=l16_B lab=vee}
T {8 units} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 920 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 890 0 0 {name=l17_D lab=cn}
C {lab_pin.sym} 480 920 0 1 {name=l17_G lab=code3}
C {lab_pin.sym} 520 950 0 0 {name=l17_S lab=s3}
C {lab_pin.sym} 520 920 0 0 {name=l17_B lab=vee}
T {code high raises alpha} 560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 920 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 890 0 0 {name=l18_D lab=cp}
C {lab_pin.sym} 980 920 0 1 {name=l18_G lab=codeb3}
C {lab_pin.sym} 1020 950 0 0 {name=l18_S lab=s3}
C {lab_pin.sym} 1020 920 0 0 {name=l18_B lab=vee}
T {switch} 1060 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 920 0 0 {name=MIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 950 0 0 {name=l19_D lab=codeb3}
C {lab_pin.sym} 1480 920 0 1 {name=l19_G lab=code3}
C {lab_pin.sym} 1520 890 0 0 {name=l19_S lab=vdd_lv}
C {lab_pin.sym} 1520 920 0 0 {name=l19_B lab=vdd_lv}
T {inverter} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l20_D lab=codeb3}
C {lab_pin.sym} -20 1140 0 1 {name=l20_G lab=code3}
C {lab_pin.sym} 20 1170 0 0 {name=l20_S lab=vee}
C {lab_pin.sym} 20 1140 0 0 {name=l20_B lab=vee}
T {inverter} 60 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1140 0 0 {name=MS4 l=2u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1110 0 0 {name=l21_D lab=s4}
C {lab_pin.sym} 480 1140 0 1 {name=l21_G lab=ibias}
C {lab_pin.sym} 520 1170 0 0 {name=l21_S lab=vee}
C {lab_pin.sym} 520 1140 0 0 {name=l21_B lab=vee}
T {16 units} 560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1140 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 0 {name=l22_D lab=cn}
C {lab_pin.sym} 980 1140 0 1 {name=l22_G lab=code4}
C {lab_pin.sym} 1020 1170 0 0 {name=l22_S lab=s4}
C {lab_pin.sym} 1020 1140 0 0 {name=l22_B lab=vee}
T {code high raises alpha} 1060 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1140 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 0 {name=l23_D lab=cp}
C {lab_pin.sym} 1480 1140 0 1 {name=l23_G lab=codeb4}
C {lab_pin.sym} 1520 1170 0 0 {name=l23_S lab=s4}
C {lab_pin.sym} 1520 1140 0 0 {name=l23_B lab=vee}
T {switch} 1560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MIP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l24_D lab=codeb4}
C {lab_pin.sym} -20 1360 0 1 {name=l24_G lab=code4}
C {lab_pin.sym} 20 1330 0 0 {name=l24_S lab=vdd_lv}
C {lab_pin.sym} 20 1360 0 0 {name=l24_B lab=vdd_lv}
T {inverter} 60 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1360 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1330 0 0 {name=l25_D lab=codeb4}
C {lab_pin.sym} 480 1360 0 1 {name=l25_G lab=code4}
C {lab_pin.sym} 520 1390 0 0 {name=l25_S lab=vee}
C {lab_pin.sym} 520 1360 0 0 {name=l25_B lab=vee}
T {inverter} 560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1360 0 0 {name=MHN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1330 0 0 {name=l26_D lab=cn}
C {lab_pin.sym} 980 1360 0 1 {name=l26_G lab=ibias}
C {lab_pin.sym} 1020 1390 0 0 {name=l26_S lab=vee}
C {lab_pin.sym} 1020 1360 0 0 {name=l26_B lab=vee}
T {keeps the cascode on at code 0} 1060 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1360 0 0 {name=MHP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 0 {name=l27_D lab=cp}
C {lab_pin.sym} 1480 1360 0 1 {name=l27_G lab=ibias}
C {lab_pin.sym} 1520 1390 0 0 {name=l27_S lab=vee}
C {lab_pin.sym} 1520 1360 0 0 {name=l27_B lab=vee}
T {keeps the cascode on at code 31} 1560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1580 0 0 {name=MKN l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l28_D lab=outn}
C {lab_pin.sym} -20 1580 0 1 {name=l28_G lab=vdd_lv}
C {lab_pin.sym} 20 1610 0 0 {name=l28_S lab=cn}
C {lab_pin.sym} 20 1580 0 0 {name=l28_B lab=vee}
T {cascode shields switches} 60 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1580 0 0 {name=MKP l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1550 0 0 {name=l29_D lab=outp}
C {lab_pin.sym} 480 1580 0 1 {name=l29_G lab=vdd_lv}
C {lab_pin.sym} 520 1610 0 0 {name=l29_S lab=cp}
C {lab_pin.sym} 520 1580 0 0 {name=l29_B lab=vee}
T {cascode shields switches} 560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 1580 0 0 {name=RLP w=1u l=8.24u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1000 1550 0 0 {name=l30_P lab=top}
C {lab_pin.sym} 1000 1610 0 0 {name=l30_M lab=outp}
T {2200 ohm, 213 mV full scale before base current} 1060 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 1580 0 0 {name=RLN w=1u l=8.24u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 1550 0 0 {name=l31_P lab=top}
C {lab_pin.sym} 1500 1610 0 0 {name=l31_M lab=outn}
T {2200 ohm, 213 mV full scale before base current} 1560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RC w=1u l=2.63u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 1770 0 0 {name=l32_P lab=vcc}
C {lab_pin.sym} 0 1830 0 0 {name=l32_M lab=top}
T {750 ohm, sets common mode} 60 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1800 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l33_c0 lab=outp}
C {lab_pin.sym} 500 1830 0 0 {name=l33_c1 lab=vee}
T {wire load} 560 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1800 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l34_c0 lab=outn}
C {lab_pin.sym} 1000 1830 0 0 {name=l34_c1 lab=vee}
T {wire load} 1060 1840 0 0 0.25 0.25 {}
