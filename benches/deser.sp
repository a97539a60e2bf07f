Deserialiser bench
* common mode at the low end of the CML window, least swing
.param cm_off=0.3 swing=0.25 rs=400

* supplies, one source a block
vcc vcc 0 {vdd}
vconv vdd_conv 0 {vdd_lv}
vdiv vdd_div 0 {vdd_lv}
vdes vdd_des 0 {vdd_lv}
vprobe vdd_probe 0 {vdd_lv}
vhalf half 0 {vdd_lv/2}

* one bias unit a converter
ibclk 0 ibias_clk 100u
ibdat 0 ibias_dat 100u

* CML clock and data behind a CML load resistance
* data moves 50 ps after the clock falls
vkp kp0 0 pulse({vdd-cm_off-swing/2} {vdd-cm_off+swing/2} 1n 40p 40p 360p 800p)
vkn kn0 0 pulse({vdd-cm_off+swing/2} {vdd-cm_off-swing/2} 1n 40p 40p 360p 800p)
rkp kp0 kp {rs}
rkn kn0 kn {rs}
* PRBS7 from all ones, 000000100000110000101000111100100010110011101010
vdp dp0 0 pwl(0 {vdd-cm_off-swing/2} 6250p {vdd-cm_off-swing/2} 6290p {vdd-cm_off+swing/2} 7050p {vdd-cm_off+swing/2} 7090p {vdd-cm_off-swing/2} 11050p {vdd-cm_off-swing/2} 11090p {vdd-cm_off+swing/2} 12650p {vdd-cm_off+swing/2} 12690p {vdd-cm_off-swing/2} 15850p {vdd-cm_off-swing/2} 15890p {vdd-cm_off+swing/2} 16650p {vdd-cm_off+swing/2} 16690p {vdd-cm_off-swing/2} 17450p {vdd-cm_off-swing/2} 17490p {vdd-cm_off+swing/2} 18250p {vdd-cm_off+swing/2} 18290p {vdd-cm_off-swing/2} 20650p {vdd-cm_off-swing/2} 20690p {vdd-cm_off+swing/2} 23850p {vdd-cm_off+swing/2} 23890p {vdd-cm_off-swing/2} 25450p {vdd-cm_off-swing/2} 25490p {vdd-cm_off+swing/2} 26250p {vdd-cm_off+swing/2} 26290p {vdd-cm_off-swing/2} 28650p {vdd-cm_off-swing/2} 28690p {vdd-cm_off+swing/2} 29450p {vdd-cm_off+swing/2} 29490p {vdd-cm_off-swing/2} 30250p {vdd-cm_off-swing/2} 30290p {vdd-cm_off+swing/2} 31850p {vdd-cm_off+swing/2} 31890p {vdd-cm_off-swing/2} 33450p {vdd-cm_off-swing/2} 33490p {vdd-cm_off+swing/2} 35850p {vdd-cm_off+swing/2} 35890p {vdd-cm_off-swing/2} 36650p {vdd-cm_off-swing/2} 36690p {vdd-cm_off+swing/2} 37450p {vdd-cm_off+swing/2} 37490p {vdd-cm_off-swing/2} 38250p {vdd-cm_off-swing/2} 38290p {vdd-cm_off+swing/2} 39050p {vdd-cm_off+swing/2} 39090p {vdd-cm_off-swing/2})
vdn dn0 0 pwl(0 {vdd-cm_off+swing/2} 6250p {vdd-cm_off+swing/2} 6290p {vdd-cm_off-swing/2} 7050p {vdd-cm_off-swing/2} 7090p {vdd-cm_off+swing/2} 11050p {vdd-cm_off+swing/2} 11090p {vdd-cm_off-swing/2} 12650p {vdd-cm_off-swing/2} 12690p {vdd-cm_off+swing/2} 15850p {vdd-cm_off+swing/2} 15890p {vdd-cm_off-swing/2} 16650p {vdd-cm_off-swing/2} 16690p {vdd-cm_off+swing/2} 17450p {vdd-cm_off+swing/2} 17490p {vdd-cm_off-swing/2} 18250p {vdd-cm_off-swing/2} 18290p {vdd-cm_off+swing/2} 20650p {vdd-cm_off+swing/2} 20690p {vdd-cm_off-swing/2} 23850p {vdd-cm_off-swing/2} 23890p {vdd-cm_off+swing/2} 25450p {vdd-cm_off+swing/2} 25490p {vdd-cm_off-swing/2} 26250p {vdd-cm_off-swing/2} 26290p {vdd-cm_off+swing/2} 28650p {vdd-cm_off+swing/2} 28690p {vdd-cm_off-swing/2} 29450p {vdd-cm_off-swing/2} 29490p {vdd-cm_off+swing/2} 30250p {vdd-cm_off+swing/2} 30290p {vdd-cm_off-swing/2} 31850p {vdd-cm_off-swing/2} 31890p {vdd-cm_off+swing/2} 33450p {vdd-cm_off+swing/2} 33490p {vdd-cm_off-swing/2} 35850p {vdd-cm_off-swing/2} 35890p {vdd-cm_off+swing/2} 36650p {vdd-cm_off+swing/2} 36690p {vdd-cm_off-swing/2} 37450p {vdd-cm_off-swing/2} 37490p {vdd-cm_off+swing/2} 38250p {vdd-cm_off+swing/2} 38290p {vdd-cm_off-swing/2} 39050p {vdd-cm_off-swing/2} 39090p {vdd-cm_off+swing/2})
rdp dp0 dp {rs}
rdn dn0 dn {rs}

