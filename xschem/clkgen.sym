v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 -80 220 80 220 {}
L 4 -80 -220 -80 220 {}
L 4 80 -220 80 220 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 80 -180 100 -180 {}
L 4 80 -140 100 -140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 140 100 140 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=clk dir=in}
B 5 97.5 -182.5 102.5 -177.5 {name=p1 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=p1b dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=p1e dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=p1eb dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=p2 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=p2b dir=out}
B 5 97.5 57.5 102.5 62.5 {name=p2e dir=out}
B 5 97.5 97.5 102.5 102.5 {name=p2eb dir=out}
B 5 97.5 137.5 102.5 142.5 {name=dclk dir=out}
B 5 -102.5 177.5 -97.5 182.5 {name=vddd dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=vss dir=inout}
T {clk} -75 -187 0 0 0.2 0.2 {}
T {p1} 75 -187 0 1 0.2 0.2 {}
T {p1b} 75 -147 0 1 0.2 0.2 {}
T {p1e} 75 -107 0 1 0.2 0.2 {}
T {p1eb} 75 -67 0 1 0.2 0.2 {}
T {p2} 75 -27 0 1 0.2 0.2 {}
T {p2b} 75 13 0 1 0.2 0.2 {}
T {p2e} 75 53 0 1 0.2 0.2 {}
T {p2eb} 75 93 0 1 0.2 0.2 {}
T {dclk} 75 133 0 1 0.2 0.2 {}
T {vddd} -75 173 0 0 0.2 0.2 {}
T {vss} -75 193 0 0 0.2 0.2 {}
T {@symname} -40 -245 0 0 0.3 0.3 {}
T {@name} -40 225 0 0 0.2 0.2 {}
