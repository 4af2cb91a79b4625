v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph dir=in}
T {ph} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=dh dir=in}
T {dh} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dl dir=in}
T {dl} -75 34 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=b_p dir=out}
T {b_p} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=b_pb dir=out}
T {b_pb} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=b_z dir=out}
T {b_z} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=b_zb dir=out}
T {b_zb} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=b_m dir=out}
T {b_m} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=b_mb dir=out}
T {b_mb} 75 94 0 1 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vddd dir=inout}
T {vddd} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout}
T {vss} -75 74 0 0 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 145 0 0 0.2 0.2 {}
