slicer 20 mV decisions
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
* the slicer under test and obuf have their own supply sources, to read their currents
vccdut vccdut 0 {vdd}
vccob vccob 0 {vdd}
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
* bits 1 to 24: (+a, -a, +s, +s, -a, +a, -s, -s) three times, differential at obuf's input
* Each test bit of the slicer under test follows its own full-swing opposite decision, the odd bit
* before it carries the same level, and the two full-swing bits before it average to zero.
* s and vdc are set from obuf's measured gain and offset, so the slicer input is +-20 mV.
.param tb=59p u=100p e=12.5p a=0.2 s=0.01 vdc=0
.subckt block pat ref t0=0 u=100p e=12.5p a=0.2 s=0.01
vblock pat ref pwl(0 0 {t0-e} 0 {t0+e} {a} {t0+u-e} {a} {t0+u+e} {-a} {t0+2*u-e} {-a} {t0+2*u+e} {s}
+ {t0+4*u-e} {s} {t0+4*u+e} {-a} {t0+5*u-e} {-a} {t0+5*u+e} {a} {t0+6*u-e} {a} {t0+6*u+e} {-s}
+ {t0+8*u-e} {-s} {t0+8*u+e} 0)
.ends block
* three blocks in series, each 0 outside its own eight bits
xb1 p1 0 block t0={tb+u} u={u} e={e} a={a} s={s}
xb2 p2 p1 block t0={tb+9*u} u={u} e={e} a={a} s={s}
xb3 pat p2 block t0={tb+17*u} u={u} e={e} a={a} s={s}
* The correction for obuf's offset steps in before the first bit, so the operating point is the
* one that the calibration sweep found.
vshift shifted pat pwl(0 0 {tb} 0 {tb+e} {vdc})
vtest bits shifted dc 0

* stage 3's output: 320 ohm a side near vcc - 0.3 V, into the obuf cell itself
vcm cm vcc dc -0.3
esp sp cm bits 0 0.5
esn sn cm bits 0 -0.5
rsp sp inp 320
rsn sn inn 320
xobuf inp inn dp dn ibobuf vccob 0 obuf

* obuf's other loads as in the lane: limamp at swing code 0, and the signal detector's selector on obuf
* The limiter's last tail takes swing_dac's code-0 current (20 uA) from a plain source, because
* swing_dac's mirror defeats the operating point in some mismatch samples at ss_hot.
xlim dp dn lp ln isw iblim vcc 0 limamp
isw0 0 isw 20u
xlimp lp 0 cap_cmim w=3.65u l=3.65u m=1
xlimn ln 0 cap_cmim w=3.65u l=3.65u m=1
xsel dp dn lp ln 0 selp seln ibdet vcc 0 det_sel

* clock buffer loads: the slicer under test, the ck180 slicer and the first divider
xdut dp dn ckbp ckbn qp qn ibdut vccdut 0 slicer
x180 dp dn ckbn ckbp q180p q180n ib180 vcc 0 slicer
xdiv ckbp ckbn qip qin qqp qqn ibdiv vcc 0 div2

* demux12 data input stand-in on each slicer: two input pairs
.subckt demuxin qp qn vcc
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
.ends demuxin
xload qp qn vcc demuxin
xload180 q180p q180n vcc demuxin

* differential probes
eqd qd 0 qp qn 1
edd dd 0 dp dn 1
eckd ckd 0 ckbp ckbn 1

.control
let gain = 0
let vos = 0
* obuf's DC gain and output offset, from the operating points at 0 and +10 mV at its input
* Transient operating points, because the DC operating point fails at ff_cold in some samples
* (NaN in the clock buffer) where the transient's converges. Each runs to 5 ps, because a 1 ps run's
* first step failed in a sample with the latch drawn as one device a side (ss_hot, sample 10).
tran 1p 5p
meas tran vd0 find v(dd) at=0
let const.vos = vd0
alter vtest dc=0.01
tran 1p 5p
meas tran vd1 find v(dd) at=0
let const.gain = (vd1 - vos)/0.01
let obuf_gain = gain
let obuf_offset_mv = 1e3*vos
print obuf_gain obuf_offset_mv
* source levels that put +-20 mV at the slicer input, with obuf's offset taken out
let level = 0.02/gain
let shift = -vos/gain
alterparam s = $&level
alterparam vdc = $&shift
reset
tran 5p 2.7n 0 2p

* read each 20 mV decision 150 ps after the clock rise that samples it (bits 4, 8, ... 24)
let errors = 0
let smallest_input_mv = 1000
let want = 1
let k = 2
while k < 13
  let tsample = 126p + 200p*k
  let tread = tsample + 150p
  meas tran qread find v(qd) at=$&tread
  meas tran vread find v(dd) at=$&tsample
  let decided = qread gt 0
  if decided ne want
    let errors = errors + 1
  end
  let vin = 1e3*abs(vread)
  if vin lt smallest_input_mv
    let smallest_input_mv = vin
  end
  let want = 1 - want
  let k = k + 2
end
print errors smallest_input_mv

* where the clock falls in its bit: bit 2 starts at the slicer input where +a turns to -a
meas tran tedge when v(dd)=0 fall=1 td=220p
meas tran tclock when v(ckd)=0 rise=2
let clock_in_bit_ps = (tclock - tedge)*1e12
print clock_in_bit_ps
* slave swing, supply currents and obuf's largest Vce over the run
meas tran qhigh find v(qp) at=1.07n
meas tran qlow find v(qn) at=1.07n
let swing_mv = abs(qhigh - qlow)*1000
meas tran islicer avg i(vccdut)
meas tran iobuf avg i(vccob)
let slicer_ma = -1e3*islicer
let obuf_ma = -1e3*iobuf
let vce1 = v(dn) - v(xobuf.e1)
let vce2 = v(dp) - v(xobuf.e2)
let obuf_vce_max_v = vecmax(vce1)
if vecmax(vce2) gt obuf_vce_max_v
  let obuf_vce_max_v = vecmax(vce2)
end
print swing_mv slicer_ma obuf_ma obuf_vce_max_v
.endc
.end
