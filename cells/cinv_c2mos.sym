v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 -10 -40 -10 -20 {}
L 4 -10 20 -10 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 -12.5 37.5 -7.5 42.5 {name=en dir=in}
B 5 -12.5 -42.5 -7.5 -37.5 {name=enb dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd_lv dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vee dir=inout}
T {@name} 10 -40 0 0 0.2 0.2 {}
T {en} -28 28 0 0 0.12 0.12 {layer=7}
T {enb} -34 -40 0 0 0.12 0.12 {layer=7}
