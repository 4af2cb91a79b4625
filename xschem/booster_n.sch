v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=sense}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {ipin.sym} -200 120 0 0 {name=p4 lab=bias}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MT
L=3
W=12
nf=1
ad=3.48
as=3.48
pd=24.58
ps=24.58
nrd=0.02417
nrs=0.02417
sa=0 sb=0 sd=0
mult=units
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {5 uA a unit, half the OTA bias diode} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M1
L=0.5
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=units
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l6 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 230 0 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 200 0 0 {name=l8 sig_type=std_logic lab=tail}
T {input at the folding node, weak inversion for gm} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=M2
L=0.5
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=units
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1020 230 0 0 {name=l11 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1020 200 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input at the reference, matched to M1} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MD1
L=1.5
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=units
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 0 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 200 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1420 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {lvt so that the input pair keeps 0.2 V across it at ff and 85 C. Narrower units lose gain to narrow-channel effects.} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MD2
L=1.5
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=units
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1780 200 0 0 {name=l18 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matched to MD1} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MM1
L=1.5
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=units
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 170 0 0 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2180 200 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2220 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {carries the M1 current up to the PMOS mirror} 2240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 200 0 0 {name=MPD
L=1.5
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=units
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 200 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2620 230 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2620 200 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {PMOS mirror diode} 2640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MPO
L=1.5
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=units
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 200 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3020 230 0 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 3020 200 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {sources the M1 current into the output} 3040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MNO
L=1.5
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=units
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 500 0 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 220 530 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {sinks the M2 current. L = 1.5 um sets the booster gain near 40 dB.} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CC model=cap_mim_m3_1 W=5 L=5 MF=units spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 530 0 0 {name=l38 sig_type=std_logic lab=vss}
T {about 50 fF a unit, keeps the loop at 65 degrees or more} 640 540 0 0 0.2 0.2 {}
T {Gain booster for an NMOS cascode. The output falls as sense rises above ref. units sets the number of units in parallel.} 200 -60 0 0 0.3 0.3 {}