* converters
xconvclk kp kn clk ibias_clk vcc vdd_conv 0 cml2cmos
xconvdat dp dn d ibias_dat vcc vdd_conv 0 cml2cmos

* divider and deserialiser, reset released mid-cycle
vrst rst 0 pwl(0 {vdd_lv} 3.3n {vdd_lv} 3.35n 0)
xdiv clk rst load clk_par clk_word vdd_div 0 clkdiv4
xdes d clk load q3 q2 q1 q0 vdd_des 0 deser14
cq3 q3 0 5f
cq2 q2 0 5f
cq1 q1 0 5f
cq0 q0 0 5f
cpar clk_par 0 20f
cword clk_word 0 20f

* pins and wires of the other seven deserialisers
crestclk clk 0 45f
crestload load 0 40f

* setup probe: flip-flops with data a fixed time ahead of the clock
vpck pck0 0 pulse(0 {vdd_lv} 1n 60p 60p 340p 800p)
xpckbuf pck pck0 vdd_probe 0 sg13g2_buf_2
vpd0 pd00 0 pulse(0 {vdd_lv} 1800p 60p 60p 740p 1600p)
xpdbuf0 pd0 pd00 vdd_probe 0 sg13g2_buf_2
xpff0 pq0 pqn0 pck pd0 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd1 pd10 0 pulse(0 {vdd_lv} 1780p 60p 60p 740p 1600p)
xpdbuf1 pd1 pd10 vdd_probe 0 sg13g2_buf_2
xpff1 pq1 pqn1 pck pd1 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd2 pd20 0 pulse(0 {vdd_lv} 1760p 60p 60p 740p 1600p)
xpdbuf2 pd2 pd20 vdd_probe 0 sg13g2_buf_2
xpff2 pq2 pqn2 pck pd2 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd3 pd30 0 pulse(0 {vdd_lv} 1740p 60p 60p 740p 1600p)
xpdbuf3 pd3 pd30 vdd_probe 0 sg13g2_buf_2
xpff3 pq3 pqn3 pck pd3 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd4 pd40 0 pulse(0 {vdd_lv} 1720p 60p 60p 740p 1600p)
xpdbuf4 pd4 pd40 vdd_probe 0 sg13g2_buf_2
xpff4 pq4 pqn4 pck pd4 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd5 pd50 0 pulse(0 {vdd_lv} 1700p 60p 60p 740p 1600p)
xpdbuf5 pd5 pd50 vdd_probe 0 sg13g2_buf_2
xpff5 pq5 pqn5 pck pd5 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd6 pd60 0 pulse(0 {vdd_lv} 1680p 60p 60p 740p 1600p)
xpdbuf6 pd6 pd60 vdd_probe 0 sg13g2_buf_2
xpff6 pq6 pqn6 pck pd6 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd7 pd70 0 pulse(0 {vdd_lv} 1660p 60p 60p 740p 1600p)
xpdbuf7 pd7 pd70 vdd_probe 0 sg13g2_buf_2
xpff7 pq7 pqn7 pck pd7 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd8 pd80 0 pulse(0 {vdd_lv} 1640p 60p 60p 740p 1600p)
xpdbuf8 pd8 pd80 vdd_probe 0 sg13g2_buf_2
xpff8 pq8 pqn8 pck pd8 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd9 pd90 0 pulse(0 {vdd_lv} 1620p 60p 60p 740p 1600p)
xpdbuf9 pd9 pd90 vdd_probe 0 sg13g2_buf_2
xpff9 pq9 pqn9 pck pd9 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd10 pd100 0 pulse(0 {vdd_lv} 1600p 60p 60p 740p 1600p)
xpdbuf10 pd10 pd100 vdd_probe 0 sg13g2_buf_2
xpff10 pq10 pqn10 pck pd10 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd11 pd110 0 pulse(0 {vdd_lv} 1580p 60p 60p 740p 1600p)
xpdbuf11 pd11 pd110 vdd_probe 0 sg13g2_buf_2
xpff11 pq11 pqn11 pck pd11 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd12 pd120 0 pulse(0 {vdd_lv} 1560p 60p 60p 740p 1600p)
xpdbuf12 pd12 pd120 vdd_probe 0 sg13g2_buf_2
xpff12 pq12 pqn12 pck pd12 vdd_probe vdd_probe 0 sg13g2_dfrbp_1
vpd13 pd130 0 pulse(0 {vdd_lv} 1540p 60p 60p 740p 1600p)
xpdbuf13 pd13 pd130 vdd_probe 0 sg13g2_buf_2
xpff13 pq13 pqn13 pck pd13 vdd_probe vdd_probe 0 sg13g2_dfrbp_1

