v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 120 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=inp dir=in}
T {inp} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=inn dir=in}
T {inn} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=refp dir=in}
T {refp} -75 44 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=refn dir=in}
T {refn} -75 64 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=clk dir=in}
T {clk} -75 84 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=out}
T {outp} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
T {outn} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vdda dir=inout}
T {vdda} 75 44 0 1 0.2 0.2 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
T {vss} 75 64 0 1 0.2 0.2 {}
T {@symname} -80 -30 0 0 0.25 0.25 {}
T {------------------------------------------------
strongarm.sym   differential-difference StrongARM comparator
------------------------------------------------} -80 -90 0 0 0.15 0.15 {layer=8}
T {@name} -80 125 0 0 0.2 0.2 {}
