Equaliser stage headroom
.include spice/eq_stage.sp

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vhi hi 0 {vdd_lv}

* input common mode relative to vcc, and the largest linear peak
vcm cm vcc dc -0.2
vdiff d 0 dc 0
e1p s1p cm d 0 0.5
e1n s1n cm d 0 -0.5
e2p s2p cm d 0 0.3125
e2n s2n cm d 0 -0.3125
* 50 ohm source impedance
r1p s1p i1p 50
r1n s1n i1n 50
r2p s2p i2p 50
r2n s2n i2n 50

ixs1c0c vcc ibxs1c0c 100u
ixs1c0b vcc ibxs1c0b 100u
ixs1c0d vcc ibxs1c0d 100u
ixs1c0l1 vcc ibxs1c0l1 100u
ixs1c0l2 vcc ibxs1c0l2 100u
xdacxs1c0 0 0 0 0 0 axs1c0p axs1c0n ibxs1c0d vdd_lv vcc 0 alpha_dac
xs1c0 i1p i1n oxs1c0p oxs1c0n axs1c0p axs1c0n vdd_lv ibxs1c0c ibxs1c0b vcc vdd_lv 0 eq_stage1
xloadxs1c0 oxs1c0p oxs1c0n lxs1c0p lxs1c0n axs1c0p axs1c0n vdd_lv ibxs1c0l1 ibxs1c0l2 vcc vdd_lv 0 eq_stage

ixs2c0c vcc ibxs2c0c 100u
ixs2c0b vcc ibxs2c0b 100u
ixs2c0d vcc ibxs2c0d 100u
ixs2c0l1 vcc ibxs2c0l1 100u
ixs2c0l2 vcc ibxs2c0l2 100u
xdacxs2c0 0 0 0 0 0 axs2c0p axs2c0n ibxs2c0d vdd_lv vcc 0 alpha_dac
xs2c0 i2p i2n oxs2c0p oxs2c0n axs2c0p axs2c0n vdd_lv ibxs2c0c ibxs2c0b vcc vdd_lv 0 eq_stage
xloadxs2c0 oxs2c0p oxs2c0n lxs2c0p lxs2c0n axs2c0p axs2c0n vdd_lv ibxs2c0l1 ibxs2c0l2 vcc vdd_lv 0 eq_stage

ixs1c16c vcc ibxs1c16c 100u
ixs1c16b vcc ibxs1c16b 100u
ixs1c16d vcc ibxs1c16d 100u
ixs1c16l1 vcc ibxs1c16l1 100u
ixs1c16l2 vcc ibxs1c16l2 100u
xdacxs1c16 hi 0 0 0 0 axs1c16p axs1c16n ibxs1c16d vdd_lv vcc 0 alpha_dac
xs1c16 i1p i1n oxs1c16p oxs1c16n axs1c16p axs1c16n vdd_lv ibxs1c16c ibxs1c16b vcc vdd_lv 0 eq_stage1
xloadxs1c16 oxs1c16p oxs1c16n lxs1c16p lxs1c16n axs1c16p axs1c16n vdd_lv ibxs1c16l1 ibxs1c16l2 vcc vdd_lv 0 eq_stage

ixs2c16c vcc ibxs2c16c 100u
ixs2c16b vcc ibxs2c16b 100u
ixs2c16d vcc ibxs2c16d 100u
ixs2c16l1 vcc ibxs2c16l1 100u
ixs2c16l2 vcc ibxs2c16l2 100u
xdacxs2c16 hi 0 0 0 0 axs2c16p axs2c16n ibxs2c16d vdd_lv vcc 0 alpha_dac
xs2c16 i2p i2n oxs2c16p oxs2c16n axs2c16p axs2c16n vdd_lv ibxs2c16c ibxs2c16b vcc vdd_lv 0 eq_stage
xloadxs2c16 oxs2c16p oxs2c16n lxs2c16p lxs2c16n axs2c16p axs2c16n vdd_lv ibxs2c16l1 ibxs2c16l2 vcc vdd_lv 0 eq_stage

ixs1c31c vcc ibxs1c31c 100u
ixs1c31b vcc ibxs1c31b 100u
ixs1c31d vcc ibxs1c31d 100u
ixs1c31l1 vcc ibxs1c31l1 100u
ixs1c31l2 vcc ibxs1c31l2 100u
xdacxs1c31 hi hi hi hi hi axs1c31p axs1c31n ibxs1c31d vdd_lv vcc 0 alpha_dac
xs1c31 i1p i1n oxs1c31p oxs1c31n axs1c31p axs1c31n vdd_lv ibxs1c31c ibxs1c31b vcc vdd_lv 0 eq_stage1
xloadxs1c31 oxs1c31p oxs1c31n lxs1c31p lxs1c31n axs1c31p axs1c31n vdd_lv ibxs1c31l1 ibxs1c31l2 vcc vdd_lv 0 eq_stage

ixs2c31c vcc ibxs2c31c 100u
ixs2c31b vcc ibxs2c31b 100u
ixs2c31d vcc ibxs2c31d 100u
ixs2c31l1 vcc ibxs2c31l1 100u
ixs2c31l2 vcc ibxs2c31l2 100u
xdacxs2c31 hi hi hi hi hi axs2c31p axs2c31n ibxs2c31d vdd_lv vcc 0 alpha_dac
xs2c31 i2p i2n oxs2c31p oxs2c31n axs2c31p axs2c31n vdd_lv ibxs2c31c ibxs2c31b vcc vdd_lv 0 eq_stage
xloadxs2c31 oxs2c31p oxs2c31n lxs2c31p lxs2c31n axs2c31p axs2c31n vdd_lv ibxs2c31l1 ibxs2c31l2 vcc vdd_lv 0 eq_stage

.control
set wr_singlescale
* input peak and the whole common-mode window
dc vdiff -0.4 0.4 0.4 vcm -0.3 -0.1 0.1
let t0 = vecmin(v(vcc)-v(xs1c0.xblend.fdp))
let u0 = vecmax(v(i1p)-v(vcc))
let t1 = vecmin(v(vcc)-v(xs1c0.xblend.fdn))
let u1 = vecmax(v(i1n)-v(vcc))
let t2 = vecmin(v(vcc)-v(xs1c0.xblend.fbp))
let u2 = vecmax(v(xs1c0.bstp)-v(vcc))
let t3 = vecmin(v(vcc)-v(xs1c0.xblend.fbn))
let u3 = vecmax(v(xs1c0.bstn)-v(vcc))
let t4 = vecmin(v(xs1c0.xblend.dc1)-v(xs1c0.xblend.de1))
let u4 = vecmax(v(xs1c0.xblend.fdp)-v(xs1c0.xblend.dc1))
let t5 = vecmin(v(xs1c0.xblend.dc2)-v(xs1c0.xblend.de2))
let u5 = vecmax(v(xs1c0.xblend.fdn)-v(xs1c0.xblend.dc2))
let t6 = vecmin(v(xs1c0.xblend.bc1)-v(xs1c0.xblend.be1))
let u6 = vecmax(v(xs1c0.xblend.fbp)-v(xs1c0.xblend.bc1))
let t7 = vecmin(v(xs1c0.xblend.bc2)-v(xs1c0.xblend.be2))
let u7 = vecmax(v(xs1c0.xblend.fbn)-v(xs1c0.xblend.bc2))
let t8 = vecmin(v(xs1c0.bstn)-v(xs1c0.xctle.e1))
let u8 = vecmax(v(i1p)-v(xs1c0.bstn))
let t9 = vecmin(v(xs1c0.bstp)-v(xs1c0.xctle.e2))
let u9 = vecmax(v(i1n)-v(xs1c0.bstp))
let s1_code0_signal_vce_min = t0
if t1 < s1_code0_signal_vce_min
  let s1_code0_signal_vce_min = t1
