v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=main}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=post}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=selb}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=enb}
C {opin.sym} -400 -420 0 0 {name=p7 lab=pgate}
C {opin.sym} -400 -390 0 0 {name=p8 lab=ngate}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=post}
C {lab_pin.sym} 20 -130 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=post_inverted}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {post taps drive the inverted bit} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=post}
C {lab_pin.sym} 20 70 0 0 {name=l6 sig_type=std_logic lab=post_inverted}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l9 sig_type=std_logic lab=main}
C {lab_pin.sym} 320 -330 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l11 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {two in series} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l13 sig_type=std_logic lab=selb}
C {lab_pin.sym} 520 -330 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -270 0 0 {name=l15 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 520 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l17 sig_type=std_logic lab=post_inverted}
C {lab_pin.sym} 320 -130 0 0 {name=l18 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 320 -70 0 0 {name=l19 sig_type=std_logic lab=db}
C {lab_pin.sym} 320 -100 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l21 sig_type=std_logic lab=sel}
C {lab_pin.sym} 520 -130 0 0 {name=l22 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 520 -70 0 0 {name=l23 sig_type=std_logic lab=db}
C {lab_pin.sym} 520 -100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M7 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l25 sig_type=std_logic lab=main}
C {lab_pin.sym} 320 70 0 0 {name=l26 sig_type=std_logic lab=db}
C {lab_pin.sym} 320 130 0 0 {name=l27 sig_type=std_logic lab=aoi_main}
C {lab_pin.sym} 320 100 0 0 {name=l28 sig_type=std_logic lab=vss}
T {two in series} 360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l29 sig_type=std_logic lab=selb}
C {lab_pin.sym} 320 270 0 0 {name=l30 sig_type=std_logic lab=aoi_main}
C {lab_pin.sym} 320 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M9 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l33 sig_type=std_logic lab=post_inverted}
C {lab_pin.sym} 520 70 0 0 {name=l34 sig_type=std_logic lab=db}
C {lab_pin.sym} 520 130 0 0 {name=l35 sig_type=std_logic lab=aoi_post}
C {lab_pin.sym} 520 100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M10 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l37 sig_type=std_logic lab=sel}
C {lab_pin.sym} 520 270 0 0 {name=l38 sig_type=std_logic lab=aoi_post}
C {lab_pin.sym} 520 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l41 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 -330 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l43 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 820 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {two in series} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l45 sig_type=std_logic lab=db}
C {lab_pin.sym} 820 -130 0 0 {name=l46 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 820 -70 0 0 {name=l47 sig_type=std_logic lab=up}
C {lab_pin.sym} 820 -100 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l49 sig_type=std_logic lab=db}
C {lab_pin.sym} 820 70 0 0 {name=l50 sig_type=std_logic lab=up}
C {lab_pin.sym} 820 130 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 70 0 0 {name=l54 sig_type=std_logic lab=up}
C {lab_pin.sym} 1020 130 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l57 sig_type=std_logic lab=up}
C {lab_pin.sym} 1320 -130 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -70 0 0 {name=l59 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1320 -100 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {drives 11f of pull-up gates} 1360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l61 sig_type=std_logic lab=up}
C {lab_pin.sym} 1320 70 0 0 {name=l62 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1320 130 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M17 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l65 sig_type=std_logic lab=db}
C {lab_pin.sym} 1620 -130 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -70 0 0 {name=l67 sig_type=std_logic lab=down}
C {lab_pin.sym} 1620 -100 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M18 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l69 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 -130 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -70 0 0 {name=l71 sig_type=std_logic lab=down}
C {lab_pin.sym} 1820 -100 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l73 sig_type=std_logic lab=db}
C {lab_pin.sym} 1620 70 0 0 {name=l74 sig_type=std_logic lab=down}
C {lab_pin.sym} 1620 130 0 0 {name=l75 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 1620 100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {two in series} 1660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l77 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 270 0 0 {name=l78 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 1620 330 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=M21 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l81 sig_type=std_logic lab=down}
C {lab_pin.sym} 2120 -130 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -70 0 0 {name=l83 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2120 -100 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {drives 6f of pull-down gates, wide pmos for a clean top} 2160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l85 sig_type=std_logic lab=down}
C {lab_pin.sym} 2120 70 0 0 {name=l86 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2120 130 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l88 sig_type=std_logic lab=vss}
