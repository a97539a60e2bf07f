v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector trim DAC} -1200 -900 0 0 0.5 0.5 {}
T {Signed 8-bit code c (two's complement, code7 the sign) into the reference detector's output:
out gains c x Iu, from -128 Iu to +127 Iu. The sink DAC carries u = c + 128 units (the sign bit
inverted), the PMOS mirror sources them into out, and a fixed sink takes 128 units back out.
The top three bits of u switch seven 32-unit segments as a thermometer code, each through its
own series-parallel network of switches (segment k conducts when u[7:5] >= k), so a segment once
on stays on and no carry swaps more than 32 units; the five low bits stay binary.
Iu = ibias / 1440, about 69 nA: the detector's output resistance (10 kohm, rppd) times the bias
current (Vgs and delta-Vgs over rppd) gives 0.93 to 1.02 V, so a code is 0.65 to 0.72 mV, and
127 codes give 83 mV where the product is lowest, leaving 11 mV for the bias block's output and
the detector's resistance, which spread the range -9% to +7% in 30 samples at ff_cold. Units are
l = 40u (0.9% current sigma): the 63-unit carry then moves a step by 0.07 of a code (one sigma)
against the 0.4 code left under 1.0 mV.} -1200 -840 0 0 0.3 0.3 {}
C {ipin.sym} -1200 370 0 0 {name=p12 lab=code7}
C {ipin.sym} -1200 400 0 0 {name=p0 lab=code6}
C {ipin.sym} -1200 430 0 0 {name=p1 lab=code5}
C {ipin.sym} -1200 460 0 0 {name=p2 lab=code4}
C {ipin.sym} -1200 490 0 0 {name=p3 lab=code3}
C {ipin.sym} -1200 520 0 0 {name=p4 lab=code2}
C {ipin.sym} -1200 550 0 0 {name=p5 lab=code1}
C {ipin.sym} -1200 580 0 0 {name=p6 lab=code0}
C {opin.sym} 3400 -420 0 0 {name=p7 lab=out}
C {ipin.sym} -1200 190 0 0 {name=p8 lab=ibias}
C {iopin.sym} -1200 -640 0 1 {name=p9 lab=vdd_lv}
C {iopin.sym} -1200 -610 0 1 {name=p10 lab=vcc}
C {iopin.sym} -1200 -580 0 1 {name=p11 lab=vee}
N -1200 400 -1120 400 {lab=code6}
C {lab_pin.sym} -1120 400 0 1 {name=l0 lab=code6}
N -1200 430 -1120 430 {lab=code5}
C {lab_pin.sym} -1120 430 0 1 {name=l1 lab=code5}
N -1200 460 -1120 460 {lab=code4}
C {lab_pin.sym} -1120 460 0 1 {name=l2 lab=code4}
N -1200 490 -1120 490 {lab=code3}
C {lab_pin.sym} -1120 490 0 1 {name=l3 lab=code3}
N -1200 520 -1120 520 {lab=code2}
C {lab_pin.sym} -1120 520 0 1 {name=l4 lab=code2}
N -1200 550 -1120 550 {lab=code1}
C {lab_pin.sym} -1120 550 0 1 {name=l5 lab=code1}
N -1200 580 -1120 580 {lab=code0}
C {lab_pin.sym} -1120 580 0 1 {name=l6 lab=code0}
T {reference: ibias / 32 into the unit diode, 0.5% sigma} -1200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 250 0 0 {name=MB l=8u w=4u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
T {100 uA,
32 copies of MR} -1160 290 0 0 0.25 0.25 {}
N -1200 190 -1040 190 {lab=ibias}
N -1040 190 -980 190 {lab=ibias}
N -980 190 -980 220 {lab=ibias}
N -1020 250 -1040 250 {lab=ibias}
N -1040 250 -1040 190 {lab=ibias}
N -980 250 -980 280 {lab=vee}
N -980 280 -980 310 {lab=vee}
C {lab_pin.sym} -980 310 3 1 {name=l7 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 250 0 0 {name=MR l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {3.1 uA; 4u x 8u:
0.5% sigma, Vgs 1 V} -760 290 0 0 0.25 0.25 {}
N -820 250 -860 250 {lab=ibias}
C {lab_pin.sym} -860 250 0 0 {name=l8 lab=ibias}
N -780 250 -780 280 {lab=vee}
N -780 280 -780 310 {lab=vee}
C {lab_pin.sym} -780 310 3 1 {name=l9 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 -400 0 1 {name=MPR l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -400 0 0 {name=MPS l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, 1:1, 0.17% sigma} -720 -500 0 0 0.25 0.25 {}
N -780 -430 -780 -470 {lab=vcc}
C {lab_pin.sym} -780 -470 3 0 {name=l10 lab=vcc}
N -560 -430 -560 -470 {lab=vcc}
C {lab_pin.sym} -560 -470 3 0 {name=l11 lab=vcc}
N -780 -400 -820 -400 {lab=vcc}
C {lab_pin.sym} -820 -400 0 0 {name=l12 lab=vcc}
N -560 -400 -520 -400 {lab=vcc}
C {lab_pin.sym} -520 -400 0 1 {name=l13 lab=vcc}
N -740 -400 -670 -400 {lab=pr}
N -670 -400 -600 -400 {lab=pr}
N -670 -400 -670 -300 {lab=pr}
N -670 -300 -780 -300 {lab=pr}
N -780 -370 -780 -300 {lab=pr}
N -780 -300 -780 220 {lab=pr}
C {lab_wire.sym} -720 -300 0 0 {name=l14 lab=pr}
N -560 -370 -560 60 {lab=vu}
N -560 60 -560 120 {lab=vu}
N -600 150 -640 150 {lab=vu}
N -640 150 -640 60 {lab=vu}
N -640 60 -560 60 {lab=vu}
C {lab_wire.sym} -600 60 0 0 {name=l15 lab=vu}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 150 0 0 {name=MUD l=40u w=45u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit diode, 45 unit fingers:
Iu = 3.1 uA / 45} -520 170 0 0 0.25 0.25 {}
N -560 150 -560 180 {lab=vee}
N -560 180 -560 210 {lab=vee}
C {lab_pin.sym} -560 210 3 1 {name=l16 lab=vee}
T {sign inverter} -420 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code7 low: the 128 units
of bit 7 on} -160 440 0 0 0.25 0.25 {}
N -280 470 -280 440 {lab=vdd_lv}
C {lab_pin.sym} -280 440 3 0 {name=l17 lab=vdd_lv}
N -280 500 -240 500 {lab=vdd_lv}
C {lab_pin.sym} -240 500 0 1 {name=l18 lab=vdd_lv}
N -280 530 -280 560 {lab=code7b}
N -280 560 -280 590 {lab=code7b}
N -280 560 -200 560 {lab=code7b}
C {lab_pin.sym} -200 560 0 1 {name=l19 lab=code7b}
N -320 500 -360 500 {lab=code7}
N -360 500 -360 560 {lab=code7}
N -360 560 -360 620 {lab=code7}
N -360 620 -320 620 {lab=code7}
N -360 560 -420 560 {lab=code7}
C {lab_pin.sym} -420 560 0 0 {name=l20 lab=code7}
N -280 620 -240 620 {lab=vee}
C {lab_pin.sym} -240 620 0 1 {name=l21 lab=vee}
N -280 650 -280 680 {lab=vee}
C {lab_pin.sym} -280 680 3 1 {name=l22 lab=vee}
N -1200 370 -1120 370 {lab=code7}
C {lab_pin.sym} -1120 370 0 1 {name=l79 lab=code7}
T {sink DAC: 32-unit thermometer segments and five binary bits, sg13_lv switches above sg13_hv units} 100 -1000 0 0 0.3 0.3 {}
T {Units l = 40u, 1u fingers: 0.9% current sigma, 3 nm width error a device.
A switch network's top sits on sum, its foot on its units' drain.} 100 -960 0 0 0.25 0.25 {}
N 120 -200 280 -200 {lab=sum}
N 280 -200 440 -200 {lab=sum}
N 440 -200 600 -200 {lab=sum}
N 600 -200 760 -200 {lab=sum}
N 760 -200 960 -200 {lab=sum}
N 960 -200 1120 -200 {lab=sum}
N 1120 -200 1280 -200 {lab=sum}
N 1280 -200 1480 -200 {lab=sum}
N 1480 -200 1640 -200 {lab=sum}
N 1640 -200 1720 -200 {lab=sum}
N 1720 -200 1840 -200 {lab=sum}
N 1840 -200 2000 -200 {lab=sum}
N 2000 -200 2200 -200 {lab=sum}
N 2200 -200 2400 -200 {lab=sum}
N 2400 -200 2760 -200 {lab=sum}
N 2760 -200 2960 -200 {lab=sum}
C {lab_wire.sym} 380 -200 0 0 {name=l100 lab=sum}
T {binary bits} 100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -120 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -120 0 0 {name=MW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -120 0 0 {name=MW4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switches: at most 1 uA,
a few mV across} 100 -260 0 0 0.25 0.25 {}
N 120 -150 120 -200 {lab=sum}
N 280 -150 280 -200 {lab=sum}
N 440 -150 440 -200 {lab=sum}
N 600 -150 600 -200 {lab=sum}
N 760 -150 760 -200 {lab=sum}
N 80 -120 60 -120 {lab=code0}
C {lab_pin.sym} 60 -120 0 0 {name=l101 lab=code0}
N 240 -120 220 -120 {lab=code1}
C {lab_pin.sym} 220 -120 0 0 {name=l102 lab=code1}
N 400 -120 380 -120 {lab=code2}
C {lab_pin.sym} 380 -120 0 0 {name=l103 lab=code2}
N 560 -120 540 -120 {lab=code3}
C {lab_pin.sym} 540 -120 0 0 {name=l104 lab=code3}
N 720 -120 700 -120 {lab=code4}
C {lab_pin.sym} 700 -120 0 0 {name=l105 lab=code4}
N 120 -120 140 -120 {lab=vee}
C {lab_pin.sym} 140 -120 0 1 {name=l106 lab=vee}
N 280 -120 300 -120 {lab=vee}
C {lab_pin.sym} 300 -120 0 1 {name=l107 lab=vee}
N 440 -120 460 -120 {lab=vee}
C {lab_pin.sym} 460 -120 0 1 {name=l108 lab=vee}
N 600 -120 620 -120 {lab=vee}
C {lab_pin.sym} 620 -120 0 1 {name=l109 lab=vee}
N 760 -120 780 -120 {lab=vee}
C {lab_pin.sym} 780 -120 0 1 {name=l110 lab=vee}
N 120 -90 120 270 {lab=d0}
N 280 -90 280 270 {lab=d1}
N 440 -90 440 270 {lab=d2}
N 600 -90 600 270 {lab=d3}
N 760 -90 760 270 {lab=d4}
C {lab_wire.sym} 120 100 0 0 {name=l111 lab=d0}
C {lab_wire.sym} 280 100 0 0 {name=l112 lab=d1}
C {lab_wire.sym} 440 100 0 0 {name=l113 lab=d2}
C {lab_wire.sym} 600 100 0 0 {name=l114 lab=d3}
C {lab_wire.sym} 760 100 0 0 {name=l115 lab=d4}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MU0 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 300 0 0 {name=MU1 l=40u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=MU2 l=40u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 300 0 0 {name=MU3 l=40u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 300 0 0 {name=MU4 l=40u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 unit} 130 380 0 0 0.25 0.25 {}
T {2 units} 290 380 0 0 0.25 0.25 {}
T {4 units} 450 380 0 0 0.25 0.25 {}
T {8 units} 610 380 0 0 0.25 0.25 {}
T {16 units} 770 380 0 0 0.25 0.25 {}
N 80 300 60 300 {lab=vu}
C {lab_pin.sym} 60 300 0 0 {name=l116 lab=vu}
N 240 300 220 300 {lab=vu}
C {lab_pin.sym} 220 300 0 0 {name=l117 lab=vu}
N 400 300 380 300 {lab=vu}
C {lab_pin.sym} 380 300 0 0 {name=l118 lab=vu}
N 560 300 540 300 {lab=vu}
C {lab_pin.sym} 540 300 0 0 {name=l119 lab=vu}
N 720 300 700 300 {lab=vu}
C {lab_pin.sym} 700 300 0 0 {name=l120 lab=vu}
N 120 300 120 330 {lab=vee}
N 120 330 120 360 {lab=vee}
C {lab_pin.sym} 120 360 3 1 {name=l121 lab=vee}
N 280 300 280 330 {lab=vee}
N 280 330 280 360 {lab=vee}
C {lab_pin.sym} 280 360 3 1 {name=l122 lab=vee}
N 440 300 440 330 {lab=vee}
N 440 330 440 360 {lab=vee}
C {lab_pin.sym} 440 360 3 1 {name=l123 lab=vee}
N 600 300 600 330 {lab=vee}
N 600 330 600 360 {lab=vee}
C {lab_pin.sym} 600 360 3 1 {name=l124 lab=vee}
N 760 300 760 330 {lab=vee}
N 760 330 760 360 {lab=vee}
C {lab_pin.sym} 760 360 3 1 {name=l125 lab=vee}
T {segments 1 and 2: u >= 32 (any top bit) and u >= 64} 940 -300 0 0 0.3 0.3 {}
T {switches w=2u: 2 uA through
up to three in series} 940 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -120 0 0 {name=MT1B7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=MT1B6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -120 0 0 {name=MT1B5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 -150 960 -200 {lab=sum}
N 1120 -150 1120 -200 {lab=sum}
N 1280 -150 1280 -200 {lab=sum}
N 920 -120 900 -120 {lab=code7b}
C {lab_pin.sym} 900 -120 0 0 {name=l126 lab=code7b}
N 1080 -120 1060 -120 {lab=code6}
C {lab_pin.sym} 1060 -120 0 0 {name=l127 lab=code6}
N 1240 -120 1220 -120 {lab=code5}
C {lab_pin.sym} 1220 -120 0 0 {name=l128 lab=code5}
N 960 -120 980 -120 {lab=vee}
C {lab_pin.sym} 980 -120 0 1 {name=l129 lab=vee}
N 1120 -120 1140 -120 {lab=vee}
C {lab_pin.sym} 1140 -120 0 1 {name=l130 lab=vee}
N 1280 -120 1300 -120 {lab=vee}
C {lab_pin.sym} 1300 -120 0 1 {name=l131 lab=vee}
N 960 -90 960 -60 {lab=t1}
N 1120 -90 1120 -60 {lab=t1}
N 1280 -90 1280 -60 {lab=t1}
N 960 -60 1120 -60 {lab=t1}
N 1120 -60 1280 -60 {lab=t1}
N 960 -60 960 270 {lab=t1}
C {lab_wire.sym} 960 100 0 0 {name=l132 lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -120 0 0 {name=MT2B7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -120 0 0 {name=MT2B6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 -150 1480 -200 {lab=sum}
N 1640 -150 1640 -200 {lab=sum}
N 1440 -120 1420 -120 {lab=code7b}
C {lab_pin.sym} 1420 -120 0 0 {name=l133 lab=code7b}
N 1600 -120 1580 -120 {lab=code6}
C {lab_pin.sym} 1580 -120 0 0 {name=l134 lab=code6}
N 1480 -120 1500 -120 {lab=vee}
C {lab_pin.sym} 1500 -120 0 1 {name=l135 lab=vee}
N 1640 -120 1660 -120 {lab=vee}
C {lab_pin.sym} 1660 -120 0 1 {name=l136 lab=vee}
N 1480 -90 1480 -60 {lab=t2}
N 1640 -90 1640 -60 {lab=t2}
N 1480 -60 1640 -60 {lab=t2}
N 1480 -60 1480 270 {lab=t2}
C {lab_wire.sym} 1480 100 0 0 {name=l137 lab=t2}
T {segments 3 and 4: u >= 96 and u >= 128} 1820 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -120 0 0 {name=MT3B7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -120 0 0 {name=MT3B6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -20 0 0 {name=MT3B5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 -150 1840 -200 {lab=sum}
N 2000 -150 2000 -200 {lab=sum}
N 1800 -120 1780 -120 {lab=code7b}
C {lab_pin.sym} 1780 -120 0 0 {name=l138 lab=code7b}
N 1960 -120 1940 -120 {lab=code6}
C {lab_pin.sym} 1940 -120 0 0 {name=l139 lab=code6}
N 1960 -20 1940 -20 {lab=code5}
C {lab_pin.sym} 1940 -20 0 0 {name=l140 lab=code5}
N 1840 -120 1860 -120 {lab=vee}
C {lab_pin.sym} 1860 -120 0 1 {name=l141 lab=vee}
N 2000 -120 2020 -120 {lab=vee}
C {lab_pin.sym} 2020 -120 0 1 {name=l142 lab=vee}
N 2000 -20 2020 -20 {lab=vee}
C {lab_pin.sym} 2020 -20 0 1 {name=l143 lab=vee}
N 2000 -90 2000 -50 {lab=t3a}
C {lab_wire.sym} 2000 -70 0 0 {name=l144 lab=t3a}
N 1840 -90 1840 40 {lab=t3}
N 2000 10 2000 40 {lab=t3}
N 1840 40 2000 40 {lab=t3}
N 1840 40 1840 270 {lab=t3}
C {lab_wire.sym} 1840 100 0 0 {name=l145 lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -120 0 0 {name=MT4B7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2200 -150 2200 -200 {lab=sum}
N 2160 -120 2140 -120 {lab=code7b}
C {lab_pin.sym} 2140 -120 0 0 {name=l146 lab=code7b}
N 2200 -120 2220 -120 {lab=vee}
C {lab_pin.sym} 2220 -120 0 1 {name=l147 lab=vee}
N 2200 -90 2200 270 {lab=t4}
C {lab_wire.sym} 2200 100 0 0 {name=l148 lab=t4}
T {segments 5, 6 and 7: u >= 160, 192 and 224} 2380 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -120 0 0 {name=MT5B7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -20 0 0 {name=MT5B6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -20 0 0 {name=MT5B5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 -150 2400 -200 {lab=sum}
N 2360 -120 2340 -120 {lab=code7b}
C {lab_pin.sym} 2340 -120 0 0 {name=l149 lab=code7b}
N 2360 -20 2340 -20 {lab=code6}
C {lab_pin.sym} 2340 -20 0 0 {name=l150 lab=code6}
N 2520 -20 2500 -20 {lab=code5}
C {lab_pin.sym} 2500 -20 0 0 {name=l151 lab=code5}
N 2400 -120 2420 -120 {lab=vee}
C {lab_pin.sym} 2420 -120 0 1 {name=l152 lab=vee}
N 2400 -20 2420 -20 {lab=vee}
C {lab_pin.sym} 2420 -20 0 1 {name=l153 lab=vee}
N 2560 -20 2580 -20 {lab=vee}
C {lab_pin.sym} 2580 -20 0 1 {name=l154 lab=vee}
N 2400 -90 2400 -70 {lab=t5a}
N 2400 -70 2400 -50 {lab=t5a}
N 2400 -70 2560 -70 {lab=t5a}
N 2560 -70 2560 -50 {lab=t5a}
C {lab_wire.sym} 2480 -70 0 0 {name=l155 lab=t5a}
N 2400 10 2400 40 {lab=t5}
N 2560 10 2560 40 {lab=t5}
N 2400 40 2560 40 {lab=t5}
N 2400 40 2400 270 {lab=t5}
C {lab_wire.sym} 2400 100 0 0 {name=l156 lab=t5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -120 0 0 {name=MT6B7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -20 0 0 {name=MT6B6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2760 -150 2760 -200 {lab=sum}
N 2720 -120 2700 -120 {lab=code7b}
C {lab_pin.sym} 2700 -120 0 0 {name=l157 lab=code7b}
N 2720 -20 2700 -20 {lab=code6}
C {lab_pin.sym} 2700 -20 0 0 {name=l158 lab=code6}
N 2760 -120 2780 -120 {lab=vee}
C {lab_pin.sym} 2780 -120 0 1 {name=l159 lab=vee}
N 2760 -20 2780 -20 {lab=vee}
C {lab_pin.sym} 2780 -20 0 1 {name=l160 lab=vee}
N 2760 -90 2760 -50 {lab=t6a}
C {lab_wire.sym} 2760 -70 0 0 {name=l161 lab=t6a}
N 2760 10 2760 270 {lab=t6}
C {lab_wire.sym} 2760 100 0 0 {name=l162 lab=t6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -120 0 0 {name=MT7B7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -20 0 0 {name=MT7B6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 80 0 0 {name=MT7B5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2960 -150 2960 -200 {lab=sum}
N 2920 -120 2900 -120 {lab=code7b}
C {lab_pin.sym} 2900 -120 0 0 {name=l163 lab=code7b}
N 2920 -20 2900 -20 {lab=code6}
C {lab_pin.sym} 2900 -20 0 0 {name=l164 lab=code6}
N 2920 80 2900 80 {lab=code5}
C {lab_pin.sym} 2900 80 0 0 {name=l165 lab=code5}
N 2960 -120 2980 -120 {lab=vee}
C {lab_pin.sym} 2980 -120 0 1 {name=l166 lab=vee}
N 2960 -20 2980 -20 {lab=vee}
C {lab_pin.sym} 2980 -20 0 1 {name=l167 lab=vee}
N 2960 80 2980 80 {lab=vee}
C {lab_pin.sym} 2980 80 0 1 {name=l168 lab=vee}
N 2960 -90 2960 -50 {lab=t7a}
C {lab_wire.sym} 2960 -70 0 0 {name=l169 lab=t7a}
N 2960 10 2960 50 {lab=t7b}
C {lab_wire.sym} 2960 30 0 0 {name=l170 lab=t7b}
N 2960 110 2960 270 {lab=t7}
C {lab_wire.sym} 2960 190 0 0 {name=l171 lab=t7}
T {segments: 32 units each, one device of 32 fingers} 940 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 300 0 0 {name=MS1 l=40u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 300 0 0 {name=MS2 l=40u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 300 0 0 {name=MS3 l=40u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 300 0 0 {name=MS4 l=40u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 300 0 0 {name=MS5 l=40u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 300 0 0 {name=MS6 l=40u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 300 0 0 {name=MS7 l=40u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
T {32 units} 970 380 0 0 0.25 0.25 {}
T {32 units} 1490 380 0 0 0.25 0.25 {}
T {32 units} 1850 380 0 0 0.25 0.25 {}
T {32 units} 2210 380 0 0 0.25 0.25 {}
T {32 units} 2410 380 0 0 0.25 0.25 {}
T {32 units} 2770 380 0 0 0.25 0.25 {}
T {32 units} 2970 380 0 0 0.25 0.25 {}
N 920 300 900 300 {lab=vu}
C {lab_pin.sym} 900 300 0 0 {name=l172 lab=vu}
N 1440 300 1420 300 {lab=vu}
C {lab_pin.sym} 1420 300 0 0 {name=l173 lab=vu}
N 1800 300 1780 300 {lab=vu}
C {lab_pin.sym} 1780 300 0 0 {name=l174 lab=vu}
N 2160 300 2140 300 {lab=vu}
C {lab_pin.sym} 2140 300 0 0 {name=l175 lab=vu}
N 2360 300 2340 300 {lab=vu}
C {lab_pin.sym} 2340 300 0 0 {name=l176 lab=vu}
N 2720 300 2700 300 {lab=vu}
C {lab_pin.sym} 2700 300 0 0 {name=l177 lab=vu}
N 2920 300 2900 300 {lab=vu}
C {lab_pin.sym} 2900 300 0 0 {name=l178 lab=vu}
N 960 300 960 330 {lab=vee}
N 960 330 960 360 {lab=vee}
C {lab_pin.sym} 960 360 3 1 {name=l179 lab=vee}
N 1480 300 1480 330 {lab=vee}
N 1480 330 1480 360 {lab=vee}
C {lab_pin.sym} 1480 360 3 1 {name=l180 lab=vee}
N 1840 300 1840 330 {lab=vee}
N 1840 330 1840 360 {lab=vee}
C {lab_pin.sym} 1840 360 3 1 {name=l181 lab=vee}
N 2200 300 2200 330 {lab=vee}
N 2200 330 2200 360 {lab=vee}
C {lab_pin.sym} 2200 360 3 1 {name=l182 lab=vee}
N 2400 300 2400 330 {lab=vee}
N 2400 330 2400 360 {lab=vee}
C {lab_pin.sym} 2400 360 3 1 {name=l183 lab=vee}
N 2760 300 2760 330 {lab=vee}
N 2760 330 2760 360 {lab=vee}
C {lab_pin.sym} 2760 360 3 1 {name=l184 lab=vee}
N 2960 300 2960 330 {lab=vee}
N 2960 330 2960 360 {lab=vee}
C {lab_pin.sym} 2960 360 3 1 {name=l185 lab=vee}
T {cascode into the 2.5 V side} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -300 0 0 {name=MK l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate at vdd_lv: sum stays
one Vgs under 1.26 V, and
falls with vdd_lv} 1760 -370 0 0 0.25 0.25 {}
N 1680 -300 1660 -300 {lab=vdd_lv}
C {lab_pin.sym} 1660 -300 0 0 {name=l186 lab=vdd_lv}
N 1720 -300 1740 -300 {lab=vee}
C {lab_pin.sym} 1740 -300 0 1 {name=l187 lab=vee}
N 1720 -270 1720 -200 {lab=sum}
T {source mirror, 1:1, 32u x 8u a side} 1640 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -560 0 1 {name=MPD l=8u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -560 0 0 {name=MPO l=8u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: Vsg 1.3 V at 16 uA and
ss_cold leaves MK and MPO
saturated; 0.1% sigma} 2040 -540 0 0 0.25 0.25 {}
N 1720 -590 1720 -630 {lab=vcc}
C {lab_pin.sym} 1720 -630 3 0 {name=l188 lab=vcc}
N 1940 -590 1940 -630 {lab=vcc}
C {lab_pin.sym} 1940 -630 3 0 {name=l189 lab=vcc}
N 1720 -560 1680 -560 {lab=vcc}
C {lab_pin.sym} 1680 -560 0 0 {name=l190 lab=vcc}
N 1940 -560 1980 -560 {lab=vcc}
C {lab_pin.sym} 1980 -560 0 1 {name=l191 lab=vcc}
N 1760 -560 1830 -560 {lab=dp}
N 1830 -560 1900 -560 {lab=dp}
N 1830 -560 1830 -460 {lab=dp}
N 1830 -460 1720 -460 {lab=dp}
N 1720 -330 1720 -460 {lab=dp}
N 1720 -460 1720 -530 {lab=dp}
C {lab_wire.sym} 1780 -460 0 0 {name=l192 lab=dp}
N 1940 -530 1940 -420 {lab=out}
N 1940 -420 3220 -420 {lab=out}
N 3220 -420 3400 -420 {lab=out}
T {fixed sink, 128 units} 3100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -300 0 0 {name=MKF l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode like MK:
Vds like the DAC units'} 3260 -370 0 0 0.25 0.25 {}
N 3180 -300 3160 -300 {lab=vdd_lv}
C {lab_pin.sym} 3160 -300 0 0 {name=l193 lab=vdd_lv}
N 3220 -300 3240 -300 {lab=vee}
C {lab_pin.sym} 3240 -300 0 1 {name=l194 lab=vee}
N 3220 -330 3220 -420 {lab=out}
N 3220 -270 3220 270 {lab=df}
C {lab_wire.sym} 3220 100 0 0 {name=l195 lab=df}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 300 0 0 {name=MUF l=40u w=128u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
T {128 units, always on} 3250 380 0 0 0.25 0.25 {}
N 3180 300 3160 300 {lab=vu}
C {lab_pin.sym} 3160 300 0 0 {name=l196 lab=vu}
N 3220 300 3220 330 {lab=vee}
N 3220 330 3220 360 {lab=vee}
C {lab_pin.sym} 3220 360 3 1 {name=l197 lab=vee}
T {estimated wire loads} 200 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 620 0 0 {name=CWOUT model=cparasitic C=10f spiceprefix=X}
T {route to the
detector's output} 210 660 0 0 0.25 0.25 {}
N 200 590 200 560 {lab=out}
C {lab_pin.sym} 200 560 3 0 {name=l198 lab=out}
N 200 650 200 680 {lab=vee}
C {lab_pin.sym} 200 680 3 1 {name=l199 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 400 620 0 0 {name=CWSUM model=cparasitic C=15f spiceprefix=X}
T {bus over
the segments} 410 660 0 0 0.25 0.25 {}
N 400 590 400 560 {lab=sum}
C {lab_pin.sym} 400 560 3 0 {name=l200 lab=sum}
N 400 650 400 680 {lab=vee}
C {lab_pin.sym} 400 680 3 1 {name=l201 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 600 620 0 0 {name=CWVU model=cparasitic C=20f spiceprefix=X}
T {gate line
under the units} 610 660 0 0 0.25 0.25 {}
N 600 590 600 560 {lab=vu}
C {lab_pin.sym} 600 560 3 0 {name=l202 lab=vu}
N 600 650 600 680 {lab=vee}
C {lab_pin.sym} 600 680 3 1 {name=l203 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 800 620 0 0 {name=CWDP model=cparasitic C=3f spiceprefix=X}
T {mirror gates} 810 660 0 0 0.25 0.25 {}
N 800 590 800 560 {lab=dp}
C {lab_pin.sym} 800 560 3 0 {name=l204 lab=dp}
N 800 650 800 680 {lab=vee}
C {lab_pin.sym} 800 680 3 1 {name=l205 lab=vee}