.control
save v(kp) v(kn) v(dp) v(dn) v(clk) v(d) v(load) v(clk_par) v(q0) v(q1) v(q2) v(q3) v(half) v(xdes.ck) v(xdes.cks) v(xdes.ckw) v(xdes.s0) v(xdes.s1) v(xdes.s2) v(xdes.s3) v(pck) v(pd0) v(pq0) v(pd1) v(pq1) v(pd2) v(pq2) v(pd3) v(pq3) v(pd4) v(pq4) v(pd5) v(pq5) v(pd6) v(pq6) v(pd7) v(pq7) v(pd8) v(pq8) v(pd9) v(pq9) v(pd10) v(pq10) v(pd11) v(pq11) v(pd12) v(pq12) v(pd13) v(pq13) v(vcc) v(vdd_des) i(vcc) i(vconv) i(vdiv) i(vdes)
tran 5p 41.85n

* power over whole words
let tp0 = 12n
let tp1 = tp0 + 25.6n
meas tran icc avg i(vcc) from=$&tp0 to=$&tp1
meas tran iconv avg i(vconv) from=$&tp0 to=$&tp1
meas tran idiv avg i(vdiv) from=$&tp0 to=$&tp1
meas tran ides avg i(vdes) from=$&tp0 to=$&tp1
let vsup = v(vcc)[0]
let vlv = v(vdd_des)[0]
let vcc_power_mw = -icc*vsup*1e3
let vdd_lv_power_mw = -(iconv+idiv+ides)*vlv*1e3
let conv_current_ua = -iconv*1e6/2
let deser_power_mw = -ides*vlv*1e3
let div_power_mw = -idiv*vlv*1e3
print vcc_power_mw vdd_lv_power_mw deser_power_mw div_power_mw
let conv_vcc_ua = -icc*1e6/2
print conv_current_ua conv_vcc_ua

* converter delay, CML crossing to CMOS half supply
let h = v(half)[0]
let kd = v(kp) - v(kn)
let dd = v(dp) - v(dn)
meas tran conv_rise_s trig kd val=0 rise=20 targ v(clk) val=$&h rise=20
meas tran conv_fall_s trig kd val=0 fall=20 targ v(clk) val=$&h fall=20
meas tran data_delay_s trig dd val=0 cross=16 targ v(d) val=$&h cross=16
meas tran tclk20 when v(clk)=$&h rise=20
meas tran tclk21 when v(clk)=$&h rise=21
meas tran tclkf when v(clk)=$&h fall=1 from=$&tclk20
let conv_rise_ps = conv_rise_s*1e12
let conv_fall_ps = conv_fall_s*1e12
let data_delay_ps = data_delay_s*1e12
let clock_duty = (tclkf - tclk20)/(tclk21 - tclk20)
print conv_rise_ps conv_fall_ps data_delay_ps clock_duty

* uniform time grid
linearize
let h = v(half)[0]
let tb = 800p
let dt = time[1] - time[0]
let n = length(time)
let tt = time[1,n-1]
let ts = 8n
let win = tt gt ts

