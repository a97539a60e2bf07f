Equaliser compression
.include spice/eq_stage.sp

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vhi hi 0 {vdd_lv}
vcm cm vcc dc -0.2

* differential drive through 50 ohm a side
vdiff d 0 dc 0
ep sp cm d 0 0.5
en sn cm d 0 -0.5
.subckt drive sp sn inp inn
rp sp inp 50
rn sn inn 50
.ends drive

* stage 1 at code 0 and 31
xd1 sp sn i1p i1n drive
xd2 sp sn i2p i2n drive
xd3 sp sn i3p i3n drive
xd4 sp sn i4p i4n drive
xd5 sp sn i5p i5n drive
.subckt bias4 a b c d vcc
ia vcc a 100u
ib vcc b 100u
ic vcc c 100u
id vcc d 100u
.ends bias4
xb1 k1c k1b k1d k1e vcc bias4
xb2 k2c k2b k2d k2e vcc bias4
xb3 k3c k3b k3d k3e vcc bias4
xb4 k4c k4b k4d k4e vcc bias4
xb5 k5c k5b k5d k5e vcc bias4
xb6 k1f k2f k3f k4f vcc bias4
xb7 k5f k5g k5h k5i vcc bias4
xdac1 0 0 0 0 0 a1p a1n k1d vdd_lv vcc 0 alpha_dac
xdac2 hi hi hi hi hi a2p a2n k2d vdd_lv vcc 0 alpha_dac
xdac3 0 0 0 0 0 a3p a3n k3d vdd_lv vcc 0 alpha_dac
xdac4 hi hi hi hi hi a4p a4n k4d vdd_lv vcc 0 alpha_dac
xs1 i1p i1n o1p o1n a1p a1n vdd_lv k1c k1b vcc vdd_lv 0 eq_stage1
xs2 i2p i2n o2p o2n a2p a2n vdd_lv k2c k2b vcc vdd_lv 0 eq_stage1
xs3 i3p i3n o3p o3n a3p a3n vdd_lv k3c k3b vcc vdd_lv 0 eq_stage
xs4 i4p i4n o4p o4n a4p a4n vdd_lv k4c k4b vcc vdd_lv 0 eq_stage
xob i5p i5n o5p o5n k5c vcc 0 obuf

* next-stage loads, obuf by the slicers' capacitance alone because a DC sweep sees none of their latching
xl1 o1p o1n n1p n1n a1p a1n vdd_lv k1e k1f vcc vdd_lv 0 eq_stage
xl2 o2p o2n n2p n2n a2p a2n vdd_lv k2e k2f vcc vdd_lv 0 eq_stage
xl3 o3p o3n n3p n3n a3p a3n vdd_lv k3e k3f vcc vdd_lv 0 eq_stage
xl4 o4p o4n n4p n4n k4e vcc 0 obuf
xc5p o5p 0 cap_cmim w=6.3u l=6.3u m=1
xc5n o5n 0 cap_cmim w=6.3u l=6.3u m=1

