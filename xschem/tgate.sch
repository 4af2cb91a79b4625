v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {iopin.sym} -200 40 0 0 {name=p2 lab=b}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {ipin.sym} -200 120 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MN
L=0.15
W=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
mult=units
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt at minimum L for mid-rail conduction at ss and -40 C} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MP
L=0.35
W=25
nf=2
ad=3.625
as=7.25
pd=25.58
ps=51.16
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=units
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 200 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 230 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 200 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {lvt at its minimum L and five times the NMOS width} 640 240 0 0 0.2 0.2 {}
T {One unit is 870 ohm worst case at ss, 1.7 V and -40 C. units sets the number of units in parallel.} 200 -60 0 0 0.3 0.3 {}
