Limiting amplifier swing, gain and safe area

* supplies and references; the swing DAC has its own vcc source, so the currents split by block
vcc vcc 0 {vdd}
vdac vcc_dac 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
ilimit vcc iblimit 100u
idac vcc_dac ibdac 100u

* swing code, set by the control loop
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdac code3 code2 code1 code0 vdd_lv iswing ibdac vdd_lv vcc_dac 0 swing_dac
vswing iswing iswing_in 0

* obuf-like source: 275 ohm a side at vcc - 0.28 V
* Bits are 100 ps long with 30 ps 20-80% edges and runs of one to three bits. The pattern starts
* at 0 V differential, so the operating point is balanced, and vstatic carries the DC sweep.
.param a=0.2
vcm cm 0 {vdd-0.28}
vpattern bits 0 pwl(0 0 0.275n 0 0.325n {a} 0.375n {a} 0.425n {-a} 0.475n {-a} 0.525n {a}
+ 0.575n {a} 0.625n {-a} 0.775n {-a} 0.825n {a} 0.975n {a} 1.025n {-a} 1.075n {-a} 1.125n {a}
+ 1.375n {a} 1.425n {-a} 1.575n {-a} 1.625n {a} 1.675n {a} 1.725n {-a} 1.975n {-a} 2.025n {a})
vstatic pattern bits dc 0 ac 1
esp sp cm pattern 0 0.5
esn sn cm pattern 0 -0.5
rsp sp inp 275
rsn sn inn 275

* other obuf loads: both slicers and the signal's detector
cslicers_p inp 0 40f
cslicers_n inn 0 40f
cdetector_p inp 0 20f
cdetector_n inn 0 20f

* limiter with its input current meters, its detector's input and the route to it
vmeter_p inp pinp 0
vmeter_n inn pinn 0
xlimit pinp pinn outp outn iswing_in iblimit vcc 0 limamp
xdetector_p outp 0 cap_cmim w=3.65u l=3.65u m=1
xdetector_n outn 0 cap_cmim w=3.65u l=3.65u m=1
xroute_p outp 0 cparasitic C=10f
xroute_n outn 0 cparasitic C=10f

.control
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
define spread(drain, gate, source, bulk) larger(larger(drain, gate), larger(source, bulk)) - smaller(smaller(drain, gate), smaller(source, bulk))

* Vectors shared between analyses live in the const plot.
let lv = 0
let number = 0
let vce_largest = 0
let vce_off = 0
let lv_largest = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let swing_code{$code}_mv = 0
end
foreach code 0 15
  let current_code{$code}_ma = 0
  let limamp_code{$code}_ma = 0
  let dac_code{$code}_ma = 0
  let bandwidth_code{$code}_hz = 0
  let iswing_code{$code}_ua = 0
  let gain_code{$code}_db = 0
  let bandwidth_code{$code}_ghz = 0
  let input_cap_code{$code}_ff = 0
  let switched_code{$code}_pct = 0
  let rise_code{$code}_s = 0
  let rise_code{$code}_ps = 0
end
set where = none

* powered down: no reference into either block; the largest voltage across the sg13_lv switches
* is taken here and at codes 0 and 15
alter ilimit dc = 0
alter idac dc = 0
op
let const.vce_off = larger(v(xlimit.o1p), v(xlimit.o1n)) - v(xlimit.e1)
let const.vce_off = larger(vce_off, larger(v(xlimit.o2p), v(xlimit.o2n)) - v(xlimit.e2))
let const.vce_off = larger(vce_off, larger(v(outp), v(outn)) - v(xlimit.e3))
foreach bit 0 1 2 3
  let const.lv_largest = larger(lv_largest, spread(v(xdac.sum), v(code{$bit}), v(xdac.d{$bit}), 0))
end
alter ilimit dc = 100u
alter idac dc = 100u