end
if t2 < s1_code0_signal_vce_min
  let s1_code0_signal_vce_min = t2
end
if t3 < s1_code0_signal_vce_min
  let s1_code0_signal_vce_min = t3
end
if t4 < s1_code0_signal_vce_min
  let s1_code0_signal_vce_min = t4
end
if t5 < s1_code0_signal_vce_min
  let s1_code0_signal_vce_min = t5
end
if t6 < s1_code0_signal_vce_min
  let s1_code0_signal_vce_min = t6
end
if t7 < s1_code0_signal_vce_min
  let s1_code0_signal_vce_min = t7
end
if t8 < s1_code0_signal_vce_min
  let s1_code0_signal_vce_min = t8
end
if t9 < s1_code0_signal_vce_min
  let s1_code0_signal_vce_min = t9
end
let s1_code0_signal_vbc_max = u0
if u1 > s1_code0_signal_vbc_max
  let s1_code0_signal_vbc_max = u1
end
if u2 > s1_code0_signal_vbc_max
  let s1_code0_signal_vbc_max = u2
end
if u3 > s1_code0_signal_vbc_max
  let s1_code0_signal_vbc_max = u3
end
if u4 > s1_code0_signal_vbc_max
  let s1_code0_signal_vbc_max = u4
end
if u5 > s1_code0_signal_vbc_max
  let s1_code0_signal_vbc_max = u5
end
if u6 > s1_code0_signal_vbc_max
  let s1_code0_signal_vbc_max = u6
end
if u7 > s1_code0_signal_vbc_max
  let s1_code0_signal_vbc_max = u7
end
if u8 > s1_code0_signal_vbc_max
  let s1_code0_signal_vbc_max = u8
end
if u9 > s1_code0_signal_vbc_max
  let s1_code0_signal_vbc_max = u9
end
print s1_code0_signal_vce_min s1_code0_signal_vbc_max
let t0 = vecmin(v(oxs1c0n)-v(xs1c0.xblend.dc1))
let u0 = vecmax(v(axs1c0n)-v(oxs1c0n))
let t1 = vecmin(v(vcc)-v(xs1c0.xblend.dc1))
let u1 = vecmax(v(axs1c0p)-v(vcc))
let t2 = vecmin(v(oxs1c0p)-v(xs1c0.xblend.dc2))
let u2 = vecmax(v(axs1c0n)-v(oxs1c0p))
let t3 = vecmin(v(vcc)-v(xs1c0.xblend.dc2))
let u3 = vecmax(v(axs1c0p)-v(vcc))
let t4 = vecmin(v(oxs1c0n)-v(xs1c0.xblend.bc1))
let u4 = vecmax(v(axs1c0p)-v(oxs1c0n))
let t5 = vecmin(v(vcc)-v(xs1c0.xblend.bc1))
let u5 = vecmax(v(axs1c0n)-v(vcc))
let t6 = vecmin(v(oxs1c0p)-v(xs1c0.xblend.bc2))
let u6 = vecmax(v(axs1c0p)-v(oxs1c0p))
let t7 = vecmin(v(vcc)-v(xs1c0.xblend.bc2))
let u7 = vecmax(v(axs1c0n)-v(vcc))
let s1_code0_steer_vce_min = t0
if t1 < s1_code0_steer_vce_min
  let s1_code0_steer_vce_min = t1
end
if t2 < s1_code0_steer_vce_min
  let s1_code0_steer_vce_min = t2
end
if t3 < s1_code0_steer_vce_min
  let s1_code0_steer_vce_min = t3
end
if t4 < s1_code0_steer_vce_min
  let s1_code0_steer_vce_min = t4
end
if t5 < s1_code0_steer_vce_min
  let s1_code0_steer_vce_min = t5
end
if t6 < s1_code0_steer_vce_min
  let s1_code0_steer_vce_min = t6
end
if t7 < s1_code0_steer_vce_min
  let s1_code0_steer_vce_min = t7
end
let s1_code0_steer_vbc_max = u0
if u1 > s1_code0_steer_vbc_max
  let s1_code0_steer_vbc_max = u1
end
if u2 > s1_code0_steer_vbc_max
  let s1_code0_steer_vbc_max = u2
end
if u3 > s1_code0_steer_vbc_max
  let s1_code0_steer_vbc_max = u3
end
if u4 > s1_code0_steer_vbc_max
  let s1_code0_steer_vbc_max = u4
end
if u5 > s1_code0_steer_vbc_max
  let s1_code0_steer_vbc_max = u5
end
if u6 > s1_code0_steer_vbc_max
  let s1_code0_steer_vbc_max = u6
end
if u7 > s1_code0_steer_vbc_max
  let s1_code0_steer_vbc_max = u7
end
print s1_code0_steer_vce_min s1_code0_steer_vbc_max
let s1_code0_tail_vds_min = vecmin(v(xs1c0.xblend.de1))
if vecmin(v(xs1c0.xblend.de2)) < s1_code0_tail_vds_min
  let s1_code0_tail_vds_min = vecmin(v(xs1c0.xblend.de2))
end
if vecmin(v(xs1c0.xblend.be1)) < s1_code0_tail_vds_min
  let s1_code0_tail_vds_min = vecmin(v(xs1c0.xblend.be1))
end
if vecmin(v(xs1c0.xblend.be2)) < s1_code0_tail_vds_min
  let s1_code0_tail_vds_min = vecmin(v(xs1c0.xblend.be2))
end
if vecmin(v(xs1c0.xblend.fdp)) < s1_code0_tail_vds_min
  let s1_code0_tail_vds_min = vecmin(v(xs1c0.xblend.fdp))
end
if vecmin(v(xs1c0.xblend.fdn)) < s1_code0_tail_vds_min
  let s1_code0_tail_vds_min = vecmin(v(xs1c0.xblend.fdn))
end
if vecmin(v(xs1c0.xblend.fbp)) < s1_code0_tail_vds_min
  let s1_code0_tail_vds_min = vecmin(v(xs1c0.xblend.fbp))
end
if vecmin(v(xs1c0.xblend.fbn)) < s1_code0_tail_vds_min
  let s1_code0_tail_vds_min = vecmin(v(xs1c0.xblend.fbn))
end
if vecmin(v(xs1c0.xctle.e1)) < s1_code0_tail_vds_min
  let s1_code0_tail_vds_min = vecmin(v(xs1c0.xctle.e1))
end
if vecmin(v(xs1c0.xctle.e2)) < s1_code0_tail_vds_min
  let s1_code0_tail_vds_min = vecmin(v(xs1c0.xctle.e2))
