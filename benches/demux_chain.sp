demux chain timing

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
.param cm={vdd-0.2} swing=0.3
.param period=200p edge=30p

* bench clock, 5 GHz through 50 ohm per side, toggling from t = 0 as in the lane
vckp clockp 0 pulse({cm-swing/2} {cm+swing/2} {165p-edge/2} {edge} {edge} {period/2-edge} {period})
vckn clockn 0 pulse({cm+swing/2} {cm-swing/2} {165p-edge/2} {edge} {edge} {period/2-edge} {period})
rckp clockp ckp 50
rckn clockn ckn 50
xclock ckp ckn ck5p ck5n ib_clock vcc 0 clkbuf
iclock 0 ib_clock 100u
* two slicer clock inputs
cslicerp ck5p 0 20f
cslicern ck5n 0 20f

* slicer stand-ins, PRBS7 at 10 Gb/s split into even and odd bits
* Each bit leaves its stand-in 35 ps after the bench clock edge, an assumed clkbuf plus slicer delay.
vpattern0 pattern0 0 pwl(
+ 0 -1 1790p -1 1810p 1 1990p 1 2010p -1 2390p -1 2410p 1 2590p 1 2610p -1 2990p -1 3010p 1 3390p 1
+ 3410p -1 3590p -1 3610p 1 3990p 1 4010p -1 4190p -1 4210p 1 4390p 1 4410p -1 4590p -1 4610p 1
+ 4990p 1 5010p -1 5190p -1 5210p 1 5990p 1 6010p -1 6190p -1 6210p 1 6590p 1 6610p -1 7190p -1
+ 7210p 1 7590p 1 7610p -1 7790p -1 7810p 1 7990p 1 8010p -1 8390p -1 8410p 1 8590p 1 8610p -1 8790p
+ -1 8810p 1 9390p 1 9410p -1 9590p -1 9610p 1 10190p 1 10210p -1 10590p -1 10610p 1 10990p 1 11010p
+ -1 11390p -1 11410p 1 11590p 1 11610p -1 11790p -1 11810p 1 11990p 1 12010p -1 12190p -1 12210p 1
+ 12390p 1 12410p -1 12590p -1 12610p 1 13990p 1 14010p -1 15190p -1 15210p 1 15390p 1 15410p -1
+ 16390p -1 16410p 1 16790p 1 16810p -1 17590p -1 17610p 1 17790p 1 17810p -1 17990p -1 18010p 1
+ 18190p 1 18210p -1 18790p -1 18810p 1 19590p 1 19610p -1 19990p -1 20010p 1 20190p 1 20210p -1
+ 20790p -1 20810p 1 20990p 1 21010p -1 21190p -1 21210p 1 21590p 1 21610p -1 21990p -1 22010p 1
+ 22590p 1 22610p -1 22790p -1 22810p 1 22990p 1 23010p -1 23190p -1 23210p 1 23390p 1 23410p -1
+ 23790p -1 23810p 1 24790p 1 24810p -1 24990p -1 25010p 1 25190p 1 25210p -1 25990p -1 26010p 1 )
vpattern180 pattern180 0 pwl(
+ 0 -1 2490p -1 2510p 1 2690p 1 2710p -1 3690p -1 3710p 1 4090p 1 4110p -1 4890p -1 4910p 1 5090p 1
+ 5110p -1 5290p -1 5310p 1 5490p 1 5510p -1 6090p -1 6110p 1 6890p 1 6910p -1 7290p -1 7310p 1
+ 7490p 1 7510p -1 8090p -1 8110p 1 8290p 1 8310p -1 8490p -1 8510p 1 8890p 1 8910p -1 9290p -1
+ 9310p 1 9890p 1 9910p -1 10090p -1 10110p 1 10290p 1 10310p -1 10490p -1 10510p 1 10690p 1 10710p
+ -1 11090p -1 11110p 1 12090p 1 12110p -1 12290p -1 12310p 1 12490p 1 12510p -1 13290p -1 13310p 1
+ 13890p 1 13910p -1 14490p -1 14510p 1 14690p 1 14710p -1 15090p -1 15110p 1 15290p 1 15310p -1
+ 15690p -1 15710p 1 16090p 1 16110p -1 16290p -1 16310p 1 16690p 1 16710p -1 16890p -1 16910p 1
+ 17090p 1 17110p -1 17290p -1 17310p 1 17690p 1 17710p -1 17890p -1 17910p 1 18690p 1 18710p -1
+ 18890p -1 18910p 1 19290p 1 19310p -1 19890p -1 19910p 1 20290p 1 20310p -1 20490p -1 20510p 1
+ 20690p 1 20710p -1 21090p -1 21110p 1 21290p 1 21310p -1 21490p -1 21510p 1 22090p 1 22110p -1
+ 22290p -1 22310p 1 22890p 1 22910p -1 23290p -1 23310p 1 23690p 1 23710p -1 24090p -1 24110p 1
+ 24290p 1 24310p -1 24490p -1 24510p 1 24690p 1 24710p -1 24890p -1 24910p 1 25090p 1 25110p -1
+ 25290p -1 25310p 1 )
bslice0p s0p 0 v={vdd-0.15}+0.15*v(pattern0)
bslice0n s0n 0 v={vdd-0.15}-0.15*v(pattern0)
bslice180p s180p 0 v={vdd-0.15}+0.15*v(pattern180)
bslice180n s180n 0 v={vdd-0.15}-0.15*v(pattern180)

* dividers
xdiv1 ck5p ck5n ip in qp qn ib_div1 vcc 0 div2
idiv1 0 ib_div1 100u
xdiv2 ip in i2p i2n q2p q2n ib_div2 vcc 0 div2
idiv2 0 ib_div2 100u

