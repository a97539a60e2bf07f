v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide by four} -400 -340 0 0 0.5 0.5 {}
T {Johnson counter} -90 -200 0 0 0.3 0.3 {}
T {state decode} 760 -130 0 0 0.3 0.3 {}
T {clock and reset} -400 300 0 0 0.3 0.3 {}
C {ipin.sym} -400 360 0 0 {name=p0 lab=clk}
C {ipin.sym} -400 480 0 0 {name=p1 lab=rst}
C {opin.sym} 1960 -60 0 0 {name=p2 lab=load}
C {opin.sym} 1960 -220 0 0 {name=p3 lab=clk_par}
C {opin.sym} 1960 140 0 0 {name=p4 lab=clk_word}
C {iopin.sym} -400 600 0 1 {name=p5 lab=vdd_lv}
C {iopin.sym} -400 640 0 1 {name=p6 lab=vee}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -100 360 0 0 {name=xclk VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 120 360 0 1 {name=l0_X lab=ck}
T {local clock, 4 flops} -160 400 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 480 0 0 {name=xrst VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 120 480 0 1 {name=l1_Y lab=rst_n}
T {active-low reset} -160 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xa VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l2_CLK lab=ck}
C {lab_pin.sym} -90 20 0 0 {name=l2_RESET_B lab=rst_n}
C {lab_pin.sym} 90 0 0 1 {name=l2_Q_N lab=a_n}
T {Johnson stage a} -70 -70 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=xb VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 310 -20 0 0 {name=l3_CLK lab=ck}
C {lab_pin.sym} 310 20 0 0 {name=l3_RESET_B lab=rst_n}
T {Johnson stage b, clk_par} 330 -70 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 180 0 0 {name=xt VDD=vdd_lv VSS=vee prefix=sg13g2_}
T {state a=1 b=0} 760 220 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 -40 0 0 {name=xu VDD=vdd_lv VSS=vee prefix=sg13g2_}
T {state a=1 b=1} 760 0 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 -40 0 0 {name=xl VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1110 -60 0 0 {name=l6_CLK lab=ck}
C {lab_pin.sym} 1110 -20 0 0 {name=l6_RESET_B lab=rst_n}
C {lab_pin.sym} 1290 -40 0 1 {name=l6_Q_N lab=l_n}
T {load, high in state a=0 b=1} 1130 -110 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1040 160 0 0 {name=xx VDD=vdd_lv VSS=vee prefix=sg13g2_}
T {toggle as clk_par rises} 990 210 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1440 160 0 0 {name=xc VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1350 140 0 0 {name=l8_CLK lab=ck}
C {lab_pin.sym} 1350 180 0 0 {name=l8_RESET_B lab=rst_n}
C {lab_pin.sym} 1530 160 0 1 {name=l8_Q_N lab=c_n}
T {clk_word stage} 1370 200 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 -60 0 0 {name=xbl VDD=vdd_lv VSS=vee prefix=sg13g2_}
T {8 deserialisers} 1650 -20 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 -220 0 0 {name=xbp VDD=vdd_lv VSS=vee prefix=sg13g2_}
T {word logic clock} 1650 -180 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 140 0 0 {name=xbw VDD=vdd_lv VSS=vee prefix=sg13g2_}
T {gearbox clock} 1660 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 40 390 0 0 {name=cw_ck model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 40 420 0 1 {name=l12_c1 lab=vee}
T {clock to 4 flops} 20 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -300 510 0 0 {name=cw_rst model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -300 540 0 1 {name=l13_c1 lab=vee}
T {input wire} -320 560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -300 390 0 0 {name=cw_clk model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -300 420 0 1 {name=l14_c1 lab=vee}
T {input wire} -320 440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 40 510 0 0 {name=cw_rst_n model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 40 540 0 1 {name=l15_c1 lab=vee}
T {reset to 4 flops} 20 560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 580 -90 0 0 {name=cw_a model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 580 -60 0 1 {name=l16_c1 lab=vee}
T {local} 570 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -190 0 0 {name=cw_b model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 -160 0 1 {name=l17_c1 lab=vee}
T {local} 990 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 90 0 0 {name=cw_b_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=l18_c1 lab=vee}
T {local} 290 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 210 0 0 {name=cw_t model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 240 0 1 {name=l19_c1 lab=vee}
T {local} 890 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 940 -10 0 0 {name=cw_u model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 940 20 0 1 {name=l20_c1 lab=vee}
T {local} 930 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -30 0 0 {name=cw_l model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 0 0 1 {name=l21_c1 lab=vee}
T {local} 1390 20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 170 0 0 {name=cw_c model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 200 0 1 {name=l22_c1 lab=vee}
T {local} 1590 220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1180 190 0 0 {name=cw_c_next model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1180 220 0 1 {name=l23_c1 lab=vee}
T {local} 1170 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -30 0 0 {name=cw_load model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 0 0 1 {name=l24_c1 lab=vee}
T {wire to 8
deserialisers} 1780 20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -190 0 0 {name=cw_clk_par model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 -160 0 1 {name=l25_c1 lab=vee}
T {output wire} 1780 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 170 0 0 {name=cw_clk_word model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 200 0 1 {name=l26_c1 lab=vee}
T {output wire} 1780 220 0 0 0.25 0.25 {}
C {lab_wire.sym} 190 -20 0 0 {name=l27 lab=a}
C {lab_wire.sym} 720 -20 0 0 {name=l28 lab=b}
C {lab_wire.sym} 530 0 0 0 {name=l29 lab=b_n}
C {lab_wire.sym} 960 180 0 0 {name=l30 lab=t}
C {lab_wire.sym} 1060 -40 0 0 {name=l31 lab=u}
C {lab_wire.sym} 1340 -60 0 0 {name=l32 lab=l}
C {lab_wire.sym} 1600 140 0 0 {name=l33 lab=c}
C {lab_wire.sym} 1300 160 0 0 {name=l34 lab=c_next}
N -400 360 -300 360 {lab=clk}
N -300 360 -140 360 {lab=clk}
N -60 360 40 360 {lab=ck}
N 40 360 120 360 {lab=ck}
N -400 480 -300 480 {lab=rst}
N -300 480 -140 480 {lab=rst}
N -60 480 40 480 {lab=rst_n}
N 40 480 120 480 {lab=rst_n}
N 90 -20 190 -20 {lab=a}
N 190 -20 190 0 {lab=a}
N 190 0 310 0 {lab=a}
N 190 -20 190 -120 {lab=a}
N 190 -120 580 -120 {lab=a}
N 580 -120 680 -120 {lab=a}
N 680 -120 680 -60 {lab=a}
N 680 -60 740 -60 {lab=a}
N 680 -60 680 160 {lab=a}
N 680 160 740 160 {lab=a}
N 490 -20 720 -20 {lab=b}
N 720 -20 740 -20 {lab=b}
N 720 -20 720 -220 {lab=b}
N 720 -220 1000 -220 {lab=b}
N 1000 -220 1660 -220 {lab=b}
N 490 0 530 0 {lab=b_n}
N 530 0 530 60 {lab=b_n}
N 530 60 300 60 {lab=b_n}
N 300 60 -190 60 {lab=b_n}
N -190 60 -190 0 {lab=b_n}
N -190 0 -90 0 {lab=b_n}
N 530 60 530 200 {lab=b_n}
N 530 200 740 200 {lab=b_n}
N 860 180 900 180 {lab=t}
N 900 180 980 180 {lab=t}
N 860 -40 940 -40 {lab=u}
N 940 -40 1110 -40 {lab=u}
N 1290 -60 1400 -60 {lab=l}
N 1400 -60 1660 -60 {lab=l}
N 1100 160 1180 160 {lab=c_next}
N 1180 160 1350 160 {lab=c_next}
N 1530 140 1560 140 {lab=c}
N 1560 140 1600 140 {lab=c}
N 1600 140 1660 140 {lab=c}
N 1560 140 1560 90 {lab=c}
N 1560 90 960 90 {lab=c}
N 960 90 960 140 {lab=c}
N 960 140 980 140 {lab=c}
N 1740 -60 1800 -60 {lab=load}
N 1800 -60 1960 -60 {lab=load}
N 1740 -220 1800 -220 {lab=clk_par}
N 1800 -220 1960 -220 {lab=clk_par}
N 1740 140 1800 140 {lab=clk_word}
N 1800 140 1960 140 {lab=clk_word}
