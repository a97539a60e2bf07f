Detector trim: output shift at every code

* One run is one mismatch sample. The range is the trim's own effect on one detector, its output at
* codes -128 and +127 against its output at code 0. The steps are the trim's current steps, swept
* into the detector's code-0 level held, times the detector's resistance from that range: with the
* detector's output free, its operating point took gmin stepping at every point of the sweep, put
* neighbouring codes 0.3 mV apart in a sample at ff_cold, and stopped (NaN in an HBT's
* self-heating) in another.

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
* 150 mV under vcc), high-pass mode, and a hold for its output in the sweep
vcm mid vcc -0.15
rp mid inp 500
rn mid inn 500
xdet inp inn 0 ref ib0 vcc 0 pwrdet
cload ref 0 20f
vhold hold 0 0
rhold hold ref 1e15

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
vsense tout ref 0
xtrim c7 c6 c5 c4 c3 c2 c1 c0 tout ib2 vdd_lv vtrim 0 det_trim

* The adaptation model runs this deck with loop_only=1: the range and the mean step, which its
* loop reads, without the sweep of every code.
.param loop_only=0
.csparam loop_only={loop_only}

* ngspice's default reltol (1e-3, 1.3 mV at the detector's output) is twice a step
.option rshunt=1e12 reltol=1e-6 vntol=1e-9

.control
define larger(a, b) (a + b + abs(a - b))/2
* Every sg13_lv terminal of the trim sits on one of these nodes, on vdd_lv, a bit or vee.
set lvnodes = ( sum d0 d1 d2 d3 d4 t1 t2 t3 t3a t4 t5 t5a t6 t6a t7 t7a t7b code7b )
foreach figure ref_low ua_low ref_high ua_high ref_at_0_v trim_ua_max lv_max_v
  let $figure = 0
end

* the detector's output and the trim's current at codes -128, +127 and 0
alter vcode dc = -128
op
let const.ref_low = v(ref)
let const.ua_low = 1e6*i(vsense)
alter vcode dc = 127
op
let const.ref_high = v(ref)
let const.ua_high = 1e6*i(vsense)
alter vcode dc = 0
op
let const.ref_at_0_v = v(ref)
setplot const
let range_low_mv = 1e3*(ref_low - ref_at_0_v)
let range_high_mv = 1e3*(ref_high - ref_at_0_v)
let step_mv = (range_high_mv - range_low_mv)/255
let r_kohm = 1e3*(ref_high - ref_low)/(ua_high - ua_low)
if loop_only
  print range_low_mv range_high_mv step_mv r_kohm ref_at_0_v
  quit 0
end

* every code from -128 to +127 into the code-0 level held; a sweep cut short is taken up again
* from the code where it stopped, or the next one, after a reset: a NaN in the detector's xq1
* (self-heating, met in gmin stepping) leaves every later analysis failing; the sample's
* mismatch stays
alter vhold dc = $&ref_at_0_v
alter rhold = 1e-3
let sweep_ua = vector(256)*0 - 1e3
let done = 0
let tries = 0
while (done lt 256) and (tries lt 6)
  let code_now = done - 128
  dc vcode $&code_now 127 1
  let trim_now = 1e6*i(vsense)
  let lv_top = v(vdd_lv)
  foreach node $lvnodes
    let lv_top = larger(lv_top, v(xtrim.$node))
  end
  let const.lv_max_v = larger(const.lv_max_v, vecmax(lv_top))
  let const.trim_ua_max = larger(const.trim_ua_max, vecmax(1e6*i(vmeter)))
  set sweep = $curplot
  setplot const
  let count = 0
  let count = length({$sweep}.trim_now)
  let done = done + (count eq 0)
  if (done + count) lt 256
    reset
    alter vhold dc = $&ref_at_0_v
    alter rhold = 1e-3
  end
  let index = 0
  while index lt count
    let slot = done + index
    let value = {$sweep}.trim_now[index]
    let sweep_ua[slot] = value
    let index = index + 1
  end
  let done = done + count
  let tries = tries + 1
end

* A sweep's point can land on its neighbour's solution (seen at ff_cold: a step of 0.1 mV, then
* 1.2 mV). A code next to a step more than 20% off the mean, or never reached, is simulated again
* on its own, after a reset if it fails (up to three times).
let unit_ua = (ua_high - ua_low)/255
let redone = 0
let index = 0
while index lt 256
  let suspect = sweep_ua[index] lt -999
  if index gt 0
    let before = index - 1
    let suspect = suspect + (abs(sweep_ua[index] - sweep_ua[before] - unit_ua) gt 0.2*unit_ua)
  end
  if index lt 255
    let after = index + 1
    let suspect = suspect + (abs(sweep_ua[after] - sweep_ua[index] - unit_ua) gt 0.2*unit_ua)
  end
  if suspect gt 0
    let attempt = 0
    let value = -1e3
    while (value lt -999) and (attempt lt 3)
      if attempt gt 0
        reset
        alter vhold dc = $&ref_at_0_v
        alter rhold = 1e-3
      end
      let code_now = index - 128
      alter vcode dc = $&code_now
      op
      let trim_now = 1e6*i(vsense)
      set point = $curplot
      setplot const
      let value = -1e3
      let value = {$point}.trim_now
      let attempt = attempt + 1
    end
    let sweep_ua[index] = value
    let redone = redone + 1
  end
  let index = index + 1
end
let steps_mv = r_kohm*(sweep_ua[1,255] - sweep_ua[0,254])
let largest_step_mv = vecmax(steps_mv)
let smallest_step_mv = vecmin(steps_mv)
let points = 256*(vecmin(sweep_ua) gt -999)
let monotonic = (smallest_step_mv gt 0)*(points eq 256)
print range_low_mv range_high_mv step_mv largest_step_mv smallest_step_mv monotonic
print points redone r_kohm ref_at_0_v trim_ua_max

* sg13_lv terminals powered down, the detector's output free: bias disabled at code -1 (all bits
* high), then vdd_lv off
alter rhold = 1e15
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
