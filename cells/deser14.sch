v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:4 deserialiser} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=d}
C {ipin.sym} -200 30 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 60 0 0 {name=p2 lab=load}
C {opin.sym} -200 90 0 0 {name=p3 lab=q3}
C {opin.sym} -200 120 0 0 {name=p4 lab=q2}
C {opin.sym} -200 150 0 0 {name=p5 lab=q1}
C {opin.sym} -200 180 0 0 {name=p6 lab=q0}
C {iopin.sym} -200 210 0 0 {name=p7 lab=vdd_lv}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vee}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 40 0 0 {name=xclk VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -40 40 0 1 {name=l0_A lab=clk}
C {lab_pin.sym} 40 40 0 0 {name=l0_X lab=ck}
T {local clock, two gates} 60 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 500 40 0 0 {name=xgs VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 410 30 0 1 {name=l1_CLK lab=ck}
C {lab_pin.sym} 410 50 0 1 {name=l1_GATE lab=vdd_lv}
C {lab_pin.sym} 590 30 0 0 {name=l1_GCLK lab=cks}
T {always on, matches the word clock delay} 560 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 1000 40 0 0 {name=xgw VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 910 30 0 1 {name=l2_CLK lab=ck}
C {lab_pin.sym} 910 50 0 1 {name=l2_GATE lab=load}
C {lab_pin.sym} 1090 30 0 0 {name=l2_GCLK lab=ckw}
T {word clock, one edge in four} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 40 0 0 {name=xs0 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1410 20 0 1 {name=l3_CLK lab=cks}
C {lab_pin.sym} 1410 40 0 1 {name=l3_D lab=d}
C {lab_pin.sym} 1410 60 0 1 {name=l3_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1590 20 0 0 {name=l3_Q lab=s0}
C {lab_pin.sym} 1590 40 0 0 {name=l3_Q_N lab=s0_n}
T {shift stage 0} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 260 0 0 {name=xs1 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -90 240 0 1 {name=l4_CLK lab=cks}
C {lab_pin.sym} -90 260 0 1 {name=l4_D lab=s0}
C {lab_pin.sym} -90 280 0 1 {name=l4_RESET_B lab=vdd_lv}
C {lab_pin.sym} 90 240 0 0 {name=l4_Q lab=s1}
C {lab_pin.sym} 90 260 0 0 {name=l4_Q_N lab=s1_n}
T {shift stage 1} 60 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 260 0 0 {name=xs2 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 410 240 0 1 {name=l5_CLK lab=cks}
C {lab_pin.sym} 410 260 0 1 {name=l5_D lab=s1}
C {lab_pin.sym} 410 280 0 1 {name=l5_RESET_B lab=vdd_lv}
C {lab_pin.sym} 590 240 0 0 {name=l5_Q lab=s2}
C {lab_pin.sym} 590 260 0 0 {name=l5_Q_N lab=s2_n}
T {shift stage 2} 560 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 260 0 0 {name=xs3 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 910 240 0 1 {name=l6_CLK lab=cks}
C {lab_pin.sym} 910 260 0 1 {name=l6_D lab=s2}
C {lab_pin.sym} 910 280 0 1 {name=l6_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1090 240 0 0 {name=l6_Q lab=s3}
C {lab_pin.sym} 1090 260 0 0 {name=l6_Q_N lab=s3_n}
T {shift stage 3} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 260 0 0 {name=xq0 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1410 240 0 1 {name=l7_CLK lab=ckw}
C {lab_pin.sym} 1410 260 0 1 {name=l7_D lab=s3}
C {lab_pin.sym} 1410 280 0 1 {name=l7_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1590 240 0 0 {name=l7_Q lab=q0}
C {lab_pin.sym} 1590 260 0 0 {name=l7_Q_N lab=q0_n}
T {word bit 0, q0 oldest} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 480 0 0 {name=xq1 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -90 460 0 1 {name=l8_CLK lab=ckw}
C {lab_pin.sym} -90 480 0 1 {name=l8_D lab=s2}
C {lab_pin.sym} -90 500 0 1 {name=l8_RESET_B lab=vdd_lv}
C {lab_pin.sym} 90 460 0 0 {name=l8_Q lab=q1}
C {lab_pin.sym} 90 480 0 0 {name=l8_Q_N lab=q1_n}
T {word bit 1, q0 oldest} 60 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 480 0 0 {name=xq2 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 410 460 0 1 {name=l9_CLK lab=ckw}
C {lab_pin.sym} 410 480 0 1 {name=l9_D lab=s1}
C {lab_pin.sym} 410 500 0 1 {name=l9_RESET_B lab=vdd_lv}
C {lab_pin.sym} 590 460 0 0 {name=l9_Q lab=q2}
C {lab_pin.sym} 590 480 0 0 {name=l9_Q_N lab=q2_n}
T {word bit 2, q0 oldest} 560 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 480 0 0 {name=xq3 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 910 460 0 1 {name=l10_CLK lab=ckw}
C {lab_pin.sym} 910 480 0 1 {name=l10_D lab=s0}
C {lab_pin.sym} 910 500 0 1 {name=l10_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1090 460 0 0 {name=l10_Q lab=q3}
C {lab_pin.sym} 1090 480 0 0 {name=l10_Q_N lab=q3_n}
T {word bit 3, q0 oldest} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 480 0 0 {name=cw_ck model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 450 0 0 {name=l11_c0 lab=ck}
C {lab_pin.sym} 1500 510 0 0 {name=l11_c1 lab=vee}
T {clock to two gates} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=cw_cks model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l12_c0 lab=cks}
C {lab_pin.sym} 0 730 0 0 {name=l12_c1 lab=vee}
T {clock to 4 flops} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 700 0 0 {name=cw_ckw model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l13_c0 lab=ckw}
C {lab_pin.sym} 500 730 0 0 {name=l13_c1 lab=vee}
T {clock to 4 flops} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=cw_d model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l14_c0 lab=d}
C {lab_pin.sym} 1000 730 0 0 {name=l14_c1 lab=vee}
T {input wire} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=cw_load model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l15_c0 lab=load}
C {lab_pin.sym} 1500 730 0 0 {name=l15_c1 lab=vee}
T {input wire} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 920 0 0 {name=cw_s0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l16_c0 lab=s0}
C {lab_pin.sym} 0 950 0 0 {name=l16_c1 lab=vee}
T {to next stage and word bit} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 920 0 0 {name=cw_s1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 890 0 0 {name=l17_c0 lab=s1}
C {lab_pin.sym} 500 950 0 0 {name=l17_c1 lab=vee}
T {to next stage and word bit} 560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 920 0 0 {name=cw_s2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 890 0 0 {name=l18_c0 lab=s2}
C {lab_pin.sym} 1000 950 0 0 {name=l18_c1 lab=vee}
T {to next stage and word bit} 1060 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 920 0 0 {name=cw_s3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 890 0 0 {name=l19_c0 lab=s3}
C {lab_pin.sym} 1500 950 0 0 {name=l19_c1 lab=vee}
T {to next stage and word bit} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1140 0 0 {name=cw_q0 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=l20_c0 lab=q0}
C {lab_pin.sym} 0 1170 0 0 {name=l20_c1 lab=vee}
T {output wire} 60 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1140 0 0 {name=cw_q1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 500 1110 0 0 {name=l21_c0 lab=q1}
C {lab_pin.sym} 500 1170 0 0 {name=l21_c1 lab=vee}
T {output wire} 560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1140 0 0 {name=cw_q2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1000 1110 0 0 {name=l22_c0 lab=q2}
C {lab_pin.sym} 1000 1170 0 0 {name=l22_c1 lab=vee}
T {output wire} 1060 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1140 0 0 {name=cw_q3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 1110 0 0 {name=l23_c0 lab=q3}
C {lab_pin.sym} 1500 1170 0 0 {name=l23_c1 lab=vee}
T {output wire} 1560 1180 0 0 0.25 0.25 {}
