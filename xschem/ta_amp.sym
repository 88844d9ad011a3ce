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
T {inp} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 7 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 7 60 0 80 0 {}
T {outp} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=inout}
L 7 60 20 80 20 {}
T {outn} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=inout}
L 7 -80 40 -60 40 {}
T {vgb} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vgb dir=in}
L 7 -80 60 -60 60 {}
T {vcas} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vcas dir=in}
L 7 -80 80 -60 80 {}
T {band0} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=band0 dir=in}
L 7 -80 100 -60 100 {}
T {band1} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=band1 dir=in}
L 7 60 40 80 40 {}
T {avdd} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=avdd dir=inout}
L 7 60 60 80 60 {}
T {dvdd} 55 54 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=dvdd dir=inout}
L 7 60 80 80 80 {}
T {gnd} 55 74 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=gnd dir=inout}
T {@symname} -50 145 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
