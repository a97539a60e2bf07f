Bias block bench

* output load like the heaviest block input, the slicer's: its diode and the 26 units of its mirror
.subckt load pin
vmeter pin gate 0
xdiode gate gate 0 0 sg13_hv_nmos w=20u l=0.5u ng=4 m=1
xmirror 0 gate 0 0 sg13_hv_nmos w=20u l=0.5u ng=4 m=26
.ends

* bias block, outputs loaded
.subckt loaded en vdd_lv vcc
xbias en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19
+ ib20 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31 ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 vcm vdd_lv vcc 0 bias
xload0 ib0 load
xload1 ib1 load
xload2 ib2 load
xload3 ib3 load
xload4 ib4 load
xload5 ib5 load
xload6 ib6 load
xload7 ib7 load
xload8 ib8 load
xload9 ib9 load
xload10 ib10 load
xload11 ib11 load
xload12 ib12 load
xload13 ib13 load
xload14 ib14 load
xload15 ib15 load
xload16 ib16 load
xload17 ib17 load
xload18 ib18 load
xload19 ib19 load
xload20 ib20 load
xload21 ib21 load
xload22 ib22 load
xload23 ib23 load
xload24 ib24 load
xload25 ib25 load
xload26 ib26 load
xload27 ib27 load
xload28 ib28 load
xload29 ib29 load
xload30 ib30 load
xload31 ib31 load
xload32 ib32 load
xload33 ib33 load
xload34 ib34 load
xload35 ib35 load
xload36 ib36 load
xload37 ib37 load
xload38 ib38 load
xload39 ib39 load
.ends

* copy 0: steady, en high
vcc0 vcc0 0 dc {vdd}
vdd_lv0 vdd_lv0 0 dc {vdd_lv}
ven0 en0 0 dc {vdd_lv}
xcopy0 en0 vdd_lv0 vcc0 loaded

* Ramps take 100 ns and the second supply starts at 200 ns.
* copy 1: en low, ramps
vcc1 vcc1 0 pwl(0 0 100n {vdd})
vdd_lv1 vdd_lv1 0 pwl(0 0 200n 0 300n {vdd_lv})
ven1 en1 0 dc 0
xcopy1 en1 vdd_lv1 vcc1 loaded

* copy 2: vcc first, en follows vdd_lv
vcc2 vcc2 0 pwl(0 0 100n {vdd})
vdd_lv2 vdd_lv2 0 pwl(0 0 200n 0 300n {vdd_lv})
ven2 en2 vdd_lv2 0
xcopy2 en2 vdd_lv2 vcc2 loaded

* copy 3: vdd_lv first, en follows vdd_lv
vcc3 vcc3 0 pwl(0 0 200n 0 300n {vdd})
vdd_lv3 vdd_lv3 0 pwl(0 0 100n {vdd_lv})
ven3 en3 vdd_lv3 0
xcopy3 en3 vdd_lv3 vcc3 loaded

* copy 4: en toggled
vcc4 vcc4 0 dc {vdd}
vdd_lv4 vdd_lv4 0 dc {vdd_lv}
ven4 en4 0 dc 0 pwl(0 0 500n 0 510n {vdd_lv} 2500n {vdd_lv} 2510n 0)
xcopy4 en4 vdd_lv4 vcc4 loaded

* copy 5: both supplies in 2 ns, en follows vdd_lv
vcc5 vcc5 0 pwl(0 0 2n {vdd})
vdd_lv5 vdd_lv5 0 pwl(0 0 2n {vdd_lv})
ven5 en5 vdd_lv5 0
xcopy5 en5 vdd_lv5 vcc5 loaded

.control
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
define spread(drain, gate, source, bulk) larger(larger(drain, gate), larger(source, bulk)) - smaller(smaller(drain, gate), smaller(source, bulk))

* outputs, en high and en low
op
let iout_min = i(v.xcopy0.xload0.vmeter)
let iout_max = iout_min
let isum_ma = 1e3*iout_min
let ioff_max = i(v.xcopy4.xload0.vmeter)
let pin = 1
while pin lt 40
  let current = i(v.xcopy0.xload{$&pin}.vmeter)
  let iout_min = smaller(iout_min, current)
  let iout_max = larger(iout_max, current)
  let isum_ma = isum_ma + 1e3*current
  let ioff_max = larger(ioff_max, i(v.xcopy4.xload{$&pin}.vmeter))
  let pin = pin + 1
