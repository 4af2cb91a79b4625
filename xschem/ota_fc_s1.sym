v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 190 100 190 {}
L 4 -100 -10 -100 190 {}
L 4 100 -10 100 190 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
L 4 -120 10 -100 10 {}
T {inp} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
L 4 -120 30 -100 30 {}
T {inn} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=outp dir=out}
L 4 -120 50 -100 50 {}
T {outp} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=outn dir=out}
L 4 -120 70 -100 70 {}
T {outn} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=cmfb dir=in}
L 4 -120 90 -100 90 {}
T {cmfb} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vbn dir=out}
L 4 -120 110 -100 110 {}
T {vbn} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=ibias dir=inout}
L 4 -120 130 -100 130 {}
T {ibias} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vdda dir=inout}
L 4 -120 150 -100 150 {}
T {vdda} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=vss dir=inout}
L 4 -120 170 -100 170 {}
T {vss} -95 164 0 0 0.2 0.2 {}
T {@symname} -40 195 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
