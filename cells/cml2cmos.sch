v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} 0 -140 0 0 0.5 0.5 {}
C {ipin.sym} 100 500 0 0 {name=p0 lab=inp}
C {ipin.sym} 100 80 0 0 {name=p1 lab=inn}
C {opin.sym} 2900 200 0 0 {name=p2 lab=out}
C {ipin.sym} 100 420 0 0 {name=p3 lab=ibias}
C {iopin.sym} 40 -80 0 0 {name=p4 lab=vcc}
C {iopin.sym} 40 -50 0 0 {name=p5 lab=vdd_lv}
C {iopin.sym} 40 -20 0 0 {name=p6 lab=vee}
C {sg13g2_pr/npn13G2.sym} 480 500 0 0 {name=q1 model=npn13G2 spiceprefix=X Nx=1}
T {follower, 95 uA
stays on through the speed-up cap} 640 470 0 0 0.25 0.25 {}
N 100 500 460 500 {lab=inp}
N 500 470 500 450 {lab=vcc}
C {lab_pin.sym} 500 450 0 1 {name=l1 lab=vcc}
N 500 500 580 500 {lab=vee}
C {lab_pin.sym} 580 500 0 1 {name=l2 lab=vee}
N 500 530 500 560 {lab=ep}
N 500 560 440 560 {lab=ep}
N 440 560 360 560 {lab=ep}
C {lab_wire.sym} 440 560 0 0 {name=l3 lab=ep}
N 500 560 500 590 {lab=ep}
N 360 560 360 590 {lab=ep}
C {sg13g2_pr/npn13G2.sym} 480 80 0 0 {name=q2 model=npn13G2 spiceprefix=X Nx=1}
T {follower, 95 uA
stays on through the speed-up cap} 640 50 0 0 0.25 0.25 {}
N 100 80 460 80 {lab=inn}
N 500 50 500 30 {lab=vcc}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=vcc}
N 500 80 580 80 {lab=vee}
C {lab_pin.sym} 580 80 0 1 {name=l5 lab=vee}
N 500 110 500 140 {lab=en}
N 500 140 440 140 {lab=en}
N 440 140 360 140 {lab=en}
C {lab_wire.sym} 440 140 0 0 {name=l6 lab=en}
N 500 140 500 170 {lab=en}
N 360 140 360 170 {lab=en}
C {sg13g2_pr/rppd.sym} 500 620 0 0 {name=r1p w=0.5e-6 l=10.15e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {5.3 kohm, upper divider leg} 700 600 0 0 0.25 0.25 {}
N 500 650 500 680 {lab=gp}
N 360 650 360 680 {lab=gp}
N 360 680 500 680 {lab=gp}
N 500 680 1200 680 {lab=gp}
N 1200 680 1800 680 {lab=gp}
C {lab_wire.sym} 1200 680 0 0 {name=l7 lab=gp}
N 1800 680 1800 260 {lab=gp}
N 1680 260 1800 260 {lab=gp}
N 500 680 500 710 {lab=gp}
C {sg13g2_pr/rppd.sym} 500 740 0 0 {name=r2p w=0.5e-6 l=18.9e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {9.8 kohm, gate at 0.65 of emitter} 700 720 0 0 0.25 0.25 {}
N 500 770 500 790 {lab=vee}
C {lab_pin.sym} 500 790 0 1 {name=l8 lab=vee}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=r1n w=0.5e-6 l=10.15e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {5.3 kohm, upper divider leg} 700 180 0 0 0.25 0.25 {}
N 500 230 500 260 {lab=gn}
N 360 230 360 260 {lab=gn}
N 360 260 500 260 {lab=gn}
N 500 260 1200 260 {lab=gn}
N 1200 260 1400 260 {lab=gn}
C {lab_wire.sym} 1200 260 0 0 {name=l9 lab=gn}
N 500 260 500 290 {lab=gn}
C {sg13g2_pr/rppd.sym} 500 320 0 0 {name=r2n w=0.5e-6 l=18.9e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {9.8 kohm, gate at 0.65 of emitter} 700 300 0 0 0.25 0.25 {}
N 500 350 500 370 {lab=vee}
C {lab_pin.sym} 500 370 0 1 {name=l10 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 360 620 0 0 {name=c1p model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
T {speed-up, twice the gate load} 80 600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=c1n model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
T {speed-up, twice the gate load} 80 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=m0 l=0.5e-6 w=4e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {100 uA reference diode} 1220 310 0 0 0.25 0.25 {}
N 100 420 1220 420 {lab=ibias}
N 1280 370 1280 350 {lab=ibias}
N 1220 350 1280 350 {lab=ibias}
N 1220 350 1220 400 {lab=ibias}
N 1220 400 1240 400 {lab=ibias}
N 1220 400 1220 420 {lab=ibias}
N 1220 420 1220 480 {lab=ibias}
N 1220 480 1500 480 {lab=ibias}
N 1280 400 1280 430 {lab=vee}
N 1280 430 1280 450 {lab=vee}
C {lab_pin.sym} 1280 450 0 1 {name=l11 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 400 0 0 {name=m5 l=0.5e-6 w=4e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {100 uA tail
slews 10 fF at 10 V/ns} 1560 470 0 0 0.25 0.25 {}
N 1500 400 1500 480 {lab=ibias}
N 1540 400 1540 430 {lab=vee}
N 1540 430 1540 450 {lab=vee}
C {lab_pin.sym} 1540 450 0 1 {name=l12 lab=vee}
N 1540 320 1540 370 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 260 0 0 {name=m1 l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 260 0 1 {name=m2 l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, low gate voltage} 1550 330 0 0 0.25 0.25 {}
N 1440 260 1560 260 {lab=vee}
N 1560 260 1640 260 {lab=vee}
C {lab_wire.sym} 1560 260 0 0 {name=l13 lab=vee}
N 1440 290 1440 320 {lab=tail}
N 1640 290 1640 320 {lab=tail}
N 1440 320 1500 320 {lab=tail}
N 1500 320 1540 320 {lab=tail}
N 1540 320 1640 320 {lab=tail}
C {lab_wire.sym} 1500 320 0 0 {name=l14 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 140 0 1 {name=m3 l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode} 1240 130 0 0 0.25 0.25 {}
N 1440 140 1440 110 {lab=vdd_lv}
N 1440 110 1440 90 {lab=vdd_lv}
C {lab_pin.sym} 1440 90 0 1 {name=l15 lab=vdd_lv}
N 1440 170 1440 200 {lab=x}
N 1440 200 1440 230 {lab=x}
N 1440 200 1500 200 {lab=x}
N 1500 200 1520 200 {lab=x}
C {lab_wire.sym} 1500 200 0 0 {name=l16 lab=x}
N 1520 200 1520 140 {lab=x}
N 1480 140 1520 140 {lab=x}
N 1520 140 1600 140 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 140 0 0 {name=m4 l=0.13e-6 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output} 1740 130 0 0 0.25 0.25 {}
N 1640 140 1640 110 {lab=vdd_lv}
N 1640 110 1640 90 {lab=vdd_lv}
C {lab_pin.sym} 1640 90 0 1 {name=l17 lab=vdd_lv}
N 1640 170 1640 200 {lab=a}
N 1640 200 1640 230 {lab=a}
N 1640 200 1840 200 {lab=a}
N 1840 200 1920 200 {lab=a}
N 1920 200 1960 200 {lab=a}
C {lab_wire.sym} 1840 200 0 0 {name=l18 lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 260 0 0 {name=m6 l=0.13e-6 w=0.8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first inverter} 2080 250 0 0 0.25 0.25 {}
N 2000 260 2000 290 {lab=vee}
N 2000 290 2000 320 {lab=vee}
C {lab_pin.sym} 2000 320 0 1 {name=l19 lab=vee}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 140 0 0 {name=m7 l=0.13e-6 w=1.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first inverter} 2080 130 0 0 0.25 0.25 {}
N 2000 140 2000 110 {lab=vdd_lv}
N 2000 110 2000 90 {lab=vdd_lv}
C {lab_pin.sym} 2000 90 0 1 {name=l20 lab=vdd_lv}
N 1960 140 1960 200 {lab=a}
N 1960 200 1960 260 {lab=a}
N 2000 170 2000 200 {lab=b}
N 2000 200 2000 230 {lab=b}
N 2000 200 2120 200 {lab=b}
N 2120 200 2220 200 {lab=b}
N 2220 200 2260 200 {lab=b}
C {lab_wire.sym} 2120 200 0 0 {name=l21 lab=b}
C {sg13g2_pr/rhigh.sym} 2220 420 0 0 {name=rf w=0.5e-6 l=13.4e-6 model=rhigh body=vee spiceprefix=X b=0 m=1 value=\\}
T {40 kohm feedback
compact for low capacitance} 1940 380 0 0 0.25 0.25 {}
N 2220 200 2220 390 {lab=b}
N 2220 450 2220 480 {lab=a}
N 1920 480 2220 480 {lab=a}
N 1920 480 1920 200 {lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 260 0 0 {name=m8 l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {taper, 2 times} 2380 250 0 0 0.25 0.25 {}
N 2300 260 2300 290 {lab=vee}
N 2300 290 2300 320 {lab=vee}
C {lab_pin.sym} 2300 320 0 1 {name=l22 lab=vee}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 140 0 0 {name=m9 l=0.13e-6 w=2.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper, 2 times} 2380 130 0 0 0.25 0.25 {}
N 2300 140 2300 110 {lab=vdd_lv}
N 2300 110 2300 90 {lab=vdd_lv}
C {lab_pin.sym} 2300 90 0 1 {name=l23 lab=vdd_lv}
N 2260 140 2260 200 {lab=b}
N 2260 200 2260 260 {lab=b}
N 2300 170 2300 200 {lab=c}
N 2300 200 2300 230 {lab=c}
N 2300 200 2420 200 {lab=c}
N 2420 200 2560 200 {lab=c}
C {lab_wire.sym} 2420 200 0 0 {name=l24 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 260 0 0 {name=m10 l=0.13e-6 w=2.4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output, 50 fF clock load} 2680 250 0 0 0.25 0.25 {}
N 2600 260 2600 290 {lab=vee}
N 2600 290 2600 320 {lab=vee}
C {lab_pin.sym} 2600 320 0 1 {name=l25 lab=vee}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 140 0 0 {name=m11 l=0.13e-6 w=4.8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output, 50 fF clock load} 2680 130 0 0 0.25 0.25 {}
N 2600 140 2600 110 {lab=vdd_lv}
N 2600 110 2600 90 {lab=vdd_lv}
C {lab_pin.sym} 2600 90 0 1 {name=l26 lab=vdd_lv}
N 2560 140 2560 200 {lab=c}
N 2560 200 2560 260 {lab=c}
N 2600 170 2600 200 {lab=out}
N 2600 200 2600 230 {lab=out}
N 2600 200 2900 200 {lab=out}
T {estimated wire loads} 100 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=cwep model=cparasitic C=3f spiceprefix=X}
N 100 870 100 850 {lab=ep}
C {lab_pin.sym} 100 850 0 1 {name=l27 lab=ep}
N 100 930 100 950 {lab=vee}
C {lab_pin.sym} 100 950 0 1 {name=l28 lab=vee}
T {local} 150 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 280 900 0 0 {name=cwen model=cparasitic C=3f spiceprefix=X}
N 280 870 280 850 {lab=en}
C {lab_pin.sym} 280 850 0 1 {name=l29 lab=en}
N 280 930 280 950 {lab=vee}
C {lab_pin.sym} 280 950 0 1 {name=l30 lab=vee}
T {local} 330 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 460 900 0 0 {name=cwgp model=cparasitic C=2f spiceprefix=X}
N 460 870 460 850 {lab=gp}
C {lab_pin.sym} 460 850 0 1 {name=l31 lab=gp}
N 460 930 460 950 {lab=vee}
C {lab_pin.sym} 460 950 0 1 {name=l32 lab=vee}
T {local} 510 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 640 900 0 0 {name=cwgn model=cparasitic C=2f spiceprefix=X}
N 640 870 640 850 {lab=gn}
C {lab_pin.sym} 640 850 0 1 {name=l33 lab=gn}
N 640 930 640 950 {lab=vee}
C {lab_pin.sym} 640 950 0 1 {name=l34 lab=vee}
T {local} 690 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 820 900 0 0 {name=cwt model=cparasitic C=2f spiceprefix=X}
N 820 870 820 850 {lab=tail}
C {lab_pin.sym} 820 850 0 1 {name=l35 lab=tail}
N 820 930 820 950 {lab=vee}
C {lab_pin.sym} 820 950 0 1 {name=l36 lab=vee}
T {local} 870 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=cwx model=cparasitic C=2f spiceprefix=X}
N 1000 870 1000 850 {lab=x}
C {lab_pin.sym} 1000 850 0 1 {name=l37 lab=x}
N 1000 930 1000 950 {lab=vee}
C {lab_pin.sym} 1000 950 0 1 {name=l38 lab=vee}
T {local} 1050 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1180 900 0 0 {name=cwa model=cparasitic C=2f spiceprefix=X}
N 1180 870 1180 850 {lab=a}
C {lab_pin.sym} 1180 850 0 1 {name=l39 lab=a}
N 1180 930 1180 950 {lab=vee}
C {lab_pin.sym} 1180 950 0 1 {name=l40 lab=vee}
T {local} 1230 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1360 900 0 0 {name=cwb model=cparasitic C=2f spiceprefix=X}
N 1360 870 1360 850 {lab=b}
C {lab_pin.sym} 1360 850 0 1 {name=l41 lab=b}
N 1360 930 1360 950 {lab=vee}
C {lab_pin.sym} 1360 950 0 1 {name=l42 lab=vee}
T {local} 1410 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1540 900 0 0 {name=cwc model=cparasitic C=2f spiceprefix=X}
N 1540 870 1540 850 {lab=c}
C {lab_pin.sym} 1540 850 0 1 {name=l43 lab=c}
N 1540 930 1540 950 {lab=vee}
C {lab_pin.sym} 1540 950 0 1 {name=l44 lab=vee}
T {local} 1590 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1720 900 0 0 {name=cwo model=cparasitic C=5f spiceprefix=X}
N 1720 870 1720 850 {lab=out}
C {lab_pin.sym} 1720 850 0 1 {name=l45 lab=out}
N 1720 930 1720 950 {lab=vee}
C {lab_pin.sym} 1720 950 0 1 {name=l46 lab=vee}
T {output} 1770 945 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 900 0 0 {name=cwi model=cparasitic C=5f spiceprefix=X}
N 1900 870 1900 850 {lab=ibias}
C {lab_pin.sym} 1900 850 0 1 {name=l47 lab=ibias}
N 1900 930 1900 950 {lab=vee}
C {lab_pin.sym} 1900 950 0 1 {name=l48 lab=vee}
T {bias wire} 1950 945 0 0 0.25 0.25 {}
