Detector comparator offset and decision time

* supplies and bias
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
ib 0 ibias 100u

* inputs: common mode plus and minus half the difference, through 1 kohm each
* The difference steps from start to stop at 20 ns and back at 521 ns.
.param cm=1.45 swap_level=0 toggle=0 start=0 stop=0
vcm cm 0 {cm}
vdiff diff 0 dc {start} pulse({start} {stop} 20n 1n 1n 500n 2u)
eplus sourcep cm diff 0 0.5
eminus sourcen cm diff 0 -0.5
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k

* swap from the logic; with toggle=1 it flips at 20 ns and back at 520 ns
vswap swap 0 dc {swap_level*vdd_lv} pulse({swap_level*vdd_lv} {abs(swap_level - toggle)*vdd_lv} 20n 0.2n 0.2n 500n 2u)

* Gear integration, because the trapezoidal rule rings on the fast CMOS edges.
.option method=gear

* comparator, loaded by a flip-flop input and its wire
xdut inp inn swap out ibias vdd_lv vcc 0 det_cmp
cout out 0 10f

.control
define larger(first, second) (first + second + abs(first - second))/2
define smaller(first, second) (first + second - abs(first - second))/2
define top(one, two, three, four) larger(larger(one, two), larger(three, four))
define bottom(one, two, three, four) smaller(smaller(one, two), smaller(three, four))
* Every sg13_lv terminal sits on one of these nodes.
define lv_span(z, bias, first, second, mux, swapb, swap, out, supply) top(top(z, bias, first, second), top(mux, swapb, swap, out), supply, 0) - bottom(bottom(z, bias, first, second), bottom(mux, swapb, swap, out), supply, 0)

compose cm_values values 1.0 1.45 1.9
let trip0 = vector(3)
let trip1 = vector(3)
let decision = vector(4)
let swap_settle = 0
let out_glitch = 0
let out_high_v = 9
let out_low_v = -9
let ivcc_ua = 0
let ivdd_lv_ua = 0
let lv_max = 0
let failures = 0

* find each trip point by a DC sweep of the difference
let index = 0
while index < 3
  let value = cm_values[index]
  alterparam cm = $&value
  foreach level 0 1
    alterparam swap_level = $level
    reset
    dc vdiff -15m 15m 20u
    let half = v(vdd_lv)[0]/2
    let trip = 1
    meas dc trip when v(out)=$&half cross=1
    let last = length(v(out)) - 1
    let failures = failures + (trip eq 1) + (v(out)[0] gt half) + (v(out)[last] lt half)
    let trip{$level}[index] = trip
    let span = vecmax(lv_span(v(xdut.z), v(xdut.pb), v(xdut.a), v(xdut.b), v(xdut.m), v(xdut.swapb), v(swap), v(out), v(vdd_lv)))
    let lv_max = larger(lv_max, span)
  end
  let index = index + 1
end

* time the decision for a step from the trip point minus to plus the overdrive, and back
alterparam cm = 1.45
let index = 0
foreach level 0 1
  foreach overdrive 2m 10m
    let low = trip{$level}[1] - $overdrive
    let high = trip{$level}[1] + $overdrive
    alterparam swap_level = $level
    alterparam start = $&low
    alterparam stop = $&high
    reset
    tran 0.5n 1u 0 2n
    let half = v(vdd_lv)[0]/2
    let rising = 1
    let falling = 1
    meas tran rising when v(out)=$&half rise=1 from=20n
    meas tran falling when v(out)=$&half fall=1 from=521n
    let failures = failures + (rising eq 1) + (falling eq 1) + (v(out)[0] gt half)
    meas tran high find v(out) at=520n
    meas tran low find v(out) at=1u
    let out_high_v = smaller(out_high_v, high)
    let out_low_v = larger(out_low_v, low)
    let decision[index] = larger(rising - 20.5n, falling - 521.5n)
    let span = vecmax(lv_span(v(xdut.z), v(xdut.pb), v(xdut.a), v(xdut.b), v(xdut.m), v(xdut.swapb), v(swap), v(out), v(vdd_lv)))
    let lv_max = larger(lv_max, span)
    let index = index + 1
  end