end
let iout_min_ua = 1e6*iout_min
let iout_max_ua = 1e6*iout_max
let pin_v = v(xcopy0.ib0)
let vcm_v = v(xcopy0.vcm)
let vcc_minus_vcm_mv = 1e3*(v(vcc0) - v(xcopy0.vcm))
let ivcc_ma = -1e3*i(vcc0)
let ivdd_lv_ma = -1e3*i(vdd_lv0)
let overhead_ma = ivcc_ma + ivdd_lv_ma - isum_ma
print iout_min_ua iout_max_ua pin_v vcm_v vcc_minus_vcm_mv ivcc_ma ivdd_lv_ma isum_ma overhead_ma
let ioff_max_na = 1e9*ioff_max
let pin_off_v = v(xcopy4.ib0)
let ivcc_off_ua = -1e6*i(vcc4)
let ivdd_lv_off_ua = -1e6*i(vdd_lv4)
print ioff_max_na pin_off_v ivcc_off_ua ivdd_lv_off_ua

* compliance of ib39
dc v.xcopy0.xload39.vmeter -1.2 2.2 0.01
* Point 120 of the sweep is 0 V.
let ratio = i(v.xcopy0.xload39.vmeter)/i(v.xcopy0.xload39.vmeter)[120]
let within = abs(ratio - 1) lt 0.05
let voltage = v(xcopy0.ib39)
let lowest = vecmin(voltage*within + 9*(1 - within))
let compliance_low_v = (lowest + abs(lowest))/2
let compliance_high_v = vecmax(voltage*within - 9*(1 - within))
let pin_nominal_v = voltage[120]
print pin_nominal_v compliance_low_v compliance_high_v

* power-up and en toggle
tran 1n 4u 0 1n

