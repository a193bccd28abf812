v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 340 60 340 {}
L 4 -60 -20 -60 340 {}
L 4 60 -20 60 340 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
L 4 -80 40 -60 40 {}
T {inp} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inn dir=in}
L 4 -80 60 -60 60 {}
T {inn} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=outp dir=out}
L 4 -80 80 -60 80 {}
T {outp} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=outn dir=out}
L 4 -80 100 -60 100 {}
T {outn} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=n1p dir=inout}
L 4 -80 120 -60 120 {}
T {n1p} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=n1n dir=inout}
L 4 -80 140 -60 140 {}
T {n1n} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=bw0 dir=in}
L 4 -80 160 -60 160 {}
T {bw0} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=bw1 dir=in}
L 4 -80 180 -60 180 {}
T {bw1} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=bw2 dir=in}
L 4 -80 200 -60 200 {}
T {bw2} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=bw3 dir=in}
L 4 -80 220 -60 220 {}
T {bw3} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=nb dir=in}
L 4 -80 240 -60 240 {}
T {nb} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=cmo1 dir=out}
L 4 -80 260 -60 260 {}
T {cmo1} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=cml1 dir=in}
L 4 -80 280 -60 280 {}
T {cml1} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=cmo2 dir=out}
L 4 -80 300 -60 300 {}
T {cmo2} -55 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=cml2 dir=in}
L 4 -80 320 -60 320 {}
T {cml2} -55 314 0 0 0.15 0.15 {}
T {@symname} -55 345 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
