v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vbias}
C {opin.sym} -200 160 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -200 200 0 0 {name=p6 lab=ps}
C {ipin.sym} -200 240 0 0 {name=p7 lab=psb}
C {ipin.sym} -200 280 0 0 {name=p8 lab=ph}
C {ipin.sym} -200 320 0 0 {name=p9 lab=phb}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vdda}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=outp}
T {sense, about 55 fF, under a fifth of a quarter-size stage load} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l3 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 600 230 0 0 {name=l4 sig_type=std_logic lab=outn}
T {sense, matched to CSP} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CRP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l5 sig_type=std_logic lab=crp_in}
C {lab_pin.sym} 1000 230 0 0 {name=l6 sig_type=std_logic lab=crp_out}
T {refresh equal to sense, so the charge error halves every conversion} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CRN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l7 sig_type=std_logic lab=crn_in}
C {lab_pin.sym} 1400 230 0 0 {name=l8 sig_type=std_logic lab=crn_out}
T {refresh, matched to CRP} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MHPN
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l9 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 1780 200 0 0 {name=l10 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1820 230 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {refresh outer plate to vcm} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 0 {name=MHPP
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 170 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2180 200 0 0 {name=l14 sig_type=std_logic lab=phb}
C {lab_pin.sym} 2220 230 0 0 {name=l15 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 2220 200 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {small lvt gate, the refresh caps are tiny} 2240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MHNN
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 0 {name=l17 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 2580 200 0 0 {name=l18 sig_type=std_logic lab=ph}
C {lab_pin.sym} 2620 230 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {refresh outer plate to vcm} 2640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MHNP
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2980 200 0 0 {name=l22 sig_type=std_logic lab=phb}
C {lab_pin.sym} 3020 230 0 0 {name=l23 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 3020 200 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {small lvt gate, the refresh caps are tiny} 3040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MHPBN
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 0 {name=l25 sig_type=std_logic lab=crp_in}
C {lab_pin.sym} 180 500 0 0 {name=l26 sig_type=std_logic lab=ph}
C {lab_pin.sym} 220 530 0 0 {name=l27 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 220 500 0 0 {name=l28 sig_type=std_logic lab=vss}
T {refresh inner plate to vbias} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MHPBP
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 0 {name=l29 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 580 500 0 0 {name=l30 sig_type=std_logic lab=phb}
C {lab_pin.sym} 620 530 0 0 {name=l31 sig_type=std_logic lab=crp_in}
C {lab_pin.sym} 620 500 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {small lvt gate, the refresh caps are tiny} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MHNBN
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 470 0 0 {name=l33 sig_type=std_logic lab=crn_in}
C {lab_pin.sym} 980 500 0 0 {name=l34 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1020 530 0 0 {name=l35 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1020 500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {refresh inner plate to vbias} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=MHNBP
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 470 0 0 {name=l37 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1380 500 0 0 {name=l38 sig_type=std_logic lab=phb}
C {lab_pin.sym} 1420 530 0 0 {name=l39 sig_type=std_logic lab=crn_in}
C {lab_pin.sym} 1420 500 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {small lvt gate, the refresh caps are tiny} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=MSPN
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 470 0 0 {name=l41 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 1780 500 0 0 {name=l42 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1820 530 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1820 500 0 0 {name=l44 sig_type=std_logic lab=vss}
T {refresh outer plate to outp} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 500 0 0 {name=MSPP
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 470 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 500 0 0 {name=l46 sig_type=std_logic lab=psb}
C {lab_pin.sym} 2220 530 0 0 {name=l47 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 2220 500 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {small lvt gate, the refresh caps are tiny} 2240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 500 0 0 {name=MSNN
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 470 0 0 {name=l49 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 2580 500 0 0 {name=l50 sig_type=std_logic lab=ps}
C {lab_pin.sym} 2620 530 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 500 0 0 {name=l52 sig_type=std_logic lab=vss}
T {refresh outer plate to outn} 2640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 500 0 0 {name=MSNP
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 470 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2980 500 0 0 {name=l54 sig_type=std_logic lab=psb}
C {lab_pin.sym} 3020 530 0 0 {name=l55 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 3020 500 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {small lvt gate, the refresh caps are tiny} 3040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MSPBN
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=l57 sig_type=std_logic lab=crp_in}
C {lab_pin.sym} 180 800 0 0 {name=l58 sig_type=std_logic lab=ps}
C {lab_pin.sym} 220 830 0 0 {name=l59 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 220 800 0 0 {name=l60 sig_type=std_logic lab=vss}
T {refresh inner plate to cmfb} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MSPBP
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l61 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 580 800 0 0 {name=l62 sig_type=std_logic lab=psb}
C {lab_pin.sym} 620 830 0 0 {name=l63 sig_type=std_logic lab=crp_in}
C {lab_pin.sym} 620 800 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {small lvt gate, the refresh caps are tiny} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=MSNBN
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 770 0 0 {name=l65 sig_type=std_logic lab=crn_in}
C {lab_pin.sym} 980 800 0 0 {name=l66 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1020 830 0 0 {name=l67 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1020 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {refresh inner plate to cmfb} 1040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MSNBP
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 770 0 0 {name=l69 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1380 800 0 0 {name=l70 sig_type=std_logic lab=psb}
C {lab_pin.sym} 1420 830 0 0 {name=l71 sig_type=std_logic lab=crn_in}
C {lab_pin.sym} 1420 800 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {small lvt gate, the refresh caps are tiny} 1440 840 0 0 0.2 0.2 {}