* first stage, each slicer sampled mid-bit by the other quadrature phase
xfirst0 s0p s0n qp qn a0p a0n a1p a1n ib_first0 vcc 0 demux12
ifirst0 0 ib_first0 100u
xfirst180 s180p s180n ip in b0p b0n b1p b1n ib_first180 vcc 0 demux12
ifirst180 0 ib_first180 100u

* second stage on the 1.25 GHz I phase
xsecond0 a0p a0n i2p i2n stream1p stream1n stream5p stream5n ib_second0 vcc 0 demux12
xsecond1 a1p a1n i2p i2n stream3p stream3n stream7p stream7n ib_second1 vcc 0 demux12
xsecond2 b0p b0n i2p i2n stream0p stream0n stream4p stream4n ib_second2 vcc 0 demux12
xsecond3 b1p b1n i2p i2n stream2p stream2n stream6p stream6n ib_second3 vcc 0 demux12
isecond0 0 ib_second0 100u
isecond1 0 ib_second1 100u
isecond2 0 ib_second2 100u
isecond3 0 ib_second3 100u

* lane loads, one converter per stream and one for the word clock
xconvert0 stream0p stream0n word0 ib_convert0 vcc vdd_lv 0 cml2cmos
iconvert0 0 ib_convert0 100u
xconvert1 stream1p stream1n word1 ib_convert1 vcc vdd_lv 0 cml2cmos
iconvert1 0 ib_convert1 100u
xconvert2 stream2p stream2n word2 ib_convert2 vcc vdd_lv 0 cml2cmos
iconvert2 0 ib_convert2 100u
xconvert3 stream3p stream3n word3 ib_convert3 vcc vdd_lv 0 cml2cmos
iconvert3 0 ib_convert3 100u
xconvert4 stream4p stream4n word4 ib_convert4 vcc vdd_lv 0 cml2cmos
iconvert4 0 ib_convert4 100u
xconvert5 stream5p stream5n word5 ib_convert5 vcc vdd_lv 0 cml2cmos
iconvert5 0 ib_convert5 100u
xconvert6 stream6p stream6n word6 ib_convert6 vcc vdd_lv 0 cml2cmos
iconvert6 0 ib_convert6 100u
xconvert7 stream7p stream7n word7 ib_convert7 vcc vdd_lv 0 cml2cmos
iconvert7 0 ib_convert7 100u
xconvertclock i2p i2n clock125 ib_convertclock vcc vdd_lv 0 cml2cmos
iconvertclock 0 ib_convertclock 100u
* unused Q phase of the second divider
cq2p q2p 0 10f
cq2n q2n 0 10f

* An ideal current source into a bias diode stalls the operating point, so each diode gets a start value.
.nodeset v(ib_clock)=0.9 v(ib_div1)=0.9 v(ib_div2)=0.9 v(ib_first0)=0.9 v(ib_first180)=0.9
+ v(ib_second0)=0.9 v(ib_second1)=0.9 v(ib_second2)=0.9 v(ib_second3)=0.9 v(ib_convert0)=0.9
+ v(ib_convert1)=0.9 v(ib_convert2)=0.9 v(ib_convert3)=0.9 v(ib_convert4)=0.9 v(ib_convert5)=0.9
+ v(ib_convert6)=0.9 v(ib_convert7)=0.9 v(ib_convertclock)=0.9

.control
tran 1p 21.0n
let cksecond = v(i2p)-v(i2n)
let stream0 = v(stream0p)-v(stream0n)
let stream1 = v(stream1p)-v(stream1n)
let stream2 = v(stream2p)-v(stream2n)
let stream3 = v(stream3p)-v(stream3n)
let stream4 = v(stream4p)-v(stream4n)
let stream5 = v(stream5p)-v(stream5n)
let stream6 = v(stream6p)-v(stream6n)
let stream7 = v(stream7p)-v(stream7n)

* setup and hold at every demux, both clock edges
let data0 = v(s0p)-v(s0n)
let clock0 = v(qp)-v(qn)
let data1 = v(s180p)-v(s180n)
let clock1 = v(ip)-v(in)
let data2 = v(a0p)-v(a0n)
let clock2 = v(i2p)-v(i2n)
let data3 = v(a1p)-v(a1n)
let clock3 = v(i2p)-v(i2n)
let data4 = v(b0p)-v(b0n)
let clock4 = v(i2p)-v(i2n)
let data5 = v(b1p)-v(b1n)
let clock5 = v(i2p)-v(i2n)
let stage = 0
while stage lt 6
  if stage = 0
    set name = first0
    let data = data0
    let clock = clock0
    let bit = 200e-12
  end
  if stage = 1
    set name = first180
    let data = data1
    let clock = clock1
    let bit = 200e-12
  end
  if stage = 2
    set name = second0
    let data = data2
    let clock = clock2
    let bit = 400e-12
  end
  if stage = 3
    set name = second1
    let data = data3
    let clock = clock3
    let bit = 400e-12
  end
  if stage = 4
    set name = second2
    let data = data4
    let clock = clock4
    let bit = 400e-12
  end
  if stage = 5
    set name = second3
    let data = data5
    let clock = clock5
    let bit = 400e-12
  end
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
  let stage = stage + 1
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
while k < 8
  meas tran change when stream{$&k}=0 cross=1 td=6.0e-9
  meas tran capture when cksecond=0 rise=1 td=$&change
  let index = floor((capture - 1200e-12)/100e-12) - 13 + k + best_shift
  let latency = (change - 1200e-12 - index*100e-12)*1e12
  echo stream{$&k}_latency_ps = $&latency
  let k = k + 1
end
.endc
.end
