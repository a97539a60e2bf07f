Clock path start and safe area
* The bench clock toggles from the operating point at t = 0, as in the lane, and nothing resets the
* dividers. Every HBT of the clock buffer, the dividers and the demultiplexers' clock followers is
* checked against 1.4 V, the low end of the npn13G2's BVceo.

* supplies and bias
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
iclock 0 ibclock 100u
idiv1 0 ibdiv1 100u
idiv2 0 ibdiv2 100u
.nodeset v(ibclock)=0.9 v(ibdiv1)=0.9 v(ibdiv2)=0.9

* bench clock, 5 GHz, 0.25 V a side behind 50 ohm
vckp ckp_src 0 pulse({vdd-0.45} {vdd+0.05} 50p 20p 20p 80p 200p)
vckn ckn_src 0 pulse({vdd+0.05} {vdd-0.45} 50p 20p 20p 80p 200p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclock ckp ckn kp kn ibclock vcc 0 clkbuf

* dividers, wired as in the lane
xdiv1 kp kn d1_qip d1_qin d1_qqp d1_qqn ibdiv1 vcc 0 div2
xdiv2 d1_qip d1_qin d2_qip d2_qin d2_qqp d2_qqn ibdiv2 vcc 0 div2

* lane loads: two slicers on the 5 GHz clock
vdata dp 0 {vdd-0.28}
vdatb dn 0 {vdd-0.30}
.subckt slicer_load dp dn ckp ckn vcc
ibias 0 ib 100u
xslicer dp dn ckp ckn qp qn ib vcc 0 slicer
.ends
xslicer0 dp dn kp kn vcc slicer_load
xslicer1 dp dn kn kp vcc slicer_load

* lane loads: first-stage demultiplexers on the 2.5 GHz phases, four second-stage ones and the
* clock converter on the 1.25 GHz I phase
.subckt demux_load ckp ckn vcc
ibias 0 ib 100u
vdp dp 0 {vdd-0.02}
vdn dn 0 {vdd-0.32}
xdemux dp dn ckp ckn q0p q0n q1p q1n ib vcc 0 demux12
.ends
xdemux0 d1_qqp d1_qqn vcc demux_load
xdemux1 d1_qip d1_qin vcc demux_load
xdemux2 d2_qip d2_qin vcc demux_load
xdemux3 d2_qip d2_qin vcc demux_load
xdemux4 d2_qip d2_qin vcc demux_load
xdemux5 d2_qip d2_qin vcc demux_load
iconvert 0 ibconvert 100u
xconvert d2_qip d2_qin clock125 ibconvert vcc vdd_lv 0 cml2cmos
.nodeset v(xslicer0.ib)=0.9 v(xslicer1.ib)=0.9 v(ibconvert)=0.9
+ v(xdemux0.ib)=0.9 v(xdemux1.ib)=0.9 v(xdemux2.ib)=0.9 v(xdemux3.ib)=0.9 v(xdemux4.ib)=0.9 v(xdemux5.ib)=0.9
.option method=gear reltol=1e-4 rshunt=1e12

.control
tran 1p 12n 0 5p

* largest collector-emitter voltage at the operating point and over the run
let vce_op = 0
let vce_run = 0
set where = none
let clock1 = v(kn) - v(xclock.tail)
let clock2 = v(kp) - v(xclock.tail)
let converter1 = v(vcc) - v(xconvert.ep)
let converter2 = v(vcc) - v(xconvert.en)
foreach name clock1 clock2 converter1 converter2
  let trace = $name
  if vecmax(trace) gt vce_run
    let vce_run = vecmax(trace)
    set where = {$name}
  end
  if trace[0] gt vce_op
    let vce_op = trace[0]
  end
end
foreach block xslicer0.xslicer.ckp_s xslicer0.xslicer.ckn_s xslicer1.xslicer.ckp_s xslicer1.xslicer.ckn_s xdemux0.xdemux.clkp xdemux0.xdemux.clkn xdemux1.xdemux.clkp xdemux1.xdemux.clkn xdemux2.xdemux.clkp xdemux2.xdemux.clkn
  let follower = v(vcc) - v({$block})
  if vecmax(follower) gt vce_run
    let vce_run = vecmax(follower)
    set where = {$block}
  end
  if follower[0] gt vce_op
    let vce_op = follower[0]
  end
end
foreach divider 1 2
  let f1 = v(vcc) - v(xdiv{$divider}.clkp)
  let f2 = v(vcc) - v(xdiv{$divider}.clkn)
  let a1 = v(d{$divider}_qin) - v(xdiv{$divider}.a_track)
  let a2 = v(d{$divider}_qip) - v(xdiv{$divider}.a_track)
  let a3 = v(d{$divider}_qin) - v(xdiv{$divider}.a_hold)
  let a4 = v(d{$divider}_qip) - v(xdiv{$divider}.a_hold)
  let a5 = v(xdiv{$divider}.a_track) - v(xdiv{$divider}.a_tail)
  let a6 = v(xdiv{$divider}.a_hold) - v(xdiv{$divider}.a_tail)
  let b1 = v(d{$divider}_qqn) - v(xdiv{$divider}.b_track)
  let b2 = v(d{$divider}_qqp) - v(xdiv{$divider}.b_track)
  let b3 = v(d{$divider}_qqn) - v(xdiv{$divider}.b_hold)
  let b4 = v(d{$divider}_qqp) - v(xdiv{$divider}.b_hold)
  let b5 = v(xdiv{$divider}.b_track) - v(xdiv{$divider}.b_tail)
  let b6 = v(xdiv{$divider}.b_hold) - v(xdiv{$divider}.b_tail)
  foreach device f1 f2 a1 a2 a3 a4 a5 a6 b1 b2 b3 b4 b5 b6
    let trace = $device
    if vecmax(trace) gt vce_run
      let vce_run = vecmax(trace)
      set where = div{$divider}_{$device}
    end
    if trace[0] gt vce_op
      let vce_op = trace[0]
    end
  end
end
echo largest_vce_op_v = $&vce_op
echo largest_vce_v = $&vce_run
echo largest_vce_device: $where

* period of each divider output, and the I to Q delay, after the first 4 ns
let first_i = v(d1_qip) - v(d1_qin)
let first_q = v(d1_qqp) - v(d1_qqn)
let second_i = v(d2_qip) - v(d2_qin)
let second_q = v(d2_qqp) - v(d2_qqn)
foreach output first_i first_q second_i second_q
  let edge1 = -1
  let edge3 = -1
  meas tran edge1 when $output=0 rise=1 td=4n
  meas tran edge3 when $output=0 rise=3 td=4n
  if edge1 gt 0
    if edge3 gt edge1
      let period = (edge3 - edge1)/2*1e12
      echo {$output}_period_ps = $&period
    else
      echo {$output}_period_ps = failed
    end
  else
    echo {$output}_period_ps = failed
  end
end
let rise_i = -1
let rise_q = -1
meas tran rise_i when first_i=0 rise=1 td=4n
meas tran rise_q when first_q=0 rise=1 td=$&rise_i
let first_iq_ps = (rise_q - rise_i)*1e12
if rise_i gt 0
  if rise_q gt rise_i
    echo first_iq_ps = $&first_iq_ps
  else
    echo first_iq_ps = failed
  end
else
  echo first_iq_ps = failed
end
.endc
.end
