Block power from separate supplies
* Each group of blocks runs from its own supplies, with 100 uA into each bias input as the bias block
* gives, so that each supply's current is that group's own. CML power is set by its tails and does not
* depend on the data; the CMOS deserialiser's switching power is printed by bench deser.
* The supplies ramp and the clock toggles from t = 0, because an operating point of the latches
* together fails gmin and source stepping.
.include spice/eq_stage.sp
.param cm={vdd-0.2}

* supplies of one group
.subckt feed vcc vdd_lv
vcc vcc 0 pwl(0 0 2n {vdd})
vlv vdd_lv 0 pwl(0 0 2n {vdd_lv})
.ends

* pad signal at its common mode through 50 ohm, 60 mV apart, rising with the supplies
vinp inps 0 pwl(0 0 2n {cm+0.03})
vinn inns 0 pwl(0 0 2n {cm-0.03})
rinp inps inp 50
rinn inns inn 50
* bench clock at 5 GHz, lane codes 31, 16, 0, swing code 8
vckcm ckcm 0 pwl(0 0 2n {cm})
vckp ckps ckcm pulse(-0.25 0.25 0 20p 20p 80p 200p)
vckn ckns ckcm pulse(0.25 -0.25 0 20p 20p 80p 200p)
rckp ckps ckp 50
rckn ckns ckn 50
vhi hi 0 pwl(0 0 2n {vdd_lv})
vlo lo 0 0

* front end
xterm inp inn vcm s_stage1 0 rx_term
vvcm vcm 0 pwl(0 0 2n {cm})
xf_stage1 s_stage1 l_stage1 feed
is1a s_stage1 s1a 100u
is1b s_stage1 s1b 100u
is1c s_stage1 s1c 100u
xstage1 inp inn s1p s1n c1p c1n l_stage1 s1a s1b s_stage1 l_stage1 0 eq_stage1
xdac1 hi hi hi hi hi c1p c1n s1c l_stage1 s_stage1 0 alpha_dac
xf_stage2 s_stage2 l_stage2 feed
is2a s_stage2 s2a 100u
is2b s_stage2 s2b 100u
is2c s_stage2 s2c 100u
xstage2 s1p s1n s2p s2n c2p c2n hi s2a s2b s_stage2 l_stage2 0 eq_stage
xdac2 hi lo lo lo lo c2p c2n s2c l_stage2 s_stage2 0 alpha_dac
xf_stage3 s_stage3 l_stage3 feed
is3a s_stage3 s3a 100u
is3b s_stage3 s3b 100u
is3c s_stage3 s3c 100u
xstage3 s2p s2n s3p s3n c3p c3n lo s3a s3b s_stage3 l_stage3 0 eq_stage
xdac3 lo lo lo lo lo c3p c3n s3c l_stage3 s_stage3 0 alpha_dac
xf_obuf s_obuf l_obuf feed
iob s_obuf ob 100u
xobuf s3p s3n dp dn ob s_obuf 0 obuf

* adaptation
xf_adapt s_adapt l_adapt feed
ila s_adapt la 100u
isw s_adapt sw 100u
xlimamp dp dn lp ln iswing la s_adapt 0 limamp
xswing lo hi lo lo l_adapt iswing sw l_adapt s_adapt 0 swing_dac
xf_detect s_detect l_detect feed
ids s_detect ds 100u
idr s_detect dr 100u
idc s_detect dc 100u
iss s_detect ss 100u
isr s_detect sr 100u
itr s_detect tr 100u
xselsig dp dn lp ln lo sigp sign ss s_detect 0 det_sel
xselref lp ln lp ln l_detect refp refn sr s_detect 0 det_sel
xdetsig sigp sign lo psig ds s_detect 0 pwrdet
xdetref refp refn lo pref dr s_detect 0 pwrdet
xtrim lo lo lo lo lo lo lo lo pref tr l_detect s_detect 0 det_trim
xcompare psig pref lo compare dc l_detect s_detect 0 det_cmp

* clock path
xf_clock s_clock l_clock feed
ikb s_clock kb 100u
id1 s_clock d1 100u
id2 s_clock d2 100u
xclkbuf ckp ckn kp kn kb s_clock 0 clkbuf
xdiv1 kp kn ip in qp qn d1 s_clock 0 div2
xdiv2 ip in jp jn rp rn d2 s_clock 0 div2

* slicers and first demultiplexers
xf_slicer s_slicer l_slicer feed
isl0 s_slicer sl0 100u
isl1 s_slicer sl1 100u
xslicer0 dp dn kp kn e0p e0n sl0 s_slicer 0 slicer
xslicer1 dp dn kn kp e1p e1n sl1 s_slicer 0 slicer
xf_first s_first l_first feed
im0 s_first m0 100u
im1 s_first m1 100u
xdemux0 e0p e0n qp qn f0p f0n f1p f1n m0 s_first 0 demux12
xdemux1 e1p e1n ip in g0p g0n g1p g1n m1 s_first 0 demux12

