slicer offset and memory by bisection
* Set bias and latch nodes near their working levels, because the HBT latches fail the plain operating point under mismatch.
.nodeset v(ibclk)=0.8 v(ibdut)=0.8 v(ib180)=0.8 v(ibdiv)=0.8 v(ibobuf)=0.8 v(iblim)=0.8 v(ibdet)=0.8
.nodeset v(isw)=0.7 v(q180p)={vdd} v(q180n)={vdd-0.3} v(x180.mp)={vdd} v(x180.mn)={vdd-0.32}
.nodeset v(qp)={vdd} v(qn)={vdd-0.3} v(xdut.mp)={vdd} v(xdut.mn)={vdd-0.32}
* The divider load starts in a legal state: latch b tracks latch a, which holds qip high.
.nodeset v(qip)={vdd} v(qin)={vdd-0.36} v(qqp)={vdd} v(qqn)={vdd-0.36}
* The clock buffer's tail starts a base-emitter drop below the high clock input.
.nodeset v(xclk.tail)={ckcm-0.8} v(ckbp)={vdd-0.4} v(ckbn)={vdd}
* Gear integration and a 2 ps step limit, because the transient stalls at the first clock edge in some mismatch samples;
* rshunt, because the operating point with obuf and its loads fails at tt without it.
.option method=gear rshunt=1e12

* supplies and bias
vcc vcc 0 {vdd}
iclk 0 ibclk 100u
idut 0 ibdut 100u
i180 0 ib180 100u
idiv 0 ibdiv 100u
iobuf 0 ibobuf 100u
ilim 0 iblim 100u
idet 0 ibdet 100u

