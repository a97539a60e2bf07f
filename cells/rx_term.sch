v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input termination} -300 -340 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 1 {name=p0 lab=inp}
C {iopin.sym} -300 20 0 1 {name=p1 lab=inn}
C {ipin.sym} -300 120 0 0 {name=p2 lab=vcm}
C {iopin.sym} -300 -280 0 1 {name=p3 lab=vcc}
C {iopin.sym} -300 -250 0 1 {name=p4 lab=vee}
N -300 -200 -150 -200 {lab=inp}
N -150 -200 600 -200 {lab=inp}
C {lab_pin.sym} -150 -140 0 0 {name=l_cwp lab=vee}
T {pad to stage wire} -135 -145 0 0 0.25 0.25 {}
N 600 -200 600 -170 {lab=inp}
T {48.7 ohm
50 ohm with pad strap at tt} 620 -175 0 0 0.25 0.25 {}
N 600 -110 600 -100 {lab=tap}
N 600 -100 600 -70 {lab=tap}
N 600 -100 750 -100 {lab=tap}
N 750 -100 900 -100 {lab=tap}
C {lab_wire.sym} 750 -100 0 0 {name=l_tap lab=tap}
T {48.7 ohm
50 ohm with pad strap at tt} 620 -40 0 0 0.25 0.25 {}
N 600 -10 600 20 {lab=inn}
N -300 20 -150 20 {lab=inn}
N -150 20 600 20 {lab=inn}
C {lab_pin.sym} -150 80 0 0 {name=l_cwn lab=vee}
T {pad to stage wire} -135 75 0 0 0.25 0.25 {}
N 900 -40 900 -20 {lab=vee}
C {lab_pin.sym} 900 -20 0 0 {name=l_ctap lab=vee}
T {2.4 pF, tap below 35 ohm
above 2 GHz} 915 -35 0 0 0.25 0.25 {}
N 900 -100 1180 -100 {lab=tap}
C {lab_pin.sym} 1180 -40 0 0 {name=l_cwt lab=vee}
T {tap wire} 1195 -35 0 0 0.25 0.25 {}
N 1180 -100 1350 -100 {lab=tap}
N 1350 -100 1350 30 {lab=tap}
C {lab_pin.sym} 1350 90 0 1 {name=l_vcm lab=vcm}
T {2 kohm, keeps the bias
source off the tap} 1060 35 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -140 0 1 {name=Rp w=10e-6 l=1.61e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 600 -40 2 0 {name=Rn w=10e-6 l=1.61e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/rppd.sym} 1350 60 0 1 {name=Rcommon w=1e-6 l=7.7e-6 model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {sg13g2_pr/cap_cmim.sym} 900 -70 0 0 {name=Ctap model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -150 -170 0 0 {name=Cwirep model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -150 50 0 0 {name=Cwiren model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1180 -70 0 0 {name=Cwiretap model=cparasitic C=5f spiceprefix=X}
