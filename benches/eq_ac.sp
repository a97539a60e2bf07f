Equaliser stage AC
.include spice/eq_stage.sp

* cascade with its DACs and loads
.subckt chain inp inn outp outn o1p o1n o2p o2n o3p o3n b4 b3 b2 b1 b0 vcc vdd_lv vee
i1c vcc ib1c 100u
i1b vcc ib1b 100u
i1d vcc ib1d 100u
i2c vcc ib2c 100u
i2b vcc ib2b 100u
i2d vcc ib2d 100u
i3c vcc ib3c 100u
i3b vcc ib3b 100u
i3d vcc ib3d 100u
iob vcc ibo 100u
xdac1 b4 b3 b2 b1 b0 a1p a1n ib1d vdd_lv vcc vee alpha_dac
xdac2 b4 b3 b2 b1 b0 a2p a2n ib2d vdd_lv vcc vee alpha_dac
xdac3 b4 b3 b2 b1 b0 a3p a3n ib3d vdd_lv vcc vee alpha_dac
xs1 inp inn o1p o1n a1p a1n vdd_lv ib1c ib1b vcc vdd_lv vee eq_stage1
xs2 o1p o1n o2p o2n a2p a2n vdd_lv ib2c ib2b vcc vdd_lv vee eq_stage
xs3 o2p o2n o3p o3n a3p a3n vdd_lv ib3c ib3b vcc vdd_lv vee eq_stage
xob o3p o3n outp outn ibo vcc vee obuf
* both slicers, static clock, and about 20 fF a side for limiter and detector
isl0 vcc ibs0 100u
isl1 vcc ibs1 100u
vck0 ck0 vcc -0.2
vck1 ck1 vcc -0.5
xsl0 outp outn ck0 ck1 q0p q0n ibs0 vcc vee slicer
xsl1 outp outn ck1 ck0 q1p q1n ibs1 vcc vee slicer
xclp outp vee cap_cmim w=3.65u l=3.65u m=1
xcln outn vee cap_cmim w=3.65u l=3.65u m=1
.ends chain

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vhi hi 0 {vdd_lv}

* pad source, 50 ohm a side, terminated to vcc - 0.2 V
vcm cm 0 {vdd-0.2}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp pp 50
rsn sn pn 50
rtp pp cm 50
rtn pn cm 50

* code 0 and code 31
xlow pp pn lop lon l1p l1n l2p l2n l3p l3n 0 0 0 0 0 vcc vdd_lv 0 chain
xhigh pp pn hop hon h1p h1n h2p h2n h3p h3n hi hi hi hi hi vcc vdd_lv 0 chain

.control
ac dec 40 1e6 100e9
let vin = v(pp)-v(pn)
let l1 = db((v(l1p)-v(l1n))/vin)
let l2 = db((v(l2p)-v(l2n))/(v(l1p)-v(l1n)))
let l3 = db((v(l3p)-v(l3n))/(v(l2p)-v(l2n)))
let lo = db((v(lop)-v(lon))/(v(l3p)-v(l3n)))
let h1 = db((v(h1p)-v(h1n))/vin)
let h2 = db((v(h2p)-v(h2n))/(v(h1p)-v(h1n)))
let h3 = db((v(h3p)-v(h3n))/(v(h2p)-v(h2n)))
let ho = db((v(hop)-v(hon))/(v(h3p)-v(h3n)))
meas ac stage1_low_dc_db find l1 at=10e6
meas ac stage1_low_5g_db find l1 at=5e9
meas ac stage2_low_dc_db find l2 at=10e6
meas ac stage2_low_5g_db find l2 at=5e9
meas ac stage3_low_dc_db find l3 at=10e6
meas ac stage3_low_5g_db find l3 at=5e9
meas ac stage1_high_dc_db find h1 at=10e6
meas ac stage1_high_5g_db find h1 at=5e9
meas ac stage2_high_dc_db find h2 at=10e6
meas ac stage2_high_5g_db find h2 at=5e9
meas ac stage3_high_dc_db find h3 at=10e6
meas ac stage3_high_5g_db find h3 at=5e9
let c2 = db((v(xlow.xs2.bstp)-v(xlow.xs2.bstn))/(v(l1p)-v(l1n)))
meas ac ctle_dc_db find c2 at=10e6
meas ac ctle_5g_db find c2 at=5e9
meas ac obuf_dc_db find lo at=10e6
meas ac obuf_5g_db find lo at=5e9
let stage1_low_boost_db = stage1_low_5g_db - stage1_low_dc_db
let stage2_low_boost_db = stage2_low_5g_db - stage2_low_dc_db
let stage3_low_boost_db = stage3_low_5g_db - stage3_low_dc_db
let stage1_high_boost_db = stage1_high_5g_db - stage1_high_dc_db
let stage2_high_boost_db = stage2_high_5g_db - stage2_high_dc_db
let stage3_high_boost_db = stage3_high_5g_db - stage3_high_dc_db
print stage1_low_boost_db stage2_low_boost_db stage3_low_boost_db
print stage1_high_boost_db stage2_high_boost_db stage3_high_boost_db
* direct path bandwidth, stage 2 at code 0
let l2m = l2 - stage2_low_dc_db + 3
meas ac direct_bw_ghz when l2m=0 fall=1
let direct_bw_ghz = direct_bw_ghz/1e9
print direct_bw_ghz
let lom = lo - obuf_dc_db + 3
meas ac obuf_bw_ghz when lom=0 fall=1
let obuf_bw_ghz = obuf_bw_ghz/1e9
print obuf_bw_ghz
.endc
.end