.control
* input common mode vcc-0.2 V
alter vcm dc=-0.2
dc vdiff 0 1.2 0.005
let g1 = (v(o1p)-v(o1n)-(v(o1p)[0]-v(o1n)[0]))/(v(i1p)-v(i1n)-(v(i1p)[0]-v(i1n)[0])+1e-9)
let r1 = g1/g1[1]
let vin1 = v(i1p)-v(i1n)
meas dc cp1 find vin1 when r1=0.891 fall=1
let g2 = (v(o2p)-v(o2n)-(v(o2p)[0]-v(o2n)[0]))/(v(i2p)-v(i2n)-(v(i2p)[0]-v(i2n)[0])+1e-9)
let r2 = g2/g2[1]
let vin2 = v(i2p)-v(i2n)
meas dc cp2 find vin2 when r2=0.891 fall=1
let g3 = (v(o3p)-v(o3n)-(v(o3p)[0]-v(o3n)[0]))/(v(i3p)-v(i3n)-(v(i3p)[0]-v(i3n)[0])+1e-9)
let r3 = g3/g3[1]
let vin3 = v(i3p)-v(i3n)
meas dc cp3 find vin3 when r3=0.891 fall=1
let g4 = (v(o4p)-v(o4n)-(v(o4p)[0]-v(o4n)[0]))/(v(i4p)-v(i4n)-(v(i4p)[0]-v(i4n)[0])+1e-9)
let r4 = g4/g4[1]
let vin4 = v(i4p)-v(i4n)
meas dc cp4 find vin4 when r4=0.891 fall=1
let g5 = (v(o5p)-v(o5n)-(v(o5p)[0]-v(o5n)[0]))/(v(i5p)-v(i5n)-(v(i5p)[0]-v(i5n)[0])+1e-9)
let r5 = g5/g5[1]
let vin5 = v(i5p)-v(i5n)
meas dc cp5 find vin5 when r5=0.891 fall=1
dc vdiff 0 -1.2 -0.005
let g1 = (v(o1p)-v(o1n)-(v(o1p)[0]-v(o1n)[0]))/(v(i1p)-v(i1n)-(v(i1p)[0]-v(i1n)[0])+1e-9)
let r1 = g1/g1[1]
let vin1 = v(i1n)-v(i1p)
meas dc cn1 find vin1 when r1=0.891 fall=1
let g2 = (v(o2p)-v(o2n)-(v(o2p)[0]-v(o2n)[0]))/(v(i2p)-v(i2n)-(v(i2p)[0]-v(i2n)[0])+1e-9)
let r2 = g2/g2[1]
let vin2 = v(i2n)-v(i2p)
meas dc cn2 find vin2 when r2=0.891 fall=1
let g3 = (v(o3p)-v(o3n)-(v(o3p)[0]-v(o3n)[0]))/(v(i3p)-v(i3n)-(v(i3p)[0]-v(i3n)[0])+1e-9)
let r3 = g3/g3[1]
let vin3 = v(i3n)-v(i3p)
meas dc cn3 find vin3 when r3=0.891 fall=1
let g4 = (v(o4p)-v(o4n)-(v(o4p)[0]-v(o4n)[0]))/(v(i4p)-v(i4n)-(v(i4p)[0]-v(i4n)[0])+1e-9)
let r4 = g4/g4[1]
let vin4 = v(i4n)-v(i4p)
meas dc cn4 find vin4 when r4=0.891 fall=1
let g5 = (v(o5p)-v(o5n)-(v(o5p)[0]-v(o5n)[0]))/(v(i5p)-v(i5n)-(v(i5p)[0]-v(i5n)[0])+1e-9)
let r5 = g5/g5[1]
let vin5 = v(i5n)-v(i5p)
meas dc cn5 find vin5 when r5=0.891 fall=1
let stage1_code0_p1db_mv = 1e3*dc1.cp1
if dc2.cn1 < dc1.cp1
  let stage1_code0_p1db_mv = 1e3*dc2.cn1
end
let stage1_code0_margin_db = db(stage1_code0_p1db_mv/400)
print stage1_code0_p1db_mv stage1_code0_margin_db
let stage1_code31_p1db_mv = 1e3*dc1.cp2
if dc2.cn2 < dc1.cp2
  let stage1_code31_p1db_mv = 1e3*dc2.cn2
end
let stage1_code31_margin_db = db(stage1_code31_p1db_mv/400)
print stage1_code31_p1db_mv stage1_code31_margin_db
let stage2_code0_p1db_mv = 1e3*dc1.cp3
if dc2.cn3 < dc1.cp3
  let stage2_code0_p1db_mv = 1e3*dc2.cn3
end
let stage2_code0_margin_db = db(stage2_code0_p1db_mv/250)
print stage2_code0_p1db_mv stage2_code0_margin_db
let stage2_code31_p1db_mv = 1e3*dc1.cp4
if dc2.cn4 < dc1.cp4
  let stage2_code31_p1db_mv = 1e3*dc2.cn4
end
let stage2_code31_margin_db = db(stage2_code31_p1db_mv/250)
print stage2_code31_p1db_mv stage2_code31_margin_db
let obuf_p1db_mv = 1e3*dc1.cp5
if dc2.cn5 < dc1.cp5
  let obuf_p1db_mv = 1e3*dc2.cn5
