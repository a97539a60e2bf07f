slicer 20 mV decisions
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
* pattern: 0, +400, -400, then (+20, +400, -20, -400) three times
.param dcm={vdd-0.2}
.param a=0.2 s=0.01
vdp dsp 0 pwl(0 {dcm} 0.200n {dcm} 0.225n {dcm+a} 0.400n {dcm+a} 0.425n {dcm-a} 0.600n {dcm-a}
+ 0.625n {dcm+s} 0.800n {dcm+s} 0.825n {dcm+a} 1.000n {dcm+a} 1.025n {dcm-s} 1.200n {dcm-s}
+ 1.225n {dcm-a} 1.400n {dcm-a} 1.425n {dcm+s} 1.600n {dcm+s} 1.625n {dcm+a} 1.800n {dcm+a}
+ 1.825n {dcm-s} 2.000n {dcm-s} 2.025n {dcm-a} 2.200n {dcm-a} 2.225n {dcm+s} 2.400n {dcm+s}
+ 2.425n {dcm+a} 2.600n {dcm+a} 2.625n {dcm-s} 2.800n {dcm-s} 2.825n {dcm-a} 3.000n {dcm-a})
vdn dsn 0 pwl(0 {dcm} 0.200n {dcm} 0.225n {dcm-a} 0.400n {dcm-a} 0.425n {dcm+a} 0.600n {dcm+a}
+ 0.625n {dcm-s} 0.800n {dcm-s} 0.825n {dcm-a} 1.000n {dcm-a} 1.025n {dcm+s} 1.200n {dcm+s}
+ 1.225n {dcm+a} 1.400n {dcm+a} 1.425n {dcm-s} 1.600n {dcm-s} 1.625n {dcm-a} 1.800n {dcm-a}
+ 1.825n {dcm+s} 2.000n {dcm+s} 2.025n {dcm+a} 2.200n {dcm+a} 2.225n {dcm-s} 2.400n {dcm-s}
+ 2.425n {dcm-a} 2.600n {dcm-a} 2.625n {dcm+s} 2.800n {dcm+s} 2.825n {dcm+a} 3.000n {dcm+a})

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

* differential probes
eqd qd 0 qp qn 1
eckd ckd 0 ckbp ckbn 1

.control
tran 5p 2.92n 0 2p
* read each 20 mV decision 150 ps after its clock rise
let errors = 0
let want = 1
let k = 3
while k < 15
  let tread = 120p + 200p*k + 150p
  meas tran qread find v(qd) at=$&tread
  let decided = qread gt 0
  if decided ne want
    let errors = errors + 1
  end
  let want = 1 - want
  let k = k + 2
end
print errors
* clock to output, full swing (bit 1) and 20 mV bits
meas tran tck1 when v(ckd)=0 rise=3
meas tran tq1 when v(qd)=0 fall=1 td=$&tck1
let delay_full_ps = (tq1 - tck1)*1e12
print delay_full_ps
meas tran tck2 when v(ckd)=0 rise=4
meas tran tq2 when v(qd)=0 rise=1 td=$&tck2
let delay_small_ps = (tq2 - tck2)*1e12
print delay_small_ps
meas tran qhigh find v(qp) at=1.67n
meas tran qlow find v(qn) at=1.67n
let swing_mv = (qhigh - qlow)*1000
print swing_mv
.endc
.end
