v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input termination} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=inp}
C {iopin.sym} -200 30 0 0 {name=p1 lab=inn}
C {ipin.sym} -200 60 0 0 {name=p2 lab=vcm}
C {iopin.sym} -200 90 0 0 {name=p3 lab=vcc}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vee}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=Rp w=10e-6 l=1.61e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 0 10 0 0 {name=l0_P lab=inp}
C {lab_pin.sym} 0 70 0 0 {name=l0_M lab=tap}
T {48.7 ohm, 50 ohm with the pad strap at tt} 60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=Rn w=10e-6 l=1.61e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 500 10 0 0 {name=l1_P lab=inn}
C {lab_pin.sym} 500 70 0 0 {name=l1_M lab=tap}
T {48.7 ohm, 50 ohm with the pad strap at tt} 560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 40 0 0 {name=Rcommon w=1e-6 l=7.7e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1000 10 0 0 {name=l2_P lab=tap}
C {lab_pin.sym} 1000 70 0 0 {name=l2_M lab=vcm}
T {2 kohm, keeps the bias source off the tap} 1060 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 40 0 0 {name=Ctap model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 10 0 0 {name=l3_c0 lab=tap}
C {lab_pin.sym} 1500 70 0 0 {name=l3_c1 lab=vee}
T {2.4 pF, tap below 35 ohm above 2 GHz} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=Cwirep model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l4_c0 lab=inp}
C {lab_pin.sym} 0 290 0 0 {name=l4_c1 lab=vee}
T {pad to stage wire} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 260 0 0 {name=Cwiren model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l5_c0 lab=inn}
C {lab_pin.sym} 500 290 0 0 {name=l5_c1 lab=vee}
T {pad to stage wire} 560 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 260 0 0 {name=Cwiretap model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l6_c0 lab=tap}
C {lab_pin.sym} 1000 290 0 0 {name=l6_c1 lab=vee}
T {tap wire} 1060 300 0 0 0.25 0.25 {}
