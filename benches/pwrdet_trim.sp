Detector pair as the receiver places it: mismatch and trim demand at every swing code

* One run is one mismatch sample. obuf's output drives the limiter, whose swing swing_dac sets; the
* limiter's output reaches the signal detector through det_sel with cal high and the reference
* detector through the det_sel fixed on the limiter; det_trim sits on the reference's output.

* supplies and the bias block; its other 33 outputs share one load like their blocks' reference diodes
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
xbias vdd_lv ib0 ib1 ib2 ib3 ib4 ib5 ib6 ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx
+ ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx vcm vdd_lv vcc 0 bias
xrest ibx ibx 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=66

* mode, set from the control section
.param lf_level=0
vlf lf 0 {lf_level*vdd_lv}

* obuf's output: PRBS7 at 10 GBd, 200 mV differential peak, 140 ohm a side, 280 mV under vcc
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
vcm mid vcc -0.28
ep sp mid prbs 0 0.1
en sn mid prbs 0 -0.1
rp sp dp 140
rn sn dn 140

* code bits from the logic: bit k of the two's complement of v(code), at vdd_lv
.subckt codebit code bit lv weight=1
bbit bit 0 v=v(lv)*(floor((v(code) + 256*(v(code) < 0) + 0.5)/weight) - 2*floor((v(code) + 256*(v(code) < 0) + 0.5)/(2*weight)))
.ends
* swing codes first_code to last_code, one run each
.param first_code=0 last_code=15
vfirst code_first 0 {first_code}
vlast code_last 0 {last_code}
.param swing_code=0
vswing swing 0 {swing_code}
xs3 swing s3 vdd_lv codebit weight=8
xs2 swing s2 vdd_lv codebit weight=4
xs1 swing s1 vdd_lv codebit weight=2
xs0 swing s0 vdd_lv codebit weight=1
vcode code 0 0
xc7 code c7 vdd_lv codebit weight=128
xc6 code c6 vdd_lv codebit weight=64
xc5 code c5 vdd_lv codebit weight=32
xc4 code c4 vdd_lv codebit weight=16
xc3 code c3 vdd_lv codebit weight=8
xc2 code c2 vdd_lv codebit weight=4
xc1 code c1 vdd_lv codebit weight=2
xc0 code c0 vdd_lv codebit weight=1

* limiter and its swing, the two selectors and detectors (loaded by the comparator), the trim
xlim dp dn lp ln iswing ib4 vcc 0 limamp
xswing s3 s2 s1 s0 vdd_lv iswing ib5 vdd_lv vcc 0 swing_dac
xselsig dp dn lp ln vdd_lv psig nsig ib0 vcc 0 det_sel
xselref lp ln lp ln vdd_lv pref nref ib1 vcc 0 det_sel
xsig psig nsig lf sig ib2 vcc 0 pwrdet
xref pref nref lf ref ib3 vcc 0 pwrdet
csig sig 0 20f
cref ref 0 20f
xtrim c7 c6 c5 c4 c3 c2 c1 c0 ref ib6 vdd_lv vcc 0 det_trim

* the filter nodes held from outside for the outputs' DC transfer; open in the transient
.param rforce=1e12
vforce_s force_s 0 1.5
vforce_r force_r force_s 0
rforce_s force_s xsig.f {rforce}
rforce_r force_r xref.f {rforce}

* ngspice's default reltol (1e-3) is 1.3 mV at the outputs, more than two trim steps
.option rshunt=1e12 reltol=1e-5

.control
* the swing code where each mode's trim is bisected; a run over part of the codes must include it
let bisect_swing = 4
compose weights values 1 2 4 8 16 32 64 128
let failures = 0
let lfon = 0
let now_a = 0
let now_s = 0
let now_r = 0
let sig_f = 0
let ref_f = 0

* the codes simulated
op
let first = op1.v(code_first)
let ncodes = op1.v(code_last) - first + 1
setplot const
let first = op1.first
let ncodes = op1.ncodes
let b = bisect_swing - first
let amps = 0*vector(ncodes)
let avg_s = 0*vector(ncodes)
let avg_r = 0*vector(ncodes)
let outs = 0*vector(ncodes)
let mism = 0*vector(ncodes)

