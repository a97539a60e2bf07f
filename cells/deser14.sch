v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:4 deserialiser} -400 -240 0 0 0.5 0.5 {}
T {shift register, clock cks} -90 -140 0 0 0.3 0.3 {}
T {word register, clock ckw} 1000 470 0 0 0.3 0.3 {}
T {q0 oldest} 1000 500 0 0 0.25 0.25 {}
T {clock gates} -380 680 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=d}
C {ipin.sym} -400 760 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 920 0 0 {name=p2 lab=load}
C {opin.sym} 1960 560 0 0 {name=p3 lab=q3}
C {opin.sym} 1960 440 0 0 {name=p4 lab=q2}
C {opin.sym} 1960 320 0 0 {name=p5 lab=q1}
C {opin.sym} 1960 200 0 0 {name=p6 lab=q0}
C {iopin.sym} -400 1040 0 1 {name=p7 lab=vdd_lv}
C {iopin.sym} -400 1080 0 1 {name=p8 lab=vee}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 760 0 0 {name=xclk VDD=vdd_lv VSS=vee prefix=sg13g2_}
T {local clock, two gates} -60 800 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 400 770 0 0 {name=xgs VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 310 780 0 0 {name=l1_GATE lab=vdd_lv}
T {always on, matches word clock delay} 310 800 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 400 910 0 0 {name=xgw VDD=vdd_lv VSS=vee prefix=sg13g2_}
T {word clock, one edge in four} 310 940 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xs0 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l3_CLK lab=cks}
C {lab_pin.sym} -90 20 0 0 {name=l3_RESET_B lab=vdd_lv}
C {lab_pin.sym} 90 0 0 1 {name=l3_Q_N lab=s0_n}
T {stage 0} -70 -70 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=xs1 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 310 -20 0 0 {name=l4_CLK lab=cks}
C {lab_pin.sym} 310 20 0 0 {name=l4_RESET_B lab=vdd_lv}
C {lab_pin.sym} 490 0 0 1 {name=l4_Q_N lab=s1_n}
T {stage 1} 330 -70 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=xs2 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 710 -20 0 0 {name=l5_CLK lab=cks}
C {lab_pin.sym} 710 20 0 0 {name=l5_RESET_B lab=vdd_lv}
C {lab_pin.sym} 890 0 0 1 {name=l5_Q_N lab=s2_n}
T {stage 2} 730 -70 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 0 0 0 {name=xs3 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1110 -20 0 0 {name=l6_CLK lab=cks}
C {lab_pin.sym} 1110 20 0 0 {name=l6_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1290 0 0 1 {name=l6_Q_N lab=s3_n}
T {stage 3} 1130 -70 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 220 0 0 {name=xq0 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1510 200 0 0 {name=l7_CLK lab=ckw}
C {lab_pin.sym} 1510 240 0 0 {name=l7_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1690 220 0 1 {name=l7_Q_N lab=q0_n}
T {word bit 0} 1530 260 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 340 0 0 {name=xq1 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 1110 320 0 0 {name=l8_CLK lab=ckw}
C {lab_pin.sym} 1110 360 0 0 {name=l8_RESET_B lab=vdd_lv}
C {lab_pin.sym} 1290 340 0 1 {name=l8_Q_N lab=q1_n}
T {word bit 1} 1130 380 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 460 0 0 {name=xq2 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 710 440 0 0 {name=l9_CLK lab=ckw}
C {lab_pin.sym} 710 480 0 0 {name=l9_RESET_B lab=vdd_lv}
C {lab_pin.sym} 890 460 0 1 {name=l9_Q_N lab=q2_n}
T {word bit 2} 730 500 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 580 0 0 {name=xq3 VDD=vdd_lv VSS=vee prefix=sg13g2_}
C {lab_pin.sym} 310 560 0 0 {name=l10_CLK lab=ckw}
C {lab_pin.sym} 310 600 0 0 {name=l10_RESET_B lab=vdd_lv}
C {lab_pin.sym} 490 580 0 1 {name=l10_Q_N lab=q3_n}
T {word bit 3} 330 620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 120 790 0 0 {name=cw_ck model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 120 820 0 1 {name=l11_c1 lab=vee}
T {clock to two gates} 60 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 790 0 0 {name=cw_cks model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 820 0 1 {name=l12_c1 lab=vee}
T {clock to 4 flops} 580 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 930 0 0 {name=cw_ckw model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 960 0 1 {name=l13_c1 lab=vee}
T {clock to 4 flops} 580 980 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -300 30 0 0 {name=cw_d model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -300 60 0 1 {name=l14_c1 lab=vee}
T {input wire} -320 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -300 950 0 0 {name=cw_load model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -300 980 0 1 {name=l15_c1 lab=vee}
T {input wire} -320 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 230 90 0 0 {name=cw_s0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 230 120 0 1 {name=l16_c1 lab=vee}
T {to next stage
and word bit} 210 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 630 90 0 0 {name=cw_s1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 630 120 0 1 {name=l17_c1 lab=vee}
T {to next stage
and word bit} 610 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1030 90 0 0 {name=cw_s2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1030 120 0 1 {name=l18_c1 lab=vee}
T {to next stage
and word bit} 1010 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1430 90 0 0 {name=cw_s3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1430 120 0 1 {name=l19_c1 lab=vee}
T {to next stage
and word bit} 1410 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 230 0 0 {name=cw_q0 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 260 0 1 {name=l20_c1 lab=vee}
T {output wire} 1780 280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 350 0 0 {name=cw_q1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 380 0 1 {name=l21_c1 lab=vee}
T {output wire} 1780 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 470 0 0 {name=cw_q2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 500 0 1 {name=l22_c1 lab=vee}
T {output wire} 1780 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 590 0 0 {name=cw_q3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 620 0 1 {name=l23_c1 lab=vee}
T {output wire} 1780 640 0 0 0.25 0.25 {}
C {lab_pin.sym} 720 760 0 1 {name=l1_GCLK lab=cks}
C {lab_pin.sym} 720 900 0 1 {name=l2_GCLK lab=ckw}
N -400 0 -300 0 {lab=d}
N -300 0 -90 0 {lab=d}
N 90 -20 190 -20 {lab=s0}
N 190 -20 190 0 {lab=s0}
N 190 0 310 0 {lab=s0}
N 190 0 190 60 {lab=s0}
N 190 60 230 60 {lab=s0}
N 190 60 190 580 {lab=s0}
N 190 580 310 580 {lab=s0}
N 490 -20 590 -20 {lab=s1}
N 590 -20 590 0 {lab=s1}
N 590 0 710 0 {lab=s1}
N 590 0 590 60 {lab=s1}
N 590 60 630 60 {lab=s1}
N 590 60 590 460 {lab=s1}
N 590 460 710 460 {lab=s1}
N 890 -20 990 -20 {lab=s2}
N 990 -20 990 0 {lab=s2}
N 990 0 1110 0 {lab=s2}
N 990 0 990 60 {lab=s2}
N 990 60 1030 60 {lab=s2}
N 990 60 990 340 {lab=s2}
N 990 340 1110 340 {lab=s2}
N 1290 -20 1390 -20 {lab=s3}
N 1390 -20 1390 60 {lab=s3}
N 1390 60 1430 60 {lab=s3}
N 1390 60 1390 220 {lab=s3}
N 1390 220 1510 220 {lab=s3}
N 1690 200 1800 200 {lab=q0}
N 1800 200 1960 200 {lab=q0}
N 1290 320 1800 320 {lab=q1}
N 1800 320 1960 320 {lab=q1}
N 890 440 1800 440 {lab=q2}
N 1800 440 1960 440 {lab=q2}
N 490 560 1800 560 {lab=q3}
N 1800 560 1960 560 {lab=q3}
N -400 760 -40 760 {lab=clk}
N 40 760 120 760 {lab=ck}
N 120 760 220 760 {lab=ck}
N 220 760 310 760 {lab=ck}
N 220 760 220 900 {lab=ck}
N 220 900 310 900 {lab=ck}
N -400 920 -300 920 {lab=load}
N -300 920 310 920 {lab=load}
N 490 760 600 760 {lab=cks}
N 600 760 720 760 {lab=cks}
N 490 900 600 900 {lab=ckw}
N 600 900 720 900 {lab=ckw}
C {lab_wire.sym} 190 -20 0 0 {name=l24 lab=s0}
C {lab_wire.sym} 590 -20 0 0 {name=l25 lab=s1}
C {lab_wire.sym} 990 -20 0 0 {name=l26 lab=s2}
C {lab_wire.sym} 1390 -20 0 0 {name=l27 lab=s3}
C {lab_wire.sym} 220 760 0 0 {name=l28 lab=ck}
