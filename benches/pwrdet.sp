Power detector bench

* The adaptation model runs this deck with loop_only=1: the signal-side detectors' zero, filter
* corners and curve at five amplitudes, which its loop reads, without the reference-side detectors,
* the slopes and the selectivity.
.param loop_only=0
.csparam loop_only={loop_only}

* stimulus and filter start, set from the control section
.param amp=0.2 kp=1 kf=0 ks=0 probe=0 ibias=100u
.param fhs=1.5 fhr=1.5 fls=1.5 flr=1.5
.ic v(xhs.xdet.f)={fhs} v(xls.xdet.f)={fls}

* source like obuf's output, 140 ohm a side, amp differential peak
.subckt drive pat inp inn vcc cm=0.28
vcm mid vcc {-cm}
ep sp mid pat 0 {amp/2}
en sn mid pat 0 {-amp/2}
rp sp inp 140
rn sn inn 140
.ends

* detector with its 100 uA reference, loaded by a comparator input
.subckt detector pat lf out vcc cm=0.28
xdrive pat inp inn vcc drive cm={cm}
vmeter vcc vdet 0
ib vcc ib {ibias}
xdet inp inn lf out ib vdet 0 pwrdet
cload out 0 20f
.ends

vcc vcc 0 {vdd}
vlf lfh 0 {vdd_lv}

* unit patterns at 10 GBd, 30 ps edges, 0 V at the operating point
* PRBS7 (x^7 + x^6 + 1) repeating every 12.7 ns
vprbs prbs 0 dc 0 ac {1-probe} pwl(
+ 0n 0 0.1n 0 0.115n 1 0.13n 1 0.8n 1 0.83n -1 1.4n -1 1.43n 1 1.5n 1 1.53n -1 2n -1 2.03n 1 2.2n 1
+ 2.23n -1 2.6n -1 2.63n 1 2.7n 1 2.73n -1 2.8n -1 2.83n 1 2.9n 1 2.93n -1 3.2n -1 3.23n 1 3.6n 1
+ 3.63n -1 3.8n -1 3.83n 1 3.9n 1 3.93n -1 4.2n -1 4.23n 1 4.3n 1 4.33n -1 4.4n -1 4.43n 1 4.6n 1
+ 4.63n -1 4.8n -1 4.83n 1 5.1n 1 5.13n -1 5.2n -1 5.23n 1 5.3n 1 5.33n -1 5.4n -1 5.43n 1 5.5n 1
+ 5.53n -1 5.7n -1 5.73n 1 6.2n 1 6.23n -1 6.3n -1 6.33n 1 6.4n 1 6.43n -1 6.8n -1 6.83n 1 7.1n 1
+ 7.13n -1 7.4n -1 7.43n 1 7.5n 1 7.53n -1 7.7n -1 7.73n 1 7.8n 1 7.83n -1 8n -1 8.03n 1 8.2n 1
+ 8.23n -1 8.3n -1 8.33n 1 8.5n 1 8.53n -1 8.6n -1 8.63n 1 8.7n 1 8.73n -1 8.8n -1 8.83n 1 9n 1
+ 9.03n -1 9.1n -1 9.13n 1 9.5n 1 9.53n -1 9.6n -1 9.63n 1 9.8n 1 9.83n -1 10.1n -1 10.13n 1 10.3n 1
+ 10.33n -1 10.4n -1 10.43n 1 10.5n 1 10.53n -1 10.7n -1 10.73n 1 10.8n 1 10.83n -1 10.9n -1
+ 10.93n 1 11.2n 1 11.23n -1 11.3n -1 11.33n 1 11.6n 1 11.63n -1 11.8n -1 11.83n 1 12n 1 12.03n -1
+ 12.2n -1 12.23n 1 12.3n 1 12.33n -1 12.4n -1 12.43n 1 12.5n 1 12.53n -1 12.6n -1 12.63n 1 12.7n 1
+ 12.73n -1 12.8n -1 12.83n 1
+ ) r=0.13n
* 5 GHz and 100 MHz squares
vfast fast 0 pwl(0 0 0.1n 0 0.115n 1 0.13n 1 0.2n 1 0.23n -1 0.3n -1 0.33n 1) r=0.13n
vslow slow 0 pwl(0 0 0.1n 0 0.115n 1 0.13n 1 5.1n 1 5.13n -1 10.1n -1 10.13n 1) r=0.13n
bpat pat 0 v={kp}*v(prbs) + {kf}*v(fast) + {ks}*v(slow)

* signal detector at obuf's common mode, reference detector at the limiter's lowest
xhs pat 0 hs vcc detector cm=0.28
xls pat lfh ls vcc detector cm=0.28
.if (loop_only == 0)
xhr pat 0 hr vcc detector cm=0.4
xlr pat lfh lr vcc detector cm=0.4
.ic v(xhr.xdet.f)={fhr} v(xlr.xdet.f)={flr}
.endif

* current probes into the rectifier nodes, for the low-pass response
iprobe 0 xhs.xdet.eh dc 0 ac {probe}
iprobl 0 xls.xdet.el dc 0 ac {probe}