end
print s1_code0_tail_vds_min
let s1_code0_out_cm_drop_min = vecmin(v(vcc)-(v(oxs1c0p)+v(oxs1c0n))/2)
let s1_code0_out_cm_drop_max = vecmax(v(vcc)-(v(oxs1c0p)+v(oxs1c0n))/2)
print s1_code0_out_cm_drop_min s1_code0_out_cm_drop_max
let t0 = vecmin(v(vcc)-v(xs2c0.xblend.fdp))
let u0 = vecmax(v(i2p)-v(vcc))
let t1 = vecmin(v(vcc)-v(xs2c0.xblend.fdn))
let u1 = vecmax(v(i2n)-v(vcc))
let t2 = vecmin(v(vcc)-v(xs2c0.xblend.fbp))
let u2 = vecmax(v(xs2c0.bstp)-v(vcc))
let t3 = vecmin(v(vcc)-v(xs2c0.xblend.fbn))
let u3 = vecmax(v(xs2c0.bstn)-v(vcc))
let t4 = vecmin(v(xs2c0.xblend.dc1)-v(xs2c0.xblend.de1))
let u4 = vecmax(v(xs2c0.xblend.fdp)-v(xs2c0.xblend.dc1))
let t5 = vecmin(v(xs2c0.xblend.dc2)-v(xs2c0.xblend.de2))
let u5 = vecmax(v(xs2c0.xblend.fdn)-v(xs2c0.xblend.dc2))
let t6 = vecmin(v(xs2c0.xblend.bc1)-v(xs2c0.xblend.be1))
let u6 = vecmax(v(xs2c0.xblend.fbp)-v(xs2c0.xblend.bc1))
let t7 = vecmin(v(xs2c0.xblend.bc2)-v(xs2c0.xblend.be2))
let u7 = vecmax(v(xs2c0.xblend.fbn)-v(xs2c0.xblend.bc2))
let t8 = vecmin(v(xs2c0.bstn)-v(xs2c0.xctle.e1))
let u8 = vecmax(v(i2p)-v(xs2c0.bstn))
let t9 = vecmin(v(xs2c0.bstp)-v(xs2c0.xctle.e2))
let u9 = vecmax(v(i2n)-v(xs2c0.bstp))
let s2_code0_signal_vce_min = t0
if t1 < s2_code0_signal_vce_min
  let s2_code0_signal_vce_min = t1
end
if t2 < s2_code0_signal_vce_min
  let s2_code0_signal_vce_min = t2
end
if t3 < s2_code0_signal_vce_min
  let s2_code0_signal_vce_min = t3
end
if t4 < s2_code0_signal_vce_min
  let s2_code0_signal_vce_min = t4
end
if t5 < s2_code0_signal_vce_min
  let s2_code0_signal_vce_min = t5
end
if t6 < s2_code0_signal_vce_min
  let s2_code0_signal_vce_min = t6
end
if t7 < s2_code0_signal_vce_min
  let s2_code0_signal_vce_min = t7
end
if t8 < s2_code0_signal_vce_min
  let s2_code0_signal_vce_min = t8
end
if t9 < s2_code0_signal_vce_min
  let s2_code0_signal_vce_min = t9
end
let s2_code0_signal_vbc_max = u0
if u1 > s2_code0_signal_vbc_max
  let s2_code0_signal_vbc_max = u1
end
if u2 > s2_code0_signal_vbc_max
  let s2_code0_signal_vbc_max = u2
end
if u3 > s2_code0_signal_vbc_max
  let s2_code0_signal_vbc_max = u3
end
if u4 > s2_code0_signal_vbc_max
  let s2_code0_signal_vbc_max = u4
end
if u5 > s2_code0_signal_vbc_max
  let s2_code0_signal_vbc_max = u5
end
if u6 > s2_code0_signal_vbc_max
  let s2_code0_signal_vbc_max = u6
end
if u7 > s2_code0_signal_vbc_max
  let s2_code0_signal_vbc_max = u7
end
if u8 > s2_code0_signal_vbc_max
  let s2_code0_signal_vbc_max = u8
end
if u9 > s2_code0_signal_vbc_max
  let s2_code0_signal_vbc_max = u9
end
print s2_code0_signal_vce_min s2_code0_signal_vbc_max
let t0 = vecmin(v(oxs2c0n)-v(xs2c0.xblend.dc1))
let u0 = vecmax(v(axs2c0n)-v(oxs2c0n))
let t1 = vecmin(v(vcc)-v(xs2c0.xblend.dc1))
let u1 = vecmax(v(axs2c0p)-v(vcc))
let t2 = vecmin(v(oxs2c0p)-v(xs2c0.xblend.dc2))
let u2 = vecmax(v(axs2c0n)-v(oxs2c0p))
let t3 = vecmin(v(vcc)-v(xs2c0.xblend.dc2))
let u3 = vecmax(v(axs2c0p)-v(vcc))
let t4 = vecmin(v(oxs2c0n)-v(xs2c0.xblend.bc1))
let u4 = vecmax(v(axs2c0p)-v(oxs2c0n))
let t5 = vecmin(v(vcc)-v(xs2c0.xblend.bc1))
let u5 = vecmax(v(axs2c0n)-v(vcc))
let t6 = vecmin(v(oxs2c0p)-v(xs2c0.xblend.bc2))
let u6 = vecmax(v(axs2c0p)-v(oxs2c0p))
let t7 = vecmin(v(vcc)-v(xs2c0.xblend.bc2))
let u7 = vecmax(v(axs2c0n)-v(vcc))
let s2_code0_steer_vce_min = t0
if t1 < s2_code0_steer_vce_min
  let s2_code0_steer_vce_min = t1
end
if t2 < s2_code0_steer_vce_min
  let s2_code0_steer_vce_min = t2
end
if t3 < s2_code0_steer_vce_min
  let s2_code0_steer_vce_min = t3
end
if t4 < s2_code0_steer_vce_min
  let s2_code0_steer_vce_min = t4
end
if t5 < s2_code0_steer_vce_min
  let s2_code0_steer_vce_min = t5
end
if t6 < s2_code0_steer_vce_min
  let s2_code0_steer_vce_min = t6
end
if t7 < s2_code0_steer_vce_min
  let s2_code0_steer_vce_min = t7
end
let s2_code0_steer_vbc_max = u0
if u1 > s2_code0_steer_vbc_max
  let s2_code0_steer_vbc_max = u1
end
if u2 > s2_code0_steer_vbc_max
  let s2_code0_steer_vbc_max = u2
end
if u3 > s2_code0_steer_vbc_max
  let s2_code0_steer_vbc_max = u3
end
if u4 > s2_code0_steer_vbc_max
  let s2_code0_steer_vbc_max = u4
end
if u5 > s2_code0_steer_vbc_max
  let s2_code0_steer_vbc_max = u5
end
if u6 > s2_code0_steer_vbc_max
  let s2_code0_steer_vbc_max = u6
end
if u7 > s2_code0_steer_vbc_max
  let s2_code0_steer_vbc_max = u7
end
print s2_code0_steer_vce_min s2_code0_steer_vbc_max
let s2_code0_tail_vds_min = vecmin(v(xs2c0.xblend.de1))
if vecmin(v(xs2c0.xblend.de2)) < s2_code0_tail_vds_min
  let s2_code0_tail_vds_min = vecmin(v(xs2c0.xblend.de2))
end
if vecmin(v(xs2c0.xblend.be1)) < s2_code0_tail_vds_min
  let s2_code0_tail_vds_min = vecmin(v(xs2c0.xblend.be1))
end
if vecmin(v(xs2c0.xblend.be2)) < s2_code0_tail_vds_min
  let s2_code0_tail_vds_min = vecmin(v(xs2c0.xblend.be2))
end
if vecmin(v(xs2c0.xblend.fdp)) < s2_code0_tail_vds_min
  let s2_code0_tail_vds_min = vecmin(v(xs2c0.xblend.fdp))
