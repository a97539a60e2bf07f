v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Weak keeper} 40 -440 0 0 0.4 0.4 {}
T {Holds a word bit at a full level however long load stays low (clkdiv4's reset and the bias
wait), where the clocked inverter alone leaves it floating. At mid-supply the keeper gives 5 to 16 uA
over the corners and the clocked inverter's stacks 93 to 212 uA, at least eleven times more, so a write
wins with the keeper on (it leaves q within 31 mV of the rail it writes); qk follows q once q passes
mid-supply, and the keeper then helps. Against a 1.6 um device's leakage it holds q within 0.1 mV.} 40 -400 0 0 0.25 0.25 {}
C {iopin.sym} 40 0 0 1 {name=p0 lab=q}
C {iopin.sym} 40 300 0 1 {name=p1 lab=vdd_lv}
C {iopin.sym} 40 340 0 1 {name=p2 lab=vee}
T {sense} 190 -240 0 0 0.3 0.3 {}
T {feedback, weak} 530 -240 0 0 0.3 0.3 {}
N 40 0 100 0 {lab=q}
N 100 0 140 0 {lab=q}
N 140 -60 140 0 {lab=q}
N 140 0 140 60 {lab=q}
N 140 -60 180 -60 {lab=q}
N 140 60 180 60 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {smallest, twice
the nmos} 240 -150 0 0 0.2 0.2 {}
N 220 -90 220 -160 {lab=vdd_lv}
C {lab_pin.sym} 220 -160 0 1 {name=l0 lab=vdd_lv}
N 220 -60 260 -60 {lab=vdd_lv}
C {lab_pin.sym} 260 -60 0 1 {name=l1 lab=vdd_lv}
N 220 -30 220 0 {lab=qk}
N 220 0 220 30 {lab=qk}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {smallest: loads q
by under 1 fF} 240 110 0 0 0.2 0.2 {}
N 220 60 260 60 {lab=vee}
C {lab_pin.sym} 260 60 0 1 {name=l2 lab=vee}
N 220 90 220 160 {lab=vee}
C {lab_pin.sym} 220 160 0 1 {name=l3 lab=vee}
N 220 0 380 0 {lab=qk}
N 380 0 500 0 {lab=qk}
C {lab_wire.sym} 380 0 0 0 {name=l4 lab=qk}
N 500 -60 500 0 {lab=qk}
N 500 0 500 60 {lab=qk}
N 500 -60 540 -60 {lab=qk}
N 500 60 540 60 {lab=qk}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=MPK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long: 6 to 15 uA, a twelfth
of the writer at most} 600 -150 0 0 0.2 0.2 {}
N 580 -90 580 -160 {lab=vdd_lv}
C {lab_pin.sym} 580 -160 0 1 {name=l5 lab=vdd_lv}
N 580 -60 620 -60 {lab=vdd_lv}
C {lab_pin.sym} 620 -60 0 1 {name=l6 lab=vdd_lv}
N 580 -30 580 0 {lab=q}
N 580 0 580 30 {lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MNK l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {longer, as strong as the pmos:
5 to 16 uA, an eleventh at most} 600 110 0 0 0.2 0.2 {}
N 580 60 620 60 {lab=vee}
C {lab_pin.sym} 620 60 0 1 {name=l7 lab=vee}
N 580 90 580 160 {lab=vee}
C {lab_pin.sym} 580 160 0 1 {name=l8 lab=vee}
N 580 0 760 0 {lab=q}
N 760 0 760 220 {lab=q}
N 760 220 100 220 {lab=q}
N 100 220 100 0 {lab=q}
T {back to q} 560 230 0 0 0.25 0.25 {}
