v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
L 7 -80 0 -60 0 {}
T {ibias} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in}
L 7 60 0 80 0 {}
T {vgb} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vgb dir=out}
L 7 60 20 80 20 {}
T {vcas} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vcas dir=out}
L 7 60 40 80 40 {}
T {vbdet} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vbdet dir=out}
L 7 60 60 80 60 {}
T {vndet} 55 54 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vndet dir=out}
L 7 60 80 80 80 {}
T {avdd} 55 74 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=avdd dir=inout}
L 7 60 100 80 100 {}
T {gnd} 55 94 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=gnd dir=inout}
T {@symname} -50 145 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
