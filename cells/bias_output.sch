v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded output mirror} 60 -76 0 0 0.4 0.4 {}
C {ipin.sym} -120 0 0 0 {name=p0 lab=pdiode}
C {ipin.sym} -120 160 0 0 {name=p1 lab=pcasc}
C {opin.sym} 380 240 0 0 {name=p2 lab=ib}
C {iopin.sym} -120 -80 0 1 {name=p3 lab=vcc}
C {iopin.sym} -120 320 0 1 {name=p4 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPOUT l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MPREF unit, small gate} 30 36 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MPCAS l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide cascode, keeps compliance} 30 196 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 140 270 0 0 {name=CWIB model=cparasitic C=20f spiceprefix=X}
T {output wire} 155 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 260 120 0 0 {name=CWOMID model=cparasitic C=2f spiceprefix=X}
T {wire load} 275 140 0 0 0.25 0.25 {}
N -120 0 -20 0 {lab=pdiode}
N -120 160 -20 160 {lab=pcasc}
N -120 -80 20 -80 {lab=vcc}
N 20 -80 20 -30 {lab=vcc}
N 20 0 20 -30 {lab=vcc}
N 20 160 120 160 {lab=vcc}
C {lab_pin.sym} 120 160 0 1 {name=l0 lab=vcc}
N 20 30 20 90 {lab=omid}
N 20 90 20 130 {lab=omid}
N 20 90 260 90 {lab=omid}
C {lab_wire.sym} 220 90 0 0 {name=l1 lab=omid}
N 20 190 20 240 {lab=ib}
N 20 240 140 240 {lab=ib}
N 140 240 380 240 {lab=ib}
N 140 300 140 320 {lab=vee}
N 260 150 260 170 {lab=vee}
C {lab_pin.sym} 260 170 0 0 {name=l2 lab=vee}
N -120 320 140 320 {lab=vee}
