slicer offset by bisection
* Set bias and latch nodes near their working levels, because the HBT latches fail the plain operating point under mismatch.
.nodeset v(ibclk)=0.8 v(ibdut)=0.8 v(ib180)=0.8 v(ibdiv)=0.8
.nodeset v(qp)={vdd} v(qn)={vdd-0.35} v(xdut.mp)={vdd} v(xdut.mn)={vdd-0.35}
* The divider load starts in a legal state: latch b tracks latch a, which holds qip high.
.nodeset v(qip)={vdd} v(qin)={vdd-0.36} v(qqp)={vdd} v(qqn)={vdd-0.36}
* Gear integration and a 2 ps step limit, because the transient stalls at the first clock edge in some mismatch samples.
.option method=gear

* supplies and bias
vcc vcc 0 {vdd}
iclk 0 ibclk 100u
idut 0 ibdut 100u
i180 0 ib180 100u
idiv 0 ibdiv 100u

* bench clock, 5 GHz, 600 mVppd through 50 ohm per side, rising crossings at 120 ps + k*200 ps
* The clock rises 20 ps after each source bit's centre, so the slicer samples the eye centre behind obuf's output pole.
.param ckcm={vdd-0.2}
vckp ckp_src 0 pulse({ckcm-0.15} {ckcm+0.15} 107.5p 25p 25p 75p 200p)
vckn ckn_src 0 pulse({ckcm+0.15} {ckcm-0.15} 107.5p 25p 25p 75p 200p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn ckbp ckbn ibclk vcc 0 clkbuf

* data, bit k from k*200 ps with 25 ps edges, 0 V differential at the operating point
* pattern: 0, -400, vlow, +400, vhigh (differential)
.param dcm={vdd-0.2}
.param a=0.2 vlow=0 vhigh=0
vdp dsp 0 pwl(0 {dcm} 0.200n {dcm} 0.225n {dcm-a} 0.400n {dcm-a} 0.425n {dcm+vlow/2}
+ 0.600n {dcm+vlow/2} 0.625n {dcm+a} 0.800n {dcm+a} 0.825n {dcm+vhigh/2})
vdn dsn 0 pwl(0 {dcm} 0.200n {dcm} 0.225n {dcm+a} 0.400n {dcm+a} 0.425n {dcm-vlow/2}
+ 0.600n {dcm-vlow/2} 0.625n {dcm-a} 0.800n {dcm-a} 0.825n {dcm-vhigh/2})

* obuf output resistance and its other loads
rdp dsp dp 260
rdn dsn dn 260
cdp dp 0 25f
cdn dn 0 25f

* clock buffer loads: device under test, the 180 degree slicer and the first divider
xdut dp dn ckbp ckbn qp qn ibdut vcc 0 slicer
x180 dp dn ckbn ckbp q180p q180n ib180 vcc 0 slicer
xdiv ckbp ckbn qip qin qqp qqn ibdiv vcc 0 div2

* demux12 data input stand-in: two input pairs
rl1 vcc l1p 300
rl2 vcc l1n 300
rl3 vcc l2p 300
rl4 vcc l2n 300
xl1 l1n qp e1 0 npn13G2 Nx=1
xl2 l1p qn e1 0 npn13G2 Nx=1
xl3 l2n qp e2 0 npn13G2 Nx=1
xl4 l2p qn e2 0 npn13G2 Nx=1
il1 e1 0 0.7m
il2 e2 0 0.7m

eqd qd 0 qp qn 1

.control
* bisect both thresholds at once: vlow follows a full-swing low bit, vhigh a full-swing high bit
let low_lo = -0.025
let low_hi = 0.025
let high_lo = -0.025
let high_hi = 0.025
let step = 0
while step < 10
  let vlow = (low_lo + low_hi)/2
  let vhigh = (high_lo + high_hi)/2
  alterparam vlow = $&vlow
  alterparam vhigh = $&vhigh
  reset
  tran 5p 1.12n 0 2p
  meas tran qlow find v(qd) at=0.67n
  meas tran qhigh find v(qd) at=1.07n
  if qlow gt 0
    let low_hi = vlow
  else
    let low_lo = vlow
  end
  if qhigh gt 0
    let high_hi = vhigh
  else
    let high_lo = vhigh
  end
  let step = step + 1
end

* report thresholds, offset and memory of the previous decision
let threshold_after_low_mv = 500*(low_lo + low_hi)
let threshold_after_high_mv = 500*(high_lo + high_hi)
let offset_mv = (threshold_after_low_mv + threshold_after_high_mv)/2
let memory_mv = (threshold_after_low_mv - threshold_after_high_mv)/2
print threshold_after_low_mv threshold_after_high_mv
print offset_mv memory_mv
.endc
.end
