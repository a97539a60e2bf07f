v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XOUT0"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 40 -30 60 -30 {}
L 4 40 0 60 0 {}
L 4 40 30 60 30 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=pdiode dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=pcasc dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=ib dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=vcc dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=vee dir=inout}
T {@name} -44 -57 0 0 0.2 0.2 {}
T {pdiode} 0 -37 0 0 0.12 0.12 {layer=7 hcenter=true}
T {pcasc} 0 29 0 0 0.12 0.12 {layer=7 hcenter=true}
T {vcc} 36 -35 0 1 0.12 0.12 {layer=7}
T {ib} 36 -5 0 1 0.12 0.12 {layer=7}
T {vee} 36 25 0 1 0.12 0.12 {layer=7}
T {100 uA} -30 -5 0 0 0.15 0.15 {}
