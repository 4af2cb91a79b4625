v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 240 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=ib1 dir=out}
T {ib1} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=ib2 dir=out}
T {ib2} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=ib3 dir=out}
T {ib3} 75 44 0 1 0.2 0.2 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=ib4 dir=out}
T {ib4} 75 64 0 1 0.2 0.2 {}
L 7 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=ib5 dir=out}
T {ib5} 75 84 0 1 0.2 0.2 {}
L 7 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=ib6 dir=out}
T {ib6} 75 104 0 1 0.2 0.2 {}
L 7 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=ib7 dir=out}
T {ib7} 75 124 0 1 0.2 0.2 {}
L 7 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=ib8 dir=out}
T {ib8} 75 144 0 1 0.2 0.2 {}
L 7 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=vcmi dir=out}
T {vcmi} 75 164 0 1 0.2 0.2 {}
L 7 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=vdda dir=inout}
T {vdda} 75 184 0 1 0.2 0.2 {}
L 7 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=vss dir=inout}
T {vss} 75 204 0 1 0.2 0.2 {}
T {@symname} -80 -30 0 0 0.25 0.25 {}
T {------------------------------------------------
bias_beta.sym   constant-gm bias and vcmi follower
------------------------------------------------} -80 -90 0 0 0.15 0.15 {layer=8}
T {@name} -80 245 0 0 0.2 0.2 {}