end
if vecmin(v(xs2c0.xblend.fdn)) < s2_code0_tail_vds_min
  let s2_code0_tail_vds_min = vecmin(v(xs2c0.xblend.fdn))
end
if vecmin(v(xs2c0.xblend.fbp)) < s2_code0_tail_vds_min
  let s2_code0_tail_vds_min = vecmin(v(xs2c0.xblend.fbp))
end
if vecmin(v(xs2c0.xblend.fbn)) < s2_code0_tail_vds_min
  let s2_code0_tail_vds_min = vecmin(v(xs2c0.xblend.fbn))
end
if vecmin(v(xs2c0.xctle.e1)) < s2_code0_tail_vds_min
  let s2_code0_tail_vds_min = vecmin(v(xs2c0.xctle.e1))
end
if vecmin(v(xs2c0.xctle.e2)) < s2_code0_tail_vds_min
  let s2_code0_tail_vds_min = vecmin(v(xs2c0.xctle.e2))
end
print s2_code0_tail_vds_min
let s2_code0_out_cm_drop_min = vecmin(v(vcc)-(v(oxs2c0p)+v(oxs2c0n))/2)
let s2_code0_out_cm_drop_max = vecmax(v(vcc)-(v(oxs2c0p)+v(oxs2c0n))/2)
print s2_code0_out_cm_drop_min s2_code0_out_cm_drop_max
let t0 = vecmin(v(vcc)-v(xs1c16.xblend.fdp))
let u0 = vecmax(v(i1p)-v(vcc))
let t1 = vecmin(v(vcc)-v(xs1c16.xblend.fdn))
let u1 = vecmax(v(i1n)-v(vcc))
let t2 = vecmin(v(vcc)-v(xs1c16.xblend.fbp))
let u2 = vecmax(v(xs1c16.bstp)-v(vcc))
let t3 = vecmin(v(vcc)-v(xs1c16.xblend.fbn))
let u3 = vecmax(v(xs1c16.bstn)-v(vcc))
let t4 = vecmin(v(xs1c16.xblend.dc1)-v(xs1c16.xblend.de1))
let u4 = vecmax(v(xs1c16.xblend.fdp)-v(xs1c16.xblend.dc1))
let t5 = vecmin(v(xs1c16.xblend.dc2)-v(xs1c16.xblend.de2))
let u5 = vecmax(v(xs1c16.xblend.fdn)-v(xs1c16.xblend.dc2))
let t6 = vecmin(v(xs1c16.xblend.bc1)-v(xs1c16.xblend.be1))
let u6 = vecmax(v(xs1c16.xblend.fbp)-v(xs1c16.xblend.bc1))
let t7 = vecmin(v(xs1c16.xblend.bc2)-v(xs1c16.xblend.be2))
let u7 = vecmax(v(xs1c16.xblend.fbn)-v(xs1c16.xblend.bc2))
let t8 = vecmin(v(xs1c16.bstn)-v(xs1c16.xctle.e1))
let u8 = vecmax(v(i1p)-v(xs1c16.bstn))
let t9 = vecmin(v(xs1c16.bstp)-v(xs1c16.xctle.e2))
let u9 = vecmax(v(i1n)-v(xs1c16.bstp))
let s1_code16_signal_vce_min = t0
if t1 < s1_code16_signal_vce_min
  let s1_code16_signal_vce_min = t1
end
if t2 < s1_code16_signal_vce_min
  let s1_code16_signal_vce_min = t2
end
if t3 < s1_code16_signal_vce_min
  let s1_code16_signal_vce_min = t3
end
if t4 < s1_code16_signal_vce_min
  let s1_code16_signal_vce_min = t4
end
if t5 < s1_code16_signal_vce_min
  let s1_code16_signal_vce_min = t5
end
if t6 < s1_code16_signal_vce_min
  let s1_code16_signal_vce_min = t6
end
if t7 < s1_code16_signal_vce_min
  let s1_code16_signal_vce_min = t7
end
if t8 < s1_code16_signal_vce_min
  let s1_code16_signal_vce_min = t8
end
if t9 < s1_code16_signal_vce_min
  let s1_code16_signal_vce_min = t9
end
let s1_code16_signal_vbc_max = u0
if u1 > s1_code16_signal_vbc_max
  let s1_code16_signal_vbc_max = u1
end
if u2 > s1_code16_signal_vbc_max
  let s1_code16_signal_vbc_max = u2
end
if u3 > s1_code16_signal_vbc_max
  let s1_code16_signal_vbc_max = u3
end
if u4 > s1_code16_signal_vbc_max
  let s1_code16_signal_vbc_max = u4
end
if u5 > s1_code16_signal_vbc_max
  let s1_code16_signal_vbc_max = u5
end
if u6 > s1_code16_signal_vbc_max
  let s1_code16_signal_vbc_max = u6
end
if u7 > s1_code16_signal_vbc_max
  let s1_code16_signal_vbc_max = u7
end
if u8 > s1_code16_signal_vbc_max
  let s1_code16_signal_vbc_max = u8
end
if u9 > s1_code16_signal_vbc_max
  let s1_code16_signal_vbc_max = u9
end
print s1_code16_signal_vce_min s1_code16_signal_vbc_max
let t0 = vecmin(v(oxs1c16n)-v(xs1c16.xblend.dc1))
let u0 = vecmax(v(axs1c16n)-v(oxs1c16n))
let t1 = vecmin(v(vcc)-v(xs1c16.xblend.dc1))
let u1 = vecmax(v(axs1c16p)-v(vcc))
let t2 = vecmin(v(oxs1c16p)-v(xs1c16.xblend.dc2))
let u2 = vecmax(v(axs1c16n)-v(oxs1c16p))
let t3 = vecmin(v(vcc)-v(xs1c16.xblend.dc2))
let u3 = vecmax(v(axs1c16p)-v(vcc))
let t4 = vecmin(v(oxs1c16n)-v(xs1c16.xblend.bc1))
let u4 = vecmax(v(axs1c16p)-v(oxs1c16n))
let t5 = vecmin(v(vcc)-v(xs1c16.xblend.bc1))
let u5 = vecmax(v(axs1c16n)-v(vcc))
let t6 = vecmin(v(oxs1c16p)-v(xs1c16.xblend.bc2))
let u6 = vecmax(v(axs1c16p)-v(oxs1c16p))
let t7 = vecmin(v(vcc)-v(xs1c16.xblend.bc2))
let u7 = vecmax(v(axs1c16n)-v(vcc))
let s1_code16_steer_vce_min = t0
if t1 < s1_code16_steer_vce_min
  let s1_code16_steer_vce_min = t1
end
if t2 < s1_code16_steer_vce_min
  let s1_code16_steer_vce_min = t2
end
if t3 < s1_code16_steer_vce_min
  let s1_code16_steer_vce_min = t3
end
if t4 < s1_code16_steer_vce_min
  let s1_code16_steer_vce_min = t4
end
if t5 < s1_code16_steer_vce_min
  let s1_code16_steer_vce_min = t5
end
if t6 < s1_code16_steer_vce_min
  let s1_code16_steer_vce_min = t6
end
if t7 < s1_code16_steer_vce_min
  let s1_code16_steer_vce_min = t7
end
let s1_code16_steer_vbc_max = u0
if u1 > s1_code16_steer_vbc_max
  let s1_code16_steer_vbc_max = u1
