v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mdac_ctrl_fixed  DAC switch control of a stage that never swaps} -500 -300 0 0 0.5 0.5 {}
T {Cap a always feeds back, so the stage takes ph and phb for it directly,
and only cap b's three DAC levels need gates: p for D = +1, z for D = 0,
m for D = -1. Minimum cells suffice for the quarter-size switches.} -500 -250 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {D = 0 needs dh low} 80 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=dhb}
C {sky130_stdcells/inv_1.sym} 0 100 0 0 {name=x2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {D = -1 when dl is low} 80 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 100 0 0 {name=l3 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 40 100 0 1 {name=l4 sig_type=std_logic lab=dlb}
C {sky130_stdcells/nand2_1.sym} 0 300 0 0 {name=x3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap b to +vref} 80 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 280 0 0 {name=l5 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} -60 320 0 0 {name=l6 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 60 300 0 1 {name=l7 sig_type=std_logic lab=b_pb}
C {sky130_stdcells/inv_1.sym} 0 400 0 0 {name=x4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable} 80 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 400 0 0 {name=l8 sig_type=std_logic lab=b_pb}
C {devices/lab_pin.sym} 40 400 0 1 {name=l9 sig_type=std_logic lab=b_p}
C {sky130_stdcells/nand3_1.sym} 0 600 0 0 {name=x5 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap b to vcm} 80 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 560 0 0 {name=l10 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} -60 600 0 0 {name=l11 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -60 640 0 0 {name=l12 sig_type=std_logic lab=dhb}
C {devices/lab_pin.sym} 60 600 0 1 {name=l13 sig_type=std_logic lab=b_zb}
C {sky130_stdcells/inv_1.sym} 0 700 0 0 {name=x6 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable} 80 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 700 0 0 {name=l14 sig_type=std_logic lab=b_zb}
C {devices/lab_pin.sym} 40 700 0 1 {name=l15 sig_type=std_logic lab=b_z}
C {sky130_stdcells/nand2_1.sym} 0 900 0 0 {name=x7 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {cap b to -vref} 80 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 880 0 0 {name=l16 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} -60 920 0 0 {name=l17 sig_type=std_logic lab=dlb}
C {devices/lab_pin.sym} 60 900 0 1 {name=l18 sig_type=std_logic lab=b_mb}
C {sky130_stdcells/inv_1.sym} 0 1000 0 0 {name=x8 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
T {NMOS enable} 80 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l19 sig_type=std_logic lab=b_mb}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l20 sig_type=std_logic lab=b_m}
C {devices/ipin.sym} -500 40 0 0 {name=p1 lab=ph}
C {devices/ipin.sym} -500 80 0 0 {name=p2 lab=dh}
C {devices/ipin.sym} -500 120 0 0 {name=p3 lab=dl}
C {devices/opin.sym} -500 160 0 0 {name=p4 lab=b_p}
C {devices/opin.sym} -500 200 0 0 {name=p5 lab=b_pb}
C {devices/opin.sym} -500 240 0 0 {name=p6 lab=b_z}
C {devices/opin.sym} -500 280 0 0 {name=p7 lab=b_zb}
C {devices/opin.sym} -500 320 0 0 {name=p8 lab=b_m}
C {devices/opin.sym} -500 360 0 0 {name=p9 lab=b_mb}
C {devices/iopin.sym} -500 400 0 0 {name=p10 lab=vddd}
C {devices/iopin.sym} -500 440 0 0 {name=p11 lab=vss}
