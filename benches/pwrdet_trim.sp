Detector pair through the input selector: mismatch and its trim in both modes

* One run is one mismatch sample. The limiter's output feeds the reference detector and, through
* det_sel with cal high, the signal detector; det_trim on the reference is bisected in each mode.

* supplies and the bias block; its other 36 outputs share one load like their blocks' reference diodes
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
xbias vdd_lv ib0 ib1 ib2 ib3 ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx
+ ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx vcm vdd_lv vcc 0 bias
xrest ibx ibx 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=72

* filter start and mode, set from the control section
.param fs=1.5 fr=1.5 lf_level=0
.ic v(xsig.f)={fs} v(xref.f)={fr}
vlf lf 0 {lf_level*vdd_lv}

* limiter output: PRBS7 at 10 GBd, 300 mV differential peak (swing code 4), 500 ohm a side,
* 150 mV under vcc; obuf's output at rest, 140 ohm a side
vprbs prbs 0 pwl(
+ 0n 0 0.1n 0 0.115n 1 0.13n 1 0.8n 1 0.83n -1 1.4n -1 1.43n 1 1.5n 1 1.53n -1 2n -1 2.03n 1 2.2n 1
+ 2.23n -1 2.6n -1 2.63n 1 2.7n 1 2.73n -1 2.8n -1 2.83n 1 2.9n 1 2.93n -1 3.2n -1 3.23n 1 3.6n 1
+ 3.63n -1 3.8n -1 3.83n 1 3.9n 1 3.93n -1 4.2n -1 4.23n 1 4.3n 1 4.33n -1 4.4n -1 4.43n 1 4.6n 1
+ 4.63n -1 4.8n -1 4.83n 1 5.1n 1 5.13n -1 5.2n -1 5.23n 1 5.3n 1 5.33n -1 5.4n -1 5.43n 1 5.5n 1
+ 5.53n -1 5.7n -1 5.73n 1 6.2n 1 6.23n -1 6.3n -1 6.33n 1 6.4n 1 6.43n -1 6.8n -1 6.83n 1 7.1n 1
+ 7.13n -1 7.4n -1 7.43n 1 7.5n 1 7.53n -1 7.7n -1 7.73n 1 7.8n 1 7.83n -1 8n -1 8.03n 1 8.2n 1
+ 8.23n -1 8.3n -1 8.33n 1 8.5n 1 8.53n -1 8.6n -1 8.63n 1 8.7n 1 8.73n -1 8.8n -1 8.83n 1 9n 1
+ 9.03n -1 9.1n -1 9.13n 1 9.5n 1 9.53n -1 9.6n -1 9.63n 1 9.8n 1 9.83n -1 10.1n -1 10.13n 1 10.3n 1
+ 10.33n -1 10.4n -1 10.43n 1 10.5n 1 10.53n -1 10.7n -1 10.73n 1 10.8n 1 10.83n -1 10.9n -1
+ 10.93n 1 11.2n 1 11.23n -1 11.3n -1 11.33n 1 11.6n 1 11.63n -1 11.8n -1 11.83n 1 12n 1 12.03n -1
+ 12.2n -1 12.23n 1 12.3n 1 12.33n -1 12.4n -1 12.43n 1 12.5n 1 12.53n -1 12.6n -1 12.63n 1 12.7n 1
+ 12.73n -1 12.8n -1 12.83n 1
+ ) r=0.13n
.subckt drive pat inp inn vcc cm=0.15 r=500 amp=0.3
vcm mid vcc {-cm}
ep sp mid pat 0 {amp/2}
en sn mid pat 0 {-amp/2}
rp sp inp {r}
rn sn inn {r}
.ends
xlim prbs bp bn vcc drive
xobuf 0 ap an vcc drive cm=0.28 r=140

* selector with cal high, the two detectors loaded by the comparator's inputs, the trim on the reference
xsel ap an bp bn vdd_lv sp sn ib3 vcc 0 det_sel
xsig sp sn lf sig ib0 vcc 0 pwrdet
xref bp bn lf ref ib1 vcc 0 pwrdet
csig sig 0 20f
cref ref 0 20f
vcode code 0 0
.subckt codebit code bit lv weight=1
bbit bit 0 v=v(lv)*(floor((v(code) + 128*(v(code) < 0) + 0.5)/weight) - 2*floor((v(code) + 128*(v(code) < 0) + 0.5)/(2*weight)))
.ends
xb6 code c6 vdd_lv codebit weight=64
xb5 code c5 vdd_lv codebit weight=32
xb4 code c4 vdd_lv codebit weight=16
xb3 code c3 vdd_lv codebit weight=8
xb2 code c2 vdd_lv codebit weight=4
xb1 code c1 vdd_lv codebit weight=2
xb0 code c0 vdd_lv codebit weight=1
xtrim c6 c5 c4 c3 c2 c1 c0 ref ib2 vdd_lv vcc 0 det_trim

.option rshunt=1e12

.control
compose weights values 1 2 4 8 16 32 64
let failures = 0
let rest_s = 0
let rest_r = 0
let lfon = 0
foreach mode hf lf
  let {$mode}_mismatch_mv = 0
  let {$mode}_code = 0
  let {$mode}_residual_mv = 0
end

* the filter's rest from the operating point
op
let const.rest_s = v(xsig.f)
let const.rest_r = v(xref.f)

foreach mode hf lf
  setplot const
  alterparam lf_level = $&lfon
  let s0 = rest_s
  let r0 = rest_r
  alterparam fs = $&s0
  alterparam fr = $&r0
  alter vcode dc = 0
  reset

  * average the active rectifier node over whole periods after 13 ns
  tran 2p 25.8n 0 5p
  let ms = -1
  let mr = -1
  if lfon
    meas tran ms avg v(xsig.el) from=13.1n to=25.8n
    meas tran mr avg v(xref.el) from=13.1n to=25.8n
  else
    meas tran ms avg v(xsig.eh) from=13.1n to=25.8n
    meas tran mr avg v(xref.eh) from=13.1n to=25.8n
  end
  let const.failures = const.failures + (ms lt 0) + (mr lt 0)
  alterparam fs = $&ms
  alterparam fr = $&mr
  reset

  * mismatch at code 0, then bisect the code (offset binary u = code + 64) from its top bit
  tran 1p 50p
  let last = length(time) - 1
  let const.{$mode}_mismatch_mv = 1e3*(v(sig)[last] - v(ref)[last])
  setplot const
  let u = 0
  foreach bit 6 5 4 3 2 1 0
    setplot const
    let trial = u + weights[$bit] - 64
    alter vcode dc = $&trial
    tran 1p 50p
    let last = length(time) - 1
    let higher = v(sig)[last] gt v(ref)[last]
    let const.u = const.u + higher*weights[$bit]
  end

  * residual at the code found
  setplot const
  let found = u - 64
  alter vcode dc = $&found
  tran 1p 50p
  let last = length(time) - 1
  let const.{$mode}_residual_mv = 1e3*(v(sig)[last] - v(ref)[last])
  let const.{$mode}_code = const.found
  let const.lfon = 1
end

setplot const
if failures > 0
  echo error: $&failures rectifier averages failed
  quit 1
end
let hf_at_limit = (hf_code le -64) + (hf_code ge 63)
let lf_at_limit = (lf_code le -64) + (lf_code ge 63)
print hf_mismatch_mv hf_code hf_residual_mv hf_at_limit
print lf_mismatch_mv lf_code lf_residual_mv lf_at_limit
.endc
.end