end
if u2 > s1_code16_steer_vbc_max
  let s1_code16_steer_vbc_max = u2
end
if u3 > s1_code16_steer_vbc_max
  let s1_code16_steer_vbc_max = u3
end
if u4 > s1_code16_steer_vbc_max
  let s1_code16_steer_vbc_max = u4
end
if u5 > s1_code16_steer_vbc_max
  let s1_code16_steer_vbc_max = u5
end
if u6 > s1_code16_steer_vbc_max
  let s1_code16_steer_vbc_max = u6
end
if u7 > s1_code16_steer_vbc_max
  let s1_code16_steer_vbc_max = u7
end
print s1_code16_steer_vce_min s1_code16_steer_vbc_max
let s1_code16_tail_vds_min = vecmin(v(xs1c16.xblend.de1))
if vecmin(v(xs1c16.xblend.de2)) < s1_code16_tail_vds_min
  let s1_code16_tail_vds_min = vecmin(v(xs1c16.xblend.de2))
end
if vecmin(v(xs1c16.xblend.be1)) < s1_code16_tail_vds_min
  let s1_code16_tail_vds_min = vecmin(v(xs1c16.xblend.be1))
end
if vecmin(v(xs1c16.xblend.be2)) < s1_code16_tail_vds_min
  let s1_code16_tail_vds_min = vecmin(v(xs1c16.xblend.be2))
end
if vecmin(v(xs1c16.xblend.fdp)) < s1_code16_tail_vds_min
  let s1_code16_tail_vds_min = vecmin(v(xs1c16.xblend.fdp))
end
if vecmin(v(xs1c16.xblend.fdn)) < s1_code16_tail_vds_min
  let s1_code16_tail_vds_min = vecmin(v(xs1c16.xblend.fdn))
end
if vecmin(v(xs1c16.xblend.fbp)) < s1_code16_tail_vds_min
  let s1_code16_tail_vds_min = vecmin(v(xs1c16.xblend.fbp))
end
if vecmin(v(xs1c16.xblend.fbn)) < s1_code16_tail_vds_min
  let s1_code16_tail_vds_min = vecmin(v(xs1c16.xblend.fbn))
end
if vecmin(v(xs1c16.xctle.e1)) < s1_code16_tail_vds_min
  let s1_code16_tail_vds_min = vecmin(v(xs1c16.xctle.e1))
end
if vecmin(v(xs1c16.xctle.e2)) < s1_code16_tail_vds_min
  let s1_code16_tail_vds_min = vecmin(v(xs1c16.xctle.e2))
end
print s1_code16_tail_vds_min
let s1_code16_out_cm_drop_min = vecmin(v(vcc)-(v(oxs1c16p)+v(oxs1c16n))/2)
let s1_code16_out_cm_drop_max = vecmax(v(vcc)-(v(oxs1c16p)+v(oxs1c16n))/2)
print s1_code16_out_cm_drop_min s1_code16_out_cm_drop_max
let t0 = vecmin(v(vcc)-v(xs2c16.xblend.fdp))
let u0 = vecmax(v(i2p)-v(vcc))
let t1 = vecmin(v(vcc)-v(xs2c16.xblend.fdn))
let u1 = vecmax(v(i2n)-v(vcc))
let t2 = vecmin(v(vcc)-v(xs2c16.xblend.fbp))
let u2 = vecmax(v(xs2c16.bstp)-v(vcc))
let t3 = vecmin(v(vcc)-v(xs2c16.xblend.fbn))
let u3 = vecmax(v(xs2c16.bstn)-v(vcc))
let t4 = vecmin(v(xs2c16.xblend.dc1)-v(xs2c16.xblend.de1))
let u4 = vecmax(v(xs2c16.xblend.fdp)-v(xs2c16.xblend.dc1))
let t5 = vecmin(v(xs2c16.xblend.dc2)-v(xs2c16.xblend.de2))
let u5 = vecmax(v(xs2c16.xblend.fdn)-v(xs2c16.xblend.dc2))
let t6 = vecmin(v(xs2c16.xblend.bc1)-v(xs2c16.xblend.be1))
let u6 = vecmax(v(xs2c16.xblend.fbp)-v(xs2c16.xblend.bc1))
let t7 = vecmin(v(xs2c16.xblend.bc2)-v(xs2c16.xblend.be2))
let u7 = vecmax(v(xs2c16.xblend.fbn)-v(xs2c16.xblend.bc2))
let t8 = vecmin(v(xs2c16.bstn)-v(xs2c16.xctle.e1))
let u8 = vecmax(v(i2p)-v(xs2c16.bstn))
let t9 = vecmin(v(xs2c16.bstp)-v(xs2c16.xctle.e2))
let u9 = vecmax(v(i2n)-v(xs2c16.bstp))
let s2_code16_signal_vce_min = t0
if t1 < s2_code16_signal_vce_min
  let s2_code16_signal_vce_min = t1
end
if t2 < s2_code16_signal_vce_min
  let s2_code16_signal_vce_min = t2
end
if t3 < s2_code16_signal_vce_min
  let s2_code16_signal_vce_min = t3
end
if t4 < s2_code16_signal_vce_min
  let s2_code16_signal_vce_min = t4
end
if t5 < s2_code16_signal_vce_min
  let s2_code16_signal_vce_min = t5
end
if t6 < s2_code16_signal_vce_min
  let s2_code16_signal_vce_min = t6
end
if t7 < s2_code16_signal_vce_min
  let s2_code16_signal_vce_min = t7
end
if t8 < s2_code16_signal_vce_min
  let s2_code16_signal_vce_min = t8
end
if t9 < s2_code16_signal_vce_min
  let s2_code16_signal_vce_min = t9
end
let s2_code16_signal_vbc_max = u0
if u1 > s2_code16_signal_vbc_max
  let s2_code16_signal_vbc_max = u1
end
if u2 > s2_code16_signal_vbc_max
  let s2_code16_signal_vbc_max = u2
end
if u3 > s2_code16_signal_vbc_max
  let s2_code16_signal_vbc_max = u3
end
if u4 > s2_code16_signal_vbc_max
  let s2_code16_signal_vbc_max = u4
end
if u5 > s2_code16_signal_vbc_max
  let s2_code16_signal_vbc_max = u5
end
if u6 > s2_code16_signal_vbc_max
  let s2_code16_signal_vbc_max = u6
end
if u7 > s2_code16_signal_vbc_max
  let s2_code16_signal_vbc_max = u7
end
if u8 > s2_code16_signal_vbc_max
  let s2_code16_signal_vbc_max = u8
end
if u9 > s2_code16_signal_vbc_max
  let s2_code16_signal_vbc_max = u9