end

* time the internal decision after swap flips, with the inputs 10 mV above the chopped trip point,
* and the time out spends low meanwhile
let level = (trip0[1] + trip1[1])/2 + 10m
alterparam swap_level = 0
alterparam toggle = 1
alterparam start = $&level
alterparam stop = $&level
reset
tran 0.5n 1u 0 2n
let half = v(vdd_lv)[0]/2
let flip = 1
let flip_back = 1
meas tran flip when v(xdut.z)=$&half cross=1 from=20n
meas tran flip_back when v(xdut.z)=$&half cross=1 from=520n
let failures = failures + (flip eq 1) + (flip_back eq 1)
let swap_settle = larger(flip - 20.1n, flip_back - 520.3n)
let wrong = v(out) lt half
meas tran glitch integ wrong from=20n to=1u
let out_glitch = glitch
let span = vecmax(lv_span(v(xdut.z), v(xdut.pb), v(xdut.a), v(xdut.b), v(xdut.m), v(xdut.swapb), v(swap), v(out), v(vdd_lv)))
let lv_max = larger(lv_max, span)

* supply currents with the decision settled high
alterparam toggle = 0
alterparam start = 10m
reset
op
let ivcc_ua = -1e6*i(vcc)
let ivdd_lv_ua = -1e6*i(vlv)
let span = lv_span(v(xdut.z), v(xdut.pb), v(xdut.a), v(xdut.b), v(xdut.m), v(xdut.swapb), v(swap), v(out), v(vdd_lv))
let lv_max = larger(lv_max, span)

* check the sg13_lv devices with the bias off and with vdd_lv off
foreach state ib vlv
  alter $state dc = 0
  op
  let span = lv_span(v(xdut.z), v(xdut.pb), v(xdut.a), v(xdut.b), v(xdut.m), v(xdut.swapb), v(swap), v(out), v(vdd_lv))
  let lv_max = larger(lv_max, span)
  reset
end

* report offsets, decision times, currents and the sg13_lv check from the constants plot
setplot const
if failures eq 0
  let offset_swap0_mv = 1e3*trip0[1]
  let offset_swap1_mv = 1e3*trip1[1]
  let offset_chopped_mv = 1e3*(trip0[1] + trip1[1])/2
  let offset_low_cm_swap0_mv = 1e3*trip0[0]
  let offset_low_cm_swap1_mv = 1e3*trip1[0]
  let offset_low_cm_chopped_mv = 1e3*(trip0[0] + trip1[0])/2
  let offset_high_cm_swap0_mv = 1e3*trip0[2]
  let offset_high_cm_swap1_mv = 1e3*trip1[2]
  let offset_high_cm_chopped_mv = 1e3*(trip0[2] + trip1[2])/2
  let decision_2mv_swap0_ns = 1e9*decision[0]
  let decision_10mv_swap0_ns = 1e9*decision[1]
  let decision_2mv_swap1_ns = 1e9*decision[2]
  let decision_10mv_swap1_ns = 1e9*decision[3]
  print offset_swap0_mv offset_swap1_mv offset_chopped_mv
  print offset_low_cm_swap0_mv offset_low_cm_swap1_mv offset_low_cm_chopped_mv
  print offset_high_cm_swap0_mv offset_high_cm_swap1_mv offset_high_cm_chopped_mv
  print decision_2mv_swap0_ns decision_10mv_swap0_ns decision_2mv_swap1_ns decision_10mv_swap1_ns
  let swap_settle_ns = 1e9*swap_settle
  let out_glitch_ns = 1e9*out_glitch
  print swap_settle_ns out_glitch_ns
else
  echo measurement failures = $&failures
end
let lv_max_v = lv_max
print out_high_v out_low_v ivcc_ua ivdd_lv_ua lv_max_v
.endc
.end
