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
vgear vdd_gear 0 {vdd_lv}
* CML clock and data
* Both come through a CML load resistance, and data moves 50 ps after the clock falls.
vkp kp0 0 pulse({zero} {one} 1n 40p 40p 360p 800p)
vkn kn0 0 pulse({one} {zero} 1n 40p 40p 360p 800p)
rkp kp0 kp {rs}
rkn kn0 kn {rs}
* PRBS7 from all ones, 000000100000110000101000111100100010110011101010, repeated for the reset hold
vdp dp0 0 pwl(0 {zero} 1450p {zero} 6250p {zero} 6290p {one} 7050p {one} 7090p {zero} 11050p {zero} 11090p {one} 12650p {one} 12690p {zero} 15850p {zero} 15890p {one} 16650p {one} 16690p {zero} 17450p {zero} 17490p {one} 18250p {one} 18290p {zero} 20650p {zero} 20690p {one} 23850p {one} 23890p {zero} 25450p {zero} 25490p {one} 26250p {one} 26290p {zero} 28650p {zero} 28690p {one} 29450p {one} 29490p {zero} 30250p {zero} 30290p {one} 31850p {one} 31890p {zero} 33450p {zero} 33490p {one} 35850p {one} 35890p {zero} 36650p {zero} 36690p {one} 37450p {one} 37490p {zero} 38250p {zero} 38290p {one} 39050p {one} 39090p {zero} 39850p {zero}) r=1450p
vdn dn0 0 pwl(0 {one} 1450p {one} 6250p {one} 6290p {zero} 7050p {zero} 7090p {one} 11050p {one} 11090p {zero} 12650p {zero} 12690p {one} 15850p {one} 15890p {zero} 16650p {zero} 16690p {one} 17450p {one} 17490p {zero} 18250p {zero} 18290p {one} 20650p {one} 20690p {zero} 23850p {zero} 23890p {one} 25450p {one} 25490p {zero} 26250p {zero} 26290p {one} 28650p {one} 28690p {zero} 29450p {zero} 29490p {one} 30250p {one} 30290p {zero} 31850p {zero} 31890p {one} 33450p {one} 33490p {zero} 35850p {zero} 35890p {one} 36650p {one} 36690p {zero} 37450p {zero} 37490p {one} 38250p {one} 38290p {zero} 39050p {zero} 39090p {one} 39850p {one}) r=1450p
rdp dp0 dp {rs}
rdn dn0 dn {rs}
* converters and their bias currents
ibclk 0 ibias_clk 100u
ibdat 0 ibias_dat 100u
xconvclk kp kn clk ibias_clk vcc vdd_conv 0 cml2cmos
xconvdat dp dn d ibias_dat vcc vdd_conv 0 cml2cmos
* divider and deserialiser
* Reset is released mid-cycle.
vrst rst 0 pwl(0 {vdd_lv} 3.3n {vdd_lv} 3.35n 0)
xdiv clk rst load clk_par clk_word vdd_div 0 clkdiv4
xdes d clk load q3 q2 q1 q0 vdd_des 0 deser14
* gearbox inputs
* A standard-cell inverter on each word output: 5.7 fF, about the gearbox's input and wire.
xgear3 gear3 q3 vdd_gear 0 sg13g2_inv_2
xgear2 gear2 q2 vdd_gear 0 sg13g2_inv_2
xgear1 gear1 q1 vdd_gear 0 sg13g2_inv_2
xgear0 gear0 q0 vdd_gear 0 sg13g2_inv_2
cpar clk_par 0 20f
cword clk_word 0 20f
* load of seven more deserialisers
* Pin charge of one deser14 over a full swing at tt, with its wire: clk 8.8 fF, load 15 fF.
crestclk clk 0 61f
crestload load 0 105f
* flip-flop probes
* Two more deserialisers on a bench clock; their first flip-flop samples data that toggles every 807 ps,
* so its edge walks 7 ps a period across the clock edge, inverted at the second to try both directions.
vpck pck0 0 pulse(0 {vdd_lv} 1n 60p 60p 340p 800p)
xpckbuf pck pck0 vdd_probe 0 sg13g2_buf_2
vpd0 pd0 0 pulse(0 {vdd_lv} 870p 60p 60p 747p 1614p)
vpd1 pd1 0 pulse({vdd_lv} 0 870p 60p 60p 747p 1614p)
xpdbuf0 pdata0 pd0 vdd_probe 0 sg13g2_buf_2
xpdbuf1 pdata1 pd1 vdd_probe 0 sg13g2_buf_2
xprobe0 pdata0 pck 0 pw03 pw02 pw01 pw00 vdd_probe 0 deser14
xprobe1 pdata1 pck 0 pw13 pw12 pw11 pw10 vdd_probe 0 deser14

