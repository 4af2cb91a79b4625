v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mdac_ctrl  swap and DAC switch control of one stage} -500 -300 0 0 0.5 0.5 {}
T {Cap a feeds back when n is high, cap b when n is low; the other cap takes
the DAC level: p for D = +1 (dh high), z for D = 0, m for D = -1 (dl low).
Each enable pair is a NAND output (to the PMOS gate) and its inverse.} -500 -250 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {receives the swap bit from the logic} 80 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=nbuf}
C {sky130_stdcells/inv_2.sym} 0 100 0 0 {name=x2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {swap bit, inverted} 80 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 100 0 0 {name=l3 sig_type=std_logic lab=nbuf}
C {devices/lab_pin.sym} 40 100 0 1 {name=l4 sig_type=std_logic lab=nbar}
C {sky130_stdcells/inv_1.sym} 0 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {D = 0 needs dh low} 80 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 200 0 0 {name=l5 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 40 200 0 1 {name=l6 sig_type=std_logic lab=dhb}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {D = -1 when dl is low} 80 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 300 0 0 {name=l7 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 40 300 0 1 {name=l8 sig_type=std_logic lab=dlb}
C {sky130_stdcells/nand2_2.sym} 0 500 0 0 {name=x5 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap a to the output} 80 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 480 0 0 {name=l9 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} -60 520 0 0 {name=l10 sig_type=std_logic lab=nbuf}
C {devices/lab_pin.sym} 60 500 0 1 {name=l11 sig_type=std_logic lab=a_fbb}
C {sky130_stdcells/inv_4.sym} 0 600 0 0 {name=x6 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable of the feedback gate} 80 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 600 0 0 {name=l12 sig_type=std_logic lab=a_fbb}
C {devices/lab_pin.sym} 40 600 0 1 {name=l13 sig_type=std_logic lab=a_fb}
C {sky130_stdcells/nand2_2.sym} 0 800 0 0 {name=x7 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap b to the output} 80 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 780 0 0 {name=l14 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} -60 820 0 0 {name=l15 sig_type=std_logic lab=nbar}
C {devices/lab_pin.sym} 60 800 0 1 {name=l16 sig_type=std_logic lab=b_fbb}
C {sky130_stdcells/inv_4.sym} 0 900 0 0 {name=x8 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable of the feedback gate} 80 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 900 0 0 {name=l17 sig_type=std_logic lab=b_fbb}
C {devices/lab_pin.sym} 40 900 0 1 {name=l18 sig_type=std_logic lab=b_fb}
C {sky130_stdcells/nand3_2.sym} 800 0 0 0 {name=x9 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap b to +vref} 880 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l19 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 740 0 0 0 {name=l20 sig_type=std_logic lab=nbuf}
C {devices/lab_pin.sym} 740 40 0 0 {name=l21 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 860 0 0 1 {name=l22 sig_type=std_logic lab=b_pb}
C {sky130_stdcells/inv_4.sym} 800 100 0 0 {name=x10 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable} 880 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 100 0 0 {name=l23 sig_type=std_logic lab=b_pb}
C {devices/lab_pin.sym} 840 100 0 1 {name=l24 sig_type=std_logic lab=b_p}
C {sky130_stdcells/nand4_2.sym} 800 300 0 0 {name=x11 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap b to vcm} 880 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 240 0 0 {name=l25 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 740 280 0 0 {name=l26 sig_type=std_logic lab=nbuf}
C {devices/lab_pin.sym} 740 320 0 0 {name=l27 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 740 360 0 0 {name=l28 sig_type=std_logic lab=dhb}
C {devices/lab_pin.sym} 860 300 0 1 {name=l29 sig_type=std_logic lab=b_zb}
C {sky130_stdcells/inv_4.sym} 800 400 0 0 {name=x12 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable} 880 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 400 0 0 {name=l30 sig_type=std_logic lab=b_zb}
C {devices/lab_pin.sym} 840 400 0 1 {name=l31 sig_type=std_logic lab=b_z}
C {sky130_stdcells/nand3_2.sym} 800 600 0 0 {name=x13 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap b to -vref} 880 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 560 0 0 {name=l32 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 740 600 0 0 {name=l33 sig_type=std_logic lab=nbuf}
C {devices/lab_pin.sym} 740 640 0 0 {name=l34 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 860 600 0 1 {name=l35 sig_type=std_logic lab=b_mb}
C {sky130_stdcells/inv_4.sym} 800 700 0 0 {name=x14 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable} 880 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 700 0 0 {name=l36 sig_type=std_logic lab=b_mb}
C {devices/lab_pin.sym} 840 700 0 1 {name=l37 sig_type=std_logic lab=b_m}
C {sky130_stdcells/nand3_2.sym} 1600 0 0 0 {name=x15 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap a to +vref} 1680 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l38 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l39 sig_type=std_logic lab=nbar}
C {devices/lab_pin.sym} 1540 40 0 0 {name=l40 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l41 sig_type=std_logic lab=a_pb}
C {sky130_stdcells/inv_4.sym} 1600 100 0 0 {name=x16 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable} 1680 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l42 sig_type=std_logic lab=a_pb}
C {devices/lab_pin.sym} 1640 100 0 1 {name=l43 sig_type=std_logic lab=a_p}
C {sky130_stdcells/nand4_2.sym} 1600 300 0 0 {name=x17 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap a to vcm} 1680 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l44 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l45 sig_type=std_logic lab=nbar}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l46 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l47 sig_type=std_logic lab=dhb}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l48 sig_type=std_logic lab=a_zb}
C {sky130_stdcells/inv_4.sym} 1600 400 0 0 {name=x18 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable} 1680 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l49 sig_type=std_logic lab=a_zb}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l50 sig_type=std_logic lab=a_z}
C {sky130_stdcells/nand3_2.sym} 1600 600 0 0 {name=x19 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap a to -vref} 1680 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l51 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l52 sig_type=std_logic lab=nbar}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l53 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l54 sig_type=std_logic lab=a_mb}
C {sky130_stdcells/inv_4.sym} 1600 700 0 0 {name=x20 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable} 1680 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 700 0 0 {name=l55 sig_type=std_logic lab=a_mb}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l56 sig_type=std_logic lab=a_m}
C {devices/ipin.sym} -500 40 0 0 {name=p1 lab=ph}
C {devices/ipin.sym} -500 80 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -500 120 0 0 {name=p3 lab=dh}
C {devices/ipin.sym} -500 160 0 0 {name=p4 lab=dl}
C {devices/opin.sym} -500 200 0 0 {name=p5 lab=a_fb}
C {devices/opin.sym} -500 240 0 0 {name=p6 lab=a_fbb}
C {devices/opin.sym} -500 280 0 0 {name=p7 lab=a_p}
C {devices/opin.sym} -500 320 0 0 {name=p8 lab=a_pb}
C {devices/opin.sym} -500 360 0 0 {name=p9 lab=a_z}
C {devices/opin.sym} -500 400 0 0 {name=p10 lab=a_zb}
C {devices/opin.sym} -500 440 0 0 {name=p11 lab=a_m}
C {devices/opin.sym} -500 480 0 0 {name=p12 lab=a_mb}
C {devices/opin.sym} -500 520 0 0 {name=p13 lab=b_fb}
C {devices/opin.sym} -500 560 0 0 {name=p14 lab=b_fbb}
C {devices/opin.sym} -500 600 0 0 {name=p15 lab=b_p}
C {devices/opin.sym} -500 640 0 0 {name=p16 lab=b_pb}
C {devices/opin.sym} -500 680 0 0 {name=p17 lab=b_z}
C {devices/opin.sym} -500 720 0 0 {name=p18 lab=b_zb}
C {devices/opin.sym} -500 760 0 0 {name=p19 lab=b_m}
C {devices/opin.sym} -500 800 0 0 {name=p20 lab=b_mb}
C {devices/iopin.sym} -500 840 0 0 {name=p21 lab=vddd}
C {devices/iopin.sym} -500 880 0 0 {name=p22 lab=vss}