.control
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
set detectors = ( hs hr ls lr )
if loop_only
  set detectors = ( hs ls )
end

* offset and supply current, no input
op
setplot const
let hf_zero_v = op1.v(hs)
let lf_zero_v = op1.v(ls)
let hf_ma = 1e3*op1.i(v.xhs.vmeter)
let lf_ma = 1e3*op1.i(v.xls.vmeter)
print hf_zero_v lf_zero_v hf_ma lf_ma
compose rest values 0 0 0 0
let rest[0] = op1.v(xhs.xdet.f)
let rest[2] = op1.v(xls.xdet.f)
if loop_only eq 0
  let ref_hf_zero_v = op1.v(hr)
  let ref_lf_zero_v = op1.v(lr)
  print ref_hf_zero_v ref_lf_zero_v
  let rest[1] = op1.v(xhr.xdet.f)
  let rest[3] = op1.v(xlr.xdet.f)
end

* input admittance at 5 GHz, p side
ac lin 1 5e9 5e9
let yhf = (v(xhs.xdrive.sp) - v(xhs.inp))/140/v(xhs.inp)
let ylf = (v(xls.xdrive.sp) - v(xls.inp))/140/v(xls.inp)
setplot const
let cin_hf_ff = 1e15*imag(ac1.yhf)/(2*pi*5e9)
let cin_lf_ff = 1e15*imag(ac1.ylf)/(2*pi*5e9)
let rin_kohm = 1e-3/real(ac1.yhf)
print cin_hf_ff cin_lf_ff rin_kohm

* filter corners: high-pass to the rectifier's bases, low-pass to the lf followers' bases,
* each 3 dB under its largest gain
ac dec 40 1e6 2e10
let hf_gain = mag(v(xhs.xdet.hp) - v(xhs.xdet.hn))/mag(v(xhs.inp) - v(xhs.inn))
let lf_gain = mag(v(xls.xdet.lp) - v(xls.xdet.ln))/mag(v(xls.inp) - v(xls.inn))
let hf_level = vecmax(hf_gain)/sqrt(2)
let lf_level = vecmax(lf_gain)/sqrt(2)
let hf_corner = -1
let lf_corner = -1
meas ac hf_corner when hf_gain=hf_level rise=1
meas ac lf_corner when lf_gain=lf_level fall=last
setplot const
let hf_corner_mhz = 1e-6*ac2.hf_corner
let lf_corner_mhz = 1e-6*ac2.lf_corner
print hf_corner_mhz lf_corner_mhz
if (hf_corner_mhz le 0) | (lf_corner_mhz le 0)
  echo error: a filter corner was not found
  quit 1
end

* low-pass time constant from rectifier node to output
alterparam probe = 1
reset
ac dec 20 1e3 1e9
let hf_gain = mag(v(hs)/v(xhs.xdet.eh))
let lf_gain = mag(v(ls)/v(xls.xdet.el))
let hf_corner = hf_gain[0]/sqrt(2)
let lf_corner = lf_gain[0]/sqrt(2)
meas ac hf_pole when hf_gain=hf_corner fall=1
meas ac lf_pole when lf_gain=lf_corner fall=1
setplot const
let tau_us = 1e6/(2*pi*ac3.hf_pole)
let tau_lf_us = 1e6/(2*pi*ac3.lf_pole)
let rectifier_to_out_gain = ac3.hf_gain[0]
print tau_us tau_lf_us rectifier_to_out_gain

* largest npn13G2 Vce with the bias off
* Every collector is at vcc but the low-pass stage's, so the emitters tell Vce.
let vce_off_v = 0
alterparam probe = 0
alterparam ibias = 0
reset
op
foreach d $detectors
  let vce = larger(v(vcc) - v(x{$d}.xdet.eh), v(vcc) - v(x{$d}.xdet.el))
  let vce = larger(vce, v(vcc) - v(x{$d}.xdet.eref))
  let vce = larger(vce, larger(v(x{$d}.xdet.ln) - v(x{$d}.xdet.ea), v(x{$d}.xdet.lp) - v(x{$d}.xdet.eb)))
  let const.vce_off_v = larger(const.vce_off_v, vce)
end
setplot const
print vce_off_v

