Detector trim: output shift at every code

* One run is one mismatch sample. The range and the steps are the trim's own effect on one detector:
* its output at each code against its output at code 0.

* supplies and the bias block
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
ven en 0 {vdd_lv}
vmeter vcc vtrim 0
* its other 38 outputs share one load like their blocks' reference diodes
xbias en ib0 ib2 ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx
+ ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx vcm vdd_lv vcc 0 bias
xrest ibx ibx 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=76

* reference detector with the trim, on the limiter's output at rest (500 ohm a side, common mode
* 150 mV under vcc), high-pass mode
vcm mid vcc -0.15
rp mid inp 500
rn mid inn 500
xdet inp inn 0 ref ib0 vcc 0 pwrdet
cload ref 0 20f

* code bits from the logic: bit k of the two's complement of v(code), at vdd_lv
vcode code 0 0
.subckt codebit code bit lv weight=1
bbit bit 0 v=v(lv)*(floor((v(code) + 256*(v(code) < 0) + 0.5)/weight) - 2*floor((v(code) + 256*(v(code) < 0) + 0.5)/(2*weight)))
.ends
xb7 code c7 vdd_lv codebit weight=128
xb6 code c6 vdd_lv codebit weight=64
xb5 code c5 vdd_lv codebit weight=32
xb4 code c4 vdd_lv codebit weight=16
xb3 code c3 vdd_lv codebit weight=8
xb2 code c2 vdd_lv codebit weight=4
xb1 code c1 vdd_lv codebit weight=2
xb0 code c0 vdd_lv codebit weight=1
xtrim c7 c6 c5 c4 c3 c2 c1 c0 ref ib2 vdd_lv vtrim 0 det_trim

* ngspice's default reltol (1e-3, 1.3 mV at the detector's output) is twice a step: the sweep's
* points then land anywhere within it
.option rshunt=1e12 reltol=1e-6 vntol=1e-9

.control
define larger(a, b) (a + b + abs(a - b))/2
* Every sg13_lv terminal of the trim sits on one of these nodes, on vdd_lv, a bit or vee.
set lvnodes = ( sum d0 d1 d2 d3 d4 t1 t2 t3 t3a t4 t5 t5a t6 t6a t7 t7a t7b code7b )

* every code from -128 to +127; index 128 is code 0
dc vcode -128 127 1
let shift_mv = 1e3*(v(ref) - v(ref)[128])
let steps_mv = shift_mv[1,255] - shift_mv[0,254]
let range_low_mv = shift_mv[0]
let range_high_mv = shift_mv[255]
let step_mv = (range_high_mv - range_low_mv)/255
let largest_step_mv = vecmax(steps_mv)
let smallest_step_mv = vecmin(steps_mv)
let monotonic = smallest_step_mv gt 0
let trim_ua_max = vecmax(1e6*i(vmeter))
let ref_at_0_v = v(ref)[128]
let lv_top = v(vdd_lv)
foreach node $lvnodes
  let lv_top = larger(lv_top, v(xtrim.$node))
end
let lv_max_v = vecmax(lv_top)
print range_low_mv range_high_mv step_mv largest_step_mv smallest_step_mv monotonic
print ref_at_0_v trim_ua_max
setplot const
let lv_max_v = dc1.lv_max_v

* sg13_lv terminals powered down: bias disabled at code -1 (all bits high), then vdd_lv off
alter vcode dc = -1
foreach supply ven vlv
  alter $supply dc = 0
  op
  let lv_top = v(vdd_lv)
  foreach node $lvnodes
    let lv_top = larger(lv_top, v(xtrim.$node))
  end
  let const.lv_max_v = larger(const.lv_max_v, lv_top)
end
setplot const
print lv_max_v
.endc
.end
