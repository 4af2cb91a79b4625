v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 130 100 130 {}
L 4 -100 -10 -100 130 {}
L 4 100 -10 100 130 {}
B 5 -122.5 7.5 -117.5 12.5 {name=ref dir=in}
L 4 -120 10 -100 10 {}
T {ref} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=sense dir=in}
L 4 -120 30 -100 30 {}
T {sense} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=out dir=out}
L 4 -120 50 -100 50 {}
T {out} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=bias dir=in}
L 4 -120 70 -100 70 {}
T {bias} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vdda dir=inout}
L 4 -120 90 -100 90 {}
T {vdda} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vss dir=inout}
L 4 -120 110 -100 110 {}
T {vss} -95 104 0 0 0.2 0.2 {}
T {@symname} -40 135 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
