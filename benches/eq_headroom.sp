Equaliser stage headroom
.include spice/eq_stage.sp

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vhi hi 0 {vdd_lv}

* inputs through 50 ohm
* The common mode sits below vcc, and the sweep reaches each stage's largest linear peak.
vcm cm vcc dc -0.2
vdiff d 0 dc 0
e1p s1p cm d 0 0.5
e1n s1n cm d 0 -0.5
e2p s2p cm d 0 0.3125
e2n s2n cm d 0 -0.3125
r1p s1p i1p 50
r1n s1n i1n 50
r2p s2p i2p 50
r2n s2n i2n 50

* bias, DAC and load stage
.subckt rig outp outn ctlp ctln ibias_ctle ibias_blend code4 code3 code2 code1 code0 vcc vdd_lv
ictle vcc ibias_ctle 100u
iblend vcc ibias_blend 100u
idac vcc ibias_dac 100u
iload_ctle vcc ibias_load_ctle 100u
iload_blend vcc ibias_load_blend 100u
xdac code4 code3 code2 code1 code0 ctlp ctln ibias_dac vdd_lv vcc 0 alpha_dac
xload outp outn loadp loadn ctlp ctln vdd_lv ibias_load_ctle ibias_load_blend vcc vdd_lv 0 eq_stage
.ends

* both stages at one code
.subckt stages code4 code3 code2 code1 code0 i1p i1n i2p i2n vcc vdd_lv
xs1 i1p i1n out1p out1n ctl1p ctl1n vdd_lv ibias_ctle1 ibias_blend1 vcc vdd_lv 0 eq_stage1
xrig1 out1p out1n ctl1p ctl1n ibias_ctle1 ibias_blend1 code4 code3 code2 code1 code0 vcc vdd_lv rig
xs2 i2p i2n out2p out2n ctl2p ctl2n vdd_lv ibias_ctle2 ibias_blend2 vcc vdd_lv 0 eq_stage
xrig2 out2p out2n ctl2p ctl2n ibias_ctle2 ibias_blend2 code4 code3 code2 code1 code0 vcc vdd_lv rig
.ends

* codes 0, 16 and 31
xcode0 0 0 0 0 0 i1p i1n i2p i2n vcc vdd_lv stages
xcode16 hi 0 0 0 0 i1p i1n i2p i2n vcc vdd_lv stages
xcode31 hi hi hi hi hi i1p i1n i2p i2n vcc vdd_lv stages

.control
define lower(a, b) (a + b - abs(a - b))/2
define higher(a, b) (a + b + abs(a - b))/2

* input peak, common-mode window
dc vdiff -0.4 0.4 0.4 vcm -0.3 -0.1 0.1
foreach code 0 16 31
  foreach number 1 2
    set name = s{$number}_code{$code}
    set input = i{$number}
    set stage = xcode{$code}.xs{$number}
    set output = xcode{$code}.out{$number}
    set dac = xcode{$code}.ctl{$number}
    set blend = {$stage}.xblend
    set ctle = {$stage}.xctle

    * signal path transistors
    let vce = vecmin(v(vcc) - v({$blend}.fdp))
    let vce = lower(vce, vecmin(v(vcc) - v({$blend}.fdn)))
    let vce = lower(vce, vecmin(v(vcc) - v({$blend}.fbp)))
    let vce = lower(vce, vecmin(v(vcc) - v({$blend}.fbn)))
    let vce = lower(vce, vecmin(v({$blend}.dc1) - v({$blend}.de1)))
    let vce = lower(vce, vecmin(v({$blend}.dc2) - v({$blend}.de2)))
    let vce = lower(vce, vecmin(v({$blend}.bc1) - v({$blend}.be1)))
    let vce = lower(vce, vecmin(v({$blend}.bc2) - v({$blend}.be2)))
    let vce = lower(vce, vecmin(v({$stage}.bstn) - v({$ctle}.e1)))
    let vce = lower(vce, vecmin(v({$stage}.bstp) - v({$ctle}.e2)))
    let vbc = vecmax(v({$input}p) - v(vcc))
    let vbc = higher(vbc, vecmax(v({$input}n) - v(vcc)))
    let vbc = higher(vbc, vecmax(v({$stage}.bstp) - v(vcc)))
    let vbc = higher(vbc, vecmax(v({$stage}.bstn) - v(vcc)))
    let vbc = higher(vbc, vecmax(v({$blend}.fdp) - v({$blend}.dc1)))
    let vbc = higher(vbc, vecmax(v({$blend}.fdn) - v({$blend}.dc2)))
    let vbc = higher(vbc, vecmax(v({$blend}.fbp) - v({$blend}.bc1)))
    let vbc = higher(vbc, vecmax(v({$blend}.fbn) - v({$blend}.bc2)))
    let vbc = higher(vbc, vecmax(v({$input}p) - v({$stage}.bstn)))
    let vbc = higher(vbc, vecmax(v({$input}n) - v({$stage}.bstp)))
    let {$name}_signal_vce_min = vce
    let {$name}_signal_vbc_max = vbc

    * steering quad
    let vce = vecmin(v({$output}n) - v({$blend}.dc1))
    let vce = lower(vce, vecmin(v(vcc) - v({$blend}.dc1)))
    let vce = lower(vce, vecmin(v({$output}p) - v({$blend}.dc2)))
    let vce = lower(vce, vecmin(v(vcc) - v({$blend}.dc2)))
    let vce = lower(vce, vecmin(v({$output}n) - v({$blend}.bc1)))
    let vce = lower(vce, vecmin(v(vcc) - v({$blend}.bc1)))
    let vce = lower(vce, vecmin(v({$output}p) - v({$blend}.bc2)))
    let vce = lower(vce, vecmin(v(vcc) - v({$blend}.bc2)))
    let vbc = vecmax(v({$dac}n) - v({$output}n))
    let vbc = higher(vbc, vecmax(v({$dac}p) - v(vcc)))
    let vbc = higher(vbc, vecmax(v({$dac}n) - v({$output}p)))
    let vbc = higher(vbc, vecmax(v({$dac}p) - v(vcc)))
    let vbc = higher(vbc, vecmax(v({$dac}p) - v({$output}n)))
    let vbc = higher(vbc, vecmax(v({$dac}n) - v(vcc)))
    let vbc = higher(vbc, vecmax(v({$dac}p) - v({$output}p)))
    let vbc = higher(vbc, vecmax(v({$dac}n) - v(vcc)))
    let {$name}_steer_vce_min = vce
    let {$name}_steer_vbc_max = vbc

    * tail drains
    let vds = vecmin(v({$blend}.de1))
    foreach node de2 be1 be2 fdp fdn fbp fbn
      let vds = lower(vds, vecmin(v({$blend}.{$node})))
    end
    let vds = lower(vds, vecmin(v({$ctle}.e1)))
    let vds = lower(vds, vecmin(v({$ctle}.e2)))
    let {$name}_tail_vds_min = vds

    * output common mode below vcc
    let drop = v(vcc) - (v({$output}p) + v({$output}n))/2
    let {$name}_out_cm_drop_min = vecmin(drop)
    let {$name}_out_cm_drop_max = vecmax(drop)

    print {$name}_signal_vce_min {$name}_signal_vbc_max {$name}_steer_vce_min {$name}_steer_vbc_max
    print {$name}_tail_vds_min {$name}_out_cm_drop_min {$name}_out_cm_drop_max
  end
end
.endc
.end