* largest voltage on sg13_lv devices
* Each line below is a device of the cell, as drain, gate, source and bulk.
foreach copy 1 2 3 4 5
  let en = v(en{$copy})
  let vdd_lv = v(vdd_lv{$copy})
  foreach node enb en2 startp swp ngate pgate ptat startc kickc swc cdrain cgate csource nmirror srep sink
    let {$node} = v(xcopy{$copy}.xbias.{$node})
  end
  let worst = 0*time
  let worst = larger(worst, spread(enb, en, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(enb, en, 0, 0))
  let worst = larger(worst, spread(en2, enb, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(en2, enb, 0, 0))
  let worst = larger(worst, spread(startp, pgate, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(startp, 0, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(startp, ngate, 0, 0))
  let worst = larger(worst, spread(pgate, startp, swp, 0))
  let worst = larger(worst, spread(swp, en2, ngate, 0))
  let worst = larger(worst, spread(ngate, enb, 0, 0))
  let worst = larger(worst, spread(ngate, pgate, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(ngate, ngate, 0, 0))
  let worst = larger(worst, spread(pgate, pgate, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(pgate, ngate, ptat, 0))
  let worst = larger(worst, spread(pgate, en2, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(nmirror, pgate, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(nmirror, cgate, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(srep, nmirror, 0, 0))
  let worst = larger(worst, spread(sink, nmirror, 0, 0))
  let worst = larger(worst, spread(nmirror, enb, 0, 0))
  let worst = larger(worst, spread(startc, cgate, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(startc, 0, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(startc, csource, 0, 0))
  let worst = larger(worst, spread(kickc, startc, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(kickc, startc, 0, 0))
  let worst = larger(worst, spread(swc, kickc, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(cdrain, enb, swc, vdd_lv))
  let worst = larger(worst, spread(cdrain, enb, 0, 0))
  let worst = larger(worst, spread(cdrain, cgate, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(cdrain, csource, 0, 0))
  let worst = larger(worst, spread(cgate, cgate, vdd_lv, vdd_lv))
  let worst = larger(worst, spread(cgate, cdrain, csource, 0))
  let worst = larger(worst, spread(cgate, en, vdd_lv, vdd_lv))
  let lv_max{$copy} = vecmax(worst)
end
let lv_max_en_low_v = lv_max1
let lv_max_vcc_first_v = lv_max2
let lv_max_vdd_lv_first_v = lv_max3
let lv_max_en_toggle_v = lv_max4
let lv_max_power_up_v = lv_max5
print lv_max_en_low_v lv_max_vcc_first_v lv_max_vdd_lv_first_v lv_max_en_toggle_v lv_max_power_up_v

* outputs at the end of the ramps
let last = length(time) - 1
foreach copy 1 2 3
  let low = i(v.xcopy{$copy}.xload0.vmeter)[last]
  let high = low
  let pin = 1
  while pin lt 40
    let current = i(v.xcopy{$copy}.xload{$&pin}.vmeter)[last]
    let low = smaller(low, current)
    let high = larger(high, current)
    let pin = pin + 1
  end
  let low{$copy} = low
  let high{$copy} = high
end
let off_after_ramp_na = 1e9*high1
let vcc_first_min_ua = 1e6*low2
let vcc_first_max_ua = 1e6*high2
let vdd_lv_first_min_ua = 1e6*low3
let vdd_lv_first_max_ua = 1e6*high3
print off_after_ramp_na vcc_first_min_ua vcc_first_max_ua vdd_lv_first_min_ua vdd_lv_first_max_ua

* settling, peaks, en response
* settled: every output within 5% of its current at 2.4 us (copy 4) or at the end (copy 5)
let vcc_first = i(v.xcopy2.xload0.vmeter)
let vdd_lv_first = i(v.xcopy3.xload0.vmeter)
let toggled = i(v.xcopy4.xload0.vmeter)
let vcc_first_level = 0.95*vcc_first[last]
let vdd_lv_first_level = 0.95*vdd_lv_first[last]
let before = time lt 2.4u
let on_index = mean(before)*length(before)
let error_en_on = 0*time
let error_power_up = 0*time
let pin = 0
while pin lt 40
  let current = i(v.xcopy4.xload{$&pin}.vmeter)
  let error_en_on = larger(error_en_on, abs(current/current[on_index] - 1))
  let current = i(v.xcopy5.xload{$&pin}.vmeter)
  let error_power_up = larger(error_power_up, abs(current/current[last] - 1))
  let pin = pin + 1
end
foreach name time_vcc_first time_vdd_lv_first peak_vcc_first peak_vdd_lv_first current_en_high current_en_low time_en_on time_power_up
  let $name = -1
end
meas tran time_vcc_first when vcc_first=$&vcc_first_level cross=last
meas tran time_vdd_lv_first when vdd_lv_first=$&vdd_lv_first_level cross=last
meas tran peak_vcc_first max vcc_first
meas tran peak_vdd_lv_first max vdd_lv_first
meas tran current_en_high find toggled at=2.4u
meas tran current_en_low find toggled at=3.9u
meas tran time_en_on when error_en_on=0.05 cross=last from=500n to=2.4u
meas tran time_power_up when error_power_up=0.05 cross=last
let found = (time_vcc_first ne -1)*(time_vdd_lv_first ne -1)*(peak_vcc_first ne -1)*(peak_vdd_lv_first ne -1)
let found = found*(current_en_high ne -1)*(current_en_low ne -1)*(time_en_on ne -1)*(time_power_up ne -1)
let vcc_first_settle_ns = 1e9*(time_vcc_first - 300n)
let vdd_lv_first_settle_ns = 1e9*(time_vdd_lv_first - 300n)
let vcc_first_peak_ua = 1e6*peak_vcc_first
let vdd_lv_first_peak_ua = 1e6*peak_vdd_lv_first
let en_high_ua = 1e6*current_en_high
let en_low_after_1u4_na = 1e9*current_en_low
let en_on_delay_ns = 1e9*(time_en_on - 500n)
let power_up_settle_ns = 1e9*(time_power_up - 2n)
if found
  print vcc_first_settle_ns vdd_lv_first_settle_ns vcc_first_peak_ua vdd_lv_first_peak_ua
  print en_high_ua en_low_after_1u4_na en_on_delay_ns power_up_settle_ns
else
  foreach name vcc_first_settle_ns vdd_lv_first_settle_ns vcc_first_peak_ua vdd_lv_first_peak_ua en_high_ua en_low_after_1u4_na en_on_delay_ns power_up_settle_ns
    echo $name = failed
  end
end
.endc
.end
