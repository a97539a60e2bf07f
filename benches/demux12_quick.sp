demux12 quick check
vcc vcc 0 {vdd}
.param f=2.5g swing=0.3 cm={vdd-0.2}
vckp ckp 0 pulse({cm-swing/2} {cm+swing/2} 0 25p 25p {0.5/f-25p} {1/f})
vckn ckn 0 pulse({cm+swing/2} {cm-swing/2} 0 25p 25p {0.5/f-25p} {1/f})
vpat pat 0 pwl(0.0p -1 487.5p -1 512.5p 1 887.5p 1 912.5p -1 1287.5p -1 1312.5p 1 1687.5p 1 1712.5p -1 2087.5p -1 2112.5p 1 2687.5p 1 2712.5p -1 3287.5p -1 3312.5p 1 3487.5p 1 3512.5p -1 4287.5p -1 4312.5p 1 4487.5p 1 4512.5p -1 4687.5p -1 4712.5p 1 5887.5p 1 5912.5p -1 6087.5p -1 6112.5p 1 6287.5p 1 6312.5p -1 6887.5p -1 6912.5p 1 7087.5p 1 7112.5p -1 7287.5p -1 7312.5p 1)
bdp dp 0 v={vdd-0.15}+0.15*v(pat)
bdn dn 0 v={vdd-0.15}-0.15*v(pat)
ib 0 ibias 100u
.nodeset v(ibias)=0.9
x1 dp dn ckp ckn q0p q0n q1p q1n ibias vcc 0 demux12
cl1 q0p 0 15f
cl2 q0n 0 15f
cl3 q1p 0 15f
cl4 q1n 0 15f
.control
tran 1p 8n
meas tran ivcc avg i(vcc) from=2n to=8n
meas tran qmax max v(q0p) from=2n to=8n
meas tran qmin min v(q0p) from=2n to=8n
print ivcc qmax qmin
.endc
.end