* latest data arrival at each flip-flop of the deserialiser, as a phase after its clock edge
meas tran tck when v(xdes.cks)=$&h rise=10
let rel = tt - tck
let ph = rel - tb*floor(rel/tb)
let late = 0
let early = tb
let s = v(d) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let a = vecmax(tr*win*ph)
if a > late
let late = a
end
let s = v(xdes.s0) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let a = vecmax(tr*win*ph)
if a > late
let late = a
end
let a = vecmin(tr*win*ph + (1 - tr*win)*tb)
if a < early
let early = a
end
let s = v(xdes.s1) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let a = vecmax(tr*win*ph)
if a > late
let late = a
end
let a = vecmin(tr*win*ph + (1 - tr*win)*tb)
if a < early
let early = a
end
let s = v(xdes.s2) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let a = vecmax(tr*win*ph)
if a > late
let late = a
end
let a = vecmin(tr*win*ph + (1 - tr*win)*tb)
if a < early
let early = a
end
let s = v(xdes.s3) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let a = vecmax(tr*win*ph)
if a > late
let late = a
end
let a = vecmin(tr*win*ph + (1 - tr*win)*tb)
if a < early
let early = a
end
* word clock edge against the shift clock, for hold
meas tran tckw when v(xdes.ckw)=$&h rise=3
let skew = (tckw - tck) - tb*floor((tckw - tck)/tb + 0.5)
let hold_margin_ps = (early - skew)*1e12
* load is held by the gate latch, which closes on the rising edge of the local clock
meas tran tckl when v(xdes.ck)=$&h rise=10
let rel = tt - tckl
let phl = rel - tb*floor(rel/tb)
let s = v(load) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let late_load = vecmax(tr*win*phl)
let load_margin_ps = (tb - late_load)*1e12
let arrival_margin_ps = (tb - late)*1e12

* setup time: least offset that still captures in time
meas tran tpck when v(pck)=$&h rise=10
let rel = tt - tpck
let ph = rel - tb*floor(rel/tb)
let setup = 1
let s = v(pd0) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset0 = tb - vecmax(tr*win*ph)
let s = v(pq0) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay0 = vecmax(tr*win*ph)
let s = v(pd1) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset1 = tb - vecmax(tr*win*ph)
let s = v(pq1) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay1 = vecmax(tr*win*ph)
let s = v(pd2) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset2 = tb - vecmax(tr*win*ph)
let s = v(pq2) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay2 = vecmax(tr*win*ph)
let s = v(pd3) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset3 = tb - vecmax(tr*win*ph)
let s = v(pq3) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay3 = vecmax(tr*win*ph)
let s = v(pd4) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset4 = tb - vecmax(tr*win*ph)
let s = v(pq4) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay4 = vecmax(tr*win*ph)
let s = v(pd5) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset5 = tb - vecmax(tr*win*ph)
let s = v(pq5) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay5 = vecmax(tr*win*ph)
let s = v(pd6) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset6 = tb - vecmax(tr*win*ph)
let s = v(pq6) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay6 = vecmax(tr*win*ph)
let s = v(pd7) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset7 = tb - vecmax(tr*win*ph)
let s = v(pq7) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay7 = vecmax(tr*win*ph)
let s = v(pd8) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset8 = tb - vecmax(tr*win*ph)
let s = v(pq8) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay8 = vecmax(tr*win*ph)
let s = v(pd9) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset9 = tb - vecmax(tr*win*ph)
let s = v(pq9) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay9 = vecmax(tr*win*ph)
let s = v(pd10) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset10 = tb - vecmax(tr*win*ph)
let s = v(pq10) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay10 = vecmax(tr*win*ph)
let s = v(pd11) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset11 = tb - vecmax(tr*win*ph)
let s = v(pq11) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay11 = vecmax(tr*win*ph)
let s = v(pd12) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset12 = tb - vecmax(tr*win*ph)
let s = v(pq12) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay12 = vecmax(tr*win*ph)
let s = v(pd13) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let offset13 = tb - vecmax(tr*win*ph)
let s = v(pq13) gt h
let tr = abs(s[1,n-1] - s[0,n-2])
let delay13 = vecmax(tr*win*ph)
let dref = delay13
let ta = tpck + 9.6n + 2*dref
let tb2 = ta + tb
let ia = floor((ta - time[0])/dt + 0.5)
let ib = floor((tb2 - time[0])/dt + 0.5)
let good = (v(pq0)[ia] gt h)*(v(pq0)[ib] lt h)*(delay0 lt 1.1*dref)*(offset0 lt tb/2)
if good > 0.5
if offset0 < setup
let setup = offset0
end
end
let good = (v(pq1)[ia] gt h)*(v(pq1)[ib] lt h)*(delay1 lt 1.1*dref)*(offset1 lt tb/2)
if good > 0.5
if offset1 < setup
let setup = offset1
end
end
let good = (v(pq2)[ia] gt h)*(v(pq2)[ib] lt h)*(delay2 lt 1.1*dref)*(offset2 lt tb/2)
if good > 0.5
if offset2 < setup
let setup = offset2
end
end
let good = (v(pq3)[ia] gt h)*(v(pq3)[ib] lt h)*(delay3 lt 1.1*dref)*(offset3 lt tb/2)
if good > 0.5
if offset3 < setup
let setup = offset3
end
end
let good = (v(pq4)[ia] gt h)*(v(pq4)[ib] lt h)*(delay4 lt 1.1*dref)*(offset4 lt tb/2)
if good > 0.5
if offset4 < setup
let setup = offset4
end
end
let good = (v(pq5)[ia] gt h)*(v(pq5)[ib] lt h)*(delay5 lt 1.1*dref)*(offset5 lt tb/2)
if good > 0.5
if offset5 < setup
let setup = offset5
end
end
let good = (v(pq6)[ia] gt h)*(v(pq6)[ib] lt h)*(delay6 lt 1.1*dref)*(offset6 lt tb/2)
if good > 0.5
if offset6 < setup
let setup = offset6
end
end
let good = (v(pq7)[ia] gt h)*(v(pq7)[ib] lt h)*(delay7 lt 1.1*dref)*(offset7 lt tb/2)
if good > 0.5
if offset7 < setup
let setup = offset7
end
end
let good = (v(pq8)[ia] gt h)*(v(pq8)[ib] lt h)*(delay8 lt 1.1*dref)*(offset8 lt tb/2)
if good > 0.5
if offset8 < setup
let setup = offset8
end
end
let good = (v(pq9)[ia] gt h)*(v(pq9)[ib] lt h)*(delay9 lt 1.1*dref)*(offset9 lt tb/2)
if good > 0.5
if offset9 < setup
let setup = offset9
end
end
let good = (v(pq10)[ia] gt h)*(v(pq10)[ib] lt h)*(delay10 lt 1.1*dref)*(offset10 lt tb/2)
if good > 0.5
if offset10 < setup
let setup = offset10
end
end
let good = (v(pq11)[ia] gt h)*(v(pq11)[ib] lt h)*(delay11 lt 1.1*dref)*(offset11 lt tb/2)
if good > 0.5
if offset11 < setup
let setup = offset11
end
end
let good = (v(pq12)[ia] gt h)*(v(pq12)[ib] lt h)*(delay12 lt 1.1*dref)*(offset12 lt tb/2)
if good > 0.5
if offset12 < setup
let setup = offset12
end
end
let good = (v(pq13)[ia] gt h)*(v(pq13)[ib] lt h)*(delay13 lt 1.1*dref)*(offset13 lt tb/2)
if good > 0.5
if offset13 < setup
let setup = offset13
end
end
let setup_ps = setup*1e12
let setup_slack_ps = arrival_margin_ps - setup_ps
if load_margin_ps < arrival_margin_ps
let setup_slack_ps = load_margin_ps - setup_ps
end
let clk_to_q_ps = dref*1e12
print arrival_margin_ps load_margin_ps hold_margin_ps setup_ps setup_slack_ps clk_to_q_ps

