v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=mA}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ck_en}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {static flop, minimum devices} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=cp}
C {lab_pin.sym} 340 30 0 0 {name=l6 sig_type=std_logic lab=mA}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=ck_en}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=mA}
C {lab_pin.sym} 660 30 0 0 {name=l10 sig_type=std_logic lab=mbA}
C {lab_pin.sym} 660 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l13 sig_type=std_logic lab=mA}
C {lab_pin.sym} 980 -30 0 0 {name=l14 sig_type=std_logic lab=mbA}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l17 sig_type=std_logic lab=mbA}
C {lab_pin.sym} 1300 30 0 0 {name=l18 sig_type=std_logic lab=mfA}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l21 sig_type=std_logic lab=mbA}
C {lab_pin.sym} 1620 -30 0 0 {name=l22 sig_type=std_logic lab=mfA}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MNA4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l25 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 210 0 0 {name=l26 sig_type=std_logic lab=mA}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=mfA}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=MPA4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 240 0 0 {name=l29 sig_type=std_logic lab=cn}
C {lab_pin.sym} 340 270 0 0 {name=l30 sig_type=std_logic lab=mA}
C {lab_pin.sym} 340 210 0 0 {name=l31 sig_type=std_logic lab=mfA}
C {lab_pin.sym} 340 240 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 240 0 0 {name=MNA5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 240 0 0 {name=l33 sig_type=std_logic lab=cp}
C {lab_pin.sym} 660 210 0 0 {name=l34 sig_type=std_logic lab=sA}
C {lab_pin.sym} 660 270 0 0 {name=l35 sig_type=std_logic lab=mbA}
C {lab_pin.sym} 660 240 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=MPA5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 240 0 0 {name=l37 sig_type=std_logic lab=cn}
C {lab_pin.sym} 980 270 0 0 {name=l38 sig_type=std_logic lab=sA}
C {lab_pin.sym} 980 210 0 0 {name=l39 sig_type=std_logic lab=mbA}
C {lab_pin.sym} 980 240 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 240 0 0 {name=MPA6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 240 0 0 {name=l41 sig_type=std_logic lab=sA}
C {lab_pin.sym} 1300 270 0 0 {name=l42 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1300 210 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 240 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 240 0 0 {name=MNA6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 240 0 0 {name=l45 sig_type=std_logic lab=sA}
C {lab_pin.sym} 1620 210 0 0 {name=l46 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1620 270 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPA7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l49 sig_type=std_logic lab=qa}
C {lab_pin.sym} 20 510 0 0 {name=l50 sig_type=std_logic lab=sfA}
C {lab_pin.sym} 20 450 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 480 0 0 {name=MNA7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 480 0 0 {name=l53 sig_type=std_logic lab=qa}
C {lab_pin.sym} 340 450 0 0 {name=l54 sig_type=std_logic lab=sfA}
C {lab_pin.sym} 340 510 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 480 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 480 0 0 {name=MNA8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 480 0 0 {name=l57 sig_type=std_logic lab=cn}
C {lab_pin.sym} 660 450 0 0 {name=l58 sig_type=std_logic lab=sA}
C {lab_pin.sym} 660 510 0 0 {name=l59 sig_type=std_logic lab=sfA}
C {lab_pin.sym} 660 480 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=MPA8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 480 0 0 {name=l61 sig_type=std_logic lab=cp}
C {lab_pin.sym} 980 510 0 0 {name=l62 sig_type=std_logic lab=sA}
C {lab_pin.sym} 980 450 0 0 {name=l63 sig_type=std_logic lab=sfA}
C {lab_pin.sym} 980 480 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 480 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 480 0 0 {name=l65 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1300 450 0 0 {name=l66 sig_type=std_logic lab=mB}
C {lab_pin.sym} 1300 510 0 0 {name=l67 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1300 480 0 0 {name=l68 sig_type=std_logic lab=vss}
T {output drives both latches} 1320 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 480 0 0 {name=l69 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1620 510 0 0 {name=l70 sig_type=std_logic lab=mB}
C {lab_pin.sym} 1620 450 0 0 {name=l71 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1620 480 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l73 sig_type=std_logic lab=mB}
C {lab_pin.sym} 20 750 0 0 {name=l74 sig_type=std_logic lab=mbB}
C {lab_pin.sym} 20 690 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 720 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l77 sig_type=std_logic lab=mB}
C {lab_pin.sym} 340 690 0 0 {name=l78 sig_type=std_logic lab=mbB}
C {lab_pin.sym} 340 750 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 720 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 720 0 0 {name=MPB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l81 sig_type=std_logic lab=mbB}
C {lab_pin.sym} 660 750 0 0 {name=l82 sig_type=std_logic lab=mfB}
C {lab_pin.sym} 660 690 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 720 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 720 0 0 {name=MNB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 720 0 0 {name=l85 sig_type=std_logic lab=mbB}
C {lab_pin.sym} 980 690 0 0 {name=l86 sig_type=std_logic lab=mfB}
C {lab_pin.sym} 980 750 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 720 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 720 0 0 {name=MNB4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l89 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1300 690 0 0 {name=l90 sig_type=std_logic lab=mB}
C {lab_pin.sym} 1300 750 0 0 {name=l91 sig_type=std_logic lab=mfB}
C {lab_pin.sym} 1300 720 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=MPB4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 720 0 0 {name=l93 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1620 750 0 0 {name=l94 sig_type=std_logic lab=mB}
C {lab_pin.sym} 1620 690 0 0 {name=l95 sig_type=std_logic lab=mfB}
C {lab_pin.sym} 1620 720 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MNB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l97 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 930 0 0 {name=l98 sig_type=std_logic lab=sB}
C {lab_pin.sym} 20 990 0 0 {name=l99 sig_type=std_logic lab=mbB}
C {lab_pin.sym} 20 960 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 960 0 0 {name=MPB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 960 0 0 {name=l101 sig_type=std_logic lab=cn}
C {lab_pin.sym} 340 990 0 0 {name=l102 sig_type=std_logic lab=sB}
C {lab_pin.sym} 340 930 0 0 {name=l103 sig_type=std_logic lab=mbB}
C {lab_pin.sym} 340 960 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 960 0 0 {name=MPB6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 960 0 0 {name=l105 sig_type=std_logic lab=sB}
C {lab_pin.sym} 660 990 0 0 {name=l106 sig_type=std_logic lab=qb}
C {lab_pin.sym} 660 930 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 960 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 960 0 0 {name=MNB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 960 0 0 {name=l109 sig_type=std_logic lab=sB}
C {lab_pin.sym} 980 930 0 0 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 990 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 960 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 960 0 0 {name=MPB7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 960 0 0 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1300 990 0 0 {name=l114 sig_type=std_logic lab=sfB}
C {lab_pin.sym} 1300 930 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 960 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 960 0 0 {name=MNB7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 960 0 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 930 0 0 {name=l118 sig_type=std_logic lab=sfB}
C {lab_pin.sym} 1620 990 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 960 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MNB8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l121 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 1170 0 0 {name=l122 sig_type=std_logic lab=sB}
C {lab_pin.sym} 20 1230 0 0 {name=l123 sig_type=std_logic lab=sfB}
C {lab_pin.sym} 20 1200 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=MPB8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1200 0 0 {name=l125 sig_type=std_logic lab=cp}
C {lab_pin.sym} 340 1230 0 0 {name=l126 sig_type=std_logic lab=sB}
C {lab_pin.sym} 340 1170 0 0 {name=l127 sig_type=std_logic lab=sfB}
C {lab_pin.sym} 340 1200 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1200 0 0 {name=MNL1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1200 0 0 {name=l129 sig_type=std_logic lab=cn}
C {lab_pin.sym} 660 1170 0 0 {name=l130 sig_type=std_logic lab=l}
C {lab_pin.sym} 660 1230 0 0 {name=l131 sig_type=std_logic lab=qb}
C {lab_pin.sym} 660 1200 0 0 {name=l132 sig_type=std_logic lab=vss}
T {latch open while cp low} 680 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=MPL1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1200 0 0 {name=l133 sig_type=std_logic lab=cp}
C {lab_pin.sym} 980 1230 0 0 {name=l134 sig_type=std_logic lab=l}
C {lab_pin.sym} 980 1170 0 0 {name=l135 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 1200 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1200 0 0 {name=MPL2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1200 0 0 {name=l137 sig_type=std_logic lab=l}
C {lab_pin.sym} 1300 1230 0 0 {name=l138 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 1170 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1200 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {settles within half a cycle} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MNL2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l141 sig_type=std_logic lab=l}
C {lab_pin.sym} 1620 1170 0 0 {name=l142 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 1230 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l145 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1470 0 0 {name=l146 sig_type=std_logic lab=lf}
C {lab_pin.sym} 20 1410 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1440 0 0 {name=MNL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 1440 0 0 {name=l149 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 1410 0 0 {name=l150 sig_type=std_logic lab=lf}
C {lab_pin.sym} 340 1470 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1440 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1440 0 0 {name=MNL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1440 0 0 {name=l153 sig_type=std_logic lab=cp}
C {lab_pin.sym} 660 1410 0 0 {name=l154 sig_type=std_logic lab=l}
C {lab_pin.sym} 660 1470 0 0 {name=l155 sig_type=std_logic lab=lf}
C {lab_pin.sym} 660 1440 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1440 0 0 {name=MPL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1440 0 0 {name=l157 sig_type=std_logic lab=cn}
C {lab_pin.sym} 980 1470 0 0 {name=l158 sig_type=std_logic lab=l}
C {lab_pin.sym} 980 1410 0 0 {name=l159 sig_type=std_logic lab=lf}
C {lab_pin.sym} 980 1440 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1440 0 0 {name=MPL9 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1440 0 0 {name=l161 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1300 1470 0 0 {name=l162 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 1300 1410 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1440 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {isolates the flop from the latch} 1320 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1440 0 0 {name=MNL9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1440 0 0 {name=l165 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 1410 0 0 {name=l166 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 1620 1470 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1440 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1680 0 0 {name=MNL5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l169 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 1650 0 0 {name=l170 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 1710 0 0 {name=l171 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 20 1680 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 1680 0 0 {name=MPL5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1680 0 0 {name=l173 sig_type=std_logic lab=cp}
C {lab_pin.sym} 340 1710 0 0 {name=l174 sig_type=std_logic lab=k}
C {lab_pin.sym} 340 1650 0 0 {name=l175 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 340 1680 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1680 0 0 {name=MPL6 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1680 0 0 {name=l177 sig_type=std_logic lab=k}
C {lab_pin.sym} 660 1710 0 0 {name=l178 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 1650 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1680 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1680 0 0 {name=MNL6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1680 0 0 {name=l181 sig_type=std_logic lab=k}
C {lab_pin.sym} 980 1650 0 0 {name=l182 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 1710 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1680 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1680 0 0 {name=MPL7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1680 0 0 {name=l185 sig_type=std_logic lab=en}
C {lab_pin.sym} 1300 1710 0 0 {name=l186 sig_type=std_logic lab=kf}
C {lab_pin.sym} 1300 1650 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1680 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1680 0 0 {name=MNL7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1680 0 0 {name=l189 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 1650 0 0 {name=l190 sig_type=std_logic lab=kf}
C {lab_pin.sym} 1620 1710 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1680 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MNL8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1920 0 0 {name=l193 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 1890 0 0 {name=l194 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 1950 0 0 {name=l195 sig_type=std_logic lab=kf}
C {lab_pin.sym} 20 1920 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 1920 0 0 {name=MPL8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1920 0 0 {name=l197 sig_type=std_logic lab=cn}
C {lab_pin.sym} 340 1950 0 0 {name=l198 sig_type=std_logic lab=k}
C {lab_pin.sym} 340 1890 0 0 {name=l199 sig_type=std_logic lab=kf}
C {lab_pin.sym} 340 1920 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1920 0 0 {name=MPG1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1920 0 0 {name=l201 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 1950 0 0 {name=l202 sig_type=std_logic lab=gy}
C {lab_pin.sym} 660 1890 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1920 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {p stack sets the duty} 680 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1920 0 0 {name=MPG2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1920 0 0 {name=l205 sig_type=std_logic lab=cp}
C {lab_pin.sym} 980 1950 0 0 {name=l206 sig_type=std_logic lab=gp}
C {lab_pin.sym} 980 1890 0 0 {name=l207 sig_type=std_logic lab=gy}
C {lab_pin.sym} 980 1920 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1920 0 0 {name=MNG1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1920 0 0 {name=l209 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1300 1890 0 0 {name=l210 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1300 1950 0 0 {name=l211 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1300 1920 0 0 {name=l212 sig_type=std_logic lab=vss}
T {small gate load on en} 1320 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1920 0 0 {name=MNG2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1920 0 0 {name=l213 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 1890 0 0 {name=l214 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1620 1950 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1920 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MPG3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2160 0 0 {name=l217 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2190 0 0 {name=l218 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 2130 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2160 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {stops ck low} 40 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 2160 0 0 {name=MNG3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 2160 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2130 0 0 {name=l222 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 2190 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2160 0 0 {name=l224 sig_type=std_logic lab=vss}
T {off, matches the ckb path} 360 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2160 0 0 {name=MPG4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2160 0 0 {name=l225 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 2190 0 0 {name=l226 sig_type=std_logic lab=gz}
C {lab_pin.sym} 660 2130 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2160 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 2160 0 0 {name=MPG5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2160 0 0 {name=l229 sig_type=std_logic lab=cn}
C {lab_pin.sym} 980 2190 0 0 {name=l230 sig_type=std_logic lab=gn}
C {lab_pin.sym} 980 2130 0 0 {name=l231 sig_type=std_logic lab=gz}
C {lab_pin.sym} 980 2160 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 2160 0 0 {name=MNG4 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2160 0 0 {name=l233 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1300 2130 0 0 {name=l234 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 2190 0 0 {name=l235 sig_type=std_logic lab=gw}
C {lab_pin.sym} 1300 2160 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2160 0 0 {name=MNG5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2160 0 0 {name=l237 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 2130 0 0 {name=l238 sig_type=std_logic lab=gw}
C {lab_pin.sym} 1620 2190 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2160 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MNG6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l241 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2370 0 0 {name=l242 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 2430 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l244 sig_type=std_logic lab=vss}
T {stops ckb high} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2400 0 0 {name=MPG6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 2400 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2430 0 0 {name=l246 sig_type=std_logic lab=gn}
C {lab_pin.sym} 340 2370 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2400 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {off, matches the ck path} 360 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2400 0 0 {name=MPU1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2400 0 0 {name=l249 sig_type=std_logic lab=gp}
C {lab_pin.sym} 660 2430 0 0 {name=l250 sig_type=std_logic lab=hp}
C {lab_pin.sym} 660 2370 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2400 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {taper to the driver} 680 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2400 0 0 {name=MNU1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 2400 0 0 {name=l253 sig_type=std_logic lab=gp}
C {lab_pin.sym} 980 2370 0 0 {name=l254 sig_type=std_logic lab=hp}
C {lab_pin.sym} 980 2430 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2400 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2400 0 0 {name=MPU2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2400 0 0 {name=l257 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 2430 0 0 {name=l258 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1300 2370 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2400 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2400 0 0 {name=MNU2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l261 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1620 2370 0 0 {name=l262 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1620 2430 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MPU3 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l265 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 2670 0 0 {name=l266 sig_type=std_logic lab=jp}
C {lab_pin.sym} 20 2610 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2640 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {p 8.5 balances the duty} 40 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 2640 0 0 {name=MNU3 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 2640 0 0 {name=l269 sig_type=std_logic lab=hp}
C {lab_pin.sym} 340 2610 0 0 {name=l270 sig_type=std_logic lab=jp}
C {lab_pin.sym} 340 2670 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2640 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 2640 0 0 {name=MPU4 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2640 0 0 {name=l273 sig_type=std_logic lab=hn}
C {lab_pin.sym} 660 2670 0 0 {name=l274 sig_type=std_logic lab=jn}
C {lab_pin.sym} 660 2610 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2640 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2640 0 0 {name=MNU4 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 2640 0 0 {name=l277 sig_type=std_logic lab=hn}
C {lab_pin.sym} 980 2610 0 0 {name=l278 sig_type=std_logic lab=jn}
C {lab_pin.sym} 980 2670 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2640 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2640 0 0 {name=MPD1 L=0.15 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2640 0 0 {name=l281 sig_type=std_logic lab=jp}
C {lab_pin.sym} 1300 2670 0 0 {name=l282 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1300 2610 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2640 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {drawn stage, about 130 fF a phase} 1320 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2640 0 0 {name=MND1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2640 0 0 {name=l285 sig_type=std_logic lab=jp}
C {lab_pin.sym} 1620 2610 0 0 {name=l286 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1620 2670 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2640 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MPD2 L=0.15 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2880 0 0 {name=l289 sig_type=std_logic lab=jn}
C {lab_pin.sym} 20 2910 0 0 {name=l290 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 2850 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2880 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 2880 0 0 {name=MND2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 2880 0 0 {name=l293 sig_type=std_logic lab=jn}
C {lab_pin.sym} 340 2850 0 0 {name=l294 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 340 2910 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2880 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 2880 0 0 {name=MPK1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2880 0 0 {name=l297 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 2910 0 0 {name=l298 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 2850 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2880 0 0 {name=l300 sig_type=std_logic lab=vdd}
T {pulls the crossings together} 680 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2880 0 0 {name=MNK1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 2880 0 0 {name=l301 sig_type=std_logic lab=ck}
C {lab_pin.sym} 980 2850 0 0 {name=l302 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 2910 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2880 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2880 0 0 {name=MPK2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2880 0 0 {name=l305 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1300 2910 0 0 {name=l306 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1300 2850 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2880 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2880 0 0 {name=MNK2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2880 0 0 {name=l309 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1620 2850 0 0 {name=l310 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1620 2910 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2880 0 0 {name=l312 sig_type=std_logic lab=vss}
C {ipin.sym} -200 3200 0 0 {name=p1 lab=cp}
C {ipin.sym} -200 3230 0 0 {name=p2 lab=cn}
C {ipin.sym} -200 3260 0 0 {name=p3 lab=ck_en}
C {opin.sym} -200 3290 0 0 {name=p4 lab=ck}
C {opin.sym} -200 3320 0 0 {name=p5 lab=ckb}
C {iopin.sym} -200 3350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 3380 0 0 {name=p7 lab=vss}
