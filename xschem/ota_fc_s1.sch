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
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {takes the 10 uA sunk by the bias block. Its drain sits at vrp, as the top sources do.} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MPBC
L=1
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
C {lab_pin.sym} 620 170 0 0 {name=l5 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 580 200 0 0 {name=l6 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 620 230 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 200 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {cascode that sets vrp one gate-source voltage above vgp} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MPGD
L=3
W=6
nf=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.04833
nrs=0.04833
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 200 0 0 {name=l10 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1020 230 0 0 {name=l11 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1020 200 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {narrow diode, so that vrp sits a saturation voltage plus about 0.1 V under vdda at every corner} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNGS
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
C {lab_pin.sym} 1420 170 0 0 {name=l13 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1380 200 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 uA out of MPGD} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MPL1
L=3
W=48
nf=2
ad=6.96
as=13.92
pd=48.58
ps=97.16
nrd=0.006042
nrs=0.006042
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 200 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 230 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 200 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {bias leg current, 20 uA, so that vbn recovers from a hold step within 20 ns} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MNRC
L=1
W=24
nf=2
ad=3.48
as=6.96
pd=24.58
ps=49.16
nrd=0.01208
nrs=0.01208
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 170 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2180 200 0 0 {name=l22 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2220 230 0 0 {name=l23 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 2220 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {lvt cascode that sets vrn one gate-source voltage under vgc. Its lower threshold gives vrn a fixed part, so vrn rises less with the bias current.} 2240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MNR
L=3
W=24
nf=2
ad=3.48
as=6.96
pd=24.58
ps=49.16
nrd=0.01208
nrs=0.01208
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 0 {name=l25 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 2580 200 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {replica of the folding source at its current density and, through MNRC, at its drain voltage} 2640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MPGS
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
C {lab_pin.sym} 3020 170 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 200 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 230 0 0 {name=l31 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 3020 200 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {10 uA into MNGD} 3040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNGD
L=1.5
W=1.15
nf=1
ad=0.3335
as=0.3335
pd=2.88
ps=2.88
nrd=0.2522
nrs=0.2522
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 0 {name=l33 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 180 500 0 0 {name=l34 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 220 530 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {short narrow diode, so that vrn sits 0.18 to 0.21 V above the folding-source saturation voltage at every corner, which a booster offset cannot use up} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CRN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l37 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 600 530 0 0 {name=l38 sig_type=std_logic lab=vss}
T {holds vrn against the booster input kicks} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=CRP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l39 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1000 530 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {holds vrp against vdda} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=MP0
L=3
W=288
nf=12
ad=41.76
as=48.72
pd=291.48
ps=340.06
nrd=0.001007
nrs=0.001007
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 470 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 500 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 530 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 500 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {tail current, 120 uA, set by the stage-1 settling time} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=MP1
L=0.5
W=80
nf=8
ad=11.6
as=14.5
pd=82.32
ps=102.9
nrd=0.003625
nrs=0.003625
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 470 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 500 0 0 {name=l46 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1820 530 0 0 {name=l47 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1820 500 0 0 {name=l48 sig_type=std_logic lab=tail}
T {input pair, short channel to keep its gate load off the feedback factor} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 500 0 0 {name=MP2
L=0.5
W=80
nf=8
ad=11.6
as=14.5
pd=82.32
ps=102.9
nrd=0.003625
nrs=0.003625
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 470 0 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2180 500 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2220 530 0 0 {name=l51 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 2220 500 0 0 {name=l52 sig_type=std_logic lab=tail}
T {input pair, matched to MP1} 2240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=MN3
L=3
W=104
nf=4
ad=15.08
as=22.62
pd=105.16
ps=157.74
nrd=0.002788
nrs=0.002788
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 470 0 0 {name=l53 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2580 500 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 530 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 500 0 0 {name=l56 sig_type=std_logic lab=vss}
T {folding source, fixed share (87 uA) at vbn. With the CMFB share it carries the whole tail, so a slewing side never empties its cascode.} 2640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=MN4
L=3
W=104
nf=4
ad=15.08
as=22.62
pd=105.16
ps=157.74
nrd=0.002788
nrs=0.002788
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 470 0 0 {name=l57 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 2980 500 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020 530 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 500 0 0 {name=l60 sig_type=std_logic lab=vss}
T {folding source, fixed share (87 uA) at vbn. With the CMFB share it carries the whole tail, so a slewing side never empties its cascode.} 3040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MN3C
L=0.5
W=16
nf=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd=0.01812
nrs=0.01812
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=l61 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 180 800 0 0 {name=l62 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 220 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l64 sig_type=std_logic lab=vss}
T {CMFB share, about 33 uA at vbn, so that the common-mode loop crosses near 10 MHz. Short, so that its gate stays under the sense capacitance.} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MN4C
L=0.5
W=16
nf=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd=0.01812
nrs=0.01812
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l65 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 580 800 0 0 {name=l66 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 620 830 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {CMFB share, about 33 uA at vbn, so that the common-mode loop crosses near 10 MHz. Short, so that its gate stays under the sense capacitance.} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN5
L=0.75
W=96
nf=4
ad=13.92
as=20.88
pd=97.16
ps=145.74
nrd=0.003021
nrs=0.003021
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 770 0 0 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 800 0 0 {name=l70 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 1020 830 0 0 {name=l71 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1020 800 0 0 {name=l72 sig_type=std_logic lab=vss}
T {boosted NMOS cascode, wide and short for a low saturation voltage, so that an output at 0.58 V keeps it saturated at ff, 85 C} 1040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MN6
L=0.75
W=96
nf=4
ad=13.92
as=20.88
pd=97.16
ps=145.74
nrd=0.003021
nrs=0.003021
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 770 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 800 0 0 {name=l74 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 1420 830 0 0 {name=l75 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1420 800 0 0 {name=l76 sig_type=std_logic lab=vss}
T {boosted NMOS cascode} 1440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 800 0 0 {name=MP3
L=3
W=144
nf=6
ad=20.88
as=27.84
pd=145.74
ps=194.32
nrd=0.002014
nrs=0.002014
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 770 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 800 0 0 {name=l78 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 830 0 0 {name=l79 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 1820 800 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {top source, 60 uA, half the tail} 1840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 800 0 0 {name=MP4
L=3
W=144
nf=6
ad=20.88
as=27.84
pd=145.74
ps=194.32
nrd=0.002014
nrs=0.002014
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 770 0 0 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2180 800 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2220 830 0 0 {name=l83 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 2220 800 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {top source, 60 uA, half the tail} 2240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 800 0 0 {name=MP5
L=1
W=64
nf=4
ad=9.28
as=13.92
pd=65.16
ps=97.74
nrd=0.004531
nrs=0.004531
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 770 0 0 {name=l85 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 2580 800 0 0 {name=l86 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 2620 830 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 800 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {boosted PMOS cascode, wide for 0.2 V across it at 1.18 V out and 1.7 V supply} 2640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 800 0 0 {name=MP6
L=1
W=64
nf=4
ad=9.28
as=13.92
pd=65.16
ps=97.74
nrd=0.004531
nrs=0.004531
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 770 0 0 {name=l89 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 2980 800 0 0 {name=l90 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 3020 830 0 0 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3020 800 0 0 {name=l92 sig_type=std_logic lab=vdda}
T {boosted PMOS cascode} 3040 840 0 0 0.2 0.2 {}
C {booster_n.sym} 200 1100 0 0 {name=XBN1 units=2}
C {lab_pin.sym} 80 1110 0 0 {name=l93 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 80 1130 0 0 {name=l94 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 80 1150 0 0 {name=l95 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 80 1170 0 0 {name=l96 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 1190 0 0 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 1210 0 0 {name=l98 sig_type=std_logic lab=vss}
T {holds foldn at vrn} 240 1260 0 0 0.2 0.2 {}
C {booster_n.sym} 600 1100 0 0 {name=XBN2 units=2}
C {lab_pin.sym} 480 1110 0 0 {name=l99 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 480 1130 0 0 {name=l100 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 480 1150 0 0 {name=l101 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 480 1170 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 1190 0 0 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 1210 0 0 {name=l104 sig_type=std_logic lab=vss}
T {holds foldp at vrn} 640 1260 0 0 0.2 0.2 {}
C {booster_p.sym} 1000 1100 0 0 {name=XBP1 units=2}
C {lab_pin.sym} 880 1110 0 0 {name=l105 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 880 1130 0 0 {name=l106 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 880 1150 0 0 {name=l107 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 880 1170 0 0 {name=l108 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 1190 0 0 {name=l109 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 1210 0 0 {name=l110 sig_type=std_logic lab=vss}
T {holds srcn at vrp} 1040 1260 0 0 0.2 0.2 {}
C {booster_p.sym} 1400 1100 0 0 {name=XBP2 units=2}
C {lab_pin.sym} 1280 1110 0 0 {name=l111 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1280 1130 0 0 {name=l112 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 1280 1150 0 0 {name=l113 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1280 1170 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 1190 0 0 {name=l115 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 1210 0 0 {name=l116 sig_type=std_logic lab=vss}
T {holds srcp at vrp} 1440 1260 0 0 0.2 0.2 {}