end
print s2_code16_signal_vce_min s2_code16_signal_vbc_max
let t0 = vecmin(v(oxs2c16n)-v(xs2c16.xblend.dc1))
let u0 = vecmax(v(axs2c16n)-v(oxs2c16n))
let t1 = vecmin(v(vcc)-v(xs2c16.xblend.dc1))
let u1 = vecmax(v(axs2c16p)-v(vcc))
let t2 = vecmin(v(oxs2c16p)-v(xs2c16.xblend.dc2))
let u2 = vecmax(v(axs2c16n)-v(oxs2c16p))
let t3 = vecmin(v(vcc)-v(xs2c16.xblend.dc2))
let u3 = vecmax(v(axs2c16p)-v(vcc))
let t4 = vecmin(v(oxs2c16n)-v(xs2c16.xblend.bc1))
let u4 = vecmax(v(axs2c16p)-v(oxs2c16n))
let t5 = vecmin(v(vcc)-v(xs2c16.xblend.bc1))
let u5 = vecmax(v(axs2c16n)-v(vcc))
let t6 = vecmin(v(oxs2c16p)-v(xs2c16.xblend.bc2))
let u6 = vecmax(v(axs2c16p)-v(oxs2c16p))
let t7 = vecmin(v(vcc)-v(xs2c16.xblend.bc2))
let u7 = vecmax(v(axs2c16n)-v(vcc))
let s2_code16_steer_vce_min = t0
if t1 < s2_code16_steer_vce_min
  let s2_code16_steer_vce_min = t1
end
if t2 < s2_code16_steer_vce_min
  let s2_code16_steer_vce_min = t2
end
if t3 < s2_code16_steer_vce_min
  let s2_code16_steer_vce_min = t3
end
if t4 < s2_code16_steer_vce_min
  let s2_code16_steer_vce_min = t4
end
if t5 < s2_code16_steer_vce_min
  let s2_code16_steer_vce_min = t5
end
if t6 < s2_code16_steer_vce_min
  let s2_code16_steer_vce_min = t6
end
if t7 < s2_code16_steer_vce_min
  let s2_code16_steer_vce_min = t7
end
let s2_code16_steer_vbc_max = u0
if u1 > s2_code16_steer_vbc_max
  let s2_code16_steer_vbc_max = u1
end
if u2 > s2_code16_steer_vbc_max
  let s2_code16_steer_vbc_max = u2
end
if u3 > s2_code16_steer_vbc_max
  let s2_code16_steer_vbc_max = u3
end
if u4 > s2_code16_steer_vbc_max
  let s2_code16_steer_vbc_max = u4
end
if u5 > s2_code16_steer_vbc_max
  let s2_code16_steer_vbc_max = u5
end
if u6 > s2_code16_steer_vbc_max
  let s2_code16_steer_vbc_max = u6
end
if u7 > s2_code16_steer_vbc_max
  let s2_code16_steer_vbc_max = u7
end
print s2_code16_steer_vce_min s2_code16_steer_vbc_max
let s2_code16_tail_vds_min = vecmin(v(xs2c16.xblend.de1))
if vecmin(v(xs2c16.xblend.de2)) < s2_code16_tail_vds_min
  let s2_code16_tail_vds_min = vecmin(v(xs2c16.xblend.de2))
end
if vecmin(v(xs2c16.xblend.be1)) < s2_code16_tail_vds_min
  let s2_code16_tail_vds_min = vecmin(v(xs2c16.xblend.be1))
end
if vecmin(v(xs2c16.xblend.be2)) < s2_code16_tail_vds_min
  let s2_code16_tail_vds_min = vecmin(v(xs2c16.xblend.be2))
end
if vecmin(v(xs2c16.xblend.fdp)) < s2_code16_tail_vds_min
  let s2_code16_tail_vds_min = vecmin(v(xs2c16.xblend.fdp))
end
if vecmin(v(xs2c16.xblend.fdn)) < s2_code16_tail_vds_min
  let s2_code16_tail_vds_min = vecmin(v(xs2c16.xblend.fdn))
end
if vecmin(v(xs2c16.xblend.fbp)) < s2_code16_tail_vds_min
  let s2_code16_tail_vds_min = vecmin(v(xs2c16.xblend.fbp))
end
if vecmin(v(xs2c16.xblend.fbn)) < s2_code16_tail_vds_min
  let s2_code16_tail_vds_min = vecmin(v(xs2c16.xblend.fbn))
end
if vecmin(v(xs2c16.xctle.e1)) < s2_code16_tail_vds_min
  let s2_code16_tail_vds_min = vecmin(v(xs2c16.xctle.e1))
end
if vecmin(v(xs2c16.xctle.e2)) < s2_code16_tail_vds_min
  let s2_code16_tail_vds_min = vecmin(v(xs2c16.xctle.e2))
end
print s2_code16_tail_vds_min
let s2_code16_out_cm_drop_min = vecmin(v(vcc)-(v(oxs2c16p)+v(oxs2c16n))/2)
let s2_code16_out_cm_drop_max = vecmax(v(vcc)-(v(oxs2c16p)+v(oxs2c16n))/2)
print s2_code16_out_cm_drop_min s2_code16_out_cm_drop_max
let t0 = vecmin(v(vcc)-v(xs1c31.xblend.fdp))
let u0 = vecmax(v(i1p)-v(vcc))
let t1 = vecmin(v(vcc)-v(xs1c31.xblend.fdn))
let u1 = vecmax(v(i1n)-v(vcc))
let t2 = vecmin(v(vcc)-v(xs1c31.xblend.fbp))
let u2 = vecmax(v(xs1c31.bstp)-v(vcc))
let t3 = vecmin(v(vcc)-v(xs1c31.xblend.fbn))
let u3 = vecmax(v(xs1c31.bstn)-v(vcc))
let t4 = vecmin(v(xs1c31.xblend.dc1)-v(xs1c31.xblend.de1))
let u4 = vecmax(v(xs1c31.xblend.fdp)-v(xs1c31.xblend.dc1))
let t5 = vecmin(v(xs1c31.xblend.dc2)-v(xs1c31.xblend.de2))
let u5 = vecmax(v(xs1c31.xblend.fdn)-v(xs1c31.xblend.dc2))
let t6 = vecmin(v(xs1c31.xblend.bc1)-v(xs1c31.xblend.be1))
let u6 = vecmax(v(xs1c31.xblend.fbp)-v(xs1c31.xblend.bc1))
let t7 = vecmin(v(xs1c31.xblend.bc2)-v(xs1c31.xblend.be2))
let u7 = vecmax(v(xs1c31.xblend.fbn)-v(xs1c31.xblend.bc2))
let t8 = vecmin(v(xs1c31.bstn)-v(xs1c31.xctle.e1))
let u8 = vecmax(v(i1p)-v(xs1c31.bstn))
let t9 = vecmin(v(xs1c31.bstp)-v(xs1c31.xctle.e2))
let u9 = vecmax(v(i1n)-v(xs1c31.bstp))
let s1_code31_signal_vce_min = t0
if t1 < s1_code31_signal_vce_min
  let s1_code31_signal_vce_min = t1
end
if t2 < s1_code31_signal_vce_min
  let s1_code31_signal_vce_min = t2
end
if t3 < s1_code31_signal_vce_min
  let s1_code31_signal_vce_min = t3
end
if t4 < s1_code31_signal_vce_min
  let s1_code31_signal_vce_min = t4
end
if t5 < s1_code31_signal_vce_min
  let s1_code31_signal_vce_min = t5
end
if t6 < s1_code31_signal_vce_min
  let s1_code31_signal_vce_min = t6
end
if t7 < s1_code31_signal_vce_min
  let s1_code31_signal_vce_min = t7
end
if t8 < s1_code31_signal_vce_min
  let s1_code31_signal_vce_min = t8
end
if t9 < s1_code31_signal_vce_min
  let s1_code31_signal_vce_min = t9
end
let s1_code31_signal_vbc_max = u0
if u1 > s1_code31_signal_vbc_max
  let s1_code31_signal_vbc_max = u1
end
if u2 > s1_code31_signal_vbc_max
  let s1_code31_signal_vbc_max = u2
