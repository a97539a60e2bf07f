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
T {local clock, 9 flops} 60 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 40 0 0 {name=xload VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 410 20 0 1 {name=l1_CLK lab=ck}
C {lab_pin.sym} 410 40 0 1 {name=l1_D lab=load}
C {lab_pin.sym} 410 60 0 1 {name=l1_RESET_B lab=vdd_lv}
C {lab_pin.sym} 590 20 0 0 {name=l1_Q lab=ld}
C {lab_pin.sym} 590 40 0 0 {name=l1_Q_N lab=ld_n}
T {retimes load, drives 4 selects} 560 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 40 0 0 {name=xs0 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 910 20 0 1 {name=l2_CLK lab=ck}
C {lab_pin.sym} 910 40 0 1 {name=l2_D lab=d}
C {lab_pin.sym} 910 60 0 1 {name=l2_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1090 20 0 0 {name=l2_Q lab=s0}
C {lab_pin.sym} 1090 40 0 0 {name=l2_Q_N lab=s0_n}
T {shift stage 0} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 40 0 0 {name=xs1 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1410 20 0 1 {name=l3_CLK lab=ck}
C {lab_pin.sym} 1410 40 0 1 {name=l3_D lab=s0}
C {lab_pin.sym} 1410 60 0 1 {name=l3_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1590 20 0 0 {name=l3_Q lab=s1}
C {lab_pin.sym} 1590 40 0 0 {name=l3_Q_N lab=s1_n}
T {shift stage 1} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 260 0 0 {name=xs2 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -90 240 0 1 {name=l4_CLK lab=ck}
C {lab_pin.sym} -90 260 0 1 {name=l4_D lab=s1}
C {lab_pin.sym} -90 280 0 1 {name=l4_RESET_B lab=vdd_lv}
C {lab_pin.sym} 90 240 0 0 {name=l4_Q lab=s2}
C {lab_pin.sym} 90 260 0 0 {name=l4_Q_N lab=s2_n}
T {shift stage 2} 60 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 260 0 0 {name=xs3 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 410 240 0 1 {name=l5_CLK lab=ck}
C {lab_pin.sym} 410 260 0 1 {name=l5_D lab=s2}
C {lab_pin.sym} 410 280 0 1 {name=l5_RESET_B lab=vdd_lv}
C {lab_pin.sym} 590 240 0 0 {name=l5_Q lab=s3}
C {lab_pin.sym} 590 260 0 0 {name=l5_Q_N lab=s3_n}
T {shift stage 3} 560 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1000 260 0 0 {name=xm0 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 960 240 0 1 {name=l6_A0 lab=q0}
C {lab_pin.sym} 960 280 0 1 {name=l6_A1 lab=s3}
C {lab_pin.sym} 960 320 0 1 {name=l6_S lab=ld}
C {lab_pin.sym} 1040 260 0 0 {name=l6_X lab=p0}
T {hold or capture} 1060 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 260 0 0 {name=xq0 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1410 240 0 1 {name=l7_CLK lab=ck}
C {lab_pin.sym} 1410 260 0 1 {name=l7_D lab=p0}
C {lab_pin.sym} 1410 280 0 1 {name=l7_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1590 240 0 0 {name=l7_Q lab=q0}
C {lab_pin.sym} 1590 260 0 0 {name=l7_Q_N lab=q0_n}
T {word bit 0} 1560 300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 0 480 0 0 {name=xm1 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -40 460 0 1 {name=l8_A0 lab=q1}
C {lab_pin.sym} -40 500 0 1 {name=l8_A1 lab=s2}
C {lab_pin.sym} -40 540 0 1 {name=l8_S lab=ld}
C {lab_pin.sym} 40 480 0 0 {name=l8_X lab=p1}
T {hold or capture} 60 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 480 0 0 {name=xq1 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 410 460 0 1 {name=l9_CLK lab=ck}
C {lab_pin.sym} 410 480 0 1 {name=l9_D lab=p1}
C {lab_pin.sym} 410 500 0 1 {name=l9_RESET_B lab=vdd_lv}
C {lab_pin.sym} 590 460 0 0 {name=l9_Q lab=q1}
C {lab_pin.sym} 590 480 0 0 {name=l9_Q_N lab=q1_n}
T {word bit 1} 560 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1000 480 0 0 {name=xm2 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 960 460 0 1 {name=l10_A0 lab=q2}
C {lab_pin.sym} 960 500 0 1 {name=l10_A1 lab=s1}
C {lab_pin.sym} 960 540 0 1 {name=l10_S lab=ld}
C {lab_pin.sym} 1040 480 0 0 {name=l10_X lab=p2}
T {hold or capture} 1060 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 480 0 0 {name=xq2 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1410 460 0 1 {name=l11_CLK lab=ck}
C {lab_pin.sym} 1410 480 0 1 {name=l11_D lab=p2}
C {lab_pin.sym} 1410 500 0 1 {name=l11_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1590 460 0 0 {name=l11_Q lab=q2}
C {lab_pin.sym} 1590 480 0 0 {name=l11_Q_N lab=q2_n}
T {word bit 2} 1560 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 0 700 0 0 {name=xm3 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -40 680 0 1 {name=l12_A0 lab=q3}
C {lab_pin.sym} -40 720 0 1 {name=l12_A1 lab=s0}
C {lab_pin.sym} -40 760 0 1 {name=l12_S lab=ld}
C {lab_pin.sym} 40 700 0 0 {name=l12_X lab=p3}
T {hold or capture} 60 740 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 700 0 0 {name=xq3 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 410 680 0 1 {name=l13_CLK lab=ck}
C {lab_pin.sym} 410 700 0 1 {name=l13_D lab=p3}
C {lab_pin.sym} 410 720 0 1 {name=l13_RESET_B lab=vdd_lv}
C {lab_pin.sym} 590 680 0 0 {name=l13_Q lab=q3}
C {lab_pin.sym} 590 700 0 0 {name=l13_Q_N lab=q3_n}
T {word bit 3} 560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=cw_ck model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l14_c0 lab=ck}
C {lab_pin.sym} 1000 730 0 0 {name=l14_c1 lab=vee}
T {clock to 9 flops} 1060 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=cw_ld model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l15_c0 lab=ld}
C {lab_pin.sym} 1500 730 0 0 {name=l15_c1 lab=vee}
T {select to 4 muxes} 1560 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 920 0 0 {name=cw_d model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l16_c0 lab=d}
C {lab_pin.sym} 0 950 0 0 {name=l16_c1 lab=vee}
T {input wire} 60 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 920 0 0 {name=cw_load model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 890 0 0 {name=l17_c0 lab=load}
C {lab_pin.sym} 500 950 0 0 {name=l17_c1 lab=vee}
T {input wire} 560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 920 0 0 {name=cw_s0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 890 0 0 {name=l18_c0 lab=s0}
C {lab_pin.sym} 1000 950 0 0 {name=l18_c1 lab=vee}
T {shift to next stage and mux} 1060 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 920 0 0 {name=cw_s1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 890 0 0 {name=l19_c0 lab=s1}
C {lab_pin.sym} 1500 950 0 0 {name=l19_c1 lab=vee}
T {shift to next stage and mux} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1140 0 0 {name=cw_s2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=l20_c0 lab=s2}
C {lab_pin.sym} 0 1170 0 0 {name=l20_c1 lab=vee}
T {shift to next stage and mux} 60 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1140 0 0 {name=cw_s3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 1110 0 0 {name=l21_c0 lab=s3}
C {lab_pin.sym} 500 1170 0 0 {name=l21_c1 lab=vee}
T {shift to next stage and mux} 560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1140 0 0 {name=cw_p0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1110 0 0 {name=l22_c0 lab=p0}
C {lab_pin.sym} 1000 1170 0 0 {name=l22_c1 lab=vee}
T {mux to flop} 1060 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1140 0 0 {name=cw_p1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1110 0 0 {name=l23_c0 lab=p1}
C {lab_pin.sym} 1500 1170 0 0 {name=l23_c1 lab=vee}
T {mux to flop} 1560 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=cw_p2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l24_c0 lab=p2}
C {lab_pin.sym} 0 1390 0 0 {name=l24_c1 lab=vee}
T {mux to flop} 60 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1360 0 0 {name=cw_p3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1330 0 0 {name=l25_c0 lab=p3}
C {lab_pin.sym} 500 1390 0 0 {name=l25_c1 lab=vee}
T {mux to flop} 560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1360 0 0 {name=cw_q0 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1000 1330 0 0 {name=l26_c0 lab=q0}
C {lab_pin.sym} 1000 1390 0 0 {name=l26_c1 lab=vee}
T {output wire} 1060 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1360 0 0 {name=cw_q1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 1330 0 0 {name=l27_c0 lab=q1}
C {lab_pin.sym} 1500 1390 0 0 {name=l27_c1 lab=vee}
T {output wire} 1560 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1580 0 0 {name=cw_q2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 1550 0 0 {name=l28_c0 lab=q2}
C {lab_pin.sym} 0 1610 0 0 {name=l28_c1 lab=vee}
T {output wire} 60 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 1580 0 0 {name=cw_q3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 500 1550 0 0 {name=l29_c0 lab=q3}
C {lab_pin.sym} 500 1610 0 0 {name=l29_c1 lab=vee}
T {output wire} 560 1620 0 0 0.25 0.25 {}
