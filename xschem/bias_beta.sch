v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias_beta.sch   constant-gm bias and vcmi follower
----------------------------------------------------------------} -200 -260 0 0 0.4 0.4 {}
C {devices/opin.sym} -200 0 0 0 {name=p1 lab=ib1}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=ib2}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=ib3}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=ib4}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=ib5}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=ib6}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=ib7}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=ib8}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=vcmi}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_M1_D sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_M1_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_M1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {4/2, Vov about 0.2 V, outputs work from 0.35 V} 60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2a L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l_M2a_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 0 0 1 {name=l_M2a_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l_M2a_S sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_M2a_B sig_type=std_logic lab=vss}
T {one of four M1 units, K = 4} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2b L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l_M2b_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 780 0 0 1 {name=l_M2b_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l_M2b_S sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_M2b_B sig_type=std_logic lab=vss}
T {one of four M1 units, K = 4} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2c L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_M2c_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l_M2c_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_M2c_S sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_M2c_B sig_type=std_logic lab=vss}
T {one of four M1 units, K = 4} 1260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M2d L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l_M2d_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l_M2d_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l_M2d_S sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l_M2d_B sig_type=std_logic lab=vss}
T {one of four M1 units, K = 4} 1660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R1 W=1 L=25.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l_R1_P sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l_R1_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l_R1_B sig_type=std_logic lab=vss}
T {1/25.5 um, about 8.7 kohm, 10 uA at tt} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_M3_D sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_M3_G sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_M3_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_M3_B sig_type=std_logic lab=vdda}
T {8/2, long L for supply rejection} 60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M4 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l_M4_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 300 0 1 {name=l_M4_G sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 270 0 0 {name=l_M4_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 300 0 0 {name=l_M4_B sig_type=std_logic lab=vdda}
T {8/2, matches M3} 460 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M5 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l_M5_D sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 780 300 0 1 {name=l_M5_G sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 270 0 0 {name=l_M5_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_M5_B sig_type=std_logic lab=vdda}
T {0.42/8, with M6 about 1 uA} 860 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M6 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l_M6_D sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_M6_G sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l_M6_S sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l_M6_B sig_type=std_logic lab=vdda}
T {0.42/8, second half of the pull-up} 1260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M7 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l_M7_D sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l_M7_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l_M7_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l_M7_B sig_type=std_logic lab=vss}
T {1/1, holds su low once vbn is up} 1660 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l_M8_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l_M8_G sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l_M8_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l_M8_B sig_type=std_logic lab=vss}
T {0.42/1, pulls vbp low while the core is off} 2060 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MO1 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_MO1_D sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_MO1_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MO1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_MO1_B sig_type=std_logic lab=vss}
T {copy of M1, 10 uA at tt} 60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MO2 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l_MO2_D sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 380 600 0 1 {name=l_MO2_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l_MO2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l_MO2_B sig_type=std_logic lab=vss}
T {copy of M1, 10 uA at tt} 460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MO3 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l_MO3_D sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 780 600 0 1 {name=l_MO3_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 630 0 0 {name=l_MO3_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l_MO3_B sig_type=std_logic lab=vss}
T {copy of M1, 10 uA at tt} 860 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MO4 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l_MO4_D sig_type=std_logic lab=ib4}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l_MO4_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l_MO4_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l_MO4_B sig_type=std_logic lab=vss}
T {copy of M1, 10 uA at tt} 1260 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MO5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l_MO5_D sig_type=std_logic lab=ib5}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l_MO5_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l_MO5_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l_MO5_B sig_type=std_logic lab=vss}
T {copy of M1, 10 uA at tt} 1660 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MO6 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l_MO6_D sig_type=std_logic lab=ib6}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l_MO6_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l_MO6_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l_MO6_B sig_type=std_logic lab=vss}
T {copy of M1, 10 uA at tt} 2060 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MO7 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_MO7_D sig_type=std_logic lab=ib7}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_MO7_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_MO7_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_MO7_B sig_type=std_logic lab=vss}
T {copy of M1, 10 uA at tt} 60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MO8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l_MO8_D sig_type=std_logic lab=ib8}
C {devices/lab_pin.sym} 380 900 0 1 {name=l_MO8_G sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 930 0 0 {name=l_MO8_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l_MO8_B sig_type=std_logic lab=vss}
T {copy of M1, 10 uA at tt} 460 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RT1 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l_RT1_P sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 930 0 0 {name=l_RT1_M sig_type=std_logic lab=dt1}
C {devices/lab_pin.sym} 780 900 0 1 {name=l_RT1_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 860 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RT2 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l_RT2_P sig_type=std_logic lab=dt1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l_RT2_M sig_type=std_logic lab=dt2}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l_RT2_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 1260 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RT3 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l_RT3_P sig_type=std_logic lab=dt2}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l_RT3_M sig_type=std_logic lab=dt3}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l_RT3_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 1660 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=RT4 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l_RT4_P sig_type=std_logic lab=dt3}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l_RT4_M sig_type=std_logic lab=dt4}
C {devices/lab_pin.sym} 1980 900 0 1 {name=l_RT4_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 2060 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RT5 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l_RT5_P sig_type=std_logic lab=dt4}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l_RT5_M sig_type=std_logic lab=dt5}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_RT5_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RT6 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l_RT6_P sig_type=std_logic lab=dt5}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l_RT6_M sig_type=std_logic lab=dt6}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l_RT6_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 460 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RT7 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l_RT7_P sig_type=std_logic lab=dt6}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l_RT7_M sig_type=std_logic lab=dt7}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l_RT7_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 860 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RT8 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l_RT8_P sig_type=std_logic lab=dt7}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l_RT8_M sig_type=std_logic lab=dt8}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l_RT8_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 1260 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RT9 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l_RT9_P sig_type=std_logic lab=dt8}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l_RT9_M sig_type=std_logic lab=dt9}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l_RT9_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 1660 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RT10 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l_RT10_P sig_type=std_logic lab=dt9}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l_RT10_M sig_type=std_logic lab=dt10}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l_RT10_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 2060 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RT11 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l_RT11_P sig_type=std_logic lab=dt10}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l_RT11_M sig_type=std_logic lab=dt11}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l_RT11_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 60 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=RT12 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l_RT12_P sig_type=std_logic lab=dt11}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l_RT12_M sig_type=std_logic lab=dt12}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l_RT12_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 460 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1500 0 0 {name=RT13 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l_RT13_P sig_type=std_logic lab=dt12}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l_RT13_M sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 780 1500 0 1 {name=l_RT13_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 860 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=RB1 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l_RB1_P sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l_RB1_M sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1180 1500 0 1 {name=l_RB1_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 1260 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=RB2 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l_RB2_P sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l_RB2_M sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1580 1500 0 1 {name=l_RB2_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 1660 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=RB3 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l_RB3_P sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l_RB3_M sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 1980 1500 0 1 {name=l_RB3_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 2060 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RB4 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l_RB4_P sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l_RB4_M sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l_RB4_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 60 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=RB5 W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l_RB5_P sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l_RB5_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1800 0 1 {name=l_RB5_B sig_type=std_logic lab=vss}
T {0.5/60, about 40 kohm, 5 of 18 units below vdiv} 460 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=M20 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l_M20_D sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 780 1800 0 1 {name=l_M20_G sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l_M20_S sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l_M20_B sig_type=std_logic lab=vdda}
T {copy of M4, 10 uA tail} 860 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=M21 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l_M21_D sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1180 1800 0 1 {name=l_M21_G sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l_M21_S sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l_M21_B sig_type=std_logic lab=vdda}
T {20/1 lvt, gm for low output impedance, tail headroom at ss} 1260 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=M22 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l_M22_D sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1580 1800 0 1 {name=l_M22_G sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l_M22_S sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l_M22_B sig_type=std_logic lab=vdda}
T {20/1 lvt, gm for low output impedance, tail headroom at ss} 1660 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=M23 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l_M23_D sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1980 1800 0 1 {name=l_M23_G sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l_M23_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l_M23_B sig_type=std_logic lab=vss}
T {2/2 mirror load} 2060 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M24 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l_M24_D sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} -20 2100 0 1 {name=l_M24_G sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l_M24_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l_M24_B sig_type=std_logic lab=vss}
T {2/2 mirror load} 60 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2100 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l_C1_c0 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l_C1_c1 sig_type=std_logic lab=vss}
T {32 x 32 um, about 2 pF} 460 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l_C2_c0 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l_C2_c1 sig_type=std_logic lab=vss}
T {32 x 32 um, about 2 pF} 860 2145 0 0 0.2 0.2 {}