end
if u3 > s1_code31_signal_vbc_max
  let s1_code31_signal_vbc_max = u3
end
if u4 > s1_code31_signal_vbc_max
  let s1_code31_signal_vbc_max = u4
end
if u5 > s1_code31_signal_vbc_max
  let s1_code31_signal_vbc_max = u5
end
if u6 > s1_code31_signal_vbc_max
  let s1_code31_signal_vbc_max = u6
end
if u7 > s1_code31_signal_vbc_max
  let s1_code31_signal_vbc_max = u7
end
if u8 > s1_code31_signal_vbc_max
  let s1_code31_signal_vbc_max = u8
end
if u9 > s1_code31_signal_vbc_max
  let s1_code31_signal_vbc_max = u9
end
print s1_code31_signal_vce_min s1_code31_signal_vbc_max
let t0 = vecmin(v(oxs1c31n)-v(xs1c31.xblend.dc1))
let u0 = vecmax(v(axs1c31n)-v(oxs1c31n))
let t1 = vecmin(v(vcc)-v(xs1c31.xblend.dc1))
let u1 = vecmax(v(axs1c31p)-v(vcc))
let t2 = vecmin(v(oxs1c31p)-v(xs1c31.xblend.dc2))
let u2 = vecmax(v(axs1c31n)-v(oxs1c31p))
let t3 = vecmin(v(vcc)-v(xs1c31.xblend.dc2))
let u3 = vecmax(v(axs1c31p)-v(vcc))
let t4 = vecmin(v(oxs1c31n)-v(xs1c31.xblend.bc1))
let u4 = vecmax(v(axs1c31p)-v(oxs1c31n))
let t5 = vecmin(v(vcc)-v(xs1c31.xblend.bc1))
let u5 = vecmax(v(axs1c31n)-v(vcc))
let t6 = vecmin(v(oxs1c31p)-v(xs1c31.xblend.bc2))
let u6 = vecmax(v(axs1c31p)-v(oxs1c31p))
let t7 = vecmin(v(vcc)-v(xs1c31.xblend.bc2))
let u7 = vecmax(v(axs1c31n)-v(vcc))
let s1_code31_steer_vce_min = t0
if t1 < s1_code31_steer_vce_min
  let s1_code31_steer_vce_min = t1
end
if t2 < s1_code31_steer_vce_min
  let s1_code31_steer_vce_min = t2
end
if t3 < s1_code31_steer_vce_min
  let s1_code31_steer_vce_min = t3
end
if t4 < s1_code31_steer_vce_min
  let s1_code31_steer_vce_min = t4
end
if t5 < s1_code31_steer_vce_min
  let s1_code31_steer_vce_min = t5
end
if t6 < s1_code31_steer_vce_min
  let s1_code31_steer_vce_min = t6
end
if t7 < s1_code31_steer_vce_min
  let s1_code31_steer_vce_min = t7
end
let s1_code31_steer_vbc_max = u0
if u1 > s1_code31_steer_vbc_max
  let s1_code31_steer_vbc_max = u1
end
if u2 > s1_code31_steer_vbc_max
  let s1_code31_steer_vbc_max = u2
end
if u3 > s1_code31_steer_vbc_max
  let s1_code31_steer_vbc_max = u3
end
if u4 > s1_code31_steer_vbc_max
  let s1_code31_steer_vbc_max = u4
end
if u5 > s1_code31_steer_vbc_max
  let s1_code31_steer_vbc_max = u5
end
if u6 > s1_code31_steer_vbc_max
  let s1_code31_steer_vbc_max = u6
end
if u7 > s1_code31_steer_vbc_max
  let s1_code31_steer_vbc_max = u7
end
print s1_code31_steer_vce_min s1_code31_steer_vbc_max
let s1_code31_tail_vds_min = vecmin(v(xs1c31.xblend.de1))
if vecmin(v(xs1c31.xblend.de2)) < s1_code31_tail_vds_min
  let s1_code31_tail_vds_min = vecmin(v(xs1c31.xblend.de2))
end
if vecmin(v(xs1c31.xblend.be1)) < s1_code31_tail_vds_min
  let s1_code31_tail_vds_min = vecmin(v(xs1c31.xblend.be1))
end
if vecmin(v(xs1c31.xblend.be2)) < s1_code31_tail_vds_min
  let s1_code31_tail_vds_min = vecmin(v(xs1c31.xblend.be2))
end
if vecmin(v(xs1c31.xblend.fdp)) < s1_code31_tail_vds_min
  let s1_code31_tail_vds_min = vecmin(v(xs1c31.xblend.fdp))
end
if vecmin(v(xs1c31.xblend.fdn)) < s1_code31_tail_vds_min
  let s1_code31_tail_vds_min = vecmin(v(xs1c31.xblend.fdn))
end
if vecmin(v(xs1c31.xblend.fbp)) < s1_code31_tail_vds_min
  let s1_code31_tail_vds_min = vecmin(v(xs1c31.xblend.fbp))
end
if vecmin(v(xs1c31.xblend.fbn)) < s1_code31_tail_vds_min
  let s1_code31_tail_vds_min = vecmin(v(xs1c31.xblend.fbn))
end
if vecmin(v(xs1c31.xctle.e1)) < s1_code31_tail_vds_min
  let s1_code31_tail_vds_min = vecmin(v(xs1c31.xctle.e1))
end
if vecmin(v(xs1c31.xctle.e2)) < s1_code31_tail_vds_min
  let s1_code31_tail_vds_min = vecmin(v(xs1c31.xctle.e2))
end
print s1_code31_tail_vds_min
let s1_code31_out_cm_drop_min = vecmin(v(vcc)-(v(oxs1c31p)+v(oxs1c31n))/2)
let s1_code31_out_cm_drop_max = vecmax(v(vcc)-(v(oxs1c31p)+v(oxs1c31n))/2)
print s1_code31_out_cm_drop_min s1_code31_out_cm_drop_max
let t0 = vecmin(v(vcc)-v(xs2c31.xblend.fdp))
let u0 = vecmax(v(i2p)-v(vcc))
let t1 = vecmin(v(vcc)-v(xs2c31.xblend.fdn))
let u1 = vecmax(v(i2n)-v(vcc))
let t2 = vecmin(v(vcc)-v(xs2c31.xblend.fbp))
let u2 = vecmax(v(xs2c31.bstp)-v(vcc))
let t3 = vecmin(v(vcc)-v(xs2c31.xblend.fbn))
let u3 = vecmax(v(xs2c31.bstn)-v(vcc))
let t4 = vecmin(v(xs2c31.xblend.dc1)-v(xs2c31.xblend.de1))
let u4 = vecmax(v(xs2c31.xblend.fdp)-v(xs2c31.xblend.dc1))
let t5 = vecmin(v(xs2c31.xblend.dc2)-v(xs2c31.xblend.de2))
let u5 = vecmax(v(xs2c31.xblend.fdn)-v(xs2c31.xblend.dc2))
let t6 = vecmin(v(xs2c31.xblend.bc1)-v(xs2c31.xblend.be1))
let u6 = vecmax(v(xs2c31.xblend.fbp)-v(xs2c31.xblend.bc1))
let t7 = vecmin(v(xs2c31.xblend.bc2)-v(xs2c31.xblend.be2))
let u7 = vecmax(v(xs2c31.xblend.fbn)-v(xs2c31.xblend.bc2))
let t8 = vecmin(v(xs2c31.bstn)-v(xs2c31.xctle.e1))
let u8 = vecmax(v(i2p)-v(xs2c31.bstn))
let t9 = vecmin(v(xs2c31.bstp)-v(xs2c31.xctle.e2))
let u9 = vecmax(v(i2n)-v(xs2c31.bstp))
let s2_code31_signal_vce_min = t0
if t1 < s2_code31_signal_vce_min
  let s2_code31_signal_vce_min = t1
