v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=cm}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {four 200 ohm units, heads included} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=cm}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l7 sig_type=std_logic lab=cm}
C {lab_pin.sym} 640 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2.5 pf, 26 ohm at 2.488 ghz} 680 40 0 0 0.2 0.2 {}
C {iopin.sym} -200 320 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 350 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 380 0 0 {name=p3 lab=vss}
