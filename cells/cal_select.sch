v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=in0}
C {ipin.sym} -400 -570 0 0 {name=p7 lab=in1}
C {ipin.sym} -400 -540 0 0 {name=p8 lab=sel}
C {opin.sym} -400 -510 0 0 {name=p9 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {local select inverse} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=sel}
C {lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=selb}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=selb}
C {lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=in0}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {rext node when sel is 0; 1.9 kohm at vdd/2 at ss_cold (14 kohm at 1/2 um), so the 1 pf behind it settles in 2 ns} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=sel}
C {lab_pin.sym} 920 -30 0 0 {name=l14 sig_type=std_logic lab=in0}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=in1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {stack node when sel is 1} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 sig_type=std_logic lab=in1}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {no dc current: the comparator's input is a gate and a mim capacitor} 0 200 0 0 0.2 0.2 {}
