v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -380 -330 0 0 0.5 0.5 {}
C {ipin.sym} -380 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -380 -40 0 0 {name=p1 lab=inn}
C {opin.sym} 1440 -100 0 0 {name=p2 lab=outp}
C {opin.sym} 1440 -60 0 0 {name=p3 lab=outn}
C {ipin.sym} -380 40 0 0 {name=p4 lab=ibias}
C {iopin.sym} -380 -260 0 1 {name=p5 lab=vcc}
C {iopin.sym} -380 -230 0 1 {name=p6 lab=vee}

C {sg13g2_pr/rppd.sym} 320 -160 0 1 {name=RLN w=8u l=3.97u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {load, 137 ohm: 275 mV drop at 2 mA,
half the output resistance of 275 ohm} 100 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 -160 0 0 {name=RLP w=8u l=3.97u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {load, 137 ohm: 275 mV drop at 2 mA,
half the output resistance of 275 ohm} 1020 -200 0 0 0.25 0.25 {}
N 320 -220 1000 -220 {lab=vcc}
N 320 -220 320 -190 {lab=vcc}
N 1000 -220 1000 -190 {lab=vcc}
C {lab_pin.sym} 320 -220 0 0 {name=l_vcc lab=vcc}

N 320 -130 320 -100 {lab=outn}
N 320 -100 320 -30 {lab=outn}
N 220 -100 320 -100 {lab=outn}
N 320 -100 480 -100 {lab=outn}
N 480 -100 480 -30 {lab=outn}
C {lab_pin.sym} 220 -100 0 0 {name=l_outn lab=outn}
C {sg13g2_pr/cap_cpara.sym} 220 -70 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 220 -40 0 0 {name=l_cp2 lab=vee}
T {wire load, two slicers,
limamp and pwrdet} 60 -60 0 0 0.25 0.25 {}

N 1000 -130 1000 -100 {lab=outp}
N 1000 -100 1000 -30 {lab=outp}
N 840 -100 1000 -100 {lab=outp}
N 840 -100 840 -30 {lab=outp}
N 1000 -100 1100 -100 {lab=outp}
N 1100 -100 1440 -100 {lab=outp}
C {sg13g2_pr/cap_cpara.sym} 1100 -70 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -40 0 0 {name=l_cp1 lab=vee}
T {wire load, two slicers,
limamp and pwrdet} 1120 -60 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 860 0 0 1 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1020 0 0 1 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
T {signal pair, two instances a side:
1 mA each, separate draws average mismatch} 520 -75 0 0 0.25 0.25 {}
N -380 0 280 0 {lab=inp}
C {lab_pin.sym} 440 0 0 0 {name=l_inp lab=inp}
C {lab_pin.sym} 880 0 0 1 {name=l_inn1 lab=inn}
C {lab_pin.sym} 1040 0 0 1 {name=l_inn2 lab=inn}
C {lab_pin.sym} 320 0 0 1 {name=l_sub1 lab=vee}
C {lab_pin.sym} 480 0 0 1 {name=l_sub2 lab=vee}
C {lab_pin.sym} 840 0 0 0 {name=l_sub3 lab=vee}
C {lab_pin.sym} 1000 0 0 0 {name=l_sub4 lab=vee}

N 320 30 320 60 {lab=e1}
N 480 30 480 60 {lab=e1}
N 200 60 320 60 {lab=e1}
N 320 60 400 60 {lab=e1}
N 400 60 480 60 {lab=e1}
N 480 60 560 60 {lab=e1}
C {lab_wire.sym} 440 60 0 0 {name=l_e1 lab=e1}
N 560 60 560 180 {lab=e1}
N 200 60 200 80 {lab=e1}
C {sg13g2_pr/cap_cpara.sym} 400 90 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l_cp3 lab=vee}
T {wire load} 415 112 0 0 0.25 0.25 {}

N 840 30 840 60 {lab=e2}
N 1000 30 1000 60 {lab=e2}
N 760 60 840 60 {lab=e2}
N 840 60 920 60 {lab=e2}
N 920 60 1000 60 {lab=e2}
N 1000 60 1060 60 {lab=e2}
C {lab_wire.sym} 920 60 0 0 {name=l_e2 lab=e2}
N 1060 60 1060 80 {lab=e2}
N 760 60 760 240 {lab=e2}
N 650 240 760 240 {lab=e2}
N 560 240 650 240 {lab=e2}
C {sg13g2_pr/rppd.sym} 560 210 0 1 {name=RD w=4u l=1.12u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {degeneration 90 ohm,
half of 180 ohm at twice the current: gain +6 dB} 580 185 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 650 270 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 650 300 0 0 {name=l_cp4 lab=vee}
T {wire load} 665 292 0 0 0.25 0.25 {}

N -380 40 -40 40 {lab=ibias}
N -40 40 20 40 {lab=ibias}
N 20 40 140 40 {lab=ibias}
N 20 40 20 80 {lab=ibias}
N -40 40 -40 110 {lab=ibias}
N -40 110 -20 110 {lab=ibias}
N 140 40 140 110 {lab=ibias}
N 140 110 160 110 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 110 0 0 {name=MB l=0.5u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
N 20 110 20 140 {lab=vee}
C {lab_pin.sym} 20 140 0 0 {name=l_mb lab=vee}
T {100 uA reference} 30 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 110 0 0 {name=MT1 l=0.5u w=10u ng=2 m=40 model=sg13_hv_nmos spiceprefix=X}
N 200 110 200 140 {lab=vee}
C {lab_pin.sym} 200 140 0 0 {name=l_mt1 lab=vee}
T {tail, 2 mA: 20 times the reference} 210 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 110 0 1 {name=MT2 l=0.5u w=10u ng=2 m=40 model=sg13_hv_nmos spiceprefix=X}
N 1060 110 1060 140 {lab=vee}
C {lab_pin.sym} 1060 140 0 1 {name=l_mt2 lab=vee}
C {lab_pin.sym} 1100 110 0 1 {name=l_mt2g lab=ibias}
T {tail, 2 mA: 20 times the reference} 960 160 0 0 0.25 0.25 {}