* second demultiplexers
xf_second s_second l_second feed
im2 s_second m2 100u
im3 s_second m3 100u
im4 s_second m4 100u
im5 s_second m5 100u
xdemux2 f0p f0n jp jn h0p h0n h1p h1n m2 s_second 0 demux12_slow
xdemux3 f1p f1n jp jn h2p h2n h3p h3n m3 s_second 0 demux12_slow
xdemux4 g0p g0n jp jn h4p h4n h5p h5n m4 s_second 0 demux12_slow
xdemux5 g1p g1n jp jn h6p h6n h7p h7n m5 s_second 0 demux12_slow

* converters, eight data and the clock
.subckt converters h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n jp jn
xf s l feed
i0 s b0 100u
i1 s b1 100u
i2 s b2 100u
i3 s b3 100u
i4 s b4 100u
i5 s b5 100u
i6 s b6 100u
i7 s b7 100u
i8 s b8 100u
xc0 h0p h0n d0 b0 s l 0 cml2cmos
xc1 h1p h1n d1 b1 s l 0 cml2cmos
xc2 h2p h2n d2 b2 s l 0 cml2cmos
xc3 h3p h3n d3 b3 s l 0 cml2cmos
xc4 h4p h4n d4 b4 s l 0 cml2cmos
xc5 h5p h5n d5 b5 s l 0 cml2cmos
xc6 h6p h6n d6 b6 s l 0 cml2cmos
xc7 h7p h7n d7 b7 s l 0 cml2cmos
xck jp jn clk b8 s l 0 cml2cmos
.ends
xconverters h0p h0n h1p h1n h2p h2n h3p h3n h4p h4n h5p h5n h6p h6n h7p h7n jp jn converters

* bias block from its own supplies, outputs open: its figure is its own overhead, and each
* output's 100 uA is counted in the group that it feeds
vbias_cc s_bias 0 pwl(0 0 2n {vdd})
vbias_lv l_bias 0 pwl(0 0 2n {vdd_lv})
xbias l_bias ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 ob8 ob9 ob10 ob11 ob12 ob13 ob14 ob15 ob16 ob17 ob18 ob19
+ ob20 ob21 ob22 ob23 ob24 ob25 ob26 ob27 ob28 ob29 ob30 ob31 ob32 ob33 ob34 ob35 ob36 ob37 ob38 ob39
+ bvcm l_bias s_bias 0 bias

* Bias inputs start a little above their level, because 100 uA takes tens of nanoseconds to charge
* the largest mirrors' gates, while a diode above its level discharges within a nanosecond.
.ic v(s1a)=0.9 v(s1b)=0.9 v(s1c)=0.9 v(s2a)=0.9 v(s2b)=0.9 v(s2c)=0.9 v(s3a)=0.9 v(s3b)=0.9 v(s3c)=0.9 v(ob)=0.9 v(la)=0.9 v(sw)=0.9 v(ds)=0.9
+ v(dr)=0.9 v(dc)=0.9 v(kb)=0.9 v(d1)=0.9 v(d2)=0.9 v(sl0)=0.9 v(sl1)=0.9 v(m0)=0.9 v(m1)=0.9 v(m2)=0.9 v(m3)=0.9 v(m4)=0.9 v(m5)=0.9 v(xconverters.b0)=0.9
+ v(xconverters.b1)=0.9 v(xconverters.b2)=0.9 v(xconverters.b3)=0.9 v(xconverters.b4)=0.9 v(xconverters.b5)=0.9 v(xconverters.b6)=0.9 v(xconverters.b7)=0.9 v(xconverters.b8)=0.9
.option method=gear reltol=1e-4 rshunt=1e12

.control
tran 5p 10n 0 20p uic
* each group's mean power over the last 2 ns, in mW
foreach group stage1 stage2 stage3 obuf adapt detect clock slicer first second
  set cc = "v.xf_{$group}.vcc"
  set lv = "v.xf_{$group}.vlv"
  set supply = "s_{$group}"
  set supply_lv = "l_{$group}"
  let drawn = -(i($cc)*v($supply) + i($lv)*v($supply_lv))*1e3
  meas tran power_{$group}_mw avg drawn from=8n to=10n
end
let drawn = -(i(v.xconverters.xf.vcc)*v(xconverters.s) + i(v.xconverters.xf.vlv)*v(xconverters.l))*1e3
meas tran power_converters_mw avg drawn from=8n to=10n
let drawn = -(i(vbias_cc)*v(s_bias) + i(vbias_lv)*v(l_bias))*1e3
meas tran power_bias_mw avg drawn from=8n to=10n
.endc
.end
