v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divide by two} -240 -680 0 0 0.5 0.5 {}
T {latch a, I phase} 100 -600 0 0 0.4 0.4 {}
T {latch b, Q phase} 1100 -420 0 0 0.4 0.4 {}
T {clock followers} 0 420 0 0 0.3 0.3 {}
C {ipin.sym} -240 480 0 0 {name=p0 lab=ckp}
C {ipin.sym} -240 560 0 0 {name=p1 lab=ckn}
C {opin.sym} 2080 160 0 0 {name=p3 lab=qip}
C {opin.sym} 2080 280 0 0 {name=p4 lab=qin}
C {opin.sym} 2080 -140 0 0 {name=p5 lab=qqp}
C {opin.sym} 2080 20 0 0 {name=p6 lab=qqn}
C {ipin.sym} -240 660 0 0 {name=p7 lab=ibias}
C {iopin.sym} -240 -600 0 1 {name=p8 lab=vcc}
C {iopin.sym} -240 -560 0 1 {name=p9 lab=vee}

C {sg13g2_pr/rppd.sym} 120 -470 0 0 {name=Ran w=1u l=3.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 120 -500 0 0 {name=l_vran lab=vcc}
T {load, 360 mV at 400 uA} -110 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 430 -380 0 0 {name=Rap w=1u l=3.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 430 -410 0 0 {name=l_vrap lab=vcc}
T {load, 360 mV at 400 uA} 200 -390 0 0 0.25 0.25 {}
N 120 -440 120 -120 {lab=qin}
N 120 -120 120 -30 {lab=qin}
N 120 -120 580 -120 {lab=qin}
N 580 -120 760 -120 {lab=qin}
N 760 -120 760 -30 {lab=qin}
N 760 -120 860 -120 {lab=qin}
N 580 -120 580 0 {lab=qin}
N 430 -350 430 -140 {lab=qip}
N 430 -140 430 -80 {lab=qip}
N 320 -80 430 -80 {lab=qip}
N 430 -80 540 -80 {lab=qip}
N 320 -80 320 -30 {lab=qip}
N 540 -80 540 -60 {lab=qip}
N 540 -60 540 -30 {lab=qip}
N 720 0 720 -60 {lab=qip}
N 720 -60 540 -60 {lab=qip}

C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Qa1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 340 0 0 1 {name=Qa2 model=npn13G2 spiceprefix=X Nx=1}
N 80 0 40 0 {lab=qqn}
C {lab_pin.sym} 40 0 0 0 {name=l_fb_a1 lab=qqn}
N 360 0 400 0 {lab=qqp}
C {lab_pin.sym} 400 0 0 1 {name=l_fb_a2 lab=qqp}
T {from latch b} -20 -45 0 0 0.25 0.25 {}
N 120 0 160 0 {lab=vee}
C {lab_pin.sym} 160 0 0 1 {name=l_sa1 lab=vee}
N 320 0 280 0 {lab=vee}
C {lab_pin.sym} 280 0 0 0 {name=l_sa2 lab=vee}
N 120 30 120 60 {lab=a_track}
N 320 30 320 60 {lab=a_track}
N 120 60 220 60 {lab=a_track}
N 220 60 270 60 {lab=a_track}
N 270 60 320 60 {lab=a_track}
N 220 60 220 210 {lab=a_track}
C {lab_wire.sym} 210 60 0 0 {name=l_atr lab=a_track}
T {track pair} 120 75 0 0 0.25 0.25 {}
N 270 60 270 80 {lab=a_track}
C {sg13g2_pr/cap_cpara.sym} 270 110 0 0 {name=Ca1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 270 140 0 1 {name=l_ca1 lab=vee}
T {wire} 355 100 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 560 0 0 1 {name=Qa4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 740 0 0 0 {name=Qa3 model=npn13G2 spiceprefix=X Nx=1}
N 540 0 500 0 {lab=vee}
C {lab_pin.sym} 500 0 0 0 {name=l_sa4 lab=vee}
N 760 0 800 0 {lab=vee}
C {lab_pin.sym} 800 0 0 1 {name=l_sa3 lab=vee}
N 540 30 540 60 {lab=a_hold}
N 760 30 760 60 {lab=a_hold}
N 540 60 640 60 {lab=a_hold}
N 640 60 700 60 {lab=a_hold}
N 700 60 760 60 {lab=a_hold}
N 640 60 640 210 {lab=a_hold}
C {lab_wire.sym} 630 60 0 0 {name=l_aho lab=a_hold}
T {hold pair} 550 75 0 0 0.25 0.25 {}
N 700 60 700 80 {lab=a_hold}
C {sg13g2_pr/cap_cpara.sym} 700 110 0 0 {name=Ca2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 140 0 1 {name=l_ca2 lab=vee}
T {wire} 785 100 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 200 240 0 0 {name=Qa5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 660 240 0 1 {name=Qa6 model=npn13G2 spiceprefix=X Nx=1}
N 180 240 160 240 {lab=clkp}
C {lab_pin.sym} 160 240 0 0 {name=l_cka5 lab=clkp}
N 680 240 700 240 {lab=clkn}
C {lab_pin.sym} 700 240 0 1 {name=l_cka6 lab=clkn}
N 220 240 260 240 {lab=vee}
C {lab_pin.sym} 260 240 0 1 {name=l_sa5 lab=vee}
N 640 240 600 240 {lab=vee}
C {lab_pin.sym} 600 240 0 0 {name=l_sa6 lab=vee}
T {clock pair} 380 225 0 0 0.25 0.25 {}
N 220 270 220 310 {lab=a_tail}
N 640 270 640 310 {lab=a_tail}
N 220 310 430 310 {lab=a_tail}
N 430 310 530 310 {lab=a_tail}
N 530 310 640 310 {lab=a_tail}
N 430 310 430 350 {lab=a_tail}
C {lab_wire.sym} 330 310 0 0 {name=l_ata lab=a_tail}
N 530 310 530 330 {lab=a_tail}
C {sg13g2_pr/cap_cpara.sym} 530 360 0 0 {name=Ca3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 530 390 0 1 {name=l_ca3 lab=vee}
T {wire} 615 350 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 410 380 0 0 {name=Ma l=0.5u w=5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
N 390 380 370 380 {lab=ibias}
C {lab_pin.sym} 370 380 0 0 {name=l_ga lab=ibias}
N 430 380 430 410 {lab=vee}
N 430 410 430 430 {lab=vee}
C {lab_pin.sym} 430 430 0 0 {name=l_ma lab=vee}
T {tail, 8 x 50 uA} 450 430 0 0 0.25 0.25 {}

N 430 -140 1040 -140 {lab=qip}
N 1040 -140 1040 0 {lab=qip}
N 1040 0 1080 0 {lab=qip}
C {lab_wire.sym} 960 -140 0 0 {name=l_qip lab=qip}
N 860 -120 860 170 {lab=qin}
N 860 170 1380 170 {lab=qin}
N 1380 170 1380 0 {lab=qin}
N 1380 0 1360 0 {lab=qin}
C {lab_wire.sym} 960 170 0 0 {name=l_qin lab=qin}

C {sg13g2_pr/rppd.sym} 1120 -290 0 0 {name=Rbn w=1u l=3.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1120 -320 0 0 {name=l_vrbn lab=vcc}
T {load, 360 mV at 400 uA} 890 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1430 -200 0 0 {name=Rbp w=1u l=3.2u model=rppd body=vee spiceprefix=X b=0 m=1 value=\\}
C {lab_pin.sym} 1430 -230 0 0 {name=l_vrbp lab=vcc}
T {load, 360 mV at 400 uA} 1200 -210 0 0 0.25 0.25 {}
N 1120 -260 1120 -120 {lab=qqn}
N 1120 -120 1120 -30 {lab=qqn}
N 1120 -120 1580 -120 {lab=qqn}
N 1580 -120 1760 -120 {lab=qqn}
N 1760 -120 1760 -30 {lab=qqn}
N 1760 -120 1860 -120 {lab=qqn}
N 1580 -120 1580 0 {lab=qqn}
N 1430 -170 1430 -140 {lab=qqp}
N 1430 -140 1430 -80 {lab=qqp}
N 1320 -80 1430 -80 {lab=qqp}
N 1430 -80 1540 -80 {lab=qqp}
N 1320 -80 1320 -30 {lab=qqp}
N 1540 -80 1540 -60 {lab=qqp}
N 1540 -60 1540 -30 {lab=qqp}
N 1720 0 1720 -60 {lab=qqp}
N 1720 -60 1540 -60 {lab=qqp}

C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1340 0 0 1 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
N 1120 0 1160 0 {lab=vee}
C {lab_pin.sym} 1160 0 0 1 {name=l_sb1 lab=vee}
N 1320 0 1280 0 {lab=vee}
C {lab_pin.sym} 1280 0 0 0 {name=l_sb2 lab=vee}
N 1120 30 1120 60 {lab=b_track}
N 1320 30 1320 60 {lab=b_track}
N 1120 60 1220 60 {lab=b_track}
N 1220 60 1270 60 {lab=b_track}
N 1270 60 1320 60 {lab=b_track}
N 1220 60 1220 210 {lab=b_track}
C {lab_wire.sym} 1210 60 0 0 {name=l_btr lab=b_track}
T {track pair} 1120 75 0 0 0.25 0.25 {}
N 1270 60 1270 80 {lab=b_track}
C {sg13g2_pr/cap_cpara.sym} 1270 110 0 0 {name=Cb1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1270 140 0 1 {name=l_cb1 lab=vee}
T {wire} 1355 100 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 1560 0 0 1 {name=Qb4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1740 0 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
N 1540 0 1500 0 {lab=vee}
C {lab_pin.sym} 1500 0 0 0 {name=l_sb4 lab=vee}
N 1760 0 1800 0 {lab=vee}
C {lab_pin.sym} 1800 0 0 1 {name=l_sb3 lab=vee}
N 1540 30 1540 60 {lab=b_hold}
N 1760 30 1760 60 {lab=b_hold}
N 1540 60 1640 60 {lab=b_hold}
N 1640 60 1700 60 {lab=b_hold}
N 1700 60 1760 60 {lab=b_hold}
N 1640 60 1640 210 {lab=b_hold}
C {lab_wire.sym} 1630 60 0 0 {name=l_bho lab=b_hold}
T {hold pair} 1550 75 0 0 0.25 0.25 {}
N 1700 60 1700 80 {lab=b_hold}
C {sg13g2_pr/cap_cpara.sym} 1700 110 0 0 {name=Cb2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 140 0 1 {name=l_cb2 lab=vee}
T {wire} 1785 100 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 1200 240 0 0 {name=Qb5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1660 240 0 1 {name=Qb6 model=npn13G2 spiceprefix=X Nx=1}
N 1180 240 1160 240 {lab=clkn}
C {lab_pin.sym} 1160 240 0 0 {name=l_ckb5 lab=clkn}
N 1680 240 1700 240 {lab=clkp}
C {lab_pin.sym} 1700 240 0 1 {name=l_ckb6 lab=clkp}
N 1220 240 1260 240 {lab=vee}
C {lab_pin.sym} 1260 240 0 1 {name=l_sb5 lab=vee}
N 1640 240 1600 240 {lab=vee}
C {lab_pin.sym} 1600 240 0 0 {name=l_sb6 lab=vee}
T {clock pair} 1380 225 0 0 0.25 0.25 {}
N 1220 270 1220 310 {lab=b_tail}
N 1640 270 1640 310 {lab=b_tail}
N 1220 310 1430 310 {lab=b_tail}
N 1430 310 1530 310 {lab=b_tail}
N 1530 310 1640 310 {lab=b_tail}
N 1430 310 1430 350 {lab=b_tail}
C {lab_wire.sym} 1330 310 0 0 {name=l_bta lab=b_tail}
N 1530 310 1530 330 {lab=b_tail}
C {sg13g2_pr/cap_cpara.sym} 1530 360 0 0 {name=Cb3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1530 390 0 1 {name=l_cb3 lab=vee}
T {wire} 1615 350 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1410 380 0 0 {name=Mb l=0.5u w=5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
N 1390 380 1370 380 {lab=ibias}
C {lab_pin.sym} 1370 380 0 0 {name=l_gb lab=ibias}
N 1430 380 1430 410 {lab=vee}
N 1430 410 1430 430 {lab=vee}
C {lab_pin.sym} 1430 430 0 0 {name=l_mb lab=vee}
T {tail, 8 x 50 uA} 1450 430 0 0 0.25 0.25 {}

N 1430 -140 1940 -140 {lab=qqp}
N 1940 -140 2080 -140 {lab=qqp}
N 1860 -120 1860 20 {lab=qqn}
N 1860 20 1940 20 {lab=qqn}
N 1940 20 2080 20 {lab=qqn}
N 1940 -140 1940 -130 {lab=qqp}
C {sg13g2_pr/cap_cpara.sym} 1940 -100 0 0 {name=Cqqp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1940 -70 0 1 {name=l_cqqp lab=vee}
T {output wire} 2040 -105 0 0 0.25 0.25 {}
N 1940 20 1940 30 {lab=qqn}
C {sg13g2_pr/cap_cpara.sym} 1940 60 0 0 {name=Cqqn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1940 90 0 1 {name=l_cqqn lab=vee}
T {output wire} 2040 55 0 0 0.25 0.25 {}
C {lab_pin.sym} 1860 160 0 0 {name=l_pqip lab=qip}
N 1860 160 1940 160 {lab=qip}
N 1940 160 2080 160 {lab=qip}
N 1940 160 1940 170 {lab=qip}
C {sg13g2_pr/cap_cpara.sym} 1940 200 0 0 {name=Cqip model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l_cqip lab=vee}
T {output wire} 2040 195 0 0 0.25 0.25 {}
C {lab_pin.sym} 1860 280 0 0 {name=l_pqin lab=qin}
N 1860 280 1940 280 {lab=qin}
N 1940 280 2080 280 {lab=qin}
N 1940 280 1940 290 {lab=qin}
C {sg13g2_pr/cap_cpara.sym} 1940 320 0 0 {name=Cqin model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1940 350 0 1 {name=l_cqin lab=vee}
T {output wire} 2040 315 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 40 560 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
N -240 560 20 560 {lab=ckn}
N 60 530 60 510 {lab=vcc}
C {lab_pin.sym} 60 510 0 1 {name=l_cfn lab=vcc}
N 60 560 100 560 {lab=vee}
C {lab_pin.sym} 100 560 0 1 {name=l_sfn lab=vee}
T {clock follower} 110 580 0 0 0.25 0.25 {}
N 60 590 60 620 {lab=clkn}
N 60 620 60 660 {lab=clkn}
N 60 620 160 620 {lab=clkn}
N 160 620 240 620 {lab=clkn}
C {lab_pin.sym} 240 620 0 1 {name=l_clkn lab=clkn}
N 160 620 160 640 {lab=clkn}
C {sg13g2_pr/cap_cpara.sym} 160 670 0 0 {name=Cfn model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 160 700 0 1 {name=l_cfn_c lab=vee}
T {wire to clock pairs} 250 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 690 0 0 {name=Mfn l=0.5u w=5u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 60 690 60 720 {lab=vee}
N 60 720 60 740 {lab=vee}
C {lab_pin.sym} 60 740 0 0 {name=l_mfn lab=vee}
T {follower, 6 x 50 uA} 80 745 0 0 0.25 0.25 {}
N 20 690 0 690 {lab=ibias}
N 0 690 0 800 {lab=ibias}

C {sg13g2_pr/npn13G2.sym} 520 560 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
N -240 480 460 480 {lab=ckp}
N 460 480 460 560 {lab=ckp}
N 460 560 500 560 {lab=ckp}
N 540 530 540 510 {lab=vcc}
C {lab_pin.sym} 540 510 0 1 {name=l_cfp lab=vcc}
N 540 560 580 560 {lab=vee}
C {lab_pin.sym} 580 560 0 1 {name=l_sfp lab=vee}
T {clock follower} 590 580 0 0 0.25 0.25 {}
N 540 590 540 620 {lab=clkp}
N 540 620 540 660 {lab=clkp}
N 540 620 640 620 {lab=clkp}
N 640 620 720 620 {lab=clkp}
C {lab_pin.sym} 720 620 0 1 {name=l_clkp lab=clkp}
N 640 620 640 640 {lab=clkp}
C {sg13g2_pr/cap_cpara.sym} 640 670 0 0 {name=Cfp model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 640 700 0 1 {name=l_cfp_c lab=vee}
T {wire to clock pairs} 730 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 690 0 0 {name=Mfp l=0.5u w=5u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
N 540 690 540 720 {lab=vee}
N 540 720 540 740 {lab=vee}
C {lab_pin.sym} 540 740 0 0 {name=l_mfp lab=vee}
T {follower, 6 x 50 uA} 560 745 0 0 0.25 0.25 {}
N 500 690 480 690 {lab=ibias}
N 480 690 480 800 {lab=ibias}

C {sg13g2_pr/sg13_hv_nmos.sym} -120 720 0 0 {name=Mbias l=0.5u w=5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N -240 660 -160 660 {lab=ibias}
N -160 660 -100 660 {lab=ibias}
N -100 660 -100 690 {lab=ibias}
N -160 660 -160 720 {lab=ibias}
N -160 720 -140 720 {lab=ibias}
N -160 720 -160 800 {lab=ibias}
N -160 800 0 800 {lab=ibias}
N 0 800 480 800 {lab=ibias}
N -100 720 -100 750 {lab=vee}
N -100 750 -100 770 {lab=vee}
C {lab_pin.sym} -100 770 0 1 {name=l_mbias lab=vee}
T {bias diode, 100 uA in; 0.5 um units keep the gates small,} -150 815 0 0 0.25 0.25 {}
T {so the bias charges them within ns of start} -150 840 0 0 0.25 0.25 {}
