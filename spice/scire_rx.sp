* SCIRE receiver lane

.subckt scire_rx pad_p pad_n ck_p ck_n rst en en2 en3
+ a1_4 a1_3 a1_2 a1_1 a1_0 a2_4 a2_3 a2_2 a2_1 a2_0 a3_4 a3_3 a3_2 a3_1 a3_0
+ sw3 sw2 sw1 sw0 swen lf cal swap t7 t6 t5 t4 t3 t2 t1 t0 compare
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ clk_par clk_word vcc vdd_lv vee

* pads and termination
xpadp pad_p inp vcc vee rx_pad
xpadn pad_n inn vcc vee rx_pad
xterm inp inn vcm vcc vee rx_term

* bias, spare outputs tied off
xbias en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19
+ ib20 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31 ib32 ib33 ib34 ib35 ib36 ib37 vcc vcc
+ vcm vdd_lv vcc vee bias

* equaliser cascade
xstage1 inp inn s1p s1n c1p c1n vdd_lv ib0 ib1 vcc vdd_lv vee eq_stage1
xdac1 a1_4 a1_3 a1_2 a1_1 a1_0 c1p c1n ib2 vdd_lv vcc vee alpha_dac
xstage2 s1p s1n s2p s2n c2p c2n en2 ib3 ib4 vcc vdd_lv vee eq_stage
xdac2 a2_4 a2_3 a2_2 a2_1 a2_0 c2p c2n ib5 vdd_lv vcc vee alpha_dac
xstage3 s2p s2n s3p s3n c3p c3n en3 ib6 ib7 vcc vdd_lv vee eq_stage
xdac3 a3_4 a3_3 a3_2 a3_1 a3_0 c3p c3n ib8 vdd_lv vcc vee alpha_dac
xobuf s3p s3n dp dn ib9 vcc vee obuf

* spectrum balancing: limiter reference, both detectors and the chopped comparison
xlimamp dp dn lp ln iswing ib30 vcc vee limamp
xswing sw3 sw2 sw1 sw0 swen iswing ib31 vdd_lv vcc vee swing_dac

* Both detectors read through a det_sel, so that they see the same insertion. The reference's
* selector is held on the limiter; the signal's takes the limiter too while cal is high.
xselsig dp dn lp ln cal sigp sign ib35 vcc vee det_sel
xselref lp ln lp ln vdd_lv refp refn ib36 vcc vee det_sel
xdetsig sigp sign lf psig ib32 vcc vee pwrdet
xdetref refp refn lf pref ib33 vcc vee pwrdet
xtrim t7 t6 t5 t4 t3 t2 t1 t0 pref ib37 vdd_lv vcc vee det_trim
xcompare psig pref swap compare ib34 vdd_lv vcc vee det_cmp

* clock and half-rate slicers
xclkbuf ck_p ck_n kp kn ib10 vcc vee clkbuf
xslicer0 dp dn kp kn e0p e0n ib11 vcc vee slicer
xslicer1 dp dn kn kp e1p e1n ib12 vcc vee slicer

* dividers
xdiv1 kp kn ip in qp qn ib13 vcc vee div2
xdiv2 ip in jp jn rp rn ib14 vcc vee div2

* demux tree, first stage at 2.5 GHz
xdemux0 e0p e0n qp qn f0p f0n f1p f1n ib15 vcc vee demux12
xdemux1 e1p e1n ip in g0p g0n g1p g1n ib16 vcc vee demux12

* second stage at 1.25 GHz, half current
xdemux2 f0p f0n jp jn h0p h0n h1p h1n ib17 vcc vee demux12_slow
xdemux3 f1p f1n jp jn h2p h2n h3p h3n ib18 vcc vee demux12_slow
xdemux4 g0p g0n jp jn h4p h4n h5p h5n ib19 vcc vee demux12_slow
xdemux5 g1p g1n jp jn h6p h6n h7p h7n ib20 vcc vee demux12_slow

* CMOS conversion
xconv0 h0p h0n d0 ib21 vcc vdd_lv vee cml2cmos
xconv1 h1p h1n d1 ib22 vcc vdd_lv vee cml2cmos
xconv2 h2p h2n d2 ib23 vcc vdd_lv vee cml2cmos
xconv3 h3p h3n d3 ib24 vcc vdd_lv vee cml2cmos
xconv4 h4p h4n d4 ib25 vcc vdd_lv vee cml2cmos
xconv5 h5p h5n d5 ib26 vcc vdd_lv vee cml2cmos
xconv6 h6p h6n d6 ib27 vcc vdd_lv vee cml2cmos
xconv7 h7p h7n d7 ib28 vcc vdd_lv vee cml2cmos
xconvclk jp jn clk ib29 vcc vdd_lv vee cml2cmos

* CMOS deserialiser
xclkdiv clk rst load clk_par clk_word vdd_lv vee clkdiv4
xdeser0 d0 clk load w3 w2 w1 w0 vdd_lv vee deser14
xdeser1 d1 clk load w7 w6 w5 w4 vdd_lv vee deser14
xdeser2 d2 clk load w11 w10 w9 w8 vdd_lv vee deser14
xdeser3 d3 clk load w15 w14 w13 w12 vdd_lv vee deser14
xdeser4 d4 clk load w19 w18 w17 w16 vdd_lv vee deser14
xdeser5 d5 clk load w23 w22 w21 w20 vdd_lv vee deser14
xdeser6 d6 clk load w27 w26 w25 w24 vdd_lv vee deser14
xdeser7 d7 clk load w31 w30 w29 w28 vdd_lv vee deser14
.ends
