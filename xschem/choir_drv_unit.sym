v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vss dir=inout}
T {vss} -35 -56 0 0 0.15 0.15 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=inp dir=in}
T {inp} -35 -36 0 0 0.15 0.15 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=inn dir=in}
T {inn} -35 -16 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vcas dir=in}
T {vcas} -35 4 0 0 0.15 0.15 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=outp dir=inout}
T {outp} -35 24 0 0 0.15 0.15 {}
L 4 -60 50 -40 50 {}
B 5 -62.5 47.5 -57.5 52.5 {name=outn dir=inout}
T {outn} -35 44 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
