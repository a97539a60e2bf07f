div2 quick check
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
.param f=5g swing=0.3 cm={vdd-0.2}
vckp ckps 0 pulse({cm-swing/2} {cm+swing/2} 0 25p 25p {0.5/f-25p} {1/f})
vckn ckns 0 pulse({cm+swing/2} {cm-swing/2} 0 25p 25p {0.5/f-25p} {1/f})
rckp ckps ckp 50
rckn ckns ckn 50
vrst rst 0 pwl(0 {vdd_lv} 1n {vdd_lv} 1.05n 0)
ib 0 ibias 100u
.nodeset v(ibias)=0.9
x1 ckp ckn rst qip qin qqp qqn ibias vcc vdd_lv 0 div2
cl1 qip 0 20f
cl2 qin 0 20f
cl3 qqp 0 20f
cl4 qqn 0 20f
.control
tran 1p 4n
meas tran ivcc avg i(vcc) from=2n to=4n
meas tran imax max v(qip) from=2n to=4n
meas tran imin min v(qip) from=2n to=4n
meas tran t1 when v(qip)=v(qin) rise=3
meas tran t2 when v(qip)=v(qin) rise=4
meas tran tq when v(qqp)=v(qqn) rise=4
meas tran rstlo max v(qip) from=0.5n to=1n
meas tran vccv avg v(vcc) from=2n to=4n
let fout=1/(t2-t1)
let iq=tq-t2
let swing=imax-imin
let cm=(imax+imin)/2-vccv
print fout iq swing cm ivcc rstlo
.endc
.end