end
let obuf_margin_db = db(obuf_p1db_mv/200)
print obuf_p1db_mv obuf_margin_db
* input common mode vcc-0.3 V
alter vcm dc=-0.3
dc vdiff 0 1.2 0.005
let g1 = (v(o1p)-v(o1n)-(v(o1p)[0]-v(o1n)[0]))/(v(i1p)-v(i1n)-(v(i1p)[0]-v(i1n)[0])+1e-9)
let r1 = g1/g1[1]
let vin1 = v(i1p)-v(i1n)
meas dc cp1 find vin1 when r1=0.891 fall=1
let g2 = (v(o2p)-v(o2n)-(v(o2p)[0]-v(o2n)[0]))/(v(i2p)-v(i2n)-(v(i2p)[0]-v(i2n)[0])+1e-9)
let r2 = g2/g2[1]
let vin2 = v(i2p)-v(i2n)
meas dc cp2 find vin2 when r2=0.891 fall=1
let g3 = (v(o3p)-v(o3n)-(v(o3p)[0]-v(o3n)[0]))/(v(i3p)-v(i3n)-(v(i3p)[0]-v(i3n)[0])+1e-9)
let r3 = g3/g3[1]
let vin3 = v(i3p)-v(i3n)
meas dc cp3 find vin3 when r3=0.891 fall=1
let g4 = (v(o4p)-v(o4n)-(v(o4p)[0]-v(o4n)[0]))/(v(i4p)-v(i4n)-(v(i4p)[0]-v(i4n)[0])+1e-9)
let r4 = g4/g4[1]
let vin4 = v(i4p)-v(i4n)
meas dc cp4 find vin4 when r4=0.891 fall=1
let g5 = (v(o5p)-v(o5n)-(v(o5p)[0]-v(o5n)[0]))/(v(i5p)-v(i5n)-(v(i5p)[0]-v(i5n)[0])+1e-9)
let r5 = g5/g5[1]
let vin5 = v(i5p)-v(i5n)
meas dc cp5 find vin5 when r5=0.891 fall=1
dc vdiff 0 -1.2 -0.005
let g1 = (v(o1p)-v(o1n)-(v(o1p)[0]-v(o1n)[0]))/(v(i1p)-v(i1n)-(v(i1p)[0]-v(i1n)[0])+1e-9)
let r1 = g1/g1[1]
let vin1 = v(i1n)-v(i1p)
meas dc cn1 find vin1 when r1=0.891 fall=1
let g2 = (v(o2p)-v(o2n)-(v(o2p)[0]-v(o2n)[0]))/(v(i2p)-v(i2n)-(v(i2p)[0]-v(i2n)[0])+1e-9)
let r2 = g2/g2[1]
let vin2 = v(i2n)-v(i2p)
meas dc cn2 find vin2 when r2=0.891 fall=1
let g3 = (v(o3p)-v(o3n)-(v(o3p)[0]-v(o3n)[0]))/(v(i3p)-v(i3n)-(v(i3p)[0]-v(i3n)[0])+1e-9)
let r3 = g3/g3[1]
let vin3 = v(i3n)-v(i3p)
meas dc cn3 find vin3 when r3=0.891 fall=1
let g4 = (v(o4p)-v(o4n)-(v(o4p)[0]-v(o4n)[0]))/(v(i4p)-v(i4n)-(v(i4p)[0]-v(i4n)[0])+1e-9)
let r4 = g4/g4[1]
let vin4 = v(i4n)-v(i4p)
meas dc cn4 find vin4 when r4=0.891 fall=1
let g5 = (v(o5p)-v(o5n)-(v(o5p)[0]-v(o5n)[0]))/(v(i5p)-v(i5n)-(v(i5p)[0]-v(i5n)[0])+1e-9)
let r5 = g5/g5[1]
let vin5 = v(i5n)-v(i5p)
meas dc cn5 find vin5 when r5=0.891 fall=1
let stage1_code0_cm_low_p1db_mv = 1e3*dc3.cp1
if dc4.cn1 < dc3.cp1
  let stage1_code0_cm_low_p1db_mv = 1e3*dc4.cn1
end
let stage1_code0_cm_low_margin_db = db(stage1_code0_cm_low_p1db_mv/400)
print stage1_code0_cm_low_p1db_mv stage1_code0_cm_low_margin_db
let stage1_code31_cm_low_p1db_mv = 1e3*dc3.cp2
if dc4.cn2 < dc3.cp2
  let stage1_code31_cm_low_p1db_mv = 1e3*dc4.cn2
end
let stage1_code31_cm_low_margin_db = db(stage1_code31_cm_low_p1db_mv/400)
print stage1_code31_cm_low_p1db_mv stage1_code31_cm_low_margin_db
let stage2_code0_cm_low_p1db_mv = 1e3*dc3.cp3
if dc4.cn3 < dc3.cp3
  let stage2_code0_cm_low_p1db_mv = 1e3*dc4.cn3
end
let stage2_code0_cm_low_margin_db = db(stage2_code0_cm_low_p1db_mv/250)
print stage2_code0_cm_low_p1db_mv stage2_code0_cm_low_margin_db
let stage2_code31_cm_low_p1db_mv = 1e3*dc3.cp4
if dc4.cn4 < dc3.cp4
  let stage2_code31_cm_low_p1db_mv = 1e3*dc4.cn4
end
let stage2_code31_cm_low_margin_db = db(stage2_code31_cm_low_p1db_mv/250)
print stage2_code31_cm_low_p1db_mv stage2_code31_cm_low_margin_db
let obuf_cm_low_p1db_mv = 1e3*dc3.cp5
if dc4.cn5 < dc3.cp5
  let obuf_cm_low_p1db_mv = 1e3*dc4.cn5
end
let obuf_cm_low_margin_db = db(obuf_cm_low_p1db_mv/200)
print obuf_cm_low_p1db_mv obuf_cm_low_margin_db
.endc
.end
