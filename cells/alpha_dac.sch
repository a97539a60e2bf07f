v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Alpha DAC} 0 -80 0 0 0.5 0.5 {}
T {code complements} 200 80 0 0 0.3 0.3 {}
T {unit branches, bit 4 (MSB) to bit 0 (LSB)} 300 490 0 0 0.3 0.3 {}
C {ipin.sym} 80 440 0 0 {name=p0 lab=code4}
C {ipin.sym} 80 480 0 0 {name=p1 lab=code3}
C {ipin.sym} 80 520 0 0 {name=p2 lab=code2}
C {ipin.sym} 80 560 0 0 {name=p3 lab=code1}
C {ipin.sym} 80 600 0 0 {name=p4 lab=code0}
C {opin.sym} 3740 410 0 0 {name=p5 lab=outp}
C {opin.sym} 3740 440 0 0 {name=p6 lab=outn}
C {ipin.sym} 80 760 0 0 {name=p7 lab=ibias}
C {iopin.sym} 40 40 0 0 {name=p8 lab=vdd_lv}
C {iopin.sym} 40 0 0 0 {name=p9 lab=vcc}
C {iopin.sym} 40 80 0 0 {name=p10 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 820 0 0 {name=MB l=2u w=2u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
N 80 760 160 760 {lab=ibias}
N 160 760 220 760 {lab=ibias}
N 220 760 220 790 {lab=ibias}
N 160 760 160 820 {lab=ibias}
N 160 820 180 820 {lab=ibias}
N 160 820 160 900 {lab=ibias}
N 220 820 220 850 {lab=vee}
N 220 850 220 880 {lab=vee}
C {lab_pin.sym} 220 880 0 1 {name=l1 lab=vee}
T {100 uA reference, 3.12 uA unit} 40 920 0 0 0.25 0.25 {}
N 160 900 600 900 {lab=ibias}
N 600 900 1080 900 {lab=ibias}
N 1080 900 1560 900 {lab=ibias}
N 1560 900 2040 900 {lab=ibias}
N 2040 900 2520 900 {lab=ibias}
N 2520 900 2840 900 {lab=ibias}
N 2840 900 3140 900 {lab=ibias}
N 520 560 700 560 {lab=cn}
N 700 560 1000 560 {lab=cn}
N 1000 560 1480 560 {lab=cn}
N 1480 560 1960 560 {lab=cn}
N 1960 560 2060 560 {lab=cn}
N 2060 560 2440 560 {lab=cn}
N 2440 560 3180 560 {lab=cn}
C {lab_wire.sym} 700 560 0 0 {name=l2 lab=cn}
N 740 600 900 600 {lab=cp}
N 900 600 1220 600 {lab=cp}
N 1220 600 1700 600 {lab=cp}
N 1700 600 2180 600 {lab=cp}
N 2180 600 2660 600 {lab=cp}
N 2660 600 2760 600 {lab=cp}
N 2760 600 2880 600 {lab=cp}
C {lab_wire.sym} 900 600 0 0 {name=l3 lab=cp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 820 0 0 {name=MS0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 unit} 2670 800 0 0 0.25 0.25 {}
N 2560 740 2560 790 {lab=s0}
N 2520 820 2520 900 {lab=ibias}
N 2560 820 2560 850 {lab=vee}
N 2560 850 2560 880 {lab=vee}
C {lab_pin.sym} 2560 880 0 1 {name=l4 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 680 0 0 {name=MA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 680 0 0 {name=l5 lab=code0}
T {code high raises alpha} 2450 610 0 0 0.25 0.25 {}
N 2440 650 2440 560 {lab=cn}
N 2440 710 2440 740 {lab=s0}
N 2440 740 2560 740 {lab=s0}
N 2560 740 2620 740 {lab=s0}
N 2620 740 2660 740 {lab=s0}
C {lab_wire.sym} 2620 740 0 0 {name=l6 lab=s0}
N 2440 680 2580 680 {lab=vee}
N 2580 680 2660 680 {lab=vee}
C {lab_wire.sym} 2580 680 0 0 {name=l7 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 680 0 1 {name=MC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 680 0 1 {name=l8 lab=codeb0}
T {switch} 2710 700 0 0 0.25 0.25 {}
N 2660 650 2660 600 {lab=cp}
N 2660 710 2660 740 {lab=s0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 180 0 0 {name=MIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 1490 165 0 0 0.25 0.25 {}
N 1380 180 1380 150 {lab=vdd_lv}
N 1380 150 1380 130 {lab=vdd_lv}
C {lab_pin.sym} 1380 130 0 1 {name=l9 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 300 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 1490 285 0 0 0.25 0.25 {}
N 1380 300 1380 330 {lab=vee}
N 1380 330 1380 360 {lab=vee}
C {lab_pin.sym} 1380 360 0 1 {name=l10 lab=vee}
N 1380 210 1380 240 {lab=codeb0}
N 1380 240 1380 270 {lab=codeb0}
N 1380 240 1420 240 {lab=codeb0}
C {lab_pin.sym} 1420 240 0 1 {name=l11 lab=codeb0}
N 1340 180 1340 240 {lab=code0}
N 1340 240 1340 300 {lab=code0}
N 1320 240 1340 240 {lab=code0}
C {lab_pin.sym} 1320 240 0 0 {name=l12 lab=code0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 820 0 0 {name=MS1 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {2 units} 2190 800 0 0 0.25 0.25 {}
N 2080 740 2080 790 {lab=s1}
N 2040 820 2040 900 {lab=ibias}
N 2080 820 2080 850 {lab=vee}
N 2080 850 2080 880 {lab=vee}
C {lab_pin.sym} 2080 880 0 1 {name=l13 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 680 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 680 0 0 {name=l14 lab=code1}
T {code high raises alpha} 1970 610 0 0 0.25 0.25 {}
N 1960 650 1960 560 {lab=cn}
N 1960 710 1960 740 {lab=s1}
N 1960 740 2080 740 {lab=s1}
N 2080 740 2140 740 {lab=s1}
N 2140 740 2180 740 {lab=s1}
C {lab_wire.sym} 2140 740 0 0 {name=l15 lab=s1}
N 1960 680 2100 680 {lab=vee}
N 2100 680 2180 680 {lab=vee}
C {lab_wire.sym} 2100 680 0 0 {name=l16 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 680 0 1 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 680 0 1 {name=l17 lab=codeb1}
T {switch} 2230 700 0 0 0.25 0.25 {}
N 2180 650 2180 600 {lab=cp}
N 2180 710 2180 740 {lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 180 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 1210 165 0 0 0.25 0.25 {}
N 1100 180 1100 150 {lab=vdd_lv}
N 1100 150 1100 130 {lab=vdd_lv}
C {lab_pin.sym} 1100 130 0 1 {name=l18 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 1210 285 0 0 0.25 0.25 {}
N 1100 300 1100 330 {lab=vee}
N 1100 330 1100 360 {lab=vee}
C {lab_pin.sym} 1100 360 0 1 {name=l19 lab=vee}
N 1100 210 1100 240 {lab=codeb1}
N 1100 240 1100 270 {lab=codeb1}
N 1100 240 1140 240 {lab=codeb1}
C {lab_pin.sym} 1140 240 0 1 {name=l20 lab=codeb1}
N 1060 180 1060 240 {lab=code1}
N 1060 240 1060 300 {lab=code1}
N 1040 240 1060 240 {lab=code1}
C {lab_pin.sym} 1040 240 0 0 {name=l21 lab=code1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 820 0 0 {name=MS2 l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {4 units} 1710 800 0 0 0.25 0.25 {}
N 1600 740 1600 790 {lab=s2}
N 1560 820 1560 900 {lab=ibias}
N 1600 820 1600 850 {lab=vee}
N 1600 850 1600 880 {lab=vee}
C {lab_pin.sym} 1600 880 0 1 {name=l22 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 680 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 680 0 0 {name=l23 lab=code2}
T {code high raises alpha} 1490 610 0 0 0.25 0.25 {}
N 1480 650 1480 560 {lab=cn}
N 1480 710 1480 740 {lab=s2}
N 1480 740 1600 740 {lab=s2}
N 1600 740 1660 740 {lab=s2}
N 1660 740 1700 740 {lab=s2}
C {lab_wire.sym} 1660 740 0 0 {name=l24 lab=s2}
N 1480 680 1620 680 {lab=vee}
N 1620 680 1700 680 {lab=vee}
C {lab_wire.sym} 1620 680 0 0 {name=l25 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 680 0 1 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 680 0 1 {name=l26 lab=codeb2}
T {switch} 1750 700 0 0 0.25 0.25 {}
N 1700 650 1700 600 {lab=cp}
N 1700 710 1700 740 {lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 180 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 930 165 0 0 0.25 0.25 {}
N 820 180 820 150 {lab=vdd_lv}
N 820 150 820 130 {lab=vdd_lv}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 930 285 0 0 0.25 0.25 {}
N 820 300 820 330 {lab=vee}
N 820 330 820 360 {lab=vee}
C {lab_pin.sym} 820 360 0 1 {name=l28 lab=vee}
N 820 210 820 240 {lab=codeb2}
N 820 240 820 270 {lab=codeb2}
N 820 240 860 240 {lab=codeb2}
C {lab_pin.sym} 860 240 0 1 {name=l29 lab=codeb2}
N 780 180 780 240 {lab=code2}
N 780 240 780 300 {lab=code2}
N 760 240 780 240 {lab=code2}
C {lab_pin.sym} 760 240 0 0 {name=l30 lab=code2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 820 0 0 {name=MS3 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {8 units} 1230 800 0 0 0.25 0.25 {}
N 1120 740 1120 790 {lab=s3}
N 1080 820 1080 900 {lab=ibias}
N 1120 820 1120 850 {lab=vee}
N 1120 850 1120 880 {lab=vee}
C {lab_pin.sym} 1120 880 0 1 {name=l31 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 680 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 680 0 0 {name=l32 lab=code3}
T {code high raises alpha} 1010 610 0 0 0.25 0.25 {}
N 1000 650 1000 560 {lab=cn}
N 1000 710 1000 740 {lab=s3}
N 1000 740 1120 740 {lab=s3}
N 1120 740 1180 740 {lab=s3}
N 1180 740 1220 740 {lab=s3}
C {lab_wire.sym} 1180 740 0 0 {name=l33 lab=s3}
N 1000 680 1140 680 {lab=vee}
N 1140 680 1220 680 {lab=vee}
C {lab_wire.sym} 1140 680 0 0 {name=l34 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 680 0 1 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 680 0 1 {name=l35 lab=codeb3}
T {switch} 1270 700 0 0 0.25 0.25 {}
N 1220 650 1220 600 {lab=cp}
N 1220 710 1220 740 {lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=MIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 650 165 0 0 0.25 0.25 {}
N 540 180 540 150 {lab=vdd_lv}
N 540 150 540 130 {lab=vdd_lv}
C {lab_pin.sym} 540 130 0 1 {name=l36 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 650 285 0 0 0.25 0.25 {}
N 540 300 540 330 {lab=vee}
N 540 330 540 360 {lab=vee}
C {lab_pin.sym} 540 360 0 1 {name=l37 lab=vee}
N 540 210 540 240 {lab=codeb3}
N 540 240 540 270 {lab=codeb3}
N 540 240 580 240 {lab=codeb3}
C {lab_pin.sym} 580 240 0 1 {name=l38 lab=codeb3}
N 500 180 500 240 {lab=code3}
N 500 240 500 300 {lab=code3}
N 480 240 500 240 {lab=code3}
C {lab_pin.sym} 480 240 0 0 {name=l39 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 820 0 0 {name=MS4 l=2u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
T {16 units} 750 800 0 0 0.25 0.25 {}
N 640 740 640 790 {lab=s4}
N 600 820 600 900 {lab=ibias}
N 640 820 640 850 {lab=vee}
N 640 850 640 880 {lab=vee}
C {lab_pin.sym} 640 880 0 1 {name=l40 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 680 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 680 0 0 {name=l41 lab=code4}
T {code high raises alpha} 530 610 0 0 0.25 0.25 {}
N 520 650 520 560 {lab=cn}
N 520 710 520 740 {lab=s4}
N 520 740 640 740 {lab=s4}
N 640 740 700 740 {lab=s4}
N 700 740 740 740 {lab=s4}
C {lab_wire.sym} 700 740 0 0 {name=l42 lab=s4}
N 520 680 660 680 {lab=vee}
N 660 680 740 680 {lab=vee}
C {lab_wire.sym} 660 680 0 0 {name=l43 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 680 0 1 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 680 0 1 {name=l44 lab=codeb4}
T {switch} 790 700 0 0 0.25 0.25 {}
N 740 650 740 600 {lab=cp}
N 740 710 740 740 {lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 180 0 0 {name=MIP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 370 165 0 0 0.25 0.25 {}
N 260 180 260 150 {lab=vdd_lv}
N 260 150 260 130 {lab=vdd_lv}
C {lab_pin.sym} 260 130 0 1 {name=l45 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 370 285 0 0 0.25 0.25 {}
N 260 300 260 330 {lab=vee}
N 260 330 260 360 {lab=vee}
C {lab_pin.sym} 260 360 0 1 {name=l46 lab=vee}
N 260 210 260 240 {lab=codeb4}
N 260 240 260 270 {lab=codeb4}
N 260 240 300 240 {lab=codeb4}
C {lab_pin.sym} 300 240 0 1 {name=l47 lab=codeb4}
N 220 180 220 240 {lab=code4}
N 220 240 220 300 {lab=code4}
N 200 240 220 240 {lab=code4}
C {lab_pin.sym} 200 240 0 0 {name=l48 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 820 0 0 {name=MHN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps cascode on at code 0} 3190 730 0 0 0.25 0.25 {}
N 3180 790 3180 560 {lab=cn}
N 3140 820 3140 900 {lab=ibias}
N 3180 820 3180 850 {lab=vee}
N 3180 850 3180 880 {lab=vee}
C {lab_pin.sym} 3180 880 0 1 {name=l49 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 820 0 0 {name=MHP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps cascode on at code 31} 2890 730 0 0 0.25 0.25 {}
N 2880 790 2880 600 {lab=cp}
N 2840 820 2840 900 {lab=ibias}
N 2880 820 2880 850 {lab=vee}
N 2880 850 2880 880 {lab=vee}
C {lab_pin.sym} 2880 880 0 1 {name=l50 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 480 0 0 {name=MKN l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 480 0 0 {name=l51 lab=vdd_lv}
T {cascode shields switches} 2070 530 0 0 0.25 0.25 {}
N 2060 510 2060 560 {lab=cn}
N 2060 480 2160 480 {lab=vee}
C {lab_pin.sym} 2160 480 0 1 {name=l52 lab=vee}
N 2060 390 2060 440 {lab=outn}
N 2060 440 2060 450 {lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 480 0 0 {name=MKP l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 480 0 0 {name=l53 lab=vdd_lv}
T {cascode shields switches} 2770 530 0 0 0.25 0.25 {}
N 2760 510 2760 600 {lab=cp}
N 2760 480 2860 480 {lab=vee}
C {lab_pin.sym} 2860 480 0 1 {name=l54 lab=vee}
N 2760 390 2760 410 {lab=outp}
N 2760 410 2760 450 {lab=outp}
C {sg13g2_pr/rppd.sym} 2760 360 0 0 {name=RLP w=1u l=8.24u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {2200 ohm, 213 mV full scale
before base current} 2900 330 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2060 360 0 0 {name=RLN w=1u l=8.24u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {2200 ohm, 213 mV full scale
before base current} 2200 330 0 0 0.25 0.25 {}
N 2060 330 2060 300 {lab=top}
N 2760 330 2760 300 {lab=top}
N 2060 300 2140 300 {lab=top}
N 2140 300 2410 300 {lab=top}
N 2410 300 2760 300 {lab=top}
C {lab_wire.sym} 2140 300 0 0 {name=l55 lab=top}
C {sg13g2_pr/rppd.sym} 2410 230 0 0 {name=RC w=1u l=2.63u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
T {750 ohm, sets common mode} 2170 220 0 0 0.25 0.25 {}
N 2410 260 2410 300 {lab=top}
N 2410 200 2410 180 {lab=vcc}
C {lab_pin.sym} 2410 180 0 1 {name=l56 lab=vcc}
N 2760 410 3540 410 {lab=outp}
N 3540 410 3740 410 {lab=outp}
N 2060 440 3640 440 {lab=outn}
N 3640 440 3740 440 {lab=outn}
C {sg13g2_pr/cap_cpara.sym} 3540 380 2 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
N 3540 350 3540 330 {lab=vee}
C {lab_pin.sym} 3540 330 0 1 {name=l57 lab=vee}
T {wire load} 3560 365 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3640 470 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
N 3640 500 3640 520 {lab=vee}
C {lab_pin.sym} 3640 520 0 0 {name=l58 lab=vee}
T {wire load} 3660 500 0 0 0.25 0.25 {}
