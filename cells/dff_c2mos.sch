v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C2MOS flip-flop, rising edge of ck} 40 -380 0 0 0.4 0.4 {}
T {C2MOS, not TSPC: two clocked inverters give the true output in eight devices, so the
word bits keep their polarity with no inverter; with no logic between master and slave it
is race-free in both clock overlaps, so the local ck and ckb may lag each other by an
inverter and the converter's slow clock edge is only sharpened, not trusted (TSPC's
precharged stage races on a slow edge and inverts). Master and slave nodes are dynamic
for half a clock period, 400 ps. The master node m is a port: the word latches read it.} 40 -330 0 0 0.25 0.25 {}
T {master, transparent while ck is low} 80 240 0 0 0.3 0.3 {}
T {slave, transparent while ck is high} 480 240 0 0 0.3 0.3 {}
C {ipin.sym} 40 10 0 0 {name=p0 lab=d}
C {ipin.sym} 40 320 0 0 {name=p1 lab=ck}
C {ipin.sym} 40 360 0 0 {name=p2 lab=ckb}
C {opin.sym} 880 10 0 0 {name=p3 lab=q}
C {opin.sym} 380 220 0 0 {name=p6 lab=m}
C {iopin.sym} 40 -220 0 1 {name=p4 lab=vdd_lv}
C {iopin.sym} 40 400 0 1 {name=p5 lab=vee}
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
T {clock next to the node, so data
edges in hold stop at mp} 250 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -40 0 0 {name=l2 lab=ck}
N 220 -40 260 -40 {lab=vdd_lv}
C {lab_pin.sym} 260 -40 0 1 {name=l3 lab=vdd_lv}
N 220 -10 220 10 {lab=m}
N 220 10 220 30 {lab=m}
N 220 10 300 10 {lab=m}
N 300 10 380 10 {lab=m}
C {lab_wire.sym} 300 10 0 0 {name=l4 lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: ckb closes the master
an inverter before ck, so m falls fast} 250 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 60 0 0 {name=l5 lab=ckb}
N 220 60 260 60 {lab=vee}
C {lab_pin.sym} 260 60 0 1 {name=l6 lab=vee}
N 220 90 220 110 {lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data, as MN2} 250 150 0 0 0.2 0.2 {}
N 220 140 260 140 {lab=vee}
C {lab_pin.sym} 260 140 0 1 {name=l7 lab=vee}
N 220 170 220 200 {lab=vee}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vee}
N 380 -120 380 10 {lab=m}
N 380 10 380 140 {lab=m}
N 380 140 380 220 {lab=m}
T {m: the master node, ~d while ck is low,
held through ck high; the word latches read it} 250 260 0 0 0.2 0.2 {}
N 380 -120 580 -120 {lab=m}
N 380 140 580 140 {lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two flip-flops
and 4 fF of wire} 650 -160 0 0 0.2 0.2 {}
N 620 -150 620 -180 {lab=vdd_lv}
C {lab_pin.sym} 620 -180 0 1 {name=l9 lab=vdd_lv}
N 620 -120 660 -120 {lab=vdd_lv}
C {lab_pin.sym} 660 -120 0 1 {name=l10 lab=vdd_lv}
N 620 -90 620 -70 {lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -40 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock next to the output} 650 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -40 0 0 {name=l11 lab=ckb}
N 620 -40 660 -40 {lab=vdd_lv}
C {lab_pin.sym} 660 -40 0 1 {name=l12 lab=vdd_lv}
N 620 -10 620 10 {lab=q}
N 620 10 620 30 {lab=q}
N 620 10 880 10 {lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock next to the output} 650 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 60 0 0 {name=l13 lab=ck}
N 620 60 660 60 {lab=vee}
C {lab_pin.sym} 660 60 0 1 {name=l14 lab=vee}
N 620 90 620 110 {lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos width} 650 150 0 0 0.2 0.2 {}
N 620 140 660 140 {lab=vee}
C {lab_pin.sym} 660 140 0 1 {name=l15 lab=vee}
N 620 170 620 200 {lab=vee}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 300 70 0 0 {name=CWM model=cparasitic C=1f spiceprefix=X}
N 300 40 300 10 {lab=m}
N 300 100 300 120 {lab=vee}
C {lab_pin.sym} 300 120 0 1 {name=l17 lab=vee}
T {local} 315 90 0 0 0.2 0.2 {}
