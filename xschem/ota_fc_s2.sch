v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=cmfb}
C {opin.sym} -200 200 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ibias}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdda}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MPB
L=3
W=24
nf=1
ad=6.96
as=6.96
pd=48.58
ps=48.58
nrd=0.01208
nrs=0.01208
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {diode for the 10 uA sunk by the bias block} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MPL1
L=3
W=24
nf=1
ad=6.96
as=6.96
pd=48.58
ps=48.58
nrd=0.01208
nrs=0.01208
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 230 0 0 {name=l7 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 620 200 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {bias leg current} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 200 0 0 {name=RN L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1000 230 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {sets the NMOS cascode about 0.25 V above the sink saturation edge} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNR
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
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 200 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {replica of the folding source at its current density} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MPD
L=3
W=24
nf=1
ad=6.96
as=6.96
pd=48.58
ps=48.58
nrd=0.01208
nrs=0.01208
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 200 0 0 {name=l17 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 1820 230 0 0 {name=l18 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 1820 200 0 0 {name=l19 sig_type=std_logic lab=vdda}
T {replica of the top source at its current density} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 200 0 0 {name=RP L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l20 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 2200 230 0 0 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2180 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {sets the PMOS cascode gate below the replica} 2240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MNL3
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
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 0 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2580 200 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {bias leg current} 2640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MP0
L=3
W=192
nf=8
ad=27.84
as=34.8
pd=194.32
ps=242.9
nrd=0.012083
nrs=0.012083
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 200 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 230 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3020 200 0 0 {name=l30 sig_type=std_logic lab=vdda}
T {tail current, 80 uA, for settling with the stage-3 load} 3040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MP1
L=0.5
W=40
nf=8
ad=5.8
as=7.25
pd=42.32
ps=52.9
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 500 0 0 {name=l32 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 530 0 0 {name=l33 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 220 500 0 0 {name=l34 sig_type=std_logic lab=tail}
T {input pair, 40 uA each, short L for gm per gate load} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MP2
L=0.5
W=40
nf=8
ad=5.8
as=7.25
pd=42.32
ps=52.9
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 500 0 0 {name=l36 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 530 0 0 {name=l37 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 620 500 0 0 {name=l38 sig_type=std_logic lab=tail}
T {input pair, 40 uA each, short L for gm per gate load} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MN3
L=3
W=60
nf=5
ad=10.44
as=10.44
pd=73.74
ps=73.74
nrd=0.024167
nrs=0.024167
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 470 0 0 {name=l39 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 980 500 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 530 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l42 sig_type=std_logic lab=vss}
T {folding source, fixed share 50 uA at vbn} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MN4
L=3
W=60
nf=5
ad=10.44
as=10.44
pd=73.74
ps=73.74
nrd=0.024167
nrs=0.024167
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 470 0 0 {name=l43 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1380 500 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 530 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 500 0 0 {name=l46 sig_type=std_logic lab=vss}
T {folding source, fixed share 50 uA at vbn} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MN5
L=2
W=16
nf=2
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0.01812
nrs=0.01812
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 470 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 500 0 0 {name=l48 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1820 530 0 0 {name=l49 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1820 500 0 0 {name=l50 sig_type=std_logic lab=vss}
T {NMOS cascode} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MN6
L=2
W=16
nf=2
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0.01812
nrs=0.01812
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 470 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 500 0 0 {name=l52 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2220 530 0 0 {name=l53 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 2220 500 0 0 {name=l54 sig_type=std_logic lab=vss}
T {NMOS cascode} 2240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 500 0 0 {name=MP3
L=3
W=36
nf=3
ad=6.96
as=6.96
pd=49.16
ps=49.16
nrd=0.008056
nrs=0.008056
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 470 0 0 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 500 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2620 530 0 0 {name=l57 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 2620 500 0 0 {name=l58 sig_type=std_logic lab=vdda}
T {top source} 2640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 500 0 0 {name=MP4
L=3
W=36
nf=3
ad=6.96
as=6.96
pd=49.16
ps=49.16
nrd=0.008056
nrs=0.008056
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 470 0 0 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 500 0 0 {name=l60 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 530 0 0 {name=l61 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 3020 500 0 0 {name=l62 sig_type=std_logic lab=vdda}
T {top source} 3040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MP5
L=2
W=32
nf=4
ad=4.64
as=6.96
pd=33.16
ps=49.74
nrd=0.009062
nrs=0.009062
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=l63 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 180 800 0 0 {name=l64 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 830 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 800 0 0 {name=l66 sig_type=std_logic lab=vdda}
T {PMOS cascode} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MP6
L=2
W=32
nf=4
ad=4.64
as=6.96
pd=33.16
ps=49.74
nrd=0.009062
nrs=0.009062
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l67 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 580 800 0 0 {name=l68 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 620 830 0 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 800 0 0 {name=l70 sig_type=std_logic lab=vdda}
T {PMOS cascode} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MN3C
L=1
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1070 0 0 {name=lcMN3C1 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 980 1100 0 0 {name=lcMN3C2 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1020 1130 0 0 {name=lcMN3C3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1100 0 0 {name=lcMN3C4 sig_type=std_logic lab=vss}
T {CMFB share (10 uA). Its small gate keeps the CMFB sense caps in control.} 1040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MN4C
L=1
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 1070 0 0 {name=lcMN4C1 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1380 1100 0 0 {name=lcMN4C2 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1420 1130 0 0 {name=lcMN4C3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1100 0 0 {name=lcMN4C4 sig_type=std_logic lab=vss}
T {CMFB share (10 uA). Its small gate keeps the CMFB sense caps in control.} 1440 1140 0 0 0.2 0.2 {}