* The flip-flops' held nodes have no DC path; as in the lane, rshunt gives the operating point one.
.option rshunt=1e12
.control
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
save v(kp) v(kn) v(dp) v(dn) v(clk) v(d) v(load) v(clk_par) v(clk_word) v(q0) v(q1) v(q2) v(q3)
save v(xdes.ck) v(xdes.s0) v(xdes.s1) v(xdes.s2) v(xdes.s3) v(xdes.m1) v(xdes.m2) v(xdes.m3) v(xdes.m4)
save v(xdiv.tg_n) v(xdiv.xc.m) v(pdata0) v(pdata1) v(xprobe0.ck) v(xprobe1.ck) v(xprobe0.s0) v(xprobe1.s0)
save v(vcc) v(vdd_des) i(vcc) i(vconv) i(vdiv) i(vdes) i(vgear)
tran 5p 41.85n
* uniform time grid
linearize
let bit = 800p
let word = 3.2n
let step = time[1] - time[0]
let points = length(time)
let moment = time[1,points-1]
let window = moment gt 8n
* A change is a sample where the level differs from the next one, after the first 8 ns.
define changes(level) abs(level[1,points-1] - level[0,points-2])*window
define sample(level, instant) level[floor((instant - time[0])/step + 0.5)]
* power over whole words
foreach supply cc conv div des
  let i$supply = -1
  meas tran i$supply avg i(v$supply) from=12n to=37.6n
end
let low_supply = v(vdd_des)[0]
let threshold = low_supply/2
let vcc_power_mw = -icc*v(vcc)[0]*1e3
let vdd_lv_power_mw = -(iconv+idiv+ides)*low_supply*1e3
let deser_power_mw = -ides*low_supply*1e3
let div_power_mw = -idiv*low_supply*1e3
* The divider already drives the load pins of all eight.
let cmos_energy_pj_per_word = (div_power_mw + 8*deser_power_mw)*3.2
let conv_current_ua = -iconv*1e6/2
let conv_vcc_ua = -icc*1e6/2
let valid = (icc ne -1)*(iconv ne -1)*(idiv ne -1)*(ides ne -1)
* converter delay and duty
let clock = v(kp) - v(kn)
let data = v(dp) - v(dn)
foreach name conv_rise_s conv_fall_s data_delay_s tclk20 tclk21 tclkf tck tld tlf tedge tcapture tword tpar_word tpar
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
let valid = valid*(conv_rise_s ne -1)*(conv_fall_s ne -1)*(data_delay_s ne -1)*(tclk20 ne -1)*(tclk21 ne -1)*(tclkf ne -1)
set figures = ( vcc_power_mw vdd_lv_power_mw deser_power_mw div_power_mw cmos_energy_pj_per_word conv_current_ua )
set figures = ( $figures conv_vcc_ua conv_rise_ps conv_fall_ps data_delay_ps clock_duty )
* flip-flop setup and hold, from the probes
* A cycle passes setup if its flip-flop holds the new data 10% after its clean clock to output and
* at 700 ps, and hold if it holds the old data at both. Setup is the least advance of the first run
* of setup passes, hold the least delay of the last run of hold passes, each the worst of the probes.
let setup = -1
let hold = -1
foreach probe 0 1
  let first_run = 1
  let in_hold = 0
  let nominal_0 = 0
  let nominal_1 = 0
  let cycle = 4
  while cycle lt 50
    let edge = cycle + 1
    let tc = -1
    let td = -1
    meas tran tc when v(xprobe{$probe}.ck)=$&threshold rise=$&edge
    meas tran td when v(pdata{$probe})=$&threshold cross=$&edge
    let valid = valid*(tc ne -1)*(td ne -1)
    let new = ((cycle - 2*floor(cycle/2)) eq 0) eq ($probe eq 0)
    if cycle lt 6
      let tq = -1
      meas tran tq when v(xprobe{$probe}.s0)=$&threshold cross=1 from=$&tc
      let valid = valid*(tq ne -1)
      let nominal_1 = new*(tq - tc) + (1 - new)*nominal_1
      let nominal_0 = (1 - new)*(tq - tc) + new*nominal_0
    end
    let to_new = tc + 1.1*(new*nominal_1 + (1 - new)*nominal_0)
    let to_old = tc + 1.1*(new*nominal_0 + (1 - new)*nominal_1)
    let late = sample(v(xprobe{$probe}.s0), tc + 700p) gt threshold
    let setup_pass = ((sample(v(xprobe{$probe}.s0), to_new) gt threshold) eq new)*(late eq new)
    let hold_pass = ((sample(v(xprobe{$probe}.s0), to_old) gt threshold) ne new)*(late ne new)
    if first_run*setup_pass
      let setup_here = tc - td
    else
      let first_run = 0
    end
    if hold_pass*(in_hold eq 0)
      let hold_here = td - tc
    end
    let in_hold = hold_pass
    let valid = valid*(((cycle gt 4) + setup_pass) gt 0)
    let cycle = cycle + 1
  end
  let valid = valid*in_hold
  let setup = larger(setup, setup_here)
  let hold = larger(hold, hold_here)
