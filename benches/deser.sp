Deserialiser bench
* lowest common mode, least swing
.param cm_off=0.3 swing=0.25 rs=400
.param zero={vdd-cm_off-swing/2} one={vdd-cm_off+swing/2}

* supplies, one per block
vcc vcc 0 {vdd}
vconv vdd_conv 0 {vdd_lv}
vdiv vdd_div 0 {vdd_lv}
vdes vdd_des 0 {vdd_lv}
vprobe vdd_probe 0 {vdd_lv}
vhalf half 0 {vdd_lv/2}

* converter bias currents
ibclk 0 ibias_clk 100u
ibdat 0 ibias_dat 100u

* CML clock and data
* Both come through a CML load resistance, and data moves 50 ps after the clock falls.
vkp kp0 0 pulse({zero} {one} 1n 40p 40p 360p 800p)
vkn kn0 0 pulse({one} {zero} 1n 40p 40p 360p 800p)
rkp kp0 kp {rs}
rkn kn0 kn {rs}
* PRBS7 from all ones, 000000100000110000101000111100100010110011101010
vdp dp0 0 pwl(0 {zero} 6250p {zero} 6290p {one} 7050p {one} 7090p {zero} 11050p {zero} 11090p {one} 12650p {one} 12690p {zero} 15850p {zero} 15890p {one} 16650p {one} 16690p {zero} 17450p {zero} 17490p {one} 18250p {one} 18290p {zero} 20650p {zero} 20690p {one} 23850p {one} 23890p {zero} 25450p {zero} 25490p {one} 26250p {one} 26290p {zero} 28650p {zero} 28690p {one} 29450p {one} 29490p {zero} 30250p {zero} 30290p {one} 31850p {one} 31890p {zero} 33450p {zero} 33490p {one} 35850p {one} 35890p {zero} 36650p {zero} 36690p {one} 37450p {one} 37490p {zero} 38250p {zero} 38290p {one} 39050p {one} 39090p {zero})
vdn dn0 0 pwl(0 {one} 6250p {one} 6290p {zero} 7050p {zero} 7090p {one} 11050p {one} 11090p {zero} 12650p {zero} 12690p {one} 15850p {one} 15890p {zero} 16650p {zero} 16690p {one} 17450p {one} 17490p {zero} 18250p {zero} 18290p {one} 20650p {one} 20690p {zero} 23850p {zero} 23890p {one} 25450p {one} 25490p {zero} 26250p {zero} 26290p {one} 28650p {one} 28690p {zero} 29450p {zero} 29490p {one} 30250p {one} 30290p {zero} 31850p {zero} 31890p {one} 33450p {one} 33490p {zero} 35850p {zero} 35890p {one} 36650p {one} 36690p {zero} 37450p {zero} 37490p {one} 38250p {one} 38290p {zero} 39050p {zero} 39090p {one})
rdp dp0 dp {rs}
rdn dn0 dn {rs}

* converters
xconvclk kp kn clk ibias_clk vcc vdd_conv 0 cml2cmos
xconvdat dp dn d ibias_dat vcc vdd_conv 0 cml2cmos

* divider and deserialiser
* Reset is released mid-cycle.
vrst rst 0 pwl(0 {vdd_lv} 3.3n {vdd_lv} 3.35n 0)
xdiv clk rst load clk_par clk_word vdd_div 0 clkdiv4
xdes d clk load q3 q2 q1 q0 vdd_des 0 deser14
cq3 q3 0 5f
cq2 q2 0 5f
cq1 q1 0 5f
cq0 q0 0 5f
cpar clk_par 0 20f
cword clk_word 0 20f

* load of seven more deserialisers
crestclk clk 0 45f
crestload load 0 40f

* setup probe flip-flop
.subckt probe data q clock supply delay=0
vdata source 0 pulse(0 {vdd_lv} {delay} 60p 60p 740p 1600p)
xbuffer data source supply 0 sg13g2_buf_2
xflop q q_n clock data supply supply 0 sg13g2_dfrbp_1
.ends

