v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML clock buffer} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=ckp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=ckn}
C {opin.sym} -200 60 0 0 {name=p2 lab=outp}
C {opin.sym} -200 90 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -200 150 0 0 {name=p5 lab=vcc}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MB l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l0_D lab=ibias}
C {lab_pin.sym} -20 40 0 1 {name=l0_G lab=ibias}
C {lab_pin.sym} 20 70 0 0 {name=l0_S lab=vee}
C {lab_pin.sym} 20 40 0 0 {name=l0_B lab=vee}
T {100 uA reference diode} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 40 0 0 {name=MT l=0.5u w=20u ng=4 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 0 {name=l1_D lab=tail}
C {lab_pin.sym} 480 40 0 1 {name=l1_G lab=ibias}
C {lab_pin.sym} 520 70 0 0 {name=l1_S lab=vee}
C {lab_pin.sym} 520 40 0 0 {name=l1_B lab=vee}
T {tail 1.4 mA} 560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 40 0 0 {name=RP w=1.5u l=1.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1000 10 0 0 {name=l2_P lab=vcc}
C {lab_pin.sym} 1000 70 0 0 {name=l2_M lab=outp}
T {254 ohm, 355 mV at 1.4 mA} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 40 0 0 {name=RN w=1.5u l=1.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 10 0 0 {name=l3_P lab=vcc}
C {lab_pin.sym} 1500 70 0 0 {name=l3_M lab=outn}
T {254 ohm, 355 mV at 1.4 mA} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l4_C lab=outn}
C {lab_pin.sym} -20 260 0 1 {name=l4_B lab=ckp}
C {lab_pin.sym} 20 290 0 0 {name=l4_E lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l4_S lab=vee}
T {switching pair} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 500 260 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 230 0 0 {name=l5_C lab=outp}
C {lab_pin.sym} 480 260 0 1 {name=l5_B lab=ckn}
C {lab_pin.sym} 520 290 0 0 {name=l5_E lab=tail}
C {lab_pin.sym} 520 260 0 0 {name=l5_S lab=vee}
T {switching pair} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 260 0 0 {name=CWP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l6_c0 lab=outp}
C {lab_pin.sym} 1000 290 0 0 {name=l6_c1 lab=vee}
T {route to three clock inputs} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 260 0 0 {name=CWN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l7_c0 lab=outn}
C {lab_pin.sym} 1500 290 0 0 {name=l7_c1 lab=vee}
T {route to three clock inputs} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=CWT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l8_c0 lab=tail}
C {lab_pin.sym} 0 510 0 0 {name=l8_c1 lab=vee}
T {tail node} 60 520 0 0 0.25 0.25 {}