end
let setup_ps = setup*1e12
let hold_ps = hold*1e12
* shift register and word latches, data arrival at their clocks
* Arrival is a phase after the rising edge of the local clock at the shift register, and after the
* falling edge of load, which closes the word latches on the master nodes m1 to m4.
meas tran tck when v(xdes.ck)=$&threshold rise=10
meas tran tld when v(load)=$&threshold rise=3
meas tran tlf when v(load)=$&threshold fall=1 from=$&tld
let phase = (moment - tck) - bit*floor((moment - tck)/bit)
let phase_word = (moment - tlf) - bit*floor((moment - tlf)/bit)
let late = 0
let early = bit
foreach node d xdes.s0 xdes.s1 xdes.s2 xdes.s3
  let edges = changes(v({$node}) gt threshold)
  let late = larger(late, vecmax(edges*phase))
  let early = smaller(early, vecmin(edges*phase + (1 - edges)*bit))
end
let late_word = 0
let early_word = bit
foreach node xdes.m1 xdes.m2 xdes.m3 xdes.m4
  let edges = changes(v({$node}) gt threshold)
  let late_word = larger(late_word, vecmax(edges*phase_word))
  let early_word = smaller(early_word, vecmin(edges*phase_word + (1 - edges)*bit))
end
let arrival_margin_ps = (bit - late)*1e12
let setup_slack_ps = arrival_margin_ps - setup_ps
let hold_slack_ps = early*1e12 - hold_ps
let latch_setup_margin_ps = (bit - late_word)*1e12
let latch_hold_margin_ps = early_word*1e12
* word clock to output
* From the clk edge that loads the word to the last output that moves, and from the outputs to the
* clk_par edge that captures them and back to the one before.
let before = tld - 500p
meas tran tedge when v(clk)=$&threshold fall=1 from=$&before
meas tran tcapture when v(clk_par)=$&threshold rise=1 from=$&tld
let phase = (moment - tedge) - word*floor((moment - tedge)/word)
let late = 0
let early = word
foreach node q0 q1 q2 q3
  let edges = changes(v({$node}) gt threshold)
  let late = larger(late, vecmax(edges*phase))
  let early = smaller(early, vecmin(edges*phase + (1 - edges)*word))