* setup probes
* At the sources, the data of probe k comes ahead of a clock edge by 20 ps times k.
vpck pck0 0 pulse(0 {vdd_lv} 1n 60p 60p 340p 800p)
xpckbuf pck pck0 vdd_probe 0 sg13g2_buf_2
xprobe0 pd0 pq0 pck vdd_probe probe delay=1800p
xprobe1 pd1 pq1 pck vdd_probe probe delay=1780p
xprobe2 pd2 pq2 pck vdd_probe probe delay=1760p
xprobe3 pd3 pq3 pck vdd_probe probe delay=1740p
xprobe4 pd4 pq4 pck vdd_probe probe delay=1720p
xprobe5 pd5 pq5 pck vdd_probe probe delay=1700p
xprobe6 pd6 pq6 pck vdd_probe probe delay=1680p
xprobe7 pd7 pq7 pck vdd_probe probe delay=1660p
xprobe8 pd8 pq8 pck vdd_probe probe delay=1640p
xprobe9 pd9 pq9 pck vdd_probe probe delay=1620p
xprobe10 pd10 pq10 pck vdd_probe probe delay=1600p
xprobe11 pd11 pq11 pck vdd_probe probe delay=1580p
xprobe12 pd12 pq12 pck vdd_probe probe delay=1560p
xprobe13 pd13 pq13 pck vdd_probe probe delay=1540p

.control
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
save v(kp) v(kn) v(dp) v(dn) v(clk) v(d) v(load) v(clk_par) v(q0) v(q1) v(q2) v(q3) v(half) v(pck)
save v(xdes.ck) v(xdes.cks) v(xdes.ckw) v(xdes.s0) v(xdes.s1) v(xdes.s2) v(xdes.s3)
save v(vcc) v(vdd_des) i(vcc) i(vconv) i(vdiv) i(vdes)
let probe = 0
while probe lt 14
  save v(pd{$&probe}) v(pq{$&probe})
  let probe = probe + 1
end
tran 5p 41.85n

* power over whole words
let start = 12n
let stop = start + 25.6n
foreach name icc iconv idiv ides
  let $name = -1
end
meas tran icc avg i(vcc) from=$&start to=$&stop
meas tran iconv avg i(vconv) from=$&start to=$&stop
meas tran idiv avg i(vdiv) from=$&start to=$&stop
meas tran ides avg i(vdes) from=$&start to=$&stop
let supply = v(vcc)[0]
let low_supply = v(vdd_des)[0]
let vcc_power_mw = -icc*supply*1e3
let vdd_lv_power_mw = -(iconv+idiv+ides)*low_supply*1e3
let deser_power_mw = -ides*low_supply*1e3
let div_power_mw = -idiv*low_supply*1e3
let conv_current_ua = -iconv*1e6/2
let conv_vcc_ua = -icc*1e6/2
if (icc ne -1)*(iconv ne -1)*(idiv ne -1)*(ides ne -1)
  print vcc_power_mw vdd_lv_power_mw deser_power_mw div_power_mw
  print conv_current_ua conv_vcc_ua
else
  foreach name vcc_power_mw vdd_lv_power_mw deser_power_mw div_power_mw conv_current_ua conv_vcc_ua
    echo $name = failed
  end
end

* converter delay and duty
let threshold = v(half)[0]
let clock = v(kp) - v(kn)
let data = v(dp) - v(dn)
foreach name conv_rise_s conv_fall_s data_delay_s tclk20 tclk21 tclkf
  let $name = -1
end
meas tran conv_rise_s trig clock val=0 rise=20 targ v(clk) val=$&threshold rise=20
meas tran conv_fall_s trig clock val=0 fall=20 targ v(clk) val=$&threshold fall=20
meas tran data_delay_s trig data val=0 cross=16 targ v(d) val=$&threshold cross=16
meas tran tclk20 when v(clk)=$&threshold rise=20
meas tran tclk21 when v(clk)=$&threshold rise=21
meas tran tclkf when v(clk)=$&threshold fall=1 from=$&tclk20
let conv_rise_ps = conv_rise_s*1e12
let conv_fall_ps = conv_fall_s*1e12
let data_delay_ps = data_delay_s*1e12
let clock_duty = (tclkf - tclk20)/(tclk21 - tclk20)
if (conv_rise_s ne -1)*(conv_fall_s ne -1)*(data_delay_s ne -1)*(tclk20 ne -1)*(tclk21 ne -1)*(tclkf ne -1)
  print conv_rise_ps conv_fall_ps data_delay_ps clock_duty
else
  foreach name conv_rise_ps conv_fall_ps data_delay_ps clock_duty
    echo $name = failed
  end
end