* current, gain, bandwidth, input capacitance and switching at 40 mV, codes 0 and 15
* These come before any transient: a DC sweep run after one returned a wrong, linear transfer here.
op
let const.lv = v(vdd_lv)
foreach code 0 15
  if $code = 15
    foreach bit 3 2 1 0
      alter vcode{$bit} dc = $&lv
    end
  end
  op
  let const.current_code{$code}_ma = -1e3*(i(vcc) + i(vdac) + i(vlv))
  let const.limamp_code{$code}_ma = 1e3*(i(vswing) - i(vcc))
  let const.dac_code{$code}_ma = -1e3*(i(vdac) + i(vlv) + i(vswing))
  let const.iswing_code{$code}_ua = 1e6*i(vswing)
  foreach bit 0 1 2 3
    let const.lv_largest = larger(lv_largest, spread(v(xdac.sum), v(code{$bit}), v(xdac.d{$bit}), 0))
  end
  ac dec 40 1e7 1e11
  let gain = db((v(outp) - v(outn))/(v(pinp) - v(pinn)))
  let capacitance = 1e15*imag(i(vmeter_p)/v(pinp))/(2*pi*frequency)
  meas ac gain_code{$code}_db find gain at=1e7
  let drop = gain - gain_code{$code}_db + 3
  meas ac bandwidth_code{$code}_hz when drop=0 fall=1
  meas ac input_cap_code{$code}_ff find capacitance at=5e9
  let const.gain_code{$code}_db = gain_code{$code}_db
  let const.bandwidth_code{$code}_ghz = bandwidth_code{$code}_hz/1e9
  let const.input_cap_code{$code}_ff = input_cap_code{$code}_ff
  * Point 11 of the sweep is +40 mV at the source, point 20 is +400 mV.
  dc vstatic -0.4 0.4 0.04
  let transfer = v(outp) - v(outn)
  let const.switched_code{$code}_pct = 100*transfer[11]/transfer[20]
end

* swing and largest Vce at every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let const.number = $code
  let bit3 = floor(number/8)
  let bit2 = floor(number/4) - 2*floor(number/8)
  let bit1 = floor(number/2) - 2*floor(number/4)
  let bit0 = number - 2*floor(number/2)
  foreach bit 3 2 1 0
    let level = bit{$bit}*lv
    alter vcode{$bit} dc = $&level
  end
  tran 2p 2.2n
  let swing = v(outp) - v(outn)
  let late = time gt 0.5n
  let high = vecmax(swing*late - 9*(1 - late))
  let low = vecmin(swing*late + 9*(1 - late))
  let const.swing_code{$code}_mv = 1e3*(high - low)/2
  if number eq 0 or number eq 15
    * Time the 20-80% rise after the three-bit run that ends at 2 ns.
    let edge_low = 0.8*low + 0.2*high
    let edge_high = 0.2*low + 0.8*high
    meas tran rise_code{$code}_s trig swing val=$&edge_low rise=1 td=1.9n targ swing val=$&edge_high rise=1 td=1.9n
    let const.rise_code{$code}_ps = 1e12*rise_code{$code}_s
  end
  foreach stage 1 2 3
    if $stage = 3
      let vce = larger(v(outp), v(outn)) - v(xlimit.e3)
    else
      let vce = larger(v(xlimit.o{$stage}p), v(xlimit.o{$stage}n)) - v(xlimit.e{$stage})
    end
    if vecmax(vce) gt vce_largest
      let const.vce_largest = vecmax(vce)
      set where = stage{$stage}_code{$code}
    end
  end
end

* report
setplot const
print swing_code0_mv swing_code1_mv swing_code2_mv swing_code3_mv swing_code4_mv swing_code5_mv
print swing_code6_mv swing_code7_mv swing_code8_mv swing_code9_mv swing_code10_mv swing_code11_mv
print swing_code12_mv swing_code13_mv swing_code14_mv swing_code15_mv
let swing_step_mv = (swing_code15_mv - swing_code0_mv)/15
let gain_db = smaller(gain_code0_db, gain_code15_db)
let bandwidth_ghz = smaller(bandwidth_code0_ghz, bandwidth_code15_ghz)
let current_ma = larger(current_code0_ma, current_code15_ma)
let input_cap_ff = larger(input_cap_code0_ff, input_cap_code15_ff)
print swing_step_mv gain_db gain_code0_db gain_code15_db bandwidth_ghz bandwidth_code0_ghz bandwidth_code15_ghz
print current_ma current_code0_ma limamp_code0_ma limamp_code15_ma dac_code0_ma dac_code15_ma
print iswing_code0_ua iswing_code15_ua
print rise_code0_ps rise_code15_ps input_cap_ff input_cap_code0_ff input_cap_code15_ff
print switched_code0_pct switched_code15_pct
if vce_off gt vce_largest
  let vce_largest = vce_off
  set where = powered_down
end
let largest_vce_off_v = vce_off
let largest_vce_v = vce_largest
let largest_lv_v = lv_largest
print largest_vce_v largest_vce_off_v largest_lv_v
echo largest_vce_device: $where
.endc
.end