end
let word_clk_to_q_ps = late*1e12
let word_capture_margin_ps = (tcapture - tedge - late)*1e12
let word_hold_margin_ps = (early - (tcapture - tedge - word))*1e12
* clk_word moves as clk_par rises
meas tran tword when v(clk_word)=$&threshold cross=3
let before = tword - 1.6n
meas tran tpar_word when v(clk_par)=$&threshold rise=1 from=$&before
let clk_word_skew_ps = (tword - tpar_word)*1e12
* held levels
* The word outputs and the clk_word master hold dynamically for 2.8 ns; the held margin is
* their least distance from mid-supply just before each opens again.
let valid = valid*(tck ne -1)*(tld ne -1)*(tlf ne -1)*(tedge ne -1)*(tcapture ne -1)*(tword ne -1)*(tpar_word ne -1)
let held = threshold
foreach edge 3 4 5 6 7 8
  let topen = -1
  meas tran topen when v(load)=$&threshold rise=$edge
  let valid = valid*(topen ne -1)
  foreach node q0 q1 q2 q3
    let held = smaller(held, abs(sample(v({$node}), topen - 20p) - threshold))
  end
  let topen = -1
  meas tran topen when v(xdiv.tg_n)=$&threshold fall=$edge
  let valid = valid*(topen ne -1)
  let held = smaller(held, abs(sample(v(xdiv.xc.m), topen - 20p) - threshold))
end
let held_margin_mv = held*1e3
set figures = ( $figures setup_ps hold_ps arrival_margin_ps setup_slack_ps hold_slack_ps latch_setup_margin_ps )
set figures = ( $figures latch_hold_margin_ps word_clk_to_q_ps word_capture_margin_ps word_hold_margin_ps )
set figures = ( $figures clk_word_skew_ps held_margin_mv deser_errors bits_checked deser_latency_bits )
set figures = ( $figures hold_middle_margin_mv hold_rail_distance_mv hold_deser_current_ua hold_gearbox_current_ua )
* words against the pattern
* Each clk_par rise gives a word, checked at the best bit alignment.
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
meas tran tpar when v(clk_par)=$&threshold rise=2
let words = (tpar ne -1)*floor((41.85n - 0.2n - tpar)/word) + 1
let deser_errors = 1000
let deser_latency_bits = -1
foreach alignment 0 1 2 3 4 5 6 7 8 9 10 11
  let errors = 0
  let count = 0
  let index_word = 2
  while index_word lt words
    let instant = tpar + index_word*word
    let first = floor((instant - 1.45n)/bit) - $alignment - 3
    foreach output 0 1 2 3
      let position = first + $output
      if (position ge 0)*(position lt 48)
        let errors = errors + abs((sample(v(q$output), instant) gt threshold) - pattern[position])
        let count = count + 1
      end
    end
    let index_word = index_word + 1
  end
  if errors lt deser_errors
    let deser_errors = errors
    let deser_latency_bits = $alignment
    let bits_checked = count
  end
end
* word outputs with clkdiv4 held in reset for 1 us
* Load stays low, as through the reset and the bias wait, while clock and data run on. Levels
* are the worst after 50 ns, currents the averages of the last 200 ns.
set main = $curplot
alter @vrst[pwl] = [ 0 $&low_supply 2u $&low_supply ]
tran 50p 1u
let middle = v(vdd_des)[0]/2
let settled = time gt 50n
let from_middle = middle
let from_rail = 0
foreach output 0 1 2 3
  let level = v(q$output)
  let from_middle = smaller(from_middle, vecmin(abs(level - middle) + 1 - settled))
  let from_rail = larger(from_rail, vecmax(smaller(abs(level), abs(2*middle - level))*settled))
end
let deser_hold = -1
let gear_hold = -1
meas tran deser_hold avg i(vdes) from=800n to=1u
meas tran gear_hold avg i(vgear) from=800n to=1u
set hold = $curplot
setplot $main
let hold_middle_margin_mv = {$hold}.from_middle*1e3
let hold_rail_distance_mv = {$hold}.from_rail*1e3
let hold_deser_current_ua = -{$hold}.deser_hold*1e6
let hold_gearbox_current_ua = -{$hold}.gear_hold*1e6
let valid = valid*({$hold}.deser_hold ne -1)*({$hold}.gear_hold ne -1)
if valid*(tpar ne -1)
  foreach name $figures
    print $name
  end
else
  foreach name $figures
    echo $name = failed
  end
end
.endc
.end
