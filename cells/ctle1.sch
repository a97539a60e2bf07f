v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTLE stage, first stage} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=inn}
C {opin.sym} -200 60 0 0 {name=p2 lab=outp}
C {opin.sym} -200 90 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=en}
C {ipin.sym} -200 150 0 0 {name=p5 lab=ibias}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vcc}
C {iopin.sym} -200 210 0 0 {name=p7 lab=vdd_lv}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MB l=0.5u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l0_D lab=ibias}
C {lab_pin.sym} -20 40 0 1 {name=l0_G lab=ibias}
C {lab_pin.sym} 20 70 0 0 {name=l0_S lab=vee}
C {lab_pin.sym} 20 40 0 0 {name=l0_B lab=vee}
T {100 uA reference} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 40 0 0 {name=MT1 l=0.5u w=10u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 0 {name=l1_D lab=e1}
C {lab_pin.sym} 480 40 0 1 {name=l1_G lab=ibias}
C {lab_pin.sym} 520 70 0 0 {name=l1_S lab=vee}
C {lab_pin.sym} 520 40 0 0 {name=l1_B lab=vee}
T {1 mA tail} 560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MT2 l=0.5u w=10u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 0 {name=l2_D lab=e2}
C {lab_pin.sym} 980 40 0 1 {name=l2_G lab=ibias}
C {lab_pin.sym} 1020 70 0 0 {name=l2_S lab=vee}
C {lab_pin.sym} 1020 40 0 0 {name=l2_B lab=vee}
T {1 mA tail} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 40 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 10 0 0 {name=l3_C lab=outn}
C {lab_pin.sym} 1480 40 0 1 {name=l3_B lab=inp}
C {lab_pin.sym} 1520 70 0 0 {name=l3_E lab=e1}
C {lab_pin.sym} 1520 40 0 0 {name=l3_S lab=vee}
T {signal pair} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l4_C lab=outp}
C {lab_pin.sym} -20 260 0 1 {name=l4_B lab=inn}
C {lab_pin.sym} 20 290 0 0 {name=l4_E lab=e2}
C {lab_pin.sym} 20 260 0 0 {name=l4_S lab=vee}
T {signal pair} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 260 0 0 {name=RD w=1u l=2.13u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 500 230 0 0 {name=l5_P lab=e1}
C {lab_pin.sym} 500 290 0 0 {name=l5_M lab=e2}
T {620 ohm, DC gain -6 dB tracks the loads} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1000 260 0 0 {name=RS w=2u l=5.89u model=rsil body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1000 230 0 0 {name=l6_P lab=e1}
C {lab_pin.sym} 1000 290 0 0 {name=l6_M lab=ez}
T {25 ohm, limits the high-frequency gain} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=CD model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l7_c0 lab=ez}
C {lab_pin.sym} 1500 290 0 0 {name=l7_c1 lab=e2}
T {200 fF, zero near 1.2 GHz} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=CP5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l8_c0 lab=ez}
C {lab_pin.sym} 0 510 0 0 {name=l8_c1 lab=vee}
T {wire load} 60 520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 480 0 0 {name=RLP w=4u l=2.32u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 500 450 0 0 {name=l9_P lab=vcc}
C {lab_pin.sym} 500 510 0 0 {name=l9_M lab=outp}
T {168 ohm, 168 mV drop} 560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=RLN w=4u l=2.32u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1000 450 0 0 {name=l10_P lab=vcc}
C {lab_pin.sym} 1000 510 0 0 {name=l10_M lab=outn}
T {168 ohm, 168 mV drop} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 480 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l11_D lab=enb}
C {lab_pin.sym} 1480 480 0 1 {name=l11_G lab=en}
C {lab_pin.sym} 1520 450 0 0 {name=l11_S lab=vdd_lv}
C {lab_pin.sym} 1520 480 0 0 {name=l11_B lab=vdd_lv}
T {enable inverter} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l12_D lab=enb}
C {lab_pin.sym} -20 700 0 1 {name=l12_G lab=en}
C {lab_pin.sym} 20 730 0 0 {name=l12_S lab=vee}
C {lab_pin.sym} 20 700 0 0 {name=l12_B lab=vee}
T {enable inverter} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MOFF l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l13_D lab=ibias}
C {lab_pin.sym} 480 700 0 1 {name=l13_G lab=enb}
C {lab_pin.sym} 520 730 0 0 {name=l13_S lab=vee}
C {lab_pin.sym} 520 700 0 0 {name=l13_B lab=vee}
T {sinks ibias when disabled} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l14_c0 lab=outp}
C {lab_pin.sym} 1000 730 0 0 {name=l14_c1 lab=vee}
T {wire load} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l15_c0 lab=outn}
C {lab_pin.sym} 1500 730 0 0 {name=l15_c1 lab=vee}
T {wire load} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 920 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l16_c0 lab=e1}
C {lab_pin.sym} 0 950 0 0 {name=l16_c1 lab=vee}
T {wire load} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 920 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 890 0 0 {name=l17_c0 lab=e2}
C {lab_pin.sym} 500 950 0 0 {name=l17_c1 lab=vee}
T {wire load} 560 960 0 0 0.25 0.25 {}
