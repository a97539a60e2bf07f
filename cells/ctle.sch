v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTLE stage} -300 -770 0 0 0.5 0.5 {}
C {ipin.sym} -300 -220 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=inn}
C {opin.sym} 1600 -340 0 0 {name=p2 lab=outp}
C {opin.sym} 1600 -160 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 260 0 0 {name=p4 lab=en}
C {ipin.sym} -300 80 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 -720 0 1 {name=p6 lab=vcc}
C {iopin.sym} -300 -690 0 1 {name=p7 lab=vdd_lv}
C {iopin.sym} -300 -660 0 1 {name=p8 lab=vee}
N -300 -220 360 -220 {lab=inp}
N -300 -160 -220 -160 {lab=inn}
C {lab_pin.sym} -220 -160 0 1 {name=l_inn lab=inn}
C {sg13g2_pr/rppd.sym} 400 -440 0 1 {name=RLN w=4u l=2.81u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 400 -470 1 0 {name=l_rln lab=vcc}
C {sg13g2_pr/rppd.sym} 1200 -440 0 0 {name=RLP w=4u l=2.81u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1200 -470 1 0 {name=l_rlp lab=vcc}
N 400 -410 400 -250 {lab=outn}
N 1200 -410 1200 -250 {lab=outp}
N 240 -340 400 -340 {lab=outn}
C {lab_pin.sym} 240 -340 0 0 {name=l_outn1 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 300 -310 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -280 3 0 {name=l_cp2 lab=vee}
N 1200 -340 1600 -340 {lab=outp}
C {sg13g2_pr/cap_cpara.sym} 1320 -310 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 -280 3 0 {name=l_cp1 lab=vee}
N 1520 -160 1600 -160 {lab=outn}
C {lab_pin.sym} 1520 -160 0 0 {name=l_outn2 lab=outn}
C {sg13g2_pr/npn13G2.sym} 380 -220 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 400 -220 470 -220 {lab=vee}
C {lab_pin.sym} 470 -220 0 1 {name=l_q1s lab=vee}
C {sg13g2_pr/npn13G2.sym} 1220 -220 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 1130 -220 1200 -220 {lab=vee}
C {lab_pin.sym} 1130 -220 0 0 {name=l_q2s lab=vee}
C {lab_pin.sym} 1240 -220 0 1 {name=l_q2b lab=inn}
N 400 -190 400 230 {lab=e1}
N 1200 -190 1200 230 {lab=e2}
N 400 -100 570 -100 {lab=e1}
C {lab_wire.sym} 440 -100 0 0 {name=l_e1 lab=e1}
C {sg13g2_pr/rsil.sym} 600 -100 3 0 {name=RS w=2u l=5.89u model=rsil body=vee spiceprefix=X b=0 m=1 value=\\}
N 630 -100 900 -100 {lab=ez}
C {lab_wire.sym} 700 -100 0 0 {name=l_ez lab=ez}
C {sg13g2_pr/cap_cmim.sym} 930 -100 3 1 {name=CD model=cap_cmim w=15.3u l=15.3u m=1 spiceprefix=X}
N 960 -100 1200 -100 {lab=e2}
C {lab_wire.sym} 1160 -100 0 0 {name=l_e2 lab=e2}
C {sg13g2_pr/cap_cpara.sym} 760 -70 0 0 {name=CP5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 -40 3 0 {name=l_cp5 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 460 -70 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 -40 3 0 {name=l_cp3 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1080 -70 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 -40 3 0 {name=l_cp4 lab=vee}
N 400 120 770 120 {lab=e1}
C {sg13g2_pr/rppd.sym} 800 120 3 1 {name=RD w=1u l=1.08u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
N 830 120 1200 120 {lab=e2}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 260 0 0 {name=MT1 l=0.5u w=10u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
N 400 260 400 290 {lab=vee}
C {lab_pin.sym} 400 290 3 0 {name=l_mt1 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 260 0 1 {name=MT2 l=0.5u w=10u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
N 1200 260 1200 290 {lab=vee}
C {lab_pin.sym} 1200 290 3 0 {name=l_mt2 lab=vee}
C {lab_pin.sym} 1240 260 0 1 {name=l_mt2g lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 260 0 1 {name=MB l=0.5u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
N 320 260 320 290 {lab=vee}
C {lab_pin.sym} 320 290 3 0 {name=l_mb lab=vee}
N -300 80 320 80 {lab=ibias}
N 320 80 320 230 {lab=ibias}
N 320 180 360 180 {lab=ibias}
N 360 180 360 260 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 260 0 0 {name=MOFF l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 230 80 80 {lab=ibias}
N 80 260 80 290 {lab=vee}
C {lab_pin.sym} 80 290 3 0 {name=l_moff lab=vee}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -100 200 -100 170 {lab=vdd_lv}
C {lab_pin.sym} -100 170 1 0 {name=l_mip lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 320 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 320 -100 350 {lab=vee}
C {lab_pin.sym} -100 350 3 0 {name=l_min lab=vee}
N -100 230 -100 290 {lab=enb}
N -100 260 40 260 {lab=enb}
C {lab_wire.sym} 0 260 0 0 {name=l_enb lab=enb}
N -140 200 -140 320 {lab=en}
N -300 260 -140 260 {lab=en}
T {load, 200 ohm
200 mV drop} 430 -470 0 0 0.25 0.25 {}
T {load, 200 ohm
200 mV drop} 1170 -470 0 1 0.25 0.25 {}
T {wire load} 285 -300 0 1 0.25 0.25 {}
T {wire load} 1390 -300 0 0 0.25 0.25 {}
T {signal pair} 250 -205 0 0 0.25 0.25 {}
T {signal pair} 1250 -200 0 0 0.25 0.25 {}
T {25 ohm, limits HF gain} 650 -150 0 0 0.25 0.25 {}
T {350 fF
zero near 1.2 GHz} 970 -175 0 0 0.25 0.25 {}
T {wire load} 480 -35 0 0 0.25 0.25 {}
T {wire load} 780 -35 0 0 0.25 0.25 {}
T {wire load} 1100 -35 0 0 0.25 0.25 {}
T {350 ohm, DC gain 0 dB
tracks the loads} 420 135 0 0 0.25 0.25 {}
T {1 mA tail} 500 250 0 0 0.25 0.25 {}
T {1 mA tail} 1100 250 0 1 0.25 0.25 {}
T {100 uA reference} 230 340 0 0 0.25 0.25 {}
T {sinks ibias
when disabled} 100 335 0 0 0.25 0.25 {}
T {enable inverter} -270 130 0 0 0.25 0.25 {}
