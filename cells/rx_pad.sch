v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input pad with ESD} -300 -270 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 1 {name=p0 lab=pad}
C {iopin.sym} 1250 120 0 0 {name=p1 lab=core}
C {iopin.sym} -300 -200 0 1 {name=p2 lab=vcc}
C {iopin.sym} -300 -170 0 1 {name=p3 lab=vee}
N -300 0 0 0 {lab=pad}
N 0 0 350 0 {lab=pad}
N 350 0 550 0 {lab=pad}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -80 0 0 {name=Dup model=diodevdd_2kv m=1 spiceprefix=X}
N 0 -130 0 -110 {lab=vcc}
C {lab_pin.sym} 0 -130 0 0 {name=l_dup_vdd lab=vcc}
C {lab_pin.sym} -30 -80 0 0 {name=l_dup_vss lab=vee}
N 0 -50 0 0 {lab=pad}
T {ESD to vcc
28 fF at 0.2 V reverse} 120 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 80 0 0 {name=Ddown model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} -30 80 0 0 {name=l_ddn_vdd lab=vcc}
N 0 110 0 130 {lab=vee}
C {lab_pin.sym} 0 130 0 0 {name=l_ddn_vss lab=vee}
N 0 0 0 50 {lab=pad}
T {ESD to vee
21 fF at 2.3 V reverse} 120 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 350 60 0 0 {name=Cpad model=cap_cmim w=7.86e-6 l=7.86e-6 m=1 spiceprefix=X}
N 350 0 350 30 {lab=pad}
N 350 90 350 110 {lab=vee}
C {lab_pin.sym} 350 110 0 0 {name=l_cpad lab=vee}
T {bond pad
pin totals 150 fF} 365 95 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 550 30 0 0 {name=Rstrap w=10e-6 l=0.5e-6 model=rsil body=vee spiceprefix=X b=0 m=1 value=\\}
T {pad to core metal
1.3 ohm} 700 5 0 0 0.25 0.25 {}
N 550 60 550 120 {lab=core}
N 550 120 750 120 {lab=core}
N 750 120 1250 120 {lab=core}
C {sg13g2_pr/cap_cpara.sym} 750 150 0 0 {name=Cwire model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 180 0 0 {name=l_cwire lab=vee}
T {core wire} 765 172 0 0 0.25 0.25 {}
