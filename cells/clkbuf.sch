v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML clock buffer} -380 -330 0 0 0.5 0.5 {}
C {ipin.sym} -380 0 0 0 {name=p0 lab=ckp}
C {ipin.sym} -380 40 0 0 {name=p1 lab=ckn}
C {opin.sym} 1280 -100 0 0 {name=p2 lab=outp}
C {opin.sym} 1280 -60 0 0 {name=p3 lab=outn}
C {ipin.sym} -380 70 0 0 {name=p4 lab=ibias}
C {iopin.sym} -380 -260 0 1 {name=p5 lab=vcc}
C {iopin.sym} -380 -230 0 1 {name=p6 lab=vee}
T {load, 254 ohm
355 mV at 1.4 mA} 100 -195 0 0 0.25 0.25 {}
T {load, 254 ohm
355 mV at 1.4 mA} 710 -195 0 0 0.25 0.25 {}
N 320 -220 580 -220 {lab=vcc}
N 320 -220 320 -190 {lab=vcc}
N 580 -220 580 -190 {lab=vcc}
C {lab_pin.sym} 320 -220 0 0 {name=l_vcc lab=vcc}
T {switching pair} 390 -75 0 0 0.25 0.25 {}
N -380 0 280 0 {lab=ckp}
C {lab_pin.sym} 620 0 0 1 {name=l_ckn lab=ckn}
N 320 0 370 0 {lab=vee}
C {lab_pin.sym} 370 0 0 1 {name=l_subp lab=vee}
N 530 0 580 0 {lab=vee}
C {lab_pin.sym} 530 0 0 0 {name=l_subn lab=vee}
N 320 -130 320 -100 {lab=outn}
N 320 -100 320 -30 {lab=outn}
N 220 -100 320 -100 {lab=outn}
C {lab_pin.sym} 220 -100 0 0 {name=l_outn lab=outn}
N 580 -130 580 -100 {lab=outp}
N 580 -100 580 -30 {lab=outp}
N 580 -100 700 -100 {lab=outp}
N 700 -100 1280 -100 {lab=outp}
T {route to three
clock inputs} 100 -85 0 0 0.25 0.25 {}
C {lab_pin.sym} 220 -40 0 0 {name=l_cwn lab=vee}
T {route to three
clock inputs} 715 -35 0 0 0.25 0.25 {}
C {lab_pin.sym} 700 -40 0 0 {name=l_cwp lab=vee}
N 320 30 320 80 {lab=tail}
N 580 30 580 80 {lab=tail}
N 320 80 400 80 {lab=tail}
N 400 80 450 80 {lab=tail}
C {lab_wire.sym} 400 80 0 0 {name=l_tail lab=tail}
N 450 80 580 80 {lab=tail}
N 580 80 620 80 {lab=tail}
N 450 80 450 100 {lab=tail}
N 620 80 620 100 {lab=tail}
C {lab_pin.sym} 620 160 0 0 {name=l_cwt lab=vee}
T {tail node} 635 165 0 0 0.25 0.25 {}
N 450 130 450 160 {lab=vee}
C {lab_pin.sym} 450 160 0 0 {name=l_mt lab=vee}
T {tail, 1.4 mA} 460 175 0 0 0.25 0.25 {}
N 120 130 120 160 {lab=vee}
C {lab_pin.sym} 120 160 0 0 {name=l_mb lab=vee}
T {100 uA reference diode} 130 172 0 0 0.25 0.25 {}
N -380 70 60 70 {lab=ibias}
N 60 70 120 70 {lab=ibias}
N 120 70 120 100 {lab=ibias}
N 60 70 60 130 {lab=ibias}
N 60 130 80 130 {lab=ibias}
N 60 130 60 200 {lab=ibias}
N 60 200 390 200 {lab=ibias}
N 390 200 390 130 {lab=ibias}
N 390 130 410 130 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 130 0 0 {name=MB l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 130 0 0 {name=MT l=0.5u w=20u ng=4 m=14 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 -160 0 0 {name=RP w=1.5u l=1.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 320 -160 0 1 {name=RN w=1.5u l=1.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 0 0 1 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cpara.sym} 700 -70 0 0 {name=CWP model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 220 -70 0 0 {name=CWN model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 620 130 0 0 {name=CWT model=cparasitic C=2f spiceprefix=X}
