Detector trim: output shift at every code

* supplies and the bias block
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
ven en 0 {vdd_lv}
vmeter vcc vtrim 0
* its other 37 outputs share one load like their blocks' reference diodes
xbias en ib0 ib1 ib2 ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx
+ ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx vcm vdd_lv vcc 0 bias
xrest ibx ibx 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=74

* reference detector with the trim, and a plain copy that gives the untrimmed level;
* both on the limiter's output at rest (500 ohm a side, common mode 150 mV under vcc), high-pass mode
.subckt detector out ib vcc
vcm mid vcc -0.15
rp mid inp 500
rn mid inn 500
xdet inp inn 0 out ib vcc 0 pwrdet
cload out 0 20f
.ends
xref ref ib0 vcc detector
xplain plain ib1 vcc detector

* code bits from the logic: bit k of the two's complement of v(code), at vdd_lv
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
xtrim c6 c5 c4 c3 c2 c1 c0 ref ib2 vdd_lv vtrim 0 det_trim

.option rshunt=1e12

.control
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
let lv_max_v = 0

* every code from -64 to +63
dc vcode -64 63 1
let shift = v(ref) - v(plain)
let trim_ua_max = vecmax(1e6*i(vmeter))
* Every sg13_lv terminal of the trim sits on one of these nodes, on vdd_lv, a bit or vee.
let lv_top = v(vdd_lv)
foreach node sum d0 d1 d2 d3 d4 d5 d6 code6b
  let lv_top = larger(lv_top, v(xtrim.$node))
end
let lv_max_v = vecmax(lv_top)

* steps between neighbouring codes, code by code
let largest_step_mv = -1
let smallest_step_mv = 1
let index = 1
while index < 128
  let step = 1e3*(shift[index] - shift[index - 1])
  let largest_step_mv = larger(largest_step_mv, step)
  let smallest_step_mv = smaller(smallest_step_mv, step)
  let index = index + 1
end
let monotonic = smallest_step_mv gt 0
let mean_step_mv = 1e3*(shift[127] - shift[0])/127
let shift_m64_mv = 1e3*shift[0]
let shift_m1_mv = 1e3*shift[63]
let shift_0_mv = 1e3*shift[64]
let shift_p1_mv = 1e3*shift[65]
let shift_p63_mv = 1e3*shift[127]
let ref_at_0_v = v(plain)[64]
print shift_m64_mv shift_m1_mv shift_0_mv shift_p1_mv shift_p63_mv
print largest_step_mv smallest_step_mv mean_step_mv monotonic
print ref_at_0_v trim_ua_max
setplot const
let lv_max_v = dc1.lv_max_v

* sg13_lv terminals powered down: bias disabled at code -1 (all bits high), then vdd_lv off
alter vcode dc = -1
foreach supply ven vlv
  alter $supply dc = 0
  op
  let lv_top = v(vdd_lv)
  foreach node sum d0 d1 d2 d3 d4 d5 d6 code6b
    let lv_top = larger(lv_top, v(xtrim.$node))
  end
  let const.lv_max_v = larger(const.lv_max_v, lv_top)
end
setplot const
print lv_max_v
.endc
.end
