v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide by four} -600 -340 0 0 0.5 0.5 {}
T {Johnson counter a, b: 00, 10, 11, 01; clk_par = b} 100 -260 0 0 0.3 0.3 {}
T {clk_word toggles as clk_par rises: its flip-flop is clocked
by tg_n, which rises with clk in state a=1 b=0} 900 220 0 0 0.3 0.3 {}
T {load, the word clock of all eight deserialisers, gated here once:
high while clk is low in state a=0 b=1. a and b move only while clk is
high, so the gate needs no latch and cannot glitch} 1100 840 0 0 0.3 0.3 {}
T {local clock and reset} -600 380 0 0 0.3 0.3 {}
C {ipin.sym} -600 500 0 0 {name=p0 lab=clk}
C {ipin.sym} -600 800 0 0 {name=p1 lab=rst}
C {opin.sym} 1400 980 0 0 {name=p2 lab=load}
C {opin.sym} 1400 -20 0 0 {name=p3 lab=clk_par}
C {opin.sym} 1800 620 0 0 {name=p4 lab=clk_word}
C {iopin.sym} -600 1000 0 1 {name=p5 lab=vdd_lv}
C {iopin.sym} -600 1040 0 1 {name=p6 lab=vee}
N -600 500 -560 500 {lab=clk}
N -560 500 -500 500 {lab=clk}
C {sg13g2_pr/cap_cpara.sym} -560 530 0 0 {name=cw_clk model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -560 560 0 1 {name=l0 lab=vee}
T {input wire} -620 570 0 0 0.25 0.25 {}
N -500 440 -500 500 {lab=clk}
N -500 500 -500 560 {lab=clk}
N -500 440 -460 440 {lab=clk}
N -500 560 -460 560 {lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 440 0 0 {name=MPC1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 560 0 0 {name=MNC1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ckb: three flip-flops, two gates
and the ck inverter, 12 fF} -480 310 0 0 0.2 0.2 {}
N -420 410 -420 390 {lab=vdd_lv}
C {lab_pin.sym} -420 390 0 1 {name=l1 lab=vdd_lv}
N -420 440 -380 440 {lab=vdd_lv}
C {lab_pin.sym} -380 440 0 1 {name=l2 lab=vdd_lv}
N -420 560 -380 560 {lab=vee}
C {lab_pin.sym} -380 560 0 1 {name=l3 lab=vee}
N -420 590 -420 610 {lab=vee}
C {lab_pin.sym} -420 610 0 1 {name=l4 lab=vee}
N -420 470 -420 500 {lab=ckb}
N -420 500 -420 530 {lab=ckb}
N -420 500 -340 500 {lab=ckb}
N -340 500 -300 500 {lab=ckb}
C {lab_wire.sym} -340 500 0 0 {name=l5 lab=ckb}
C {sg13g2_pr/cap_cpara.sym} -340 530 0 0 {name=cw_ckb model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -340 560 0 1 {name=l6 lab=vee}
T {local} -330 570 0 0 0.25 0.25 {}
N -300 440 -300 500 {lab=ckb}
N -300 500 -300 560 {lab=ckb}
N -300 440 -260 440 {lab=ckb}
N -300 560 -260 560 {lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 440 0 0 {name=MPC2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 560 0 0 {name=MNC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ck: two flip-flops, 6 fF} -280 340 0 0 0.2 0.2 {}
N -220 410 -220 390 {lab=vdd_lv}
C {lab_pin.sym} -220 390 0 1 {name=l7 lab=vdd_lv}
N -220 440 -180 440 {lab=vdd_lv}
C {lab_pin.sym} -180 440 0 1 {name=l8 lab=vdd_lv}
N -220 560 -180 560 {lab=vee}
C {lab_pin.sym} -180 560 0 1 {name=l9 lab=vee}
N -220 590 -220 610 {lab=vee}
C {lab_pin.sym} -220 610 0 1 {name=l10 lab=vee}
N -220 470 -220 500 {lab=ck}
N -220 500 -220 530 {lab=ck}
N -220 500 -140 500 {lab=ck}
N -140 500 -80 500 {lab=ck}
C {lab_pin.sym} -80 500 0 1 {name=l11 lab=ck}
C {sg13g2_pr/cap_cpara.sym} -140 530 0 0 {name=cw_ck model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -140 560 0 1 {name=l12 lab=vee}
T {local} -130 570 0 0 0.25 0.25 {}
N -600 800 -560 800 {lab=rst}
N -560 800 -500 800 {lab=rst}
C {lab_wire.sym} -560 800 0 0 {name=l13 lab=rst}
C {sg13g2_pr/cap_cpara.sym} -560 830 0 0 {name=cw_rst model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -560 860 0 1 {name=l14 lab=vee}
T {input wire} -620 870 0 0 0.25 0.25 {}
N -500 740 -500 800 {lab=rst}
N -500 800 -500 860 {lab=rst}
N -500 740 -460 740 {lab=rst}
N -500 860 -460 860 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 740 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 860 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rst_n: six gates, not timed} -480 650 0 0 0.2 0.2 {}
N -420 710 -420 690 {lab=vdd_lv}
C {lab_pin.sym} -420 690 0 1 {name=l15 lab=vdd_lv}
N -420 740 -380 740 {lab=vdd_lv}
C {lab_pin.sym} -380 740 0 1 {name=l16 lab=vdd_lv}
N -420 860 -380 860 {lab=vee}
C {lab_pin.sym} -380 860 0 1 {name=l17 lab=vee}
N -420 890 -420 910 {lab=vee}
C {lab_pin.sym} -420 910 0 1 {name=l18 lab=vee}
N -420 770 -420 800 {lab=rst_n}
N -420 800 -420 830 {lab=rst_n}
N -420 800 -340 800 {lab=rst_n}
C {lab_pin.sym} -340 800 0 1 {name=l19 lab=rst_n}
N 940 -20 940 -160 {lab=b_n}
N 940 -160 100 -160 {lab=b_n}
N 100 -160 100 -20 {lab=b_n}
N 100 -20 140 -20 {lab=b_n}
C {lab_wire.sym} 940 -160 0 0 {name=l20 lab=b_n}
C {cells/dffr_c2mos.sym} 200 0 0 0 {name=xa}
C {lab_pin.sym} 140 10 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 140 30 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 140 50 0 0 {name=l23 lab=vee}
C {lab_pin.sym} 180 80 0 0 {name=l24 lab=rst}
C {lab_pin.sym} 220 80 0 1 {name=l25 lab=rst_n}
C {lab_pin.sym} 200 -60 0 1 {name=l26 lab=vdd_lv}
T {stage a, takes b_n} 150 -90 0 0 0.25 0.25 {}
N 260 -20 400 -20 {lab=a}
N 400 -20 540 -20 {lab=a}
C {lab_wire.sym} 400 -20 0 0 {name=l27 lab=a}
C {sg13g2_pr/cap_cpara.sym} 400 10 0 0 {name=cw_a model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 40 0 1 {name=l28 lab=vee}
T {local} 410 50 0 0 0.25 0.25 {}
C {cells/dffr_c2mos.sym} 600 0 0 0 {name=xb}
C {lab_pin.sym} 540 10 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 540 30 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 540 50 0 0 {name=l31 lab=vee}
C {lab_pin.sym} 580 80 0 0 {name=l32 lab=rst}
C {lab_pin.sym} 620 80 0 1 {name=l33 lab=rst_n}
C {lab_pin.sym} 600 -60 0 1 {name=l34 lab=vdd_lv}
T {stage b, clk_par} 550 -90 0 0 0.25 0.25 {}
N 660 -20 720 -20 {lab=b}
N 720 -20 760 -20 {lab=b}
C {lab_wire.sym} 720 -20 0 0 {name=l35 lab=b}
C {sg13g2_pr/cap_cpara.sym} 720 10 0 0 {name=cw_b model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 40 0 1 {name=l36 lab=vee}
T {local} 730 50 0 0 0.25 0.25 {}
N 760 -80 760 -20 {lab=b}
N 760 -20 760 40 {lab=b}
N 760 -80 800 -80 {lab=b}
N 760 40 800 40 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -80 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 40 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {b_n: small, the output
inverter buffers clk_par} 870 60 0 0 0.2 0.2 {}
N 840 -110 840 -130 {lab=vdd_lv}
C {lab_pin.sym} 840 -130 0 1 {name=l37 lab=vdd_lv}
N 840 -80 880 -80 {lab=vdd_lv}
C {lab_pin.sym} 880 -80 0 1 {name=l38 lab=vdd_lv}
N 840 40 880 40 {lab=vee}
C {lab_pin.sym} 880 40 0 1 {name=l39 lab=vee}
N 840 70 840 90 {lab=vee}
C {lab_pin.sym} 840 90 0 1 {name=l40 lab=vee}
N 840 -50 840 -20 {lab=b_n}
N 840 -20 840 10 {lab=b_n}
N 840 -20 940 -20 {lab=b_n}
N 940 -20 1000 -20 {lab=b_n}
N 1000 -80 1000 -20 {lab=b_n}
N 1000 -20 1000 40 {lab=b_n}
N 1000 -80 1040 -80 {lab=b_n}
N 1000 40 1040 40 {lab=b_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -80 0 0 {name=MPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 40 0 0 {name=MNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clk_par: 30 fF of wire
and gearbox} 1110 60 0 0 0.2 0.2 {}
N 1080 -110 1080 -130 {lab=vdd_lv}
C {lab_pin.sym} 1080 -130 0 1 {name=l41 lab=vdd_lv}
N 1080 -80 1120 -80 {lab=vdd_lv}
C {lab_pin.sym} 1120 -80 0 1 {name=l42 lab=vdd_lv}
N 1080 40 1120 40 {lab=vee}
C {lab_pin.sym} 1120 40 0 1 {name=l43 lab=vee}
N 1080 70 1080 90 {lab=vee}
C {lab_pin.sym} 1080 90 0 1 {name=l44 lab=vee}
N 1080 -50 1080 -20 {lab=clk_par}
N 1080 -20 1080 10 {lab=clk_par}
N 1080 -20 1300 -20 {lab=clk_par}
N 1300 -20 1400 -20 {lab=clk_par}
C {sg13g2_pr/cap_cpara.sym} 1300 10 0 0 {name=cw_clk_par model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 40 0 1 {name=l45 lab=vee}
T {output wire} 1310 50 0 0 0.25 0.25 {}
N 260 250 300 250 {lab=a}
C {lab_pin.sym} 260 250 0 0 {name=l46 lab=a}
N 300 190 300 250 {lab=a}
N 300 250 300 310 {lab=a}
N 300 190 340 190 {lab=a}
N 300 310 340 310 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 190 0 0 {name=MPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 310 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a_n: one gate} 410 330 0 0 0.2 0.2 {}
N 380 160 380 140 {lab=vdd_lv}
C {lab_pin.sym} 380 140 0 1 {name=l47 lab=vdd_lv}
N 380 190 420 190 {lab=vdd_lv}
C {lab_pin.sym} 420 190 0 1 {name=l48 lab=vdd_lv}
N 380 310 420 310 {lab=vee}
C {lab_pin.sym} 420 310 0 1 {name=l49 lab=vee}
N 380 340 380 360 {lab=vee}
C {lab_pin.sym} 380 360 0 1 {name=l50 lab=vee}
N 380 220 380 250 {lab=a_n}
N 380 250 380 280 {lab=a_n}
N 380 250 460 250 {lab=a_n}
C {lab_pin.sym} 460 250 0 1 {name=l51 lab=a_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=MPT1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 420 0 0 {name=l52 lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 420 0 0 {name=MPT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l53 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 420 0 0 {name=MPT3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 420 0 0 {name=l54 lab=b_n}
T {nand3 pull-ups, one at a time} 520 360 0 0 0.2 0.2 {}
N 540 390 540 370 {lab=vdd_lv}
C {lab_pin.sym} 540 370 0 1 {name=l55 lab=vdd_lv}
N 540 420 580 420 {lab=vdd_lv}
C {lab_pin.sym} 580 420 0 1 {name=l56 lab=vdd_lv}
N 660 390 660 370 {lab=vdd_lv}
C {lab_pin.sym} 660 370 0 1 {name=l57 lab=vdd_lv}
N 660 420 700 420 {lab=vdd_lv}
C {lab_pin.sym} 700 420 0 1 {name=l58 lab=vdd_lv}
N 780 390 780 370 {lab=vdd_lv}
C {lab_pin.sym} 780 370 0 1 {name=l59 lab=vdd_lv}
N 780 420 820 420 {lab=vdd_lv}
C {lab_pin.sym} 820 420 0 1 {name=l60 lab=vdd_lv}
N 540 450 540 480 {lab=tg_n}
N 660 450 660 480 {lab=tg_n}
N 780 450 780 480 {lab=tg_n}
N 540 480 660 480 {lab=tg_n}
N 660 480 780 480 {lab=tg_n}
N 780 480 780 510 {lab=tg_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 540 0 0 {name=MNT1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 540 0 0 {name=l61 lab=ckb}
T {nand3 pull-down, three in series} 830 630 0 0 0.2 0.2 {}
N 780 540 820 540 {lab=vee}
C {lab_pin.sym} 820 540 0 1 {name=l62 lab=vee}
N 780 570 780 590 {lab=tz1}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 620 0 0 {name=MNT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 620 0 0 {name=l63 lab=a}
N 780 620 820 620 {lab=vee}
C {lab_pin.sym} 820 620 0 1 {name=l64 lab=vee}
N 780 650 780 670 {lab=tz2}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 700 0 0 {name=MNT3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 700 0 0 {name=l65 lab=b_n}
N 780 700 820 700 {lab=vee}
C {lab_pin.sym} 820 700 0 1 {name=l66 lab=vee}
N 780 730 780 750 {lab=vee}
C {lab_pin.sym} 780 750 0 1 {name=l67 lab=vee}
N 780 480 860 480 {lab=tg_n}
N 860 480 900 480 {lab=tg_n}
C {lab_wire.sym} 860 480 0 0 {name=l68 lab=tg_n}
N 900 420 900 480 {lab=tg_n}
N 900 480 900 540 {lab=tg_n}
N 900 420 940 420 {lab=tg_n}
N 900 540 940 540 {lab=tg_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 420 0 0 {name=MPG l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 540 0 0 {name=MNG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tg: one flip-flop} 1010 560 0 0 0.2 0.2 {}
N 980 390 980 370 {lab=vdd_lv}
C {lab_pin.sym} 980 370 0 1 {name=l69 lab=vdd_lv}
N 980 420 1020 420 {lab=vdd_lv}
C {lab_pin.sym} 1020 420 0 1 {name=l70 lab=vdd_lv}
N 980 540 1020 540 {lab=vee}
C {lab_pin.sym} 1020 540 0 1 {name=l71 lab=vee}
N 980 570 980 590 {lab=vee}
C {lab_pin.sym} 980 590 0 1 {name=l72 lab=vee}
N 980 450 980 480 {lab=tg}
N 980 480 980 510 {lab=tg}
N 980 480 1040 480 {lab=tg}
C {lab_pin.sym} 1040 480 0 1 {name=l73 lab=tg}
N 1480 620 1480 800 {lab=c_n}
N 1480 800 1100 800 {lab=c_n}
N 1100 800 1100 620 {lab=c_n}
N 1100 620 1140 620 {lab=c_n}
C {cells/dffr_c2mos.sym} 1200 640 0 0 {name=xc}
C {lab_pin.sym} 1140 650 0 0 {name=l74 lab=tg_n}
C {lab_pin.sym} 1140 670 0 0 {name=l75 lab=tg}
C {lab_pin.sym} 1140 690 0 0 {name=l76 lab=vee}
C {lab_pin.sym} 1180 720 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 1220 720 0 1 {name=l78 lab=rst_n}
C {lab_pin.sym} 1200 580 0 1 {name=l79 lab=vdd_lv}
T {stage c, toggles} 1150 550 0 0 0.25 0.25 {}
N 1260 620 1290 620 {lab=c}
N 1290 620 1320 620 {lab=c}
C {lab_wire.sym} 1290 620 0 0 {name=l80 lab=c}
N 1320 560 1320 620 {lab=c}
N 1320 620 1320 680 {lab=c}
N 1320 560 1360 560 {lab=c}
N 1320 680 1360 680 {lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 560 0 0 {name=MPN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 680 0 0 {name=MNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c_n: small, as b_n} 1420 470 0 0 0.2 0.2 {}
N 1400 530 1400 510 {lab=vdd_lv}
C {lab_pin.sym} 1400 510 0 1 {name=l81 lab=vdd_lv}
N 1400 560 1440 560 {lab=vdd_lv}
C {lab_pin.sym} 1440 560 0 1 {name=l82 lab=vdd_lv}
N 1400 680 1440 680 {lab=vee}
C {lab_pin.sym} 1440 680 0 1 {name=l83 lab=vee}
N 1400 710 1400 730 {lab=vee}
C {lab_pin.sym} 1400 730 0 1 {name=l84 lab=vee}
N 1400 590 1400 620 {lab=c_n}
N 1400 620 1400 650 {lab=c_n}
N 1400 620 1480 620 {lab=c_n}
N 1480 620 1540 620 {lab=c_n}
C {lab_wire.sym} 1480 800 0 0 {name=l85 lab=c_n}
N 1540 560 1540 620 {lab=c_n}
N 1540 620 1540 680 {lab=c_n}
N 1540 560 1580 560 {lab=c_n}
N 1540 680 1580 680 {lab=c_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 560 0 0 {name=MPW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 680 0 0 {name=MNW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clk_word: 30 fF of wire
and gearbox} 1640 470 0 0 0.2 0.2 {}
N 1620 530 1620 510 {lab=vdd_lv}
C {lab_pin.sym} 1620 510 0 1 {name=l86 lab=vdd_lv}
N 1620 560 1660 560 {lab=vdd_lv}
C {lab_pin.sym} 1660 560 0 1 {name=l87 lab=vdd_lv}
N 1620 680 1660 680 {lab=vee}
C {lab_pin.sym} 1660 680 0 1 {name=l88 lab=vee}
N 1620 710 1620 730 {lab=vee}
C {lab_pin.sym} 1620 730 0 1 {name=l89 lab=vee}
N 1620 590 1620 620 {lab=clk_word}
N 1620 620 1620 650 {lab=clk_word}
N 1620 620 1720 620 {lab=clk_word}
N 1720 620 1800 620 {lab=clk_word}
C {sg13g2_pr/cap_cpara.sym} 1720 650 0 0 {name=cw_clk_word model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1720 680 0 1 {name=l90 lab=vee}
T {output wire} 1730 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 920 0 0 {name=MPL1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 920 0 0 {name=l91 lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 920 0 0 {name=MPL2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 920 0 0 {name=l92 lab=a_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 920 0 0 {name=MPL3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 920 0 0 {name=l93 lab=b}
T {nand3 pull-ups} 520 860 0 0 0.2 0.2 {}
N 540 890 540 870 {lab=vdd_lv}
C {lab_pin.sym} 540 870 0 1 {name=l94 lab=vdd_lv}
N 540 920 580 920 {lab=vdd_lv}
C {lab_pin.sym} 580 920 0 1 {name=l95 lab=vdd_lv}
N 660 890 660 870 {lab=vdd_lv}
C {lab_pin.sym} 660 870 0 1 {name=l96 lab=vdd_lv}
N 660 920 700 920 {lab=vdd_lv}
C {lab_pin.sym} 700 920 0 1 {name=l97 lab=vdd_lv}
N 780 890 780 870 {lab=vdd_lv}
C {lab_pin.sym} 780 870 0 1 {name=l98 lab=vdd_lv}
N 780 920 820 920 {lab=vdd_lv}
C {lab_pin.sym} 820 920 0 1 {name=l99 lab=vdd_lv}
N 540 950 540 980 {lab=ld_n}
N 660 950 660 980 {lab=ld_n}
N 780 950 780 980 {lab=ld_n}
N 540 980 660 980 {lab=ld_n}
N 660 980 780 980 {lab=ld_n}
N 780 980 780 1010 {lab=ld_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1040 0 0 {name=MNL1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1040 0 0 {name=l100 lab=ckb}
T {nand3 pull-down, 1.2 um: the
falling ld_n starts the load} 820 1060 0 0 0.2 0.2 {}
N 780 1040 820 1040 {lab=vee}
C {lab_pin.sym} 820 1040 0 1 {name=l101 lab=vee}
N 780 1070 780 1090 {lab=lz1}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1120 0 0 {name=MNL2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1120 0 0 {name=l102 lab=a_n}
N 780 1120 820 1120 {lab=vee}
C {lab_pin.sym} 820 1120 0 1 {name=l103 lab=vee}
N 780 1150 780 1170 {lab=lz2}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1200 0 0 {name=MNL3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1200 0 0 {name=l104 lab=b}
N 780 1200 820 1200 {lab=vee}
C {lab_pin.sym} 820 1200 0 1 {name=l105 lab=vee}
N 780 1230 780 1250 {lab=vee}
C {lab_pin.sym} 780 1250 0 1 {name=l106 lab=vee}
N 780 980 860 980 {lab=ld_n}
N 860 980 900 980 {lab=ld_n}
C {lab_wire.sym} 860 980 0 0 {name=l107 lab=ld_n}
N 900 920 900 980 {lab=ld_n}
N 900 980 900 1040 {lab=ld_n}
N 900 920 940 920 {lab=ld_n}
N 900 1040 940 1040 {lab=ld_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 920 0 0 {name=MPD l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MND l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load driver: eight deserialisers,
120 fF with their wires, and 20 fF} 1010 1070 0 0 0.2 0.2 {}
N 980 890 980 870 {lab=vdd_lv}
C {lab_pin.sym} 980 870 0 1 {name=l108 lab=vdd_lv}
N 980 920 1020 920 {lab=vdd_lv}
C {lab_pin.sym} 1020 920 0 1 {name=l109 lab=vdd_lv}
N 980 1040 1020 1040 {lab=vee}
C {lab_pin.sym} 1020 1040 0 1 {name=l110 lab=vee}
N 980 1070 980 1090 {lab=vee}
C {lab_pin.sym} 980 1090 0 1 {name=l111 lab=vee}
N 980 950 980 980 {lab=load}
N 980 980 980 1010 {lab=load}
N 980 980 1300 980 {lab=load}
N 1300 980 1400 980 {lab=load}
C {sg13g2_pr/cap_cpara.sym} 1300 1010 0 0 {name=cw_load model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 1040 0 1 {name=l112 lab=vee}
T {wire to 8
deserialisers} 1310 1050 0 0 0.25 0.25 {}
T {half the pmos} -400 615 0 0 0.2 0.2 {}
T {half the pmos} -200 615 0 0 0.2 0.2 {}
T {half the pmos} -400 915 0 0 0.2 0.2 {}
T {twice the nmos} 860 -160 0 0 0.2 0.2 {}
T {twice the nmos} 1100 -160 0 0 0.2 0.2 {}
T {twice the nmos} 400 120 0 0 0.2 0.2 {}
T {as MPT1} 610 455 0 0 0.2 0.2 {}
T {as MPT1} 730 455 0 0 0.2 0.2 {}
T {as MNT1} 800 645 0 0 0.2 0.2 {}
T {as MNT1} 800 725 0 0 0.2 0.2 {}
T {twice the nmos} 1000 345 0 0 0.2 0.2 {}
T {half the pmos} 1420 740 0 0 0.2 0.2 {}
T {half the pmos} 1640 740 0 0 0.2 0.2 {}
T {as MPL1} 610 955 0 0 0.2 0.2 {}
T {as MPL1} 730 955 0 0 0.2 0.2 {}
T {as MNL1} 800 1145 0 0 0.2 0.2 {}
T {as MNL1} 800 1225 0 0 0.2 0.2 {}
T {twice the nmos, two fingers} 1010 860 0 0 0.2 0.2 {}
