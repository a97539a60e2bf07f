v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=inn}
C {opin.sym} -200 60 0 0 {name=p2 lab=outp}
C {opin.sym} -200 90 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -200 150 0 0 {name=p5 lab=vcc}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vee}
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
C {sg13g2_pr/rppd.sym} 500 260 0 0 {name=RD w=2u l=1.12u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 500 230 0 0 {name=l5_P lab=e1}
C {lab_pin.sym} 500 290 0 0 {name=l5_M lab=e2}
T {180 ohm, gain +6 dB} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 260 0 0 {name=RLP w=4u l=3.97u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1000 230 0 0 {name=l6_P lab=vcc}
C {lab_pin.sym} 1000 290 0 0 {name=l6_M lab=outp}
T {275 ohm, 275 mV drop} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=RLN w=4u l=3.97u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 230 0 0 {name=l7_P lab=vcc}
C {lab_pin.sym} 1500 290 0 0 {name=l7_M lab=outn}
T {275 ohm, 275 mV drop} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=CP1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l8_c0 lab=outp}
C {lab_pin.sym} 0 510 0 0 {name=l8_c1 lab=vee}
T {wire load} 60 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 480 0 0 {name=CP2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 450 0 0 {name=l9_c0 lab=outn}
C {lab_pin.sym} 500 510 0 0 {name=l9_c1 lab=vee}
T {wire load} 560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 480 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l10_c0 lab=e1}
C {lab_pin.sym} 1000 510 0 0 {name=l10_c1 lab=vee}
T {wire load} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 480 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 450 0 0 {name=l11_c0 lab=e2}
C {lab_pin.sym} 1500 510 0 0 {name=l11_c1 lab=vee}
T {wire load} 1560 520 0 0 0.25 0.25 {}