end
if t2 < s2_code31_signal_vce_min
  let s2_code31_signal_vce_min = t2
end
if t3 < s2_code31_signal_vce_min
  let s2_code31_signal_vce_min = t3
end
if t4 < s2_code31_signal_vce_min
  let s2_code31_signal_vce_min = t4
end
if t5 < s2_code31_signal_vce_min
  let s2_code31_signal_vce_min = t5
end
if t6 < s2_code31_signal_vce_min
  let s2_code31_signal_vce_min = t6
end
if t7 < s2_code31_signal_vce_min
  let s2_code31_signal_vce_min = t7
end
if t8 < s2_code31_signal_vce_min
  let s2_code31_signal_vce_min = t8
end
if t9 < s2_code31_signal_vce_min
  let s2_code31_signal_vce_min = t9
end
let s2_code31_signal_vbc_max = u0
if u1 > s2_code31_signal_vbc_max
  let s2_code31_signal_vbc_max = u1
end
if u2 > s2_code31_signal_vbc_max
  let s2_code31_signal_vbc_max = u2
end
if u3 > s2_code31_signal_vbc_max
  let s2_code31_signal_vbc_max = u3
end
if u4 > s2_code31_signal_vbc_max
  let s2_code31_signal_vbc_max = u4
end
if u5 > s2_code31_signal_vbc_max
  let s2_code31_signal_vbc_max = u5
end
if u6 > s2_code31_signal_vbc_max
  let s2_code31_signal_vbc_max = u6
end
if u7 > s2_code31_signal_vbc_max
  let s2_code31_signal_vbc_max = u7
end
if u8 > s2_code31_signal_vbc_max
  let s2_code31_signal_vbc_max = u8
end
if u9 > s2_code31_signal_vbc_max
  let s2_code31_signal_vbc_max = u9
end
print s2_code31_signal_vce_min s2_code31_signal_vbc_max
let t0 = vecmin(v(oxs2c31n)-v(xs2c31.xblend.dc1))
let u0 = vecmax(v(axs2c31n)-v(oxs2c31n))
let t1 = vecmin(v(vcc)-v(xs2c31.xblend.dc1))
let u1 = vecmax(v(axs2c31p)-v(vcc))
let t2 = vecmin(v(oxs2c31p)-v(xs2c31.xblend.dc2))
let u2 = vecmax(v(axs2c31n)-v(oxs2c31p))
let t3 = vecmin(v(vcc)-v(xs2c31.xblend.dc2))
let u3 = vecmax(v(axs2c31p)-v(vcc))
let t4 = vecmin(v(oxs2c31n)-v(xs2c31.xblend.bc1))
let u4 = vecmax(v(axs2c31p)-v(oxs2c31n))
let t5 = vecmin(v(vcc)-v(xs2c31.xblend.bc1))
let u5 = vecmax(v(axs2c31n)-v(vcc))
let t6 = vecmin(v(oxs2c31p)-v(xs2c31.xblend.bc2))
let u6 = vecmax(v(axs2c31p)-v(oxs2c31p))
let t7 = vecmin(v(vcc)-v(xs2c31.xblend.bc2))
let u7 = vecmax(v(axs2c31n)-v(vcc))
let s2_code31_steer_vce_min = t0
if t1 < s2_code31_steer_vce_min
  let s2_code31_steer_vce_min = t1
end
if t2 < s2_code31_steer_vce_min
  let s2_code31_steer_vce_min = t2
end
if t3 < s2_code31_steer_vce_min
  let s2_code31_steer_vce_min = t3
end
if t4 < s2_code31_steer_vce_min
  let s2_code31_steer_vce_min = t4
end
if t5 < s2_code31_steer_vce_min
  let s2_code31_steer_vce_min = t5
end
if t6 < s2_code31_steer_vce_min
  let s2_code31_steer_vce_min = t6
end
if t7 < s2_code31_steer_vce_min
  let s2_code31_steer_vce_min = t7
end
let s2_code31_steer_vbc_max = u0
if u1 > s2_code31_steer_vbc_max
  let s2_code31_steer_vbc_max = u1
end
if u2 > s2_code31_steer_vbc_max
  let s2_code31_steer_vbc_max = u2
end
if u3 > s2_code31_steer_vbc_max
  let s2_code31_steer_vbc_max = u3
end
if u4 > s2_code31_steer_vbc_max
  let s2_code31_steer_vbc_max = u4
end
if u5 > s2_code31_steer_vbc_max
  let s2_code31_steer_vbc_max = u5
end
if u6 > s2_code31_steer_vbc_max
  let s2_code31_steer_vbc_max = u6
end
if u7 > s2_code31_steer_vbc_max
  let s2_code31_steer_vbc_max = u7
end
print s2_code31_steer_vce_min s2_code31_steer_vbc_max
let s2_code31_tail_vds_min = vecmin(v(xs2c31.xblend.de1))
if vecmin(v(xs2c31.xblend.de2)) < s2_code31_tail_vds_min
  let s2_code31_tail_vds_min = vecmin(v(xs2c31.xblend.de2))
end
if vecmin(v(xs2c31.xblend.be1)) < s2_code31_tail_vds_min
  let s2_code31_tail_vds_min = vecmin(v(xs2c31.xblend.be1))
end
if vecmin(v(xs2c31.xblend.be2)) < s2_code31_tail_vds_min
  let s2_code31_tail_vds_min = vecmin(v(xs2c31.xblend.be2))
end
if vecmin(v(xs2c31.xblend.fdp)) < s2_code31_tail_vds_min
  let s2_code31_tail_vds_min = vecmin(v(xs2c31.xblend.fdp))
end
if vecmin(v(xs2c31.xblend.fdn)) < s2_code31_tail_vds_min
  let s2_code31_tail_vds_min = vecmin(v(xs2c31.xblend.fdn))
end
if vecmin(v(xs2c31.xblend.fbp)) < s2_code31_tail_vds_min
  let s2_code31_tail_vds_min = vecmin(v(xs2c31.xblend.fbp))
end
if vecmin(v(xs2c31.xblend.fbn)) < s2_code31_tail_vds_min
  let s2_code31_tail_vds_min = vecmin(v(xs2c31.xblend.fbn))
end
if vecmin(v(xs2c31.xctle.e1)) < s2_code31_tail_vds_min
  let s2_code31_tail_vds_min = vecmin(v(xs2c31.xctle.e1))
end
if vecmin(v(xs2c31.xctle.e2)) < s2_code31_tail_vds_min
  let s2_code31_tail_vds_min = vecmin(v(xs2c31.xctle.e2))
end
print s2_code31_tail_vds_min
let s2_code31_out_cm_drop_min = vecmin(v(vcc)-(v(oxs2c31p)+v(oxs2c31n))/2)
let s2_code31_out_cm_drop_max = vecmax(v(vcc)-(v(oxs2c31p)+v(oxs2c31n))/2)
print s2_code31_out_cm_drop_min s2_code31_out_cm_drop_max
.endc
.end
