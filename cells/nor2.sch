v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, 4x n for the rise at ss_cold} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {b next to the output} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 160 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 190 0 0 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 -30 0 0 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 160 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 130 0 0 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} 340 190 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 160 0 0 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -230 0 0 {name=p2 lab=b}
C {opin.sym} -300 -260 0 0 {name=p3 lab=y}
C {iopin.sym} -300 -290 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vss}
