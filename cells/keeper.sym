v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 -30 30 30 30 {}
L 4 -30 -30 -30 30 {}
L 4 30 -30 30 30 {}
L 4 -50 0 -30 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=q dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd_lv dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vee dir=inout}
T {@name} 5 -45 0 0 0.2 0.2 {}
T {q} -26 -6 0 0 0.12 0.12 {layer=7}
T {keep} -14 4 0 0 0.15 0.15 {}