* stimuli
* PRBS at five amplitudes and at 200 mV -1 dB and +1 dB, then 5 GHz and 100 MHz squares at 200 mV;
* the first five alone in the loop's run
compose amps values 0.05 0.1 0.2 0.4 0.75 0.17825 0.2244 0.2 0.2
compose kps values 1 1 1 1 1 1 1 0 0
compose kfs values 0 0 0 0 0 0 0 1 0
compose kss values 0 0 0 0 0 0 0 0 1
compose stops values 25.8e-9 25.8e-9 25.8e-9 25.8e-9 25.8e-9 25.8e-9 25.8e-9 25.7e-9 33.1e-9
let outs = vector(36)
let vce_max_v = 0
let failed = 0
let runs = 9 - 4*loop_only
let k = 0
while k < runs
  setplot const
  let a = amps[k]
  let kp = kps[k]
  let kf = kfs[k]
  let ks = kss[k]
  let stop = stops[k]
  let r0 = rest[0]
  let r1 = rest[1]
  let r2 = rest[2]
  let r3 = rest[3]
  alterparam ibias = 100u
  alterparam amp = $&a
  alterparam kp = $&kp
  alterparam kf = $&kf
  alterparam ks = $&ks
  alterparam fhs = $&r0
  alterparam fhr = $&r1
  alterparam fls = $&r2
  alterparam flr = $&r3
  reset

  * average the rectifier nodes over whole periods after 13 ns of settling
  tran 2p $&stop 0 5p
  let mhs = -1
  let mhr = -1
  let mls = -1
  let mlr = -1
  meas tran mhs avg v(xhs.xdet.eh) from=13.1n to=$&stop
  meas tran mls avg v(xls.xdet.el) from=13.1n to=$&stop
  let const.failed = const.failed + (mhs lt 0) + (mls lt 0)
  if loop_only eq 0
    meas tran mhr avg v(xhr.xdet.eh) from=13.1n to=$&stop
    meas tran mlr avg v(xlr.xdet.el) from=13.1n to=$&stop
    let const.failed = const.failed + (mhr lt 0) + (mlr lt 0)
  end

  * track the largest npn13G2 Vce
  foreach d $detectors
    let vce = larger(v(vcc) - v(x{$d}.xdet.eh), v(vcc) - v(x{$d}.xdet.el))
    let vce = larger(vce, v(vcc) - v(x{$d}.xdet.eref))
    let vce = larger(vce, larger(v(x{$d}.xdet.ln) - v(x{$d}.xdet.ea), v(x{$d}.xdet.lp) - v(x{$d}.xdet.eb)))
    let const.vce_max_v = larger(const.vce_max_v, vecmax(vce))
  end

  * start the filter at those averages and read the outputs
  alterparam fhs = $&mhs
  alterparam fhr = $&mhr
  alterparam fls = $&mls
  alterparam flr = $&mlr
  reset
  tran 1p 50p
  let last = length(time) - 1
  let outs[4*k] = v(hs)[last]
  let outs[4*k+2] = v(ls)[last]
  if loop_only eq 0
    let outs[4*k+1] = v(hr)[last]
    let outs[4*k+3] = v(lr)[last]
  end
  let k = k + 1
end
setplot const
if failed > 0
  echo error: $&failed rectifier averages failed
  quit 1
end

* outputs against amplitude, signal then reference detector
let index = 0
foreach mv 50 100 200 400 750
  let hf_out_{$mv}mv_v = outs[index]
  let lf_out_{$mv}mv_v = outs[index + 2]
  print hf_out_{$mv}mv_v lf_out_{$mv}mv_v
  if loop_only eq 0
    let ref_hf_out_{$mv}mv_v = outs[index + 1]
    let ref_lf_out_{$mv}mv_v = outs[index + 3]
    print ref_hf_out_{$mv}mv_v ref_lf_out_{$mv}mv_v
  end
  let index = index + 4
end
print vce_max_v
if loop_only
  quit 0
end

* slope over 2 dB around 200 mV
let hf_slope_mv_per_db = 500*(outs[24] - outs[20])
let ref_hf_slope_mv_per_db = 500*(outs[25] - outs[21])
let lf_slope_mv_per_db = 500*(outs[26] - outs[22])
let ref_lf_slope_mv_per_db = 500*(outs[27] - outs[23])
print hf_slope_mv_per_db ref_hf_slope_mv_per_db lf_slope_mv_per_db ref_lf_slope_mv_per_db

* selectivity, 5 GHz against 100 MHz at 200 mV
* A rise under 10 uV counts as 10 uV, so a selectivity near 80 dB or more is a lower bound.
let hf_5g_rise_mv = 1e3*(outs[28] - hf_zero_v)
let hf_100m_rise_mv = 1e3*(outs[32] - hf_zero_v)
let lf_5g_rise_mv = 1e3*(outs[30] - lf_zero_v)
let lf_100m_rise_mv = 1e3*(outs[34] - lf_zero_v)
let hf_selectivity_db = 20*log10(larger(hf_5g_rise_mv, 0.01)/larger(abs(hf_100m_rise_mv), 0.01))
let lf_selectivity_db = 20*log10(larger(lf_100m_rise_mv, 0.01)/larger(abs(lf_5g_rise_mv), 0.01))
print hf_5g_rise_mv hf_100m_rise_mv hf_selectivity_db lf_100m_rise_mv lf_5g_rise_mv lf_selectivity_db

* output range and largest Vce
let out_min_v = smaller(vecmin(outs), smaller(hf_zero_v, lf_zero_v))
let out_min_v = smaller(out_min_v, smaller(ref_hf_zero_v, ref_lf_zero_v))
let out_max_v = vecmax(outs)
print out_min_v out_max_v
.endc
.end