* bench clock, 5 GHz, 600 mVppd through 50 ohm per side, rising crossings at 120 ps + k*200 ps
.param ckcm={vdd-0.2}
vckp ckp_src 0 pulse({ckcm-0.15} {ckcm+0.15} 107.5p 25p 25p 75p 200p)
vckn ckn_src 0 pulse({ckcm+0.15} {ckcm-0.15} 107.5p 25p 25p 75p 200p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn ckbp ckbn ibclk vcc 0 clkbuf

* data, 100 ps bits crossing at tb + j*100 ps with 25 ps edges, 0 V differential at the operating point
* The ck0 slicer under test samples the even bits, the ck180 slicer the odd ones, each mid-bit at the
* slicer input (tb is set so that clock_in_bit_ps below reads about 50 ps).
* bits 0 to 8: 0, +a, -a, vlow, vlow, -a, +a, vhigh, vhigh (differential, at obuf's input)
* vlow follows a low decision of the slicer under test, vhigh a high one. The odd bit before each
* test bit carries the same level, so no edge falls within 150 ps of the sampling instant, and the
* odd bit before each full-swing decision is its opposite, so the two bits before a test average to
* zero: the detector's low-pass input (design review 20) then holds no memory of them.
.param tb=59p u=100p e=12.5p a=0.2 vlow=0 vhigh=0
vpat pat 0 pwl(0 0 {tb+u-e} 0 {tb+u+e} {a} {tb+2*u-e} {a} {tb+2*u+e} {-a} {tb+3*u-e} {-a} {tb+3*u+e} {vlow}
+ {tb+5*u-e} {vlow} {tb+5*u+e} {-a} {tb+6*u-e} {-a} {tb+6*u+e} {a} {tb+7*u-e} {a} {tb+7*u+e} {vhigh}
+ {tb+9*u-e} {vhigh} {tb+9*u+e} 0)
vtest bits pat dc 0

* stage 3's output: 320 ohm a side near vcc - 0.3 V, into the obuf cell itself
vcm cm vcc dc -0.3
esp sp cm bits 0 0.5
esn sn cm bits 0 -0.5
rsp sp inp 320
rsn sn inn 320
xobuf inp inn dp dn ibobuf vcc 0 obuf

* obuf's other loads as in the lane: limamp at swing code 0, and the signal detector in high-pass mode
* The limiter's last tail takes swing_dac's code-0 current (20 uA) from a plain source, because
* swing_dac's mirror defeats the operating point in some mismatch samples at ss_hot.
xlim dp dn lp ln isw iblim vcc 0 limamp
isw0 0 isw 20u
xlimp lp 0 cap_cmim w=3.65u l=3.65u m=1
xlimn ln 0 cap_cmim w=3.65u l=3.65u m=1
xdet dp dn 0 pdet ibdet vcc 0 pwrdet
cdet pdet 0 20f

* clock buffer loads: the slicer under test, the ck180 slicer and the first divider
xdut dp dn ckbp ckbn qp qn ibdut vcc 0 slicer
x180 dp dn ckbn ckbp q180p q180n ib180 vcc 0 slicer
xdiv ckbp ckbn qip qin qqp qqn ibdiv vcc 0 div2

* each slicer's demux12, with a load on each output like demux12_slow's data input
* demux12_slow's input is two pairs of one instance a side, one pair tracking at 150 uA while the other
* holds; here both pairs run at 75 uA, so the bases carry the same diffusion charge and both pairs'
* junctions, with no clock of their own.
.subckt slowin dp dn vcc
.nodeset v(ib)=0.82
ibias 0 ib 100u
xmb ib ib 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 m=4
xr0p vcc c0p 0 rppd w=1u l=9u m=1 b=0
xr0n vcc c0n 0 rppd w=1u l=9u m=1 b=0
xq0p c0n dp e0 0 npn13G2 Nx=1
xq0n c0p dn e0 0 npn13G2 Nx=1
xm0 e0 ib 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 m=3
xr1p vcc c1p 0 rppd w=1u l=9u m=1 b=0
xr1n vcc c1n 0 rppd w=1u l=9u m=1 b=0
xq1p c1n dp e1 0 npn13G2 Nx=1
xq1n c1p dn e1 0 npn13G2 Nx=1
xm1 e1 ib 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 m=3
.ends slowin
* Every latch starts in the state of a high slicer output, like the slicers' own presets.
.subckt demux dp dn ckp ckn vcc
.nodeset v(ib)=0.9
.nodeset v(xd.m0p)={vdd} v(xd.m0n)={vdd-0.4} v(xd.s0p)={vdd} v(xd.s0n)={vdd-0.4} v(q0p)={vdd} v(q0n)={vdd-0.4}
.nodeset v(xd.m1p)={vdd} v(xd.m1n)={vdd-0.4} v(q1p)={vdd} v(q1n)={vdd-0.4}
ibias 0 ib 100u
xd dp dn ckp ckn q0p q0n q1p q1n ib vcc 0 demux12
xs0 q0p q0n vcc slowin
xs1 q1p q1n vcc slowin
.ends demux
* Each first-stage demux12 takes the divider phase that samples its own slicer mid-bit, as in the lane.
xdemux qp qn qqp qqn vcc demux
xdemux180 q180p q180n qip qin vcc demux

* differential probes
eqd qd 0 qp qn 1
edd dd 0 dp dn 1
eckd ckd 0 ckbp ckbn 1

.control
* Every transient's last time point is checked, and every measure starts from a sentinel, so a
* failed or short step stops the bench with an error instead of a threshold read from an old plot.
* Vectors shared between analyses live in the const plot, so they are made before the first one.
let unread = 1e30
let finished = 0
let gain = 0
let vos = 0
let low_lo = -0.032
let low_hi = 0.032
let high_lo = -0.032
let high_hi = 0.032
let vlow = 0
let vhigh = 0
let step = 0
* obuf's DC gain and output offset, from the operating points at 0 and +10 mV at its input
* Transient operating points, because the DC operating point fails at ff_cold in some samples
* (NaN in the clock buffer) where the transient's converges. Each runs to 5 ps, because a 1 ps run's
* first step failed in a sample with the latch drawn as one device a side (bench slicer, ss_hot).
foreach level 0 0.01
  alter vtest dc=$level
  destroy all
  let const.finished = 0
  tran 1p 5p
  let const.finished = vecmax(time)
  if finished lt 4.999e-12
    echo "Error: slicer_offset: the operating point at $level V ended at $&finished s"
    quit 1
  end
  let vd = unread
  meas tran vd find v(dd) at=0
  if abs(vd) gt 1
    echo "Error: slicer_offset: obuf's output at $level V was not read"
    quit 1
  end
  if $level eq 0
    let const.vos = vd
  else
    let const.gain = (vd - vos)/0.01
  end
end
alter vtest dc=0
let obuf_gain = gain
let obuf_offset_mv = 1e3*vos
print obuf_gain obuf_offset_mv
if gain lt 1
  echo "Error: slicer_offset: obuf's gain reads $&gain, so an operating point failed"
  quit 1
end

* bisect both thresholds at once, at the slicer input: vlow after a low decision, vhigh after a high one
while step < 7
  let const.vlow = (low_lo + low_hi)/2
  let const.vhigh = (high_lo + high_hi)/2
  let slow = (vlow - vos)/gain
  let shigh = (vhigh - vos)/gain
  alterparam vlow = $&slow
  alterparam vhigh = $&shigh
  reset
  destroy all
  let const.finished = 0
  tran 5p 1.1n 0 2p
  let const.finished = vecmax(time)
  if finished lt 1.099e-9
    echo "Error: slicer_offset: step $&step stopped at $&finished s of 1.1 ns"
    quit 1
  end
  let decision_low = unread
  let decision_high = unread
  meas tran decision_low find v(qd) at=0.67n
  meas tran decision_high find v(qd) at=1.07n
  if abs(decision_low) + abs(decision_high) gt 10
    echo "Error: slicer_offset: the decisions of step $&step were not read"
    quit 1
  end
  if decision_low gt 0
    let const.low_hi = vlow
  else
    let const.low_lo = vlow
  end
  if decision_high gt 0
    let const.high_hi = vhigh
  else
    let const.high_lo = vhigh
  end
  let const.step = step + 1
end

* where the clock falls in its bit: bit 2 starts at the slicer input where +a turns to -a,
* and the ck0 clock that samples it crosses this later
let tedge = unread
let tclock = unread
meas tran tedge when v(dd)=0 fall=1 td=220p
meas tran tclock when v(ckd)=0 rise=2
if abs(tedge) + abs(tclock) gt 10
  echo "Error: slicer_offset: the clock's place in its bit was not read"
  quit 1
end
let clock_in_bit_ps = (tclock - tedge)*1e12
print clock_in_bit_ps

* report thresholds, offset and memory of the previous decision, at the slicer input
let threshold_after_low_mv = 500*(low_lo + low_hi)
let threshold_after_high_mv = 500*(high_lo + high_hi)
let offset_mv = (threshold_after_low_mv + threshold_after_high_mv)/2
let memory_mv = (threshold_after_low_mv - threshold_after_high_mv)/2
print threshold_after_low_mv threshold_after_high_mv
print offset_mv memory_mv
.endc
.end
