demux chain timing

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
.param cm={vdd-0.2} swing=0.3 period=200p edge=30p
* Both slicers' bias; 78u lowers their output swing by a fifth, to see the first stage's margin.
.param slicer_bias=100u

* bench clock, 5 GHz through 50 ohm per side, toggling from t = 0 as in the lane
vckp clockp 0 pulse({cm-swing/2} {cm+swing/2} {165p-edge/2} {edge} {edge} {period/2-edge} {period})
vckn clockn 0 pulse({cm+swing/2} {cm-swing/2} {165p-edge/2} {edge} {edge} {period/2-edge} {period})
rckp clockp ckp 50
rckn clockn ckn 50
xclock ckp ckn kp kn ib_clock vcc 0 clkbuf
iclock 0 ib_clock 100u

* data, PRBS7 at 10 Gb/s from 1.7 ns, 400 mVppd differential
* Bit j is centred 20 ps before the bench clock crosses at 165 ps + j*100 ps, where the slicer finds the eye
* centre behind obuf's output pole; the ck0 slicer takes the even bits, the ck180 slicer the odd ones.
vpattern pattern 0 pwl(
+ 0 -1 1685p -1 1705p 1 1785p 1 1805p -1 2285p -1 2305p 1 2485p 1 2505p -1 2885p -1 2905p 1
+ 2985p 1 3005p -1 3085p -1 3105p 1 3185p 1 3205p -1 3485p -1 3505p 1 3885p 1 3905p -1
+ 4085p -1 4105p 1 4185p 1 4205p -1 4485p -1 4505p 1 4585p 1 4605p -1 4685p -1 4705p 1
+ 4885p 1 4905p -1 5085p -1 5105p 1 5385p 1 5405p -1 5485p -1 5505p 1 5585p 1 5605p -1
+ 5685p -1 5705p 1 5785p 1 5805p -1 5985p -1 6005p 1 6485p 1 6505p -1 6585p -1 6605p 1
+ 6685p 1 6705p -1 7085p -1 7105p 1 7385p 1 7405p -1 7685p -1 7705p 1 7785p 1 7805p -1
+ 7985p -1 8005p 1 8085p 1 8105p -1 8285p -1 8305p 1 8485p 1 8505p -1 8585p -1 8605p 1
+ 8785p 1 8805p -1 8885p -1 8905p 1 8985p 1 9005p -1 9085p -1 9105p 1 9285p 1 9305p -1
+ 9385p -1 9405p 1 9785p 1 9805p -1 9885p -1 9905p 1 10085p 1 10105p -1 10385p -1 10405p 1
+ 10585p 1 10605p -1 10685p -1 10705p 1 10785p 1 10805p -1 10985p -1 11005p 1 11085p 1 11105p -1
+ 11185p -1 11205p 1 11485p 1 11505p -1 11585p -1 11605p 1 11885p 1 11905p -1 12085p -1 12105p 1
+ 12285p 1 12305p -1 12485p -1 12505p 1 12585p 1 12605p -1 12685p -1 12705p 1 12785p 1 12805p -1
+ 12885p -1 12905p 1 12985p 1 13005p -1 13085p -1 13105p 1 13785p 1 13805p -1 14385p -1 14405p 1
+ 14485p 1 14505p -1 14985p -1 15005p 1 15185p 1 15205p -1 15585p -1 15605p 1 15685p 1 15705p -1
+ 15785p -1 15805p 1 15885p 1 15905p -1 16185p -1 16205p 1 16585p 1 16605p -1 16785p -1 16805p 1
+ 16885p 1 16905p -1 17185p -1 17205p 1 17285p 1 17305p -1 17385p -1 17405p 1 17585p 1 17605p -1
+ 17785p -1 17805p 1 18085p 1 18105p -1 18185p -1 18205p 1 18285p 1 18305p -1 18385p -1 18405p 1
+ 18485p 1 18505p -1 18685p -1 18705p 1 19185p 1 19205p -1 19285p -1 19305p 1 19385p 1 19405p -1
+ 19785p -1 19805p 1 20085p 1 20105p -1 20385p -1 20405p 1 20485p 1 20505p -1 20685p -1 20705p 1
+ 20785p 1 20805p -1 20985p -1 21005p 1 21185p 1 21205p -1 21285p -1 21305p 1 21485p 1 21505p -1
+ 21585p -1 21605p 1 21685p 1 21705p -1 21785p -1 21805p 1 21985p 1 22005p -1 22085p -1 22105p 1
+ 22485p 1 22505p -1 22585p -1 22605p 1 )
bdp dsp 0 v={cm}+0.1*v(pattern)
bdn dsn 0 v={cm}-0.1*v(pattern)
* obuf output resistance and its other loads
rdp dsp dp 260
rdn dsn dn 260
cdp dp 0 25f
cdn dn 0 25f

