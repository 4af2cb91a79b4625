v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen  two-phase non-overlapping clock from kit cells} -400 -200 0 0 0.5 0.5 {}
T {Advance chains are four clkdlybuf4s50 cells (1.35 ns at ff), non-overlap chains three.
The early phases pXe fall one chain ahead of pX, so top plates open first.
Each late phase gates the other side through a second chain, which sets
the non-overlap (>= 1 ns at ff, <= 4 ns at ss).} -400 -150 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=c1}
T {input buffer, light load on the 50 ohm clock source} 60 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 100 0 0 {name=x2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 100 0 0 {name=l3 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 40 100 0 1 {name=l4 sig_type=std_logic lab=c0}
T {restores clk polarity} 60 90 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 180 0 0 {name=l5 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} -60 220 0 0 {name=l6 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 60 200 0 1 {name=l7 sig_type=std_logic lab=y1}
T {p1 allowed once p2 is low and delayed} 80 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 0 300 0 0 {name=x4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 300 0 0 {name=l8 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 40 300 0 1 {name=l9 sig_type=std_logic lab=e1}
T {drives the p1e buffers and the advance chain} 60 290 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 400 0 0 {name=x5 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 400 0 0 {name=l10 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 40 400 0 1 {name=l11 sig_type=std_logic lab=e1d1}
T {advance chain for p1} 60 390 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 500 0 0 {name=x6 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 500 0 0 {name=l12 sig_type=std_logic lab=e1d1}
C {devices/lab_pin.sym} 40 500 0 1 {name=l13 sig_type=std_logic lab=e1d2}
T {advance chain for p1} 60 490 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 600 0 0 {name=x7 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 600 0 0 {name=l14 sig_type=std_logic lab=e1d2}
C {devices/lab_pin.sym} 40 600 0 1 {name=l15 sig_type=std_logic lab=e1d3}
T {advance chain for p1} 60 590 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_4.sym} 0 700 0 0 {name=x8 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 680 0 0 {name=l16 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} -60 720 0 0 {name=l17 sig_type=std_logic lab=e1d4}
C {devices/lab_pin.sym} 60 700 0 1 {name=l18 sig_type=std_logic lab=l1}
T {p1 rises with p1e and falls one chain later} 80 690 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 800 0 0 {name=x9 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 800 0 0 {name=l19 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 40 800 0 1 {name=l20 sig_type=std_logic lab=l1d1}
T {non-overlap chain after p1} 60 790 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 900 0 0 {name=x10 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 900 0 0 {name=l21 sig_type=std_logic lab=l1d1}
C {devices/lab_pin.sym} 40 900 0 1 {name=l22 sig_type=std_logic lab=l1d2}
T {non-overlap chain after p1} 60 890 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1000 0 0 {name=x11 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1000 0 0 {name=l23 sig_type=std_logic lab=l1d2}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l24 sig_type=std_logic lab=l1d3}
T {non-overlap chain after p1} 60 990 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1100 0 0 {name=x12 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1100 0 0 {name=l25 sig_type=std_logic lab=l1d3}
C {devices/lab_pin.sym} 40 1100 0 1 {name=l26 sig_type=std_logic lab=q1}
T {gates p2 until p1 has fallen} 60 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 800 200 0 0 {name=x13 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 180 0 0 {name=l27 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 740 220 0 0 {name=l28 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 860 200 0 1 {name=l29 sig_type=std_logic lab=y2}
T {p2 allowed once p1 is low and delayed} 880 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 800 300 0 0 {name=x14 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 300 0 0 {name=l30 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 840 300 0 1 {name=l31 sig_type=std_logic lab=e2}
T {drives the p2e buffers and the advance chain} 860 290 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 800 400 0 0 {name=x15 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 400 0 0 {name=l32 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 840 400 0 1 {name=l33 sig_type=std_logic lab=e2d1}
T {advance chain for p2} 860 390 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 800 500 0 0 {name=x16 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 500 0 0 {name=l34 sig_type=std_logic lab=e2d1}
C {devices/lab_pin.sym} 840 500 0 1 {name=l35 sig_type=std_logic lab=e2d2}
T {advance chain for p2} 860 490 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 800 600 0 0 {name=x17 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 600 0 0 {name=l36 sig_type=std_logic lab=e2d2}
C {devices/lab_pin.sym} 840 600 0 1 {name=l37 sig_type=std_logic lab=e2d3}
T {advance chain for p2} 860 590 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_4.sym} 800 700 0 0 {name=x18 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 680 0 0 {name=l38 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 740 720 0 0 {name=l39 sig_type=std_logic lab=e2d4}
C {devices/lab_pin.sym} 860 700 0 1 {name=l40 sig_type=std_logic lab=l2}
T {p2 rises with p2e and falls one chain later} 880 690 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 800 800 0 0 {name=x19 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 800 0 0 {name=l41 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 840 800 0 1 {name=l42 sig_type=std_logic lab=l2d1}
T {non-overlap chain after p2} 860 790 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 800 900 0 0 {name=x20 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 900 0 0 {name=l43 sig_type=std_logic lab=l2d1}
C {devices/lab_pin.sym} 840 900 0 1 {name=l44 sig_type=std_logic lab=l2d2}
T {non-overlap chain after p2} 860 890 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 800 1000 0 0 {name=x21 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1000 0 0 {name=l45 sig_type=std_logic lab=l2d2}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l46 sig_type=std_logic lab=l2d3}
T {non-overlap chain after p2} 860 990 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 1100 0 0 {name=x22 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1100 0 0 {name=l47 sig_type=std_logic lab=l2d3}
C {devices/lab_pin.sym} 840 1100 0 1 {name=l48 sig_type=std_logic lab=q2}
T {gates p1 until p2 has fallen} 860 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 1600 0 0 0 {name=x23 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 0 0 0 {name=l49 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l50 sig_type=std_logic lab=p1}
T {sample switches of four stages, about 0.5 pF} 1660 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 1600 100 0 0 {name=x24 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 100 0 0 {name=l51 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 1640 100 0 1 {name=l52 sig_type=std_logic lab=p1b}
T {complement of p1, same load} 1660 90 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 1600 200 0 0 {name=x25 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 200 0 0 {name=l53 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1640 200 0 1 {name=l54 sig_type=std_logic lab=p1e}
T {top-plate switches and strobes} 1660 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 1600 300 0 0 {name=x26 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 300 0 0 {name=l55 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1640 300 0 1 {name=l56 sig_type=std_logic lab=p1eb}
T {complement of p1e, comparator clocks} 1660 290 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 1600 400 0 0 {name=x27 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 400 0 0 {name=l57 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l58 sig_type=std_logic lab=p2}
T {sample switches of four stages, about 0.5 pF} 1660 390 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 1600 500 0 0 {name=x28 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 500 0 0 {name=l59 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 1640 500 0 1 {name=l60 sig_type=std_logic lab=p2b}
T {complement of p2, same load} 1660 490 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 1600 600 0 0 {name=x29 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 600 0 0 {name=l61 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1640 600 0 1 {name=l62 sig_type=std_logic lab=p2e}
T {top-plate switches and strobes} 1660 590 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 1600 700 0 0 {name=x30 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 700 0 0 {name=l63 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l64 sig_type=std_logic lab=p2eb}
T {complement of p2e, comparator clocks} 1660 690 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 1600 800 0 0 {name=x31 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 800 0 0 {name=l65 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1640 800 0 1 {name=l66 sig_type=std_logic lab=dclk}
T {logic clock, high during p1} 1660 790 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=p1}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=p1b}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=p1e}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=p1eb}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=p2}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=p2b}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=p2e}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=p2eb}
C {devices/opin.sym} -400 400 0 0 {name=p10 lab=dclk}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=vddd}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=vss}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -400 600 0 0 {name=x32 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -440 600 0 0 {name=l101 sig_type=std_logic lab=e1d3}
C {devices/lab_pin.sym} -360 600 0 1 {name=l102 sig_type=std_logic lab=e1d4}
T {fourth advance cell, keeps 1 ns of advance at ff} -340 590 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 600 0 0 {name=x33 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 600 0 0 {name=l103 sig_type=std_logic lab=e2d3}
C {devices/lab_pin.sym} 440 600 0 1 {name=l104 sig_type=std_logic lab=e2d4}
T {fourth advance cell, keeps 1 ns of advance at ff} 460 590 0 0 0.2 0.2 {}
