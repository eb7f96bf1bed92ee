v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=inp}
T {ac coupling, 100 ff} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=xn}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=inn}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R1 W=0.35 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=trip}
C {lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {5 k, 300 mhz corner, settles fast} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R2 W=0.35 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l8 sig_type=std_logic lab=trip}
C {lab_pin.sym} 960 30 0 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {128 ff, quiet trip point} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l13 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1620 30 0 0 {name=l14 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {replica of the first inverter, p 8 against 6 sets the bias 8 to 24 mv above its trip to centre the duty} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l17 sig_type=std_logic lab=trip}
C {lab_pin.sym} 20 210 0 0 {name=l18 sig_type=std_logic lab=trip}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 240 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 340 270 0 0 {name=l22 sig_type=std_logic lab=ap}
C {lab_pin.sym} 340 210 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 240 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {p 3x for ss_cold} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 240 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 240 0 0 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} 660 210 0 0 {name=l26 sig_type=std_logic lab=ap}
C {lab_pin.sym} 660 270 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 240 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=MP3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 240 0 0 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 980 270 0 0 {name=l30 sig_type=std_logic lab=an}
C {lab_pin.sym} 980 210 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 240 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 240 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 240 0 0 {name=l33 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1300 210 0 0 {name=l34 sig_type=std_logic lab=an}
C {lab_pin.sym} 1300 270 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 240 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=MP4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 240 0 0 {name=l37 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1620 270 0 0 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 240 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {drives gate and flops} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l41 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 450 0 0 {name=l42 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 510 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 480 0 0 {name=MP5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 480 0 0 {name=l45 sig_type=std_logic lab=an}
C {lab_pin.sym} 340 510 0 0 {name=l46 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 450 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 480 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 480 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 480 0 0 {name=l49 sig_type=std_logic lab=an}
C {lab_pin.sym} 660 450 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 510 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 480 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=MP6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 480 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 510 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 450 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {weak, aligns the crossings} 1000 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 480 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 480 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 450 0 0 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 510 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 480 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=MP7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 480 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 510 0 0 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 450 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 690 0 0 {name=l66 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 750 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l68 sig_type=std_logic lab=vss}
C {ipin.sym} -200 1040 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 1070 0 0 {name=p2 lab=inn}
C {opin.sym} -200 1100 0 0 {name=p3 lab=outp}
C {opin.sym} -200 1130 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 1160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 1190 0 0 {name=p6 lab=vss}
