v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 5 -32 10 {}
L 4 -32 10 -40 15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=ck dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=ckb dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
B 5 57.5 17.5 62.5 22.5 {name=m dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd_lv dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vee dir=inout}
T {@name} -44 -57 0 0 0.2 0.2 {}
T {d} -36 -25 0 0 0.12 0.12 {layer=7}
T {ck} -30 5 0 0 0.12 0.12 {layer=7}
T {ckb} -36 25 0 0 0.12 0.12 {layer=7}
T {q} 36 -25 0 1 0.12 0.12 {layer=7}
T {m} 36 15 0 1 0.12 0.12 {layer=7}
T {C2MOS} -20 -10 0 0 0.15 0.15 {}
