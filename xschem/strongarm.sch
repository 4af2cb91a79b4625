v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
strongarm.sch   differential-difference StrongARM comparator
----------------------------------------------------------------} -200 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_M1_D sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_M1_G sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_M1_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {4/0.5, sigma(Vt) about 2.4 mV} 60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l_M2_D sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 380 0 0 1 {name=l_M2_G sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l_M2_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {4/0.5, equal to the signal pair} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l_M3_D sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 780 0 0 1 {name=l_M3_G sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l_M3_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_M3_B sig_type=std_logic lab=vss}
T {4/0.5, sigma(Vt) about 2.4 mV} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_M4_D sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l_M4_G sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_M4_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_M4_B sig_type=std_logic lab=vss}
T {4/0.5, equal to the signal pair} 1260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l_M5_D sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l_M5_G sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l_M5_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
T {4/0.15, decision within 1.3 ns at ss} 1660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l_M6_D sig_type=std_logic lab=ol}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l_M6_G sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l_M6_S sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l_M6_B sig_type=std_logic lab=vss}
T {2/0.3, long enough to keep its offset share small} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_M7_D sig_type=std_logic lab=or}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_M7_G sig_type=std_logic lab=ol}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_M7_S sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_M7_B sig_type=std_logic lab=vss}
T {2/0.3, long enough to keep its offset share small} 60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l_M8_D sig_type=std_logic lab=ol}
C {devices/lab_pin.sym} 380 300 0 1 {name=l_M8_G sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 420 270 0 0 {name=l_M8_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 300 0 0 {name=l_M8_B sig_type=std_logic lab=vdda}
T {2/0.3, long enough to keep its offset share small} 460 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l_M9_D sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 780 300 0 1 {name=l_M9_G sig_type=std_logic lab=ol}
C {devices/lab_pin.sym} 820 270 0 0 {name=l_M9_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_M9_B sig_type=std_logic lab=vdda}
T {2/0.3, long enough to keep its offset share small} 860 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l_M10_D sig_type=std_logic lab=ol}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_M10_G sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l_M10_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l_M10_B sig_type=std_logic lab=vdda}
T {minimum size, resets well within the low phase} 1260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M11 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l_M11_D sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l_M11_G sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l_M11_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l_M11_B sig_type=std_logic lab=vdda}
T {minimum size, resets well within the low phase} 1660 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M12 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l_M12_D sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l_M12_G sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l_M12_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l_M12_B sig_type=std_logic lab=vdda}
T {minimum size, clears xl so no decision is remembered} 2060 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_M13_D sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_M13_G sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_M13_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_M13_B sig_type=std_logic lab=vdda}
T {minimum size, clears xr so no decision is remembered} 60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l_M14_D sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 380 600 0 1 {name=l_M14_G sig_type=std_logic lab=ol}
C {devices/lab_pin.sym} 420 630 0 0 {name=l_M14_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l_M14_B sig_type=std_logic lab=vss}
T {minimum inverter, same load on ol after either decision} 460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l_M15_D sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 780 600 0 1 {name=l_M15_G sig_type=std_logic lab=ol}
C {devices/lab_pin.sym} 820 570 0 0 {name=l_M15_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 600 0 0 {name=l_M15_B sig_type=std_logic lab=vdda}
T {minimum inverter, same load on ol after either decision} 860 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M16 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l_M16_D sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l_M16_G sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l_M16_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l_M16_B sig_type=std_logic lab=vss}
T {minimum inverter, same load on or after either decision} 1260 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M17 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l_M17_D sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l_M17_G sig_type=std_logic lab=or}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l_M17_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l_M17_B sig_type=std_logic lab=vdda}
T {minimum inverter, same load on or after either decision} 1660 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M18 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l_M18_D sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l_M18_G sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l_M18_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l_M18_B sig_type=std_logic lab=vdda}
T {2/0.15 series pmos, drives 10 fF} 2060 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M19 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_M19_D sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_M19_G sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_M19_S sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_M19_B sig_type=std_logic lab=vdda}
T {2/0.15 series pmos, drives 10 fF} 60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M20 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l_M20_D sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 900 0 1 {name=l_M20_G sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 420 930 0 0 {name=l_M20_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l_M20_B sig_type=std_logic lab=vss}
T {0.5/0.15, drives 10 fF} 460 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M21 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l_M21_D sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 900 0 1 {name=l_M21_G sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 930 0 0 {name=l_M21_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l_M21_B sig_type=std_logic lab=vss}
T {0.5/0.15, holds the decision} 860 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M22 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l_M22_D sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l_M22_G sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l_M22_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l_M22_B sig_type=std_logic lab=vdda}
T {2/0.15 series pmos, drives 10 fF} 1260 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M23 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l_M23_D sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l_M23_G sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l_M23_S sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l_M23_B sig_type=std_logic lab=vdda}
T {2/0.15 series pmos, drives 10 fF} 1660 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M24 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l_M24_D sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1980 900 0 1 {name=l_M24_G sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l_M24_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l_M24_B sig_type=std_logic lab=vss}
T {0.5/0.15, drives 10 fF} 2060 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_M25_D sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_M25_G sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_M25_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_M25_B sig_type=std_logic lab=vss}
T {0.5/0.15, holds the decision} 60 1245 0 0 0.2 0.2 {}