* words at each clk_par rise, checked against the pattern at the best bit alignment
compose pat values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
meas tran tpar when v(clk_par)=$&h rise=2
let nw = floor((41.85n - 0.2n - tpar)/3.2n) + 1
let best = 1000
let bestc = -1
let c = 0
while c < 12
let err = 0
let cnt = 0
let k = 2
while k < nw
let tk = tpar + k*3.2n
let ik = floor((tk - time[0])/dt + 0.5)
let base = floor((tk - 1.45n)/tb)
let j = base - c - 3
if j >= 0
if j < 48
let got = v(q0)[ik] gt h
let err = err + abs(got - pat[j])
let cnt = cnt + 1
end
end
let j = base - c - 2
if j >= 0
if j < 48
let got = v(q1)[ik] gt h
let err = err + abs(got - pat[j])
let cnt = cnt + 1
end
end
let j = base - c - 1
if j >= 0
if j < 48
let got = v(q2)[ik] gt h
let err = err + abs(got - pat[j])
let cnt = cnt + 1
end
end
let j = base - c - 0
if j >= 0
if j < 48
let got = v(q3)[ik] gt h
let err = err + abs(got - pat[j])
let cnt = cnt + 1
end
end
let k = k + 1
end
if err < best
let best = err
let bestc = c
let bits_checked = cnt
end
let c = c + 1
end
let deser_errors = best
let deser_latency_bits = bestc
print deser_errors bits_checked deser_latency_bits
.endc
.end
