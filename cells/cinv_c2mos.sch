v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C2MOS clocked inverter: a latch while en is high} 40 -330 0 0 0.4 0.4 {}
T {y = not a while en is high, held while en is low. The word register is four of these on the
shift register's master nodes, which hold still from the falling clk edge to the next one; the load
pulse ends after the rising edge, so each latch closes in the middle of that window. One more,
on ck, makes the master node after the last stage. Sized to settle 17 fF of word wire within
the 400 ps load pulse at ss_hot; the word bits' weak keepers (keeper) hold the word
however long load stays low.} 40 -290 0 0 0.25 0.25 {}
C {ipin.sym} 40 10 0 0 {name=p0 lab=a}
C {ipin.sym} 40 260 0 0 {name=p1 lab=en}
C {ipin.sym} 40 300 0 0 {name=p2 lab=enb}
C {opin.sym} 480 10 0 0 {name=p3 lab=y}
C {iopin.sym} 40 -180 0 1 {name=p4 lab=vdd_lv}
C {iopin.sym} 40 340 0 1 {name=p5 lab=vee}
N 40 10 100 10 {lab=a}
N 100 -120 100 10 {lab=a}
N 100 10 100 140 {lab=a}
N 100 -120 180 -120 {lab=a}
N 100 140 180 140 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data, twice the nmos} 250 -150 0 0 0.2 0.2 {}
N 220 -150 220 -170 {lab=vdd_lv}
C {lab_pin.sym} 220 -170 0 1 {name=l0 lab=vdd_lv}
N 220 -120 260 -120 {lab=vdd_lv}
C {lab_pin.sym} 260 -120 0 1 {name=l1 lab=vdd_lv}
N 220 -90 220 -70 {lab=yp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock next to the output} 250 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -40 0 0 {name=l2 lab=enb}
N 220 -40 260 -40 {lab=vdd_lv}
C {lab_pin.sym} 260 -40 0 1 {name=l3 lab=vdd_lv}
N 220 -10 220 10 {lab=y}
N 220 10 220 30 {lab=y}
N 220 10 480 10 {lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock next to the output} 250 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 60 0 0 {name=l4 lab=en}
N 220 60 260 60 {lab=vee}
C {lab_pin.sym} 260 60 0 1 {name=l5 lab=vee}
N 220 90 220 110 {lab=yn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data} 250 150 0 0 0.2 0.2 {}
N 220 140 260 140 {lab=vee}
C {lab_pin.sym} 260 140 0 1 {name=l6 lab=vee}
N 220 170 220 200 {lab=vee}
C {lab_pin.sym} 220 200 0 1 {name=l7 lab=vee}
