Detector input selector: gain from each input, isolation, Vce

* supplies and bias
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vmeter vcc vsel 0
ib vcc ibias 100u
ibs vcc ibs 100u
ibr vcc ibr 100u

* drive: unit pattern to a differential source at the driver's common mode and output resistance
.subckt drive pat inp inn vcc cm=0.28 r=140
vcm mid vcc {-cm}
ep sp mid pat 0 {amp/2}
en sn mid pat 0 {-amp/2}
rp sp inp {r}
rn sn inn {r}
.ends

* patterns: ac on one input at a time; 5 GHz squares from 0 V, 30 ps edges, b in opposite phase
.param aca=1 acb=0 amp=0.4 cal_level=0
vpa pa 0 dc 0 ac {aca} pwl(0 0 0.1n 0 0.115n 1 0.13n 1 0.2n 1 0.23n -1 0.3n -1 0.33n 1) r=0.13n
vpb pb 0 dc 0 ac {acb} pwl(0 0 0.1n 0 0.115n -1 0.13n -1 0.2n -1 0.23n 1 0.3n 1 0.33n -1) r=0.13n

* a like obuf's output, b like the limiter's (500 ohm loads, code 4), which also feeds the reference detector
xa pa ap an vcc drive cm=0.28 r=140
xb pb bp bn vcc drive cm=0.15 r=500
vcal cal 0 {cal_level*vdd_lv}
xdut ap an bp bn cal outp outn ibias vsel 0 det_sel

* next stages: the signal detector on the output, the reference detector on b, high-pass mode
xsig outp outn 0 sig ibs vcc 0 pwrdet
xref bp bn 0 ref ibr vcc 0 pwrdet
csig sig 0 20f
cref ref 0 20f

* a path to ground at every node, so the operating point with the bias off converges
.option rshunt=1e12

.control
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2

* gain from the pins to the output, each input in each state of cal, kept in the constants plot
foreach state 0 1
  let sel_ma_{$state} = 0
  let swing{$state} = 0
  foreach ona 0 1
    foreach band 100m 1g 5g
      let g{$state}{$ona}_{$band} = 0
    end
  end
end
foreach state 0 1
  alterparam cal_level = $state
  foreach ona 1 0
    let onb = 1 - $ona
    alterparam aca = $ona
    alterparam acb = $&onb
    reset
    op
    let const.sel_ma_{$state} = 1e3*i(vmeter)
    ac lin 50 0.1e9 5e9
    let gout = vdb(outp, outn)
    let gin = $ona*vdb(ap, an) + onb*vdb(bp, bn)
    meas ac out100m find gout at=0.1e9
    meas ac out1g find gout at=1e9
    meas ac out5g find gout at=5e9
    meas ac in100m find gin at=0.1e9
    meas ac in1g find gin at=1e9
    meas ac in5g find gin at=5e9
    let const.g{$state}{$ona}_100m = out100m - in100m
    let const.g{$state}{$ona}_1g = out1g - in1g
    let const.g{$state}{$ona}_5g = out5g - in5g
  end
end

* the selected input: a with cal low, b with cal high
setplot const
let a_gain_100m_db = g01_100m
let a_gain_1g_db = g01_1g
let a_gain_5g_db = g01_5g
let b_gain_100m_db = g10_100m
let b_gain_1g_db = g10_1g
let b_gain_5g_db = g10_5g
let diff_100m_db = b_gain_100m_db - a_gain_100m_db
let diff_1g_db = b_gain_1g_db - a_gain_1g_db
let diff_5g_db = b_gain_5g_db - a_gain_5g_db
print a_gain_100m_db a_gain_1g_db a_gain_5g_db b_gain_100m_db b_gain_1g_db b_gain_5g_db
print diff_100m_db diff_1g_db diff_5g_db

* isolation: the unselected input's gain
let b_leak_1g_db = g00_1g
let b_leak_5g_db = g00_5g
let a_leak_1g_db = g11_1g
let a_leak_5g_db = g11_5g
print b_leak_1g_db b_leak_5g_db a_leak_1g_db a_leak_5g_db
let sel_cal_low_ma = sel_ma_0
let sel_cal_high_ma = sel_ma_1
print sel_cal_low_ma sel_cal_high_ma

* large signal: both inputs at 400 mV differential peak, 5 GHz, in each state
* Vce of the input devices and followers, the off input's largest Vbe, and the output swing
setplot const
let vce_max_v = 0
let vce_min_v = 9
let off_vbe_v = -9
foreach state 0 1
  alterparam cal_level = $state
  reset
  tran 2p 3n 0 2p
  let vce = larger(larger(v(xdut.cn) - v(xdut.ep), v(xdut.cp) - v(xdut.en)), 0)
  let vce = larger(vce, larger(v(xdut.cf) - v(outp), v(xdut.cf) - v(outn)))
  let vce_low = smaller(v(xdut.cn) - v(xdut.ep), v(xdut.cp) - v(xdut.en))
  let vce_low = smaller(vce_low, smaller(v(xdut.cf) - v(outp), v(xdut.cf) - v(outn)))
  let const.vce_max_v = larger(const.vce_max_v, vecmax(vce))
  let const.vce_min_v = smaller(const.vce_min_v, vecmin(vce_low))
  if $state eq 0
    let vbe = larger(v(xdut.gbp) - v(xdut.ep), v(xdut.gbn) - v(xdut.en))
  else
    let vbe = larger(v(xdut.gap) - v(xdut.ep), v(xdut.gan) - v(xdut.en))
  end
  let const.off_vbe_v = larger(const.off_vbe_v, vecmax(vbe))
  let vout = v(outp) - v(outn)
  meas tran high max vout from=2n to=3n
  meas tran low min vout from=2n to=3n
  let const.swing{$state} = 500*(high - low)
end
setplot const
let a_swing_400mv_mv = swing0
let b_swing_400mv_mv = swing1
print a_swing_400mv_mv b_swing_400mv_mv vce_max_v vce_min_v off_vbe_v

* Vce with the bias off
let vce_off_v = 0
alter ib dc = 0
op
let vce = larger(larger(v(xdut.cn) - v(xdut.ep), v(xdut.cp) - v(xdut.en)), 0)
let const.vce_off_v = larger(vce, larger(v(xdut.cf) - v(outp), v(xdut.cf) - v(outn)))
setplot const
print vce_off_v
.endc
.end