foreach mode hf lf
  setplot const
  alterparam lf_level = $&lfon
  alterparam rforce = 1e12

  * limiter swing and active rectifier nodes at each code, averaged over one PRBS period after 3.1 ns
  let k = 0
  while k < ncodes
    setplot const
    let swing_now = first + k
    alterparam swing_code = $&swing_now
    reset
    tran 5p 15.8n 0 5p
    let swing_abs = abs(v(lp) - v(ln))
    let ma = -1
    let ms = -1
    let mr = -1
    meas tran ma avg swing_abs from=3.1n to=15.8n
    if const.lfon
      meas tran ms avg v(xsig.el) from=3.1n to=15.8n
      meas tran mr avg v(xref.el) from=3.1n to=15.8n
    else
      meas tran ms avg v(xsig.eh) from=3.1n to=15.8n
      meas tran mr avg v(xref.eh) from=3.1n to=15.8n
    end
    let const.failures = const.failures + (ma le 0) + (ms le 0) + (mr le 0)
    let const.now_a = ma
    let const.now_s = ms
    let const.now_r = mr
    setplot const
    let amps[k] = now_a
    let avg_s[k] = now_s
    let avg_r[k] = now_r
    let k = k + 1
  end

  * each output's DC transfer from its filter node, both filter nodes held together, code 0
  alterparam rforce = 1
  reset
  alter vcode dc = 0
  alter vforce_r dc = 0
  let f_low = vecmin(avg_s) - 0.02
  let f_high = vecmax(avg_s) + 0.02
  dc vforce_s $&f_low $&f_high 1m
  let const.sig_f = v(sig)
  let const.ref_f = v(ref)
  setplot const
  let failures = failures + (length(sig_f) lt 10)
  let k = 0
  while k < ncodes
    * linear interpolation on the 1 mV grid
    let xs = (avg_s[k] - f_low)/1e-3
    let ks = floor(xs)
    let xr = (avg_r[k] - f_low)/1e-3
    let kr = floor(xr)
    let os = sig_f[ks] + (xs - ks)*(sig_f[ks + 1] - sig_f[ks])
    let orf = ref_f[kr] + (xr - kr)*(ref_f[kr + 1] - ref_f[kr])
    let outs[k] = orf
    let mism[k] = os - orf
    let k = k + 1
  end

  * the trim's ends and the bisection with the filter nodes held at the bisection code's averages
  let fsb = avg_s[b]
  let frb = avg_r[b] - avg_s[b]
  alter vforce_s dc = $&fsb
  alter vforce_r dc = $&frb
  compose ends values -128 127
  let ref_end = 0*ends
  foreach e 0 1
    let trial = ends[$e]
    alter vcode dc = $&trial
    op
    let const.now_r = v(ref)
    setplot const
    let ref_end[$e] = now_r
  end
  let step = (ref_end[1] - ref_end[0])/255
  let demand = mism/step
  let {$mode}_step_mv = 1e3*step

  * bisect the code (offset binary u = code + 128) from its top bit
  let u = 0
  foreach bit 7 6 5 4 3 2 1 0
    let trial = u + weights[$bit] - 128
    alter vcode dc = $&trial
    op
    let const.now_s = v(sig) - v(ref)
    setplot const
    let u = u + (now_s gt 0)*weights[$bit]
  end
  let found = u - 128
  alter vcode dc = $&found
  op
  let const.now_s = v(sig) - v(ref)
  setplot const
  let {$mode}_code = found
  let {$mode}_residual_mv = 1e3*now_s

  * mismatch in dB from the reference detector's slope against the limiter's swing
  let db = 20*log10(amps)
  let top = ncodes - 1
  let slope = 0*vector(ncodes)
  let slope[0] = (outs[1] - outs[0])/(db[1] - db[0])
  let slope[top] = (outs[top] - outs[top - 1])/(db[top] - db[top - 1])
  let k = 1
  while k < top
    let slope[k] = (outs[k + 1] - outs[k - 1])/(db[k + 1] - db[k - 1])
    let k = k + 1
  end
  let mism_db = mism/slope
  let {$mode}_mismatch_mv = 1e3*mism[b]
  let {$mode}_mismatch_db = mism_db[b]
  let {$mode}_mismatch_db_min = vecmin(mism_db)
  let {$mode}_mismatch_db_max = vecmax(mism_db)
  let {$mode}_slope_mv_per_db = 1e3*slope[b]
  let {$mode}_demand_min = vecmin(demand)
  let {$mode}_demand_max = vecmax(demand)
  let {$mode}_at_limit = ({$mode}_demand_max ge 127) + ({$mode}_demand_min le -128)
  let {$mode}_demand = demand
  let lfon = 1
end

setplot const
if failures > 0
  echo error: $&failures measures or sweeps failed
  quit 1
end
let swing_first_mv = 1e3*amps[0]
let swing_last_mv = 1e3*amps[top]
print first ncodes swing_first_mv swing_last_mv
foreach mode hf lf
  print {$mode}_mismatch_mv {$mode}_mismatch_db {$mode}_mismatch_db_min {$mode}_mismatch_db_max {$mode}_slope_mv_per_db
  print {$mode}_demand_min {$mode}_demand_max {$mode}_at_limit {$mode}_code {$mode}_residual_mv
  print {$mode}_step_mv
  * the code each swing code needs, in a run over all sixteen
  if ncodes eq 16
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let {$mode}_demand_at_{$c} = {$mode}_demand[$c]
      print {$mode}_demand_at_{$c}
    end
  end
end
.endc
.end
