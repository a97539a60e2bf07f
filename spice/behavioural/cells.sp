* Behavioural stand-ins for the lane's leaf cells
* Development only: the same names and ports as the transistor cells, so the lane deck can be
* closed on these first. Signoff never includes this file.

* differential latch state y (V), transparent while the clock difference has sign `phase`
.subckt blatch dp dn ckp ckn yp yn vcc vee phase=1 gain=1e-3 swing=0.3
cy y vee 10f
by vee y i = {gain} * (0.5 * (1 + tanh({phase} * (v(ckp) - v(ckn)) / 0.03)) * ({swing} * tanh((v(dp) - v(dn)) / 0.03) - v(y))
+ + (0.5 * (1 - tanh({phase} * (v(ckp) - v(ckn)) / 0.03))) * ({swing} * tanh(v(y) / 0.03) - v(y)))
ep yp vee vol = 'v(vcc) - 0.15 + v(y) / 2'
en yn vee vol = 'v(vcc) - 0.15 - v(y) / 2'
.ends

* single-ended CMOS latch, transparent while clk has level `phase` (1 high, 0 low)
.subckt bcmoslatch d clk q vdd vee phase=1
cy y vee 10f
by vee y i = '1e-3 * ((({phase} > 0.5) ? 0.5 * (1 + tanh((v(clk) - v(vdd) / 2) / 0.05)) : 0.5 * (1 - tanh((v(clk) - v(vdd) / 2) / 0.05))) * (v(vdd) * 0.5 * (1 + tanh((v(d) - v(vdd) / 2) / 0.05)) - v(y)) + ((({phase} > 0.5) ? 0.5 * (1 - tanh((v(clk) - v(vdd) / 2) / 0.05)) : 0.5 * (1 + tanh((v(clk) - v(vdd) / 2) / 0.05)))) * (v(vdd) * 0.5 * (1 + tanh((v(y) - v(vdd) / 2) / 0.05)) - v(y)))'
eq q vee vol = 'v(y)'
.ends

.subckt bdff d clk q vdd vee
xm d clk m vdd vee bcmoslatch phase=0
xs m clk q vdd vee bcmoslatch phase=1
.ends

.subckt rx_pad pad core vcc vee
r1 pad core 1
c1 pad vee 150f
.ends

.subckt rx_term inp inn vcm vcc vee
r1 inp tap 50
r2 inn tap 50
r3 tap vcm 2k
c1 tap vee 10p
.ends

.subckt bias en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19
+ ib20 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31 ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 vcm vdd_lv vcc vee
evcm vcm vee vol = 'v(vcc) - 0.2'
.ends

* ctle: 8 dB of boost above a zero near 0.7 GHz, pole at 15 GHz
.subckt ctle inp inn outp outn en ibias vcc vdd_lv vee
ei x vee vol = 'v(inp) - v(inn)'
ch x h 1p
rh h vee 227
eb b vee vol = 'v(x) + 1.6 * v(h) * (v(en) > 0.6 ? 1 : 0)'
rp b o 1k
cp o vee 10.6f
ep outp vee vol = 'v(vcc) - 0.2 + v(o) / 2'
en outn vee vol = 'v(vcc) - 0.2 - v(o) / 2'
.ends

.subckt blend dirp dirn bstp bstn ctlp ctln outp outn ibias vcc vee
ba a vee v = '0.5 * (1 + tanh((v(ctlp) - v(ctln)) / 0.04))'
eb b vee vol = '(1 - v(a)) * (v(dirp) - v(dirn)) + v(a) * (v(bstp) - v(bstn))'
rp b o 1k
cp o vee 10f
ep outp vee vol = 'v(vcc) - 0.2 + v(o) / 2'
en outn vee vol = 'v(vcc) - 0.2 - v(o) / 2'
.ends

.subckt alpha_dac code4 code3 code2 code1 code0 outp outn ibias vdd_lv vcc vee
bc c vee v = '(16 * (v(code4) > 0.6) + 8 * (v(code3) > 0.6) + 4 * (v(code2) > 0.6) + 2 * (v(code1) > 0.6) + (v(code0) > 0.6)) / 31'
ep outp vee vol = 'v(vcc) - 0.25 + 0.15 * (v(c) - 0.5)'
en outn vee vol = 'v(vcc) - 0.25 - 0.15 * (v(c) - 0.5)'
.ends

.subckt obuf inp inn outp outn ibias vcc vee
eb b vee vol = '2 * (v(inp) - v(inn))'
rp b o 1k
cp o vee 10f
ep outp vee vol = 'v(vcc) - 0.2 + v(o) / 2'
en outn vee vol = 'v(vcc) - 0.2 - v(o) / 2'
.ends