* half-rate slicers
xslicer0 dp dn kp kn s0p s0n ib_slicer0 vcc 0 slicer
islicer0 0 ib_slicer0 {slicer_bias}
xslicer180 dp dn kn kp s180p s180n ib_slicer180 vcc 0 slicer
islicer180 0 ib_slicer180 {slicer_bias}

* dividers
xdiv1 kp kn ip in qp qn ib_div1 vcc 0 div2
idiv1 0 ib_div1 100u
xdiv2 ip in i2p i2n q2p q2n ib_div2 vcc 0 div2
idiv2 0 ib_div2 100u
* unused Q phase of the second divider
cq2p q2p 0 10f
cq2n q2n 0 10f

* demultiplexers with their bias, a probe in their supply and start values
.subckt first dp dn ckp ckn q0p q0n q1p q1n vcc
.nodeset v(ib)=0.9 v(xd.m0p)={vdd-0.4} v(xd.m0n)={vdd} v(xd.s0p)={vdd-0.4} v(xd.s0n)={vdd}
.nodeset v(q0p)={vdd-0.4} v(q0n)={vdd} v(xd.m1p)={vdd-0.4} v(xd.m1n)={vdd} v(q1p)={vdd-0.4} v(q1n)={vdd}
vprobe vcc vccd 0
ibias 0 ib 100u
xd dp dn ckp ckn q0p q0n q1p q1n ib vccd 0 demux12
.ends
.subckt second dp dn ckp ckn q0p q0n q1p q1n vcc
.nodeset v(ib)=0.82 v(xd.m0p)={vdd-0.4} v(xd.m0n)={vdd} v(xd.s0p)={vdd-0.4} v(xd.s0n)={vdd}
.nodeset v(q0p)={vdd-0.4} v(q0n)={vdd} v(xd.m1p)={vdd-0.4} v(xd.m1n)={vdd} v(q1p)={vdd-0.4} v(q1n)={vdd}
vprobe vcc vccd 0
ibias 0 ib 100u
xd dp dn ckp ckn q0p q0n q1p q1n ib vccd 0 demux12_slow
.ends

* first stage, each slicer sampled mid-bit by the other quadrature phase
xfirst0 s0p s0n qp qn a0p a0n a1p a1n vcc first
xfirst180 s180p s180n ip in b0p b0n b1p b1n vcc first
* second stage on the 1.25 GHz I phase
xsecond0 a0p a0n i2p i2n stream1p stream1n stream5p stream5n vcc second
xsecond1 a1p a1n i2p i2n stream3p stream3n stream7p stream7n vcc second
xsecond2 b0p b0n i2p i2n stream0p stream0n stream4p stream4n vcc second
xsecond3 b1p b1n i2p i2n stream2p stream2n stream6p stream6n vcc second

* lane loads, one converter per stream and one for the word clock
.subckt load inp inn out vcc vdd_lv
.nodeset v(ib)=0.9
ibias 0 ib 100u
xc inp inn out ib vcc vdd_lv 0 cml2cmos
.ends
xload0 stream0p stream0n word0 vcc vdd_lv load
xload1 stream1p stream1n word1 vcc vdd_lv load
xload2 stream2p stream2n word2 vcc vdd_lv load
xload3 stream3p stream3n word3 vcc vdd_lv load
xload4 stream4p stream4n word4 vcc vdd_lv load
xload5 stream5p stream5n word5 vcc vdd_lv load
xload6 stream6p stream6n word6 vcc vdd_lv load
xload7 stream7p stream7n word7 vcc vdd_lv load
xloadclock i2p i2n clock125 vcc vdd_lv load

* An ideal current source into a bias diode stalls the operating point, so each diode gets a start value,
* and every latch starts in the legal state of the low data and the clock at t = 0.
.nodeset v(ib_clock)=0.9 v(ib_slicer0)=0.82 v(ib_slicer180)=0.82 v(ib_div1)=0.9 v(ib_div2)=0.9
.nodeset v(s0p)={vdd-0.35} v(s0n)={vdd} v(xslicer0.mp)={vdd-0.35} v(xslicer0.mn)={vdd}
.nodeset v(s180p)={vdd-0.35} v(s180n)={vdd} v(xslicer180.mp)={vdd-0.35} v(xslicer180.mn)={vdd}
.nodeset v(ip)={vdd} v(in)={vdd-0.36} v(qp)={vdd} v(qn)={vdd-0.36}
.nodeset v(i2p)={vdd-0.36} v(i2n)={vdd} v(q2p)={vdd} v(q2n)={vdd-0.36}

.control
tran 1p 21.0n
let cksecond = v(i2p)-v(i2n)
let k = 0
while k lt 8
  let stream{$&k} = v(stream{$&k}p)-v(stream{$&k}n)
  let k = k + 1
end

