v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C2MOS flip-flop with asynchronous reset, rising edge of ck} 40 -420 0 0 0.4 0.4 {}
T {C2MOS, not TSPC, as in dff_c2mos: true output in few devices and race-free in both
clock overlaps. rst resets both latches, so q stays low after the release until the
next rising edge, whichever phase the clock is in: the toggle flip-flop's clock stands
high through the reset, and a master left holding its next state would load it at release.} 40 -370 0 0 0.25 0.25 {}
T {master, transparent while ck is low} 80 320 0 0 0.3 0.3 {}
T {slave, transparent while ck is high} 480 320 0 0 0.3 0.3 {}
C {ipin.sym} 40 10 0 0 {name=p0 lab=d}
C {ipin.sym} 40 400 0 0 {name=p1 lab=ck}
C {ipin.sym} 40 440 0 0 {name=p2 lab=ckb}
C {ipin.sym} 40 480 0 0 {name=p3 lab=rst}
C {ipin.sym} 40 520 0 0 {name=p4 lab=rst_n}
C {opin.sym} 960 10 0 0 {name=p5 lab=q}
C {iopin.sym} 40 -260 0 1 {name=p6 lab=vdd_lv}
C {iopin.sym} 40 560 0 1 {name=p7 lab=vee}
N 40 10 100 10 {lab=d}
N 100 -120 100 10 {lab=d}
N 100 10 100 140 {lab=d}
N 100 -120 180 -120 {lab=d}
N 100 140 180 140 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data, twice the nmos for the hole mobility} 250 -160 0 0 0.2 0.2 {}
N 220 -150 220 -180 {lab=vdd_lv}
C {lab_pin.sym} 220 -180 0 1 {name=l0 lab=vdd_lv}
N 220 -120 260 -120 {lab=vdd_lv}
C {lab_pin.sym} 260 -120 0 1 {name=l1 lab=vdd_lv}
N 220 -90 220 -70 {lab=mp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l2 lab=ck}
N 220 -40 260 -40 {lab=vdd_lv}
C {lab_pin.sym} 260 -40 0 1 {name=l3 lab=vdd_lv}
T {clock next to the node} 110 -80 0 0 0.2 0.2 {}
N 220 -10 220 10 {lab=m}
N 220 10 220 30 {lab=m}
N 220 10 300 10 {lab=m}
N 300 10 340 10 {lab=m}
N 340 10 420 10 {lab=m}
C {lab_wire.sym} 300 10 0 0 {name=l4 lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -40 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset holds m high, q low} 370 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -40 0 0 {name=l5 lab=rst_n}
N 340 -70 340 -100 {lab=vdd_lv}
C {lab_pin.sym} 340 -100 0 1 {name=l6 lab=vdd_lv}
N 340 -40 380 -40 {lab=vdd_lv}
C {lab_pin.sym} 380 -40 0 1 {name=l7 lab=vdd_lv}
N 340 -10 340 10 {lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: ckb closes the
master an inverter before ck} 110 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 60 0 0 {name=l8 lab=ckb}
N 220 60 260 60 {lab=vee}
C {lab_pin.sym} 260 60 0 1 {name=l9 lab=vee}
N 220 90 220 110 {lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data, as MN2} 250 150 0 0 0.2 0.2 {}
N 220 140 260 140 {lab=vee}
C {lab_pin.sym} 260 140 0 1 {name=l10 lab=vee}
N 220 170 220 190 {lab=mr}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset opens the pull-down} 250 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 220 0 0 {name=l11 lab=rst_n}
N 220 220 260 220 {lab=vee}
C {lab_pin.sym} 260 220 0 1 {name=l12 lab=vee}
N 220 250 220 280 {lab=vee}
C {lab_pin.sym} 220 280 0 1 {name=l13 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 300 70 0 0 {name=CWM model=cparasitic C=1f spiceprefix=X}
N 300 40 300 10 {lab=m}
N 300 100 300 120 {lab=vee}
C {lab_pin.sym} 300 120 0 1 {name=l14 lab=vee}
T {local} 315 90 0 0 0.2 0.2 {}
N 420 -120 420 10 {lab=m}
N 420 10 420 140 {lab=m}
N 420 -120 580 -120 {lab=m}
N 420 140 580 140 {lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data} 650 -130 0 0 0.2 0.2 {}
N 620 -150 620 -180 {lab=vdd_lv}
C {lab_pin.sym} 620 -180 0 1 {name=l15 lab=vdd_lv}
N 620 -120 660 -120 {lab=vdd_lv}
C {lab_pin.sym} 660 -120 0 1 {name=l16 lab=vdd_lv}
N 620 -90 620 -70 {lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -40 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock next to the output} 650 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -40 0 0 {name=l17 lab=ckb}
N 620 -40 660 -40 {lab=vdd_lv}
C {lab_pin.sym} 660 -40 0 1 {name=l18 lab=vdd_lv}
N 620 -10 620 10 {lab=q}
N 620 10 620 30 {lab=q}
N 620 10 780 10 {lab=q}
N 780 10 960 10 {lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock next to the output} 650 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 60 0 0 {name=l19 lab=ck}
N 620 60 660 60 {lab=vee}
C {lab_pin.sym} 660 60 0 1 {name=l20 lab=vee}
N 620 90 620 110 {lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos width} 650 150 0 0 0.2 0.2 {}
N 620 140 660 140 {lab=vee}
C {lab_pin.sym} 660 140 0 1 {name=l21 lab=vee}
N 620 170 620 200 {lab=vee}
C {lab_pin.sym} 620 200 0 1 {name=l22 lab=vee}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset holds q low while
the slave is closed} 810 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 60 0 0 {name=l23 lab=rst}
N 780 10 780 30 {lab=q}
N 780 60 820 60 {lab=vee}
C {lab_pin.sym} 820 60 0 1 {name=l24 lab=vee}
N 780 90 780 120 {lab=vee}
C {lab_pin.sym} 780 120 0 1 {name=l25 lab=vee}
