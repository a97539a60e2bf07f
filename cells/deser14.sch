v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:4 deserialiser} -400 -240 0 0 0.5 0.5 {}
T {shift register on the local clock, rising edge} -60 -140 0 0 0.3 0.3 {}
T {word register: latches on the shift register's master nodes, open while load, the gated
clock from clkdiv4, is high: once in four clock periods, while clk is low after the fourth bit is in} 240 120 0 0 0.3 0.3 {}
T {a weak keeper on each word bit: load stays low through clkdiv4's reset
and the bias wait, microseconds in which a bare clocked inverter's output floats} 1560 120 0 0 0.2 0.2 {}
T {q0 oldest} 1800 760 0 0 0.25 0.25 {}
T {local clock and load} -400 660 0 0 0.3 0.3 {}
T {no reset: the logic frames the word, and every node is written within four clock periods} -400 -190 0 0 0.25 0.25 {}
C {ipin.sym} -400 -20 0 0 {name=p0 lab=d}
C {ipin.sym} -400 800 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 1040 0 0 {name=p2 lab=load}
C {opin.sym} 1960 220 0 0 {name=p3 lab=q3}
C {opin.sym} 1960 380 0 0 {name=p4 lab=q2}
C {opin.sym} 1960 540 0 0 {name=p5 lab=q1}
C {opin.sym} 1960 700 0 0 {name=p6 lab=q0}
C {iopin.sym} -400 1200 0 1 {name=p7 lab=vdd_lv}
C {iopin.sym} -400 1240 0 1 {name=p8 lab=vee}
N -400 -20 -300 -20 {lab=d}
N -300 -20 -60 -20 {lab=d}
C {sg13g2_pr/cap_cpara.sym} -300 10 0 0 {name=cw_d model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -300 40 0 1 {name=l0 lab=vee}
T {input wire} -320 50 0 0 0.25 0.25 {}
C {cells/dff_c2mos.sym} 0 0 0 0 {name=xs0}
C {lab_pin.sym} -60 10 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -60 30 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 60 20 0 1 {name=l1m lab=m0}
C {lab_pin.sym} 0 -60 0 1 {name=l3 lab=vdd_lv}
C {lab_pin.sym} 0 60 0 1 {name=l4 lab=vee}
T {stage 0, newest bit} -40 -90 0 0 0.25 0.25 {}
N 60 -20 200 -20 {lab=s0}
N 200 -20 260 -20 {lab=s0}
N 260 -20 340 -20 {lab=s0}
C {lab_wire.sym} 200 -20 0 0 {name=l5 lab=s0}
C {sg13g2_pr/cap_cpara.sym} 260 10 0 0 {name=cw_s0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 260 40 0 1 {name=l6 lab=vee}
T {to next stage} 215 60 0 0 0.25 0.25 {}
C {cells/dff_c2mos.sym} 400 0 0 0 {name=xs1}
C {lab_pin.sym} 340 10 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 340 30 0 0 {name=l8 lab=ckb}
C {lab_pin.sym} 460 20 0 1 {name=l7m lab=m1}
C {lab_pin.sym} 400 -60 0 1 {name=l9 lab=vdd_lv}
C {lab_pin.sym} 400 60 0 1 {name=l10 lab=vee}
T {stage 1} 360 -90 0 0 0.25 0.25 {}
N 460 -20 600 -20 {lab=s1}
N 600 -20 660 -20 {lab=s1}
N 660 -20 740 -20 {lab=s1}
C {lab_wire.sym} 600 -20 0 0 {name=l11 lab=s1}
C {sg13g2_pr/cap_cpara.sym} 660 10 0 0 {name=cw_s1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 660 40 0 1 {name=l12 lab=vee}
T {to next stage} 615 60 0 0 0.25 0.25 {}
C {cells/dff_c2mos.sym} 800 0 0 0 {name=xs2}
C {lab_pin.sym} 740 10 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 740 30 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 860 20 0 1 {name=l13m lab=m2}
C {lab_pin.sym} 800 -60 0 1 {name=l15 lab=vdd_lv}
C {lab_pin.sym} 800 60 0 1 {name=l16 lab=vee}
T {stage 2} 760 -90 0 0 0.25 0.25 {}
N 860 -20 1000 -20 {lab=s2}
N 1000 -20 1060 -20 {lab=s2}
N 1060 -20 1140 -20 {lab=s2}
C {lab_wire.sym} 1000 -20 0 0 {name=l17 lab=s2}
C {sg13g2_pr/cap_cpara.sym} 1060 10 0 0 {name=cw_s2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1060 40 0 1 {name=l18 lab=vee}
T {to next stage} 1015 60 0 0 0.25 0.25 {}
C {cells/dff_c2mos.sym} 1200 0 0 0 {name=xs3}
C {lab_pin.sym} 1140 10 0 0 {name=l19 lab=ck}
C {lab_pin.sym} 1140 30 0 0 {name=l20 lab=ckb}
C {lab_pin.sym} 1260 20 0 1 {name=l19m lab=m3}
C {lab_pin.sym} 1200 -60 0 1 {name=l21 lab=vdd_lv}
C {lab_pin.sym} 1200 60 0 1 {name=l22 lab=vee}
T {stage 3, oldest bit} 1160 -90 0 0 0.25 0.25 {}
N 1260 -20 1400 -20 {lab=s3}
N 1400 -20 1460 -20 {lab=s3}
C {lab_wire.sym} 1400 -20 0 0 {name=l23 lab=s3}
C {sg13g2_pr/cap_cpara.sym} 1460 10 0 0 {name=cw_s3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1460 40 0 1 {name=l24 lab=vee}
T {to the last master} 1480 30 0 0 0.25 0.25 {}
N 1460 -20 1540 -20 {lab=s3}
C {cells/cinv_c2mos.sym} 1600 -20 0 0 {name=xm4}
C {lab_pin.sym} 1590 20 0 0 {name=l65 lab=ckb}
C {lab_pin.sym} 1590 -60 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1600 -80 0 1 {name=l67 lab=vdd_lv}
C {lab_pin.sym} 1600 40 0 1 {name=l68 lab=vee}
T {master node after the last stage, m4 = not s3 while ck is low} 1560 -120 0 0 0.25 0.25 {}
N 1660 -20 1720 -20 {lab=m4}
C {lab_pin.sym} 1720 -20 0 1 {name=l69 lab=m4}
C {cells/cinv_c2mos.sym} 300 220 0 0 {name=xq3}
C {lab_pin.sym} 240 220 0 0 {name=l25m lab=m1}
C {lab_pin.sym} 290 260 0 0 {name=l25 lab=load}
C {lab_pin.sym} 290 180 0 0 {name=l26 lab=ldb}
C {lab_pin.sym} 300 160 0 1 {name=l27 lab=vdd_lv}
C {lab_pin.sym} 300 280 0 1 {name=l28 lab=vee}
T {word bit 3} 260 310 0 0 0.25 0.25 {}
N 360 220 1650 220 {lab=q3}
N 1650 220 1800 220 {lab=q3}
N 1650 220 1650 300 {lab=q3}
C {cells/keeper.sym} 1700 300 0 0 {name=xk3}
C {lab_pin.sym} 1700 250 0 1 {name=l70 lab=vdd_lv}
C {lab_pin.sym} 1700 350 0 1 {name=l71 lab=vee}
N 1800 220 1960 220 {lab=q3}
C {cells/cinv_c2mos.sym} 700 380 0 0 {name=xq2}
C {lab_pin.sym} 640 380 0 0 {name=l29m lab=m2}
C {lab_pin.sym} 690 420 0 0 {name=l29 lab=load}
C {lab_pin.sym} 690 340 0 0 {name=l30 lab=ldb}
C {lab_pin.sym} 700 320 0 1 {name=l31 lab=vdd_lv}
C {lab_pin.sym} 700 440 0 1 {name=l32 lab=vee}
T {word bit 2} 660 470 0 0 0.25 0.25 {}
N 760 380 1650 380 {lab=q2}
N 1650 380 1800 380 {lab=q2}
N 1650 380 1650 460 {lab=q2}
C {cells/keeper.sym} 1700 460 0 0 {name=xk2}
C {lab_pin.sym} 1700 410 0 1 {name=l73 lab=vdd_lv}
C {lab_pin.sym} 1700 510 0 1 {name=l74 lab=vee}
N 1800 380 1960 380 {lab=q2}
C {cells/cinv_c2mos.sym} 1100 540 0 0 {name=xq1}
C {lab_pin.sym} 1040 540 0 0 {name=l33m lab=m3}
C {lab_pin.sym} 1090 580 0 0 {name=l33 lab=load}
C {lab_pin.sym} 1090 500 0 0 {name=l34 lab=ldb}
C {lab_pin.sym} 1100 480 0 1 {name=l35 lab=vdd_lv}
C {lab_pin.sym} 1100 600 0 1 {name=l36 lab=vee}
T {word bit 1} 1060 630 0 0 0.25 0.25 {}
N 1160 540 1650 540 {lab=q1}
N 1650 540 1800 540 {lab=q1}
N 1650 540 1650 620 {lab=q1}
C {cells/keeper.sym} 1700 620 0 0 {name=xk1}
C {lab_pin.sym} 1700 570 0 1 {name=l76 lab=vdd_lv}
C {lab_pin.sym} 1700 670 0 1 {name=l77 lab=vee}
N 1800 540 1960 540 {lab=q1}
C {cells/cinv_c2mos.sym} 1500 700 0 0 {name=xq0}
C {lab_pin.sym} 1440 700 0 0 {name=l37m lab=m4}
C {lab_pin.sym} 1490 740 0 0 {name=l37 lab=load}
C {lab_pin.sym} 1490 660 0 0 {name=l38 lab=ldb}
C {lab_pin.sym} 1500 640 0 1 {name=l39 lab=vdd_lv}
C {lab_pin.sym} 1500 760 0 1 {name=l40 lab=vee}
T {word bit 0} 1460 790 0 0 0.25 0.25 {}
N 1560 700 1650 700 {lab=q0}
N 1650 700 1800 700 {lab=q0}
N 1650 700 1650 780 {lab=q0}
C {cells/keeper.sym} 1700 780 0 0 {name=xk0}
C {lab_pin.sym} 1700 730 0 1 {name=l79 lab=vdd_lv}
C {lab_pin.sym} 1700 830 0 1 {name=l80 lab=vee}
N 1800 700 1960 700 {lab=q0}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=cw_q3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 280 0 1 {name=l41 lab=vee}
T {output wire} 1820 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 410 0 0 {name=cw_q2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 440 0 1 {name=l42 lab=vee}
T {output wire} 1820 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 570 0 0 {name=cw_q1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 600 0 1 {name=l43 lab=vee}
T {output wire} 1820 580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 730 0 0 {name=cw_q0 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 760 0 1 {name=l44 lab=vee}
T {output wire} 1820 740 0 0 0.25 0.25 {}
N -400 800 -300 800 {lab=clk}
N -300 800 -260 800 {lab=clk}
N -260 740 -260 800 {lab=clk}
N -260 800 -260 860 {lab=clk}
N -260 740 -220 740 {lab=clk}
N -260 860 -220 860 {lab=clk}
C {sg13g2_pr/cap_cpara.sym} -300 830 0 0 {name=cw_clk model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -300 860 0 1 {name=l45 lab=vee}
T {input wire} -360 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 740 0 0 {name=MPC1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 860 0 0 {name=MNC1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ckb: 17 fF, four flip-flops
and the ck inverter; the
converter's clk sees 2.4 um} -240 600 0 0 0.2 0.2 {}
N -180 710 -180 690 {lab=vdd_lv}
C {lab_pin.sym} -180 690 0 1 {name=l46 lab=vdd_lv}
N -180 740 -140 740 {lab=vdd_lv}
C {lab_pin.sym} -140 740 0 1 {name=l47 lab=vdd_lv}
N -180 860 -140 860 {lab=vee}
C {lab_pin.sym} -140 860 0 1 {name=l48 lab=vee}
N -180 890 -180 910 {lab=vee}
C {lab_pin.sym} -180 910 0 1 {name=l49 lab=vee}
N -180 770 -180 800 {lab=ckb}
N -180 800 -180 830 {lab=ckb}
N -180 800 -60 800 {lab=ckb}
N -60 800 0 800 {lab=ckb}
N 0 740 0 800 {lab=ckb}
N 0 800 0 860 {lab=ckb}
N 0 740 20 740 {lab=ckb}
N 0 860 20 860 {lab=ckb}
C {lab_wire.sym} -60 800 0 0 {name=l50 lab=ckb}
C {sg13g2_pr/cap_cpara.sym} -60 830 0 0 {name=cw_ckb model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -60 860 0 1 {name=l51 lab=vee}
T {clock to 4 flops} -120 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 740 0 0 {name=MPC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 860 0 0 {name=MNC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ck: 11 fF, four flip-flops;
fast, so ck lags ckb little} 70 600 0 0 0.2 0.2 {}
N 60 710 60 690 {lab=vdd_lv}
C {lab_pin.sym} 60 690 0 1 {name=l52 lab=vdd_lv}
N 60 740 100 740 {lab=vdd_lv}
C {lab_pin.sym} 100 740 0 1 {name=l53 lab=vdd_lv}
N 60 860 100 860 {lab=vee}
C {lab_pin.sym} 100 860 0 1 {name=l54 lab=vee}
N 60 890 60 910 {lab=vee}
C {lab_pin.sym} 60 910 0 1 {name=l55 lab=vee}
N 60 770 60 800 {lab=ck}
N 60 800 60 830 {lab=ck}
N 60 800 160 800 {lab=ck}
N 160 800 220 800 {lab=ck}
C {lab_pin.sym} 220 800 0 1 {name=l56 lab=ck}
C {sg13g2_pr/cap_cpara.sym} 160 830 0 0 {name=cw_ck model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 160 860 0 1 {name=l57 lab=vee}
T {clock to 4 flops} 120 880 0 0 0.25 0.25 {}
N -400 1040 -300 1040 {lab=load}
N -300 1040 -260 1040 {lab=load}
N -260 980 -260 1040 {lab=load}
N -260 1040 -260 1100 {lab=load}
N -260 980 -220 980 {lab=load}
N -260 1100 -220 1100 {lab=load}
C {sg13g2_pr/cap_cpara.sym} -300 1070 0 0 {name=cw_load model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -300 1100 0 1 {name=l58 lab=vee}
T {input wire} -360 1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 980 0 0 {name=MPL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1100 0 0 {name=MNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ldb: 15 fF, the four word
latches' 1.6 um clock devices} -100 930 0 0 0.2 0.2 {}
N -180 950 -180 930 {lab=vdd_lv}
C {lab_pin.sym} -180 930 0 1 {name=l59 lab=vdd_lv}
N -180 980 -140 980 {lab=vdd_lv}
C {lab_pin.sym} -140 980 0 1 {name=l60 lab=vdd_lv}
N -180 1100 -140 1100 {lab=vee}
C {lab_pin.sym} -140 1100 0 1 {name=l61 lab=vee}
N -180 1130 -180 1150 {lab=vee}
C {lab_pin.sym} -180 1150 0 1 {name=l62 lab=vee}
N -180 1010 -180 1040 {lab=ldb}
N -180 1040 -180 1070 {lab=ldb}
N -180 1040 -60 1040 {lab=ldb}
N -60 1040 0 1040 {lab=ldb}
C {lab_pin.sym} 0 1040 0 1 {name=l63 lab=ldb}
C {sg13g2_pr/cap_cpara.sym} -60 1070 0 0 {name=cw_ldb model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -60 1100 0 1 {name=l64 lab=vee}
T {clock to 4 flops} -120 1120 0 0 0.25 0.25 {}
T {half the pmos} -130 900 0 0 0.2 0.2 {}
T {half the pmos} 110 900 0 0 0.2 0.2 {}
T {half the pmos} -130 1140 0 0 0.2 0.2 {}
