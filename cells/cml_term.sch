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
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R3 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 270 0 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 240 0 0 {name=l11 sig_type=std_logic lab=vss}
T {one 200 ohm unit in front of the gates} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 240 0 0 {name=R4 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 210 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 270 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 240 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R5 W=0.69 L=19.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 510 0 0 {name=l16 sig_type=std_logic lab=cm}
C {lab_pin.sym} -20 480 0 0 {name=l17 sig_type=std_logic lab=vss}
T {cml_bias's 9.8 k unit} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 480 0 0 {name=R6 W=0.69 L=19.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 450 0 0 {name=l18 sig_type=std_logic lab=cm}
C {lab_pin.sym} 320 510 0 0 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 300 480 0 0 {name=l20 sig_type=std_logic lab=vss}
T {two units below, cm at 2/3 vdd, 61 ua} 360 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 480 0 0 {name=R7 W=0.69 L=19.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 450 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 640 510 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l23 sig_type=std_logic lab=vss}
C {iopin.sym} -200 720 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 750 0 0 {name=p2 lab=inn}
C {opin.sym} -200 780 0 0 {name=p3 lab=outp}
C {opin.sym} -200 810 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 840 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 870 0 0 {name=p6 lab=vss}