.subckt clkbuf ckp ckn outp outn ibias vcc vee
eb b vee vol = '0.3 * tanh((v(ckp) - v(ckn)) / 0.05)'
rp b o 1k
cp o vee 5f
ep outp vee vol = 'v(vcc) - 0.15 + v(o) / 2'
en outn vee vol = 'v(vcc) - 0.15 - v(o) / 2'
.ends

* flip-flop on the rising edge of ckp - ckn
.subckt slicer dp dn ckp ckn qp qn ibias vcc vee
xm dp dn ckp ckn mp mn vcc vee blatch phase=-1
xs mp mn ckp ckn qp qn vcc vee blatch phase=1
.ends

* divide by two: I from the slave, Q from the master
.subckt div2 ckp ckn qip qin qqp qqn ibias vcc vee
xm qin qip ckp ckn mp mn vcc vee blatch phase=-1
xs mp mn ckp ckn sp sn vcc vee blatch phase=1
* An ideal latch stays balanced for ever, so a short kick at the start picks a state.
br vee xm.y i = '1e-4 * exp(-time / 50p)'
ei qip vee vol = 'v(sp)'
ej qin vee vol = 'v(sn)'
ek qqp vee vol = 'v(mp)'
el qqn vee vol = 'v(mn)'
.ends

* 1:2 demux, both outputs change on the rising clock edge
.subckt demux12 dp dn ckp ckn q0p q0n q1p q1n ibias vcc vee
xa dp dn ckp ckn ap an vcc vee blatch phase=-1
xb ap an ckp ckn q0p q0n vcc vee blatch phase=1
xc dp dn ckp ckn cp cn vcc vee blatch phase=1
xd cp cn ckp ckn dp2 dn2 vcc vee blatch phase=-1
xe dp2 dn2 ckp ckn q1p q1n vcc vee blatch phase=1
.ends

* the 1.25 GHz demultiplexer at half current behaves as demux12
.subckt demux12_slow dp dn ckp ckn q0p q0n q1p q1n ibias vcc vee
x1 dp dn ckp ckn q0p q0n q1p q1n ibias vcc vee demux12
.ends

.subckt cml2cmos inp inn out ibias vcc vdd_lv vee
bo o vee v = 'v(vdd_lv) * 0.5 * (1 + tanh((v(inp) - v(inn)) / 0.02))'
ro o out 1k
co out vee 10f
.ends

* shift on the rising clk edge, q3 newest; parallel register captures on clk while load is high
.subckt deser14 d clk load q3 q2 q1 q0 vdd_lv vee
x3 d clk s3 vdd_lv vee bdff
x2 s3 clk s2 vdd_lv vee bdff
x1 s2 clk s1 vdd_lv vee bdff
x0 s1 clk s0 vdd_lv vee bdff
bg g vee v = 'v(clk) * (v(load) > v(vdd_lv) / 2 ? 1 : 0)'
xy3 s3 g q3 vdd_lv vee bdff
xy2 s2 g q2 vdd_lv vee bdff
xy1 s1 g q1 vdd_lv vee bdff
xy0 s0 g q0 vdd_lv vee bdff
.ends

.subckt clkdiv4 clk rst load clk_par clk_word vdd_lv vee
bna na vee v = 'v(vdd_lv) - v(b)'
xa na clk a vdd_lv vee bdff
xb a clk b vdd_lv vee bdff
bnw nw vee v = 'v(vdd_lv) - v(clk_word)'
xw nw a clk_word vdd_lv vee bdff
bl load vee v = '(v(a) > v(vdd_lv) / 2 && v(b) < v(vdd_lv) / 2) ? v(vdd_lv) : 0'
ep clk_par vee vol = 'v(a)'
br1 vee xa.xm.y i = '(v(rst) > 0.6 ? -1e-2 * v(xa.xm.y) : 0)'
br2 vee xa.xs.y i = '(v(rst) > 0.6 ? -1e-2 * v(xa.xs.y) : 0)'
br3 vee xb.xm.y i = '(v(rst) > 0.6 ? -1e-2 * v(xb.xm.y) : 0)'
br4 vee xb.xs.y i = '(v(rst) > 0.6 ? -1e-2 * v(xb.xs.y) : 0)'
br5 vee xw.xm.y i = '(v(rst) > 0.6 ? -1e-2 * v(xw.xm.y) : 0)'
br6 vee xw.xs.y i = '(v(rst) > 0.6 ? -1e-2 * v(xw.xs.y) : 0)'
.ends

.subckt eq_stage inp inn outp outn ctlp ctln en ibias_c ibias_b vcc vdd_lv vee
xctle inp inn bp bn en ibias_c vcc vdd_lv vee ctle
xblend inp inn bp bn ctlp ctln outp outn ibias_b vcc vee blend
.ends