* each demux: its data, clock and output nets and its bit time
set names = ( first0 first180 second0 second1 second2 second3 )
set datas = ( s0 s180 a0 a1 b0 b1 )
set clocks = ( q i i2 i2 i2 i2 )
set bits = ( 200e-12 200e-12 400e-12 400e-12 400e-12 400e-12 )
set outs0 = ( a0 b0 stream1 stream3 stream0 stream2 )
set outs1 = ( a1 b1 stream5 stream7 stream4 stream6 )
let stage = 1
while stage le 6
  set name = $names[$&stage]
  set d = $datas[$&stage]
  set c = $clocks[$&stage]
  let bit = $bits[$&stage]
  let data = v({$d}p)-v({$d}n)
  let clock = v({$c}p)-v({$c}n)

* setup and hold, both clock edges
  let setup = 1
  let hold = 1
  let search = 4.0e-9
  while search lt 16.0e-9
    let edge = 1
    meas tran edge when clock=0 cross=1 td=$&search
    if edge lt 1
      let from = edge - bit
      let before = 1
      meas tran before when data=0 cross=1 td=$&from
      if before lt edge
        if edge - before lt setup
          let setup = edge - before
        end
      end
      let after = 1
      meas tran after when data=0 cross=1 td=$&edge
      if after lt edge + bit
        if after - edge lt hold
          let hold = after - edge
        end
      end
    end
    let search = edge + 5e-12
  end
  let setup = setup*1e12
  let hold = hold*1e12
  echo {$name}_setup_ps = $&setup
  echo {$name}_hold_ps = $&hold

* supply current and the largest npn13G2 Vce, over the whole run
  meas tran supply avg i(v.x{$name}.vprobe) from=6n to=20n
  let supply_ma = supply*1e3
  echo {$name}_supply_ma = $&supply_ma
  set x = x{$name}.xd
  set q0 = $outs0[$&stage]
  set q1 = $outs1[$&stage]
  let vce = 0
  foreach side p n
    let across = vecmax(v(x{$name}.vccd)-v({$x}.clk{$side}))
    let vce = (vce + across + abs(vce - across))/2
  end
  foreach pair track hold
    foreach latch m0 s0 r0 m1 s1
      let across = vecmax(v({$x}.{$latch}_{$pair})-v({$x}.{$latch}_tail))
      let vce = (vce + across + abs(vce - across))/2
    end
    foreach side p n
      foreach latch m0 s0 m1
        let across = vecmax(v({$x}.{$latch}{$side})-v({$x}.{$latch}_{$pair}))
        let vce = (vce + across + abs(vce - across))/2
      end
      let across = vecmax(v({$q0}{$side})-v({$x}.r0_{$pair}))
      let vce = (vce + across + abs(vce - across))/2
      let across = vecmax(v({$q1}{$side})-v({$x}.s1_{$pair}))
      let vce = (vce + across + abs(vce - across))/2
    end
  end
  echo {$name}_largest_vce_v = $&vce
  let stage = stage + 1
end

* slicer output swing, differential peak
foreach d s0 s180
  let out = v({$d}p)-v({$d}n)
  meas tran high max out from=6n to=20n
  meas tran low min out from=6n to=20n
  let swing = (high - low)*500
  echo slicer_{$d}_swing_mv = $&swing
end

* Stream k carries bit 8m + k + shift, checked on the rising 1.25 GHz edge. The dividers have no
* reset, so the shift is whichever of the even ones gives the fewest errors.
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let errors = 1000
let words = 0
let best_shift = 0
foreach shift -8 -6 -4 -2 0 2 4 6 8
  let wrong = 0
  let count = 0
  let search = 6.0e-9
  while search lt 20.0e-9
    let capture = 1
    meas tran capture when cksecond=0 rise=1 td=$&search
    if capture lt 1
      let first = floor((capture - 1200e-12)/100e-12) - 13 + $shift
      let k = 0
      while k lt 8
        meas tran level find stream{$&k} at=$&capture
        let got = level gt 0
        let expect = prbs[first + k]
        if got ne expect
          let wrong = wrong + 1
        end
        let k = k + 1
      end
      let count = count + 1
    end
    let search = capture + 5e-12
  end
  if wrong lt errors
    let errors = wrong
    let words = count
    let best_shift = $shift
  end
end
echo chain_errors = $&errors
echo chain_words = $&words
echo chain_shift = $&best_shift

* latency from slicer output to stream
let k = 0
while k lt 8
  meas tran change when stream{$&k}=0 cross=1 td=6.0e-9
  meas tran capture when cksecond=0 rise=1 td=$&change
  let index = floor((capture - 1200e-12)/100e-12) - 13 + k + best_shift
  let latency = (change - 1200e-12 - index*100e-12)*1e12
  echo stream{$&k}_latency_ps = $&latency
  let k = k + 1
end
.endc
.end
