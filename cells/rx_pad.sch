v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input pad with ESD} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=pad}
C {iopin.sym} -200 30 0 0 {name=p1 lab=core}
C {iopin.sym} -200 60 0 0 {name=p2 lab=vcc}
C {iopin.sym} -200 90 0 0 {name=p3 lab=vee}
C {sg13g2_pr/diodevdd_2kv.sym} 0 40 0 0 {name=Dup model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 10 0 0 {name=l0_vdd lab=vcc}
C {lab_pin.sym} 0 70 0 0 {name=l0_pad lab=pad}
C {lab_pin.sym} -30 40 0 1 {name=l0_vss lab=vee}
T {ESD to vcc, 28 fF at 0.2 V reverse} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/diodevss_2kv.sym} 500 40 0 0 {name=Ddown model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} 470 40 0 1 {name=l1_vdd lab=vcc}
C {lab_pin.sym} 500 10 0 0 {name=l1_pad lab=pad}
C {lab_pin.sym} 500 70 0 0 {name=l1_vss lab=vee}
T {ESD to vee, 21 fF at 2.3 V reverse} 560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 40 0 0 {name=Cpad model=cap_cmim w=7.86e-6 l=7.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 10 0 0 {name=l2_c0 lab=pad}
C {lab_pin.sym} 1000 70 0 0 {name=l2_c1 lab=vee}
T {bond pad, pin totals 150 fF} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1500 40 0 0 {name=Rstrap w=10e-6 l=0.5e-6 model=rsil body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1500 10 0 0 {name=l3_P lab=pad}
C {lab_pin.sym} 1500 70 0 0 {name=l3_M lab=core}
T {pad to core metal, 1.3 ohm} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=Cwire model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l4_c0 lab=core}
C {lab_pin.sym} 0 290 0 0 {name=l4_c1 lab=vee}
T {core wire} 60 300 0 0 0.25 0.25 {}
