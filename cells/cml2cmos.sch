v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=inn}
C {opin.sym} -200 60 0 0 {name=p2 lab=out}
C {ipin.sym} -200 90 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vcc}
C {iopin.sym} -200 150 0 0 {name=p5 lab=vdd_lv}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vee}
C {sg13g2_pr/npn13G2.sym} 0 40 0 0 {name=q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 10 0 0 {name=l0_C lab=vcc}
C {lab_pin.sym} -20 40 0 1 {name=l0_B lab=inp}
C {lab_pin.sym} 20 70 0 0 {name=l0_E lab=ep}
C {lab_pin.sym} 20 40 0 0 {name=l0_S lab=vee}
T {follower, 95 uA, stays on through the speed-up cap} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 40 0 0 {name=q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 10 0 0 {name=l1_C lab=vcc}
C {lab_pin.sym} 480 40 0 1 {name=l1_B lab=inn}
C {lab_pin.sym} 520 70 0 0 {name=l1_E lab=en}
C {lab_pin.sym} 520 40 0 0 {name=l1_S lab=vee}
T {follower, 95 uA, stays on through the speed-up cap} 560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 40 0 0 {name=r1p w=0.5e-6 l=10.15e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1000 10 0 0 {name=l2_P lab=ep}
C {lab_pin.sym} 1000 70 0 0 {name=l2_M lab=gp}
T {5.3 kohm, upper divider leg} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 40 0 0 {name=r2p w=0.5e-6 l=18.9e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 10 0 0 {name=l3_P lab=gp}
C {lab_pin.sym} 1500 70 0 0 {name=l3_M lab=vee}
T {9.8 kohm, gate at 0.65 of emitter} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=r1n w=0.5e-6 l=10.15e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 230 0 0 {name=l4_P lab=en}
C {lab_pin.sym} 0 290 0 0 {name=l4_M lab=gn}
T {5.3 kohm, upper divider leg} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 260 0 0 {name=r2n w=0.5e-6 l=18.9e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 500 230 0 0 {name=l5_P lab=gn}
C {lab_pin.sym} 500 290 0 0 {name=l5_M lab=vee}
T {9.8 kohm, gate at 0.65 of emitter} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 260 0 0 {name=c1p model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l6_c0 lab=ep}
C {lab_pin.sym} 1000 290 0 0 {name=l6_c1 lab=gp}
T {speed-up, twice the gate load} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=c1n model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l7_c0 lab=en}
C {lab_pin.sym} 1500 290 0 0 {name=l7_c1 lab=gn}
T {speed-up, twice the gate load} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=m0 l=0.5e-6 w=4e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l8_D lab=ibias}
C {lab_pin.sym} -20 480 0 1 {name=l8_G lab=ibias}
C {lab_pin.sym} 20 510 0 0 {name=l8_S lab=vee}
C {lab_pin.sym} 20 480 0 0 {name=l8_B lab=vee}
T {100 uA reference diode} 60 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 480 0 0 {name=m5 l=0.5e-6 w=4e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l9_D lab=tail}
C {lab_pin.sym} 480 480 0 1 {name=l9_G lab=ibias}
C {lab_pin.sym} 520 510 0 0 {name=l9_S lab=vee}
C {lab_pin.sym} 520 480 0 0 {name=l9_B lab=vee}
T {100 uA tail, slews 10 fF at 10 V/ns} 560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=m1 l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l10_D lab=x}
C {lab_pin.sym} 980 480 0 1 {name=l10_G lab=gn}
C {lab_pin.sym} 1020 510 0 0 {name=l10_S lab=tail}
C {lab_pin.sym} 1020 480 0 0 {name=l10_B lab=vee}
T {input pair, low gate voltage} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=m2 l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l11_D lab=a}
C {lab_pin.sym} 1480 480 0 1 {name=l11_G lab=gp}
C {lab_pin.sym} 1520 510 0 0 {name=l11_S lab=tail}
C {lab_pin.sym} 1520 480 0 0 {name=l11_B lab=vee}
T {input pair, low gate voltage} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=m3 l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l12_D lab=x}
C {lab_pin.sym} -20 700 0 1 {name=l12_G lab=x}
C {lab_pin.sym} 20 670 0 0 {name=l12_S lab=vdd_lv}
C {lab_pin.sym} 20 700 0 0 {name=l12_B lab=vdd_lv}
T {mirror diode} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=m4 l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 730 0 0 {name=l13_D lab=a}
C {lab_pin.sym} 480 700 0 1 {name=l13_G lab=x}
C {lab_pin.sym} 520 670 0 0 {name=l13_S lab=vdd_lv}
C {lab_pin.sym} 520 700 0 0 {name=l13_B lab=vdd_lv}
T {mirror output} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=m6 l=0.13e-6 w=0.8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l14_D lab=b}
C {lab_pin.sym} 980 700 0 1 {name=l14_G lab=a}
C {lab_pin.sym} 1020 730 0 0 {name=l14_S lab=vee}
C {lab_pin.sym} 1020 700 0 0 {name=l14_B lab=vee}
T {first inverter} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=m7 l=0.13e-6 w=1.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l15_D lab=b}
C {lab_pin.sym} 1480 700 0 1 {name=l15_G lab=a}
C {lab_pin.sym} 1520 670 0 0 {name=l15_S lab=vdd_lv}
C {lab_pin.sym} 1520 700 0 0 {name=l15_B lab=vdd_lv}
T {first inverter} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 920 0 0 {name=rf w=0.5e-6 l=13.4e-6 model=rhigh body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 890 0 0 {name=l16_P lab=b}
C {lab_pin.sym} 0 950 0 0 {name=l16_M lab=a}
T {40 kohm feedback, compact for low capacitance} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 920 0 0 {name=m8 l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 890 0 0 {name=l17_D lab=c}
C {lab_pin.sym} 480 920 0 1 {name=l17_G lab=b}
C {lab_pin.sym} 520 950 0 0 {name=l17_S lab=vee}
C {lab_pin.sym} 520 920 0 0 {name=l17_B lab=vee}
T {taper, 2 times} 560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 920 0 0 {name=m9 l=0.13e-6 w=2.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 950 0 0 {name=l18_D lab=c}
C {lab_pin.sym} 980 920 0 1 {name=l18_G lab=b}
C {lab_pin.sym} 1020 890 0 0 {name=l18_S lab=vdd_lv}
C {lab_pin.sym} 1020 920 0 0 {name=l18_B lab=vdd_lv}
T {taper, 2 times} 1060 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 920 0 0 {name=m10 l=0.13e-6 w=2.4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 890 0 0 {name=l19_D lab=out}
C {lab_pin.sym} 1480 920 0 1 {name=l19_G lab=c}
C {lab_pin.sym} 1520 950 0 0 {name=l19_S lab=vee}
C {lab_pin.sym} 1520 920 0 0 {name=l19_B lab=vee}
T {output, 50 fF clock load} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=m11 l=0.13e-6 w=4.8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l20_D lab=out}
C {lab_pin.sym} -20 1140 0 1 {name=l20_G lab=c}
C {lab_pin.sym} 20 1110 0 0 {name=l20_S lab=vdd_lv}
C {lab_pin.sym} 20 1140 0 0 {name=l20_B lab=vdd_lv}
T {output, 50 fF clock load} 60 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1140 0 0 {name=cwep model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 1110 0 0 {name=l21_c0 lab=ep}
C {lab_pin.sym} 500 1170 0 0 {name=l21_c1 lab=vee}
T {local} 560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1140 0 0 {name=cwen model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1110 0 0 {name=l22_c0 lab=en}
C {lab_pin.sym} 1000 1170 0 0 {name=l22_c1 lab=vee}
T {local} 1060 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1140 0 0 {name=cwgp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1110 0 0 {name=l23_c0 lab=gp}
C {lab_pin.sym} 1500 1170 0 0 {name=l23_c1 lab=vee}
T {local} 1560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=cwgn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l24_c0 lab=gn}
C {lab_pin.sym} 0 1390 0 0 {name=l24_c1 lab=vee}
T {local} 60 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1360 0 0 {name=cwt model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1330 0 0 {name=l25_c0 lab=tail}
C {lab_pin.sym} 500 1390 0 0 {name=l25_c1 lab=vee}
T {local} 560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1360 0 0 {name=cwx model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1330 0 0 {name=l26_c0 lab=x}
C {lab_pin.sym} 1000 1390 0 0 {name=l26_c1 lab=vee}
T {local} 1060 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1360 0 0 {name=cwa model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1330 0 0 {name=l27_c0 lab=a}
C {lab_pin.sym} 1500 1390 0 0 {name=l27_c1 lab=vee}
T {local} 1560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1580 0 0 {name=cwb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1550 0 0 {name=l28_c0 lab=b}
C {lab_pin.sym} 0 1610 0 0 {name=l28_c1 lab=vee}
T {local} 60 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1580 0 0 {name=cwc model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1550 0 0 {name=l29_c0 lab=c}
C {lab_pin.sym} 500 1610 0 0 {name=l29_c1 lab=vee}
T {local} 560 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1580 0 0 {name=cwo model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1550 0 0 {name=l30_c0 lab=out}
C {lab_pin.sym} 1000 1610 0 0 {name=l30_c1 lab=vee}
T {output} 1060 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1580 0 0 {name=cwi model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1550 0 0 {name=l31_c0 lab=ibias}
C {lab_pin.sym} 1500 1610 0 0 {name=l31_c1 lab=vee}
T {bias wire} 1560 1620 0 0 0.25 0.25 {}
