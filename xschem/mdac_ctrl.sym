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
L 4 -80 340 80 340 {}
L 4 -80 -20 -80 340 {}
L 4 80 -20 80 340 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph dir=in}
T {ph} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=n dir=in}
T {n} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dh dir=in}
T {dh} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dl dir=in}
T {dl} -75 54 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=a_fb dir=out}
T {a_fb} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=a_fbb dir=out}
T {a_fbb} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=a_p dir=out}
T {a_p} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=a_pb dir=out}
T {a_pb} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=a_z dir=out}
T {a_z} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=a_zb dir=out}
T {a_zb} 75 94 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=a_m dir=out}
T {a_m} 75 114 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=a_mb dir=out}
T {a_mb} 75 134 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=b_fb dir=out}
T {b_fb} 75 154 0 1 0.15 0.15 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=b_fbb dir=out}
T {b_fbb} 75 174 0 1 0.15 0.15 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=b_p dir=out}
T {b_p} 75 194 0 1 0.15 0.15 {}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=b_pb dir=out}
T {b_pb} 75 214 0 1 0.15 0.15 {}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=b_z dir=out}
T {b_z} 75 234 0 1 0.15 0.15 {}
L 4 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=b_zb dir=out}
T {b_zb} 75 254 0 1 0.15 0.15 {}
L 4 80 280 100 280 {}
B 5 97.5 277.5 102.5 282.5 {name=b_m dir=out}
T {b_m} 75 274 0 1 0.15 0.15 {}
L 4 80 300 100 300 {}
B 5 97.5 297.5 102.5 302.5 {name=b_mb dir=out}
T {b_mb} 75 294 0 1 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vddd dir=inout}
T {vddd} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
T {vss} -75 94 0 0 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 345 0 0 0.2 0.2 {}