* uniform time grid
linearize
let threshold = v(half)[0]
let bit = 800p
let step = time[1] - time[0]
let points = length(time)
let moment = time[1,points-1]
let window = moment gt 8n
* A change is a sample where the level differs from the next one, after the first 8 ns.
define changes(level) abs(level[1,points-1] - level[0,points-2])*window

* data arrival after the shift clock
* Arrival is a phase after the clock edge, latest at any flip-flop.
foreach name tck tckw tckl tpck
  let $name = -1
end
meas tran tck when v(xdes.cks)=$&threshold rise=10
let offset = moment - tck
let phase = offset - bit*floor(offset/bit)
let late = vecmax(changes(v(d) gt threshold)*phase)
let early = bit
foreach node s0 s1 s2 s3
  let edges = changes(v(xdes.{$node}) gt threshold)
  let late = larger(late, vecmax(edges*phase))
  let early = smaller(early, vecmin(edges*phase + (1 - edges)*bit))
end
* hold at the word clock
meas tran tckw when v(xdes.ckw)=$&threshold rise=3
let skew = (tckw - tck) - bit*floor((tckw - tck)/bit + 0.5)
let hold_margin_ps = (early - skew)*1e12
* load arrival
* The gate latch holds load, and closes on the rising edge of the local clock.
meas tran tckl when v(xdes.ck)=$&threshold rise=10
let offset = moment - tckl
let phase = offset - bit*floor(offset/bit)
let late_load = vecmax(changes(v(load) gt threshold)*phase)
let load_margin_ps = (bit - late_load)*1e12
let arrival_margin_ps = (bit - late)*1e12

* flip-flop setup time
* The least data-to-clock advance whose probe still captures, with at most 10% more delay than the last probe.
meas tran tpck when v(pck)=$&threshold rise=10
let offset = moment - tpck
let phase = offset - bit*floor(offset/bit)
let reference = vecmax(changes(v(pq13) gt threshold)*phase)
let high_time = tpck + 9.6n + 2*reference
let low_time = high_time + bit
let high_index = floor((high_time - time[0])/step + 0.5)
let low_index = floor((low_time - time[0])/step + 0.5)
let setup = 1
let probe = 0
while probe lt 14
  let advance = bit - vecmax(changes(v(pd{$&probe}) gt threshold)*phase)
  let delay = vecmax(changes(v(pq{$&probe}) gt threshold)*phase)
  let captured = (v(pq{$&probe})[high_index] gt threshold)*(v(pq{$&probe})[low_index] lt threshold)
  if captured*(delay lt 1.1*reference)*(advance lt bit/2)*(advance lt setup)
    let setup = advance
  end
  let probe = probe + 1
end
let setup_ps = setup*1e12
let setup_slack_ps = arrival_margin_ps - setup_ps
if load_margin_ps lt arrival_margin_ps
  let setup_slack_ps = load_margin_ps - setup_ps
end
let clk_to_q_ps = reference*1e12
if (tck ne -1)*(tckw ne -1)*(tckl ne -1)*(tpck ne -1)
  print arrival_margin_ps load_margin_ps hold_margin_ps setup_ps setup_slack_ps clk_to_q_ps
else
  foreach name arrival_margin_ps load_margin_ps hold_margin_ps setup_ps setup_slack_ps clk_to_q_ps
    echo $name = failed
  end
end

* words against the pattern
* Each clk_par rise gives a word, checked at the best bit alignment.
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
let tpar = -1
meas tran tpar when v(clk_par)=$&threshold rise=2
let words = floor((41.85n - 0.2n - tpar)/3.2n) + 1
let best = 1000
let latency = -1
let alignment = 0
while alignment lt 12
  let errors = 0
  let count = 0
  let word = 2
  while word lt words
    let sample = tpar + word*3.2n
    let index = floor((sample - time[0])/step + 0.5)
    let first = floor((sample - 1.45n)/bit) - alignment - 3
    let output = 0
    while output lt 4
      let position = first + output
      if (position ge 0)*(position lt 48)
        let errors = errors + abs((v(q{$&output})[index] gt threshold) - pattern[position])
        let count = count + 1
      end
      let output = output + 1
    end
    let word = word + 1
  end
  if errors lt best
    let best = errors
    let latency = alignment
    let bits_checked = count
  end
  let alignment = alignment + 1
end
let deser_errors = best
let deser_latency_bits = latency
if tpar ne -1
  print deser_errors bits_checked deser_latency_bits
else
  foreach name deser_errors bits_checked deser_latency_bits
    echo $name = failed
  end
end
.endc
.end
