Equaliser cascade boost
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
ac dec 40 1e6 10e9
let low = db((v(lop)-v(lon))/(v(pp)-v(pn)))
let high = db((v(hop)-v(hon))/(v(pp)-v(pn)))
meas ac low_dc_db find low at=10e6
meas ac low_5g_db find low at=5e9
meas ac high_dc_db find high at=10e6
meas ac high_5g_db find high at=5e9
let low_db = low_5g_db - low_dc_db
let high_db = high_5g_db - high_dc_db
print low_db high_db
.endc
.end
