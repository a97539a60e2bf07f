v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide by four} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=clk}
C {ipin.sym} -200 30 0 0 {name=p1 lab=rst}
C {opin.sym} -200 60 0 0 {name=p2 lab=load}
C {opin.sym} -200 90 0 0 {name=p3 lab=clk_par}
C {opin.sym} -200 120 0 0 {name=p4 lab=clk_word}
C {iopin.sym} -200 150 0 0 {name=p5 lab=vdd_lv}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vee}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 40 0 0 {name=xclk VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -40 40 0 1 {name=l0_A lab=clk}
C {lab_pin.sym} 40 40 0 0 {name=l0_X lab=ck}
T {local clock, 4 flops} 60 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 40 0 0 {name=xrst VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 460 40 0 1 {name=l1_A lab=rst}
C {lab_pin.sym} 540 40 0 0 {name=l1_Y lab=rst_n}
T {active-low reset} 560 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 40 0 0 {name=xa VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 910 20 0 1 {name=l2_CLK lab=ck}
C {lab_pin.sym} 910 40 0 1 {name=l2_D lab=b_n}
C {lab_pin.sym} 910 60 0 1 {name=l2_RESET_B lab=rst_n}
C {lab_pin.sym} 1090 20 0 0 {name=l2_Q lab=a}
C {lab_pin.sym} 1090 40 0 0 {name=l2_Q_N lab=a_n}
T {Johnson stage a} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 40 0 0 {name=xb VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1410 20 0 1 {name=l3_CLK lab=ck}
C {lab_pin.sym} 1410 40 0 1 {name=l3_D lab=a}
C {lab_pin.sym} 1410 60 0 1 {name=l3_RESET_B lab=rst_n}
C {lab_pin.sym} 1590 20 0 0 {name=l3_Q lab=b}
C {lab_pin.sym} 1590 40 0 0 {name=l3_Q_N lab=b_n}
T {Johnson stage b, clk_par} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 260 0 0 {name=xt VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -60 240 0 1 {name=l4_A lab=a}
C {lab_pin.sym} -60 280 0 1 {name=l4_B lab=b_n}
C {lab_pin.sym} 60 260 0 0 {name=l4_X lab=t}
T {state a=1 b=0} 60 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 260 0 0 {name=xu VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 440 240 0 1 {name=l5_A lab=a}
C {lab_pin.sym} 440 280 0 1 {name=l5_B lab=b}
C {lab_pin.sym} 560 260 0 0 {name=l5_X lab=u}
T {state a=1 b=1} 560 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 260 0 0 {name=xl VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 910 240 0 1 {name=l6_CLK lab=ck}
C {lab_pin.sym} 910 260 0 1 {name=l6_D lab=u}
C {lab_pin.sym} 910 280 0 1 {name=l6_RESET_B lab=rst_n}
C {lab_pin.sym} 1090 240 0 0 {name=l6_Q lab=l}
C {lab_pin.sym} 1090 260 0 0 {name=l6_Q_N lab=l_n}
T {load, high in state a=0 b=1} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1500 260 0 0 {name=xx VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1440 240 0 1 {name=l7_A lab=c}
C {lab_pin.sym} 1440 280 0 1 {name=l7_B lab=t}
C {lab_pin.sym} 1560 260 0 0 {name=l7_X lab=c_next}
T {toggle as clk_par rises} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 480 0 0 {name=xc VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -90 460 0 1 {name=l8_CLK lab=ck}
C {lab_pin.sym} -90 480 0 1 {name=l8_D lab=c_next}
C {lab_pin.sym} -90 500 0 1 {name=l8_RESET_B lab=rst_n}
C {lab_pin.sym} 90 460 0 0 {name=l8_Q lab=c}
C {lab_pin.sym} 90 480 0 0 {name=l8_Q_N lab=c_n}
T {clk_word stage} 60 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 500 480 0 0 {name=xbl VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 460 480 0 1 {name=l9_A lab=l}
C {lab_pin.sym} 540 480 0 0 {name=l9_X lab=load}
T {8 deserialisers} 560 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1000 480 0 0 {name=xbp VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 960 480 0 1 {name=l10_A lab=b}
C {lab_pin.sym} 1040 480 0 0 {name=l10_X lab=clk_par}
T {word logic clock} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1500 480 0 0 {name=xbw VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1460 480 0 1 {name=l11_A lab=c}
C {lab_pin.sym} 1540 480 0 0 {name=l11_X lab=clk_word}
T {gearbox clock} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=cw_ck model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l12_c0 lab=ck}
C {lab_pin.sym} 0 730 0 0 {name=l12_c1 lab=vee}
T {clock to 4 flops} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 700 0 0 {name=cw_rst model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l13_c0 lab=rst}
C {lab_pin.sym} 500 730 0 0 {name=l13_c1 lab=vee}
T {input wire} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=cw_clk model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l14_c0 lab=clk}
C {lab_pin.sym} 1000 730 0 0 {name=l14_c1 lab=vee}
T {input wire} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=cw_rst_n model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l15_c0 lab=rst_n}
C {lab_pin.sym} 1500 730 0 0 {name=l15_c1 lab=vee}
T {reset to 4 flops} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 920 0 0 {name=cw_a model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l16_c0 lab=a}
C {lab_pin.sym} 0 950 0 0 {name=l16_c1 lab=vee}
T {local} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 920 0 0 {name=cw_b model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 890 0 0 {name=l17_c0 lab=b}
C {lab_pin.sym} 500 950 0 0 {name=l17_c1 lab=vee}
T {local} 560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 920 0 0 {name=cw_b_n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 890 0 0 {name=l18_c0 lab=b_n}
C {lab_pin.sym} 1000 950 0 0 {name=l18_c1 lab=vee}
T {local} 1060 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 920 0 0 {name=cw_t model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 890 0 0 {name=l19_c0 lab=t}
C {lab_pin.sym} 1500 950 0 0 {name=l19_c1 lab=vee}
T {local} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1140 0 0 {name=cw_u model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=l20_c0 lab=u}
C {lab_pin.sym} 0 1170 0 0 {name=l20_c1 lab=vee}
T {local} 60 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1140 0 0 {name=cw_l model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1110 0 0 {name=l21_c0 lab=l}
C {lab_pin.sym} 500 1170 0 0 {name=l21_c1 lab=vee}
T {local} 560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1140 0 0 {name=cw_c model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1110 0 0 {name=l22_c0 lab=c}
C {lab_pin.sym} 1000 1170 0 0 {name=l22_c1 lab=vee}
T {local} 1060 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1140 0 0 {name=cw_c_next model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1110 0 0 {name=l23_c0 lab=c_next}
C {lab_pin.sym} 1500 1170 0 0 {name=l23_c1 lab=vee}
T {local} 1560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=cw_load model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l24_c0 lab=load}
C {lab_pin.sym} 0 1390 0 0 {name=l24_c1 lab=vee}
T {wire to 8 deserialisers} 60 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1360 0 0 {name=cw_clk_par model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1330 0 0 {name=l25_c0 lab=clk_par}
C {lab_pin.sym} 500 1390 0 0 {name=l25_c1 lab=vee}
T {output wire} 560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1360 0 0 {name=cw_clk_word model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1330 0 0 {name=l26_c0 lab=clk_word}
C {lab_pin.sym} 1000 1390 0 0 {name=l26_c1 lab=vee}
T {output wire} 1060 1400 0 0 0.25 0.25 {}
